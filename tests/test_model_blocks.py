"""Tests of the model's block-run measurements (python/baciq/model_blocks.py): the readers on a known run
(tests/cases/model_blocks: the files the four decks wrote at tt, schematic, nominal; the DC table at every second
point and the AC sweep to 2 GHz), missing and garbled inputs, and each formula on a case with a known answer."""
import math
import os
import shutil

import numpy as np
import pytest
from scipy import signal

from baciq import model_blocks as mb

CASE = os.path.join(os.path.dirname(__file__), "cases", "model_blocks")


@pytest.fixture
def case(tmp_path):
    for name in os.listdir(CASE):
        shutil.copy(os.path.join(CASE, name), tmp_path / name)
    return tmp_path


def _edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# ---------------------------------------------------------------- the known run

def test_known_run(case):
    p, notes = mb.figures(str(case))
    mb.validate(p)
    assert p["cin_i"] == pytest.approx(503.22e-15, rel=1e-4)
    assert p["cin_q_8"] == pytest.approx(p["cin_i"], rel=1e-6)
    assert p["cin_q_0"] / p["cin_i"] - 1 == pytest.approx(-0.0339, abs=2e-4)     # iqcap at tt: -3.39%
    assert p["cin_q_15"] / p["cin_i"] - 1 == pytest.approx(0.0297, abs=2e-4)     # and +2.97%
    assert p["c1a_0"] == pytest.approx(2.7804e-12, rel=1e-4)
    assert p["cd2b"] == pytest.approx(81.99e-15, rel=1e-3)
    assert p["a0_1"] == pytest.approx(1835, rel=0.01)
    assert p["a0_2"] == pytest.approx(1746, rel=0.01)
    assert p["clip_1"] == pytest.approx(0.519, abs=0.01)
    assert p["cs1"] == pytest.approx(703e-15, rel=0.01)
    assert p["noise_v"] == pytest.approx(1.167e-3, rel=0.02)
    assert p["vref"] == 0.4
    assert any("noise" in n for n in notes)


def test_missing_file_fails(case):
    os.remove(case / "cmp_os.txt")
    with pytest.raises(mb.BlockError, match="missing"):
        mb.figures(str(case))


def test_missing_figure_fails(case):
    text = (case / "caps_noise.txt").read_text().splitlines()
    (case / "caps_noise.txt").write_text("\n".join(l for l in text if not l.startswith("n_dac2")) + "\n")
    with pytest.raises(mb.BlockError, match="n_dac2"):
        mb.figures(str(case))


def test_garbled_number_fails(case):
    _edit(case / "caps_cs.txt", "csn1 = -", "csn1 = -x")
    with pytest.raises(mb.BlockError, match="not a number"):
        mb.figures(str(case))


def test_nan_fails(case):
    text = (case / "net_noise.txt").read_text()
    (case / "net_noise.txt").write_text(text.replace(text.split("=")[1].split()[0], "nan", 1))
    with pytest.raises(mb.BlockError, match="not finite"):
        mb.figures(str(case))


def test_garbled_line_fails(case):
    with open(case / "caps_st.txt", "a") as f:
        f.write("Error: something\n")
    with pytest.raises(mb.BlockError, match="garbled"):
        mb.figures(str(case))


def test_short_table_fails(case):
    lines = (case / "ota_dc_pos.txt").read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:-1])
    (case / "ota_dc_pos.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(mb.BlockError, match="columns"):
        mb.figures(str(case))


def test_comparator_outside_search_fails(case):
    _edit(case / "cmp_os.txt", "highs_b = 8", "highs_b = 9")
    with pytest.raises(mb.BlockError, match="both ways"):
        mb.figures(str(case))
    _edit(case / "cmp_os.txt", "highs_b = 9", "highs_b = 0")
    with pytest.raises(mb.BlockError, match="both ways"):
        mb.figures(str(case))


def test_validate_rejects_out_of_range_and_missing(case):
    p, _ = mb.figures(str(case))
    bad = dict(p, c1b_1=p["c1b_1"] * 2)            # a factor of 2 on a capacitor
    with pytest.raises(mb.BlockError, match="c1b_1"):
        mb.validate(bad)
    bad = dict(p, eps_2=float("nan"))
    with pytest.raises(mb.BlockError, match="eps_2"):
        mb.validate(bad)
    bad = dict(p)
    del bad["os_cmpa"]
    with pytest.raises(mb.BlockError, match="os_cmpa"):
        mb.validate(bad)
    bad = dict(p, cin_q_9=p["cin_q_7"])             # the Q capacitor must rise with the code
    with pytest.raises(mb.BlockError, match="rise"):
        mb.validate(bad)


def test_main_without_signoff_env_fails(capsys):
    assert mb.main({}) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_write_params(tmp_path, case):
    p, _ = mb.figures(str(case))
    mb.write_params(p, tmp_path / "model_params.txt")
    lines = (tmp_path / "model_params.txt").read_text().splitlines()
    assert [l.split()[0] for l in lines] == mb.ORDER
    assert float(lines[mb.ORDER.index("a0_1")].split()[1]) == pytest.approx(p["a0_1"], rel=1e-9)


def test_compose_deck():
    deck = mb.compose_deck("Title line\n.include ../spice/x.spice\nR1 a 0 1\n.end\n", "/h.spice", "/n.spice", "/root")
    lines = deck.splitlines()
    assert lines[:4] == ["Title line", ".include /h.spice", ".include /n.spice", ".include /root/spice/x.spice"]


# ---------------------------------------------------------------- formulas on known answers

def test_trim_codes_superposition():
    c0, bits = 100.0, [1.0, 2.1, 3.9, 8.2]
    c_at = {0: c0, 1: c0 + bits[0], 2: c0 + bits[1], 4: c0 + bits[2], 8: c0 + bits[3]}
    c = mb.trim_codes(c_at)
    assert c[0] == c0 and c[8] == c0 + bits[3]
    assert c[5] == pytest.approx(c0 + bits[0] + bits[2])
    assert c[15] == pytest.approx(c0 + sum(bits))
    with pytest.raises(mb.BlockError):
        mb.trim_codes({0: 1, 1: 2, 2: 3, 4: 4})


def _tanh_ota(a0, vpos, vneg, vos, n=401, span=2.3):
    """An OTA whose output is vpos tanh(a0 (in - vos) / vpos) above zero and vneg tanh(...) below, its input swept
    to SPAN times the larger of the two over a0 either side of the offset."""
    inp = np.linspace(-1, 1, n) * span * max(vpos, vneg) / a0 + vos
    x = a0 * (inp - vos)
    out = np.where(x >= 0, vpos * np.tanh(x / vpos), vneg * np.tanh(x / vneg))
    return out, inp


def test_dc_gain_known_answer():
    out, inp = _tanh_ota(2000.0, 0.5, 0.5, 1.5e-3)
    a0, clip, offset = mb.dc_gain(out, inp)
    assert a0 == pytest.approx(2000.0, rel=0.01)
    # the gain a0 sech^2 falls to a0/10 where tanh = sqrt(0.9)
    assert clip == pytest.approx(0.5 * math.sqrt(0.9), rel=0.01)
    assert offset == pytest.approx(1.5e-3, abs=1e-6)
    # a factor of 2 in the gain shows
    a0b, _, _ = mb.dc_gain(out * 2, inp)
    assert a0b == pytest.approx(4000.0, rel=0.01)


@pytest.mark.parametrize("vpos,vneg", [(0.4, 0.6), (0.6, 0.4)])
def test_dc_gain_takes_the_nearer_edge_either_side(vpos, vneg):
    out, inp = _tanh_ota(1500.0, vpos, vneg, -2e-3)
    _, clip, offset = mb.dc_gain(out, inp)
    assert clip == pytest.approx(0.4 * math.sqrt(0.9), rel=0.01)
    assert offset == pytest.approx(-2e-3, abs=1e-6)


def test_dc_gain_fails_without_an_edge():
    out, inp = _tanh_ota(1500.0, 0.5, 0.5, 0.0, span=1.5)
    with pytest.raises(mb.BlockError, match="never falls"):
        mb.dc_gain(out, inp)


@pytest.mark.parametrize("zeta", [0.45, 0.6, 0.8])
def test_two_pole_fit_and_step_error_known_pole_pair(zeta):
    fn = 150e6
    wn = 2 * math.pi * fn
    f = np.logspace(6, 10, 81)
    s = 2j * math.pi * f
    h = -0.116 * wn ** 2 / (s ** 2 + 2 * zeta * wn * s + wn ** 2)     # the sign and scale normalise away
    z, w = mb.two_pole_fit(f, h)
    assert z == pytest.approx(zeta, rel=0.02)      # 20 points a decade, as the deck's sweep
    assert w == pytest.approx(wn, rel=0.02)
    # the envelope bounds the exact step error and touches it at its peaks
    t = np.linspace(0, 30e-9, 3001)
    _, y = signal.step(([wn ** 2], [1, 2 * zeta * wn, wn ** 2]), T=t)
    env = np.array([mb.step_error(zeta, wn, tt) for tt in t])
    assert np.all(np.abs(1 - y) <= env * (1 + 1e-6))
    assert np.max(np.abs(1 - y)[t > 5e-9] / env[t > 5e-9]) > 0.95
    assert mb.step_error(zeta, wn, 25e-9) == pytest.approx(
        math.exp(-zeta * wn * 25e-9) / math.sqrt(1 - zeta ** 2), rel=1e-12)


@pytest.mark.parametrize("zeta", [1.0, 1.7])
def test_step_error_overdamped_is_exact(zeta):
    wn = 2 * math.pi * 100e6
    t = np.array([2e-9, 10e-9, 25e-9])
    _, y = signal.step(([wn ** 2], [1, 2 * zeta * wn, wn ** 2]), T=np.linspace(0, 25e-9, 25001))
    for tt in t:
        k = int(round(tt / 1e-12))
        assert mb.step_error(zeta, wn, tt) == pytest.approx(1 - y[k], rel=1e-4)


def test_two_pole_fit_fails_without_90_degrees():
    f = np.logspace(6, 8, 21)
    h = 1 / (1 + 1j * f / 1e9)
    with pytest.raises(mb.BlockError, match="90"):
        mb.two_pole_fit(f, h)


def test_band_shaping():
    theta = np.linspace(-2 * math.pi * 250e3 / 16e6, 2 * math.pi * 250e3 / 16e6, 200001)
    assert mb.band_shaping() == pytest.approx(np.mean(np.abs(1 - np.exp(-1j * theta)) ** 2), rel=1e-4)
    assert mb.band_shaping() == pytest.approx((2 * math.pi * 250e3 / 16e6) ** 2 / 3, rel=0.01)


def test_noise_total_known_capacitors():
    kt = 1.380649e-23 * 300.15
    caps = {"cin": 0.5e-12, "cf1": 2.5e-12, "cd1": 0.25e-12, "cf2": 0.5e-12, "ca2": 0.25e-12, "cd2": 0.1e-12}
    n = {"n_in": kt / 0.5e-12, "n_dac1": kt / 0.25e-12, "n_exch1": kt / 2.5e-12, "n_ota1": 1e-9,
         "n_ca2": kt / 0.25e-12, "n_exch2": kt / 0.5e-12, "n_dac2": kt / 0.1e-12, "n_ota2": 4e-9}
    total, terms = mb.noise_total(n, caps)
    unit = kt / 0.5e-12                                       # the input capacitor's kT/C
    # a kT/C charge referred to C_in is (C/C_in) units a side; two sides
    assert terms["input"] == pytest.approx(2 * unit, rel=1e-12)
    assert terms["dac1"] == pytest.approx(2 * 0.5 * unit, rel=1e-12)
    assert terms["exchange1"] == pytest.approx(2 * 5 * unit, rel=1e-12)
    assert terms["ota1"] == pytest.approx(1e-9 * 25, rel=1e-12)                 # a1 = 0.2
    g = mb.band_shaping()
    stage2 = 2 * (kt / 0.25e-12) * (1 + 2 + 0.4) + 4e-9 / 0.25               # a2 = 0.5; charges referred to C_a2
    assert terms["stage2"] == pytest.approx(g * 25 * stage2, rel=1e-12)
    assert total == pytest.approx(sum(terms.values()), rel=1e-12)
    with pytest.raises(mb.BlockError):
        mb.noise_total(dict(n, n_dac1=0.0), caps)


def test_stage_cubic_known_answer():
    a0, k, ksum, a1 = 2000.0, 40.0, 2.5, 0.18
    x = np.linspace(-0.6, 0.6, 1201)
    e = x / a0 + k * x ** 3 / a0 + 1e-3        # the OTA's input at output x, with a 1 mV offset
    a3 = mb.stage_cubic(x, e, 1e-3, a1, ksum)
    # x + ksum e = a1 u  ->  to first order x = g u + c u^3, g = a1 / (1 + ksum / a0), c = -(ksum k / a0) g^3 / (1 + ksum / a0)
    g = a1 / (1 + ksum / a0)
    expected = -(ksum * k / a0) * g ** 2 / (1 + ksum / a0)
    assert a3 == pytest.approx(expected, rel=0.02)
    # the sign of the nonlinearity shows
    assert mb.stage_cubic(x, x / a0 - k * x ** 3 / a0, 0.0, a1, ksum) == pytest.approx(-expected, rel=0.02)


def test_dc_sweeps_must_run_out_from_zero(case):
    lines = (case / "ota_dc_neg.txt").read_text().splitlines()
    (case / "ota_dc_neg.txt").write_text("\n".join([lines[0]] + lines[2:]) + "\n")     # drop the VODT = 0 point
    with pytest.raises(mb.BlockError, match="VODT = 0"):
        mb.figures(str(case))


# ---------------------------------------------------------------- the design's capacitor sizes

SIZES_FE = """* a level file's excerpt
XCip ip2 ip1 cap_cmim w=17.95u l=17.95u
XSTA VDD VSS SAP SAN OA1P OA1N VCMX VCMO VREFP VREFN
+ P1 P1B
+ baciq_stage cf_w=43.0 cd_w=14.62 mfs=16
XSTB VDD VSS SBP SBN OB1P OB1N VCMX VCMO VREFP VREFN
+ baciq_stage cf_w=43.0 cd_w=12.62 mfs=16
"""
SIZES_SOURCES = {"fe.spice": {"XCip": [("w", "cin_ip_w")], "XSTA": [("cf_w", "cf1a_w"), ("cd_w", "cd1a_w")],
                              "XSTB": [("cd_w", "cd1b_w")]}}


def test_design_sizes_read_from_the_level_file(tmp_path):
    (tmp_path / "fe.spice").write_text(SIZES_FE)
    sizes = mb.design_sizes(str(tmp_path), SIZES_SOURCES)
    assert sizes == {"cin_ip_w": 17.95, "cf1a_w": 43.0, "cd1a_w": 14.62, "cd1b_w": 12.62}


def test_design_sizes_missing_or_garbled_fail(tmp_path):
    (tmp_path / "fe.spice").write_text(SIZES_FE.replace("XSTB", "XSTX"))
    with pytest.raises(mb.BlockError):
        mb.design_sizes(str(tmp_path), SIZES_SOURCES)
    (tmp_path / "fe.spice").write_text(SIZES_FE.replace("cd_w=14.62", "cd_w=1x4"))
    with pytest.raises(mb.BlockError):
        mb.design_sizes(str(tmp_path), SIZES_SOURCES)
    with pytest.raises(mb.BlockError):
        mb.design_sizes(str(tmp_path / "none"), SIZES_SOURCES)


def test_the_design_gives_every_size_the_deck_takes():
    import re
    sizes = mb.design_sizes(mb.ROOT)
    with open(f"{mb.ROOT}/benches/model_caps.sp") as f:
        deck = f.read()
    used = set(re.findall(r"\{(c\w*?_w)[*}]", deck)) - {"cin_w"}     # cin_w: the iqc subcircuit's own parameter
    assert len(used) == 16 and used <= set(sizes)


def test_validate_holds_capacitors_to_their_drawn_size(case):
    """With the design's sizes, a capacitor is held to its drawn area: the run's values pass at the design's sizes; a
    DAC1 side drawn 26% larger in area (as a slip in the level file would draw it) moves the expected value with it,
    and the same measured value then fails as a broken measurement would; a factor of 2 fails either way."""
    p, _ = mb.figures(str(case))
    sizes = mb.design_sizes(mb.ROOT)
    mb.validate(p, sizes)
    slipped = dict(sizes, cd1a_w=16.42)
    mb.validate(dict(p, cd1a=p["cd1a"] * (16.42 / 14.62) ** 2), slipped)
    with pytest.raises(mb.BlockError, match="cd1a"):
        mb.validate(dict(p, cd1a=p["cd1a"] * 0.5), slipped)
    with pytest.raises(mb.BlockError, match="c2b_0"):
        mb.validate(dict(p, c2b_0=p["c2b_0"] * 2), sizes)
    with pytest.raises(mb.BlockError, match="no drawn size"):
        mb.validate(p, {k: v for k, v in sizes.items() if k != "cf1b_w"})

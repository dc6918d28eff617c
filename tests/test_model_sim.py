"""The model's driver (baciq.model_sim) and the model's non-idealities, each against a known answer.

Failures must fail: a missing parameter file, an unknown, missing, repeated or garbled name or value, a bad TEST
or trim code, and a short or garbled output file all raise ModelError. Known answers (equations in
model/baciq_analog.sv's header), each read from the model's streams:
  OTA1 offset   TEST 01, DC inputs: the stage-1 integrator forces mean(v) = (C_in u - Vos (Cf + C_in + C_D1)) /
                (2 Vref C_D1) on each half (the Q half's input crossed), unequal offsets of both signs;
  finite gain   TEST 01, A0_1 = 50, A0_2 = inf: mean(v) = C_in u / (2 Vref C_D1 + (Cf + C_in + C_D1) 2 Vref C_D2 /
                (C_a2 A0_1));
  C_inQ + 1%    TEST 00: image rejection (1 + g/2) / (g/2) = 46.06 dB at g = 0.01;
  cubic a3_1    a complex tone A near 4 MHz puts a3 A^3 / 4 at -3f (in band for f within 83 kHz of 4 MHz), i.e.
                a3 A^2 / 4 / (1 + 3 a3 A^2 / 4) relative to the tone;
  noise_v       white input noise sigma on each path: in-band SNR = A^2 / (2 sigma^2 (500 kHz / 16 MHz)).
"""
import math
import os
import subprocess

import numpy as np
import pytest

from baciq import spectrum
from baciq.loops import FS_VOLTS, Circuit
from baciq.model_sim import (PARAM_NAMES, ModelError, compile_model, format_params, ideal_params, read_output,
                             run_model)
from baciq.search import load_result

POINT = load_result()["point"]
A1, B1, A2, B2 = POINT["a1"], POINT["b1"], POINT["a2"], POINT["b2"]
VREF = 0.4
N = 8192                 # analysed samples of a tone record (Hann)
WARM = 512               # samples run before it
K = 2113                 # 4.1272 MHz, an odd bin of 8192


@pytest.fixture(scope="module")
def workdir(tmp_path_factory):
    return str(tmp_path_factory.mktemp("model"))


def tone(k, amp=0.5, phase=0.3, n=N, sign=1):
    """A complex tone at bin k of n, full-scale units, with WARM samples before the analysed record."""
    m = np.arange(n + WARM) - WARM
    return amp * np.exp(sign * 1j * (2 * np.pi * k * m / n + phase))


def run_tone(u, workdir, params, **kw):
    outi, outq = run_model(params, FS_VOLTS * u.real, FS_VOLTS * u.imag, workdir=workdir, **kw)
    if outi.ndim == 1:
        return spectrum.complex_stream(outi[WARM:], outq[WARM:])
    return [spectrum.complex_stream(outi[r, WARM:], outq[r, WARM:]) for r in range(outi.shape[0])]


def write_params(path, params, extra=""):
    with open(path, "w") as f:
        f.write(format_params(params) + extra)
    return str(path)


# ---- the parameter set


def test_ideal_params_are_the_ideal_circuit():
    p = ideal_params()
    assert tuple(p) == PARAM_NAMES and len(PARAM_NAMES) == 46
    c = Circuit.ideal(A1, B1, A2, B2)
    for h, half in (("a", c.a), ("b", c.b)):
        assert (p[f"c1{h}_0"], p[f"c1{h}_1"]) == half.c1
        assert (p[f"c2{h}_0"], p[f"c2{h}_1"]) == half.c2
        assert (p[f"cd1{h}"], p[f"ca2{h}"], p[f"cd2{h}"]) == (half.cd1, half.ca2, half.cd2)
    assert p["cin_i"] == c.cin_i and all(p[f"cin_q_{k}"] == c.cin_q for k in range(16))
    assert p["a0_1"] == math.inf and p["clip_2"] == math.inf and p["vref"] == VREF


@pytest.mark.parametrize("frozen", [False, True])
def test_file_path_equals_ideal_switch(workdir, frozen):
    """The ideal circuit given as a file runs the non-ideal arithmetic; it must reduce to +ideal bit for bit."""
    u = np.array([tone(K)[:4096], tone(1023 * 2 + 1, amp=0.9, n=4096 - WARM, sign=-1)])
    a = run_model(None, FS_VOLTS * u.real, FS_VOLTS * u.imag, frozen=frozen, workdir=workdir)
    b = run_model(ideal_params(), FS_VOLTS * u.real, FS_VOLTS * u.imag, frozen=frozen, workdir=workdir)
    assert np.array_equal(a[0], b[0]) and np.array_equal(a[1], b[1])


# ---- failures must fail


def vvp(workdir, *plusargs):
    """The compiled bench run directly (no driver), on a one-sample record."""
    exe = compile_model(workdir)
    fin = os.path.join(workdir, "one.txt")
    with open(fin, "w") as f:
        f.write("0.1 0.05\n")
    return subprocess.run(["vvp", "-n", exe, f"+in={fin}", f"+out={os.path.join(workdir, 'one.out')}",
                           "+samples=1", *plusargs], capture_output=True, text=True)


def test_missing_parameter_file_fails(workdir, tmp_path):
    missing = str(tmp_path / "nowhere.txt")
    with pytest.raises(ModelError, match="no parameter file"):
        run_model(missing, np.zeros(4), np.zeros(4), workdir=workdir)
    r = vvp(workdir, f"+params={missing}")                    # the model itself: $fatal, non-zero exit
    assert r.returncode != 0 and "cannot open the parameter file" in r.stdout + r.stderr
    r = vvp(workdir)                                            # neither +params nor +ideal
    assert r.returncode != 0 and "no parameter file" in r.stdout + r.stderr
    assert vvp(workdir, "+ideal").returncode == 0


@pytest.mark.parametrize("edit,message", [
    (lambda t: t + "c3a_0 1e-12\n", "unknown parameter c3a_0"),
    (lambda t: t.replace("\ncd1b ", "\ncd1x "), "unknown parameter cd1x"),
    (lambda t: t.replace("\neps_2 0.0\n", "\n"), "parameter eps_2 is missing"),
    (lambda t: t + "vref 0.4\n", "vref given twice"),
    (lambda t: t.replace("\ncin_q_3 5e-13\n", "\ncin_q_3 5e-13x\n"), "garbled value 5e-13x"),
    (lambda t: t.replace("\nos_cmpb 0.0\n", "\nos_cmpb abc\n"), "garbled value abc"),
    (lambda t: t.replace("\nnoise_v 0.0\n", "\nnoise_v 0.0 V\n"), "expected \"name value\""),
    (lambda t: t.replace("\ncd2a ", "\ncd2a\n#"), "expected \"name value\""),
    (lambda t: t.replace("\ncin_i 5e-13\n", "\ncin_i inf\n"), "garbled value inf"),
    (lambda t: t.replace("\nc2b_1 5e-13\n", "\nc2b_1 -5e-13\n"), "c2b_1 = .* out of range"),
    (lambda t: t.replace("\neps_1 0.0\n", "\neps_1 1.5\n"), "eps_1 = .* out of range"),
], ids=["unknown-extra", "unknown-renamed", "missing", "repeated", "garbled-suffix", "garbled-word",
        "three-words", "no-value", "inf-capacitor", "negative-capacitor", "eps-range"])
def test_bad_parameter_file_fails(workdir, tmp_path, edit, message):
    text = format_params(ideal_params())
    bad = edit(text)
    assert bad != text
    path = tmp_path / "bad.txt"
    path.write_text(bad)
    with pytest.raises(ModelError, match=message):
        run_model(str(path), np.zeros(4), np.zeros(4), workdir=workdir)


def test_comments_and_blank_lines_are_read(workdir, tmp_path):
    path = tmp_path / "ok.txt"
    path.write_text("# a comment\n\n" + format_params(ideal_params()).replace("\nvref", "\n\n# DAC\nvref"))
    outi, _ = run_model(str(path), np.zeros(4), np.zeros(4), workdir=workdir)
    assert outi.shape == (4,)


@pytest.mark.parametrize("edit,message", [
    (lambda p: p.update(cd1z=1e-13), "unknown model parameter"),
    (lambda p: p.pop("a3_1"), "missing model parameter"),
    (lambda p: p.update(os_cmpa=float("nan")), "not finite"),
    (lambda p: p.update(cin_i=float("inf")), "not finite"),
    (lambda p: p.update(clip_1=-math.inf), "not finite"),
    (lambda p: p.update(vref="0.4"), "not a number"),
])
def test_bad_parameter_dict_fails(edit, message):
    p = ideal_params()
    edit(p)
    with pytest.raises(ModelError, match=message):
        format_params(p)


def test_bad_arguments_fail(workdir):
    z = np.zeros(8)
    with pytest.raises(ModelError, match="TEST"):
        run_model(None, z, z, test="2", workdir=workdir)
    with pytest.raises(ModelError, match="trim"):
        run_model(None, z, z, trim=16, workdir=workdir)
    with pytest.raises(ModelError, match="shape"):
        run_model(None, z, z[:4], workdir=workdir)
    with pytest.raises(ModelError, match="finite"):
        run_model(None, z + np.nan, z, workdir=workdir)
    with pytest.raises(ModelError, match="shape"):
        run_model(None, np.zeros(0), np.zeros(0), workdir=workdir)


GOOD_OUT = "# header\n# record 0\n1 0\n0 1\n# record 1\n1 1\n0 0\n# end 2 2\n"


@pytest.mark.parametrize("text,message", [
    (GOOD_OUT.replace("# end 2 2\n", ""), "end line missing"),
    (GOOD_OUT.replace("0 0\n", ""), "1 samples in the last"),
    (GOOD_OUT.replace("0 1\n", ""), "record 0 has 1 samples"),
    (GOOD_OUT.replace("0 1\n", "0 x\n"), "garbled"),
    (GOOD_OUT.replace("0 1\n", "0 1 1\n"), "garbled"),
    (GOOD_OUT.replace("0 1\n", "0 2\n"), "garbled"),
    (GOOD_OUT.replace("# end 2 2", "# end 2 3"), "does not match"),
    (GOOD_OUT + "1 1\n", "after the end"),
    ("", "end line missing"),
])
def test_short_or_garbled_output_fails(tmp_path, text, message):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(ModelError, match=message):
        read_output(str(path), 2, 2)


def test_output_is_read_in_order(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(GOOD_OUT)
    outi, outq = read_output(str(path), 2, 2)
    assert outi.tolist() == [[1, 0], [1, 0]] and outq.tolist() == [[0, 1], [1, 0]]
    with pytest.raises(ModelError, match="no model output"):
        read_output(str(tmp_path / "none.txt"), 2, 2)


# ---- known answers of the non-idealities


def dc_means(workdir, params, ui, uq, n=16384, settle=64):
    outi, outq = run_model(params, np.full(n + settle, ui), np.full(n + settle, uq), test="01", workdir=workdir)
    return (2.0 * outi[settle:] - 1).mean(), (2.0 * outq[settle:] - 1).mean()


# the mean of a one-bit stream over 16,384 samples after a bounded state: within about 2 |x1| Cf / (2 Vref C_D1)
# / n = 4e-4 of the answer
DC_TOL = 1e-3


def test_ota1_offset_known_answer(workdir):
    p = ideal_params()
    ui, uq = 0.1, -0.07                       # volts
    for osa, osb in ((3e-3, -1.5e-3), (-1.5e-3, 3e-3)):         # unequal, both orders
        p.update(os_ota1a=osa, os_ota1b=osb)
        mi, mq = dc_means(workdir, p, ui, uq)
        cf, cin, cd = p["c1a_1"], p["cin_i"], p["cd1a"]
        want_i = (cin * ui - osa * (cf + cin + cd)) / (2 * VREF * cd)
        cf, cin, cd = p["c1b_1"], p["cin_q_8"], p["cd1b"]
        want_q = (-cin * uq - osb * (cf + cin + cd)) / (2 * VREF * cd)      # the Q input enters crossed
        assert mi == pytest.approx(want_i, abs=DC_TOL)
        assert mq == pytest.approx(want_q, abs=DC_TOL)
        # the offset moves each mean by about 0.02-0.04: far outside the tolerance
        assert abs(want_i - cin * ui / (2 * VREF * cd)) > 10 * DC_TOL


def test_finite_gain_known_answer(workdir):
    p = ideal_params()
    p.update(a0_1=50.0)
    ui, uq = 0.1, -0.07
    mi, mq = dc_means(workdir, p, ui, uq)
    cf, cin, cd, ca2, cd2 = p["c1a_1"], p["cin_i"], p["cd1a"], p["ca2a"], p["cd2a"]
    leak = (cf + cin + cd) * 2 * VREF * cd2 / (ca2 * p["a0_1"])
    assert mi == pytest.approx(cin * ui / (2 * VREF * cd + leak), abs=DC_TOL)
    assert mq == pytest.approx(-cin * uq / (2 * VREF * cd + leak), abs=DC_TOL)
    assert cin * ui / (2 * VREF * cd) - mi > 5 * DC_TOL          # 5% under the infinite-gain answer


def test_cinq_one_percent_image_known_answer(workdir):
    g = 0.01
    p = ideal_params()
    p["cin_q_8"] = p["cin_i"] * (1 + g)
    y_tone, y_image = run_tone(np.array([tone(K), tone(K, sign=-1)]), workdir, p)
    rejection = spectrum.image_rejection_db(y_tone, y_image, K)
    assert rejection == pytest.approx(20 * math.log10((1 + g / 2) / (g / 2)), abs=1.0)
    # the trim code selects C_inQ: at a code whose capacitor is exact, no image above the loop's floor
    p["cin_q_9"] = p["cin_i"]
    y_tone, y_image = run_tone(np.array([tone(K), tone(K, sign=-1)]), workdir, p, trim=9)
    assert spectrum.image_rejection_db(y_tone, y_image, K) > rejection + 15


def test_cubic_known_answer(workdir):
    a3, amp = 0.4, 0.5
    a_volts = FS_VOLTS * amp
    k = N // 4 + 11                     # 4.0215 MHz; -3f lands at 3.9355 MHz, in band
    k3 = (-3 * k) % N
    assert k3 in spectrum.band_bins(N)
    p = ideal_params()
    p["a3_1"] = a3
    y = run_tone(tone(k, amp=amp), workdir, p)
    rel = spectrum.tone_dbfs(y, k3) - spectrum.tone_dbfs(y, k)
    want = 20 * math.log10(a3 * a_volts ** 2 / 4 / (1 + 3 * a3 * a_volts ** 2 / 4))
    assert rel == pytest.approx(want, abs=0.5)
    y0 = run_tone(tone(k, amp=amp), workdir, None)
    assert spectrum.tone_dbfs(y0, k3) < want + spectrum.tone_dbfs(y0, k) - 15     # no product without a3


def test_noise_known_answer_and_seed(workdir):
    sigma = 0.01
    p = ideal_params()
    p["noise_v"] = sigma
    want = 10 * math.log10((FS_VOLTS * 0.5) ** 2 / (2 * sigma ** 2 * (2 * spectrum.HALF_BAND / spectrum.FS)))
    u = tone(K)
    a = run_model(p, FS_VOLTS * u.real, FS_VOLTS * u.imag, seed=1, workdir=workdir)
    b = run_model(p, FS_VOLTS * u.real, FS_VOLTS * u.imag, seed=1, workdir=workdir)
    c = run_model(p, FS_VOLTS * u.real, FS_VOLTS * u.imag, seed=2, workdir=workdir)
    assert np.array_equal(a[0], b[0]) and np.array_equal(a[1], b[1])          # a fixed seed repeats
    assert not np.array_equal(a[0], c[0])
    for outi, outq in (a, c):
        sndr, _ = spectrum.measure(spectrum.complex_stream(outi[WARM:], outq[WARM:]), K)
        # quantization noise lies about 15 dB under this noise and adds about 0.15 dB
        assert sndr == pytest.approx(want - 0.15, abs=0.75)

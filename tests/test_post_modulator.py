"""Post-processing of the transistor modulator run: streams.txt as ngspice wrdata writes it."""
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from baciq import post_modulator as pm
from baciq import spectrum
from baciq.loops import bits, reference_loop

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.2
T_CQ = 0.4e-9          # sequencer clock-to-output after the falling edge
T_EDGE = 0.1e-9        # output edge


def loop_bits():
    """OUTI, OUTQ of the ideal loop: -6 dBFS tone at 4.125 MHz, a1/b1 = 1, 288 samples from the all-zero start."""
    n = np.arange(pm.N_CYCLES)
    v = reference_loop(0.5 * np.exp(1j * (2 * np.pi * pm.TONE_BIN / 256 * n + 0.3)), 0.25, 0.25, 0.4, 0.2)
    return bits(v)


def waveform(t, b, vdd=VDD):
    """Output voltage at times t: bit n is registered on the falling edge inside sample n (t_n + T/2) and shows
    after T_CQ with a linear edge of T_EDGE; before the first registering edge the output is low."""
    edges = pm.T0 + np.arange(len(b)) * pm.T_CLK + pm.T_CLK / 2 + T_CQ
    levels = np.concatenate([[0], b]) * vdd
    bp_t = np.concatenate([[0.0], np.ravel(np.column_stack([edges, edges + T_EDGE]))])
    bp_v = np.concatenate([[0.0], np.ravel(np.column_stack([levels[:-1], levels[1:]]))])
    return np.interp(t, bp_t, bp_v)


def write_streams(path, outi, outq, stop=None, vdd=VDD, mid_sample=None, garble_row=None, singlescale=False):
    """Write a wrdata file: non-uniform steps (dense at the edges, sparse between them)."""
    t_end = pm.T0 + (pm.N_CYCLES + 1) * pm.T_CLK if stop is None else stop
    rng = np.random.default_rng(5)
    coarse = np.cumsum(rng.uniform(0.5e-9, 3e-9, int(t_end / 0.5e-9)))
    edges = pm.T0 + np.arange(pm.N_CYCLES) * pm.T_CLK + pm.T_CLK / 2 + T_CQ
    fine = (edges[:, None] + np.linspace(-0.05e-9, T_EDGE + 0.05e-9, 6)[None, :]).ravel()
    t = np.unique(np.concatenate([[0.0], coarse, fine]))
    t = t[t <= t_end]
    vi, vq = waveform(t, outi, vdd), waveform(t, outq, vdd)
    if mid_sample is not None:                           # an output still between the levels at its read time
        tr = pm.read_times()[mid_sample]
        t = np.unique(np.concatenate([t, [tr]]))
        vi, vq = waveform(t, outi, vdd), waveform(t, outq, vdd)
        vi[np.abs(t - tr) < 5e-9] = 0.5 * vdd
    with open(path, "w") as f:
        for r, (tt, a, b) in enumerate(zip(t, vi, vq)):
            if garble_row is not None and r == garble_row:
                f.write(f" {tt:.9e}  {a:.6e}  1.2.3  {b:.6e}\n")
            elif singlescale:
                f.write(f" {tt:.9e}  {a:.6e}  {b:.6e}\n")
            else:
                f.write(f" {tt:.9e}  {a:.6e}  {tt:.9e}  {b:.6e}\n")


def run_post(run_dir, vdd=VDD):
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir), PYTHONPATH=os.path.join(ROOT, "python"))
    env.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        env["SIGNOFF_VDD"] = str(vdd)
    return subprocess.run([sys.executable, "-m", "baciq.post_modulator"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def streams():
    return loop_bits()


def test_reads_every_sample_at_its_time(tmp_path, streams):
    outi, outq = streams
    path = tmp_path / pm.STREAMS_FILE
    write_streams(path, outi, outq)
    si, sq = pm.sample_streams(*pm.load_wrdata(str(path)), VDD)
    assert np.array_equal(si, outi) and np.array_equal(sq, outq)


def test_single_scale_wrdata(tmp_path, streams):
    outi, outq = streams
    path = tmp_path / pm.STREAMS_FILE
    write_streams(path, outi, outq, singlescale=True)
    si, sq = pm.sample_streams(*pm.load_wrdata(str(path)), VDD)
    assert np.array_equal(si, outi) and np.array_equal(sq, outq)


def test_command_prints_figures_and_writes_spectrum(tmp_path, streams):
    outi, outq = streams
    write_streams(tmp_path / pm.STREAMS_FILE, outi, outq)
    res = run_post(tmp_path)
    assert res.returncode == 0, res.stderr
    lines = res.stdout.strip().splitlines()
    assert len(lines) == 2
    m1 = re.fullmatch(r"sndr_db = (-?\d+\.\d+)", lines[0])
    m2 = re.fullmatch(r"tone_dbfs = (-?\d+\.\d+)", lines[1])
    assert m1 and m2, res.stdout
    sndr, tone = spectrum.measure(spectrum.complex_stream(outi[32:], outq[32:]), 66)
    assert float(m1.group(1)) == pytest.approx(sndr, abs=1e-3)
    assert float(m2.group(1)) == pytest.approx(tone, abs=1e-3)
    assert float(m2.group(1)) == pytest.approx(-6.02, abs=0.3)        # the known tone, a1/b1 = 1
    assert float(m1.group(1)) > 40
    table = np.loadtxt(tmp_path / "spectrum.txt")
    assert table.shape == (256, 3)
    peak = table[np.argmax(table[:, 2])]
    assert peak[0] == 66 and peak[1] == pytest.approx(4.125e6)
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        return
    assert (tmp_path / "spectrum.png").stat().st_size > 1000


def test_file_cut_short_fails(tmp_path, streams):
    outi, outq = streams
    write_streams(tmp_path / pm.STREAMS_FILE, outi, outq, stop=pm.read_times()[-1] - 20e-9)
    res = run_post(tmp_path)
    assert res.returncode != 0
    assert "short" in res.stderr and not res.stdout


def test_garbled_line_fails(tmp_path, streams):
    outi, outq = streams
    write_streams(tmp_path / pm.STREAMS_FILE, outi, outq, garble_row=500)
    res = run_post(tmp_path)
    assert res.returncode != 0
    assert "garbled" in res.stderr and not res.stdout


def test_missing_column_fails(tmp_path, streams):
    outi, outq = streams
    path = tmp_path / pm.STREAMS_FILE
    write_streams(path, outi, outq)
    lines = path.read_text().splitlines()
    lines[300] = " ".join(lines[300].split()[:3])
    path.write_text("\n".join(lines) + "\n")
    res = run_post(tmp_path)
    assert res.returncode != 0 and "garbled" in res.stderr


def test_sample_at_mid_level_fails(tmp_path, streams):
    outi, outq = streams
    write_streams(tmp_path / pm.STREAMS_FILE, outi, outq, mid_sample=100)
    res = run_post(tmp_path)
    assert res.returncode != 0
    assert "unsettled" in res.stderr and "sample 100" in res.stderr


def test_missing_file_or_vdd_fails(tmp_path, streams):
    res = run_post(tmp_path)
    assert res.returncode != 0 and "no such file" in res.stderr
    outi, outq = streams
    write_streams(tmp_path / pm.STREAMS_FILE, outi, outq)
    res = run_post(tmp_path, vdd=None)
    assert res.returncode != 0 and "SIGNOFF_VDD" in res.stderr
    res = run_post(tmp_path, vdd="abc")
    assert res.returncode != 0 and "SIGNOFF_VDD" in res.stderr


def test_empty_file_fails(tmp_path):
    (tmp_path / pm.STREAMS_FILE).write_text("")
    res = run_post(tmp_path)
    assert res.returncode != 0 and "empty" in res.stderr


def test_threshold_follows_vdd(tmp_path, streams):
    """At 1.08 V the same stream reads the same; read against 2.4 V it is all unsettled or low."""
    outi, outq = streams
    path = tmp_path / pm.STREAMS_FILE
    write_streams(path, outi, outq, vdd=1.08)
    si, sq = pm.sample_streams(*pm.load_wrdata(str(path)), 1.08)
    assert np.array_equal(si, outi) and np.array_equal(sq, outq)
    with pytest.raises(pm.PostError, match="unsettled"):
        pm.sample_streams(*pm.load_wrdata(str(path)), 2.4)

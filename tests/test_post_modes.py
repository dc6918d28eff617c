"""Tests of the test modes' measurements: the idle channel's largest in-band tone (post_modes) and each half's DC
gain and offset from the two frozen runs (frozen_dc)."""
import numpy as np
import pytest

from baciq import frozen_dc, post_modes, spectrum


def tone(n, k, amp):
    return amp * np.exp(2j * np.pi * k * np.arange(n) / n)


def test_idle_reads_a_known_tone_level_and_bin():
    y = tone(256, 62, 0.01)                       # -40 dBFS at 3.875 MHz, in band
    level, k = post_modes.idle_dbfs(y)
    assert k == 62
    assert level == pytest.approx(-40.0, abs=0.05)


@pytest.mark.parametrize("order", [(0.02, 0.005), (0.005, 0.02)])
def test_idle_picks_the_larger_of_two_tones_in_either_order(order):
    a62, a67 = order
    y = tone(256, 62, a62) + tone(256, 67, a67)
    level, k = post_modes.idle_dbfs(y)
    assert k == (62 if a62 > a67 else 67)
    assert level == pytest.approx(20 * np.log10(max(order)), abs=0.1)


def test_idle_ignores_an_out_of_band_tone():
    y = tone(256, 40, 0.5) + tone(256, 64, 0.001)  # 2.5 MHz is out of band
    level, k = post_modes.idle_dbfs(y)
    assert level < -50


def test_stream_mean_and_bad_streams():
    assert post_modes.stream_mean([1, 1, 1, 0]) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        post_modes.stream_mean([])
    with pytest.raises(ValueError):
        post_modes.stream_mean([0, 1, 2])


def test_short_record_fails():
    with pytest.raises(ValueError):
        post_modes.idle_dbfs(np.ones(100, dtype=complex))


def runs(g_a, g_b, o_a, o_b, x):
    """The two frozen runs' post logs for known halves (TEST 01: OUTI = A, OUTQ = B; TEST 10: OUTI = B, OUTQ = A)."""
    log01 = f"outi_mean = {g_a * x + o_a}\noutq_mean = {-g_b * x + o_b}\nidle_dbfs = -80\n"
    log10 = f"outi_mean = {g_b * x + o_b}\noutq_mean = {-g_a * x + o_a}\n"
    return frozen_dc.read_figures(log01), frozen_dc.read_figures(log10)


def test_frozen_dc_recovers_unequal_halves():
    f01, f10 = runs(0.80, 0.70, 0.010, -0.020, 0.25)
    g_a, g_b, o_a, o_b = frozen_dc.halves(f01, f10, 0.25)
    assert (g_a, g_b, o_a, o_b) == pytest.approx((0.80, 0.70, 0.010, -0.020), abs=1e-9)


def test_frozen_dc_swapped_runs_read_wrong():
    f01, f10 = runs(0.80, 0.70, 0.010, -0.020, 0.25)
    g_a, g_b, _, _ = frozen_dc.halves(f10, f01, 0.25)   # the codes' logs given in the wrong order
    assert g_a == pytest.approx(0.70) and g_b == pytest.approx(0.80)     # the halves change places


def test_frozen_dc_bad_inputs_fail():
    f01, f10 = runs(0.8, 0.8, 0, 0, 0.25)
    del f10["outq_mean"]
    with pytest.raises(ValueError):
        frozen_dc.halves(f01, f10, 0.25)
    with pytest.raises(ValueError):
        frozen_dc.halves(f01, f01, 0.0)
    with pytest.raises(ValueError):
        frozen_dc.read_figures("outi_mean = 0.1x\n")


def test_frozen_dc_main_on_missing_file(tmp_path, capsys):
    assert frozen_dc.main([str(tmp_path / "none.log"), str(tmp_path / "none.log"), "0.25"]) == 1


def test_ideal_swapped_loop_reads_back_its_gain():
    """The swapped loop in python (ideal parts) read back through the same formulas: |g| = a1/b1 within the
    256-sample resolution of a second-order loop."""
    import tomllib
    from importlib.resources import files
    from baciq import loops
    p = tomllib.loads((files("baciq") / "coefficients.toml").read_text())["point"]
    c = loops.Circuit.ideal(p["a1"], p["b1"], p["a2"], p["b2"], clip1=0.22, clip2=0.22)
    figs = []
    for test in ("01", "10"):
        r = loops.swapped_loop(np.full(288, 0.25), np.full(288, 0.25), c, test=test)
        figs.append({"outi_mean": post_modes.stream_mean(r.outi[32:]),
                     "outq_mean": post_modes.stream_mean(r.outq[32:])})
    g_a, g_b, o_a, o_b = frozen_dc.halves(figs[0], figs[1], 0.25)
    assert g_a == pytest.approx(p["a1"] / p["b1"], rel=0.03)
    assert g_b == pytest.approx(p["a1"] / p["b1"], rel=0.03)
    assert abs(o_a) < 0.01 and abs(o_b) < 0.01


def test_model_curves_reads_a_params_file_strictly(tmp_path):
    from baciq import model_curves
    f = tmp_path / "p.txt"
    f.write_text("cin_i 5.0322e-13\nvref 0.4\n")
    assert model_curves.read_params(f) == {"cin_i": 5.0322e-13, "vref": 0.4}
    for bad in ("cin_i 5.0e-13x\n", "cin_i\n", "cin_i 1\ncin_i 2\n", ""):
        f.write_text(bad)
        with pytest.raises(ValueError):
            model_curves.read_params(f)

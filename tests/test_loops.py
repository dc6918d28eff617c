"""The swapped loop against the reference loop, charge by charge (DR1, DR2, DR4)."""
import numpy as np
import pytest

from baciq import spectrum
from baciq.search import load_result
from baciq.loops import (FS_VOLTS, Circuit, Half, Wiring, bits, controls, deswap, reference_loop, swapped_loop,
                         to_reference)

# the loop at the coefficient search's point (python/baciq/coefficients.toml)
POINT = load_result()["point"]
A1, B1, A2, B2 = POINT["a1"], POINT["b1"], POINT["a2"], POINT["b2"]
R = A1 / B1
N = 3000


def tone(n, f_hz, amp, phase=0.0):
    return amp * np.exp(1j * (2 * np.pi * f_hz / spectrum.FS * np.arange(n) + phase))


def run_both(u, sel0=0, exc0=0, wiring=None, circuit=None):
    ref = reference_loop(u, A1, B1, A2, B2, states=True)
    c = circuit or Circuit.ideal(A1, B1, A2, B2, wiring=wiring)
    return ref, swapped_loop(u.real, u.imag, c, sel0=sel0, exc0=exc0)


CASES = [  # (frequency Hz, amplitude full scale, phase rad)
    (4.125e6, 0.5, 0.3),
    (3.87e6, 0.1, 1.9),
    (4.2e6, 0.89, 4.0),
    (-4.05e6, 0.5, 0.7),      # a tone at the image frequency
    (4.0e6 + 37e3, 0.01, 2.2),
]


@pytest.mark.parametrize("sel0", [0, 1])
@pytest.mark.parametrize("f,amp,phase", CASES)
def test_swapped_equals_reference(f, amp, phase, sel0):
    u = tone(N, f, amp, phase)
    (v, x1, x2), run = run_both(u, sel0=sel0, exc0=sel0)
    ri, rq = bits(v)
    assert np.array_equal(run.outi, ri), f"OUTI differs first at sample {np.argmax(run.outi != ri)}"
    assert np.array_equal(run.outq, rq), f"OUTQ differs first at sample {np.argmax(run.outq != rq)}"
    # states: at SEL(n) = 0, A = +Re x(n), B = +Im x(n); at SEL(n) = 1 the reverse (volts = 0.4 x full scale)
    assert np.allclose(to_reference(run.a1, run.b1, run.sel), x1, atol=1e-9)
    assert np.allclose(to_reference(run.a2, run.b2, run.sel), x2, atol=1e-9)


def test_state_mapping_signs_are_plus():
    u = tone(64, 4.125e6, 0.5, 0.3)
    (v, x1, _), run = run_both(u)
    n = 10                                      # SEL(10) = 0: A plays I
    assert run.sel[n] == 0 and run.sel[n + 1] == 1
    assert run.a1[n] == pytest.approx(FS_VOLTS * x1[n].real, abs=1e-12)
    assert run.b1[n] == pytest.approx(FS_VOLTS * x1[n].imag, abs=1e-12)
    assert run.b1[n + 1] == pytest.approx(FS_VOLTS * x1[n + 1].real, abs=1e-12)
    assert run.a1[n + 1] == pytest.approx(FS_VOLTS * x1[n + 1].imag, abs=1e-12)


def test_ideal_loop_converts_tone_at_plus_f():
    u = tone(288, 4.125e6, 0.5, 0.3)
    _, run = run_both(u)
    y = spectrum.complex_stream(run.outi[32:], run.outq[32:])
    sndr, level = spectrum.measure(y, 66)
    assert level == pytest.approx(20 * np.log10(0.5 * R), abs=0.3)
    assert sndr > 45
    # at the image (-fs/4, where |NTF|^2 = 16) only shaped noise, about -15 dBFS in three bins
    assert spectrum.tone_dbfs(y, 256 - 66) < level - 6


def test_dr1_sigma_only_on_carried_charge_lands_on_image():
    """Planted sign error (DR1): sigma on the carried charge only, DAC chopped, input and stage-2 sample fixed."""
    u = tone(288, 4.125e6, 0.5, 0.3)
    planted = Wiring(q_input_crossed=False, sample_sigma=False)
    (v, _, _), run = run_both(u, wiring=planted)
    ri, rq = bits(v)
    assert not (np.array_equal(run.outi, ri) and np.array_equal(run.outq, rq))
    y = spectrum.complex_stream(run.outi[32:], run.outq[32:])
    at_f = spectrum.tone_dbfs(y, 66)
    at_image = spectrum.tone_dbfs(y, 256 - 66)
    assert at_f < -15, f"tone still at +f ({at_f:.1f} dBFS)"
    assert at_image > -10, f"image at {at_image:.1f} dBFS"
    assert at_image > at_f + 10


@pytest.mark.parametrize("wiring", [Wiring(carry_sigma=False), Wiring(dac_sigma=False), Wiring(sample_sigma=False),
                                    Wiring(q_input_crossed=False)], ids=["carry", "dac", "sample", "q-input"])
def test_each_missing_sigma_breaks_equivalence(wiring):
    u = tone(N, 4.125e6, 0.5, 0.3)
    (v, _, _), run = run_both(u, wiring=wiring)
    ri, rq = bits(v)
    assert not (np.array_equal(run.outi, ri) and np.array_equal(run.outq, rq))


def test_dr2_deswap_with_previous_sel_fails():
    u = tone(N, 4.125e6, 0.5, 0.3)
    (v, _, _), run = run_both(u)
    ri, rq = bits(v)
    late_i, late_q = deswap(run.q_a, run.q_b, np.roll(run.sel, 1))     # SEL of the sample before
    assert not np.array_equal(late_i, ri)
    assert np.mean(late_i != ri) > 0.2
    y = spectrum.complex_stream(late_i[32:288], late_q[32:288])
    sndr, level = spectrum.measure(y, 66)
    assert level < -15 and sndr < 10
    good_i, good_q = deswap(run.q_a, run.q_b, run.sel)
    assert np.array_equal(good_i, ri) and np.array_equal(good_q, rq)


def test_carry_gets_cold_over_cnew():
    """With C1 != C2 the carried state is scaled by Cold/Cnew and takes the half's sigma."""
    c1 = (2.0e-12, 2.1e-12)
    half = Half(c1=c1, cd1=0.0, c2=(0.5e-12, 0.5e-12), ca2=0.0, cd2=0.0)
    circ = Circuit(cin_i=0.5e-12, cin_q=0.5e-12, a=half, b=half)
    i_in = np.array([0.5, 0.0, 0.0, 0.0])
    run = swapped_loop(i_in, np.zeros(4), circ, sel0=0, exc0=0)
    # sample 0: EXC = 0, so c1[0] holds x(0) and c1[1] is the new feedback capacitor; A plays I, sigma = +1
    assert run.a1[1] == pytest.approx(0.5e-12 / c1[1] * FS_VOLTS * 0.5, rel=1e-12)
    # sample 1: A plays Q, sigma = -1; c1[1] now holds x(1), c1[0] takes over
    assert run.a1[2] == pytest.approx(-c1[1] / c1[0] * run.a1[1], rel=1e-12)
    # sample 2: sigma = +1 again, c1[0] holds, c1[1] takes over
    assert run.a1[3] == pytest.approx(c1[0] / c1[1] * run.a1[2], rel=1e-12)


def test_controls():
    sel, siga, sigb, exc = controls(6, "00", sel0=1)
    assert sel.tolist() == [1, 0, 1, 0, 1, 0]
    assert siga.tolist() == sel.tolist() and sigb.tolist() == (1 - sel).tolist()
    assert exc.tolist() == [0, 1, 0, 1, 0, 1]
    for code, held in (("01", 0), ("10", 1)):
        sel, siga, sigb, exc = controls(6, code)
        assert set(sel.tolist()) == {held} and not siga.any() and not sigb.any()
        assert exc.tolist() == [0, 1, 0, 1, 0, 1]                     # the exchange keeps running (DR4)
    with pytest.raises(ValueError, match="TEST"):
        controls(4, "2")


def _band_noise(x, lo, hi):
    """Mean power of the real stream x - mean over |f| in [lo, hi] (Hann)."""
    x = x - x.mean()
    w = np.hanning(x.size + 1)[:-1]
    p = np.abs(np.fft.fft(w * x)) ** 2
    f = np.abs(np.fft.fftfreq(x.size, 1 / spectrum.FS))
    return p[(f >= lo) & (f <= hi)].mean()


@pytest.mark.parametrize("code", ["01", "10"])
def test_frozen_modes_are_lowpass_and_read_dc(code):
    n = 4096
    i_dc, q_dc = 0.2937, -0.2113          # not binary fractions: no exact decision ties
    run = swapped_loop(np.full(n, i_dc), np.full(n, q_dc), Circuit.ideal(A1, B1, A2, B2), test=code)
    # each half is the low-pass prototype, NTF (1 - 1/z)^2, on its held input; the Q capacitors stay crossed,
    # so the half holding Q sees -Q
    lp = reference_loop(np.array([i_dc + 0j, -q_dc + 0j])[:, None] * np.ones(n), A1, B1, A2, B2, rotation=1)
    i_half, q_half = (run.q_a, run.q_b) if code == "01" else (run.q_b, run.q_a)
    assert np.array_equal(i_half, (lp[0].real > 0).astype(np.uint8))
    assert np.array_equal(q_half, (lp[1].real > 0).astype(np.uint8))
    outi = 2.0 * run.outi - 1
    outq = 2.0 * run.outq - 1
    assert np.array_equal(run.outi, i_half) and np.array_equal(run.outq, q_half)
    assert outi[64:].mean() == pytest.approx(R * i_dc, abs=0.01)          # DC reads back with gain a1/b1
    assert outq[64:].mean() == pytest.approx(-R * q_dc, abs=0.01)
    # noise shaped away from DC: (1 - 1/z)^2 is about 50 dB lower at 100 kHz than at fs/4
    for x in (outi, outq):
        low = _band_noise(x[64:], 20e3, 250e3)
        mid = _band_noise(x[64:], 3.75e6, 4.25e6)
        assert 10 * np.log10(mid / low) > 30


def test_frozen_mode_is_no_bandpass_modulator():
    u = tone(288, 4.125e6, 0.5, 0.3)
    run = swapped_loop(u.real, u.imag, Circuit.ideal(A1, B1, A2, B2), test="01")
    y = spectrum.complex_stream(run.outi[32:], run.outq[32:])
    assert spectrum.measure(y, 66)[0] < 30


def test_test11_idles():
    u = tone(N, 4.125e6, 0.5, 0.3)                # driven, but TEST 11 puts both input pairs at common mode
    run = swapped_loop(u.real, u.imag, Circuit.ideal(A1, B1, A2, B2), test="11")
    # the inputs are ignored: the same as the loop run with zero inputs (an idle loop meets exact decision ties,
    # x2 = 0, which rounding in volts decides differently from the reference in full-scale units, so the idle
    # streams are compared with the swapped loop's own)
    idle = swapped_loop(np.zeros(N), np.zeros(N), Circuit.ideal(A1, B1, A2, B2), test="00")
    assert np.array_equal(run.outi, idle.outi) and np.array_equal(run.outq, idle.outq)
    y = spectrum.complex_stream(run.outi[-2048:], run.outq[-2048:])
    assert spectrum.tone_dbfs(y, 528) < -60           # 4.125 MHz in 2048 bins: no tone
    normal = swapped_loop(u.real, u.imag, Circuit.ideal(A1, B1, A2, B2), test="00")
    y = spectrum.complex_stream(normal.outi[-2048:], normal.outq[-2048:])
    assert spectrum.tone_dbfs(y, 528) == pytest.approx(20 * np.log10(0.5 * R), abs=0.5)


def test_reference_loop_linear_transfer():
    """STF = -(a1/b1) z^-2 in band: the output tone is the input times a1/b1, turned by -j^... (delay 2)."""
    n = 16384 + 512
    k = 4225
    u = 0.5 * np.exp(2j * np.pi * k / 16384 * (np.arange(n) - 512))
    v = reference_loop(u, A1, B1, A2, B2)[512:]
    x, _, _ = spectrum.spectrum(v)
    expected = -R * 0.5 * np.exp(-2j * np.pi * k / 16384 * 2)
    assert abs(x[k] / expected - 1) < 0.02


def test_reference_loop_clips_states():
    u = tone(400, 4.0e6, 1.4)                    # +3 dBFS at fs/4: overload
    _, x1, x2 = reference_loop(u, A1, B1, A2, B2, clip1=1.0, clip2=0.5, states=True)
    assert np.abs(x1.real).max() <= 1.0 and np.abs(x1.imag).max() <= 1.0
    assert np.abs(x2.real).max() <= 0.5 and np.abs(x2.imag).max() <= 0.5
    assert np.abs(x2.real).max() == 0.5


def test_reference_loop_rejects_empty_input():
    with pytest.raises(ValueError):
        reference_loop(np.zeros(0), A1, B1, A2, B2)

"""The measurement (DR6): known tones and noise, swapped I and Q, short against long records, bad inputs."""
import math

import numpy as np
import pytest

from baciq import spectrum
from baciq.search import load_result
from baciq.loops import bits, reference_loop

# the loop at the coefficient search's point (python/baciq/coefficients.toml)
POINT = load_result()["point"]
A1, B1, A2, B2 = POINT["a1"], POINT["b1"], POINT["a2"], POINT["b2"]
R = A1 / B1


def complex_tone(n, k, amp, phase=0.0):
    return amp * np.exp(1j * (2 * np.pi * k * np.arange(n) / n + phase))


def comb(n, bins, amps, seed=1):
    """Known 'noise': coherent tones at the given bins (spaced so that the window's lobes do not overlap)."""
    rng = np.random.default_rng(seed)
    return sum(complex_tone(n, b, a, rng.uniform(0, 2 * np.pi)) for b, a in zip(bins, amps))


@pytest.mark.parametrize("n,k,noise_bins", [
    (256, 66, [62]),                                                    # Hann, band 60..68, tone 65..67
    (1024, 265, list(range(242, 261, 3)) + [269]),                      # Hann, band 240..272
    (16384, 4225, list(range(3845, 4214, 8)) + list(range(4236, 4345, 8))),   # Blackman-Harris, band 3840..4352
])
@pytest.mark.parametrize("amp", [0.5, 1.0, 0.05])
def test_known_tone_and_noise(n, k, noise_bins, amp):
    rng = np.random.default_rng(7)
    namps = rng.uniform(0.5e-3, 2e-3, len(noise_bins))
    y = complex_tone(n, k, amp, 0.4) + comb(n, noise_bins, namps)
    sndr, level = spectrum.measure(y, k)
    assert level == pytest.approx(20 * math.log10(amp), abs=0.1)
    assert sndr == pytest.approx(10 * math.log10(amp ** 2 / np.sum(namps ** 2)), abs=0.1)


def test_white_noise_long_record():
    n, k, amp, p_noise = 65536, 16900, 0.5, 1e-4          # complex noise, total power 1e-4 over fs
    rng = np.random.default_rng(3)
    noise = math.sqrt(p_noise / 2) * (rng.standard_normal(n) + 1j * rng.standard_normal(n))
    y = complex_tone(n, k, amp) + noise
    in_band = p_noise * (len(spectrum.band_bins(n)) - 7) / n
    sndr, level = spectrum.measure(y, k)
    assert sndr == pytest.approx(10 * math.log10(amp ** 2 / in_band), abs=0.3)
    assert level == pytest.approx(20 * math.log10(amp), abs=0.05)


def test_factor_two_in_amplitude_is_caught():
    y = complex_tone(256, 66, 0.5)
    assert spectrum.tone_dbfs(y, 66) == pytest.approx(-6.0206, abs=0.01)
    assert spectrum.tone_dbfs(2 * y, 66) == pytest.approx(0.0, abs=0.01)
    assert abs(spectrum.tone_dbfs(y, 66) - spectrum.tone_dbfs(2 * y, 66)) > 5.9


@pytest.mark.parametrize("n,k", [(256, 66), (16384, 4225)])
def test_swapped_i_q_or_conjugate_moves_tone_to_image(n, k):
    y = complex_tone(n, k, 0.5, 0.3)
    assert spectrum.tone_dbfs(y, k) == pytest.approx(-6.02, abs=0.01)
    for wrong in (y.imag + 1j * y.real, np.conj(y)):
        assert spectrum.tone_dbfs(wrong, k) < -100
        assert spectrum.tone_dbfs(wrong, n - k) == pytest.approx(-6.02, abs=0.01)


def test_swapped_streams_of_a_loop_move_tone_to_image():
    n = np.arange(288)
    v = reference_loop(0.5 * np.exp(1j * (2 * np.pi * 66 / 256 * n + 0.3)), A1, B1, A2, B2)
    outi, outq = bits(v[32:])
    right = spectrum.measure(spectrum.complex_stream(outi, outq), 66)
    wrong = spectrum.measure(spectrum.complex_stream(outq, outi), 66)
    assert right[1] == pytest.approx(20 * math.log10(0.5 * R), abs=0.3)
    # swapped, +f holds only the shaped noise of the image band (|NTF|^2 = 16 there) and the tone sits at -f
    assert wrong[0] < 10 and wrong[1] < right[1] - 2
    assert spectrum.tone_dbfs(spectrum.complex_stream(outq, outi), 256 - 66) == pytest.approx(right[1], abs=0.3)


def test_band_and_windows():
    assert spectrum.band_bins(256).tolist() == list(range(60, 69))
    assert spectrum.window_name(16384) == "blackmanharris"
    assert spectrum.window_name(16383) == "hann"
    assert spectrum.tone_bins(256, 66).tolist() == [65, 66, 67]
    assert spectrum.tone_bins(16384, 4225).tolist() == list(range(4222, 4229))


def _short_and_long(monkeypatch=None):
    """SNDR of 40 ideal-loop records of 256 samples (samples 32..287 from the all-zero start, tone bin 66, not
    periodic in 256) and of 12 long records (16,384 samples, odd bins, three phases)."""
    n = np.arange(288)
    u = np.array([0.5 * np.exp(1j * (2 * np.pi * 66 / 256 * n + ph))
                  for ph in np.linspace(0, 2 * np.pi, 40, endpoint=False) + 0.05])
    short = [spectrum.measure(v[32:], 66)[0] for v in reference_loop(u, A1, B1, A2, B2)]
    m = np.arange(16384 + 512) - 512
    ks = [k for k in (4219, 4225, 4233, 4145) for _ in range(3)]
    ul = np.array([0.5 * np.exp(1j * (2 * np.pi * k / 16384 * m + ph)) for k in (4219, 4225, 4233, 4145)
                   for ph in (0.3, 2.4, 4.5)])
    long = [spectrum.measure(v[512:], k)[0] for v, k in zip(reference_loop(ul, A1, B1, A2, B2), ks)]
    return np.array(short), np.array(long)


def test_short_record_reads_within_2db_of_long():
    short, long = _short_and_long()
    assert abs(np.median(short) - np.median(long)) <= 2.0, (np.median(short), np.median(long))
    assert short.min() > np.median(long) - 10         # no phase falls away (a rectangular window: about 26 dB)


def test_rectangular_window_would_fail(monkeypatch):
    """DR6: the same check fails with a rectangular window, whose leakage of the shaped noise sinks records."""
    monkeypatch.setattr(spectrum, "get_window", lambda name, n, fftbins=True: np.ones(n))
    short, long = _short_and_long()
    assert short.min() < np.median(long) - 10


def test_image_rejection():
    n, k = 1024, 265
    wanted = complex_tone(n, k, 0.5)
    y_tone = wanted + complex_tone(n, n - k, 0.5e-3)              # response at +f to the tone at +f
    y_image = complex_tone(n, n - k, 0.5) + complex_tone(n, k, 1e-3)   # response at +f to the tone at -f
    assert spectrum.image_rejection_db(y_tone, y_image, k) == pytest.approx(20 * math.log10(0.5 / 1e-3), abs=0.01)
    # the records in the wrong order read the inverse
    assert spectrum.image_rejection_db(y_image, y_tone, k) < 0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_sndr_picks_lowest_in_either_order(order):
    n, k = 1024, 265
    good = complex_tone(n, k, 0.5) + comb(n, [245], [1e-3])
    bad = complex_tone(n, k, 0.5) + comb(n, [245], [1e-2])
    recs = [good, bad] if order == (0, 1) else [bad, good]
    value, idx = spectrum.worst_sndr(recs, k)
    assert idx == order.index(1)
    assert value == pytest.approx(20 * math.log10(0.5 / 1e-2), abs=0.1)
    # per-record tone bins too
    value, idx = spectrum.worst_sndr(recs, [k, k])
    assert idx == order.index(1)


@pytest.mark.parametrize("reverse", [False, True])
def test_search_rank_in_either_order(reverse):
    """The coefficient search keeps the highest worst record; within 0.2 dB, the most 0 dBFS margin first."""
    from baciq.search import rank
    pts = [dict(r=0.7, q=1.0, sndr6=51.0, sndr0=53.0, admitted=True),
           dict(r=0.8, q=1.0, sndr6=51.6, sndr0=49.0, admitted=True),      # best, 0 dBFS margin 0.4 dB
           dict(r=0.8, q=1.1, sndr6=51.5, sndr0=51.0, admitted=True),      # tie, margin 2.5 dB: first
           dict(r=1.0, q=1.0, sndr6=53.0, sndr0=26.0, admitted=False)]     # overloads: never
    order = [(x["r"], x["q"]) for x in rank(pts[::-1] if reverse else pts)]
    assert order == [(0.8, 1.1), (0.8, 1.0), (0.7, 1.0)]


def test_complex_stream_maps_bits():
    y = spectrum.complex_stream([0, 1, 1], [1, 0, 1])
    assert y.tolist() == [-1 + 1j, 1 - 1j, 1 + 1j]


@pytest.mark.parametrize("outi,outq,msg", [
    (None, [0, 1], "missing"),
    ([], [], "empty"),
    ([0, 1, 2], [0, 1, 1], "not binary"),
    ([0, 1, -1], [0, 1, 1], "not binary"),
    ([0, 1, 0.5], [0, 1, 1], "not binary"),
    (["a", "b"], [0, 1], "not numeric"),
    ([0, 1, 1], [0, 1], "one length"),
    ([[0, 1], [1, 0]], [[0, 1], [1, 0]], "1-D"),
])
def test_bad_streams_fail_clearly(outi, outq, msg):
    with pytest.raises(ValueError, match=msg):
        spectrum.complex_stream(outi, outq)


def test_bad_records_fail_clearly():
    y = complex_tone(256, 66, 0.5)
    with pytest.raises(ValueError, match="missing"):
        spectrum.measure(None, 66)
    with pytest.raises(ValueError, match="empty"):
        spectrum.measure([], 66)
    with pytest.raises(ValueError, match="too short"):
        spectrum.measure(y[:200], 66)
    with pytest.raises(ValueError, match="not finite"):
        spectrum.measure(np.where(np.arange(256) == 9, np.nan, y), 66)
    with pytest.raises(ValueError, match="not numeric"):
        spectrum.measure(["x"] * 256, 66)
    with pytest.raises(ValueError, match="outside the band"):
        spectrum.measure(y, 10)
    with pytest.raises(ValueError, match="outside the band"):
        spectrum.measure(y, 256 - 66)                    # the image
    with pytest.raises(ValueError, match="integer"):
        spectrum.measure(y, 66.0)
    with pytest.raises(ValueError, match="differ in length"):
        spectrum.image_rejection_db(y, complex_tone(512, 132, 0.5), 66)
    with pytest.raises(ValueError, match="no records"):
        spectrum.worst_sndr([], 66)

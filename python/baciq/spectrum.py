"""Baciq measurement: spectrum, in-band SNDR, tone level and image rejection of the complex output (DR6).

y = OUTI + j OUTQ, bits 0/1 mapped to -1/+1, over N samples; complex FFT with a periodic window (Hann, or
Blackman-Harris for records of 16,384 samples or more), normalised so that a complex tone of amplitude A reads A at
its bin. The tone is its bin k with the window's main lobe around it: k-1..k+1 for Hann; k-3..k+3 for the 4-term
Blackman-Harris, whose coherent tone also fills bins k+-2 and k+-3 (-14 dB of the tone's power; left among the
noise bins they would cap SNDR near 14 dB). SNDR is the tone's power over the power of the other bins within
|f - 4 MHz| <= 250 kHz (fs = 16 MHz), both summed over bins and divided by the window's noise bandwidth in bins.
tone_dbfs is the tone's amplitude in dB relative to amplitude 1 (full scale).
"""
import math

import numpy as np
from scipy.signal import get_window

FS = 16e6                 # clock, Hz
F_CENTER = 4e6            # band centre fs/4, Hz
HALF_BAND = 250e3         # band half-width, Hz
MIN_SAMPLES = 256         # the transistor run's record; fewer leave too few noise bins in band (9 at 256)
LONG_RECORD = 16384       # from this length on, Blackman-Harris
MAIN_LOBE = {"hann": 1, "blackmanharris": 3}   # bins each side of k that a coherent tone fills


def window_name(n):
    """The window for a record of n samples."""
    return "blackmanharris" if n >= LONG_RECORD else "hann"


def complex_stream(outi, outq):
    """y = OUTI + j OUTQ from two bit streams (0/1), mapped to -1/+1."""
    outi = _bits(outi, "OUTI")
    outq = _bits(outq, "OUTQ")
    if outi.size != outq.size:
        raise ValueError(f"OUTI has {outi.size} samples and OUTQ {outq.size}: the streams must be of one length")
    return (2.0 * outi - 1.0) + 1j * (2.0 * outq - 1.0)


def _bits(x, name):
    if x is None:
        raise ValueError(f"{name} is missing")
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name} is not numeric: {exc}") from None
    if a.ndim != 1:
        raise ValueError(f"{name} must be a 1-D stream, not shape {a.shape}")
    if a.size == 0:
        raise ValueError(f"{name} is empty")
    bad = ~((a == 0) | (a == 1))
    if bad.any():
        i = int(np.argmax(bad))
        raise ValueError(f"{name} is not binary: sample {i} is {a[i]!r} (bits must be 0 or 1)")
    return a


def _record(y):
    if y is None:
        raise ValueError("the record is missing")
    try:
        y = np.asarray(y, dtype=complex)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"the record is not numeric: {exc}") from None
    if y.ndim != 1:
        raise ValueError(f"the record must be 1-D, not shape {y.shape}")
    if y.size == 0:
        raise ValueError("the record is empty")
    if y.size < MIN_SAMPLES:
        raise ValueError(f"the record is too short: {y.size} samples, at least {MIN_SAMPLES} needed")
    if not np.all(np.isfinite(y)):
        raise ValueError("the record holds a value that is not finite")
    return y


def spectrum(y):
    """Normalised complex spectrum of y: X[k] = sum w[n] y[n] exp(-j 2 pi k n / N) / sum w[n].

    Returns (X, enbw_bins, window name). A complex tone of amplitude A at bin k reads |X[k]| = A.
    """
    y = _record(y)
    n = y.size
    name = window_name(n)
    w = get_window(name, n, fftbins=True)          # periodic
    x = np.fft.fft(w * y) / w.sum()
    enbw = n * np.sum(w * w) / w.sum() ** 2
    return x, enbw, name


def frequencies(n):
    """Signed bin frequencies (Hz) of an n-point FFT, in FFT order."""
    return np.fft.fftfreq(n, d=1.0 / FS)


def band_bins(n):
    """Bins k (0..n-1) with |f_k - 4 MHz| <= 250 kHz."""
    f = frequencies(n)
    return np.flatnonzero(np.abs(f - F_CENTER) <= HALF_BAND * (1 + 1e-12))


def tone_bins(n, k):
    """The tone's bins: k and the window's main lobe around it."""
    half = MAIN_LOBE[window_name(n)]
    return np.arange(k - half, k + half + 1) % n


def _check_bin(n, k):
    if isinstance(k, bool) or not isinstance(k, (int, np.integer)):
        raise ValueError(f"the tone bin must be an integer, not {k!r}")
    band = band_bins(n)
    if int(k) not in band:
        raise ValueError(f"tone bin {k} ({frequencies(n)[int(k) % n] / 1e6:.4f} MHz) is outside the band "
                         f"(bins {band[0]}..{band[-1]} of {n}: 4 MHz +- 250 kHz)")
    return int(k)


def tone_power(x, enbw, k):
    """Power of the tone at bin k (any bin), in full-scale units (amplitude A reads A**2)."""
    n = x.size
    return float(np.sum(np.abs(x[tone_bins(n, k)]) ** 2) / enbw)


def measure(y, k):
    """In-band SNDR (dB) and tone level (dBFS) of the record y with its tone at bin k.

    Returns (sndr_db, tone_dbfs)."""
    x, enbw, _ = spectrum(y)
    n = x.size
    k = _check_bin(n, k)
    tone = set(tone_bins(n, k).tolist())
    noise_bins = [b for b in band_bins(n) if b not in tone]
    if len(noise_bins) < 2:
        raise ValueError(f"tone bin {k} leaves {len(noise_bins)} noise bins in band: the record is too short")
    p_tone = tone_power(x, enbw, k)
    p_noise = float(np.sum(np.abs(x[noise_bins]) ** 2) / enbw)
    if p_tone <= 0:
        raise ValueError(f"no power at tone bin {k}")
    sndr = math.inf if p_noise == 0 else 10 * math.log10(p_tone / p_noise)
    return sndr, 10 * math.log10(p_tone)


def sndr_db(y, k):
    """In-band SNDR (dB) of y with its tone at bin k."""
    return measure(y, k)[0]


def tone_dbfs(y, k):
    """Amplitude (dBFS) of y at bin k, any bin (e.g. an image at -f): the main-lobe bins over the window's noise
    bandwidth."""
    x, enbw, _ = spectrum(y)
    if isinstance(k, bool) or not isinstance(k, (int, np.integer)):
        raise ValueError(f"the tone bin must be an integer, not {k!r}")
    p = tone_power(x, enbw, int(k))
    return -math.inf if p == 0 else 10 * math.log10(p)


def image_rejection_db(y_tone, y_image, k):
    """Image rejection at bin k (dB): the response at +f to a tone driven at +f (record y_tone) over the response
    at +f to the same tone driven at -f (record y_image). Both are read at bin k, in band."""
    y_tone = _record(y_tone)
    y_image = _record(y_image)
    if y_tone.size != y_image.size:
        raise ValueError(f"the records differ in length ({y_tone.size} and {y_image.size})")
    k = _check_bin(y_tone.size, k)
    x1, enbw, _ = spectrum(y_tone)
    x2, _, _ = spectrum(y_image)
    p_wanted = tone_power(x1, enbw, k)
    p_image = tone_power(x2, enbw, k)
    if p_wanted <= 0:
        raise ValueError(f"the tone record has no power at bin {k}")
    return math.inf if p_image == 0 else 10 * math.log10(p_wanted / p_image)


def worst_sndr(records, k):
    """The lowest in-band SNDR over several records (each a complex record, tone at bin k, or one bin each when k
    is a sequence). Returns (sndr_db, index of that record)."""
    records = list(records) if records is not None else []
    if not records:
        raise ValueError("worst_sndr: no records")
    ks = list(k) if np.ndim(k) else [k] * len(records)
    if len(ks) != len(records):
        raise ValueError(f"worst_sndr: {len(records)} records but {len(ks)} tone bins")
    values = [measure(y, kk)[0] for y, kk in zip(records, ks)]
    i = int(np.argmin(values))
    return values[i], i


def spectrum_table(y):
    """(bin, frequency Hz, dBFS) rows for every bin, ordered from -fs/2 to fs/2."""
    x, _, _ = spectrum(y)
    n = x.size
    f = frequencies(n)
    order = np.argsort(f, kind="stable")
    mag = np.abs(x[order])
    with np.errstate(divide="ignore"):
        db = 20 * np.log10(np.maximum(mag, 1e-30))
    signed = np.where(order >= (n + 1) // 2, order - n, order)
    return np.column_stack([signed, f[order], db])

"""Baciq image measurement and the tester's trim search (architecture sections 1 and 5; design review R12).

A complex tone at -f (bin -k) lies where the loop's noise transfer is highest (|NTF|^2 = 16 at -fs/4), and the
one-bit loop passes little of it (on the ideal reference loop, a -6 dBFS tone at -4.13 MHz comes out about 33 dB
down at -f); an I/Q gain error leaks part of it to +f, in band, where the tester reads it. For one record y of the
modulator driven at -f with a fixed phase:

    leak(y, k) = X[+k]                   (complex; X the normalised spectrum of spectrum.spectrum)

is the signed image error: its magnitude is the image's level (full-scale units), and its sign and phase follow the
sign of the I/Q error, against the fixed phase of the drive (the loop's delay is the same at every code). An I/Q gain
error e gives |leak| = |e| A / 2 (A the drive's amplitude times the loop's gain at +f): the direct tone splits into
(1 + (1 + e)) / 2 at -f and e / 2 at +f. The trim word moves C_inQ by a step per code, so leak(code) is close to a
straight line in the complex plane: the search fits that line through the codes it has run and takes the code
nearest its zero (never a line through the unsigned rejection, which is V-shaped: R12), then runs the codes around
it and keeps the one with the least measured leak.

Image rejection (the specification's figure) at a code: the response at +f to a tone at +f over the response at +f
to the same tone at -f, both read at bin +k (spectrum.image_rejection_db).
"""
import math

import numpy as np

from . import spectrum

N_CODES = 16


def leak(y, k):
    """Signed image error of a record y driven at -f with a fixed phase: its complex amplitude X[+k] at bin +k."""
    x, _, _ = spectrum.spectrum(y)
    n = x.size
    if isinstance(k, bool) or not isinstance(k, (int, np.integer)):
        raise ValueError(f"the tone bin must be an integer, not {k!r}")
    k = int(k)
    if k not in spectrum.band_bins(n):
        raise ValueError(f"bin {k} is not in band")
    return complex(x[k])


def line_zero(codes, leaks):
    """The real code c where the least-squares line leak(c) = alpha + beta c (complex alpha, beta) comes nearest
    zero: c = -Re(conj(beta) alpha) / |beta|^2. Needs two or more distinct codes."""
    c = np.asarray(codes, dtype=float)
    e = np.asarray(leaks, dtype=complex)
    if c.size != e.size or c.size < 2 or np.unique(c).size < 2:
        raise ValueError("line_zero: two or more distinct codes, each with its leak, are needed")
    if not np.all(np.isfinite(e)):
        raise ValueError("line_zero: a leak is not finite")
    a = np.column_stack([np.ones_like(c), c])
    (alpha, beta), *_ = np.linalg.lstsq(a.astype(complex), e, rcond=None)
    if abs(beta) * np.ptp(c) <= 1e-9 * np.max(np.abs(e)):
        raise ValueError("line_zero: the leak does not change with the code")
    return float(-(np.conj(beta) * alpha).real / abs(beta) ** 2)


def search(run_leak, first=(0, N_CODES - 1), around=1):
    """The tester's trim search. run_leak(code) -> complex leak of a run at that code (-f tone).

    Runs the codes in `first`, fits the line, rounds its zero into 0..15, runs the codes within `around` of it that
    have not run yet, and returns (chosen code, {code: leak}) with the chosen code the least |leak| among the codes
    near the zero."""
    leaks = {}
    for c in first:
        leaks[c] = run_leak(c)
    zero = line_zero(list(leaks), list(leaks.values()))
    centre = min(max(int(round(zero)), 0), N_CODES - 1)
    near = [c for c in range(centre - around, centre + around + 1) if 0 <= c < N_CODES]
    for c in near:
        if c not in leaks:
            leaks[c] = run_leak(c)
    chosen = min(near, key=lambda c: (abs(leaks[c]), c))
    return chosen, leaks


def rejection_db(y_plus, y_minus, k):
    """Image rejection (dB) at bin k: spectrum.image_rejection_db of the +f and -f records."""
    return spectrum.image_rejection_db(y_plus, y_minus, k)


def leak_db(e):
    """|leak| in dB (negative)."""
    return -math.inf if e == 0 else 20 * math.log10(abs(e))

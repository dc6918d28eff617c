"""Coefficient search on the reference loop (DR7, DR8): `python3 -m baciq.search` writes
python/baciq/coefficients.toml.

The one-bit loop's conversion depends on two ratios only, r = a1/b1 and q = b2/(2 a2 b1) (scaling x1 by m, with
a1 and b1 times m and a2 over m, or x2 by k, with a2 and b2 times k, leaves every decision unchanged); the scale
a1, a2 matters only where a state meets its OTA's output range. Each point (r, q) is therefore run at the scale
that puts the 99.9th percentile of |Re x1| and |Re x2| at -6 dBFS on the stage-1 OTA window, 0.55 full scale
(0.22 V differential), with both states clipped at +-1.0 full scale (0.4 V differential, 0.05-0.45 V a side),
taken as the OTA's output range until the OTA benches give it; the window is where the OTA keeps its gain.

Records: 16,384 samples after 512 of warm-up, Blackman-Harris, three odd tone bins near 4.125 MHz and one within
80 kHz of 4 MHz (where a cubic error of the first stage lands its product in band), three phases each, and the
17 points of the coefficient spread (nominal and the 16 corners of +-3% on a1, b1, a2, b2): 204 records a point
and amplitude. Noise: the budget of architecture section 5 as input-referred white noise, in units of the input
capacitor's kT/C (72 dB under the -6 dBFS tone in band at 85 C): input 1, DAC1 0.8, exchange 1/a1, OTA1 1,
stage 2 0.4, i.e. 72 - 10 log10(3.2 + 1/a1) dB (63.5 dB at a1 = 0.25), an estimate.

Overload: a record converts without overload when its tone reads within 0.5 dB of the linear gain (a1/b1) A and
its SNDR is at most 3 dB under the point's worst -6 dBFS record (a loop that holds its quantisation noise gains
6 dB from -6 to 0 dBFS; one that overloads loses it, falling 10-27 dB). A point is admitted when every record of a
sustained 0 dBFS tone converts without overload over the spread. Among admitted points the one with the highest
worst -6 dBFS record that recovers from 0 and +3 dBFS bursts is kept; points within 0.2 dB of the highest count
as equal (the record set resolves no finer), and among them the one with the most 0 dBFS margin goes first.
The kept point is then run again at its scale rounded down to 0.005 (the suggested a1, a2), where its figures,
its maximum stable amplitude (0.5 dB steps, every record over the spread) and its recovery are taken.
"""
import argparse
import itertools
import math
import os
import sys
import time

import numpy as np

from . import spectrum
from .loops import reference_loop

N_RECORD = 16384                       # samples analysed a record (Blackman-Harris)
WARMUP = 512                           # samples run from the all-zero start before the record
TONE_BINS = (4219, 4225, 4233, 4145)   # 4.1199, 4.1260, 4.1338 MHz, and 4.0479 MHz (48 kHz above 4 MHz)
PHASES = (0.3, 2.4, 4.5)               # rad
SPREAD = 0.03                          # coefficient spread, each of a1 b1 a2 b2
CLIP = 1.0                             # OTA output range, both stages, full-scale units (0.4 V differential)
WINDOW = 0.55                          # stage-1 OTA window in normal use, full-scale units (0.22 V differential)
PERCENTILE = 99.9
KTC_DB = 72.0                          # input capacitor's kT/C, in band, under the -6 dBFS tone, 85 C
NOISE_TERMS = {"input": 1.0, "dac1": 0.8, "ota1": 1.0, "stage2": 0.4}   # plus the exchange, 1/a1
TONE_TOLERANCE_DB = 0.5                # overload: tone off its linear gain by more than this
OVERLOAD_DROP_DB = 3.0                 # overload: SNDR this far under the worst -6 dBFS record
TARGET_DB = 56.0                       # the model row, SNDR at -6 dBFS
REF_A1, REF_A2 = 0.25, 0.4             # first-cut scale of the circuit, for the printed state percentiles
CIN = 0.5e-12                          # input capacitor, F
CF2 = 0.5e-12                          # stage-2 feedback capacitor, F
SEED = 20261219
AMP_M6 = 10 ** (-6 / 20)
# recovery: bursts of BURST samples at 0 and +3 dBFS, then the -6 dBFS tone for AFTER samples; tones coherent in
# the band filter's frame; the in-band error, averaged over records, against the burst-free runs
BURST, AFTER = 4096, 8192
RECOVERY_BINS = (1055, 1057, 1059, 1037)     # in 4096 bins: 4.1211, 4.1289, 4.1367, 4.0508 MHz
BAND_TAPS = 257                        # complex band filter, 4 MHz +- 250 kHz (its span sets the resolution)
SMOOTH = 256                           # samples of the moving average of the filtered error power
RECOVERY_DB = 1.0
TIE_DB = 0.2                           # worst -6 dBFS records this close count as equal (the record set resolves
                                       # no finer): among them the most 0 dBFS margin goes first

R_GRID = tuple(np.round(np.arange(0.600, 1.0001, 0.025), 4))
Q_GRID = tuple(np.round(np.arange(0.7, 1.6001, 0.1), 4))
RESULT = os.path.join(os.path.dirname(__file__), "coefficients.toml")


def load_result(path=RESULT):
    """The committed result of the search (python/baciq/coefficients.toml) as a dict."""
    import tomllib
    with open(path, "rb") as f:
        return tomllib.load(f)


NOISE_DB = None                        # --noise-db: a measured in-band noise in place of the budget (None: budget)


def noise_db(a1):
    """In-band input-referred noise under the -6 dBFS tone (dB): the section-5 budget, an estimate; or the figure
    given with --noise-db (NOISE_DB)."""
    if NOISE_DB is not None:
        return NOISE_DB
    return KTC_DB - 10 * math.log10(sum(NOISE_TERMS.values()) + 1 / a1)


def coefficients(r, q, a1, a2):
    """(a1, b1, a2, b2) of the point r = a1/b1, q = b2/(2 a2 b1) at the scale a1, a2."""
    b1 = a1 / r
    return a1, b1, a2, 2 * q * a2 * b1


def spread_corners(spread=SPREAD):
    """Multipliers of (a1, b1, a2, b2): nominal, then the 16 corners of +-spread."""
    corners = [(1.0, 1.0, 1.0, 1.0)] + list(itertools.product((1 - spread, 1 + spread), repeat=4))
    return np.array(corners)


def complex_noise(n, ndb, rng, rows=1):
    """Complex white noise whose power within 4 MHz +- 250 kHz sits ndb under a -6 dBFS tone (power 0.25)."""
    p_band = 0.25 * 10 ** (-ndb / 10)
    sigma2 = p_band * spectrum.FS / (2 * spectrum.HALF_BAND)
    return math.sqrt(sigma2 / 2) * (rng.standard_normal((rows, n)) + 1j * rng.standard_normal((rows, n)))


def tone_rows(amplitude, ndb=None, bins=TONE_BINS, phases=PHASES, frame=N_RECORD, n=N_RECORD + WARMUP,
              envelope=None, seed=SEED):
    """Inputs, one row a (bin, phase): amplitude * exp(j (2 pi k m / frame + phase)), m counted from the end of
    the warm-up, plus noise (ndb; None: none). envelope: a per-sample amplitude in place of amplitude.
    Returns (rows, bins of the rows)."""
    m = np.arange(n) - WARMUP
    amp = amplitude if envelope is None else envelope
    rows = np.array([amp * np.exp(1j * (2 * np.pi * k * m / frame + ph)) for k in bins for ph in phases])
    ks = [k for k in bins for _ in phases]
    if ndb is not None:
        rows = rows + complex_noise(n, ndb, np.random.default_rng(seed), len(rows))
    return rows, ks


def _coefficient_rows(points, corners):
    """(points x corners, 4) coefficients: each point's (a1, b1, a2, b2) times each corner's multipliers."""
    c = np.asarray(points, dtype=float)[:, None, :] * corners[None, :, :]
    return c.reshape(-1, 4)


def run_records(coef, u, clip=None, states=False, chunk=816):
    """Run every (coefficient row, input row) pair: coef (P, 4), u (R, n). Returns v of shape (P, R, n), or
    with states=True the peaks and 99.9th percentiles of |Re x1| and |Re x2| too (each (P, R)). clip: the OTA
    output range (full-scale units; None: CLIP, which --clip sets)."""
    clip = CLIP if clip is None else clip
    p, r = len(coef), len(u)
    c = np.repeat(coef, r, axis=0)
    idx = np.tile(np.arange(r), p)
    v = np.empty((p * r, u.shape[1]), dtype=complex)
    st = {k: np.empty(p * r) for k in ("peak1", "peak2", "p1", "p2")}
    for s in range(0, p * r, chunk):
        sl = slice(s, s + chunk)
        out = reference_loop(u[idx[sl]], c[sl, 0], c[sl, 1], c[sl, 2], c[sl, 3], clip1=clip, clip2=clip,
                             states=states)
        if states:
            v[sl], x1, x2 = out
            ax1, ax2 = np.abs(x1.real[:, WARMUP:]), np.abs(x2.real[:, WARMUP:])
            st["peak1"][sl], st["peak2"][sl] = ax1.max(axis=1), ax2.max(axis=1)
            st["p1"][sl] = np.percentile(ax1, PERCENTILE, axis=1)
            st["p2"][sl] = np.percentile(ax2, PERCENTILE, axis=1)
        else:
            v[sl] = out
    v = v.reshape(p, r, -1)
    if states:
        return v, {k: a.reshape(p, r) for k, a in st.items()}
    return v


def measure_records(v, ks):
    """SNDR and tone level of each record (the last N_RECORD samples): arrays (P, R)."""
    p, r, _ = v.shape
    sndr = np.empty((p, r))
    tone = np.empty((p, r))
    for i in range(p):
        for j in range(r):
            sndr[i, j], tone[i, j] = spectrum.measure(v[i, j, -N_RECORD:], int(ks[j]))
    return sndr, tone


def state_scale(r, q):
    """p99.9 and peak of |Re x1|, |Re x2| at -6 dBFS, nominal coefficients at a1 = 0.25, a2 = 0.4, and the scale
    (a1, a2) that puts both percentiles on the window."""
    u, _ = tone_rows(AMP_M6, noise_db(REF_A1))
    _, st = run_records(np.array([coefficients(r, q, REF_A1, REF_A2)]), u, states=True)
    p1, p2 = float(st["p1"].max()), float(st["p2"].max())
    a1 = REF_A1 * WINDOW / p1                 # x1 scales with a1 (b1 = a1/r, a2 held by a2 x1)
    a2 = REF_A2 * p1 / p2                      # x2 scales with a1 a2
    return {"p1": p1, "p2": p2, "peak1": float(st["peak1"].max()), "peak2": float(st["peak2"].max()),
            "a1": a1, "a2": a2}


def evaluate(points, corners=None):
    """Worst-case figures of each point (r, q, a1, a2) over tones, phases and the spread.

    Returns a list of dicts: worst SQNR (no noise) and SNDR at -6 dBFS, worst SNDR and largest tone error at
    0 dBFS, and whether the point is admitted."""
    corners = spread_corners() if corners is None else corners
    out = []
    for r, q, a1, a2 in points:
        coef = _coefficient_rows([coefficients(r, q, a1, a2)], corners)
        ndb = noise_db(a1)
        gain = coef[:, 0] / coef[:, 1]
        res = {"r": r, "q": q, "a1": a1, "a2": a2, "noise_db": ndb}
        for name, amp, noisy in (("sqnr6", AMP_M6, False), ("sndr6", AMP_M6, True), ("sndr0", 1.0, True)):
            u, ks = tone_rows(amp, ndb if noisy else None)
            sndr, tone = measure_records(run_records(coef, u), ks)
            err = tone - 20 * np.log10(gain[:, None] * amp)
            res[name] = float(sndr.min())
            res[name + "_tone_err"] = float(np.abs(err).max())
        res["admitted"] = bool(res["sndr0"] >= res["sndr6"] - OVERLOAD_DROP_DB
                               and res["sndr0_tone_err"] <= TONE_TOLERANCE_DB)
        out.append(res)
    return out


def converts(r, q, a1, a2, amplitude, floor_db, corners=None):
    """True when every record at this amplitude converts without overload (tone within 0.5 dB of its linear
    gain, SNDR at least floor_db), over tones, phases and the spread."""
    corners = spread_corners() if corners is None else corners
    coef = _coefficient_rows([coefficients(r, q, a1, a2)], corners)
    u, ks = tone_rows(amplitude, noise_db(a1))
    sndr, tone = measure_records(run_records(coef, u), ks)
    err = tone - 20 * np.log10(coef[:, 0:1] / coef[:, 1:2] * amplitude)
    return bool(sndr.min() >= floor_db and np.abs(err).max() <= TONE_TOLERANCE_DB), float(sndr.min())


def max_stable_amplitude(r, q, a1, a2, floor_db, start=0.0, step=0.5, stop=6.0):
    """Highest amplitude (dBFS, in steps) up to which every record converts without overload."""
    best = None
    a = start
    while a <= stop + 1e-9:
        ok, _ = converts(r, q, a1, a2, 10 ** (a / 20), floor_db)
        if not ok:
            break
        best = a
        a += step
    if best is None:                       # not even at start: step down
        a = start - step
        while a >= -6 - 1e-9:
            if converts(r, q, a1, a2, 10 ** (a / 20), floor_db)[0]:
                return a
            a -= step
        return -math.inf
    return best


def band_filter(taps=BAND_TAPS):
    """Complex FIR passing 4 MHz +- 250 kHz, unit gain in band (Hann-windowed sinc shifted to fs/4)."""
    m = np.arange(taps) - (taps - 1) / 2
    h = (2 * spectrum.HALF_BAND / spectrum.FS) * np.sinc(2 * spectrum.HALF_BAND / spectrum.FS * m)
    h *= np.hanning(taps)
    h /= h.sum()
    return h * np.exp(2j * np.pi * spectrum.F_CENTER / spectrum.FS * m)


def recovery(r, q, a1, a2, burst_dbfs, corners=None):
    """Samples after the end of a burst at burst_dbfs until the in-band error power, averaged over records (tones,
    phases, spread) and over SMOOTH samples, stays within 1 dB of that of burst-free runs (SNDR within 1 dB). The
    band filter spans BAND_TAPS samples, which bounds the resolution. Returns (samples, worst excess dB in the
    last half of the record)."""
    corners = spread_corners() if corners is None else corners
    coef = _coefficient_rows([coefficients(r, q, a1, a2)], corners)
    n = WARMUP + BURST + AFTER
    env = np.full(n, AMP_M6)
    env[WARMUP:WARMUP + BURST] = 10 ** (burst_dbfs / 20)
    clean = np.full(n, AMP_M6)
    u_b, _ = tone_rows(None, noise_db(a1), bins=RECOVERY_BINS, frame=4096, n=n, envelope=env)
    u_c, _ = tone_rows(None, noise_db(a1), bins=RECOVERY_BINS, frame=4096, n=n, envelope=clean)
    tone_b, _ = tone_rows(None, None, bins=RECOVERY_BINS, frame=4096, n=n, envelope=env)
    tone_c, _ = tone_rows(None, None, bins=RECOVERY_BINS, frame=4096, n=n, envelope=clean)
    v_b = run_records(coef, u_b)
    v_c = run_records(coef, u_c)
    h = band_filter()
    p_b = np.zeros(n)
    p_c = np.zeros(n)
    for i in range(v_b.shape[0]):
        for j in range(v_b.shape[1]):
            # the tone's path: v's tone = g * input tone (STF at the tone, delay included), g from the clean run
            t_c = tone_c[j]
            seg = slice(WARMUP, n)
            g = np.vdot(t_c[seg], v_c[i, j, seg]) / np.vdot(t_c[seg], t_c[seg])
            e_b = np.convolve(v_b[i, j] - g * tone_b[j], h, mode="same")
            e_c = np.convolve(v_c[i, j] - g * t_c, h, mode="same")
            p_b += np.abs(e_b) ** 2
            p_c += np.abs(e_c) ** 2
    kernel = np.ones(SMOOTH) / SMOOTH
    p_b = np.convolve(p_b, kernel, mode="same")
    steady = p_c[WARMUP + BURST + BAND_TAPS:n - BAND_TAPS].mean()
    after = p_b[WARMUP + BURST:n - BAND_TAPS]
    excess = 10 * np.log10(after / steady)
    bad = np.flatnonzero(excess > RECOVERY_DB)
    samples = 0 if bad.size == 0 else int(bad[-1] + 1)
    tail = excess[len(excess) // 2:]
    return samples, float(tail.max())


def search(r_grid=R_GRID, q_grid=Q_GRID, log=print):
    """The whole search: scale, evaluate and admit every grid point, then keep the best that recovers."""
    t0 = time.time()
    grid = []
    for r in r_grid:
        for q in q_grid:
            sc = state_scale(r, q)
            grid.append((float(r), float(q), sc["a1"], sc["a2"]))
    log(f"scaled {len(grid)} points in {time.time() - t0:.0f} s")
    results = []
    for k, pt in enumerate(grid):
        res = evaluate([pt])[0]
        results.append(res)
        log(f"  r {res['r']:.3f} q {res['q']:.2f} a1 {res['a1']:.3f} a2 {res['a2']:.3f}: -6 dBFS worst SQNR "
            f"{res['sqnr6']:.2f} SNDR {res['sndr6']:.2f} dB; 0 dBFS worst {res['sndr0']:.2f} dB, tone "
            f"{res['sndr0_tone_err']:.2f} dB off: {'admitted' if res['admitted'] else 'overloads'}"
            f"  [{k + 1}/{len(grid)}, {time.time() - t0:.0f} s]")
    return results


def rank(results):
    """Admitted points, best first: by worst -6 dBFS SNDR, where points within TIE_DB of the best go first in
    order of their 0 dBFS margin (worst 0 dBFS SNDR over the overload floor)."""
    admitted = sorted((x for x in results if x["admitted"]), key=lambda x: -x["sndr6"])
    if not admitted:
        return []
    best = admitted[0]["sndr6"]
    ties = [x for x in admitted if x["sndr6"] >= best - TIE_DB]
    ties.sort(key=lambda x: -(x["sndr0"] - x["sndr6"]))
    return ties + [x for x in admitted if x["sndr6"] < best - TIE_DB]


def _fmt(x):
    return "inf" if x == math.inf else ("-inf" if x == -math.inf else f"{x:.4g}")


def write_result(path, chosen, results, scale, figures):
    """The committed result file (TOML)."""
    r, q, a1, a2 = chosen["r"], chosen["q"], figures["a1"], figures["a2"]
    _, b1, _, b2 = coefficients(r, q, a1, a2)
    cf1 = CIN / a1
    caps = {"cin": CIN, "cf1": cf1, "cd1": b1 * cf1 / 2, "cf2": CF2, "ca2": a2 * CF2, "cd2": b2 * CF2 / 2}
    admitted = sum(1 for x in results if x["admitted"])
    lines = [
        "# Generated by `python3 -m baciq.search` (python/baciq/search.py); rerun it to regenerate this file.",
        "# Coefficient search on the reference loop (DR7, DR8): states clipped at +-1.0 full scale, 16,384-sample",
        "# Blackman-Harris records, tone bins " + ", ".join(str(k) for k in TONE_BINS)
        + " of 16384, phases " + ", ".join(str(p) for p in PHASES) + " rad,",
        f"# noise {KTC_DB:g} - 10 log10(3.2 + 1/a1) dB under the -6 dBFS tone (estimate), +-{SPREAD:.0%} spread "
        "(17 points).",
        "",
        "[search]",
        f"points = {len(results)}",
        f"admitted = {admitted}",
        f"r_grid = [{', '.join(_fmt(x) for x in sorted({x['r'] for x in results}))}]",
        f"q_grid = [{', '.join(_fmt(x) for x in sorted({x['q'] for x in results}))}]",
        f"tie_db = {TIE_DB}",
        f"overload_rule = \"tone within {TONE_TOLERANCE_DB} dB of a1/b1 times the amplitude and SNDR at most "
        f"{OVERLOAD_DROP_DB} dB under the worst -6 dBFS record, every record over the spread\"",
        "",
        "[point]",
        "# r = a1/b1, q = b2/(2 a2 b1); a1 and a2 put the -6 dBFS states on the 0.55 full-scale window",
        f"a1_over_b1 = {r:.4g}",
        f"q = {q:.4g}",
        f"a1 = {a1:.4g}",
        f"b1 = {b1:.6g}",
        f"a2 = {a2:.4g}",
        f"b2 = {b2:.6g}",
        "",
        "[figures]",
        "# worst record over tones, phases and the spread, reference loop at the point above",
        f"worst_sqnr_db_minus6 = {figures['sqnr6']:.2f}",
        f"worst_sndr_db_minus6 = {figures['sndr6']:.2f}",
        f"worst_sndr_db_0dbfs = {figures['sndr0']:.2f}",
        f"noise_db_under_minus6 = {noise_db(a1):.2f}",
        f"max_stable_amplitude_dbfs = {figures['msa']:.1f}",
        f"recovery_samples_0dbfs = {figures['rec0']}",
        f"recovery_samples_3dbfs = {figures['rec3']}",
        f"target_db = {TARGET_DB:g}",
        f"target_met = {'true' if figures['sndr6'] >= TARGET_DB else 'false'}",
        "",
        "[states]",
        "# -6 dBFS, nominal coefficients at the first-cut scale a1 = 0.25, a2 = 0.4, full-scale units",
        f"x1_re_p999 = {scale['p1']:.4f}",
        f"x1_re_peak = {scale['peak1']:.4f}",
        f"x2_re_p999 = {scale['p2']:.4f}",
        f"x2_re_peak = {scale['peak2']:.4f}",
        "# at the point's a1, a2",
        f"x1_re_p999_chosen = {figures['p1']:.4f}",
        f"x1_re_peak_chosen = {figures['peak1']:.4f}",
        f"x2_re_p999_chosen = {figures['p2']:.4f}",
        f"x2_re_peak_chosen = {figures['peak2']:.4f}",
        "",
        "[capacitors]",
        "# fF: Cf1 = Cin/a1, Cd1 = b1 Cf1/2, Ca2 = a2 Cf2, Cd2 = b2 Cf2/2",
    ]
    lines += [f"{k}_ff = {v * 1e15:.1f}" for k, v in caps.items()]
    lines += ["", "# the best admitted grid points, at their own scale (worst records, dB)"]
    for x in rank(results)[:6]:
        lines += ["[[ranking]]", f"a1_over_b1 = {x['r']:.4g}", f"q = {x['q']:.4g}",
                  f"worst_sqnr_db_minus6 = {x['sqnr6']:.2f}", f"worst_sndr_db_minus6 = {x['sndr6']:.2f}",
                  f"worst_sndr_db_0dbfs = {x['sndr0']:.2f}"]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return caps


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m baciq.search", description=__doc__.split("\n\n")[0])
    ap.add_argument("--out", default=RESULT, help="result file (default: python/baciq/coefficients.toml)")
    ap.add_argument("--quick", action="store_true", help="a 3 x 2 grid, to check the command; writes nothing "
                    "unless --out is given")
    ap.add_argument("--clip", type=float, help="both states' OTA output range, full-scale units (default 1.0)")
    ap.add_argument("--noise-db", type=float, help="in-band input-referred noise under the -6 dBFS tone, dB, in "
                    "place of the section-5 budget (e.g. the model's block-run estimate)")
    args = ap.parse_args(argv)
    global CLIP, NOISE_DB
    if args.clip is not None:
        if not 0 < args.clip < 10:
            ap.error("--clip must be a range in full-scale units")
        CLIP = args.clip
    if args.noise_db is not None:
        NOISE_DB = args.noise_db
    log = lambda s: print(s, flush=True)     # noqa: E731
    t0 = time.time()
    if args.quick:
        r_grid, q_grid = (0.75, 0.8, 0.85), (1.0, 1.2)
    else:
        r_grid, q_grid = R_GRID, Q_GRID
    results = search(r_grid, q_grid, log)
    admitted = rank(results)
    if not admitted:
        log("no grid point converts a sustained 0 dBFS tone without overload over the spread")
        return 1
    chosen = None
    for cand in admitted[:5]:
        a1, a2 = math.floor(cand["a1"] * 200) / 200, math.floor(cand["a2"] * 200) / 200   # 0.005 steps, down
        fig = evaluate([(cand["r"], cand["q"], a1, a2)])[0]
        if not fig["admitted"]:
            log(f"r {cand['r']:.3f} q {cand['q']:.2f}: overloads at the rounded scale a1 {a1}, a2 {a2}")
            continue
        rec0, tail0 = recovery(cand["r"], cand["q"], a1, a2, 0.0)
        rec3, tail3 = recovery(cand["r"], cand["q"], a1, a2, 3.0)
        log(f"r {cand['r']:.3f} q {cand['q']:.2f} a1 {a1} a2 {a2}: recovery {rec0} samples after 0 dBFS, "
            f"{rec3} after +3 dBFS (worst excess in the last half {tail0:.2f}, {tail3:.2f} dB)")
        if max(tail0, tail3) > RECOVERY_DB:
            log("  does not return within 1 dB: next point")
            continue
        fig.update(a1=a1, a2=a2, rec0=rec0, rec3=rec3)
        chosen = cand
        figures = fig
        break
    if chosen is None:
        log("no admitted point recovers from the bursts")
        return 1
    floor = figures["sndr6"] - OVERLOAD_DROP_DB
    figures["msa"] = max_stable_amplitude(chosen["r"], chosen["q"], figures["a1"], figures["a2"], floor)
    scale = state_scale(chosen["r"], chosen["q"])
    u, _ = tone_rows(AMP_M6, noise_db(figures["a1"]))
    _, st = run_records(np.array([coefficients(chosen["r"], chosen["q"], figures["a1"], figures["a2"])]), u,
                        states=True)
    figures.update(p1=float(st["p1"].max()), p2=float(st["p2"].max()), peak1=float(st["peak1"].max()),
                   peak2=float(st["peak2"].max()))
    caps = write_result(args.out, chosen, results, scale, figures) if (args.out != RESULT or not args.quick) \
        else None
    log("")
    log(f"chosen point: a1/b1 = {chosen['r']:.3f}, b2/(2 a2 b1) = {chosen['q']:.2f}  "
        f"({len(admitted)} of {len(results)} grid points admitted)")
    log(f"  worst record at -6 dBFS: SQNR {figures['sqnr6']:.2f} dB, SNDR {figures['sndr6']:.2f} dB "
        f"(noise {noise_db(figures['a1']):.2f} dB under the tone); 0 dBFS worst SNDR {figures['sndr0']:.2f} dB")
    log(f"  maximum stable amplitude: {figures['msa']:.1f} dBFS (0.5 dB steps; every record over the spread)")
    log(f"  recovery to within 1 dB of its SNDR: {figures['rec0']} samples after a 0 dBFS burst, "
        f"{figures['rec3']} after +3 dBFS (resolution about {BAND_TAPS // 2 + SMOOTH // 2} samples: band "
        f"filter and average)")
    log(f"  states at -6 dBFS, a1 = {REF_A1}, a2 = {REF_A2}: |Re x1| p99.9 {scale['p1']:.3f} peak "
        f"{scale['peak1']:.3f}; |Re x2| p99.9 {scale['p2']:.3f} peak {scale['peak2']:.3f} (full scale)")
    log(f"  suggested a1 = {figures['a1']:.3f}, a2 = {figures['a2']:.3f}: |Re x1| p99.9 {figures['p1']:.3f} peak "
        f"{figures['peak1']:.3f}; |Re x2| p99.9 {figures['p2']:.3f} peak {figures['peak2']:.3f}")
    if caps:
        log("  capacitors: " + ", ".join(f"{k} {v * 1e15:.1f} fF" for k, v in caps.items()))
        log(f"  written to {args.out}")
    if figures["sndr6"] < TARGET_DB:
        log("")
        log(f"NO admitted point reaches {TARGET_DB:g} dB at -6 dBFS: the best worst-record SNDR is "
            f"{figures['sndr6']:.2f} dB (SQNR {figures['sqnr6']:.2f} dB). This search is the first recorded "
            f"attempt of the {TARGET_DB:g} dB model row toward out_of_reach.")
    log(f"done in {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

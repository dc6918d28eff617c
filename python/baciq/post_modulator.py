"""Post-processing of the transistor modulator run: `python3 -m baciq.post_modulator` (from the project root).

The modulator deck runs 288 clock cycles and ends with `wrdata streams.txt v(outi) v(outq)` in its run folder
($SIGNOFF_DIR): columns "time v(outi) time v(outq)", one row a time point, non-uniform steps. Sample n starts at
the CLK rising edge t_n = T0 + n T; the sequencer registers OUTI(n), OUTQ(n) on the falling edge inside sample n, so
each sample is read at t_n + T, mid-way in its valid window, and thresholded at VDD/2 ($SIGNOFF_VDD). The last
256 samples (n = 32..287) are analysed with the tone at bin 66 (4.125 MHz). Prints `sndr_db = X` and
`tone_dbfs = X`, writes spectrum.txt (bin, frequency, dBFS) and, with matplotlib, spectrum.png in $SIGNOFF_DIR.
"""
import math
import os
import sys

import numpy as np

from . import post, spectrum

# Timing of the modulator deck (one place)
T_CLK = 62.5e-9          # clock period, s (16 MHz)
T0 = 10e-9               # first CLK rising edge, s
N_CYCLES = 288           # samples run
N_SETTLE = 32            # samples dropped before the analysed record
TONE_BIN = 66            # 4.125 MHz in 256 samples
READ_DELAY = T_CLK       # sample n is read at t_n + T: half a period after its registering edge at t_n + T/2
LOW_FRACTION, HIGH_FRACTION = 0.2, 0.8    # a sample between these fractions of VDD is unsettled
STREAMS_FILE = "streams.txt"


PostError = post.PostError     # a run whose streams can't be read or measured


def read_times():
    """Times (s) at which samples 0..N_CYCLES-1 are read."""
    return T0 + np.arange(N_CYCLES) * T_CLK + READ_DELAY


def load_wrdata(path):
    """Read an ngspice wrdata file of v(outi) and v(outq): returns (time, v_outi, v_outq).

    Accepts "time v(outi) time v(outq)" (the two time columns equal) or, with wr_singlescale,
    "time v(outi) v(outq)"; one header line of vector names (wr_vecnames) is skipped."""
    if not os.path.isfile(path):
        raise PostError(f"{path}: no such file (the deck must end with `wrdata {STREAMS_FILE} v(outi) v(outq)`)")
    rows = []
    ncol = None
    with open(path) as f:
        for lineno, line in enumerate(f, 1):
            tokens = line.split()
            if not tokens:
                continue
            try:
                values = [float(t) for t in tokens]
            except ValueError:
                if not rows and lineno == 1 and all(not _is_number(t) for t in tokens):
                    continue                                   # vector names
                raise PostError(f"{path}:{lineno}: garbled line: {line.strip()[:80]!r}") from None
            if ncol is None:
                ncol = len(values)
                if ncol not in (3, 4):
                    raise PostError(f"{path}:{lineno}: {ncol} columns; expected 'time v(outi) time v(outq)'")
            elif len(values) != ncol:
                raise PostError(f"{path}:{lineno}: garbled line: {len(values)} columns where the file has {ncol}")
            if not all(math.isfinite(v) for v in values):
                raise PostError(f"{path}:{lineno}: a value is not finite: {line.strip()[:80]!r}")
            rows.append(values)
    if not rows:
        raise PostError(f"{path}: empty, no data rows")
    a = np.array(rows)
    t = a[:, 0]
    if ncol == 4:
        if not np.allclose(a[:, 2], t, rtol=1e-9, atol=1e-15):
            i = int(np.argmax(~np.isclose(a[:, 2], t, rtol=1e-9, atol=1e-15)))
            raise PostError(f"{path}: the two time columns differ at data row {i + 1}")
        vi, vq = a[:, 1], a[:, 3]
    else:
        vi, vq = a[:, 1], a[:, 2]
    if np.any(np.diff(t) < 0):
        i = int(np.argmax(np.diff(t) < 0))
        raise PostError(f"{path}: time runs backwards at data row {i + 2}")
    return t, vi, vq


def _is_number(token):
    try:
        float(token)
        return True
    except ValueError:
        return False


def sample_streams(t, vi, vq, vdd):
    """Bits OUTI(n), OUTQ(n), n = 0..N_CYCLES-1, read at t_n + T and thresholded at VDD/2; a value between
    20% and 80% of VDD is an unsettled output and fails."""
    ts = read_times()
    if t[-1] < ts[-1]:
        raise PostError(f"the run stops at {t[-1] * 1e6:.4f} us, before the last sample time "
                        f"{ts[-1] * 1e6:.4f} us (sample {N_CYCLES - 1}): the file is short")
    if t[0] > ts[0]:
        raise PostError(f"the run starts at {t[0] * 1e6:.4f} us, after the first sample time {ts[0] * 1e6:.4f} us")
    out = []
    for name, v in (("OUTI", vi), ("OUTQ", vq)):
        s = np.interp(ts, t, v)
        mid = (s > LOW_FRACTION * vdd) & (s < HIGH_FRACTION * vdd)
        if mid.any():
            n = int(np.argmax(mid))
            raise PostError(f"{name} sample {n} (t = {ts[n] * 1e9:.2f} ns) reads {s[n]:.3f} V, between "
                            f"{LOW_FRACTION:.0%} and {HIGH_FRACTION:.0%} of VDD = {vdd} V: unsettled output")
        out.append((s > vdd / 2).astype(np.uint8))
    return out[0], out[1]


def analyse(run_dir, vdd, plot=True):
    """Measure the run in run_dir: returns (sndr_db, tone_dbfs) and writes spectrum.txt (and spectrum.png)."""
    t, vi, vq = load_wrdata(os.path.join(run_dir, STREAMS_FILE))
    outi, outq = sample_streams(t, vi, vq, vdd)
    y = spectrum.complex_stream(outi[N_SETTLE:], outq[N_SETTLE:])
    sndr, tone = spectrum.measure(y, TONE_BIN)
    table = spectrum.spectrum_table(y)
    np.savetxt(os.path.join(run_dir, "spectrum.txt"), table, fmt=["%d", "%.1f", "%.2f"],
               header=f"bin frequency_hz dbfs  (samples {N_SETTLE}..{N_CYCLES - 1}, Hann, tone bin {TONE_BIN})")
    if plot:
        _plot(table, os.path.join(run_dir, "spectrum.png"), sndr, tone)
    return sndr, tone


def _plot(table, path, sndr, tone):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("post_modulator: spectrum.png not drawn: matplotlib is not installed (spectrum.txt is written)",
              file=sys.stderr)
        return
    fig, ax = plt.subplots(figsize=(5, 3), dpi=100)
    ax.plot(table[:, 1] / 1e6, table[:, 2], lw=0.8)
    ax.axvspan((spectrum.F_CENTER - spectrum.HALF_BAND) / 1e6, (spectrum.F_CENTER + spectrum.HALF_BAND) / 1e6,
               color="0.85")
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("dBFS")
    ax.set_ylim(-120, 5)
    ax.set_title(f"modulator, last 256 samples: SNDR {sndr:.1f} dB, tone {tone:.2f} dBFS", fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def _figures(env):
    vdd_text = env.get("SIGNOFF_VDD")
    folder = post.run_dir(env)
    if not vdd_text:
        raise PostError("SIGNOFF_VDD is not set: the logic threshold is unknown")
    try:
        vdd = float(vdd_text)
    except ValueError:
        raise PostError(f"SIGNOFF_VDD is not a number: {vdd_text!r}") from None
    if not 0 < vdd < 5:
        raise PostError(f"SIGNOFF_VDD = {vdd} V is not a supply voltage")
    sndr, tone = analyse(folder, vdd)
    return [("sndr_db", f"{sndr:.3f}"), ("tone_dbfs", f"{tone:.3f}")]


def main(environ=None):
    return post.report("post_modulator", _figures, environ)


if __name__ == "__main__":
    sys.exit(main())

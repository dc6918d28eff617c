"""The datasheet's settling curve: `python3 -m baciq.settle_curve STEP_FILE PNG` (make settle-curve).

STEP_FILE is what a run of benches/settle.sp with one line added (`wrdata settle_step.txt xd`, make settle-curve)
writes: time and the stage-1 output x = V(OP) - V(ON), one row a time point. The bench's timing (its header):
nw = 24 warm-up periods, ts = 24 x 62.5 ns; step 1's Phi2 starts at ts + 31.75 ns and is stretched by 100 ns; x is
read 25 ns into it and against the settled value 5.25 ns before that Phi2 ends (ts + 156.75 ns); x_before at
ts + 31.7 ns. Draws x(t) over the step and the error |x - x_settled| / |x_settled - x_before| in % on a log scale,
with the row's 0.1% and the 25 ns reading, and prints error_pct at 25 ns (which must equal the bench's own).
"""
import math
import sys

import numpy as np

T_S = 24 * 62.5e-9
T_STEP = T_S + 31.75e-9          # Phi2 of step 1 starts
T_BEFORE = T_S + 31.7e-9
T_READ = T_STEP + 25e-9
T_SETTLED = T_S + 56.75e-9 + 100e-9


def load(path):
    """(t, x) from a wrdata file of one vector: 'time value' rows; a garbled row or too few rows fail."""
    rows = []
    with open(path) as f:
        for lineno, line in enumerate(f, 1):
            if not line.strip():
                continue
            try:
                vals = [float(v) for v in line.split()]
            except ValueError:
                raise ValueError(f"{path}:{lineno}: garbled row {line.strip()[:60]!r}") from None
            if len(vals) != 2 or not all(math.isfinite(v) for v in vals):
                raise ValueError(f"{path}:{lineno}: expected 'time x', two finite numbers")
            rows.append(vals)
    a = np.array(rows)
    if a.shape[0] < 10 or a[-1, 0] < T_SETTLED:
        raise ValueError(f"{path}: the run does not reach the settled reading at {T_SETTLED * 1e9:.2f} ns")
    return a[:, 0], a[:, 1]


def error_pct(t, x, at):
    """The bench's error at time `at`: 100 |x(at) - x_settled| / |x_settled - x_before|."""
    xb, xs, xa = np.interp([T_BEFORE, T_SETTLED, at], t, x)
    return 100 * abs(xa - xs) / abs(xs - xb)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m baciq.settle_curve STEP_FILE PNG", file=sys.stderr)
        return 2
    try:
        t, x = load(argv[0])
    except (OSError, ValueError) as exc:
        print(f"settle_curve: error: {exc}", file=sys.stderr)
        return 1
    e25 = error_pct(t, x, T_READ)
    print(f"error_pct = {e25:.5f}")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    sel = (t >= T_STEP - 5e-9) & (t <= T_STEP + 100e-9)
    tt = (t[sel] - T_STEP) * 1e9
    xb, xs = np.interp([T_BEFORE, T_SETTLED], t, x)
    err = 100 * np.abs(x[sel] - xs) / abs(xs - xb)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5, 4), dpi=100, sharex=True)
    a1.plot(tt, x[sel], lw=1)
    a1.set_ylabel("x = V(OP) - V(ON) (V)")
    a1.set_title("stage 1, sigma = -1 step, tt, schematic (benches/settle.sp)", fontsize=8)
    a2.semilogy(tt, np.maximum(err, 1e-5), lw=1)
    a2.axhline(0.1, color="0.4", ls="--", lw=0.8)
    a2.axvline(25, color="0.4", ls=":", lw=0.8)
    a2.text(26, 0.12, f"0.1% row; {e25:.3f}% at 25 ns", fontsize=7)
    a2.set_ylabel("error (%)")
    a2.set_xlabel("time from the start of Phi2 (ns)")
    a2.set_ylim(1e-4, 200)
    for a in (a1, a2):
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(argv[1])
    plt.close(fig)
    return 0


if __name__ == "__main__":
    sys.exit(main())

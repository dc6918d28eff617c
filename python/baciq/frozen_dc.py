"""Each half's DC gain and offset from the two frozen test modes: `python3 -m baciq.frozen_dc LOG01 LOG10 X`.

In TEST 01 the roles are frozen in state 1 (half A plays I, B plays Q) and in TEST 10 in state 2 (A plays Q, B plays
I), both halves at sigma = +1, so each half is the low-pass prototype of the loop (NTF (1 - 1/z)^2) on the input
routed to it, and its decision density is m = g u + o (u in full-scale units; ideal g = -STF(1) sign aside,
|g| = a1/b1). The de-swap puts the half that plays I on OUTI: TEST 01: OUTI = A, OUTQ = B; TEST 10: OUTI = B,
OUTQ = A. Both runs drive the same DC input on I and on Q, x full-scale units each; the I input enters straight and
the Q input crossed (architecture section 1), so a half sees +x in the role I and -x in the role Q:

    A:  m_A(01) = g_A x + o_A       m_A(10) = -g_A x + o_A
    B:  m_B(01) = -g_B x + o_B      m_B(10) = g_B x + o_B

    g_A = (m_A(01) - m_A(10)) / (2x),   o_A = (m_A(01) + m_A(10)) / 2    (and B alike, signs as above)

The two input capacitors' gain difference (C_inQ against C_inI) enters o as half of it times x; o is in full-scale
units. LOG01 and LOG10 are the post.log files of the two runs (lines `outi_mean = ...`, `outq_mean = ...` that
python3 -m baciq.post_modes prints); X is the DC input in full-scale units. Prints gain_a, gain_b, offset_a_fs,
offset_b_fs.
"""
import math
import sys


def read_figures(text, source="log"):
    """The `name = number` lines of a post log as a dict; a garbled figure line fails."""
    out = {}
    for line in text.splitlines():
        if "=" not in line:
            continue
        name, _, value = (part.strip() for part in line.partition("="))
        if not name.isidentifier():
            continue
        try:
            v = float(value)
        except ValueError:
            raise ValueError(f"{source}: garbled figure line: {line.strip()!r}") from None
        if not math.isfinite(v):
            raise ValueError(f"{source}: figure {name} is not finite")
        out[name] = v
    return out


def halves(fig01, fig10, x):
    """(gain_a, gain_b, offset_a, offset_b) from the two runs' outi_mean/outq_mean and the input x (full scale)."""
    if not x or not math.isfinite(x):
        raise ValueError(f"the DC input must be a non-zero number of full-scale units, not {x!r}")
    for tag, fig in (("TEST 01", fig01), ("TEST 10", fig10)):
        for name in ("outi_mean", "outq_mean"):
            if name not in fig:
                raise ValueError(f"{tag}: {name} is missing")
    ma01, mb01 = fig01["outi_mean"], fig01["outq_mean"]
    mb10, ma10 = fig10["outi_mean"], fig10["outq_mean"]
    gain_a = (ma01 - ma10) / (2 * x)
    gain_b = (mb10 - mb01) / (2 * x)
    return gain_a, gain_b, (ma01 + ma10) / 2, (mb01 + mb10) / 2


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m baciq.frozen_dc LOG01 LOG10 X", file=sys.stderr)
        return 2
    try:
        figs = []
        for path in argv[:2]:
            with open(path) as f:
                figs.append(read_figures(f.read(), path))
        g_a, g_b, o_a, o_b = halves(figs[0], figs[1], float(argv[2]))
    except (OSError, ValueError) as exc:
        print(f"frozen_dc: error: {exc}", file=sys.stderr)
        return 1
    print(f"gain_a = {g_a:.4f}")
    print(f"gain_b = {g_b:.4f}")
    print(f"offset_a_fs = {o_a:.4f}")
    print(f"offset_b_fs = {o_b:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

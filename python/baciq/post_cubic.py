"""Post-processing of the cubic bench: `python3 -m baciq.post_cubic` (from the project root).

The cubic bench (benches/cubic.sp) runs one half's stage 1 four times, sampling a differential DC input u = -2h,
-h, +h, +2h (h = 0.2 V, the -6 dBFS peak), and ends with `print tran1.xm2 tran2.xm1 tran3.xp1 xp2 > cubic.txt`
in its run folder ($SIGNOFF_DIR): the output x (V, differential) at the end of sample 0's Phi2 for each u.
Odd part:

    o(u) = (x(u) - x(-u)) / 2 = c1 u + c3 u^3
    c1 = (8 o(h) - o(2h)) / (6 h)          c3 = (o(2h) - 2 o(h)) / (6 h^3)

A complex tone of amplitude h through the same cubic on I and on Q puts c3 h^3 / 4 at -3f against c1 h at f:

    cubic_dbc = 20 log10 | c3 h^2 / (4 c1) | = 20 log10 | (o(2h) - 2 o(h)) / (4 (8 o(h) - o(2h))) |

Prints `gain_a1 = X` (c1: the input's gain into x; positive for the straight I path) and `cubic_dbc = X`.
"""
import math
import os
import re
import sys

from . import post

H_VOLTS = 0.2                     # the -6 dBFS peak, V differential
NAMES = ("xm2", "xm1", "xp1", "xp2")
VALUES_FILE = "cubic.txt"


PostError = post.PostError     # a run whose values can't be read or measured


def load_values(path):
    """Read `name = value` lines of ngspice's print into a dict of the four names; each must appear once. A name
    may carry plot prefixes (tran1.tran1.xm2), as print writes a vector of an earlier plot."""
    if not os.path.isfile(path):
        raise PostError(f"{path}: no such file (the deck must print {', '.join(NAMES)} > {VALUES_FILE})")
    found = {}
    with open(path) as f:
        for lineno, line in enumerate(f, 1):
            if not line.strip():
                continue
            m = re.fullmatch(r"\s*(?:\w+\.)*(\w+)\s*=\s*(\S+)\s*", line)
            if not m:
                raise PostError(f"{path}:{lineno}: garbled line: {line.strip()[:80]!r}")
            name, text = m.group(1).lower(), m.group(2)
            if name not in NAMES:
                raise PostError(f"{path}:{lineno}: unexpected value {name!r}")
            if name in found:
                raise PostError(f"{path}:{lineno}: {name} given twice")
            try:
                value = float(text)
            except ValueError:
                raise PostError(f"{path}:{lineno}: {name} is not a number: {text!r}") from None
            if not math.isfinite(value):
                raise PostError(f"{path}:{lineno}: {name} is not finite: {text!r}")
            found[name] = value
    missing = [n for n in NAMES if n not in found]
    if missing:
        raise PostError(f"{path}: missing {', '.join(missing)}")
    return found


def measure(x, h=H_VOLTS):
    """(gain_a1, cubic_dbc) from the outputs x = {xm2, xm1, xp1, xp2} at u = -2h, -h, +h, +2h."""
    o1 = (x["xp1"] - x["xm1"]) / 2
    o2 = (x["xp2"] - x["xm2"]) / 2
    c1 = (8 * o1 - o2) / (6 * h)
    if c1 <= 0:
        raise PostError(f"input gain {c1:.4g} is not positive: the I path enters straight, so x must rise with u "
                        f"(are the four levels in the order -2h, -h, +h, +2h?)")
    cubic = o2 - 2 * o1
    if cubic == 0:
        raise PostError("the cubic term is exactly zero: the four points do not resolve it")
    return c1, 20 * math.log10(abs(cubic / (4 * (8 * o1 - o2))))


def _figures(env):
    gain, dbc = measure(load_values(os.path.join(post.run_dir(env), VALUES_FILE)))
    return [("gain_a1", f"{gain:.5f}"), ("cubic_dbc", f"{dbc:.2f}")]


def main(environ=None):
    return post.report("post_cubic", _figures, environ)


if __name__ == "__main__":
    sys.exit(main())

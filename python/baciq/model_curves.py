"""The datasheet's model curves: `python3 -m baciq.model_curves PARAMS OUTDIR` (make model-curves).

PARAMS is a model_params.txt that the model bench's block runs wrote at one corner and sample (`name value` lines,
python3 -m baciq.model_blocks). With those parameters the real-number model (model/, Icarus) runs
  - SNDR and tone against input amplitude: a complex tone at bin 2113 of 8,192 (4.127 MHz), phase 0.3 rad, from
    -60 to +3 dBFS in 3 dB steps, trim at code 8;
  - image rejection against the trim code: at each code 0..15 the +f and -f records of the image measurement
    (image.rejection_db), and the signed leak of the -f record (image.leak) that the tester's search fits;
and writes sndr_amplitude.txt, image_code.txt and, with matplotlib, model_sndr_amplitude.png and
model_image_code.png in OUTDIR. Every figure is the model's.
"""
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import image, model_bench, spectrum

AMPLITUDES_DBFS = tuple(range(-60, 4, 3))


def read_params(path):
    """A model_params.txt as a dict; a garbled or repeated line, or an empty file, fails."""
    p = {}
    with open(path) as f:
        for lineno, line in enumerate(f, 1):
            if not line.strip() or line.lstrip().startswith("#"):
                continue
            parts = line.split()
            if len(parts) != 2:
                raise ValueError(f"{path}:{lineno}: expected 'name value': {line.strip()!r}")
            name, text = parts
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{path}:{lineno}: {name}: garbled value {text!r}") from None
            if name in p:
                raise ValueError(f"{path}:{lineno}: {name} given twice")
            p[name] = value
    if not p:
        raise ValueError(f"{path}: no parameters")
    return p


def sndr_curve(model, k=model_bench.IMAGE_BIN, phase=model_bench.PHASES[0]):
    ys = model.run([model_bench.tone(k, phase, amplitude=10 ** (a / 20)) for a in AMPLITUDES_DBFS])
    return [(a, *spectrum.measure(y, k)) for a, y in zip(AMPLITUDES_DBFS, ys)]


def image_curve(model, k=model_bench.IMAGE_BIN, phase=model_bench.PHASES[0]):
    plus = model_bench.tone(k, phase, sign=+1)
    minus = model_bench.tone(k, phase, sign=-1)
    rows = []
    for code in range(image.N_CODES):
        y_plus, y_minus = model.run([plus, minus], trim=code)
        e = image.leak(y_minus, k)
        rows.append((code, image.rejection_db(y_plus, y_minus, k), e.real, e.imag))
    return rows


def _plot(path, x, ys, xlabel, ylabel, title, marks=None):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print(f"model_curves: {path} not drawn: matplotlib is not installed", file=sys.stderr)
        return
    fig, ax = plt.subplots(figsize=(5, 3), dpi=100)
    for label, y in ys:
        ax.plot(x, y, marker="o", ms=3, lw=1, label=label)
    if marks:
        for level, label in marks:
            ax.axhline(level, color="0.5", lw=0.8, ls="--")
            ax.text(x[0], level, label, fontsize=7, va="bottom")
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=8)
    if len(ys) > 1:
        ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m baciq.model_curves PARAMS OUTDIR", file=sys.stderr)
        return 2
    try:
        params = read_params(argv[0])
    except (OSError, ValueError) as exc:
        print(f"model_curves: error: {exc}", file=sys.stderr)
        return 1
    out = Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    model = model_bench.Model(params, out / "model")
    sn = sndr_curve(model)
    im = image_curve(model)
    with open(out / "sndr_amplitude.txt", "w") as f:
        f.write(f"# model, parameters {argv[0]}; amplitude_dbfs sndr_db tone_dbfs\n")
        for a, s, t in sn:
            f.write(f"{a} {s:.2f} {t:.2f}\n")
    with open(out / "image_code.txt", "w") as f:
        f.write(f"# model, parameters {argv[0]}; code image_rejection_db leak_re leak_im\n")
        for c, r, er, ei in im:
            f.write(f"{c} {r:.2f} {er:.4e} {ei:.4e}\n")
    src = os.path.basename(os.path.dirname(os.path.abspath(argv[0])))
    _plot(out / "model_sndr_amplitude.png", [a for a, _, _ in sn], [("SNDR", [s for _, s, _ in sn])],
          "input amplitude (dBFS)", "SNDR (dB)",
          f"model, {src}: in-band SNDR, tone at 4.127 MHz",
          marks=[(56, "model_sndr row 56 dB")])
    _plot(out / "model_image_code.png", [c for c, *_ in im], [("image rejection", [r for _, r, _, _ in im])],
          "trim code", "image rejection (dB)",
          f"model, {src}: image rejection against trim code",
          marks=[(54, "model_image row 54 dB")])
    best = max(im, key=lambda row: row[1])
    print(f"peak SNDR {max(s for _, s, _ in sn):.2f} dB at "
          f"{max(sn, key=lambda r: r[1])[0]} dBFS; image rejection {im[8][1]:.2f} dB at code 8, "
          f"best {best[1]:.2f} dB at code {best[0]}")
    return 0 if all(math.isfinite(s) for _, s, _ in sn) else 1


if __name__ == "__main__":
    sys.exit(main())

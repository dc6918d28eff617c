"""The sequencer's logic bench and reset test: `python3 -m baciq.logic_bench [--work DIR]` from the project root.

Two Icarus benches in benches/logic/, each run on the sequencer's RTL (rtl/baciq_seq.sv) and on its cell netlist
(build/seq/baciq_seq.v from `make seq`, with the kit's cell Verilog models):

- tb_reset.sv: every input X with RSTN low, then released in each TEST code; counts the outputs that are X or Z at
  each sampling point after the release.
- tb_logic.sv: the sequencer closed with the analog part's real-number model (model/baciq_analog.sv, +ideal), a
  -6 dBFS complex tone at 4.125 MHz (I = 0.2 cos, Q = 0.2 sin, V differential), in all four TEST codes; it checks
  the selects against their definitions every sample, and OUTI/OUTQ against the streams that this script writes
  from the Python loops (python/baciq/loops.py) before Icarus runs:
      TEST 00  reference_loop(u), the conventional cross-coupled loop (DR2: the streams of the reference, not of a
               model written from the same sentence)
      TEST 01, 10  reference_loop(conj u, rotation = 1): each half is the low-pass prototype on its held input, the
               I input straight and the Q input crossed (architecture section 1)
      TEST 11  swapped_loop with u = 0 on the ideal circuit: the idle channel's limit cycle sets x2 exactly to 0 at
               some samples, where the decision is a rounding tie; the charge-by-charge loop makes the circuit's
               sums in the circuit's order (the reference's complex arithmetic rounds them otherwise).
Prints "failures = N" (mismatches of the logic bench, RTL and netlist together), "unknown_outputs = N" (the reset
test's, RTL and netlist together), and each part apart. Exits non-zero when a bench fails to compile or run, or its
output is short or garbled: no figure is printed then.

Every file is taken from the project's root, the folder that the command starts in (--root), not from where this
package is installed: a planted fault in a copy of the project is judged on the copy's files.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import loops
from .search import load_result

SEQ_RTL = "rtl/baciq_seq.sv"
SEQ_NETLIST = "build/seq/baciq_seq.v"
MODEL = "model/baciq_analog.sv"
TB_LOGIC = "benches/logic/tb_logic.sv"
TB_RESET = "benches/logic/tb_reset.sv"

CODES = ("00", "01", "10", "11")
FS_VOLTS = loops.FS_VOLTS          # full scale, V differential peak
SAMPLES = 1024                     # samples a TEST code
TONE_BIN = 264                     # 4.125 MHz of 16 MHz in 1,024 samples
AMPLITUDE = 0.5                    # -6 dBFS
CHECKS_PER_SAMPLE = 12             # 5 selects twice, OUTI and OUTQ
RESET_POINTS = 7 * 2 * 32 * 4      # outputs x points a sample x samples x codes (tb_reset.sv)


class BenchError(RuntimeError):
    """A bench that did not compile, did not run, or left a short or garbled output."""


def tone(n_samples=SAMPLES, k=TONE_BIN, amplitude=AMPLITUDE):
    """The complex tone u(n) = amplitude exp(j 2 pi k n / N) in full-scale units, and VI, VQ in volts."""
    u = amplitude * np.exp(2j * np.pi * k * np.arange(n_samples) / n_samples)
    return u, FS_VOLTS * u.real, FS_VOLTS * u.imag


def expected_streams(code, u, point):
    """OUTI, OUTQ (0/1 arrays) that the sequencer must give in TEST `code` for the input u (full-scale units)."""
    a1, b1, a2, b2 = point["a1"], point["b1"], point["a2"], point["b2"]
    if code == "00":
        return loops.bits(loops.reference_loop(u, a1, b1, a2, b2))
    if code in ("01", "10"):
        return loops.bits(loops.reference_loop(np.conj(u), a1, b1, a2, b2, rotation=1))
    if code == "11":
        zero = np.zeros(len(u))
        run = loops.swapped_loop(zero, zero, loops.Circuit.ideal(a1, b1, a2, b2), test="11", sel0=1, exc0=1)
        return run.outi, run.outq
    raise ValueError(f"expected_streams: TEST code {code!r} is not one of {CODES}")


def write_cases(path, blocks):
    """Write tb_logic's case file: blocks is a list of (code, vi, vq, outi, outq), arrays of one length."""
    lines = [f"baciq_logic_cases {len(blocks)}"]
    for code, vi, vq, oi, oq in blocks:
        if code not in CODES or not (len(vi) == len(vq) == len(oi) == len(oq) > 0):
            raise ValueError(f"write_cases: block {code!r} is not a TEST code with equal, non-empty arrays")
        lines.append(f"test {code} {len(vi)}")
        lines += [f"{a:.17g} {b:.17g} {int(c)} {int(d)}" for a, b, c, d in zip(vi, vq, oi, oq)]
    lines.append("end")
    Path(path).write_text("\n".join(lines) + "\n")


def make_cases(path, n_samples=SAMPLES):
    """The logic bench's cases: the tone in every TEST code with the Python loops' streams. Returns the checks
    that the bench must make."""
    point = load_result()["point"]
    u, vi, vq = tone(n_samples)
    blocks = []
    for code in CODES:
        oi, oq = expected_streams(code, u, point)
        blocks.append((code, vi, vq, oi, oq))
    write_cases(path, blocks)
    return len(CODES) * n_samples * CHECKS_PER_SAMPLE


def figure(text, name):
    """The one value printed as 'name = N' in a bench's output; none, two or a garbled one raise BenchError."""
    found = re.findall(rf"^{re.escape(name)} = (\S*)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"'{name} = N' appears {len(found)} times in the bench's output, not once")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def parse_logic(text, checks_expected):
    """Failures of tb_logic's output; the bench must have ended and made every check."""
    if not re.search(r"^logic_end\s*$", text, re.M):
        raise BenchError("tb_logic did not reach its end ('logic_end' missing)")
    checks = figure(text, "logic_checks")
    if checks != checks_expected:
        raise BenchError(f"tb_logic made {checks} checks, not {checks_expected}")
    return figure(text, "logic_failures")


def parse_reset(text, points_expected=RESET_POINTS):
    """Unknown outputs of tb_reset's output; the bench must have ended and sampled every point."""
    if not re.search(r"^reset_end\s*$", text, re.M):
        raise BenchError("tb_reset did not reach its end ('reset_end' missing)")
    points = figure(text, "reset_points")
    if points != points_expected:
        raise BenchError(f"tb_reset sampled {points} points, not {points_expected}")
    return figure(text, "unknown_outputs")


def cell_models():
    """The kit's Verilog models of sg13g2_stdcell (cells and their primitives)."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set: the cell netlist needs the kit's cell models")
    folder = Path(pdk) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    files = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for f in files:
        if not f.is_file():
            raise BenchError(f"no cell models at {f}")
    return [str(f) for f in files]


def sequencer(view, root):
    """Source files of the sequencer: view 'rtl' or 'netlist' (which must be newer than the RTL it came from)."""
    if view == "rtl":
        return [str(root / SEQ_RTL)]
    if view == "netlist":
        net = root / SEQ_NETLIST
        if not net.is_file():
            raise BenchError(f"{SEQ_NETLIST} is missing: run `make seq`")
        for src in (SEQ_RTL, "flow/synth.tcl"):
            if (root / src).stat().st_mtime > net.stat().st_mtime:
                raise BenchError(f"{SEQ_NETLIST} is older than {src}: run `make seq`")
        return [str(net)] + cell_models()
    raise ValueError(f"sequencer: view {view!r} is not 'rtl' or 'netlist'")


def icarus(sources, plusargs, workdir, name):
    """Compile sources with iverilog -g2012 and run them with vvp; returns vvp's output. Raises BenchError on a
    failed compile or run ($fatal, a non-zero exit)."""
    workdir = Path(workdir).resolve()
    vvp = workdir / f"{name}.vvp"
    comp = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *sources], capture_output=True, text=True)
    (workdir / f"{name}.compile.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0 or not vvp.is_file():
        raise BenchError(f"{name}: iverilog failed (exit {comp.returncode}):\n{comp.stderr[-3000:]}")
    run = subprocess.run(["vvp", "-n", str(vvp), *plusargs], capture_output=True, text=True, cwd=workdir)
    (workdir / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^(FATAL|ERROR)", run.stdout + run.stderr, re.M):
        raise BenchError(f"{name}: vvp failed (exit {run.returncode}):\n{(run.stdout + run.stderr)[-3000:]}")
    return run.stdout


def run_logic(view, workdir, cases, checks_expected, root):
    """Failures of the logic bench on one view of the sequencer, with the given case file."""
    out = icarus([str(root / TB_LOGIC), *sequencer(view, root), str(root / MODEL)],
                 ["+ideal", f"+cases={Path(cases).resolve()}"], workdir, f"logic_{view}")
    return parse_logic(out, checks_expected)


def run_reset(view, workdir, root):
    """Unknown outputs of the reset test on one view of the sequencer."""
    out = icarus([str(root / TB_RESET), *sequencer(view, root)], [], workdir, f"reset_{view}")
    return parse_reset(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--root", default=".", help="the project's root (default: the current folder)")
    ap.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/logic"),
                    help="folder for the case file, the compiled benches and their logs (default $SIGNOFF_DIR)")
    ap.add_argument("--samples", type=int, default=SAMPLES, help="samples a TEST code")
    args = ap.parse_args(argv)
    root = Path(args.root).resolve()
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        cases = work / "logic_cases.txt"
        checks = make_cases(cases, args.samples)
        fig = {}
        for view in ("rtl", "netlist"):
            fig[f"unknown_outputs_{view}"] = run_reset(view, work, root)
            fig[f"failures_{view}"] = run_logic(view, work, cases, checks, root)
    except BenchError as e:
        print(f"logic_bench: {e}", file=sys.stderr)
        return 1
    print(f"checks = {checks}")
    for name, value in fig.items():
        print(f"{name} = {value}")
    print(f"failures = {fig['failures_rtl'] + fig['failures_netlist']}")
    print(f"unknown_outputs = {fig['unknown_outputs_rtl'] + fig['unknown_outputs_netlist']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

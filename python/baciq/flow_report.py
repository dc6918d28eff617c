"""The sequencer's flow figures: `python3 -m baciq.flow_report [--run] [WORK_DIR]` from the project root.

With --run, flow/run_flow.sh first takes rtl/baciq_seq.sv through the kit's OpenROAD-flow-scripts into WORK_DIR
(default build/flow), and its CPU time (the flow's processes, user and system) is printed as flow_cpu_s. Then the
figures are read from OpenROAD's reports there, strictly: a report or a line that is missing or garbled raises
FlowReportError and the command exits non-zero without figures.

The flow script is the project root's (--root, default the current folder), not the installed package's folder.

    reports/.../6_corners.rpt   (flow/report_corners.tcl after the final report, OpenRCX parasitics, 5% derate)
        each corner's report_checks -path_delay max and min, one path a path group: a corner's setup (hold) slack
        is the least slack of its max (min) section; the worst over the slow and fast corners is the figure, and
        it must equal report_worst_slack over both corners, printed at the top of the same file
    logs/.../5_2_route.log      the detailed router's last "Number of violations = N" and check_antennas' last
                                "Found N net violations" and "Found N pin violations"
    reports/.../6_finish.rpt    max slew, max fanout and max capacitance violation counts after routing
    logs/.../6_report.json      the standard cells placed (fill and tap cells aside)
    results/.../6_final.sdc     the constraints as timed: the 62.5 ns clock and the 5% derate, early and late

Prints setup_slack_ns, hold_slack_ns (worst over corners), each corner's apart, drc_violations,
antenna_violations, drv_violations, violations (their sum) and cells.
"""
import argparse
import json
import re
import resource
import subprocess
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
SUBDIR = "ihp-sg13g2/baciq_seq/base"
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowReportError(RuntimeError):
    """A flow report that is missing, short or garbled."""


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    return path.read_text()


def corner_slacks(text):
    """{(corner, 'max'|'min'): least slack (ns)} from 6_corners.rpt, and the file's report_worst_slack values
    {'max': x, 'min': y}. Every corner of CORNERS must have both sections, each with at least one path whose
    'Corner:' and 'Path Type:' lines match its section."""
    if not re.search(r"^==== end\s*$", text, re.M):
        raise FlowReportError("6_corners.rpt: no '==== end' line (the report stopped part-way)")
    sections = re.split(r"^==== ", text, flags=re.M)
    worst, slacks = {}, {}
    for sec in sections[1:]:
        head, _, body = sec.partition("\n")
        head = head.strip()
        if head == "all corners":
            for kind in ("max", "min"):
                m = re.findall(rf"^worst slack {kind} ({NUMBER})\s*$", body, re.M)
                if len(m) != 1:
                    raise FlowReportError(f"6_corners.rpt: 'worst slack {kind} X' appears {len(m)} times")
                worst[kind] = float(m[0])
            continue
        m = re.fullmatch(r"corner (\S+) (max|min)", head)
        if not m:
            if head == "end":
                continue
            raise FlowReportError(f"6_corners.rpt: unknown section '==== {head}'")
        corner, kind = m.groups()
        if (corner, kind) in slacks:
            raise FlowReportError(f"6_corners.rpt: section '{head}' appears twice")
        slack_lines = [line for line in body.splitlines() if "slack (" in line]
        paths = [re.fullmatch(rf"\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*", line) for line in slack_lines]
        if not paths:
            raise FlowReportError(f"6_corners.rpt: section '{head}' holds no path slack")
        if None in paths:
            bad = slack_lines[paths.index(None)].strip()
            raise FlowReportError(f"6_corners.rpt: garbled slack line '{bad}' in '{head}'")
        starts = len(re.findall(r"^Startpoint: ", body, re.M))
        if starts != len(paths):
            raise FlowReportError(f"6_corners.rpt: section '{head}' holds {starts} paths and {len(paths)} slacks")
        paths = [m.groups() for m in paths]
        for value, verdict in paths:
            if (float(value) < 0) != (verdict == "VIOLATED"):
                raise FlowReportError(f"6_corners.rpt: slack {value} marked {verdict} in '{head}'")
        corners_seen = set(re.findall(r"^Corner: (\S+)\s*$", body, re.M))
        types_seen = set(re.findall(r"^Path Type: (\S+)\s*$", body, re.M))
        if corners_seen != {corner} or types_seen != {kind}:
            raise FlowReportError(f"6_corners.rpt: section '{head}' holds paths of corners {sorted(corners_seen)}"
                                  f" and types {sorted(types_seen)}")
        slacks[(corner, kind)] = min(float(v) for v, _ in paths)
    for corner in CORNERS:
        for kind in ("max", "min"):
            if (corner, kind) not in slacks:
                raise FlowReportError(f"6_corners.rpt: no section 'corner {corner} {kind}'")
    if set(worst) != {"max", "min"}:
        raise FlowReportError("6_corners.rpt: no 'all corners' section with report_worst_slack")
    return slacks, worst


def timing(text, tolerance=1e-3):
    """Figures from 6_corners.rpt: setup and hold slack (ns) at each corner and the worst over corners."""
    slacks, worst = corner_slacks(text)
    fig = {}
    for kind, name in (("max", "setup"), ("min", "hold")):
        for corner in CORNERS:
            fig[f"{name}_slack_{corner}_ns"] = slacks[(corner, kind)]
        least = min(slacks[(c, kind)] for c in CORNERS)
        if abs(least - worst[kind]) > tolerance:
            raise FlowReportError(f"6_corners.rpt: the corners' least {name} slack {least} differs from"
                                  f" report_worst_slack {kind} {worst[kind]}")
        fig[f"{name}_slack_ns"] = least
    return fig


def last_count(text, pattern, what):
    """The count in the last line that matches pattern (one group, an integer)."""
    found = re.findall(pattern, text, re.M)
    if not found:
        raise FlowReportError(f"no line with {what}")
    if not re.fullmatch(r"\d+", found[-1]):
        raise FlowReportError(f"{what}: '{found[-1]}' is not a count")
    return int(found[-1])


def route(text):
    """Routed DRC and antenna violations from the detailed route log."""
    drc = last_count(text, r"Number of violations = (\S+?)\.?\s*$", "the detailed router's 'Number of violations'")
    nets = last_count(text, r"\[INFO ANT-0002\] Found (\S+) net violations", "check_antennas' net violations")
    pins = last_count(text, r"\[INFO ANT-0001\] Found (\S+) pin violations", "check_antennas' pin violations")
    return {"drc_violations": drc, "antenna_violations": nets + pins}


def drv(text):
    """Max slew, fanout and capacitance violations after routing, from 6_finish.rpt."""
    total = 0
    for kind in ("slew", "fanout", "cap"):
        m = re.findall(rf"^max {kind} violation count (\S+)\s*$", text, re.M)
        if len(m) != 1 or not re.fullmatch(r"\d+", m[0]):
            raise FlowReportError(f"6_finish.rpt: 'max {kind} violation count N' missing, repeated or garbled")
        total += int(m[0])
    return {"drv_violations": total}


def cells(text):
    """Standard cells placed (fill and tap aside), from the final report's metrics."""
    try:
        metrics = json.loads(text)
        n = metrics["finish__design__instance__count__stdcell"]
    except (json.JSONDecodeError, KeyError, TypeError) as e:
        raise FlowReportError(f"6_report.json: no standard cell count ({e})") from None
    if not isinstance(n, int) or n < 1:
        raise FlowReportError(f"6_report.json: standard cell count {n!r}")
    return {"cells": n}


def constraints(text):
    """The final SDC must time the 16 MHz clock with the 5% derate, early 0.95 and late 1.05, on every delay."""
    needs = {"clock": r"^create_clock -name CLK -period 62\.50*\s",
             "early derate": r"^set_timing_derate -early 0\.950*\s*$",
             "late derate": r"^set_timing_derate -late 1\.050*\s*$"}
    for what, pattern in needs.items():
        if not re.search(pattern, text, re.M):
            raise FlowReportError(f"6_final.sdc: no {what} ({pattern})")


def figures(work):
    """All figures of a finished flow in WORK_DIR."""
    work = Path(work)
    reports, logs = work / "reports" / SUBDIR, work / "logs" / SUBDIR
    constraints(_read(work / "results" / SUBDIR / "6_final.sdc"))
    fig = timing(_read(reports / "6_corners.rpt"))
    fig.update(route(_read(logs / "5_2_route.log")))
    fig.update(drv(_read(reports / "6_finish.rpt")))
    fig["violations"] = fig["drc_violations"] + fig["antenna_violations"] + fig["drv_violations"]
    fig.update(cells(_read(logs / "6_report.json")))
    return fig


def run_flow(root, work):
    """Run root's flow/run_flow.sh into work; returns the CPU seconds of its processes. Raises on a failed flow."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    proc = subprocess.run([str(Path(root) / "flow/run_flow.sh"), str(work)], capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if proc.returncode != 0:
        log = Path(work) / "flow.log"
        tail = log.read_text()[-3000:] if log.is_file() else proc.stderr[-3000:]
        raise FlowReportError(f"flow/run_flow.sh failed (exit {proc.returncode}):\n{tail}")
    return cpu


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("work", nargs="?", default="build/flow", help="the flow's folder (default build/flow)")
    ap.add_argument("--root", default=".", help="the project's root (default: the current folder)")
    ap.add_argument("--run", action="store_true", help="run flow/run_flow.sh into it first")
    args = ap.parse_args(argv)
    try:
        work = Path(args.work).resolve()
        cpu = run_flow(Path(args.root).resolve(), work) if args.run else None
        fig = figures(work)
    except FlowReportError as e:
        print(f"flow_report: {e}", file=sys.stderr)
        return 1
    for name, value in fig.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if cpu is not None:
        print(f"flow_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

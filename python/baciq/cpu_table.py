"""CPU time of every simulation of a sign-off run: `python3 -m baciq.cpu_table FOLDER` (FOLDER: the run's output,
such as build/signoff/baciq) prints one Markdown row a run (bench, corner or sample, fault) with its minutes, and the
sum.

Each run of signoff is one ngspice process on one thread, started side by side one a core, so its wall time is its
CPU time. The time of a run is read from its log (run.log in the run's folder) where ngspice printed "Total elapsed
time (seconds) = X" (decks that ask for `rusage`); otherwise from the folder's file times: signoff writes
run.log.cmd as it starts the run and run.log until the run (and its post-processing) ends, so the time between their
last writes is the run's wall time. A run folder with neither (no run.log.cmd beside a run.log without that line)
fails the table: its time is unknown. A command bench's folder (the model, logic and flow benches) holds command.log
and command.log.cmd in their place, read the same way by file times: its time spans the whole command (the flow's
OpenROAD runs on two threads, so its CPU time is up to twice its row).
"""
import os
import re
import sys

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = *([0-9.eE+-]+)", re.M)


class TableError(Exception):
    """A run whose time can't be read."""


def run_seconds(path):
    """Seconds of the one ngspice run logged in path: the last 'Total elapsed time' line (a deck that runs several
    analyses in one process prints it once, at its end), else the time from the .cmd file's last write beside it
    (run.log.cmd, or command.log.cmd for a command bench's command.log) to the log's."""
    with open(path, errors="replace") as f:
        found = ELAPSED.findall(f.read())
    if found:
        return float(found[-1])
    cmd = path + ".cmd"
    if not os.path.exists(cmd):
        raise TableError(f"{path}: no 'Total elapsed time' line and no {os.path.basename(cmd)} beside it: the time is unknown")
    seconds = os.path.getmtime(path) - os.path.getmtime(cmd)
    if seconds < 0:
        raise TableError(f"{path}: written before its run.log.cmd: the time is unknown")
    return seconds


def collect(folder):
    """[(run folder relative to folder, seconds)] for every run.log under folder, sorted by folder."""
    if not os.path.isdir(folder):
        raise TableError(f"{folder}: no such folder")
    rows = []
    for root, _, files in os.walk(folder):
        if "run.log" in files:
            rows.append((os.path.relpath(root, folder), run_seconds(os.path.join(root, "run.log"))))
        elif "command.log" in files:
            rows.append((os.path.relpath(root, folder), run_seconds(os.path.join(root, "command.log"))))
    if not rows:
        raise TableError(f"{folder}: no run.log under it")
    return sorted(rows)


def table(rows):
    """Markdown lines: one row a run with its CPU-minutes, then the sum."""
    lines = ["| run | CPU-minutes |", "|---|---|"]
    lines += [f"| {name} | {sec / 60:.2f} |" for name, sec in rows]
    lines.append(f"| sum of {len(rows)} runs | {sum(s for _, s in rows) / 60:.1f} |")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m baciq.cpu_table FOLDER", file=sys.stderr)
        return 2
    try:
        rows = collect(argv[0])
    except TableError as exc:
        print(f"cpu_table: error: {exc}", file=sys.stderr)
        return 1
    print("\n".join(table(rows)))
    return 0


if __name__ == "__main__":
    sys.exit(main())

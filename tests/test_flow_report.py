"""The flow's report parser (python/baciq/flow_report.py) on excerpts of a routed run's reports (tests/cases/flow_*):
known figures, the worst of the two corners in both orders, and missing or garbled reports and lines."""
import json
import shutil
from pathlib import Path

import pytest

from baciq import flow_report as fr

CASES = Path(__file__).parent / "cases"
CORNERS_RPT = (CASES / "flow_6_corners.rpt").read_text()
ROUTE_LOG = (CASES / "flow_5_2_route.log").read_text()
FINISH_RPT = (CASES / "flow_6_finish.rpt").read_text()
REPORT_JSON = (CASES / "flow_6_report.json").read_text()
FINAL_SDC = (CASES / "flow_6_final.sdc").read_text()

# The excerpt's worst paths: setup slow 14.7132 (TEST[1] to SIGA), fast 15.4774; hold slow 0.5769, fast 0.2064
# (RSTN removal); the other paths 20.1853, 0.8328, 20.6679, 0.3267.


def swap(text, a, b):
    """Exchange two numbers written in a report (each appears once)."""
    assert text.count(a) == 1 and text.count(b) == 1
    return text.replace(a, "\0").replace(b, a).replace("\0", b)


def test_known_figures():
    fig = fr.timing(CORNERS_RPT)
    assert fig == {"setup_slack_slow_ns": 14.7132, "setup_slack_fast_ns": 15.4774, "setup_slack_ns": 14.7132,
                   "hold_slack_slow_ns": 0.5769, "hold_slack_fast_ns": 0.2064, "hold_slack_ns": 0.2064}
    assert fr.route(ROUTE_LOG) == {"drc_violations": 0, "antenna_violations": 0}
    assert fr.drv(FINISH_RPT) == {"drv_violations": 0}
    assert fr.cells(REPORT_JSON) == {"cells": 38}
    fr.constraints(FINAL_SDC)


@pytest.mark.parametrize("old,new", [
    ("set_timing_derate -early 0.9500\n", ""),                  # no early derate
    ("set_timing_derate -late 1.0500", "set_timing_derate -late 1.0250"),   # half the late derate
    ("-period 62.5000", "-period 125.0000"),                    # the clock at half the rate
])
def test_constraints_garbled(old, new):
    assert old in FINAL_SDC
    with pytest.raises(fr.FlowReportError):
        fr.constraints(FINAL_SDC.replace(old, new))


def test_worst_corner_both_orders():
    # hold: fast worse in the excerpt; with the two values exchanged, slow is worse and still the figure (fast's
    # other path, 0.3267, is then its least)
    text = swap(CORNERS_RPT, "0.5769   slack", "0.2064   slack")
    fig = fr.timing(text)
    assert fig["hold_slack_slow_ns"] == 0.2064 and fig["hold_slack_fast_ns"] == 0.3267
    assert fig["hold_slack_ns"] == 0.2064
    # setup: slow worse in the excerpt; exchanged, fast is worse
    text = swap(CORNERS_RPT, "14.7132   slack", "15.4774   slack")
    fig = fr.timing(text)
    assert fig["setup_slack_slow_ns"] == 15.4774 and fig["setup_slack_fast_ns"] == 14.7132
    assert fig["setup_slack_ns"] == 14.7132
    # the least path of a section, not its first: the second hold path of fast made the worst
    text = CORNERS_RPT.replace("0.3267   slack", "0.1000   slack").replace("worst slack min 0.2064",
                                                                            "worst slack min 0.1000")
    assert fr.timing(text)["hold_slack_ns"] == 0.1


def test_violated_slack_is_negative():
    text = CORNERS_RPT.replace("0.2064   slack (MET)", "-0.0420   slack (VIOLATED)").replace(
        "worst slack min 0.2064", "worst slack min -0.0420")
    assert fr.timing(text)["hold_slack_ns"] == -0.042
    # a negative slack marked MET is garbled
    with pytest.raises(fr.FlowReportError):
        fr.timing(CORNERS_RPT.replace("0.2064   slack (MET)", "-0.2064   slack (MET)"))


@pytest.mark.parametrize("mangle", [
    lambda t: t.replace("==== end", ""),                                        # report stopped part-way
    lambda t: t.split("==== corner fast min")[0] + "==== end\n",                # a corner's hold section missing
    lambda t: t.replace("==== corner slow max", "==== corner slow maxx"),       # unknown section
    lambda t: t.replace("0.2064   slack (MET)", "0.2O64   slack (MET)"),        # garbled slack
    lambda t: t.replace("            14.7132   slack (MET)\n", ""),          # a path without its slack
    lambda t: t.replace("worst slack min 0.2064\n", ""),                      # report_worst_slack missing
    lambda t: t.replace("worst slack min 0.2064", "worst slack min 0.3000"),  # disagrees with the corners
    lambda t: t.replace("Corner: fast", "Corner: slow", 1),                   # a path of another corner
    lambda t: t + "\n==== corner slow max\n",                                 # a section twice
    lambda t: "",
])
def test_corners_report_garbled(mangle):
    with pytest.raises(fr.FlowReportError):
        fr.timing(mangle(CORNERS_RPT))


def test_route_counts_last_line():
    # the router's iterations print counts before the final one: the last is the figure
    assert "Number of violations = 8." in ROUTE_LOG
    text = ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 3.\n"
    assert fr.route(text)["drc_violations"] == 3
    text = ROUTE_LOG + "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 5 pin violations.\n"
    assert fr.route(text)["antenna_violations"] == 7


@pytest.mark.parametrize("text", [
    ROUTE_LOG.replace("Number of violations", "Number of violation"),
    ROUTE_LOG.replace("[INFO ANT-0002]", "[INFO ANT-9999]"),
    ROUTE_LOG.replace("[INFO ANT-0001]", "[INFO ANT-9999]"),
    ROUTE_LOG + "[INFO DRT-0199]   Number of violations = many.\n",
    "",
])
def test_route_garbled(text):
    with pytest.raises(fr.FlowReportError):
        fr.route(text)


def test_drv_and_cells():
    assert fr.drv(FINISH_RPT.replace("max fanout violation count 0", "max fanout violation count 2")) == \
        {"drv_violations": 2}
    for text in (FINISH_RPT.replace("max cap violation count 0", ""),
                 FINISH_RPT.replace("max slew violation count 0", "max slew violation count x"),
                 FINISH_RPT + "max slew violation count 0\n"):
        with pytest.raises(fr.FlowReportError):
            fr.drv(text)
    for text in ("{", "{}", json.dumps({"finish__design__instance__count__stdcell": 0})):
        with pytest.raises(fr.FlowReportError):
            fr.cells(text)


def flow_folder(tmp_path, route_log=ROUTE_LOG):
    reports = tmp_path / "reports" / fr.SUBDIR
    logs = tmp_path / "logs" / fr.SUBDIR
    results = tmp_path / "results" / fr.SUBDIR
    for folder in (reports, logs, results):
        folder.mkdir(parents=True)
    (results / "6_final.sdc").write_text(FINAL_SDC)
    (reports / "6_corners.rpt").write_text(CORNERS_RPT)
    (reports / "6_finish.rpt").write_text(FINISH_RPT)
    (logs / "5_2_route.log").write_text(route_log)
    (logs / "6_report.json").write_text(REPORT_JSON)
    return tmp_path


def test_figures_and_command(tmp_path, capsys):
    work = flow_folder(tmp_path, ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 4.\n")
    fig = fr.figures(work)
    assert fig["violations"] == 4 and fig["setup_slack_ns"] == 14.7132 and fig["hold_slack_ns"] == 0.2064
    assert fr.main([str(work)]) == 0
    out = capsys.readouterr().out
    assert "violations = 4\n" in out and "hold_slack_ns = 0.2064\n" in out and "setup_slack_ns = 14.7132\n" in out


def test_missing_report_fails(tmp_path):
    work = flow_folder(tmp_path)
    (work / "logs" / fr.SUBDIR / "5_2_route.log").unlink()
    with pytest.raises(fr.FlowReportError):
        fr.figures(work)
    assert fr.main([str(work)]) != 0
    shutil.rmtree(work / "reports")
    assert fr.main([str(work)]) != 0

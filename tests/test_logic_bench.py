"""The sequencer's logic bench and reset test (python/baciq/logic_bench.py, benches/logic/): the parsers on known
outputs and on short or garbled ones, the bench's comparator on planted mismatches, and the reset test on a
sequencer whose EXC has no reset."""
from pathlib import Path

import numpy as np
import pytest

from baciq import logic_bench as lb
from baciq import loops
from baciq.search import load_result

ROOT = Path(__file__).resolve().parents[1]
POINT = load_result()["point"]
N = 64                                       # samples of the short Icarus runs here


def logic_text(checks, failures):
    return f"block 00 checks = {checks} failures = {failures}\nlogic_checks = {checks}\n" \
           f"logic_failures = {failures}\nlogic_end\n"


def test_parse_logic():
    assert lb.parse_logic(logic_text(120, 0), 120) == 0
    assert lb.parse_logic(logic_text(120, 7), 120) == 7
    for text in (logic_text(120, 0).replace("logic_end", ""),                # the bench stopped part-way
                 logic_text(119, 0),                                         # a check not made
                 logic_text(120, 0).replace("logic_failures = 0", "logic_failures = x"),
                 logic_text(120, 0).replace("logic_failures = 0\n", ""),
                 logic_text(120, 0) + "logic_failures = 0\n",                # printed twice
                 ""):
        with pytest.raises(lb.BenchError):
            lb.parse_logic(text, 120)


def test_parse_reset():
    text = f"reset_points = {lb.RESET_POINTS}\nunknown_outputs = 3\nreset_end\n"
    assert lb.parse_reset(text) == 3
    for bad in (text.replace("reset_end", ""), text.replace(f"= {lb.RESET_POINTS}", "= 12"),
                text.replace("unknown_outputs = 3", "unknown_outputs = -3"), text.replace("unknown_outputs", "unknown")):
        with pytest.raises(lb.BenchError):
            lb.parse_reset(bad)


def test_expected_streams():
    u, vi, vq = lb.tone(256, 66)
    assert np.allclose(vi + 1j * vq, 0.4 * u) and np.allclose(abs(u), 0.5)
    oi, oq = lb.expected_streams("00", u, POINT)
    ri, rq = loops.bits(loops.reference_loop(u, POINT["a1"], POINT["b1"], POINT["a2"], POINT["b2"]))
    assert (oi == ri).all() and (oq == rq).all()
    # the frozen codes: the Q input enters crossed, so OUTQ is the prototype of -Q, not of Q
    fi, fq = lb.expected_streams("01", u, POINT)
    pi, pq = loops.bits(loops.reference_loop(u, POINT["a1"], POINT["b1"], POINT["a2"], POINT["b2"], rotation=1))
    assert (fi == pi).all() and (fq != pq).any()
    with pytest.raises(ValueError):
        lb.expected_streams("2", u, POINT)


def cases(path, flip=()):
    """A short case file, TEST 00 then 11, with the streams of the Python loops; flip: (block, sample, 'i'|'q')
    entries whose expected bit is inverted (a planted mismatch)."""
    u, vi, vq = lb.tone(N, 17)
    blocks = []
    for b, code in enumerate(("00", "11")):
        oi, oq = (s.copy() for s in lb.expected_streams(code, u, POINT))
        for fb, n, which in flip:
            if fb == b:
                s = oi if which == "i" else oq
                s[n] ^= 1
        blocks.append((code, vi, vq, oi, oq))
    lb.write_cases(path, blocks)
    return 2 * N * lb.CHECKS_PER_SAMPLE


def test_comparator_catches_planted_mismatch(tmp_path):
    f = tmp_path / "clean.txt"
    checks = cases(f)
    assert lb.run_logic("rtl", tmp_path, f, checks, ROOT) == 0
    f = tmp_path / "planted.txt"
    cases(f, flip=[(0, 5, "i"), (1, 40, "q")])
    assert lb.run_logic("rtl", tmp_path, f, checks, ROOT) == 2
    log = (tmp_path / "logic_rtl.log").read_text()
    assert "FAIL TEST 00 sample 5 OUTI" in log and "FAIL TEST 11 sample 40 OUTQ" in log


def test_bench_fails_on_garbled_cases(tmp_path):
    f = tmp_path / "cases.txt"
    checks = cases(f)
    lines = f.read_text().splitlines()
    f.write_text("\n".join(lines[:30]) + "\n")                         # short file
    with pytest.raises(lb.BenchError):
        lb.run_logic("rtl", tmp_path, f, checks, ROOT)
    lines[10] = "0.1 zero 1 0"                                          # garbled sample
    f.write_text("\n".join(lines) + "\n")
    with pytest.raises(lb.BenchError):
        lb.run_logic("rtl", tmp_path, f, checks, ROOT)
    with pytest.raises(lb.BenchError):
        lb.run_logic("rtl", tmp_path, tmp_path / "none.txt", checks, ROOT)


def test_reset_test(tmp_path):
    assert lb.run_reset("rtl", tmp_path, ROOT) == 0
    # a sequencer whose EXC is not reset: EXC stays X (it only toggles), 2 points a sample, 32 samples, 4 codes
    root = tmp_path / "copy"
    (root / "rtl").mkdir(parents=True)
    rtl = (ROOT / lb.SEQ_RTL).read_text()
    assert rtl.count("            EXC <= 1'b0;\n") == 1
    (root / lb.SEQ_RTL).write_text(rtl.replace("            EXC <= 1'b0;\n", ""))
    (root / "benches/logic").mkdir(parents=True)
    (root / lb.TB_RESET).write_text((ROOT / lb.TB_RESET).read_text())
    assert lb.run_reset("rtl", tmp_path, root) == 2 * 32 * 4


def test_missing_sources_fail(tmp_path):
    with pytest.raises(lb.BenchError):
        lb.run_reset("rtl", tmp_path, tmp_path)                        # no RTL, no bench: iverilog fails
    with pytest.raises(lb.BenchError):
        lb.sequencer("netlist", tmp_path)                              # no build/seq/baciq_seq.v

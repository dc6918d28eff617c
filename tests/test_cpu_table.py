"""The CPU-time table of a sign-off run: known logs, the sum, and logs that can't be read."""
import pytest

from baciq import cpu_table as ct


def log(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_known_runs_and_sum(tmp_path):
    log(tmp_path / "spec/settle/tt/run.log", "x\nTotal elapsed time (seconds) = 90.0 \n")
    log(tmp_path / "spec/modulator/ss_cold/run.log", "Total elapsed time (seconds) = 1200.0\n")
    rows = ct.collect(str(tmp_path))
    assert rows == [("spec/modulator/ss_cold", 1200.0), ("spec/settle/tt", 90.0)]
    lines = ct.table(rows)
    assert "| spec/settle/tt | 1.50 |" in lines
    assert "| spec/modulator/ss_cold | 20.00 |" in lines
    assert lines[-1] == "| sum of 2 runs | 21.5 |"


def test_last_elapsed_line_counts(tmp_path):
    log(tmp_path / "a/run.log", "Total elapsed time (seconds) = 5\nmore\nTotal elapsed time (seconds) = 7.5\n")
    assert ct.collect(str(tmp_path)) == [("a", 7.5)]


def test_unfinished_run_fails(tmp_path):
    log(tmp_path / "a/run.log", "Total elapsed time (seconds) = 5\n")
    log(tmp_path / "b/run.log", "doAnalyses: TRAN: Timestep too small\n")
    with pytest.raises(ct.TableError, match="did not finish"):
        ct.collect(str(tmp_path))
    assert ct.main([str(tmp_path)]) == 1


def test_missing_folder_or_no_logs_fails(tmp_path):
    with pytest.raises(ct.TableError):
        ct.collect(str(tmp_path / "none"))
    with pytest.raises(ct.TableError):
        ct.collect(str(tmp_path))

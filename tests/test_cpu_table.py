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


def test_file_times_where_no_elapsed_line(tmp_path):
    import os
    log(tmp_path / "b/run.log.cmd", "ngspice -b run.sp\n")
    log(tmp_path / "b/run.log", "print error_pct\n")
    os.utime(tmp_path / "b/run.log.cmd", (1000.0, 1000.0))
    os.utime(tmp_path / "b/run.log", (1090.0, 1090.0))
    assert ct.collect(str(tmp_path)) == [("b", 90.0)]
    # the two in the other order: no time
    os.utime(tmp_path / "b/run.log", (900.0, 900.0))
    with pytest.raises(ct.TableError, match="before its run.log.cmd"):
        ct.collect(str(tmp_path))


def test_run_with_no_time_fails(tmp_path):
    log(tmp_path / "a/run.log", "Total elapsed time (seconds) = 5\n")
    log(tmp_path / "b/run.log", "doAnalyses: TRAN: Timestep too small\n")
    with pytest.raises(ct.TableError, match="time is unknown"):
        ct.collect(str(tmp_path))
    assert ct.main([str(tmp_path)]) == 1


def test_missing_folder_or_no_logs_fails(tmp_path):
    with pytest.raises(ct.TableError):
        ct.collect(str(tmp_path / "none"))
    with pytest.raises(ct.TableError):
        ct.collect(str(tmp_path))


def test_command_bench_folder_read_from_its_command_log(tmp_path):
    """A command bench's folder (command.log and command.log.cmd) is timed like a deck's; without its .cmd it fails."""
    import os
    from baciq import cpu_table
    d = tmp_path / "spec" / "model" / "tt"
    d.mkdir(parents=True)
    (d / "command.log.cmd").write_text("python3 -m baciq.model_bench\n")
    (d / "command.log").write_text("sndr_db = 51.4\n")
    os.utime(d / "command.log.cmd", (1000, 1000))
    os.utime(d / "command.log", (1037, 1037))
    assert cpu_table.collect(str(tmp_path)) == [("spec/model/tt", 37.0)]
    os.remove(d / "command.log.cmd")
    import pytest
    with pytest.raises(cpu_table.TableError):
        cpu_table.collect(str(tmp_path))

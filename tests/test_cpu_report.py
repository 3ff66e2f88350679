"""CPU report over a sign-off run's bench folders."""

import pytest

from tura.cpu_report import ReportError, analysis_seconds, main, report, run_seconds


def bench(spec, name, corner, **logs):
    folder = spec / name / corner
    folder.mkdir(parents=True)
    for log, text in logs.items():
        (folder / f"{log}.log").write_text(text)
    return folder


def test_each_kind_of_log(tmp_path):
    bench(tmp_path, "lane", "ss", command="bits = 260\ncpu_s = 812.5\n")
    bench(tmp_path, "blk_taps", "tt", run="Total analysis time (seconds) = 40.2\n", post="cpu_s = 40.2\n")
    bench(tmp_path, "blk_clock_buffer", "ff", run="x = 1\nTotal analysis time (seconds) = 1.5\n")
    rows, missing = report(tmp_path)
    assert rows == [("blk_clock_buffer", "ff", 1.5), ("blk_taps", "tt", 40.2), ("lane", "ss", 812.5)]
    assert missing == []


def test_printed_figure_wins_over_analysis_time(tmp_path):
    folder = bench(tmp_path, "blk_monitor", "tt",
                   run="Total analysis time (seconds) = 3.0\ncpu_s = 7.0\n")
    assert run_seconds(folder) == 7.0


def test_last_value_counts(tmp_path):
    folder = bench(tmp_path, "model", "tt", command="cpu_s = 1.0\ncpu_s = 2.5\n")
    assert run_seconds(folder) == 2.5


def test_silent_bench_is_listed_and_fails(tmp_path, capsys):
    bench(tmp_path, "lane", "tt", command="cpu_s = 10\n")
    bench(tmp_path, "blk_divider", "tt", run="tdr = 1e-11\n")
    rows, missing = report(tmp_path)
    assert rows == [("lane", "tt", 10.0)]
    assert len(missing) == 1 and "blk_divider" in missing[0]
    assert main([str(tmp_path)]) == 1
    assert "blk_divider" in capsys.readouterr().err


def test_folder_without_logs_fails(tmp_path):
    folder = bench(tmp_path, "lane", "tt")
    with pytest.raises(ReportError, match="no log"):
        run_seconds(folder)


def test_garbled_value_is_not_read(tmp_path):
    folder = bench(tmp_path, "lane", "tt", command="cpu_s = lots\n")
    with pytest.raises(ReportError, match="no CPU time"):
        run_seconds(folder)


def test_missing_or_empty_spec_folder_fails(tmp_path):
    with pytest.raises(ReportError):
        report(tmp_path / "absent")
    with pytest.raises(ReportError, match="no bench runs"):
        report(tmp_path)


def test_total_printed(tmp_path, capsys):
    bench(tmp_path, "lane", "tt", command="cpu_s = 10\n")
    bench(tmp_path, "lane", "ss", command="cpu_s = 12.5\n")
    assert main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1].split() == ["total", "22.5"]


def test_runs_after_a_reset_add_up(tmp_path):
    text = ("Total analysis time (seconds) = 220.0\nx = 1\n"
            "Total analysis time (seconds) = 45.5\n")
    folder = bench(tmp_path, "blk_latch_tree_startup", "tt", run=text)
    assert run_seconds(folder) == 265.5
    assert analysis_seconds(text) == 265.5


def test_deck_log_without_analysis_time_fails():
    with pytest.raises(ReportError, match="no analysis time"):
        analysis_seconds("tdr = 1e-11\n")

"""Tests of the bench-time table."""
import pytest

import run_times


def make_run(root, bench, run, text, name="run.log"):
    d = root / bench / run
    d.mkdir(parents=True)
    (d / name).write_text(text)


def test_last_time_of_a_log(tmp_path):
    make_run(tmp_path, "comp", "tt", "x = 1\nTotal elapsed time (seconds) = 3.0 \n"
             "Total elapsed time (seconds) = 12.5 \nNote: done\n")
    assert run_times.bench_times(tmp_path) == {"comp": [12.5]}


def test_runs_and_command_logs(tmp_path):
    make_run(tmp_path, "whole", "tt", "Total elapsed time (seconds) = 960.0\n")
    make_run(tmp_path, "whole", "ss", "Total elapsed time (seconds) = 1100.0\n")
    make_run(tmp_path, "cal", "tt_sample_1", "Total elapsed time (seconds) = 50\n",
             name="command.log")
    t = run_times.bench_times(tmp_path)
    assert t == {"whole": [1100.0, 960.0], "cal": [50.0]}
    out = run_times.table(t)
    # largest total first; mean 1030 s, longest 1100 s, 34.3 CPU-minutes
    lines = out.splitlines()
    assert lines[2] == "| whole | 2 | 1030 | 1100 | 34.3 |"
    assert lines[3] == "| cal | 1 | 50 | 50 | 0.8 |"
    assert lines[-1] == "| all | 3 | | | 35.2 |"


def test_order_by_total_both_ways(tmp_path):
    make_run(tmp_path, "a", "tt", "Total elapsed time (seconds) = 10\n")
    make_run(tmp_path, "b", "tt", "Total elapsed time (seconds) = 20\n")
    assert run_times.table(run_times.bench_times(tmp_path)).splitlines()[2].startswith("| b |")
    make_run(tmp_path, "a", "ss", "Total elapsed time (seconds) = 30\n")
    assert run_times.table(run_times.bench_times(tmp_path)).splitlines()[2].startswith("| a |")


def test_missing_time_fails(tmp_path):
    make_run(tmp_path, "loop", "tt", "pm_deg = 80\n")
    with pytest.raises(run_times.LogError):
        run_times.bench_times(tmp_path)


def test_garbled_time_fails(tmp_path):
    make_run(tmp_path, "loop", "tt", "Total elapsed time (seconds) = 1.2.3\n")
    with pytest.raises(run_times.LogError):
        run_times.bench_times(tmp_path)


def test_missing_log_and_empty_folder_fail(tmp_path):
    (tmp_path / "loop" / "tt").mkdir(parents=True)
    with pytest.raises(run_times.LogError):
        run_times.bench_times(tmp_path)
    empty = tmp_path / "empty"
    empty.mkdir()
    with pytest.raises(run_times.LogError):
        run_times.bench_times(empty)
    assert run_times.main([str(empty)]) == 1

"""Tests of the bench CPU-time table."""
import pytest

import run_times

HEAD = "| bench | runs | CPU s a run (mean) | CPU s a run (longest) | CPU s in all |"


def make_run(spec, bench, run, text, name="run.log"):
    d = spec / bench / run
    d.mkdir(parents=True)
    (d / name).write_text(text)


@pytest.fixture
def spec(tmp_path):
    """An empty spec folder of a configuration named kitreg."""
    d = tmp_path / "kitreg" / "spec"
    d.mkdir(parents=True)
    return d


def test_last_cpu_line_of_a_log(spec):
    # the elapsed time ngspice prints is not CPU time and is not read
    make_run(spec, "comp", "tt", "x = 1\ncpu_s = 3.00\nTotal elapsed time (seconds) = 30.0 \n"
             "Doing analysis\rcpu_s = 12.50\nNote: done\n")
    assert run_times.bench_times(spec) == {"comp": [12.5]}


def test_known_table_of_decks_and_commands(spec, capsys):
    make_run(spec, "whole", "tt", "cpu_s = 960.00\n")
    make_run(spec, "whole", "ss", "cpu_s = 1100.00\n")
    make_run(spec, "cal", "tt_sample_1", "cpu_s = 50.25\n", name="command.log")
    t = run_times.bench_times(spec)
    assert t == {"whole": [1100.0, 960.0], "cal": [50.25]}
    assert run_times.main([str(spec)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == HEAD
    assert lines[1] == "|---|---|---|---|---|"
    # largest in all first; whole: mean 1030, longest 1100, 2060 in all
    assert lines[2] == "| whole | 2 | 1030.00 | 1100.00 | 2060.00 |"
    assert lines[3] == "| cal | 1 | 50.25 | 50.25 | 50.25 |"
    assert lines[4] == "| all | 3 | | | 2110.25 |"
    assert len(lines) == 5


def test_longest_in_both_orders(spec, tmp_path):
    make_run(spec, "loop", "ff", "cpu_s = 7.00\n")
    make_run(spec, "loop", "ss", "cpu_s = 2.00\n")
    other = tmp_path / "other" / "spec"
    make_run(other, "loop", "ff", "cpu_s = 2.00\n")
    make_run(other, "loop", "ss", "cpu_s = 7.00\n")
    for d in (spec, other):
        row = run_times.table(run_times.bench_times(d)).splitlines()[2]
        assert row == "| loop | 2 | 4.50 | 7.00 | 9.00 |"


def test_order_by_total_both_ways(spec):
    make_run(spec, "a", "tt", "cpu_s = 10\n")
    make_run(spec, "b", "tt", "cpu_s = 20\n")
    assert run_times.table(run_times.bench_times(spec)).splitlines()[2].startswith("| b |")
    make_run(spec, "a", "ss", "cpu_s = 30\n")
    assert run_times.table(run_times.bench_times(spec)).splitlines()[2].startswith("| a |")


def test_several_configurations_one_table(tmp_path, capsys):
    kitreg, modes = tmp_path / "kitreg" / "spec", tmp_path / "kitreg_modes" / "spec"
    make_run(kitreg, "cal", "tt", "cpu_s = 100.00\n", name="command.log")
    make_run(kitreg, "comp", "tt", "cpu_s = 5.50\n")
    make_run(modes, "whole", "tt", "cpu_s = 900.00\n")
    make_run(modes, "comp", "tt", "cpu_s = 6.00\n")
    assert run_times.main([str(kitreg), str(modes)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "| configuration " + HEAD
    assert lines[1] == "|---|---|---|---|---|---|"
    assert lines[2:] == ["| kitreg_modes | whole | 1 | 900.00 | 900.00 | 900.00 |",
                         "| kitreg | cal | 1 | 100.00 | 100.00 | 100.00 |",
                         "| kitreg_modes | comp | 1 | 6.00 | 6.00 | 6.00 |",
                         "| kitreg | comp | 1 | 5.50 | 5.50 | 5.50 |",
                         "| all | | 4 | | | 1011.50 |"]


def test_missing_cpu_line_fails_naming_the_folder(spec, capsys):
    make_run(spec, "comp", "tt", "cpu_s = 1.00\n")
    make_run(spec, "loop", "tt", "pm_deg = 80\nTotal elapsed time (seconds) = 12.0\n")
    with pytest.raises(run_times.LogError, match="loop/tt: no cpu_s"):
        run_times.bench_times(spec)
    # no partial table
    assert run_times.main([str(spec)]) == 1
    out = capsys.readouterr()
    assert out.out == ""
    assert "loop/tt" in out.err


@pytest.mark.parametrize("line", ["cpu_s = 1.2.3", "cpu_s = nan", "cpu_s = -1.00",
                                  "cpu_s = inf", "cpu_s =", "cpu_s = 1.00 s"])
def test_garbled_cpu_line_fails(spec, line):
    make_run(spec, "loop", "tt", f"{line}\n")
    with pytest.raises(run_times.LogError, match="loop/tt"):
        run_times.bench_times(spec)


def test_a_garbled_last_line_is_not_covered_by_an_earlier_one(spec):
    make_run(spec, "loop", "tt", "cpu_s = 1.00\ncpu_s = x\n")
    with pytest.raises(run_times.LogError, match="unreadable"):
        run_times.bench_times(spec)


def test_one_failing_configuration_fails_all(tmp_path, capsys):
    good, bad = tmp_path / "kitreg" / "spec", tmp_path / "core" / "spec"
    make_run(good, "cal", "tt", "cpu_s = 100.00\n", name="command.log")
    make_run(bad, "rules", "tt", "lub_violations = 0\n", name="command.log")
    assert run_times.main([str(good), str(bad)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_log_empty_bench_and_empty_folder_fail(spec, tmp_path):
    (spec / "loop" / "tt").mkdir(parents=True)
    with pytest.raises(run_times.LogError, match="no run log"):
        run_times.bench_times(spec)
    (spec / "loop" / "tt").rmdir()
    with pytest.raises(run_times.LogError, match="no run folders"):
        run_times.bench_times(spec)
    empty = tmp_path / "empty" / "spec"
    empty.mkdir(parents=True)
    with pytest.raises(run_times.LogError, match="no bench runs"):
        run_times.bench_times(empty)
    assert run_times.main([str(empty)]) == 1
    assert run_times.main([str(tmp_path / "absent" / "spec")]) == 1


def test_not_a_spec_folder_or_twice_fails(spec, tmp_path):
    make_run(spec, "comp", "tt", "cpu_s = 1.00\n")
    assert run_times.main([str(spec.parent)]) == 1
    again = tmp_path / "b" / "kitreg" / "spec"
    make_run(again, "comp", "tt", "cpu_s = 1.00\n")
    with pytest.raises(run_times.LogError, match="given twice"):
        run_times.all_times([spec, again])

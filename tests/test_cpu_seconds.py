"""Tests of the CPU seconds of a deck's ngspice (tools/cpu_seconds.py)."""
import re
import resource
import subprocess
import sys
from pathlib import Path

import pytest

import cpu_seconds as cs

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "cpu_seconds.py"


def chain():
    """read_stat over the processes of proc_stat_chain.txt, one stat line each:
    4103 python3 -> 4102 sh -> 4101 ngspice -> 4000 python3 -> 3999 ngspice -> 1 init."""
    stats = {}
    for line in (CASES / "proc_stat_chain.txt").read_text().splitlines():
        stats[int(line.split()[0])] = line
    return lambda pid: stats[pid]


def test_fields_of_a_name_with_spaces_and_parentheses():
    f = cs.stat_fields((CASES / "proc_stat_odd_name.txt").read_text())
    assert f[1] == "5001"
    assert f[2] == "my ng) (x"
    assert f[3] == "R"
    assert f[4] == "77"
    assert (f[14], f[15]) == ("1234", "66")


def test_cpu_seconds_known_answer():
    f = cs.stat_fields(chain()(4101))
    # 75512 + 243 ticks
    assert cs.cpu_seconds(f, 100) == pytest.approx(757.55)
    assert cs.cpu_seconds(f, 250) == pytest.approx(303.02)


def test_nearest_ngspice_above():
    read = chain()
    assert cs.find_ancestor(4103, read)[1] == "4101"
    # from the outer python3, its own parent; from the sh, the ngspice right above it
    assert cs.find_ancestor(4000, read)[1] == "3999"
    assert cs.find_ancestor(4102, read)[1] == "4101"


def test_no_ngspice_above_fails():
    with pytest.raises(cs.StatError, match="no process named ngspice"):
        cs.find_ancestor(3999, chain())


def test_parent_loop_fails():
    stats = {7: "7 (python3) R 8 7 7 0 -1 0 0 0 0 0 1 1 0 0",
             8: "8 (sh) S 7 7 7 0 -1 0 0 0 0 0 1 1 0 0"}
    with pytest.raises(cs.StatError):
        cs.find_ancestor(7, stats.__getitem__)


def test_garbled_or_short_stat_fails():
    f = cs.stat_fields((CASES / "proc_stat_garbled.txt").read_text())
    with pytest.raises(cs.StatError, match="field 14"):
        cs.cpu_seconds(f, 100)
    with pytest.raises(cs.StatError, match="field 15"):
        cs.cpu_seconds(cs.stat_fields("9 (ngspice) S 1 9 9 0 -1 0 0 0 0 0 12"), 100)
    with pytest.raises(cs.StatError, match="name"):
        cs.stat_fields("9 ngspice S 1 9 9 0 -1 0 0 0 0 0 12 3")
    with pytest.raises(cs.StatError, match="ticks"):
        cs.cpu_seconds(cs.stat_fields(chain()(4101)), 0)


def test_not_under_ngspice_exits_1_without_a_line():
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True)
    assert done.returncode == 1
    assert "cpu_s" not in done.stdout
    assert "no process named ngspice" in done.stderr


def test_from_a_deck_under_ngspice(tmp_path):
    """ngspice run as signoff runs it (stdout line-buffered): one cpu_s line, at most the CPU
    this test's waited-for children used."""
    deck = tmp_path / "r.sp"
    deck.write_text(f"""* r: one resistor, operating points, then this ngspice's CPU seconds
V1 a 0 dc 1
R1 a 0 1k
.control
let k = 0
while k < 200
  op
  let k = k + 1
end
shell {sys.executable} {SCRIPT}
.endc
.end
""")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    assert done.returncode == 0, done.stderr
    lines = [ln for ln in done.stdout.splitlines() if "cpu_s" in ln]
    assert len(lines) == 1 and re.fullmatch(r"cpu_s = \d+\.\d\d", lines[0]), lines
    used = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    assert 0 <= float(lines[0].split("=")[1]) <= used + 0.02

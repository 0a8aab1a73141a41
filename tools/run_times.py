#!/usr/bin/env python3
"""run_times: CPU seconds a run of each bench, from the logs of signoff runs.

    tools/run_times.py build/signoff/kitreg/spec [build/signoff/kitreg_modes/spec ...]

Each run folder (SPEC/BENCH/RUN/) holds run.log (a deck) or command.log (a command); its last
line 'cpu_s = N' is the run's CPU seconds, user + system: a deck prints it through
tools/cpu_seconds.py (ngspice's own rusage prints wall-clock time), a command for itself and
the children it waited for. Prints one Markdown table, largest CPU in all first; with several
spec folders, a configuration column (the folder above each spec) and one sum over all. A run
folder without a readable cpu_s line fails the whole table (exit 1, the folder named).
"""
import argparse
import math
import re
import sys
from pathlib import Path

CPU = re.compile(r"^cpu_s = (\S+)$")
LOGS = ("run.log", "command.log")


class LogError(Exception):
    """A run's log, or a spec folder, holds no readable CPU time."""


def run_cpu(log):
    """The last 'cpu_s = N' of a run's log: CPU seconds, a finite number of at least 0."""
    found = None
    for line in log.read_text(errors="replace").splitlines():
        m = CPU.match(line.strip())
        if m:
            found = m.group(1)
    if found is None:
        raise LogError(f"{log.parent}: no cpu_s line in {log.name}")
    try:
        seconds = float(found)
    except ValueError:
        raise LogError(f"{log.parent}: unreadable cpu_s '{found}' in {log.name}") from None
    if not math.isfinite(seconds) or seconds < 0:
        raise LogError(f"{log.parent}: cpu_s '{found}' in {log.name} is not a time")
    return seconds


def bench_times(spec_dir):
    """{bench: [CPU seconds of each run]} for every run folder under spec_dir/BENCH/."""
    spec_dir = Path(spec_dir)
    if not spec_dir.is_dir():
        raise LogError(f"{spec_dir}: not a folder")
    times = {}
    for bench in sorted(p for p in spec_dir.iterdir() if p.is_dir()):
        runs = []
        for run in sorted(p for p in bench.iterdir() if p.is_dir()):
            logs = [run / n for n in LOGS if (run / n).exists()]
            if not logs:
                raise LogError(f"{run}: no run log")
            runs.append(run_cpu(logs[0]))
        if not runs:
            raise LogError(f"{bench}: no run folders")
        times[bench.name] = runs
    if not times:
        raise LogError(f"{spec_dir}: no bench runs")
    return times


def configuration(spec_dir):
    """The configuration's name: the folder above a signoff run's spec folder."""
    path = Path(spec_dir).resolve()
    if path.name != "spec":
        raise LogError(f"{spec_dir}: not a spec folder (the configuration is the folder above "
                       "'spec')")
    return path.parent.name


def all_times(spec_dirs):
    """{(configuration, bench): [CPU seconds of each run]} over the spec folders."""
    times, seen = {}, set()
    for spec_dir in spec_dirs:
        name = configuration(spec_dir)
        if name in seen:
            raise LogError(f"{spec_dir}: configuration {name} given twice")
        seen.add(name)
        for bench, runs in bench_times(spec_dir).items():
            times[(name, bench)] = runs
    return times


def table(times, with_configuration=False):
    """Markdown: (configuration,) bench, runs, mean and longest CPU seconds a run, CPU seconds
    in all; the rows largest in all first, then a row 'all'. times: {(configuration, bench):
    runs}, or {bench: runs} without the configuration column."""
    head = "| bench | runs | CPU s a run (mean) | CPU s a run (longest) | CPU s in all |"
    lead = "| configuration " if with_configuration else ""
    rows = [lead + head, "|---" * (6 if with_configuration else 5) + "|"]
    for key, runs in sorted(times.items(), key=lambda kv: (-sum(kv[1]), kv[0])):
        name = f"| {key[0]} | {key[1]} |" if with_configuration else f"| {key} |"
        rows.append(f"{name} {len(runs)} | {sum(runs) / len(runs):.2f} | {max(runs):.2f} | "
                    f"{sum(runs):.2f} |")
    total = sum(sum(r) for r in times.values())
    count = sum(len(r) for r in times.values())
    rows.append(f"| all | {'| ' if with_configuration else ''}{count} | | | {total:.2f} |")
    return "\n".join(rows)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("spec_dirs", nargs="+", metavar="spec_dir",
                    help="a signoff run's spec folder, e.g. build/signoff/kitreg/spec")
    args = ap.parse_args(argv)
    try:
        if len(args.spec_dirs) == 1:
            configuration(args.spec_dirs[0])
            text = table(bench_times(args.spec_dirs[0]))
        else:
            text = table(all_times(args.spec_dirs), with_configuration=True)
    except (LogError, OSError) as e:
        print(f"run_times: {e}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

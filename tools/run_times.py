#!/usr/bin/env python3
"""run_times: seconds a run of each bench, from a signoff run's logs."""
import argparse
import re
import sys
from pathlib import Path

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = (\S+)\s*$")
LOGS = ("run.log", "command.log")


class LogError(Exception):
    """A run's log holds no readable elapsed time."""


def run_seconds(log):
    """The last elapsed time a run's log prints (ngspice's rusage, or the cal bench's)."""
    found = None
    for line in log.read_text(errors="replace").splitlines():
        m = ELAPSED.match(line.strip())
        if m:
            try:
                found = float(m.group(1))
            except ValueError:
                raise LogError(f"{log}: unreadable time '{m.group(1)}'") from None
    if found is None or found < 0:
        raise LogError(f"{log}: no elapsed time")
    return found


def bench_times(spec_dir):
    """{bench: [seconds of each run]} for every run folder under spec_dir/BENCH/."""
    times = {}
    for bench in sorted(p for p in Path(spec_dir).iterdir() if p.is_dir()):
        runs = []
        for run in sorted(p for p in bench.iterdir() if p.is_dir()):
            logs = [run / n for n in LOGS if (run / n).exists()]
            if not logs:
                raise LogError(f"{run}: no run log")
            runs.append(run_seconds(logs[0]))
        if runs:
            times[bench.name] = runs
    if not times:
        raise LogError(f"{spec_dir}: no bench runs")
    return times


def table(times):
    """Markdown: bench, runs, mean and longest seconds a run, CPU-minutes in all."""
    rows = ["| bench | runs | s a run (mean) | s a run (longest) | CPU-minutes |",
            "|---|---|---|---|---|"]
    total = 0.0
    for bench, runs in sorted(times.items(), key=lambda kv: -sum(kv[1])):
        total += sum(runs)
        rows.append(f"| {bench} | {len(runs)} | {sum(runs) / len(runs):.0f} | "
                    f"{max(runs):.0f} | {sum(runs) / 60:.1f} |")
    rows.append(f"| all | {sum(len(r) for r in times.values())} | | | {total / 60:.1f} |")
    return "\n".join(rows)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("spec_dir", help="a signoff run's spec folder, e.g. build/signoff/kitreg/spec")
    args = ap.parse_args(argv)
    try:
        print(table(bench_times(args.spec_dir)))
    except (LogError, OSError) as e:
        print(f"run_times: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

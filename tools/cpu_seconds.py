#!/usr/bin/env python3
"""cpu_seconds: CPU time of the ngspice run that started this script, for a deck's .control.

    shell python3 $ROOT/tools/cpu_seconds.py

ngspice runs the line through /bin/sh; this script walks the parent links in /proc/PID/stat
from its own process up to the nearest process named ngspice and prints one line,
'cpu_s = N': that process's user plus system CPU seconds so far (stat fields 14 and 15, in
clock ticks of os.sysconf('SC_CLK_TCK')), 2 decimals. ngspice's own 'rusage totalcputime'
prints wall-clock time under the words "Total elapsed time". Exits 1, with a line on stderr
and no cpu_s line, when no ngspice is found above it or a stat file can't be read.
"""
import os
import sys

NAME = "ngspice"
UTIME, STIME = 14, 15     # stat fields (1-based, as proc(5) numbers them): user, system ticks
PPID = 4
MAX_DEPTH = 64            # parent links followed at most (a guard against a loop)


class StatError(Exception):
    """A /proc stat file or its parent chain can't be read."""


def stat_fields(text):
    """{field number: text} of one /proc/PID/stat line, numbered as proc(5) numbers them: 1 the
    pid, 2 the command name without its parentheses (which may hold spaces and ')'), 3 on
    from the words after the last ')'."""
    text = text.strip()
    open_at, close_at = text.find("("), text.rfind(")")
    if open_at < 1 or close_at < open_at:
        raise StatError(f"no '(name)' in stat line {text[:80]!r}")
    rest = text[close_at + 1:].split()
    fields = {1: text[:open_at].strip(), 2: text[open_at + 1:close_at]}
    fields.update({3 + k: word for k, word in enumerate(rest)})
    return fields


def whole(fields, number):
    """Field `number` of a parsed stat line as a whole number of at least 0."""
    word = fields.get(number)
    if word is None or not word.isdigit():
        raise StatError(f"stat field {number} is {word!r}, not a whole number")
    return int(word)


def cpu_seconds(fields, ticks_a_second):
    """User plus system CPU seconds of the process of a parsed stat line."""
    if ticks_a_second <= 0:
        raise StatError(f"clock ticks a second: {ticks_a_second}")
    return (whole(fields, UTIME) + whole(fields, STIME)) / ticks_a_second


def find_ancestor(pid, read_stat, name=NAME):
    """Parsed stat of the nearest process named `name` above pid (pid's parent first).
    read_stat(pid) gives the text of that pid's stat file."""
    seen = {pid}
    for _ in range(MAX_DEPTH):
        pid = whole(stat_fields(read_stat(pid)), PPID)
        if pid <= 0 or pid in seen:
            break
        seen.add(pid)
        fields = stat_fields(read_stat(pid))
        if fields[2] == name:
            return fields
    raise StatError(f"no process named {name} above this one")


def read_proc_stat(pid):
    try:
        with open(f"/proc/{pid}/stat", encoding="utf-8", errors="replace") as f:
            return f.read()
    except OSError as e:
        raise StatError(f"/proc/{pid}/stat: {e.strerror}") from None


def main():
    try:
        fields = find_ancestor(os.getpid(), read_proc_stat)
        seconds = cpu_seconds(fields, os.sysconf("SC_CLK_TCK"))
    except (StatError, OSError, ValueError) as e:
        print(f"cpu_seconds: {e}", file=sys.stderr)
        return 1
    print(f"cpu_s = {seconds:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""fsm: the FSM's logic benches in Icarus Verilog, run as sign-off commands.

    python3 benches/fsm.py bench   self-checking bench, benches/fsm_tb.sv: figure failures
    python3 benches/fsm.py reset   reset test, benches/fsm_reset_tb.sv: figure unknown_outputs

Compiles the bench with rtl/sar_fsm.sv (iverilog -g2012) in $SIGNOFF_DIR (a temporary folder
when unset), runs it with vvp, echoes its output behind '| ' (so that no line of it reads as a
figure), then prints the figure, the number of checks, the elapsed time and cpu_s, the CPU
seconds of this script and the tools it ran. Exits non-zero when iverilog or vvp is missing,
the compile fails, the run crashes or times out, or the bench's closing lines ('checks = N',
the figure, 'done') are missing, repeated or garbled.
A figure above 0 is a result, not an error: the exit is 0 and the sign-off row judges it.
"""
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = "rtl/sar_fsm.sv"
# mode: (bench file, top module, figure)
BENCHES = {
    "bench": ("benches/fsm_tb.sv", "fsm_tb", "failures"),
    "reset": ("benches/fsm_reset_tb.sv", "fsm_reset_tb", "unknown_outputs"),
}
TIMEOUT_S = 300          # last resort: each bench limits itself by clock count and a watchdog


class BenchError(Exception):
    """A tool is missing, failed, or printed something this script can't read."""


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} not found on PATH")
    return path


def run(cmd, cwd, what):
    """Run cmd; its output (both streams). A non-zero exit or a time-out raises."""
    try:
        done = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, errors="replace", timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} timed out after {TIMEOUT_S} s") from None
    except OSError as e:
        raise BenchError(f"{what} did not start: {e}") from None
    if done.returncode != 0:
        echo(done.stdout)
        raise BenchError(f"{what} exited with code {done.returncode}")
    return done.stdout


def echo(text):
    for line in text.splitlines():
        print(f"| {line}")
    sys.stdout.flush()


def one_count(lines, name):
    """The value of the one line 'name = N', N a whole number of at least 0."""
    found = [line for line in lines if re.match(rf"\s*{name}\s*=", line)]
    if len(found) != 1:
        raise BenchError(f"'{name} = N' printed {len(found)} times, not once")
    m = re.fullmatch(rf"{name} = (\d+)", found[0].strip())
    if not m:
        raise BenchError(f"garbled figure line: {found[0].strip()!r}")
    return int(m.group(1)), lines.index(found[0])


def read_result(text, figure):
    """(figure value, checks) from the bench's output, after checking how it ended."""
    lines = text.splitlines()
    value, at_figure = one_count(lines, figure)
    checks, at_checks = one_count(lines, "checks")
    ends = [i for i, line in enumerate(lines) if line.strip() == "done"]
    if len(ends) != 1 or ends[0] < max(at_figure, at_checks):
        raise BenchError("the bench did not end normally (no single 'done' after its figures)")
    if checks == 0:
        raise BenchError("the bench made no check")
    fails = sum(1 for line in lines if line.startswith("FAIL"))
    if (fails > 0) != (value > 0) or figure == "failures" and fails != value:
        raise BenchError(f"{figure} = {value} but {fails} FAIL lines")
    return value, checks


def simulate(iverilog, vvp, bench, top, figure, work):
    """Compile and run the bench in the folder work; (figure value, checks)."""
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{top}.vvp"
    echo(run([iverilog, "-V"], work, "iverilog -V").splitlines()[0])
    # the bench first, so that its `timescale holds for the RTL too
    echo(run([iverilog, "-g2012", "-s", top, "-o", str(image), str(ROOT / bench),
              str(ROOT / RTL)], work, "iverilog"))
    out = run([vvp, "-n", str(image)], work, "vvp")
    echo(out)
    return read_result(out, figure)


def main(argv):
    start = time.monotonic()
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: fsm.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    bench, top, figure = BENCHES[argv[0]]
    try:
        iverilog = tool("iverilog")
        # the vvp of the same installation, else the first on PATH
        vvp = Path(iverilog).with_name("vvp")
        vvp = str(vvp) if vvp.is_file() and os.access(vvp, os.X_OK) else tool("vvp")
        if os.environ.get("SIGNOFF_DIR"):
            value, checks = simulate(iverilog, vvp, bench, top, figure,
                                     Path(os.environ["SIGNOFF_DIR"]))
        else:
            with tempfile.TemporaryDirectory(prefix="fsm_") as work:
                value, checks = simulate(iverilog, vvp, bench, top, figure, Path(work))
    except BenchError as e:
        print(f"fsm: {e}", file=sys.stderr)
        return 1
    print(f"checks = {checks}")
    print(f"{figure} = {value}")
    print(f"Total elapsed time (seconds) = {time.monotonic() - start:.3f}")
    # CPU of this process and of the iverilog and vvp runs it waited for
    ru = [resource.getrusage(w) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(r.ru_utime + r.ru_stime for r in ru):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

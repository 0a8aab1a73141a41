"""ngspice_run: one ngspice batch run for the Python benches (cal.py, model_run.py), and the
reader of the 'name = number' lines it prints."""
import math
import re
import subprocess

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    """A simulation failed or printed something this bench can't read."""


def run_ngspice(text, path, timeout):
    """Write the deck `text` to `path`, run `ngspice -b` on it in its folder (at most `timeout`
    seconds), save both output streams beside it (.log) and return them; fail when ngspice is
    missing, times out, exits non-zero, or prints an error (check_log)."""
    path.write_text(text)
    try:
        proc = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent,
                              capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{path.name}: ngspice timed out after {timeout} s") from None
    out = proc.stdout + proc.stderr
    path.with_suffix(".log").write_text(out)
    if proc.returncode != 0:
        raise BenchError(f"{path.name}: ngspice exited {proc.returncode}")
    check_log(out, path.name)
    return out


def check_log(out, name):
    """Fail on what ngspice prints when an analysis or a measure did not complete, or a vector
    a line uses does not exist; warnings of a homotopy step that a later step recovered from
    are not failures."""
    for line in out.splitlines():
        low = line.strip().lower()
        if low.startswith("error") or "timestep too small" in low or "aborted" in low \
                or low.endswith("failed!") or "no such vector" in low:
            raise BenchError(f"{name}: {line.strip()}")


def figures(out, names):
    """{name: number} of the figures `names` from ngspice's 'name = number' lines; every one
    must be there once and be a finite number."""
    found = {}
    for line in out.splitlines():
        m = FIGURE.match(line)
        if not m or m.group(1) not in names:
            continue
        name, value = m.groups()
        if name in found:
            raise BenchError(f"figure {name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"figure {name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise BenchError(f"figure {name} is not finite: {value!r}")
        found[name] = number
    missing = [n for n in names if n not in found]
    if missing:
        more = f" and {len(missing) - 5} more" if len(missing) > 5 else ""
        raise BenchError(f"figures not printed: {' '.join(missing[:5])}{more}")
    return found

#!/usr/bin/env python3
"""wireloads: estimated wire loads for the blocks still simulated as their schematics.

The specification asks that schematics be simulated with junction areas and estimated wire
loads. The kit's MOS subcircuits give the junctions; this script gives the wires. For each
block named on the command line it reads the block's netlisted leaf cell (xschem's,
work/xsch/<block>.spice) and writes one wrapper subcircuit, <block>_wl, with the block's
ports in the same order: the block once (instance XI) and one capacitor from every net of
the block, ports and internal nets alike, to the block's VSS port (none on VSS itself):

    C = C_TRUNK + C_TERMINAL * n

    n           device terminals on the net: gate, drain and source of a MOSFET, each
                terminal of a resistor or capacitor; bulk terminals are not counted; a
                device with m=N is N devices
    C_TRUNK     2 fF, the net's wiring trunk
    C_TERMINAL  0.5 fF a terminal: about 7 um of Metal1/Metal2 a connection at roughly
                0.07 fF/um

A port's capacitor sits on the wrapper's port; an internal net's on XI.<net>, a
hierarchical name that ngspice's subcircuit expansion resolves to the inner node.

The loads stand in for the wiring only until a block is drawn: its extraction then carries
its wires, and the block is left off the command line (LVS refuses the ideal capacitors, so
they never go into the schematics).

    wireloads.py [--dir work/xsch] [--out work/xsch/wireloads.spice] bias por divider ...

A missing or unreadable netlist, a block without its subcircuit, an empty subcircuit, a
device or net that this estimate cannot classify: exit 1, and no file is written.
"""
import argparse
import os
import re
import sys
import tempfile
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

C_TRUNK = 2e-15       # F: the net's wiring trunk
C_TERMINAL = 0.5e-15  # F a device terminal: ~7 um of Metal1/Metal2 at ~0.07 fF/um

# The kit devices a schematic may hold: pins in order, and the pins whose wiring counts
# (the bulk does not: the well or substrate tie is not routed as the net).
MOS = (4, (0, 1, 2))          # d g s b
RES = (3, (0, 1))             # 1 2 bn
DEVICES = {
    "sg13_lv_nmos": MOS, "sg13_lv_pmos": MOS, "sg13_hv_nmos": MOS, "sg13_hv_pmos": MOS,
    "rhigh": RES, "rppd": RES, "rsil": RES,
    "cap_cmim": (2, (0, 1)),       # plus minus
    "cap_rfcmim": (3, (0, 1)),     # plus minus bn
}
NET = re.compile(r"[A-Za-z0-9_]+")   # names that stay one node under XI.
GLOBAL = ("0", "gnd")                # ngspice's ground: not the block's own net


class WireloadError(Exception):
    """A netlist this estimate can't read or classify."""


def logical_lines(text):
    """The netlist's lines with continuations joined, comments and blank lines left out."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise WireloadError("a continuation line starts the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_block(text, block):
    """(ports, [(instance, nodes, model, multiplier)]) of the subcircuit `block` in `text`."""
    ports, devices, inside, found = None, [], False, 0
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if inside:
                raise WireloadError(f"a .subckt inside {block}: {line}")
            if len(words) > 1 and words[1].lower() == block.lower():
                inside, found = True, found + 1
                ports = [w for w in words[2:] if "=" not in w]
            continue
        if key.startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        if key.startswith("."):
            raise WireloadError(f"{block}: a card this estimate does not classify: {line}")
        if key[0] != "x":
            raise WireloadError(f"{block}: an element this estimate does not classify "
                                f"(only the kit's devices are counted): {line}")
        if "params:" in (w.lower() for w in words):
            words = words[:[w.lower() for w in words].index("params:")]
        params = {w.split("=", 1)[0].lower(): w.split("=", 1)[1] for w in words if "=" in w}
        plain = [w for w in words if "=" not in w]
        if len(plain) < 3:
            raise WireloadError(f"{block}: an instance without nodes or model: {line}")
        model, nodes = plain[-1], plain[1:-1]
        mult = params.get("m", "1")
        if not re.fullmatch(r"[1-9][0-9]*", mult):
            raise WireloadError(f"{block}: m={mult} is not a whole count of devices: {line}")
        devices.append((plain[0], nodes, model, int(mult)))
    if found != 1:
        raise WireloadError(f"the netlist holds {found} subcircuits named {block}, one "
                            "expected")
    if inside:
        raise WireloadError(f"{block}: no .ends")
    if not devices:
        raise WireloadError(f"{block}: the subcircuit is empty")
    return ports, devices


def estimate(ports, devices, block):
    """[(port or None, net, terminals)] for every net of the block but VSS: the ports in
    their order, then the internal nets in the order they first appear. Nets are one node
    whatever their case (ngspice folds it); the first spelling is kept."""
    folded = [p.lower() for p in ports]
    if len(set(folded)) != len(folded):
        raise WireloadError(f"{block}: a port is listed twice: {' '.join(ports)}")
    if "vss" not in folded:
        raise WireloadError(f"{block}: no VSS port to load the nets to")
    odd = [p for p in ports if not NET.fullmatch(p) or p.lower() in GLOBAL]
    if odd:
        raise WireloadError(f"{block}: ports this estimate does not classify: {odd}")
    spelling = {p.lower(): p for p in ports}
    count = {p.lower(): 0 for p in ports}
    for name, nodes, model, mult in devices:
        kind = DEVICES.get(model.lower())
        if kind is None:
            raise WireloadError(f"{block}: {name} is a {model}, a device this estimate does "
                                f"not classify (known: {', '.join(DEVICES)})")
        pins, counted = kind
        if len(nodes) != pins:
            raise WireloadError(f"{block}: {name} ({model}) has {len(nodes)} nodes, "
                                f"not {pins}")
        for k, node in enumerate(nodes):
            if not NET.fullmatch(node) or node.lower() in GLOBAL:
                raise WireloadError(f"{block}: {name} is on the net {node!r}, which can't be "
                                    "reached as XI.<net>")
            spelling.setdefault(node.lower(), node)
            count[node.lower()] = count.get(node.lower(), 0) + mult * (k in counted)
    return [(spelling[n] if n in folded else None, spelling[n], count[n])
            for n in count if n != "vss"]


def wrapper(block, ports, nets):
    """The text of <block>_wl."""
    vss = next(p for p in ports if p.lower() == "vss")
    total = sum(C_TRUNK + C_TERMINAL * n for _, _, n in nets)
    lines = [f"* {block}: {len(nets)} nets loaded, "
             f"{sum(n for _, _, n in nets)} terminals counted, {total * 1e15:g} fF in all",
             f".subckt {block}_wl {' '.join(ports)}",
             f"XI {' '.join(ports)} {block}"]
    for port, net, n in nets:
        node = port if port else f"XI.{net}"
        lines.append(f"Cwl_{net} {node} {vss} {(C_TRUNK + C_TERMINAL * n) * 1e15:g}f")
    lines.append(f".ends {block}_wl")
    return "\n".join(lines)


def shown(path):
    """A netlist's name as the header gives it: from the project's root, else as given."""
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def generate(blocks, folder):
    """The whole file's text for `blocks`, from <folder>/<block>.spice."""
    if not blocks:
        raise WireloadError("no blocks named")
    if len({b.lower() for b in blocks}) != len(blocks):
        raise WireloadError(f"a block is named twice: {' '.join(blocks)}")
    sources = [Path(folder) / f"{b}.spice" for b in blocks]
    parts = []
    for block, path in zip(blocks, sources):
        if not re.fullmatch(r"\w+", block):
            raise WireloadError(f"{block!r} is not a block name")
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as e:
            raise WireloadError(f"{block}: the netlist can't be read: {e}") from None
        ports, devices = read_block(text, block)
        parts.append(wrapper(block, ports, estimate(ports, devices, block)))
    header = [
        "* Estimated wire loads of the blocks simulated as their schematics: one wrapper",
        "* <block>_wl a block, the block's ports in its order, the block once (XI) and one",
        "* capacitor from every net but VSS to VSS.",
        "* GENERATED by tools/wireloads.py (make -C work xsch): do not edit. From the",
        *textwrap.wrap(f"netlists {', '.join(shown(p) for p in sources)}.", 88,
                       initial_indent="* ", subsequent_indent="*   "),
        f"* C = {C_TRUNK * 1e15:g} fF for the net's wiring trunk + {C_TERMINAL * 1e15:g} fF "
        "a device terminal on the net",
        "* (gate, drain and source of a MOSFET, each terminal of a resistor or capacitor;",
        "* bulk terminals not counted): about 7 um of Metal1/Metal2 a connection at",
        "* roughly 0.07 fF/um. Internal nets are reached as XI.<net>.",
        "* The loads go when a block's layout is put back: its extraction carries its",
        "* wiring, and the block is left out of this file.",
    ]
    return "\n".join(header) + "\n\n" + "\n\n".join(parts) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("blocks", nargs="+", help="the blocks still simulated as schematics")
    ap.add_argument("--dir", default=str(ROOT / "work" / "xsch"),
                    help="folder of the netlists <block>.spice")
    ap.add_argument("--out", default=None,
                    help="the file to write (default: <dir>/wireloads.spice)")
    args = ap.parse_args(argv)
    out = Path(args.out) if args.out else Path(args.dir) / "wireloads.spice"
    try:
        text = generate(args.blocks, args.dir)
    except WireloadError as e:
        print(f"wireloads: {e}", file=sys.stderr)
        return 1
    # written whole or not at all: a failed run leaves no half file for make to trust; a
    # path that is not a plain file (a pipe, /dev/stdout) is written in place, never replaced
    try:
        if out.exists() and not out.is_file():
            with open(out, "w") as f:
                f.write(text)
            return 0
        fd, tmp = tempfile.mkstemp(dir=out.parent, prefix=".wireloads.")
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.chmod(tmp, 0o644)
        os.replace(tmp, out)
    except OSError as e:
        print(f"wireloads: {out} can't be written: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

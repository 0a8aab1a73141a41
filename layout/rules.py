"""Latch-up and wide-line space measures."""
# usage: python3 layout/rules.py GDS TOPCELL [--netlist SPICE]
# prints lub_violations = N and wide_space_violations = N; exits 1 when a
# measure can't run (unreadable file, missing top cell, missing LU.b layer)
import math
import resource
import sys
import time

import klayout.db as db

# GDS layers: the kit's KLayout deck, tech/drc/rule_decks/layers_def.drc
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

LU_B_REACH = 20.0      # um, N+ to substrate tie
CIRCLE_SIDES = 256     # inscribed: reach short by a few nm at most

# (layer, space, width above, run above), um
WIDE_RULES = [
    ("Metal1", METAL1, 0.22, 0.3, 1.0),
    ("Metal1", METAL1, 0.6, 10.0, 10.0),
    ("Metal2", METAL2, 0.24, 0.39, 1.0),
    ("Metal2", METAL2, 0.6, 10.0, 10.0),
    ("Metal3", METAL3, 0.24, 0.39, 1.0),
    ("Metal3", METAL3, 0.6, 10.0, 10.0),
    ("Metal4", METAL4, 0.24, 0.39, 1.0),
    ("Metal4", METAL4, 0.6, 10.0, 10.0),
    ("Metal5", METAL5, 0.24, 0.39, 1.0),
    ("Metal5", METAL5, 0.6, 10.0, 10.0),
    ("TopMetal2", TOPMETAL2, 5.0, 5.0, 50.0),
]


class CantRun(Exception):
    pass


def load(path, top):
    ly = db.Layout()
    try:
        ly.read(path)
    except Exception as exc:  # any reader error
        raise CantRun(f"cannot read {path}: {exc}") from None
    if not ly.has_cell(top):
        raise CantRun(f"no top cell {top} in {path}")
    return ly, ly.cell(top)


def region(ly, cell, lp):
    li = ly.find_layer(*lp)
    if li is None:
        return None
    return db.Region(cell.begin_shapes_rec(li)).merged()


def um(ly, x):
    return int(round(x / ly.dbu))


def lub_violations(ly, cell):
    got = {lp: region(ly, cell, lp) for lp in (ACTIV, GATPOLY, CONT, PSD, NWELL)}
    have = {lp: r is not None and not r.is_empty() for lp, r in got.items()}
    if not have[ACTIV]:
        if have[GATPOLY] or have[CONT] or have[PSD] or have[NWELL]:
            raise CantRun("LU.b: front-end layers but no Activ (1/0)")
        return 0, "no front-end layers: no N+"
    for lp, name in ((PSD, "pSD (14/0)"), (CONT, "Cont (6/0)")):
        if not have[lp]:
            raise CantRun(f"LU.b: Activ drawn but no {name}: ties unknown")
    activ = got[ACTIV]
    nwell = got[NWELL] if have[NWELL] else db.Region()
    pplus = activ & got[PSD]
    if not have[NWELL] and have[GATPOLY] and not (pplus & got[GATPOLY]).is_empty():
        raise CantRun("LU.b: p+ gates drawn but no NWell (31/0)")
    block = region(ly, cell, NSD_BLOCK) or db.Region()
    # N+: Activ without pSD (or nSD block), outside the n-well
    nplus = activ - got[PSD] - block - nwell
    # tie: p+ Activ outside the n-well, with a contact on it
    tie = (pplus - nwell).interacting(got[CONT])
    r = um(ly, LU_B_REACH)
    circle = db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                                  round(r * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
                         for k in range(CIRCLE_SIDES)])
    reach = tie.minkowski_sum(circle).merged() if not tie.is_empty() else db.Region()
    beyond = (nplus - reach).merged()
    return beyond.count(), f"N+ pieces {nplus.count()}, ties {tie.count()}"


def edge_key(e):
    a, b = (e.p1.x, e.p1.y), (e.p2.x, e.p2.y)
    return (a, b) if a <= b else (b, a)


def wide_run(edge, other, wide_edges):
    # longest piece of edge on a wide part's boundary, projected on other
    d = other.d()
    norm = math.hypot(d.x, d.y) or 1.0
    best = 0.0
    for piece in (db.Edges([edge]) & wide_edges).each():
        v = piece.d()
        best = max(best, abs(v.x * d.x + v.y * d.y) / norm)
    return best


def wide_space_violations(ly, cell):
    layers = {}
    for name, lp, space, width, run in WIDE_RULES:
        metal = region(ly, cell, lp)
        if metal is None or metal.is_empty():
            continue
        half = um(ly, width / 2)
        # parts wider than width: opening by half the width
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        # drawn edges of the wide parts, not where the opening cut
        wide_edges = metal.edges() & wide.edges()
        # every space under the limit with a run above it, shielded
        pairs = metal.space_check(um(ly, space), False, db.Region.Projection,
                                  None, um(ly, run) + 1, None)
        keys = layers.setdefault(name, set())
        for ep in pairs.each():
            if max(wide_run(ep.first, ep.second, wide_edges),
                   wide_run(ep.second, ep.first, wide_edges)) <= um(ly, run):
                continue
            keys.add(frozenset((edge_key(ep.first), edge_key(ep.second))))
    total = sum(len(k) for k in layers.values())
    notes = ", ".join(f"{n} {len(k)}" for n, k in layers.items() if k)
    return total, notes or "none"


def subckt_ports(path, name):
    # ports of .subckt NAME, continuation lines included
    try:
        lines = open(path, errors="replace").read().splitlines()
    except OSError as exc:
        raise CantRun(f"cannot read {path}: {exc}") from None
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for more in lines[i + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [w for w in ports if "=" not in w]
    raise CantRun(f"no .subckt {name} in {path}")


def labels(cell):
    # text strings on any layer of the top cell itself
    found = set()
    for li in cell.layout().layer_indexes():
        for shape in cell.shapes(li).each(db.Shapes.STexts):
            found.add(shape.text_string)
    return found


def check_netlist(cell, path):
    # the measured GDS is the one whose extraction is simulated: every port a label
    missing = [p for p in subckt_ports(path, cell.name) if p not in labels(cell)]
    if missing:
        raise CantRun(f"ports of {path} not labelled in the GDS: {' '.join(missing)}")


def main(argv):
    start = time.monotonic()
    args = argv[1:]
    netlist = None
    if len(args) == 4 and args[2] == "--netlist":
        netlist = args[3]
        args = args[:2]
    if len(args) != 2:
        print("usage: rules.py GDS TOPCELL [--netlist SPICE]", file=sys.stderr)
        return 2
    try:
        ly, cell = load(args[0], args[1])
        if netlist is not None:
            check_netlist(cell, netlist)
        lub, lub_note = lub_violations(ly, cell)
        wide, wide_note = wide_space_violations(ly, cell)
    except CantRun as exc:
        print(f"rules.py: {exc}", file=sys.stderr)
        return 1
    print(f"lub_violations = {lub}")
    print(f"wide_space_violations = {wide}")
    print(f"Total elapsed time (seconds) = {time.monotonic() - start:.3f}")
    # CPU of this process (KLayout runs in it) and of any child it waited for
    ru = [resource.getrusage(w) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(r.ru_utime + r.ru_stime for r in ru):.2f}")
    print(f"# LU.b: {lub_note}; wide space: {wide_note}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

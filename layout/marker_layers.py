#!/usr/bin/env python3
"""marker_layers: the layers that Magic leaves off the kit's poly resistors, added to a GDS.

Magic writes the kit's rppd and rhigh (its device cells rppd_* and rhigh_*) without EXTBlock
(111/0), and rhigh without nSD (7/0). Without them the kit's DRC deck refuses the resistors
and a GDS read back (LVS) finds no resistor, or an rppd where an rhigh was drawn. This script
adds, in every such device cell of the GDS, over the resistor's body as Magic marks it with
SalBlock (28/0):

    rppd_*    EXTBlock
    rhigh_*   EXTBlock and nSD

as Magic's own reading of a GDS wants them (its cifin: rppd is PolyRes, EXTBlock, SalBlock and
pSD without nSD; rhigh the same with nSD), and writes the GDS back in place. nSD over the
contact heads as well makes Magic read the heads, not the body, as the resistor. A GDS
without any such cell is left as it is; a resistor cell without SalBlock is an error
(exit 1).

    marker_layers.py BLOCK.gds
"""
import sys

import klayout.db as db

SALBLOCK = (28, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    path = argv[1]
    layout = db.Layout()
    layout.read(path)
    salblock = layout.find_layer(*SALBLOCK)
    ext = layout.layer(*EXTBLOCK)
    nsd = layout.layer(*NSD)
    done = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        body = db.Region(cell.shapes(salblock)) if salblock is not None else db.Region()
        if body.is_empty():
            print(f"marker_layers: {path}: resistor cell {cell.name} has no SalBlock", file=sys.stderr)
            return 1
        marker = body.merged()
        cell.shapes(ext).insert(marker)
        if kind == "rhigh":
            cell.shapes(nsd).insert(marker)
        done += 1
    layout.write(path)
    print(f"marker_layers: {path}: {done} resistor cells given EXTBlock (rhigh also nSD)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

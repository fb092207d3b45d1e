"""Adds EXTBlock (111/0) over each rppd of a GDS that Magic wrote: Magic leaves it out.

EXTBlock covers the resistor's poly grown by 0.18 um, in each rppd cell: its heads (GatPoly, 5/0)
and its body (52/0 and the resistor mark 128/0, as Magic writes them).
Usage: $PYTHON_EXE layout/rppd_extblock.py FILE.gds (rewritten in place).
"""
import sys

import klayout.db as db

GROW_NM = 180


def main(path):
    ly = db.Layout()
    ly.read(path)
    polys = [ly.layer(5, 0), ly.layer(52, 0), ly.layer(128, 0)]
    extb = ly.layer(111, 0)
    done = 0
    for cell in ly.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        body = db.Region()
        for layer in polys:
            body += db.Region(cell.shapes(layer))
        body = db.Region(body.bbox())
        if body.is_empty():
            raise SystemExit("rppd_extblock: cell %s has no poly" % cell.name)
        cell.shapes(extb).insert(body.sized(int(GROW_NM / (ly.dbu * 1000))))
        done += 1
    if not done:
        raise SystemExit("rppd_extblock: no rppd cell in %s" % path)
    ly.write(path)
    print("rppd_extblock: EXTBlock added in %d cells" % done)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    main(sys.argv[1])

#!/usr/bin/env python3
"""Add the EXTBlock layer that Magic leaves out of rppd cells, so that LVS sees the resistors."""

import argparse
import sys

import klayout.db as db

POLY = (5, 0)
RES_MARK = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18


def add_extblock(layout):
    """Draw EXTBlock over the poly and resistor marker of every rppd cell; return the cells changed."""
    poly = layout.layer(*POLY)
    mark = layout.layer(*RES_MARK)
    block = layout.layer(*EXTBLOCK)
    grow = int(round(GROW_UM / layout.dbu))
    changed = []
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        # Poly alone leaves the body between the heads uncovered, so take the marker too.
        region = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(mark))
        if region.is_empty():
            continue
        region.merge()
        cell.shapes(block).insert(region.sized(grow))
        changed.append(cell.name)
    return changed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="GDS file from Magic")
    parser.add_argument("-o", "--output", help="file to write (default: in place)")
    args = parser.parse_args(argv)

    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        print(f"rppd_extblock: cannot read {args.gds}: {error}", file=sys.stderr)
        return 1
    changed = add_extblock(layout)
    if not changed:
        print(f"rppd_extblock: no rppd cell in {args.gds}", file=sys.stderr)
        return 1
    layout.write(args.output or args.gds)
    print(f"rppd_extblock: EXTBlock added to {', '.join(changed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

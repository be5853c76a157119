"""Add the resistor marks that Magic leaves out of an IHP SG13G2 GDS.

Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD (7/0), and the two resistors
come out of Magic with the same layers. The kit's generators name their cells rppd_* and rhigh_*, so the
resistor kind is taken from the cell name.
"""

import argparse
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18


def resistor_kind(name):
    for kind in ("rhigh", "rppd"):
        if name == kind or name.startswith(kind + "_"):
            return kind
    return None


def add_marks(layout):
    poly = layout.layer(*GATPOLY)
    body = layout.layer(*POLYRES)
    nsd = layout.layer(*NSD)
    extblock = layout.layer(*EXTBLOCK)
    grow = int(round(ENCLOSURE_UM / layout.dbu))
    marked = {"rhigh": 0, "rppd": 0}

    for cell in layout.each_cell():
        kind = resistor_kind(cell.name)
        if kind is None:
            continue
        bodies = db.Region(cell.begin_shapes_rec(body))
        if bodies.is_empty():
            raise ValueError(f"resistor cell {cell.name} has no PolyRes")
        resistor = (db.Region(cell.begin_shapes_rec(poly)) + bodies).merged()
        resistor = resistor.interacting(bodies).sized(grow)
        cell.shapes(extblock).insert(resistor)
        if kind == "rhigh":
            cell.shapes(nsd).insert(resistor)
        marked[kind] += 1
    return marked


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", help="GDS that Magic wrote")
    parser.add_argument("target", help="GDS with the marks added")
    args = parser.parse_args(argv)

    layout = db.Layout()
    try:
        layout.read(args.source)
    except RuntimeError as error:
        print(f"gds_marks: cannot read {args.source}: {error}", file=sys.stderr)
        return 1
    if layout.top_cell() is None:
        print(f"gds_marks: {args.source} has no top cell", file=sys.stderr)
        return 1

    marked = add_marks(layout)
    layout.write(args.target)
    print(f"gds_marks: {args.target}: {marked['rhigh']} rhigh and {marked['rppd']} rppd cells marked")
    return 0


if __name__ == "__main__":
    sys.exit(main())

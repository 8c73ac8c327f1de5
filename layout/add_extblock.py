import argparse
import sys

import klayout.db as db

POLY = (5, 0)
POLY_RES = (128, 0)
EXT_BLOCK = (111, 0)
ENCLOSURE_UM = 0.18    # Rppd.d
MERGE_UM = 0.155       # closes gaps under EXTB.b (0.31 um)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.source)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"{args.source}: expected one top cell, found {len(tops)}")
    top = tops[0]

    def region(pair):
        index = layout.find_layer(*pair)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index))

    bodies = region(POLY_RES)
    if bodies.is_empty():
        sys.exit(f"{args.source}: no PolyRes shapes, so no resistor to cover")

    # The whole resistor is its body and the poly heads that touch it.
    resistor = (bodies + region(POLY).interacting(bodies)).merged()
    dbu = layout.dbu
    grown = resistor.sized(round(ENCLOSURE_UM / dbu))
    step = round(MERGE_UM / dbu)
    block = grown.sized(step).sized(-step)

    top.shapes(layout.layer(*EXT_BLOCK)).insert(block)
    layout.write(args.target)
    print(f"{args.target}: EXTBlock over {resistor.count()} resistors")


if __name__ == "__main__":
    main()

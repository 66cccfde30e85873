#!/usr/bin/env python3
"""Test cells of the layout primitives, each with its parameter netlist beside it."""

import argparse
import sys

from floorbias import CentroidArray, DiffPair, GuardRing, Mirror, ResArray


def mirror_1x2():
    mirror = Mirror("sg13_hv_nmos", w=4.0, l=4.0, ratio=(1, 2), cascode=True, dummies=1, name="mirror_1x2")
    GuardRing.around(mirror, kind="psub", net="VSS")
    return mirror


def diffpair():
    pair = DiffPair("sg13_hv_nmos", w=4.0, l=1.0, units=2, dummies=1, name="diffpair")
    GuardRing.around(pair, kind="psub", net="VSS")
    return pair


def centroid_1x4():
    array = CentroidArray("sg13_hv_pmos", w=2.0, l=2.0, units={"A": 1, "B": 4}, dummies=1,
                          nets={"A.S": "VDD", "B.S": "VDD"}, name="centroid_1x4")
    GuardRing.around(array, kind="nwell", net="VDD")
    return array


def resarray_8():
    array = ResArray(w=0.5, l=18.93, segments=8, dummies=2, name="resarray_8")
    GuardRing.around(array, kind="psub", net="VSS")
    return array


def ring():
    unit = CentroidArray("sg13_hv_pmos", w=2.0, l=1.0, units={"M": 1}, nets={"M.S": "VDD"}, name="ring")
    GuardRing.around(unit, kind="nwell", net="VDD")
    GuardRing.around(unit, kind="psub", net="VSS", clearance=1.0)
    return unit


CELLS = {"mirror_1x2": mirror_1x2, "diffpair": diffpair, "centroid_1x4": centroid_1x4,
         "resarray_8": resarray_8, "ring": ring}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the primitive test cells and their netlists.")
    parser.add_argument("--out", default="build/primitives", help="folder for CELL.gds and CELL.spice")
    parser.add_argument("cells", nargs="*", help=f"some of {', '.join(CELLS)}; default: every cell")
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}; known are {', '.join(CELLS)}")
    for name in args.cells or CELLS:
        drawn = CELLS[name]()
        gds, spice = drawn.write(f"{args.out}/{name}.gds")
        box = drawn.cell.dbbox()
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um, {gds}, {spice}")


if __name__ == "__main__":
    sys.exit(main())

"""Rule LU.b: every part of N+ Activ in the substrate lies within 20 um of a substrate tie."""

import argparse
import math
import sys
from dataclasses import dataclass, field

import klayout.db as db

from floorbias import layoutfile, tech

RULE = "LU.b"
LIMIT = 20.0

# The kit's deck also reads these, with the GDS numbers of its layers_def.drc
LAYERS = {
    "Activ": tech.LAYERS["Activ"],
    "pSD": tech.LAYERS["pSD"],
    "NWell": tech.LAYERS["NWell"],
    "nSD.block": (7, 21),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
}

# The circle is an inscribed polygon with its corners rounded towards the
# centre. Its reach lies between 19.997 and 20 um, so a part up to 3 nm inside
# the limit may be reported, but a tie never counts beyond 20 um. A corner lies
# on each axis, which keeps the reach along x and y at exactly 20 um.
SIDES = 256


class LayoutError(RuntimeError):
    pass


@dataclass
class Part:
    """A piece of N+ Activ farther than the limit from every substrate tie."""

    area: float
    box: db.DBox

    def describe(self):
        box = self.box
        return (f"N+ part of {self.area:.3f} um2 farther than {LIMIT:g} um from any substrate tie, "
                f"box ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um")


@dataclass
class Report:
    cell: str
    areas: int
    area: float
    ties: int
    parts: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.parts


def read(path, top=None):
    return layoutfile.read(path, top, LayoutError)


def region(cell, name):
    layout = cell.layout()
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def circle(radius):
    corners = []
    for step in range(SIDES):
        angle = 2 * math.pi * step / SIDES
        corners.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(corners)


def check(path, top=None):
    """Report every part of N+ Activ outside NWell that lies farther than LIMIT um from a substrate tie."""
    layout, cell = read(path, top)
    activ = region(cell, "Activ")
    if activ.is_empty():
        raise LayoutError(f"no Activ in the layout: {RULE} cannot be checked")
    psd = region(cell, "pSD")

    # Layers as the kit derives them (ihp-sg13g2.drc): pwell, nactiv, ptap, nact_fet
    digisub = region(cell, "DigiSub")
    border = max(1, round(0.001 / layout.dbu))
    substrate = db.Region(cell.bbox()) - region(cell, "PWell.block") - region(cell, "NWell")
    substrate -= digisub - digisub.sized(-border)
    nplus = (activ - psd - region(cell, "nSD.block")) & substrate
    ties = (activ & psd) & substrate

    # Reach of the ties, grown by a circle
    radius = round(LIMIT / layout.dbu)
    reach = ties.minkowski_sum(circle(radius))
    far = nplus - reach

    dbu = layout.dbu
    parts = [Part(polygon.area() * dbu * dbu, polygon.bbox().to_dtype(dbu)) for polygon in far.each()]
    parts.sort(key=lambda part: (-part.area, part.box.left, part.box.bottom))
    return Report(cell.name, nplus.count(), nplus.area() * dbu * dbu, ties.count(), parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m floorbias.rules.latchup",
                                     description=f"Rule {RULE}: N+ Activ outside NWell within {LIMIT:g} um of a substrate tie.")
    parser.add_argument("gds", nargs="+", help="layout files (GDS, OASIS or GDS text)")
    parser.add_argument("--top", help="top cell, if a file has more than one")
    args = parser.parse_args(argv)

    status = 0
    for path in args.gds:
        try:
            report = check(path, args.top)
        except LayoutError as error:
            print(f"{path}: {RULE} ERROR, {error}")
            status = 2
            continue

        for part in report.parts:
            print(f"{path}: {RULE} FAIL, {part.describe()}")
        far = sum(part.area for part in report.parts)
        counts = (f"cell {report.cell}, N+ areas {report.areas} ({report.area:.3f} um2), substrate ties {report.ties}, "
                  f"parts farther than {LIMIT:g} um {len(report.parts)} ({far:.3f} um2)")
        if report.passed:
            print(f"{path}: {RULE} pass, {counts}")
        else:
            print(f"{path}: {RULE} FAIL, {counts}")
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())

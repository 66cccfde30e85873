"""LEF abstract of a block, written from its GDS."""

import argparse
import os
import shlex
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from floorbias import layoutfile

# The reference's ports, in the schematic's order
PORTS = ["VDD", "VSS", "IOUT", "IBN1", "IBP0", "IBP1"]

# LEF name and GDS layer number, from the bottom up, as in the kit's sg13g2_tech.lef
METALS = {
    "Metal1": 8,
    "Metal2": 10,
    "Metal3": 30,
    "Metal4": 50,
    "Metal5": 67,
    "TopMetal1": 126,
    "TopMetal2": 134,
}
DRAWING, PIN, TEXT = 0, 2, 25

# Shapes are held in whole nm and written with DATABASE MICRONS 1000
MICRONS = 1000


class LefError(RuntimeError):
    pass


@dataclass
class Pin:
    name: str
    use: str
    shapes: list = field(default_factory=list)  # (LEF layer, Polygon in nm)


@dataclass
class Macro:
    name: str
    box: db.Box  # the layout's bounding box, in nm
    pins: list
    obstructions: list  # (LEF layer, Polygon in nm)


def read(path, top=None):
    return layoutfile.read(path, top, LefError)


def microns(value):
    """nm to a LEF number with three decimals, exact for integers."""
    sign = "-" if value < 0 else ""
    whole, part = divmod(abs(value), MICRONS)
    return f"{sign}{whole}.{part:03d}"


def where(box):
    return f"({microns(box.left)}, {microns(box.bottom)}; {microns(box.right)}, {microns(box.top)})"


def abstract(path, ports=PORTS, power=("VDD",), ground=("VSS",), top=None):
    """The macro of the GDS's top cell: its bounding box, a pin for every port and the rest of its metal."""
    for name in (*power, *ground):
        if name not in ports:
            raise LefError(f"supply {name} is not among the ports {' '.join(ports)}")
    layout, cell = read(path, top)
    if cell.bbox().empty():
        raise LefError(f"cell {cell.name} in {path} is empty")

    # Everything in nm, whatever the file's database unit
    scale = db.ICplxTrans(layout.dbu * MICRONS)

    def top_shapes(number, datatype):
        index = layout.find_layer(number, datatype)
        return [] if index is None else list(cell.shapes(index).each())

    def drawn(number):
        index = layout.find_layer(number, DRAWING)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        return region.transformed(scale).merged()

    metals = {metal: drawn(number) for metal, number in METALS.items()}
    problems = []
    pins = {name: Pin(name, "POWER" if name in power else "GROUND" if name in ground else "ANALOG") for name in ports}
    pin_area = {}
    for metal, number in METALS.items():
        labels = [(shape.text_string, shape.text.transformed(scale).position())
                  for shape in top_shapes(number, TEXT) if shape.is_text()]
        pin_area[metal] = db.Region()
        for shape in top_shapes(number, PIN):
            if shape.is_text() or shape.is_edge() or shape.is_point():
                continue
            polygon = shape.polygon.transformed(scale)
            names = sorted({text for text, point in labels if polygon.inside(point)})
            if not names:
                problems.append(f"the {metal} pin shape at {where(polygon.bbox())} has no label")
                continue
            if len(names) > 1:
                problems.append(f"the {metal} pin shape at {where(polygon.bbox())} carries {' and '.join(names)}")
                continue
            if names[0] not in pins:
                problems.append(f"the {metal} pin shape at {where(polygon.bbox())} is labelled {names[0]}, which is no port")
                continue
            if not (db.Region(polygon) - metals[metal]).is_empty():
                problems.append(f"the {metal} pin shape of {names[0]} at {where(polygon.bbox())} is not all on drawn {metal}")
            pins[names[0]].shapes.append((metal, polygon))
            pin_area[metal].insert(polygon)

    for name, pin in pins.items():
        if not pin.shapes:
            problems.append(f"port {name} has no pin shape under a label of its name in cell {cell.name}")
    if problems:
        raise LefError("; ".join(problems))

    # Pin shapes are left out of the obstructions, so a router can reach them
    obstructions = []
    for metal, region in metals.items():
        rest = region - pin_area[metal]
        pieces = rest.decompose_trapezoids_to_region(db.Polygon.TD_simple).each()
        obstructions += [(metal, piece) for piece in sorted(pieces, key=order)]

    return Macro(cell.name, cell.bbox().transformed(scale), list(pins.values()), obstructions)


def order(polygon):
    box = polygon.bbox()
    return box.bottom, box.left, box.top, box.right, str(polygon)


def shape_line(polygon):
    if polygon.is_box():
        box = polygon.bbox()
        return f"RECT {microns(box.left)} {microns(box.bottom)} {microns(box.right)} {microns(box.top)} ;"
    points = " ".join(f"{microns(point.x)} {microns(point.y)}" for point in polygon.each_point_hull())
    return f"POLYGON {points} ;"


def layer_blocks(shapes, indent):
    lines, current = [], None
    for metal, shape in shapes:
        if metal != current:
            lines.append(f"{indent}LAYER {metal} ;")
            current = metal
        lines.append(f"{indent}  {shape_line(shape)}")
    return lines


def text(macro, command):
    """The LEF file, with the command that wrote it as its first line."""
    box = macro.box
    lines = [
        f"# made by {command}",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        "UNITS",
        f"  DATABASE MICRONS {MICRONS} ;",
        "END UNITS",
        "",
        f"MACRO {macro.name}",
        "  CLASS BLOCK ;",
        # The geometry stays in the GDS frame, and ORIGIN moves the lower left
        # corner onto the placement point, as the LEF reference defines it.
        # signoff's lef check reads it the same way.
        f"  FOREIGN {macro.name} {microns(box.left)} {microns(box.bottom)} ;",
        f"  ORIGIN {microns(-box.left)} {microns(-box.bottom)} ;",
        f"  SIZE {microns(box.width())} BY {microns(box.height())} ;",
    ]
    for pin in macro.pins:
        lines += [f"  PIN {pin.name}", "    DIRECTION INOUT ;", f"    USE {pin.use} ;", "    PORT"]
        shapes = sorted(pin.shapes, key=lambda item: (list(METALS).index(item[0]), order(item[1])))
        lines += layer_blocks(shapes, "      ")
        lines += ["    END", f"  END {pin.name}"]
    if macro.obstructions:
        lines += ["  OBS", *layer_blocks(macro.obstructions, "    "), "  END"]
    lines += [f"END {macro.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(path, content):
    """Replace path in one step, so a failed run leaves no half-written LEF."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".part")
    try:
        with os.fdopen(handle, "w") as file:
            file.write(content)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python3 -m floorbias.lef",
                                     description="Write the LEF abstract of a block from its GDS.")
    parser.add_argument("gds", help="layout file (GDS, OASIS or GDS text)")
    parser.add_argument("lef", help="LEF file to write")
    parser.add_argument("--top", help="top cell, if the file has more than one")
    parser.add_argument("--ports", default=" ".join(PORTS), help=f"ports in order, default '{' '.join(PORTS)}'")
    parser.add_argument("--power", action="append", help="a port with USE POWER, default VDD")
    parser.add_argument("--ground", action="append", help="a port with USE GROUND, default VSS")
    args = parser.parse_args(argv)

    try:
        macro = abstract(args.gds, args.ports.split(), power=args.power or ["VDD"], ground=args.ground or ["VSS"],
                         top=args.top)
    except LefError as error:
        print(f"{args.gds}: LEF ERROR, {error}", file=sys.stderr)
        return 2

    write(args.lef, text(macro, shlex.join(["python3", "-m", "floorbias.lef", *argv])))
    box = macro.box
    print(f"{args.lef}: MACRO {macro.name}, SIZE {microns(box.width())} BY {microns(box.height())}, "
          f"{len(macro.pins)} pins, {len(macro.obstructions)} obstructions")
    return 0


if __name__ == "__main__":
    sys.exit(main())

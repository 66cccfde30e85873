"""python -m floorbias.cell: draw one primitive and write its GDS and netlist."""

import argparse
import math
import sys

import klayout.db as db

from .primitives import CentroidArray, DiffPair, GuardRing, Mirror, ResArray

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")


def _number(text):
    """An int where the text is one, else a float, else the text, so the primitive names the parameter."""
    for kind in (int, float):
        try:
            return kind(text)
        except ValueError:
            pass
    return text


def _pair(text):
    return tuple(_number(part) for part in text.replace(",", ":").split(":"))


def _mapping(items, what):
    result = {}
    for item in items or []:
        key, equals, value = item.partition("=")
        if not equals or not key or not value:
            raise ValueError(f"{what}: {item!r} is not KEY=VALUE")
        result[key] = value
    return result


def _units(text):
    return {key: _number(value) for key, value in _mapping(text.split(","), "units").items()}


def _mos_options(parser, w, l):
    parser.add_argument("--device", default="sg13_hv_nmos", help=f"one of {', '.join(MOS)}")
    parser.add_argument("--w", type=float, default=w, help="width of one unit in um, all fingers")
    parser.add_argument("--l", type=float, default=l, help="length in um")
    parser.add_argument("--fingers", type=int, default=1)
    parser.add_argument("--dummies", type=int, default=0, help="dummies at each end of every row")
    parser.add_argument("--placement", default="centroid", help="centroid or interdigitated")


def _common(parser):
    parser.add_argument("--out", required=True, help="the GDS to write; the netlist goes beside it as .spice")
    parser.add_argument("--name", help="top cell and subcircuit name")
    parser.add_argument("--ring", action="append", default=[], metavar="KIND:NET",
                        help="a guard ring around the cell, for example psub:VSS or nwell:VDD; repeat for more")


def parser():
    top = argparse.ArgumentParser(prog="python -m floorbias.cell",
                                  description="Draw one floorbias primitive and write its GDS and SPICE netlist.")
    commands = top.add_subparsers(dest="command", required=True)

    mirror = commands.add_parser("mirror", help="current mirror", description="A current mirror, optionally cascoded.")
    _mos_options(mirror, 4.0, 4.0)
    mirror.add_argument("--ratio", default="1:1", help="input units : output units, for example 1:2")
    mirror.add_argument("--cascode", action="store_true", help="add the wide-swing cascode row (port CASC)")
    _common(mirror)

    pair = commands.add_parser("diffpair", help="differential pair", description="A differential pair.")
    _mos_options(pair, 4.0, 1.0)
    pair.add_argument("--units", type=int, default=1, help="units on each side")
    _common(pair)

    centroid = commands.add_parser("centroid", help="matched array of named units",
                                   description="Named MOS units in one matched row.")
    _mos_options(centroid, 2.0, 2.0)
    centroid.add_argument("--units", required=True, help="NAME=COUNT,..., for example A=1,B=4")
    centroid.add_argument("--stack", type=int, default=1, help="devices in series in each unit")
    centroid.add_argument("--net", action="append", metavar="NAME.T=NET",
                          help="put terminal T (D, G or S) of unit NAME on NET; repeat for more")
    _common(centroid)

    resarray = commands.add_parser("resarray", help="rppd or rsil segments in series",
                                   description="rppd or rsil segments in series, with dummies.")
    resarray.add_argument("--device", default="rppd", help="rppd or rsil")
    resarray.add_argument("--w", type=float, default=0.5, help="segment width in um")
    resarray.add_argument("--l", type=float, default=10.0, help="segment length in um")
    resarray.add_argument("--segments", type=int, default=2)
    resarray.add_argument("--dummies", type=int, default=0, help="dummies at each end")
    resarray.add_argument("--dummy-net", default="VSS")
    _common(resarray)

    ring = commands.add_parser("guardring", help="a guard ring around a box",
                               description="A guard ring around an empty box.")
    ring.add_argument("--kind", default="psub", help="psub or nwell")
    ring.add_argument("--net", default="VSS")
    ring.add_argument("--box", default="0,0,10,10", help="LEFT,BOTTOM,RIGHT,TOP in um")
    ring.add_argument("--width", type=float, default=0.3, help="ring width in um")
    ring.add_argument("--out", required=True, help="the GDS to write; the netlist goes beside it as .spice")
    ring.add_argument("--name", help="top cell and subcircuit name")
    return top


def build(args):
    keywords = {"name": args.name} if args.name else {}
    if args.command == "mirror":
        drawn = Mirror(args.device, args.w, args.l, ratio=_pair(args.ratio), cascode=args.cascode,
                       fingers=args.fingers, dummies=args.dummies, placement=args.placement, **keywords)
    elif args.command == "diffpair":
        drawn = DiffPair(args.device, args.w, args.l, units=args.units, fingers=args.fingers, dummies=args.dummies,
                         placement=args.placement, **keywords)
    elif args.command == "centroid":
        drawn = CentroidArray(args.device, args.w, args.l, _units(args.units), placement=args.placement,
                              fingers=args.fingers, stack=args.stack, dummies=args.dummies,
                              nets=_mapping(args.net, "net"), **keywords)
    elif args.command == "resarray":
        drawn = ResArray(args.w, args.l, args.segments, args.dummies, device=args.device,
                         dummy_net=args.dummy_net, **keywords)
    else:
        box = _pair(args.box)
        if len(box) != 4 or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in box):
            raise ValueError(f"box: {args.box!r} is not LEFT,BOTTOM,RIGHT,TOP in um")
        return GuardRing(db.DBox(*box), kind=args.kind, net=args.net, width=args.width, **keywords)

    for item in args.ring:
        kind, _, net = item.partition(":")
        GuardRing.around(drawn, kind=kind, net=net or ("VSS" if kind == "psub" else "VDD"))
    return drawn


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        drawn = build(args)
        gds, spice = drawn.write(args.out)
    except ValueError as error:
        print(f"python -m floorbias.cell {args.command}: error: {error}", file=sys.stderr)
        return 2
    box = drawn.cell.dbbox()
    print(f"{drawn.cell.name}: {box.width():.2f} x {box.height():.2f} um, ports {' '.join(drawn.port_list())}")
    print(f"wrote {gds} and {spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Rows of MOS units, rppd arrays and guard rings built from floorbias.devices."""

import klayout.db as db

from . import devices, tech
from .devices import RULE, Drawn, Painter


def _layer_box(cell, layer):
    index = cell.layout().find_layer(*tech.LAYERS[layer])
    return db.Box() if index is None else cell.bbox(index)


class UnitRow(Drawn):
    """MOS units side by side at a fixed pitch, in the order given, with tied dummies at both ends.

    units maps each unit name to one terminal dict per placed unit, dummies
    holds the terminal dicts of the dummies, and terminals joins them by
    "NAME.D" and so on, with the dummies under the rail's name. Boxes are on
    Metal1 in database units, in the row cell's coordinates.
    """

    def __init__(self, layout, device, w, l, order, ng=1, stack=1, dummies=0, rail=None, space=0.6, name=None):
        spec, _, _ = devices.check_mos(device, w, l, ng, stack)
        if isinstance(order, str) or not order or not all(isinstance(unit, str) and unit for unit in order):
            raise ValueError(f"order: must be a non-empty list of unit names, got {order!r}")
        devices._integer(dummies, "dummies", 0)
        if space < tech.RULES["M1.e"]:
            raise ValueError(f"space: {space} um is under the {tech.RULES['M1.e']} um between rails")
        gap = devices._on_grid(space, "space")
        self.rail = rail or ("VSS" if spec.polarity == "n" else "VDD")
        base = name or f"row_{device}"

        unit = devices.mos(layout, device, w, l, ng, stack, name=f"{base}_unit")
        dummy = devices.mos(layout, device, w, l, ng, stack, name=f"{base}_dummy", tie=self.rail) if dummies else None
        self.cell = layout.create_cell(layout.unique_cell_name(base))
        self.pitch = unit.terminals["S"][0].width() + gap
        self.unit, self.dummy = unit, dummy

        sequence = [None] * dummies + list(order) + [None] * dummies
        self.units, self.dummies, self.terminals = {}, [], {}
        for index, entry in enumerate(sequence):
            placed = (dummy if entry is None else unit).place(self.cell, index * self.pitch, 0)
            if entry is None:
                self.dummies.append(placed)
                self.terminals.setdefault(self.rail, []).extend(box for boxes in placed.values() for box in boxes)
            else:
                self.units.setdefault(entry, []).append(placed)
                for terminal, boxes in placed.items():
                    self.terminals.setdefault(f"{entry}.{terminal}", []).extend(boxes)

        # Wells, oxide and implant as one box each, so no gaps between units
        paint = Painter(self.cell)
        last = (len(sequence) - 1) * self.pitch
        for layer in ("NWell", "ThickGateOx", "pSD"):
            box = _layer_box(unit.cell, layer)
            if not box.empty():
                paint.box(layer, box.left, box.bottom, box.right + last, box.top)


class ResArray(Drawn):
    """rppd segments side by side, joined in series by Metal1 alternately at the top and the bottom.

    Terminals: PLUS (bottom head of the first segment), MINUS, the taps T1 ..
    Tn-1 between segments, and the dummies under dummy_net. Every dummy is
    shorted by a Metal1 strip from head to head.
    """

    def __init__(self, layout, w, l, segments, dummies=0, dummy_net="VSS", space=None, device="rppd", name=None):
        devices.check_resistor(device, w, l)
        devices._integer(segments, "segments", 1)
        devices._integer(dummies, "dummies", 0)
        least = tech.RULES["Sal.b"] + 2 * tech.RULES["Sal.c"]
        space = least if space is None else space
        if space < least - 1e-9:
            raise ValueError(f"space: {space} um is under {least:.2f} um (Sal.b between salicide blocks)")
        gap = devices._on_grid(space, "space")
        base = name or f"resarray_{segments}x"

        segment = devices.rppd(layout, w, l, name=f"{base}_segment", device=device)
        self.cell = layout.create_cell(layout.unique_cell_name(base))
        self.segment = segment
        self.pitch = segment.terminals["PLUS"][0].width() + gap
        paint = Painter(self.cell)

        heads = []
        for index in range(segments + 2 * dummies):
            heads.append(segment.place(self.cell, index * self.pitch, 0))

        self.terminals = {}
        for placed in heads[:dummies] + heads[dummies + segments:]:
            bottom, top = placed["PLUS"][0], placed["MINUS"][0]
            strip = paint.box("Metal1", bottom.left, bottom.bottom, top.right, top.top)
            self.terminals.setdefault(dummy_net, []).append(strip)

        used = heads[dummies:dummies + segments]
        self.terminals["PLUS"] = list(used[0]["PLUS"])
        for index in range(segments - 1):
            end = "MINUS" if index % 2 == 0 else "PLUS"
            left, right = used[index][end][0], used[index + 1][end][0]
            bridge = paint.box("Metal1", left.left, left.bottom, right.right, right.top)
            self.terminals[f"T{index + 1}"] = [bridge]
        last_free = "MINUS" if segments % 2 else "PLUS"
        self.terminals["MINUS"] = list(used[-1][last_free])


class GuardRing(Drawn):
    """A contacted ring around a box: kind "psub" (P+ tie to the substrate) or "nwell" (N+ tie in an NWell).

    The box is a klayout.db.Box in database units or a DBox in um. The
    nwell ring's NWell fills the ring, so PMOS wells inside merge with it.
    terminals[net] holds the four Metal1 sides; inner and outer are the
    ring's edges.
    """

    KINDS = ("psub", "nwell")

    def __init__(self, layout, box, kind="psub", net="VSS", clearance=0.5, width=0.3, name=None):
        if kind not in self.KINDS:
            raise ValueError(f"kind: {kind!r} is not one of {', '.join(self.KINDS)}")
        if isinstance(box, db.DBox):
            box = box.to_itype(tech.DBU)
        if not isinstance(box, db.Box) or box.empty():
            raise ValueError(f"box: needs a non-empty klayout.db.Box or DBox, got {box!r}")
        ring = devices._on_grid(width, "width")
        if ring < 2 * RULE["Cnt.c"] + devices.CONT:
            raise ValueError(f"width: {width} um is under the 0.30 um of one contact row")
        if clearance < tech.RULES["TGO.b"]:
            raise ValueError(f"clearance: {clearance} um is under {tech.RULES['TGO.b']} um (TGO.b)")
        clear = tech.snap(clearance)

        self.cell = layout.create_cell(layout.unique_cell_name(name or f"ring_{kind}_{net}"))
        self.kind, self.net = kind, net
        paint = Painter(self.cell)
        inner = db.Box(_down(box.left) - clear, _down(box.bottom) - clear, _up(box.right) + clear, _up(box.top) + clear)
        outer = inner.enlarged(ring, ring)
        self.inner, self.outer = inner, outer

        shape = db.Region(outer) - db.Region(inner)
        self.cell.shapes(layout.layer(*tech.LAYERS["Activ"])).insert(shape)
        self.cell.shapes(layout.layer(*tech.LAYERS["Metal1"])).insert(shape)

        # Contacts: full rows along the bottom and top, columns between them
        margin = RULE["Cnt.c"]
        paint.contacts_in(outer.left + margin, outer.bottom + margin, outer.right - margin, inner.bottom - margin)
        paint.contacts_in(outer.left + margin, inner.top + margin, outer.right - margin, outer.top - margin)
        corner = RULE["Cnt.b"] - margin
        paint.contacts_in(outer.left + margin, inner.bottom + corner, inner.left - margin, inner.top - corner)
        paint.contacts_in(inner.right + margin, inner.bottom + corner, outer.right - margin, inner.top - corner)

        if kind == "psub":
            grow = RULE["pSD.c1"]
            implant = db.Region(outer.enlarged(grow, grow)) - db.Region(inner.enlarged(-grow, -grow))
            self.cell.shapes(layout.layer(*tech.LAYERS["pSD"])).insert(implant)
        else:
            well = RULE["NW.e"]
            paint.box("NWell", outer.left - well, outer.bottom - well, outer.right + well, outer.top + well)

        sides = [
            db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            db.Box(outer.left, inner.top, outer.right, outer.top),
            db.Box(outer.left, inner.bottom, inner.left, inner.top),
            db.Box(inner.right, inner.bottom, outer.right, inner.top),
        ]
        self.terminals = {net: sides}

    @classmethod
    def around(cls, drawn, kind="psub", net="VSS", clearance=0.5, width=0.3, name=None):
        """A ring around a drawn cell placed at the origin of its parent."""
        return cls(drawn.cell.layout(), drawn.cell.bbox(), kind, net, clearance, width, name)


def _down(value):
    return value - value % 5


def _up(value):
    return value + (-value) % 5

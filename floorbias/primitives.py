"""Mirror, DiffPair, CentroidArray, ResArray and GuardRing, built from floorbias.devices."""

import os

import klayout.db as db

from . import devices, netlist, tech
from . import placement as patterns
from .devices import RULE, VIA, Drawn, Painter

# Wiring, database units
STUB = 200                  # Metal2 stubs, M2.a
STUB_END = VIA // 2 + 50    # stub past a via centre, V1.c1
RAIL_END = VIA // 2 + 10    # via centre from a rail end, V1.c
TRACK = 400                 # Metal3 tracks
TRACK_PITCH = 1000
TRACK_GAP = 1000            # row to the first track
LABEL_ROOM = 2000           # track start to the first stub
GATE_LINE = 300


def _layer_box(cell, layer):
    index = cell.layout().find_layer(*tech.LAYERS[layer])
    return db.Box() if index is None else cell.bbox(index)


def _new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


def _shapes(cell, layer):
    return cell.shapes(cell.layout().layer(*tech.LAYERS[layer]))


def _cut(cell, layer, x, y):
    half = VIA // 2
    _shapes(cell, layer).insert(db.Box(x - half, y - half, x + half, y + half))


def _name(value, what):
    if not isinstance(value, str) or not patterns.NAME.match(value):
        raise ValueError(f"{what}: {value!r} is not a net name (a letter, then letters, digits or _)")
    return value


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


class Tracks:
    """Metal3 tracks above and below a row, reached by Metal2 stubs from the Metal1 terminals.

    Every stub of a net ends on that net's one track, and each track carries
    the net's pin label at its left end. Stubs of different nets never share
    an x, so they never cross on Metal2.
    """

    def __init__(self, cell):
        self.cell = cell
        self.up, self.down = {}, {}

    def stub(self, net, x, y, upward, via=True):
        (self.up if upward else self.down).setdefault(net, []).append((x, y, via))

    def draw(self, top, bottom, labels=True):
        stubs = [x for side in (self.up, self.down) for entries in side.values() for x, _, _ in entries]
        if not stubs:
            return {}
        self.left = min(stubs) - LABEL_ROOM
        tracks, levels = {}, {}
        for sign, side, edge in ((1, self.up, top), (-1, self.down, bottom)):
            for index, net in enumerate(side):
                y = edge + sign * (TRACK_GAP + TRACK // 2 + index * TRACK_PITCH)
                levels.setdefault(net, []).append(y)
                for x, start, via in side[net]:
                    reach = sign * STUB_END if via else 0
                    low, high = sorted((start - reach, y + sign * STUB_END))
                    _shapes(self.cell, "Metal2").insert(db.Box(x - STUB // 2, low, x + STUB // 2, high))
                    if via:
                        _cut(self.cell, "Via1", x, start)
                    _cut(self.cell, "Via2", x, y)
                right = max(x for x, _, _ in side[net]) + TRACK // 2
                box = db.Box(self.left, y - TRACK // 2, right, y + TRACK // 2)
                _shapes(self.cell, "Metal3").insert(box)
                tracks.setdefault(net, []).append(box)

        # A net with tracks on both sides is joined by a riser beyond the label
        for index, (net, ys) in enumerate(item for item in levels.items() if len(item[1]) > 1):
            x = self.left - 600 - index * 600
            for y in ys:
                _cut(self.cell, "Via2", x, y)
                _shapes(self.cell, "Metal3").insert(db.Box(x - TRACK // 2, y - TRACK // 2, self.left, y + TRACK // 2))
            _shapes(self.cell, "Metal2").insert(db.Box(x - STUB // 2, min(ys) - STUB_END, x + STUB // 2, max(ys) + STUB_END))

        if labels:
            for net, boxes in tracks.items():
                box = boxes[0]
                tag = db.Box(box.left, box.bottom, box.left + 1150, box.top)
                _shapes(self.cell, "Metal3.pin").insert(tag)
                _shapes(self.cell, "Metal3.text").insert(db.Text(net, db.Trans(tag.center())))
        return tracks


class Primitive(Drawn):
    """A drawn cell with named ports that writes its GDS and, beside it, its own SPICE subcircuit."""

    ports = ()

    def device_lines(self):
        raise NotImplementedError

    def port_list(self):
        ports = list(self.ports)
        for ring in self.rings:
            if ring.net not in ports:
                ports.append(ring.net)
        return ports

    def netlist(self):
        return netlist.subckt(self.cell.name, self.port_list(), self.device_lines())

    def write(self, path):
        """Write PATH (.gds) and the subcircuit beside it (.spice), each through a temporary file."""
        path = os.fspath(path)
        if not path.endswith(".gds"):
            raise ValueError(f"out: {path!r} must end in .gds")
        folder = os.path.dirname(os.path.abspath(path))
        try:
            os.makedirs(folder, exist_ok=True)
        except OSError as error:
            raise ValueError(f"out: cannot make the folder {folder}: {error.strerror}") from None
        spice = path[:-len(".gds")] + ".spice"
        text = self.netlist()

        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.select_cell(self.cell.cell_index())
        parts = [f"{path}.part", f"{spice}.part"]
        try:
            self.layout.write(parts[0], options)
            with open(parts[1], "w") as handle:
                handle.write(text)
            os.replace(parts[0], path)
            try:
                os.replace(parts[1], spice)
            except OSError:
                os.remove(path)
                raise
        except (OSError, RuntimeError) as error:
            for part in parts:
                if os.path.exists(part):
                    os.remove(part)
            raise ValueError(f"out: cannot write {path}: {error}") from None
        return path, spice

    def tie_ring(self, ring):
        """Join the ring to the primitive's track of the same net, if it has one."""
        tracks = self.terminals.get(ring.net, [])
        if not tracks:
            return
        track = tracks[0]
        x = track.left + 300
        bottom, top = ring.terminals[ring.net][:2]
        side = bottom if track.center().y < self.row_middle else top
        y = side.center().y
        _shapes(self.cell, "Metal2").insert(db.Box(x - STUB // 2, min(y, track.center().y) - STUB_END,
                                                   x + STUB // 2, max(y, track.center().y) + STUB_END))
        _cut(self.cell, "Via1", x, y)
        _cut(self.cell, "Via2", x, track.center().y)


class CentroidArray(Primitive):
    """Named MOS units in one row, common-centroid or interdigitated, each unit's D, G and S on a net.

    units maps a name to its count. nets maps "NAME.D", "NAME.G" and
    "NAME.S" to net names (default NAME_D and so on). Drains and gates reach
    Metal3 tracks above the row, sources tracks below it, and dummies the rail.
    With route=False only the row is drawn, for a block that routes it itself.
    """

    TERMINALS = ("D", "G", "S")

    def __init__(self, device, w, l, units, placement="centroid", fingers=1, stack=1, dummies=0, nets=None,
                 rail=None, body=None, space=0.6, route=True, layout=None, name=None):
        spec, _, _ = devices.check_mos(device, w, l, fingers, stack)
        self.counts = patterns.check_units(units)
        self.order = patterns.pattern(self.counts, placement)
        devices._integer(dummies, "dummies", 0)
        self.device, self.w, self.l, self.fingers, self.stack, self.dummy_count = device, w, l, fingers, stack, dummies
        self.placement = placement
        self.rail = _name(rail or ("VSS" if spec.polarity == "n" else "VDD"), "rail")
        self.body = _name(body or self.rail, "body")
        self.nets = self._nets(nets)

        layout = self.owner = layout or _new_layout()
        base = name or f"centroid_{device}_{'_'.join(f'{unit}{count}' for unit, count in self.counts.items())}"
        self.rings = []
        self.cell = layout.create_cell(layout.unique_cell_name(base))
        self.row = UnitRow(layout, device, w, l, self.order, fingers, stack, dummies, self.rail, space, name=f"{base}_row")
        self.cell.insert(db.CellInstArray(self.row.cell.cell_index(), db.Trans()))
        self.units, self.dummies, self.pitch = self.row.units, self.row.dummies, self.row.pitch
        self.rows_box = self.row.cell.bbox()
        self.terminals = {}
        if route:
            self._route()

    def _nets(self, nets):
        chosen = {f"{unit}.{terminal}": f"{unit}_{terminal}" for unit in self.counts for terminal in self.TERMINALS}
        for key, net in (nets or {}).items():
            if key not in chosen:
                raise ValueError(f"nets: {key!r} is not a terminal of the units ({', '.join(chosen)})")
            chosen[key] = _name(net, "nets")
        return chosen

    @property
    def row_middle(self):
        return self.rows_box.center().y

    def _stubs(self, tracks, skip=()):
        for unit, placed in self.units.items():
            for terminals in placed:
                gate = terminals["G"][0]
                drain = terminals["D"][0]
                source = terminals["S"][0]
                if "G" not in skip:
                    tracks.stub(self.nets[f"{unit}.G"], gate.center().x, gate.center().y, upward=True)
                if "D" not in skip:
                    tracks.stub(self.nets[f"{unit}.D"], drain.right - RAIL_END, drain.center().y, upward=True)
                if "S" not in skip:
                    tracks.stub(self.nets[f"{unit}.S"], source.left + RAIL_END, source.center().y, upward=False)
        for terminals in self.dummies:
            source = terminals["S"][0]
            tracks.stub(self.rail, source.left + RAIL_END, source.center().y, upward=False)

    def _route(self):
        tracks = Tracks(self.cell)
        self._stubs(tracks)
        self.terminals = tracks.draw(self.rows_box.top, self.rows_box.bottom)

    @property
    def ports(self):
        ports = []
        for terminal in ("D", "G", "S"):
            for unit in self.counts:
                net = self.nets[f"{unit}.{terminal}"]
                if net not in ports:
                    ports.append(net)
        for net in (self.rail, self.body):
            if net not in ports and (net == self.body or self.dummy_count):
                ports.append(net)
        return ports

    def device_lines(self):
        lines, seen = [], {}
        for unit in self.order:
            seen[unit] = seen.get(unit, 0) + 1
            lines += netlist.mos(f"{unit}{seen[unit]}", self.device, self.w, self.l, self.fingers, self.stack,
                                 self.nets[f"{unit}.D"], self.nets[f"{unit}.G"], self.nets[f"{unit}.S"], self.body)
        for index in range(2 * self.dummy_count):
            lines += netlist.mos(f"DUMMY{index + 1}", self.device, self.w, self.l, self.fingers, self.stack,
                                 self.rail, self.rail, self.rail, self.body)
        return lines


def _ratio(ratio):
    if (not isinstance(ratio, (tuple, list)) or len(ratio) != 2
            or any(isinstance(part, bool) or not isinstance(part, int) or part < 1 for part in ratio)):
        raise ValueError(f"ratio: must be a pair of positive whole numbers such as (1, 2), got {ratio!r}")
    return tuple(ratio)


class Mirror(CentroidArray):
    """A current mirror of ratio (input units, output units); ports IN, OUT and the rail, and CASC with cascode.

    The cascode is the wide-swing kind: a second row of units stacked on the
    first, its gates on CASC, while every lower gate is on IN, the input
    cascode's drain. Each column's lower drain meets its cascode source by
    abutment of their rails.
    """

    def __init__(self, device, w, l, ratio=(1, 1), cascode=False, fingers=1, dummies=0, placement="centroid",
                 rail=None, layout=None, name=None):
        inputs, outputs = _ratio(ratio)
        self.ratio, self.cascode = (inputs, outputs), bool(cascode)
        base = name or f"mirror_{inputs}x{outputs}"
        tech.mos_device(device)
        polarity = tech.mos_device(device).polarity
        rail = rail or ("VSS" if polarity == "n" else "VDD")
        nets = {"IN.D": "IN", "IN.G": "IN", "IN.S": rail, "OUT.D": "OUT", "OUT.G": "IN", "OUT.S": rail}
        super().__init__(device, w, l, {"IN": inputs, "OUT": outputs}, placement=placement, fingers=fingers,
                         dummies=dummies, nets=nets, rail=rail, route=not cascode, layout=layout, name=base)
        if cascode:
            self._cascode_row()

    def _cascode_row(self):
        layout = self.cell.layout()
        upper = UnitRow(layout, self.device, self.w, self.l, self.order, self.fingers, 1, self.dummy_count,
                        self.rail, name=f"{self.cell.name}_cascode")
        lift = self.row.unit.terminals["D"][0].bottom - upper.unit.terminals["S"][0].bottom
        self.cell.insert(db.CellInstArray(upper.cell.cell_index(), db.Trans(0, lift)))
        self.upper = upper
        shift = db.Trans(0, lift)
        upper_units = {unit: [{key: [box.transformed(shift) for box in boxes] for key, boxes in placed.items()}
                              for placed in units] for unit, units in upper.units.items()}

        # Oxide, well and implant over both rows, so nothing is left between them
        paint = Painter(self.cell)
        for layer in ("NWell", "ThickGateOx", "pSD"):
            lower_box = _layer_box(self.row.cell, layer)
            upper_box = _layer_box(upper.cell, layer)
            if not lower_box.empty():
                both = lower_box + upper_box.transformed(shift)
                paint.box(layer, both.left, both.bottom, both.right, both.top)

        # Lower gates on one Metal2 line, led out beyond the row's left end to IN
        pads = [pad for units in self.units.values() for placed in units for pad in placed["G"]]
        line_y = pads[0].center().y
        riser = self.row.cell.bbox().left - 500
        _shapes(self.cell, "Metal2").insert(db.Box(riser - STUB // 2, line_y - GATE_LINE // 2,
                                                   max(pad.right for pad in pads), line_y + GATE_LINE // 2))
        for pad in pads:
            _cut(self.cell, "Via1", pad.center().x, line_y)

        tracks = Tracks(self.cell)
        tracks.stub("IN", riser, line_y, upward=True, via=False)
        for unit, placed in upper_units.items():
            for terminals in placed:
                gate, drain = terminals["G"][0], terminals["D"][0]
                tracks.stub("CASC", gate.center().x, gate.center().y, upward=True)
                tracks.stub(unit, drain.right - RAIL_END, drain.center().y, upward=True)
        self._stubs(tracks, skip=("G", "D"))
        self.rows_box = self.row.cell.bbox() + upper.cell.bbox().transformed(shift)
        self.terminals = tracks.draw(self.rows_box.top, self.rows_box.bottom)

    @property
    def ports(self):
        ports = ["IN", "OUT"] + (["CASC"] if self.cascode else [])
        return ports + [self.rail] + ([] if self.body == self.rail else [self.body])

    def device_lines(self):
        if not self.cascode:
            return super().device_lines()
        lines, seen = [], {}
        for unit in self.order:
            seen[unit] = seen.get(unit, 0) + 1
            column = f"{unit}{seen[unit]}"
            lines += netlist.mos(column, self.device, self.w, self.l, self.fingers, 1,
                                 f"{column}_x", "IN", self.rail, self.body)
            lines += netlist.mos(f"{column}C", self.device, self.w, self.l, self.fingers, 1,
                                 unit, "CASC", f"{column}_x", self.body)
        for index in range(4 * self.dummy_count):
            lines += netlist.mos(f"DUMMY{index + 1}", self.device, self.w, self.l, self.fingers, 1,
                                 self.rail, self.rail, self.rail, self.body)
        return lines


class DiffPair(CentroidArray):
    """A differential pair of units per side: gates INP and INN, drains DRAINP and DRAINN, sources on TAIL."""

    def __init__(self, device, w, l, units=1, placement="centroid", fingers=1, dummies=0, rail=None, layout=None,
                 name=None):
        devices._integer(units, "units", 1)
        nets = {"P.G": "INP", "N.G": "INN", "P.D": "DRAINP", "N.D": "DRAINN", "P.S": "TAIL", "N.S": "TAIL"}
        super().__init__(device, w, l, {"P": units, "N": units}, placement=placement, fingers=fingers,
                         dummies=dummies, nets=nets, rail=rail, layout=layout, name=name or f"diffpair_{units}x")

    @property
    def ports(self):
        return ["INP", "INN", "DRAINP", "DRAINN", "TAIL", self.rail] + ([] if self.body == self.rail else [self.body])


class ResArray(Primitive):
    """rppd segments side by side, joined in series by Metal1 alternately at the top and the bottom.

    Terminals: PLUS (bottom head of the first segment), MINUS, the taps T1 ..
    Tn-1 between segments, and the dummies under dummy_net. Every dummy is
    shorted by a Metal1 strip from head to head. The body of every segment is
    the substrate, on body.
    """

    def __init__(self, w=0.5, l=10.0, segments=2, dummies=0, device="rppd", dummy_net="VSS", body="VSS",
                 space=None, labels=True, layout=None, name=None):
        devices.check_resistor(device, w, l)
        devices._integer(segments, "segments", 1)
        devices._integer(dummies, "dummies", 0)
        self.dummy_net, self.body = _name(dummy_net, "dummy_net"), _name(body, "body")
        least = tech.RULES["Sal.b"] + 2 * tech.RULES["Sal.c"]
        space = least if space is None else space
        if space < least - 1e-9:
            raise ValueError(f"space: {space} um is under {least:.2f} um (Sal.b between salicide blocks)")
        gap = devices._on_grid(space, "space")
        self.device, self.w, self.l, self.segments, self.dummy_count = device, w, l, segments, dummies
        base = name or f"resarray_{segments}x"

        layout = self.owner = layout or _new_layout()
        segment = devices.rppd(layout, w, l, name=f"{base}_segment", device=device)
        self.rings = []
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

        if labels:
            for net in self.ports[:-1]:
                box = self.terminals[net][0]
                _shapes(self.cell, "Metal1.pin").insert(box)
                _shapes(self.cell, "Metal1.text").insert(db.Text(net, db.Trans(box.center())))

    @property
    def ports(self):
        taps = [f"T{index}" for index in range(1, self.segments)]
        return ["PLUS", *taps, "MINUS", self.body]

    def device_lines(self):
        nodes = ["PLUS"] + [f"T{index}" for index in range(1, self.segments)] + ["MINUS"]
        lines = []
        for index in range(self.segments):
            lines += netlist.rppd(f"R{index + 1}", self.w, self.l, nodes[index], nodes[index + 1], self.body, self.device)
        for index in range(2 * self.dummy_count):
            lines += netlist.rppd(f"RDUMMY{index + 1}", self.w, self.l, self.dummy_net, self.dummy_net, self.body,
                                  self.device)
        return lines

    def port_list(self):
        ports = super().port_list()
        if self.dummy_count and self.dummy_net not in ports:
            ports.append(self.dummy_net)
        return ports

    def tie_ring(self, ring):
        """Drop each dummy strip on Metal1 to the ring's bottom side when they share a net."""
        if ring.net != self.dummy_net:
            return
        bottom = ring.terminals[ring.net][0]
        for strip in self.terminals.get(self.dummy_net, []):
            Painter(self.cell).box("Metal1", strip.left, bottom.top - 10, strip.right, strip.bottom + 10)


class GuardRing(Primitive):
    """A contacted ring around a box: kind "psub" (P+ tie to the substrate) or "nwell" (N+ tie in an NWell).

    The box is a klayout.db.Box in database units or a DBox in um. The
    nwell ring's NWell fills the ring, so PMOS wells inside merge with it.
    terminals[net] holds the four Metal1 sides (bottom, top, left, right);
    inner and outer are the ring's edges.
    """

    KINDS = ("psub", "nwell")

    def __init__(self, box, kind="psub", net="VSS", clearance=0.5, width=0.3, label=True, layout=None, name=None):
        if kind not in self.KINDS:
            raise ValueError(f"kind: {kind!r} is not one of {', '.join(self.KINDS)}")
        _name(net, "net")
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

        layout = self.owner = layout or _new_layout()
        self.rings = []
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
        if label:
            _shapes(self.cell, "Metal1.pin").insert(sides[0])
            _shapes(self.cell, "Metal1.text").insert(db.Text(net, db.Trans(sides[0].center())))

    @classmethod
    def around(cls, drawn, kind="psub", net="VSS", clearance=0.5, width=0.3, name=None):
        """A ring drawn into the primitive's own cell, around all of it, and joined to its net."""
        ring = cls(drawn.cell.bbox(), kind, net, clearance, width, label=False, layout=drawn.cell.layout(), name=name)
        drawn.cell.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))

        # The label goes in the primitive's own cell, because LVS reads ports from the top cell only
        bottom = ring.terminals[net][0]
        _shapes(drawn.cell, "Metal1.pin").insert(bottom)
        _shapes(drawn.cell, "Metal1.text").insert(db.Text(net, db.Trans(bottom.center())))
        if isinstance(drawn, Primitive):
            drawn.tie_ring(ring)
            drawn.rings.append(ring)
        return ring

    @property
    def ports(self):
        return [self.net]

    def device_lines(self):
        return []


def _down(value):
    return value - value % 5


def _up(value):
    return value + (-value) % 5

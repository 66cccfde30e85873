"""Mirror, DiffPair, CentroidArray, ResArray and GuardRing, built from floorbias.devices."""

import os
from dataclasses import dataclass
from typing import Mapping, Optional, Sequence, Tuple, Union

import klayout.db as db

from . import devices, names, netlist, route, tech
from . import placement as patterns
from .devices import RULE, VIA, Drawn, Painter, grid_centre

# Wiring, database units
STUB = 200                  # Metal2 stubs, M2.a
STUB_END = VIA // 2 + 50    # stub past a via centre, V1.c1
RAIL_END = VIA // 2 + 10    # via centre from a rail end, V1.c
TRACK = 400                 # Metal3 tracks
TRACK_PITCH = 1000
TRACK_GAP = 1000            # row to the first track
LABEL_ROOM = 2000           # track start to the first stub
LABEL_LENGTH = 1150
GATE_LINE = 300
JOIN_LINE = 300             # Metal2 line that joins the dummy resistors

# Rings, um
RING_CLEARANCE = 0.5
RING_WIDTH = 0.3
ROW_SPACE = 0.6


@dataclass(frozen=True)
class Port:
    """Where a net of the cell can be reached: a layer name and a box in um, in the cell's coordinates."""

    layer: str
    box: db.DBox


def _layer_box(cell, layer):
    index = cell.layout().find_layer(*tech.LAYERS[layer])
    return db.Box() if index is None else cell.bbox(index)


def _new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


def _layout(layout):
    if layout is None:
        return _new_layout()
    if not isinstance(layout, db.Layout):
        raise ValueError(f"layout: must be a klayout.db.Layout, got {layout!r}")
    return layout


def _shapes(cell, layer):
    return cell.shapes(cell.layout().layer(*tech.LAYERS[layer]))


def _cut(cell, layer, x, y):
    half = VIA // 2
    return _shapes(cell, layer).insert(db.Box(x - half, y - half, x + half, y + half))


def _row_space(space):
    """The space between units in database units, or ValueError naming space."""
    names.number(space, "space")
    if space < tech.RULES["M1.e"]:
        raise ValueError(f"space: {space} um is under the {tech.RULES['M1.e']} um between rails")
    return devices._on_grid(space, "space")


def _flag(value, what):
    if not isinstance(value, bool):
        raise ValueError(f"{what}: must be True or False, got {value!r}")
    return value


class UnitRow(Drawn):
    """MOS units side by side at a fixed pitch, in the order given, with tied dummies at both ends.

    units maps each unit name to one terminal dict per placed unit, dummies
    holds the terminal dicts of the dummies, and terminals joins them by
    "NAME.D" and so on, with the dummies under the rail's name. Boxes are on
    Metal1 in database units, in the row cell's coordinates. The drawing
    depends on the unit's size, the count and the dummies only, so rows of
    equal size share one cell.
    """

    def __init__(self, layout: db.Layout, device: str, w: float, l: float, order: Sequence[str], fingers: int = 1,
                 stack: int = 1, dummies: int = 0, rail: Optional[str] = None, space: float = ROW_SPACE,
                 name: Optional[str] = None):
        spec, _, _ = devices.check_mos(device, w, l, fingers, stack)
        if (isinstance(order, str) or not isinstance(order, (list, tuple)) or not order
                or not all(isinstance(unit, str) and unit for unit in order)):
            raise ValueError(f"order: must be a non-empty list of unit names, got {order!r}")
        devices._integer(dummies, "dummies", 0)
        gap = _row_space(space)
        self.rail = names.net(rail, "rail") if rail is not None else ("VSS" if spec.polarity == "n" else "VDD")
        default = names.join(["row", devices.mos_name(device, w, l, fingers, stack), f"n{len(order)}", f"d{dummies}",
                              f"sp{names.size(space)}"])
        if name is not None:
            devices.free_name(layout, name)

        unit = devices.mos(layout, device, w, l, fingers, stack)
        dummy = devices.mos(layout, device, w, l, fingers, stack, tie=self.rail) if dummies else None
        self.cell, fresh = devices.new_cell(layout, name, default)
        self.pitch = unit.terminals["S"][0].width() + gap
        self.unit, self.dummy = unit, dummy

        sequence = [None] * dummies + list(order) + [None] * dummies
        self.units, self.dummies, self.terminals = {}, [], {}
        for index, entry in enumerate(sequence):
            placed = (dummy if entry is None else unit).place(self.cell, index * self.pitch, 0, insert=fresh)
            if entry is None:
                self.dummies.append(placed)
                self.terminals.setdefault(self.rail, []).extend(box for boxes in placed.values() for box in boxes)
            else:
                self.units.setdefault(entry, []).append(placed)
                for terminal, boxes in placed.items():
                    self.terminals.setdefault(f"{entry}.{terminal}", []).extend(boxes)

        # Wells, oxide and implant as one box each, so no gaps between units
        paint = Painter(self.cell, fresh)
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
        self.pins = {}

    def stub(self, net, x, y, upward, via=True):
        (self.up if upward else self.down).setdefault(net, []).append((x, y, via))

    def draw(self, top, bottom):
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

        for net, boxes in tracks.items():
            box = boxes[0]
            tag = db.Box(box.left, box.bottom, box.left + LABEL_LENGTH, box.top)
            _shapes(self.cell, "Metal3.pin").insert(tag)
            _shapes(self.cell, "Metal3.text").insert(db.Text(net, db.Trans(tag.center())))
            self.pins[net] = ("Metal3", tag)
        return tracks


class Primitive(Drawn):
    """A drawn cell with named ports that writes its GDS and, beside it, its own SPICE subcircuit.

    A primitive that holds devices is drawn inside the ring that ties their
    body (psub for NMOS and resistors, nwell for PMOS) unless ring=False.
    GuardRing.around with that ring's kind and net draws it again with its
    own clearance and width; any other ring goes around what is there.
    """

    def _begin(self, layout, name, ring):
        """Make the top cell under its final name, before anything is drawn."""
        self.owner = layout
        self.given_name = names.net(name, "name") if name is not None else None
        self.rings, self.ring_specs, self._ring_parts = [], [], []
        self.body_ring = _flag(ring, "ring")
        self.pins = {}
        self.cell = None
        chosen = self._cell_name([self._body_ring_spec()] if ring else [])
        self.cell = layout.create_cell(devices.free_name(layout, chosen))

    def _finish(self):
        if self.body_ring:
            GuardRing.around(self, self.body_kind, self.body)

    # Names and rings

    body_kind = "psub"

    def _tokens(self):
        raise NotImplementedError

    def _body_ring_spec(self):
        return (self.body_kind, self.body, tech.snap(RING_CLEARANCE), tech.to_dbu(RING_WIDTH))

    def _cell_name(self, specs):
        if self.given_name:
            return self.given_name
        tokens = list(self._tokens())
        if not specs:
            tokens.append("bare")
        elif list(specs) != [self._body_ring_spec()]:
            for kind, net, clearance, width in specs:
                tokens += [kind, names.escaped(net)]
                if clearance != tech.snap(RING_CLEARANCE):
                    tokens.append(f"c{names.size(clearance * tech.DBU)}")
                if width != tech.to_dbu(RING_WIDTH):
                    tokens.append(f"rw{names.size(width * tech.DBU)}")
        return names.join(tokens)

    def device_nets(self):
        return set(self._port_names)

    def check_ring(self, kind, net):
        """Refuse a ring against the devices inside: its well over NMOS or resistors, or a net against the body."""
        if getattr(self, "polarity", "n") == "n":
            if kind != "psub":
                raise ValueError(f"kind: an {kind} ring fills its inside with NWell, which would hold the "
                                 f"{self.device} devices of {self.cell.name}; use psub")
            if net != self.body:
                raise ValueError(f"net: a psub ring ties the substrate, the body of {self.cell.name}, which is "
                                 f"{self.body}, not {net}")
            return
        if kind == "nwell":
            if any(spec[0] == "psub" for spec in self.ring_specs):
                raise ValueError(f"kind: an nwell ring fills its inside with NWell, which would hold the psub ring "
                                 f"already around {self.cell.name}")
            if net != self.body:
                raise ValueError(f"net: an nwell ring joins the wells of {self.cell.name}, which are on "
                                 f"{self.body}, not {net}")
        elif net in self.device_nets():
            raise ValueError(f"net: a psub ring on {net} would tie the substrate to a net of the "
                             f"{self.device} devices of {self.cell.name}")

    def _drop_body_ring(self):
        """Take the ring drawn by default out again, with its label and its joins."""
        instance, parts = self._ring_parts.pop()
        ring = self.rings.pop()
        self.ring_specs.pop()
        for shapes, shape in parts:
            shapes.erase(shape)
        if self.pins.get(ring.net) == ("Metal1", ring.terminals[ring.net][0]):
            del self.pins[ring.net]
        instance.delete()
        if ring.cell.parent_cells() == 0:
            self.owner.delete_cell(ring.cell.cell_index())
        self.body_ring = False

    # Ports and netlist

    @property
    def _port_names(self):
        raise NotImplementedError

    def port_list(self):
        ports = list(self._port_names)
        for ring in self.rings:
            if ring.net not in ports:
                ports.append(ring.net)
        return ports

    @property
    def ports(self):
        """Net to Port (layer, box in um), in the order of the subcircuit's ports, for every net with a shape."""
        found = {}
        for net in self.port_list():
            if net in self.pins:
                layer, box = self.pins[net]
                found[net] = Port(layer, box.to_dtype(tech.DBU))
        return found

    def device_lines(self):
        raise NotImplementedError

    def netlist(self):
        return netlist.subckt(self.cell.name, self.port_list(), self.device_lines())

    def unfinished(self):
        """Why the cell cannot stand on its own, as (parameter, reason), or None."""
        if hasattr(self, "body") and not any(spec[0] == self.body_kind for spec in self.ring_specs):
            return ("ring", f"nothing ties the body {self.body} of {self.cell.name} (ring=False and no "
                            f"GuardRing.around), so it fails LU.b or LU.a and LVS on its own; place it in a block "
                            f"that ties it, or draw its ring")
        return None

    def write(self, path):
        """Write PATH (.gds) and the subcircuit beside it (.spice), each through a temporary file.

        A write that fails leaves any earlier GDS and netlist at PATH as they were.
        """
        path = os.fspath(path)
        if not path.endswith(".gds"):
            raise ValueError(f"out: {path!r} must end in .gds")
        reason = self.unfinished()
        if reason:
            raise ValueError(f"{reason[0]}: {reason[1]}")
        spice = path[:-len(".gds")] + ".spice"
        for target in (path, spice):
            if os.path.isdir(target):
                raise ValueError(f"out: cannot write {target}, which is a folder")
        folder = os.path.dirname(os.path.abspath(path))
        try:
            os.makedirs(folder, exist_ok=True)
        except OSError as error:
            raise ValueError(f"out: cannot make the folder {folder}: {error.strerror}") from None
        text = self.netlist()

        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.select_cell(self.cell.cell_index())
        parts = [f"{path}.part", f"{spice}.part"]
        kept = f"{path}.previous"
        try:
            self.layout.write(parts[0], options)
            with open(parts[1], "w") as handle:
                handle.write(text)
            had_gds = os.path.exists(path)
            if had_gds:
                os.replace(path, kept)
            try:
                os.replace(parts[0], path)
                os.replace(parts[1], spice)
            except OSError:
                if had_gds:
                    os.replace(kept, path)
                elif os.path.exists(path):
                    os.remove(path)
                raise
            if had_gds:
                os.remove(kept)
        except (OSError, RuntimeError) as error:
            for part in parts:
                if os.path.exists(part):
                    os.remove(part)
            raise ValueError(f"out: cannot write {path}: {error}") from None
        return path, spice

    def tie_ring(self, ring):
        """Join the ring to the primitive's track of the same net, if it has one; returns the shapes drawn."""
        tracks = self.terminals.get(ring.net, [])
        if not tracks:
            return []
        track = tracks[0]
        x = track.left + 300
        bottom, top = ring.terminals[ring.net][:2]
        side = bottom if track.center().y < self.row_middle else top
        y = side.center().y
        riser = db.Box(x - STUB // 2, min(y, track.center().y) - STUB_END, x + STUB // 2,
                       max(y, track.center().y) + STUB_END)
        return [(_shapes(self.cell, "Metal2"), _shapes(self.cell, "Metal2").insert(riser)),
                (_shapes(self.cell, "Via1"), _cut(self.cell, "Via1", x, y)),
                (_shapes(self.cell, "Via2"), _cut(self.cell, "Via2", x, track.center().y))]


class CentroidArray(Primitive):
    """Named MOS units in one row, common-centroid or interdigitated, each unit's D, G and S on a net.

    units maps a name to its count. nets maps "NAME.D", "NAME.G" and
    "NAME.S" to net names (default NAME_D and so on). Drains and gates reach
    Metal3 tracks above the row, sources tracks below it, and dummies the rail.
    With route=False only the row is drawn, for a block that routes it itself.
    """

    TERMINALS = ("D", "G", "S")

    def __init__(self, device: str, w: float, l: float, units: Mapping[str, int], placement: str = "centroid",
                 fingers: int = 1, stack: int = 1, dummies: int = 0, nets: Optional[Mapping[str, str]] = None,
                 rail: Optional[str] = None, body: Optional[str] = None, space: float = ROW_SPACE,
                 route: bool = True, ring: bool = True, layout: Optional[db.Layout] = None,
                 name: Optional[str] = None):
        self._setup(device, w, l, units, placement, fingers, stack, dummies, rail, body, space, route)
        self.nets = self._nets(nets)
        self._draw(layout, name, ring)

    def _setup(self, device, w, l, units, placement, fingers, stack, dummies, rail, body, space, route):
        spec, _, _ = devices.check_mos(device, w, l, fingers, stack)
        self.counts = patterns.check_units(units)
        self.order = patterns.pattern(self.counts, placement)
        devices._integer(dummies, "dummies", 0)
        _row_space(space)
        self.device, self.w, self.l, self.fingers, self.stack, self.dummy_count = device, w, l, fingers, stack, dummies
        self.placement, self.space, self.route = placement, space, _flag(route, "route")
        self.polarity = spec.polarity
        self.body_kind = "psub" if spec.polarity == "n" else "nwell"
        self.default_rail = "VSS" if spec.polarity == "n" else "VDD"
        self.rail = names.net(rail, "rail") if rail is not None else self.default_rail
        self.body = names.net(body, "body") if body is not None else self.rail

    def _draw(self, layout, name, ring):
        layout = _layout(layout)
        self._begin(layout, name, ring)
        self.row = UnitRow(layout, self.device, self.w, self.l, self.order, self.fingers, self.stack,
                           self.dummy_count, self.rail, self.space)
        self.cell.insert(db.CellInstArray(self.row.cell.cell_index(), db.Trans()))
        self.units, self.dummies, self.pitch = self.row.units, self.row.dummies, self.row.pitch
        self.rows_box = self.row.cell.bbox()
        self.terminals = {}
        if self.route:
            self._route()
        else:
            self._row_pins()
        self._finish()

    def _nets(self, nets):
        chosen = {f"{unit}.{terminal}": f"{unit}_{terminal}" for unit in self.counts for terminal in self.TERMINALS}
        if nets is not None and not isinstance(nets, dict):
            raise ValueError(f"nets: must map NAME.T to a net name, got {nets!r}")
        for key, net in (nets or {}).items():
            if key not in chosen:
                raise ValueError(f"nets: {key!r} is not a terminal of the units ({', '.join(chosen)})")
            chosen[key] = names.net(net, "nets")
        return chosen

    def _tokens(self):
        tokens = ["centroid"] + self._size_tokens()
        tokens.append(f"u{len(self.counts)}")
        for unit, count in self.counts.items():
            tokens += [names.escaped(unit), str(count)]
        if self.placement != "centroid":
            tokens.append(self.placement)
        if self.dummy_count:
            tokens.append(f"d{self.dummy_count}")
        for unit in self.counts:
            for terminal in self.TERMINALS:
                net = self.nets[f"{unit}.{terminal}"]
                if net != f"{unit}_{terminal}":
                    tokens += ["net", names.escaped(unit), terminal, names.escaped(net)]
        tokens += self._net_tokens()
        if self.space != ROW_SPACE:
            tokens.append(f"sp{names.size(self.space)}")
        if not self.route:
            tokens.append("unrouted")
        return tokens

    def _size_tokens(self):
        tokens = [tech.mos_device(self.device).tag, f"w{names.size(self.w)}", f"l{names.size(self.l)}"]
        if self.fingers != 1:
            tokens.append(f"f{self.fingers}")
        if self.stack != 1:
            tokens.append(f"s{self.stack}")
        return tokens

    def _net_tokens(self):
        tokens = []
        if self.rail != self.default_rail:
            tokens += ["rail", names.escaped(self.rail)]
        if self.body != self.rail:
            tokens += ["body", names.escaped(self.body)]
        return tokens

    @property
    def row_middle(self):
        return self.rows_box.center().y

    def _stubs(self, tracks, skip=()):
        for unit, placed in self.units.items():
            for terminals in placed:
                gate = grid_centre(terminals["G"][0])
                drain = terminals["D"][0]
                source = terminals["S"][0]
                if "G" not in skip:
                    tracks.stub(self.nets[f"{unit}.G"], gate.x, gate.y, upward=True)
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
        self.pins.update(tracks.pins)

    def _row_pins(self):
        """The first Metal1 terminal of each net, for a row that the block routes."""
        for unit, placed in self.units.items():
            for terminals in placed:
                for terminal in self.TERMINALS:
                    self.pins.setdefault(self.nets[f"{unit}.{terminal}"], ("Metal1", terminals[terminal][0]))
        for terminals in self.dummies:
            self.pins.setdefault(self.rail, ("Metal1", terminals["S"][0]))

    def unfinished(self):
        if not self.route:
            return ("route", f"{self.cell.name} was drawn with route=False, so its nets are not joined or "
                             f"labelled; place it in a block that routes it")
        return super().unfinished()

    @property
    def _port_names(self):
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
            lines += netlist.dummy(f"DUMMY{index + 1}", self.device, self.w, self.l, self.fingers, self.stack,
                                   self.rail, self.body)
        return lines


def _ratio(ratio):
    if (not isinstance(ratio, (tuple, list)) or len(ratio) != 2
            or any(isinstance(part, bool) or not isinstance(part, int) or part < 1 for part in ratio)):
        raise ValueError(f"ratio: must be a pair of positive whole numbers such as (1, 2), got {ratio!r}")
    return tuple(ratio)


def _rail_apart(rail, taken):
    if rail in taken:
        raise ValueError(f"rail: {rail} is already a port of the cell ({', '.join(taken)})")


class Mirror(CentroidArray):
    """A current mirror of ratio (input units, output units); ports IN, OUT and the rail, and CASC with cascode.

    The cascode is the wide-swing kind: a second row of units stacked on the
    first, its gates on CASC, while every lower gate is on IN, the input
    cascode's drain. Each column's lower drain meets its cascode source by
    abutment of their rails.
    """

    def __init__(self, device: str, w: float, l: float, ratio: Tuple[int, int] = (1, 1), cascode: bool = False,
                 fingers: int = 1, dummies: int = 0, placement: str = "centroid", rail: Optional[str] = None,
                 ring: bool = True, layout: Optional[db.Layout] = None, name: Optional[str] = None):
        tech.mos_device(device)
        inputs, outputs = _ratio(ratio)
        self.ratio, self.cascode = (inputs, outputs), _flag(cascode, "cascode")
        self._setup(device, w, l, {"IN": inputs, "OUT": outputs}, placement, fingers, 1, dummies, rail, None,
                    ROW_SPACE, True)
        _rail_apart(self.rail, ("IN", "OUT", "CASC"))
        self.nets = {"IN.D": "IN", "IN.G": "IN", "IN.S": self.rail, "OUT.D": "OUT", "OUT.G": "IN",
                     "OUT.S": self.rail}
        self._draw(layout, name, ring)

    def _tokens(self):
        tokens = ["mirror", f"{self.ratio[0]}x{self.ratio[1]}"] + self._size_tokens()
        if self.cascode:
            tokens.append("cascode")
        if self.placement != "centroid":
            tokens.append(self.placement)
        if self.dummy_count:
            tokens.append(f"d{self.dummy_count}")
        return tokens + self._net_tokens()

    def _route(self):
        if self.cascode:
            self._cascode_row()
        else:
            super()._route()

    def _cascode_row(self):
        layout = self.cell.layout()
        upper = UnitRow(layout, self.device, self.w, self.l, self.order, self.fingers, 1, self.dummy_count,
                        self.rail, self.space)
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
        line_y = grid_centre(pads[0]).y
        riser = self.row.cell.bbox().left - 500
        _shapes(self.cell, "Metal2").insert(db.Box(riser - STUB // 2, line_y - GATE_LINE // 2,
                                                   max(pad.right for pad in pads), line_y + GATE_LINE // 2))
        for pad in pads:
            _cut(self.cell, "Via1", grid_centre(pad).x, line_y)

        tracks = Tracks(self.cell)
        tracks.stub("IN", riser, line_y, upward=True, via=False)
        for unit, placed in upper_units.items():
            for terminals in placed:
                gate, drain = grid_centre(terminals["G"][0]), terminals["D"][0]
                tracks.stub("CASC", gate.x, gate.y, upward=True)
                tracks.stub(unit, drain.right - RAIL_END, drain.center().y, upward=True)
        self._stubs(tracks, skip=("G", "D"))
        self.rows_box = self.row.cell.bbox() + upper.cell.bbox().transformed(shift)
        self.terminals = tracks.draw(self.rows_box.top, self.rows_box.bottom)
        self.pins.update(tracks.pins)

    @property
    def _port_names(self):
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
            lines += netlist.dummy(f"DUMMY{index + 1}", self.device, self.w, self.l, self.fingers, 1,
                                   self.rail, self.body)
        return lines


class DiffPair(CentroidArray):
    """A differential pair of units per side: gates INP and INN, drains DRAINP and DRAINN, sources on TAIL."""

    PORTS = ("INP", "INN", "DRAINP", "DRAINN", "TAIL")

    def __init__(self, device: str, w: float, l: float, units: int = 1, placement: str = "centroid",
                 fingers: int = 1, dummies: int = 0, rail: Optional[str] = None, ring: bool = True,
                 layout: Optional[db.Layout] = None, name: Optional[str] = None):
        tech.mos_device(device)
        devices._integer(units, "units", 1)
        self.side_units = units
        self._setup(device, w, l, {"P": units, "N": units}, placement, fingers, 1, dummies, rail, None,
                    ROW_SPACE, True)
        _rail_apart(self.rail, self.PORTS)
        self.nets = {"P.G": "INP", "N.G": "INN", "P.D": "DRAINP", "N.D": "DRAINN", "P.S": "TAIL", "N.S": "TAIL"}
        self._draw(layout, name, ring)

    def _tokens(self):
        tokens = ["diffpair", f"{self.side_units}x"] + self._size_tokens()
        if self.placement != "centroid":
            tokens.append(self.placement)
        if self.dummy_count:
            tokens.append(f"d{self.dummy_count}")
        return tokens + self._net_tokens()

    @property
    def _port_names(self):
        return list(self.PORTS) + [self.rail] + ([] if self.body == self.rail else [self.body])


class ResArray(Primitive):
    """rppd or rsil segments side by side, joined in series by Metal1 alternately at the top and the bottom.

    Terminals: PLUS (bottom head of the first segment), MINUS, the taps T1 ..
    Tn-1 between segments, and the dummies under dummy_net. Every dummy is
    shorted by a Metal1 strip from head to head. The body of every segment is
    the substrate, on body.
    """

    polarity = "n"

    def __init__(self, w: float = 0.5, l: float = 10.0, segments: int = 2, dummies: int = 0, device: str = "rppd",
                 dummy_net: str = "VSS", body: str = "VSS", space: Optional[float] = None, labels: bool = True,
                 ring: bool = True, layout: Optional[db.Layout] = None, name: Optional[str] = None):
        spec, _, _ = devices.check_resistor(device, w, l)
        devices._integer(segments, "segments", 1)
        devices._integer(dummies, "dummies", 0)
        self.dummy_net, self.body = names.net(dummy_net, "dummy_net"), names.net(body, "body")
        ends = ["PLUS", "MINUS"] + [f"T{index}" for index in range(1, segments)]
        for net, what in ((self.dummy_net, "dummy_net"), (self.body, "body")):
            if net in ends:
                raise ValueError(f"{what}: {net} is a terminal of the segments")
        least = spec.space
        space = least if space is None else names.number(space, "space")
        merged = spec.merged and spec.merged[0] - 1e-9 <= space <= spec.merged[1] + 1e-9
        if space < least - 1e-9 and not merged:
            if spec.merged:
                raise ValueError(f"space: {space} um is neither {least:.2f} um or more ({spec.space_rule}) nor "
                                 f"{spec.merged[0]:.2f} to {spec.merged[1]:.2f} um, where the EXTBlocks merge")
            raise ValueError(f"space: {space} um is under {least:.2f} um ({spec.space_rule})")
        gap = devices._on_grid(space, "space")
        self.device, self.w, self.l, self.segments, self.dummy_count = device, w, l, segments, dummies
        self.space, self.least_space, self.labels = space, least, _flag(labels, "labels")

        layout = _layout(layout)
        self._begin(layout, name, ring)
        segment = devices.resistor(layout, device, w, l)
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

        if self.labels:
            for net in self._port_names[:-1]:
                self._label(net, self.terminals[net][0])
            if dummies and not (self.body_ring and self.dummy_net == self.body):
                self._join_dummies(heads[:dummies] + heads[dummies + segments:])
        self._finish()

    def _label(self, net, box):
        route.label(self.cell, net, box)
        self.pins.setdefault(net, ("Metal1", box))

    def _join_dummies(self, dummies):
        """The dummies at both ends on one Metal2 line over the bottom heads, labelled as dummy_net."""
        heads = [placed["PLUS"][0] for placed in dummies]
        y = grid_centre(heads[0]).y
        left, right = grid_centre(heads[0]).x, grid_centre(heads[-1]).x
        _shapes(self.cell, "Metal2").insert(db.Box(left - JOIN_LINE // 2, y - JOIN_LINE // 2,
                                                   right + JOIN_LINE // 2, y + JOIN_LINE // 2))
        for head in heads:
            _cut(self.cell, "Via1", grid_centre(head).x, y)
        self._label(self.dummy_net, self.terminals[self.dummy_net][0])

    def _tokens(self):
        tokens = ["resarray", f"{self.segments}x", tech.resistor_device(self.device).tag,
                  f"w{names.size(self.w)}", f"l{names.size(self.l)}"]
        if self.dummy_count:
            tokens.append(f"d{self.dummy_count}")
        if self.dummy_net != "VSS":
            tokens += ["dummy", names.escaped(self.dummy_net)]
        if self.body != "VSS":
            tokens += ["body", names.escaped(self.body)]
        if abs(self.space - self.least_space) > 1e-9:
            tokens.append(f"sp{names.size(self.space)}")
        if not self.labels:
            tokens.append("unlabelled")
        return tokens

    @property
    def _port_names(self):
        taps = [f"T{index}" for index in range(1, self.segments)]
        return ["PLUS", *taps, "MINUS", self.body]

    def unfinished(self):
        if not self.labels:
            return ("labels", f"{self.cell.name} was drawn with labels=False, so LVS finds no ports; place it in a "
                              f"block that labels it")
        return super().unfinished()

    def device_lines(self):
        nodes = ["PLUS"] + [f"T{index}" for index in range(1, self.segments)] + ["MINUS"]
        lines = []
        for index in range(self.segments):
            lines += netlist.resistor(f"R{index + 1}", self.device, self.w, self.l, nodes[index], nodes[index + 1],
                                      self.body)
        for index in range(2 * self.dummy_count):
            lines += netlist.resistor(f"RDUMMY{index + 1}", self.device, self.w, self.l, self.dummy_net,
                                      self.dummy_net, self.body)
        return lines

    def port_list(self):
        ports = super().port_list()
        if self.dummy_count and self.dummy_net not in ports:
            ports.append(self.dummy_net)
        return ports

    def tie_ring(self, ring):
        """Drop each dummy strip on Metal1 to the ring's bottom side when they share a net."""
        if ring.net != self.dummy_net:
            return []
        bottom = ring.terminals[ring.net][0]
        shapes = _shapes(self.cell, "Metal1")
        return [(shapes, shapes.insert(db.Box(strip.left, bottom.top - 10, strip.right, strip.bottom + 10)))
                for strip in self.terminals.get(self.dummy_net, [])]


class GuardRing(Primitive):
    """A contacted ring around a box: kind "psub" (P+ tie to the substrate) or "nwell" (N+ tie in an NWell).

    The box is a klayout.db.Box in database units or a DBox in um. The
    nwell ring's NWell fills the ring, so PMOS wells inside merge with it.
    terminals[net] holds the four Metal1 sides (bottom, top, left, right);
    inner and outer are the ring's edges.
    """

    KINDS = ("psub", "nwell")

    def __init__(self, box: Union[db.Box, db.DBox], kind: str = "psub", net: str = "VSS",
                 clearance: float = RING_CLEARANCE, width: float = RING_WIDTH, label: bool = True,
                 layout: Optional[db.Layout] = None, name: Optional[str] = None):
        _, _, clear, ring = self.check(kind, net, clearance, width)
        if isinstance(box, db.DBox):
            box = box.to_itype(tech.DBU)
        if not isinstance(box, db.Box) or box.empty():
            raise ValueError(f"box: needs a non-empty klayout.db.Box or DBox, got {box!r}")
        _flag(label, "label")

        layout = self.owner = _layout(layout)
        self.rings, self.ring_specs, self.pins = [], [], {}
        self.kind, self.net, self.width, self.label = kind, net, width, label
        inner = db.Box(_down(box.left) - clear, _down(box.bottom) - clear, _up(box.right) + clear, _up(box.top) + clear)
        outer = inner.enlarged(ring, ring)
        self.inner, self.outer = inner, outer
        default = names.join(["ring", kind, names.escaped(net)]
                             + [f"{axis}{names.size(value * tech.DBU)}"
                                for axis, value in zip("xyxy", (inner.left, inner.bottom, inner.right, inner.top))]
                             + ([] if ring == tech.to_dbu(RING_WIDTH) else [f"rw{names.size(ring * tech.DBU)}"])
                             + ([] if label else ["unlabelled"]))
        self.cell, fresh = devices.new_cell(layout, name, default)
        paint = Painter(self.cell, fresh)

        sides = [
            db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            db.Box(outer.left, inner.top, outer.right, outer.top),
            db.Box(outer.left, inner.bottom, inner.left, inner.top),
            db.Box(inner.right, inner.bottom, outer.right, inner.top),
        ]
        self.terminals = {net: sides}
        if label:
            self.pins[net] = ("Metal1", sides[0])
        if not fresh:
            return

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

        if label:
            route.label(self.cell, net, sides[0])

    @classmethod
    def check(cls, kind, net, clearance, width):
        """(kind, net, clearance, width) with the last two in database units, or ValueError naming the parameter."""
        if kind not in cls.KINDS:
            raise ValueError(f"kind: {kind!r} is not one of {', '.join(cls.KINDS)}")
        names.net(net, "net")
        ring = devices._on_grid(width, "width")
        if ring < 2 * RULE["Cnt.c"] + devices.CONT:
            raise ValueError(f"width: {width} um is under the 0.30 um of one contact row")
        names.number(clearance, "clearance")
        if clearance < tech.RULES["TGO.b"]:
            raise ValueError(f"clearance: {clearance} um is under {tech.RULES['TGO.b']} um (TGO.b)")
        return kind, net, tech.snap(clearance), ring

    @classmethod
    def around(cls, drawn: Drawn, kind: str = "psub", net: str = "VSS", clearance: float = RING_CLEARANCE,
               width: float = RING_WIDTH, name: Optional[str] = None) -> "GuardRing":
        """A ring drawn into the primitive's own cell, around all of it, and joined to its net.

        A ring of the kind and net of the primitive's own body ring takes that
        ring's place, so the README's mirror keeps one psub ring.
        """
        spec = cls.check(kind, net, clearance, width)
        if name is not None:
            devices.free_name(drawn.layout, name)
        primitive = isinstance(drawn, Primitive) and not isinstance(drawn, GuardRing)
        if primitive:
            drawn.check_ring(kind, net)
        elif isinstance(drawn, Drawn) and drawn.device and kind == "nwell" \
                and (drawn.device in tech.RESISTOR_DEVICES or tech.mos_device(drawn.device).polarity == "n"):
            raise ValueError(f"kind: an nwell ring fills its inside with NWell, which would hold the {drawn.device}")

        replace = primitive and drawn.body_ring and drawn.ring_specs == [drawn._body_ring_spec()] \
            and spec[:2] == drawn._body_ring_spec()[:2]
        if primitive:
            specs = drawn.ring_specs[:-1] if replace else list(drawn.ring_specs)
            chosen = drawn._cell_name(specs + [spec])
            if chosen != drawn.cell.name:
                devices.free_name(drawn.layout, chosen)
            if replace:
                drawn._drop_body_ring()
        ring = cls(drawn.cell.bbox(), kind, net, clearance, width, label=False, layout=drawn.cell.layout(), name=name)
        instance = drawn.cell.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))

        # The label goes in the primitive's own cell, because LVS reads ports from the top cell only
        bottom = ring.terminals[net][0]
        parts = [(_shapes(drawn.cell, "Metal1.pin"), _shapes(drawn.cell, "Metal1.pin").insert(bottom)),
                 (_shapes(drawn.cell, "Metal1.text"),
                  _shapes(drawn.cell, "Metal1.text").insert(db.Text(net, db.Trans(bottom.center()))))]
        if primitive:
            parts += drawn.tie_ring(ring)
            drawn.rings.append(ring)
            drawn.ring_specs.append(spec)
            drawn._ring_parts.append((instance, parts))
            drawn.pins.setdefault(net, ("Metal1", bottom))
            if not drawn.given_name:
                drawn.cell.name = chosen
        return ring

    def unfinished(self):
        if not self.label:
            return ("label", f"{self.cell.name} was drawn with label=False, so LVS finds no port")
        return None

    @property
    def _port_names(self):
        return [self.net]

    def device_lines(self):
        return []


def _down(value):
    return value - value % 5


def _up(value):
    return value + (-value) % 5

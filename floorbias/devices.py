"""Our own drawing of sg13_hv_nmos, sg13_hv_pmos, rppd, rsil, ptap and ntap."""

from dataclasses import dataclass, field

import klayout.db as db

from . import names, tech

AREAS = ("Act.d", "pSD.k", "M1.d", "M2.d")
RULE = {name: round(value / tech.DBU) for name, value in tech.RULES.items() if name not in AREAS}

# Contacts
CONT = RULE["Cnt.a"]
CONT_PITCH = RULE["Cnt.a"] + RULE["Cnt.b"]
ARRAY_PITCH = RULE["Cnt.a"] + RULE["Cnt.b1"]

# MOS diffusions: contact to gate, contact, activ enclosure or the next gate
END_DIFFUSION = RULE["Cnt.c"] + CONT + RULE["Cnt.f"]
INNER_DIFFUSION = 2 * RULE["Cnt.f"] + CONT

# Rails and straps
BUS = 400
WIDE_SPACE = RULE["M1.e"]
GATE_BUS = 360
M2_BAR = 300
VIA = RULE["V1.a"]

# Via pads on the stack nodes stay this far under the top of their stripe,
# because their corners would otherwise come within M1.b of the gate pads.
VIA_CLEARANCE = 60


@dataclass
class Drawn:
    """A cell drawn into a layout, with its terminals.

    Terminals map a name to klayout.db.Box shapes on Metal1, in database
    units (1 nm) and in the cell's own coordinates. Sizes passed to the
    drawing functions are in um.
    """

    cell: db.Cell
    terminals: dict = field(default_factory=dict)
    device: str = None
    tie: str = None

    @property
    def bbox(self):
        return self.cell.bbox()

    @property
    def layout(self):
        return self.cell.layout()

    def place(self, parent, x=0, y=0, insert=True):
        """Instantiate in parent at (x, y) database units; returns the terminals moved there.

        insert=False only moves the terminals, for a parent drawn before.
        """
        trans = db.Trans(x, y)
        if insert:
            parent.insert(db.CellInstArray(self.cell.cell_index(), trans))
        return {name: [box.transformed(trans) for box in boxes] for name, boxes in self.terminals.items()}

    def terminals_um(self):
        return {name: [box.to_dtype(tech.DBU) for box in boxes] for name, boxes in self.terminals.items()}


class Painter:
    """Draws boxes into a cell. With draw=False it only gives the boxes back, for a cell drawn before."""

    def __init__(self, cell, draw=True):
        self.cell = cell
        self.layout = cell.layout()
        self.draw = draw

    def box(self, layer, left, bottom, right, top):
        box = db.Box(left, bottom, right, top)
        if self.draw:
            self.cell.shapes(self.layout.layer(*tech.LAYERS[layer])).insert(box)
        return box

    def contacts_in(self, left, bottom, right, top, pitch=CONT_PITCH):
        """A centred array of contacts inside the given box."""
        columns = max(1, (right - left + pitch - CONT) // pitch)
        rows = max(1, (top - bottom + pitch - CONT) // pitch)
        x0 = left + _half_grid(right - left - (columns - 1) * pitch - CONT)
        y0 = bottom + _half_grid(top - bottom - (rows - 1) * pitch - CONT)
        for i in range(columns):
            for j in range(rows):
                x, y = x0 + i * pitch, y0 + j * pitch
                self.box("Cont", x, y, x + CONT, y + CONT)

    def via1(self, x, y):
        half = VIA // 2
        return self.box("Via1", x - half, y - half, x + half, y + half)


def _half_grid(length):
    """Half of a length, rounded down to the 5 nm grid."""
    step = round(tech.GRID / tech.DBU)
    return (length // (2 * step)) * step


def new_cell(layout, name, default):
    """The cell to draw into and whether it is new.

    A default name is made from every drawing parameter, so a cell of that
    name already in the layout holds the same drawing and is used again. A
    name the caller gave must be new to the layout.
    """
    if name is None:
        cell = layout.cell(default)
        return (cell, False) if cell is not None else (layout.create_cell(default), True)
    return layout.create_cell(free_name(layout, name)), True


def free_name(layout, name):
    """The name, or ValueError where it is no cell name or the layout already holds a cell of that name."""
    names.net(name, "name")
    if layout.cell(name) is not None:
        raise ValueError(f"name: the layout already holds a cell {name}; place that one again, "
                         f"or give this one a name of its own")
    return name


def _integer(value, name, least=1):
    return names.whole(value, name, least)


def _within(value, low, high, name, device):
    names.number(value, name)
    if not low - 1e-9 <= value <= high + 1e-9:
        raise ValueError(f"{name}: {value} um is outside {low} to {high} um for {device}")


def _on_grid(value, name):
    names.number(value, name)
    try:
        return tech.to_dbu(value)
    except ValueError:
        raise ValueError(f"{name}: {value} um is not on the {tech.GRID} um grid") from None


def check_mos(device, w, l, fingers=1, stack=1):
    """Raise ValueError naming the parameter unless the device is inside the kit's range."""
    spec = tech.mos_device(device)
    names.number(w, "w")
    names.number(l, "l")
    _integer(fingers, "fingers")
    _integer(stack, "stack")
    _within(l, spec.l_min, spec.l_max, "l", device)
    _within(w / fingers, spec.w_min, spec.w_max, "w/fingers", device)
    return spec, _on_grid(w / fingers, "w/fingers"), _on_grid(l, "l")


def mos_name(device, w, l, fingers=1, stack=1, dummy=False):
    tokens = [tech.mos_device(device).tag, f"w{names.size(w)}", f"l{names.size(l)}", f"f{fingers}", f"s{stack}"]
    return names.join(tokens + (["dummy"] if dummy else []))


def chain(fingers, stack):
    """Diffusion nets from left to right: S, MIDk-1 .. MID1, D, MID1 .. S, and so on."""
    one = ["D"] + [f"MID{k}" for k in range(1, stack)] + ["S"]
    nets = list(reversed(one))
    for copy in range(1, fingers):
        nets += (one if copy % 2 else list(reversed(one)))[1:]
    return nets


def grid_centre(box):
    """The centre of a box, moved down onto the 5 nm grid where its width or height is an odd multiple of 5 nm."""
    centre = box.center()
    step = round(tech.GRID / tech.DBU)
    return db.Point(centre.x - centre.x % step, centre.y - centre.y % step)


def mos(layout, device, w, l, fingers=1, stack=1, name=None, tie=None):
    """An sg13_hv_nmos or sg13_hv_pmos of total width w in fingers, and stack devices in series.

    Source rail at the bottom, drain rail at the top, gate pads on the poly bus
    under the drain rail. The nodes between the devices of a stack are
    strapped on Metal2. With tie set to a net name every terminal is tied
    together, which makes a dummy.
    """
    spec, width, length = check_mos(device, w, l, fingers, stack)
    nets = chain(fingers, stack)
    gates = len(nets) - 1

    # Diffusion and gate columns
    columns, x = [], 0
    for index, net in enumerate(nets):
        edge = index in (0, gates)
        size = END_DIFFUSION if edge else INNER_DIFFUSION
        contact = x + (RULE["Cnt.c"] if index == 0 else RULE["Cnt.f"])
        columns.append((net, contact))
        x += size
        if index < gates:
            x += length
    active_width = x
    gate_lefts = [END_DIFFUSION + k * (length + INNER_DIFFUSION) for k in range(gates)]

    # Room for the Metal2 straps of the stack nodes
    straps = stack - 1 if fingers > 1 else 0
    strap_pitch = M2_BAR + RULE["M2.b"]
    via_pad = VIA + 2 * RULE["V1.c1"]
    stripe_low, stripe_high = RULE["Cnt.c"] - RULE["M1.c1"], width - RULE["Cnt.c"] + RULE["M1.c1"]
    needed = straps * via_pad + max(0, straps - 1) * (strap_pitch - via_pad) if straps else 0
    strap_high = stripe_high - VIA_CLEARANCE
    shortest = tech.snap(tech.RULES["M1.d"] / (CONT * tech.DBU))
    extra = max(0, needed - (strap_high - stripe_low), shortest - (stripe_high - stripe_low))

    source_top = stripe_low - extra - WIDE_SPACE
    source_bus = (source_top - BUS, source_top)
    gate_bus = (width + RULE["Gat.d"], width + RULE["Gat.d"] + GATE_BUS)
    drain_bus = (gate_bus[1] + WIDE_SPACE, gate_bus[1] + WIDE_SPACE + BUS)

    cell, fresh = new_cell(layout, name, mos_name(device, w, l, fingers, stack, dummy=bool(tie)))
    paint = Painter(cell, fresh)

    # Active and gates
    paint.box("Activ", 0, 0, active_width, width)
    for left in gate_lefts:
        paint.box("GatPoly", left, -RULE["Gat.c"], left + length, gate_bus[1])
    paint.box("GatPoly", gate_lefts[0], gate_bus[0], gate_lefts[-1] + length, gate_bus[1])

    # Diffusion contacts and stripes
    stripes = {}
    for net, left in columns:
        right = left + CONT
        paint.contacts_in(left, RULE["Cnt.c"], right, width - RULE["Cnt.c"])
        low, high = stripe_low, stripe_high
        if net.startswith("MID"):
            low -= extra
        if tie or net == "S":
            low = source_bus[1]
        if tie or net == "D":
            high = drain_bus[0]
        stripes.setdefault(net, []).append(paint.box("Metal1", left, low, right, high))

    # Gate pads, M1.b clear of the diffusion stripes
    pads = []
    if tie:
        pads.append(paint.box("Metal1", 0, gate_bus[0], active_width, gate_bus[1]))
    for left in gate_lefts:
        pad_left, pad_right = left + RULE["M1.b"] - RULE["Cnt.f"], left + length - RULE["M1.b"] + RULE["Cnt.f"]
        paint.contacts_in(pad_left, gate_bus[0] + RULE["Cnt.d"], pad_right, gate_bus[1] - RULE["Cnt.d"])
        if not tie:
            pads.append(paint.box("Metal1", pad_left, gate_bus[0], pad_right, gate_bus[1]))

    # Rails
    source = paint.box("Metal1", 0, source_bus[0], active_width, source_bus[1])
    drain = paint.box("Metal1", 0, drain_bus[0], active_width, drain_bus[1])

    # Stack nodes on Metal2
    if straps and not tie:
        y = (stripe_low - extra + strap_high) // 2 - needed // 2 + via_pad // 2
        y -= y % 5
        for k in range(1, stack):
            centres = [box.center().x for box in stripes[f"MID{k}"]]
            for centre in centres:
                paint.box("Metal1", centre - VIA // 2 - RULE["V1.c"], y - via_pad // 2,
                          centre + VIA // 2 + RULE["V1.c"], y + via_pad // 2)
                paint.via1(centre, y)
            end = VIA // 2 + RULE["M2.c1"]
            paint.box("Metal2", min(centres) - end, y - M2_BAR // 2, max(centres) + end, y + M2_BAR // 2)
            y += strap_pitch

    # Oxide, well and implant
    if spec.polarity == "p":
        well = tech.to_dbu(spec.well_enclosure)
        top = max(width + well, gate_bus[1] + RULE["TGO.c"])
        paint.box("NWell", -well, -well, active_width + well, top)
        if spec.thick_oxide:
            paint.box("ThickGateOx", -well, -well, active_width + well, top)
        implant = tech.to_dbu(spec.implant_enclosure)
        paint.box("pSD", -RULE["pSD.c"], -implant, active_width + RULE["pSD.c"], gate_bus[1] + RULE["pSD.c"])
    elif spec.thick_oxide:
        paint.box("ThickGateOx", -RULE["TGO.a"], -RULE["Gat.c"] - RULE["TGO.c"],
                  active_width + RULE["TGO.a"], gate_bus[1] + RULE["TGO.c"])

    terminals = {"D": [drain], "G": pads, "S": [source]}
    if not tie:
        for k in range(1, stack):
            terminals[f"MID{k}"] = stripes[f"MID{k}"]
    return Drawn(cell, terminals, device, tie)


def check_resistor(device, w, l):
    spec = tech.resistor_device(device)
    _within(w, spec.w_min, spec.w_max, "w", device)
    _within(l, spec.l_min, spec.l_max, "l", device)
    return spec, _on_grid(w, "w"), _on_grid(l, "l")


RPPD_HEAD = RULE["Rppd.c"] + CONT + RULE["Cnt.d"]
RSIL_HEAD = RULE["Rsil.b"] + CONT + RULE["Cnt.d"]


def resistor_name(device, w, l):
    return names.join([tech.resistor_device(device).tag, f"w{names.size(w)}", f"l{names.size(l)}"])


def resistor(layout, device, w, l, name=None):
    """One rppd or rsil segment, body along y from 0 to l; PLUS is the bottom head, MINUS the top."""
    check_resistor(device, w, l)
    return RESISTORS[device](layout, w, l, name)


def _segment(paint, width, length, head, gap):
    """Poly heads, the PolyRes body and contacts exactly gap beyond the body ends; returns PLUS and MINUS."""
    paint.box("GatPoly", 0, -head, width, 0)
    paint.box("GatPoly", 0, length, width, length + head)
    paint.box("PolyRes", 0, 0, width, length)
    low = -gap - CONT
    high = length + gap
    paint.contacts_in(RULE["Cnt.d"], low, width - RULE["Cnt.d"], low + CONT)
    paint.contacts_in(RULE["Cnt.d"], high, width - RULE["Cnt.d"], high + CONT)
    plus = paint.box("Metal1", 0, -head, width, low + CONT + RULE["Cnt.d"])
    minus = paint.box("Metal1", 0, high - RULE["Cnt.d"], width, length + head)
    return plus, minus


def rppd(layout, w, l, name=None):
    """One rppd segment, body along y from 0 to l; PLUS is the bottom head, MINUS the top."""
    _, width, length = check_resistor("rppd", w, l)
    cell, fresh = new_cell(layout, name, resistor_name("rppd", w, l))
    paint = Painter(cell, fresh)
    head = RPPD_HEAD

    # Poly at the heads only, as in the kit's PCell, and contacts exactly Rppd.c from the salicide block
    plus, minus = _segment(paint, width, length, head, RULE["Rppd.c"])
    paint.box("SalBlock", -RULE["Sal.c"], 0, width + RULE["Sal.c"], length)
    implant = head + RULE["Rppd.b"]
    paint.box("pSD", -RULE["Rppd.b"], -implant, width + RULE["Rppd.b"], length + implant)
    paint.box("EXTBlock", -RULE["Rppd.b"], -implant, width + RULE["Rppd.b"], length + implant)
    paint.box("EXTBlock", -RULE["Sal.c"], 0, width + RULE["Sal.c"], length)
    return Drawn(cell, {"PLUS": [plus], "MINUS": [minus]}, "rppd")


def rsil(layout, w, l, name=None):
    """One rsil segment, body along y from 0 to l; PLUS is the bottom head, MINUS the top."""
    _, width, length = check_resistor("rsil", w, l)
    cell, fresh = new_cell(layout, name, resistor_name("rsil", w, l))
    paint = Painter(cell, fresh)
    head = RSIL_HEAD

    # Salicided poly with no implant, RES over the body, and contacts exactly Rsil.b from RES
    plus, minus = _segment(paint, width, length, head, RULE["Rsil.b"])
    paint.box("RES", 0, 0, width, length)
    block = RULE["Rsil.e"]
    paint.box("EXTBlock", -block, -head - block, width + block, length + head + block)
    return Drawn(cell, {"PLUS": [plus], "MINUS": [minus]}, "rsil")


RESISTORS = {"rppd": rppd, "rsil": rsil}


def _check_tap(width, height):
    names.number(width, "width")
    names.number(height, "height")
    low = 2 * RULE["Cnt.c"] + CONT
    for value, name in ((width, "width"), (height, "height")):
        if _on_grid(value, name) < low:
            raise ValueError(f"{name}: {value} um is under {low * tech.DBU:.2f} um")
    if width * height < tech.RULES["Act.d"] - 1e-9:
        raise ValueError(f"width x height: {width * height:.4f} um2 is under the {tech.RULES['Act.d']} um2 of Act.d")
    return tech.to_dbu(width), tech.to_dbu(height)


def _tap(paint, left, bottom, right, top):
    paint.box("Activ", left, bottom, right, top)
    margin = RULE["Cnt.c"]
    paint.contacts_in(left + margin, bottom + margin, right - margin, top - margin, ARRAY_PITCH)
    return paint.box("Metal1", left, bottom, right, top)


def ptap(layout, width, height, name=None):
    """A substrate tie: P+ Activ with contacts under Metal1. Terminal TIE."""
    x, y = _check_tap(width, height)
    cell, fresh = new_cell(layout, name, names.join(["ptap", f"w{names.size(width)}", f"h{names.size(height)}"]))
    paint = Painter(cell, fresh)
    metal = _tap(paint, 0, 0, x, y)
    _implant_box(paint, 0, 0, x, y)
    return Drawn(cell, {"TIE": [metal]})


def ntap(layout, width, height, name=None):
    """An n-well tie: N+ Activ with contacts under Metal1, in its own NWell. Terminal TIE."""
    x, y = _check_tap(width, height)
    cell, fresh = new_cell(layout, name, names.join(["ntap", f"w{names.size(width)}", f"h{names.size(height)}"]))
    paint = Painter(cell, fresh)
    metal = _tap(paint, 0, 0, x, y)
    well = RULE["NW.e"]
    paint.box("NWell", -well, -well, x + well, y + well)
    return Drawn(cell, {"TIE": [metal]})


def _implant_box(paint, left, bottom, right, top):
    """pSD around P+ Activ, grown until it meets pSD.a and pSD.k."""
    least = tech.RULES["pSD.k"] / tech.DBU ** 2
    grow = RULE["pSD.c1"]
    while True:
        width, height = right - left + 2 * grow, top - bottom + 2 * grow
        if min(width, height) >= RULE["pSD.a"] and width * height >= least - 1e-6:
            break
        grow += 5
    return paint.box("pSD", left - grow, bottom - grow, right + grow, top + grow)

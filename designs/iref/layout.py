#!/usr/bin/env python3
"""Layout of the current reference iref, built from the floorbias primitives."""

import argparse
import os
import sys

import klayout.db as db

from floorbias import route, tech
from floorbias.devices import INNER_DIFFUSION, M2_BAR, RULE, grid_centre, mos
from floorbias.primitives import RING_WIDTH, TRACK, TRACK_GAP, TRACK_PITCH, CentroidArray, GuardRing, ResArray
from floorbias.route import M1_PAD, M2_PAD
from floorbias.rules.dummies import ROW_BREAK

# Device sizes, um, as in designs/iref/iref.sch
UNIT = {"w": 10, "l": 10, "fingers": 1, "stack": 2}
NMOS_UNITS = {"M2": 4, "IOUT": 1, "M1": 1, "IBN1": 1}
PMOS_UNITS = {"IBP0": 1, "M4": 1, "M3": 1, "IBP1": 1}
DUMMIES = 1
RS = {"w": 0.5, "l": 22.07, "segments": 8, "dummies": 1}
RSIL = {"w": 0.5, "l": 37.7, "segments": 15, "dummies": 1, "space": 0.36}
PULLDOWN = {"w": 0.3, "l": 10, "fingers": 1, "count": 16}
SENSE_CAP = {"w": 10, "l": 10, "fingers": 1}
COPY = {"w": 20, "l": 5, "fingers": 2}
INJECTOR = {"w": 0.3, "l": 10, "fingers": 1, "stack": 3}

# Channel tracks on Metal3 between the NMOS and PMOS rings, bottom to top
TRACKS = ["NG", "PG", "SN"]
SINKS = ["IOUT", "IBN1"]        # pins at the bottom edge
SOURCES = ["IBP0", "IBP1"]      # pins at the top edge, with VDD on Metal3

# Floorplan, um
SPACE = 1.0                 # between parts, and between a wire and the part it leaves
RING_CLEARANCE = 1.0
RING_ROOM = 2.0             # channel to the PMOS row, past the ring's clearance
LINE_INSET = 0.5            # gate lines from the row ends
RAIL_INSET = 1.0            # first via from a rail end
RAIL_VIA_PITCH = 8.0        # vias along the RS rails
FINGER = 0.4                # Metal1 fingers from rails down to a line
FINGER_INSET = 2.0
STUB_INSET = 3.0            # drain stubs from the rail end
RISER = 0.6                 # Metal1 from the cap's drain down to its source
OVERLAP = 0.01              # Metal1 joins
COPY_STUB_INSET = 1.0
INJECTOR_DRAIN_INSET = 0.4
INJECTOR_GATE_INSET = 0.3
LABEL = 1.15                # pin box along a track
LABEL_STEP = 8.0            # labels staggered along the tracks, so no text meets the next
LABEL_ROOM = 2.0            # track ends to the first stub
RING_GAP = 1.0              # between neighbouring rings
SECTION_GAP = 0.5           # rppd implant to the rsil EXTBlock, EXTB.c with room

PAD = (M2_PAD, M2_PAD)


def dbu(value):
    return tech.to_dbu(value)


class Block:
    """The top cell, with every Metal2 and Metal3 wire kept by net to catch shorts while drawing."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.cell = self.layout.create_cell(name)
        self.wires = {"Metal2": [], "Metal3": []}

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*tech.LAYERS[layer]))

    def claim(self, layer, box, net):
        space = RULE["M2.b"]
        for other, placed in self.wires[layer]:
            if other != net and placed.enlarged(space, space).overlaps(box):
                raise RuntimeError(f"{layer} of {net} at {box} meets {other} at {placed}")
        self.wires[layer].append((net, box))

    def box(self, layer, left, bottom, right, top, net=None):
        box = db.Box(left, bottom, right, top)
        if net is not None and layer in self.wires:
            self.claim(layer, box, net)
        self.shapes(layer).insert(box)
        return box

    def place(self, drawn, x, y, mirror=False):
        """Place a drawn cell at (x, y), mirrored about the x axis if asked; returns its terminals there."""
        trans = db.Trans(0, mirror, x, y)
        self.cell.insert(db.CellInstArray(drawn.cell.cell_index(), trans))
        return {name: [box.transformed(trans) for box in boxes] for name, boxes in drawn.terminals.items()}

    def vertical(self, layer, x, y0, y1, net, width=M2_BAR):
        box = route.strap(self.cell, layer, db.Point(x, y0), db.Point(x, y1), width)
        self.claim(layer, box, net)
        return box

    def horizontal(self, layer, y, x0, x1, net, width=M2_BAR):
        box = route.strap(self.cell, layer, db.Point(x0, y), db.Point(x1, y), width)
        self.claim(layer, box, net)
        return box

    def via1(self, x, y, net, m1=True):
        *_, metal2 = route.via(self.cell, "Via1", db.Point(x, y), (M1_PAD, M1_PAD) if m1 else None, PAD)
        self.claim("Metal2", metal2, net)

    def via2(self, x, y, net):
        metal2, metal3 = route.via(self.cell, "Via2", db.Point(x, y), PAD, PAD)
        self.claim("Metal2", metal2, net)
        self.claim("Metal3", metal3, net)

    def label(self, net, box, layer, pin=True):
        route.label(self.cell, net, box, layer, pin)


def row_units(array, trans):
    units = {name: [{key: [box.transformed(trans) for box in boxes] for key, boxes in unit.items()}
                    for unit in placed] for name, placed in array.units.items()}
    dummies = [{key: [box.transformed(trans) for box in boxes] for key, boxes in unit.items()}
               for unit in array.dummies]
    return units, dummies


def nmos_row(block):
    array = CentroidArray("sg13_hv_nmos", units=NMOS_UNITS, placement="centroid", dummies=DUMMIES, route=False,
                          ring=False, layout=block.layout, name="nmos_core", **UNIT)
    block.cell.insert(db.CellInstArray(array.cell.cell_index(), db.Trans()))
    units, dummies = row_units(array, db.Trans())
    first = units["M1"][0]
    return {
        "box": array.bbox, "units": units, "dummies": dummies,
        "source_y": first["S"][0].center().y, "drain_y": first["D"][0].center().y,
        "gate_y": grid_centre(first["G"][0]).y,
    }


def nmos_lines(block, row):
    """NG over the gate pads, RS over the M2 source rails, and every other source down to a VSS line."""
    box, units = row["box"], row["units"]
    inset = dbu(LINE_INSET)
    block.horizontal("Metal2", row["gate_y"], box.left + inset, box.right - inset, "NG")
    for placed in units.values():
        for unit in placed:
            for pad in unit["G"]:
                block.via1(grid_centre(pad).x, row["gate_y"], "NG", m1=False)

    rails = [unit["S"][0] for unit in units["M2"]]
    left = min(rail.left for rail in rails) + dbu(RAIL_INSET)
    right = max(rail.right for rail in rails) - dbu(RAIL_INSET)
    line = block.horizontal("Metal2", row["source_y"], left, right, "RS")
    for rail in rails:
        for x in range(rail.left + dbu(RAIL_INSET), rail.right - dbu(LINE_INSET), dbu(RAIL_VIA_PITCH)):
            block.via1(x, row["source_y"], "RS", m1=False)
    half = M2_BAR // 2
    block.label("RS", db.Box(left - half, line.bottom, left + half, line.top), "Metal2", pin=False)

    vss_y = box.bottom - dbu(SPACE) - TRACK // 2
    vss_rails = [unit["S"][0] for name in NMOS_UNITS if name != "M2" for unit in units[name]]
    vss_rails += [dummy["S"][0] for dummy in row["dummies"]]
    finger, inset = dbu(FINGER) // 2, dbu(FINGER_INSET)
    for rail in vss_rails:
        for x in (rail.left + inset, tech.snap(rail.center().x * tech.DBU), rail.right - inset):
            block.box("Metal1", x - finger, vss_y, x + finger, rail.bottom)
            block.via1(x, vss_y, "VSS")
    row.update(vss_y=vss_y, vss_left=min(rail.left for rail in vss_rails), rs_right=right)


def pulldown(block, row):
    """The chain folded into strips under the row; each strip's drain rail is the source rail of the one above."""
    size = {key: PULLDOWN[key] for key in ("w", "l", "fingers")}
    count = PULLDOWN["count"]
    fit = (row["box"].width() - 4 * dbu(SPACE)) // (dbu(PULLDOWN["l"]) + INNER_DIFFUSION)
    strips = -(-count // fit)
    lengths = [count // strips + (index < count % strips) for index in range(strips)]
    placed, above, oxide = [], None, db.Region()
    oxide_layer = block.layout.layer(*tech.LAYERS["ThickGateOx"])
    for index, length in enumerate(lengths):
        strip = mos(block.layout, "sg13_hv_nmos", stack=length, name=f"startup_pulldown_{index}", **size)
        x = row["box"].left + 2 * dbu(SPACE) - strip.bbox.left
        if above is None:
            y = row["vss_y"] - TRACK // 2 - 2 * dbu(SPACE) - strip.bbox.top
        else:
            y = above.bottom - strip.terminals["D"][0].bottom
        terminals = block.place(strip, x, y)
        placed.append(terminals)
        oxide += db.Region(strip.cell.bbox(oxide_layer).transformed(db.Trans(x, y)))
        above = terminals["S"][0]
    joined = oxide.bbox()
    block.box("ThickGateOx", joined.left, joined.bottom, joined.right, joined.top)
    return {"drain": placed[0]["D"][0], "gates": [terminals["G"][0] for terminals in placed],
            "source": placed[-1]["S"][0], "bottom": y + strip.bbox.bottom, "right": joined.right}


def startup_corridor(block, row, chain):
    """SN and VDD left of the row, from the pull-down up to the channel."""
    sn_x = row["box"].left - 2 * dbu(SPACE)
    vdd_x = sn_x - 2 * dbu(SPACE)
    drain = chain["drain"]
    start = drain.left + dbu(SPACE)
    block.via1(start, drain.center().y, "SN", m1=False)
    block.horizontal("Metal2", drain.center().y, start, sn_x, "SN")
    for gate in chain["gates"]:
        centre = grid_centre(gate)
        block.via1(centre.x, centre.y, "VDD", m1=False)
        block.horizontal("Metal2", centre.y, vdd_x, centre.x, "VDD")
    lowest = min(grid_centre(gate).y for gate in chain["gates"])
    return {"SN": (sn_x, drain.center().y), "VDD": (vdd_x, lowest), "left": vdd_x - 2 * dbu(SPACE)}


def psub_ring(block, row, chain, corridor):
    region = db.Box(corridor["left"], chain["bottom"], max(row["box"].right, chain["right"]), row["box"].top)
    ring = GuardRing(region, kind="psub", net="VSS", clearance=RING_CLEARANCE, label=False, layout=block.layout,
                     name="ring_psub")
    bottom, top, _, right = ring.place(block.cell)["VSS"]
    overlap = dbu(OVERLAP)
    block.box("Metal1", chain["source"].left, bottom.top - overlap, chain["source"].right,
              chain["source"].bottom + overlap)
    x = grid_centre(right).x
    block.horizontal("Metal2", row["vss_y"], row["vss_left"], x, "VSS", TRACK)
    block.via1(x, row["vss_y"], "VSS", m1=False)
    block.label("VSS", bottom, "Metal1")
    return ring.outer


class Channel:
    """Metal3 tracks between the rings, reached by Metal2 stubs that end in a Via2 on their net's track."""

    def __init__(self, block, bottom):
        self.block = block
        self.y = {net: bottom + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
        self.top = self.y[TRACKS[-1]] + TRACK // 2
        self.reach = {net: [] for net in TRACKS}

    def stub(self, x, y, net, via=True):
        if via:
            self.block.via1(x, y, net, m1=False)
        self.block.vertical("Metal2", x, y, self.y[net], net)
        self.block.via2(x, self.y[net], net)
        self.reach[net].append(x)


def nmos_stubs(channel, row, corridor):
    """PG and NG drains of the row up to the channel; M1's drain joins NG on the way."""
    inset = dbu(STUB_INSET)
    for unit in row["units"]["M2"]:
        channel.stub(unit["D"][0].left + inset, row["drain_y"], "PG")
    x = row["units"]["M1"][0]["D"][0].left + inset
    channel.block.via1(x, row["drain_y"], "NG", m1=False)
    channel.stub(x, row["gate_y"], "NG", via=False)
    channel.stub(*corridor["SN"], "SN", via=False)
    return [(net, unit["D"][0].left + inset, row["drain_y"]) for net in SINKS for unit in row["units"][net]]


def pmos_row(block, channel, left):
    """The PMOS row with the start-up copy and injector, turned over so the drain rails face the channel."""
    array = CentroidArray("sg13_hv_pmos", units=PMOS_UNITS, placement="interdigitated", dummies=DUMMIES,
                          route=False, ring=False, layout=block.layout, name="pmos_core", **UNIT)
    copy = mos(block.layout, "sg13_hv_pmos", name="startup_copy", **COPY)
    injector = mos(block.layout, "sg13_hv_pmos", name="startup_injector", **INJECTOR)
    box = array.bbox
    bottom = channel.top + 2 * TRACK_GAP + dbu(RING_CLEARANCE) + dbu(RING_ROOM)
    y = bottom + box.top
    x = left + RULE["NW.e"] + dbu(RING_WIDTH) + dbu(RING_CLEARANCE) - box.left
    trans = db.Trans(0, True, x, y)
    block.cell.insert(db.CellInstArray(array.cell.cell_index(), trans))
    units, dummies = row_units(array, trans)
    source_top = y - box.bottom

    # Injector first, then the copy. A copy drawn like a unit within ROW_BREAK pitches of the
    # row's end would count as one more unit of the row in the dummy rule.
    injector_x = x + box.right + 3 * dbu(SPACE) - injector.bbox.left
    injector_terms = block.place(injector, injector_x, source_top + injector.bbox.bottom, mirror=True)
    last = x + (len(array.order) + 2 * DUMMIES - 1) * array.pitch
    copy_x = max(injector_x + injector.bbox.right + 3 * dbu(SPACE) - copy.bbox.left,
                 last + tech.snap(ROW_BREAK * array.pitch * tech.DBU) + dbu(SPACE))
    copy_terms = block.place(copy, copy_x, y, mirror=True)

    # PG over the gate pads of the row
    gate_y = grid_centre(units["M4"][0]["G"][0]).y
    drain_y = units["M4"][0]["D"][0].center().y
    pads = [pad for placed in units.values() for unit in placed for pad in unit["G"]]
    right = max(pad.right for pad in pads) - M2_BAR
    block.horizontal("Metal2", gate_y, x + box.left + dbu(LINE_INSET), right, "PG")
    for pad in pads:
        block.via1(grid_centre(pad).x, gate_y, "PG", m1=False)

    # Drains down to the channel; M4's drain joins PG on the way
    inset = dbu(STUB_INSET)
    for unit in units["M3"]:
        channel.stub(unit["D"][0].right - inset, drain_y, "NG")
    m4 = units["M4"][0]["D"][0].right - inset
    block.via1(m4, drain_y, "PG", m1=False)
    channel.stub(m4, gate_y, "PG", via=False)
    drain, gate = copy_terms["D"][0], grid_centre(copy_terms["G"][0])
    channel.stub(drain.right - dbu(COPY_STUB_INSET), drain.center().y, "SN")
    channel.stub(gate.x, gate.y, "PG")
    drain, gate = injector_terms["D"][0], injector_terms["G"][0]
    channel.stub(drain.left + dbu(INJECTOR_DRAIN_INSET), drain.center().y, "NG")
    channel.stub(gate.right - dbu(INJECTOR_GATE_INSET), grid_centre(gate).y, "SN")

    sources = [unit["S"][0] for placed in units.values() for unit in placed]
    sources += [dummy["S"][0] for dummy in dummies] + [copy_terms["S"][0], injector_terms["S"][0]]
    region = db.Box(x + box.left, bottom, copy_x + copy.bbox.right, source_top)
    exits = [(net, unit["D"][0].right - inset, drain_y) for net in SOURCES for unit in units[net]]
    return {"region": region, "sources": sources, "exits": exits}


def nwell_ring(block, prow, corridor):
    """The ring around the PMOS row, fed from VDD in the corridor, which crosses the channel on Metal2."""
    ring = GuardRing(prow["region"], kind="nwell", net="VDD", clearance=RING_CLEARANCE, label=False,
                     layout=block.layout, name="ring_nwell")
    bottom, top, _, _ = ring.place(block.cell)["VDD"]
    overlap = dbu(OVERLAP)
    for box in prow["sources"]:
        block.box("Metal1", box.left, box.top - overlap, box.right, top.bottom + overlap)
    x, y = corridor["VDD"]
    block.vertical("Metal2", x, y, bottom.center().y, "VDD")
    block.via1(x, bottom.center().y, "VDD", m1=False)
    block.label("VDD", top, "Metal1")
    return ring.outer, ("VDD", x, top.center().y)


def cap_ring(block, channel, prow, nwell, psub):
    """The sense cap in a psub ring of its own right of the PMOS ring, turned over so its gate pads face SN."""
    margin = dbu(RING_CLEARANCE) + dbu(RING_WIDTH)
    left = nwell.right + RULE["NW.e"] + 2 * dbu(SPACE) + margin
    bottom = prow["region"].bottom

    cap = mos(block.layout, "sg13_hv_nmos", name="startup_cap", **SENSE_CAP)
    cap_terms = block.place(cap, left - cap.bbox.left, bottom + cap.bbox.top, mirror=True)
    drain, source = cap_terms["D"][0], cap_terms["S"][0]
    riser = drain.right + dbu(FINGER)
    overlap = dbu(OVERLAP)
    block.box("Metal1", riser, min(drain.bottom, source.bottom), riser + dbu(RISER), max(drain.top, source.top))
    for rail in (drain, source):
        block.box("Metal1", rail.right - overlap, rail.bottom, riser + overlap, rail.top)
    gate = grid_centre(cap_terms["G"][-1])
    channel.stub(gate.x, gate.y, "SN")

    region = db.Box(left, bottom, riser + dbu(RISER), bottom + cap.bbox.height())
    ring = GuardRing(region, kind="psub", net="VSS", clearance=RING_CLEARANCE, label=False, layout=block.layout,
                     name="ring_psub_cap")
    ring_bottom = ring.place(block.cell)["VSS"][0]
    lower = min(drain, source, key=lambda rail: rail.bottom)
    block.box("Metal1", lower.left, ring_bottom.top - overlap, lower.right, lower.bottom + overlap)

    # Joined to the NMOS ring on Metal1 across the channel, which holds no Metal1
    strap = ring.outer.left + dbu(SPACE)
    if strap + dbu(FINGER) <= psub.right:
        block.box("Metal1", strap, psub.top - overlap, strap + dbu(FINGER), ring_bottom.bottom + overlap)
        return

    # A short NMOS row leaves nothing under the cap ring. The strap then runs left just below the PMOS ring and
    # drops onto the top right corner of the NMOS ring.
    jog_top = nwell.bottom - dbu(SPACE)
    jog_bottom = jog_top - dbu(FINGER)
    drop = psub.right - dbu(SPACE) - dbu(FINGER)
    block.box("Metal1", strap, jog_bottom, strap + dbu(FINGER), ring_bottom.bottom + overlap)
    block.box("Metal1", drop, jog_bottom, strap + dbu(FINGER), jog_top)
    block.box("Metal1", drop, psub.top - overlap, drop + dbu(FINGER), jog_top)


def rs_column(block, row, psub):
    """Rs upright in its own psub ring right of the NMOS ring.

    The rppd segments sit with PLUS level with the RS line. The rsil segments
    of the VSS end stand to their right from the bottom of the NMOS ring up,
    so their length can take most of the block's height.
    """
    margin = dbu(RING_CLEARANCE) + dbu(RING_WIDTH)
    array = ResArray(RS["w"], RS["l"], RS["segments"], dummies=RS["dummies"], dummy_net="VSS", labels=False,
                     ring=False, layout=block.layout, name="rs_array")
    plus = grid_centre(array.terminals["PLUS"][0])
    x = psub.right + dbu(RING_GAP) + margin - array.bbox.left
    y = row["source_y"] - plus.y
    rs_terms = block.place(array, x, y)
    plus, minus = rs_terms["PLUS"][0], rs_terms["MINUS"][0]
    centre = grid_centre(plus)
    block.via1(centre.x, centre.y, "RS", m1=False)
    block.horizontal("Metal2", row["source_y"], row["rs_right"], centre.x, "RS")

    # rsil section, joined on Metal2 over the dummies between the two
    section = ResArray(RSIL["w"], RSIL["l"], RSIL["segments"], dummies=RSIL["dummies"], device="rsil",
                       space=RSIL["space"], dummy_net="VSS", labels=False, ring=False, layout=block.layout,
                       name="rs_rsil")
    gap = x + array.bbox.right + dbu(SECTION_GAP)
    section_x = gap - section.bbox.left
    section_y = psub.bottom + margin - section.bbox.bottom
    rsil_terms = block.place(section, section_x, section_y)
    start, end = grid_centre(minus), grid_centre(rsil_terms["PLUS"][0])
    jog = gap - dbu(SECTION_GAP) // 2
    jog -= jog % 5
    block.via1(start.x, start.y, "RSIL", m1=False)
    block.via1(end.x, end.y, "RSIL", m1=False)
    block.horizontal("Metal2", start.y, start.x, jog, "RSIL")
    block.vertical("Metal2", jog, end.y, start.y, "RSIL")
    block.horizontal("Metal2", end.y, jog, end.x, "RSIL")
    last = rsil_terms["MINUS"][0]
    right_dummy = max(rsil_terms["VSS"], key=lambda box: box.left)
    block.box("Metal1", last.left, last.bottom, right_dummy.right, last.top)

    region = array.bbox.transformed(db.Trans(x, y)) + section.bbox.transformed(db.Trans(section_x, section_y))
    ring = GuardRing(region, kind="psub", net="VSS", clearance=RING_CLEARANCE, label=False, layout=block.layout,
                     name="ring_psub_rs")
    ring_bottom, _, ring_left, _ = ring.place(block.cell)["VSS"]
    overlap = dbu(OVERLAP)
    for box in rs_terms["VSS"] + rsil_terms["VSS"]:
        block.box("Metal1", box.left, ring_bottom.top - overlap, box.right, box.bottom + overlap)

    # Joined to the NMOS ring on Metal1 across the gap, below the RS line
    join = max(ring_bottom.top, psub.bottom) + dbu(SPACE)
    block.box("Metal1", psub.right - overlap, join, ring_left.left + overlap, join + dbu(FINGER))


def port_tracks(block, channel):
    """Each track from its first stub to its last, labelled near its left end.

    The labels step along the tracks, one LABEL_STEP apart, because the
    tracks lie closer than the text is tall in the picture.
    """
    left = min(x for xs in channel.reach.values() for x in xs) - dbu(LABEL_ROOM)
    for index, net in enumerate(TRACKS):
        xs = channel.reach[net]
        tag_left = left + index * dbu(LABEL_STEP)
        track = block.horizontal("Metal3", channel.y[net], min(min(xs), tag_left), max(xs + [tag_left + dbu(LABEL)]),
                                 net, TRACK)
        tag = db.Box(tag_left, track.bottom, tag_left + dbu(LABEL), track.top)
        block.label(net, tag, "Metal3", pin=False)


def edge_pins(block, exits):
    """Sinks leave on Metal3 at the bottom edge and sources at the top edge, each with its pin there."""
    edge = block.cell.bbox()
    half, label = TRACK // 2, dbu(LABEL)
    for net, x, y in exits:
        block.via1(x, y, net, m1=False)
        block.via2(x, y, net)
        if net in SINKS:
            wire = block.box("Metal3", x - half, edge.bottom, x + half, y + half, net)
            tag = db.Box(wire.left, wire.bottom, wire.right, min(wire.top, wire.bottom + label))
        else:
            wire = block.box("Metal3", x - half, y - half, x + half, edge.top, net)
            tag = db.Box(wire.left, max(wire.bottom, wire.top - label), wire.right, wire.top)
        block.label(net, tag, "Metal3")


def build(path):
    block = Block("iref")

    row = nmos_row(block)
    nmos_lines(block, row)
    chain = pulldown(block, row)
    corridor = startup_corridor(block, row, chain)
    psub = psub_ring(block, row, chain, corridor)

    channel = Channel(block, psub.top + 2 * TRACK_GAP)
    exits = nmos_stubs(channel, row, corridor)
    prow = pmos_row(block, channel, psub.left)
    exits += prow["exits"]
    nwell, tap = nwell_ring(block, prow, corridor)
    exits.append(tap)
    cap_ring(block, channel, prow, nwell, psub)
    rs_column(block, row, psub)
    port_tracks(block, channel)
    edge_pins(block, exits)

    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    temporary = path + ".part.gds"
    block.layout.write(temporary)
    os.replace(temporary, path)
    area = block.cell.bbox().to_dtype(tech.DBU)
    print(f"iref: {area.width():.2f} x {area.height():.2f} um = {area.width() * area.height():.0f} um2")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the layout of the current reference.")
    parser.add_argument("out", nargs="?", default="build/gds/iref.gds")
    args = parser.parse_args(argv)
    build(args.out)


if __name__ == "__main__":
    sys.exit(main())

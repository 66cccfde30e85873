#!/usr/bin/env python3
"""Layout of the current reference iref, built from the floorbias primitives."""

import argparse
import os
import sys

import klayout.db as db

from floorbias import route, tech
from floorbias.devices import RULE, VIA, mos
from floorbias.primitives import CentroidArray, GuardRing, ResArray

# Device sizes, um, as in designs/iref/iref.sch
UNIT = {"w": 20, "l": 10, "fingers": 2, "stack": 2}
NMOS_UNITS = {"M2": 4, "IOUT": 1, "M1": 1, "IBN1": 1}
PMOS_UNITS = {"IBP0": 1, "M4": 1, "M3": 1, "IBP1": 1}
DUMMIES = 1
RS = {"w": 0.5, "l": 18.93, "segments": 8, "dummies": 1}
PULLDOWN = {"w": 0.3, "l": 10, "fingers": 1, "count": 104, "strips": 3}
SENSE_CAP = {"w": 20, "l": 10, "fingers": 2}
COPY = {"w": 10, "l": 10, "fingers": 1}
INJECTOR = {"w": 4, "l": 1, "fingers": 1}

# Channel tracks on Metal3 between the NMOS and PMOS rows, bottom to top
TRACKS = ["IOUT", "IBN1", "NG", "PG", "SN", "VDD", "IBP0", "IBP1"]
PORTS = ["VDD", "VSS", "IOUT", "IBN1", "IBP0", "IBP1"]

# Wiring, database units
WIRE = 300
TRACK_WIDTH = 400
TRACK_PITCH = 1000
GAP = 1000
RING_CLEARANCE = 1.0

VIA_PAD = VIA + 2 * 50
PAD = (VIA_PAD, VIA_PAD)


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

    def place(self, child, x, y, mirror=False):
        trans = db.Trans(0, mirror, x, y)
        self.cell.insert(db.CellInstArray(child.cell_index(), trans))
        return trans

    def vertical(self, layer, x, y0, y1, net, width=WIRE):
        box = route.strap(self.cell, layer, db.Point(x, y0), db.Point(x, y1), width)
        self.claim(layer, box, net)
        return box

    def horizontal(self, layer, y, x0, x1, net, width=WIRE):
        box = route.strap(self.cell, layer, db.Point(x0, y), db.Point(x1, y), width)
        self.claim(layer, box, net)
        return box

    def via1(self, x, y, net, m1=True):
        *_, metal2 = route.via(self.cell, "Via1", db.Point(x, y), PAD if m1 else None, PAD)
        self.claim("Metal2", metal2, net)

    def via2(self, x, y, net):
        metal2, metal3 = route.via(self.cell, "Via2", db.Point(x, y), PAD, PAD)
        self.claim("Metal2", metal2, net)
        self.claim("Metal3", metal3, net)

    def label(self, net, box, layer, pin=True):
        route.label(self.cell, net, box, layer, pin)


def moved(terminals, trans):
    return {name: [box.transformed(trans) for box in boxes] for name, boxes in terminals.items()}


def grid(value):
    return value - value % 5


def build(path):
    block = Block("iref")
    layout = block.layout

    # NMOS core row at the origin
    nrow = CentroidArray("sg13_hv_nmos", units=NMOS_UNITS, placement="centroid", dummies=DUMMIES, route=False,
                         ring=False, layout=layout, name="nmos_core", **UNIT)
    block.place(nrow.cell, 0, 0)
    nunits = nrow.units
    nbox = nrow.bbox
    source_y = nunits["M1"][0]["S"][0].center().y
    drain_y = nunits["M1"][0]["D"][0].center().y
    gate_y = nunits["M1"][0]["G"][0].center().y

    # NMOS gate line over the poly bus, all live units
    block.horizontal("Metal2", gate_y, nbox.left + 500, nbox.right - 500, "NG")
    for units in nunits.values():
        for unit in units:
            for pad in unit["G"]:
                block.via1(pad.center().x, gate_y, "NG", m1=False)

    # RS line over the source rails, VSS line under them
    rs_units = [unit["S"][0] for unit in nunits["M2"]]
    vss_y = nbox.bottom - GAP - TRACK_WIDTH // 2
    rs_left = min(box.left for box in rs_units) + 1000
    rs_right_end = max(box.right for box in rs_units) - 1000
    rs_line = block.horizontal("Metal2", source_y, rs_left, rs_right_end, "RS")
    for rail in rs_units:
        for x in range(rail.left + 1000, rail.right - 500, 8000):
            block.via1(x, source_y, "RS", m1=False)
    block.label("RS", db.Box(rs_left - 150, rs_line.bottom, rs_left + 150, rs_line.top), "Metal2", pin=False)

    vss_rails = [unit["S"][0] for name in ("M1", "IOUT", "IBN1") for unit in nunits[name]]
    vss_rails += [dummy["S"][0] for dummy in nrow.dummies]
    for rail in vss_rails:
        for x in (rail.left + 2000, rail.center().x, rail.right - 2000):
            block.box("Metal1", x - 200, vss_y, x + 200, rail.bottom)
            block.via1(x, vss_y, "VSS")

    # Pull-down chain folded into strips under the row; each strip's drain rail is the source rail of the one above
    counts = [PULLDOWN["count"] // PULLDOWN["strips"] + (k < PULLDOWN["count"] % PULLDOWN["strips"])
              for k in range(PULLDOWN["strips"])]
    size = {key: PULLDOWN[key] for key in ("w", "l", "fingers")}
    strips, above, oxide = [], None, db.Region()
    for index, count in enumerate(counts):
        strip = mos(layout, "sg13_hv_nmos", stack=count, name=f"startup_pulldown_{index}", **size)
        strip_box = strip.bbox
        x = grid(nbox.left + 2 * GAP - strip_box.left)
        if above is None:
            y = vss_y - TRACK_WIDTH // 2 - 2 * GAP - strip_box.top
        else:
            y = above.bottom - strip.terminals["D"][0].bottom
        trans = block.place(strip.cell, x, y)
        strips.append(moved(strip.terminals, trans))
        oxide += db.Region(strip.cell.bbox(layout.layer(*tech.LAYERS["ThickGateOx"])).transformed(trans))
        above = strips[-1]["S"][0]
    bottom = y + strip_box.bottom
    oxide_box = oxide.bbox()
    block.box("ThickGateOx", oxide_box.left, oxide_box.bottom, oxide_box.right, oxide_box.top)
    pd_drain = strips[0]["D"][0]
    pd_gates = [terms["G"][-1] for terms in strips]

    # Right column: Rs array turned over so both ends of the chain lie at its top, then the sense cap
    column_bottom = bottom
    rs = ResArray(RS["w"], RS["l"], RS["segments"], dummies=RS["dummies"], dummy_net="VSS", labels=False,
                  ring=False, layout=layout, name="rs_array")
    rs_box = rs.bbox
    rs_x = grid(nbox.right + 3 * GAP - rs_box.left)
    rs_trans = block.place(rs.cell, rs_x, column_bottom + rs_box.top, mirror=True)
    rs_terms = moved(rs.terminals, rs_trans)
    column_top = column_bottom + rs_box.height()

    cap = mos(layout, "sg13_hv_nmos", name="startup_cap", **SENSE_CAP)
    cap_box = cap.bbox
    cap_x = grid(rs_x + rs_box.right + 3 * GAP - cap_box.left)
    cap_trans = block.place(cap.cell, cap_x, column_bottom - cap_box.bottom)
    cap_terms = moved(cap.terminals, cap_trans)
    cap_drain, cap_source = cap_terms["D"][0], cap_terms["S"][0]

    # Cap drain rail down to its source rail on Metal1, beside the active
    riser = cap_drain.right + 400
    block.box("Metal1", riser, cap_source.bottom, riser + 600, cap_drain.top)
    for rail in (cap_drain, cap_source):
        block.box("Metal1", rail.right - 10, rail.bottom, riser + 10, rail.top)

    # Corridor beside the cap: SN and VDD up to the channel
    sn_x = riser + 600 + 2 * GAP
    vdd_x = sn_x + 2 * GAP
    block.via1(pd_drain.right - 1000, pd_drain.center().y, "SN", m1=False)
    block.horizontal("Metal2", pd_drain.center().y, pd_drain.right - 1000, sn_x, "SN")
    for gate in pd_gates:
        block.via1(gate.center().x, gate.center().y, "VDD", m1=False)
        block.horizontal("Metal2", gate.center().y, gate.center().x, vdd_x, "VDD")
    cap_gate = cap_terms["G"][-1]
    block.via1(cap_gate.center().x, cap_gate.center().y, "SN", m1=False)
    block.horizontal("Metal2", cap_gate.center().y, cap_gate.center().x, sn_x, "SN")

    # Rs: PLUS down to the RS line, MINUS onto the next dummy, dummies down to the ring
    plus, minus = rs_terms["PLUS"][0], rs_terms["MINUS"][0]
    block.via1(plus.center().x, plus.center().y, "RS", m1=False)
    block.vertical("Metal2", plus.center().x, plus.center().y, source_y, "RS")
    block.horizontal("Metal2", source_y, rs_right_end, plus.center().x, "RS")
    right_dummy = max(rs_terms["VSS"], key=lambda box: box.left)
    block.box("Metal1", minus.left, minus.bottom, right_dummy.right, minus.top)

    # psub ring around the NMOS region
    region = db.Box(nbox.left, bottom, vdd_x + 2 * GAP, max(nbox.top, column_top))
    psub = GuardRing(region, kind="psub", net="VSS", clearance=RING_CLEARANCE, label=False, layout=layout,
                     name="ring_psub")
    psub_terms = psub.place(block.cell)
    ring_bottom, ring_top, ring_left, _ = psub_terms["VSS"]

    for box in [strips[-1]["S"][0], cap_source] + rs_terms["VSS"]:
        block.box("Metal1", box.left, ring_bottom.top - 10, box.right, box.bottom + 10)
    block.horizontal("Metal2", vss_y, ring_left.center().x, max(box.right for box in vss_rails), "VSS", TRACK_WIDTH)
    block.via1(ring_left.center().x, vss_y, "VSS", m1=False)
    block.label("VSS", ring_bottom, "Metal1")

    # Channel tracks
    track_y = {}
    y = ring_top.top + 2 * GAP
    for net in TRACKS:
        track_y[net] = y
        y += TRACK_PITCH
    channel_top = y - TRACK_PITCH + TRACK_WIDTH // 2
    reach = {net: [] for net in TRACKS}

    def stub(x, y_from, net, from_m1=True):
        if from_m1:
            block.via1(x, y_from, net, m1=False)
        block.vertical("Metal2", x, y_from, track_y[net], net)
        block.via2(x, track_y[net], net)
        reach[net].append(x)

    # NMOS drains up to the channel
    for name, net in (("M2", "PG"), ("IOUT", "IOUT"), ("IBN1", "IBN1")):
        for unit in nunits[name]:
            stub(unit["D"][0].left + 3000, drain_y, net)
    m1_drain = nunits["M1"][0]["D"][0]
    block.via1(m1_drain.left + 3000, drain_y, "NG", m1=False)
    stub(m1_drain.left + 3000, gate_y, "NG", from_m1=False)
    stub(sn_x, pd_drain.center().y, "SN", from_m1=False)
    stub(vdd_x, min(gate.center().y for gate in pd_gates), "VDD", from_m1=False)

    # PMOS row, mirrored so the drain rails face the channel
    prow = CentroidArray("sg13_hv_pmos", units=PMOS_UNITS, placement="interdigitated", dummies=DUMMIES, route=False,
                         ring=False, layout=layout, name="pmos_core", **UNIT)
    pbox = prow.bbox
    copy = mos(layout, "sg13_hv_pmos", name="startup_copy", **COPY)
    injector = mos(layout, "sg13_hv_pmos", name="startup_injector", **INJECTOR)
    p_bottom = channel_top + 2 * GAP + int(RING_CLEARANCE / tech.DBU) + 2000
    p_y = p_bottom + pbox.top
    p_x = nbox.left + 20000
    p_trans = block.place(prow.cell, p_x, p_y, mirror=True)
    punits = {name: [moved(unit, p_trans) for unit in units] for name, units in prow.units.items()}
    pdummies = [moved(unit, p_trans) for unit in prow.dummies]
    p_source_top = p_y - pbox.bottom

    copy_x = p_x + pbox.right + 3 * GAP - copy.bbox.left
    copy_trans = block.place(copy.cell, copy_x, p_y, mirror=True)
    copy_terms = moved(copy.terminals, copy_trans)
    injector_x = copy_x + copy.bbox.right + 3 * GAP - injector.bbox.left
    injector_y = p_source_top + injector.bbox.bottom
    injector_trans = block.place(injector.cell, injector_x, injector_y, mirror=True)
    injector_terms = moved(injector.terminals, injector_trans)

    pgate_y = punits["M4"][0]["G"][0].center().y
    pdrain_y = punits["M4"][0]["D"][0].center().y
    live_pads = [pad for units in punits.values() for unit in units for pad in unit["G"]] + copy_terms["G"]
    block.horizontal("Metal2", pgate_y, p_x + pbox.left + 500, max(pad.right for pad in live_pads) - 300, "PG")
    for pad in live_pads:
        block.via1(pad.center().x, pgate_y, "PG", m1=False)

    for name, net in (("M3", "NG"), ("IBP0", "IBP0"), ("IBP1", "IBP1")):
        for unit in punits[name]:
            stub(unit["D"][0].right - 3000, pdrain_y, net)
    m4_drain = punits["M4"][0]["D"][0]
    block.via1(m4_drain.right - 3000, pdrain_y, "PG", m1=False)
    stub(m4_drain.right - 3000, pgate_y, "PG", from_m1=False)
    copy_drain = copy_terms["D"][0]
    stub(copy_drain.right - 1000, copy_drain.center().y, "SN")
    injector_drain = injector_terms["D"][0]
    injector_gate = injector_terms["G"][0]
    stub(injector_drain.left + 400, injector_drain.center().y, "NG")
    stub(injector_gate.right - 300, injector_gate.center().y, "SN")

    # nwell ring around the PMOS region, sources up to it
    pregion = db.Box(p_x + pbox.left, p_bottom, injector_x + injector.bbox.right, p_source_top)
    nwell = GuardRing(pregion, kind="nwell", net="VDD", clearance=RING_CLEARANCE, label=False, layout=layout,
                      name="ring_nwell")
    nwell_terms = nwell.place(block.cell)
    nring_bottom, nring_top, _, _ = nwell_terms["VDD"]
    sources = [unit["S"][0] for units in punits.values() for unit in units]
    sources += [dummy["S"][0] for dummy in pdummies] + [copy_terms["S"][0], injector_terms["S"][0]]
    for box in sources:
        block.box("Metal1", box.left, box.top - 10, box.right, nring_top.bottom + 10)
    vdd_tap_x = nring_bottom.left + 2000
    block.via1(vdd_tap_x, nring_bottom.center().y, "VDD", m1=False)
    block.vertical("Metal2", vdd_tap_x, nring_bottom.center().y, track_y["VDD"], "VDD")
    block.via2(vdd_tap_x, track_y["VDD"], "VDD")
    reach["VDD"].append(vdd_tap_x)
    block.label("VDD", nring_top, "Metal1")

    # Tracks, port labels at their left ends
    left_end = min(x for xs in reach.values() for x in xs)
    for net in TRACKS:
        xs = reach[net]
        start = left_end - 2000 if net in PORTS else min(xs)
        track = block.horizontal("Metal3", track_y[net], start, max(xs), net, TRACK_WIDTH)
        if net in PORTS or net in ("NG", "PG", "SN"):
            tag = db.Box(start - 150, track.bottom, start + 1000, track.top)
            block.label(net, tag, "Metal3", pin=net in PORTS)

    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    temporary = path + ".part.gds"
    layout.write(temporary)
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

"""Guard rings: each declared ring closed, contacted and tied to its declared net."""

import sys
from dataclasses import dataclass, field

import klayout.db as db

from floorbias import layoutfile, tech
from floorbias.rules import declarations

KINDS = ("psub", "nwell")

# Largest distance, um, from any point of a ring's centre line to a contact
# on the ring, taken as the larger of the x and y offsets. GuardRing's worst
# case is 0.175 um, where a column of contacts stops short of the corner row.
# One contact left out of a side leaves 0.26 um, so that is caught.
CONTACT_REACH = 0.25

# conductors in order, from the ring to the top metal
CHAIN = ["Activ", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]
TEXTS = {"Metal1.text": "Metal1", "Metal2.text": "Metal2", "Metal3.text": "Metal3"}


class RingCheckError(RuntimeError):
    """The check could not run on a file."""


@dataclass
class Ring:
    kind: str                  # psub, nwell, or "Activ" for a loop that is neither tie
    net: str = None            # declared net; None for a ring nobody declared
    box: db.Box = None         # None when no loop of the kind was found
    metal_closed: bool = False
    reach: float = None        # um, None with no contact on the ring
    far_point: db.DPoint = None
    names: list = field(default_factory=list)
    note: str = ""             # why a loop is not a tie
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems and self.kind in KINDS

    @property
    def skipped(self):
        return self.kind not in KINDS

    def line(self, source):
        where = f" at ({self.box.left * tech.DBU:.2f}, {self.box.bottom * tech.DBU:.2f}) um" if self.box else ""
        if self.skipped:
            return f"{source}: Activ ring{where}: skip, not a psub or nwell tie ({self.note})"
        title = f"{source}: {self.kind} ring {self.net or '(undeclared)'}{where}"
        if self.passed:
            return (f"{title}: pass (Activ and Metal1 closed, centre line within {self.reach:.3f} um "
                    f"of a contact, limit {CONTACT_REACH:.3f}, net {self.net})")
        return f"{title}: FAIL ({', '.join(self.problems)})"


def parse_ring(text):
    """(kind, net) from KIND:NET."""
    kind, colon, net = text.partition(":")
    if not colon or kind not in KINDS or not net or not net.replace("_", "").isalnum():
        raise ValueError(f"ring: {text!r} is not KIND:NET with KIND one of {', '.join(KINDS)}")
    return kind, net


# reading

def _read(path, top):
    layout, cell = layoutfile.read(path, top, RingCheckError)

    # Flat, so that every net and label sits in the one top circuit
    layout.flatten(cell.cell_index(), -1, True)
    return layout, cell


def _layer(layout, name):
    return layout.layer(*tech.LAYERS[name])


# geometry

def _interior_point(polygon):
    corners = list(polygon.decompose_trapezoids()[0].each_point())
    return db.Point(sum(p.x for p in corners) // len(corners), sum(p.y for p in corners) // len(corners))


def _holes(polygon):
    return db.Region([db.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())])


def _encloses(loop, hole, box):
    """True when loop separates hole from everything outside box."""
    frame = box.enlarged(1000, 1000)
    free = db.Region(frame) - loop
    border = db.Region(frame) - db.Region(frame.enlarged(-1, -1))
    return free.interacting(border).interacting(hole).is_empty()


def _centre_line(ring, polygon):
    """The loop half a ring width out from the holes, for a ring of even width."""
    half = round(polygon.area() / polygon.perimeter())
    return _holes(polygon).sized(half).edges() & ring


def _reach(centre, contacts):
    """Farthest a centre line point lies from a contact, dbu, and a point at that distance."""
    if contacts.is_empty() or centre.is_empty():
        return None, None

    def uncovered(distance):
        return centre - contacts.sized(distance)

    if uncovered(0).is_empty():
        return 0, None
    low, high = 0, 1000
    while not uncovered(high).is_empty():
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle
    edge = next(iter(uncovered(low).each()))
    point = db.DPoint((edge.p1.x + edge.p2.x) / 2 * tech.DBU, (edge.p1.y + edge.p2.y) / 2 * tech.DBU)
    return high, point


# connectivity

class Nets:
    """Nets of the flat top cell through Activ, Cont, Metal1 to Metal3, and the labels on each."""

    def __init__(self, layout, cell):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        conductors = {name: self.l2n.make_layer(_layer(layout, name), name) for name in CHAIN + ["GatPoly"]}

        # Source and drain only, so a transistor's channel joins nothing
        diffusion = conductors["Activ"] - conductors["GatPoly"]
        self.l2n.register(diffusion, "diffusion")
        conductors["Activ"] = diffusion
        self.conductors = conductors
        for lower, upper in zip(CHAIN, CHAIN[1:]):
            self.l2n.connect(conductors[lower], conductors[upper])
        for name in CHAIN:
            self.l2n.connect(conductors[name])
        self.l2n.extract_netlist()

        self.labels = {}
        for text_layer, metal in TEXTS.items():
            shapes = cell.shapes(_layer(layout, text_layer))
            for shape in shapes.each(db.Shapes.STexts):
                net = self.l2n.probe_net(conductors[metal], db.Point(shape.text.x, shape.text.y))
                if net is not None:
                    self.labels.setdefault(net.cluster_id, set()).add(shape.text_string)

    def names_at(self, point):
        net = self.l2n.probe_net(self.conductors["Activ"], point)
        return [] if net is None else sorted(self.labels.get(net.cluster_id, ()))


# rings

def _kind(ring, implant, well):
    p_plus = not (ring & implant).is_empty()
    n_plus = not (ring - implant).is_empty()
    inside = not (ring & well).is_empty()
    outside = not (ring - well).is_empty()
    if p_plus and not n_plus and not inside:
        return "psub", ""
    if n_plus and not p_plus and not outside:
        return "nwell", ""
    parts = []
    if p_plus:
        parts.append("P+ in NWell" if inside else "P+")
    if n_plus:
        parts.append("N+ outside NWell" if outside else "N+")
    if inside and outside:
        parts.append("across the NWell edge")
    return "Activ", ", ".join(parts)


def find_rings(layout, cell):
    """Every closed loop of Activ in a flat cell, with its kind, closure, contact reach and label names."""
    regions = {name: db.Region(cell.begin_shapes_rec(_layer(layout, name)))
               for name in ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell")}
    diffusion = (regions["Activ"] - regions["GatPoly"]).merged()
    nets = None

    found = []
    for polygon in diffusion.each():
        if polygon.holes() == 0:
            continue
        ring_region = db.Region(polygon)
        kind, note = _kind(ring_region, regions["pSD"], regions["NWell"])
        ring = Ring(kind, box=polygon.bbox(), note=note)
        found.append(ring)
        if kind not in KINDS:
            continue

        metal = regions["Metal1"] & ring_region
        ring.metal_closed = _encloses(metal, _holes(polygon), polygon.bbox())
        contacts = regions["Cont"] & ring_region & regions["Metal1"]
        reach, ring.far_point = _reach(_centre_line(ring_region, polygon), contacts)
        ring.reach = None if reach is None else reach * tech.DBU

        nets = nets or Nets(layout, cell)
        ring.names = nets.names_at(_interior_point(polygon))
    return found


def _judge(ring):
    if not ring.metal_closed:
        ring.problems.append("Metal1 open")
    if ring.reach is None:
        ring.problems.append("no contact under Metal1")
    elif ring.reach > CONTACT_REACH + 1e-9:
        spot = f" at ({ring.far_point.x:.3f}, {ring.far_point.y:.3f})" if ring.far_point else ""
        ring.problems.append(f"centre line {ring.reach:.3f} um from a contact{spot}, over {CONTACT_REACH:.3f}")
    if ring.net is None:
        ring.problems.append("undeclared, net " + (" and ".join(ring.names) or "unlabelled"))
    elif not ring.names:
        ring.problems.append("no label on its net")
    elif ring.names != [ring.net]:
        others = [name for name in ring.names if name != ring.net]
        if ring.net in ring.names:
            ring.problems.append(f"net {ring.net} also named {' and '.join(others)}")
        else:
            ring.problems.append(f"net {' and '.join(others)}, not {ring.net}")


def check(gds, rings, top=None):
    """Rings of one GDS against the declared (kind, net) pairs, declared ones first in the given order."""
    declared = [parse_ring(ring if isinstance(ring, str) else ":".join(ring)) for ring in rings]
    layout, cell = _read(gds, top)
    found = find_rings(layout, cell)

    # A ring that carries the declared net is taken first, so two rings of one kind pair up by net
    results = []
    spare = [ring for ring in found if ring.kind in KINDS]
    for kind, net in declared:
        same = [ring for ring in spare if ring.kind == kind]
        named = [ring for ring in same if net in ring.names]
        if not same:
            results.append(Ring(kind, net, problems=[f"ring open, no closed {kind} Activ loop"]))
            continue
        ring = (named or same)[0]
        spare.remove(ring)
        ring.net = net
        results.append(ring)

    for ring in results + spare:
        if ring.box is not None:
            _judge(ring)
    return results + spare + [ring for ring in found if ring.kind not in KINDS]


# command line

USAGE = """usage: python3 -m floorbias.rules.rings GDS [--top CELL] --ring KIND:NET [--ring KIND:NET ...] [GDS ...]

Each --top and --ring belongs to the GDS before it. KIND is psub or nwell."""


def _arguments(argv):
    """[(gds, top, [(kind, net)])] from the command line."""
    jobs = declarations(argv, "--ring", parse_ring, USAGE)
    for gds, _, rings in jobs:
        if not rings:
            raise ValueError(f"{gds}: no --ring declared")
    return jobs


def main(argv=None):
    try:
        jobs = _arguments(sys.argv[1:] if argv is None else argv)
    except ValueError as error:
        print(f"rings: {error}\n{USAGE}", file=sys.stderr)
        return 2

    failed = unreadable = False
    for gds, top, rings in jobs:
        try:
            results = check(gds, rings, top)
        except RingCheckError as error:
            print(f"{gds}: FAIL, check could not run, {error}")
            unreadable = True
            continue
        for ring in results:
            print(ring.line(gds))
            failed = failed or not (ring.passed or ring.skipped)
    if unreadable:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

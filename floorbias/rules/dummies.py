"""Dummies: every declared row of MOS units or resistor segments ends in tied dummies of its own size and pitch."""

import sys
from collections import Counter
from dataclasses import dataclass, field

import klayout.db as db

from floorbias import layoutfile, tech
from floorbias.rules import declarations

KINDS = ("nmos", "pmos", "rppd", "rsil")

# Units of one size in one band are one row while the step from one to the
# next stays under this many times the smallest step. A dummy a few grid
# steps off the pitch stays in its row and is reported, while two rows of
# equal units far apart on one band stay apart.
ROW_BREAK = 1.5

# How far past a row's end, in pitches, we look for a misplaced dummy to name
NEIGHBOUR_REACH = 2.0


class DummyCheckError(RuntimeError):
    """The check could not run on a file."""


def _um(value):
    return value * tech.DBU


@dataclass
class Device:
    """A MOS unit (one Activ with its gates) or an rppd or rsil segment (one PolyRes body)."""

    kind: str
    box: db.Box                # Activ of a MOS unit, PolyRes of a segment
    size: tuple                # everything two devices must share to be of one size
    w: int
    l: int
    gates: int = 0
    terminals: int = 0
    shapes: int = 0            # Metal1 shapes the terminals' contacts reach
    bare: int = 0              # terminals with no contact under Metal1

    @property
    def tied(self):
        return self.terminals > 0 and self.bare == 0 and self.shapes == 1

    def describe_size(self):
        size = f"w {_um(self.w):.2f} l {_um(self.l):.2f} um"
        if self.kind in tech.RESISTOR_DEVICES:
            return size
        return f"{self.gates} gate{'s' if self.gates > 1 else ''} of {size}"

    def describe_ties(self):
        if self.tied:
            return "tied"
        if self.bare:
            return f"{self.bare} of {self.terminals} terminals without a contact under Metal1"
        return f"terminals on {self.shapes} Metal1 shapes"


@dataclass
class Row:
    """Devices of one size side by side at one pitch, or a single device, which is no row."""

    kind: str
    devices: list = field(default_factory=list)
    required: int = None        # declared dummies at each end; None when undeclared
    pitch: int = None
    live: int = 0
    left: int = 0
    right: int = 0
    problems: list = field(default_factory=list)
    notes: list = field(default_factory=list)

    @property
    def single(self):
        return len(self.devices) == 1

    @property
    def matched(self):
        return bool(self.devices)

    @property
    def skipped(self):
        return self.single

    @property
    def passed(self):
        return self.matched and not self.single and not self.problems

    @property
    def box(self):
        box = db.Box()
        for device in self.devices:
            box += device.box
        return box

    def line(self, source):
        if not self.matched:
            return f"{source}: {self.kind} row, {self.required} dummies declared: FAIL, matches no row"
        box = self.box
        where = f" at ({_um(box.left):.2f}, {_um(box.bottom):.2f}) um"
        first = self.devices[0]
        if self.single:
            return f"{source}: {self.kind} unit{where}, {first.describe_size()}: skip, a single unit is no row"
        pitch = "pitch unknown" if self.pitch is None else f"pitch {_um(self.pitch):.3f} um"
        declared = "undeclared" if self.required is None else f"declared {self.required}"
        title = (f"{source}: {self.kind} row{where}, {first.describe_size()}, {pitch}, {self.live} live units, "
                 f"dummies {self.left} left and {self.right} right, {declared}")
        if self.passed:
            return f"{title}: pass"
        return f"{title}: FAIL ({', '.join(self.problems + self.notes)})"


def parse_row(text):
    """(kind, count) from KIND:COUNT."""
    kind, colon, count = text.partition(":")
    if not colon or kind not in KINDS or not count.isdigit():
        raise ValueError(f"row: {text!r} is not KIND:COUNT with KIND one of {', '.join(KINDS)} and COUNT 0 or more")
    return kind, int(count)


# reading

def _read(path, top):
    layout, cell = layoutfile.read(path, top, DummyCheckError)

    # Steps and offsets are compared and reported in nm
    if abs(layout.dbu - tech.DBU) > 1e-12:
        raise DummyCheckError(f"database unit {layout.dbu:g} um, not {tech.DBU:g} um")

    return layout, cell


def _regions(layout, cell):
    regions = {}
    for name in ("Activ", "GatPoly", "Cont", "Metal1", "NWell", "PolyRes", "RES"):
        region = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name])))
        regions[name] = region if name == "Cont" else region.merged()
    return regions


# devices

def _tie(device, regions, terminals):
    """Count the terminals and the Metal1 shapes their contacts reach."""
    metal, contacts = regions["Metal1"], regions["Cont"]
    reached = db.Region()
    device.terminals = len(terminals)
    for terminal in terminals:
        landed = metal.overlapping(contacts.overlapping(terminal))
        if landed.is_empty():
            device.bare += 1
        reached += landed
    device.shapes = reached.merged().count()


def find_units(regions):
    """MOS units: each Activ polygon that carries a gate, with its gates and diffusions as terminals."""
    activ, poly, well = regions["Activ"], regions["GatPoly"], regions["NWell"]
    channels = activ & poly
    units = []
    for polygon in activ.interacting(channels).each():
        unit = db.Region(polygon)
        box = polygon.bbox()
        own = sorted((channel.bbox() for channel in (channels & unit).each()), key=lambda b: (b.left, b.bottom))
        pattern = tuple((b.left - box.left, b.bottom - box.bottom, b.width(), b.height()) for b in own)

        # Gates run across the active, so a channel as tall as the active has its length along x
        if own[0].height() == box.height():
            w, l = own[0].height(), own[0].width()
        else:
            w, l = own[0].width(), own[0].height()
        kind = "pmos" if unit.overlapping(well).count() else "nmos"
        device = Device(kind, box, (kind, polygon.num_points(), box.width(), box.height(), pattern), w, l, len(own))

        gates = [db.Region(gate) - activ for gate in poly.overlapping(unit).each()]
        diffusions = [db.Region(piece) for piece in (unit - poly).each()]
        _tie(device, regions, gates + diffusions)
        units.append(device)
    return units


def find_segments(regions):
    """rppd and rsil segments: each PolyRes body, with the poly heads that touch it as terminals.

    A body under RES is rsil, any other rppd.
    """
    poly = regions["GatPoly"]
    segments = []
    for polygon in regions["PolyRes"].each():
        box = polygon.bbox()
        heads = list(poly.overlapping(db.Region(polygon).sized(1)).each())

        # Current runs from head to head, so the length lies along the line between them
        along_y = len(heads) != 2 or abs(heads[0].bbox().center().y - heads[1].bbox().center().y) >= \
            abs(heads[0].bbox().center().x - heads[1].bbox().center().x)
        w, l = (box.width(), box.height()) if along_y else (box.height(), box.width())
        kind = "rsil" if regions["RES"].interacting(db.Region(polygon)).count() else "rppd"
        device = Device(kind, box, (kind, polygon.num_points(), box.width(), box.height(), len(heads)), w, l)
        _tie(device, regions, [db.Region(head) for head in heads])
        segments.append(device)
    return segments


# rows

def _chains(devices):
    """Devices of one size on one band, split where the step grows past ROW_BREAK times the smallest."""
    devices = sorted(devices, key=lambda device: device.box.left)
    steps = [b.box.left - a.box.left for a, b in zip(devices, devices[1:])]
    least = min(steps, default=0)
    chains = [[devices[0]]]
    for device, step in zip(devices[1:], steps):
        if step > ROW_BREAK * least:
            chains.append([])
        chains[-1].append(device)
    return chains


def find_rows(devices):
    """Rows of equal devices on one band, bottom to top and left to right; single devices come as rows of one."""
    bands = {}
    for device in devices:
        bands.setdefault((device.size, device.box.bottom), []).append(device)
    rows = [Row(chain[0].kind, chain) for band in bands.values() for chain in _chains(band)]
    return sorted(rows, key=lambda row: (row.box.bottom, row.box.left))


def _pitch(row, lefts):
    """The row's pitch, from its live units where there are two or more."""
    live = lefts[row.left:len(lefts) - row.right]
    steps = [b - a for a, b in zip(live, live[1:])]
    if len(steps) >= 1:
        counts = Counter(steps)
        if len(counts) > 1:
            spread = ", ".join(f"{_um(step):.3f}" for step in sorted(counts))
            row.problems.append(f"live units at unequal steps of {spread} um")
        return counts.most_common(1)[0][0]

    # One live unit: the dummies set the pitch, and they must agree
    steps = [b - a for a, b in zip(lefts, lefts[1:])]
    counts = Counter(steps)
    if len(counts) > 1:
        spread = ", ".join(f"{_um(step):.3f}" for step in sorted(counts))
        row.problems.append(f"dummies at unequal steps of {spread} um, with one live unit to set the pitch")
        return None
    return steps[0] if steps else None


def _count_end(row, lefts, pitch, side):
    """Tied devices at one end that keep the pitch, counted from the end's live unit outwards."""
    run = row.left if side == "left" else row.right
    order = range(run - 1, -1, -1) if side == "left" else range(len(lefts) - run, len(lefts))
    count = 0
    for index in order:
        inner = index + 1 if side == "left" else index - 1
        step = abs(lefts[index] - lefts[inner])
        if pitch is None or step != pitch:
            if pitch is not None:
                row.notes.append(f"tied unit at x {_um(lefts[index]):.3f} um is {step - pitch:+d} nm off the pitch")
            break
        count += 1
    return count


def _neighbour(row, side, devices):
    """What lies just past one end of a row, for the report."""
    box, reach = row.box, NEIGHBOUR_REACH * (row.pitch or row.devices[0].box.width())
    nearest = None
    for device in devices:
        if any(device is member for member in row.devices) or device.kind != row.kind:
            continue
        if device.box.top <= box.bottom or device.box.bottom >= box.top:
            continue
        gap = box.left - device.box.right if side == "left" else device.box.left - box.right
        if 0 <= gap <= reach and (nearest is None or gap < nearest[0]):
            nearest = (gap, device)
    if nearest is None:
        return None
    device = nearest[1]
    first = row.devices[0]
    if device.size != first.size:
        what = f"a unit of another size ({device.describe_size()})"
    else:
        what = f"a unit {device.box.bottom - first.box.bottom:+d} nm off the row's band"
    return f"{side} of the row, {what} at x {_um(device.box.left):.3f} um, {device.describe_ties()}"


def judge(row, devices):
    """Count the dummies at both ends of a row against its declaration."""
    lefts = [device.box.left for device in row.devices]
    ties = [device.tied for device in row.devices]
    while row.left < len(ties) and ties[row.left]:
        row.left += 1
    if row.left == len(ties):
        row.problems.append("every unit tied, no live unit")
        row.left = row.right = 0
        return
    while ties[len(ties) - 1 - row.right]:
        row.right += 1

    row.live = len(ties) - row.left - row.right
    row.pitch = _pitch(row, lefts)
    runs = {"left": row.left, "right": row.right}
    row.left = _count_end(row, lefts, row.pitch, "left")
    row.right = _count_end(row, lefts, row.pitch, "right")

    if row.required is None:
        row.problems.append("undeclared row")
        return
    for side, found in (("left", row.left), ("right", row.right)):
        if found == row.required:
            continue
        row.problems.append(f"{side} end {found} of {row.required} dummies")
        if found < row.required and runs[side] == found:
            end = row.devices[0] if side == "left" else row.devices[-1]
            if found == 0:
                row.notes.append(f"{side} end unit not tied, {end.describe_ties()}")
            place = _neighbour(row, side, devices)
            if place:
                row.notes.append(place)


def check(gds, declared, top=None):
    """Rows of one GDS, each paired with a declared (kind, count) in order from bottom to top, then left to right.

    Returns every row found, declared or not, and single units, then any
    declaration that matched no row as a Row without devices.
    """
    declared = [parse_row(row if isinstance(row, str) else f"{row[0]}:{row[1]}") for row in declared]
    layout, cell = _read(gds, top)
    regions = _regions(layout, cell)
    if regions["Activ"].is_empty() and regions["PolyRes"].is_empty():
        raise DummyCheckError("no Activ or PolyRes in the layout: dummies cannot be checked")
    devices = find_units(regions) + find_segments(regions)
    rows = find_rows(devices)

    unmatched = []
    for kind, count in declared:
        spare = [row for row in rows if row.kind == kind and not row.single and row.required is None]
        if spare:
            spare[0].required = count
        else:
            unmatched.append(Row(kind, required=count))

    for row in rows:
        if not row.single:
            judge(row, devices)
    return rows + unmatched


# command line

USAGE = """usage: python3 -m floorbias.rules.dummies GDS [--top CELL] [--row KIND:COUNT ...] [GDS ...]

Each --top and --row belongs to the GDS before it. KIND is nmos, pmos, rppd or rsil,
and COUNT the dummies each end of the row must have. Give one --row per row;
rows of a kind pair with its declarations from the bottom row up, then from
left to right. A GDS without --row must have no rows."""


def _arguments(argv):
    """[(gds, top, [(kind, count)])] from the command line."""
    return declarations(argv, "--row", parse_row, USAGE)

def main(argv=None):
    try:
        jobs = _arguments(sys.argv[1:] if argv is None else argv)
    except ValueError as error:
        print(f"dummies: {error}\n{USAGE}", file=sys.stderr)
        return 2

    failed = broken = False
    for gds, top, declared in jobs:
        try:
            rows = check(gds, declared, top)
        except DummyCheckError as error:
            print(f"{gds}: FAIL, check could not run, {error}")
            broken = True
            continue
        for row in rows:
            print(row.line(gds))
            broken = broken or not row.matched
            failed = failed or not (row.passed or row.skipped)
        if not any(row.matched and not row.single for row in rows) and not declared:
            print(f"{gds}: no row of two or more equal units, none declared: pass")
    if broken:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

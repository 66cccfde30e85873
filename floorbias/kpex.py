"""Net capacitance of the klayout-pex 2.5D extraction against signoff's Magic extraction."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

LIMIT = 0.30
OTHERS = "(other nets)"
GROUNDS = {"0", "GND"}

# the kit's Magic rule "defaultareacap allpoly active", in aF/um2
KIT_GATE_AREA_CAP = 87.433

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class ExtractionError(ValueError):
    pass


@dataclass
class Netlist:
    name: str
    ports: list
    capacitors: list
    gates: list = field(default_factory=list)
    joined: set = field(default_factory=set)


@dataclass
class Row:
    net: str
    kpex: float
    magic: float

    @property
    def ratio(self):
        return self.kpex / self.magic

    @property
    def deviation(self):
        return abs(self.ratio - 1)

    def passed(self, limit=LIMIT):
        return self.deviation <= limit


def spice_number(word):
    match = NUMBER.match(word)
    if not match:
        raise ExtractionError(f"{word!r} is not a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    if not math.isfinite(value):
        raise ExtractionError(f"{word!r} is not a finite number")
    return value


# reading

def read_netlist(path):
    """Ports, capacitors, MOS gates and joined nodes of the first subcircuit in a SPICE netlist.

    A node is joined when a device or a resistor between two nodes other than
    ground ends on it. A missing file, a file without a closed subcircuit, a
    capacitor or MOS line that cannot be read, or a subcircuit without
    capacitors is an error.
    """
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no netlist")

    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    netlist, closed = None, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if netlist is None:
            if keyword == ".subckt":
                if len(words) < 2:
                    raise ExtractionError(f"{path.name}: .subckt without a name")
                netlist = Netlist(words[1], [word for word in words[2:] if "=" not in word], [])
            continue
        if keyword == ".ends":
            closed = True
            break

        positional = [word for word in words if "=" not in word]
        try:
            if keyword[0] == "c":
                if len(positional) != 4:
                    raise ExtractionError("capacitor without exactly two nodes and a value")
                netlist.capacitors.append((positional[1], positional[2], spice_number(positional[3])))
            elif keyword[0] == "r":
                ends = positional[1:3]
                if not any(end in GROUNDS for end in ends):
                    netlist.joined.update(ends)
            else:
                if keyword[0] in "xm" and positional[-1].lower().endswith(("nmos", "pmos")):
                    netlist.gates.append(_gate(positional, words))
                netlist.joined.update(positional[1:-1])
        except ExtractionError as error:
            raise ExtractionError(f"{path.name}: {error} in {line.strip()!r}") from None

    if netlist is None:
        raise ExtractionError(f"{path.name}: no .subckt")
    if not closed:
        raise ExtractionError(f"{path.name}: subcircuit {netlist.name} has no .ends")
    if not netlist.capacitors:
        raise ExtractionError(f"{path.name}: subcircuit {netlist.name} has no capacitors")
    return netlist


def _gate(positional, words):
    """Gate node, bulk node and gate area in um2 of a MOS line."""
    if len(positional) != 6:
        raise ExtractionError("MOS without drain, gate, source and bulk")
    values = {key.lower(): value for key, _, value in (word.partition("=") for word in words if "=" in word)}
    if "w" not in values or "l" not in values:
        raise ExtractionError("MOS without w and l")
    area = spice_number(values["w"]) * spice_number(values["l"]) * 1e12
    if "m" in values:
        area *= spice_number(values["m"])
    return positional[2], positional[4], area


# totals

def net_of(node):
    """The net of a node, without the escape of klayout-pex and the piece of Magic.

    Magic's RC netlist splits a net into pieces named NET__PIECE. Names are
    compared in upper case, because Magic takes the schematic's (sn) and
    klayout-pex the layout's labels (SN).
    """
    return node.replace("\\", "").split("__")[0].upper()


def net_totals(capacitors):
    """Total capacitance of each net and the capacitance within nets.

    A capacitor between two nets adds to both totals, so each total is what
    the net sees with every other net at AC ground. A capacitor with both ends
    on one net carries no charge when the net is one node, so it is counted
    apart and in no total (klayout-pex ties the substrate to VSS, Magic takes
    it as VSS already).
    """
    totals, within = {}, {}
    for first, second, value in capacitors:
        first, second = net_of(first), net_of(second)
        if first == second:
            within[first] = within.get(first, 0.0) + value
            continue
        for net in (first, second):
            if net not in GROUNDS:
                totals[net] = totals.get(net, 0.0) + value
    return totals, within


def gate_share(gates, attofarads_per_um2):
    """Capacitance that a poly area rule puts on each net over MOS channels.

    The kit's Magic rules give every poly area, gates included, a capacitance
    to the substrate or well beneath it. Over a channel that capacitance is
    already in the transistor model, and klayout-pex leaves it out, so it can
    be taken off Magic's totals to compare wiring with wiring. It lies between
    the gate and the bulk net.
    """
    share = {}
    for gate, bulk, area in gates:
        gate, bulk = net_of(gate), net_of(bulk)
        if gate == bulk:
            continue
        for net in (gate, bulk):
            share[net] = share.get(net, 0.0) + area * attofarads_per_um2 * 1e-18
    return share


def floating_nodes(netlist):
    """Nodes that carry capacitors but that no device, wire or port joins.

    Magic extracts the body of a poly resistor (rppd, rsil) as such a node,
    with the poly's area and edge capacitance to the substrate and to the
    bodies beside it, and signoff ties it to ground through 1e15 Ohm. The
    kit's resistor model holds the body capacitance, and klayout-pex writes no
    node for the body, so these nodes are left out of the comparison.
    """
    joined = {net_of(node) for node in netlist.joined} | {net_of(port) for port in netlist.ports}
    nodes = {net_of(node) for first, second, _ in netlist.capacitors for node in (first, second)}
    return nodes - joined - GROUNDS


def compare(kpex, magic, nets):
    """A row for each named net and one for the rest of either side together.

    Unlabelled nets have unrelated names in the two netlists (klayout-pex
    numbers them, Magic takes the schematic's), so they are summed.
    """
    rows = []
    for net in nets:
        for totals, side in ((kpex, "klayout-pex"), (magic, "Magic")):
            if totals.get(net, 0.0) <= 0:
                raise ExtractionError(f"net {net} has no capacitance in the {side} netlist")
        rows.append(Row(net, kpex[net], magic[net]))

    rest = [sum(value for net, value in totals.items() if net not in nets) for totals in (kpex, magic)]
    if rest[1] > 0:
        rows.append(Row(OTHERS, *rest))
    elif rest[0] > 0:
        raise ExtractionError(f"klayout-pex has {rest[0] * 1e15:.3f} fF on other nets, Magic none")
    return rows


def worst(rows):
    return max(rows, key=lambda row: row.deviation)


# report

@dataclass
class Comparison:
    rows: list
    within: dict
    taken_off: dict
    bodies: dict = field(default_factory=dict)
    left_out: float = 0.0


def check(kpex_path, magic_path, gate_area_cap=0.0, leave_floating=False):
    kpex = read_netlist(kpex_path)
    magic = read_netlist(magic_path)
    kpex_totals, kpex_within = net_totals(kpex.capacitors)

    bodies, left_out = {}, 0.0
    capacitors = magic.capacitors
    if leave_floating:
        floating = floating_nodes(magic)
        for first, second, value in capacitors:
            for node in {net_of(first), net_of(second)} & floating:
                bodies[node] = bodies.get(node, 0.0) + value
        kept = [(first, second, value) for first, second, value in capacitors
                if net_of(first) not in floating and net_of(second) not in floating]
        left_out = sum(value for *_, value in capacitors) - sum(value for *_, value in kept)
        capacitors = kept
    magic_totals, magic_within = net_totals(capacitors)

    taken_off = gate_share(magic.gates, gate_area_cap) if gate_area_cap else {}
    for net, value in taken_off.items():
        if net in magic_totals:
            if magic_totals[net] <= value:
                raise ExtractionError(f"the gate share of {net} ({value * 1e15:.3f} fF) is not less than "
                                      f"its total in Magic ({magic_totals[net] * 1e15:.3f} fF)")
            magic_totals[net] -= value

    nets = [net_of(port) for port in kpex.ports]
    rows = compare(kpex_totals, magic_totals, nets)
    return Comparison(rows, {"klayout-pex": kpex_within, "Magic": magic_within}, taken_off, bodies, left_out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m floorbias.kpex", description=__doc__.splitlines()[0])
    parser.add_argument("kpex", help="netlist of klayout-pex (its ports are the nets compared)")
    parser.add_argument("magic", help="netlist of signoff extract")
    parser.add_argument("--limit", type=float, default=LIMIT, help=f"largest deviation of a ratio from 1 (default {LIMIT})")
    parser.add_argument("--gate-area-cap", type=float, default=0.0, metavar="AF_PER_UM2",
                        help="take this much capacitance per um2 of MOS gate off Magic's gate and bulk nets "
                             f"(the kit's Magic rules have {KIT_GATE_AREA_CAP}; default 0, nothing taken off)")
    parser.add_argument("--leave-floating", action="store_true",
                        help="leave out Magic's nodes that no device, wire or port joins (the bodies of poly resistors)")
    arguments = parser.parse_args(argv)
    limit = arguments.limit

    try:
        result = check(arguments.kpex, arguments.magic, arguments.gate_area_cap, arguments.leave_floating)
    except ExtractionError as error:
        print(f"kpex: ERROR, {error}")
        return 2

    print(f"{'net':14} {'klayout-pex fF':>15} {'Magic fF':>10} {'ratio':>7}")
    for row in result.rows:
        verdict = "" if row.passed(limit) else "  FAIL"
        print(f"{row.net:14} {row.kpex * 1e15:15.2f} {row.magic * 1e15:10.2f} {row.ratio:7.3f}{verdict}")
    if result.taken_off:
        words = ", ".join(f"{net} {value * 1e15:.2f} fF" for net, value in sorted(result.taken_off.items()))
        print(f"taken off Magic's totals, {arguments.gate_area_cap:g} aF/um2 of gate: {words}")
    if result.bodies:
        print(f"left out of Magic's totals, {len(result.bodies)} nodes that no device, wire or port joins: "
              f"{result.left_out * 1e15:.2f} fF of capacitors on them")
    for side, within in result.within.items():
        if within:
            words = ", ".join(f"{net} {value * 1e15:.2f} fF" for net, value in sorted(within.items()))
            print(f"left out, within one net in {side}: {words}")

    bad = worst(result.rows)
    failed = sum(not row.passed(limit) for row in result.rows)
    summary = f"{len(result.rows)} rows, worst {bad.net} at {bad.ratio:.3f}, limit {1 - limit:.2f} to {1 + limit:.2f}"
    if failed:
        print(f"kpex: FAIL, {failed} of {summary}")
        return 1
    print(f"kpex: pass, {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Unit-choice study of the current reference: core units and ratios K with the same Rs array and start-up."""

import argparse
import collections
import concurrent.futures
import dataclasses
import itertools
import pathlib
import re
import statistics
import sys

from floorbias import measure
from floorbias.sim import (PASSIVES, PROCESSES, RunError, corner_name, device_lines, kit_spiceinit, ngspice,
                           parse_device, run_op, spice_number)

TEMPERATURES = [-40, 27, 125]
SWEEP = (2.7, 3.6, 0.05)
NOMINAL_SUPPLY = 3.3
SEED_SETS = [range(1, 41), range(101, 141)]
OUTPUTS = ['IOUT', 'IBN1', 'IBP0', 'IBP1']
TARGET = 1.0
TARGET_TOLERANCE = 0.5
LINE_LIMIT = 3.0
JOBS = 2
HOT_TEMPERATURE = 125
HIGH_SUPPLY = 3.6

TRANSIENT_OP = 'transient op started'
SWEEP_AGREEMENT = 0.1
CORE_DEVICE = re.compile(r'^XM[1-8](_\d+)?[A-Z]?$|^XR\d+$', re.IGNORECASE)


@dataclasses.dataclass(frozen=True)
class Unit:
    devices: int
    w: float
    l: float
    ng: int
    k: int = 4
    isolated: bool = False

    def label(self):
        one = f'{self.w:g}/{self.l:g} um, {self.ng} finger{"s" if self.ng > 1 else ""}'
        label = one if self.devices == 1 else f'{self.devices} x {one} in series'
        if self.k != 4:
            label += f', K = {self.k}'
        if self.isolated:
            label += ', M2 in an isolated p-well on RS'
        return label

    def gate_area(self):
        """Gate area of one unit, um2."""
        return self.devices * self.w * self.l


CANDIDATES = {
    'A': Unit(devices=1, w=10, l=10, ng=1),
    'B': Unit(devices=1, w=20, l=10, ng=2),
    'C': Unit(devices=2, w=20, l=10, ng=2),
    'D': Unit(devices=2, w=10, l=10, ng=1),
}

# drift levers on unit D: the ratio K, W/L at D's gate area (1/8 and 2 against D's 1/2) and the body of M2
LEVERS = {
    'D_K8': Unit(devices=2, w=10, l=10, ng=1, k=8),
    'D_K2': Unit(devices=2, w=10, l=10, ng=1, k=2),
    'E': Unit(devices=4, w=5, l=10, ng=1),
    'F': Unit(devices=2, w=20, l=5, ng=2),
    'D_ISO': Unit(devices=2, w=10, l=10, ng=1, isolated=True),
}


# name, drain, gate, source of every unit in the core and the outputs
def nmos_units(k=4):
    return [('M1', 'NG', 'NG', 'VSS')] + [(f'M2_{index}', 'PG', 'NG', 'RS') for index in range(1, k + 1)] + [
        ('M5', 'IOUT', 'NG', 'VSS'), ('M6', 'IBN1', 'NG', 'VSS')]


PMOS_UNITS = [('M4', 'PG', 'PG', 'VDD'), ('M3', 'NG', 'PG', 'VDD'),
              ('M7', 'IBP0', 'PG', 'VDD'), ('M8', 'IBP1', 'PG', 'VDD')]
RS_SEGMENTS = 8
RS_WIDTH = 0.5
RS_DUMMIES = 1
PORTS = ['VDD', 'VSS', 'IOUT', 'IBN1', 'IBP0', 'IBP1']
KIT_DEVICES = {'sg13_hv_nmos', 'sg13_hv_pmos', 'rppd'}

# The isolbox around the M2 row is sized from the drawn units with this margin on every side, which holds the
# kit's NWell ring (1.05 um) and the nBuLay enclosure of the active area (nmosi.b, 1.24 um).
ISOLBOX_MARGIN = 3.0


# parsing

def read_sweep(text, columns):
    """A wrdata table with one scale column and the named columns, as a list of rows of floats."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise ValueError('sweep: empty table')
    header = [name.lower() for name in lines[0]]
    if header[1:] != [name.lower() for name in columns]:
        raise ValueError(f'sweep: header {lines[0]} does not name {columns}')
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ValueError(f'sweep: line {number} has {len(fields)} fields, expected {len(header)}')
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f'sweep: garbled number on line {number}: {" ".join(fields)}') from None
    if not rows:
        raise ValueError('sweep: no points')
    return rows


# measurements

def sweep_points(start, stop, step):
    count = round((stop - start) / step)
    return [round(start + k * step, 9) for k in range(count + 1)]


def line_sensitivity(supplies, currents, nominal=NOMINAL_SUPPLY):
    """(max - min over the sweep) / I(nominal) / supply span x 100, in %/V."""
    if len(supplies) != len(currents) or len(supplies) < 2:
        raise ValueError('sensitivity: needs matching supply and current lists of two points or more')
    at_nominal = [current for supply, current in zip(supplies, currents) if abs(supply - nominal) < 1e-6]
    if len(at_nominal) != 1:
        raise ValueError(f'sensitivity: the sweep has no single point at {nominal} V')
    if at_nominal[0] <= 0:
        raise ValueError(f'sensitivity: current at {nominal} V is {at_nominal[0]}, not positive')
    span = max(supplies) - min(supplies)
    return (max(currents) - min(currents)) / at_nominal[0] / span * 100


def sigma_over_mean(values):
    """Sample standard deviation over mean, in %."""
    values = list(values)
    if len(values) < 2:
        raise ValueError('sigma/mean: needs two samples or more')
    mean = statistics.mean(values)
    if mean <= 0:
        raise ValueError(f'sigma/mean: mean {mean} is not positive')
    return statistics.stdev(values) / mean * 100


def worst(values):
    """The (key, value) pair with the largest value."""
    if not values:
        raise ValueError('worst: nothing to pick from')
    return max(values.items(), key=lambda item: item[1])


def lowest(values):
    if not values:
        raise ValueError('lowest: nothing to pick from')
    return min(values.items(), key=lambda item: item[1])


def centred(mean, target=TARGET, tolerance=TARGET_TOLERANCE):
    """True when mean lies within tolerance (%) of target."""
    return abs(mean / target - 1) * 100 <= tolerance


# netlists

def startup_lines(lines):
    found = [line for line in lines if not CORE_DEVICE.match(line.split()[0])]
    if not found:
        raise ValueError('netlist: no start-up devices found')
    return found


def subckt_ports(netlist_text, cell):
    """Port names of a subcircuit of a schematic netlist, from its .subckt line."""
    for line in netlist_text.splitlines():
        match = re.match(rf'^\*{{0,2}}\.subckt\s+{re.escape(cell)}\b(.*)$', line.strip(), re.IGNORECASE)
        if match:
            return [field for field in match.group(1).split() if '=' not in field]
    raise ValueError(f'netlist: no .subckt {cell}')


def subckt_definition(netlist_text, cell):
    """The .subckt cell ... .ends lines of a netlist as written, for use in another deck."""
    lines, inside = [], False
    for line in netlist_text.splitlines():
        stripped = line.strip()
        if not inside and re.match(rf'^\.subckt\s+{re.escape(cell)}\b', stripped, re.IGNORECASE):
            inside = True
        if inside:
            lines.append(stripped)
            if re.match(r'^\.ends\b', stripped, re.IGNORECASE):
                return '\n'.join(lines)
    raise ValueError(f'netlist: no definition of subckt {cell}' if not lines else
                     f'netlist: subckt {cell} has no .ends')


def instance_nets(line):
    """Instance name, nets and the rest (model and parameters) of a device line."""
    fields = line.split()
    count = len(parse_device(line)['nodes'])
    return fields[0], fields[1:1 + count], fields[1 + count:]


def definitions(netlist_text, lines, seen=None):
    """Definitions of the subcircuits that lines instantiate, nested ones included, each once."""
    seen = set() if seen is None else seen
    found = []
    for line in lines:
        model = parse_device(line)['model']
        if model in KIT_DEVICES or model in seen:
            continue
        seen.add(model)
        found.append(subckt_definition(netlist_text, model))
        found += definitions(netlist_text, device_lines(netlist_text, model), seen)
    return found


def flatten(netlist_text, lines):
    """Device lines with every subcircuit instance replaced by its devices, named instance.device.

    Nets inside an instance are named instance.net, so a series stack inside one reads as joined.
    """
    flat = []
    for line in lines:
        name, nets, rest = instance_nets(line)
        model = parse_device(line)['model']
        if model in KIT_DEVICES:
            flat.append(line)
            continue
        ports = subckt_ports(netlist_text, model)
        if len(ports) != len(nets):
            raise ValueError(f'netlist: {name} has {len(nets)} nets, subckt {model} has {len(ports)} ports')
        outside = dict(zip(ports, nets))
        for inner in flatten(netlist_text, device_lines(netlist_text, model)):
            inner_name, inner_nets, inner_rest = instance_nets(inner)
            renamed = [outside.get(net, f'{name}.{net}') for net in inner_nets]
            flat.append(' '.join([f'{name}.{inner_name}'] + renamed + inner_rest))
    return flat


def by_connection(lines, named):
    """Device lines in upper case, sorted, with every net outside named replaced by the terminals it joins."""
    devices = [instance_nets(line.upper()) for line in lines]
    terminals = collections.defaultdict(list)
    for name, nets, _ in devices:
        for pin, net in enumerate(nets):
            terminals[net].append(f'{name}.{pin}')
    return sorted(' '.join([name] + [net if net in named else '{' + ','.join(sorted(terminals[net])) + '}'
                                     for net in nets] + rest)
                  for name, nets, rest in devices)


def core_differences(netlist_text, lines, typed_core):
    """How the typed core differs from the schematic's core, as a list of messages (empty when equal).

    xschem names unlabelled nets net1, net2 ... in whatever order it meets them, so only the ports and the
    nets the start-up shares with the core are compared by name, every other net by the terminals it joins.
    """
    differences = []
    ports = [port.upper() for port in subckt_ports(netlist_text, 'iref')]
    if ports != PORTS:
        differences.append(f'ports {" ".join(ports)}, not {" ".join(PORTS)}')
    named = set(PORTS)
    for line in startup_lines(lines):
        named.update(net.upper() for net in instance_nets(line)[1])
    schematic = {line.split()[0]: line for line in
                 by_connection([line for line in lines if CORE_DEVICE.match(line.split()[0])], named)}
    typed = {line.split()[0]: line for line in by_connection(typed_core, named)}
    for name in sorted(schematic.keys() | typed.keys()):
        if name not in typed:
            differences.append(f'{name} only in the schematic')
        elif name not in schematic:
            differences.append(f'{name} only in the template')
        elif not spice_equal(schematic[name], typed[name]):
            differences.append(f'schematic {schematic[name]}, template {typed[name]}')
    return differences


def segment_length(lines):
    lengths = {parse_device(line)['parameters']['l'] for line in lines
               if re.match(r'^XR\d+ ', line, re.IGNORECASE) and parse_device(line)['model'] == 'rppd'}
    if len(lengths) != 1:
        raise ValueError(f'netlist: expected {RS_SEGMENTS} equal rppd segments, found lengths {sorted(lengths)}')
    return spice_number(lengths.pop()) * 1e6


def unit_lines(name, polarity, drain, gate, source, unit, body=None):
    model, rail = ('sg13_hv_nmos', 'VSS') if polarity == 'n' else ('sg13_hv_pmos', 'VDD')
    body = body or rail
    size = f'w={unit.w:g}u l={unit.l:g}u ng={unit.ng} m=1'
    if unit.devices == 1:
        return [f'X{name} {drain} {gate} {source} {body} {model} {size}']
    middles = [f'{name}_MID'] if unit.devices == 2 else [f'{name}_MID{k}' for k in range(1, unit.devices)]
    letters = [chr(ord('A') + k) for k in range(unit.devices)]

    # NMOS stacks start at the drain, PMOS stacks at the supply, as in the schematic
    if polarity == 'n':
        nodes = [drain] + middles + [source]
        return [f'X{name}{letter} {nodes[k]} {gate} {nodes[k + 1]} {body} {model} {size}'
                for k, letter in enumerate(letters)]
    nodes = [source] + middles + [drain]
    return [f'X{name}{letter} {nodes[k + 1]} {gate} {nodes[k]} {body} {model} {size}'
            for k, letter in enumerate(letters)]


def rs_tail(lines):
    """Segments of the schematic's Rs other than rppd (the rsil section), in netlist order."""
    return [line for line in lines if re.match(r'^XR\d+ ', line, re.IGNORECASE)
            and parse_device(line)['model'] != 'rppd']


def rs_lines(length, tail=()):
    """The rppd segments of the given length, then the tail segments as drawn, in series from RS to VSS."""
    count = RS_SEGMENTS + len(tail)
    nets = ['RS'] + [f'R_MID{k}' for k in range(1, count)] + ['VSS']
    lines = [f'XR{k + 1} {nets[k]} {nets[k + 1]} VSS rppd w={RS_WIDTH:g}e-6 l={length:.2f}e-6 m=1 b=0'
             for k in range(RS_SEGMENTS)]
    for k, line in enumerate(tail, start=RS_SEGMENTS):
        _, ends, rest = instance_nets(line)
        lines.append(' '.join([f'XR{k + 1}', nets[k], nets[k + 1]] + ends[2:] + rest))
    return lines


def core_lines(unit, rs_length, tail=()):
    lines = []
    for name, drain, gate, source in PMOS_UNITS:
        lines += unit_lines(name, 'p', drain, gate, source, unit)
    # The isolbox diodes are left out of an isolated core. With the kit's isolbox model in the deck, the op at
    # tt, 27 C settled with RS near -6.5 V and tens of uA in the outputs, and a line sweep at -40 C jumped into
    # that state. Started from a nodeset on RS, the diodes moved the outputs at tt, 27 C by 0.01 %.
    for name, drain, gate, source in nmos_units(unit.k):
        body = 'RS' if unit.isolated and name.startswith('M2_') else None
        lines += unit_lines(name, 'n', drain, gate, source, unit, body)
    return lines + rs_lines(rs_length, tail)


def isolbox_size(unit):
    """Length and width in um of one isolbox around the K units of M2 placed in a row."""
    import klayout.db as db
    from floorbias import devices, tech

    layout = db.Layout()
    layout.dbu = tech.DBU
    box = devices.mos(layout, 'sg13_hv_nmos', unit.w, unit.l, unit.ng, unit.devices).bbox.to_dtype(tech.DBU)
    return unit.k * box.width() + 2 * ISOLBOX_MARGIN, box.height() + 2 * ISOLBOX_MARGIN


def subckt(unit, rs_length, startup, inner=(), tail=()):
    body = core_lines(unit, rs_length, tail) + list(startup)
    return '\n'.join([f'.subckt iref {" ".join(PORTS)}'] + body + ['.ends iref'] + list(inner))


# benches

def libraries(process, passive, mismatch=False):
    suffix = '_mismatch' if mismatch else ''
    return (f'.lib cornerMOShv.lib mos_{process}{suffix}\n'
            f'.lib cornerRES.lib res_{passive}{suffix}\n'
            f'.lib cornerCAP.lib cap_{passive}{suffix}')


def bench(title, block, process, passive, temperature, supply, loads, control, seed=None, options=()):
    if loads == 'op':
        sink = 'BSNK SNKRET 0 V = max(V(VSUP) - 1.0, 0)'
        source = 'BSRC SRCRET 0 V = min(1.0, V(VSUP))'
    else:
        # core alone: every output sees a fixed drain-source voltage of 1.5 V
        sink = 'VSNK SNKRET 0 1.5'
        source = 'BSRC SRCRET 0 V = V(VSUP) - 1.5'
    lines = [
        f'* {title}',
        block,
        libraries(process, passive, seed is not None),
        f'.param vdd={supply}',
        f'.temp {temperature}',
    ]
    if seed is not None:
        lines.append(f'.option seed={seed}')

    # At -40 C Newton, gmin and source stepping often fail and ngspice falls back to a transient op. Its
    # default 10 us trapezoidal run leaves the first sweep point microamps off, so we run it for 200 us with
    # gear, as the op bench does.
    lines.append('.option method=gear')
    lines += list(options)
    lines += [
        'VSUP VSUP 0 {vdd}',
        'Vidd VSUP VDD 0',
        'x1 VDD 0 IOUT IBN1 IBP0 IBP1 iref',
        sink,
        source,
        'Viout SNKRET IOUT 0',
        'Vibn1 SNKRET IBN1 0',
        'Vibp0 IBP0 SRCRET 0',
        'Vibp1 IBP1 SRCRET 0',
        '.control',
        'set num_threads=1',
        'optran 1 1 1 100n 200u 0',
        control,
        '.endc',
        '.end',
    ]
    return '\n'.join(lines) + '\n'


OP_CONTROL = '''op
let sink = i(viout)*1e6
let sink_bn1 = i(vibn1)*1e6
let source = i(vibp0)*1e6
let source_bp1 = i(vibp1)*1e6
let supply = i(vidd)*1e6
echo iout = $&sink
echo iout = $&sink_bn1
echo iout = $&source
echo iout = $&source_bp1
echo iout_sink = $&sink
echo iout_source = $&source
echo idd = $&supply'''

SWEEP_COLUMNS = ['i(viout)', 'i(vibn1)', 'i(vibp0)', 'i(vibp1)']
LINE_CONTROL = f'''set wr_singlescale
set wr_vecnames
option numdgt=7
dc VSUP {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}
wrdata up.txt {' '.join(SWEEP_COLUMNS)}
dc VSUP {SWEEP[1]} {SWEEP[0]} -{SWEEP[2]}
wrdata down.txt {' '.join(SWEEP_COLUMNS)}'''

# As in the drift bench, reltol=1e-5 keeps the solver's error at 125 C under the 0.1 % agreement test, and the
# nodeset starts the first point near the running state.
DRIFT_TOLERANCE = '.option reltol=1e-5'
NODESET = '.nodeset v(x1.ng)=0.9 v(x1.pg)={vdd-1.2} v(x1.sn)={vdd}'
DRIFT_CONTROL = f'''set wr_singlescale
set wr_vecnames
option numdgt=7
dc temp -40 125 5
wrdata drift_rising.txt {' '.join(SWEEP_COLUMNS)}
dc temp 125 -40 -5
wrdata drift_falling.txt {' '.join(SWEEP_COLUMNS)}'''


def on_grid(rows, points):
    supplies = [row[0] for row in rows]
    if len(supplies) != len(points) or any(abs(a - b) > 1e-6 for a, b in zip(supplies, points)):
        raise ValueError(f'sweep covers {len(supplies)} points from {supplies[0]} V, '
                         f'not the {len(points)} expected from {points[0]} V')
    return supplies


def sweep_disagreement(up, down, nominal=NOMINAL_SUPPLY):
    """Largest difference between the rising and the falling sweep, in % of the rising current at nominal supply.

    Both are lists of rows (supply, outputs...). A wrong starting point shows up here, because the two
    sweeps start from opposite ends.
    """
    falling = {round(row[0], 6): row[1:] for row in down}
    if sorted(falling) != sorted(round(row[0], 6) for row in up):
        raise ValueError('sweep: the rising and the falling sweep cover different supplies')
    reference = [row[1:] for row in up if abs(row[0] - nominal) < 1e-6]
    if len(reference) != 1:
        raise ValueError(f'sweep: no single point at {nominal} V')
    worst_difference = 0.0
    for row in up:
        for k, (a, b) in enumerate(zip(row[1:], falling[round(row[0], 6)])):
            if reference[0][k] <= 0:
                raise ValueError(f'sweep: output {k + 1} carries {reference[0][k]} at {nominal} V')
            worst_difference = max(worst_difference, abs(a - b) / reference[0][k] * 100)
    return worst_difference


def run_line(folder, deck, spiceinit):
    ngspice(folder, deck, spiceinit)
    try:
        tables = {}
        for name in ('up', 'down'):
            path = folder / f'{name}.txt'
            if not path.exists():
                raise ValueError(f'no {path.name} written')
            tables[name] = read_sweep(path.read_text(), SWEEP_COLUMNS)
        supplies = on_grid(tables['up'], sweep_points(*SWEEP))
        on_grid(tables['down'], sweep_points(*SWEEP)[::-1])
        difference = sweep_disagreement(tables['up'], tables['down'])
        if difference > SWEEP_AGREEMENT:
            raise ValueError(f'rising and falling sweeps differ by {difference:.3f} % '
                             f'(more than {SWEEP_AGREEMENT} %)')
        currents = [current for row in tables['up'] for current in row[1:]]
        return {'sensitivity': {output: line_sensitivity(supplies, [row[k + 1] for row in tables['up']])
                                for k, output in enumerate(OUTPUTS)},
                'range': (min(currents) * 1e6, max(currents) * 1e6)}
    except ValueError as error:
        raise RunError(f'{folder}: {error}') from None


def run_drift(folder, deck, spiceinit):
    """tc of every output in ppm/C, as the drift bench gives it."""
    ngspice(folder, deck, spiceinit)
    try:
        rising = measure.read_table(folder / 'drift_rising.txt')
        falling = measure.read_table(folder / 'drift_falling.txt')
        figures, reasons = measure.sweep_figures(rising, falling, measure.temperature_coefficient,
                                                 measure.NOMINAL_TEMPERATURE)
    except measure.MeasureError as error:
        raise RunError(f'{folder}: {error}') from None
    if reasons:
        raise RunError(f'{folder}: ' + '; '.join(reasons))
    return dict(zip(OUTPUTS, figures))


def transient_op_runs(folder):
    """Run folders under folder whose operating point came from the transient op."""
    return sorted(log.parent.name for log in pathlib.Path(folder).glob('*/run.log')
                  if TRANSIENT_OP in log.read_text().lower())


# Rs tuning

def tune(name, unit, startup, inner, start_length, folder, spiceinit, log, tail=()):
    """Segment length that centres the mean of the four outputs at tt, 27 C, 3.3 V."""
    history = []
    length = start_length
    for step in range(10):
        block = subckt(unit, length, startup, inner, tail)
        deck = bench(f'iref unit study {name}, Rs tuning', block, 'tt', 'typ', 27, NOMINAL_SUPPLY, 'op', OP_CONTROL)
        figures = run_op(folder / f'tune_{step}', deck, spiceinit)
        mean = statistics.mean(figures['iout'])
        history.append((length, mean))
        log(f'{name}: Rs segment l = {length:.2f} um, mean of the outputs {mean:.5f} uA')
        if abs(mean / TARGET - 1) < 0.001:
            break

        # current goes roughly as 1/Rs, then secant on the last two points
        if len(history) == 1:
            proposal = length * mean / TARGET
        else:
            (l0, m0), (l1, m1) = history[-2], history[-1]
            proposal = l1 if m1 == m0 else l1 + (TARGET - m1) * (l1 - l0) / (m1 - m0)
        proposal = round(proposal, 2)
        if proposal == length:
            break
        length = proposal

    length, mean = min(history, key=lambda item: abs(item[1] - TARGET))
    if not centred(mean):
        raise RunError(f'{name}: Rs tuning ended at {mean:.4f} uA, outside {TARGET_TOLERANCE} % of {TARGET} uA')
    return length, mean


# area

def startup_groups(lines):
    """Start-up devices as drawn: devices joined through *_MID* nets or through nets inside one instance
    form one series stack."""
    devices = [parse_device(line) for line in lines]
    parent = list(range(len(devices)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for a, b in itertools.combinations(range(len(devices)), 2):
        shared = set(devices[a]['nodes'][::2]) & set(devices[b]['nodes'][::2])
        if any('_MID' in net or '.' in net for net in shared):
            parent[root(a)] = root(b)
    groups = collections.defaultdict(list)
    for index, device in enumerate(devices):
        groups[root(index)].append(device)

    result = []
    for members in groups.values():
        sizes = {(d['model'], d['parameters'].get('w'), d['parameters'].get('l'), d['parameters'].get('ng', '1'))
                 for d in members}
        if len(sizes) != 1:
            raise ValueError(f'start-up stack {members[0]["name"]} mixes device sizes {sorted(sizes)}')
        model, w, l, ng = sizes.pop()
        result.append({'name': members[0]['name'] if len(members) == 1 else f'{members[0]["name"]}..{members[-1]["name"]}',
                       'model': model, 'w': spice_number(w) * 1e6, 'l': spice_number(l) * 1e6,
                       'ng': int(ng), 'stack': len(members)})
    return result


def area(unit, rs_length, startup):
    """Summed bounding-box areas of the drawn devices, um2, as a list of (part, count, each)."""
    import klayout.db as db
    from floorbias import devices, tech
    from floorbias.primitives import ResArray

    layout = db.Layout()
    layout.dbu = tech.DBU

    def box_area(drawn):
        box = drawn.bbox.to_dtype(tech.DBU)
        return box.width() * box.height()

    parts = []
    for polarity, units in (('sg13_hv_nmos', nmos_units(unit.k)), ('sg13_hv_pmos', PMOS_UNITS)):
        each = [box_area(devices.mos(layout, polarity, unit.w, unit.l, unit.ng, unit.devices, name=name))
                for name, *_ in units]
        parts.append((f'{polarity} units', len(each), sum(each) / len(each)))
    for group in startup_groups(startup):
        if group['model'] == 'rppd':
            raise ValueError('area: rppd in the start-up is not drawn here')
        drawn = devices.mos(layout, group['model'], group['w'], group['l'], group['ng'], group['stack'])
        parts.append((f'start-up {group["name"]} ({group["w"]:g}/{group["l"]:g} um x {group["stack"]})',
                      1, box_area(drawn)))
    rs = ResArray(RS_WIDTH, rs_length, RS_SEGMENTS, dummies=RS_DUMMIES, labels=False, ring=False, layout=layout)
    parts.append((f'Rs array {RS_SEGMENTS} + {2 * RS_DUMMIES}', 1, box_area(rs)))
    if unit.isolated:
        # the M2 units already count above, so only the ring and margin of the isolbox are added
        length, width = isolbox_size(unit)
        m2 = next(each for part, _, each in parts if part == 'sg13_hv_nmos units')
        parts.append(('isolbox of M2, ring and margin', 1, length * width - unit.k * m2))
    return parts


# study

def schematic_candidate(text, lines, rs_length, netlist, tail=()):
    """Name of the candidate whose core at the schematic's Rs is the schematic core."""
    differences = {name: core_differences(text, lines, core_lines(unit, rs_length, tail))
                   for name, unit in CANDIDATES.items()}
    nearest = min(differences, key=lambda name: len(differences[name]))
    if differences[nearest]:
        more = f' and {len(differences[nearest]) - 3} more' if len(differences[nearest]) > 3 else ''
        raise ValueError(f'no candidate matches the schematic core in {netlist}, the nearest, candidate {nearest} '
                         'template differs: ' + '; '.join(differences[nearest][:3]) + more)
    return nearest


def study(netlist, out, candidates=None, workers=JOBS, log=print):
    spiceinit = kit_spiceinit()
    text = pathlib.Path(netlist).read_text()
    lines = device_lines(text)
    startup = startup_lines(lines)
    inner = definitions(text, startup)
    drawn_startup = flatten(text, startup)
    start_length = segment_length(lines)
    tail = rs_tail(lines)

    name = schematic_candidate(text, lines, start_length, netlist, tail)
    log(f'candidate {name} template matches the schematic core in {netlist}')
    candidates = CANDIDATES if candidates is None else candidates

    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        tuned = {name: pool.submit(tune, name, unit, startup, inner, start_length, out / name, spiceinit, log, tail)
                 for name, unit in candidates.items()}
        tuned = {name: job.result() for name, job in tuned.items()}

    corners = list(itertools.product(PROCESSES, PASSIVES))
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        try:
            for name, unit in candidates.items():
                length = tuned[name][0]
                block = subckt(unit, length, startup, inner, tail)
                (out / name).mkdir(parents=True, exist_ok=True)
                (out / name / 'iref.spice').write_text(block + '\n')
                title = f'iref unit study {name}'
                for process, passive in corners:
                    corner = corner_name(process, passive)
                    deck = bench(f'{title}, op', block, process, passive, 27, NOMINAL_SUPPLY, 'op', OP_CONTROL)
                    jobs[name, 'op', corner] = pool.submit(run_op, out / name / f'op_{corner}', deck, spiceinit)
                    deck = bench(f'{title}, op', block, process, passive, HOT_TEMPERATURE, HIGH_SUPPLY, 'op',
                                 OP_CONTROL)
                    jobs[name, 'hot', corner] = pool.submit(run_op, out / name / f'hot_{corner}', deck, spiceinit)
                    for temperature, loads in itertools.product(TEMPERATURES, ('core', 'op')):
                        deck = bench(f'{title}, line', block, process, passive, temperature, NOMINAL_SUPPLY,
                                     loads, LINE_CONTROL)
                        folder = out / name / f'line_{loads}_{corner}_{temperature}C'
                        jobs[name, 'line', loads, corner, temperature] = pool.submit(run_line, folder, deck, spiceinit)
                for number, seeds in enumerate(SEED_SETS):
                    for seed in seeds:
                        deck = bench(f'{title}, mismatch', block, 'tt', 'typ', 27, NOMINAL_SUPPLY, 'op',
                                     OP_CONTROL, seed=seed)
                        jobs[name, 'mismatch', number, seed] = pool.submit(
                            run_op, out / name / f'mismatch_{seed}', deck, spiceinit)
                deck = bench(f'{title}, drift', block, 'tt', 'typ', 27, NOMINAL_SUPPLY, 'op', DRIFT_CONTROL,
                             options=(DRIFT_TOLERANCE, NODESET))
                jobs[name, 'drift'] = pool.submit(run_drift, out / name / 'drift', deck, spiceinit)
            results = {key: job.result() for key, job in jobs.items()}
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    summary = {}
    for name, unit in candidates.items():
        length, mean = tuned[name]
        summary[name] = summarise(name, unit, length, mean, results, corners, drawn_startup, out / name)
        summary[name]['rs_tail'] = len(tail)
    return summary


def spice_equal(a, b):
    """Two instance lines equal up to the spelling of their numbers."""
    fields_a, fields_b = a.split(), b.split()
    if len(fields_a) != len(fields_b):
        return False
    for x, y in zip(fields_a, fields_b):
        if x == y:
            continue
        if '=' not in x or '=' not in y or x.split('=')[0] != y.split('=')[0]:
            return False
        try:
            if abs(spice_number(x.split('=')[1]) - spice_number(y.split('=')[1])) > 1e-15:
                return False
        except ValueError:
            return False
    return True


def summarise(name, unit, length, mean, results, corners, startup, folder):
    ops = {corner_name(*c): results[name, 'op', corner_name(*c)] for c in corners}
    low = lowest({corner: min(figures['iout']) for corner, figures in ops.items()})
    high = worst({corner: max(figures['iout']) for corner, figures in ops.items()})
    tt = ops['tt']['iout']
    hot = {corner_name(*c): results[name, 'hot', corner_name(*c)] for c in corners}
    supply = worst({corner: figures['idd'][0] for corner, figures in hot.items()})
    line = {}
    for loads in ('core', 'op'):
        per_case = {}
        for corner, temperature in itertools.product([corner_name(*c) for c in corners], TEMPERATURES):
            output, value = worst(results[name, 'line', loads, corner, temperature]['sensitivity'])
            per_case[f'{corner}, {temperature} C, {output}'] = value
        line[loads] = worst(per_case)
        line[loads, 'over'] = sum(value > LINE_LIMIT for value in per_case.values())
        line[loads, 'count'] = len(per_case)
    span = {f'{corner}, {temperature} C': results[name, 'line', 'op', corner, temperature]['range']
            for corner, temperature in itertools.product([corner_name(*c) for c in corners], TEMPERATURES)}
    span_low = lowest({case: low for case, (low, _) in span.items()})
    span_high = worst({case: high for case, (_, high) in span.items()})
    mismatch = []
    for number, seeds in enumerate(SEED_SETS):
        samples = [results[name, 'mismatch', number, seed] for seed in seeds]
        mismatch.append({
            'seeds': f'{seeds[0]}..{seeds[-1]}',
            'IOUT': sigma_over_mean(sample['iout_sink'][0] for sample in samples),
            'IBP0': sigma_over_mean(sample['iout_source'][0] for sample in samples),
            'IOUT mean': statistics.mean(sample['iout_sink'][0] for sample in samples),
        })
    parts = area(unit, length, startup)
    transient = collections.Counter(run.split('_')[0] for run in transient_op_runs(folder))
    return {
        'unit': unit.label(), 'rs_length': length, 'tt_mean': mean,
        'tt_spread': (max(tt) - min(tt)) / statistics.mean(tt) * 100,
        'low': low, 'high': high, 'ops': ops, 'line': line, 'mismatch': mismatch,
        'span_low': span_low, 'span_high': span_high, 'idd': supply,
        'drift': worst(results[name, 'drift']), 'gate_area': unit.gate_area(),
        'parts': parts, 'area': sum(count * each for _, count, each in parts),
        'transient': transient,
    }


# reports

def table(name, result):
    lines = [f'Candidate {name}: {result["unit"]}',
             f'  Rs segment l            {result["rs_length"]:.2f} um (8 x 0.5 um rppd'
             + (f', then the {result["rs_tail"]} other segments of the schematic)' if result.get('rs_tail') else ')'),
             f'  mean at tt              {result["tt_mean"]:.4f} uA, outputs spread {result["tt_spread"]:.2f} %',
             '  corner    IOUT    IBN1    IBP0    IBP1     idd']
    for corner, figures in result['ops'].items():
        outputs = ' '.join(f'{value:7.4f}' for value in figures['iout'])
        lines.append(f'  {corner:<8}{outputs} {figures["idd"][0]:7.3f}')
    lines += [
        f'  outputs over 15 corners {result["low"][1]:.4f} uA ({result["low"][0]}) to '
        f'{result["high"][1]:.4f} uA ({result["high"][0]})',
        f'  line, core alone        {result["line"]["core"][1]:.2f} %/V at {result["line"]["core"][0]}, '
        f'{result["line"]["core", "over"]} of {result["line"]["core", "count"]} sweeps over {LINE_LIMIT:g} %/V',
        f'  line, loaded            {result["line"]["op"][1]:.2f} %/V at {result["line"]["op"][0]}, '
        f'{result["line"]["op", "over"]} of {result["line"]["op", "count"]} sweeps over {LINE_LIMIT:g} %/V',
        f'  outputs, loaded sweeps  {result["span_low"][1]:.4f} uA ({result["span_low"][0]}) to '
        f'{result["span_high"][1]:.4f} uA ({result["span_high"][0]})',
        f'  idd at {HOT_TEMPERATURE} C, {HIGH_SUPPLY} V     {result["idd"][1]:.3f} uA at {result["idd"][0]}',
        f'  drift at tt, 3.3 V      {result["drift"][1]:.1f} ppm/C on {result["drift"][0]}',
    ]
    for entry in result['mismatch']:
        lines.append(f'  mismatch, seeds {entry["seeds"]:<8} sigma/mean IOUT {entry["IOUT"]:.2f} %, '
                     f'IBP0 {entry["IBP0"]:.2f} % (IOUT mean {entry["IOUT mean"]:.4f} uA)')
    for part, count, each in result['parts']:
        lines.append(f'  area {part:<44} {count} x {each:8.1f} um2')
    lines.append(f'  area, summed bounding boxes {result["area"]:.0f} um2, gate area of a unit '
                 f'{result["gate_area"]:g} um2')
    counts = result['transient']
    lines.append(f'  operating points from the transient op: {counts["op"]} op, {counts["line"]} line, '
                 f'{counts["mismatch"]} mismatch, {counts["tune"]} tuning runs')
    return '\n'.join(lines)


def markdown(summary, netlist):
    names = list(summary)
    rows = [
        ('Unit', lambda r: r['unit']),
        ('Rs segment length (um)', lambda r: f'{r["rs_length"]:.2f}'),
        ('Mean of the outputs at tt (uA)', lambda r: f'{r["tt_mean"]:.4f}'),
        ('Output spread at tt (%)', lambda r: f'{r["tt_spread"]:.2f}'),
        ('Outputs over 15 corners, 27 C, 3.3 V (uA)',
         lambda r: f'{r["low"][1]:.3f} ({r["low"][0]}) to {r["high"][1]:.3f} ({r["high"][0]})'),
        ('Line, core alone (%/V)', lambda r: f'{r["line"]["core"][1]:.2f} ({r["line"]["core"][0]})'),
        ('Line, loaded (%/V)', lambda r: f'{r["line"]["op"][1]:.2f} ({r["line"]["op"][0]})'),
        (f'Sweeps over {LINE_LIMIT:g} %/V, core alone and loaded',
         lambda r: f'{r["line"]["core", "over"]} and {r["line"]["op", "over"]} of {r["line"]["op", "count"]}'),
        ('Outputs over the loaded sweeps, 15 corners, -40 to 125 C, 2.7 to 3.6 V (uA)',
         lambda r: f'{r["span_low"][1]:.3f} ({r["span_low"][0]}) to {r["span_high"][1]:.3f} ({r["span_high"][0]})'),
        (f'Supply current at {HOT_TEMPERATURE} C, {HIGH_SUPPLY} V, worst corner (uA)', lambda r: f'{r["idd"][1]:.3f} ({r["idd"][0]})'),
        ('Drift at tt, 3.3 V, worst output (ppm/C)', lambda r: f'{r["drift"][1]:.1f} ({r["drift"][0]})'),
    ]
    for number, seeds in enumerate(SEED_SETS):
        label = f'seeds {seeds[0]} to {seeds[-1]}'
        rows.append((f'Sigma/mean IOUT, {label} (%)', lambda r, n=number: f'{r["mismatch"][n]["IOUT"]:.2f}'))
        rows.append((f'Sigma/mean IBP0, {label} (%)', lambda r, n=number: f'{r["mismatch"][n]["IBP0"]:.2f}'))
    rows.append(('Gate area of a unit (um2)', lambda r: f'{r["gate_area"]:g}'))
    rows.append(('Summed device area (um2)', lambda r: f'{r["area"]:.0f}'))

    text = ['# Unit-choice study of the current reference', '',
            'Written by designs/iref/study/candidates.py.', '',
            'Each candidate has K = 4 unless its unit says otherwise, the eight-segment rppd Rs (w = 0.5 um) with '
            'its segment length set for a mean output of 1.00 uA at tt, 27 C, 3.3 V, and the start-up of the '
            f'schematic netlist ({netlist}). Op runs cover the 15 corners at 27 C and 3.3 V, and again at 125 C and '
            '3.6 V for the supply current. Line sweeps run the supply from 2.7 to 3.6 V at the 15 corners and -40, '
            '27 and 125 C, and the worst output is given. The drift deck sweeps the temperature from -40 to 125 C '
            'at tt and 3.3 V as the drift bench does. "Core alone" holds the '
            'sinks at 1.5 V and the sources at VDD - 1.5 V, "loaded" uses the op bench loads. Mismatch uses the '
            "kit's mismatch sections at tt, 27 C, 3.3 V, 40 seeds per set. The area is the sum of the bounding "
            'boxes of the drawn devices, without dummies, rings or routing.', '',
            "At -40 C many first operating points are only found by ngspice's transient op, which runs here "
            'for 200 us with gear integration as in the op bench. Every line deck therefore sweeps the supply up '
            f'and then down, and a run whose two sweeps differ by more than {SWEEP_AGREEMENT} % of the current at '
            '3.3 V is counted as failed. The sensitivity is taken from the rising sweep.', '',
            'The start-up is the same for every candidate: ' + ', '.join(
                part.removeprefix('start-up ') for part, _, _ in summary[names[0]]['parts']
                if part.startswith('start-up')) + '. Each candidate subcircuit is kept as '
            'build/study/NAME/iref.spice.', '']
    tail = summary[names[0]].get('rs_tail')
    if tail:
        text += [f'The schematic\'s Rs goes on past its rppd segments through {tail} more segments (the rsil '
                 'section), which every candidate carries as drawn. Only the rppd length is tuned, and the area '
                 'leaves the rsil section out.', '']
    text += [
            '| | ' + ' | '.join(f'{name}' for name in names) + ' |',
            '|---|' + '---|' * len(names)]
    for label, value in rows:
        text.append(f'| {label} | ' + ' | '.join(value(summary[name]) for name in names) + ' |')
    return '\n'.join(text) + '\n'


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('--netlist', default='build/iref.spice', help='schematic netlist that gives the start-up')
    parser.add_argument('--out', default='build/study')
    parser.add_argument('--only', nargs='+', metavar='NAME', choices=[*CANDIDATES, *LEVERS],
                        help='run these candidates only (default: ' + ' '.join(CANDIDATES) + ')')
    parser.add_argument('--jobs', type=int, default=JOBS, help='ngspice runs at once')
    arguments = parser.parse_args(argv)
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    known = CANDIDATES | LEVERS
    chosen = {name: known[name] for name in arguments.only} if arguments.only else CANDIDATES

    try:
        summary = study(arguments.netlist, out, chosen, arguments.jobs)
    except (RunError, ValueError, OSError) as error:
        print(f'candidates: {error}', file=sys.stderr)
        return 1

    for name, result in summary.items():
        print()
        print(table(name, result))
    (out / 'candidates.md').write_text(markdown(summary, arguments.netlist))
    print(f'\nsummary written to {out / "candidates.md"}')
    return 0


if __name__ == '__main__':
    sys.exit(main())

#!/usr/bin/env python3
"""Eq. 2.18 of the thesis recomputed from the operating points of our own devices, beside ngspice."""

import argparse
import concurrent.futures
import dataclasses
import math
import pathlib
import re
import statistics
import sys

from floorbias.sim import (RunError, corner_deck, corner_name, device_lines, kit_spiceinit, ngspice, parse_device,
                           spice_number)

K = 4
RS_SEGMENTS = 8
TOLERANCE = 10.0

# Within 3 points of ngspice a retune of Rs lands inside the specification's 0.95 to 1.05 uA at
# tt with 2 points left for the spread of the outputs. The sign must agree as well, because a
# small change of the wrong sign still sends the retune the wrong way.
TRACKING = 3.0
RS_FACTOR = 1.2
NOMINAL = ('tt', 'typ', 27, 3.3)
EXTREME = ('ff', 'wcs', -40, 3.3)
JOBS = 2

M1 = ('xm1a', 'xm1b')
M2 = tuple((f'xm2_{k}a', f'xm2_{k}b') for k in range(1, K + 1))

# PSP 103 operating-point names that the kit's hv model answers to (it has no idsat or von)
QUANTITIES = ('ids', 'vth', 'vgs', 'vds', 'vsb', 'vdss', 'gm', 'gmb', 'gds')
PROBE = 'nsg13_hv_nmos'
NODES = ('ng', 'rs')
OUTPUTS = {'iout': 'viout', 'ibn1': 'vibn1', 'ibp0': 'vibp0', 'ibp1': 'vibp1'}
OP_FILE = 'op.txt'
LINE = re.compile(r'^\s*(\w+)\s*=\s*(.*?)\s*$')
CASE = re.compile(r'(tt|ss|ff|sf|fs)(?:_res_(bcs|wcs))?,(-?\d+(?:\.\d+)?),(\d+(?:\.\d+)?)')


def required():
    """Names the op-point file must hold, as {device: quantities}; node and out hold voltages and outputs."""
    names = {device: QUANTITIES for unit in (M1,) + M2 for device in unit}
    names['node'] = NODES
    names['out'] = tuple(OUTPUTS)
    return names


# op-point file

def read_op_points(path, names=None):
    """The op-point file as {device: {quantity: value}} in V, A and S."""
    names = required() if names is None else names
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ValueError(f'{path}: op-point file missing') from None

    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith('#'):
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f'{path}, line {number}: not a "name = number" line: {line.strip()!r}')
        name, text_value = match.group(1).lower(), match.group(2)
        try:
            value = float(text_value)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ValueError(f'{path}, line {number}: garbled number {text_value!r} for {name}')
        if name in values:
            raise ValueError(f'{path}, line {number}: {name} given twice')
        values[name] = value

    points = {}
    for device, quantities in names.items():
        for quantity in quantities:
            key = f'{device}_{quantity}'
            if key not in values:
                raise ValueError(f'{path}: no {quantity} of {device} ({key})')
            points.setdefault(device, {})[quantity] = values[key]
    return points


def probe_lines(deck):
    """Control lines after op that print every value of required() into OP_FILE."""
    present = {parse_device(line)['name'].lower() for line in device_lines(deck)}
    lets = []
    for device in required():
        if device in ('node', 'out'):
            continue
        if device not in present:
            raise ValueError(f'deck: no device {device.upper()} in the iref subcircuit')
        lets += [f'let {device}_{quantity} = @n.x1.{device}.{PROBE}[{quantity}]' for quantity in QUANTITIES]
    lets += [f'let node_{node} = v(x1.{node})' for node in NODES]
    lets += [f'let out_{output} = i({source})' for output, source in OUTPUTS.items()]
    prints = [f'print {line.split()[1]} >> {OP_FILE}' for line in lets]
    return ['set numdgt=10'] + lets + prints


def lengthen_rs(deck, factor):
    """The deck with every rppd segment of Rs longer by factor."""
    count = 0

    def longer(match):
        nonlocal count
        count += 1
        return f'{match.group(1)}l={spice_number(match.group(2)) * factor:.6g}'

    deck = re.sub(r'^(XR\d+ \S+ \S+ \S+ rppd .*?)l=(\S+)', longer, deck, flags=re.MULTILINE | re.IGNORECASE)
    if count != RS_SEGMENTS:
        raise ValueError(f'deck: expected {RS_SEGMENTS} rppd segments of Rs, found {count}')
    return deck


def segment_length(deck):
    """Length of the Rs segments in um."""
    lengths = {parse_device(line)['parameters']['l'] for line in device_lines(deck)
               if parse_device(line)['model'] == 'rppd'}
    if len(lengths) != 1:
        raise ValueError(f'deck: Rs segments differ in length {sorted(lengths)}')
    return spice_number(lengths.pop()) * 1e6


# Eq. 2.18

def stack_gm(top, bottom):
    """Gate transconductance of a unit of two series devices on one gate."""
    # small-signal, with the middle node solved out between the two devices
    top_conductance = top['gm'] + top['gmb'] + top['gds']
    return (top['gm'] * bottom['gds'] + top_conductance * bottom['gm']) / (bottom['gds'] + top_conductance)


def eq_2_18(beta, rs, k=K):
    if not (beta > 0 and rs > 0):
        raise ValueError(f'Eq. 2.18: beta {beta} and Rs {rs} must be positive')
    return 2 / (beta * rs ** 2) * (1 - 1 / math.sqrt(k)) ** 2


def solve(rs, beta1, beta2, delta_vth, body=0.0, vrs=0.0):
    """Current that closes I*Rs = delta_vth - body*(I*Rs - vrs) + sqrt(2I/beta1) - sqrt(2I/beta2).

    delta_vth is Vth1 - Vth2 where V(RS) = vrs, and M2's threshold moves by body per volt of V(RS).
    The loop is a quadratic in sqrt(I).
    """
    if not (rs > 0 and beta1 > 0 and beta2 > 0):
        raise ValueError(f'loop: Rs {rs} and betas {beta1}, {beta2} must be positive')
    if not 0 <= body < 1:
        raise ValueError(f'loop: body coefficient {body} outside 0 to 1')
    slope = math.sqrt(2 / beta1) - math.sqrt(2 / beta2)
    effective_rs = rs * (1 + body)
    offset = delta_vth + body * vrs
    discriminant = slope ** 2 + 4 * effective_rs * offset
    if discriminant < 0:
        raise ValueError(f'loop: no square-law operating point at Rs = {rs:.6g} Ohm')

    # The larger root is the running point. With M2's threshold above M1's the smaller root is
    # positive too, but it lies far down in weak inversion where the square law means nothing.
    root = (slope + math.sqrt(discriminant)) / (2 * effective_rs)
    if not root > 0:
        raise ValueError(f'loop: no positive square-law current at Rs = {rs:.6g} Ohm')
    return root ** 2


@dataclasses.dataclass
class Side:
    """M1, or the four M2 units together, as the loop sees it."""
    current: float
    vgs: float
    vth: float
    gm: float

    # PSP threshold, square law through the op point
    @property
    def overdrive(self):
        return self.vgs - self.vth

    @property
    def beta(self):
        return 2 * self.current / self.overdrive ** 2

    # square law tangent to the unit's own ID(VGS)
    @property
    def tangent_overdrive(self):
        return 2 * self.current / self.gm

    @property
    def tangent_threshold(self):
        return self.vgs - self.tangent_overdrive

    @property
    def tangent_beta(self):
        return self.gm ** 2 / (2 * self.current)


@dataclasses.dataclass
class Loop:
    m1: Side
    m2: Side
    rs: float
    vrs: float
    body: float
    outputs: list

    @property
    def mean(self):
        return statistics.mean(self.outputs)

    def predicted(self, rs=None):
        """Corrected form at this Rs or another, every device figure held from this op point."""
        return solve(self.rs if rs is None else rs, self.m1.tangent_beta, self.m2.tangent_beta,
                     self.m1.tangent_threshold - self.m2.tangent_threshold, self.body, self.vrs)

    def held(self, rs=None):
        """Square law through the op point with the PSP thresholds held, printed for reference only."""
        return solve(self.rs if rs is None else rs, self.m1.beta, self.m2.beta, self.m1.vth - self.m2.vth)


def loop(points):
    """M1 and M2 as the loop sees them, from an op-point dict."""
    # NG is the VGS of XM1B and NG - V(RS) the VGS of every XM2_kB, so the bottom devices close the
    # loop and their VGS and thresholds go into it. The gm is that of the whole unit with the middle
    # node solved out, because a bottom device runs in the linear region and its own gm is not the
    # slope of the unit's ID(VGS).
    bottom1 = points[M1[1]]
    bottom2 = [points[bottom] for _, bottom in M2]
    i2 = sum(device['ids'] for device in bottom2)
    vrs = points['node']['rs']
    m1 = Side(current=bottom1['ids'], vgs=bottom1['vgs'], vth=bottom1['vth'], gm=stack_gm(points[M1[0]], bottom1))
    m2 = Side(current=i2, vgs=statistics.mean(device['vgs'] for device in bottom2),
              vth=statistics.mean(device['vth'] for device in bottom2),
              gm=sum(stack_gm(points[top], points[bottom]) for top, bottom in M2))
    body = statistics.mean(device['gmb'] / device['gm'] if device['gm'] > 0 else math.nan for device in bottom2)
    state = Loop(m1=m1, m2=m2, rs=vrs / i2 if i2 > 0 else math.nan, vrs=vrs, body=body,
                 outputs=[points['out'][name] for name in OUTPUTS])

    for label, value in (('M1 current', m1.current), ('M2 current', m2.current), ('Rs', state.rs),
                         ('M1 overdrive', m1.overdrive), ('M2 overdrive', m2.overdrive),
                         ('M1 gm', m1.gm), ('M2 gm', m2.gm), ('mean output', state.mean)):
        if not value > 0:
            raise ValueError(f'loop: {label} is {value}, not positive')
    if not 0 <= body < 1:
        raise ValueError(f'loop: gmb/gm of XM2_kB is {body}, outside 0 to 1')
    return state


def forms(state):
    """Predicted current of each form, in A."""
    return {
        'Eq. 2.18, 2I/Vov^2 of XM1B': eq_2_18(state.m1.beta, state.rs),
        'Eq. 2.18, gm^2/2I of M1 unit': eq_2_18(state.m1.tangent_beta, state.rs),
        'square law, PSP vth held': state.held(),
        'corrected, tangent and body': state.predicted(),
    }


def references(state):
    """The ngspice currents a prediction is held against."""
    return {'outputs': state.mean, 'M1': state.m1.current, 'M2': state.m2.current}


REFERENCE_LABELS = {'outputs': 'ngspice, mean of outputs', 'M1': 'ngspice, M1 branch', 'M2': 'ngspice, M2 branch'}


def error(predicted, simulated):
    return (predicted / simulated - 1) * 100


def worst(errors):
    """The (key, value) pair of largest magnitude."""
    if not errors:
        raise ValueError('worst: nothing to pick from')
    return max(errors.items(), key=lambda item: abs(item[1]))


def check_point(state, tolerance=TOLERANCE):
    """Worst error of the corrected form against the ngspice currents, and whether it is within tolerance (%)."""
    predicted = state.predicted()
    key, value = worst({name: error(predicted, current) for name, current in references(state).items()})
    return key, value, abs(value) <= tolerance


def tracks(predicted_change, simulated_change, tolerance=TRACKING):
    """Predicted change (%) of the same sign as the simulated one and within tolerance points of it."""
    if predicted_change == 0 or simulated_change == 0:
        return False
    same_sign = (predicted_change > 0) == (simulated_change > 0)
    return same_sign and abs(predicted_change - simulated_change) <= tolerance


def check_rs(nominal, changed, tolerance=TRACKING):
    """Changes in % of the corrected form (held at nominal, run at the changed Rs) and of ngspice."""
    # Only Rs is taken from the changed run, as V(RS) / I(M2) like the nominal one, so the contact
    # heads, which do not grow with the segments, stay in. Every device figure is the nominal one.
    predicted = error(nominal.predicted(changed.rs), nominal.predicted())
    simulated = error(changed.mean, nominal.mean)
    return predicted, simulated, tracks(predicted, simulated, tolerance)


# runs

def case_label(case, factor=1.0):
    process, passive, temperature, supply = case
    label = f'{corner_name(process, passive)}, {temperature:g} C, {supply:g} V'
    return label if factor == 1.0 else f'{label}, Rs segments x {factor:g}'


def folder_name(case, factor=1.0):
    process, passive, temperature, supply = case
    name = f'{corner_name(process, passive)}_{temperature:g}C_{supply:g}V'
    return name if factor == 1.0 else f'{name}_rs{factor:g}'


def parse_case(text):
    match = CASE.fullmatch(text)
    if not match:
        raise argparse.ArgumentTypeError(f'{text!r} is not CORNER,TEMPERATURE,SUPPLY (for example ss_res_bcs,125,3.3)')
    process, passive, temperature, supply = match.groups()
    return process, passive or 'typ', float(temperature), float(supply)


def run(template, case, factor, out, spiceinit):
    """One op run with the probes; returns the op-point file and the Rs segment length in um."""
    deck = corner_deck(template, *case)
    if factor != 1.0:
        deck = lengthen_rs(deck, factor)
    deck, count = re.subn(r'^op$', lambda _: '\n'.join(['op'] + probe_lines(deck)), deck, flags=re.MULTILINE)
    if count != 1:
        raise ValueError(f'deck: expected one op line, found {count}')
    folder = out / folder_name(case, factor)
    ngspice(folder, deck, spiceinit)
    return folder / OP_FILE, segment_length(deck)


# report

def table(label, length, state):
    lines = [f'{label}',
             f'  Rs = V(RS) / I(M2) = {state.rs / 1e3:.3f} kOhm, {RS_SEGMENTS} segments of {length:.3f} um, '
             f'V(RS) = {state.vrs * 1e3:.2f} mV',
             f'  {"":<12}{"VGS":>9}{"vth":>9}{"Vth":>9}{"Vov":>9}{"Vov":>9}{"ID/gm":>9}{"2I/Vov^2":>11}{"gm^2/2I":>10}',
             f'  {"device":<12}{"(mV)":>9}{"PSP":>9}{"tangent":>9}{"PSP":>9}{"tangent":>9}{"(mV)":>9}'
             f'{"(uA/V2)":>11}{"(uA/V2)":>10}']
    for name, side in (('M1 XM1B', state.m1), ('M2 XM2_kB', state.m2)):
        millivolts = (side.vgs, side.vth, side.tangent_threshold, side.overdrive, side.tangent_overdrive,
                      side.current / side.gm)
        lines.append(f'  {name:<12}' + ''.join(f'{value * 1e3:9.2f}' for value in millivolts)
                     + f'{side.beta * 1e6:11.2f}{side.tangent_beta * 1e6:10.2f}')
    lines.append(f'  M2 threshold moves with V(RS) by gmb/gm of XM2_kB = {state.body:.3f}')

    currents = references(state)
    lines.append(f'  {"current":<30}{"I (uA)":>9}' + ''.join(f'{"vs " + key:>12}' for key in currents))
    lines += [f'  {REFERENCE_LABELS[key]:<30}{value * 1e6:9.4f}' for key, value in currents.items()]
    try:
        predictions = forms(state)
    except ValueError as problem:
        return '\n'.join(lines + [f'  {problem}'])
    for name, value in predictions.items():
        lines.append(f'  {name:<30}{value * 1e6:9.4f}' + ''.join(
            f'{error(value, current):+10.2f} %' for current in currents.values()))
    return '\n'.join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('--deck', default='build/benches/op.spice')
    parser.add_argument('--out', default='build/sizing')
    parser.add_argument('--extreme', type=parse_case, default=EXTREME, metavar='CORNER,TEMPERATURE,SUPPLY',
                        help='second corner held to the tolerance (default ff_res_wcs,-40,3.3)')
    parser.add_argument('--factor', type=float, default=RS_FACTOR, help='length factor of every Rs segment')
    arguments = parser.parse_args(argv)
    out = pathlib.Path(arguments.out)

    runs = [(NOMINAL, 1.0), (arguments.extreme, 1.0), (NOMINAL, arguments.factor)]
    try:
        template = pathlib.Path(arguments.deck).read_text()
        spiceinit = kit_spiceinit()
        with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
            jobs = [pool.submit(run, template, case, factor, out, spiceinit) for case, factor in runs]
            results = [job.result() for job in jobs]
        states = [loop(read_op_points(path)) for path, _ in results]
    except (RunError, ValueError, OSError) as problem:
        print(f'sizing: {problem}', file=sys.stderr)
        return 1

    for (case, factor), (path, length), state in zip(runs, results, states):
        print(table(case_label(case, factor), length, state))
        print(f'  op points in {path}')
        print()

    # checks
    misses = []
    for (case, factor), state in zip(runs[:2], states[:2]):
        label = case_label(case)
        try:
            key, value, inside = check_point(state)
        except ValueError as problem:
            print(f'check {label}: {problem}')
            misses.append(label)
            continue
        print(f'check {label}: corrected form {value:+.2f} % at worst (against {key}), '
              f'{"within" if inside else "outside"} {TOLERANCE:g} %')
        if not inside:
            misses.append(label)

    label = f'Rs segments x {arguments.factor:g} at {case_label(NOMINAL)}'
    nominal, changed = states[0], states[2]
    try:
        predicted, simulated, inside = check_rs(nominal, changed)
    except ValueError as problem:
        print(f'check {label}: {problem}')
        misses.append(label)
    else:
        print(f'check {label}: Rs {error(changed.rs, nominal.rs):+.2f} %, ngspice {simulated:+.2f} %, '
              f'corrected form {nominal.predicted(changed.rs) * 1e6:.4f} uA, {predicted:+.2f} %, '
              f'{"within" if inside else "outside"} {TRACKING:g} points with the same sign')
        if not inside:
            misses.append(label)

    if misses:
        print(f'sizing miss: {"; ".join(misses)}')
        return 2
    print('sizing pass')
    return 0


if __name__ == '__main__':
    sys.exit(main())

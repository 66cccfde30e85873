#!/usr/bin/env python3
"""Drift of the reference at tt, split into the temperature coefficient of Rs, mobility and threshold."""

import argparse
import concurrent.futures
import dataclasses
import importlib.util
import math
import pathlib
import re
import sys

from segments import nominal

from floorbias import measure
from floorbias.sim import RunError, corner_deck, device_lines, kit_spiceinit, ngspice, parse_device, substitute

# Eq. 2.18 comes from the sizing script one folder up, loaded by its path
SPEC = importlib.util.spec_from_file_location('sizing', pathlib.Path(__file__).resolve().parents[1] / 'sizing.py')
sizing = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sizing)

COLD, NOMINAL, HOT = -40.0, 27.0, 125.0
SUPPLY = 3.3
JOBS = 2

# The study deck must give the drawn deck's outputs at 27 C within this, or its resistor values are wrong
# and the split means nothing.
AGREEMENT = 0.1

SWEEP = r'^dc temp -40 125 5$'
RISING = r'^wrdata drift_rising\.txt .*$'
RS_TABLE = 'rs_rising.txt'
RESISTORS = ('rppd', 'rsil')
RS_COLUMNS = ['v(x1.rs)'] + [f'@n.x1.{bottom}.{sizing.PROBE}[ids]' for _, bottom in sizing.M2]
PARTS = {
    'whole': 'every figure at its own temperature',
    'mobility': 'betas at temperature, threshold terms and Rs at 27 C',
    'threshold': 'threshold terms (Vth1 - Vth2, gmb/gm, V(RS)) at temperature, betas and Rs at 27 C',
    'mos': 'Rs at 27 C, the rest at temperature',
    'resistor': 'whole less the Rs-held current',
}


# decks

def rs_segments(deck):
    """The rppd and rsil lines of the iref subcircuit as (name, node, node); exactly RS_SEGMENTS of rppd."""
    segments, rppd = [], 0
    for line in device_lines(deck):
        device = parse_device(line)
        if device['model'] in RESISTORS:
            segments.append((device['name'], device['nodes'][0], device['nodes'][1]))
            rppd += device['model'] == 'rppd'
    if rppd != sizing.RS_SEGMENTS:
        raise ValueError(f'deck: expected {sizing.RS_SEGMENTS} rppd segments of Rs, found {rppd}')
    return segments


def chain_nodes(deck):
    """Nodes of the Rs chain other than VSS, lower case, in netlist order."""
    nodes = []
    for _, *ends in rs_segments(deck):
        for node in ends:
            if node.upper() != 'VSS' and node.lower() not in nodes:
                nodes.append(node.lower())
    return nodes


def segment_values(deck, voltages, current):
    """Ohms of every segment of Rs at an op point, from the chain's node voltages and the current in Rs."""
    if not current > 0:
        raise ValueError(f'Rs current {current} is not positive')
    values = {}
    for name, first, second in rs_segments(deck):
        drop = node_voltage(voltages, first) - node_voltage(voltages, second)
        if not drop > 0:
            raise ValueError(f'{name}: {drop} V across the segment, not positive')
        values[name] = drop / current
    return values


def node_voltage(voltages, node):
    if node.upper() == 'VSS':
        return 0.0
    if node.lower() not in voltages:
        raise ValueError(f'no voltage of chain node {node}')
    return voltages[node.lower()]


def plain_resistors(deck, values):
    """The deck with every segment of Rs replaced by a plain resistor of the given value and no TC."""
    names = [name for name, _, _ in rs_segments(deck)]
    if sorted(values) != sorted(names):
        raise ValueError(f'resistor values given for {sorted(values)}, the deck has {sorted(names)}')
    count = 0

    def plain(match):
        nonlocal count
        count += 1
        name, first, second = match.group(1), match.group(2), match.group(3)
        return f'R{name} {first} {second} {values[name]:.9g}'

    deck = re.sub(r'^(XR\d+)\s+(\S+)\s+(\S+)\s+\S+\s+(?:rppd|rsil)\b.*$', plain, deck,
                  flags=re.MULTILINE | re.IGNORECASE)
    if count != len(names):
        raise ValueError(f'deck: replaced {count} resistor lines, expected {len(names)}')
    return deck


def sweep_deck(deck):
    """The drift deck with V(RS) and the M2 currents of the rising sweep written beside the outputs."""
    saved = ' '.join(measure.COLUMNS + RS_COLUMNS)
    deck = substitute(deck, SWEEP, f'save {saved}\ndc temp -40 125 5')
    return substitute(deck, RISING, lambda match: f'{match.group(0)}\nwrdata {RS_TABLE} {" ".join(RS_COLUMNS)}')


def op_deck(template, temperature, nodes):
    """The op testbench at tt and this temperature, printing sizing's op points and the Rs chain voltages."""
    deck = corner_deck(template, 'tt', 'typ', temperature, SUPPLY)
    lets = [f'let chain_{node} = v(x1.{node})' for node in nodes]
    prints = [f'print chain_{node} >> {sizing.OP_FILE}' for node in nodes]
    probes = sizing.probe_lines(deck) + lets + prints
    return substitute(deck, r'^op$', '\n'.join(['op'] + probes))


# figures

def drift(temperatures, values, nominal=NOMINAL):
    """(value at the hottest point - value at the coldest) / value at nominal / span x 1e6, in ppm/C, with sign."""
    if len(temperatures) != len(values) or len(temperatures) < 2:
        raise ValueError('drift: needs matching lists of two points or more')
    pairs = sorted(zip(temperatures, values))
    (cold, low), (hot, high) = pairs[0], pairs[-1]
    if abs(cold - COLD) > 1e-6 or abs(hot - HOT) > 1e-6:
        raise ValueError(f'drift: sweep covers {cold:g} to {hot:g} C, not {COLD:g} to {HOT:g} C')
    try:
        reference = measure.value_at(temperatures, values, nominal, 'temperature')
    except measure.MeasureError as error:
        raise ValueError(str(error)) from None
    return (high - low) / reference / (hot - cold) * 1e6


def worst(figures):
    """The (name, value) pair with the largest value."""
    if not figures:
        raise ValueError('worst: nothing to pick from')
    return max(figures.items(), key=lambda item: item[1])


def agreement(drawn, study, limit=AGREEMENT):
    """Largest difference of the study deck's outputs from the drawn deck's, in %; raises past limit."""
    if len(drawn) != len(study) or not drawn:
        raise ValueError('agreement: needs one current of each deck for every output')
    if not all(value > 0 for value in drawn):
        raise ValueError(f'agreement: drawn currents {drawn} are not all positive')
    difference = max(abs(b / a - 1) * 100 for a, b in zip(drawn, study))
    if difference > limit:
        raise ValueError(f'the plain-resistor deck is {difference:.4f} % from the drawn deck at 27 C '
                         f'(more than {limit:g} %)')
    return difference


@dataclasses.dataclass
class Sweep:
    temperature: list
    outputs: dict
    rs: list
    branch: list
    tc: dict

    def at_nominal(self, values):
        return measure.value_at(self.temperature, values, NOMINAL, 'temperature')


def read_sweep(folder):
    """Both drift tables and the Rs table of one run, with the bench's tc of every output."""
    rising = measure.read_table(folder / 'drift_rising.txt')
    falling = measure.read_table(folder / 'drift_falling.txt')
    table = measure.read_table(folder / RS_TABLE, RS_COLUMNS)
    temperature = rising[next(iter(rising))]
    if table[next(iter(table))] != temperature:
        raise ValueError(f'{folder / RS_TABLE}: temperatures differ from drift_rising.txt')
    figures, reasons = measure.sweep_figures(rising, falling, measure.temperature_coefficient, NOMINAL)
    if reasons:
        raise ValueError(f'{folder}: ' + '; '.join(reasons))

    branch = [sum(row) for row in zip(*(table[column.lower()] for column in RS_COLUMNS[1:]))]
    if not all(current > 0 for current in branch):
        raise ValueError(f'{folder / RS_TABLE}: M2 current not positive at every point')
    rs = [voltage / current for voltage, current in zip(table[RS_COLUMNS[0]], branch)]
    outputs = {output: rising[column] for output, column in zip(measure.OUTPUTS, measure.COLUMNS)}
    return Sweep(temperature=temperature, outputs=outputs, rs=rs, branch=branch,
                 tc=dict(zip(measure.OUTPUTS, figures)))


# split by the corrected Eq. 2.18

@dataclasses.dataclass(frozen=True)
class Figures:
    """What the corrected form takes from one op point: the betas, the threshold terms and Rs."""
    beta1: float
    beta2: float
    delta_vth: float
    body: float
    vrs: float
    rs: float


def figures(state):
    return Figures(beta1=state.m1.tangent_beta, beta2=state.m2.tangent_beta,
                   delta_vth=state.m1.tangent_threshold - state.m2.tangent_threshold,
                   body=state.body, vrs=state.vrs, rs=state.rs)


def current(betas, thresholds, resistor):
    return sizing.solve(resistor.rs, betas.beta1, betas.beta2, thresholds.delta_vth, thresholds.body,
                        thresholds.vrs)


def split(cold, middle, hot, span=HOT - COLD):
    """Drift of each part in ppm/C, every current over the predicted current at 27 C."""
    reference = current(middle, middle, middle)

    def part(pick):
        return (current(*pick(hot)) - current(*pick(cold))) / reference / span * 1e6

    parts = {
        'whole': part(lambda point: (point, point, point)),
        'mobility': part(lambda point: (point, middle, middle)),
        'threshold': part(lambda point: (middle, point, middle)),
        'mos': part(lambda point: (point, point, middle)),
    }
    parts['resistor'] = parts['whole'] - parts['mos']
    parts['sum'] = parts['mobility'] + parts['threshold'] + parts['resistor']
    return parts


def square_law_mobility(cold=COLD, hot=HOT, nominal=NOMINAL, exponent=1.5):
    """Drift in ppm/C of a current that goes as 1/mobility, with mobility as T^-exponent."""
    kelvin = [temperature + 273.15 for temperature in (cold, nominal, hot)]
    low, reference, high = (value ** exponent for value in kelvin)
    return (high - low) / reference / (hot - cold) * 1e6


def beta_exponent(cold, hot, cold_temperature=COLD, hot_temperature=HOT):
    """n in beta ~ T^-n between the two points."""
    if not (cold > 0 and hot > 0):
        raise ValueError(f'betas {cold}, {hot} must be positive')
    return -math.log(hot / cold) / math.log((hot_temperature + 273.15) / (cold_temperature + 273.15))


# runs

def run_op(template, temperature, nodes, folder, spiceinit):
    ngspice(folder, op_deck(template, temperature, nodes), spiceinit)
    path = folder / sizing.OP_FILE
    state = sizing.loop(sizing.read_op_points(path))
    voltages = sizing.read_op_points(path, {'chain': tuple(nodes)})['chain']
    return state, voltages


def run_sweep(deck, folder, spiceinit):
    ngspice(folder, deck, spiceinit)
    return read_sweep(folder)


# report

def report(drawn, study, states, values, parts, deck):
    lines = [f'drift at tt, 3.3 V, -40 to 125 C, schematic deck {deck}',
             '',
             f'  {"output":<8}{"tc, drawn":>12}{"tc, plain R":>14}{"drift, drawn":>14}{"drift, plain R":>16}'
             f'{"R part":>12}']
    for output in measure.OUTPUTS:
        drawn_drift = drift(drawn.temperature, drawn.outputs[output])
        without = drift(study.temperature, study.outputs[output])
        lines.append(f'  {output:<8}{drawn.tc[output]:12.1f}{study.tc[output]:14.1f}{drawn_drift:+14.1f}'
                     f'{without:+16.1f}{drawn_drift - without:+12.1f}')
    name, value = worst(drawn.tc)
    lines += [f'  worst output {name}, {value:.1f} ppm/C as drawn (the bench figure, (max - min) / I(27 C) / 165 C)',
              '  drift is (I(125 C) - I(-40 C)) / I(27 C) / 165 C with its sign, in ppm/C',
              '  plain R is a study deck only: every rppd and rsil segment of Rs is replaced by a plain resistor of',
              '  its 27 C value with no temperature coefficient, so its drift is the MOS part',
              '']

    lines.append('  segment values at 27 C (kOhm): ' + ' '.join(f'{value / 1e3:.4f}' for value in values.values()))
    lines.append(f'  outputs of the two decks at 27 C differ by {agreement_figure(drawn, study):.4f} % '
                 f'(at most {AGREEMENT:g} %)')
    lines += ['',
              f'  {"temp (C)":>9}{"Rs drawn (kOhm)":>16}{"Rs plain (kOhm)":>17}{"IOUT drawn (uA)":>16}'
              f'{"IOUT plain (uA)":>17}']
    for index, temperature in enumerate(drawn.temperature):
        if index % 3:
            continue
        lines.append(f'  {temperature:9.0f}{drawn.rs[index] / 1e3:16.4f}{study.rs[index] / 1e3:17.4f}'
                     f'{drawn.outputs["IOUT"][index] * 1e6:16.5f}{study.outputs["IOUT"][index] * 1e6:17.5f}')
    lines += [f'  Rs = V(RS) / I(M2) at 27 C {drawn.at_nominal(drawn.rs) / 1e3:.4f} kOhm, '
              f'TC {drift(drawn.temperature, drawn.rs):+.1f} ppm/C as drawn, '
              f'{drift(study.temperature, study.rs):+.1f} ppm/C with plain resistors',
              '']

    cold, middle, hot = (states[temperature] for temperature in (COLD, NOMINAL, HOT))
    lines += ['  corrected Eq. 2.18 (designs/iref/sizing.py) from op points at -40, 27 and 125 C',
              f'  {"":<10}{"beta1":>10}{"beta2":>10}{"Vth1-Vth2":>11}{"gmb/gm":>8}{"V(RS)":>9}{"Rs":>10}'
              f'{"I(M2) ngspice":>15}{"I predicted":>13}',
              f'  {"":<10}{"(uA/V2)":>10}{"(uA/V2)":>10}{"(mV)":>11}{"":>8}{"(mV)":>9}{"(kOhm)":>10}'
              f'{"(uA)":>15}{"(uA)":>13}']
    for temperature, state in states.items():
        point = figures(state)
        predicted = current(point, point, point)
        lines.append(f'  {temperature:6.0f} C  {point.beta1 * 1e6:10.3f}{point.beta2 * 1e6:10.3f}'
                     f'{point.delta_vth * 1e3:11.3f}{point.body:8.4f}{point.vrs * 1e3:9.3f}{point.rs / 1e3:10.4f}'
                     f'{state.m2.current * 1e6:15.5f}{predicted * 1e6:13.5f}')
    lines += [f'  beta of M1 goes as T^-{beta_exponent(figures(cold).beta1, figures(hot).beta1):.3f}, '
              f'of M2 as T^-{beta_exponent(figures(cold).beta2, figures(hot).beta2):.3f}',
              f'  a square-law current as 1/mobility, with mobility as T^-1.5, would drift '
              f'{square_law_mobility():+.1f} ppm/C']

    simulated = {
        'whole': drift([COLD, NOMINAL, HOT], [state.m2.current for state in states.values()]),
        'mos': drift(study.temperature, study.branch),
    }
    simulated['resistor'] = drift(drawn.temperature, drawn.branch) - simulated['mos']
    lines += ['', f'  {"part (M2 branch)":<18}{"form (ppm/C)":>14}{"ngspice (ppm/C)":>17}   held']
    for key in ('whole', 'mobility', 'threshold', 'mos', 'resistor', 'sum'):
        other = f'{simulated[key]:+17.1f}' if key in simulated else f'{"":>17}'
        held = PARTS.get(key, 'mobility + threshold + resistor')
        lines.append(f'  {key:<18}{parts[key]:+14.1f}{other}   {held}')
    lines += [f'  ngspice: whole from the op runs ({drift(drawn.temperature, drawn.branch):+.1f} ppm/C in the drawn '
              'sweep), MOS part from the plain-R sweep, resistor part the drawn sweep less it',
              f'  whole: form {parts["whole"]:+.1f} against ngspice {simulated["whole"]:+.1f} ppm/C, '
              f'{parts["whole"] - simulated["whole"]:+.1f} ppm/C '
              f'({(parts["whole"] / simulated["whole"] - 1) * 100:+.1f} %)',
              f'  sum of the parts {parts["sum"]:+.1f} against the whole {parts["whole"]:+.1f} ppm/C, '
              f'{parts["sum"] - parts["whole"]:+.1f} ppm/C of interaction between mobility and threshold']
    return '\n'.join(lines)


def agreement_figure(drawn, study):
    return agreement([drawn.at_nominal(drawn.outputs[output]) for output in measure.OUTPUTS],
                     [study.at_nominal(study.outputs[output]) for output in measure.OUTPUTS])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('--deck', default='build/benches/drift.spice')
    parser.add_argument('--op-deck', default='build/benches/op.spice')
    parser.add_argument('--out', default='build/study/drift')
    arguments = parser.parse_args(argv)
    out = pathlib.Path(arguments.out)

    try:
        deck = pathlib.Path(arguments.deck).read_text()
        template = pathlib.Path(arguments.op_deck).read_text()
        nominal(deck)
        nominal(template)
        nodes = chain_nodes(deck)
        spiceinit = kit_spiceinit()

        with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
            ops = {temperature: pool.submit(run_op, template, temperature, nodes,
                                            out / f'op_{temperature:g}C', spiceinit)
                   for temperature in (COLD, NOMINAL, HOT)}
            drawn = pool.submit(run_sweep, sweep_deck(deck), out / 'drawn', spiceinit)
            ops = {temperature: job.result() for temperature, job in ops.items()}
            state, voltages = ops[NOMINAL]
            values = segment_values(deck, voltages, state.m2.current)
            study = run_sweep(sweep_deck(plain_resistors(deck, values)), out / 'plain', spiceinit)
            drawn = drawn.result()

        states = {temperature: result[0] for temperature, result in ops.items()}
        agreement_figure(drawn, study)
        parts = split(*(figures(states[temperature]) for temperature in (COLD, NOMINAL, HOT)))
        text = report(drawn, study, states, values, parts, arguments.deck)
    except (RunError, ValueError, OSError, measure.MeasureError) as error:
        print(f'drift: {error}', file=sys.stderr)
        return 1

    print(text)
    print(f'  runs in {out}')
    return 0


if __name__ == '__main__':
    sys.exit(main())

#!/usr/bin/env python3
"""Fits the coefficients of iref.va to ngspice runs of the op testbench at tt."""

import argparse
import math
import pathlib
import re
import sys

from compare_model import ModelError, control_block, kit_spiceinit, netlist_lines, ngspice, replace_control

from floorbias import measure

NAMES = ['iout', 'ibn1', 'ibp0', 'ibp1', 'idd']
TRANSISTOR = ['i(viout)', 'i(vibn1)', 'i(vibp0)', 'i(vibp1)', 'i(vidd)']
SUPPLY_DEGREE = 2
TEMPERATURE_DEGREE = 3
SUPPLY_CENTRE, SUPPLY_HALF_SPAN = 3.15, 0.45
TEMPERATURE_CENTRE, TEMPERATURE_HALF_SPAN = 42.5, 82.5

# one point every 5 C and 50 mV
GRID = 'dc temp -40 125 5 VSUP 2.7 3.6 0.05'
GRID_POINTS = 34 * 19

# The sinks sit at 2.3 V and the sources 2.3 V below VDD in the op testbench
# at 3.3 V, so the pin sweeps run across that point and close to each rail.
PIN_LINES = '''\
Vpin_sink PIN_SINK 0 2.3
Vpin_source PIN_SOURCE 0 1.0
'''
BENCH_PIN = 2.3
SLOPE_STEP = 0.1
NEAR_RAIL = 0.1


def grid_deck(bench):
    analyses = [GRID, f'wrdata grid.txt v(vsup) {" ".join(TRANSISTOR)}']
    return netlist_lines(replace_control(bench, control_block(analyses)), '')


def pin_deck(bench):
    deck = re.sub(r'^Viout SNKRET IOUT 0$', 'Viout PIN_SINK IOUT 0', bench, flags=re.MULTILINE)
    deck = re.sub(r'^Vibp0 IBP0 SRCRET 0$', 'Vibp0 IBP0 PIN_SOURCE 0', deck, flags=re.MULTILINE)
    if 'PIN_SINK' not in deck or 'PIN_SOURCE' not in deck:
        raise ModelError('deck: no Viout or Vibp0 line of the op testbench to move onto a pin source')
    analyses = ['dc Vpin_sink 0 3.3 0.05', 'wrdata sink.txt i(viout)',
                'dc Vpin_source 3.3 0 -0.05', 'wrdata source.txt i(vibp0)']
    return netlist_lines(replace_control(deck, control_block(analyses)), PIN_LINES)


# least squares

def basis(supply, celsius):
    s = (supply - SUPPLY_CENTRE) / SUPPLY_HALF_SPAN
    t = (celsius - TEMPERATURE_CENTRE) / TEMPERATURE_HALF_SPAN
    return [s ** i * t ** j for i in range(SUPPLY_DEGREE + 1) for j in range(TEMPERATURE_DEGREE + 1)]


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise ValueError('fit: singular normal equations')
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for k in range(column, size + 1):
                rows[row][k] -= factor * rows[column][k]
    solution = [0.0] * size
    for row in reversed(range(size)):
        solution[row] = (rows[row][size] - sum(rows[row][k] * solution[k]
                                               for k in range(row + 1, size))) / rows[row][row]
    return solution


def least_squares(points, values):
    """Coefficients of basis() that fit values at (supply, celsius) points."""
    terms = [basis(supply, celsius) for supply, celsius in points]
    size = len(terms[0])
    if len(terms) < size:
        raise ValueError(f'fit: {len(terms)} points for {size} coefficients')
    normal = [[sum(row[i] * row[j] for row in terms) for j in range(size)] for i in range(size)]
    right = [sum(row[i] * value for row, value in zip(terms, values)) for i in range(size)]
    return solve(normal, right)


def evaluate(coefficients, supply, celsius):
    return sum(c * b for c, b in zip(coefficients, basis(supply, celsius)))


def coefficient_names(name):
    return [f'{name}_{i}{j}' for i in range(SUPPLY_DEGREE + 1) for j in range(TEMPERATURE_DEGREE + 1)]


# output stage

def at(scale, values, point):
    return measure.value_at(scale, values, point, 'pin voltage')


def output_stage(scale, current, rail):
    """Slope per volt about the bench pin voltage, and the tanh corner from the current 0.1 V off the rail.

    scale is the pin's distance from its own rail, so it reads the same for sinks and sources.
    """
    nominal = at(scale, current, BENCH_PIN)
    slope = (at(scale, current, BENCH_PIN + SLOPE_STEP) - at(scale, current, BENCH_PIN - SLOPE_STEP))
    slope /= 2 * SLOPE_STEP * nominal
    fraction = at(scale, current, NEAR_RAIL) / nominal / (1 + slope * (NEAR_RAIL - BENCH_PIN))
    if slope < 0:
        raise ValueError(f'{rail}: current falls by {-slope * 100:.3f} %/V about the bench pin voltage')
    if not 0 < fraction < 1:
        raise ValueError(f'{rail}: current 0.1 V from the rail is {fraction:.4f} of the bench value')
    return slope, NEAR_RAIL / math.atanh(fraction)


def write_parameters(source, values):
    """Put the fitted values into the parameter lines of the Verilog-A source."""
    text = pathlib.Path(source).read_text()
    for name, value in values.items():
        pattern = re.compile(rf'^(\s*parameter real {name} = )[^ ;]+', re.MULTILINE)
        text, count = pattern.subn(lambda match: f'{match.group(1)}{value:.6e}', text)
        if count != 1:
            raise ValueError(f'{source}: {count} parameter lines for {name}, expected one')
    pathlib.Path(source).write_text(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('--deck', default='build/benches/op.spice')
    parser.add_argument('--out', default='build/model/fit')
    parser.add_argument('--write', metavar='VA', help='put the values into this Verilog-A source')
    options = parser.parse_args()

    bench = pathlib.Path(options.deck).read_text()
    out = pathlib.Path(options.out)
    spiceinit = kit_spiceinit()

    # supply and temperature grid
    ngspice(out / 'grid', grid_deck(bench), spiceinit)
    table = measure.read_table(out / 'grid' / 'grid.txt', ['v(vsup)'] + TRANSISTOR)
    celsius = table['temp-sweep']
    supply = table['v(vsup)']
    if len(celsius) != GRID_POINTS:
        raise ValueError(f'grid.txt: {len(celsius)} points, expected {GRID_POINTS}')
    points = list(zip(supply, celsius))

    values = {}
    print(f'{"output":<7} {"worst fit error":>15}')
    for name, column in zip(NAMES, TRANSISTOR):
        coefficients = least_squares(points, table[column])
        values.update(zip(coefficient_names(name), coefficients))
        error = max(abs(evaluate(coefficients, *point) / value - 1) for point, value in zip(points, table[column]))
        print(f'{name.upper():<7} {error * 100:13.4f} %')

    # output stage at 27 C and 3.3 V
    ngspice(out / 'pins', pin_deck(bench), spiceinit)
    sink = measure.read_table(out / 'pins' / 'sink.txt', ['i(viout)'])
    source = measure.read_table(out / 'pins' / 'source.txt', ['i(vibp0)'])
    sink_scale = sink['v-sweep']
    source_scale = [3.3 - pin for pin in source['v-sweep']]
    lambda_sink, vsat_sink = output_stage(sink_scale, sink['i(viout)'], 'sink')
    lambda_source, vsat_source = output_stage(source_scale[::-1], source['i(vibp0)'][::-1], 'source')
    values.update(lambda_sink=lambda_sink, vsat_sink=vsat_sink,
                  lambda_source=lambda_source, vsat_source=vsat_source)
    print(f'sink   lambda {lambda_sink:.4g} /V, vsat {vsat_sink:.4g} V')
    print(f'source lambda {lambda_source:.4g} /V, vsat {vsat_source:.4g} V')

    if options.write:
        write_parameters(options.write, values)
        print(f'wrote {len(values)} values into {options.write}')
    else:
        for name, value in values.items():
            print(f'    parameter real {name} = {value:.6e};')
    return 0


if __name__ == '__main__':
    sys.exit(main())

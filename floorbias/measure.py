"""Figures of the line, startup, hold and drift testbenches, from the tables their decks write."""

import argparse
import math
import os
import pathlib
import sys

OUTPUTS = ['IOUT', 'IBN1', 'IBP0', 'IBP1']
COLUMNS = ['i(viout)', 'i(vibn1)', 'i(vibp0)', 'i(vibp1)']

FINAL_WINDOW = 10e-6
BAND = 0.9
DEAD = 0.4e-6
OP_AGREEMENT = 0.02
SWEEP_AGREEMENT = 0.001
NOMINAL_SUPPLY = 3.3
NOMINAL_TEMPERATURE = 27.0


class MeasureError(ValueError):
    pass


# tables

def read_table(path, columns=COLUMNS):
    """A wrdata table (wr_singlescale, wr_vecnames) as {name: list of floats}, scale first."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f'{path.name}: no such table')
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f'{path.name}: empty table')
    header = [name.lower() for name in lines[0]]
    if header[1:] != [name.lower() for name in columns]:
        raise MeasureError(f'{path.name}: header {" ".join(lines[0])} does not name {" ".join(columns)}')
    table = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f'{path.name}: line {number} has {len(fields)} fields, expected {len(header)}')
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f'{path.name}: garbled number on line {number}') from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f'{path.name}: line {number} holds a value that is not finite')
        for name, value in zip(header, values):
            table[name].append(value)
    scale = table[header[0]]
    if len(scale) < 2:
        raise MeasureError(f'{path.name}: fewer than two points')
    return table


def read_marks(path, names):
    """`name = number` lines, as {name: float}; every name must be there exactly once."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f'{path.name}: no such file')
    marks = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition('=')
        name = name.strip()
        if not equals or not name:
            raise MeasureError(f'{path.name}: line {number} is not name = number')
        if name in marks:
            raise MeasureError(f'{path.name}: {name} is given twice')
        try:
            marks[name] = float(value)
        except ValueError:
            raise MeasureError(f'{path.name}: garbled number on line {number}') from None
    missing = [name for name in names if name not in marks]
    if missing:
        raise MeasureError(f'{path.name}: no value for {", ".join(missing)}')
    return marks


# transients

def final_value(time, current, window=FINAL_WINDOW):
    """Time-weighted mean of current over the last `window` seconds of the run."""
    if len(time) != len(current) or len(time) < 2:
        raise MeasureError('final value: needs matching time and current lists of two points or more')
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError('final value: time does not increase')
    begin = time[-1] - window
    if begin < time[0]:
        raise MeasureError(f'final value: the run is shorter than the {window * 1e6:g} us window')

    area = 0.0
    for k in range(len(time) - 1):
        t0, t1 = time[k], time[k + 1]
        if t1 <= begin:
            continue
        i0, i1 = current[k], current[k + 1]
        if t0 < begin:
            i0 = i0 + (i1 - i0) * (begin - t0) / (t1 - t0)
            t0 = begin
        area += (i0 + i1) / 2 * (t1 - t0)
    return area / window


def settle_time(time, current, start, final, band=BAND):
    """Time after `start` at which current last enters the band above band x final.

    0 where it is already in the band at `start` and stays there, None where
    the run ends below the band.
    """
    level = band * final
    below = [k for k, value in enumerate(current) if value < level]
    if not below:
        return 0.0
    last = below[-1]
    if last == len(current) - 1:
        return None
    t0, t1 = time[last], time[last + 1]
    i0, i1 = current[last], current[last + 1]
    entry = t0 + (level - i0) * (t1 - t0) / (i1 - i0)
    return max(0.0, entry - start)


def settle_figures(runs, operating_point, start):
    """Settle of every output in every run, in us, or the reasons why none is given.

    runs is a list of (label, table). A run where any output's final value
    is under 0.4 uA, more than 2 % from its operating point, or not held to
    the end, or whose first point already lies in the band, voids every
    figure of the deck. details has one line for each
    output of each run, with its operating point, final value and last point.
    """
    figures, reasons, details = [], [], []
    for label, table in runs:
        time = table['time']
        for output, column in zip(OUTPUTS, COLUMNS):
            current = table[column]
            final = final_value(time, current)
            expected = operating_point[output]
            details.append(f'{label} {output}: operating point {expected * 1e6:.6g} uA, mean of the last '
                           f'{FINAL_WINDOW * 1e6:g} us {final * 1e6:.6g} uA, last point {current[-1] * 1e6:.6g} uA')
            if final < DEAD:
                reasons.append(f'{label} {output}: final value {final * 1e6:.4g} uA is under {DEAD * 1e6:g} uA')
                continue
            if expected <= 0:
                reasons.append(f'{label} {output}: operating point {expected * 1e6:.4g} uA is not positive')
                continue
            if abs(final - expected) > OP_AGREEMENT * expected:
                reasons.append(f'{label} {output}: final value {final * 1e6:.5g} uA is more than '
                               f'{OP_AGREEMENT * 100:g} % from the operating point {expected * 1e6:.5g} uA')
                continue
            if current[0] >= BAND * final:
                reasons.append(f'{label} {output}: starts inside its band at {current[0] * 1e6:.4g} uA, '
                               f'so the run did not start from the zero state')
                continue
            settle = settle_time(time, current, start, final)
            if settle is None:
                reasons.append(f'{label} {output}: ends below {BAND * 100:g} % of its final value')
                continue
            figures.append(settle * 1e6)
    if reasons:
        return [], reasons, details
    return figures, [], details


def peak_figures(runs):
    """Peak of every output over each whole run, in uA, and its ratio to that output's final value."""
    peaks, overshoots = [], []
    for _, table in runs:
        time = table['time']
        for column in COLUMNS:
            current = table[column]
            peak = max(current)
            peaks.append(peak * 1e6)
            overshoots.append(peak / final_value(time, current))
    return peaks, overshoots


# sweeps

def sensitivity(supply, current, nominal=NOMINAL_SUPPLY):
    """(max - min over the sweep) / I(nominal) / supply span x 100, in %/V."""
    reference = value_at(supply, current, nominal, 'supply')
    span = max(supply) - min(supply)
    return (max(current) - min(current)) / reference / span * 100


def temperature_coefficient(temperature, current, nominal=NOMINAL_TEMPERATURE):
    """(max - min over the sweep) / I(nominal) / temperature span x 1e6, in ppm/C."""
    reference = value_at(temperature, current, nominal, 'temperature')
    span = max(temperature) - min(temperature)
    return (max(current) - min(current)) / reference / span * 1e6


def value_at(scale, current, point, what):
    """Current at `point` of the sweep, read linearly between the two points around it."""
    if len(scale) != len(current) or len(scale) < 2:
        raise MeasureError(f'{what} sweep: needs matching lists of two points or more')
    pairs = sorted(zip(scale, current))
    if len({x for x, _ in pairs}) != len(pairs):
        raise MeasureError(f'{what} sweep: a point is given twice')
    if not pairs[0][0] - 1e-6 <= point <= pairs[-1][0] + 1e-6:
        raise MeasureError(f'{what} sweep: {point:g} lies outside {pairs[0][0]:g} to {pairs[-1][0]:g}')
    value = pairs[-1][1]
    for (x0, i0), (x1, i1) in zip(pairs, pairs[1:]):
        if abs(point - x0) < 1e-6:
            value = i0
            break
        if x0 < point < x1:
            value = i0 + (i1 - i0) * (point - x0) / (x1 - x0)
            break
    if value <= 0:
        raise MeasureError(f'{what} sweep: current {value} at {point:g} is not positive')
    return value


def sweep_figures(rising, falling, figure, nominal):
    """Figure of every output from a rising and a falling sweep, or the reasons why none is given.

    The two sweeps start from opposite ends, so a start in the wrong state
    shows up as a difference between them.
    """
    scale = next(iter(rising))
    points = rising[scale]
    keys = [round(x, 6) for x in points]
    backwards = {round(x, 6): k for k, x in enumerate(falling[scale])}
    if sorted(backwards) != sorted(keys) or len(set(keys)) != len(keys) or len(backwards) != len(falling[scale]):
        raise MeasureError('sweep: the rising and the falling sweep cover different points')

    figures, reasons = [], []
    for output, column in zip(OUTPUTS, COLUMNS):
        current = rising[column]
        other = [falling[column][backwards[x]] for x in keys]
        lowest = min(current + other)
        if lowest < DEAD:
            reasons.append(f'{output}: {lowest * 1e6:.4g} uA at one point of the sweep, under {DEAD * 1e6:g} uA')
            continue
        reference = value_at(points, current, nominal, scale)
        difference = max(abs(a - b) for a, b in zip(current, other)) / reference
        if difference > SWEEP_AGREEMENT:
            reasons.append(f'{output}: rising and falling sweeps differ by {difference * 100:.3g} % '
                           f'(more than {SWEEP_AGREEMENT * 100:g} %)')
            continue
        figures.append(figure(points, current, nominal))
    if reasons:
        return [], reasons
    return figures, []


# command

# A run that leaves the block dead, or settled away from its operating point,
# prints no figure at all and still exits 0. signoff then counts a missed row
# there, which a planted fault can be caught by, and keeps the non-zero exit
# (2) for tables it could not read.
def print_figures(name, figures, reasons, digits):
    for reason in reasons:
        print(f'{name} not given: {reason}')
    for value in figures:
        print(f'{name} = {value:.{digits}f}')
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog='python3 -m floorbias.measure', description=__doc__.splitlines()[0])
    parser.add_argument('bench', choices=['settle', 'line', 'drift'])
    parser.add_argument('tables', nargs='+', help='tables that the deck wrote, in the run folder')
    parser.add_argument('--dir', default=os.environ.get('SIGNOFF_DIR', '.'),
                        help='run folder (default $SIGNOFF_DIR)')
    arguments = parser.parse_args(argv)
    folder = pathlib.Path(arguments.dir)

    try:
        if arguments.bench == 'settle':
            marks = read_marks(folder / 'op.txt', OUTPUTS + ['start'])
            runs = [(name, read_table(folder / name)) for name in arguments.tables]
            figures, reasons, details = settle_figures(runs, marks, marks['start'])
            for line in details:
                print(line)
            print_figures('settle', figures, reasons, 3)
            if not reasons:
                peaks, overshoots = peak_figures(runs)
                print_figures('peak', peaks, [], 3)
                print_figures('overshoot', overshoots, [], 3)
            return 0

        if len(arguments.tables) != 2:
            parser.error(f'{arguments.bench} takes a rising and a falling sweep')
        rising, falling = (read_table(folder / name) for name in arguments.tables)
        if arguments.bench == 'line':
            figures, reasons = sweep_figures(rising, falling, sensitivity, NOMINAL_SUPPLY)
            return print_figures('sensitivity', figures, reasons, 4)
        figures, reasons = sweep_figures(rising, falling, temperature_coefficient, NOMINAL_TEMPERATURE)
        return print_figures('tc', figures, reasons, 1)
    except MeasureError as error:
        print(f'{arguments.bench}: {error}', file=sys.stderr)
        return 2


if __name__ == '__main__':
    sys.exit(main())

#!/usr/bin/env python3
"""Op testbench of the extracted iref at every crossing of the MOS, resistor and capacitor corners."""

import argparse
import concurrent.futures
import csv
import itertools
import math
import os
import pathlib
import re
import sys

from floorbias.sim import (OP_FIGURES, PASSIVES, PROCESSES, RunError, check_log, corner_name, kit_spiceinit, ngspice,
                           read_figures, substitute)

TEMPERATURES = [-40, 27, 125]
SUPPLIES = [2.7, 3.3, 3.6]
OUTPUTS = ['IOUT', 'IBN1', 'IBP0', 'IBP1']

RANGE = (0.4, 2.5)
TYPICAL = (0.95, 1.05)
TYPICAL_POINT = ('tt', 'typ', 'typ', 27, 3.3)
SUPPLY_LIMIT = 8.0
SUPPLY_AT = (125, 3.6)
SLOW_COLD = ('ss', -40, 2.7)
FAST_HOT = ('ff', 125, 2.7)

# the kit has diode corners for tt, ss and ff only, and signoff uses dio_tt at sf and fs
DIODE_CORNERS = {'ss': 'dio_ss', 'ff': 'dio_ff'}


# decks

def models_folder():
    return pathlib.Path(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2/libs.tech/ngspice/models')


def header(process, res, cap, temperature, supply, models):
    return '\n'.join([
        f'* crossing run at {process}, {supply} V, {temperature} C, res {res}, cap {cap}',
        f'.lib {models}/cornerMOSlv.lib mos_{process}',
        f'.lib {models}/cornerMOShv.lib mos_{process}',
        f'.lib {models}/cornerRES.lib res_{res}',
        f'.lib {models}/cornerCAP.lib cap_{cap}',
        f'.lib {models}/cornerHBT.lib hbt_typ',
        f'.lib {models}/cornerDIO.lib {DIODE_CORNERS.get(process, "dio_tt")}',
        f'.include {models}/sg13g2_bondpad.lib',
        '.option seed=1 method=gear',
        f'.temp {temperature}',
        f'.param vdd={supply}',
    ])


def bench_body(bench):
    """The op bench without its model lines, supply parameter, schematic cells and .end."""
    for pattern in (r'^\.lib cornerMOShv\.lib mos_tt\n', r'^\.lib cornerRES\.lib res_typ\n',
                    r'^\.lib cornerCAP\.lib cap_typ\n', r'^\.param vdd=\S+\n'):
        bench = substitute(bench, pattern, '')
    bench = re.sub(r'^\.subckt\b.*?^\.ends\b[^\n]*\n', '', bench, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    bench = re.sub(r'^\.end\s*\Z', '', bench, flags=re.MULTILINE | re.IGNORECASE)
    if re.search(r'^\.(lib|include|subckt|temp)\b', bench, flags=re.MULTILINE | re.IGNORECASE):
        raise ValueError('bench: model, include, cell or temperature lines left after stripping')
    if not re.search(r'^\.control$', bench, flags=re.MULTILINE):
        raise ValueError('bench: no .control section')
    return bench


def extracted_cell(netlist):
    """The extracted iref subcircuit, without any .end."""
    cells = re.findall(r'^\.subckt\s+(\S+)', netlist, flags=re.MULTILINE | re.IGNORECASE)
    if cells != ['iref'] or not re.search(r'^\.subckt iref VDD VSS IOUT IBN1 IBP0 IBP1\s*$', netlist,
                                          flags=re.MULTILINE):
        raise ValueError(f'netlist: expected the one cell iref VDD VSS IOUT IBN1 IBP0 IBP1, found {cells}')
    netlist = re.sub(r'^\.end\s*\Z', '', netlist.rstrip() + '\n', flags=re.MULTILINE | re.IGNORECASE)
    if not re.search(r'^\.ends\b', netlist, flags=re.MULTILINE | re.IGNORECASE):
        raise ValueError('netlist: iref has no .ends')
    return netlist


def make_deck(bench, cell, process, res, cap, temperature, supply, models=None):
    models = models or models_folder()
    return '\n'.join([header(process, res, cap, temperature, supply, models), bench_body(bench).rstrip(),
                      extracted_cell(cell).rstrip(), '.end']) + '\n'


# runs

def read_run(folder):
    """Figures of one op run from its run.log; a missing, failed or garbled log raises RunError."""
    path = pathlib.Path(folder) / 'run.log'
    try:
        log = path.read_text()
        check_log(log)
        figures = read_figures(log, OP_FIGURES)
    except (OSError, ValueError) as error:
        raise RunError(f'{folder}: {error}') from None

    # float() accepts nan and inf, so a run that printed them is failed here
    for name, values in figures.items():
        if not all(math.isfinite(value) for value in values):
            raise RunError(f'{folder}: {name} is not a finite number: {values}')
    return figures


def run_point(folder, deck, spiceinit):
    ngspice(folder, deck, spiceinit)
    return read_run(folder)


def point_name(point):
    process, res, cap, temperature, supply = point
    return f'{crossing_name(process, res, cap)}_{temperature}C_{supply}V'


def crossing_name(process, res, cap):
    """Locked corners keep their own names; other crossings name both passives."""
    return corner_name(process, res) if res == cap else f'{process}_res_{res}_cap_{cap}'


def all_points():
    return list(itertools.product(PROCESSES, PASSIVES, PASSIVES, TEMPERATURES, SUPPLIES))


def run_all(points, bench, cell, out, jobs, log=print):
    spiceinit = kit_spiceinit()
    figures, failures = {}, {}
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        try:
            futures = {pool.submit(run_point, out / point_name(point), make_deck(bench, cell, *point), spiceinit):
                       point for point in points}
            for done, future in enumerate(concurrent.futures.as_completed(futures), start=1):
                point = futures[future]
                try:
                    figures[point] = future.result()
                except RunError as error:
                    failures[point] = str(error)
                    log(f'run failed: {error}')
                if done % 45 == 0:
                    log(f'{done} of {len(points)} runs done')
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return figures, failures


# rows

def misses(point, figures):
    """Rows of the specification that one op run misses, as (row, text) pairs."""
    process, res, cap, temperature, supply = point
    found = []
    for output, value in zip(OUTPUTS, figures['iout']):
        if not RANGE[0] <= value <= RANGE[1]:
            found.append(('iout_range', f'{output} {value:.4f} uA outside {RANGE[0]} to {RANGE[1]} uA'))
        if point == TYPICAL_POINT and not TYPICAL[0] <= value <= TYPICAL[1]:
            found.append(('iout_typ', f'{output} {value:.4f} uA outside {TYPICAL[0]} to {TYPICAL[1]} uA'))
    if (temperature, supply) == SUPPLY_AT and figures['idd'][0] > SUPPLY_LIMIT:
        found.append(('supply_current', f'idd {figures["idd"][0]:.3f} uA above {SUPPLY_LIMIT} uA'))
    return found


def lowest(values):
    if not values:
        raise ValueError('lowest: nothing to pick from')
    return min(values.items(), key=lambda item: item[1])


def highest(values):
    if not values:
        raise ValueError('highest: nothing to pick from')
    return max(values.items(), key=lambda item: item[1])


def output_currents(figures, points=None):
    """Every output current as {(point, output): uA}, over the given points or all of them."""
    return {(point, output): value for point, values in figures.items() if points is None or point in points
            for output, value in zip(OUTPUTS, values['iout'])}


def hot_supply_currents(figures, points=None):
    return {point: values['idd'][0] for point, values in figures.items()
            if (point[3], point[4]) == SUPPLY_AT and (points is None or point in points)}


def deviation(figures, crossing, locked):
    """Largest difference (% of the locked value) of any output or idd over temperature and supply, and where."""
    found = {}
    for temperature, supply in itertools.product(TEMPERATURES, SUPPLIES):
        a, b = figures[(*crossing, temperature, supply)], figures[(*locked, temperature, supply)]
        for name, x, y in zip(OUTPUTS + ['idd'], a['iout'] + a['idd'], b['iout'] + b['idd']):
            found[temperature, supply, name] = abs(x - y) / abs(y) * 100 if y else (0.0 if x == y else math.inf)
    where, value = highest(found)
    return value, where


def nearest_locked(figures, crossing):
    """Of the two locked corners that share the MOS corner and one passive corner, the one with the closer
    figures, as (locked, deviation %, where)."""
    process, res, cap = crossing
    choices = {}
    for passive in dict.fromkeys((res, cap)):
        choices[process, passive, passive] = deviation(figures, crossing, (process, passive, passive))
    locked, (value, where) = min(choices.items(), key=lambda item: item[1][0])
    return locked, value, where


def worst_crossing(figures, crossings):
    """The crossing furthest from its nearest locked corner."""
    distances = {crossing: nearest_locked(figures, crossing) for crossing in crossings}
    crossing, (locked, value, where) = max(distances.items(), key=lambda item: item[1][1])
    return crossing, locked, value, where


# reports

def complete(figures, crossing):
    return all((*crossing, t, v) in figures for t, v in itertools.product(TEMPERATURES, SUPPLIES))


def crossing_rows(figures):
    rows = []
    for crossing in itertools.product(PROCESSES, PASSIVES, PASSIVES):
        points = {(*crossing, t, v) for t, v in itertools.product(TEMPERATURES, SUPPLIES)}
        currents = output_currents(figures, points)
        hot = figures.get((*crossing, *SUPPLY_AT))
        rows.append({
            'crossing': crossing,
            'locked': crossing[1] == crossing[2],
            'runs': sum(point in figures for point in points),
            'low': lowest(currents) if currents else None,
            'high': highest(currents) if currents else None,
            'idd': hot['idd'][0] if hot else None,
        })
    return rows


def fmt(value, digits):
    return 'failed' if value is None else f'{value:.{digits}f}'


def where(point, output=None):
    process, res, cap, temperature, supply = point
    text = f'{crossing_name(process, res, cap)}, {temperature} C, {supply} V'
    return f'{text}, {output}' if output else text


def point_table(points, figures, failures):
    lines = [f'{"corner":<6}{"res":<5}{"cap":<5}{"temp":>5}{"vdd":>5}  '
             + ''.join(f'{name:>8}' for name in OUTPUTS) + f'{"idd":>8}']
    for point in points:
        process, res, cap, temperature, supply = point
        start = f'{process:<6}{res:<5}{cap:<5}{temperature:>5}{supply:>5}  '
        if point in figures:
            values = figures[point]
            lines.append(start + ''.join(f'{value:8.4f}' for value in values['iout']) + f'{values["idd"][0]:8.3f}')
        else:
            lines.append(start + 'FAILED ' + failures[point])
    return '\n'.join(lines)


def markdown_tables(figures):
    text = ['| MOS | res | cap | Locked | Lowest output (uA) | Highest output (uA) | idd at 125 C, 3.6 V (uA) |',
            '|---|---|---|---|---|---|---|']
    for row in crossing_rows(figures):
        process, res, cap = row['crossing']
        low = row['low'][1] if row['low'] else None
        high = row['high'][1] if row['high'] else None
        text.append(f'| {process} | {res} | {cap} | {"yes" if row["locked"] else ""} | {fmt(low, 4)} '
                    f'| {fmt(high, 4)} | {fmt(row["idd"], 3)} |')
    for title, (process, temperature, supply) in (('Slow and cold', SLOW_COLD), ('Fast and hot', FAST_HOT)):
        text += ['', f'{title}: {process}, {temperature} C, {supply} V.', '',
                 '| res | cap | ' + ' | '.join(f'{name} (uA)' for name in OUTPUTS) + ' | idd (uA) |',
                 '|---|---|' + '---|' * (len(OUTPUTS) + 1)]
        for res, cap in itertools.product(PASSIVES, PASSIVES):
            values = figures.get((process, res, cap, temperature, supply))
            cells = ([f'{value:.4f}' for value in values['iout']] + [f'{values["idd"][0]:.3f}']
                     if values else ['failed'] * (len(OUTPUTS) + 1))
            text.append(f'| {res} | {cap} | ' + ' | '.join(cells) + ' |')
    return '\n'.join(text) + '\n'


def write_points(path, points, figures, failures):
    with open(path, 'w', newline='') as handle:
        writer = csv.writer(handle)
        writer.writerow(['process', 'res', 'cap', 'temp', 'vdd'] + OUTPUTS + ['idd', 'failure'])
        for point in points:
            values = figures.get(point)
            numbers = values['iout'] + values['idd'] if values else [''] * (len(OUTPUTS) + 1)
            writer.writerow(list(point) + numbers + [failures.get(point, '')])


def ties(values, value):
    return sum(other == value for other in values.values()) - 1


def extremes(figures, points=None):
    """Lowest and highest output current and highest idd at 125 C, 3.6 V, each as (where, value, ties)."""
    currents = output_currents(figures, points)
    hot = hot_supply_currents(figures, points)
    (low_point, low_output), low = lowest(currents)
    (high_point, high_output), high = highest(currents)
    hot_point, hot_value = highest(hot)
    return {'low': (where(low_point, low_output), low, ties(currents, low)),
            'high': (where(high_point, high_output), high, ties(currents, high)),
            'idd': (where(hot_point), hot_value, ties(hot, hot_value))}


def summary(points, figures, failures):
    lines = []
    locked_points = {point for point in points if point[1] == point[2]}
    found = {}
    for label, subset in (('all crossings', None), ('locked corners', locked_points)):
        try:
            found[label] = extremes(figures, subset)
        except ValueError:
            lines.append(f'{label}: too few runs gave figures to pick extremes')
            continue
        for key, text, digits in (('low', 'iout min', 4), ('high', 'iout max', 4),
                                  ('idd', 'idd max at 125 C, 3.6 V', 3)):
            place, value, others = found[label][key]
            same = f', and at {others} more with the same value' if others else ''
            lines.append(f'{label}: {text} {value:.{digits}f} uA at {place}{same}')
    if len(found) == 2:
        wide, locked = found['all crossings'], found['locked corners']
        lines.append(f'crossings widen the locked range by {locked["low"][1] - wide["low"][1]:.4f} uA below and '
                     f'{wide["high"][1] - locked["high"][1]:.4f} uA above, and the highest idd at 125 C, 3.6 V by '
                     f'{wide["idd"][1] - locked["idd"][1]:.3f} uA')

    crossings = [c for c in itertools.product(PROCESSES, PASSIVES, PASSIVES)
                 if c[1] != c[2] and complete(figures, c)
                 and complete(figures, (c[0], c[1], c[1])) and complete(figures, (c[0], c[2], c[2]))]
    if crossings:
        crossing, locked, value, (temperature, supply, name) = worst_crossing(figures, crossings)
        equal = sum(nearest_locked(figures, c)[1] == 0 for c in crossings)
        lines.append(f'worst crossing against its nearest locked corner: {crossing_name(*crossing)} differs from '
                     f'{crossing_name(*locked)} by {value:.4f} % at most ({name}, {temperature} C, {supply} V); '
                     f'{equal} of {len(crossings)} crossings print the same figures as their nearest locked corner')

    missed = [(point, row, text) for point in points if point in figures for row, text in misses(point, figures[point])]
    if TYPICAL_POINT not in figures:
        lines.append(f'iout_typ not judged: the run at {where(TYPICAL_POINT)} failed')
    for point, row, text in missed:
        lines.append(f'MISSED {row} at {where(point)}: {text}')
    for point, message in failures.items():
        lines.append(f'FAILED run at {where(point)}: {message}')
    passed = not missed and not failures
    verdict = 'every row met' if passed else f'{len(missed)} misses, {len(failures)} failed runs'
    lines.append(f'{len(figures)} of {len(points)} runs gave every figure; {verdict}')
    return '\n'.join(lines), passed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('--netlist', default='build/extracted/iref.spice', help='extracted netlist of iref')
    parser.add_argument('--bench', default='build/benches/op.spice', help='op testbench from make netlist')
    parser.add_argument('--out', default='build/crossings')
    parser.add_argument('--jobs', type=int, default=2)
    arguments = parser.parse_args(argv)
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    points = all_points()
    try:
        bench = pathlib.Path(arguments.bench).read_text()
        cell = pathlib.Path(arguments.netlist).read_text()
        make_deck(bench, cell, *points[0])
        figures, failures = run_all(points, bench, cell, out, arguments.jobs,
                                    log=lambda text: print(text, file=sys.stderr, flush=True))
    except (ValueError, OSError) as error:
        print(f'crossings: {error}', file=sys.stderr)
        return 1

    print(point_table(points, figures, failures))
    print()
    text, passed = summary(points, figures, failures)
    print(text)
    write_points(out / 'points.csv', points, figures, failures)
    (out / 'crossings.md').write_text(markdown_tables(figures))
    print(f'\ntables written to {out / "crossings.md"}, every point to {out / "points.csv"}')
    return 0 if passed else 1


if __name__ == '__main__':
    sys.exit(main())

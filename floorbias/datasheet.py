"""Datasheet of the current reference from a sign-off run (report.json, spec/ and the testbench tables)."""

import argparse
import csv
import datetime
import json
import math
import os
import pathlib
import re
import shlex
import statistics
import subprocess
import sys
import tomllib

from floorbias.measure import COLUMNS, OUTPUTS, MeasureError, final_value, read_table
from floorbias.sim import spice_number

TABLE_HEADER = ['Row', 'Limit', 'Worst', 'Unit', 'Where', 'Least', 'Greatest', 'Status']
VALUES_HEADER = ['row', 'where', 'value', 'unit', 'netlist']
NOT_MEASURED = 'not measured'

MOS_CORNERS = ['tt', 'ss', 'ff', 'sf', 'fs']
LINE_TEMPERATURES = ['-40', '27', '125']
STARTUP_SUPPLIES = ['2.7', '3.6']
STARTUP_WINDOW = 40e-6
STARTUP_TOLERANCE = 0.1

# table.md prints five significant digits
AGREEMENT = 1e-4

PICTURES = {
    'drift': 'datasheet-drift.png',
    'line': 'datasheet-line.png',
    'startup': 'datasheet-startup.png',
    'mismatch': 'datasheet-mismatch.png',
}
LAYOUT_PICTURE = 'iref-layout.png'

NETLISTS = {'layout': 'the extracted layout netlist', 'schematic': 'the schematic netlist'}
PARASITICS = {'rc': 'with wiring resistance and capacitance', 'c': 'with wiring capacitance'}


class DatasheetError(ValueError):
    pass


# configuration

def read_config(path, root='.'):
    """Spec rows and cells of a signoff configuration, with the files it includes from the project's root."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f'{path}: no such configuration')
    root = pathlib.Path(root)
    specs, cells = [], []
    pending, seen = [path], set()
    while pending:
        current = pending.pop(0)
        if current.resolve() in seen:
            continue
        seen.add(current.resolve())
        try:
            data = tomllib.loads(current.read_text())
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f'{current}: {error}') from None
        specs += data.get('spec', [])
        cells += data.get('cell', [])
        include = data.get('include')
        if include:
            for name in [include] if isinstance(include, str) else include:
                included = root / name
                if not included.is_file():
                    raise DatasheetError(f'{current}: included {name} is not there')
                pending.append(included)
    if not specs:
        raise DatasheetError(f'{path}: no [[spec]] row')
    for spec in specs:
        if 'name' not in spec or 'about' not in spec:
            raise DatasheetError(f'{path}: a [[spec]] row has no name or about')
    return specs, cells


def read_ports(note, names):
    """(port, direction, description) for each name, from the Ports table of the design note."""
    note = pathlib.Path(note)
    if not note.is_file():
        raise DatasheetError(f'{note}: no such design note')
    text = note.read_text()
    section = re.search(r'^## Ports\n(.*?)(?=^#)', text + '\n#', re.M | re.S)
    if not section:
        raise DatasheetError(f'{note}: no Ports section')
    found = {}
    for line in section.group(1).splitlines():
        cells = [cell.strip() for cell in line.strip().strip('|').split('|')]
        if len(cells) == 3 and cells[0] not in ('Port', '') and not set(cells[0]) <= set('-:'):
            found[cells[0]] = (cells[1], cells[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f'{note}: the Ports table does not describe {", ".join(missing)}')
    return [(name, *found[name]) for name in names]


# spec/table.md and spec/values.csv

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f'{what}: {text!r} is not a number') from None
    if not math.isfinite(value):
        raise DatasheetError(f'{what}: {text} is not finite')
    return value


def parse_limit(text):
    """(least, greatest) allowed from 'at least X', 'at most Y' or both; None where open."""
    least = greatest = None
    parts = [part.strip() for part in text.split(',')]
    for part in parts:
        match = re.fullmatch(r'at (least|most) (\S+)', part)
        if not match:
            raise DatasheetError(f'limit {text!r}: expected "at least X", "at most Y" or both')
        value = number(match.group(2), f'limit {text!r}')
        if match.group(1) == 'least':
            if least is not None:
                raise DatasheetError(f'limit {text!r}: two lower limits')
            least = value
        else:
            if greatest is not None:
                raise DatasheetError(f'limit {text!r}: two upper limits')
            greatest = value
    if least is not None and greatest is not None and least > greatest:
        raise DatasheetError(f'limit {text!r}: the lower limit lies above the upper one')
    return least, greatest


def read_spec_table(path):
    """Rows of signoff's spec/table.md, as dicts keyed by the header."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f'{path}: no such table')
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise DatasheetError(f'{path}: no rows')

    def cells(line, number):
        if not (line.startswith('|') and line.endswith('|')):
            raise DatasheetError(f'{path}: line {number} is not a table row')
        return [cell.strip() for cell in line[1:-1].split('|')]

    if cells(lines[0], 1) != TABLE_HEADER:
        raise DatasheetError(f'{path}: header is not {" | ".join(TABLE_HEADER)}')
    if any(not re.fullmatch(r'-+', cell) for cell in cells(lines[1], 2)) or len(cells(lines[1], 2)) != len(TABLE_HEADER):
        raise DatasheetError(f'{path}: line 2 is not the rule under the header')
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        fields = cells(line, number)
        if len(fields) != len(TABLE_HEADER):
            raise DatasheetError(f'{path}: line {number} has {len(fields)} cells, expected {len(TABLE_HEADER)}')
        rows.append(dict(zip(TABLE_HEADER, fields)))
    return rows


def read_values(path):
    """{row: [(where, value, unit, netlist), ...]} from signoff's spec/values.csv, in file order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f'{path}: no such file')
    with path.open(newline='') as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f'{path}: header is not {",".join(VALUES_HEADER)}')
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f'{path}: line {number} has {len(fields)} fields, expected {len(VALUES_HEADER)}')
        row, where, text, unit, netlist = fields
        if not row or not where:
            raise DatasheetError(f'{path}: line {number} has no row or place')
        value = number_on_line(text, path, number)
        values.setdefault(row, []).append((where, value, unit, netlist))
    if not values:
        raise DatasheetError(f'{path}: no values')
    return values


def number_on_line(text, path, line):
    try:
        return number(text, f'{path.name} line {line}')
    except DatasheetError:
        raise DatasheetError(f'{path}: garbled number on line {line}') from None


# worst value

def margin(value, least, greatest):
    """Distance to the nearer limit, in the row's unit; negative past it."""
    distances = []
    if least is not None:
        distances.append(value - least)
    if greatest is not None:
        distances.append(greatest - value)
    if not distances:
        raise DatasheetError('a row without any limit has no worst value')
    return min(distances)


def worst(values, least, greatest):
    """(where, value) with the least margin; the first of equals."""
    if not values:
        raise DatasheetError('no values to choose the worst from')
    return min(values, key=lambda item: margin(item[1], least, greatest))


def agrees(text, value):
    reference = number(text, 'table.md')
    return abs(reference - value) <= AGREEMENT * max(abs(reference), abs(value)) + 1e-12


def spec_rows(table, values, specs):
    """Every row of table.md with its limit and worst value taken from values.csv.

    A row that table.md gives a value for must have values in values.csv, and
    the worst, least and greatest of those must agree with table.md.
    """
    about = {spec['about']: spec for spec in specs}
    known = set()
    rows = []
    for line in table:
        spec = about.get(line['Row'])
        if spec is None:
            raise DatasheetError(f'table.md row {line["Row"]!r} is not a [[spec]] row of the configuration')
        name = spec['name']
        known.add(name)
        least, greatest = parse_limit(line['Limit'])
        row = {
            'name': name,
            'about': line['Row'],
            'limit': line['Limit'],
            'least': least,
            'greatest': greatest,
            'unit': line['Unit'],
            'stretch': bool(spec.get('stretch')) or 'stretch' in line['Status'],
            'spec': spec,
            'values': [],
            'worst': None,
            'where': '',
            'status': NOT_MEASURED,
        }
        rows.append(row)

        found = values.get(name, [])
        if not found:
            if line['Status'] != NOT_MEASURED or line['Worst']:
                raise DatasheetError(f'values.csv has no value for row {name}, which table.md gives as {line["Status"]!r}')
            continue
        if line['Status'] == NOT_MEASURED:
            raise DatasheetError(f'values.csv holds values for row {name}, which table.md gives as not measured')
        units = {unit for _, _, unit, _ in found}
        if units != {line['Unit']}:
            raise DatasheetError(f'row {name}: values.csv gives the unit as {", ".join(sorted(units))!r}, '
                                 f'table.md as {line["Unit"]!r}')

        pairs = [(where, value) for where, value, _, _ in found]
        where, value = worst(pairs, least, greatest)
        for column, expected in (('Worst', value), ('Least', min(v for _, v in pairs)),
                                 ('Greatest', max(v for _, v in pairs))):
            if not agrees(line[column], expected):
                raise DatasheetError(f'row {name}: {column.lower()} value {expected:.6g} from values.csv '
                                     f'does not agree with {line[column]} in table.md')
        status = 'met' if margin(value, least, greatest) >= 0 else 'missed'
        if not line['Status'].startswith(status):
            raise DatasheetError(f'row {name}: the worst value {value:.6g} is {status} against {line["Limit"]}, '
                                 f'but table.md says {line["Status"]!r}')
        row.update(values=found, worst=value, where=where, status=status,
                   netlists={netlist for _, _, _, netlist in found})
    stray = sorted(set(values) - known)
    if stray:
        raise DatasheetError(f'values.csv holds rows that table.md does not list: {", ".join(stray)}')
    return rows


# mismatch samples

def sample_values(spec_folder, spec, where):
    """The values that each mismatch sample of a row printed, in sample order."""
    bench, figure = spec['figure'].split('.', 1)
    count = spec.get('samples')
    if not count:
        raise DatasheetError(f'row {spec["name"]} has no samples')
    place = where.split(',')[0].strip()
    prefix = place.replace(' ', '_').replace('=', '_')
    pattern = re.compile(rf'^{re.escape(figure)} = (\S+)\s*$', re.M)
    values = []
    for sample in range(1, count + 1):
        log = pathlib.Path(spec_folder) / bench / f'{prefix}_sample_{sample}' / 'run.log'
        if not log.is_file():
            raise DatasheetError(f'{log}: no log of sample {sample} of row {spec["name"]}')
        printed = pattern.findall(log.read_text())
        if len(printed) != 1:
            raise DatasheetError(f'{log}: {figure} is printed {len(printed)} times, expected once')
        values.append(number(printed[0], f'{log}: {figure}'))
    return values


def statistic(values, name):
    if len(values) < 2:
        raise DatasheetError('a statistic needs two samples or more')
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    if name == 'sigma/mean':
        return sigma / mean
    if name == 'sigma':
        return sigma
    if name == '3sigma':
        return 3 * sigma
    if name == 'mean':
        return mean
    raise DatasheetError(f'statistic {name!r} is not known')


def check_samples(row, spec_folder):
    """Recompute a mismatch row from its samples; the row's value in values.csv must agree."""
    spec = row['spec']
    where, value = row['where'], row['worst']
    samples = sample_values(spec_folder, spec, where)
    recomputed = statistic(samples, spec.get('statistic', 'sigma/mean'))
    if abs(recomputed - value) > 1e-6 * abs(value) + 1e-15:
        raise DatasheetError(f'row {row["name"]}: {len(samples)} samples give {recomputed:.7g}, '
                             f'values.csv gives {value:.7g}')
    return samples


# run folders

def find_table(runs, bench, folder, name):
    """The first run that holds spec/BENCH/FOLDER/NAME."""
    for run in runs:
        path = run / 'spec' / bench / folder / name
        if path.is_file():
            return run, path
    places = ', '.join(str(run) for run in runs)
    raise DatasheetError(f'no run holds spec/{bench}/{folder}/{name} (looked in {places})')


def read(path, scale):
    try:
        table = read_table(path)
    except MeasureError as error:
        raise DatasheetError(f'{path}: {error}') from None
    if next(iter(table)) != scale:
        raise DatasheetError(f'{path}: the scale is {next(iter(table))}, expected {scale}')
    return table


OWN_OUTPUT = re.compile(r'doc/(datasheet\.md|pictures/datasheet-[a-z]+\.png)$')


def provenance(folder):
    """Commit, commit date and state of the checkout that holds a run folder, read now."""
    def git(*arguments):
        result = subprocess.run(['git', '-C', str(folder), *arguments], capture_output=True, text=True)
        return result.stdout.strip() if result.returncode == 0 else None

    values = pathlib.Path(folder) / 'spec' / 'values.csv'
    written = datetime.datetime.fromtimestamp(values.stat().st_mtime, datetime.timezone.utc)
    commit = git('log', '-1', '--format=%H %ci')
    if not commit:
        return {'commit': None, 'date': None, 'changed': False, 'written': written}
    commit, date = commit.split(' ', 1)
    # the datasheet and its plots are this command's own output, written before this is read
    changed = [line.split(None, 1)[-1] for line in (git('status', '--porcelain', '--untracked-files=no') or '').splitlines()]
    changed = [path for path in changed if not OWN_OUTPUT.match(path)]
    return {'commit': commit, 'date': date, 'changed': bool(changed), 'written': written}


# plots

def pyplot():
    import matplotlib
    matplotlib.use('Agg')
    import matplotlib.pyplot as plt
    plt.rcParams.update({'font.size': 8, 'axes.grid': True, 'grid.alpha': 0.3, 'lines.linewidth': 1.2})
    return plt


def save(plt, figure, path):
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    # No Software tag, so an unchanged figure writes the same bytes
    figure.savefig(path, dpi=100, metadata={'Software': None})
    plt.close(figure)


def plot_drift(plt, runs, path):
    figure, axes = plt.subplots(figsize=(5.2, 3.0))
    used = {}
    for corner in MOS_CORNERS:
        run, table_path = find_table(runs, 'drift', corner, 'drift_rising.txt')
        table = read(table_path, 'temp-sweep')
        axes.plot(table['temp-sweep'], [value * 1e6 for value in table[COLUMNS[0]]], label=corner)
        used[corner] = run
    axes.set_xlabel('Temperature (C)')
    axes.set_ylabel('IOUT (uA)')
    axes.legend(title='MOS corner', ncols=5, loc='upper left')
    save(plt, figure, path)
    return used


def plot_line(plt, runs, path):
    figure, axes = plt.subplots(figsize=(5.2, 3.0))
    used = {}
    for temperature in LINE_TEMPERATURES:
        run, table_path = find_table(runs, 'line', f'tt_temp_{temperature}', 'line_rising.txt')
        table = read(table_path, 'v-sweep')
        axes.plot(table['v-sweep'], [value * 1e6 for value in table[COLUMNS[0]]], label=f'{temperature} C')
        used[f'{temperature} C'] = run
    axes.set_xlabel('Supply (V)')
    axes.set_ylabel('IOUT (uA)')
    axes.legend(ncols=3, loc='center right')
    save(plt, figure, path)
    return used


def time_within(time, current, tolerance=STARTUP_TOLERANCE):
    """Time from which current stays within tolerance of its final value."""
    try:
        final = final_value(time, current)
    except MeasureError as error:
        raise DatasheetError(f'start-up: {error}') from None
    outside = [k for k, value in enumerate(current) if abs(value - final) > tolerance * abs(final)]
    if not outside:
        return time[0]
    if outside[-1] == len(current) - 1:
        raise DatasheetError('start-up: an output ends outside its band')
    return time[outside[-1] + 1]


def plot_startup(plt, runs, path):
    """IOUT and IBP0 after a 1 us ramp at tt, 27 C.

    Returns, for each supply, the peak of every output in uA and the time in
    us from which all outputs stay within 10 % of their final values.
    """
    figure, axes = plt.subplots(figsize=(5.2, 3.0))
    used, peaks = {}, {}
    for supply, colour in zip(STARTUP_SUPPLIES, ['tab:blue', 'tab:red']):
        run, table_path = find_table(runs, 'startup', f'tt_ramp_1u_temp_27_vdd_{supply}', 'startup.txt')
        table = read(table_path, 'time')
        time = [value * 1e6 for value in table['time'] if value <= STARTUP_WINDOW]
        for output, column, style in zip(OUTPUTS[::2], COLUMNS[::2], ['-', '--']):
            # Clip at 1 nA for the log axis; the outputs dip just under zero during the ramp
            current = [max(value * 1e6, 1e-3) for value in table[column][:len(time)]]
            axes.plot(time, current, style, color=colour, label=f'{output}, {supply} V')
        peaks[supply] = {output: max(table[column]) * 1e6 for output, column in zip(OUTPUTS, COLUMNS)}
        peaks[supply]['within'] = max(time_within(table['time'], table[column]) for column in COLUMNS) * 1e6
        used[f'{supply} V'] = run
    axes.set_yscale('log')
    axes.set_ylim(1e-2, 1e3)
    axes.set_xlabel('Time from the start of the ramp (us)')
    axes.set_ylabel('Output current (uA)')
    axes.legend(ncols=2, loc='upper right')
    save(plt, figure, path)
    return used, peaks


STARTUP_FOLDER = re.compile(r'^(?P<corner>.+)_ramp_(?P<ramp>[^_]+)_temp_(?P<temp>[-\d.]+)_vdd_(?P<vdd>[\d.]+)$')
PEAK_LINE = re.compile(r'^(peak|overshoot) = (\S+)$')


def startup_peaks(spec_folder):
    """Greatest peak (uA) and overshoot of any output for each ramp and supply, over every startup run.

    Returns {(ramp, supply): {'peak': (value, where), 'overshoot': (value, where)}}, where is
    (corner, temperature). Every run folder must hold four of each figure in its post.log.
    """
    folders = sorted(path for path in (pathlib.Path(spec_folder) / 'startup').glob('*') if path.is_dir())
    if not folders:
        raise DatasheetError(f'{spec_folder}: no startup run folders')
    greatest = {}
    for folder in folders:
        name = STARTUP_FOLDER.match(folder.name)
        if name is None:
            raise DatasheetError(f'{folder}: the folder name gives no ramp, temperature and supply')
        log = folder / 'post.log'
        if not log.is_file():
            raise DatasheetError(f'{log}: no such file')
        found = {'peak': [], 'overshoot': []}
        for number, line in enumerate(log.read_text().splitlines(), start=1):
            match = PEAK_LINE.match(line.strip())
            if match:
                found[match.group(1)].append(number_on_line(match.group(2), log, number))
        for figure, values in found.items():
            if len(values) != len(OUTPUTS):
                raise DatasheetError(f'{log}: {len(values)} {figure} figures, expected {len(OUTPUTS)}')
            key = (name['ramp'], name['vdd'])
            where = (name['corner'], name['temp'])
            best = greatest.setdefault(key, {}).get(figure)
            if best is None or max(values) > best[0]:
                greatest[key][figure] = (max(values), where)
    return greatest


def check_overshoot(peaks, rows):
    """The greatest overshoot of the run folders must be the overshoot row's worst value."""
    row = next((row for row in rows if row['name'] == 'overshoot'), None)
    if row is None or row['worst'] is None:
        return
    found = max(figures['overshoot'][0] for figures in peaks.values())
    if abs(found - row['worst']) > 1e-9 * abs(found):
        raise DatasheetError(f'row overshoot: the startup run folders give {found:.6g}, values.csv gives '
                             f'{row["worst"]:.6g}')


def plot_mismatch(plt, samples, path):
    figure, axes = plt.subplots(figsize=(5.2, 3.0))
    everything = [value for values in samples.values() for value in values]
    low, high = min(everything), max(everything)
    step = (high - low) / 16 or 0.001
    edges = [low + step * k for k in range(17)]
    for label, values in samples.items():
        axes.hist(values, bins=edges, histtype='step', linewidth=1.4, label=label)
    axes.set_xlabel('Output current (uA)')
    axes.set_ylabel('Samples')
    axes.legend(loc='upper right')
    save(plt, figure, path)


# document

def place(where):
    """ff_res_wcs temp=-40 vdd=2.7 as ff_res_wcs, -40 C, 2.7 V."""
    units = {'temp': ' C', 'vdd': ' V'}
    words = []
    for chunk in where.split(','):
        if '=' not in chunk:
            words.append(chunk.strip())
            continue
        for word in chunk.split():
            key, equals, value = word.partition('=')
            words.append(value + units[key] if equals and key in units else word)
    return ', '.join(word for word in words if word)


def shown(value):
    return f'{value:.5g}'


def where_from(folder, root):
    folder = pathlib.Path(folder).resolve()
    try:
        return str(folder.relative_to(root))
    except ValueError:
        return str(folder)


def write_datasheet(rows, ports, sources, figures, command, out, pictures):
    out = pathlib.Path(out)
    picture = lambda key: os.path.relpath(pathlib.Path(pictures) / key, out.parent)
    lines = [
        '# iref datasheet',
        '',
        f'This file is written by `{command}` (`make datasheet`). Change the generator or the run, not this file.',
        '',
        'iref is a 1 uA self-biased current reference (a beta multiplier) on the SG13G2 thick-oxide devices. '
        'It runs from a 2.7 to 3.6 V supply over -40 to 125 C and has two sink and two source outputs of 1 uA each. '
        'Its design is described in [iref.md](iref.md).',
        '',
        f'![Layout of iref]({picture(LAYOUT_PICTURE)})',
        '',
        '## Ports',
        '',
        '| Port | Direction | Description |',
        '|---|---|---|',
    ]
    lines += [f'| {name} | {direction} | {text} |' for name, direction, text in ports]

    netlists = set().union(*(row.get('netlists', set()) for row in rows))
    simulated = ' and '.join(NETLISTS.get(name, name) for name in sorted(netlists))
    lines += [
        '',
        '## Specification',
        '',
        f'The rows are measured on {simulated}{figures["parasitics"]}. '
        'The worst value is the one closest to a limit, or furthest past it, and the corner is where it was found. '
        'Stretch rows are printed but gate nothing.',
        '',
        '| Row | Limit | Worst | Unit | Corner | Status |',
        '|---|---|---|---|---|---|',
    ]
    for row in rows:
        status = row['status'] + (' (stretch)' if row['stretch'] and row['status'] != NOT_MEASURED else '')
        value = shown(row['worst']) if row['worst'] is not None else ''
        lines.append(f'| {row["about"]} | {row["limit"]} | {value} | {row["unit"]} | {place(row["where"])} | {status} |')

    unmeasured = [row for row in rows if row['status'] == NOT_MEASURED]
    for row in unmeasured:
        reason = figures['reasons'].get(row['name'])
        because = f' ({reason})' if reason else ''
        lines += ['', f'The row "{row["about"]}" has no value in this run{because}, so the table gives none.']

    mismatch = figures['mismatch']
    drift_runs = sorted({where_from(run, figures['root']) for run in figures['drift'].values()})
    startup = figures['peaks']
    lines += [
        '',
        '## Characteristics',
        '',
        'The curves below are taken from the tables that the testbenches write in the run folders, '
        'at the typical resistor corner.',
        '',
        '### Output current against temperature',
        '',
        f'![IOUT against temperature at each MOS corner]({picture(PICTURES["drift"])})',
        '',
        'IOUT from the rising sweep of the drift testbench at 3.3 V, at each MOS corner '
        f'(run folders: {", ".join(drift_runs)}).',
        '',
        '### Output current against supply',
        '',
        f'![IOUT against supply at tt]({picture(PICTURES["line"])})',
        '',
        'IOUT from the rising sweep of the line testbench at tt, at -40, 27 and 125 C.',
        '',
        '### Start-up',
        '',
        f'![Start-up after a 1 us ramp]({picture(PICTURES["startup"])})',
        '',
        'IOUT and IBP0 of the startup testbench at tt and 27 C, with the supply ramped from 0 V in 1 us. '
        'IOUT peaks at '
        + ' and '.join(f'{startup[supply]["IOUT"]:.3g} uA at {supply} V' for supply in STARTUP_SUPPLIES)
        + '. Every output stays within 10 % of its final value from '
        + ' and '.join(f'{startup[supply]["within"]:.1f} us ({supply} V)' for supply in STARTUP_SUPPLIES)
        + ' after the start of the ramp. The start-up rows of the specification ask only for 90 % '
        'of the final value, with no upper bound, so their settle figures do not see an overshoot.',
        '',
        'The table gives the greatest peak of any output, and the greatest overshoot (peak over final value), '
        'over every corner and temperature of the startup runs.',
        '',
        '| Ramp | Supply | Peak (uA) | Where | Overshoot | Where |',
        '|---|---|---|---|---|---|',
    ]
    for (ramp, supply), found in sorted(figures['greatest'].items(), key=lambda item: (spice_number(item[0][0]), float(item[0][1]))):
        peak, overshoot = found['peak'], found['overshoot']
        lines.append(f'| {ramp[:-1]} {ramp[-1]}s | {supply} V | {peak[0]:.3g} | {peak[1][0]}, {peak[1][1]} C | '
                     f'{overshoot[0]:.2f} | {overshoot[1][0]}, {overshoot[1][1]} C |')
    lines += [
        '',
        '### Mismatch',
        '',
        f'![Mismatch samples]({picture(PICTURES["mismatch"])})',
        '',
        mismatch_text(mismatch),
        '',
        '## Source of the figures',
        '',
        '| Run folder | Used for | Commit | Commit date | values.csv written |',
        '|---|---|---|---|---|',
    ]
    for folder, use, state in sources:
        commit = state['commit'][:12] if state['commit'] else 'not in a git checkout'
        if state['changed']:
            commit += ', with uncommitted changes'
        date = state['date'] or ''
        written = state['written'].strftime('%Y-%m-%d %H:%M UTC')
        lines.append(f'| {folder} | {use} | {commit} | {date} | {written} |')
    lines += [
        '',
        'The commit and its state are read from the checkout that holds each run folder when this file is '
        'generated, so a checkout that has moved on since the run shows its new commit.',
    ]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text('\n'.join(lines) + '\n')


def mismatch_text(mismatch):
    if not mismatch:
        return 'No mismatch row has a value in this run.'
    first = mismatch[0][0]
    figures = ' and '.join(f'{shown(row["worst"])} ({row["worst"] * 100:.2f} %) for {figure_name(row)}'
                           for row, _ in mismatch)
    return (f'The histogram holds the values that the op testbench printed in each of the {len(mismatch[0][1])} samples at '
            f'{place(first["where"].split(",")[0])}. sigma/mean is {figures}. '
            'Both were recomputed here from the samples and agree with values.csv.')


def figure_name(row):
    return row['spec']['figure'].split('.', 1)[1]


# report.json

def section(report, keys, kind, path):
    value = report
    for depth, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            raise DatasheetError(f'{path}: no {".".join(keys[:depth + 1])} section')
        value = value[key]
    if not isinstance(value, kind):
        raise DatasheetError(f'{path}: {".".join(keys)} is not a {"list" if kind is list else "table"}')
    return value


def read_report(run):
    """(spec items, figures) of signoff's report.json in a run folder."""
    path = pathlib.Path(run) / 'report.json'
    if not path.is_file():
        raise DatasheetError(f'{path}: no such report')
    try:
        report = json.loads(path.read_text())
    except ValueError as error:
        raise DatasheetError(f'{path}: not JSON ({error})') from None
    items = section(report, ['checks', 'spec', 'items'], list, path)
    figures = section(report, ['figures'], dict, path)
    for number, item in enumerate(items, start=1):
        if not (isinstance(item, dict) and all(isinstance(item.get(key), str) for key in ('name', 'status', 'text'))
                and item['name']):
            raise DatasheetError(f'{path}: item {number} of checks.spec.items has no name, status and text')
    for name, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DatasheetError(f'{path}: figure {name} is {value!r}, not a number')
    return items, figures


def report_reasons(items):
    """Why signoff gave no value for a row, from the error items of its spec check."""
    reasons = {}
    for item in items:
        if item['status'] != 'error' or not item['text']:
            continue
        head, _, rest = item['text'].partition(': ')
        first = rest.split(',')[0]
        reasons[item['name']] = f'{head}, the first at {place(first[3:])}' if first.startswith('at ') else head
    return reasons


def check_figures(rows, figures, path):
    """The report's figure of every row must be the worst value of values.csv, so both come from one run."""
    for row in rows:
        names = [name for name in (f'spec.{row["name"]}', f'spec.{row["name"]}.schematic') if name in figures]
        if row['worst'] is None:
            if names:
                raise DatasheetError(f'{path}: figure {names[0]} is {figures[names[0]]:g}, '
                                     f'but values.csv has no value for row {row["name"]}')
            continue
        if not names:
            raise DatasheetError(f'{path}: no figure spec.{row["name"]} for a row that values.csv gives values for')
        if len(names) > 1:
            raise DatasheetError(f'{path}: figures {" and ".join(names)} are both given')
        value = figures[names[0]]
        if abs(value - row['worst']) > AGREEMENT * max(abs(value), abs(row['worst'])) + 1e-12:
            raise DatasheetError(f'{path}: figure {names[0]} is {value:.6g}, values.csv gives the worst '
                                 f'value {row["worst"]:.6g}, so the two are not from one run')


def generate(run, also, config, note, out, pictures, command, root):
    run = pathlib.Path(run)
    runs = [run] + [pathlib.Path(folder) for folder in also]
    for folder in runs:
        if not (folder / 'spec').is_dir():
            raise DatasheetError(f'{folder}: no spec folder, so this is not a finished signoff run')

    specs, cells = read_config(config, root)
    table = read_spec_table(run / 'spec' / 'table.md')
    values = read_values(run / 'spec' / 'values.csv')
    rows = spec_rows(table, values, specs)
    items, report_figures = read_report(run)
    check_figures(rows, report_figures, run / 'report.json')

    cell = next((cell for cell in cells if cell.get('ports')), None)
    if cell is None:
        raise DatasheetError(f'{config}: no [[cell]] with ports')
    ports = read_ports(note, cell['ports'].split())
    layout_picture = pathlib.Path(pictures) / LAYOUT_PICTURE
    if not layout_picture.is_file():
        raise DatasheetError(f'{layout_picture}: no layout picture (make pictures)')

    mismatch = []
    for row in rows:
        if row['spec'].get('samples') and row['worst'] is not None:
            mismatch.append((row, check_samples(row, run / 'spec')))

    plt = pyplot()
    pictures = pathlib.Path(pictures)
    curves = {}
    curves['drift'] = plot_drift(plt, runs, pictures / PICTURES['drift'])
    curves['line'] = plot_line(plt, runs, pictures / PICTURES['line'])
    curves['start-up'], peaks = plot_startup(plt, runs, pictures / PICTURES['startup'])
    plot_mismatch(plt, {figure_name(row): samples for row, samples in mismatch}, pictures / PICTURES['mismatch'])
    greatest = startup_peaks(run / 'spec')
    check_overshoot(greatest, rows)

    uses = {run.resolve(): ['specification and mismatch']}
    for plot, used in curves.items():
        folders = {}
        for label, folder in used.items():
            folders.setdefault(folder.resolve(), []).append(label)
        for folder, labels in folders.items():
            uses.setdefault(folder, []).append(f'{plot} at {", ".join(labels)}')
    sources = [(where_from(folder, root), '; '.join(use), provenance(folder)) for folder, use in uses.items()]

    netlists = set().union(*(row.get('netlists', set()) for row in rows))
    parasitics = PARASITICS.get(cell.get('parasitics')) if 'layout' in netlists else None
    figures = {
        'parasitics': f' ({parasitics})' if parasitics else '',
        'reasons': report_reasons(items),
        'mismatch': mismatch,
        'drift': curves['drift'],
        'peaks': peaks,
        'greatest': greatest,
        'root': root,
    }
    write_datasheet(rows, ports, sources, figures, command, out, pictures)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog='python3 -m floorbias.datasheet', description=__doc__.splitlines()[0])
    parser.add_argument('run', nargs='?', default='build/signoff/iref',
                        help='signoff run folder, holding report.json, spec/table.md and spec/values.csv')
    parser.add_argument('--also', action='append', default=[], metavar='RUN',
                        help='another run folder to take testbench tables from (drift at the other MOS corners)')
    parser.add_argument('--config', default='signoff/iref.toml')
    parser.add_argument('--note', default='doc/iref.md', help='design note with the Ports table')
    parser.add_argument('--out', default='doc/datasheet.md')
    parser.add_argument('--pictures', default='doc/pictures')
    arguments = parser.parse_args(argv)
    command = 'python3 -m floorbias.datasheet ' + shlex.join(sys.argv[1:] if argv is None else argv)

    try:
        rows = generate(arguments.run, arguments.also, arguments.config, arguments.note, arguments.out,
                        arguments.pictures, command.strip(), pathlib.Path.cwd().resolve())
    except DatasheetError as error:
        print(f'datasheet: {error}', file=sys.stderr)
        return 2
    measured = sum(row['worst'] is not None for row in rows)
    print(f'{arguments.out}: {measured} of {len(rows)} rows with a worst value')
    return 0


if __name__ == '__main__':
    sys.exit(main())

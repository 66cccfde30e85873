#!/usr/bin/env python3
"""Holds the Verilog-A model of iref against the transistor netlist at tt, over supply and temperature."""

import argparse
import dataclasses
import pathlib
import re
import shutil
import subprocess
import sys

from floorbias import measure, sim

OUTPUTS = ['IOUT', 'IBN1', 'IBP0', 'IBP1', 'IDD']
TRANSISTOR = ['i(viout)', 'i(vibn1)', 'i(vibp0)', 'i(vibp1)', 'i(vidd)']
MODEL = ['i(vmiout)', 'i(vmibn1)', 'i(vmibp0)', 'i(vmibp1)', 'i(vmdd)']
COLUMNS = TRANSISTOR + MODEL
LIMIT = 2.0


@dataclasses.dataclass(frozen=True)
class Sweep:
    name: str
    table: str
    analysis: str
    start: float
    stop: float
    count: int
    unit: str
    fixed: str


SWEEPS = [
    Sweep('supply', 'supply.txt', 'dc VSUP 2.7 3.6 0.05', 2.7, 3.6, 19, 'V', '27 C'),
    Sweep('temperature', 'temperature.txt', 'dc temp -40 125 5', -40.0, 125.0, 34, 'C', '3.3 V'),
]


MODEL_LINES = '''\
* the model beside the transistor netlist, on the same supply and loads
Vmdd VSUP MDD 0
N1 MDD 0 MIOUT MIBN1 MIBP0 MIBP1 iref_model
.model iref_model iref
Vmiout SNKRET MIOUT 0
Vmibn1 SNKRET MIBN1 0
Vmibp0 MIBP0 SRCRET 0
Vmibp1 MIBP1 SRCRET 0
'''


class ModelError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    output: str
    sweep: str
    where: str
    transistor: float
    model: float

    @property
    def error(self):
        return (self.model / self.transistor - 1) * 100


# model

def compile_model(source, target):
    """Compile the Verilog-A source with OpenVAF; raises ModelError with its messages if that fails."""
    source, target = pathlib.Path(source), pathlib.Path(target)
    if not source.is_file():
        raise ModelError(f'{source}: no such Verilog-A file')
    openvaf = shutil.which('openvaf') or '/usr/local/bin/openvaf'
    target.parent.mkdir(parents=True, exist_ok=True)
    target.unlink(missing_ok=True)

    # OpenVAF builds for the host CPU unless told otherwise, and the .osdi may run on another machine.
    result = subprocess.run([openvaf, '--target_cpu', 'generic', str(source), '--output', str(target)],
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or not target.is_file():
        target.unlink(missing_ok=True)
        messages = [line.strip() for line in strip_colour(log).splitlines() if line.strip()]
        raise ModelError(f'{source}: OpenVAF failed ({result.returncode}): ' + ' | '.join(messages[:6]))
    return target


def strip_colour(text):
    return re.sub(r'\x1b\[[0-9;]*m', '', text)


# ngspice

def kit_spiceinit(osdi=None):
    text = sim.kit_spiceinit()
    if osdi is not None:
        text += f"osdi '{pathlib.Path(osdi).resolve()}'\n"
    return text


def replace_control(deck, control):
    """The deck with its one .control block replaced."""
    pattern = re.compile(r'^\.control$.*?^\.endc$', re.MULTILINE | re.DOTALL)
    if len(pattern.findall(deck)) != 1:
        raise ModelError('deck: expected exactly one .control block')
    return pattern.sub(lambda match: control, deck)


def control_block(analyses):
    lines = ['.control', 'set num_threads=1', 'set wr_singlescale', 'set wr_vecnames', 'option numdgt=7',
             'optran 1 1 1 100n 200u 0']
    return '\n'.join(lines + analyses + ['.endc'])


def netlist_lines(deck, lines):
    """The deck with lines added ahead of its .control block, and the tighter tolerance of the sweep benches."""
    if deck.count('\n.control\n') != 1:
        raise ModelError('deck: expected exactly one .control line')
    return deck.replace('\n.control\n', '\n' + lines + '.option reltol=1e-5\n.control\n')


def comparison_deck(bench):
    """The op testbench with the model added on its own ammeters and both sweeps in place of its control."""
    for name in ['Viout', 'Vibn1', 'Vibp0', 'Vibp1', 'Vidd', 'BSNK', 'BSRC']:
        if not re.search(rf'^{name}\s', bench, re.MULTILINE | re.IGNORECASE):
            raise ModelError(f'deck: no {name} line, so it is not the op testbench')
    analyses = []
    for sweep in SWEEPS:
        analyses += [sweep.analysis, f'wrdata {sweep.table} {" ".join(COLUMNS)}']
    return netlist_lines(replace_control(bench, control_block(analyses)), MODEL_LINES)


def ngspice(folder, deck, spiceinit):
    """Run one deck in a fresh folder; returns the log and raises ModelError on any failure."""
    try:
        return sim.ngspice(pathlib.Path(folder), deck, spiceinit)
    except sim.RunError as error:
        raise ModelError(str(error)) from None


# comparison

def read_sweep(folder, sweep):
    """Every point of one sweep table, after checking that it spans the sweep."""
    table = measure.read_table(pathlib.Path(folder) / sweep.table, COLUMNS)
    scale = next(iter(table.values()))
    if (len(scale) != sweep.count or abs(scale[0] - sweep.start) > 1e-6 or abs(scale[-1] - sweep.stop) > 1e-6):
        raise measure.MeasureError(f'{sweep.table}: {len(scale)} points from {scale[0]:g} to {scale[-1]:g}, '
                                   f'not {sweep.count} from {sweep.start:g} to {sweep.stop:g} {sweep.unit}')

    points = []
    for output, transistor, model in zip(OUTPUTS, TRANSISTOR, MODEL):
        for value, reference, modelled in zip(scale, table[transistor], table[model]):
            if not reference > 0:
                raise measure.MeasureError(f'{sweep.table}: transistor {output} is {reference:g} A at '
                                           f'{value:g} {sweep.unit}, not positive')
            where = f'{value:g} {sweep.unit}, {sweep.fixed}'
            points.append(Point(output, sweep.name, where, reference, modelled))
    return points


def worst(points):
    """The point of largest relative error for every output, in OUTPUTS order."""
    found = {}
    for point in points:
        if point.output not in found or abs(point.error) > abs(found[point.output].error):
            found[point.output] = point
    missing = [output for output in OUTPUTS if output not in found]
    if missing:
        raise ValueError(f'no point for {", ".join(missing)}')
    return [found[output] for output in OUTPUTS]


def misses(worst_points, limit=LIMIT):
    return [point for point in worst_points if abs(point.error) > limit]


def report(worst_points, limit=LIMIT):
    lines = [f'{"output":<7} {"worst":>8}    {"at":<16} {"transistor":>11} {"model":>11}']
    for point in worst_points:
        lines.append(f'{point.output:<7} {point.error:+8.3f} %  {point.where:<16} '
                     f'{point.transistor * 1e6:8.4f} uA {point.model * 1e6:8.4f} uA')
    failed = misses(worst_points, limit)
    if failed:
        lines += [f'MODEL FAIL {point.output} {point.error:+.3f} % at {point.where} (limit {limit:g} %)'
                  for point in failed]
    else:
        lines.append(f'MODEL PASS every output within {limit:g} %')
    return '\n'.join(lines)


def compare(folder, limit=LIMIT):
    """The worst point of every output over both sweep tables in folder, and the report."""
    points = []
    for sweep in SWEEPS:
        points += read_sweep(folder, sweep)
    found = worst(points)
    return found, report(found, limit)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('osdi', nargs='?', default='build/model/iref.osdi')
    parser.add_argument('deck', nargs='?', default='build/benches/op.spice')
    parser.add_argument('--out', default='build/model/compare')
    parser.add_argument('--limit', type=float, default=LIMIT, help='in %%')
    parser.add_argument('--compile', nargs=2, metavar=('SOURCE', 'OSDI'),
                        help='only compile the Verilog-A source to an .osdi file')
    parser.add_argument('--tables', action='store_true',
                        help='compare the sweep tables already in --out, without running ngspice')
    options = parser.parse_args(arguments)

    try:
        if options.compile:
            compile_model(*options.compile)
            return 0
        if not options.tables:
            osdi, deck = pathlib.Path(options.osdi), pathlib.Path(options.deck)
            for path in (osdi, deck):
                if not path.is_file():
                    raise ModelError(f'{path}: no such file')
            ngspice(options.out, comparison_deck(deck.read_text()), kit_spiceinit(osdi))
        found, text = compare(options.out, options.limit)
    except (ModelError, ValueError) as error:
        print(f'MODEL ERROR {error}', file=sys.stderr)
        return 2
    print(text)
    return 1 if misses(found, options.limit) else 0


if __name__ == '__main__':
    sys.exit(main())

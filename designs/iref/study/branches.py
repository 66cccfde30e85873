#!/usr/bin/env python3
"""Supply current of the reference against its branch currents, with and without the IOUT load (R2, R7)."""

import argparse
import concurrent.futures
import itertools
import pathlib
import re
import sys

from candidates import transient_op_runs, worst

from floorbias.sim import (PASSIVES, PROCESSES, RunError, corner_name, device_lines, kit_spiceinit, ngspice,
                           parse_device, read_figures, substitute)

CORNER = {'mos': 'mos_ss', 'res': 'res_bcs', 'cap': 'cap_bcs'}
TEMPERATURE = 125
SUPPLY = 3.6
TOLERANCE = 1.0
JOBS = 2
PROBE = {'sg13_hv_pmos': 'nsg13_hv_pmos', 'sg13_hv_nmos': 'nsg13_hv_nmos'}

# table headings of the devices on VDD, in table order
# Older netlists have the injector as one device (XMS2). It is now a stack XMS2A..C, and the top device
# XMS2A carries its branch.
LABELS = {'XM4A': 'M4', 'XM3A': 'M3', 'XM7A': 'IBP0', 'XM8A': 'IBP1', 'XMS1': 'start-up copy',
          'XMS2': 'injector', 'XMS2A': 'injector'}


def set_temperature(deck, temperature):
    """Replace the deck's .temp line, or add one ahead of .control where the deck leaves it at 27 C."""
    if re.search(r'temp\s*=', deck, flags=re.IGNORECASE):
        raise ValueError('deck: sets the temperature through an option, expected a .temp line or none')
    if re.search(r'^\.temp\b', deck, flags=re.MULTILINE | re.IGNORECASE):
        return substitute(deck, r'^\.temp \S+$', f'.temp {temperature}')
    return substitute(deck, r'^\.control$', f'.temp {temperature}\n.control')


def supply_branches(lines):
    """Devices whose drain or source sits on VDD, in netlist order."""
    branches = []
    for line in lines:
        device = parse_device(line)
        if device['model'] not in PROBE:
            continue
        drain, _, source, _ = device['nodes']
        if 'VDD' in (drain.upper(), source.upper()):
            branches.append(device)
    if not branches:
        raise ValueError('netlist: no device with a drain or source on VDD')
    return branches


def figure_name(device):
    return 'branch_' + re.sub(r'\W', '_', device['name'].lower())


def label(device):
    return LABELS.get(device['name'].upper(), device['name'])


def table_order(branches):
    """Branches in the order of LABELS, then any others in netlist order."""
    order = list(LABELS)
    return sorted(branches, key=lambda device: order.index(device['name'].upper())
                  if device['name'].upper() in order else len(order))


def make_deck(template, branches, iout_load=True, corner=None):
    corner = corner or CORNER
    deck = substitute(template, r'^\.lib cornerMOShv\.lib mos_tt$', f'.lib cornerMOShv.lib {corner["mos"]}')
    deck = substitute(deck, r'^\.lib cornerRES\.lib res_typ$', f'.lib cornerRES.lib {corner["res"]}')
    deck = substitute(deck, r'^\.lib cornerCAP\.lib cap_typ$', f'.lib cornerCAP.lib {corner["cap"]}')
    deck = substitute(deck, r'^\.param vdd=\S+$', f'.param vdd={SUPPLY}')
    deck = set_temperature(deck, TEMPERATURE)
    probes = []
    for device in branches:
        name = figure_name(device)
        path = f'@n.x1.{device["name"].lower()}.{PROBE[device["model"]]}[ids]'
        probes += [f'let {name} = abs({path})*1e6', f'echo {name} = $&{name}']
    deck = substitute(deck, r'^op$', 'op\n' + '\n'.join(probes))
    if not iout_load:
        # IOUT is left open, so every line that reads Viout goes too
        deck = substitute(deck, r'^Viout SNKRET IOUT 0\n', '')
        deck, count = re.subn(r'^(let sink = i\(viout\).*|echo iout = \$&sink|echo iout_sink = \$&sink)\n', '',
                              deck, flags=re.MULTILINE)
        if count != 3:
            raise ValueError(f'deck: expected three control lines reading Viout, found {count}')
    return deck


def current_text(value):
    return f'{value:.4f} uA' if abs(value) >= 1e-3 else f'{value:.3e} uA'


def compare(idd, branch_sum, idd_open, tolerance=TOLERANCE):
    """R2 figures: the difference of idd from the branch sum and its change without the IOUT load, in %."""
    for label, value in (('idd', idd), ('branch sum', branch_sum), ('idd without the IOUT load', idd_open)):
        if not value > 0:
            raise ValueError(f'{label}: {value} uA is not a positive current')
    difference = (idd - branch_sum) / branch_sum * 100
    change = (idd_open - idd) / idd * 100
    return {
        'difference': difference, 'change': change,
        'sum_ok': abs(difference) <= tolerance, 'load_ok': abs(change) <= tolerance,
    }


def read_run(log, branches):
    """idd and the branch currents of one run log, in uA."""
    expected = {'idd': 1, **{figure_name(device): 1 for device in branches}}
    figures = read_figures(log, expected)
    return {name: values[0] for name, values in figures.items()}


def run(deck, folder, branches, spiceinit):
    log = ngspice(folder, deck, spiceinit)
    try:
        return read_run(log, branches)
    except ValueError as error:
        raise RunError(f'{folder}: {error}') from None


# all corners (R7)

def all_corners():
    """The 15 corners of the specification, resistors and capacitors together, in its order."""
    return {corner_name(process, passive): {'mos': f'mos_{process}', 'res': f'res_{passive}', 'cap': f'cap_{passive}'}
            for process, passive in itertools.product(PROCESSES, PASSIVES)}


def corner_row(loaded, opened, branches):
    """One table row from the runs with and without the IOUT load."""
    currents = {device['name']: loaded[figure_name(device)] for device in branches}
    branch_sum = sum(currents.values())
    verdict = compare(loaded['idd'], branch_sum, opened['idd'])
    return {'branches': currents, 'sum': branch_sum, 'idd': loaded['idd'], 'idd_open': opened['idd'], **verdict}


def worst_corners(rows):
    """Corners of the highest idd and of the largest difference and load change, either sign."""
    if not rows:
        raise ValueError('worst: no corners')
    idd = worst({corner: row['idd'] for corner, row in rows.items()})
    picks = {'idd': idd}
    for figure in ('difference', 'change'):
        corner, _ = worst({corner: abs(row[figure]) for corner, row in rows.items()})
        picks[figure] = (corner, rows[corner][figure])
    return picks


def cell(value):
    return f'{value:.4f}' if abs(value) >= 1e-3 else f'{value:.2e}'


def corner_table(rows, branches):
    """Plain-text table, one line per corner, currents in uA."""
    branches = table_order(branches)
    widths = [max(9, len(label(device))) for device in branches]
    header = ['corner'.ljust(11)] + [label(device).rjust(width) for device, width in zip(branches, widths)]
    header += ['sum'.rjust(7), 'idd'.rjust(7), 'diff %'.rjust(7), f'<= {TOLERANCE:g} %', 'IOUT off %'.rjust(10)]
    lines = ['  '.join(header)]
    for corner, row in rows.items():
        fields = [corner.ljust(11)]
        fields += [cell(row['branches'][device['name']]).rjust(width) for device, width in zip(branches, widths)]
        fields += [f'{row["sum"]:7.4f}', f'{row["idd"]:7.4f}', f'{row["difference"]:+7.2f}',
                   ('yes' if row['sum_ok'] else 'no').ljust(len(f'<= {TOLERANCE:g} %')),
                   f'{row["change"]:+10.2f}']
        lines.append('  '.join(fields))
    return lines


def run_all(template, branches, out, spiceinit, jobs=JOBS):
    corners = all_corners()
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        try:
            futures = {}
            for name, corner in corners.items():
                for load, folder in ((True, 'loaded'), (False, 'iout_open')):
                    deck = make_deck(template, branches, iout_load=load, corner=corner)
                    futures[name, folder] = pool.submit(run, deck, out / f'{name}_{folder}', branches, spiceinit)
            results = {key: future.result() for key, future in futures.items()}
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return {name: corner_row(results[name, 'loaded'], results[name, 'iout_open'], branches) for name in corners}


def report_all(rows, branches, out, deck):
    picks = worst_corners(rows)
    print(f'op at all {len(rows)} corners, {TEMPERATURE} C, {SUPPLY} V, deck {deck}, currents in uA')
    print('\n'.join(corner_table(rows, branches)))
    print(f'highest idd          {picks["idd"][1]:.4f} uA at {picks["idd"][0]}')
    print(f'largest difference   {picks["difference"][1]:+.3f} % at {picks["difference"][0]}')
    print(f'largest change of idd without the IOUT load {picks["change"][1]:+.4f} % at {picks["change"][0]}')
    transient = transient_op_runs(out)
    print(f'operating point from the transient op in {len(transient)} of {2 * len(rows)} runs')
    summed = sum(row['sum_ok'] for row in rows.values())
    unloaded = sum(row['load_ok'] for row in rows.values())
    print(f'R7 idd within {TOLERANCE:g} % of the branch sum at {summed} of {len(rows)} corners')
    print(f'R2 idd within {TOLERANCE:g} % without the IOUT load at {unloaded} of {len(rows)} corners')
    passed = summed == unloaded == len(rows)
    print(f'R7 {"pass" if passed else "miss"}')
    return 0 if passed else 2


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('--deck', default='build/benches/op.spice')
    parser.add_argument('--out', default='build/study/branches')
    parser.add_argument('--corners', choices=('ss_res_bcs', 'all'), default='ss_res_bcs',
                        help='ss_res_bcs alone (R2) or all 15 corners (R7), both at 125 C and 3.6 V')
    parser.add_argument('--jobs', type=int, choices=(1, 2), default=JOBS)
    arguments = parser.parse_args(argv)
    out = pathlib.Path(arguments.out)

    try:
        template = pathlib.Path(arguments.deck).read_text()
        branches = supply_branches(device_lines(template))
        spiceinit = kit_spiceinit()
        if arguments.corners == 'all':
            rows = run_all(template, branches, out, spiceinit, arguments.jobs)
            return report_all(rows, branches, out, arguments.deck)
        loaded = run(make_deck(template, branches), out / 'loaded', branches, spiceinit)
        opened = run(make_deck(template, branches, iout_load=False), out / 'iout_open', branches, spiceinit)
        branch_sum = sum(loaded[figure_name(device)] for device in branches)
        verdict = compare(loaded['idd'], branch_sum, opened['idd'])
    except (RunError, ValueError, OSError) as error:
        print(f'branches: {error}', file=sys.stderr)
        return 1

    print(f'op at {CORNER["mos"]}, {CORNER["res"]}, {CORNER["cap"]}, {TEMPERATURE} C, {SUPPLY} V, deck {arguments.deck}')
    for device in branches:
        print(f'  {device["name"]:<8} {device["model"]}  {current_text(loaded[figure_name(device)])}')
    print(f'  branch sum          {branch_sum:.4f} uA')
    print(f'  idd                 {loaded["idd"]:.4f} uA, {verdict["difference"]:+.2f} % from the branch sum '
          f'({"within" if verdict["sum_ok"] else "outside"} {TOLERANCE} %)')
    print(f'  idd, IOUT load off  {opened["idd"]:.4f} uA, {verdict["change"]:+.2f} % '
          f'({"within" if verdict["load_ok"] else "outside"} {TOLERANCE} %)')
    for folder in transient_op_runs(out):
        print(f'  note: the {folder} operating point came from the transient op')
    passed = verdict['sum_ok'] and verdict['load_ok']
    print(f'R2 {"pass" if passed else "miss"}')
    return 0 if passed else 2


if __name__ == '__main__':
    sys.exit(main())

#!/usr/bin/env python3
"""Supply current of the reference against its branch currents, with and without the IOUT load (R2)."""

import argparse
import pathlib
import re
import sys

from candidates import (RunError, device_lines, kit_spiceinit, ngspice, parse_device, read_figures, substitute,
                        transient_op_runs)

CORNER = {'mos': 'mos_ss', 'res': 'res_bcs', 'cap': 'cap_bcs'}
TEMPERATURE = 125
SUPPLY = 3.6
TOLERANCE = 1.0
PROBE = {'sg13_hv_pmos': 'nsg13_hv_pmos', 'sg13_hv_nmos': 'nsg13_hv_nmos'}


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


def make_deck(template, branches, iout_load=True):
    deck = substitute(template, r'^\.lib cornerMOShv\.lib mos_tt$', f'.lib cornerMOShv.lib {CORNER["mos"]}')
    deck = substitute(deck, r'^\.lib cornerRES\.lib res_typ$', f'.lib cornerRES.lib {CORNER["res"]}')
    deck = substitute(deck, r'^\.lib cornerCAP\.lib cap_typ$', f'.lib cornerCAP.lib {CORNER["cap"]}')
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


def run(deck, folder, branches, spiceinit):
    log = ngspice(folder, deck, spiceinit)
    expected = {'idd': 1, **{figure_name(device): 1 for device in branches}}
    try:
        figures = read_figures(log, expected)
    except ValueError as error:
        raise RunError(f'{folder}: {error}') from None
    return {name: values[0] for name, values in figures.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('--deck', default='build/benches/op.spice')
    parser.add_argument('--out', default='build/study/branches')
    arguments = parser.parse_args(argv)
    out = pathlib.Path(arguments.out)

    try:
        template = pathlib.Path(arguments.deck).read_text()
        branches = supply_branches(device_lines(template))
        spiceinit = kit_spiceinit()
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

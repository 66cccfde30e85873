#!/usr/bin/env python3
"""The four outputs at tt with Rs as the drawn eight-segment array and as one rppd of the same body length (R6)."""

import argparse
import pathlib
import re
import sys

from candidates import transient_op_runs

from floorbias.sim import RunError, device_lines, kit_spiceinit, parse_device, run_op, spice_number

OUTPUTS = ['IOUT', 'IBN1', 'IBP0', 'IBP1']


def single_resistor(deck):
    """The deck with the rppd chain from RS replaced by one rppd of the summed body length, the rest of Rs kept."""
    segments = [parse_device(line) for line in device_lines(deck) if parse_device(line)['model'] == 'rppd']
    if len(segments) < 2:
        raise ValueError(f'deck: expected an rppd chain, found {len(segments)} segment(s)')
    widths = {spice_number(segment['parameters']['w']) for segment in segments}
    if len(widths) != 1:
        raise ValueError('deck: the rppd segments differ in width')

    # the segments must form one chain from RS
    chain = [segment['nodes'][:2] for segment in segments]
    if chain[0][0].upper() != 'RS' or any(a[1] != b[0] for a, b in zip(chain, chain[1:])):
        raise ValueError(f'deck: the rppd segments do not run in series from RS: {chain}')

    total = sum(spice_number(segment['parameters']['l']) for segment in segments)
    width = widths.pop()
    body = segments[0]['nodes'][2]
    end = chain[-1][1]
    names = {segment['name'].upper() for segment in segments}
    kept = [line for line in deck.splitlines()
            if not (line.split() and line.split()[0].upper() in names)]

    # Where the chain stops short of VSS, the rest of Rs (the rsil section) stays as drawn and must carry on
    # from the chain's last node.
    if end.upper() != 'VSS' and not any(
            end.upper() in (node.upper() for node in parse_device(line)['nodes'][:2])
            for line in device_lines('\n'.join(kept))):
        raise ValueError(f'deck: the rppd segments end at {end}, which neither is VSS nor leads on')
    first = next(index for index, line in enumerate(deck.splitlines())
                 if line.split() and line.split()[0].upper() in names)
    kept.insert(first, f'XR1 RS {end} {body} rppd w={width:.4g} l={total:.6g} m=1 b=0')
    return '\n'.join(kept) + '\n', len(segments), total


def nominal(deck):
    """Raise unless the deck runs at tt, 27 C, 3.3 V; a deck without a .temp line runs at ngspice's 27 C."""
    for pattern in (r'^\.lib cornerMOShv\.lib mos_tt$', r'^\.lib cornerRES\.lib res_typ$', r'^\.param vdd=3\.3$'):
        if not re.search(pattern, deck, flags=re.MULTILINE):
            raise ValueError(f'deck: not at tt, 27 C, 3.3 V ({pattern!r} missing)')
    temperatures = re.findall(r'^\.temp\s+(\S+)', deck, flags=re.MULTILINE | re.IGNORECASE)
    if re.search(r'temp\s*=', deck, flags=re.IGNORECASE) or temperatures not in ([], ['27']):
        raise ValueError(f'deck: not at 27 C (.temp {temperatures})')


def change(single, eight):
    if not eight > 0:
        raise ValueError(f'eight-segment current {eight} uA is not positive')
    return (single - eight) / eight * 100


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('--deck', default='build/benches/op.spice')
    parser.add_argument('--out', default='build/study/segments')
    arguments = parser.parse_args(argv)
    out = pathlib.Path(arguments.out)

    try:
        deck = pathlib.Path(arguments.deck).read_text()
        nominal(deck)
        single, count, total = single_resistor(deck)
        spiceinit = kit_spiceinit()
        eight = run_op(out / 'segments', deck, spiceinit)['iout']
        one = run_op(out / 'single', single, spiceinit)['iout']
        changes = [change(a, b) for a, b in zip(one, eight)]
    except (RunError, ValueError, OSError) as error:
        print(f'segments: {error}', file=sys.stderr)
        return 1

    print(f'op at tt, 27 C, 3.3 V, deck {arguments.deck}, Rs {count} rppd segments against one rppd of '
          f'{total * 1e6:.2f} um, any rest of Rs as drawn')
    print(f'  output  {count} segments   one device   change')
    for output, a, b, delta in zip(OUTPUTS, eight, one, changes):
        print(f'  {output:<6}  {a:10.5f}   {b:10.5f}   {delta:+6.2f} %')
    for folder in transient_op_runs(out):
        print(f'  note: the {folder} operating point came from the transient op')
    return 0


if __name__ == '__main__':
    sys.exit(main())

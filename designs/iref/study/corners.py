#!/usr/bin/env python3
"""Runs the iref op testbench over process, passive corner, temperature and supply."""

import argparse
import concurrent.futures
import itertools
import pathlib
import statistics
import sys

from floorbias.sim import PASSIVES, PROCESSES, corner_deck, corner_name, kit_spiceinit, run_op

TEMPERATURES = [-40, 27, 125]
SUPPLIES = [2.7, 3.3, 3.6]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('--deck', default='build/benches/op.spice')
    parser.add_argument('--out', default='build/corners')
    parser.add_argument('--jobs', type=int, default=4)
    parser.add_argument('--mismatch', type=int, default=0, metavar='SAMPLES',
                        help='also run this many fixed-seed mismatch samples at tt, 27 C, 3.3 V')
    arguments = parser.parse_args()

    template = pathlib.Path(arguments.deck).read_text()
    spiceinit = kit_spiceinit()
    out = pathlib.Path(arguments.out)

    # corner runs
    cases = list(itertools.product(PROCESSES, PASSIVES, TEMPERATURES, SUPPLIES))
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        for process, passive, temperature, supply in cases:
            name = f'{corner_name(process, passive)}_{temperature}C_{supply}V'
            deck = corner_deck(template, process, passive, temperature, supply)
            jobs[name] = pool.submit(run_op, out / name, deck, spiceinit)
        results = {name: job.result() for name, job in jobs.items()}

    print(f'{"corner":<12} {"temp":>5} {"vdd":>4}  {"IOUT":>7} {"IBN1":>7} {"IBP0":>7} {"IBP1":>7}  {"idd":>7}')
    for process, passive, temperature, supply in cases:
        figures = results[f'{corner_name(process, passive)}_{temperature}C_{supply}V']
        outputs = ' '.join(f'{value:7.4f}' for value in figures['iout'])
        print(f'{corner_name(process, passive):<12} {temperature:>5} {supply:>4}  {outputs}  {figures["idd"][0]:7.3f}')

    # summary
    lowest = min(results, key=lambda name: min(results[name]['iout']))
    highest = max(results, key=lambda name: max(results[name]['iout']))
    hot = [name for name in results if name.endswith('_125C_3.6V')]
    supply_worst = max(hot, key=lambda name: results[name]['idd'][0])
    print()
    print(f'iout min {min(results[lowest]["iout"]):.4f} uA at {lowest}')
    print(f'iout max {max(results[highest]["iout"]):.4f} uA at {highest}')
    print(f'idd max at 125 C, 3.6 V {results[supply_worst]["idd"][0]:.3f} uA at {supply_worst}')
    fallback = sum('Transient op started' in (out / name / 'run.log').read_text() for name in results)
    print(f'operating point found by the transient fallback in {fallback} of {len(results)} runs')

    if arguments.mismatch:
        with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
            samples = [pool.submit(run_op, out / f'mismatch_{seed}',
                                   corner_deck(template, 'tt', 'typ', 27, 3.3, seed), spiceinit)
                       for seed in range(1, arguments.mismatch + 1)]
            samples = [job.result() for job in samples]
        for figure in ['iout_sink', 'iout_source']:
            values = [sample[figure][0] for sample in samples]
            ratio = statistics.stdev(values) / statistics.mean(values)
            print(f'{figure} mean {statistics.mean(values):.4f} uA, sigma/mean {100 * ratio:.2f} % '
                  f'over {len(values)} seeds')
    return 0


if __name__ == '__main__':
    sys.exit(main())

#!/usr/bin/env python3
"""Solver study: reruns signoff's run folders on reordered copies of the extracted netlist."""

import argparse
import concurrent.futures
import pathlib
import random
import re
import subprocess
import sys

from floorbias.sim import kit_spiceinit, ngspice_environment

CELL = 'iref'
STOPPED = re.compile(r'timestep too small|aborted|singular matrix|gmin stepping failed'
                     r'|source stepping failed|transient op started|error', re.IGNORECASE)
OPTION_LINE = re.compile(r'^\.option\b', re.IGNORECASE)
TRAN_LINE = re.compile(r'^(tran\s+\S+\s+)(\d\S*)(.*)$', re.IGNORECASE)
JOBS = 7


def reorder(text, seed, cell=CELL):
    """The netlist with the element lines of one subcircuit in a seeded random order."""
    lines = text.split('\n')
    starts = [k for k, line in enumerate(lines) if line.lower().split()[:2] == ['.subckt', cell]]
    ends = [k for k, line in enumerate(lines) if line.lower().split()[:2] == ['.ends', cell]]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ValueError(f'no single .subckt {cell} ... .ends {cell} in the netlist')
    body = lines[starts[0] + 1:ends[0]]
    if any(line.startswith('+') for line in body):
        raise ValueError('continuation lines in the subcircuit: it cannot be reordered line by line')
    random.Random(seed).shuffle(body)
    return '\n'.join(lines[:starts[0] + 1] + body + lines[ends[0]:])


def set_options(deck, settings):
    """The deck with KEY=VALUE set on its last .option line (replaced where the key is there)."""
    lines = deck.split('\n')
    options = [k for k, line in enumerate(lines) if OPTION_LINE.match(line)]
    if not options:
        raise ValueError('the deck has no .option line')
    for setting in settings:
        key, _, value = setting.partition('=')
        if not key or not value:
            raise ValueError(f'option {setting!r} is not KEY=VALUE')
        pattern = re.compile(rf'(\s){re.escape(key)}=\S+', re.IGNORECASE)
        found = False
        for k in options:
            if pattern.search(lines[k]):
                lines[k] = pattern.sub(rf'\g<1>{key}={value}', lines[k])
                found = True
        if not found:
            lines[options[-1]] += f' {key}={value}'
    return '\n'.join(lines)


def set_stop(deck, stop):
    """The deck with every literal transient stop time replaced."""
    lines = deck.split('\n')
    changed = 0
    for k, line in enumerate(lines):
        match = TRAN_LINE.match(line.strip())
        if match:
            lines[k] = match.group(1) + stop + match.group(3)
            changed += 1
    if not changed:
        raise ValueError('the deck has no tran line with a literal stop time')
    return '\n'.join(lines)


def verdict(log):
    """'ran' or the first line of the log that says the run stopped or fell back."""
    for line in log.splitlines():
        if STOPPED.search(line) and 'warning: model' not in line.lower():
            return line.strip()
    if 'simulation executed' not in log.lower() and 'no. of data rows' not in log.lower():
        raise ValueError('the log shows no finished simulation and no reason')
    return 'ran'


def prepare(source, target, seed, settings, stop):
    deck = (source / 'run.sp').read_text()
    deck = set_options(deck, settings) if settings else deck
    deck = set_stop(deck, stop) if stop else deck
    target.mkdir(parents=True, exist_ok=True)
    (target / 'run.sp').write_text(deck)
    (target / 'cells.spice').write_text(reorder((source / 'cells.spice').read_text(), seed))
    (target / '.spiceinit').write_text(kit_spiceinit())


def run_one(job):
    source, target, seed, settings, stop = job
    prepare(source, target, seed, settings, stop)
    done = subprocess.run(['ngspice', '-b', 'run.sp'], cwd=target, env=ngspice_environment(),
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (target / 'run.log').write_text(log)
    return source.name, seed, verdict(log)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('runs', nargs='+', type=pathlib.Path, help='run folders of signoff sim')
    parser.add_argument('--seeds', default='1:11', help='first:last+1')
    parser.add_argument('--set', action='append', default=[], dest='settings', help='KEY=VALUE for .option')
    parser.add_argument('--stop', help='transient stop time, to shorten the runs')
    parser.add_argument('--out', type=pathlib.Path, default=pathlib.Path('build/study/reorder'))
    parser.add_argument('--jobs', type=int, default=JOBS)
    args = parser.parse_args(argv)

    first, _, last = args.seeds.partition(':')
    seeds = range(int(first), int(last))
    for run in args.runs:
        if not (run / 'run.sp').is_file() or not (run / 'cells.spice').is_file():
            parser.error(f'{run} holds no run.sp and cells.spice')
        if args.stop:
            try:
                set_stop((run / 'run.sp').read_text(), args.stop)
            except ValueError as error:
                parser.error(f'{run}: {error}')

    jobs = [(run, args.out / run.name / str(seed), seed, args.settings, args.stop)
            for run in args.runs for seed in seeds]
    stopped = {}
    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        for name, seed, result in pool.map(run_one, jobs):
            print(f'{name}\t{seed}\t{result}', flush=True)
            stopped.setdefault(name, []).append(result != 'ran')
    for name, results in stopped.items():
        print(f'{name}: {sum(results)} of {len(results)} runs stopped')
    return 0


if __name__ == '__main__':
    sys.exit(main())

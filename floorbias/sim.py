"""ngspice runs on the kit's models: decks at a corner, run folders, logs and the netlists they read."""

import collections
import os
import pathlib
import re
import shutil
import subprocess

# model sections of the kit's cornerMOShv.lib and cornerRES.lib
PROCESSES = ['tt', 'ss', 'ff', 'sf', 'fs']
PASSIVES = ['typ', 'bcs', 'wcs']

FIGURE_LINE = re.compile(r'^\s*(\w+)\s*=\s*(\S*)\s*$')
FAILURE = re.compile(r'error|aborted|timestep too small|no convergence', re.IGNORECASE)
SUFFIXES = {'t': 1e12, 'g': 1e9, 'meg': 1e6, 'k': 1e3, 'm': 1e-3, 'u': 1e-6, 'n': 1e-9, 'p': 1e-12, 'f': 1e-15}

# what the op testbench echoes
OP_FIGURES = {'iout': 4, 'iout_sink': 1, 'iout_source': 1, 'idd': 1}


class RunError(RuntimeError):
    pass


# parsing

def spice_number(text):
    match = re.fullmatch(r'([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?', text.strip().lower())
    if not match:
        raise ValueError(f'not a SPICE number: {text!r}')
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_figures(text, expected):
    """Figures printed as `name = number`; expected maps each name to how many times it must appear."""
    figures = collections.defaultdict(list)
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in expected:
            continue
        name, value = match.groups()
        try:
            figures[name].append(float(value))
        except ValueError:
            raise ValueError(f'{name}: garbled value {value!r}') from None
    for name, count in expected.items():
        if len(figures[name]) != count:
            raise ValueError(f'{name}: expected {count} value(s), found {len(figures[name])}')
    return dict(figures)


def check_log(log):
    failures = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if failures:
        raise ValueError(failures[0])


# netlists

def device_lines(netlist_text, cell='iref'):
    """Instance lines of one subcircuit of a schematic netlist (its own or inside a bench deck)."""
    lines, inside = [], False
    for line in netlist_text.splitlines():
        stripped = line.strip()
        if re.match(rf'^\*{{0,2}}\.subckt\s+{re.escape(cell)}\b', stripped, re.IGNORECASE):
            inside = True
        elif re.match(r'^\*{0,2}\.ends\b', stripped, re.IGNORECASE):
            inside = False
        elif inside and stripped[:1].upper() == 'X':
            lines.append(' '.join(stripped.split()))
    if not lines:
        raise ValueError(f'netlist: no device lines inside .subckt {cell}')
    return lines


def parse_device(line):
    fields = line.split()
    nodes = [field for field in fields[1:] if '=' not in field]
    if not nodes:
        raise ValueError(f'netlist: no nodes or model in device line {line!r}')
    parameters = dict(field.split('=', 1) for field in fields if '=' in field)
    return {'name': fields[0], 'nodes': nodes[:-1], 'model': nodes[-1].lower(),
            'parameters': {key.lower(): value for key, value in parameters.items()}}


# decks

def corner_name(process, passive):
    if process not in PROCESSES or passive not in PASSIVES:
        raise ValueError(f'corner: no kit corner mos_{process} with res_{passive}')
    return process if passive == 'typ' else f'{process}_res_{passive}'


def substitute(deck, pattern, replacement):
    deck, count = re.subn(pattern, replacement, deck, flags=re.MULTILINE)
    if count != 1:
        raise ValueError(f'deck: expected one line matching {pattern!r}, found {count}')
    return deck


def corner_deck(template, process, passive, temperature, supply, seed=None):
    """A testbench netlisted at tt, typ moved to another corner, temperature and supply."""
    deck = template
    suffix = '_mismatch' if seed is not None else ''
    deck = substitute(deck, r'^\.lib cornerMOShv\.lib mos_tt$', f'.lib cornerMOShv.lib mos_{process}{suffix}')
    deck = substitute(deck, r'^\.lib cornerRES\.lib res_typ$', f'.lib cornerRES.lib res_{passive}{suffix}')
    deck = substitute(deck, r'^\.lib cornerCAP\.lib cap_typ$', f'.lib cornerCAP.lib cap_{passive}')
    deck = substitute(deck, r'^\.param vdd=\S+$', f'.param vdd={supply}')
    extra = f'.temp {temperature}\n' + (f'.option seed={seed}\n' if seed is not None else '')
    return substitute(deck, r'^\.control$', extra + '.control')


# runs

def kit_spiceinit():
    pdk_root = os.environ.get('PDK_ROOT', '/opt/pdk')
    return pathlib.Path(pdk_root, 'ihp-sg13g2/libs.tech/ngspice/.spiceinit').read_text() + '\nset num_threads=1\n'


def ngspice_environment():
    """The environment in which the kit's .spiceinit finds its models: one thread, PDK and PDK_ROOT set."""
    environment = dict(os.environ, OMP_NUM_THREADS='1', PDK='ihp-sg13g2')
    environment.setdefault('PDK_ROOT', '/opt/pdk')
    return environment


def ngspice(folder, deck, spiceinit):
    """Run one deck in its own folder; returns the log, raises RunError on any failure."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / 'bench.spice').write_text(deck)
    (folder / '.spiceinit').write_text(spiceinit)
    result = subprocess.run(['ngspice', '-b', 'bench.spice'], cwd=folder, env=ngspice_environment(),
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / 'run.log').write_text(log)
    if result.returncode != 0:
        raise RunError(f'{folder}: ngspice exited with {result.returncode}, see run.log')
    try:
        check_log(log)
    except ValueError as error:
        raise RunError(f'{folder}: {error}') from None
    return log


def run_op(folder, deck, spiceinit, expected=OP_FIGURES):
    log = ngspice(folder, deck, spiceinit)
    try:
        return read_figures(log, expected)
    except ValueError as error:
        raise RunError(f'{folder}: {error}') from None

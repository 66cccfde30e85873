"""The kit's KLayout LVS deck (sg13g2.lvs) on one cell, and its verdict."""

import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

DECK = "ihp-sg13g2/libs.tech/klayout/tech/lvs"
MATCH = "INFO : Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"

# kit models the deck reads as devices (M, R), not as subcircuit calls
ELEMENTS = {
    "sg13_lv_nmos": "M", "sg13_hv_nmos": "M", "sg13_lv_pmos": "M", "sg13_hv_pmos": "M",
    "rsil": "R", "rppd": "R", "rhigh": "R",
}


class KitLvsError(RuntimeError):
    pass


@dataclass
class Verdict:
    match: bool
    words: str
    differences: list = field(default_factory=list)


def deck_folder(pdk_root=None):
    return Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / DECK


# netlist for the deck

def kit_netlist(text):
    """Our parameter netlist in the form the kit deck compares.

    A kit device called as a subcircuit (X... sg13_hv_nmos, X... rppd) becomes
    an M or R element with the same nodes and parameters, because the deck's
    reader builds devices only from element lines. A device with every
    terminal on one net is left out, because the deck purges such devices
    from the extracted layout but not from the schematic.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    kept = []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx":
            positional = [word for word in words if "=" not in word]
            model = positional[-1].lower()
            nodes = positional[1:-1]
            if model in ELEMENTS:
                if len(set(nodes)) == 1:
                    continue
                line = ELEMENTS[model] + line.lstrip()[1:]
        kept.append(line)
    return "\n".join(kept) + "\n"


# verdict

def _name(item):
    return item.expanded_name() if item is not None else "-"


def read_verdict(log, lvsdb):
    """The deck's verdict line from its log, with the lvsdb's differences beside it.

    The two must agree. A missing log, a log without exactly one verdict line,
    or an lvsdb that cannot be read is an error.
    """
    log, lvsdb = Path(log), Path(lvsdb)
    if not log.is_file():
        raise KitLvsError(f"{log}: no log from the deck")
    found = [MATCH if MATCH in line else MISMATCH for line in log.read_text(errors="replace").splitlines()
             if MATCH in line or MISMATCH in line]
    if len(found) != 1:
        raise KitLvsError(f"{log.name}: {len(found)} verdict lines, expected one ({MATCH!r} or {MISMATCH!r})")
    match = found[0] == MATCH

    if not lvsdb.is_file():
        raise KitLvsError(f"{lvsdb}: no lvsdb from the deck")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except RuntimeError as error:
        raise KitLvsError(f"{lvsdb.name}: unreadable ({error})") from None
    xref = lvs.xref()
    pairs = list(xref.each_circuit_pair()) if xref is not None else []
    if not pairs:
        raise KitLvsError(f"{lvsdb.name}: no circuit cross-reference")

    differences = []
    matched = True
    for pair in pairs:
        status = str(pair.status())
        if status not in ("Match", "MatchWithWarning"):
            matched = False
        if status != "Match":
            differences.append(f"circuit {_circuit(pair.first())}/{_circuit(pair.second())}: {status}")
        for kind, items in (("pin", xref.each_pin_pair(pair)), ("net", xref.each_net_pair(pair)),
                            ("device", xref.each_device_pair(pair))):
            for item in items:
                if str(item.status()) != "Match":
                    differences.append(f"{kind} {_name(item.first())}/{_name(item.second())}: {item.status()}")

    if matched != match:
        raise KitLvsError(f"{log.name} says {found[0]!r} but {lvsdb.name} says "
                          f"{'match' if matched else 'no match'}")
    return Verdict(match, found[0], differences)


def _circuit(circuit):
    return circuit.name if circuit is not None else "-"


# running the deck

def run(gds, spice, folder, cell=None, python=None, timeout=600):
    """Run the kit's run_lvs.py on gds against spice in folder and return its verdict.

    The exit code of run_lvs.py is 0 for a mismatch too, so the verdict is
    always taken from the files the deck writes.
    """
    gds, spice, folder = Path(gds), Path(spice), Path(folder)
    for path, what in ((gds, "layout"), (spice, "netlist")):
        if not path.is_file():
            raise FileNotFoundError(f"{path}: no {what} to compare")
    runner = deck_folder() / "run_lvs.py"
    if not runner.is_file():
        raise KitLvsError(f"{runner}: the kit's LVS runner is missing (is PDK_ROOT set?)")

    # The deck's logger appends, so the files of an earlier run in the same
    # folder are removed first to avoid reading its verdict.
    folder.mkdir(parents=True, exist_ok=True)
    cell = cell or gds.name.split(".")[0]
    stem = gds.name.split(".")[0]
    log, lvsdb = folder / f"{stem}.log", folder / f"{stem}.lvsdb"
    for stale in (log, lvsdb):
        stale.unlink(missing_ok=True)
    netlist = folder / f"{cell}.kit.spice"
    netlist.write_text(kit_netlist(spice.read_text()))

    python = python or os.environ.get("PYTHON_EXE") or sys.executable
    command = [python, str(runner), f"--layout={gds.resolve()}", f"--netlist={netlist.resolve()}",
               f"--run_dir={folder.resolve()}", f"--topcell={cell}"]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise KitLvsError(f"{cell}: the kit's LVS did not end within {timeout} s") from None
    (folder / "run_lvs.out").write_text(result.stdout + result.stderr)
    if result.returncode:
        said = [line for line in (result.stdout + result.stderr).splitlines() if "ERROR" in line][-4:]
        raise KitLvsError(f"{cell}: run_lvs.py stopped with exit code {result.returncode}: " + " | ".join(said))

    return read_verdict(log, lvsdb)

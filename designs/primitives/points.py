#!/usr/bin/env python3
"""Parameter points of the primitives that signoff judges in DRC and LVS, each written with its netlist."""

import argparse
import contextlib
import os
import subprocess
import sys
from pathlib import Path

from floorbias import CentroidArray, DiffPair, GuardRing, Mirror, ResArray, cell

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"

# The README's two examples, exactly as typed there, run from build/primitives/readme
README_PYTHON = """\
from floorbias import Mirror, DiffPair, CentroidArray, ResArray, GuardRing
m = Mirror('sg13_hv_nmos', w=4.0, l=4.0, ratio=(1, 2), cascode=True, dummies=1)
ring = GuardRing.around(m, kind='psub', net='VSS')
m.write('build/mirror_1x2.gds')
"""
README_SHELL = "python -m floorbias.cell resarray --device rppd --segments 8 --dummies 2 --out build/rs.gds"


def ringed(drawn, *rings):
    for kind, net, clearance in rings:
        GuardRing.around(drawn, kind=kind, net=net, clearance=clearance)
    return drawn


# API points: lengths and widths on odd multiples of 5 nm, stacks with dummies, rings and resistor options
API = {
    "point_diffpair_nmos_l0p455": lambda name: ringed(DiffPair(NMOS, 4.0, 0.455, name=name), ("psub", "VSS", 0.5)),
    "point_diffpair_pmos_l0p455": lambda name: DiffPair(PMOS, 4.0, 0.455, units=2, dummies=1,
                                                        placement="interdigitated", name=name),
    "point_mirror_nmos_l1p405": lambda name: Mirror(NMOS, 2.0, 1.405, ratio=(1, 2), dummies=1, name=name),
    "point_mirror_pmos_l2p925": lambda name: Mirror(PMOS, 3.0, 2.925, ratio=(1, 1), cascode=True, name=name),
    "point_mirror_nmos_w0p455": lambda name: Mirror(NMOS, 0.91, 0.455, ratio=(2, 1), fingers=2, dummies=1,
                                                    name=name),
    "point_centroid_pmos_l0p405": lambda name: CentroidArray(PMOS, 1.0, 0.405, {"A": 2, "B": 2}, fingers=2,
                                                             nets={"A.S": "VDD", "B.S": "VDD"}, name=name),
    "point_stack_nmos": lambda name: CentroidArray(NMOS, 2.0, 2.0, {"A": 1, "B": 2}, stack=2, dummies=1, name=name),
    "point_stack_pmos": lambda name: CentroidArray(PMOS, 4.0, 1.005, {"A": 1, "B": 1}, fingers=2, stack=3,
                                                   dummies=2, name=name),
    "point_pmos_two_rings": lambda name: ringed(CentroidArray(PMOS, 2.0, 1.0, {"M": 1}, nets={"M.S": "VDD"},
                                                              name=name), ("nwell", "VDD", 1.0), ("psub", "VSS", 0.5)),
    "point_resarray_default": lambda name: ResArray(name=name),
    "point_resarray_ring": lambda name: ringed(ResArray(0.5, 5.0, segments=4, dummies=1, name=name),
                                               ("psub", "VSS", 1.0)),
    "point_resarray_dummy_net": lambda name: ResArray(0.5, 5.0, segments=4, dummies=1, dummy_net="DUM", name=name),
    "point_resarray_body": lambda name: ResArray(0.5, 5.0, segments=3, dummies=1, body="SUB", name=name),
    "point_resarray_w0p505": lambda name: ResArray(0.505, 5.555, segments=3, dummies=1, name=name),
    "point_resarray_rsil": lambda name: ResArray(0.5, 21.84, segments=4, dummies=1, device="rsil", name=name),
    "point_resarray_rsil_w0p505": lambda name: ResArray(0.505, 5.555, segments=3, dummies=1, dummy_net="DUM",
                                                        device="rsil", name=name),
    "point_resarray_rsil_merged": lambda name: ResArray(0.5, 35.0, segments=4, dummies=1, device="rsil", space=0.36,
                                                        name=name),
}

# Command points: each subcommand with its defaults
COMMAND = {
    "point_cli_mirror": ["mirror"],
    "point_cli_diffpair": ["diffpair"],
    "point_cli_centroid": ["centroid", "--units", "A=1,B=2"],
    "point_cli_resarray": ["resarray"],
    "point_cli_resarray_rsil": ["resarray", "--device", "rsil"],
    "point_cli_pmos_ring": ["mirror", "--device", PMOS, "--ratio", "1:3", "--dummies", "1", "--ring", "psub:VSS"],
    "point_cli_guardring": ["guardring"],
    "point_cli_doc_mirror": ["mirror", "--ratio", "1:4", "--cascode", "--dummies", "1", "--ring", "psub:VSS"],
}

POINTS = [*API, *COMMAND]


def readme(folder):
    """Run the README's two examples as typed, in folder, with this checkout's floorbias first on the path."""
    folder.mkdir(parents=True, exist_ok=True)
    root = Path(__file__).resolve().parents[2]
    paths = [str(root)] + [path for path in os.environ.get("PYTHONPATH", "").split(os.pathsep) if path]
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join(paths))
    subprocess.run([sys.executable, "-c", README_PYTHON], cwd=folder, env=environment, check=True)
    command = README_SHELL.split()
    subprocess.run([sys.executable, *command[1:]], cwd=folder, env=environment, check=True)


def write(name, out):
    path = f"{out}/{name}.gds"
    if name in API:
        drawn = API[name](name)
        drawn.write(path)
        print(f"{name}: {drawn.cell.name}")
        return
    with contextlib.redirect_stdout(sys.stderr):
        status = cell.main([*COMMAND[name], "--name", name, "--out", path])
    if status:
        raise SystemExit(f"{name}: python -m floorbias.cell exited with {status}")
    print(f"{name}: {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the parameter points of the primitives and their netlists.")
    parser.add_argument("--out", default="build/primitives", help="folder for POINT.gds and POINT.spice")
    parser.add_argument("points", nargs="*", help="some of the points; default: every point and the README examples")
    args = parser.parse_args(argv)
    unknown = [name for name in args.points if name not in POINTS]
    if unknown:
        parser.error(f"unknown point {', '.join(unknown)}")
    for name in args.points or POINTS:
        write(name, args.out)
    if not args.points:
        readme(Path(args.out) / "readme")


if __name__ == "__main__":
    sys.exit(main())

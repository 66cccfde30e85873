"""Time to draw our devices and the kit's PCells at the same sizes, inside klayout."""

import os
import sys
import time
from pathlib import Path

if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import klayout.db as db  # noqa: E402

from floorbias import pcells, tech  # noqa: E402

COUNT = 200
STEP = 0.005


def sizes(device, count):
    """count points of one device, each a new size.

    KLayout keeps every PCell variant it has made, so a repeated size would
    time a cache look-up instead of the kit's code.
    """
    points = []
    for index in range(count):
        grow = round(index * STEP, 3)
        if device == "rppd":
            points.append(pcells.Point(f"rppd_{index}", device, 0.5, 2 + grow))
        else:
            points.append(pcells.Point(f"{device}_{index}", device, 2 * (1 + grow), 0.5, 2))
    return points


def timed(make, points):
    layout = db.Layout()
    layout.dbu = tech.DBU
    start = time.perf_counter()
    for point in points:
        make(layout, point).bbox()
    return time.perf_counter() - start


def bench(count):
    pcells.load_library(os.environ.get("KLAYOUT_PATH"))
    print(f"{'device':14s} {'count':>5s} {'ours s':>8s} {'kit s':>8s} {'kit/ours':>9s}")
    totals = [0.0, 0.0]
    for device in pcells.PCELLS:
        points = sizes(device, count)
        ours = timed(pcells.our_cell, points)
        kit = timed(pcells.kit_cell, points)
        totals[0] += ours
        totals[1] += kit
        print(f"{device:14s} {count:5d} {ours:8.3f} {kit:8.3f} {kit / ours:9.1f}")
    print(f"{'all':14s} {count * len(pcells.PCELLS):5d} {totals[0]:8.3f} {totals[1]:8.3f} {totals[1] / totals[0]:9.1f}")


if __name__ == "__main__":
    try:
        bench(int(globals().get("count", COUNT)))
    except (pcells.ComparisonError, ValueError) as error:
        sys.stderr.write(f"speed: {error}\n")
        sys.exit(2)

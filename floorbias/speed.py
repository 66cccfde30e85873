"""Time to draw our devices and the kit's PCells at the same sizes, inside klayout."""

import os
import sys
import time

import klayout.db as db

from floorbias import pcells, tech

COUNT = 200
STEP = 0.005
SIDES = ("both", "ours", "kit")


def whole_count(text):
    digits = str(text).strip()
    if not (digits.isascii() and digits.isdigit()):
        raise ValueError(f"count: must be a whole number of sizes, got {text!r}")
    count = int(digits)
    if count < 1:
        raise ValueError(f"count: must be at least 1, got {count}")
    return count


def sizes(device, count):
    """count points of one device, each a new size.

    KLayout keeps every PCell variant it has made, so a repeated size would
    time a cache look-up instead of the kit's code.
    """
    points = []
    for index in range(count):
        grow = round(index * STEP, 3)
        if device in tech.RESISTOR_DEVICES:
            points.append(pcells.Point(f"{device}_{index}", device, 0.5, 2 + grow))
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


def row(device, count, ours, kit):
    ratio = kit / ours if ours is not None and kit is not None else None
    cells = [f"{value * 1000:10.3f}" if value is not None else f"{'-':>10s}" for value in (ours, kit)]
    cells.append(f"{ratio:9.3f}" if ratio is not None else f"{'-':>9s}")
    return f"{device:14s} {count:5d} " + " ".join(cells)


def bench(count, side="both"):
    """Print the drawing time of count sizes of each device, ours and the kit's.

    side "ours" or "kit" draws only that side, so that the whole klayout
    process can be timed from outside for one side at a time.
    """
    if side not in SIDES:
        raise ValueError(f"side: must be one of {', '.join(SIDES)}, got {side!r}")
    pcells.load_library(os.environ.get("KLAYOUT_PATH"))
    print(f"{'device':14s} {'count':>5s} {'ours ms':>10s} {'kit ms':>10s} {'kit/ours':>9s}")
    makers = {"ours": pcells.our_cell, "kit": pcells.kit_cell}
    totals = {name: 0.0 for name in makers if side in ("both", name)}
    for device in pcells.PCELLS:
        points = sizes(device, count)
        seconds = {name: timed(makers[name], points) for name in totals}
        for name, value in seconds.items():
            totals[name] += value
        print(row(device, count, seconds.get("ours"), seconds.get("kit")))
    print(row("all", count * len(pcells.PCELLS), totals.get("ours"), totals.get("kit")))


if __name__ == "__main__":
    try:
        bench(whole_count(globals().get("count", COUNT)), globals().get("side", "both"))
    except (pcells.ComparisonError, ValueError) as error:
        sys.stderr.write(f"speed: {error}\n")
        sys.exit(2)

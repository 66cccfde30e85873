"""Space beside wide metal lines, as the kit's rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR."""

import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db

from floorbias import layoutfile
from floorbias.tech import LAYERS

# Distances on Manhattan edges are whole database units. The tolerance only
# absorbs rounding on 45-degree edges.
TOLERANCE = 1e-3


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    width: float    # applies beside a line wider than this (um)
    run: float      # over a parallel run longer than this (um)
    space: float    # least space allowed (um)


RULES = (
    WideRule("M1.e", "Metal1", width=0.30, run=1.0, space=0.22),
    WideRule("M1.f", "Metal1", width=10.0, run=10.0, space=0.60),
    *(rule for level in range(2, 6) for rule in (
        WideRule(f"M{level}.e", f"Metal{level}", width=0.39, run=1.0, space=0.24),
        WideRule(f"M{level}.f", f"Metal{level}", width=10.0, run=10.0, space=0.60))),
    WideRule("TM2.bR", "TopMetal2", width=5.0, run=50.0, space=5.0),
)

# The kit leaves TopMetal2 under IND (27/0) out of TM2.bR. We check it there
# as well, because none of our cells draws an inductor.


@dataclass(frozen=True)
class Finding:
    gds: str
    rule: WideRule
    passed: bool
    space: float | None = None      # um, None when no wide line has a neighbour over a long enough run
    width: float | None = None
    run: float | None = None
    where: tuple | None = None      # middle of the gap (um)

    def line(self):
        rule = self.rule
        head = f"{'pass' if self.passed else 'FAIL'}  {self.gds}  {rule.layer} {rule.name}"
        if self.space is None:
            return f"{head}  no line wider than {rule.width:g} um with a neighbour along more than {rule.run:g} um"
        width = f"{self.width:.3f}" if self.width is not None else f"over {rule.width:g}"
        figures = f"width {width} um, run {self.run:.3f} um, at ({self.where[0]:.3f}, {self.where[1]:.3f})"
        if self.passed:
            return f"{head}  least space {self.space:.3f} um (at least {rule.space:g}), {figures}"
        return f"{head}  space {self.space:.3f} um < {rule.space:g} um, {figures}"


@dataclass(frozen=True)
class Gap:
    space: float    # all in database units
    width: float | None
    run: float
    where: tuple
    corners: frozenset


class WideMetalError(RuntimeError):
    """The check could not run on a file."""


def read(gds, top=None):
    return layoutfile.read(gds, top, WideMetalError)


def metal(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def by_direction(region):
    groups = {}
    for edge in region.edges():
        dx, dy = edge.dx(), edge.dy()
        step = math.gcd(dx, dy)
        groups.setdefault((dx // step, dy // step), []).append((edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y))
    return groups


@dataclass(frozen=True)
class WideEdge:
    x: int
    y: int
    ux: float
    uy: float
    length: float
    across: list    # edges of the wide region that run the other way

    @property
    def normal(self):
        # outward, as KLayout keeps the inside on the right of every edge
        return -self.uy, self.ux

    def out(self, edge):
        nx, ny = self.normal
        return (edge[0] - self.x) * nx + (edge[1] - self.y) * ny

    def overlap(self, edge, start, end):
        t1 = (edge[0] - self.x) * self.ux + (edge[1] - self.y) * self.uy
        t2 = (edge[2] - self.x) * self.ux + (edge[3] - self.y) * self.uy
        return max(start, min(t1, t2)), min(end, max(t1, t2))

    def width(self, start, end):
        least = None
        for far in self.across:
            inside = -self.out(far)
            if inside <= TOLERANCE:
                continue
            low, high = self.overlap(far, start, end)
            if high - low > TOLERANCE and (least is None or inside < least):
                least = inside
        return least

    def gap(self, space, start, end):
        nx, ny = self.normal
        corners = frozenset((round(self.x + self.ux * along + nx * out), round(self.y + self.uy * along + ny * out))
                            for along in (start, end) for out in (0.0, space))
        middle = (start + end) / 2
        where = (self.x + self.ux * middle + nx * space / 2, self.y + self.uy * middle + ny * space / 2)
        return Gap(space, self.width(start, end), end - start, where, corners)


def gaps(wide, region):
    """Each wide edge against each facing edge of the layer, with the space and the run between them.

    A facing edge may belong to another wide line or to the same polygon (a notch), and both count.
    """
    wide_groups = by_direction(wide)
    metal_groups = by_direction(region)
    for (kx, ky), edges in wide_groups.items():
        facing = metal_groups.get((-kx, -ky), [])
        across = wide_groups.get((-kx, -ky), [])
        for x1, y1, x2, y2 in edges:
            length = math.hypot(x2 - x1, y2 - y1)
            edge = WideEdge(x1, y1, (x2 - x1) / length, (y2 - y1) / length, length, across)
            for other in facing:
                space = edge.out(other)
                if space <= TOLERANCE:
                    continue
                start, end = edge.overlap(other, 0.0, length)
                if end - start > TOLERANCE:
                    yield edge, space, start, end


def rank(item):
    return item.space, item.where, -(item.width or 0)


def check_rule(rule, region, dbu):
    half = rule.width / 2 / dbu
    if abs(half - round(half)) > TOLERANCE:
        raise ValueError(f"{rule.name}: half of {rule.width} um is off the database unit {dbu} um")

    # Shrinking by half the width and growing back keeps exactly the parts wider than the width.
    wide = region.sized(-round(half)).sized(round(half))
    run_limit = rule.run / dbu + TOLERANCE
    space_limit = rule.space / dbu - TOLERANCE
    violations = {}
    nearest = None
    for edge, space, start, end in gaps(wide, region):
        if end - start <= run_limit:
            continue
        if space < space_limit:
            found = edge.gap(space, start, end)

            # When both lines of a gap are wide, the gap comes twice and we keep the wider line.
            kept = violations.get(found.corners)
            if kept is None or (found.width or 0) > (kept.width or 0):
                violations[found.corners] = found
        elif nearest is None or space <= nearest.space:
            found = edge.gap(space, start, end)
            if nearest is None or rank(found) < rank(nearest):
                nearest = found
    return sorted(violations.values(), key=lambda item: item.where), nearest


def check(gds, top=None):
    """Findings of every wide-metal rule on one GDS, violations first within each rule."""
    layout, cell = read(gds, top)
    dbu = layout.dbu
    regions = {rule.layer: metal(layout, cell, rule.layer) for rule in RULES}
    if all(region.is_empty() for region in regions.values()):
        names = list(regions)
        raise WideMetalError(f"no {', '.join(names[:-1])} or {names[-1]} in the layout: "
                             "the wide-metal rules cannot be checked")
    findings = []
    for rule in RULES:
        violations, nearest = check_rule(rule, regions[rule.layer], dbu)
        for item in violations:
            findings.append(figures(gds, rule, False, item, dbu))
        if not violations:
            findings.append(figures(gds, rule, True, nearest, dbu))
    return findings


def figures(gds, rule, passed, item, dbu):
    if item is None:
        return Finding(str(gds), rule, passed)
    width = None if item.width is None else item.width * dbu
    return Finding(str(gds), rule, passed, space=item.space * dbu, width=width, run=item.run * dbu,
                   where=(item.where[0] * dbu, item.where[1] * dbu))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m floorbias.rules.widemetal",
                                     description="Space beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f, TM2.bR).")
    parser.add_argument("gds", nargs="+", help="GDS files")
    parser.add_argument("--top", help="top cell, needed when a file has several")
    arguments = parser.parse_args(argv)
    status = 0
    for gds in arguments.gds:
        try:
            findings = check(gds, arguments.top)
        except (RuntimeError, ValueError, OSError) as error:
            print(f"ERROR  {gds}  {error}")
            status = 2
            continue
        for finding in findings:
            print(finding.line())
            if not finding.passed and status == 0:
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())

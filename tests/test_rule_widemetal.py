"""Space beside wide metal lines (floorbias.rules.widemetal)."""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from floorbias import tech
from floorbias.rules import widemetal

CASES = Path(__file__).parent / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
DRC = KIT / "libs.tech/klayout/tech/drc"
NARROW = {"Metal1": 0.2, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal2": 2.0}
LEVELS = ["Metal2", "Metal3", "Metal4", "Metal5"]


def draw(path, shapes, top="widemetal"):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*tech.LAYERS[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def beside(layer, width, space, run, x=0.0):
    """A wide line with a narrow neighbour on its right over the whole run."""
    return [(layer, (x, 0, x + width, run)),
            (layer, (x + width + space, 0, x + width + space + NARROW[layer], run))]


def failed(findings):
    return sorted(finding.rule.name for finding in findings if not finding.passed)


def only(findings, name):
    return [finding for finding in findings if finding.rule.name == name]


# rule values

def test_rules_equal_the_kit_values():
    values = json.loads((KIT / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json").read_text())["drc_rules"]
    for rule in widemetal.RULES:
        key = rule.name.replace(".", "_")
        if rule.layer in LEVELS:
            key = "Mn_" + key.split("_")[1]
        assert (rule.space, rule.width, rule.run) == (values[key], values[f"{key}_w"], values[f"{key}_cr"]), rule.name


# each limit, just inside and just past

EDGE = [
    ("Metal1", 0.30, 0.20, 3.0, []),
    ("Metal1", 0.305, 0.20, 3.0, ["M1.e"]),
    ("Metal1", 0.5, 0.22, 3.0, []),
    ("Metal1", 0.5, 0.215, 3.0, ["M1.e"]),
    ("Metal1", 0.5, 0.20, 1.0, []),
    ("Metal1", 0.5, 0.20, 1.005, ["M1.e"]),
    *[case for layer in LEVELS for case in (
        (layer, 0.39, 0.22, 3.0, []),
        (layer, 0.395, 0.22, 3.0, [f"M{layer[-1]}.e"]),
        (layer, 0.5, 0.24, 3.0, []),
        (layer, 0.5, 0.235, 3.0, [f"M{layer[-1]}.e"]),
        (layer, 0.5, 0.22, 1.0, []),
        (layer, 0.5, 0.22, 1.005, [f"M{layer[-1]}.e"]))],
    *[case for layer in ["Metal1", *LEVELS] for case in (
        (layer, 10.0, 0.5, 12.0, []),
        (layer, 10.005, 0.5, 12.0, [f"M{layer[-1]}.f"]),
        (layer, 12.0, 0.5, 10.0, []),
        (layer, 12.0, 0.5, 10.005, [f"M{layer[-1]}.f"]),
        (layer, 12.0, 0.6, 12.0, []),
        (layer, 12.0, 0.595, 12.0, [f"M{layer[-1]}.f"]))],
    ("TopMetal2", 5.0, 4.0, 60.0, []),
    ("TopMetal2", 5.005, 4.0, 60.0, ["TM2.bR"]),
    ("TopMetal2", 6.0, 4.0, 50.0, []),
    ("TopMetal2", 6.0, 4.0, 50.005, ["TM2.bR"]),
    ("TopMetal2", 6.0, 5.0, 60.0, []),
    ("TopMetal2", 6.0, 4.995, 60.0, ["TM2.bR"]),
]


@pytest.mark.parametrize("layer, width, space, run, rules", EDGE,
                         ids=[f"{layer}-w{width}-s{space}-r{run}" for layer, width, space, run, _ in EDGE])
def test_limits(tmp_path, layer, width, space, run, rules):
    findings = widemetal.check(draw(tmp_path / "case.gds", beside(layer, width, space, run)))
    assert failed(findings) == rules
    for finding in findings:
        if not finding.passed:
            assert finding.rule.layer == layer
            assert (finding.space, finding.width, finding.run) == pytest.approx((space, width, run), abs=1e-6)


def test_both_rules_of_a_layer_fail_together(tmp_path):
    findings = widemetal.check(draw(tmp_path / "case.gds", beside("Metal2", 12.0, 0.2, 12.0)))
    assert failed(findings) == ["M2.e", "M2.f"]


def test_a_layer_without_shapes_passes(tmp_path):
    findings = widemetal.check(draw(tmp_path / "case.gds", [("Metal1", (0, 0, 0.2, 3))]))
    assert failed(findings) == []
    assert len(findings) == len(widemetal.RULES)
    assert all(finding.space is None for finding in findings)
    assert "no line wider than 0.39 um" in only(findings, "M4.e")[0].line()


# layers missing

@pytest.mark.parametrize("shapes", [[], [("Activ", (0, 0, 1, 1))], [("GatPoly", (0, 0, 0.5, 3))]])
def test_layout_without_metal_fails(tmp_path, shapes):
    gds = draw(tmp_path / "bare.gds", shapes)
    with pytest.raises(widemetal.WideMetalError, match="no Metal1, Metal2, Metal3, Metal4, Metal5 or TopMetal2 in the "
                                                      "layout: the wide-metal rules cannot be checked"):
        widemetal.check(gds)
    result = run(gds)
    assert result.returncode == 2
    assert result.stdout.startswith(f"ERROR  {gds}  no Metal1")


# picks of the least space, the narrowest width and the wider line

@pytest.mark.parametrize("left, right", [(0.25, 0.30), (0.30, 0.25)])
def test_least_space_is_reported(tmp_path, left, right):
    shapes = [("Metal1", (-left - 0.2, 0, -left, 3)), ("Metal1", (0, 0, 0.5, 3)), ("Metal1", (0.5 + right, 0, 0.7 + right, 3))]
    finding, = only(widemetal.check(draw(tmp_path / "case.gds", shapes)), "M1.e")
    assert finding.passed
    assert finding.space == pytest.approx(0.25)
    assert finding.where[0] == pytest.approx(-0.125 if left < right else 0.625)
    assert "least space 0.250 um" in finding.line()


@pytest.mark.parametrize("left, right", [(0.20, 0.21), (0.21, 0.20)])
def test_every_violation_is_listed(tmp_path, left, right):
    shapes = [("Metal1", (-left - 0.2, 0, -left, 3)), ("Metal1", (0, 0, 0.5, 3)), ("Metal1", (0.5 + right, 0, 0.7 + right, 3))]
    findings = only(widemetal.check(draw(tmp_path / "case.gds", shapes)), "M1.e")
    assert sorted(round(finding.space, 3) for finding in findings) == [0.20, 0.21]
    assert not any(finding.passed for finding in findings)


@pytest.mark.parametrize("lower, upper", [(0.5, 0.4), (0.4, 0.5)])
def test_width_is_the_narrowest_along_the_run(tmp_path, lower, upper):
    shapes = [("Metal1", (0.5 - lower, 0, 0.5, 1.5)), ("Metal1", (0.5 - upper, 1.5, 0.5, 3)), ("Metal1", (0.7, 0, 0.9, 3))]
    finding, = only(widemetal.check(draw(tmp_path / "case.gds", shapes)), "M1.e")
    assert not finding.passed
    assert finding.width == pytest.approx(0.4)
    assert finding.run == pytest.approx(3.0)


# The kit deck reports neither of these two cases (see the kit comparison below).
@pytest.mark.parametrize("first, second", [(0.5, 0.4), (0.4, 0.5)])
def test_two_wide_lines_give_one_finding_with_the_wider(tmp_path, first, second):
    shapes = [("Metal1", (0, 0, first, 3)), ("Metal1", (first + 0.2, 0, first + 0.2 + second, 3))]
    finding, = only(widemetal.check(draw(tmp_path / "case.gds", shapes)), "M1.e")
    assert not finding.passed
    assert (finding.space, finding.width) == pytest.approx((0.2, 0.5))


def test_notch_of_one_polygon_fails(tmp_path):
    shapes = [("Metal1", (0, 0, 0.5, 3)), ("Metal1", (0.7, 0, 1.2, 3)), ("Metal1", (0, -0.5, 1.2, 0))]
    finding, = only(widemetal.check(draw(tmp_path / "case.gds", shapes)), "M1.e")
    assert not finding.passed
    assert (finding.space, finding.run) == pytest.approx((0.2, 3.0))


def test_neighbour_stepped_into_short_runs_passes(tmp_path):
    shapes = [("Metal1", (0, 0, 0.5, 3)), ("Metal1", (0.7, 0, 0.9, 0.8)),
              ("Metal1", (0.71, 0.8, 0.91, 1.6)), ("Metal1", (0.7, 1.6, 0.9, 2.4))]
    finding, = only(widemetal.check(draw(tmp_path / "case.gds", shapes)), "M1.e")
    assert finding.passed


def test_shapes_in_a_subcell_are_checked(tmp_path):
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("top")
    line = layout.create_cell("line")
    metal = layout.layer(*tech.LAYERS["Metal1"])
    line.shapes(metal).insert(db.DBox(0, 0, 0.5, 3))
    top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(db.DVector(10, 0))))
    top.shapes(metal).insert(db.DBox(10.7, 0, 10.9, 3))
    layout.write(str(tmp_path / "case.gds"))
    assert failed(widemetal.check(tmp_path / "case.gds")) == ["M1.e"]


# command line and files that cannot be read

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "floorbias.rules.widemetal", *map(str, arguments)],
                          capture_output=True, text=True, timeout=60,
                          env=dict(os.environ, PYTHONPATH=str(Path(__file__).resolve().parents[1])))


def test_command_line_verdicts(tmp_path):
    good = draw(tmp_path / "good.gds", beside("Metal1", 0.5, 0.22, 3.0))
    bad = draw(tmp_path / "bad.gds", beside("Metal1", 0.5, 0.215, 3.0))
    result = run(good)
    assert result.returncode == 0
    assert len(result.stdout.splitlines()) == len(widemetal.RULES)
    assert all(line.startswith("pass  ") for line in result.stdout.splitlines())
    result = run(good, bad)
    assert result.returncode == 1
    assert f"FAIL  {bad}  Metal1 M1.e  space 0.215 um < 0.22 um, width 0.500 um, run 3.000 um" in result.stdout


def test_missing_gds_fails(tmp_path):
    good = draw(tmp_path / "good.gds", beside("Metal1", 0.5, 0.22, 3.0))
    result = run(tmp_path / "none.gds", good)
    assert result.returncode == 2
    assert result.stdout.startswith(f"ERROR  {tmp_path / 'none.gds'}")
    assert f"pass  {good}  Metal1 M1.e" in result.stdout
    with pytest.raises(RuntimeError):
        widemetal.check(tmp_path / "none.gds")


def test_garbled_gds_fails(tmp_path):
    result = run(CASES / "widemetal_garbled.txt")
    assert result.returncode == 2
    assert "ERROR" in result.stdout
    whole = draw(tmp_path / "whole.gds", beside("Metal1", 0.5, 0.2, 3.0)).read_bytes()
    (tmp_path / "cut.gds").write_bytes(whole[:len(whole) // 2])
    assert run(tmp_path / "cut.gds").returncode == 2


def test_two_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    layout.dbu = tech.DBU
    metal = layout.layer(*tech.LAYERS["Metal1"])
    for name, space in (("near", 0.2), ("far", 0.3)):
        cell = layout.create_cell(name)
        cell.shapes(metal).insert(db.DBox(0, 0, 0.5, 3))
        cell.shapes(metal).insert(db.DBox(0.5 + space, 0, 0.7 + space, 3))
    layout.write(str(tmp_path / "two.gds"))
    assert run(tmp_path / "two.gds").returncode == 2
    assert run(tmp_path / "two.gds", "--top", "near").returncode == 1
    assert run(tmp_path / "two.gds", "--top", "far").returncode == 0
    assert run(tmp_path / "two.gds", "--top", "other").returncode == 2


# the kit deck on one case of each layer

def kit_gaps(report, names):
    """Space, run and middle of every edge pair the kit deck reports under the given rules."""
    database = rdb.ReportDatabase("")
    database.load(str(report))
    gaps = []
    for item in database.each_item():
        name = database.category_by_id(item.category_id()).name()
        if name not in names:
            continue
        for value in item.each_value():
            first, second = value.edge_pair().first, value.edge_pair().second
            length = first.length()
            ux, uy = first.dx() / length, first.dy() / length
            space = abs((second.p1.x - first.p1.x) * uy - (second.p1.y - first.p1.y) * ux)
            along = sorted((point.x - first.p1.x) * ux + (point.y - first.p1.y) * uy for point in (second.p1, second.p2))
            start, end = max(0.0, along[0]), min(length, along[1])
            middle = (first.p1.x + ux * (start + end) / 2, first.p1.y + uy * (start + end) / 2)
            other = (second.p1.x - first.p1.x) * -uy + (second.p1.y - first.p1.y) * ux
            nx, ny = math.copysign(1, other) * -uy, math.copysign(1, other) * ux
            gaps.append((name, space, end - start, middle[0] + nx * space / 2, middle[1] + ny * space / 2))
    return sorted(gaps)


# The kit deck measures the space from Metal to its wide part with one
# separation check, and that check leaves out a gap whose far side is a wide
# line too (two wide lines, or a notch). Every case here has a narrow
# neighbour, so both must report the same gaps.
@pytest.mark.drc
def test_the_kit_deck_reports_the_same_gaps(tmp_path):
    shapes = [
        *beside("Metal1", 0.5, 0.2, 3.0),
        *beside("Metal2", 0.5, 0.22, 3.0, x=10),
        *beside("Metal3", 0.5, 0.235, 1.005, x=20),
        *beside("Metal4", 0.395, 0.22, 3.0, x=30),
        *beside("Metal5", 0.5, 0.22, 3.0, x=40),
        *beside("Metal1", 12.0, 0.5, 12.0, x=50),
        *beside("Metal4", 10.005, 0.595, 10.005, x=70),
        *beside("TopMetal2", 6.0, 4.0, 60.0, x=100),
    ]
    gds = draw(tmp_path / "kit.gds", shapes)
    folder = tmp_path / "kit"
    result = subprocess.run([sys.executable, str(DRC / "run_drc.py"), f"--path={gds}", "--table=metal1",
                             "--table=metaln", "--table=topmetal2", f"--run_dir={folder}"],
                            capture_output=True, text=True, timeout=300)
    reports = list(folder.glob("*.lyrdb"))
    assert len(reports) == 1, result.stdout[-2000:] + result.stderr[-2000:]

    names = {rule.name for rule in widemetal.RULES}
    theirs = kit_gaps(reports[0], names)
    ours = sorted((finding.rule.name, finding.space, finding.run, *finding.where)
                  for finding in widemetal.check(gds) if not finding.passed)
    assert [gap[0] for gap in ours] == ["M1.e", "M1.f", "M2.e", "M3.e", "M4.e", "M4.f", "M5.e", "TM2.bR"]
    assert [gap[0] for gap in theirs] == [gap[0] for gap in ours]
    assert [figure for gap in theirs for figure in gap[1:]] == pytest.approx(
        [figure for gap in ours for figure in gap[1:]], abs=1e-4)


class KitDeckMiss(Exception):
    """The kit deck ran, holds M2.e, and reported nothing there."""


# Listed miss of the kit deck, a file we cannot change: two wide lines side by
# side, each over the width limit, are closer than the rule allows, and the
# kit's separation check leaves the pair out. Ours flags it. Only KitDeckMiss
# counts as the miss, so a crash of ours or a deck that did not run fails.
@pytest.mark.drc
@pytest.mark.xfail(strict=True, raises=KitDeckMiss,
                   reason="kit deck: M2.e not reported for two 0.5 um Metal2 lines 0.22 um apart over 3 um")
def test_the_kit_deck_flags_two_wide_lines(tmp_path):
    shapes = [("Metal2", (0, 0, 0.5, 3)), ("Metal2", (0.72, 0, 1.22, 3))]
    gds = draw(tmp_path / "pair.gds", shapes)
    assert [finding.rule.name for finding in widemetal.check(gds) if not finding.passed] == ["M2.e"]
    folder = tmp_path / "kit"
    result = subprocess.run([sys.executable, str(DRC / "run_drc.py"), f"--path={gds}", "--table=metaln",
                             f"--run_dir={folder}"], capture_output=True, text=True, timeout=300)
    reports = list(folder.glob("*.lyrdb"))
    assert len(reports) == 1, result.stdout[-2000:] + result.stderr[-2000:]
    database = rdb.ReportDatabase("")
    database.load(str(reports[0]))
    assert "M2.e" in [category.name() for category in database.each_category()], f"no M2.e in {reports[0]}"
    gaps = kit_gaps(reports[0], {"M2.e"})
    if not gaps:
        raise KitDeckMiss(f"{reports[0]}: M2.e holds no item")
    assert [gap[0] for gap in gaps] == ["M2.e"]

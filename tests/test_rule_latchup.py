"""Rule LU.b (floorbias.rules.latchup) on drawn cases, and the kit deck's LU.b on the R9 cases."""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from floorbias import tech
from floorbias.rules import latchup

CASES = Path(__file__).parent / "cases"
STRIP = CASES / "latchup_strip.txt"
ISLAND = CASES / "latchup_island.txt"
GARBLED = CASES / "latchup_garbled.txt"
RUN_DRC = "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"


def draw(folder, name, nplus=(), ties=(), wells=(), blocks=(), metal=()):
    """A GDS with N+ Activ boxes, P+ tie boxes (Activ under pSD), NWell, nSD.block and Metal1 boxes, in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    activ, psd, nwell, block = (layout.layer(*latchup.LAYERS[layer]) for layer in ("Activ", "pSD", "NWell", "nSD.block"))
    for box in nplus:
        cell.shapes(activ).insert(db.DBox(*box))
    for box in ties:
        cell.shapes(activ).insert(db.DBox(*box))
        cell.shapes(psd).insert(db.DBox(*box).enlarged(0.18, 0.18))
    for box in wells:
        cell.shapes(nwell).insert(db.DBox(*box))
    for box in blocks:
        cell.shapes(block).insert(db.DBox(*box))
    for box in metal:
        cell.shapes(layout.layer(*tech.LAYERS["Metal1"])).insert(db.DBox(*box))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def areas(report):
    return [round(part.area, 6) for part in report.parts]


# R9 cases

def test_strip_is_flagged_beyond_15_um():
    report = latchup.check(STRIP)
    assert not report.passed
    assert areas(report) == [85.0]
    assert report.parts[0].box == db.DBox(15, 0, 100, 1)


def test_island_is_flagged_whole():
    report = latchup.check(ISLAND)
    assert areas(report) == [2.0]
    assert report.parts[0].box == db.DBox(0, 0, 2, 1)


# limit, along an axis and off it

@pytest.mark.parametrize("reach, far", [(19.99, []), (20.0, []), (20.01, [0.01])])
def test_island_just_inside_and_past_the_limit(tmp_path, reach, far):
    island = (reach - 1, 0, reach, 1)
    report = latchup.check(draw(tmp_path, "edge", nplus=[island], ties=[(-1, 0, 0, 1)]))
    assert areas(report) == far
    assert report.passed == (not far)


@pytest.mark.parametrize("corner, passed", [((11.99, 15.99), True), ((12.01, 16.01), False)])
def test_distance_is_euclidean_off_the_axes(tmp_path, corner, passed):
    x, y = corner
    report = latchup.check(draw(tmp_path, "slant", nplus=[(x - 0.5, y - 0.5, x, y)], ties=[(-1, -1, 0, 0)]))
    assert report.passed == passed


def test_n_plus_inside_a_ring_tie_is_measured_to_the_ring(tmp_path):
    ring = [(-1, -1, 61, 0), (-1, 60, 61, 61), (-1, 0, 0, 60), (60, 0, 61, 60)]
    near = (5, 5, 6, 6)
    middle = (29.5, 29.5, 30.5, 30.5)
    report = latchup.check(draw(tmp_path, "ring", nplus=[near, middle], ties=ring))
    assert areas(report) == [1.0]
    assert report.parts[0].box == db.DBox(*middle)


# layers

def test_nwell_holds_no_n_plus_and_no_tie(tmp_path):
    inside = latchup.check(draw(tmp_path, "inside", nplus=[(50, 0, 52, 1)], ties=[(-1, 0, 0, 1)], wells=[(45, -5, 60, 5)]))
    assert inside.passed and inside.areas == 0

    tie_in_well = draw(tmp_path, "tie_in_well", nplus=[(2, 0, 3, 1)], ties=[(-1, 0, 0, 1)], wells=[(-3, -3, 1, 3)])
    assert areas(latchup.check(tie_in_well)) == [1.0]


@pytest.mark.parametrize("block, far", [((29, -1, 33, 2), []), ((29, -1, 31, 2), [1.0])])
def test_activ_under_nsd_block_is_no_n_plus(tmp_path, block, far):
    report = latchup.check(draw(tmp_path, "blocked", nplus=[(30, 0, 32, 1)], ties=[(-1, 0, 0, 1)], blocks=[block]))
    assert areas(report) == far
    if far:
        assert report.parts[0].box == db.DBox(31, 0, 32, 1)


# layers missing

@pytest.mark.parametrize("layers", [{}, {"metal": [(0, 0, 1, 1)]}, {"wells": [(0, 0, 5, 5)]}])
def test_layout_without_activ_fails(tmp_path, capsys, layers):
    path = draw(tmp_path, "bare", **layers)
    with pytest.raises(latchup.LayoutError, match="no Activ in the layout: LU.b cannot be checked"):
        latchup.check(path)
    assert latchup.main([str(path)]) == 2
    assert f"{path}: LU.b ERROR, no Activ in the layout" in capsys.readouterr().out


@pytest.mark.parametrize("layers", [{"ties": [(0, 0, 1, 1)]}, {"nplus": [(50, 0, 52, 1)], "wells": [(45, -5, 60, 5)]}])
def test_activ_without_n_plus_passes(tmp_path, layers):
    report = latchup.check(draw(tmp_path, "no_n_plus", **layers))
    assert report.passed
    assert report.areas == 0


# two far parts, in both orders

@pytest.mark.parametrize("first, second", [((100, 0, 102, 1), (110, 0, 111, 1)), ((110, 0, 112, 1), (100, 0, 101, 1))])
def test_two_far_parts_are_both_reported_largest_first(tmp_path, first, second):
    report = latchup.check(draw(tmp_path, "two", nplus=[first, second], ties=[(-1, 0, 0, 1)]))
    assert areas(report) == [2.0, 1.0]
    assert report.parts[0].box == db.DBox(*first)
    assert report.parts[1].box == db.DBox(*second)


# command line and unreadable input

def test_command_line_verdicts(tmp_path, capsys):
    good = draw(tmp_path, "good", nplus=[(0, 0, 1, 1)], ties=[(-1, 0, 0, 1)])
    assert latchup.main([str(good)]) == 0
    assert "LU.b pass" in capsys.readouterr().out

    assert latchup.main([str(good), str(STRIP)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3
    assert "N+ part of 85.000 um2" in lines[1]
    assert "box (15.000, 0.000) to (100.000, 1.000) um" in lines[1]


@pytest.mark.parametrize("name", ["missing.gds", "garbled", "truncated"])
def test_unreadable_layout_fails(tmp_path, capsys, name):
    path = tmp_path / name
    if name == "garbled":
        path = GARBLED
    elif name == "truncated":
        whole = draw(tmp_path, "whole", nplus=[(0, 0, 1, 1)]).read_bytes()
        path.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(latchup.LayoutError):
        latchup.check(path)
    assert latchup.main([str(STRIP), str(path)]) == 2
    assert "LU.b ERROR" in capsys.readouterr().out


def test_two_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    layout.read(str(ISLAND))
    layout.read(str(STRIP))
    both = tmp_path / "both.gds"
    layout.write(str(both))
    with pytest.raises(latchup.LayoutError):
        latchup.check(both)
    assert areas(latchup.check(both, "island")) == [2.0]
    assert latchup.main([str(both), "--top", "nothing"]) == 2


# the kit deck's LU.b grows the ties and flags only N+ shapes that miss them whole

def kit_items(case, folder):
    layout = db.Layout()
    layout.read(str(case))
    gds = folder / f"{case.stem}.gds"
    layout.write(str(gds))
    deck = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / RUN_DRC
    run = subprocess.run([sys.executable, str(deck), f"--path={gds}", "--table=latchup", f"--run_dir={folder / 'run'}"],
                         cwd=folder, capture_output=True, text=True, timeout=300)
    reports = list((folder / "run").glob("*_latchup.lyrdb"))
    assert len(reports) == 1, run.stdout[-2000:] + run.stderr[-2000:]
    database = rdb.ReportDatabase("")
    database.load(str(reports[0]))
    found = [category.num_items() for category in database.each_category() if category.name() == "LU.b"]
    assert len(found) == 1, f"no LU.b in {reports[0]}"
    assert run.returncode == (1 if found[0] else 0)
    return found[0]


@pytest.mark.drc
@pytest.mark.parametrize("case, flagged", [(ISLAND, 1), (STRIP, 0)])
def test_kit_deck_on_the_r9_cases(tmp_path, case, flagged):
    assert kit_items(case, tmp_path) == flagged

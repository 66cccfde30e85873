"""Dummy rule (floorbias.rules.dummies) on rows drawn by the library, some with a dummy broken."""

import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

from floorbias import CentroidArray, GuardRing, ResArray, devices, tech
from floorbias.rules import dummies
from floorbias.rules.dummies import DummyCheckError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
NMOS = "sg13_hv_nmos"
SIZE = {"w": 2.0, "l": 1.0}

# Declarations of the reference and the primitive cells, as in make check-dummies
DESIGN = {
    "iref": ["nmos:1", "pmos:1", "rppd:1", "rsil:1"],
    "mirror_1x2": ["nmos:1", "nmos:1"],
    "diffpair": ["nmos:1"],
    "centroid_1x4": ["pmos:1"],
    "resarray_8": ["rppd:2"],
    "ring": [],
}


def mos_row(units=3, dummies_each_end=1, layout=None, name="row"):
    return CentroidArray(NMOS, units={"A": units}, dummies=dummies_each_end, route=False, layout=layout, name=name,
                         **SIZE)


def res_row(segments=4, dummies_each_end=1):
    return ResArray(w=0.5, l=5.0, segments=segments, dummies=dummies_each_end, labels=False, name="res")


def placed(cell):
    """Instances of a row cell from left to right."""
    return sorted(cell.each_inst(), key=lambda inst: inst.trans.disp.x)


def end(cell, side):
    instances = placed(cell)
    return instances[0] if side == "left" else instances[-1]


def write(tmp_path, cell, name="row"):
    path = tmp_path / f"{name}.gds"
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    cell.layout().write(str(path), options)
    return path


def rows(tmp_path, cell, declared):
    return [row for row in dummies.check(write(tmp_path, cell), declared) if not row.single]


def single_row(tmp_path, cell, declared):
    (row,) = rows(tmp_path, cell, declared)
    return row, row.line("t")


# rows as drawn

@pytest.mark.parametrize("count", [1, 2])
def test_mos_row_passes(tmp_path, count):
    array = mos_row(dummies_each_end=count)
    row, line = single_row(tmp_path, array.cell, [f"nmos:{count}"])
    assert row.passed, line
    assert (row.left, row.right, row.live, row.pitch) == (count, count, 3, array.pitch)


@pytest.mark.parametrize("count", [1, 2])
def test_resistor_row_passes(tmp_path, count):
    array = res_row(dummies_each_end=count)
    row, line = single_row(tmp_path, array.cell, [f"rppd:{count}"])
    assert row.passed, line
    assert (row.left, row.right, row.live, row.pitch) == (count, count, 4, array.pitch)
    assert "w 0.50 l 5.00 um" in line


def test_rsil_row_is_its_own_kind(tmp_path):
    array = ResArray(w=0.5, l=5.0, segments=4, dummies=1, device="rsil", space=0.36, labels=False, name="res")
    row, line = single_row(tmp_path, array.cell, ["rsil:1"])
    assert row.passed, line
    assert (row.kind, row.left, row.right, row.live, row.pitch) == ("rsil", 1, 1, 4, array.pitch)

    # declared as rppd, the row stands undeclared and the declaration matches nothing
    found = rows(tmp_path, array.cell, ["rppd:1"])
    assert [(row.kind, row.required, row.matched) for row in found] == [("rsil", None, True), ("rppd", 1, False)]


# missing dummies

@pytest.mark.parametrize("side, other", [("left", "right"), ("right", "left")])
def test_mos_dummy_missing_at_one_end_fails(tmp_path, side, other):
    array = mos_row()
    end(array.row.cell, side).delete()
    row, line = single_row(tmp_path, array.cell, ["nmos:1"])
    assert not row.passed
    assert f"{side} end 0 of 1 dummies" in line
    assert f"{other} end" not in line
    assert getattr(row, other) == 1


@pytest.mark.parametrize("side, other", [("left", "right"), ("right", "left")])
def test_resistor_dummy_missing_at_one_end_fails(tmp_path, side, other):
    array = res_row()
    end(array.cell, side).delete()
    row, line = single_row(tmp_path, array.cell, ["rppd:1"])
    assert not row.passed
    assert f"{side} end 0 of 1 dummies" in line
    assert getattr(row, other) == 1


def test_row_that_loses_both_dummies_of_its_one_unit_is_no_row(tmp_path):
    array = mos_row(units=1)
    for instance in placed(array.row.cell)[::2]:
        instance.delete()
    path = write(tmp_path, array.cell)
    assert dummies.main([str(path), "--row", "nmos:1"]) == 2


# counts on both sides of the declaration

@pytest.mark.parametrize("drawn, declared", [(1, 2), (2, 1), (1, 0)])
def test_count_other_than_declared_fails(tmp_path, drawn, declared):
    array = mos_row(dummies_each_end=drawn)
    row, line = single_row(tmp_path, array.cell, [f"nmos:{declared}"])
    assert not row.passed
    assert f"left end {drawn} of {declared} dummies, right end {drawn} of {declared} dummies" in line


# dummies that are not tied, of another size or off the pitch

@pytest.mark.parametrize("side", ["left", "right"])
def test_mos_dummy_not_tied_fails(tmp_path, side):
    array = mos_row()
    end(array.row.cell, side).cell_index = array.row.unit.cell.cell_index()
    row, line = single_row(tmp_path, array.cell, ["nmos:1"])
    assert not row.passed
    assert f"{side} end 0 of 1 dummies" in line
    assert f"{side} end unit not tied, terminals on 3 Metal1 shapes" in line
    assert row.live == 4


@pytest.mark.parametrize("side", ["left", "right"])
def test_resistor_dummy_not_tied_fails(tmp_path, side):
    array = res_row()
    strip = end(array.cell, side).bbox()
    metal = array.cell.shapes(array.cell.layout().layer(*tech.LAYERS["Metal1"]))
    kept = db.Region(metal) - db.Region(db.Box(strip.left - 10, 2000, strip.right + 10, 2005))
    metal.clear()
    metal.insert(kept)
    row, line = single_row(tmp_path, array.cell, ["rppd:1"])
    assert not row.passed
    assert f"{side} end unit not tied, terminals on 2 Metal1 shapes" in line


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("change, size", [({"w": 1.5}, "w 1.50 l 1.00"), ({"l": 1.5}, "w 2.00 l 1.50")])
def test_dummy_of_another_size_fails(tmp_path, side, change, size):
    array = mos_row()
    other = devices.mos(array.owner, NMOS, **{**SIZE, **change}, name="other_dummy", tie="VSS")
    end(array.row.cell, side).cell_index = other.cell.cell_index()
    row, line = single_row(tmp_path, array.cell, ["nmos:1"])
    assert not row.passed
    assert f"{side} end 0 of 1 dummies" in line
    assert f"{side} of the row, a unit of another size (1 gate of {size} um)" in line
    assert line.endswith(", tied)")
    assert row.live == 3


@pytest.mark.parametrize("side", ["left", "right"])
def test_resistor_dummy_of_another_length_fails(tmp_path, side):
    array = res_row()
    instance = end(array.cell, side)

    # Shorter, so that the bottom head keeps the band and the dummy's own strip still joins both heads
    other = devices.rppd(array.owner, 0.5, 4.0, name="other_dummy")
    instance.cell_index = other.cell.cell_index()
    row, line = single_row(tmp_path, array.cell, ["rppd:1"])
    assert not row.passed
    assert f"{side} end 0 of 1 dummies" in line
    assert f"{side} of the row, a unit of another size (w 0.50 l 4.00 um)" in line
    assert line.endswith(", tied)")
    assert row.live == 4


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("shift", [-5, 5])
def test_dummy_one_grid_step_off_the_pitch_fails(tmp_path, side, shift):
    array = mos_row()
    instance = end(array.row.cell, side)
    instance.trans = db.Trans(instance.trans.disp.x + shift, 0)
    row, line = single_row(tmp_path, array.cell, ["nmos:1"])
    assert not row.passed
    assert (row.pitch, row.live) == (array.pitch, 3)
    assert f"{side} end 0 of 1 dummies" in line
    outward = -shift if side == "left" else shift
    assert f"is {outward:+d} nm off the pitch" in line


def test_resistor_dummy_one_grid_step_off_the_pitch_fails(tmp_path):
    array = res_row()
    instance = end(array.cell, "right")
    instance.trans = db.Trans(instance.trans.disp.x + 5, 0)
    row, line = single_row(tmp_path, array.cell, ["rppd:1"])
    assert "right end 0 of 1 dummies" in line
    assert "is +5 nm off the pitch" in line


def test_live_unit_off_the_pitch_fails(tmp_path):
    array = mos_row()
    instance = placed(array.row.cell)[2]
    instance.trans = db.Trans(instance.trans.disp.x + 5, 0)
    row, line = single_row(tmp_path, array.cell, ["nmos:1"])
    assert not row.passed
    assert "live units at unequal steps" in line


@pytest.mark.parametrize("side", ["left", "right"])
def test_one_live_unit_between_unequal_dummies_fails(tmp_path, side):
    array = mos_row(units=1)
    instance = end(array.row.cell, side)
    instance.trans = db.Trans(instance.trans.disp.x + 5, 0)
    row, line = single_row(tmp_path, array.cell, ["nmos:1"])
    assert not row.passed
    assert (row.pitch, row.live) == (None, 1)
    assert "dummies at unequal steps" in line


# declarations

def two_rows(lower, upper):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for y, count in ((0, lower), (20000, upper)):
        array = mos_row(dummies_each_end=count, layout=layout, name=f"row{count}_{y}")
        top.insert(db.CellInstArray(array.cell.cell_index(), db.Trans(0, y)))
    return layout, top


@pytest.mark.parametrize("declared, passed", [(["nmos:1", "nmos:2"], [True, True]),
                                              (["nmos:2", "nmos:1"], [False, False])])
def test_rows_of_one_kind_pair_from_the_bottom(tmp_path, declared, passed):
    layout, top = two_rows(1, 2)
    found = rows(tmp_path, top, declared)
    assert [row.passed for row in found] == passed
    assert [row.required for row in found] == [int(text[-1]) for text in declared]


def one_band(extra):
    """Two rows of three units with a dummy each end, side by side, the step between them 1.5 pitches plus extra nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    arrays = [CentroidArray(NMOS, units={"A": 3}, dummies=1, route=False, ring=False, layout=layout, name=name, **SIZE)
              for name in ("first", "second")]
    pitch = arrays[0].pitch
    assert pitch % 2 == 0
    for array, x in zip(arrays, (0, 4 * pitch + 3 * pitch // 2 + extra)):
        top.insert(db.CellInstArray(array.cell.cell_index(), db.Trans(x, 0)))
    return layout, top, pitch


@pytest.mark.parametrize("extra, count", [(0, 1), (5, 2)])
def test_rows_on_one_band_split_past_one_and_a_half_pitches(tmp_path, extra, count):
    layout, top, pitch = one_band(extra)
    found = dummies.check(write(tmp_path, top), ["nmos:1", "nmos:1"])
    if count == 1:
        row, missing = found
        assert (row.live, row.left, row.right) == (8, 1, 1)
        assert f"live units at unequal steps of {pitch / 1000:.3f}, {3 * pitch / 2000:.3f} um" in row.line("t")
        assert not missing.matched
    else:
        assert [(row.live, row.left, row.right, row.passed) for row in found] == [(3, 1, 1, True)] * 2


def test_undeclared_row_fails(tmp_path):
    layout, top = two_rows(1, 2)
    path = write(tmp_path, top)
    first, second = [row for row in dummies.check(path, ["nmos:1"]) if not row.single]
    assert first.passed
    assert not second.passed
    assert "undeclared row" in second.line("t")
    assert dummies.main([str(path), "--row", "nmos:1"]) == 1


def test_declaration_that_matches_no_row_fails(tmp_path, capsys):
    array = mos_row()
    path = write(tmp_path, array.cell)
    assert dummies.main([str(path), "--row", "nmos:1", "--row", "rppd:1"]) == 2
    assert "rppd row, 1 dummies declared: FAIL, matches no row" in capsys.readouterr().out
    assert dummies.main([str(path), "--row", "pmos:1"]) == 2


def test_single_unit_is_no_row(tmp_path, capsys):
    layout = db.Layout()
    unit = devices.mos(layout, NMOS, **SIZE, name="alone")
    path = write(tmp_path, unit.cell)
    assert dummies.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "skip, a single unit is no row" in out
    assert "no row of two or more equal units, none declared: pass" in out


# the reference and the primitive cells as drawn

def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_design_passes(tmp_path, capsys):
    iref = load(ROOT / "designs" / "iref" / "layout.py", "iref_layout_for_dummies")
    cells = load(ROOT / "designs" / "primitives" / "cells.py", "primitive_cells_for_dummies")
    argv = []
    for name, declared in DESIGN.items():
        path = tmp_path / f"{name}.gds"
        if name == "iref":
            iref.build(str(path))
        else:
            cells.CELLS[name]().write(str(path))
        argv.append(str(path))
        for row in declared:
            argv += ["--row", row]
    assert dummies.main(argv) == 0, capsys.readouterr().out

    found = [row for row in dummies.check(tmp_path / "iref.gds", DESIGN["iref"]) if not row.single]
    assert sorted((row.kind, row.live, row.left, row.right) for row in found) == [
        ("nmos", 7, 1, 1), ("pmos", 4, 1, 1), ("rppd", 8, 1, 1), ("rsil", 15, 1, 1)]


# files and the command line

def test_missing_gds_fails(tmp_path):
    with pytest.raises(DummyCheckError, match="no such file"):
        dummies.check(tmp_path / "absent.gds", ["nmos:1"])
    assert dummies.main([str(tmp_path / "absent.gds"), "--row", "nmos:1"]) == 2


@pytest.mark.parametrize("name", ["dummies_garbled.txt", "truncated.gds", "empty.gds"])
def test_garbled_gds_fails(tmp_path, name, capsys):
    array = mos_row()
    whole = write(tmp_path, array.cell).read_bytes()
    (tmp_path / "truncated.gds").write_bytes(whole[:len(whole) // 2])
    (tmp_path / "empty.gds").write_bytes(b"")
    path = CASES / name if name.startswith("dummies_") else tmp_path / name
    with pytest.raises(DummyCheckError):
        dummies.check(path, ["nmos:1"])
    assert dummies.main([str(path), "--row", "nmos:1"]) == 2
    assert "check could not run" in capsys.readouterr().out


@pytest.mark.parametrize("layer", [None, "Metal1", "GatPoly"])
@pytest.mark.parametrize("declared", [[], ["nmos:1"]])
def test_layout_without_devices_layers_fails(tmp_path, capsys, layer, declared):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("top")
    if layer:
        cell.shapes(layout.layer(*tech.LAYERS[layer])).insert(db.Box(0, 0, 1000, 1000))
    path = write(tmp_path, cell)
    with pytest.raises(DummyCheckError, match="no Activ or PolyRes in the layout: dummies cannot be checked"):
        dummies.check(path, declared)
    argv = [str(path)] + [word for row in declared for word in ("--row", row)]
    assert dummies.main(argv) == 2
    assert "FAIL, check could not run, no Activ or PolyRes in the layout" in capsys.readouterr().out


def test_ring_alone_has_no_row(tmp_path, capsys):
    ring = GuardRing(db.Box(0, 0, 4000, 3000), kind="psub", net="VSS")
    assert dummies.main([str(write(tmp_path, ring.cell))]) == 0
    assert "no row of two or more equal units, none declared: pass" in capsys.readouterr().out


def test_top_cell_and_exit_codes(tmp_path):
    kept = mos_row()
    good = write(tmp_path, kept.cell, "good")
    array = mos_row()
    end(array.row.cell, "left").delete()
    bad = write(tmp_path, array.cell, "bad")
    assert dummies.main([str(good), "--row", "nmos:1"]) == 0
    assert dummies.main([str(good), "--row", "nmos:1", str(bad), "--row", "nmos:1"]) == 1

    layout = db.Layout()
    layout.read(str(good))
    layout.create_cell("second")
    two = tmp_path / "two.gds"
    layout.write(str(two))
    assert dummies.main([str(two), "--row", "nmos:1"]) == 2
    assert dummies.main([str(two), "--top", "row", "--row", "nmos:1"]) == 0
    assert dummies.main([str(two), "--top", "third", "--row", "nmos:1"]) == 2


def test_other_database_unit_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.0005
    devices.mos(layout, NMOS, **SIZE, name="alone")
    path = tmp_path / "half.gds"
    layout.write(str(path))
    with pytest.raises(DummyCheckError, match="database unit"):
        dummies.check(path, [])
    assert dummies.main([str(path)]) == 2


@pytest.mark.parametrize("argv", [[], ["--row", "nmos:1"], ["a.gds", "--row", "nfet:1"], ["a.gds", "--row", "nmos"],
                                  ["a.gds", "--row", "nmos:-1"], ["a.gds", "--count", "1"]])
def test_bad_command_line_fails(argv):
    assert dummies.main(argv) == 2

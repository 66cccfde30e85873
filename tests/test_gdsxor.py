"""GDS against GDS, every layer and every label."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from floorbias import gdsxor

ROOT = Path(__file__).resolve().parents[1]
ACTIV, METAL1, METAL1_TEXT, METAL2 = (1, 0), (8, 0), (8, 25), (10, 0)


def write(path, boxes, labels=(), top="top", extra_top=None):
    """A GDS of one cell holding boxes {(layer, datatype): [(x1, y1, x2, y2) in nm]} and labels."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for (layer, datatype), shapes in boxes.items():
        index = layout.layer(layer, datatype)
        for box in shapes:
            cell.shapes(index).insert(db.Box(*box))
    for (layer, datatype), string, x, y in labels:
        cell.shapes(layout.layer(layer, datatype)).insert(db.Text(string, db.Trans(x, y)))
    if extra_top:
        layout.create_cell(extra_top).shapes(layout.layer(*ACTIV)).insert(db.Box(0, 0, 10, 10))
    layout.write(str(path))
    return path


BOXES = {ACTIV: [(0, 0, 4000, 1000)], METAL1: [(0, 0, 500, 500), (1000, 0, 1500, 500)]}
LABELS = [(METAL1_TEXT, "VDD", 250, 250), (METAL1_TEXT, "VSS", 1250, 250)]


@pytest.fixture
def reference(tmp_path):
    return write(tmp_path / "a.gds", BOXES, LABELS)


def run(first, second, *options):
    return gdsxor.main([str(first), str(second), *options])


def test_equal(reference, tmp_path, capsys):
    # the same metal cut into two overlapping boxes is the same drawing
    split = {**BOXES, METAL1: [(0, 0, 300, 500), (200, 0, 500, 500), (1000, 0, 1500, 500)]}
    assert run(reference, write(tmp_path / "b.gds", split, LABELS)) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "equal: 2 layers with shapes and 2 labels compared"


def test_shape_moved_by_one_grid_step(reference, tmp_path, capsys):
    moved = {**BOXES, ACTIV: [(5, 0, 4005, 1000)]}
    assert run(reference, write(tmp_path / "b.gds", moved, LABELS)) == 1
    out = capsys.readouterr().out

    # two slivers of 5 nm by 1 um
    assert "1/0 (Activ): XOR 0.010000 um2" in out
    assert "8/0" not in out
    assert out.splitlines()[-1].startswith("differs in 1 places")


def test_label_changed(reference, tmp_path, capsys):
    renamed = [(METAL1_TEXT, "VDD", 250, 250), (METAL1_TEXT, "GND", 1250, 250)]
    assert run(reference, write(tmp_path / "b.gds", BOXES, renamed)) == 1
    out = capsys.readouterr().out
    assert "label 'VSS' at (1.250, 0.250) only in A" in out
    assert "label 'GND' at (1.250, 0.250) only in B" in out


def test_label_moved_by_one_unit(reference, tmp_path, capsys):
    moved = [(METAL1_TEXT, "VDD", 251, 250), LABELS[1]]
    assert run(reference, write(tmp_path / "b.gds", BOXES, moved)) == 1
    assert "label 'VDD' at (0.251, 0.250) only in B" in capsys.readouterr().out


def test_label_on_another_layer(reference, tmp_path, capsys):
    other = [((10, 25), "VDD", 250, 250), LABELS[1]]
    assert run(reference, write(tmp_path / "b.gds", BOXES, other)) == 1
    out = capsys.readouterr().out
    assert "8/25 (Metal1.text): label 'VDD' at (0.250, 0.250) only in A" in out
    assert "10/25" in out


@pytest.mark.parametrize("order", ["more in A", "more in B"])
def test_layer_only_in_one_file(reference, tmp_path, capsys, order):
    more = write(tmp_path / "b.gds", {**BOXES, METAL2: [(0, 0, 200, 300)]}, LABELS)
    first, second, side = (more, reference, "A") if order == "more in A" else (reference, more, "B")
    assert run(first, second) == 1
    assert f"10/0 (Metal2): only in {side}, 0.060000 um2" in capsys.readouterr().out


def test_missing_file(reference, tmp_path, capsys):
    assert run(reference, tmp_path / "none.gds") == 2
    assert "no such file" in capsys.readouterr().err


def test_garbled_file(reference, tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(reference.read_bytes()[:100])
    assert run(garbled, reference) == 2
    assert "cannot read" in capsys.readouterr().err


def test_missing_top_cell(reference, tmp_path, capsys):
    assert run(reference, write(tmp_path / "b.gds", BOXES, LABELS, top="other"), "--top", "top") == 2
    assert "has no cell top" in capsys.readouterr().err


def test_two_top_cells_need_a_name(reference, tmp_path, capsys):
    both = write(tmp_path / "b.gds", BOXES, LABELS, extra_top="spare")
    assert run(reference, both) == 2
    assert "needs one top cell" in capsys.readouterr().err
    assert run(reference, both, "--top", "top") == 0


def test_empty_cell_is_no_comparison(reference, tmp_path, capsys):
    assert run(write(tmp_path / "empty.gds", {}), reference) == 2
    assert "holds no shapes and no labels" in capsys.readouterr().err


def test_command_exit_code(reference, tmp_path):
    moved = write(tmp_path / "b.gds", {**BOXES, ACTIV: [(0, 5, 4000, 1005)]}, LABELS)
    result = subprocess.run([sys.executable, "-m", "floorbias.gdsxor", str(reference), str(moved)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "1/0 (Activ): XOR 0.040000 um2" in result.stdout

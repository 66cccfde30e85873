"""LEF writer (floorbias.lef) on the hand-drawn block, small sketches and the reference's own GDS."""

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from floorbias import lef

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
BLOCK = CASES / "lef_block.txt"
NO_LABEL = CASES / "lef_no_label.txt"
GARBLED = CASES / "lef_garbled.txt"
BLOCK_PORTS = "VDD VSS IOUT"


def parse(text):
    """The figures of the one macro in a LEF text: sizes in um, shapes as nm boxes by layer."""
    found = {"pins": {}, "uses": {}, "obs": {}}
    found["size"] = tuple(map(float, re.search(r"SIZE (\S+) BY (\S+) ;", text).groups()))
    found["origin"] = tuple(map(float, re.search(r"ORIGIN (\S+) (\S+) ;", text).groups()))
    found["foreign"] = re.search(r"FOREIGN (\S+) (\S+) (\S+) ;", text).groups()
    section, layer = None, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            section = found["pins"].setdefault(words[1], {})
        elif words[:1] == ["USE"]:
            found["uses"][list(found["pins"])[-1]] = words[1]
        elif words[:1] == ["OBS"]:
            section = found["obs"]
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            left, bottom, right, top = (round(float(word) * 1000) for word in words[1:5])
            section.setdefault(layer, []).append(db.Box(left, bottom, right, top))
    return found


def write_case(tmp_path, source, ports=BLOCK_PORTS):
    target = tmp_path / "out" / "block.lef"
    status = lef.main([str(source), str(target), "--ports", ports])
    return status, target


def draw(folder, boxes, labels=(), name="sketch"):
    """A GDS of (layer, datatype, box in um) and (layer, text, x, y) labels on datatype 25."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for number, datatype, box in boxes:
        cell.shapes(layout.layer(number, datatype)).insert(db.DBox(*box))
    for number, text, x, y in labels:
        cell.shapes(layout.layer(number, 25)).insert(db.DText(text, db.DTrans(x, y)))
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


# one output pin on Metal3, its wire running on past it
WIRE = [(30, 0, (0, 0, 6, 0.4)), (30, 2, (0, 0, 1, 0.4))]


# hand-drawn block

def test_block_figures(tmp_path):
    status, target = write_case(tmp_path, BLOCK)
    assert status == 0
    found = parse(target.read_text())
    assert found["size"] == (11.0, 7.5)
    assert found["origin"] == (2.5, 4.0)
    assert found["foreign"] == ("blk", "-2.500", "-4.000")
    assert found["pins"] == {
        "VDD": {"Metal1": [db.Box(-2000, 2500, 8000, 3000)]},
        "VSS": {"Metal1": [db.Box(-2000, -3000, 2000, -2500)]},
        "IOUT": {"Metal3": [db.Box(0, 0, 1000, 400)]},
    }
    assert found["uses"] == {"VDD": "POWER", "VSS": "GROUND", "IOUT": "ANALOG"}
    assert found["obs"] == {
        "Metal1": [db.Box(2000, -3000, 8000, -2500)],
        "Metal2": [db.Box(0, -1000, 6000, -600)],
        "Metal3": [db.Box(1000, 0, 6000, 400)],
    }


def test_first_line_names_the_command(tmp_path):
    status, target = write_case(tmp_path, BLOCK)
    first = target.read_text().splitlines()[0]
    assert first == f"# made by python3 -m floorbias.lef {BLOCK} {target} --ports '{BLOCK_PORTS}'"


def test_same_gds_gives_the_same_text(tmp_path):
    one = lef.text(lef.abstract(BLOCK, BLOCK_PORTS.split()), "run")
    two = lef.text(lef.abstract(BLOCK, BLOCK_PORTS.split()), "run")
    assert one == two


# inputs that must fail

def test_missing_gds_fails_and_keeps_the_old_lef(tmp_path, capsys):
    target = tmp_path / "block.lef"
    target.write_text("old\n")
    assert lef.main([str(tmp_path / "none.gds"), str(target)]) == 2
    assert "no such file" in capsys.readouterr().err
    assert target.read_text() == "old\n"


def test_garbled_gds_fails(tmp_path, capsys):
    status, target = write_case(tmp_path, GARBLED)
    assert status == 2
    assert "cannot read" in capsys.readouterr().err
    assert not target.exists()


def test_missing_label_names_the_port(tmp_path, capsys):
    status, target = write_case(tmp_path, NO_LABEL)
    assert status == 2
    error = capsys.readouterr().err
    assert "port IOUT has no pin shape" in error
    assert "Metal3 pin shape at (0.000, 0.000; 1.000, 0.400) has no label" in error
    assert not target.exists()


def test_port_missing_from_the_gds_is_named(tmp_path):
    with pytest.raises(lef.LefError, match="port IBN1 has no pin shape"):
        lef.abstract(BLOCK, [*BLOCK_PORTS.split(), "IBN1"])


def test_label_on_another_metal_is_no_pin(tmp_path):
    path = draw(tmp_path, WIRE, [(8, "IOUT", 0.5, 0.2)])
    with pytest.raises(lef.LefError, match="port IOUT has no pin shape"):
        lef.abstract(path, ["IOUT"], power=(), ground=())


def test_pin_label_that_is_no_port_fails(tmp_path):
    path = draw(tmp_path, WIRE, [(30, "NG", 0.5, 0.2)])
    with pytest.raises(lef.LefError, match="labelled NG, which is no port"):
        lef.abstract(path, ["IOUT"], power=(), ground=())


def test_pin_shape_with_two_names_fails(tmp_path):
    path = draw(tmp_path, WIRE, [(30, "IOUT", 0.5, 0.2), (30, "IBN1", 0.6, 0.2)])
    with pytest.raises(lef.LefError, match="carries IBN1 and IOUT"):
        lef.abstract(path, ["IOUT", "IBN1"], power=(), ground=())


def test_supply_must_be_a_port(tmp_path):
    with pytest.raises(lef.LefError, match="supply VDD is not among the ports"):
        lef.abstract(BLOCK, ["VSS", "IOUT"])


# limits: a label on the pin shape's edge, a pin shape at the metal's edge

@pytest.mark.parametrize("x, passed", [(0.995, True), (1.0, True), (1.005, False)])
def test_label_on_the_pin_edge_counts(tmp_path, x, passed):
    path = draw(tmp_path, WIRE, [(30, "IOUT", x, 0.2)])
    if passed:
        assert lef.abstract(path, ["IOUT"], power=(), ground=()).pins[0].shapes
    else:
        with pytest.raises(lef.LefError, match="port IOUT has no pin shape"):
            lef.abstract(path, ["IOUT"], power=(), ground=())


@pytest.mark.parametrize("right, passed", [(5.995, True), (6.0, True), (6.005, False)])
def test_pin_shape_must_lie_on_drawn_metal(tmp_path, right, passed):
    path = draw(tmp_path, [(30, 0, (0, 0, 6, 0.4)), (30, 2, (5, 0, right, 0.4))], [(30, "IOUT", 5.5, 0.2)])
    if passed:
        lef.abstract(path, ["IOUT"], power=(), ground=())
    else:
        with pytest.raises(lef.LefError, match="pin shape of IOUT at .* is not all on drawn Metal3"):
            lef.abstract(path, ["IOUT"], power=(), ground=())


# the bounding box takes each side from whichever shape reaches farthest

@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("reverse", [False, True])
def test_size_takes_the_extremes_in_either_order(tmp_path, swap, reverse):
    # one shape is wider, the other taller; swap exchanges their layers, reverse their order in the file
    wide, tall = (-3, 0, 7, 1), (0, -2, 1, 5)
    layers = [(1, 0), (31, 0)] if not swap else [(31, 0), (1, 0)]
    boxes = [(*layers[0], wide), (*layers[1], tall), *WIRE]
    if reverse:
        boxes.reverse()
    macro = lef.abstract(draw(tmp_path, boxes, [(30, "IOUT", 0.5, 0.2)]), ["IOUT"], power=(), ground=())
    assert macro.box == db.Box(-3000, -2000, 7000, 5000)
    found = parse(lef.text(macro, "run"))
    assert found["size"] == (10.0, 7.0)
    assert found["origin"] == (3.0, 2.0)


# the reference

@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    folder = tmp_path_factory.mktemp("iref")
    gds = folder / "iref.gds"
    env = {**os.environ, "PYTHONPATH": str(ROOT)}
    subprocess.run([sys.executable, str(ROOT / "designs" / "iref" / "layout.py"), str(gds)],
                   env=env, check=True, capture_output=True, timeout=120)
    target = folder / "iref.lef"
    assert lef.main([str(gds), str(target)]) == 0
    return gds, target


def test_reference_size_is_its_bounding_box(reference):
    gds, target = reference
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    found = parse(target.read_text())
    assert found["size"] == (round(box.width(), 3), round(box.height(), 3))
    assert found["origin"] == (round(-box.left, 3), round(-box.bottom, 3))


def test_reference_pins_on_their_metal(reference):
    _, target = reference
    found = parse(target.read_text())
    assert list(found["pins"]) == lef.PORTS
    assert set(found["pins"]["VSS"]) == {"Metal1"}
    assert set(found["pins"]["VDD"]) == {"Metal1", "Metal3"}
    for name in ("IOUT", "IBN1", "IBP0", "IBP1"):
        assert set(found["pins"][name]) == {"Metal3"}
    assert found["uses"]["VDD"] == "POWER" and found["uses"]["VSS"] == "GROUND"


def test_reference_metal_is_all_under_pins_and_obstructions(reference):
    gds, target = reference
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    found = parse(target.read_text())
    for metal, number in lef.METALS.items():
        index = layout.find_layer(number, 0)
        drawn = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        cover = db.Region()
        for shapes in [found["obs"], *found["pins"].values()]:
            for box in shapes.get(metal, []):
                cover.insert(box)
        assert (drawn - cover).is_empty(), metal
        assert (cover - drawn).is_empty(), metal

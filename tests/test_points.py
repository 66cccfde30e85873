"""The parameter points of the primitive sign-off, the README's examples, the drawing grid and the ports map."""

import importlib.util
import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from floorbias import CentroidArray, DiffPair, GuardRing, Mirror, ResArray, tech

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("points", ROOT / "designs" / "primitives" / "points.py")
points = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(points)

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
STEP = round(tech.GRID / tech.DBU)


def configuration():
    return tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())


def test_every_point_is_signed_off():
    listed = configuration()["library"]["cells"]
    assert [name for name in points.POINTS if name not in listed] == []


def test_readme_examples_are_signed_off_under_their_default_names():
    mirror = Mirror("sg13_hv_nmos", w=4.0, l=4.0, ratio=(1, 2), cascode=True, dummies=1)
    GuardRing.around(mirror, kind="psub", net="VSS")
    resistor = ResArray(device="rppd", segments=8, dummies=2)
    cells = {cell["name"]: cell["layout"] for cell in configuration()["cell"]}
    assert cells == {mirror.cell.name: "build/primitives/readme/build/mirror_1x2.gds",
                     resistor.cell.name: "build/primitives/readme/build/rs.gds"}


@pytest.mark.parametrize("document", ["README.md", "doc/library.md"])
def test_readme_examples_are_the_documents_own(document):
    text = (ROOT / document).read_text()
    python = "\n".join(f"    {line}" for line in points.README_PYTHON.splitlines())
    assert python in text
    assert f"    {points.README_SHELL}\n" in text


def off_grid(cell):
    layout = cell.layout()
    found = []
    for index in layout.layer_indexes():
        for shape in cell.begin_shapes_rec(index).each():
            polygon = shape.shape().polygon
            if polygon is None:
                continue
            for point in polygon.transformed(shape.trans()).each_point_hull():
                if point.x % STEP or point.y % STEP:
                    found.append((layout.get_info(index).to_s(), point.x, point.y))
    return found


@pytest.mark.parametrize("name", list(points.API))
def test_points_draw_on_the_grid(name):
    assert off_grid(points.API[name](name).cell) == []


@pytest.mark.parametrize("length", [0.405, 0.455, 1.405, 2.925, 9.995])
def test_odd_lengths_draw_on_the_grid(length):
    drawn = [Mirror(PMOS, 2, length, ratio=(1, 2), cascode=True), DiffPair(PMOS, 2, length, units=2),
             CentroidArray(PMOS, 2.01, length, {"A": 1, "B": 2}, fingers=2, stack=2, dummies=1)]
    if length >= 0.45:
        drawn += [Mirror(NMOS, 2, length, ratio=(1, 2), cascode=True), DiffPair(NMOS, 2, length),
                  CentroidArray(NMOS, 0.91, length, {"A": 1}, fingers=2, stack=3, dummies=1)]
    for each in drawn:
        assert off_grid(each.cell) == [], each.cell.name


def test_the_grid_check_sees_an_odd_point():
    mirror = Mirror(NMOS, 2, 1)
    cell = mirror.cell
    cell.shapes(cell.layout().layer(*tech.LAYERS["Metal2"])).insert(db.Box(0, 0, 202, 200))
    assert sorted(off_grid(cell)) == [("10/0", 202, 0), ("10/0", 202, 200)]


def test_stacked_dummies_have_no_middle_nodes():
    array = CentroidArray(NMOS, 2, 2, {"A": 1, "B": 2}, stack=2, dummies=1)
    dummies = [line.split() for line in array.netlist().splitlines() if line.startswith("XDUMMY")]
    assert len(dummies) == 4
    assert all(line[1:5] == ["VSS", "VSS", "VSS", "VSS"] for line in dummies)


def top_labels(cell):
    layout = cell.layout()
    found = {}
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append((layout.get_info(index).layer, shape.text.x,
                                                                 shape.text.y))
    return found


@pytest.mark.parametrize("arguments", [dict(segments=4, dummies=1), dict(segments=4, dummies=1, dummy_net="DUM"),
                                       dict(segments=3, dummies=1, body="SUB"), dict(segments=2, ring=False)])
def test_resarray_labels_every_port(arguments):
    array = ResArray(**arguments)
    if not array.rings:
        GuardRing.around(array, kind="psub", net=array.body, clearance=1.0)
    assert set(array.port_list()) <= set(top_labels(array.cell))


@pytest.mark.parametrize("name", list(points.API))
def test_every_port_has_a_box_with_its_label(name):
    drawn = points.API[name](name)
    labels = top_labels(drawn.cell)
    assert list(drawn.ports) == drawn.port_list()
    for net, port in drawn.ports.items():
        layer = tech.LAYERS[port.layer][0]
        box = port.box.to_itype(tech.DBU)
        assert any(found == layer and box.contains(db.Point(x, y)) for found, x, y in labels[net]), (net, port)


def test_unrouted_rows_give_metal1_ports():
    array = CentroidArray(NMOS, 2, 2, {"A": 1, "B": 2}, dummies=1, route=False, ring=False)
    assert set(array.ports) == {"A_D", "B_D", "A_G", "B_G", "A_S", "B_S", "VSS"}
    assert {port.layer for port in array.ports.values()} == {"Metal1"}
    d_box = array.ports["A_D"].box
    drain = array.units["A"][0]["D"][0].to_dtype(tech.DBU)
    assert (d_box.left, d_box.bottom, d_box.right, d_box.top) == (drain.left, drain.bottom, drain.right, drain.top)


def test_documented_command_is_a_point():
    text = (ROOT / "doc" / "library.md").read_text()
    command = "python -m floorbias.cell " + " ".join(points.COMMAND["point_cli_doc_mirror"]) + " --out build/m.gds"
    assert f"    {command}\n" in text


def test_point_names_follow_the_file_names():
    assert all(re.fullmatch(r"point_[a-z0-9_]+", name) for name in points.POINTS)

"""Cell names follow every drawing parameter, so cells from separate runs can share one layout."""

from pathlib import Path

import klayout.db as db
import pytest

from floorbias import CentroidArray, DiffPair, GuardRing, Mirror, ResArray, names, tech

ROOT = Path(__file__).resolve().parents[1]
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"


def fresh():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


def ringed(drawn, **ring):
    GuardRing.around(drawn, **ring)
    return drawn


VARIANTS = {
    "mirror": [
        lambda: Mirror(NMOS, 4, 4, ratio=(1, 2)),
        lambda: Mirror(PMOS, 4, 4, ratio=(1, 2)),
        lambda: Mirror(NMOS, 4.005, 4, ratio=(1, 2)),
        lambda: Mirror(NMOS, 4, 4.005, ratio=(1, 2)),
        lambda: Mirror(NMOS, 4, 4, ratio=(1, 2), fingers=2),
        lambda: Mirror(NMOS, 4, 4, ratio=(2, 1)),
        lambda: Mirror(NMOS, 4, 4, ratio=(1, 2), cascode=True),
        lambda: Mirror(NMOS, 4, 4, ratio=(1, 2), dummies=1),
        lambda: Mirror(NMOS, 4, 4, ratio=(1, 2), placement="interdigitated"),
        lambda: Mirror(NMOS, 4, 4, ratio=(1, 2), rail="GND"),
        lambda: Mirror(NMOS, 4, 4, ratio=(1, 2), ring=False),
        lambda: ringed(Mirror(NMOS, 4, 4, ratio=(1, 2)), kind="psub", net="VSS", clearance=1.0),
        lambda: ringed(Mirror(NMOS, 4, 4, ratio=(1, 2)), kind="psub", net="VSS", width=0.5),
        lambda: ringed(ringed(Mirror(NMOS, 4, 4, ratio=(1, 2)), kind="psub", net="VSS"),
                       kind="psub", net="VSS"),
    ],
    "centroid": [
        lambda: CentroidArray(NMOS, 2, 2, {"A": 1, "B": 2}),
        lambda: CentroidArray(NMOS, 2, 2, {"B": 2, "A": 1}),
        lambda: CentroidArray(NMOS, 2, 2, {"A": 2, "B": 1}),
        lambda: CentroidArray(NMOS, 2, 2, {"A": 1, "B": 2}, stack=2),
        lambda: CentroidArray(NMOS, 2, 2, {"A": 1, "B": 2}, nets={"A.S": "VSS"}),
        lambda: CentroidArray(NMOS, 2, 2, {"A": 1, "B": 2}, nets={"B.S": "VSS"}),
        lambda: CentroidArray(NMOS, 2, 2, {"A": 1, "B": 2}, body="SUB"),
        lambda: CentroidArray(NMOS, 2, 2, {"A": 1, "B": 2}, space=0.8),
        lambda: CentroidArray(NMOS, 2, 2, {"A": 1, "B": 2}, route=False),
        lambda: CentroidArray(NMOS, 2, 2, {"A": 11}),
        lambda: CentroidArray(NMOS, 2, 2, {"A_1": 1}),
        lambda: CentroidArray(NMOS, 2, 2, {"A": 1}, nets={"A.D": "X_Y"}),
        lambda: CentroidArray(NMOS, 2, 2, {"A": 1}, nets={"A.D": "X"}),
    ],
    "diffpair": [
        lambda: DiffPair(NMOS, 4, 1),
        lambda: DiffPair(NMOS, 4, 1, units=2),
        lambda: DiffPair(PMOS, 4, 1),
        lambda: DiffPair(NMOS, 4, 1, dummies=2),
    ],
    "resarray": [
        lambda: ResArray(),
        lambda: ResArray(w=0.505),
        lambda: ResArray(l=10.005),
        lambda: ResArray(segments=3),
        lambda: ResArray(dummies=1),
        lambda: ResArray(dummies=1, dummy_net="DUM"),
        lambda: ResArray(body="SUB"),
        lambda: ResArray(space=1.0),
        lambda: ResArray(labels=False),
    ],
    "ring": [
        lambda: GuardRing(db.DBox(0, 0, 10, 10)),
        lambda: GuardRing(db.DBox(0, 0, 10, 10.005)),
        lambda: GuardRing(db.DBox(-1, 0, 10, 10)),
        lambda: GuardRing(db.DBox(0, 0, 10, 10), kind="nwell", net="VDD"),
        lambda: GuardRing(db.DBox(0, 0, 10, 10), net="GND"),
        lambda: GuardRing(db.DBox(0, 0, 10, 10), width=0.5),
        lambda: GuardRing(db.DBox(0, 0, 10, 10), label=False),
    ],
}


def drawn_names(kind):
    drawn = [make() for make in VARIANTS[kind]]
    return [each.cell.name for each in drawn]


@pytest.mark.parametrize("kind", VARIANTS)
def test_different_parameters_give_different_names(kind):
    found = drawn_names(kind)
    assert len(set(found)) == len(found), found


@pytest.mark.parametrize("kind", VARIANTS)
def test_equal_parameters_give_equal_names(kind):
    assert drawn_names(kind) == drawn_names(kind)


def test_one_drawing_reached_two_ways_has_one_name():
    replaced = ringed(Mirror(NMOS, 4, 4, ratio=(1, 2)), kind="psub", net="VSS", clearance=1.0)
    added = ringed(Mirror(NMOS, 4, 4, ratio=(1, 2), ring=False), kind="psub", net="VSS", clearance=1.0)
    assert replaced.cell.name == added.cell.name
    assert replaced.cell.bbox() == added.cell.bbox()


def test_size_tokens_are_exact():
    assert [names.size(value) for value in (4, 0.455, 10.005, 999.995, 1000, -2.5)] == \
        ["4", "0p455", "10p005", "999p995", "1000", "m2p5"]


def flat(layout, top):
    return {(info.layer, info.datatype): db.Region(top.begin_shapes_rec(index))
            for index, info in ((index, layout.get_info(index)) for index in layout.layer_indexes())}


def test_two_mirrors_read_into_one_layout_keep_apart(tmp_path):
    paths = []
    for device, w, l in ((NMOS, 4, 4), (PMOS, 2, 1)):
        drawn = Mirror(device, w, l, ratio=(1, 2))
        paths.append(drawn.write(tmp_path / f"{device}.gds")[0])
    alone, layouts = [], []
    for path in paths:
        layouts.append(db.Layout())
        layouts[-1].read(path)
        alone.append((layouts[-1].top_cell().name, flat(layouts[-1], layouts[-1].top_cell())))
    assert alone[0][0] != alone[1][0]

    both = db.Layout()
    for path in paths:
        both.read(path)
    assert len(both.top_cells()) == 2
    for name, shapes in alone:
        merged = flat(both, both.cell(name))
        for key, region in shapes.items():
            assert (merged[key] ^ region).is_empty(), (name, key)


def test_no_dollar_reaches_a_name_or_a_netlist():
    layout = fresh()
    drawn = [Mirror(NMOS, 4, 4, ratio=(1, 2), layout=layout), Mirror(PMOS, 4, 4, ratio=(1, 2), layout=layout),
             DiffPair(NMOS, 4, 4, layout=layout), CentroidArray(NMOS, 4, 4, {"A": 1, "B": 2}, layout=layout),
             ResArray(segments=3, dummies=1, layout=layout), Mirror(NMOS, 4, 4, ratio=(1, 2), layout=layout,
                                                                   name="again")]
    assert not any("$" in cell.name for cell in layout.each_cell())
    assert not any("$" in each.netlist() for each in drawn)


def test_a_subcell_of_one_name_is_drawn_once():
    mirror = Mirror(NMOS, 4, 4, ratio=(1, 2), cascode=True, dummies=1)
    assert mirror.upper.cell.cell_index() == mirror.row.cell.cell_index()
    assert sum(1 for _ in mirror.cell.each_inst()) == 3


def test_documented_default_names():
    readme = Mirror(NMOS, w=4.0, l=4.0, ratio=(1, 2), cascode=True, dummies=1)
    GuardRing.around(readme, kind="psub", net="VSS")
    bare = Mirror(PMOS, 2, 1, ratio=(1, 2), ring=False)
    wide = Mirror(PMOS, 2, 1, ratio=(1, 2))
    GuardRing.around(wide, kind="nwell", net="VDD", clearance=1.0)
    drawn = [readme, Mirror(PMOS, 2, 1, ratio=(1, 2)), DiffPair(NMOS, 4, 0.455),
             CentroidArray(PMOS, 2, 2, {"A": 1, "B": 4}, nets={"A.S": "VDD"}),
             ResArray(device="rppd", segments=8, dummies=2), bare, wide]
    text = (ROOT / "doc" / "library.md").read_text()
    for each in drawn:
        assert f"| {each.cell.name} |" in text


def test_ring_names_follow_the_drawn_clearance():
    near = [ringed(Mirror(NMOS, 4, 4), kind="psub", net="VSS", clearance=value) for value in (0.4999996, 0.5000004,
                                                                                             0.5024, 0.505)]
    default = Mirror(NMOS, 4, 4)
    bboxes = [each.cell.bbox() for each in near]
    found = [each.cell.name for each in near]
    assert found[0] == default.cell.name and bboxes[0] == default.cell.bbox()
    assert found[1] == found[2] == found[3] != found[0]
    assert bboxes[1] == bboxes[2] == bboxes[3] != bboxes[0]

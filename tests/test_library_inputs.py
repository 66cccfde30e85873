"""Bad input, the body ring, rings against the devices inside, and writes over earlier cells."""

import math
import os

import klayout.db as db
import pytest
from test_primitives import NMOS, PMOS, run_cell

from floorbias import CentroidArray, DiffPair, GuardRing, Mirror, ResArray, tech


def fresh():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


# Numbers and names that the library refuses, naming the parameter

BAD = [
    (Mirror, dict(device=NMOS, w=4, l=4, name="a b"), "name"),
    (Mirror, dict(device=NMOS, w=4, l=4, name="m$1"), "name"),
    (Mirror, dict(device=NMOS, w="4", l=4), "w"),
    (Mirror, dict(device=NMOS, w=None, l=4), "w"),
    (Mirror, dict(device=NMOS, w=4, l=None), "l"),
    (Mirror, dict(device=NMOS, w=math.inf, l=4), "w"),
    (Mirror, dict(device=NMOS, w=4, l=math.nan), "l"),
    (Mirror, dict(device=NMOS, w=True, l=4), "w"),
    (Mirror, dict(device=NMOS, w=4, l=4, fingers=2.0), "fingers"),
    (Mirror, dict(device=NMOS, w=4, l=4, cascode="yes"), "cascode"),
    (Mirror, dict(device=NMOS, w=4, l=4, rail="IN"), "rail"),
    (Mirror, dict(device=NMOS, w=4, l=4, ring=None), "ring"),
    (Mirror, dict(device=["nokit"], w=4, l=4), "device"),
    (DiffPair, dict(device=NMOS, w=4, l=1, rail="TAIL"), "rail"),
    (DiffPair, dict(device=NMOS, w=4, l=1, name=""), "name"),
    (CentroidArray, dict(device=NMOS, w=2, l=2, units={"A": 1}, space=math.inf), "space"),
    (CentroidArray, dict(device=NMOS, w=2, l=2, units={"A": 1}, space=0.215), "space"),
    (CentroidArray, dict(device=NMOS, w=2, l=2, units={"A": 1}, nets=[("A.D", "X")]), "nets"),
    (CentroidArray, dict(device=NMOS, w=2, l=2, units={"A": 1}, body="V SS"), "body"),
    (CentroidArray, dict(device=NMOS, w=2, l=2, units={"A": 1}, route=1), "route"),
    (ResArray, dict(segments=4, space=math.inf), "space"),
    (ResArray, dict(segments=4, space="1"), "space"),
    (ResArray, dict(segments=4, w=math.nan), "w"),
    (ResArray, dict(segments=4, l="10"), "l"),
    (ResArray, dict(segments=4, dummies=1, dummy_net="T2"), "dummy_net"),
    (ResArray, dict(segments=4, body="PLUS"), "body"),
    (ResArray, dict(segments=4, labels="no"), "labels"),
    (GuardRing, dict(box=db.DBox(0, 0, 10, 10), width=math.inf), "width"),
    (GuardRing, dict(box=db.DBox(0, 0, 10, 10), clearance=math.nan), "clearance"),
    (GuardRing, dict(box=db.DBox(0, 0, 10, 10), clearance="1"), "clearance"),
    (GuardRing, dict(box=db.DBox(0, 0, 10, 10), name="ring a"), "name"),
]


@pytest.mark.parametrize("maker, arguments, parameter", BAD,
                         ids=[f"{maker.__name__}-{parameter}-{index}" for index, (maker, _, parameter) in enumerate(BAD)])
def test_bad_values_name_the_parameter_and_draw_nothing(maker, arguments, parameter):
    layout = fresh()
    with pytest.raises(ValueError, match=f"^{parameter}:"):
        maker(layout=layout, **arguments)
    assert layout.cells() == 0


def test_a_name_already_in_the_layout_is_refused():
    layout = fresh()
    Mirror(NMOS, 4, 4, ratio=(1, 2), layout=layout)
    cells = layout.cells()
    with pytest.raises(ValueError, match="^name:"):
        Mirror(NMOS, 4, 4, ratio=(1, 2), layout=layout)
    with pytest.raises(ValueError, match="^name:"):
        DiffPair(NMOS, 4, 1, layout=layout, name="mirror_1x2_hvnmos_w4_l4")
    assert layout.cells() == cells


@pytest.mark.parametrize("arguments, parameter", [
    (["mirror", "--name", "a b"], "name"),
    (["mirror", "--w", "inf"], "w"),
    (["mirror", "--l", "nan"], "l"),
    (["diffpair", "--w=-inf"], "w"),
    (["resarray", "--l", "inf"], "l"),
    (["guardring", "--width", "inf"], "width"),
    (["guardring", "--box", "0,0,inf,10"], "box"),
    (["guardring", "--net", "V DD"], "net"),
    (["mirror", "--ring", "nwell:VSS"], "kind"),
    (["mirror", "--device", PMOS, "--ring", "nwell:VSS"], "net"),
    (["mirror", "--ring", "psub:GND"], "net"),
])
def test_command_refuses_bad_values_without_a_traceback(arguments, parameter, tmp_path):
    done = run_cell(*arguments, "--out", "build/x.gds", cwd=tmp_path)
    assert done.returncode == 2
    assert f"error: {parameter}:" in done.stderr
    assert "Traceback" not in done.stderr
    assert not (tmp_path / "build").exists()


# The body ring

def test_a_cell_with_the_defaults_has_its_body_ring():
    nmos, pmos, resistor = Mirror(NMOS, 4, 4), Mirror(PMOS, 4, 4), ResArray()
    assert [(ring.kind, ring.net) for ring in nmos.rings] == [("psub", "VSS")]
    assert [(ring.kind, ring.net) for ring in pmos.rings] == [("nwell", "VDD")]
    assert [(ring.kind, ring.net) for ring in resistor.rings] == [("psub", "VSS")]


def test_the_readme_ring_takes_the_place_of_the_body_ring():
    mirror = Mirror(NMOS, w=4.0, l=4.0, ratio=(1, 2), cascode=True, dummies=1)
    before = mirror.cell.bbox()
    GuardRing.around(mirror, kind="psub", net="VSS")
    assert len(mirror.rings) == 1
    assert mirror.cell.bbox() == before
    assert sum(1 for _ in mirror.cell.each_inst()) == 3


def test_a_wider_ring_of_the_same_kind_is_drawn_again():
    mirror = Mirror(NMOS, 4, 4)
    GuardRing.around(mirror, kind="psub", net="VSS", clearance=2.0)
    assert len(mirror.rings) == 1
    assert mirror.rings[0].inner.left <= mirror.row.cell.bbox().left - 2000
    assert mirror.cell.name.endswith("_psub_VSS_c2")


def test_a_second_ring_goes_around_the_first():
    unit = CentroidArray(PMOS, 2, 1, {"M": 1}, nets={"M.S": "VDD"})
    inner = unit.rings[0].outer
    GuardRing.around(unit, kind="psub", net="VSS")
    assert [(ring.kind, ring.net) for ring in unit.rings] == [("nwell", "VDD"), ("psub", "VSS")]
    assert unit.rings[1].inner.contains(inner.p1) and unit.rings[1].inner.contains(inner.p2)
    assert unit.port_list()[-1] == "VSS"


@pytest.mark.parametrize("make, kind, net, parameter", [
    (lambda: Mirror(NMOS, 4, 4, ratio=(1, 2)), "nwell", "VSS", "kind"),
    (lambda: Mirror(NMOS, 4, 4, ratio=(1, 2)), "nwell", "VDD", "kind"),
    (lambda: Mirror(NMOS, 4, 4, ratio=(1, 2)), "psub", "GND", "net"),
    (lambda: Mirror(PMOS, 4, 4, ratio=(1, 2)), "nwell", "VSS", "net"),
    (lambda: Mirror(PMOS, 4, 4, ratio=(1, 2)), "psub", "VDD", "net"),
    (lambda: Mirror(PMOS, 4, 4, ratio=(1, 2)), "psub", "OUT", "net"),
    (lambda: ResArray(segments=4), "nwell", "VSS", "kind"),
    (lambda: ResArray(segments=4, body="SUB"), "psub", "VSS", "net"),
])
def test_a_ring_against_the_devices_inside_is_refused(make, kind, net, parameter):
    drawn = make()
    shapes = drawn.cell.bbox(), len(drawn.rings), drawn.cell.name
    with pytest.raises(ValueError, match=f"^{parameter}:"):
        GuardRing.around(drawn, kind=kind, net=net)
    assert (drawn.cell.bbox(), len(drawn.rings), drawn.cell.name) == shapes


@pytest.mark.parametrize("arguments, parameter", [
    (dict(kind="psub", net="VSS", clearance=0.265), "clearance"),
    (dict(kind="psub", net="VSS", width=0.295), "width"),
    (dict(kind="psub", net="VSS", width=0.3025), "width"),
    (dict(kind="psub", net="VSS", width=math.inf), "width"),
    (dict(kind="psub", net="VSS", name="hvnmos_w4_l4_f1_s1"), "name"),
    (dict(kind="psub", net="VSS", name="a b"), "name"),
    (dict(kind="nokit", net="VSS"), "kind"),
])
def test_a_bad_ring_leaves_the_body_ring_in_place(arguments, parameter):
    mirror = Mirror(NMOS, 4, 4)
    before = mirror.cell.bbox(), mirror.cell.name, mirror.netlist(), len(list(mirror.cell.each_inst()))
    with pytest.raises(ValueError, match=f"^{parameter}:"):
        GuardRing.around(mirror, **arguments)
    assert (mirror.cell.bbox(), mirror.cell.name, mirror.netlist(), len(list(mirror.cell.each_inst()))) == before


def test_an_nwell_ring_cannot_go_around_a_psub_ring():
    mirror = Mirror(PMOS, 4, 4)
    GuardRing.around(mirror, kind="psub", net="VSS")
    with pytest.raises(ValueError, match="^kind:"):
        GuardRing.around(mirror, kind="nwell", net="VDD")


# Cells that cannot stand on their own are not written

@pytest.mark.parametrize("make, parameter", [
    (lambda: Mirror(NMOS, 4, 4, ring=False), "ring"),
    (lambda: CentroidArray(PMOS, 2, 2, {"A": 1}, ring=False), "ring"),
    (lambda: CentroidArray(NMOS, 2, 2, {"A": 1}, route=False), "route"),
    (lambda: ResArray(segments=2, ring=False), "ring"),
    (lambda: ResArray(segments=2, labels=False), "labels"),
    (lambda: GuardRing(db.DBox(0, 0, 5, 5), label=False), "label"),
])
def test_an_unfinished_cell_is_not_written(make, parameter, tmp_path):
    drawn = make()
    with pytest.raises(ValueError, match=f"^{parameter}:"):
        drawn.write(tmp_path / "cell.gds")
    assert list(tmp_path.iterdir()) == []


def test_a_psub_ring_does_not_tie_the_wells(tmp_path):
    array = CentroidArray(PMOS, 2, 2, {"A": 1}, ring=False)
    GuardRing.around(array, kind="psub", net="VSS")
    with pytest.raises(ValueError, match="^ring:"):
        array.write(tmp_path / "cell.gds")
    assert list(tmp_path.iterdir()) == []


def test_a_ring_added_later_finishes_the_cell(tmp_path):
    mirror = Mirror(NMOS, 4, 4, ring=False)
    assert mirror.cell.name.endswith("_bare")
    GuardRing.around(mirror, kind="psub", net="VSS")
    assert mirror.cell.name == Mirror(NMOS, 4, 4).cell.name
    mirror.write(tmp_path / "m.gds")


# A failed write leaves the earlier cell as it was

def test_api_rewrite_over_a_folder_keeps_the_earlier_cell(tmp_path):
    ResArray(segments=2).write(tmp_path / "rs.gds")
    before = {path.name: path.read_bytes() for path in tmp_path.iterdir()}
    (tmp_path / "rs.spice").unlink()
    (tmp_path / "rs.spice").mkdir()
    before.pop("rs.spice")
    with pytest.raises(ValueError, match="^out:"):
        ResArray(segments=4).write(tmp_path / "rs.gds")
    assert {path.name: path.read_bytes() for path in tmp_path.iterdir() if path.is_file()} == before


@pytest.mark.parametrize("refused", [
    lambda source, target: str(target).endswith(".spice"),
    lambda source, target: str(source).endswith(".gds.part"),
], ids=["netlist", "layout"])
def test_api_rewrite_that_fails_late_restores_the_earlier_cell(tmp_path, monkeypatch, refused):
    ResArray(segments=2).write(tmp_path / "rs.gds")
    before = {path.name: path.read_bytes() for path in tmp_path.iterdir()}
    replace = os.replace

    def refusing(source, target):
        if refused(source, target):
            raise PermissionError(13, "Permission denied")
        replace(source, target)

    monkeypatch.setattr(os, "replace", refusing)
    with pytest.raises(ValueError, match="^out: .*Permission denied"):
        ResArray(segments=4).write(tmp_path / "rs.gds")
    assert {path.name: path.read_bytes() for path in tmp_path.iterdir()} == before


def test_command_rewrite_over_a_folder_keeps_the_earlier_cell(tmp_path):
    assert run_cell("resarray", "--out", "rs.gds", cwd=tmp_path).returncode == 0
    gds = (tmp_path / "rs.gds").read_bytes()
    (tmp_path / "rs.spice").unlink()
    (tmp_path / "rs.spice").mkdir()
    done = run_cell("resarray", "--segments", "4", "--out", "rs.gds", cwd=tmp_path)
    assert done.returncode == 2
    assert "error: out:" in done.stderr and "Traceback" not in done.stderr
    assert (tmp_path / "rs.gds").read_bytes() == gds
    assert sorted(path.name for path in tmp_path.iterdir()) == ["rs.gds", "rs.spice"]

"""The user API of the primitives, their parameter netlists and python -m floorbias.cell."""

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from floorbias import CentroidArray, DiffPair, GuardRing, Mirror, ResArray, placement, tech

ROOT = Path(__file__).resolve().parents[1]
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"


def run_cell(*arguments, cwd):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "floorbias.cell", *arguments], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=120)


def labels(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, set()).add((info.layer, info.datatype))
    return found


# Placement patterns

@pytest.mark.parametrize("units, chosen, order", [
    ({"A": 1, "B": 4}, "centroid", ["B", "B", "A", "B", "B"]),
    ({"B": 4, "A": 1}, "centroid", ["B", "B", "A", "B", "B"]),
    ({"A": 2, "B": 2}, "centroid", ["A", "B", "B", "A"]),
    ({"B": 2, "A": 2}, "centroid", ["B", "A", "A", "B"]),
    ({"M2": 4, "IOUT": 1, "M1": 1, "IBN1": 1}, "centroid", ["M2", "M2", "IOUT", "M1", "IBN1", "M2", "M2"]),
    ({"A": 2, "B": 4}, "interdigitated", ["A", "B", "A", "B", "B", "B"]),
    ({"IBP0": 1, "M4": 1, "M3": 1, "IBP1": 1}, "interdigitated", ["IBP0", "M4", "M3", "IBP1"]),
])
def test_patterns(units, chosen, order):
    assert placement.pattern(units, chosen) == order


@pytest.mark.parametrize("units", [{"A": 2, "B": 4}, {"A": 4, "B": 2}, {"A": 6, "B": 2, "C": 4}])
def test_even_counts_share_the_centre(units):
    order = placement.pattern(units, "centroid")
    for name in units:
        assert placement.centroid(order, name) == pytest.approx(0)


@pytest.mark.parametrize("units, chosen, parameter", [
    ({"A": 0, "B": 2}, "centroid", "units"),
    ({"A": 1.5}, "centroid", "units"),
    ({"A": True}, "centroid", "units"),
    ({"1A": 1}, "centroid", "units"),
    ({}, "centroid", "units"),
    ("AB", "centroid", "units"),
    ({"A": 1}, "nokit", "placement"),
])
def test_bad_patterns_fail(units, chosen, parameter):
    with pytest.raises(ValueError, match=f"^{parameter}:"):
        placement.pattern(units, chosen)


# Bad input names its parameter, before anything is drawn or written

BAD = [
    (Mirror, dict(device="nokit", w=4, l=4, ratio=(1, 2)), "device"),
    (Mirror, dict(device=NMOS, w=4, l=4, ratio=(0, 2)), "ratio"),
    (Mirror, dict(device=NMOS, w=4, l=4, ratio=(1, 2.5)), "ratio"),
    (Mirror, dict(device=NMOS, w=4, l=4, ratio=(1, 2, 3)), "ratio"),
    (Mirror, dict(device=NMOS, w=4, l=4, ratio="1:2"), "ratio"),
    (Mirror, dict(device=NMOS, w=4, l=4, ratio=(-1, 2)), "ratio"),
    (Mirror, dict(device=NMOS, w=4, l=0.445, ratio=(1, 2)), "l"),
    (Mirror, dict(device=PMOS, w=4, l=0.395, ratio=(1, 2)), "l"),
    (Mirror, dict(device=NMOS, w=4, l=10.005, ratio=(1, 2)), "l"),
    (Mirror, dict(device=NMOS, w=0.295, l=4, ratio=(1, 2)), "w/fingers"),
    (Mirror, dict(device=NMOS, w=10.005, l=4, ratio=(1, 2)), "w/fingers"),
    (Mirror, dict(device=NMOS, w=20.01, l=4, ratio=(1, 2), fingers=2), "w/fingers"),
    (Mirror, dict(device=NMOS, w=4, l=4, ratio=(1, 2), dummies=-1), "dummies"),
    (Mirror, dict(device=NMOS, w=4, l=4, ratio=(1, 2), fingers=0), "fingers"),
    (DiffPair, dict(device="nokit", w=4, l=1), "device"),
    (DiffPair, dict(device=NMOS, w=4, l=1, units=0), "units"),
    (DiffPair, dict(device=NMOS, w=4, l=1, dummies=-1), "dummies"),
    (CentroidArray, dict(device=NMOS, w=2, l=2, units={"A": 1, "B": 0}), "units"),
    (CentroidArray, dict(device=NMOS, w=2, l=2, units={"A": 1}, placement="nokit"), "placement"),
    (CentroidArray, dict(device=NMOS, w=2, l=2, units={"A": 1}, nets={"C.D": "X"}), "nets"),
    (CentroidArray, dict(device=NMOS, w=2, l=2, units={"A": 1}, nets={"A.D": "1X"}), "nets"),
    (CentroidArray, dict(device=NMOS, w=2, l=2, units={"A": 1}, stack=0), "stack"),
    (ResArray, dict(segments=0), "segments"),
    (ResArray, dict(segments=8, dummies=-1), "dummies"),
    (ResArray, dict(segments=8, device="nokit"), "device"),
    (ResArray, dict(segments=8, w=0.495), "w"),
    (ResArray, dict(segments=8, l=0.495), "l"),
    (ResArray, dict(segments=8, device="rsil", w=0.495), "w"),
    (ResArray, dict(segments=8, device="rsil", l=0.495), "l"),
    (ResArray, dict(segments=8, device="rsil", w=1000.005), "w"),
    (ResArray, dict(segments=8, device="rsil", l=1000.005), "l"),
    (ResArray, dict(segments=8, device="rsil", space=0.665), "space"),
    (ResArray, dict(segments=8, device="rsilx"), "device"),
    (ResArray, dict(segments=8, dummy_net="1X"), "dummy_net"),
    (GuardRing, dict(box=db.DBox(0, 0, 10, 10), kind="nokit"), "kind"),
    (GuardRing, dict(box=db.DBox(0, 0, 10, 10), net="V DD"), "net"),
    (GuardRing, dict(box=db.DBox(0, 0, 10, 10), width=0.295), "width"),
    (GuardRing, dict(box=db.DBox(0, 0, 10, 10), clearance=0.265), "clearance"),
]


@pytest.mark.parametrize("maker, arguments, parameter", BAD,
                         ids=[f"{maker.__name__}-{parameter}-{index}" for index, (maker, _, parameter) in enumerate(BAD)])
def test_bad_input_names_the_parameter_and_draws_nothing(maker, arguments, parameter):
    layout = db.Layout()
    layout.dbu = tech.DBU
    with pytest.raises(ValueError, match=f"^{re.escape(parameter)}:"):
        maker(layout=layout, **arguments)
    assert layout.cells() == 0


GOOD = [
    (Mirror, dict(device=NMOS, w=0.3, l=0.45, ratio=(1, 2))),
    (Mirror, dict(device=PMOS, w=10, l=10, ratio=(2, 3), cascode=True, dummies=2)),
    (Mirror, dict(device=NMOS, w=20, l=0.45, ratio=(1, 1), fingers=2)),
    (DiffPair, dict(device=PMOS, w=4, l=0.4, units=2, dummies=1)),
    (CentroidArray, dict(device=NMOS, w=2, l=2, units={"A": 1, "B": 4}, stack=2, fingers=2)),
    (ResArray, dict(w=0.5, l=0.5, segments=1)),
    (GuardRing, dict(box=db.DBox(0, 0, 10, 10), width=0.3, clearance=0.27)),
]


@pytest.mark.parametrize("maker, arguments", GOOD, ids=[f"{maker.__name__}-{index}" for index, (maker, _) in enumerate(GOOD)])
def test_limits_themselves_draw(maker, arguments):
    drawn = maker(**arguments)
    assert not drawn.cell.bbox().empty()
    assert drawn.netlist().count(".subckt") == 1


# Parameter netlists

def test_mirror_netlist_counts_units_and_dummies():
    mirror = Mirror(NMOS, w=4.0, l=4.0, ratio=(1, 2), cascode=True, dummies=1)
    lines = [line for line in mirror.netlist().splitlines() if line.startswith("X")]
    assert len(lines) == 2 * 3 + 2 * 2
    assert sum(line.split()[1] == "IN" and line.split()[2] == "CASC" for line in lines) == 1
    assert sum(line.split()[1] == "OUT" and line.split()[2] == "CASC" for line in lines) == 2
    assert mirror.netlist().splitlines()[1] == ".subckt mirror_1x2_hvnmos_w4_l4_cascode_d1 IN OUT CASC VSS"


def test_netlist_does_not_follow_the_drawing():
    array = ResArray(w=0.5, l=18.93, segments=8, dummies=2, name="resarray_8")
    before = array.netlist()
    instance = next(iter(array.cell.each_inst()))
    instance.delete()
    assert array.netlist() == before
    assert before.count("rppd") == 12


def test_stacked_units_keep_their_own_middle_nodes():
    array = CentroidArray(NMOS, w=2, l=2, units={"A": 2}, stack=2)
    lines = [line.split() for line in array.netlist().splitlines() if line.startswith("X")]
    middles = {line[3] for line in lines if line[0].endswith("A")}
    assert middles == {"A1_mid1", "A2_mid1"}


# Writing

def test_user_example_runs_as_typed(tmp_path):
    script = ("from floorbias import Mirror, DiffPair, CentroidArray, ResArray, GuardRing\n"
              "m = Mirror('sg13_hv_nmos', w=4.0, l=4.0, ratio=(1, 2), cascode=True, dummies=1)\n"
              "ring = GuardRing.around(m, kind='psub', net='VSS')\n"
              "m.write('build/mirror_1x2.gds')\n")
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    subprocess.run([sys.executable, "-c", script], cwd=tmp_path, env=environment, check=True, timeout=120)
    assert sorted(path.name for path in (tmp_path / "build").iterdir()) == ["mirror_1x2.gds", "mirror_1x2.spice"]
    found = labels(tmp_path / "build/mirror_1x2.gds")
    assert {"IN", "OUT", "CASC", "VSS"} <= set(found)


def test_every_port_is_labelled_in_the_top_cell(tmp_path):
    cells = [Mirror(NMOS, 4, 4, ratio=(1, 2), cascode=True, dummies=1), DiffPair(NMOS, 4, 1, units=2),
             CentroidArray(PMOS, 2, 2, {"A": 1, "B": 4}, nets={"A.S": "VDD", "B.S": "VDD"}),
             ResArray(segments=4, dummies=1)]
    for drawn in cells:
        pmos = getattr(drawn, "polarity", "n") == "p"
        GuardRing.around(drawn, kind="nwell" if pmos else "psub", net="VDD" if pmos else "VSS")
        gds, _ = drawn.write(tmp_path / f"{drawn.cell.name}.gds")
        assert set(drawn.port_list()) <= set(labels(gds)), drawn.cell.name


@pytest.mark.parametrize("out", ["afile/cell.gds", "cell.oas", "cell"])
def test_unwritable_output_fails_and_writes_nothing(tmp_path, out):
    (tmp_path / "afile").write_text("in the way")
    with pytest.raises(ValueError, match="^out:"):
        ResArray(segments=2).write(tmp_path / out)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["afile"]


def test_failed_write_leaves_no_half_file(tmp_path, monkeypatch):
    def broken(self, *arguments):
        Path(arguments[0]).write_bytes(b"\x00\x06\x00\x02")
        raise RuntimeError("disk full")

    monkeypatch.setattr(db.Layout, "write", broken)
    with pytest.raises(ValueError, match="^out: .*disk full"):
        ResArray(segments=2).write(tmp_path / "rs.gds")
    assert list(tmp_path.iterdir()) == []


def test_netlist_that_cannot_land_takes_the_gds_back(tmp_path):
    (tmp_path / "rs.spice").mkdir()
    (tmp_path / "rs.spice" / "keep").write_text("")
    with pytest.raises(ValueError, match="^out:"):
        ResArray(segments=2).write(tmp_path / "rs.gds")
    assert sorted(path.name for path in tmp_path.iterdir()) == ["rs.spice"]


# python -m floorbias.cell

def test_command_resarray_as_typed(tmp_path):
    done = run_cell("resarray", "--device", "rppd", "--segments", "8", "--dummies", "2", "--out", "build/rs.gds",
                    cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "build/rs.spice").read_text()
    assert text.count(" rppd ") == 12
    assert {"PLUS", "MINUS", "T4"} <= set(labels(tmp_path / "build/rs.gds"))


def test_command_resarray_of_rsil(tmp_path):
    done = run_cell("resarray", "--device", "rsil", "--l", "21.84", "--segments", "4", "--dummies", "1",
                    "--out", "build/rsil.gds", cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("resarray_4x_rsil_w0p5_l21p84_d1:")
    lines = [line for line in (tmp_path / "build/rsil.spice").read_text().splitlines() if line.startswith("X")]
    assert lines[0] == "XR1 PLUS T1 VSS rsil w=0.5e-6 l=21.84e-6 m=1 b=0"
    assert len(lines) == 6 and all(" rsil " in line for line in lines)
    assert {"PLUS", "MINUS", "T3", "VSS"} <= set(labels(tmp_path / "build/rsil.gds"))


def test_rsil_array_draws_the_kit_layers_and_no_implant():
    array = ResArray(w=0.5, l=10, segments=3, dummies=1, device="rsil")
    layout = array.cell.layout()

    def area(name):
        return db.Region(array.cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).area() * tech.DBU ** 2

    assert area("RES") == pytest.approx(5 * 0.5 * 10)
    assert area("PolyRes") == pytest.approx(5 * 0.5 * 10)
    assert area("SalBlock") == 0
    assert array.pitch == 500 + 670

    # the ring's implant stays Rsil.d from the poly and EXTB.c from the blocks
    def region(name):
        return db.Region(array.cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()

    implant = region("pSD")
    assert (implant & region("EXTBlock")).is_empty()
    assert region("GatPoly").separation_check(implant, 180).is_empty()
    assert region("EXTBlock").separation_check(implant, 310).is_empty()


@pytest.mark.parametrize("command", ["mirror", "diffpair", "centroid", "resarray", "guardring"])
def test_command_help(command, tmp_path):
    done = run_cell(command, "--help", cwd=tmp_path)
    assert done.returncode == 0
    assert "--out" in done.stdout


@pytest.mark.parametrize("arguments, parameter", [
    (["mirror", "--ratio", "0:2"], "ratio"),
    (["mirror", "--ratio", "1:2.5"], "ratio"),
    (["mirror", "--ratio", "1:two"], "ratio"),
    (["mirror", "--device", "nokit"], "device"),
    (["diffpair", "--l", "0.445"], "l"),
    (["diffpair", "--w", "10.005"], "w/fingers"),
    (["centroid", "--units", "A=1,B=0"], "units"),
    (["centroid", "--units", "A"], "units"),
    (["centroid", "--units", "A=1", "--net", "A.Q=X"], "nets"),
    (["resarray", "--segments", "0"], "segments"),
    (["resarray", "--dummies", "-1"], "dummies"),
    (["resarray", "--device", "rsil", "--l", "0.495"], "l"),
    (["resarray", "--device", "rsil", "--w", "1000.005"], "w"),
    (["resarray", "--device", "nokit"], "device"),
    (["resarray", "--device", "RSIL"], "device"),
    (["guardring", "--kind", "nokit"], "kind"),
    (["guardring", "--box", "0,0,10"], "box"),
])
def test_command_bad_input(arguments, parameter, tmp_path):
    done = run_cell(*arguments, "--out", "build/x.gds", cwd=tmp_path)
    assert done.returncode == 2
    assert f"error: {parameter}:" in done.stderr
    assert not (tmp_path / "build").exists()


def test_command_unwritable_output(tmp_path):
    (tmp_path / "afile").write_text("")
    done = run_cell("resarray", "--out", "afile/rs.gds", cwd=tmp_path)
    assert done.returncode == 2
    assert "error: out:" in done.stderr


def test_command_adds_rings(tmp_path):
    done = run_cell("mirror", "--ratio", "1:4", "--ring", "psub:VSS", "--out", "m.gds", cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    assert "VSS" in labels(tmp_path / "m.gds")

"""The kit's KLayout LVS deck on the primitive test cells (floorbias.kitlvs)."""

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from floorbias import kitlvs

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["mirror_1x2", "diffpair", "centroid_1x4", "resarray_8", "ring"]
SPEC = importlib.util.spec_from_file_location("points", ROOT / "designs" / "primitives" / "points.py")
points = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(points)


def written(script, folder):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    subprocess.run([sys.executable, str(ROOT / "designs/primitives" / script), "--out", str(folder)],
                   env=environment, check=True, capture_output=True, timeout=300)
    return folder


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    return written("cells.py", tmp_path_factory.mktemp("primitives"))


# netlist conversion

NETLIST = """* pair
.subckt pair D G S VSS
XP1 D G S VSS sg13_hv_nmos w=4u l=1u ng=1 m=1
XR1 D S VSS rppd w=0.5e-6 l=18.93e-6 m=1 b=0
XBUF D S VSS buffer
XDUMMY1 VSS VSS VSS VSS sg13_hv_nmos w=4u l=1u ng=1 m=1
XRDUMMY1 VSS VSS VSS rppd w=0.5e-6 l=18.93e-6 m=1 b=0
XEDGE VSS VSS VSS S sg13_hv_nmos w=4u l=1u ng=1 m=1
.ends
"""


def test_kit_devices_become_elements():
    lines = kitlvs.kit_netlist(NETLIST).splitlines()
    assert "MP1 D G S VSS sg13_hv_nmos w=4u l=1u ng=1 m=1" in lines
    assert "RR1 D S VSS rppd w=0.5e-6 l=18.93e-6 m=1 b=0" in lines
    assert "XBUF D S VSS buffer" in lines
    assert lines[:2] == ["* pair", ".subckt pair D G S VSS"]
    assert lines[-1] == ".ends"


def test_devices_shorted_to_one_net_are_dropped():
    text = kitlvs.kit_netlist(NETLIST)
    assert "DUMMY1" not in text
    assert "MEDGE VSS VSS VSS S sg13_hv_nmos" in text


def test_continuation_lines_are_joined():
    text = "XP1 D G S VSS sg13_hv_nmos\n+ w=4u l=1u ng=1 m=1\n"
    assert kitlvs.kit_netlist(text) == "MP1 D G S VSS sg13_hv_nmos w=4u l=1u ng=1 m=1\n"


# verdict files, from two runs of the deck on the ring cell: its own netlist
# and one with its transistor left out. The deck's files are made here, not
# kept, because an .lvsdb holds the extracted layout.

@pytest.fixture(scope="module")
def ring_runs(cells, tmp_path_factory):
    folder = tmp_path_factory.mktemp("ring_runs")
    kitlvs.run(cells / "ring.gds", cells / "ring.spice", folder / "match")
    emptied = folder / "ring.spice"
    emptied.write_text("".join(line for line in (cells / "ring.spice").read_text().splitlines(keepends=True)
                               if not line.startswith("X")))
    kitlvs.run(cells / "ring.gds", emptied, folder / "mismatch")
    return {kind: (folder / kind / "ring.log", folder / kind / "ring.lvsdb") for kind in ("match", "mismatch")}


@pytest.mark.kitlvs
def test_match_is_read(ring_runs):
    verdict = kitlvs.read_verdict(*ring_runs["match"])
    assert verdict.match
    assert verdict.words == "INFO : Congratulations! Netlists match."
    assert verdict.differences == []


@pytest.mark.kitlvs
def test_mismatch_is_read(ring_runs):
    verdict = kitlvs.read_verdict(*ring_runs["mismatch"])
    assert not verdict.match
    assert verdict.words == "ERROR : Netlists don't match"
    assert verdict.differences


@pytest.mark.kitlvs
@pytest.mark.parametrize("log, lvsdb", [("match", "mismatch"), ("mismatch", "match")])
def test_log_and_lvsdb_must_agree(ring_runs, log, lvsdb):
    with pytest.raises(kitlvs.KitLvsError, match="says"):
        kitlvs.read_verdict(ring_runs[log][0], ring_runs[lvsdb][1])


@pytest.mark.kitlvs
def test_missing_log_fails(ring_runs, tmp_path):
    with pytest.raises(kitlvs.KitLvsError, match="no log from the deck"):
        kitlvs.read_verdict(tmp_path / "ring.log", ring_runs["match"][1])


@pytest.mark.kitlvs
def test_log_without_verdict_fails(ring_runs, tmp_path):
    log = tmp_path / "ring.log"
    text = ring_runs["match"][0].read_text()
    log.write_text(text[:text.index(kitlvs.MATCH)])
    with pytest.raises(kitlvs.KitLvsError, match="0 verdict lines"):
        kitlvs.read_verdict(log, ring_runs["match"][1])


@pytest.mark.kitlvs
def test_two_verdicts_fail(ring_runs, tmp_path):
    log = tmp_path / "ring.log"
    log.write_text(ring_runs["mismatch"][0].read_text() + ring_runs["match"][0].read_text())
    with pytest.raises(kitlvs.KitLvsError, match="2 verdict lines"):
        kitlvs.read_verdict(log, ring_runs["match"][1])


@pytest.mark.kitlvs
def test_missing_lvsdb_fails(ring_runs, tmp_path):
    with pytest.raises(kitlvs.KitLvsError, match="no lvsdb from the deck"):
        kitlvs.read_verdict(ring_runs["match"][0], tmp_path / "ring.lvsdb")


@pytest.mark.kitlvs
def test_garbled_lvsdb_fails(ring_runs, tmp_path):
    lvsdb = tmp_path / "ring.lvsdb"
    lvsdb.write_bytes(ring_runs["match"][1].read_bytes()[:3000])
    with pytest.raises(kitlvs.KitLvsError, match="unreadable"):
        kitlvs.read_verdict(ring_runs["match"][0], lvsdb)


# running the deck

def test_missing_gds_fails(tmp_path):
    spice = tmp_path / "ring.spice"
    spice.write_text(NETLIST)
    with pytest.raises(FileNotFoundError, match=r"ring\.gds: no layout to compare"):
        kitlvs.run(tmp_path / "ring.gds", spice, tmp_path / "run")


def test_missing_netlist_fails(cells, tmp_path):
    with pytest.raises(FileNotFoundError, match=r"ring\.spice: no netlist to compare"):
        kitlvs.run(cells / "ring.gds", tmp_path / "ring.spice", tmp_path / "run")


def test_runner_exit_code_fails(cells, tmp_path):
    with pytest.raises(kitlvs.KitLvsError, match="exit code 1"):
        kitlvs.run(cells / "ring.gds", cells / "ring.spice", tmp_path / "run", python=shutil.which("false"))


def test_runner_without_files_fails(cells, tmp_path):
    with pytest.raises(kitlvs.KitLvsError, match="no log from the deck"):
        kitlvs.run(cells / "ring.gds", cells / "ring.spice", tmp_path / "run", python=shutil.which("true"))


@pytest.mark.kitlvs
def test_files_of_an_earlier_run_are_not_read(cells, ring_runs, tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    for path in ring_runs["match"]:
        shutil.copy(path, folder / path.name)
    with pytest.raises(kitlvs.KitLvsError, match="no log from the deck"):
        kitlvs.run(cells / "ring.gds", cells / "ring.spice", folder, python=shutil.which("true"))


@pytest.mark.kitlvs
@pytest.mark.parametrize("name", CELLS)
def test_cell_matches(cells, tmp_path, name):
    verdict = kitlvs.run(cells / f"{name}.gds", cells / f"{name}.spice", tmp_path)
    assert verdict.match, f"{name}: {verdict.words}; " + "; ".join(verdict.differences)


@pytest.mark.kitlvs
def test_wrong_resistor_length_is_a_mismatch(cells, tmp_path):
    text = (cells / "resarray_8.spice").read_text()
    wrong, count = re.subn(r"^(XR3 .* )l=18\.93e-6", r"\1l=19e-6", text, flags=re.M)
    assert count == 1
    spice = tmp_path / "resarray_8.spice"
    spice.write_text(wrong)
    verdict = kitlvs.run(cells / "resarray_8.gds", spice, tmp_path / "run")
    assert not verdict.match
    assert verdict.words == "ERROR : Netlists don't match"
    assert any(re.fullmatch(r"device \S+/R3: MatchWithWarning", item) for item in verdict.differences)


@pytest.mark.kitlvs
def test_wrong_rsil_length_is_a_mismatch(point_cells, tmp_path):
    name = "point_resarray_rsil"
    text = (point_cells / f"{name}.spice").read_text()
    wrong, count = re.subn(r"^(XR2 .* rsil .*)l=21\.84e-6", r"\1l=21.9e-6", text, flags=re.M)
    assert count == 1
    spice = tmp_path / f"{name}.spice"
    spice.write_text(wrong)
    verdict = kitlvs.run(point_cells / f"{name}.gds", spice, tmp_path / "run")
    assert not verdict.match
    assert any(re.fullmatch(r"device \S+/R2: MatchWithWarning", item) for item in verdict.differences)


@pytest.mark.kitlvs
def test_rsil_is_not_rppd(point_cells, tmp_path):
    name = "point_resarray_rsil"
    text = (point_cells / f"{name}.spice").read_text().replace(" rsil ", " rppd ")
    spice = tmp_path / f"{name}.spice"
    spice.write_text(text)
    verdict = kitlvs.run(point_cells / f"{name}.gds", spice, tmp_path / "run")
    assert not verdict.match


@pytest.mark.kitlvs
def test_missing_resistor_is_a_mismatch(cells, tmp_path):
    lines = (cells / "resarray_8.spice").read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith("XR5 ")]
    assert len(kept) == len(lines) - 1
    spice = tmp_path / "resarray_8.spice"
    spice.write_text("".join(kept))
    verdict = kitlvs.run(cells / "resarray_8.gds", spice, tmp_path / "run")
    assert not verdict.match
    assert any(re.fullmatch(r"device \S+/-: Mismatch", item) for item in verdict.differences)


# the parameter points of the primitive sign-off

README_CELLS = {"mirror_1x2": "mirror_1x2_hvnmos_w4_l4_cascode_d1", "rs": "resarray_8x_rppd_w0p5_l10_d2"}


@pytest.fixture(scope="module")
def point_cells(tmp_path_factory):
    return written("points.py", tmp_path_factory.mktemp("points"))


@pytest.mark.kitlvs
@pytest.mark.parametrize("name", [name for name in points.POINTS if name != "point_cli_guardring"])
def test_point_matches(point_cells, tmp_path, name):
    verdict = kitlvs.run(point_cells / f"{name}.gds", point_cells / f"{name}.spice", tmp_path)
    assert verdict.match, f"{name}: {verdict.words}; " + "; ".join(verdict.differences)


@pytest.mark.kitlvs
@pytest.mark.parametrize("stem", README_CELLS)
def test_readme_example_matches(point_cells, tmp_path, stem):
    folder = point_cells / "readme" / "build"
    verdict = kitlvs.run(folder / f"{stem}.gds", folder / f"{stem}.spice", tmp_path, cell=README_CELLS[stem])
    assert verdict.match, f"{stem}: {verdict.words}; " + "; ".join(verdict.differences)


@pytest.mark.kitlvs
def test_lone_ring_has_nothing_to_compare(point_cells, tmp_path):
    # the deck finds no device on either side, so it writes no circuit cross-reference
    with pytest.raises(kitlvs.KitLvsError, match="no circuit cross-reference"):
        kitlvs.run(point_cells / "point_cli_guardring.gds", point_cells / "point_cli_guardring.spice", tmp_path)

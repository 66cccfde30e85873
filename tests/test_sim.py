"""floorbias.sim: numbers, figures and logs, netlist lines, corner decks and ngspice runs."""

import itertools
import shutil
from pathlib import Path

import pytest

from floorbias import sim

CASES = Path(__file__).parent / "cases"


# numbers and figures

def test_spice_numbers():
    assert sim.spice_number("18.93e-6") == pytest.approx(18.93e-6)
    assert sim.spice_number("0.3u") == pytest.approx(0.3e-6)
    assert sim.spice_number("10U") == pytest.approx(10e-6)
    assert sim.spice_number("2.2Meg") == pytest.approx(2.2e6)
    with pytest.raises(ValueError):
        sim.spice_number("10uu")


def test_op_log_gives_every_figure():
    figures = sim.read_figures((CASES / "study_op.log").read_text(), sim.OP_FIGURES)
    assert figures["iout"] == [1.00456, 1.00456, 0.995669, 0.995669]
    assert figures["iout_sink"] == [1.00456]
    assert figures["iout_source"] == [0.995669]
    assert figures["idd"] == [4.08309]


def test_op_log_without_idd_raises():
    with pytest.raises(ValueError, match="idd"):
        sim.read_figures((CASES / "study_op_no_idd.log").read_text(), sim.OP_FIGURES)


def test_garbled_number_raises():
    with pytest.raises(ValueError, match="garbled"):
        sim.read_figures((CASES / "study_op_garbled.log").read_text(), sim.OP_FIGURES)


def test_empty_value_raises():
    with pytest.raises(ValueError, match="garbled"):
        sim.read_figures("idd = \n", {"idd": 1})


def test_extra_figure_raises():
    text = (CASES / "study_op.log").read_text() + "iout = 1.0\n"
    with pytest.raises(ValueError, match="iout: expected 4"):
        sim.read_figures(text, sim.OP_FIGURES)


# run logs

def test_clean_log_and_source_stepping_pass():
    sim.check_log((CASES / "study_op.log").read_text())
    sim.check_log((CASES / "study_op_source_stepping.log").read_text())


def test_ngspice_error_fails_the_run():
    with pytest.raises(ValueError, match="no such vector"):
        sim.check_log("Error: no such vector i(viout)\n")


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small", "run simulation(s) aborted",
                                  "Warning: source stepping failed, no convergence"])
def test_every_failure_fails_the_log(line):
    with pytest.raises(ValueError, match=line.split()[-1]):
        sim.check_log((CASES / "study_op.log").read_text() + line + "\n")


# netlists

NETLIST = """** sch_path: iref.sch
**.subckt iref VDD VSS IOUT IBN1 IBP0 IBP1
XM1  NG NG   VSS VSS sg13_hv_nmos w=20u l=10u ng=2 m=1
XR1 RS R_MID1 VSS rppd w=0.5e-6 l=18.93e-6 m=1 b=0
**.ends
.subckt pulldown A B
XMPD1 A B B B sg13_hv_nmos w=0.3u l=10u ng=1 m=1
.ends
"""


def test_device_lines_of_one_subcircuit():
    assert sim.device_lines(NETLIST) == ["XM1 NG NG VSS VSS sg13_hv_nmos w=20u l=10u ng=2 m=1",
                                         "XR1 RS R_MID1 VSS rppd w=0.5e-6 l=18.93e-6 m=1 b=0"]
    assert sim.device_lines(NETLIST, cell="pulldown") == ["XMPD1 A B B B sg13_hv_nmos w=0.3u l=10u ng=1 m=1"]


def test_netlist_without_subckt_raises():
    with pytest.raises(ValueError, match="subckt"):
        sim.device_lines("XM1 NG NG VSS VSS sg13_hv_nmos w=1u l=1u\n")
    with pytest.raises(ValueError, match="subckt nocell"):
        sim.device_lines(NETLIST, cell="nocell")


def test_parse_device():
    device = sim.parse_device("XR1 RS R_MID1 VSS rppd W=0.5e-6 l=18.93e-6 m=1 b=0")
    assert device == {"name": "XR1", "nodes": ["RS", "R_MID1", "VSS"], "model": "rppd",
                      "parameters": {"w": "0.5e-6", "l": "18.93e-6", "m": "1", "b": "0"}}


@pytest.mark.parametrize("line", ["", "XM1", "XM1 w=1u l=1u"])
def test_device_line_without_model_raises(line):
    with pytest.raises(ValueError, match="no nodes or model"):
        sim.parse_device(line)


# corners

@pytest.mark.parametrize("process, passive, name", [("tt", "typ", "tt"), ("ss", "bcs", "ss_res_bcs"),
                                                    ("fs", "wcs", "fs_res_wcs")])
def test_corner_names(process, passive, name):
    assert sim.corner_name(process, passive) == name


def test_every_corner_has_its_own_name():
    names = {sim.corner_name(*pair) for pair in itertools.product(sim.PROCESSES, sim.PASSIVES)}
    assert len(names) == 15


@pytest.mark.parametrize("process, passive", [("tt", "nokit"), ("nokit", "typ"), ("typ", "tt"), ("tt", "")])
def test_corner_that_does_not_exist_raises(process, passive):
    with pytest.raises(ValueError, match="no kit corner"):
        sim.corner_name(process, passive)


TEMPLATE = """* op testbench
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3
.control
op
.endc
.end
"""


def test_corner_deck():
    deck = sim.corner_deck(TEMPLATE, "ss", "bcs", -40, 2.7)
    assert deck.splitlines()[1:7] == [".lib cornerMOShv.lib mos_ss", ".lib cornerRES.lib res_bcs",
                                      ".lib cornerCAP.lib cap_bcs", ".param vdd=2.7", ".temp -40", ".control"]
    assert "seed" not in deck and "mismatch" not in deck


def test_corner_deck_with_a_seed_takes_the_mismatch_sections():
    deck = sim.corner_deck(TEMPLATE, "tt", "typ", 27, 3.3, seed=7)
    assert deck.splitlines()[1:8] == [".lib cornerMOShv.lib mos_tt_mismatch", ".lib cornerRES.lib res_typ_mismatch",
                                      ".lib cornerCAP.lib cap_typ", ".param vdd=3.3", ".temp 27", ".option seed=7",
                                      ".control"]


@pytest.mark.parametrize("line", TEMPLATE.splitlines()[1:6])
def test_corner_deck_without_a_line_raises(line):
    with pytest.raises(ValueError, match="found 0"):
        sim.corner_deck(TEMPLATE.replace(line + "\n", ""), "ff", "wcs", 125, 3.6)


def test_substitute_needs_exactly_one_line():
    assert sim.substitute(TEMPLATE, r"^op$", "op\nprint all").count("print all") == 1
    with pytest.raises(ValueError, match="found 2"):
        sim.substitute(TEMPLATE + ".param vdd=3.3\n", r"^\.param vdd=\S+$", ".param vdd=3.6")


# environment

def test_kit_spiceinit_runs_one_thread():
    text = sim.kit_spiceinit()
    assert "osdi" in text
    assert text.endswith("\nset num_threads=1\n")


def test_missing_kit_spiceinit_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FileNotFoundError, match="nokit"):
        sim.kit_spiceinit()


def test_ngspice_environment(monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "4")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    environment = sim.ngspice_environment()
    assert (environment["OMP_NUM_THREADS"], environment["PDK"], environment["PDK_ROOT"]) == (
        "1", "ihp-sg13g2", "/opt/pdk")
    monkeypatch.setenv("PDK_ROOT", "/elsewhere")
    assert sim.ngspice_environment()["PDK_ROOT"] == "/elsewhere"


def test_ngspice_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        sim.ngspice(tmp_path / "run", "* empty\n.end\n", "set num_threads=1\n")


# ngspice

DIVIDER = """* divider
V1 a 0 2
R1 a b 1k
R2 b 0 1k
.control
op
let current = -i(v1)*1e6
let half = v(b)
{control}
.endc
.end
"""
OP_ECHO = "\n".join(["echo iout = $&half"] * 4 + ["echo iout_sink = $&half", "echo iout_source = $&half",
                                                  "echo idd = $&current"])


@pytest.fixture(scope="module")
def spiceinit():
    assert shutil.which("ngspice"), "needs ngspice"
    return sim.kit_spiceinit()


@pytest.mark.slow
def test_run_op_reads_the_op_figures(tmp_path, spiceinit):
    folder = tmp_path / "op"
    folder.mkdir()
    (folder / "stale.txt").write_text("from an earlier run\n")
    figures = sim.run_op(folder, DIVIDER.format(control=OP_ECHO), spiceinit)
    assert figures["iout"] == [pytest.approx(1.0)] * 4
    assert figures["idd"] == [pytest.approx(1000.0)]
    assert sorted(path.name for path in folder.iterdir()) == [".spiceinit", "bench.spice", "run.log"]
    assert "idd = 1000" in (folder / "run.log").read_text()


@pytest.mark.slow
def test_run_op_with_other_figures(tmp_path, spiceinit):
    figures = sim.run_op(tmp_path / "op", DIVIDER.format(control="echo idd = $&current"), spiceinit,
                         expected={"idd": 1})
    assert figures == {"idd": [pytest.approx(1000.0)]}


@pytest.mark.slow
def test_run_op_without_a_figure_raises(tmp_path, spiceinit):
    with pytest.raises(sim.RunError, match="iout: expected 4"):
        sim.run_op(tmp_path / "op", DIVIDER.format(control="echo idd = $&current"), spiceinit)


@pytest.mark.slow
def test_error_line_fails_the_run(tmp_path, spiceinit):
    with pytest.raises(sim.RunError, match='RHS "i\\(vnope\\)" invalid'):
        sim.ngspice(tmp_path / "op", DIVIDER.format(control="let broken = i(vnope)"), spiceinit)
    assert (tmp_path / "op" / "run.log").exists()


@pytest.mark.slow
def test_exit_code_fails_the_run(tmp_path, spiceinit):
    with pytest.raises(sim.RunError, match="exited with 3"):
        sim.ngspice(tmp_path / "op", DIVIDER.format(control="quit 3"), spiceinit)

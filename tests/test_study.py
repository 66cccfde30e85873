"""Measurement code of the unit-choice study and the R2 and R6 runs, without ngspice."""

import math
import shutil
import subprocess
from pathlib import Path

import pytest

import branches
import candidates
import segments
from floorbias.sim import check_log, device_lines

CASES = Path(__file__).parent / "cases"
COLUMNS = candidates.SWEEP_COLUMNS


# run logs

def test_transient_op_passes_and_is_counted(tmp_path):
    check_log((CASES / "study_op_transient.log").read_text())
    for run, case in (("line_op_tt_-40C", "study_op_transient.log"), ("op_tt", "study_op.log")):
        (tmp_path / run).mkdir()
        (tmp_path / run / "run.log").write_text((CASES / case).read_text())
    assert candidates.transient_op_runs(tmp_path) == ["line_op_tt_-40C"]


# line sensitivity

def test_sweep_table_and_formula():
    rows = candidates.read_sweep((CASES / "study_sweep.txt").read_text(), COLUMNS)
    supplies = [row[0] for row in rows]
    values = {output: candidates.line_sensitivity(supplies, [row[k + 1] for row in rows])
              for k, output in enumerate(candidates.OUTPUTS)}
    assert values["IOUT"] == pytest.approx(2.0)
    assert values["IBN1"] == pytest.approx(0.3 / 0.9)
    # not monotonic: the peak is inside the sweep
    assert values["IBP0"] == pytest.approx(0.4 / 0.9)
    assert values["IBP1"] == pytest.approx(1.4 / 0.9)
    assert candidates.worst(values) == ("IOUT", pytest.approx(2.0))


def test_sensitivity_divides_by_the_current_at_nominal_supply():
    # the mean of the sweep is 1.1, the current at 3.3 V is 1.0
    value = candidates.line_sensitivity([2.7, 3.3, 3.6], [1.0, 1.0, 1.3])
    assert value == pytest.approx(0.3 / 1.0 / 0.9 * 100)


def test_sensitivity_without_nominal_point_raises():
    with pytest.raises(ValueError, match="3.3 V"):
        candidates.line_sensitivity([2.7, 3.0, 3.6], [1.0, 1.0, 1.0])


def test_sensitivity_with_dead_output_raises():
    with pytest.raises(ValueError, match="not positive"):
        candidates.line_sensitivity([2.7, 3.3, 3.6], [0.0, 0.0, 0.0])


def test_sensitivity_with_unmatched_lists_raises():
    with pytest.raises(ValueError):
        candidates.line_sensitivity([2.7, 3.3, 3.6], [1.0, 1.0])


def test_garbled_sweep_raises():
    with pytest.raises(ValueError, match="garbled"):
        candidates.read_sweep((CASES / "study_sweep_garbled.txt").read_text(), COLUMNS)


def test_short_sweep_row_raises():
    with pytest.raises(ValueError, match="fields"):
        candidates.read_sweep((CASES / "study_sweep_short_row.txt").read_text(), COLUMNS)


def test_sweep_with_other_columns_raises():
    with pytest.raises(ValueError, match="header"):
        candidates.read_sweep((CASES / "study_sweep.txt").read_text(), COLUMNS[:3])


def test_empty_sweep_raises():
    with pytest.raises(ValueError):
        candidates.read_sweep("", COLUMNS)
    with pytest.raises(ValueError, match="no points"):
        candidates.read_sweep(" v-sweep " + " ".join(COLUMNS) + "\n", COLUMNS)


def sweeps():
    up = candidates.read_sweep((CASES / "study_sweep.txt").read_text(), COLUMNS)
    down = candidates.read_sweep((CASES / "study_sweep_down.txt").read_text(), COLUMNS)
    return up, down


def test_rising_and_falling_sweeps_agree():
    up, down = sweeps()
    assert candidates.sweep_disagreement(up, down) == 0.0


@pytest.mark.parametrize("shift, inside", [(0.99e-9, True), (1.01e-9, False), (-1.01e-9, False)])
def test_sweep_disagreement_just_past_tolerance(shift, inside):
    # 1.0e-9 A is 0.1 % of the 1 uA at 3.3 V; the first falling row is 3.6 V
    up, down = sweeps()
    down[0][3] += shift
    assert (candidates.sweep_disagreement(up, down) <= candidates.SWEEP_AGREEMENT) is inside
    down[0][3] -= shift
    up[0][3] += shift
    assert (candidates.sweep_disagreement(up, down) <= candidates.SWEEP_AGREEMENT) is inside


def test_sweeps_over_different_supplies_raise():
    up, down = sweeps()
    with pytest.raises(ValueError, match="different supplies"):
        candidates.sweep_disagreement(up, down[1:])


def test_sweep_off_the_grid_raises():
    up, down = sweeps()
    with pytest.raises(ValueError, match="expected"):
        candidates.on_grid(up, candidates.sweep_points(*candidates.SWEEP))
    with pytest.raises(ValueError, match="expected"):
        candidates.on_grid(down, [row[0] for row in up])
    assert candidates.on_grid(up, [2.7, 3.0, 3.3, 3.6]) == [2.7, 3.0, 3.3, 3.6]


def test_sweep_grid():
    points = candidates.sweep_points(*candidates.SWEEP)
    assert len(points) == 19
    assert points[12] == 3.3


# worst, lowest and centring

@pytest.mark.parametrize("values", [{"a": 1.2, "b": 2.5}, {"b": 2.5, "a": 1.2}])
def test_worst_in_both_orders(values):
    assert candidates.worst(values) == ("b", 2.5)


@pytest.mark.parametrize("values", [{"a": 1.2, "b": 2.5}, {"b": 2.5, "a": 1.2}])
def test_lowest_in_both_orders(values):
    assert candidates.lowest(values) == ("a", 1.2)


def test_worst_of_nothing_raises():
    with pytest.raises(ValueError):
        candidates.worst({})
    with pytest.raises(ValueError):
        candidates.lowest({})


@pytest.mark.parametrize("mean, inside", [(1.0049, True), (0.9951, True), (1.0051, False), (0.9949, False)])
def test_centring_tolerance(mean, inside):
    assert candidates.centred(mean) is inside


# mismatch

def test_sigma_over_mean():
    assert candidates.sigma_over_mean([0.98, 1.0, 1.02]) == pytest.approx(2.0)
    assert candidates.sigma_over_mean(value for value in (0.98, 1.0, 1.02)) == pytest.approx(2.0)


def test_sigma_over_mean_needs_two_samples():
    with pytest.raises(ValueError, match="two samples"):
        candidates.sigma_over_mean([1.0])


def test_sigma_over_mean_of_dead_outputs_raises():
    with pytest.raises(ValueError, match="not positive"):
        candidates.sigma_over_mean([0.0, 0.0, 0.0])


# candidate netlists

def test_stacked_units_follow_the_schematic():
    unit = candidates.CANDIDATES["C"]
    nmos = candidates.unit_lines("M1", "n", "NG", "NG", "VSS", unit)
    pmos = candidates.unit_lines("M4", "p", "PG", "PG", "VDD", unit)
    assert nmos == ["XM1A NG NG M1_MID VSS sg13_hv_nmos w=20u l=10u ng=2 m=1",
                    "XM1B M1_MID NG VSS VSS sg13_hv_nmos w=20u l=10u ng=2 m=1"]
    assert pmos == ["XM4A M4_MID PG VDD VDD sg13_hv_pmos w=20u l=10u ng=2 m=1",
                    "XM4B PG PG M4_MID VDD sg13_hv_pmos w=20u l=10u ng=2 m=1"]


def test_every_candidate_has_k_of_four_and_eight_segments():
    for unit in candidates.CANDIDATES.values():
        lines = candidates.core_lines(unit, 18.93)
        ratio = [line for line in lines if line.startswith("XM2_")]
        reference = [line for line in lines if line.startswith("XM1")]
        assert len(ratio) == 4 * len(reference) == 4 * unit.devices
        assert sum(line.startswith("XR") for line in lines) == 8


def test_levers_set_the_ratio_and_the_body_of_m2():
    for unit in candidates.LEVERS.values():
        lines = candidates.core_lines(unit, 18.93)
        ratio = [line.split() for line in lines if line.startswith("XM2_")]
        reference = [line for line in lines if line.startswith("XM1")]
        assert len(ratio) == unit.k * len(reference) == unit.k * unit.devices
        assert {fields[4] for fields in ratio} == ({"RS"} if unit.isolated else {"VSS"})
        others = [line.split() for line in lines if "sg13_hv_nmos" in line and not line.startswith("XM2_")]
        assert {fields[4] for fields in others} == {"VSS"}


SCHEMATIC = """** sch_path: iref.sch
**.subckt iref VDD VSS IOUT IBN1 IBP0 IBP1
XM4A M4_MID PG VDD VDD sg13_hv_pmos w=20u l=10u ng=2 m=1
XM4B PG PG M4_MID VDD sg13_hv_pmos w=20u l=10u ng=2 m=1
XM5A IOUT NG M5_MID VSS sg13_hv_nmos w=20u l=10u ng=2 m=1
XR1 RS R_MID1 VSS rppd w=0.5e-6 l=18.93e-6 m=1 b=0
XR2 R_MID1 VSS VSS rppd w=0.5e-6 l=18.93e-6 m=1 b=0
XMS1 SN PG VDD VDD sg13_hv_pmos w=10u l=10u ng=1 m=1
XMS2 NG SN VDD VDD sg13_hv_pmos w=4u l=1u ng=1 m=1
XMPD1 SN VDD MPD_MID1 VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XMPD2 MPD_MID1 VDD VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
**.ends
"""


def test_startup_is_everything_outside_the_core():
    lines = device_lines(SCHEMATIC)
    names = [line.split()[0] for line in candidates.startup_lines(lines)]
    assert names == ["XMS1", "XMS2", "XMPD1", "XMPD2"]
    groups = candidates.startup_groups(candidates.startup_lines(lines))
    assert [(group["name"], group["stack"]) for group in groups] == [
        ("XMS1", 1), ("XMS2", 1), ("XMPD1..XMPD2", 2)]
    assert candidates.segment_length(lines) == pytest.approx(18.93)


def test_unequal_segments_raise():
    lines = device_lines(SCHEMATIC.replace("R_MID1 VSS VSS rppd w=0.5e-6 l=18.93e-6",
                                           "R_MID1 VSS VSS rppd w=0.5e-6 l=18.94e-6"))
    with pytest.raises(ValueError, match="equal"):
        candidates.segment_length(lines)


def test_spice_equal_reads_numbers():
    assert candidates.spice_equal("XR1 RS A VSS rppd w=0.5e-6 l=18.93e-6", "XR1 RS A VSS rppd w=0.5u l=18.93u")
    assert not candidates.spice_equal("XR1 RS A VSS rppd w=0.5e-6", "XR1 RS B VSS rppd w=0.5e-6")
    assert not candidates.spice_equal("XR1 RS A VSS rppd w=0.5e-6", "XR1 RS A VSS rppd w=0.6e-6")


# netlisted by xschem from iref.sch and pulldown.sch, the pull-down chain cut to three devices
XSCHEM = """** sch_path: iref.sch
.subckt iref VDD VSS IOUT IBN1 IBP0 IBP1
*.PININFO VDD:B VSS:B IOUT:O IBN1:O IBP0:O IBP1:O
XPD SN VDD VSS pulldown
XMC1 VSS SN VSS VSS sg13_hv_nmos w=10u l=10u ng=1 m=1
XMC2 VSS SN VSS VSS sg13_hv_nmos w=10u l=10u ng=1 m=1
XMS2 NG SN VDD VDD sg13_hv_pmos w=4u l=1u ng=1 m=1
XMS1 SN PG VDD VDD sg13_hv_pmos w=10u l=10u ng=1 m=1
XM3A net1 PG VDD VDD sg13_hv_pmos w=20u l=10u ng=2 m=1
XM3B NG PG net1 VDD sg13_hv_pmos w=20u l=10u ng=2 m=1
XM4A net2 PG VDD VDD sg13_hv_pmos w=20u l=10u ng=2 m=1
XM4B PG PG net2 VDD sg13_hv_pmos w=20u l=10u ng=2 m=1
XM1A NG NG net3 VSS sg13_hv_nmos w=20u l=10u ng=2 m=1
XM1B net3 NG VSS VSS sg13_hv_nmos w=20u l=10u ng=2 m=1
XM2_1A PG NG net4 VSS sg13_hv_nmos w=20u l=10u ng=2 m=1
XM2_1B net4 NG RS VSS sg13_hv_nmos w=20u l=10u ng=2 m=1
XM2_2A PG NG net5 VSS sg13_hv_nmos w=20u l=10u ng=2 m=1
XM2_2B net5 NG RS VSS sg13_hv_nmos w=20u l=10u ng=2 m=1
XM2_3A PG NG net6 VSS sg13_hv_nmos w=20u l=10u ng=2 m=1
XM2_3B net6 NG RS VSS sg13_hv_nmos w=20u l=10u ng=2 m=1
XM2_4A PG NG net7 VSS sg13_hv_nmos w=20u l=10u ng=2 m=1
XM2_4B net7 NG RS VSS sg13_hv_nmos w=20u l=10u ng=2 m=1
XR1 RS net8 VSS rppd w=0.5e-6 l=18.93e-6 m=1 b=0
XR2 net8 net9 VSS rppd w=0.5e-6 l=18.93e-6 m=1 b=0
XR3 net9 net10 VSS rppd w=0.5e-6 l=18.93e-6 m=1 b=0
XR4 net10 net11 VSS rppd w=0.5e-6 l=18.93e-6 m=1 b=0
XR5 net11 net12 VSS rppd w=0.5e-6 l=18.93e-6 m=1 b=0
XR6 net12 net13 VSS rppd w=0.5e-6 l=18.93e-6 m=1 b=0
XR7 net13 net14 VSS rppd w=0.5e-6 l=18.93e-6 m=1 b=0
XR8 net14 VSS VSS rppd w=0.5e-6 l=18.93e-6 m=1 b=0
XM5A IOUT NG net15 VSS sg13_hv_nmos w=20u l=10u ng=2 m=1
XM5B net15 NG VSS VSS sg13_hv_nmos w=20u l=10u ng=2 m=1
XM6A IBN1 NG net16 VSS sg13_hv_nmos w=20u l=10u ng=2 m=1
XM6B net16 NG VSS VSS sg13_hv_nmos w=20u l=10u ng=2 m=1
XM8A net17 PG VDD VDD sg13_hv_pmos w=20u l=10u ng=2 m=1
XM8B IBP1 PG net17 VDD sg13_hv_pmos w=20u l=10u ng=2 m=1
XM7A net18 PG VDD VDD sg13_hv_pmos w=20u l=10u ng=2 m=1
XM7B IBP0 PG net18 VDD sg13_hv_pmos w=20u l=10u ng=2 m=1
.ends

* expanding   symbol:  designs/iref/pulldown.sym # of pins=3
.subckt pulldown SN G VSS
*.PININFO SN:B G:I VSS:B
XMPD1 SN G net1 VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XMPD2 net1 G net2 VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
XMPD3 net2 G VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1
.ends
"""
UNIT_C = candidates.CANDIDATES["C"]


def xschem_core_differences(netlist=XSCHEM, unit=UNIT_C):
    return candidates.core_differences(netlist, device_lines(netlist), candidates.core_lines(unit, 18.93))


def test_candidate_deck_holds_the_pulldown():
    startup = candidates.startup_lines(device_lines(XSCHEM))
    inner = candidates.definitions(XSCHEM, startup)
    block = candidates.subckt(UNIT_C, 18.93, startup, inner)
    assert "XPD SN VDD VSS pulldown" in block.splitlines()
    assert candidates.subckt_ports(block, "pulldown") == ["SN", "G", "VSS"]
    assert device_lines(block, "pulldown") == device_lines(XSCHEM, "pulldown")
    assert block.splitlines()[-1] == ".ends"


def test_pulldown_without_definition_raises():
    without = XSCHEM.split("* expanding")[0]
    with pytest.raises(ValueError, match="no definition of subckt pulldown"):
        candidates.definitions(without, candidates.startup_lines(device_lines(without)))
    with pytest.raises(ValueError, match="no .ends"):
        candidates.subckt_definition(XSCHEM.removesuffix(".ends\n"), "pulldown")


def test_pulldown_is_drawn_as_one_stack():
    startup = candidates.flatten(XSCHEM, candidates.startup_lines(device_lines(XSCHEM)))
    assert startup[:2] == ["XPD.XMPD1 SN VDD XPD.net1 VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1",
                           "XPD.XMPD2 XPD.net1 VDD XPD.net2 VSS sg13_hv_nmos w=0.3u l=10u ng=1 m=1"]
    groups = candidates.startup_groups(startup)
    assert [(group["name"], group["stack"]) for group in groups] == [
        ("XPD.XMPD1..XPD.XMPD3", 3), ("XMC1", 1), ("XMC2", 1), ("XMS2", 1), ("XMS1", 1)]


def test_template_matches_the_xschem_core():
    assert xschem_core_differences() == []


def test_template_matches_whatever_xschem_calls_the_inner_nets():
    renamed = XSCHEM.replace("net1 ", "inner_a ").replace("net8 ", "inner_b ")
    assert xschem_core_differences(renamed) == []


@pytest.mark.parametrize("old, new, device", [
    ("XM5B net15 NG VSS VSS sg13_hv_nmos w=20u", "XM5B net15 NG VSS VSS sg13_hv_nmos w=10u", "XM5B"),
    ("XM2_1B net4 NG RS", "XM2_1B net5 NG RS", "XM2_1B"),
    ("XM7A net18 PG VDD", "XM7A net18 NG VDD", "XM7A"),
    ("XR3 net9 net10 VSS rppd w=0.5e-6 l=18.93e-6", "XR3 net9 net10 VSS rppd w=0.5e-6 l=18.94e-6", "XR3"),
    ("XM8B IBP1 PG net17 VDD sg13_hv_pmos w=20u l=10u ng=2 m=1\n", "", "XM8B"),
])
def test_changed_core_device_fails_the_template(old, new, device):
    assert XSCHEM.count(old) == 1
    differences = xschem_core_differences(XSCHEM.replace(old, new))
    assert differences and all(device in difference for difference in differences)


def test_other_unit_fails_the_template_both_ways():
    assert xschem_core_differences(unit=candidates.CANDIDATES["B"])
    flat = "\n".join([".subckt iref VDD VSS IOUT IBN1 IBP0 IBP1"]
                     + candidates.core_lines(candidates.CANDIDATES["B"], 18.93)
                     + ["XMS1 SN PG VDD VDD sg13_hv_pmos w=10u l=10u ng=1 m=1", ".ends"])
    assert candidates.core_differences(flat, device_lines(flat), candidates.core_lines(UNIT_C, 18.93))
    assert candidates.core_differences(flat, device_lines(flat),
                                       candidates.core_lines(candidates.CANDIDATES["B"], 18.93)) == []


def test_schematic_candidate_follows_the_unit():
    second_pass = XSCHEM.replace("w=20u l=10u ng=2", "w=10u l=10u ng=1")
    for netlist, name in ((XSCHEM, "C"), (second_pass, "D")):
        assert candidates.schematic_candidate(netlist, device_lines(netlist), 18.93, "iref.spice") == name


def test_schematic_candidate_names_the_nearest_when_none_matches():
    changed = XSCHEM.replace("XM1B net3 NG VSS VSS sg13_hv_nmos w=20u", "XM1B net3 NG VSS VSS sg13_hv_nmos w=30u")
    with pytest.raises(ValueError, match="no candidate matches.*candidate C template differs.*XM1B"):
        candidates.schematic_candidate(changed, device_lines(changed), 18.93, "iref.spice")


def test_reordered_ports_fail_the_template():
    differences = xschem_core_differences(XSCHEM.replace("IOUT IBN1 IBP0 IBP1", "IBN1 IOUT IBP0 IBP1", 1))
    assert differences == ["ports VDD VSS IBN1 IOUT IBP0 IBP1, not VDD VSS IOUT IBN1 IBP0 IBP1"]


def test_study_stops_on_a_changed_core(tmp_path, capsys):
    netlist = tmp_path / "iref.spice"
    netlist.write_text(XSCHEM.replace("XM1B net3 NG VSS VSS sg13_hv_nmos w=20u",
                                      "XM1B net3 NG VSS VSS sg13_hv_nmos w=30u"))
    assert candidates.main(["--netlist", str(netlist), "--out", str(tmp_path / "study")]) == 1
    assert "candidate C template differs" in capsys.readouterr().err
    assert list((tmp_path / "study").iterdir()) == []


# the rppd segments followed by an rsil section at the VSS end, as iref.sch has it from b82d726
XSCHEM_RSIL = XSCHEM.replace(
    "XR8 net14 VSS VSS rppd w=0.5e-6 l=18.93e-6 m=1 b=0",
    "XR8 net14 RSIL VSS rppd w=0.5e-6 l=18.93e-6 m=1 b=0\n"
    "XR9 RSIL net19 VSS rsil w=0.5e-6 l=37.7e-6 m=1 b=0\n"
    "XR10 net19 VSS VSS rsil w=0.5e-6 l=37.7e-6 m=1 b=0")


def test_rsil_section_is_the_tail_of_rs():
    lines = device_lines(XSCHEM_RSIL)
    assert candidates.segment_length(lines) == pytest.approx(18.93)
    tail = candidates.rs_tail(lines)
    assert [line.split()[0] for line in tail] == ["XR9", "XR10"]
    assert candidates.rs_tail(device_lines(XSCHEM)) == []


def test_rs_lines_carry_the_tail_as_drawn():
    rs = candidates.rs_lines(20.5, candidates.rs_tail(device_lines(XSCHEM_RSIL)))
    assert len(rs) == 10
    assert rs[7] == "XR8 R_MID7 R_MID8 VSS rppd w=0.5e-6 l=20.50e-6 m=1 b=0"
    assert rs[8:] == ["XR9 R_MID8 R_MID9 VSS rsil w=0.5e-6 l=37.7e-6 m=1 b=0",
                      "XR10 R_MID9 VSS VSS rsil w=0.5e-6 l=37.7e-6 m=1 b=0"]
    assert candidates.rs_lines(20.5) == candidates.rs_lines(20.5, ())


def test_schematic_candidate_with_an_rsil_section():
    lines = device_lines(XSCHEM_RSIL)
    tail = candidates.rs_tail(lines)
    assert candidates.schematic_candidate(XSCHEM_RSIL, lines, 18.93, "iref.spice", tail) == "C"
    with pytest.raises(ValueError, match="XR10 only in the schematic"):
        candidates.schematic_candidate(XSCHEM_RSIL, lines, 18.93, "iref.spice")
    longer = XSCHEM_RSIL.replace("XR10 net19 VSS VSS rsil w=0.5e-6 l=37.7e-6",
                                 "XR10 net19 VSS VSS rsil w=0.5e-6 l=38e-6")
    assert candidates.core_differences(longer, device_lines(longer),
                                       candidates.core_lines(UNIT_C, 18.93, tail)) != []


# R2

def test_r2_sum_just_inside_and_just_past():
    assert branches.compare(5.0, 4.951, 5.0)["sum_ok"]
    assert not branches.compare(5.0, 4.95, 5.0)["sum_ok"]
    assert branches.compare(4.951, 5.0, 4.951)["sum_ok"]
    assert not branches.compare(4.949, 5.0, 4.949)["sum_ok"]


def test_r2_load_change_just_inside_and_just_past():
    assert branches.compare(5.0, 5.0, 5.0495)["load_ok"]
    assert not branches.compare(5.0, 5.0, 5.0505)["load_ok"]
    assert branches.compare(5.0, 5.0, 4.9505)["load_ok"]
    assert not branches.compare(5.0, 5.0, 4.9495)["load_ok"]


def test_r2_figures():
    verdict = branches.compare(5.05, 5.0, 4.04)
    assert verdict["difference"] == pytest.approx(1.0)
    assert verdict["change"] == pytest.approx(-20.0)
    assert not verdict["load_ok"]


@pytest.mark.parametrize("idd, branch_sum, idd_open", [
    (0.0, 5.0, 5.0), (5.0, 0.0, 5.0), (5.0, 5.0, -1.0), (math.nan, 5.0, 5.0)])
def test_r2_with_missing_current_raises(idd, branch_sum, idd_open):
    with pytest.raises(ValueError):
        branches.compare(idd, branch_sum, idd_open)


def test_r2_branches_are_the_devices_on_vdd():
    found = branches.supply_branches(device_lines(SCHEMATIC))
    # XMPD1 has only its gate on VDD and draws no branch current
    assert [device["name"] for device in found] == ["XM4A", "XMS1", "XMS2"]


BENCH = """* op bench
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=3.3
.temp 27
Viout SNKRET IOUT 0
.control
op
let sink = i(viout)*1e6
let source = i(vibp0)*1e6
echo iout = $&sink
echo iout_sink = $&sink
echo iout_source = $&source
.endc
.subckt iref VDD VSS IOUT IBN1 IBP0 IBP1
XM4A M4_MID PG VDD VDD sg13_hv_pmos w=20u l=10u ng=2 m=1
.ends
"""


def test_r2_deck_without_iout_load():
    found = branches.supply_branches(device_lines(BENCH))
    deck = branches.make_deck(BENCH, found, iout_load=False)
    assert "Viout" not in deck and "i(viout)" not in deck and "$&sink" not in deck
    assert ".lib cornerMOShv.lib mos_ss" in deck and ".temp 125" in deck and ".param vdd=3.6" in deck
    assert "@n.x1.xm4a.nsg13_hv_pmos[ids]" in deck


def test_r2_deck_without_temp_line_gets_one():
    deck = branches.make_deck(BENCH.replace(".temp 27\n", ""), [])
    assert deck.count(".temp 125\n.control") == 1


def test_r2_deck_with_temperature_option_raises():
    with pytest.raises(ValueError, match="option"):
        branches.set_temperature(BENCH.replace(".temp 27", ".option temp=27"), 125)


def test_r6_deck_must_be_nominal():
    segments.nominal(BENCH)
    segments.nominal(BENCH.replace(".temp 27\n", ""))
    for wrong in (BENCH.replace(".temp 27", ".temp 125"), BENCH.replace("vdd=3.3", "vdd=3.6"),
                  BENCH.replace("res_typ", "res_bcs"), BENCH.replace(".temp 27", ".option temp=-40")):
        with pytest.raises(ValueError):
            segments.nominal(wrong)


def test_r2_deck_at_another_corner_raises():
    with pytest.raises(ValueError, match="mos_tt"):
        branches.make_deck(BENCH.replace("mos_tt", "mos_ff"), [])


# R6

def test_one_resistor_of_the_summed_length():
    deck, count, total = segments.single_resistor(SCHEMATIC.replace("**.subckt", ".subckt").replace("**.ends", ".ends"))
    assert count == 2
    assert total == pytest.approx(2 * 18.93e-6)
    lines = [line for line in deck.splitlines() if line.startswith("XR")]
    assert lines == ["XR1 RS VSS VSS rppd w=5e-07 l=3.786e-05 m=1 b=0"]


def test_broken_chain_raises():
    broken = SCHEMATIC.replace("XR2 R_MID1 VSS", "XR2 R_MID2 VSS")
    with pytest.raises(ValueError, match="series"):
        segments.single_resistor(broken)


# Rs as iref.sch has it from b82d726: rppd segments, then an rsil section at the VSS end
RSIL_SCHEMATIC = SCHEMATIC.replace("**.subckt", ".subckt").replace("**.ends", ".ends").replace(
    "XR2 R_MID1 VSS VSS rppd w=0.5e-6 l=18.93e-6 m=1 b=0",
    "XR2 R_MID1 RSIL VSS rppd w=0.5e-6 l=18.93e-6 m=1 b=0\n"
    "XR3 RSIL R_MID2 VSS rsil w=0.5e-6 l=37.7e-6 m=1 b=0\n"
    "XR4 R_MID2 VSS VSS rsil w=0.5e-6 l=37.7e-6 m=1 b=0")


def test_one_resistor_keeps_the_rsil_section():
    deck, count, total = segments.single_resistor(RSIL_SCHEMATIC)
    assert count == 2
    assert total == pytest.approx(2 * 18.93e-6)
    lines = [line for line in deck.splitlines() if line.startswith("XR")]
    assert lines == ["XR1 RS RSIL VSS rppd w=5e-07 l=3.786e-05 m=1 b=0",
                     "XR3 RSIL R_MID2 VSS rsil w=0.5e-6 l=37.7e-6 m=1 b=0",
                     "XR4 R_MID2 VSS VSS rsil w=0.5e-6 l=37.7e-6 m=1 b=0"]


def test_chain_that_leads_nowhere_raises():
    cut = "\n".join(line for line in RSIL_SCHEMATIC.splitlines() if not line.startswith(("XR3 ", "XR4 ")))
    with pytest.raises(ValueError, match="end at RSIL"):
        segments.single_resistor(cut)


def test_change_of_outputs():
    assert segments.change(1.018, 1.0) == pytest.approx(1.8)
    with pytest.raises(ValueError):
        segments.change(1.0, 0.0)


# R7

def schematic_branches():
    return branches.supply_branches(device_lines((CASES / "branches_iref.spice").read_text()))


def case_row(corner):
    found = schematic_branches()
    loaded = branches.read_run((CASES / f"branches_{corner}.log").read_text(), found)
    opened = branches.read_run((CASES / f"branches_{corner}_iout_open.log").read_text(), found)
    return branches.corner_row(loaded, opened, found)


def test_r7_branches_of_the_schematic():
    found = schematic_branches()
    assert [device["name"] for device in found] == ["XMS2", "XMS1", "XM3A", "XM4A", "XM8A", "XM7A"]
    assert [branches.label(device) for device in branches.table_order(found)] == [
        "M4", "M3", "IBP0", "IBP1", "start-up copy", "injector"]


# the injector as a stack of three, as iref.sch has it from afb3d15
STACKED_INJECTOR = """.subckt iref VDD VSS IOUT IBN1 IBP0 IBP1
XMS2A net1 SN VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMS2B net2 SN net1 VDD sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMS2C NG SN net2 VDD sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMS1 SN PG VDD VDD sg13_hv_pmos w=20u l=5u ng=2 m=1
XM3A net3 PG VDD VDD sg13_hv_pmos w=10u l=10u ng=1 m=1
XM3B NG PG net3 VDD sg13_hv_pmos w=10u l=10u ng=1 m=1
XM4A net4 PG VDD VDD sg13_hv_pmos w=10u l=10u ng=1 m=1
XM8A net19 PG VDD VDD sg13_hv_pmos w=10u l=10u ng=1 m=1
XM7A net20 PG VDD VDD sg13_hv_pmos w=10u l=10u ng=1 m=1
.ends
"""


def test_r7_top_of_the_injector_stack_is_its_branch():
    found = branches.supply_branches(device_lines(STACKED_INJECTOR))
    assert [device["name"] for device in found] == ["XMS2A", "XMS1", "XM3A", "XM4A", "XM8A", "XM7A"]
    ordered = branches.table_order(found)
    assert [branches.label(device) for device in ordered] == [
        "M4", "M3", "IBP0", "IBP1", "start-up copy", "injector"]
    assert ordered[-1]["name"] == "XMS2A"
    header = branches.corner_table({}, found)[0]
    assert "injector" in header and "XMS2" not in header


def test_r7_run_log_gives_idd_and_every_branch():
    figures = branches.read_run((CASES / "branches_ss_res_bcs.log").read_text(), schematic_branches())
    assert figures == {"idd": 6.00231, "branch_xms2": 1.94211e-05, "branch_xms1": 0.0798015,
                       "branch_xm3a": 1.48104, "branch_xm4a": 1.47916, "branch_xm8a": 1.48087,
                       "branch_xm7a": 1.48087}


@pytest.mark.parametrize("case, message", [
    ("branches_garbled.log", "garbled"), ("branches_no_branch.log", "branch_xm8a")])
def test_r7_garbled_or_short_run_log_raises(case, message):
    with pytest.raises(ValueError, match=message):
        branches.read_run((CASES / case).read_text(), schematic_branches())


def test_r7_empty_run_log_raises():
    with pytest.raises(ValueError, match="idd"):
        branches.read_run("", schematic_branches())


def test_r7_row_and_table():
    rows = {"tt": case_row("tt"), "ss_res_bcs": case_row("ss_res_bcs")}
    branch_sum = 1.94211e-05 + 0.0798015 + 1.48104 + 1.47916 + 1.48087 + 1.48087
    assert rows["ss_res_bcs"]["sum"] == pytest.approx(branch_sum)
    assert rows["ss_res_bcs"]["difference"] == pytest.approx((6.00231 / branch_sum - 1) * 100)
    assert rows["tt"]["change"] == 0.0

    lines = branches.corner_table(rows, schematic_branches())
    assert lines[0].split()[:6] == ["corner", "M4", "M3", "IBP0", "IBP1", "start-up"]
    assert lines[1].split() == ["tt", "1.2430", "1.2447", "1.2446", "1.2446", "0.0881", "4.38e-05",
                                "5.0649", "5.0656", "+0.01", "yes", "+0.00"]
    assert lines[2].split()[0] == "ss_res_bcs" and lines[2].split()[-5:] == [
        "6.0018", "6.0023", "+0.01", "yes", "+0.00"]


def synthetic_row(idd, idd_open, branch_sum=5.0):
    found = schematic_branches()
    loaded = {branches.figure_name(device): branch_sum / len(found) for device in found}
    return branches.corner_row({**loaded, "idd": idd}, {**loaded, "idd": idd_open}, found)


@pytest.mark.parametrize("idd, inside", [(5.0495, True), (5.0505, False), (4.9505, True), (4.9495, False)])
def test_r7_one_percent_just_inside_and_just_past(idd, inside):
    row = synthetic_row(idd, idd)
    assert row["sum_ok"] is inside
    assert branches.corner_table({"tt": row}, schematic_branches())[1].split()[-2] == ("yes" if inside else "no")


def test_r7_row_without_current_raises():
    with pytest.raises(ValueError):
        synthetic_row(0.0, 5.0)


@pytest.mark.parametrize("order", [("ss_res_bcs", "ff"), ("ff", "ss_res_bcs")])
def test_r7_worst_corners_in_both_orders(order):
    # ss_res_bcs has the higher idd, ff the larger difference and load change, both negative
    made = {"ss_res_bcs": synthetic_row(6.02, 6.03, branch_sum=6.0), "ff": synthetic_row(4.95, 4.90)}
    picks = branches.worst_corners({corner: made[corner] for corner in order})
    assert picks["idd"] == ("ss_res_bcs", 6.02)
    assert picks["difference"][0] == "ff" and picks["difference"][1] == pytest.approx(-1.0)
    assert picks["change"][0] == "ff" and picks["change"][1] == pytest.approx(-100 * 0.05 / 4.95)


def test_r7_worst_of_no_corners_raises():
    with pytest.raises(ValueError):
        branches.worst_corners({})


def test_r7_corners_are_those_of_the_specification():
    import tomllib
    limits = tomllib.loads((Path(__file__).resolve().parents[1] / "signoff" / "iref.limits.toml").read_text())
    specified = {corner["name"]: {"mos": f"mos_{corner['process']}", "res": f"res_{corner['res']}",
                                  "cap": f"cap_{corner['cap']}"} for corner in limits["corner"]}
    corners = branches.all_corners()
    assert list(corners) == list(specified) and corners == specified


def test_r7_deck_at_a_corner():
    deck = branches.make_deck(BENCH, [], corner=branches.all_corners()["fs_res_wcs"])
    for line in (".lib cornerMOShv.lib mos_fs", ".lib cornerRES.lib res_wcs", ".lib cornerCAP.lib cap_wcs",
                 ".temp 125", ".param vdd=3.6"):
        assert line in deck.splitlines()


def test_r7_report_counts_a_miss(tmp_path, capsys):
    rows = {"tt": synthetic_row(5.0, 5.0), "ff": synthetic_row(5.06, 5.06)}
    assert branches.report_all(rows, schematic_branches(), tmp_path, "op.spice") == 2
    assert "at 1 of 2 corners" in capsys.readouterr().out
    rows["ff"] = synthetic_row(5.04, 5.04)
    assert branches.report_all(rows, schematic_branches(), tmp_path, "op.spice") == 0


# drift attempts

@pytest.mark.parametrize("name, units, length", [("drift_k2", 2, "13.41"), ("drift_k8", 8, "32.5")])
def test_drift_attempt_applies_to_the_checkout(tmp_path, name, units, length):
    root = Path(__file__).parent.parent
    patch = root / "designs" / "iref" / "study" / "attempts" / f"{name}.patch"
    for part in ("designs/iref/iref.sch", "designs/iref/layout.py"):
        (tmp_path / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(root / part, tmp_path / part)
    subprocess.run(["git", "apply", "--unsafe-paths", "--directory=.", str(patch)], cwd=tmp_path, check=True,
                   capture_output=True)
    layout = (tmp_path / "designs/iref/layout.py").read_text()
    assert f'"M2": {units},' in layout and f'"l": {length},' in layout
    schematic = (tmp_path / "designs/iref/iref.sch").read_text()
    assert schematic.count("name=M2_") == 2 * units

"""Measurement code of the unit-choice study and the R2 and R6 runs, without ngspice."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "designs" / "iref" / "study"))

import branches  # noqa: E402
import candidates  # noqa: E402
import segments  # noqa: E402

CASES = Path(__file__).parent / "cases"
COLUMNS = candidates.SWEEP_COLUMNS


# figure parser

def test_op_log_gives_every_figure():
    figures = candidates.read_figures((CASES / "study_op.log").read_text(), candidates.OP_FIGURES)
    assert figures["iout"] == [1.00456, 1.00456, 0.995669, 0.995669]
    assert figures["iout_sink"] == [1.00456]
    assert figures["iout_source"] == [0.995669]
    assert figures["idd"] == [4.08309]


def test_op_log_without_idd_raises():
    with pytest.raises(ValueError, match="idd"):
        candidates.read_figures((CASES / "study_op_no_idd.log").read_text(), candidates.OP_FIGURES)


def test_garbled_number_raises():
    with pytest.raises(ValueError, match="garbled"):
        candidates.read_figures((CASES / "study_op_garbled.log").read_text(), candidates.OP_FIGURES)


def test_empty_value_raises():
    with pytest.raises(ValueError, match="garbled"):
        candidates.read_figures("idd = \n", {"idd": 1})


def test_extra_figure_raises():
    text = (CASES / "study_op.log").read_text() + "iout = 1.0\n"
    with pytest.raises(ValueError, match="iout: expected 4"):
        candidates.read_figures(text, candidates.OP_FIGURES)


def test_clean_log_and_source_stepping_pass():
    candidates.check_log((CASES / "study_op.log").read_text())
    candidates.check_log((CASES / "study_op_source_stepping.log").read_text())


def test_transient_op_passes_and_is_counted(tmp_path):
    candidates.check_log((CASES / "study_op_transient.log").read_text())
    for run, case in (("line_op_tt_-40C", "study_op_transient.log"), ("op_tt", "study_op.log")):
        (tmp_path / run).mkdir()
        (tmp_path / run / "run.log").write_text((CASES / case).read_text())
    assert candidates.transient_op_runs(tmp_path) == ["line_op_tt_-40C"]


def test_ngspice_error_fails_the_run():
    with pytest.raises(ValueError, match="no such vector"):
        candidates.check_log("Error: no such vector i(viout)\n")


def test_spice_numbers():
    assert candidates.spice_number("18.93e-6") == pytest.approx(18.93e-6)
    assert candidates.spice_number("0.3u") == pytest.approx(0.3e-6)
    assert candidates.spice_number("10U") == pytest.approx(10e-6)
    with pytest.raises(ValueError):
        candidates.spice_number("10uu")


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
    lines = candidates.device_lines(SCHEMATIC)
    names = [line.split()[0] for line in candidates.startup_lines(lines)]
    assert names == ["XMS1", "XMS2", "XMPD1", "XMPD2"]
    groups = candidates.startup_groups(candidates.startup_lines(lines))
    assert [(group["name"], group["stack"]) for group in groups] == [
        ("XMS1", 1), ("XMS2", 1), ("XMPD1..XMPD2", 2)]
    assert candidates.segment_length(lines) == pytest.approx(18.93)


def test_netlist_without_subckt_raises():
    with pytest.raises(ValueError, match="subckt"):
        candidates.device_lines("XM1 NG NG VSS VSS sg13_hv_nmos w=1u l=1u\n")


def test_unequal_segments_raise():
    lines = candidates.device_lines(SCHEMATIC.replace("R_MID1 VSS VSS rppd w=0.5e-6 l=18.93e-6",
                                                      "R_MID1 VSS VSS rppd w=0.5e-6 l=18.94e-6"))
    with pytest.raises(ValueError, match="equal"):
        candidates.segment_length(lines)


def test_spice_equal_reads_numbers():
    assert candidates.spice_equal("XR1 RS A VSS rppd w=0.5e-6 l=18.93e-6", "XR1 RS A VSS rppd w=0.5u l=18.93u")
    assert not candidates.spice_equal("XR1 RS A VSS rppd w=0.5e-6", "XR1 RS B VSS rppd w=0.5e-6")
    assert not candidates.spice_equal("XR1 RS A VSS rppd w=0.5e-6", "XR1 RS A VSS rppd w=0.6e-6")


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
    found = branches.supply_branches(candidates.device_lines(SCHEMATIC))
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
    found = branches.supply_branches(candidates.device_lines(BENCH))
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


def test_change_of_outputs():
    assert segments.change(1.018, 1.0) == pytest.approx(1.8)
    with pytest.raises(ValueError):
        segments.change(1.0, 0.0)

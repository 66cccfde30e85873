"""The Eq. 2.18 sizing script: op-point file, the forms of the loop and the checks."""

import dataclasses
import math
import shutil
from pathlib import Path

import pytest

import sizing
from floorbias.sim import kit_spiceinit

ROOT = Path(__file__).resolve().parents[1]

CASES = Path(__file__).parent / "cases"


def state(name):
    return sizing.loop(sizing.read_op_points(CASES / f"sizing_op_{name}.txt"))


# op-point file

def test_op_file_reads_back():
    points = sizing.read_op_points(CASES / "sizing_op_tt.txt")
    assert points["xm1b"]["vth"] == pytest.approx(0.5582116372)
    assert points["xm2_4b"]["ids"] == pytest.approx(2.485e-7, rel=1e-3)
    assert points["node"]["rs"] == pytest.approx(0.0775616, rel=1e-6)
    assert points["out"]["ibp1"] == pytest.approx(0.99567e-6, rel=1e-5)
    assert set(points) == set(sizing.required())


def test_missing_op_file_raises():
    with pytest.raises(ValueError, match="op-point file missing"):
        sizing.read_op_points(CASES / "sizing_op_absent.txt")


def test_garbled_op_file_raises():
    with pytest.raises(ValueError, match="line 66: garbled number '5.8146O199416e-01' for xm2_3b_vth"):
        sizing.read_op_points(CASES / "sizing_op_garbled.txt")


def test_op_file_without_a_quantity_raises():
    with pytest.raises(ValueError, match="no vth of xm2_3b"):
        sizing.read_op_points(CASES / "sizing_op_no_vth.txt")


@pytest.mark.parametrize("line, message", [
    ("xm1b_vth 0.55", "not a"), ("xm1b_vth = ", "garbled"), ("xm1b_vth = nan", "garbled"),
    ("xm1b_vth = 0.55\nxm1b_vth = 0.56", "twice")])
def test_bad_lines_raise(tmp_path, line, message):
    path = tmp_path / "op.txt"
    path.write_text(line + "\n")
    with pytest.raises(ValueError, match=message):
        sizing.read_op_points(path, {"xm1b": ("vth",)})


# the loop at tt

def test_loop_uses_the_bottom_devices():
    tt = state("tt")
    assert tt.m2.vth - tt.m1.vth == pytest.approx(0.02325, abs=1e-5)
    assert tt.m1.overdrive == pytest.approx(0.69999131 - 0.55821164, abs=1e-7)
    assert tt.rs == pytest.approx(78.02e3, rel=1e-3)
    assert tt.vrs == pytest.approx(0.0775616, rel=1e-6)
    assert tt.m1.current / tt.m1.gm == pytest.approx(1 / 10.87, rel=1e-3)


def test_tangent_fit_at_tt():
    tt = state("tt")
    assert tt.m1.tangent_overdrive == pytest.approx(0.18404, abs=1e-5)
    assert tt.m1.tangent_threshold == pytest.approx(0.69999 - 0.18404, abs=1e-5)
    assert tt.m2.tangent_overdrive == pytest.approx(0.11746, abs=1e-5)
    assert tt.m2.tangent_threshold == pytest.approx(0.50497, abs=1e-5)
    assert tt.m1.tangent_beta == pytest.approx(tt.m1.current * 2 / tt.m1.tangent_overdrive ** 2)
    assert tt.body == pytest.approx(1.1073669e-6 / 3.4233657e-6, rel=1e-6)


def test_forms_at_tt():
    tt = state("tt")
    plain, from_gm, held, corrected = sizing.forms(tt).values()
    assert sizing.error(plain, tt.mean) == pytest.approx(-17.11, abs=0.01)
    assert sizing.error(from_gm, tt.mean) == pytest.approx(39.67, abs=0.01)
    assert sizing.error(held, tt.mean) == pytest.approx(-1.05, abs=0.01)
    assert sizing.error(corrected, tt.mean) == pytest.approx(-0.83, abs=0.01)


@pytest.mark.parametrize("name", ["tt", "ff_res_wcs"])
def test_corrected_form_within_tolerance(name):
    key, value, inside = sizing.check_point(state(name))
    assert inside, f"{name}: {value:+.2f} % against {key}"


@pytest.mark.parametrize("ratio, inside", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_check_just_inside_and_past_tolerance(ratio, inside):
    # outputs placed so that the corrected form lies ratio - 1 away from their mean
    tt = state("tt")
    moved = dataclasses.replace(tt, outputs=[tt.predicted() / ratio] * 4)
    key, value, verdict = sizing.check_point(moved)
    assert key == "outputs"
    assert value == pytest.approx((ratio - 1) * 100)
    assert verdict is inside


@pytest.mark.parametrize("errors", [{"outputs": -3.0, "M1": 2.0}, {"M1": 2.0, "outputs": -3.0}])
def test_worst_takes_the_largest_magnitude_in_both_orders(errors):
    assert sizing.worst(errors) == ("outputs", -3.0)


@pytest.mark.parametrize("errors", [{"outputs": 1.0, "M2": -1.5}, {"M2": -1.5, "outputs": 1.0}])
def test_worst_of_a_negative_largest_in_both_orders(errors):
    assert sizing.worst(errors) == ("M2", -1.5)


def test_worst_of_nothing_raises():
    with pytest.raises(ValueError):
        sizing.worst({})


# the change with Rs

@pytest.mark.parametrize("predicted, simulated, inside", [
    (-23.0, -20.01, True), (-23.0, -19.99, False), (-20.01, -23.0, True), (-19.99, -23.0, False),
    (1.0, -1.0, False), (-1.0, 1.0, False), (0.0, 0.0, False)])
def test_tracking_just_inside_and_past(predicted, simulated, inside):
    assert sizing.tracks(predicted, simulated) is inside


def test_corrected_form_tracks_rs():
    predicted, simulated, inside = sizing.check_rs(state("tt"), state("tt_rs1.2"))
    assert state("tt_rs1.2").rs / state("tt").rs == pytest.approx(1.1971, abs=1e-4)
    assert simulated == pytest.approx(-23.09, abs=0.01)
    assert predicted == pytest.approx(-23.14, abs=0.01)
    assert inside


def test_rs_check_misses_a_change_just_past_tracking():
    # the changed run's outputs moved so that ngspice reads 3 points either side of the prediction
    tt, longer = state("tt"), state("tt_rs1.2")
    predicted, _, _ = sizing.check_rs(tt, longer)
    for points, inside in ((2.99, True), (3.01, False), (-2.99, True), (-3.01, False)):
        outputs = [tt.mean * (1 + (predicted + points) / 100)] * 4
        moved = dataclasses.replace(longer, outputs=outputs)
        assert sizing.check_rs(tt, moved)[2] is inside, points


# Eq. 2.18 and the solver by hand

def test_eq_2_18_by_hand():
    # 2 / (1e-4 * 1e10) * (1 - 1/2)^2 = 0.5 uA
    assert sizing.eq_2_18(1e-4, 1e5) == pytest.approx(0.5e-6)


def test_solver_with_equal_thresholds_is_eq_2_18():
    assert sizing.solve(1e5, 1e-4, 4e-4, 0.0) == pytest.approx(sizing.eq_2_18(1e-4, 1e5))


def test_solver_by_hand():
    # slope = sqrt(2e4) - sqrt(2e3) = 96.700, discriminant = 96.700^2 - 8000 = 1351.0,
    # sqrt(I) = (96.700 + 36.756) / 2e5 = 6.6728e-4, so I = 0.44526 uA
    current = sizing.solve(1e5, 1e-4, 1e-3, -0.02)
    assert current == pytest.approx(0.44526e-6, rel=1e-4)
    assert current * 1e5 == pytest.approx(-0.02 + math.sqrt(2 * current / 1e-4) - math.sqrt(2 * current / 1e-3))


def test_solver_with_body_by_hand():
    # Rs (1 + 0.3) = 1.3e5, offset = -0.02 + 0.3 * 0.08 = 0.004,
    # discriminant = 96.700^2 + 4 * 1.3e5 * 0.004 = 11430.9, sqrt(I) = (96.700 + 106.915) / 2.6e5
    # = 7.8314e-4, so I = 0.61330 uA
    current = sizing.solve(1e5, 1e-4, 1e-3, -0.02, body=0.3, vrs=0.08)
    assert current == pytest.approx(0.61330e-6, rel=1e-4)
    vth_difference = -0.02 - 0.3 * (current * 1e5 - 0.08)
    assert current * 1e5 == pytest.approx(
        vth_difference + math.sqrt(2 * current / 1e-4) - math.sqrt(2 * current / 1e-3))


def test_body_term_vanishes_at_its_own_point_and_lowers_the_current_above_it():
    plain = sizing.solve(1e5, 1e-4, 1e-3, -0.02)
    assert sizing.solve(1e5, 1e-4, 1e-3, -0.02, body=0.3, vrs=plain * 1e5) == pytest.approx(plain)
    # vrs 10 % below V(RS) at that current raises M2's threshold there, so less current
    assert sizing.solve(1e5, 1e-4, 1e-3, -0.02, body=0.3, vrs=plain * 1e5 * 0.9) < plain


def test_corrected_form_at_its_own_op_point():
    # I*Rs = V(RS) = VGS1 - VGS2 holds by construction, so only I1 against I2 separates them
    tt = state("tt")
    assert tt.predicted() == pytest.approx(tt.m2.current, rel=5e-3)


def test_solver_without_operating_point_raises():
    with pytest.raises(ValueError, match="no square-law operating point"):
        sizing.solve(1e5, 1e-4, 1e-3, -0.03)
    with pytest.raises(ValueError, match="positive"):
        sizing.solve(1e5, 0.0, 1e-3, 0.0)
    with pytest.raises(ValueError, match="body coefficient"):
        sizing.solve(1e5, 1e-4, 1e-3, 0.0, body=-0.1)


def test_stack_gm_by_hand():
    # (2 * 3 + 3 * 1) / (3 + 3)
    top = {"gm": 2.0, "gmb": 1.0, "gds": 0.0}
    assert sizing.stack_gm(top, {"gm": 1.0, "gds": 3.0}) == pytest.approx(1.5)
    assert sizing.stack_gm(top, {"gm": 1.0, "gds": 1e12}) == pytest.approx(2.0)


# decks

DECK = """* bench
.subckt iref VDD VSS IOUT IBN1 IBP0 IBP1
XM1A NG NG net3 VSS sg13_hv_nmos w=20u l=10u ng=2 m=1
XM1B net3 NG VSS VSS sg13_hv_nmos w=20u l=10u ng=2 m=1
""" + "".join(f"XM2_{k}A PG NG n{k} VSS sg13_hv_nmos w=20u l=10u ng=2 m=1\n"
              f"XM2_{k}B n{k} NG RS VSS sg13_hv_nmos w=20u l=10u ng=2 m=1\n" for k in range(1, 5)) + "".join(
    f"XR{k} r{k - 1} r{k} VSS rppd w=0.5e-6 l=18.93e-6 m=1 b=0\n" for k in range(1, 9)) + ".ends\n"


def test_probe_lines():
    lines = sizing.probe_lines(DECK)
    assert "let xm1b_vth = @n.x1.xm1b.nsg13_hv_nmos[vth]" in lines
    assert "let xm2_4a_gmb = @n.x1.xm2_4a.nsg13_hv_nmos[gmb]" in lines
    assert "let node_rs = v(x1.rs)" in lines and "let out_ibp0 = i(vibp0)" in lines
    assert "print xm1b_vth >> op.txt" in lines
    assert sum(line.startswith("print ") for line in lines) == 10 * len(sizing.QUANTITIES) + 2 + 4


def test_probe_lines_without_a_device_raise():
    with pytest.raises(ValueError, match="XM2_3B"):
        sizing.probe_lines(DECK.replace("XM2_3B ", "XM2_3C "))


def test_rs_lengthened():
    deck = sizing.lengthen_rs(DECK, 1.2)
    assert deck.count("l=2.2716e-05") == 8
    assert sizing.segment_length(deck) == pytest.approx(22.716)


def test_rs_of_seven_segments_raises():
    with pytest.raises(ValueError, match="found 7"):
        sizing.lengthen_rs(DECK.replace("XR8 ", "YR8 "), 1.2)


def test_cases():
    assert sizing.parse_case("ss_res_bcs,125,3.3") == ("ss", "bcs", 125.0, 3.3)
    assert sizing.parse_case("tt,-40,2.7") == ("tt", "typ", -40.0, 2.7)
    assert sizing.folder_name(sizing.parse_case("ff_res_wcs,-40,3.3")) == "ff_res_wcs_-40C_3.3V"
    with pytest.raises(Exception, match="CORNER"):
        sizing.parse_case("ff_wcs,-40,3.3")


# ngspice

@pytest.mark.slow
def test_tt_run_writes_and_reads_its_op_points(tmp_path):
    deck = ROOT / "build" / "benches" / "op.spice"
    assert deck.exists(), "needs make netlist"
    assert shutil.which("ngspice"), "needs ngspice"
    path, length = sizing.run(deck.read_text(), sizing.NOMINAL, 1.0, tmp_path, kit_spiceinit())
    assert length == pytest.approx(22.07)
    key, value, inside = sizing.check_point(sizing.loop(sizing.read_op_points(path)))
    assert inside, f"{value:+.2f} % against {key}"

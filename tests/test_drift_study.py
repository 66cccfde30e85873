"""The drift study: the study deck, the drift arithmetic and the split by the corrected Eq. 2.18, without ngspice."""

import shutil
from pathlib import Path

import pytest

import drift
import sizing
from floorbias import measure

CASES = Path(__file__).parent / "cases"
SEGMENTS = [f"XR{k}" for k in range(1, 9)]
CHAIN = ["rs"] + [f"net{k}" for k in range(8, 15)]


def deck():
    return (CASES / "drift_deck.spice").read_text()


def hand_sweep(tmp_path, rs="drift_hand_rs.txt"):
    shutil.copy(CASES / "drift_hand_rising.txt", tmp_path / "drift_rising.txt")
    shutil.copy(CASES / "drift_hand_falling.txt", tmp_path / "drift_falling.txt")
    shutil.copy(CASES / rs, tmp_path / drift.RS_TABLE)
    return tmp_path


def op_figures(temperature):
    return drift.figures(sizing.loop(sizing.read_op_points(CASES / f"drift_op_{temperature}C.txt")))


# study deck

def test_the_eight_segments_are_found_in_order():
    assert [name for name, _, _ in drift.rs_segments(deck())] == SEGMENTS
    assert drift.chain_nodes(deck()) == CHAIN


def test_plain_resistors_replace_exactly_the_eight_rppd_lines():
    values = {name: 9752.9 + k for k, name in enumerate(SEGMENTS)}
    before = deck().splitlines()
    after = drift.plain_resistors(deck(), values).splitlines()
    assert len(after) == len(before)
    changed = [(a, b) for a, b in zip(before, after) if a != b]
    assert len(changed) == 8
    assert all(" rppd " in a for a, _ in changed)
    assert changed[0][1] == "RXR1 RS net8 9752.9"
    assert changed[-1][1] == "RXR8 net14 VSS 9759.9"
    assert "rppd" not in "\n".join(after)


def rsil_deck():
    # the drift deck with Rs ending in two rsil segments, as iref.sch has it from b82d726
    return deck().replace(
        "XR8 net14 VSS VSS rppd w=0.5e-6 l=18.93e-6 m=1 b=0",
        "XR8 net14 RSIL VSS rppd w=0.5e-6 l=18.93e-6 m=1 b=0\n"
        "XR9 RSIL RSIL_MID VSS rsil w=0.5e-6 l=37.7e-6 m=1 b=0\n"
        "XR10 RSIL_MID VSS VSS rsil w=0.5e-6 l=37.7e-6 m=1 b=0")


def test_rsil_segments_join_the_chain():
    names = SEGMENTS + ["XR9", "XR10"]
    assert [name for name, _, _ in drift.rs_segments(rsil_deck())] == names
    assert drift.chain_nodes(rsil_deck()) == CHAIN + ["rsil", "rsil_mid"]


def test_plain_resistors_replace_the_rsil_segments_too():
    names = SEGMENTS + ["XR9", "XR10"]
    after = drift.plain_resistors(rsil_deck(), {name: 1e4 for name in SEGMENTS} | {"XR9": 525.3, "XR10": 525.4})
    assert "rppd" not in after and "rsil" not in after
    resistors = [line for line in after.splitlines() if line.startswith("RXR")]
    assert [line.split()[0] for line in resistors] == ["R" + name for name in names]
    assert resistors[-2:] == ["RXR9 RSIL RSIL_MID 525.3", "RXR10 RSIL_MID VSS 525.4"]


def test_segment_values_cover_the_rsil_section():
    # 80 mV down the rppd segments in 10 mV steps, then 0.5 mV over each rsil segment, at 1 uA
    voltages = {node: 0.081 - 0.01 * k for k, node in enumerate(CHAIN)}
    voltages |= {"rsil": 0.001, "rsil_mid": 0.0005}
    values = drift.segment_values(rsil_deck(), voltages, 1e-6)
    assert list(values) == SEGMENTS + ["XR9", "XR10"]
    assert values["XR9"] == pytest.approx(500) and values["XR10"] == pytest.approx(500)
    assert sum(values.values()) == pytest.approx(81e3)


def test_deck_without_rppd_fails():
    plain = (CASES / "drift_deck_plain.spice").read_text()
    with pytest.raises(ValueError, match="expected 8 rppd segments of Rs, found 0"):
        drift.plain_resistors(plain, {name: 1e4 for name in SEGMENTS})


def test_deck_with_seven_or_nine_segments_fails():
    lines = deck().splitlines()
    last = next(line for line in lines if line.startswith("XR8 "))
    seven = "\n".join(line for line in lines if line != last)
    nine = deck().replace(last, last + "\n" + last.replace("XR8 net14 VSS", "XR9 VSS VSS"))
    for text, count in ((seven, 7), (nine, 9)):
        with pytest.raises(ValueError, match=f"found {count}"):
            drift.rs_segments(text)


def test_values_must_name_every_segment():
    with pytest.raises(ValueError, match="resistor values given"):
        drift.plain_resistors(deck(), {name: 1e4 for name in SEGMENTS[:-1]})


def test_segment_values_by_hand():
    # 80 mV down the chain in 10 mV steps at 1 uA: 10 kOhm each
    voltages = {node: 0.08 - 0.01 * k for k, node in enumerate(CHAIN)}
    values = drift.segment_values(deck(), voltages, 1e-6)
    assert list(values) == SEGMENTS
    assert all(value == pytest.approx(1e4) for value in values.values())


def test_segment_values_from_the_27_c_op_point():
    points = sizing.read_op_points(CASES / "drift_op_27C.txt", {"chain": tuple(CHAIN)})["chain"]
    state = sizing.loop(sizing.read_op_points(CASES / "drift_op_27C.txt"))
    values = drift.segment_values(deck(), points, state.m2.current)
    assert sum(values.values()) == pytest.approx(state.rs, rel=1e-9)
    assert values["XR1"] == pytest.approx(9752.896, abs=1e-3)


@pytest.mark.parametrize("voltages, message", [
    ({node: 0.08 for node in CHAIN}, "not positive"),
    ({node: 0.08 - 0.01 * k for k, node in enumerate(CHAIN[:-1])}, "no voltage of chain node net14")])
def test_bad_segment_voltages_fail(voltages, message):
    with pytest.raises(ValueError, match=message):
        drift.segment_values(deck(), voltages, 1e-6)


def test_sweep_deck_writes_the_rs_table_after_the_rising_sweep():
    lines = drift.sweep_deck(deck()).splitlines()
    sweep = lines.index("dc temp -40 125 5")
    assert lines[sweep - 1].startswith("save i(viout) ")
    assert lines[sweep + 1].startswith("wrdata drift_rising.txt ")
    assert lines[sweep + 2] == "wrdata rs_rising.txt " + " ".join(drift.RS_COLUMNS)


def test_sweep_deck_without_the_temperature_sweep_fails():
    with pytest.raises(ValueError, match="expected one line"):
        drift.sweep_deck(deck().replace("dc temp -40 125 5", "dc temp -40 100 5"))


# drift arithmetic

def test_hand_sweep(tmp_path):
    # every output reads 1.000 uA at 27 C (0.4 of the way from 25 to 30 C); Rs reads 78.04 kOhm there
    sweep = drift.read_sweep(hand_sweep(tmp_path))
    assert sweep.tc == pytest.approx({"IOUT": 0.4 / 165 * 1e6, "IBN1": 0.5 / 165 * 1e6,
                                      "IBP0": 0.25 / 165 * 1e6, "IBP1": 0.3 / 165 * 1e6})
    assert drift.drift(sweep.temperature, sweep.outputs["IOUT"]) == pytest.approx(2424.2424, rel=1e-6)
    assert drift.drift(sweep.temperature, sweep.outputs["IBP1"]) == pytest.approx(-1818.1818, rel=1e-6)
    assert sweep.rs == pytest.approx([77e3, 78e3, 78.1e3, 79e3])
    assert sweep.at_nominal(sweep.rs) == pytest.approx(78.04e3)
    assert drift.drift(sweep.temperature, sweep.rs) == pytest.approx(2e3 / 78.04e3 / 165 * 1e6, rel=1e-9)
    assert sweep.branch == pytest.approx(sweep.outputs["IOUT"])


def test_drift_over_a_short_sweep_fails():
    with pytest.raises(ValueError, match="-40 to 100 C, not -40 to 125 C"):
        drift.drift([-40, 25, 30, 100], [1e-6] * 4)


def test_drift_without_the_nominal_point_fails():
    with pytest.raises(ValueError, match="outside"):
        drift.drift([-40, 125], [1e-6] * 2, nominal=130)


def test_missing_rs_table_fails(tmp_path):
    hand_sweep(tmp_path)
    (tmp_path / drift.RS_TABLE).unlink()
    with pytest.raises(measure.MeasureError, match="no such table"):
        drift.read_sweep(tmp_path)


def test_garbled_rs_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="garbled number on line 4"):
        drift.read_sweep(hand_sweep(tmp_path, rs="drift_hand_rs_garbled.txt"))


def test_rs_table_over_other_temperatures_fails(tmp_path):
    hand_sweep(tmp_path)
    path = tmp_path / drift.RS_TABLE
    path.write_text(path.read_text().replace("3.0000000e+01", "3.5000000e+01"))
    with pytest.raises(ValueError, match="temperatures differ"):
        drift.read_sweep(tmp_path)


@pytest.mark.parametrize("figures", [{"IOUT": 2275.4, "IBP0": 2295.2}, {"IBP0": 2295.2, "IOUT": 2275.4}])
def test_worst_output_in_both_orders(figures):
    assert drift.worst(figures) == ("IBP0", 2295.2)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        drift.worst({})


@pytest.mark.parametrize("study, inside", [(1.000999, True), (1.001001, False)])
def test_agreement_just_inside_and_past_the_limit(study, inside):
    drawn = [1e-6] * 4
    moved = [1e-6] * 3 + [study * 1e-6]
    if inside:
        assert drift.agreement(drawn, moved) == pytest.approx(0.0999, abs=1e-6)
    else:
        with pytest.raises(ValueError, match="more than 0.1 %"):
            drift.agreement(drawn, moved)


@pytest.mark.parametrize("study", [[1.0005e-6, 0.99901e-6], [0.99901e-6, 1.0005e-6]])
def test_agreement_takes_the_largest_difference_in_both_orders(study):
    assert drift.agreement([1e-6, 1e-6], study) == pytest.approx(0.099, rel=1e-6)


# split by the corrected Eq. 2.18

def test_split_of_a_mobility_only_case():
    # equal thresholds and no body effect: Eq. 2.18, I = 0.5 / (beta1 Rs^2) with K = 4, so 1 uA at 50 uA/V2
    # and 100 kOhm, 0.8333 uA at 60 uA/V2 and 1.25 uA at 40 uA/V2
    def point(beta):
        return drift.Figures(beta1=beta, beta2=4 * beta, delta_vth=0.0, body=0.0, vrs=0.0, rs=1e5)

    parts = drift.split(point(60e-6), point(50e-6), point(40e-6))
    expected = (1.25 - 1 / 1.2) / 165 * 1e6
    assert parts["whole"] == pytest.approx(expected)
    assert parts["mobility"] == pytest.approx(expected)
    assert parts["mos"] == pytest.approx(expected)
    assert parts["threshold"] == pytest.approx(0, abs=1e-6)
    assert parts["resistor"] == pytest.approx(0, abs=1e-6)
    assert parts["sum"] == pytest.approx(expected)


def test_split_of_a_threshold_and_rs_case():
    # equal betas: I = (Vth1 - Vth2) / Rs, so 0.09 V / 95 kOhm, 0.1 V / 100 kOhm and 0.11 V / 105 kOhm
    def point(delta_vth, rs):
        return drift.Figures(beta1=50e-6, beta2=50e-6, delta_vth=delta_vth, body=0.0, vrs=0.0, rs=rs)

    parts = drift.split(point(0.09, 95e3), point(0.10, 100e3), point(0.11, 105e3))
    whole = (0.11 / 105e3 - 0.09 / 95e3) / 1e-6 / 165 * 1e6
    threshold = (1.1 - 0.9) / 165 * 1e6
    assert whole == pytest.approx(607.58, abs=0.01)
    assert parts["whole"] == pytest.approx(whole)
    assert parts["threshold"] == pytest.approx(threshold)
    assert parts["mos"] == pytest.approx(threshold)
    assert parts["mobility"] == pytest.approx(0, abs=1e-6)
    assert parts["resistor"] == pytest.approx(whole - threshold)
    assert parts["sum"] == pytest.approx(whole)


def test_split_at_tt_from_the_op_points():
    cold, middle, hot = (op_figures(temperature) for temperature in (-40, 27, 125))
    assert middle.beta1 == pytest.approx(58.800e-6, abs=1e-9)
    assert middle.delta_vth == pytest.approx(10.977e-3, abs=1e-6)
    parts = drift.split(cold, middle, hot)
    expected = {"whole": 2292.1, "mobility": 1374.5, "threshold": 1208.5, "mos": 2570.9, "resistor": -278.8,
                "sum": 2304.1}
    assert parts == pytest.approx(expected, abs=0.1)


def test_garbled_op_file_fails():
    with pytest.raises(ValueError, match="garbled number '3.42336567B6e-06' for xm2_2b_gm"):
        sizing.read_op_points(CASES / "drift_op_garbled.txt")


def test_missing_op_file_fails():
    with pytest.raises(ValueError, match="op-point file missing"):
        op_figures(85)


def test_square_law_mobility_by_hand():
    # (398.15^1.5 - 233.15^1.5) / 300.15^1.5 / 165 C
    assert drift.square_law_mobility() == pytest.approx(
        ((398.15 / 300.15) ** 1.5 - (233.15 / 300.15) ** 1.5) / 165 * 1e6)
    assert drift.square_law_mobility() == pytest.approx(5110.1, abs=0.1)


def test_beta_exponent_by_hand():
    assert drift.beta_exponent(233.15 ** -1.5, 398.15 ** -1.5) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        drift.beta_exponent(0.0, 1e-6)

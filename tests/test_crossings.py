"""Decks, run logs, row judgement and picks of the corner-crossing study, without ngspice."""

import itertools
import shutil
from pathlib import Path

import pytest

import crossings
from floorbias.sim import RunError

CASES = Path(__file__).parent / "cases"
BENCH = (CASES / "crossings_bench.spice").read_text()
CELL = (CASES / "crossings_cell.spice").read_text()
MODELS = "/kit/models"


def deck(*point):
    return crossings.make_deck(BENCH, CELL, *point, models=MODELS)


def lines_with(text, fragment):
    return [line for line in text.splitlines() if fragment in line and not line.startswith("*")]


# decks

def test_deck_takes_the_resistor_and_capacitor_corners_apart():
    text = deck("sf", "bcs", "wcs", -40, 2.7)
    assert lines_with(text, "cornerRES.lib") == [f".lib {MODELS}/cornerRES.lib res_bcs"]
    assert lines_with(text, "cornerCAP.lib") == [f".lib {MODELS}/cornerCAP.lib cap_wcs"]
    assert lines_with(text, "cornerMOShv.lib") == [f".lib {MODELS}/cornerMOShv.lib mos_sf"]
    assert lines_with(text, "cornerMOSlv.lib") == [f".lib {MODELS}/cornerMOSlv.lib mos_sf"]
    assert lines_with(text, "cornerDIO.lib") == [f".lib {MODELS}/cornerDIO.lib dio_tt"]
    assert len([line for line in text.splitlines() if line.startswith(".lib")]) == 6


def test_deck_sets_supply_and_temperature_once():
    text = deck("ss", "wcs", "bcs", 125, 3.6)
    assert lines_with(text, ".param vdd") == [".param vdd=3.6"]
    assert lines_with(text, ".temp") == [".temp 125"]
    assert lines_with(text, "cornerDIO.lib") == [f".lib {MODELS}/cornerDIO.lib dio_ss"]


def test_deck_carries_the_extracted_cell_in_place_of_the_schematic():
    text = deck("tt", "typ", "typ", 27, 3.3)
    assert text.splitlines()[0].startswith("* crossing run at tt, 3.3 V, 27 C")
    assert text.splitlines()[-1] == ".end"
    assert lines_with(text, ".subckt") == [".subckt iref VDD VSS IOUT IBN1 IBP0 IBP1"]
    assert lines_with(text, "pg__label6xt18")
    assert not lines_with(text, "XM1A") and not lines_with(text, "XMPD1")
    assert lines_with(text, "optran 1 1 1 100n 200u 0")
    assert text.index(".endc") < text.index(".subckt iref")


def test_bench_without_a_model_line_raises():
    with pytest.raises(ValueError, match="cornerRES"):
        crossings.make_deck(BENCH.replace(".lib cornerRES.lib res_typ\n", ""), CELL, "tt", "bcs", "wcs", 27, 3.3)


def test_netlist_with_two_cells_or_other_ports_raises():
    with pytest.raises(ValueError, match="one cell"):
        crossings.make_deck(BENCH, CELL + ".subckt extra A B\n.ends\n", "tt", "typ", "typ", 27, 3.3)
    with pytest.raises(ValueError, match="one cell"):
        crossings.make_deck(BENCH, CELL.replace("IBP0 IBP1", "IBP1 IBP0"), "tt", "typ", "typ", 27, 3.3)


def test_names_and_count_of_points():
    assert crossings.crossing_name("tt", "typ", "typ") == "tt"
    assert crossings.crossing_name("ss", "bcs", "bcs") == "ss_res_bcs"
    assert crossings.crossing_name("ss", "bcs", "wcs") == "ss_res_bcs_cap_wcs"
    assert crossings.point_name(("ff", "wcs", "typ", -40, 2.7)) == "ff_res_wcs_cap_typ_-40C_2.7V"
    points = crossings.all_points()
    assert len(points) == len(set(points)) == 405
    assert sum(point[1] == point[2] for point in points) == 135


# run logs

def run_folder(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "run.log")
    return tmp_path


def test_clean_log_gives_every_figure(tmp_path):
    figures = crossings.read_run(run_folder(tmp_path, "crossings_op.log"))
    assert figures["iout"] == [1.00451, 1.00418, 0.995402, 0.995402]
    assert figures["idd"] == [4.08202]


def test_model_warnings_and_a_singular_matrix_on_the_way_pass(tmp_path):
    figures = crossings.read_run(run_folder(tmp_path, "crossings_op_warnings.log"))
    assert figures["iout"][0] == 1.2561
    assert figures["idd"] == [5.06489]


def test_missing_log_fails(tmp_path):
    with pytest.raises(RunError, match="run.log"):
        crossings.read_run(tmp_path)


@pytest.mark.parametrize("case, message", [
    ("crossings_op_garbled.log", "garbled"),
    ("crossings_op_nan.log", "not a finite number"),
    ("crossings_op_short.log", "iout: expected 4"),
    ("crossings_op_error.log", "Error"),
])
def test_broken_log_fails(tmp_path, case, message):
    with pytest.raises(RunError, match=message):
        crossings.read_run(run_folder(tmp_path, case))


def test_error_line_fails_even_with_every_figure(tmp_path):
    text = (CASES / "crossings_op.log").read_text() + "doAnalyses: TRAN:  Timestep too small; time = 1e-07\n"
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(RunError, match="Timestep too small"):
        crossings.read_run(tmp_path)


# rows

def op(iout=(1.0, 1.0, 1.0, 1.0), idd=5.0):
    return {"iout": list(iout), "iout_sink": [iout[0]], "iout_source": [iout[2]], "idd": [idd]}


@pytest.mark.parametrize("value, met", [(0.3999, False), (0.4001, True), (2.4999, True), (2.5001, False)])
def test_output_range_just_past_each_limit(value, met):
    found = crossings.misses(("ss", "bcs", "wcs", -40, 2.7), op((1.0, 1.0, value, 1.0)))
    assert (found == []) is met
    if not met:
        assert [row for row, _ in found] == ["iout_range"] and "IBP0" in found[0][1]


@pytest.mark.parametrize("value, met", [(7.9999, True), (8.0001, False)])
def test_supply_current_just_past_the_limit(value, met):
    found = crossings.misses(("ff", "typ", "wcs", 125, 3.6), op(idd=value))
    assert (found == []) is met
    if not met:
        assert [row for row, _ in found] == ["supply_current"]


def test_supply_current_is_judged_at_125_c_and_3_6_v_only():
    assert crossings.misses(("ss", "bcs", "bcs", 125, 3.3), op(idd=8.0001)) == []
    assert crossings.misses(("ss", "bcs", "bcs", 27, 3.6), op(idd=8.0001)) == []


@pytest.mark.parametrize("value, met", [(0.9499, False), (0.9501, True), (1.0499, True), (1.0501, False)])
def test_typical_row_just_past_each_limit(value, met):
    found = crossings.misses(crossings.TYPICAL_POINT, op((1.0, value, 1.0, 1.0)))
    assert (found == []) is met
    if not met:
        assert [row for row, _ in found] == ["iout_typ"]


@pytest.mark.parametrize("point", [("tt", "typ", "bcs", 27, 3.3), ("tt", "wcs", "typ", 27, 3.3),
                                   ("ss", "typ", "typ", 27, 3.3), ("tt", "typ", "typ", 27, 3.6)])
def test_typical_row_holds_at_the_typical_point_only(point):
    assert crossings.misses(point, op((1.0501, 1.0, 1.0, 1.0))) == []


# picks

@pytest.mark.parametrize("values", [{"a": 0.73, "b": 1.49}, {"b": 1.49, "a": 0.73}])
def test_lowest_and_highest_in_both_orders(values):
    assert crossings.lowest(values) == ("a", 0.73)
    assert crossings.highest(values) == ("b", 1.49)


def test_pick_from_nothing_raises():
    with pytest.raises(ValueError):
        crossings.lowest({})
    with pytest.raises(ValueError):
        crossings.highest({})


def at_every_point(crossing, iout, idd):
    return {(*crossing, temperature, supply): op(iout, idd)
            for temperature, supply in itertools.product(crossings.TEMPERATURES, crossings.SUPPLIES)}


@pytest.mark.parametrize("first", ["cold", "hot"])
def test_extremes_name_their_point_and_output(first):
    cold = ("ff", "wcs", "typ", -40, 2.7)
    hot = ("ss", "bcs", "wcs", 125, 3.6)
    entries = {cold: op((0.80, 0.80, 0.73, 0.73), idd=3.0), hot: op((1.49, 1.48, 1.47, 1.47), idd=6.0)}
    figures = dict(sorted(entries.items(), reverse=first == "hot"))
    found = crossings.extremes(figures)
    assert found["low"] == ("ff_res_wcs_cap_typ, -40 C, 2.7 V, IBP0", 0.73, 1)
    assert found["high"] == ("ss_res_bcs_cap_wcs, 125 C, 3.6 V, IOUT", 1.49, 0)
    assert found["idd"] == ("ss_res_bcs_cap_wcs, 125 C, 3.6 V", 6.0, 0)


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_locked_corner_on_either_side(order):
    # tt_res_typ_cap_wcs is nearest its capacitor side, tt_res_wcs_cap_typ its resistor side, both 1 % from tt_res_wcs
    figures = {}
    for crossing, level in [(("tt", "typ", "typ"), 1.0), (("tt", "wcs", "wcs"), 0.8), (("tt", "typ", "wcs"), 0.808),
                            (("tt", "wcs", "typ"), 0.792)][::order]:
        figures.update(at_every_point(crossing, (level,) * 4, 5.0))
    for crossing in [("tt", "typ", "wcs"), ("tt", "wcs", "typ")]:
        locked, value, _ = crossings.nearest_locked(figures, crossing)
        assert locked == ("tt", "wcs", "wcs") and value == pytest.approx(1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_crossing_in_both_orders(order):
    figures = {}
    for crossing, level in [(("ss", "bcs", "bcs"), 1.4), (("ss", "wcs", "wcs"), 0.8),
                            (("ss", "bcs", "wcs"), 1.4), (("ss", "wcs", "bcs"), 0.8)]:
        figures.update(at_every_point(crossing, (level,) * 4, 5.0))
    figures[("ss", "wcs", "bcs", 125, 3.6)] = op((0.8,) * 4, 5.15)
    figures[("ss", "bcs", "wcs", -40, 2.7)] = op((1.4, 1.4, 1.4, 1.414), 5.0)
    crossing, locked, value, where = crossings.worst_crossing(figures, [("ss", "bcs", "wcs"),
                                                                        ("ss", "wcs", "bcs")][::order])
    assert (crossing, locked) == (("ss", "wcs", "bcs"), ("ss", "wcs", "wcs"))
    assert value == pytest.approx(3.0) and where == (125, 3.6, "idd")


# summary

def full_run():
    return {point: op() for point in crossings.all_points()}


def test_summary_passes_a_clean_run():
    text, passed = crossings.summary(crossings.all_points(), full_run(), {})
    assert passed and text.splitlines()[-1] == "405 of 405 runs gave every figure; every row met"
    assert "widen the locked range by 0.0000 uA below and 0.0000 uA above" in text


def test_summary_fails_on_a_failed_run():
    figures = full_run()
    del figures[crossings.TYPICAL_POINT]
    text, passed = crossings.summary(crossings.all_points(), figures, {crossings.TYPICAL_POINT: "no run.log"})
    assert not passed
    assert "iout_typ not judged" in text and "FAILED run at tt, 27 C, 3.3 V: no run.log" in text


def test_summary_fails_on_a_miss():
    figures = full_run()
    figures[("fs", "wcs", "bcs", 125, 3.6)] = op(idd=8.0001)
    text, passed = crossings.summary(crossings.all_points(), figures, {})
    assert not passed and "MISSED supply_current at fs_res_wcs_cap_bcs, 125 C, 3.6 V" in text

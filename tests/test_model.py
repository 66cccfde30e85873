"""The Verilog-A model of iref: compilation, the comparison with the transistor netlist, and the fit."""

import math
import shutil
from pathlib import Path

import pytest

import compare_model
import fit_model
from floorbias import measure

ROOT = Path(__file__).resolve().parents[1]

CASES = Path(__file__).parent / "cases"
SOURCE = ROOT / "designs" / "iref" / "model" / "iref.va"


def tables(folder, supply="model_supply.txt", temperature="model_temperature.txt"):
    shutil.copy(CASES / supply, folder / "supply.txt")
    shutil.copy(CASES / temperature, folder / "temperature.txt")
    return folder


def point(output, error, where="3.3 V, 27 C"):
    return compare_model.Point(output, "supply", where, 1e-6, 1e-6 * (1 + error / 100))


# compilation

def test_model_compiles_to_an_osdi_library(tmp_path):
    import ctypes

    target = compare_model.compile_model(SOURCE, tmp_path / "iref.osdi")

    # ELF, 64 bit, shared object (e_type 3)
    head = target.read_bytes()[:18]
    assert head[:5] == b"\x7fELF\x02" and int.from_bytes(head[16:18], "little") == 3

    # OSDI 0.4 with the one module iref; each descriptor begins with the module name
    library = ctypes.CDLL(str(target))
    assert (ctypes.c_uint32.in_dll(library, "OSDI_VERSION_MAJOR").value,
            ctypes.c_uint32.in_dll(library, "OSDI_VERSION_MINOR").value) == (0, 4)
    assert ctypes.c_uint32.in_dll(library, "OSDI_NUM_DESCRIPTORS").value == 1
    descriptors = ctypes.addressof(ctypes.c_char.in_dll(library, "OSDI_DESCRIPTORS"))
    assert ctypes.c_char_p.from_address(descriptors).value == b"iref"


MODEL_DECK = """* iref model alone, on the op testbench's pin voltages
VDD VDD 0 3.3
Vsnk SNK 0 2.3
Vsrc SRC 0 1.0
Viout SNK IOUT 0
Vibn1 SNK IBN1 0
Vibp0 IBP0 SRC 0
Vibp1 IBP1 SRC 0
N1 VDD 0 IOUT IBN1 IBP0 IBP1 iref_model
.model iref_model iref
.control
op
print i(viout) i(vibn1) i(vibp0) i(vibp1) i(vdd)
.endc
.end
"""


@pytest.mark.slow
def test_ngspice_loads_the_model_and_it_gives_the_hand_currents(tmp_path):
    import os
    import re
    import subprocess

    # At 3.3 V and 27 C, s = 1/3 and t = -15.5 / 82.5 = -0.1879, and the pins sit where
    # the slope terms vanish and tanh is 1. The polynomials then give
    # iout = ibn1 = 1.03180 - 0.1879 x 0.16208 + ... = 1.00404 uA, ibp0 = ibp1 = 0.99657 uA
    # and idd = 4.6430 uA, which VDD delivers, so i(vdd) is negative.
    osdi = compare_model.compile_model(SOURCE, tmp_path / "iref.osdi")
    (tmp_path / ".spiceinit").write_text(f"osdi '{osdi}'\n")
    (tmp_path / "model.sp").write_text(MODEL_DECK)
    result = subprocess.run(["ngspice", "-b", "model.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "HOME": str(tmp_path)}, timeout=60)
    printed = dict(re.findall(r"^(i\(\w+\)) = (\S+)$", result.stdout, re.M))
    assert sorted(printed) == ["i(vdd)", "i(vibn1)", "i(vibp0)", "i(vibp1)", "i(viout)"], result.stdout + result.stderr
    currents = {name: float(value) for name, value in printed.items()}
    assert currents["i(viout)"] == pytest.approx(1.004038e-6, rel=1e-5)
    assert currents["i(vibn1)"] == pytest.approx(1.004038e-6, rel=1e-5)
    assert currents["i(vibp0)"] == pytest.approx(0.9965688e-6, rel=1e-5)
    assert currents["i(vibp1)"] == pytest.approx(0.9965688e-6, rel=1e-5)
    assert currents["i(vdd)"] == pytest.approx(-4.643018e-6, rel=1e-5)


def test_model_that_does_not_compile_fails(tmp_path):
    target = tmp_path / "iref.osdi"
    target.write_text("stale")
    with pytest.raises(compare_model.ModelError, match="'vsat_sink' was not found"):
        compare_model.compile_model(CASES / "model_broken.va", target)
    assert not target.exists()


def test_make_model_step_fails_on_a_broken_source(tmp_path, capsys):
    assert compare_model.main(["--compile", str(CASES / "model_broken.va"), str(tmp_path / "iref.osdi")]) == 2
    assert "MODEL ERROR" in capsys.readouterr().err


def test_missing_source_fails(tmp_path):
    with pytest.raises(compare_model.ModelError, match="no such Verilog-A file"):
        compare_model.compile_model(tmp_path / "iref.va", tmp_path / "iref.osdi")


# comparison deck

def test_comparison_deck_adds_the_model_and_both_sweeps():
    deck = compare_model.comparison_deck((CASES / "model_bench.spice").read_text())
    lines = deck.splitlines()
    assert "N1 MDD 0 MIOUT MIBN1 MIBP0 MIBP1 iref_model" in lines
    assert ".model iref_model iref" in lines
    assert lines.count(".control") == 1 and lines.count(".endc") == 1
    control = lines[lines.index(".control"):]
    assert control.index("dc VSUP 2.7 3.6 0.05") < control.index("dc temp -40 125 5")
    assert "wrdata supply.txt " + " ".join(compare_model.COLUMNS) in control
    assert "wrdata temperature.txt " + " ".join(compare_model.COLUMNS) in control
    assert "op" not in control and ".option reltol=1e-5" in lines
    # the transistor netlist keeps its own loads and ammeters
    assert "Viout SNKRET IOUT 0" in lines and "Vmiout SNKRET MIOUT 0" in lines


def test_deck_that_is_not_the_op_testbench_fails():
    deck = (CASES / "model_bench.spice").read_text().replace("Vidd VSUP VDD 0", "Rsup VSUP VDD 1")
    with pytest.raises(compare_model.ModelError, match="no Vidd line"):
        compare_model.comparison_deck(deck)


def test_deck_with_two_control_blocks_fails():
    deck = (CASES / "model_bench.spice").read_text()
    with pytest.raises(compare_model.ModelError, match="exactly one .control"):
        compare_model.comparison_deck(deck.replace(".end\n", ".control\nop\n.endc\n.end\n"))


# comparison

def test_hand_tables_within_the_limit(tmp_path):
    found, text = compare_model.compare(tables(tmp_path))
    worst = {point.output: point for point in found}
    assert [point.output for point in found] == compare_model.OUTPUTS
    assert worst["IOUT"].error == pytest.approx(1.99) and worst["IOUT"].where == "3.6 V, 27 C"
    assert worst["IBN1"].error == pytest.approx(-0.5) and worst["IBN1"].where == "2.7 V, 27 C"
    assert worst["IBP0"].error == pytest.approx(-1.5) and worst["IBP0"].where == "125 C, 3.3 V"
    assert worst["IBP1"].error == pytest.approx(1.99) and worst["IBP1"].where == "0 C, 3.3 V"
    assert worst["IDD"].error == pytest.approx(-1.25) and worst["IDD"].where == "-40 C, 3.3 V"
    assert compare_model.misses(found) == []
    assert text.splitlines()[-1] == "MODEL PASS every output within 2 %"


def test_a_point_just_past_two_percent_fails(tmp_path, capsys):
    folder = tables(tmp_path, temperature="model_temperature_past.txt")
    found, _ = compare_model.compare(folder)
    assert [(point.output, point.where) for point in compare_model.misses(found)] == [("IBP1", "0 C, 3.3 V")]
    assert compare_model.main(["--tables", "--out", str(folder)]) == 1
    assert "MODEL FAIL IBP1 +2.010 % at 0 C, 3.3 V (limit 2 %)" in capsys.readouterr().out


def test_hand_tables_pass_through_the_command(tmp_path, capsys):
    assert compare_model.main(["--tables", "--out", str(tables(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert "IOUT      +1.990 %  3.6 V, 27 C" in out


def test_garbled_sweep_table_fails(tmp_path, capsys):
    folder = tables(tmp_path, supply="model_supply_garbled.txt")
    with pytest.raises(measure.MeasureError, match="supply.txt: garbled number on line 8"):
        compare_model.compare(folder)
    assert compare_model.main(["--tables", "--out", str(folder)]) == 2
    assert "MODEL ERROR" in capsys.readouterr().err


def test_missing_sweep_table_fails(tmp_path):
    folder = tables(tmp_path)
    (folder / "temperature.txt").unlink()
    with pytest.raises(measure.MeasureError, match="temperature.txt: no such table"):
        compare_model.compare(folder)


def test_short_sweep_fails(tmp_path):
    folder = tables(tmp_path)
    path = folder / "supply.txt"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))
    with pytest.raises(measure.MeasureError, match="18 points from 2.7 to 3.55, not 19 from 2.7 to 3.6 V"):
        compare_model.compare(folder)


def test_dead_transistor_output_fails(tmp_path):
    folder = tables(tmp_path)
    path = folder / "supply.txt"
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    fields[3] = "0.0000000e+00"
    lines[5] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="transistor IBP0 is 0 A at 2.9 V, not positive"):
        compare_model.compare(folder)


@pytest.mark.parametrize("errors", [(1.5, -1.8), (-1.8, 1.5)])
def test_worst_point_in_both_orders(errors):
    points = [point("IOUT", error, f"{k} V") for k, error in enumerate(errors)] + [
        point(output, 0.1) for output in compare_model.OUTPUTS[1:]]
    worst = compare_model.worst(points)[0]
    assert worst.error == pytest.approx(-1.8)
    assert worst.where == f"{errors.index(-1.8)} V"


@pytest.mark.parametrize("errors", [(2.01, 1.99), (1.99, 2.01)])
def test_the_miss_is_found_in_both_orders(errors):
    points = [point("IDD", error, f"{error} %") for error in errors] + [
        point(output, 0.1) for output in compare_model.OUTPUTS[:-1]]
    assert [(miss.output, miss.where) for miss in compare_model.misses(compare_model.worst(points))] == [
        ("IDD", "2.01 %")]


@pytest.mark.parametrize("errors", [(-2.01, -1.99), (-1.99, -2.01)])
def test_a_miss_below_minus_two_percent_is_found_in_both_orders(errors):
    points = [point("IBP0", error, f"{error} %") for error in errors] + [
        point(output, 0.1) for output in compare_model.OUTPUTS if output != "IBP0"]
    assert [(miss.output, miss.where) for miss in compare_model.misses(compare_model.worst(points))] == [
        ("IBP0", "-2.01 %")]


def test_a_point_just_below_minus_two_percent_fails(tmp_path, capsys):
    # IBP0 of the model 0.9799 uA against 1 uA at 125 C, the last row
    folder = tables(tmp_path)
    path = folder / "temperature.txt"
    lines = path.read_text().splitlines()
    fields = lines[-1].split()
    assert (fields[0], fields[3], fields[8]) == ("1.2500000e+02", "1.0000000e-06", "9.8500000e-07")
    fields[8] = "9.7990000e-07"
    lines[-1] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    found, _ = compare_model.compare(folder)
    assert [(point.output, point.where) for point in compare_model.misses(found)] == [("IBP0", "125 C, 3.3 V")]
    assert compare_model.main(["--tables", "--out", str(folder)]) == 1
    assert "MODEL FAIL IBP0 -2.010 % at 125 C, 3.3 V (limit 2 %)" in capsys.readouterr().out


def test_an_output_without_points_fails():
    with pytest.raises(ValueError, match="no point for IDD"):
        compare_model.worst([point(output, 0.1) for output in compare_model.OUTPUTS[:-1]])


# fit

def test_fit_decks():
    bench = (CASES / "model_bench.spice").read_text()
    grid = fit_model.grid_deck(bench).splitlines()
    assert "dc temp -40 125 5 VSUP 2.7 3.6 0.05" in grid and ".option reltol=1e-5" in grid
    pins = fit_model.pin_deck(bench).splitlines()
    assert "Viout PIN_SINK IOUT 0" in pins and "Vibp0 IBP0 PIN_SOURCE 0" in pins
    assert "Vibn1 SNKRET IBN1 0" in pins and "Vibp1 IBP1 SRCRET 0" in pins
    assert "dc Vpin_sink 0 3.3 0.05" in pins and "dc Vpin_source 3.3 0 -0.05" in pins


def test_pin_deck_without_the_sink_ammeter_fails():
    bench = (CASES / "model_bench.spice").read_text().replace("Viout SNKRET IOUT 0", "Viout IOUT SNKRET 0")
    with pytest.raises(compare_model.ModelError, match="no Viout or Vibp0 line"):
        fit_model.pin_deck(bench)


def test_least_squares_recovers_a_known_surface():
    coefficients = [1e-6 * (k + 1) / 7 * (-1) ** k for k in range(12)]
    points = [(2.7 + 0.15 * i, -40 + 33 * j) for i in range(7) for j in range(6)]
    values = [fit_model.evaluate(coefficients, *point) for point in points]
    assert fit_model.least_squares(points, values) == pytest.approx(coefficients, rel=1e-9, abs=1e-18)


def test_least_squares_on_too_few_points_fails():
    with pytest.raises(ValueError, match="11 points for 12 coefficients"):
        fit_model.least_squares([(3.0, float(k)) for k in range(11)], [1e-6] * 11)


def test_output_stage_by_hand():
    # 1 uA at the bench pin, 0.5 %/V about it, and tanh(0.1 / 0.08) of that 0.1 V from the rail
    scale = [0.05 * k for k in range(67)]
    current = [1e-6 * (1 + 0.005 * (v - 2.3)) * math.tanh(v / 0.08) for v in scale]
    slope, corner = fit_model.output_stage(scale, current, "sink")
    assert slope == pytest.approx(0.005, rel=1e-3)
    assert corner == pytest.approx(0.08, rel=1e-3)


def test_output_stage_without_a_fall_near_the_rail_fails():
    scale = [0.05 * k for k in range(67)]
    with pytest.raises(ValueError, match="sink: current 0.1 V from the rail"):
        fit_model.output_stage(scale, [1e-6] * len(scale), "sink")


def test_write_parameters_replaces_each_value_once(tmp_path):
    source = tmp_path / "iref.va"
    shutil.copy(SOURCE, source)
    fit_model.write_parameters(source, {"iout_00": 1.25e-6, "vsat_sink": 0.05})
    text = source.read_text()
    assert "    parameter real iout_00 = 1.250000e-06;" in text
    assert "    parameter real vsat_sink = 5.000000e-02 from (0:inf);" in text
    with pytest.raises(ValueError, match="0 parameter lines for iout_30"):
        fit_model.write_parameters(source, {"iout_30": 1e-9})


# ngspice

@pytest.mark.slow
def test_model_against_the_transistor_netlist(tmp_path, capsys):
    deck = ROOT / "build" / "benches" / "op.spice"
    assert deck.exists(), "needs make netlist"
    assert shutil.which("ngspice"), "needs ngspice"
    osdi = compare_model.compile_model(SOURCE, tmp_path / "iref.osdi")
    assert compare_model.main([str(osdi), str(deck), "--out", str(tmp_path / "compare")]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "MODEL PASS every output within 2 %"

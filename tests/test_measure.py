"""Figures of the line, startup, hold and drift testbenches (floorbias.measure)."""

import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from floorbias import measure

CASES = Path(__file__).parent / "cases"
HEADER = "time " + " ".join(measure.COLUMNS)


def write_table(path, scale_name, rows):
    lines = [f"{scale_name} " + " ".join(measure.COLUMNS)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def table(time, *currents):
    """A table dict with one current for every output, or the same current four times."""
    if len(currents) == 1:
        currents = currents * 4
    result = {"time": list(time)}
    for column, current in zip(measure.COLUMNS, currents):
        result[column] = list(current)
    return result


def operating_point(value):
    return {output: value for output in measure.OUTPUTS}


# tables

def test_table_case_reads():
    result = measure.read_table(CASES / "measure_hold.txt")
    assert result["time"][0] == 0.0
    assert len(result["i(viout)"]) == len(result["time"]) == 97
    assert result["i(vibp1)"][-1] == pytest.approx(1.4703049e-6)


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such table"):
        measure.read_table(tmp_path / "startup.txt")


def test_garbled_table_fails():
    with pytest.raises(measure.MeasureError, match="garbled number on line 4"):
        measure.read_table(CASES / "measure_garbled.txt")


def test_short_row_fails():
    with pytest.raises(measure.MeasureError, match="line 3 has 4 fields"):
        measure.read_table(CASES / "measure_short_row.txt")


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("time i(viout) i(vibn1) i(vibp1) i(vibp0)\n0 1 1 1 1\n1 1 1 1 1\n")
    with pytest.raises(measure.MeasureError, match="does not name"):
        measure.read_table(path)


def test_nan_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(f"{HEADER}\n0 1 1 1 1\n1 nan 1 1 1\n")
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.read_table(path)


def test_single_point_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(f"{HEADER}\n0 1 1 1 1\n")
    with pytest.raises(measure.MeasureError, match="fewer than two"):
        measure.read_table(path)


def test_marks_read_ngspice_exponents():
    marks = measure.read_marks(CASES / "measure_op.txt", measure.OUTPUTS + ["start"])
    assert marks["IOUT"] == pytest.approx(1.47739e-6)
    assert marks["start"] == 0


@pytest.mark.parametrize("text, message", [
    ("start = 0\nIOUT = 1e-6\n", "no value for IBN1"),
    ("start = 0\nIOUT = 1e-6\nIOUT = 1e-6\n", "given twice"),
    ("start = 0\nIOUT = 1.0x-6\n", "garbled number on line 2"),
    ("start 0\n", "not name = number"),
])
def test_bad_marks_fail(tmp_path, text, message):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_marks(path, measure.OUTPUTS + ["start"])


def test_missing_marks_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read_marks(tmp_path / "op.txt", ["start"])


# final value

def test_final_value_is_weighted_by_time():
    # 1 uA up to 15 us, then 2 uA, on uneven steps: the mean of the last 10 us
    # is 1.5 uA, where a plain mean of the points would give 1.75 uA
    time = [0, 5e-6, 14.999e-6, 15e-6, 16e-6, 17e-6, 18e-6, 19e-6, 20e-6]
    current = [1e-6, 1e-6, 1e-6, 2e-6, 2e-6, 2e-6, 2e-6, 2e-6, 2e-6]
    assert measure.final_value(time, current) == pytest.approx(1.50005e-6, rel=1e-6)


def test_final_value_interpolates_the_window_start():
    # a linear ramp from 0 at 0 us to 20 uA at 20 us averages 15 uA over 10 to 20 us
    time = [0, 20e-6]
    assert measure.final_value(time, [0, 20e-6]) == pytest.approx(15e-6)


def test_run_shorter_than_window_fails():
    with pytest.raises(measure.MeasureError, match="shorter"):
        measure.final_value([0, 9e-6], [1e-6, 1e-6])


def test_time_going_back_fails():
    with pytest.raises(measure.MeasureError, match="does not increase"):
        measure.final_value([0, 20e-6, 15e-6], [1e-6, 1e-6, 1e-6])


# settle

def step(entry, end=200e-6):
    """0 A up to `entry`, 1 uA after it, with points 1 us apart and one at entry + 1 ns."""
    time = [k * 1e-6 for k in range(int(end * 1e6) + 1)]
    time = sorted(set(time + [entry, entry + 1e-9]))
    return time, [0.0 if t <= entry else 1e-6 for t in time]


def test_settle_interpolates_the_entry():
    time, current = step(12e-6)
    # 0.9 uA is reached 0.9 ns after 12 us; the ramp ends at 2 us
    assert measure.settle_time(time, current, 2e-6, 1e-6) == pytest.approx(10.0009e-6, rel=1e-9)


def test_settle_is_zero_when_in_band_at_ramp_end():
    time, current = step(1e-6)
    assert measure.settle_time(time, current, 2e-6, 1e-6) == 0.0


def test_settle_counts_the_last_entry():
    time, current = step(3e-6)
    current = [0.5e-6 if 40e-6 <= t <= 50e-6 else value for t, value in zip(time, current)]
    assert measure.settle_time(time, current, 0, 1e-6) == pytest.approx(50e-6 + 0.8e-6, rel=1e-6)


def test_settle_is_none_when_the_run_ends_below_the_band():
    time, current = step(3e-6)
    current[-1] = 0.89e-6
    assert measure.settle_time(time, current, 0, 1e-6) is None


def test_band_edge():
    time = [0, 1e-6, 2e-6]
    assert measure.settle_time(time, [0.9e-6, 0.9e-6, 0.9e-6], 0, 1e-6) == 0.0
    assert measure.settle_time(time, [0.8999e-6, 0.9e-6, 0.9e-6], 0, 1e-6) == pytest.approx(1e-6)


@pytest.mark.parametrize("final, given", [(0.3999e-6, False), (0.4001e-6, True)])
def test_dead_output_limit(final, given):
    time, current = step(3e-6)
    run = table(time, [value * final / 1e-6 for value in current])
    figures, reasons, _ = measure.settle_figures([("run", run)], operating_point(final), 0)
    assert bool(figures) is given
    assert bool(reasons) is not given


@pytest.mark.parametrize("ratio, given", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_operating_point_agreement_limit(ratio, given):
    # the final value is 1 uA and lies `ratio` times the operating point
    time, current = step(3e-6)
    figures, reasons, _ = measure.settle_figures([("run", table(time, current))], operating_point(1e-6 / ratio), 0)
    assert bool(figures) is given
    if not given:
        assert "from the operating point" in reasons[0]


@pytest.mark.parametrize("first, given", [(0.899e-6, True), (0.901e-6, False)])
def test_a_run_must_start_outside_the_band(first, given):
    # a held start that the solver lost begins with the core already running
    time, current = step(3e-6)
    current = [first] + current[1:]
    figures, reasons, _ = measure.settle_figures([("run", table(time, current))], operating_point(1e-6), 0)
    assert bool(figures) is given
    if not given:
        assert "did not start from the zero state" in reasons[0]


def test_one_running_start_voids_the_other_run_in_either_order():
    time, current = step(3e-6)
    good = ("good", table(time, current))
    running = ("running", table(time, [1e-6] * len(time)))
    for runs in ([good, running], [running, good]):
        figures, reasons, _ = measure.settle_figures(runs, operating_point(1e-6), 0)
        assert figures == []
        assert reasons[0].startswith("running IOUT")


def test_one_dead_output_voids_every_figure():
    time, current = step(3e-6)
    dead = [value * 1e-3 for value in current]
    for order in ([current, current, dead, current], [dead, current, current, current]):
        figures, reasons, _ = measure.settle_figures([("run", table(time, *order))], operating_point(1e-6), 0)
        assert figures == []
        assert len(reasons) == 1


def test_a_bad_run_voids_the_other_run_in_either_order():
    time, current = step(3e-6)
    good = ("good", table(time, current))
    dead = ("dead", table(time, [value * 1e-3 for value in current]))
    for runs in ([good, dead], [dead, good]):
        figures, reasons, _ = measure.settle_figures(runs, operating_point(1e-6), 0)
        assert figures == []
        assert reasons[0].startswith("dead IOUT")


def test_settle_figures_in_us_for_each_output_and_run():
    # one time axis for both steps, so that run a can hold IBP0 late among early outputs
    time = sorted(set(step(5e-6)[0] + step(30e-6)[0]))
    early = [0.0 if t <= 5e-6 else 1e-6 for t in time]
    late = [0.0 if t <= 30e-6 else 1e-6 for t in time]
    runs = [("a", table(time, early, early, late, early)), ("b", table(time, late))]
    figures, reasons, details = measure.settle_figures(runs, operating_point(1e-6), 2e-6)
    assert reasons == []

    # 0.9 uA is reached 0.9 ns after each step, counted from 2 us
    assert figures == [pytest.approx(value, rel=1e-6) for value in [3.0009, 3.0009, 28.0009, 3.0009] + [28.0009] * 4]
    assert [line.split(":")[0] for line in details] == [f"{run} {output}" for run in "ab" for output in measure.OUTPUTS]


# peak and overshoot

def at(time, moment):
    return min(range(len(time)), key=lambda k: abs(time[k] - moment))


def test_peak_is_taken_over_the_whole_run_in_either_order():
    time, current = step(3e-6)
    early, late = list(current), list(current)
    early[at(time, 4e-6)] = 2.5e-6
    late[at(time, 150e-6)] = 1.7e-6
    for first, second, expected in ((early, late, [2.5, 1.7]), (late, early, [1.7, 2.5])):
        peaks, overshoots = measure.peak_figures([("run", table(time, first, second, current, current))])
        assert peaks == [pytest.approx(value) for value in expected + [1.0, 1.0]]
        assert overshoots == [pytest.approx(value) for value in expected + [1.0, 1.0]]


def test_a_peak_during_the_ramp_counts():
    time, current = step(3e-6)
    current[at(time, 1e-6)] = 3.1e-6
    peaks, overshoots = measure.peak_figures([("run", table(time, current))])
    assert peaks == [pytest.approx(3.1)] * 4
    assert overshoots == [pytest.approx(3.1)] * 4


def test_overshoot_is_the_peak_over_the_final_value():
    # a 2 uA final value with a 5.8 uA peak, one point either side of the limit of 3 at 6.0 uA
    time, current = step(3e-6)
    for peak, above in ((5.98e-6, False), (6.02e-6, True)):
        run = [2 * value for value in current]
        run[at(time, 10e-6)] = peak
        _, overshoots = measure.peak_figures([("run", table(time, run))])
        assert all((value > 3) is above for value in overshoots)


def test_command_prints_peak_and_overshoot_after_settle(tmp_path, capsys):
    (tmp_path / "op.txt").write_text("start = 2e-06\n" + "".join(f"{o} = 1e-06\n" for o in measure.OUTPUTS))
    time, current = step(3e-6)
    current[at(time, 5e-6)] = 4e-6
    write_table(tmp_path / "startup.txt", "time", [[t] + [value] * 4 for t, value in zip(time, current)])
    assert measure.main(["settle", "startup.txt", "--dir", str(tmp_path)]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert lines == ["settle = 1.001"] * 4 + ["peak = 4.000"] * 4 + ["overshoot = 4.000"] * 4


# sweeps

SUPPLIES = [round(2.7 + 0.05 * k, 2) for k in range(19)]
TEMPERATURES = [-40 + 5 * k for k in range(34)]


def sweep(scale, current):
    return {"sweep": list(scale), **{column: list(current) for column in measure.COLUMNS}}


def test_sensitivity_by_hand():
    # 1.0 to 1.018 uA over the sweep, 1.012 uA at 3.3 V: 0.018 / 1.012 / 0.9 x 100 = 1.9763 %/V
    current = [1e-6 + 0.02e-6 * (supply - 2.7) for supply in SUPPLIES]
    assert measure.sensitivity(SUPPLIES, current) == pytest.approx(1.97628, rel=1e-5)


def test_sensitivity_takes_the_extremes_in_either_order():
    current = [1e-6] * 19
    current[3], current[15] = 1.01e-6, 0.99e-6
    swapped = list(current)
    swapped[3], swapped[15] = 0.99e-6, 1.01e-6
    expected = 0.02e-6 / 1e-6 / 0.9 * 100
    assert measure.sensitivity(SUPPLIES, current) == pytest.approx(expected)
    assert measure.sensitivity(SUPPLIES, swapped) == pytest.approx(expected)


def test_temperature_coefficient_by_hand():
    # linear in temperature, 1 uA at 27 C and 2000 ppm/C: 0.869 to 1.199 uA, read at 27 C between 25 and 30 C
    current = [1e-6 * (1 + 2000e-6 * (temperature - 27)) for temperature in TEMPERATURES]
    assert 27 not in TEMPERATURES
    assert measure.temperature_coefficient(TEMPERATURES, current) == pytest.approx(2000, rel=1e-9)


@pytest.mark.parametrize("high, low", [(60, -10), (-10, 60)])
def test_temperature_coefficient_takes_the_extremes_inside_the_sweep(high, low):
    # 1 uA at both ends and at 27 C, 1.01 uA at `high` and 0.99 uA at `low`:
    # 0.02 / 1 / 165 x 1e6 = 121.21 ppm/C, where max less the first point would give half
    current = [1.01e-6 if t == high else 0.99e-6 if t == low else 1e-6 for t in TEMPERATURES]
    assert measure.temperature_coefficient(TEMPERATURES, current) == pytest.approx(121.2121, rel=1e-5)
    assert measure.temperature_coefficient(TEMPERATURES[::-1], current[::-1]) == pytest.approx(121.2121, rel=1e-5)


def test_sweep_without_the_nominal_point_fails():
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.sensitivity(SUPPLIES[:5], [1e-6] * 5)


@pytest.mark.parametrize("difference, given", [(0.00099, True), (0.00101, False)])
def test_sweep_agreement_limit(difference, given):
    current = [1e-6] * 19
    falling = list(current)
    falling[0] = 1e-6 * (1 + difference)
    figures, reasons = measure.sweep_figures(sweep(SUPPLIES, current), sweep(SUPPLIES[::-1], falling[::-1]),
                                             measure.sensitivity, 3.3)
    assert bool(figures) is given


def test_dead_point_in_either_sweep_gives_nothing():
    live = [1e-6] * 19
    dead = list(live)
    dead[0] = 0.39e-6
    for rising, falling in ((dead, live), (live, dead)):
        figures, reasons = measure.sweep_figures(sweep(SUPPLIES, rising), sweep(SUPPLIES[::-1], falling[::-1]),
                                                 measure.sensitivity, 3.3)
        assert figures == []
        assert "under 0.4 uA" in reasons[0]


def test_sweeps_over_different_points_fail():
    with pytest.raises(measure.MeasureError, match="different points"):
        measure.sweep_figures(sweep(SUPPLIES, [1e-6] * 19), sweep(SUPPLIES[:-1], [1e-6] * 18),
                              measure.sensitivity, 3.3)


# command

def test_command_prints_settle(tmp_path, capsys):
    shutil.copy(CASES / "measure_op.txt", tmp_path / "op.txt")
    shutil.copy(CASES / "measure_hold.txt", tmp_path / "hold.txt")
    assert measure.main(["settle", "hold.txt", "--dir", str(tmp_path)]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("settle =")]
    assert lines == ["settle = 0.037", "settle = 0.037", "settle = 0.444", "settle = 0.444"]


def test_command_with_garbled_table_fails(tmp_path, capsys):
    shutil.copy(CASES / "measure_op.txt", tmp_path / "op.txt")
    shutil.copy(CASES / "measure_garbled.txt", tmp_path / "hold.txt")
    assert measure.main(["settle", "hold.txt", "--dir", str(tmp_path)]) == 2
    assert "settle =" not in capsys.readouterr().out


def test_command_without_op_file_fails(tmp_path):
    shutil.copy(CASES / "measure_hold.txt", tmp_path / "hold.txt")
    assert measure.main(["settle", "hold.txt", "--dir", str(tmp_path)]) == 2


def test_command_with_a_dead_run_prints_no_figure(tmp_path, capsys):
    (tmp_path / "op.txt").write_text("start = 0\n" + "".join(f"{o} = 1e-06\n" for o in measure.OUTPUTS))
    time, current = step(3e-6)
    write_table(tmp_path / "dead.txt", "time", [[t] + [value * 1e-3] * 4 for t, value in zip(time, current)])
    assert measure.main(["settle", "dead.txt", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "settle not given: dead.txt IOUT" in out
    assert "settle =" not in out
    assert "peak =" not in out
    assert "overshoot =" not in out


@pytest.mark.parametrize("high, low", [(60, -10), (-10, 60)])
def test_command_prints_the_drift_of_a_sweep_with_inner_extremes(tmp_path, capsys, high, low):
    # the same 121.2 ppm/C as by hand above, from a rising and a falling table
    current = [1.01e-6 if t == high else 0.99e-6 if t == low else 1e-6 for t in TEMPERATURES]
    rows = [[t] + [value] * 4 for t, value in zip(TEMPERATURES, current)]
    write_table(tmp_path / "drift_rising.txt", "temp-sweep", rows)
    write_table(tmp_path / "drift_falling.txt", "temp-sweep", rows[::-1])
    assert measure.main(["drift", "drift_rising.txt", "drift_falling.txt", "--dir", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["tc = 121.2"] * 4


# against ngspice

def wave_of(folder, circuit, step):
    """Runs a circuit whose current through VI is the output, and reads it as the table of four outputs."""
    deck = f"""{circuit}.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 10n 200u 0 {step}
let i1 = i(vi)
wrdata wave.txt i1 i1 i1 i1
.endc
.end
"""
    (folder / "wave.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "wave.sp"], cwd=folder, check=True, capture_output=True,
                   env={**os.environ, "HOME": str(folder)})
    text = (folder / "wave.txt").read_text().splitlines()
    text[0] = HEADER
    (folder / "wave.txt").write_text("\n".join(text) + "\n")
    return measure.read_table(folder / "wave.txt")


def test_settle_of_an_rc_step_matches_the_hand_figure(tmp_path):
    # An RC charge through 1 Mohm into 2 pF (tau = 2 us) starts at the 1 us ramp end;
    # 90 % of the final current is reached tau x ln(10) = 4.605 us later.
    circuit = """* rc step for the settle measurement
VSTEP a 0 PWL(0 0 1u 0 1.001u 1)
R1 a b 1meg
C1 b 0 2p
G1 0 sink b 0 1u
VI sink 0 0
"""
    run = wave_of(tmp_path, circuit, "100n")
    final = measure.final_value(run["time"], run["i(viout)"])
    assert final == pytest.approx(1e-6, rel=1e-3)
    settle = measure.settle_time(run["time"], run["i(viout)"], 1.001e-6, final)
    assert settle == pytest.approx(2e-6 * math.log(10), rel=0.01)


def test_overshoot_of_an_rlc_step_matches_the_hand_figure(tmp_path):
    # A series RLC with R = 1 kOhm, L = 1 mH and C = 1 nF has zeta = 0.5, so the capacitor
    # voltage peaks at 1 + exp(-pi zeta / sqrt(1 - zeta^2)) = 1.1630 times its final value.
    circuit = """* rlc step for the overshoot measurement
VSTEP a 0 PWL(0 0 1u 0 1.001u 1)
R1 a b 1k
L1 b c 1m
C1 c 0 1n
G1 0 sink c 0 1u
VI sink 0 0
"""
    run = wave_of(tmp_path, circuit, "20n")
    peaks, overshoots = measure.peak_figures([("rlc", run)])
    zeta = 0.5
    expected = 1 + math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert overshoots == [pytest.approx(expected, rel=2e-3)] * 4
    assert peaks == [pytest.approx(expected, rel=2e-3)] * 4

"""Datasheet generator (floorbias.datasheet) on a made-up run folder."""

import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from floorbias import datasheet

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
CONFIG = CASES / "datasheet_config.toml"
NOTE = ROOT / "doc" / "iref.md"
SAMPLE = "tt_temp_27_vdd_3.3_sample_{}"


def make_run(folder, table="datasheet_table.md", values="datasheet_values.csv", corners=datasheet.MOS_CORNERS,
             report="datasheet_report.json"):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    if report:
        shutil.copy(CASES / report, folder / "report.json")
    if table:
        shutil.copy(CASES / table, spec / "table.md")
    if values:
        shutil.copy(CASES / values, spec / "values.csv")
    for corner in corners:
        place = spec / "drift" / corner
        place.mkdir(parents=True)
        shutil.copy(CASES / "datasheet_drift.txt", place / "drift_rising.txt")
    for temperature in datasheet.LINE_TEMPERATURES:
        place = spec / "line" / f"tt_temp_{temperature}"
        place.mkdir(parents=True)
        shutil.copy(CASES / "datasheet_line.txt", place / "line_rising.txt")
    for supply in datasheet.STARTUP_SUPPLIES:
        place = spec / "startup" / f"tt_ramp_1u_temp_27_vdd_{supply}"
        place.mkdir(parents=True)
        shutil.copy(CASES / "datasheet_startup.txt", place / "startup.txt")
        shutil.copy(CASES / "datasheet_startup_post.txt", place / "post.log")
    for sample in (1, 2, 3):
        place = spec / "op" / SAMPLE.format(sample)
        place.mkdir(parents=True)
        shutil.copy(CASES / f"datasheet_sample_{sample}.txt", place / "run.log")
    return folder


def pictures(folder):
    folder.mkdir(parents=True)
    (folder / datasheet.LAYOUT_PICTURE).write_bytes(b"\x89PNG\r\n\x1a\n")
    return folder


def generate(tmp_path, run, also=()):
    out = tmp_path / "doc" / "datasheet.md"
    folder = tmp_path / "doc" / "pictures"
    if not folder.exists():
        pictures(folder)
    datasheet.generate(run, list(also), CONFIG, NOTE, out, folder, "python3 -m floorbias.datasheet RUN", tmp_path)
    return out.read_text(), folder


def rows_of(table="datasheet_table.md", values="datasheet_values.csv"):
    specs, _ = datasheet.read_config(CONFIG, ROOT)
    return datasheet.spec_rows(datasheet.read_spec_table(CASES / table), datasheet.read_values(CASES / values), specs)


def table_line(text, about):
    lines = [line for line in text.splitlines() if line.startswith(f"| {about} |")]
    assert len(lines) == 1, about
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


# whole datasheet

def test_case_run_gives_datasheet(tmp_path):
    text, folder = generate(tmp_path, make_run(tmp_path / "run"))
    assert text.startswith("# iref datasheet\n\nThis file is written by `python3 -m floorbias.datasheet RUN`")
    assert "| IBP1 | output, source | bias distribution, 1 uA out of the block |" in text
    assert table_line(text, "Line sensitivity from 2.7 to 3.6 V") == [
        "Line sensitivity from 2.7 to 3.6 V", "at most 3", "2.5", "%/V", "ff, -40 C", "met"]
    assert table_line(text, "Area of the reference")[2:] == ["22031", "um2", "the bounding box of iref", "missed (stretch)"]
    assert table_line(text, "Start-up after a supply ramp")[2:] == ["", "us", "", "not measured"]
    for name in datasheet.PICTURES.values():
        picture = folder / name
        assert picture.read_bytes().startswith(b"\x89PNG")
        assert picture.stat().st_size < 60_000
        assert f"](pictures/{name})" in text
    assert "](pictures/iref-layout.png)" in text


def test_worst_value_in_datasheet_is_the_source_value(tmp_path):
    # 0.97 is 0.02 uA inside 0.95 and 1.04 is 0.01 uA inside 1.05, so 1.04 at 125 C
    text, _ = generate(tmp_path, make_run(tmp_path / "run"))
    assert table_line(text, "Output current at 3.3 V")[2:5] == ["1.04", "uA", "tt, 125 C, 3.3 V"]


def test_mismatch_figure_against_hand_calculation(tmp_path):
    # samples 0.99, 1.00, 1.01: mean 1, sample sigma sqrt((0.01^2 + 0 + 0.01^2) / 2) = 0.01
    run = make_run(tmp_path / "run")
    rows = rows_of()
    sink = next(row for row in rows if row["name"] == "mismatch_sink")
    assert datasheet.check_samples(sink, run / "spec") == [0.99, 1.00, 1.01]
    assert datasheet.statistic([0.99, 1.00, 1.01], "sigma/mean") == pytest.approx(0.01, rel=1e-9)
    assert datasheet.statistic([0.98, 1.00, 1.02], "sigma/mean") == pytest.approx(0.02, rel=1e-9)
    text, _ = generate(tmp_path, run)
    assert "sigma/mean is 0.01 (1.00 %) for iout_sink and 0.02 (2.00 %) for iout_source" in text


def test_mismatch_disagreeing_with_samples_fails(tmp_path):
    run = make_run(tmp_path / "run")
    log = run / "spec" / "op" / SAMPLE.format(3) / "run.log"
    log.write_text(log.read_text().replace("iout_sink = 1.01", "iout_sink = 1.02"))
    with pytest.raises(datasheet.DatasheetError, match="3 samples give 0.0152"):
        generate(tmp_path, run)


def test_missing_sample_fails(tmp_path):
    run = make_run(tmp_path / "run")
    shutil.rmtree(run / "spec" / "op" / SAMPLE.format(2))
    with pytest.raises(datasheet.DatasheetError, match="no log of sample 2 of row mismatch_sink"):
        generate(tmp_path, run)


def test_startup_figures_against_hand_calculation(tmp_path):
    # final 1 uA; 1.5 uA at 4 us is the last point more than 10 % off, 1.05 uA at 6 us the next
    text, _ = generate(tmp_path, make_run(tmp_path / "run"))
    assert "IOUT peaks at 50 uA at 2.7 V and 50 uA at 3.6 V" in text
    assert "from 6.0 us (2.7 V) and 6.0 us (3.6 V) after the start of the ramp" in text


def startup_run(run, name, peak, overshoot):
    place = run / "spec" / "startup" / name
    place.mkdir(parents=True, exist_ok=True)
    lines = [f"peak = {value:.3f}" for value in (peak, 1, 1, 1)]
    lines += [f"overshoot = {value:.3f}" for value in (overshoot, 1, 1, 1)]
    (place / "post.log").write_text("\n".join(lines) + "\n")


def test_startup_peaks_table_of_the_case_run(tmp_path):
    text, _ = generate(tmp_path, make_run(tmp_path / "run"))
    lines = [line for line in text.splitlines() if line.startswith("| 1 us |")]
    assert lines == [f"| 1 us | {supply} V | 50 | tt, 27 C | 50.00 | tt, 27 C |" for supply in ("2.7", "3.6")]


@pytest.mark.parametrize("first, second", [((80, 2.5), (60, 3.5)), ((60, 3.5), (80, 2.5))])
def test_startup_peaks_take_the_greatest_of_each_figure_in_either_order(tmp_path, first, second):
    run = make_run(tmp_path / "run")
    startup_run(run, "ss_ramp_1m_temp_-40_vdd_3.6", *first)
    startup_run(run, "ff_ramp_1m_temp_125_vdd_3.6", *second)
    greatest = datasheet.startup_peaks(run / "spec")[("1m", "3.6")]
    cold, hot = ("ss", "-40"), ("ff", "125")
    assert greatest["peak"] == (80, cold if first[0] == 80 else hot)
    assert greatest["overshoot"] == (3.5, cold if first[1] == 3.5 else hot)
    text, _ = generate(tmp_path, run)
    lines = [line for line in text.splitlines() if line.startswith("| 1 us |") or line.startswith("| 1 ms |")]
    assert [line.split("|")[1].strip() for line in lines] == ["1 us", "1 us", "1 ms"]


def test_startup_run_without_post_log_fails(tmp_path):
    run = make_run(tmp_path / "run")
    (run / "spec" / "startup" / "tt_ramp_1u_temp_27_vdd_3.6" / "post.log").unlink()
    with pytest.raises(datasheet.DatasheetError, match="post.log: no such file"):
        generate(tmp_path, run)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("peak = 49.000", "peak = 4x.000"), "garbled number on line 10"),
    (lambda text: text.replace("overshoot = 49.000\n", ""), "3 overshoot figures, expected 4"),
])
def test_garbled_startup_post_log_fails(tmp_path, change, message):
    run = make_run(tmp_path / "run")
    log = run / "spec" / "startup" / "tt_ramp_1u_temp_27_vdd_2.7" / "post.log"
    log.write_text(change(log.read_text()))
    with pytest.raises(datasheet.DatasheetError, match=message):
        generate(tmp_path, run)


def test_startup_folder_with_another_name_fails(tmp_path):
    run = make_run(tmp_path / "run")
    startup_run(run, "tt_temp_27_vdd_3.6", 10, 1.2)
    with pytest.raises(datasheet.DatasheetError, match="gives no ramp"):
        generate(tmp_path, run)


@pytest.mark.parametrize("worst, given", [(50.0, True), (50.001, False), (49.999, False)])
def test_overshoot_row_must_be_the_greatest_of_the_run_folders(tmp_path, worst, given):
    run = make_run(tmp_path / "run")
    greatest = datasheet.startup_peaks(run / "spec")
    rows = [{"name": "overshoot", "worst": worst}]
    if given:
        datasheet.check_overshoot(greatest, rows)
    else:
        with pytest.raises(datasheet.DatasheetError, match="row overshoot: the startup run folders give 50"):
            datasheet.check_overshoot(greatest, rows)


def settling(changes):
    """1 uA on a 1 us grid from 0 to 30 us, with the given {time in us: current in uA}."""
    time = [k * 1e-6 for k in range(31)]
    return time, [changes.get(k, 1.0) * 1e-6 for k in range(31)]


def test_time_within_counts_an_undershoot():
    # nothing up to 4 us, then 1 uA: within 10 % from 5 us
    time, current = settling({k: 0.0 for k in range(5)})
    assert datasheet.time_within(time, current) == pytest.approx(5e-6)


@pytest.mark.parametrize("changes", [{3: 1.5, 7: 0.85}, {3: 0.85, 7: 1.5}])
def test_time_within_takes_the_last_point_outside_in_either_order(changes):
    time, current = settling(changes)
    assert datasheet.time_within(time, current) == pytest.approx(8e-6)


@pytest.mark.parametrize("value, within", [(0.8999, 8e-6), (0.9001, 0.0), (1.1001, 8e-6), (1.0999, 0.0)])
def test_time_within_band_edges(value, within):
    time, current = settling({7: value})
    assert datasheet.time_within(time, current) == pytest.approx(within)


def test_time_within_of_an_output_that_ends_outside_fails():
    time, current = settling({30: 0.5})
    with pytest.raises(datasheet.DatasheetError, match="ends outside its band"):
        datasheet.time_within(time, current)


# missing and garbled inputs

def test_missing_table_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="table.md: no such table"):
        generate(tmp_path, make_run(tmp_path / "run", table=None))


def test_garbled_table_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="line 4 has 7 cells, expected 8"):
        generate(tmp_path, make_run(tmp_path / "run", table="datasheet_table_garbled.md"))


def test_table_with_another_header_fails(tmp_path):
    run = make_run(tmp_path / "run")
    table = run / "spec" / "table.md"
    table.write_text(table.read_text().replace("| Worst |", "| Value |", 1))
    with pytest.raises(datasheet.DatasheetError, match="header is not"):
        generate(tmp_path, run)


def test_missing_values_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="values.csv: no such file"):
        generate(tmp_path, make_run(tmp_path / "run", values=None))


def test_garbled_values_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="garbled number on line 5"):
        generate(tmp_path, make_run(tmp_path / "run", values="datasheet_values_garbled.csv"))


def test_values_with_another_header_fails(tmp_path):
    run = make_run(tmp_path / "run")
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("row,where,value", "row,corner,value", 1))
    with pytest.raises(datasheet.DatasheetError, match="header is not row,where,value,unit,netlist"):
        generate(tmp_path, run)


def test_row_missing_from_values_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no value for row line_sensitivity, which table.md gives as 'met'"):
        generate(tmp_path, make_run(tmp_path / "run", values="datasheet_values_missing_row.csv"))


def test_row_not_measured_gives_the_reason_from_the_report(tmp_path):
    text, _ = generate(tmp_path, make_run(tmp_path / "run"))
    assert ('The row "Start-up after a supply ramp" has no value in this run '
            '(1 of 180 runs gave no value, the first at tt, ramp=1m, -40 C, 2.7 V)') in text


def test_row_not_measured_without_an_error_item_gives_no_reason(tmp_path):
    run = make_run(tmp_path / "run")
    edit_report(run, lambda report: report["checks"]["spec"]["items"].pop(2))
    text, _ = generate(tmp_path, run)
    assert 'The row "Start-up after a supply ramp" has no value in this run, so the table gives none.' in text


# report.json

def edit_report(run, change):
    path = run / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


def test_missing_report_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match=r"run/report.json: no such report"):
        generate(tmp_path, make_run(tmp_path / "run", report=None))


def test_report_cut_short_fails(tmp_path):
    run = make_run(tmp_path / "run")
    path = run / "report.json"
    path.write_text(path.read_text()[:700])
    with pytest.raises(datasheet.DatasheetError, match=r"run/report.json: not JSON \(Unterminated string"):
        generate(tmp_path, run)


def test_report_that_is_not_text_fails(tmp_path):
    run = make_run(tmp_path / "run")
    (run / "report.json").write_bytes(b"\xff\xfe{}")
    with pytest.raises(datasheet.DatasheetError, match=r"run/report.json: not JSON"):
        generate(tmp_path, run)


@pytest.mark.parametrize("change, message", [
    (lambda report: report.pop("checks"), "no checks section"),
    (lambda report: report["checks"].pop("spec"), "no checks.spec section"),
    (lambda report: report["checks"]["spec"].pop("items"), "no checks.spec.items section"),
    (lambda report: report["checks"]["spec"].update(items={}), "checks.spec.items is not a list"),
    (lambda report: report.pop("figures"), "no figures section"),
    (lambda report: report.update(figures=[1.04]), "figures is not a table"),
    (lambda report: report["checks"]["spec"]["items"][1].pop("status"),
     "item 2 of checks.spec.items has no name, status and text"),
    (lambda report: report["checks"]["spec"]["items"].append("startup_ramp"),
     "item 6 of checks.spec.items has no name, status and text"),
], ids=["checks", "spec", "items", "items-table", "figures", "figures-list", "item-status", "item-string"])
def test_report_without_a_section_fails(tmp_path, change, message):
    run = make_run(tmp_path / "run")
    edit_report(run, change)
    with pytest.raises(datasheet.DatasheetError, match=re.escape(f"run/report.json: {message}")):
        generate(tmp_path, run)


def test_report_that_is_a_list_fails(tmp_path):
    run = make_run(tmp_path / "run")
    (run / "report.json").write_text("[]")
    with pytest.raises(datasheet.DatasheetError, match="run/report.json: no checks section"):
        generate(tmp_path, run)


@pytest.mark.parametrize("value", ["2.5", None, True, [2.5]])
def test_figure_that_is_not_a_number_fails(tmp_path, value):
    run = make_run(tmp_path / "run")
    edit_report(run, lambda report: report["figures"].update({"spec.line_sensitivity": value}))
    with pytest.raises(datasheet.DatasheetError,
                       match=re.escape(f"run/report.json: figure spec.line_sensitivity is {value!r}, not a number")):
        generate(tmp_path, run)


def test_figure_that_is_not_finite_fails(tmp_path):
    run = make_run(tmp_path / "run")
    path = run / "report.json"
    path.write_text(path.read_text().replace('"spec.area": 22030.74', '"spec.area": NaN'))
    with pytest.raises(datasheet.DatasheetError, match="figure spec.area is nan, not a number"):
        generate(tmp_path, run)


@pytest.mark.parametrize("figure, given", [(2.5002, True), (2.5003, False), (2.4998, True), (2.4997, False)])
def test_figure_must_be_the_worst_value_of_values_csv(tmp_path, figure, given):
    # agreement within 1e-4 of the larger, 2.5 x 1e-4 = 0.00025
    run = make_run(tmp_path / "run")
    edit_report(run, lambda report: report["figures"].update({"spec.line_sensitivity": figure}))
    if given:
        generate(tmp_path, run)
        return
    with pytest.raises(datasheet.DatasheetError, match=f"figure spec.line_sensitivity is {figure:g}, values.csv gives "
                                                       "the worst value 2.5, so the two are not from one run"):
        generate(tmp_path, run)


def test_figure_of_a_schematic_row_is_read(tmp_path):
    run = make_run(tmp_path / "run")
    edit_report(run, lambda report: report["figures"].update(
        {"spec.line_sensitivity.schematic": report["figures"].pop("spec.line_sensitivity")}))
    generate(tmp_path, run)


def test_row_without_a_figure_fails(tmp_path):
    run = make_run(tmp_path / "run")
    edit_report(run, lambda report: report["figures"].pop("spec.mismatch_source"))
    with pytest.raises(datasheet.DatasheetError, match="no figure spec.mismatch_source for a row that values.csv"):
        generate(tmp_path, run)


def test_figure_for_a_row_not_measured_fails(tmp_path):
    run = make_run(tmp_path / "run")
    edit_report(run, lambda report: report["figures"].update({"spec.startup_ramp": 0.3}))
    with pytest.raises(datasheet.DatasheetError, match="figure spec.startup_ramp is 0.3, but values.csv has no value"):
        generate(tmp_path, run)


def test_command_names_the_report_and_stops(tmp_path, capsys):
    run = make_run(tmp_path / "run")
    (run / "report.json").write_text("{")
    pictures(tmp_path / "pictures")
    arguments = [str(run), "--config", str(CONFIG), "--note", str(NOTE), "--out", str(tmp_path / "datasheet.md"),
                 "--pictures", str(tmp_path / "pictures")]
    assert datasheet.main(arguments) == 2
    assert f"datasheet: {run / 'report.json'}: not JSON" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


def test_values_for_a_row_not_measured_fail(tmp_path):
    run = make_run(tmp_path / "run")
    with (run / "spec" / "values.csv").open("a") as values:
        values.write("startup_ramp,tt ramp=1u temp=27 vdd=2.7,0.2,us,layout\n")
    with pytest.raises(datasheet.DatasheetError, match="row startup_ramp, which table.md gives as not measured"):
        generate(tmp_path, run)


def test_row_not_in_configuration_fails(tmp_path):
    run = make_run(tmp_path / "run")
    table = run / "spec" / "table.md"
    table.write_text(table.read_text().replace("| Area of the reference |", "| Area of the block |"))
    with pytest.raises(datasheet.DatasheetError, match="'Area of the block' is not a"):
        generate(tmp_path, run)


def test_table_worst_disagreeing_with_values_fails(tmp_path):
    run = make_run(tmp_path / "run")
    table = run / "spec" / "table.md"
    table.write_text(table.read_text().replace("| at most 3 | 2.5 |", "| at most 3 | 2.4 |"))
    with pytest.raises(datasheet.DatasheetError, match="worst value 2.5 from values.csv does not agree with 2.4"):
        generate(tmp_path, run)


def test_unit_disagreeing_fails(tmp_path):
    run = make_run(tmp_path / "run")
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace("2.5,%/V", "2.5,%"))
    with pytest.raises(datasheet.DatasheetError, match="row line_sensitivity: values.csv gives the unit"):
        generate(tmp_path, run)


def test_missing_drift_corner_fails_and_another_run_supplies_it(tmp_path):
    run = make_run(tmp_path / "run", corners=["tt"])
    with pytest.raises(datasheet.DatasheetError, match="no run holds spec/drift/ss/drift_rising.txt"):
        generate(tmp_path, run)
    other = make_run(tmp_path / "drift", corners=["ss", "ff", "sf", "fs"])
    text, _ = generate(tmp_path, run, [other])
    assert "| run | specification and mismatch; drift at tt; line at -40 C, 27 C, 125 C; start-up at 2.7 V, 3.6 V |" in text
    assert "| drift | drift at ss, ff, sf, fs |" in text


def test_garbled_drift_table_fails(tmp_path):
    run = make_run(tmp_path / "run")
    shutil.copy(CASES / "datasheet_line.txt", run / "spec" / "drift" / "ff" / "drift_rising.txt")
    with pytest.raises(datasheet.DatasheetError, match="the scale is v-sweep, expected temp-sweep"):
        generate(tmp_path, run)


def test_missing_layout_picture_fails(tmp_path):
    run = make_run(tmp_path / "run")
    (tmp_path / "doc" / "pictures").mkdir(parents=True)
    with pytest.raises(datasheet.DatasheetError, match="no layout picture"):
        generate(tmp_path, run)


def test_port_without_description_fails(tmp_path):
    note = tmp_path / "iref.md"
    note.write_text(re.sub(r"^\| IBP1 \|.*\n", "", NOTE.read_text(), flags=re.M))
    with pytest.raises(datasheet.DatasheetError, match="does not describe IBP1"):
        datasheet.read_ports(note, ["VDD", "IBP1"])


@pytest.mark.parametrize("text", ["at most", "below 3", "at most 3, at most 4", "at least 2, at most 1", "at most nan"])
def test_garbled_limit_fails(text):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_limit(text)


def test_limits_read():
    assert datasheet.parse_limit("at least 0.95, at most 1.05") == (0.95, 1.05)
    assert datasheet.parse_limit("at most 3") == (None, 3.0)
    assert datasheet.parse_limit("at least 0.4") == (0.4, None)


# worst value

@pytest.mark.parametrize("values", [[("a", 1.0), ("b", 2.0)], [("b", 2.0), ("a", 1.0)]])
def test_worst_under_a_maximum_is_the_greatest(values):
    assert datasheet.worst(values, None, 3.0) == ("b", 2.0)


@pytest.mark.parametrize("values", [[("a", 1.0), ("b", 2.0)], [("b", 2.0), ("a", 1.0)]])
def test_worst_over_a_minimum_is_the_least(values):
    assert datasheet.worst(values, 0.5, None) == ("a", 1.0)


@pytest.mark.parametrize("values", [[("low", 0.97), ("high", 1.04)], [("high", 1.04), ("low", 0.97)]])
def test_worst_between_two_limits_is_nearest_either(values):
    assert datasheet.worst(values, 0.95, 1.05) == ("high", 1.04)
    assert datasheet.worst([(where, 2 - value) for where, value in values], 0.95, 1.05) == ("high", 2 - 1.04)


@pytest.mark.parametrize("values", [[("in", 2.9), ("out", 3.2)], [("out", 3.2), ("in", 2.9)]])
def test_worst_past_a_limit_is_the_one_past(values):
    assert datasheet.worst(values, 1.0, 3.0) == ("out", 3.2)


# a worst value just past its limit

def test_row_just_past_its_maximum_is_missed(tmp_path):
    run = make_run(tmp_path / "run")
    values = run / "spec" / "values.csv"
    table = run / "spec" / "table.md"
    values.write_text(values.read_text().replace("ff temp=-40,2.5,", "ff temp=-40,3.0001,"))
    edit_report(run, lambda report: report["figures"].update({"spec.line_sensitivity": 3.0001}))
    table.write_text(table.read_text().replace("| at most 3 | 2.5 | %/V | ff temp=-40 | 1.2 | 2.5 | met |",
                                               "| at most 3 | 3.0001 | %/V | ff temp=-40 | 1.2 | 3.0001 | met |"))
    with pytest.raises(datasheet.DatasheetError, match="is missed against at most 3, but table.md says 'met'"):
        generate(tmp_path, run)
    table.write_text(table.read_text().replace("| 3.0001 | met |", "| 3.0001 | missed |"))
    text, _ = generate(tmp_path, run)
    assert table_line(text, "Line sensitivity from 2.7 to 3.6 V")[2:] == ["3.0001", "%/V", "ff, -40 C", "missed"]


def test_row_at_its_minimum_is_met_and_just_under_is_missed():
    rows = rows_of()
    assert rows[0]["status"] == "met"
    assert datasheet.margin(0.95, 0.95, 1.05) == 0
    assert datasheet.margin(0.9499, 0.95, 1.05) < 0
    assert datasheet.margin(1.0501, 0.95, 1.05) < 0


def test_place_reads_as_corner_temperature_supply():
    assert datasheet.place("ff_res_wcs temp=-40 vdd=2.7") == "ff_res_wcs, -40 C, 2.7 V"
    assert datasheet.place("tt temp=27 vdd=3.3, sigma/mean of 40 samples") == "tt, 27 C, 3.3 V, sigma/mean of 40 samples"
    assert datasheet.place("the bounding box of iref") == "the bounding box of iref"


def test_own_output_is_not_a_change_of_the_checkout(tmp_path):
    def git(*arguments):
        subprocess.run(["git", "-C", str(tmp_path), *arguments], check=True, capture_output=True)

    (tmp_path / "doc" / "pictures").mkdir(parents=True)
    run = tmp_path / "build" / "spec"
    run.mkdir(parents=True)
    (run / "values.csv").write_text("row\n")
    for name in ("doc/datasheet.md", "doc/pictures/datasheet-drift.png", "doc/iref.md"):
        (tmp_path / name).write_text("a\n")
    git("init", "-q")
    git("add", "doc")
    git("-c", "user.name=ci", "-c", "user.email=ci@localhost", "commit", "-q", "-m", "start")

    for name in ("doc/datasheet.md", "doc/pictures/datasheet-drift.png"):
        (tmp_path / name).write_text("b\n")
    assert datasheet.provenance(tmp_path / "build")["changed"] is False
    (tmp_path / "doc/iref.md").write_text("b\n")
    assert datasheet.provenance(tmp_path / "build")["changed"] is True

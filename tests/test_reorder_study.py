"""Reorder study: netlist shuffling, deck edits and run verdicts, and one ngspice run."""

import math
import re
import shutil
from pathlib import Path

import pytest

import reorder

CASES = Path(__file__).parent / "cases"
NETLIST = (CASES / "reorder" / "cells.spice").read_text()
DECK = (CASES / "reorder" / "run.sp").read_text()


# reordering

def body(text):
    lines = text.split("\n")
    return lines[lines.index(".subckt iref a b") + 1:lines.index(".ends iref")]


def test_reorder_keeps_every_line_inside_the_subcircuit():
    shuffled = reorder.reorder(NETLIST, 3)
    assert sorted(body(shuffled)) == sorted(body(NETLIST))
    assert shuffled.split("\n")[:2] == NETLIST.split("\n")[:2]
    assert shuffled.rstrip().endswith(".ends iref")


def test_reorder_is_fixed_by_its_seed():
    assert reorder.reorder(NETLIST, 5) == reorder.reorder(NETLIST, 5)
    assert len({tuple(body(reorder.reorder(NETLIST, seed))) for seed in range(1, 9)}) > 1


def test_reorder_without_the_subcircuit_fails():
    with pytest.raises(ValueError, match="no single"):
        reorder.reorder(NETLIST.replace(".ends iref", ".ends"), 1)
    with pytest.raises(ValueError, match="no single"):
        reorder.reorder(NETLIST + NETLIST, 1)


def test_reorder_refuses_continuation_lines():
    with pytest.raises(ValueError, match="continuation"):
        reorder.reorder(NETLIST.replace("R1 a h 500", "R1 a h\n+ 500"), 1)


# deck edits

def test_option_is_replaced_where_it_stands():
    deck = reorder.set_options(DECK, ["reltol=1e-4"])
    assert ".option method=gear reltol=1e-4" in deck
    assert "reltol=1e-3" not in deck


def test_new_option_goes_on_the_last_option_line():
    deck = reorder.set_options(DECK + "\n.option rshunt=1e12\n", ["trtol=1"])
    assert deck.rstrip().endswith(".option rshunt=1e12 trtol=1")


def test_option_edit_needs_an_option_line_and_a_value():
    with pytest.raises(ValueError, match="no .option"):
        reorder.set_options(DECK.replace(".option", "*option"), ["reltol=1e-4"])
    with pytest.raises(ValueError, match="KEY=VALUE"):
        reorder.set_options(DECK, ["reltol"])


def test_stop_time_is_replaced_only_where_it_is_a_number():
    assert "tran 10p 5n" in reorder.set_stop(DECK, "5n")
    with pytest.raises(ValueError, match="literal"):
        reorder.set_stop(DECK.replace("tran 10p 20n", "tran 10p $stop_at 0 1u"), "5n")


# verdicts on two logs of the hold testbench, the second start at ss_res_wcs, -40 C, 2.7 V

def test_log_that_stopped_in_the_solver():
    assert reorder.verdict((CASES / "reorder_stopped.log").read_text()).startswith(
        "doAnalyses: TRAN:  Timestep too small; time = 1.43181e-05")


def test_log_that_ran():
    assert reorder.verdict((CASES / "reorder_ran.log").read_text()) == "ran"


def test_transient_op_fallback_counts_as_stopped():
    text = (CASES / "reorder_ran.log").read_text() + "Note: Transient op started\n"
    assert reorder.verdict(text) == "Note: Transient op started"


def test_empty_or_cut_log_fails():
    with pytest.raises(ValueError, match="no finished"):
        reorder.verdict("")
    with pytest.raises(ValueError, match="no finished"):
        reorder.verdict("Circuit: hold\nDoing analysis at TEMP = -40\n")


def test_missing_run_folder_fails(tmp_path, capsys):
    with pytest.raises(SystemExit):
        reorder.main([str(tmp_path / "nothing"), "--out", str(tmp_path / "out")])


def test_stop_on_a_deck_without_a_literal_stop_time_fails_before_any_run(tmp_path, capsys):
    source = tmp_path / "rc"
    shutil.copytree(CASES / "reorder", source)
    deck = source / "run.sp"
    deck.write_text(re.sub(r"(?m)^(\s*\.?tran\s+\S+\s+)\S+", r"\g<1>{stop_at}", deck.read_text()))
    with pytest.raises(SystemExit):
        reorder.main([str(source), "--stop", "5n", "--out", str(tmp_path / "out")])
    assert "no tran line with a literal stop time" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# one ngspice run: the reordered RC gives the same step as the original and as the hand value

def test_reordered_rc_matches_hand_value(tmp_path, capsys):
    source = tmp_path / "rc"
    shutil.copytree(CASES / "reorder", source)
    assert reorder.main([str(source), "--seeds", "1:4", "--set", "reltol=1e-4",
                         "--out", str(tmp_path / "out"), "--jobs", "2"]) == 0
    assert "rc: 0 of 3 runs stopped" in capsys.readouterr().out
    values = []
    for seed in (1, 2, 3):
        log = (tmp_path / "out" / "rc" / str(seed) / "run.log").read_text()
        values.append(float(re.search(r"vtau\s*=\s*(\S+)", log).group(1)))
    assert max(values) - min(values) < 1e-6
    assert values[0] == pytest.approx(1 - math.exp(-1), rel=2e-3)

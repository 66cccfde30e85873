"""Net capacitance of klayout-pex against Magic (floorbias.kpex)."""

from pathlib import Path

import pytest

from floorbias import kpex

CASES = Path(__file__).parent / "cases"
MAGIC = CASES / "kpex_pair_magic.spice"


def rows_by_net(kpex_case, magic_case=MAGIC, gate_area_cap=0.0):
    result = kpex.check(CASES / kpex_case, magic_case, gate_area_cap)
    return {row.net: row for row in result.rows}, result


# numbers and names

@pytest.mark.parametrize("word, value", [("1f", 1e-15), ("2.5e-15", 2.5e-15), ("0.3p", 0.3e-12),
                                         ("4MEG", 4e6), ("1.2fF", 1.2e-15), ("-3", -3.0)])
def test_spice_numbers(word, value):
    assert kpex.spice_number(word) == pytest.approx(value)


@pytest.mark.parametrize("word", ["nine", "1..5f", "", "f1", "nan", "inf"])
def test_garbled_numbers_fail(word):
    with pytest.raises(kpex.ExtractionError):
        kpex.spice_number(word)


@pytest.mark.parametrize("node, net", [("\\$I10", "$I10"), ("ng__label5xt11", "NG"),
                                       ("net_389_93_9_575__a_77986_1915t0", "NET_389_93_9_575"), ("VSS", "VSS")])
def test_node_names(node, net):
    assert kpex.net_of(node) == net


# totals

def test_totals_of_the_pair():
    rows, result = rows_by_net("kpex_pair.spice")
    assert list(rows) == ["A", "B", "VSS", kpex.OTHERS]
    expected = {"A": (10.5, 10.0), "B": (8.0, 10.0), "VSS": (18.7, 20.0), kpex.OTHERS: (2.2, 2.0)}
    for net, (kpex_fF, magic_fF) in expected.items():
        assert rows[net].kpex == pytest.approx(kpex_fF * 1e-15)
        assert rows[net].magic == pytest.approx(magic_fF * 1e-15)
    assert all(row.passed() for row in rows.values())
    assert result.within["Magic"] == {"A": pytest.approx(0.3e-15)}
    assert result.within["klayout-pex"] == {}


def test_coupling_counts_on_both_nets():
    totals, within = kpex.net_totals([("a", "b", 1.0), ("a", "0", 2.0), ("b__t1", "b__t2", 4.0)])
    assert totals == {"A": 3.0, "B": 1.0}
    assert within == {"B": 4.0}


# limit

@pytest.mark.parametrize("case, ratio", [("kpex_pair_high.spice", 1.31), ("kpex_pair_low.spice", 0.69)])
def test_just_past_the_limit_fails(case, ratio):
    rows, _ = rows_by_net(case)
    assert rows["B"].ratio == pytest.approx(ratio)
    assert not rows["B"].passed()
    assert kpex.main([str(CASES / case), str(MAGIC)]) == 1


@pytest.mark.parametrize("case, ratio", [("kpex_pair_high_inside.spice", 1.29), ("kpex_pair_low_inside.spice", 0.71)])
def test_just_inside_the_limit_passes(case, ratio):
    rows, _ = rows_by_net(case)
    assert rows["B"].ratio == pytest.approx(ratio)
    assert kpex.main([str(CASES / case), str(MAGIC)]) == 0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_row_in_either_order(order):
    rows = [kpex.Row("X", 1.2, 1.0), kpex.Row("Y", 0.75, 1.0)]
    assert kpex.worst([rows[index] for index in order]).net == "Y"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_above_and_below_in_either_order(order):
    rows = [kpex.Row("X", 1.26, 1.0), kpex.Row("Y", 0.8, 1.0)]
    assert kpex.worst([rows[index] for index in order]).net == "X"


def test_report_names_the_worst(capsys):
    assert kpex.main([str(CASES / "kpex_pair_low.spice"), str(MAGIC)]) == 1
    output = capsys.readouterr().out
    assert "kpex: FAIL, 1 of 4 rows, worst B at 0.690" in output
    assert "left out, within one net in Magic: A 0.30 fF" in output


# gate share

def test_gate_share_is_taken_off_gate_and_bulk():
    rows, result = rows_by_net("kpex_pair.spice", gate_area_cap=500)
    assert result.taken_off == {"A": pytest.approx(1e-15), "VSS": pytest.approx(1e-15)}
    assert rows["A"].magic == pytest.approx(9e-15)
    assert rows["VSS"].magic == pytest.approx(19e-15)
    assert rows["B"].magic == pytest.approx(10e-15)


def test_gate_share_larger_than_the_net_fails():
    with pytest.raises(kpex.ExtractionError, match="gate share of A"):
        kpex.check(CASES / "kpex_pair.spice", MAGIC, 6000)


# resistor bodies

CHAIN, CHAIN_MAGIC = CASES / "kpex_chain.spice", CASES / "kpex_chain_magic.spice"


def chain_rows(body_cap, magic_case=CHAIN_MAGIC):
    result = kpex.check(CHAIN, magic_case, body_cap=body_cap)
    return {row.net: row for row in result.rows}, result


def test_body_share_is_taken_off_bulk_and_other_nets():
    rows, result = chain_rows((100, 50))
    assert result.bodies == {"VSS": pytest.approx(3e-15)}
    assert rows["VSS"].magic == pytest.approx(22e-15)
    assert rows[kpex.OTHERS].magic == pytest.approx(3e-15)
    assert rows["A"].magic == pytest.approx(10e-15)
    assert all(row.passed() for row in rows.values())


def test_bodies_fail_without_the_share():
    rows, result = chain_rows((0, 0))
    assert result.bodies == {}
    assert rows[kpex.OTHERS].ratio == pytest.approx(0.5)
    assert kpex.main([str(CHAIN), str(CHAIN_MAGIC)]) == 1


def test_kit_figures_for_a_segment():
    share = kpex.body_share([("VSS", 0.5 * 24, 2 * 24)], kpex.KIT_GATE_AREA_CAP, kpex.KIT_POLY_PERIMETER_CAP)
    assert share["VSS"] == pytest.approx(3.18697e-15)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_body_share_in_either_order(order):
    resistors = [("VSS", 5.0, 20.0), ("sub__t1", 5.0, 20.0), ("VSS", 2.0, 8.0)]
    share = kpex.body_share([resistors[index] for index in order], 100, 50)
    assert share == {"VSS": pytest.approx(2.1e-15), "SUB": pytest.approx(1.5e-15)}


def perimeter_cap_for(ratio):
    # kpex holds 3 fF on other nets and Magic 6 fF less the share of two 20 um edges
    return (6 - 3 / ratio) / 2 / 20 * 1000


@pytest.mark.parametrize("ratio, code", [(1.31, 1), (1.29, 0), (0.71, 0), (0.69, 1)])
def test_other_nets_at_the_limit_with_the_share(ratio, code):
    perimeter = perimeter_cap_for(ratio)
    rows, _ = chain_rows((0, perimeter))
    assert rows[kpex.OTHERS].ratio == pytest.approx(ratio)
    assert kpex.main([str(CHAIN), str(CHAIN_MAGIC), "--body-cap", "0", str(perimeter)]) == code


@pytest.mark.parametrize("body_cap, words", [((0, 160), "body share of the resistors"),
                                             ((0, 700), "body share of VSS")])
def test_body_share_larger_than_magic_fails(body_cap, words):
    with pytest.raises(kpex.ExtractionError, match=words):
        chain_rows(body_cap)


def test_report_names_the_body_share(capsys):
    assert kpex.main([str(CHAIN), str(CHAIN_MAGIC), "--body-cap", "100", "50"]) == 0
    output = capsys.readouterr().out
    assert "100 aF/um2 and 50 aF/um of resistor body: VSS 3.00 fF, (other nets) 3.00 fF" in output


@pytest.mark.parametrize("magic_case, words", [("kpex_chain_magic_no_length.spice", "resistor without w and l"),
                                               ("kpex_chain_magic_no_bulk.spice", "resistor without two ends and a bulk"),
                                               ("kpex_missing.spice", "no netlist")])
def test_bad_resistor_input_fails(magic_case, words, capsys):
    with pytest.raises(kpex.ExtractionError, match=words):
        chain_rows((100, 50), CASES / magic_case)
    assert kpex.main([str(CHAIN), str(CASES / magic_case), "--body-cap", "100", "50"]) == 2
    assert "kpex: ERROR" in capsys.readouterr().out


def test_body_cap_takes_two_figures():
    with pytest.raises(SystemExit):
        kpex.main([str(CHAIN), str(CHAIN_MAGIC), "--body-cap", "100"])


# bad input

@pytest.mark.parametrize("kpex_case, magic_case, words", [
    ("kpex_missing.spice", "kpex_pair_magic.spice", "no netlist"),
    ("kpex_pair.spice", "kpex_missing.spice", "no netlist"),
    ("kpex_garbled.spice", "kpex_pair_magic.spice", "exactly two nodes"),
    ("kpex_garbled_value.spice", "kpex_pair_magic.spice", "'nine' is not a number"),
    ("kpex_no_ends.spice", "kpex_pair_magic.spice", "no .ends"),
    ("kpex_no_capacitors.spice", "kpex_pair_magic.spice", "no capacitors"),
    ("kpex_pair_extra_port.spice", "kpex_pair_magic.spice", "net C has no capacitance in the Magic netlist"),
    ("kpex_pair.spice", "kpex_magic_garbled_mos.spice", "MOS without w and l"),
    ("kpex_pair.spice", "kpex_no_capacitors.spice", "no capacitors"),
])
def test_bad_input_fails(kpex_case, magic_case, words, capsys):
    with pytest.raises(kpex.ExtractionError, match=words):
        kpex.check(CASES / kpex_case, CASES / magic_case)
    assert kpex.main([str(CASES / kpex_case), str(CASES / magic_case)]) == 2
    assert "kpex: ERROR" in capsys.readouterr().out


def test_no_subcircuit_fails(tmp_path):
    path = tmp_path / "plain.spice"
    path.write_text("* no subcircuit\nC1 a b 1f\n")
    with pytest.raises(kpex.ExtractionError, match="no .subckt"):
        kpex.read_netlist(path)

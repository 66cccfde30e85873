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


def chain_rows(leave_floating, magic_case=CHAIN_MAGIC):
    result = kpex.check(CHAIN, magic_case, leave_floating=leave_floating)
    return {row.net: row for row in result.rows}, result


def test_floating_nodes_are_the_resistor_bodies():
    # the two body nodes carry only capacitors and a 1e15 Ohm tie to ground; net_2_10 joins the segments,
    # and A__t0, B__t0 reach their ports through wire resistors
    netlist = kpex.read_netlist(CHAIN_MAGIC)
    assert kpex.floating_nodes(netlist) == {"NET_1_N0_12", "NET_2_N0_12"}
    assert kpex.floating_nodes(kpex.read_netlist(CHAIN)) == set()


def test_floating_nodes_are_left_out_by_hand():
    # Magic: VSS has 10 + 10 + 1 fF on joined nodes and 2 + 2 fF on the bodies, which also share 0.5 fF.
    # Left out: 2 + 2 + 0.5 = 4.5 fF, so VSS reads 21 fF and the other nets 1 fF against klayout-pex's 3 fF.
    rows, result = chain_rows(True)
    assert result.left_out == pytest.approx(4.5e-15)
    assert result.bodies == {"NET_1_N0_12": pytest.approx(2.5e-15), "NET_2_N0_12": pytest.approx(2.5e-15)}
    assert rows["VSS"].magic == pytest.approx(21e-15)
    assert rows[kpex.OTHERS].magic == pytest.approx(1e-15)
    assert rows["A"].magic == pytest.approx(10e-15)


def test_bodies_are_counted_without_the_option():
    rows, result = chain_rows(False)
    assert result.bodies == {}
    assert rows["VSS"].magic == pytest.approx(25e-15)
    assert rows[kpex.OTHERS].magic == pytest.approx(6e-15)
    assert kpex.main([str(CHAIN), str(CHAIN_MAGIC)]) == 1


@pytest.mark.parametrize("first", [True, False])
def test_a_capacitor_to_a_body_is_left_out_with_the_body_first_or_second(tmp_path, first):
    text = CHAIN_MAGIC.read_text()
    line = "Cw2 net_2_10 VSS 1f"
    swapped = "Cw2 VSS net_2_10 1f"
    body = "Cw6 net_1_n0_12 net_2_10 0.7f" if first else "Cw6 net_2_10 net_1_n0_12 0.7f"
    case = tmp_path / "chain_magic.spice"
    case.write_text(text.replace(line, swapped + "\n" + body))
    rows, result = chain_rows(True, case)
    assert result.left_out == pytest.approx(5.2e-15)
    assert rows[kpex.OTHERS].magic == pytest.approx(1e-15)


@pytest.mark.parametrize("ratio, code", [(1.31, 1), (1.29, 0), (0.71, 0), (0.69, 1)])
def test_other_nets_at_the_limit_with_the_bodies_left_out(tmp_path, ratio, code):
    # klayout-pex holds 3 fF on the segment node; Magic's joined node is set to 3 / ratio fF
    case = tmp_path / "chain_magic.spice"
    case.write_text(CHAIN_MAGIC.read_text().replace("Cw2 net_2_10 VSS 1f", f"Cw2 net_2_10 VSS {3 / ratio:.6f}f"))
    rows, _ = chain_rows(True, case)
    assert rows[kpex.OTHERS].ratio == pytest.approx(ratio, rel=1e-5)
    assert kpex.main([str(CHAIN), str(case), "--leave-floating"]) == code


def test_report_names_what_was_left_out(capsys):
    kpex.main([str(CHAIN), str(CHAIN_MAGIC), "--leave-floating"])
    output = capsys.readouterr().out
    assert "left out of Magic's totals, 2 nodes that no device, wire or port joins: 4.50 fF of capacitors" in output


def test_missing_magic_netlist_fails_with_the_option(capsys):
    assert kpex.main([str(CHAIN), str(CASES / "kpex_missing.spice"), "--leave-floating"]) == 2
    assert "kpex: ERROR" in capsys.readouterr().out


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

"""Our device layers against the kit's PCells (XOR), in one klayout run."""

from pathlib import Path

import pytest

from floorbias import pcells
from floorbias.pcells import Point

CASES = Path(__file__).parent / "cases"
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"

# w, l and ng, where a length of None stands for the shortest the device allows
MOS_SIZES = [
    (0.3, None, 1),
    (20, 10, 2),
    (10, 10, 1),
    (4, 1, 1),
    (0.3, 10, 1),
    (4, 4, 1),
    (4, 4, 2),
    (4, 4, 4),
    (4, 1, 2),
    (4, 1, 4),
    (0.6, None, 2),
    (10, None, 1),
    (1.2, 0.65, 4),
    (40, 2, 4),
]
RPPD_SIZES = [(0.5, 0.5), (0.5, 18.93), (4, 4), (4, 1), (0.5, 19.5), (0.5, 1), (1, 0.5), (1, 10), (2, 2),
              (10, 10), (0.8, 5), (0.5, 100), (3, 0.75)]
SHORTEST = {NMOS: 0.45, PMOS: 0.40}


def sweep():
    points = []
    for device, short in ((NMOS, "nmos"), (PMOS, "pmos")):
        for w, l, ng in MOS_SIZES:
            l = l or SHORTEST[device]
            points.append(Point(f"{short}_w{w:g}_l{l:g}_ng{ng}", device, w, l, ng))
    points += [Point(f"rppd_w{w:g}_l{l:g}", "rppd", w, l) for w, l in RPPD_SIZES]
    return points


SWEEP = sweep()
MOVED = Point("nmos_w4_l1_ng1_moved", NMOS, 4, 1, 1, offset=(5, 0))


class KnownMiss(AssertionError):
    pass


def read_known(path):
    """{point: {layer: (xor_um2, what differs)}} from the file of known misses."""
    known = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split("\t")
        if len(fields) != 4:
            raise ValueError(f"{path.name}:{number}: expected point, layer, area and note")
        point, layer, area, note = fields
        known.setdefault(point, {})[layer] = (float(area), note)
    return known


KNOWN = read_known(CASES / "pcell_xor_known.txt")


def reason(point):
    return ", ".join(f"{layer} differs by {area:g} um2 ({note})" for layer, (area, note) in KNOWN[point].items())


def case(point):
    if point.name not in KNOWN:
        return pytest.param(point, id=point.name)
    miss = pytest.mark.xfail(strict=False, raises=KnownMiss, reason=reason(point.name))
    return pytest.param(point, id=point.name, marks=[miss])


@pytest.fixture(scope="module")
def report(tmp_path_factory):
    return pcells.run(SWEEP + [MOVED], tmp_path_factory.mktemp("pcell_xor"))


@pytest.fixture(scope="module")
def found(report):
    return pcells.differences(report)


def test_sweep_holds_the_required_sizes():
    names = {point.name for point in SWEEP}
    for device in (NMOS, PMOS, "rppd"):
        assert sum(point.device == device for point in SWEEP) >= 12
    assert {"nmos_w0.3_l0.45_ng1", "pmos_w0.3_l0.4_ng1", "rppd_w0.5_l0.5", "rppd_w0.5_l18.93"} <= names
    for short in ("nmos", "pmos"):
        for size in ("w20_l10_ng2", "w10_l10_ng1", "w4_l1_ng1", "w0.3_l10_ng1", "w4_l4_ng1", "w4_l4_ng2", "w4_l4_ng4"):
            assert f"{short}_{size}" in names
    assert set(KNOWN) <= names, "the file of known misses names a point that is no longer swept"


@pytest.mark.parametrize("point", [case(point) for point in SWEEP])
def test_point_matches_the_kit(found, point):
    differ = found[point.name]
    if not differ:
        return
    expected = {layer: area for layer, (area, _) in KNOWN.get(point.name, {}).items()}
    new = {layer: area for layer, area in differ.items() if abs(area - expected.get(layer, -1)) > 5e-7}
    assert not new, f"{point.name}: " + ", ".join(f"{layer} differs by {area:g} um2" for layer, area in new.items())
    raise KnownMiss(f"{point.name}: " + ", ".join(f"{layer} by {area:g} um2" for layer, area in differ.items()))


def test_every_point_has_every_layer(report):
    points = {point.name: point for point in SWEEP + [MOVED]}
    assert {row.point for row in report} == set(points)
    for name, point in points.items():
        assert [row.layer for row in report if row.point == name] == list(point.layers)


def test_alignment_is_on_the_active_or_the_body(report):
    moved = {row.point: row.moved_nm for row in report}
    assert moved[MOVED.name] == (5, 0)
    assert all(moved[point.name] == (0, 0) for point in SWEEP)


def test_one_grid_step_is_a_difference(report, found):
    assert pcells.point_verdicts(report)[MOVED.name] == "differs"

    # 5 nm along x leaves two slivers of 5 nm by the 4 um of the active
    assert found[MOVED.name]["Activ"] == pytest.approx(0.04, abs=1e-9)


def test_mask_is_on_the_mos_bus_layers_only(report):
    rows = {(row.point, row.layer): row for row in report}
    for point in SWEEP:
        if point.device == "rppd":
            assert all(rows[point.name, layer].mask_um2 == 0 for layer in point.layers)
            continue
        assert rows[point.name, "GatPoly"].masked_um2 > 0
        assert rows[point.name, "Activ"].mask_um2 == 0
        assert rows[point.name, "nSD"].mask_um2 == 0


def test_klayout_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pcells.ComparisonError, match="klayout: the KLayout application is not on PATH"):
        pcells.run(SWEEP[:1], tmp_path / "run")


def test_kit_missing_fails(tmp_path):
    with pytest.raises(pcells.ComparisonError, match="SG13_dev: the kit's PCell library is not loaded"):
        pcells.run(SWEEP[:1], tmp_path / "run", kit=tmp_path / "no-such-kit")
    assert not (tmp_path / "run" / "pcell_xor.txt").exists()


def test_report_case_reads():
    rows = pcells.read_report(CASES / "pcell_xor_report.txt")
    assert len(rows) == 21
    assert pcells.differences(rows) == {"nmos_w4_l1_ng2": {"Activ": 0.000001}, "pmos_w0.3_l0.4_ng1": {},
                                        "rppd_w4_l1": {"EXTBlock": 0.0488}}
    assert pcells.point_verdicts(rows) == {"nmos_w4_l1_ng2": "differs", "pmos_w0.3_l0.4_ng1": "same",
                                           "rppd_w4_l1": "differs"}


def test_report_round_trip(tmp_path):
    rows = pcells.read_report(CASES / "pcell_xor_report.txt")
    pcells.write_report(tmp_path / "again.txt", rows, ["copy"])
    assert pcells.read_report(tmp_path / "again.txt") == rows


@pytest.mark.parametrize("name, message", [
    ("pcell_xor_garbled.txt", "is not a number"),
    ("pcell_xor_cut.txt", "cut short"),
    ("pcell_xor_verdict.txt", "verdict same does not go with an XOR of 0.000001"),
    ("pcell_xor_no_layer.txt", "has no row for SalBlock"),
    ("pcell_xor_none.txt", "no such report"),
])
def test_bad_report_fails_to_parse(name, message):
    with pytest.raises(pcells.ReportError, match=message):
        pcells.read_report(CASES / name)

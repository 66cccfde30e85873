"""Our device layers against the kit's PCells (XOR), in one klayout run."""

from pathlib import Path

import klayout.db as db
import pytest

from floorbias import pcells, tech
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
    (20, 5, 2),
]
RPPD_SIZES = [(0.5, 0.5), (0.5, 18.93), (0.5, 22.07), (4, 4), (4, 1), (0.5, 19.5), (0.5, 1), (1, 0.5), (1, 10), (2, 2),
              (10, 10), (0.8, 5), (0.5, 100), (3, 0.75)]
RSIL_SIZES = [(0.5, 0.5), (0.5, 560), (0.5, 37.7), (0.5, 1), (1, 0.5), (1, 10), (2, 2), (4, 1), (10, 10),
              (0.8, 5), (0.505, 5.555), (3, 0.75), (0.5, 100)]
SHORTEST = {NMOS: 0.45, PMOS: 0.40}


def sweep():
    points = []
    for device, short in ((NMOS, "nmos"), (PMOS, "pmos")):
        for w, l, ng in MOS_SIZES:
            l = l or SHORTEST[device]
            points.append(Point(f"{short}_w{w:g}_l{l:g}_ng{ng}", device, w, l, ng))
    points += [Point(f"rppd_w{w:g}_l{l:g}", "rppd", w, l) for w, l in RPPD_SIZES]
    points += [Point(f"rsil_w{w:g}_l{l:g}", "rsil", w, l) for w, l in RSIL_SIZES]
    return points


SWEEP = sweep()
MOVED = Point("nmos_w4_l1_ng1_moved", NMOS, 4, 1, 1, offset=(5, 0))
MOVED_RSIL = Point("rsil_w1_l10_moved", "rsil", 1, 10, offset=(5, 0))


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
    return pcells.run(SWEEP + [MOVED, MOVED_RSIL], tmp_path_factory.mktemp("pcell_xor"))


@pytest.fixture(scope="module")
def found(report):
    return pcells.differences(report)


def test_sweep_holds_the_required_sizes():
    names = {point.name for point in SWEEP}
    for device in (NMOS, PMOS, "rppd", "rsil"):
        assert sum(point.device == device for point in SWEEP) >= 12
    assert {"nmos_w0.3_l0.45_ng1", "pmos_w0.3_l0.4_ng1", "rppd_w0.5_l0.5", "rppd_w0.5_l18.93"} <= names

    # the kit PCell's rsil default, one long rsil and the reference's Rs segments
    assert {"rsil_w0.5_l0.5", "rsil_w0.5_l560", "rsil_w0.5_l37.7", "rppd_w0.5_l22.07"} <= names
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
    points = {point.name: point for point in SWEEP + [MOVED, MOVED_RSIL]}
    assert {row.point for row in report} == set(points)
    for name, point in points.items():
        assert [row.layer for row in report if row.point == name] == list(point.layers)


def test_alignment_is_on_the_active_or_the_body(report):
    moved = {row.point: row.moved_nm for row in report}
    assert moved[MOVED.name] == moved[MOVED_RSIL.name] == (5, 0)
    assert all(moved[point.name] == (0, 0) for point in SWEEP)


def test_one_grid_step_is_a_difference(report, found):
    assert pcells.point_verdicts(report)[MOVED.name] == "differs"

    # 5 nm along x leaves two slivers of 5 nm by the 4 um of the active
    assert found[MOVED.name]["Activ"] == pytest.approx(0.04, abs=1e-9)


def test_one_grid_step_shows_on_every_rsil_layer(found):
    # two slivers of 5 nm along the 10 um body, so the kit's PCell draws RES and PolyRes there too
    layers = found[MOVED_RSIL.name]
    assert layers["RES"] == layers["PolyRes"] == pytest.approx(0.1, abs=1e-9)
    assert layers["GatPoly"] == pytest.approx(4 * 0.005 * 0.35, abs=1e-9)
    assert set(layers) == {"RES", "PolyRes", "GatPoly", "EXTBlock"}


def test_mask_is_on_the_mos_bus_layers_only(report):
    rows = {(row.point, row.layer): row for row in report}
    for point in SWEEP:
        if point.device in tech.RESISTOR_DEVICES:
            assert all(rows[point.name, layer].mask_um2 == 0 for layer in point.layers)
            continue
        assert rows[point.name, "GatPoly"].masked_um2 > 0
        assert rows[point.name, "Activ"].mask_um2 == 0
        assert rows[point.name, "nSD"].mask_um2 == 0


# the gate-bus mask
#
# The 20/10 um unit in 2 fingers has its active from 0 to 10 um high and its
# gate bus 70 nm (Gat.d) above it, 360 nm high, from x = 0.34 to 20.72 um. So
# the GatPoly mask is 20.38 x 0.36 = 7.3368 um2. The PCell's gates end 180 nm
# (Gat.c) above the active, so 2 x 10 x 0.11 = 2.2 um2 of the mask is the
# PCell's poly too, and the XOR under the mask is 5.1368 um2.

UNIT = "w20_l10_ng2"


# A cell does not keep its layout alive, so the layouts are held here for the session
LAYOUTS = []


def drawn(point):
    layout = db.Layout()
    layout.dbu = tech.DBU
    LAYOUTS.append(layout)
    return pcells.our_cell(layout, point)


def altered(point, layer, change):
    """Our drawing of point with one layer replaced by change(region of that layer), in nm."""
    cell = drawn(point)
    shapes = cell.shapes(cell.layout().layer(*tech.LAYERS[layer]))
    region = change(pcells.region(cell, layer))
    shapes.clear()
    shapes.insert(region)
    return cell


def rows_by_layer(ours, kit, point):
    return {row.layer: row for row in pcells.compare(ours, kit, point)}


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_mask_area_of_the_documented_unit(device):
    point = Point(f"unit_{UNIT}", device, 20, 10, 2)
    rows = rows_by_layer(drawn(point), drawn(point), point)
    assert rows["GatPoly"].mask_um2 == pytest.approx(7.3368, abs=1e-9)
    assert all(row.verdict == "same" and row.masked_um2 == 0 for row in rows.values())
    assert rows["Activ"].mask_um2 == rows["nSD"].mask_um2 == 0


@pytest.mark.parametrize("short", ["nmos", "pmos"])
def test_mask_area_of_the_documented_unit_against_the_kit(report, short):
    rows = {row.layer: row for row in report if row.point == f"{short}_{UNIT}"}
    assert rows["GatPoly"].mask_um2 == pytest.approx(7.3368, abs=1e-6)
    assert rows["GatPoly"].masked_um2 == pytest.approx(5.1368, abs=1e-6)


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_gate_narrower_in_the_kit_is_a_difference(device):
    # the kit's left gate 10 nm shorter along its whole height: of the 10 nm strip only
    # the 0.36 um through the bus is masked, and the 10.25 um below the bus edge is not
    point = Point(f"unit_{UNIT}", device, 20, 10, 2)
    kit = altered(point, "GatPoly", lambda poly: poly - db.Region(db.Box(340, -180, 350, 10430)))
    rows = rows_by_layer(drawn(point), kit, point)
    assert rows["GatPoly"].verdict == "differs"
    assert rows["GatPoly"].xor_um2 == pytest.approx(0.1025, abs=1e-9)
    assert rows["GatPoly"].masked_um2 == pytest.approx(0.0036, abs=1e-9)


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_gate_narrower_in_our_drawing_is_never_masked(device):
    # the same strip the other way round, 0.1025 + 0.0036 um2, is the PCell's alone
    point = Point(f"unit_{UNIT}", device, 20, 10, 2)
    ours = altered(point, "GatPoly", lambda poly: poly - db.Region(db.Box(340, -180, 350, 10430)))
    rows = rows_by_layer(ours, drawn(point), point)
    assert rows["GatPoly"].xor_um2 == pytest.approx(0.1061, abs=1e-9)
    assert rows["GatPoly"].masked_um2 == 0


def test_wider_well_is_a_difference_below_the_bus():
    # our NWell 100 nm further left over its 11.39 um height, 0.7 um of that above the bus edge
    point = Point(f"unit_{UNIT}", PMOS, 20, 10, 2)
    ours = altered(point, "NWell", lambda well: well + db.Region(db.Box(-720, -620, -620, 10770)))
    rows = rows_by_layer(ours, drawn(point), point)
    assert rows["NWell"].verdict == "differs"
    assert rows["NWell"].xor_um2 == pytest.approx(1.069, abs=1e-9)
    assert rows["NWell"].masked_um2 == pytest.approx(0.07, abs=1e-9)


def test_oxide_longer_at_the_bottom_is_a_difference():
    point = Point(f"unit_{UNIT}", NMOS, 20, 10, 2)
    ours = altered(point, "ThickGateOx", lambda oxide: oxide.sized(db.Vector(0, 100)))
    rows = rows_by_layer(ours, drawn(point), point)

    # 100 nm more at either end of the 21.6 um wide oxide, and only the top strip is masked
    assert rows["ThickGateOx"].verdict == "differs"
    assert rows["ThickGateOx"].xor_um2 == pytest.approx(2.16, abs=1e-9)
    assert rows["ThickGateOx"].masked_um2 == pytest.approx(2.16, abs=1e-9)


# a 300 nm square of our own in the middle of the bus, which lies in the mask's frame
SQUARE = db.Box(5000, 10100, 5300, 10400)


def test_a_layer_the_mask_does_not_hide_differs_inside_the_bus():
    point = Point(f"unit_{UNIT}", NMOS, 20, 10, 2)
    ours = altered(point, "nSD", lambda region: region + db.Region(SQUARE))
    rows = rows_by_layer(ours, drawn(point), point)
    assert rows["nSD"].verdict == "differs"
    assert rows["nSD"].xor_um2 == pytest.approx(0.09, abs=1e-9)
    assert rows["nSD"].mask_um2 == 0


@pytest.mark.parametrize("layer", ["NWell", "pSD"])
def test_stray_well_or_implant_over_an_nmos_bus_is_a_difference(layer):
    # our nmos draws neither layer
    point = Point(f"unit_{UNIT}", NMOS, 20, 10, 2)
    ours = altered(point, layer, lambda region: region + db.Region(SQUARE))
    row = rows_by_layer(ours, drawn(point), point)[layer]
    assert (row.verdict, row.xor_um2) == ("differs", pytest.approx(0.09, abs=1e-9))


@pytest.mark.parametrize("layer", ["GatPoly", "NWell", "pSD"])
def test_stray_shape_above_a_pmos_unit_is_a_difference(layer):
    # a 300 nm square at 12 um, above the drain rail and apart from every other shape of the layer
    point = Point(f"unit_{UNIT}", PMOS, 20, 10, 2)
    ours = altered(point, layer, lambda region: region + db.Region(db.Box(5000, 12000, 5300, 12300)))
    row = rows_by_layer(ours, drawn(point), point)[layer]
    assert (row.verdict, row.xor_um2) == ("differs", pytest.approx(0.09, abs=1e-9))


def test_active_inside_the_bus_stops_the_comparison():
    # the active's top then lies above the bus edge, and a mask from there would hide the device
    point = Point(f"unit_{UNIT}", NMOS, 20, 10, 2)
    ours = altered(point, "Activ", lambda region: region + db.Region(SQUARE))
    with pytest.raises(pcells.ComparisonError, match="gate bus reaches below the top of the active at 10400 nm"):
        pcells.compare(ours, drawn(point), point)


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

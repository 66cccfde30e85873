"""Guard ring rule (floorbias.rules.rings) on small drawn layouts and the hand-typed ring."""

from pathlib import Path

import klayout.db as db
import pytest

from floorbias import tech
from floorbias.primitives import GuardRing
from floorbias.rules import rings
from floorbias.rules.rings import RingCheckError

CASES = Path(__file__).parent / "cases"
HALF_CONT = 80
HALF_WIDTH = 150


class Sketch:
    """One top cell drawn in database units."""

    def __init__(self, name="top", drawn=None):
        if drawn is not None:
            self.layout, self.cell = drawn.owner, drawn.cell
            return
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.cell = self.layout.create_cell(name)

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*tech.LAYERS[layer]))

    def add(self, layer, shape):
        self.shapes(layer).insert(shape)

    def label(self, layer, net, x, y):
        self.add(f"{layer}.text", db.Text(net, db.Trans(x, y)))

    def cut(self, layer, box):
        shapes = self.shapes(layer)
        kept = db.Region(shapes) - db.Region(box)
        shapes.clear()
        shapes.insert(kept)

    def write(self, folder, name="sketch"):
        path = Path(folder) / f"{name}.gds"
        self.layout.write(str(path))
        return path


def ring(sketch, kind, x, y, columns, rows, pitch=340, label="VSS", drop=()):
    """A 0.3 um ring whose centre line runs from (x, y) over columns by rows pitches, a contact at every pitch.

    A psub ring gets pSD and an nwell ring an NWell, any other kind neither.
    drop holds (side, index) of contacts left out: bottom and top count from
    the left corner, left and right from the bottom corner.
    """
    centre = db.Box(x, y, x + columns * pitch, y + rows * pitch)
    outer, inner = centre.enlarged(HALF_WIDTH, HALF_WIDTH), centre.enlarged(-HALF_WIDTH, -HALF_WIDTH)
    band = db.Region(outer) - db.Region(inner)
    sketch.add("Activ", band)
    sketch.add("Metal1", band)

    spots = [("bottom", index, x + index * pitch, y) for index in range(columns + 1)]
    spots += [("top", index, x + index * pitch, y + rows * pitch) for index in range(columns + 1)]
    spots += [("left", index, x, y + index * pitch) for index in range(1, rows)]
    spots += [("right", index, x + columns * pitch, y + index * pitch) for index in range(1, rows)]
    for side, index, cx, cy in spots:
        if (side, index) not in drop:
            sketch.add("Cont", db.Box(cx - HALF_CONT, cy - HALF_CONT, cx + HALF_CONT, cy + HALF_CONT))

    if kind == "psub":
        sketch.add("pSD", db.Region(outer.enlarged(30, 30)) - db.Region(inner.enlarged(-30, -30)))
    elif kind == "nwell":
        sketch.add("NWell", outer.enlarged(240, 240))
    if label:
        sketch.label("Metal1", label, x + columns * pitch // 2, y)
    return outer


def verdict(tmp_path, sketch, declared):
    results = rings.check(sketch.write(tmp_path), declared)
    return [(ring.kind, ring.net, ring.passed, ring.line("t")) for ring in results]


def single(tmp_path, sketch, declared):
    (ring_found,) = rings.check(sketch.write(tmp_path), declared)
    return ring_found


def guard_ring():
    drawn = GuardRing(db.Box(0, 0, 4000, 3000), kind="psub", net="VSS")
    return Sketch(drawn=drawn), drawn


# closure

def test_guard_ring_passes(tmp_path):
    sketch, _ = guard_ring()
    found = single(tmp_path, sketch, ["psub:VSS"])
    assert found.passed, found.line("t")

    # The side columns end 0.29 um short of the bottom row's contacts
    assert found.reach == pytest.approx(0.145)


@pytest.mark.parametrize("layers, words", [
    (("Activ", "Metal1"), "ring open"),
    (("Activ",), "ring open"),
    (("Metal1",), "Metal1 open"),
])
def test_gap_of_one_grid_step_fails(tmp_path, layers, words):
    sketch, drawn = guard_ring()
    middle = drawn.inner.center().y + 170
    for layer in layers:
        sketch.cut(layer, db.Box(drawn.outer.left - 10, middle, drawn.inner.left + 10, middle + 5))
    found = single(tmp_path, sketch, ["psub:VSS"])
    assert not found.passed
    assert words in found.line("t")


# contacts

@pytest.mark.parametrize("pitch, reach, passed", [(650, 0.245, True), (660, 0.250, True), (670, 0.255, False)])
def test_contact_pitch_at_the_limit(tmp_path, pitch, reach, passed):
    sketch = Sketch()
    ring(sketch, "psub", 0, 0, 4, 3, pitch=pitch)
    found = single(tmp_path, sketch, ["psub:VSS"])
    assert found.reach == pytest.approx(reach)
    assert found.passed is passed, found.line("t")


@pytest.mark.parametrize("drop, where", [
    ((("bottom", 3), ("top", 6), ("top", 7)), 2.38),
    ((("top", 3), ("bottom", 6), ("bottom", 7)), 0.0),
])
def test_farthest_contact_is_the_worst_stretch(tmp_path, drop, where):
    sketch = Sketch()
    ring(sketch, "psub", 0, 0, 10, 7, drop=drop)
    found = single(tmp_path, sketch, ["psub:VSS"])
    assert found.reach == pytest.approx((3 * 340 - 160) / 2000)
    assert found.far_point.y == pytest.approx(where)
    assert "centre line 0.430 um from a contact" in found.line("t")


def test_ring_without_contacts_fails(tmp_path):
    sketch = Sketch()
    ring(sketch, "psub", 0, 0, 4, 3)
    sketch.shapes("Cont").clear()
    found = single(tmp_path, sketch, ["psub:VSS"])
    assert not found.passed
    assert "no contact under Metal1" in found.line("t")


# nets

@pytest.mark.parametrize("labels, words", [
    (["VDD"], "net VDD, not VSS"),
    ([], "no label on its net"),
    (["VSS", "GND"], "net VSS also named GND"),
])
def test_ring_must_carry_its_own_net_only(tmp_path, labels, words):
    sketch = Sketch()
    ring(sketch, "psub", 0, 0, 4, 3, label=None)
    for number, name in enumerate(labels):
        sketch.label("Metal1", name, 340 * (number + 1), 0)
    found = single(tmp_path, sketch, ["psub:VSS"])
    assert not found.passed
    assert words in found.line("t")


def test_label_reached_through_the_via_stack(tmp_path):
    sketch = Sketch()
    ring(sketch, "psub", 0, 0, 4, 3, label=None)
    sketch.add("Via1", db.Box(585, -95, 775, 95))
    sketch.add("Metal2", db.Box(530, -150, 830, 2000))
    sketch.add("Via2", db.Box(585, 1700, 775, 1890))
    sketch.add("Metal3", db.Box(500, 1600, 3000, 2000))
    sketch.label("Metal3", "VSS", 2500, 1800)
    assert single(tmp_path, sketch, ["psub:VSS"]).passed


def test_transistor_channel_does_not_join_nets(tmp_path):
    sketch = Sketch()
    ring(sketch, "psub", 0, 0, 4, 3, label=None)
    sketch.add("Activ", db.Box(400, 3000, 1500, 3600))
    sketch.add("pSD", db.Box(370, 2970, 1530, 3630))
    sketch.add("GatPoly", db.Box(900, 2900, 1000, 3700))
    sketch.add("Metal1", db.Box(400, 850, 600, 3500))
    sketch.add("Cont", db.Box(420, 3220, 580, 3380))
    sketch.add("Cont", db.Box(1220, 3220, 1380, 3380))
    sketch.add("Metal1", db.Box(1200, 3200, 1400, 3600))
    sketch.label("Metal1", "VSS", 500, 0)
    sketch.label("Metal1", "OUT", 1300, 3500)
    assert single(tmp_path, sketch, ["psub:VSS"]).passed


# two rings and declarations

def two_rings(nwell_pitch=340):
    sketch = Sketch()
    ring(sketch, "nwell", 0, 0, 2040 // nwell_pitch, 1360 // nwell_pitch, pitch=nwell_pitch, label="VDD")
    ring(sketch, "psub", -1020, -1020, 12, 10, label="VSS")
    return sketch


@pytest.mark.parametrize("declared", [["psub:VSS", "nwell:VDD"], ["nwell:VDD", "psub:VSS"]])
def test_two_rings_reported_in_declared_order(tmp_path, declared):
    results = verdict(tmp_path, two_rings(), declared)
    assert [f"{kind}:{net}" for kind, net, _, _ in results] == declared
    assert all(passed for _, _, passed, _ in results)


@pytest.mark.parametrize("declared", [["psub:VSS", "nwell:VDD"], ["nwell:VDD", "psub:VSS"]])
def test_sparse_ring_blamed_in_either_order(tmp_path, declared):
    results = {f"{kind}:{net}": (passed, line) for kind, net, passed, line in verdict(tmp_path, two_rings(680), declared)}
    assert results["psub:VSS"][0]
    assert not results["nwell:VDD"][0]
    assert "centre line 0.260 um from a contact" in results["nwell:VDD"][1]


@pytest.mark.parametrize("declared", [["psub:VSS", "psub:VDD"], ["psub:VDD", "psub:VSS"]])
def test_rings_of_one_kind_matched_by_net(tmp_path, declared):
    sketch = Sketch()
    ring(sketch, "psub", 0, 0, 4, 3, label="VSS")
    ring(sketch, "psub", 4000, 0, 4, 3, label="VDD")
    results = verdict(tmp_path, sketch, declared)
    assert [f"{kind}:{net}" for kind, net, _, _ in results] == declared
    assert all(passed for _, _, passed, _ in results)


def test_undeclared_ring_fails(tmp_path):
    sketch = Sketch()
    ring(sketch, "psub", 0, 0, 4, 3, label="VSS")
    ring(sketch, "psub", 4000, 0, 4, 3, label="VSS")
    first, second = rings.check(sketch.write(tmp_path), ["psub:VSS"])
    assert first.passed
    assert not second.passed
    assert "undeclared" in second.line("t")


def test_declared_ring_missing_is_open(tmp_path):
    sketch = Sketch()
    ring(sketch, "psub", 0, 0, 4, 3, label="VSS")
    results = verdict(tmp_path, sketch, ["psub:VSS", "nwell:VDD"])
    assert results[0][2]
    assert not results[1][2]
    assert "nwell ring VDD: FAIL (ring open, no closed nwell Activ loop)" in results[1][3]


def test_n_plus_loop_outside_the_well_is_no_tie(tmp_path):
    sketch = Sketch()
    ring(sketch, "none", 0, 0, 4, 3, label="VSS")
    results = rings.check(sketch.write(tmp_path), ["psub:VSS"])
    assert [ring_found.passed for ring_found in results] == [False, False]
    assert "ring open" in results[0].line("t")
    assert "skip, not a psub or nwell tie (N+ outside NWell)" in results[1].line("t")


def test_p_plus_loop_inside_the_well_is_no_tie(tmp_path):
    sketch = Sketch()
    outer = ring(sketch, "psub", 0, 0, 4, 3, label="VSS")
    sketch.add("NWell", outer.enlarged(240, 240))
    results = rings.check(sketch.write(tmp_path), ["psub:VSS"])
    assert [ring_found.passed for ring_found in results] == [False, False]
    assert "psub ring VSS: FAIL (ring open, no closed psub Activ loop)" in results[0].line("t")
    assert "skip, not a psub or nwell tie (P+ in NWell)" in results[1].line("t")


# layers missing

def test_layout_without_activ_fails(tmp_path, capsys):
    sketch = Sketch()
    path = sketch.write(tmp_path, "empty")
    assert rings.main([str(path), "--ring", "psub:VSS"]) == 1
    assert "psub ring VSS: FAIL (ring open, no closed psub Activ loop)" in capsys.readouterr().out

    ring(sketch, "psub", 0, 0, 4, 3)
    sketch.shapes("Activ").clear()
    path = sketch.write(tmp_path, "metal_only")
    assert rings.main([str(path), "--ring", "psub:VSS"]) == 1
    assert "psub ring VSS: FAIL (ring open, no closed psub Activ loop)" in capsys.readouterr().out


def test_ring_of_activ_alone_fails(tmp_path):
    sketch = Sketch()
    ring(sketch, "psub", 0, 0, 4, 3, label=None)
    for layer in ("Cont", "Metal1"):
        sketch.shapes(layer).clear()
    found = single(tmp_path, sketch, ["psub:VSS"])
    assert not found.passed
    assert "FAIL (Metal1 open, no contact under Metal1, no label on its net)" in found.line("t")


# the hand-typed ring

def test_ring_drawn_by_hand_passes():
    (found,) = rings.check(CASES / "rings_hand.txt", ["psub:VSS"])
    assert found.passed, found.line("hand")
    assert found.names == ["VSS"]
    assert found.reach == pytest.approx(0.13)


# files and the command line

def test_missing_gds_fails(tmp_path):
    with pytest.raises(RingCheckError, match="no such file"):
        rings.check(tmp_path / "absent.gds", ["psub:VSS"])
    assert rings.main([str(tmp_path / "absent.gds"), "--ring", "psub:VSS"]) == 2


@pytest.mark.parametrize("name", ["rings_garbled.txt", "truncated.gds", "empty.gds"])
def test_garbled_gds_fails(tmp_path, name, capsys):
    sketch = Sketch()
    ring(sketch, "psub", 0, 0, 4, 3)
    whole = sketch.write(tmp_path).read_bytes()
    (tmp_path / "truncated.gds").write_bytes(whole[:len(whole) // 2])
    (tmp_path / "empty.gds").write_bytes(b"")
    path = CASES / name if name.startswith("rings_") else tmp_path / name
    assert path.is_file()
    with pytest.raises(RingCheckError):
        rings.check(path, ["psub:VSS"])
    assert rings.main([str(path), "--ring", "psub:VSS"]) == 2
    assert "check could not run" in capsys.readouterr().out


def test_exit_codes_and_top_cell(tmp_path, capsys):
    good = Sketch("good")
    ring(good, "psub", 0, 0, 4, 3)
    good_path = good.write(tmp_path, "good")
    bad = Sketch("bad")
    ring(bad, "psub", 0, 0, 4, 3, label="VDD")
    bad_path = bad.write(tmp_path, "bad")
    assert rings.main([str(good_path), "--ring", "psub:VSS"]) == 0
    assert rings.main([str(good_path), "--ring", "psub:VSS", str(bad_path), "--ring", "psub:VSS"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(": ")[2].split()[0] for line in lines] == ["pass", "pass", "FAIL"]

    two = Sketch("first")
    ring(two, "psub", 0, 0, 4, 3)
    two.layout.create_cell("second")
    two_path = two.write(tmp_path, "two")
    assert rings.main([str(two_path), "--ring", "psub:VSS"]) == 2
    assert rings.main([str(two_path), "--top", "first", "--ring", "psub:VSS"]) == 0
    assert rings.main([str(two_path), "--top", "third", "--ring", "psub:VSS"]) == 2


@pytest.mark.parametrize("argv", [[], ["--ring", "psub:VSS"], ["a.gds"], ["a.gds", "--ring", "pwell:VSS"],
                                  ["a.gds", "--ring", "psub"], ["a.gds", "--net", "VSS"]])
def test_bad_command_line_fails(argv):
    assert rings.main(argv) == 2

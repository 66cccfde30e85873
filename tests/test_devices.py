"""Device range checks and rule values against the kit."""

import json
import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from floorbias import GuardRing, ResArray, UnitRow, devices, tech

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KLAYOUT = KIT / "libs.tech" / "klayout"


def fresh():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


MAKERS = {
    "mos": devices.mos,
    "rppd": devices.rppd,
    "rsil": devices.rsil,
    "resistor": devices.resistor,
    "ptap": devices.ptap,
    "ntap": devices.ntap,
    "UnitRow": UnitRow,
    "ResArray": lambda layout, **arguments: ResArray(layout=layout, **arguments),
    "GuardRing": lambda layout, **arguments: GuardRing(layout=layout, **arguments),
}

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
UNIT = dict(w=20, l=10, fingers=2, stack=2)

OUTSIDE = [
    ("mos", dict(device=NMOS, w=20, l=10.01, fingers=2, stack=2), "l"),
    ("mos", dict(device=PMOS, w=20, l=10.01, fingers=2), "l"),
    ("mos", dict(device=NMOS, w=20.02, l=10, fingers=2), "w/fingers"),
    ("mos", dict(device=PMOS, w=10.01, l=10), "w/fingers"),
    ("mos", dict(device=NMOS, w=1, l=0.445), "l"),
    ("mos", dict(device=PMOS, w=1, l=0.395), "l"),
    ("mos", dict(device=NMOS, w=0.59, l=1, fingers=2), "w/fingers"),
    ("mos", dict(device="nokit", w=1, l=1), "device"),
    ("mos", dict(device=NMOS, w=1, l=1, fingers=0), "fingers"),
    ("mos", dict(device=NMOS, w=1, l=1, stack=0), "stack"),
    ("mos", dict(device=NMOS, w=1, l=1, fingers=1.5), "fingers"),
    ("rppd", dict(w=0.495, l=19.5), "w"),
    ("rppd", dict(w=0.5, l=0.495), "l"),
    ("resistor", dict(w=0.5, l=19.5, device="nokit"), "device"),
    ("rsil", dict(w=0.495, l=10), "w"),
    ("rsil", dict(w=0.5, l=0.495), "l"),
    ("rsil", dict(w=1000.005, l=10), "w"),
    ("rsil", dict(w=0.5, l=1000.005), "l"),
    ("rsil", dict(w=0.5, l=10.001), "l"),
    ("resistor", dict(device="rsil", w=0.495, l=10), "w"),
    ("resistor", dict(device="rsil", w=0.5, l=0.495), "l"),
    ("resistor", dict(device="Rsil", w=0.5, l=10), "device"),
    ("resistor", dict(device="rsil ", w=0.5, l=10), "device"),
    ("ptap", dict(width=0.295, height=2), "width"),
    ("ntap", dict(width=2, height=0.295), "height"),
    ("UnitRow", dict(device=NMOS, order=["M1"], dummies=1, **{**UNIT, "l": 10.01}), "l"),
    ("UnitRow", dict(device=NMOS, order=["M1"], dummies=1, **{**UNIT, "w": 20.02}), "w/fingers"),
    ("UnitRow", dict(device="nokit", order=["M1"], **UNIT), "device"),
    ("UnitRow", dict(device=NMOS, order=[], **UNIT), "order"),
    ("UnitRow", dict(device=NMOS, order=["M1"], dummies=-1, **UNIT), "dummies"),
    ("ResArray", dict(w=0.5, l=19.5, segments=0), "segments"),
    ("ResArray", dict(w=0.5, l=10.01, segments=8, device="nokit"), "device"),
    ("ResArray", dict(w=0.495, l=10, segments=8, device="rsil"), "w"),
    ("ResArray", dict(w=0.5, l=0.495, segments=8, device="rsil"), "l"),
    ("ResArray", dict(w=0.5, l=1000.005, segments=2, device="rsil"), "l"),
    ("ResArray", dict(w=0.5, l=10, segments=2, device="rsil", space=0.665), "space"),
    ("ResArray", dict(w=0.5, l=10, segments=2, device="rsil", space=0.365), "space"),
    ("ResArray", dict(w=0.5, l=10, segments=2, device="rsil", space=0.175), "space"),
    ("ResArray", dict(w=0.5, l=10, segments=2, space=0.36), "space"),
    ("ResArray", dict(w=0.5, l=10, segments=2, device="RSIL"), "device"),
    ("GuardRing", dict(box=db.Box(0, 0, 1000, 1000), kind="nokit"), "kind"),
]


@pytest.mark.parametrize("maker, arguments, parameter", OUTSIDE,
                         ids=[f"{maker}-{parameter}-{index}" for index, (maker, _, parameter) in enumerate(OUTSIDE)])
def test_outside_the_range_raises_and_draws_nothing(maker, arguments, parameter):
    layout = fresh()
    with pytest.raises(ValueError, match=f"^{re.escape(parameter)}:"):
        MAKERS[maker](layout, **arguments)
    assert layout.cells() == 0


INSIDE = [
    ("mos", dict(device=NMOS, **UNIT)),
    ("mos", dict(device=PMOS, **UNIT)),
    ("mos", dict(device=NMOS, w=20, l=10, fingers=2)),
    ("mos", dict(device=NMOS, w=0.3, l=0.45)),
    ("mos", dict(device=PMOS, w=0.3, l=0.40)),
    ("rppd", dict(w=0.5, l=0.5)),
    ("rsil", dict(w=0.5, l=0.5)),
    ("rsil", dict(w=1000, l=1000)),
    ("ptap", dict(width=0.36, height=0.36)),
    ("ntap", dict(width=0.3, height=5)),
    ("UnitRow", dict(device=NMOS, order=["M1", "M2"], dummies=1, **UNIT)),
    ("ResArray", dict(w=0.5, l=19.5, segments=8, dummies=2)),
    ("ResArray", dict(w=0.5, l=0.5, segments=2, device="rsil", space=0.67)),
    ("ResArray", dict(w=0.5, l=0.5, segments=2, device="rsil", space=0.36)),
    ("ResArray", dict(w=0.5, l=0.5, segments=2, device="rsil", space=0.18)),
]


@pytest.mark.parametrize("maker, arguments", INSIDE, ids=[f"{maker}-{index}" for index, (maker, _) in enumerate(INSIDE)])
def test_just_inside_the_range_draws(maker, arguments):
    layout = fresh()
    drawn = MAKERS[maker](layout, **arguments)
    assert layout.cells() >= 1
    assert not drawn.bbox.empty()


def test_stack_diffusions_follow_the_schematic():
    assert devices.chain(2, 2) == ["S", "MID1", "D", "MID1", "S"]
    assert devices.chain(1, 3) == ["S", "MID2", "MID1", "D"]
    assert devices.chain(3, 1) == ["S", "D", "S", "D"]


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_unit_terminals_lie_on_metal1(device):
    layout = fresh()
    drawn = devices.mos(layout, device, **UNIT)
    metal = db.Region(drawn.cell.begin_shapes_rec(layout.layer(*tech.LAYERS["Metal1"])))
    assert set(drawn.terminals) == {"D", "G", "S", "MID1"}
    assert len(drawn.terminals["G"]) == 4
    for name, boxes in drawn.terminals.items():
        for box in boxes:
            assert (db.Region(box) - metal).is_empty(), f"{name} {box} is not covered by Metal1"
    extent = metal.bbox()
    assert drawn.terminals["S"][0].bottom == extent.bottom
    assert drawn.terminals["D"][0].top == extent.top


def _kit_rule(name):
    deck = (KLAYOUT / "tech/drc/rule_decks/sg13g2_maximal.drc").read_text()
    found = re.findall(rf'\.output\("{re.escape(name)}", "[^"]*?= ([0-9.]+)"\)', deck)
    if found:
        return float(found[0])
    values = json.loads((KLAYOUT / "python/sg13g2_pycell_lib/sg13g2_tech_mod.json").read_text())["drc_rules"]
    key = name.replace("M2.", "Mn.").replace(".", "_")
    return float(values[key])


def test_rules_equal_the_kit_deck():
    differ = {name: (ours, _kit_rule(name)) for name, ours in tech.RULES.items() if abs(ours - _kit_rule(name)) > 1e-9}
    assert not differ


def test_device_limits_equal_the_kit_pcells():
    params = json.loads((KLAYOUT / "python/sg13g2_pycell_lib/sg13g2_tech.json").read_text())["techParams"]

    def um(text):
        return float(text.rstrip("u"))

    for ours, theirs in ((NMOS, "nmosHV"), (PMOS, "pmosHV")):
        spec = tech.MOS_DEVICES[ours]
        assert params[f"{theirs}_model"] == ours
        assert (spec.l_min, spec.l_max, spec.w_min, spec.w_max) == pytest.approx(
            (um(params[f"{theirs}_minL"]), um(params[f"{theirs}_maxL"]),
             um(params[f"{theirs}_minW"]), um(params[f"{theirs}_maxW"])))
    rppd = tech.RESISTOR_DEVICES["rppd"]
    assert (rppd.w_min, rppd.l_min) == pytest.approx((um(params["rppd_minW"]), um(params["rppd_minL"])))
    rsil = tech.RESISTOR_DEVICES["rsil"]
    assert params["rsil_model"] == "res_rsil"
    assert (rsil.w_min, rsil.l_min) == pytest.approx((um(params["rsil_minW"]), um(params["rsil_minL"])))
    assert (rsil.w_max, rsil.l_max) == (1000.0, 1000.0) and params["rsil_maxW"] == params["rsil_maxL"] == "1m"


def test_layers_equal_the_kit_layer_table():
    table = (KLAYOUT / "tech/sg13g2.lyp").read_text()
    sources = dict(re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)", table))
    for name, (layer, datatype) in tech.LAYERS.items():
        purpose = name if "." in name else f"{name}.drawing"
        assert sources[purpose] == f"{layer}/{datatype}", name

"""IHP SG13G2 layers, drawing rules and device limits used by floorbias."""

import math
from dataclasses import dataclass

DBU = 0.001
GRID = 0.005

# GDS layer and datatype, as in the kit's sg13g2.lyp and sg13g2.map
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
    "SalBlock": (28, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
    "RES": (24, 0),
}

# The kit allows nSD (7/0) only inside rhigh resistors (rule Rhi.b in
# sg13g2_maximal.drc). N+ is every Activ outside pSD, so we never draw it.

# Rule values in um, and in um2 for the areas Act.d, pSD.k, M1.d and M2.d,
# named as in the kit's DRC deck. The main deck takes its values from
# sg13g2_tech_mod.json through rule_decks/feol and rule_decks/beol; the other
# rules are written out in rule_decks/sg13g2_maximal.drc.
RULES = {
    # NWell (5_1_nwell.drc, maximal)
    "NW.a": 0.62,
    "NW.b": 0.62,
    "NW.c1": 0.62,
    "NW.d1": 0.62,
    "NW.e": 0.24,
    "NW.f": 0.24,
    # Activ (5_5_activ.drc)
    "Act.a": 0.15,
    "Act.b": 0.21,
    "Act.d": 0.122,
    # ThickGateOx (5_7_thickgateox.drc, maximal)
    "TGO.a": 0.27,
    "TGO.b": 0.27,
    "TGO.c": 0.34,
    "TGO.e": 0.86,
    "TGO.f": 0.86,
    # GatPoly (5_8_gatpoly.drc, maximal)
    "Gat.a": 0.13,
    "Gat.a3": 0.45,
    "Gat.a4": 0.40,
    "Gat.b": 0.18,
    "Gat.b1": 0.25,
    "Gat.c": 0.18,
    "Gat.d": 0.07,
    # pSD (5_10_psd.drc, maximal)
    "pSD.a": 0.31,
    "pSD.b": 0.31,
    "pSD.c": 0.18,
    "pSD.c1": 0.03,
    "pSD.d": 0.18,
    "pSD.i1": 0.40,
    "pSD.j1": 0.40,
    "pSD.k": 0.25,
    # Cont (5_14_cont.drc, maximal)
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.b1": 0.20,
    "Cnt.c": 0.07,
    "Cnt.d": 0.07,
    "Cnt.e": 0.14,
    "Cnt.f": 0.11,
    # Metal1 (5_16_metal1.drc, maximal)
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c1": 0.05,
    "M1.d": 0.09,
    "M1.e": 0.22,
    # Via1 and Metal2 (5_19_via1.drc, 5_17_metaln.drc, maximal)
    "V1.a": 0.19,
    "V1.b": 0.22,
    "V1.c": 0.01,
    "V1.c1": 0.05,
    "M2.a": 0.20,
    "M2.b": 0.21,
    "M2.c": 0.005,
    "M2.c1": 0.05,
    "M2.d": 0.144,
    "M2.e": 0.24,
    # SalBlock, EXTBlock and rppd (maximal)
    "Sal.a": 0.42,
    "Sal.b": 0.42,
    "Sal.c": 0.20,
    "Sal.d": 0.20,
    "EXTB.a": 0.31,
    "EXTB.b": 0.31,
    "EXTB.c": 0.31,
    "Rppd.a": 0.50,
    "Rppd.b": 0.18,
    "Rppd.c": 0.20,
    "Rppd.d": 0.18,
    "Rppd.e": 0.50,
    # rsil (maximal)
    "Rsil.a": 0.50,
    "Rsil.b": 0.12,
    "Rsil.d": 0.18,
    "Rsil.e": 0.18,
    "Rsil.f": 0.50,
    # Latch-up (7_2_latchup.drc, maximal)
    "LU.a": 20.0,
    "LU.b": 20.0,
    "LU.d": 6.0,
}


@dataclass(frozen=True)
class MosDevice:
    """Limits of one MOS model (width per finger) and the enclosures that depend on the oxide."""

    name: str
    tag: str             # in cell names
    polarity: str        # "n" or "p"
    thick_oxide: bool
    l_min: float
    l_max: float
    w_min: float
    w_max: float
    well_enclosure: float      # NWell around P+ Activ
    implant_enclosure: float   # pSD around a PMOS gate


@dataclass(frozen=True)
class ResistorDevice:
    name: str
    tag: str
    w_min: float
    l_min: float
    l_max: float
    w_max: float
    space: float    # least gap between segments side by side
    space_rule: str
    merged: tuple = None    # gaps at which the segments' EXTBlocks merge, which the rules also allow


# Lengths from Gat.a3 and Gat.a4; the other limits are those of the kit's
# nmosHV and pmosHV PCells (sg13g2_tech.json). A thin-oxide row (sg13_lv_*)
# would take thick_oxide=False with the NW.c and pSD.i values; there is none
# yet, so that drawing has never been run.
MOS_DEVICES = {
    "sg13_hv_nmos": MosDevice("sg13_hv_nmos", "hvnmos", "n", True, l_min=RULES["Gat.a3"], l_max=10.0, w_min=0.30, w_max=10.0,
                              well_enclosure=RULES["NW.c1"], implant_enclosure=RULES["pSD.i1"]),
    "sg13_hv_pmos": MosDevice("sg13_hv_pmos", "hvpmos", "p", True, l_min=RULES["Gat.a4"], l_max=10.0, w_min=0.30, w_max=10.0,
                              well_enclosure=RULES["NW.c1"], implant_enclosure=RULES["pSD.i1"]),
}

# Least sizes from Rppd.a, Rppd.e, Rsil.a and Rsil.f, the largest from the kit's rppd and rsil PCells.
RESISTOR_DEVICES = {
    "rppd": ResistorDevice("rppd", "rppd", w_min=RULES["Rppd.a"], l_min=RULES["Rppd.e"], l_max=1000.0, w_max=1000.0,
                           space=RULES["Sal.b"] + 2 * RULES["Sal.c"], space_rule="Sal.b between salicide blocks"),
    "rsil": ResistorDevice("rsil", "rsil", w_min=RULES["Rsil.a"], l_min=RULES["Rsil.f"], l_max=1000.0, w_max=1000.0,
                           space=RULES["EXTB.b"] + 2 * RULES["Rsil.e"], space_rule="EXTB.b between extraction blocks",
                           merged=(RULES["Gat.b"], 2 * RULES["Rsil.e"])),
}


def mos_device(name):
    try:
        return MOS_DEVICES[name]
    except (KeyError, TypeError):
        raise ValueError(f"device: unknown MOS device {name!r}; known are {', '.join(sorted(MOS_DEVICES))}") from None


def resistor_device(name):
    try:
        return RESISTOR_DEVICES[name]
    except (KeyError, TypeError):
        raise ValueError(f"device: unknown resistor {name!r}; known are {', '.join(sorted(RESISTOR_DEVICES))}") from None


def to_dbu(value):
    """um to database units, refusing a value off the 5 nm grid."""
    units = round(value / DBU)
    step = round(GRID / DBU)
    if abs(units * DBU - value) > 1e-9 or units % step:
        raise ValueError(f"{value} um is not on the {GRID} um grid")
    return units


def snap(value):
    """um to database units, rounded up to the 5 nm grid."""
    step = round(GRID / DBU)
    units = math.ceil(round(value / DBU, 6))
    return math.ceil(units / step) * step

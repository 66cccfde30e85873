"""Straps, vias and pin labels on Metal1 to Metal3, in database units."""

import klayout.db as db

from . import tech
from .devices import RULE, VIA

# Pads that meet the minimum areas on their own (M1.d, M2.d)
M1_PAD = 310
M2_PAD = 380


def _shapes(cell, layer):
    return cell.shapes(cell.layout().layer(*tech.LAYERS[layer]))


def strap(cell, layer, start, end, width):
    """A straight wire from start to end (db.Point), width in database units; returns its Box."""
    if start.x != end.x and start.y != end.y:
        raise ValueError(f"strap: {start} to {end} is neither horizontal nor vertical")
    half = width // 2
    box = db.Box(min(start.x, end.x) - half, min(start.y, end.y) - half,
                 max(start.x, end.x) + half, max(start.y, end.y) + half)
    _shapes(cell, layer).insert(box)
    return box


# Metal below and above each cut
CUTS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3")}


def via(cell, cut, centre, below=(M1_PAD, M1_PAD), above=(M2_PAD, M2_PAD)):
    """A cut at centre with pads of the given (width, height) on the metal below and above; None leaves a pad out."""
    half = VIA // 2
    _shapes(cell, cut).insert(db.Box(centre.x - half, centre.y - half, centre.x + half, centre.y + half))
    pads = []
    for layer, size in zip(CUTS[cut], (below, above)):
        if size:
            width, height = size
            box = db.Box(centre.x - width // 2, centre.y - height // 2, centre.x + width // 2, centre.y + height // 2)
            _shapes(cell, layer).insert(box)
            pads.append(box)
    return pads


def via1(cell, centre, m1=(M1_PAD, M1_PAD), m2=(M2_PAD, M2_PAD)):
    """Via1 at centre with Metal1 and Metal2 pads of the given (width, height); None leaves a pad out."""
    return via(cell, "Via1", centre, m1, m2)


def via1_fits(box):
    """True when a Via1 fits inside a Metal1 box with the V1.c and V1.c1 enclosures."""
    narrow, wide = sorted((box.width(), box.height()))
    return narrow >= VIA + 2 * RULE["V1.c"] and wide >= VIA + 2 * RULE["V1.c1"]


def label(cell, net, box, layer="Metal1", pin=True):
    """The net's text at the centre of box, over a pin shape unless pin is False, as Magic and the kit's LVS read them."""
    if pin:
        _shapes(cell, f"{layer}.pin").insert(box)
    _shapes(cell, f"{layer}.text").insert(db.Text(net, db.Trans(box.center())))
    return box

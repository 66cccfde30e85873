"""Analog layout primitives for the IHP SG13G2 thick-oxide devices."""

from .devices import Drawn, mos, ntap, ptap, resistor, rppd, rsil
from .primitives import CentroidArray, DiffPair, GuardRing, Mirror, ResArray, UnitRow

__all__ = ["CentroidArray", "DiffPair", "Drawn", "GuardRing", "Mirror", "ResArray", "UnitRow",
           "mos", "ntap", "ptap", "resistor", "rppd", "rsil"]

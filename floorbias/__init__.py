"""Analog layout primitives for the IHP SG13G2 thick-oxide devices."""

from .devices import Drawn, mos, ntap, ptap, rppd
from .primitives import GuardRing, ResArray, UnitRow

__all__ = ["Drawn", "GuardRing", "ResArray", "UnitRow", "mos", "ntap", "ptap", "rppd"]

"""Cell names, net names, and the checks on numbers that every drawing takes."""

import math
import numbers
import re

from . import tech

NET = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")


def net(value, what):
    """A net or cell name that SPICE, Magic and GDS all take as it is."""
    if not isinstance(value, str) or not NET.match(value):
        raise ValueError(f"{what}: {value!r} is not a name (a letter, then letters, digits or _)")
    return value


def number(value, what):
    """A finite real number of um, or ValueError naming the parameter."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{what}: must be a number of um, got {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{what}: must be a finite number of um, got {value!r}")
    return float(value)


def whole(value, what, least=1):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < least:
        raise ValueError(f"{what}: must be a whole number of at least {least}, got {value!r}")
    return int(value)


def size(value):
    """A length in um as a token: 4 gives 4, 0.455 gives 0p455 and -2.5 gives m2p5 (exact to 1 nm)."""
    units = round(value / tech.DBU)
    whole_um, part = divmod(abs(units), round(1 / tech.DBU))
    text = f"{whole_um}" + (f"p{part:03d}".rstrip("0") if part else "")
    return ("m" if units < 0 else "") + text


# A default cell name is a list of tokens joined by "_", in an order fixed for
# each kind of cell: words (mirror, cascode, hvnmos), numbers behind a
# lowercase tag (w4, l0p455, d1) and net names, each behind the word that says
# what it is (rail VSS). An underscore inside a net name is written twice, and
# no token starts with one, so the tokens can be read back and two different
# parameter sets never give the same name.

def escaped(name):
    return name.replace("_", "__")


def join(tokens):
    return "_".join(tokens)

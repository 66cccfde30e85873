"""Unit orders for matched rows: common-centroid and interdigitated."""

from .names import NET as NAME

PLACEMENTS = ("centroid", "interdigitated")


def check_units(units):
    """Unit names to counts, refusing anything but names and positive whole counts."""
    if not isinstance(units, dict) or not units:
        raise ValueError(f"units: must be a non-empty dict of unit name to count, got {units!r}")
    for name, count in units.items():
        if not isinstance(name, str) or not NAME.match(name):
            raise ValueError(f"units: {name!r} is not a name (a letter, then letters, digits or _)")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"units: the count of {name} must be a whole number of at least 1, got {count!r}")
    return dict(units)


def _round_robin(counts):
    left, order = dict(counts), []
    while any(left.values()):
        for name in counts:
            if left[name]:
                order.append(name)
                left[name] -= 1
    return order


def pattern(units, placement="centroid"):
    """The order of the units along a row.

    centroid mirrors one half about the middle, so every name with an even
    count has its centroid at the row's centre; the odd copies sit in the
    middle in the order given. For example A:1, B:4 gives B B A B B and A:2,
    B:2 gives A B B A. interdigitated deals the names out in turn: A B A B B B.
    """
    units = check_units(units)
    if placement == "centroid":
        half = _round_robin({name: count // 2 for name, count in units.items()})
        middle = [name for name, count in units.items() if count % 2]
        return half + middle + half[::-1]
    if placement == "interdigitated":
        return _round_robin(units)
    raise ValueError(f"placement: {placement!r} is not one of {', '.join(PLACEMENTS)}")


def centroid(order, name):
    """Mean position of a name's copies along the row, in unit pitches from the row's centre."""
    places = [index for index, entry in enumerate(order) if entry == name]
    if not places:
        raise ValueError(f"{name!r} is not in the row")
    return sum(places) / len(places) - (len(order) - 1) / 2

"""Reading a layout file and choosing its top cell."""

from pathlib import Path

import klayout.db as db


class LayoutFileError(RuntimeError):
    """The file is missing or unreadable, or its top cell cannot be chosen."""


def read(path, top=None, error=LayoutFileError):
    """(layout, cell) of a GDS, OASIS or GDS text file: the cell named top, or its one top cell.

    Every failure raises `error`, so each check reports it as its own.
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise error(f"cannot read {path} as a layout ({str(problem).splitlines()[0]})") from None

    if top is not None:
        if not layout.has_cell(top):
            raise error(f"{path} has no cell {top}")
        return layout, layout.cell(top)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise error(f"{path} needs one top cell or a named one (--top), it has {names}")
    return layout, tops[0]

"""Reading a layout stream: one place for the checks every step makes on a GDS file."""
from pathlib import Path

import klayout.db as kdb

from ..errors import LvfError


def read_cell(path, cell):
    """(layout, cell) from a GDS file; LvfError (one line) if the file is missing, cannot be
    read as a layout stream, or holds no cell of that name."""
    p = Path(path)
    if not p.is_file():
        raise LvfError(f"GDS file {p} not found")
    layout = kdb.Layout()
    try:
        layout.read(str(p))
    except RuntimeError as e:  # klayout's message runs over several lines
        raise LvfError(f"cannot read {p} as a layout stream: {str(e).splitlines()[0]}") from None
    top = layout.cell(cell)
    if top is None:
        raise LvfError(f"{p} holds no cell named {cell!r}")
    return layout, top

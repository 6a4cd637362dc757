"""GDS writer"""

from __future__ import annotations

from pathlib import Path

import klayout.db as db


def _options() -> db.SaveLayoutOptions:
    # Leave out timestamps, so that the same source always gives the same bytes
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.gds2_write_timestamps = False
    options.gds2_max_cellname_length = 32000
    return options


def write(cell: db.Cell, path: Path) -> Path:
    """Write cell and everything below it; PCell variants go out as plain cells, so the file reads without the kit."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    cell.write(str(path), _options())
    return path


def write_layout(layout: db.Layout, path: Path) -> Path:
    """Write every top cell of a layout."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), _options())
    return path


def read(path: Path, top: str | None = None) -> tuple[db.Layout, db.Cell]:
    """A GDS and its top cell; fails on a missing or unreadable file and on more than one top cell."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path} is not a readable GDS: {error}") from None
    if top is not None:
        if not layout.has_cell(top):
            raise ValueError(f"{path} has no cell {top}")
        return layout, layout.cell(top)
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]

"""Flat layer access for the layout checks"""

from __future__ import annotations

from collections.abc import Callable
from pathlib import Path

import klayout.db as db

from .. import kit
from ..writers import gds

# Marker layers of the kit's decks that kit.LAYERS does not hold
MARKERS = {"SalBlock": (28, 0), "RES": (24, 0), "PolyRes": (128, 0), "PWell.block": (46, 21), "IND": (27, 0)}


class CannotRun(Exception):
    """The file cannot be judged, so the check fails without a verdict."""


class Layers:
    """Flat, merged shapes of the top cell by layer name; a layer the file lacks reads as empty."""

    def __init__(self, layout: db.Layout, top: db.Cell) -> None:
        self.layout = layout
        self.top = top

    def index(self, name: str, purpose: int | None = None) -> int | None:
        number, datatype = kit.LAYERS[name] if name in kit.LAYERS else MARKERS[name]
        return self.layout.find_layer(number, datatype if purpose is None else purpose)

    def region(self, name: str) -> db.Region:
        index = self.index(name)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def texts(self, name: str, purpose: int | None = None) -> db.Texts:
        index = self.index(name, purpose)
        if index is None:
            return db.Texts()
        return db.Texts(self.top.begin_shapes_rec(index))


def open_layers(path: Path, top: str | None, echo: Callable[[str], None]) -> Layers:
    """The top cell of a GDS; a missing or unreadable file raises CannotRun."""
    echo(f"reading {path}")
    try:
        layout, cell = gds.read(Path(path), top)
    except (OSError, ValueError, RuntimeError) as error:
        raise CannotRun(str(error)) from None
    echo(f"top cell {cell.name}")
    return Layers(layout, cell)

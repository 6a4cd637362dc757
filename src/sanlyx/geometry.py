"""Drawing helpers on kit layers"""

from __future__ import annotations

import klayout.db as db

from . import kit
from .units import snap


def nm(value: float) -> int:
    return int(round(snap(value) / kit.DBU))


def box(left: float, bottom: float, right: float, top: float) -> db.Box:
    return db.Box(nm(left), nm(bottom), nm(right), nm(top))


def rect(cell: db.Cell, layer_name: str, left: float, bottom: float, right: float, top: float,
         purpose: int | None = None) -> db.Box:
    shape = box(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
    cell.shapes(kit.layer(cell.layout(), layer_name, purpose)).insert(shape)
    return shape


def frame(cell: db.Cell, layer_name: str, outer: db.Box, width: float) -> None:
    """A closed rectangular ring of the given width inside outer."""
    region = db.Region(outer) - db.Region(outer.enlarged(-nm(width), -nm(width)))
    cell.shapes(kit.layer(cell.layout(), layer_name)).insert(region)


def label(cell: db.Cell, metal: str, text: str, x: float, y: float) -> None:
    cell.shapes(kit.layer(cell.layout(), metal, kit.LABEL_PURPOSE)).insert(db.Text(text, nm(x), nm(y)))


def pin(cell: db.Cell, metal: str, text: str, left: float, bottom: float, right: float, top: float) -> None:
    """A port: the metal, its pin shape and its label at the centre."""
    rect(cell, metal, left, bottom, right, top)
    rect(cell, metal, left, bottom, right, top, kit.PIN_PURPOSE)
    label(cell, metal, text, (left + right) / 2, (bottom + top) / 2)


def via(cell: db.Cell, lower: str, x: float, y: float) -> None:
    """One via from metal lower to the metal above, centred at (x, y); the metals must enclose it."""
    half = kit.RULES["V1.a"] / 2
    rect(cell, kit.VIAS[lower], x - half, y - half, x + half, y + half)


def via_stack(cell: db.Cell, lower: str, upper: str, x: float, y: float, pad: float = 0.40) -> None:
    """Vias from lower up to upper at (x, y), with a square landing pad on every metal between."""
    start, stop = kit.METALS.index(lower), kit.METALS.index(upper)
    half = pad / 2
    for index in range(start, stop):
        via(cell, kit.METALS[index], x, y)
        if index > start:
            rect(cell, kit.METALS[index], x - half, y - half, x + half, y + half)


def riser(cell: db.Cell, x: float, start: float, end: float, from_metal1: bool = True,
          half_width: float = 0.15, overhang: float = 0.16, shortest: float = 0.5) -> None:
    """A vertical Metal2 run at x from start to a Via2 onto Metal3 at end, with a Via1 at start where from_metal1."""
    low, high = min(start, end) - overhang, max(start, end) + overhang

    # Lengthen a short run to the minimum Metal2 area
    short = shortest - (high - low)
    if short > 0:
        low, high = low - short / 2, high + short / 2
    rect(cell, "Metal2", x - half_width, low, x + half_width, high)
    if from_metal1:
        via(cell, "Metal1", x, start)
    via(cell, "Metal2", x, end)


def contacts(cell: db.Cell, left: float, bottom: float, right: float, top: float) -> int:
    """Fill a box with Cont at the minimum pitch, centred; the box is where contact centres may lie plus half a contact."""
    size, space = kit.RULES["Cnt.a"], kit.RULES["Cnt.b"] + 0.02
    pitch = size + space
    placed = 0
    columns = max(0, int((right - left - size) / pitch + 1e-9) + 1)
    rows = max(0, int((top - bottom - size) / pitch + 1e-9) + 1)
    if columns == 0 or rows == 0:
        return 0
    x0 = snap((left + right) / 2 - ((columns - 1) * pitch + size) / 2)
    y0 = snap((bottom + top) / 2 - ((rows - 1) * pitch + size) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * pitch, y0 + row * pitch
            rect(cell, "Cont", x, y, x + size, y + size)
            placed += 1
    return placed


def boundary(cell: db.Cell, left: float, bottom: float, right: float, top: float) -> None:
    rect(cell, "prBoundary", left, bottom, right, top)

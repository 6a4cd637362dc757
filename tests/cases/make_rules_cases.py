#!/usr/bin/env python3
"""Rule margin check cases"""

from __future__ import annotations

import sys
from collections.abc import Callable
from pathlib import Path

import klayout.db as db

from sanlyx.writers import gds

HERE = Path(__file__).resolve().parent
DBU = 0.001

# SG13G2 layer and datatype, as in the kit's sg13g2.lyp
LAYERS = {
    "Activ": (1, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0),
}
PSD_MARGIN = 0.3


def nm(value: float) -> int:
    return int(round(value / DBU))


def rect(cell: db.Cell, name: str, left: float, bottom: float, right: float, top: float) -> None:
    number, datatype = LAYERS[name]
    cell.shapes(cell.layout().layer(number, datatype)).insert(db.Box(nm(left), nm(bottom), nm(right), nm(top)))


# Draw the latch-up shapes

def tie(cell: db.Cell, left: float, bottom: float, right: float, top: float) -> None:
    """p+ Activ under pSD, the kit's substrate tie when outside NWell."""
    rect(cell, "Activ", left, bottom, right, top)
    rect(cell, "pSD", left - PSD_MARGIN, bottom - PSD_MARGIN, right + PSD_MARGIN, top + PSD_MARGIN)


def nplus(cell: db.Cell, left: float, bottom: float, right: float, top: float) -> None:
    rect(cell, "Activ", left, bottom, right, top)


def latchup(far: float) -> Callable[[db.Layout, str], None]:
    """A tie 1 um by 4 um at the origin and N+ Activ to its right whose far edge is at far um from the tie."""
    def build(layout: db.Layout, name: str) -> None:
        cell = layout.create_cell(name)
        tie(cell, 0.0, 0.0, 1.0, 4.0)
        nplus(cell, 11.0, 0.5, 1.0 + far, 3.5)
    return build


def latchup_hand(layout: db.Layout, name: str) -> None:
    cell = layout.create_cell(name)
    tie(cell, 0.0, 0.0, 1.0, 1.0)
    nplus(cell, 4.0, 0.0, 13.0, 4.0)


def latchup_no_tie(layout: db.Layout, name: str) -> None:
    cell = layout.create_cell(name)
    nplus(cell, 0.0, 0.0, 2.0, 2.0)


def latchup_well_only(layout: db.Layout, name: str) -> None:
    cell = layout.create_cell(name)
    rect(cell, "NWell", -1.0, -1.0, 3.0, 3.0)
    nplus(cell, 0.0, 0.0, 2.0, 2.0)
    tie(cell, 40.0, 0.0, 41.0, 1.0)


def latchup_tie_in_well(layout: db.Layout, name: str) -> None:
    cell = layout.create_cell(name)
    rect(cell, "NWell", -1.0, -1.0, 3.0, 3.0)
    tie(cell, 0.0, 0.0, 1.0, 1.0)
    nplus(cell, 5.0, 0.0, 7.0, 2.0)


# Draw the metal pairs

def pair(cell: db.Cell, layer: str, x: float, width: float, space: float, run: float, offset: float = 0.0) -> None:
    """Two horizontal lines of one width, space apart, the upper one shifted right by offset."""
    rect(cell, layer, x, 0.0, x + run + offset, width)
    rect(cell, layer, x + offset, width + space, x + 2 * offset + run, 2 * width + space)


def metal(layer: str, width: float, space: float, run: float, offset: float = 0.0) -> Callable[[db.Layout, str], None]:
    def build(layout: db.Layout, name: str) -> None:
        cell = layout.create_cell(name)
        pair(cell, layer, 0.0, width, space, run, offset)
    return build


def shielded(layout: db.Layout, name: str) -> None:
    """Two wide Metal1 lines 0.58 um apart with a wire between them along 1 um of their 10.01 um run."""
    cell = layout.create_cell(name)
    pair(cell, "Metal1", 0.0, 10.01, 0.58, 10.01)
    rect(cell, "Metal1", 0.0, 10.22, 1.0, 10.38)


def in_order(spaces: tuple[float, float], reaches: tuple[float, float]) -> Callable[[db.Layout, str], None]:
    """Two Metal1 pairs and two N+ areas either side of one tie, drawn left to right."""
    def build(layout: db.Layout, name: str) -> None:
        cell = layout.create_cell(name)
        pair(cell, "Metal1", 0.0, 0.31, spaces[0], 1.01)
        pair(cell, "Metal1", 5.0, 0.31, spaces[1], 1.01)
        nplus(cell, -reaches[0], 20.5, -8.0, 23.5)
        tie(cell, 0.0, 20.0, 1.0, 24.0)
        nplus(cell, 5.0, 20.5, 1.0 + reaches[1], 23.5)
    return build


def two_tops(layout: db.Layout, name: str) -> None:
    cell = layout.create_cell(name)
    pair(cell, "Metal1", 0.0, 0.31, 0.219, 1.01)
    other = layout.create_cell(f"{name}_other")
    pair(other, "Metal1", 0.0, 0.31, 0.220, 1.01)


def empty(layout: db.Layout, name: str) -> None:
    """Leave the layout without a cell, so the file has no top cell."""


CASES: dict[str, Callable[[db.Layout, str], None]] = {
    "lu_inside": latchup(19.99),
    "lu_past": latchup(20.01),
    "lu_hand": latchup_hand,
    "lu_no_tie": latchup_no_tie,
    "lu_well_only": latchup_well_only,
    "lu_tie_in_well": latchup_tie_in_well,
    "m1_inside": metal("Metal1", 0.31, 0.220, 1.01),
    "m1_past": metal("Metal1", 0.31, 0.219, 1.01),
    "m1_narrow": metal("Metal1", 0.30, 0.19, 2.0),
    "m1_run_exact": metal("Metal1", 0.31, 0.219, 1.00, offset=2.0),
    "m1_wide_inside": metal("Metal1", 10.01, 0.600, 10.01),
    "m1_wide_past": metal("Metal1", 10.01, 0.599, 10.01),
    "m1_wide_shielded": shielded,
    "m2_inside": metal("Metal2", 0.40, 0.240, 1.01),
    "m2_past": metal("Metal2", 0.40, 0.239, 1.01),
    "m2_wide_inside": metal("Metal2", 10.01, 0.600, 10.01),
    "m2_wide_past": metal("Metal2", 10.01, 0.599, 10.01),
    "m3_inside": metal("Metal3", 0.40, 0.240, 1.01),
    "m3_past": metal("Metal3", 0.40, 0.239, 1.01),
    "m4_inside": metal("Metal4", 0.40, 0.240, 1.01),
    "m4_past": metal("Metal4", 0.40, 0.239, 1.01),
    "m5_inside": metal("Metal5", 0.40, 0.240, 1.01),
    "m5_past": metal("Metal5", 0.40, 0.239, 1.01),
    "tm2_inside": metal("TopMetal2", 5.01, 5.00, 50.01),
    "tm2_past": metal("TopMetal2", 5.01, 4.99, 50.01),
    "small_first": in_order((0.23, 0.25), (17.5, 12.5)),
    "small_last": in_order((0.25, 0.23), (12.5, 17.5)),
    "two_tops": two_tops,
    "empty": empty,
}


def write(layout: db.Layout, path: Path) -> Path:
    return gds.write_layout(layout, path)


def main(folder: Path = HERE) -> list[Path]:
    written = []
    for name, build in CASES.items():
        layout = db.Layout()
        layout.dbu = DBU
        build(layout, name)
        path = write(layout, folder / f"rules_{name}.gds")
        print(f"wrote {path} ({path.stat().st_size} bytes)")
        written.append(path)

    # Write a file that is not GDS at all
    path = folder / "rules_garbled.gds"
    path.write_bytes(b"this file holds text, not GDS records\n" * 8)
    print(f"wrote {path} ({path.stat().st_size} bytes, not GDS on purpose)")
    written.append(path)
    return written


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else HERE)

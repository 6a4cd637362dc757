"""One cap_cmim with both plates on Metal4 pins"""

from __future__ import annotations

import dataclasses

import klayout.db as db

from .. import kit
from ..generator import Generator
from ..geometry import boundary, nm, pin, rect
from ..primitives.cap_array import MIM_METAL5, TOPVIA1, TOPVIA1_TOPMETAL1
from ..units import Micron, length, snap
from ..writers.spice import Device, Subckt

# Plate exits above the capacitor
TAB_WIDTH = 1.64
EXIT_WIDTH = 2.0
PLATE_SPACE = 0.70
TOPVIA1_METAL5 = 0.10
PIN_LENGTH = 2.0
# Via4 arrays of more than three by three need 0.29 um between vias (V4.b1)
VIA4_PITCH = 0.48


@dataclasses.dataclass(frozen=True)
class MimCap(Generator):
    """A square cap_cmim. Port T is the top plate (TopMetal1), B the bottom plate (Metal5); both leave the
    capacitor upwards and end on Metal4 pins at the cell's top edge."""

    name: str = "mim_cap"
    side: Micron = length(20.765, 5.0, 70.0)

    def subckt(self) -> Subckt:
        size = kit.um(self.side)
        return Subckt(self.name, ("T", "B"), (Device("XC1", ("T", "B"), "cap_cmim", (("w", size), ("l", size))),))

    def draw(self, layout: db.Layout) -> db.Cell:
        cell = layout.create_cell(self.name)
        side = self.side
        capacitor = kit.pcell(layout, "cmim", w=kit.um(side), l=kit.um(side))
        cell.insert(db.CellInstArray(capacitor.cell_index(), db.Trans(0, 0)))
        plate_top = side + MIM_METAL5
        island = snap(plate_top + PLATE_SPACE)
        top = snap(island + TOPVIA1_METAL5 + TOPVIA1 + TOPVIA1_TOPMETAL1 + PIN_LENGTH + 0.5)

        # Bottom plate out on Metal5
        left = 0.5
        rect(cell, "Metal5", left, side, left + EXIT_WIDTH, top)
        self._via4(cell, left, top - PIN_LENGTH, left + EXIT_WIDTH, top)
        pin(cell, "Metal4", "B", left, top - PIN_LENGTH, left + EXIT_WIDTH, top)

        # Top plate out on a TopMetal1 tab, down through TopVia1 onto a Metal5 island
        right = snap(side - 0.5)
        tab_left = right - TAB_WIDTH
        via_bottom = island + TOPVIA1_METAL5
        rect(cell, "TopMetal1", tab_left, side - 2.0, right, via_bottom + TOPVIA1 + TOPVIA1_TOPMETAL1)
        centre = (tab_left + right) / 2
        rect(cell, "TopVia1", centre - TOPVIA1 / 2, via_bottom, centre + TOPVIA1 / 2, via_bottom + TOPVIA1)
        rect(cell, "Metal5", tab_left, island, right, top)
        self._via4(cell, tab_left, top - PIN_LENGTH, right, top)
        pin(cell, "Metal4", "T", tab_left, top - PIN_LENGTH, right, top)

        boundary(cell, -MIM_METAL5, -MIM_METAL5, side + MIM_METAL5, top)
        cell.transform(db.Trans(nm(MIM_METAL5), nm(MIM_METAL5)))
        return cell

    @staticmethod
    def _via4(cell: db.Cell, left: float, bottom: float, right: float, top: float) -> None:
        size = kit.RULES["Vn.a"]
        columns = int((right - left - 2 * 0.1 - size) / VIA4_PITCH) + 1
        rows = int((top - bottom - 2 * 0.1 - size) / VIA4_PITCH) + 1
        x0 = snap((left + right) / 2 - (columns - 1) * VIA4_PITCH / 2)
        y0 = snap((bottom + top) / 2 - (rows - 1) * VIA4_PITCH / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = x0 + column * VIA4_PITCH, y0 + row * VIA4_PITCH
                rect(cell, "Via4", x - size / 2, y - size / 2, x + size / 2, y + size / 2)

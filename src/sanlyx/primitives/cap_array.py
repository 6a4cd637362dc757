"""Common-centroid cap_cmim array"""

from __future__ import annotations

import dataclasses
import math

import klayout.db as db

from .. import kit
from ..generator import Generator
from ..geometry import boundary, frame, nm, pin, rect, via_stack
from ..units import Count, Micron, count, length, snap
from ..writers.spice import Device, Subckt
from .guard_ring import draw_ring

# cap_cmim at cap typ: area term in F/um2, perimeter term in F/um
AREA_FARAD = 1.5e-15
PERIMETER_FARAD = 40e-18

# Limits of the cmim PCell and the MIM rules
MAX_UNIT_FARAD = 8e-12
MAX_UNIT_AREA = 5625.0
MAX_ARRAY_AREA = 174800.0
MAX_SIDE = 1000.0

# Upper-metal rules that kit.RULES does not hold yet
TOPVIA1 = 0.42
TOPVIA1_TOPMETAL1 = 0.42
TOPVIA2 = 0.90
TOPVIA2_SPACE = 1.06
TOPVIA2_ENCLOSURE = 0.50
TOPMETAL1_SPACE = 1.64
VIA4_ARRAY_SPACE = 0.29
VIA4_ENCLOSURE = 0.10
MIM_METAL5 = 0.60
MIM_TOPMETAL1_SPACE = 0.60

# MIM to MIM gap: both Metal5 plates reach 0.6 past their MIM and wide Metal5 needs 0.6 (M5.f) between plates
GAP = 1.80

# Dummy tie: a TopMetal1 tab out of each dummy, down through TopVia1 onto the Metal5 frame
TAB_WIDTH = 1.64
TAB_VIA = MIM_TOPMETAL1_SPACE
TAB_REACH = TAB_VIA + TOPVIA1 + TOPVIA1_TOPMETAL1
FRAME_REACH = 1.50

# Column exits and buses
STRAP_WIDTH = 3.0
STRAP_VIA_PITCH = 2.5
EXIT_WIDTH = 2.0
EXIT_VIA_DEPTH = 2.0
BUS_METAL5 = 2.0
BUS_TOPMETAL1 = 3.0
BUS_SPACE = 0.6
TIE_WIDTH = 1.0
RING_CLEARANCE = 1.0


def cmim_farad(width: float, length: float) -> float:
    """Capacitance of one cap_cmim at cap typ, area and perimeter terms, with sides in um."""
    return AREA_FARAD * width * length + PERIMETER_FARAD * 2 * (width + length)


def cmim_square_side(farad: float) -> float:
    """Side in um of the square cap_cmim whose capacitance is farad, the inverse of cmim_farad."""
    if not math.isfinite(farad) or farad <= 0:
        raise ValueError(f"capacitance {farad!r} F is not a positive number")
    edge = 4 * PERIMETER_FARAD
    return (math.sqrt(edge**2 + 4 * AREA_FARAD * farad) - edge) / (2 * AREA_FARAD)


def via_array(cell: db.Cell, layer_name: str, left: float, bottom: float, right: float, top: float,
              size: float, space: float) -> int:
    """Fill a box with square vias at the given pitch, centred; returns how many were placed."""
    if right - left < size - 1e-6 or top - bottom < size - 1e-6:
        return 0
    pitch = size + space
    columns = int((right - left - size) / pitch + 1e-6) + 1
    rows = int((top - bottom - size) / pitch + 1e-6) + 1
    x0 = snap((left + right) / 2 - ((columns - 1) * pitch + size) / 2)
    y0 = snap((bottom + top) / 2 - ((rows - 1) * pitch + size) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * pitch, y0 + row * pitch
            rect(cell, layer_name, x, y, x + size, y + size)
    return columns * rows


@dataclasses.dataclass(frozen=True)
class Unit:
    """One cap_cmim of the array: its capacitor (0 for C1), or None for a dummy, and its MIM box."""

    capacitor: int | None
    row: int
    column: int
    x: float
    y: float
    width: float
    length: float

    @property
    def centre(self) -> tuple[float, float]:
        return self.x + self.width / 2, self.y + self.length / 2


@dataclasses.dataclass(frozen=True)
class CapArray(Generator):
    """Capacitors C1 to CM, each of units equal cap_cmim in whole columns, on one common centroid.

    Column pairs mirrored through the array centre are dealt to the capacitors in turn. Each capacitor then spans
    every row and its centroid is the array centre, which is why units must be even. Dummy units dummy_width wide
    ring the array with both plates on VSS. C1 and C3 leave the array at the top and C2 and C4 at the bottom, so no
    strap crosses the units of another capacitor."""

    name: str = "cmim_array2"
    capacitors: Count = count(2, 1, 4)
    units: Count = count(16, 2, 64, step=2)
    unit_width: Micron = length(29.5, 3.2, MAX_SIDE)
    unit_length: Micron = length(59.16, 2.4, MAX_SIDE)
    dummy_width: Micron = length(6.0, 2.4, MAX_SIDE)
    ring_width: Micron = length(0.5, 0.3, 5.0)

    def validate(self) -> None:
        area = self.unit_width * self.unit_length
        if area > MAX_UNIT_AREA:
            raise ValueError(f"unit_width = {self.unit_width!r} is outside its range: with unit_length "
                             f"{self.unit_length} the MIM area is {area:g} um2, above {MAX_UNIT_AREA:g} um2 (MIM.g)")
        farad = cmim_farad(self.unit_width, self.unit_length)
        if farad > MAX_UNIT_FARAD:
            raise ValueError(f"unit_width = {self.unit_width!r} is outside its range: with unit_length "
                             f"{self.unit_length} a unit is {farad * 1e12:.3f} pF, above the PCell's 8 pF")
        if self.dummy_width > min(self.unit_width, self.unit_length):
            raise ValueError(f"dummy_width = {self.dummy_width!r} is outside its range: it must not exceed "
                             f"the unit's shorter side, {min(self.unit_width, self.unit_length):g} um")
        total = sum(unit.width * unit.length for unit in self.placement())
        if total > MAX_ARRAY_AREA:
            raise ValueError(f"units = {self.units!r} is outside its range: the array holds {total:.0f} um2 of MIM, "
                             f"above the {MAX_ARRAY_AREA:g} um2 recommended for a whole chip (MIM.gR)")

    @property
    def unit_farad(self) -> float:
        return cmim_farad(self.unit_width, self.unit_length)

    @property
    def capacitor_farad(self) -> float:
        return self.units * self.unit_farad

    @property
    def grid(self) -> tuple[int, int]:
        """Rows and columns of the matched units without the dummy ring, the squarest that the unit count allows."""
        def skew(per_capacitor: int) -> float:
            width = self.capacitors * per_capacitor * (self.unit_width + GAP)
            height = self.units // per_capacitor * (self.unit_length + GAP)
            return abs(math.log(width / height))

        choices = [number for number in range(2, self.units + 1, 2) if self.units % number == 0]
        per_capacitor = min(choices, key=skew)
        return self.units // per_capacitor, self.capacitors * per_capacitor

    @property
    def owners(self) -> list[int]:
        """The capacitor of each matched column, left to right."""
        columns = self.grid[1]
        owner = [0] * columns
        for pair in range(columns // 2):
            owner[pair] = owner[columns - 1 - pair] = pair % self.capacitors
        return owner

    @property
    def centre(self) -> tuple[float, float]:
        rows, columns = self.grid
        return (columns * (self.unit_width + GAP) - GAP) / 2, (rows * (self.unit_length + GAP) - GAP) / 2

    def _column(self, column: int) -> tuple[float, float]:
        """Left edge and width of a grid column, 0 and columns + 1 being the dummy columns."""
        columns = self.grid[1]
        pitch = self.unit_width + GAP
        if column == 0:
            return -GAP - self.dummy_width, self.dummy_width
        if column == columns + 1:
            return columns * pitch, self.dummy_width
        return (column - 1) * pitch, self.unit_width

    def _row(self, row: int) -> tuple[float, float]:
        rows = self.grid[0]
        pitch = self.unit_length + GAP
        if row == 0:
            return -GAP - self.dummy_width, self.dummy_width
        if row == rows + 1:
            return rows * pitch, self.dummy_width
        return (row - 1) * pitch, self.unit_length

    def placement(self) -> list[Unit]:
        rows, columns = self.grid
        owner = self.owners
        placed = []
        for row in range(rows + 2):
            for column in range(columns + 2):
                inner = 0 < row <= rows and 0 < column <= columns
                x, width = self._column(column)
                y, height = self._row(row)
                capacitor = owner[column - 1] if inner else None
                placed.append(Unit(capacitor, row, column, round(x, 4), round(y, 4), width, height))
        return placed

    @property
    def port_names(self) -> tuple[str, ...]:
        names = []
        for capacitor in range(self.capacitors):
            names += [f"C{capacitor + 1}T", f"C{capacitor + 1}B"]
        return (*names, "VSS")

    def subckt(self) -> Subckt:
        devices = []
        numbers = [0] * self.capacitors
        dummies = 0
        for unit in self.placement():
            params = (("w", kit.um(unit.width)), ("l", kit.um(unit.length)))
            if unit.capacitor is None:
                dummies += 1
                devices.append(Device(f"XDUMMY{dummies}", ("VSS", "VSS"), "cap_cmim", params))
            else:
                numbers[unit.capacitor] += 1
                label = unit.capacitor + 1
                devices.append(Device(f"XC{label}_{numbers[unit.capacitor]}", (f"C{label}T", f"C{label}B"),
                                      "cap_cmim", params))
        return Subckt(self.name, self.port_names, tuple(devices))

    def side(self, capacitor: int) -> int:
        """+1 when a capacitor leaves the array at the top, -1 at the bottom."""
        return 1 if capacitor % 2 == 0 else -1

    def draw(self, layout: db.Layout) -> db.Cell:
        cell = layout.create_cell(self.name)
        rows, columns = self.grid
        units = self.placement()

        # Place the units
        variants: dict[tuple[float, float], db.Cell] = {}
        for unit in units:
            key = (unit.width, unit.length)
            if key not in variants:
                variants[key] = kit.pcell(layout, "cmim", w=kit.um(unit.width), l=kit.um(unit.length))
            cell.insert(db.CellInstArray(variants[key].cell_index(), db.Trans(nm(unit.x), nm(unit.y))))

        # Join the bottom plates of each column
        top_edge = rows * (self.unit_length + GAP) - GAP
        right_edge = columns * (self.unit_width + GAP) - GAP
        for column in range(1, columns + 1):
            x, width = self._column(column)
            rect(cell, "Metal5", x - MIM_METAL5, -MIM_METAL5, x + width + MIM_METAL5, top_edge + MIM_METAL5)

        # Metal5 frame under the dummy ring
        reach = GAP + self.dummy_width + FRAME_REACH
        outer = db.Box(nm(-reach), nm(-reach), nm(right_edge + reach), nm(top_edge + reach))
        frame(cell, "Metal5", outer, self.dummy_width + FRAME_REACH + MIM_METAL5)

        # Tie each dummy's top plate to the frame
        for unit in units:
            if unit.capacitor is None:
                self._tie_dummy(cell, unit, rows)

        # Take every column to its buses
        plate = variants[(self.unit_width, self.unit_length)].dbbox_per_layer(kit.layer(layout, "TopMetal1"))
        buses = self._buses(top_edge)
        for column in range(1, columns + 1):
            self._exit(cell, column, self.owners[column - 1], (plate.bottom, plate.top), top_edge, buses)
        for capacitor, (metal5, topmetal1) in buses.items():
            label = capacitor + 1
            pin(cell, "Metal5", f"C{label}B", *metal5)
            pin(cell, "TopMetal1", f"C{label}T", *topmetal1)

        # Guard ring around everything, tied to the frame on both sides
        drawn = cell.bbox()
        inner = drawn.enlarged(nm(RING_CLEARANCE), nm(RING_CLEARANCE))
        taken = draw_ring(cell, inner, "substrate", self.ring_width, "VSS")
        dbu = layout.dbu
        ring_left = inner.left * dbu - self.ring_width / 2
        ring_right = inner.right * dbu + self.ring_width / 2
        for row in range(1, rows + 1):
            y = snap(self._row(row)[0] + self.unit_length / 2)
            half = TIE_WIDTH / 2
            rect(cell, "Metal5", ring_left - half, y - half, -reach, y + half)
            rect(cell, "Metal5", right_edge + reach, y - half, ring_right + half, y + half)
            via_stack(cell, "Metal1", "Metal5", ring_left, y)
            via_stack(cell, "Metal1", "Metal5", ring_right, y)

        boundary(cell, taken.left * dbu, taken.bottom * dbu, taken.right * dbu, taken.top * dbu)
        cell.transform(db.Trans(-taken.left, -taken.bottom))
        return cell

    def _tie_dummy(self, cell: db.Cell, unit: Unit, rows: int) -> None:
        """A TopMetal1 tab from the dummy's outer edge to a TopVia1 on the frame."""
        x, y = (snap(value) for value in unit.centre)
        half = TAB_WIDTH / 2
        inside = min(unit.width, unit.length) / 2
        if unit.row in (0, rows + 1):
            outward = 1 if unit.row else -1
            edge = unit.y + (unit.length if outward > 0 else 0)
            rect(cell, "TopMetal1", x - half, edge - outward * inside, x + half, edge + outward * TAB_REACH)
            near = edge + outward * TAB_VIA
            rect(cell, "TopVia1", x - TOPVIA1 / 2, near, x + TOPVIA1 / 2, near + outward * TOPVIA1)
        else:
            outward = 1 if unit.column else -1
            edge = unit.x + (unit.width if outward > 0 else 0)
            rect(cell, "TopMetal1", edge - outward * inside, y - half, edge + outward * TAB_REACH, y + half)
            near = edge + outward * TAB_VIA
            rect(cell, "TopVia1", near, y - TOPVIA1 / 2, near + outward * TOPVIA1, y + TOPVIA1 / 2)

    def _buses(self, top_edge: float) -> dict[int, tuple[tuple[float, ...], tuple[float, ...]]]:
        """Metal5 and TopMetal1 bus boxes of each capacitor, outside the dummy ring on its side."""
        owner = self.owners
        centres = {capacitor: [snap(self._column(index + 1)[0] + self.unit_width / 2)
                               for index, item in enumerate(owner) if item == capacitor]
                   for capacitor in range(self.capacitors)}
        buses = {}
        for side in (1, -1):
            chosen = [capacitor for capacitor in range(self.capacitors) if self.side(capacitor) == side]
            if not chosen:
                continue
            edge = top_edge + GAP + self.dummy_width if side > 0 else -GAP - self.dummy_width
            metal5_start = FRAME_REACH + BUS_SPACE
            metal5_end = metal5_start + len(chosen) * (BUS_METAL5 + BUS_SPACE) - BUS_SPACE
            topmetal1_start = max(TAB_REACH + TOPMETAL1_SPACE, metal5_end + BUS_SPACE)
            for order, capacitor in enumerate(chosen):
                low, high = min(centres[capacitor]), max(centres[capacitor])
                near = metal5_start + order * (BUS_METAL5 + BUS_SPACE)
                metal5 = self._bus_box(edge, side, near, BUS_METAL5, low - EXIT_WIDTH / 2, high + EXIT_WIDTH / 2)
                near = topmetal1_start + order * (BUS_TOPMETAL1 + TOPMETAL1_SPACE)
                topmetal1 = self._bus_box(edge, side, near, BUS_TOPMETAL1, low - STRAP_WIDTH / 2,
                                          high + STRAP_WIDTH / 2)
                buses[capacitor] = (metal5, topmetal1)
        return buses

    @staticmethod
    def _bus_box(edge: float, side: int, near: float, width: float, left: float, right: float) -> tuple[float, ...]:
        first, second = edge + side * near, edge + side * (near + width)
        return (left, min(first, second), right, max(first, second))

    def _exit(self, cell: db.Cell, column: int, capacitor: int, plate: tuple[float, float], top_edge: float,
              buses: dict) -> None:
        """TopMetal2 strap over the column's top plates and a Metal4 run from its bottom plate, out to the buses.

        plate is the bottom and top of a unit's TopMetal1 plate relative to its MIM."""
        side = self.side(capacitor)
        left, width = self._column(column)
        x = snap(left + width / 2)
        metal5, topmetal1 = buses[capacitor]
        plate_bottom, plate_top = plate
        rows = self.grid[0]

        # Strap the top plates on TopMetal2
        far = topmetal1[3] if side > 0 else topmetal1[1]
        start = plate_bottom if side > 0 else top_edge - self.unit_length + plate_top
        half = STRAP_WIDTH / 2
        rect(cell, "TopMetal2", x - half, start, x + half, far)
        span = TOPVIA2 / 2
        for row in range(1, rows + 1):
            y = self._row(row)[0]
            via_array(cell, "TopVia2", x - span, y + plate_bottom + TOPVIA2_ENCLOSURE, x + span,
                      y + plate_top - TOPVIA2_ENCLOSURE, TOPVIA2, STRAP_VIA_PITCH - TOPVIA2)
        via_array(cell, "TopVia2", x - span, topmetal1[1] + TOPVIA2_ENCLOSURE, x + span,
                  topmetal1[3] - TOPVIA2_ENCLOSURE, TOPVIA2, TOPVIA2_SPACE)

        # Drop the bottom plate to Metal4 at the column end
        half = EXIT_WIDTH / 2
        end = top_edge if side > 0 else 0.0
        inner = end - side * EXIT_VIA_DEPTH
        rim = end + side * (MIM_METAL5 - VIA4_ENCLOSURE)
        far = metal5[3] if side > 0 else metal5[1]
        rect(cell, "Metal4", x - half, inner - side * VIA4_ENCLOSURE, x + half, far)
        enclosure = VIA4_ENCLOSURE
        via_array(cell, "Via4", x - half + enclosure, min(inner, rim), x + half - enclosure, max(inner, rim),
                  kit.RULES["Vn.a"], VIA4_ARRAY_SPACE)
        via_array(cell, "Via4", x - half + enclosure, metal5[1] + enclosure, x + half - enclosure,
                  metal5[3] - enclosure, kit.RULES["Vn.a"], VIA4_ARRAY_SPACE)


def cells() -> CapArray:
    return CapArray(name="cmim_array2", capacitors=2, units=16, unit_width=29.5, unit_length=59.16,
                    dummy_width=6.0, ring_width=0.5)

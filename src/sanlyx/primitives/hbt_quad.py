"""Common-centroid npn13G2 quad"""

from __future__ import annotations

import dataclasses
import math

import klayout.db as db

from .. import kit
from ..generator import Generator
from ..geometry import boundary, nm, pin, rect, riser, via, via_stack
from ..units import Count, Micron, Ratio, count, length, quantity
from ..writers.spice import Device, Subckt
from .guard_ring import draw_ring

DEVICES = "ABCD"
TERMINALS = "CBE"

# Unit pitch: the PCell's own p+ rings of neighbouring units are laid onto each other
PITCH_X = 5.80
PITCH_Y = 6.21
ACTIV_LEFT, ACTIV_BOTTOM, ACTIV_RIGHT, ACTIV_TOP = -3.15, -3.13, 3.15, 3.58
PSD_LEFT, PSD_BOTTOM, PSD_RIGHT, PSD_TOP = -3.35, -3.33, 3.35, 3.78

# Metal3 tracks of a row, top first, relative to the units' centre line
TRACKS = [f"C{d}" for d in DEVICES] + [f"E{d}" for d in DEVICES] + ["VSS"] + [f"B{d}" for d in DEVICES]
TRACK_WIDTH = 0.24
TRACK_PITCH = 0.46
TRACK_TOP = 2.985

# Metal2 channels from each terminal to its track, x relative to the unit's centre
CHANNEL_X = {"C": -1.60, "B": 1.60, "E": 0.0}
TERMINAL_Y = {"C": 1.13, "B": -1.14, "E": 0.0}

# Metal4 spines: the narrowest width and pitch, the space between wider ones, and the Via3 row onto each track
SPINE_WIDTH = 0.38
SPINE_PITCH = 2.0
SPINE_SPACE = 0.62
VIA_PITCH = 0.41
VIA_MARGIN = 0.10
PIN_LENGTH = 2.0


def track_y(net: str) -> float:
    return round(TRACK_TOP - TRACK_PITCH * TRACKS.index(net), 3)


@dataclasses.dataclass(frozen=True)
class Unit:
    """One npn13G2 of the array: its device letter, or None for a dummy, and its place."""

    device: str | None
    row: int
    column: int
    x: float
    y: float


@dataclasses.dataclass(frozen=True)
class HbtQuad(Generator):
    """Four matched npn13G2 devices A to D, each of units separate Nx = 1 instances, on one common centroid.

    units must be even, because units are placed in pairs mirrored through the array centre. emitter_ratio_a
    sets how many emitters device A has against the others; the units of A that it leaves out are drawn and
    wired as dummies, so the array and its centroid stay as they are."""

    name: str = "hbt_quad"
    units: Count = count(12, 2, 256, step=2)
    emitter_ratio_a: Ratio = quantity(1.0, 0.0625, 1.0)
    # False passes selft=0 to every unit, which takes the kit's thermal node out of the model
    self_heating: bool = True
    ring_width: Micron = length(0.5, 0.3, 5.0)
    ring_clearance: Micron = length(0.4, 0.4, 10.0)
    # The spines carry each device's whole current, so their resistance adds to the emitters' and moves k
    # away from its value at k = 1 (sanlyx.analysis.track_resistance); below 10 um, where Metal4 needs slots
    spine_width: Micron = length(SPINE_WIDTH, SPINE_WIDTH, 9.0)

    def validate(self) -> None:
        if not isinstance(self.self_heating, bool):
            raise ValueError(f"self_heating = {self.self_heating!r} is outside its range, True or False")
        band = (len(TRACKS) - 1) * self.spine_pitch + self.spine_width
        _, columns = self.grid
        outer = (columns + 1) * PITCH_X + PSD_RIGHT - PSD_LEFT + 2 * (self.ring_clearance + self.ring_width)
        if band > outer + 1e-9:
            raise ValueError(f"spine_width = {self.spine_width!r} is outside its range: the {len(TRACKS)} spines "
                             f"take {band:.2f} um, wider than the cell ({outer:.2f} um)")
        active = self.emitter_ratio_a * self.units
        if abs(active - round(active)) > 1e-9 or round(active) % 2 or round(active) < 2:
            raise ValueError(f"emitter_ratio_a = {self.emitter_ratio_a!r} is outside its range: "
                             f"emitter_ratio_a times units ({self.units}) must be an even count from 2 to {self.units}")

    @property
    def spine_pitch(self) -> float:
        return round(max(SPINE_PITCH, self.spine_width + SPINE_SPACE), 3)

    @property
    def spine_vias(self) -> tuple[float, ...]:
        """x of each Via3 from a spine onto a track, relative to the spine's centre."""
        size = kit.RULES["Vn.a"]
        count = max(1, math.floor((self.spine_width - 2 * VIA_MARGIN - size) / VIA_PITCH + 1e-9) + 1)
        return tuple(round((index - (count - 1) / 2) * VIA_PITCH, 3) for index in range(count))

    @property
    def active_a(self) -> int:
        return round(self.emitter_ratio_a * self.units)

    @property
    def grid(self) -> tuple[int, int]:
        """Rows and columns of the matched units, without the dummy ring."""
        columns = math.ceil(math.sqrt(4 * self.units))
        rows = math.ceil(4 * self.units / columns)
        return rows, columns

    def placement(self) -> list[Unit]:
        rows, columns = self.grid
        total = rows * columns
        pairs = total // 2
        spare_pairs = (total - 4 * self.units) // 2
        owner: dict[int, str | None] = {}
        for index in range(pairs):
            if index < spare_pairs:
                device = None
            else:
                device = DEVICES[(index - spare_pairs) % 4]
            owner[index] = owner[total - 1 - index] = device
        if total % 2:
            owner[pairs] = None

        # Leave out A's outer pairs when its emitter count is lowered
        dropped = (self.units - self.active_a) // 2
        for index in range(pairs):
            if dropped and owner[index] == "A":
                owner[index] = owner[total - 1 - index] = None
                dropped -= 1

        placed = []
        for row in range(rows + 2):
            for column in range(columns + 2):
                inner = 0 < row <= rows and 0 < column <= columns
                device = owner[(row - 1) * columns + column - 1] if inner else None
                placed.append(Unit(device, row, column, round(column * PITCH_X, 3), round(row * PITCH_Y, 3)))
        return placed

    @property
    def port_names(self) -> tuple[str, ...]:
        return tuple(f"{terminal}{device}" for device in DEVICES for terminal in TERMINALS) + ("VSS",)

    def subckt(self) -> Subckt:
        devices = []
        numbers = {device: 0 for device in DEVICES}
        dummies = 0
        for unit in self.placement():
            params = (("Nx", "1"), ("le", "0.9u"), ("we", "0.07u"))
            if not self.self_heating:
                params += (("selft", "0"),)
            if unit.device is None:
                dummies += 1
                devices.append(Device(f"XQDUMMY{dummies}", ("VSS", "VSS", "VSS", "VSS"), "npn13G2", params))
            else:
                numbers[unit.device] += 1
                nodes = tuple(f"{terminal}{unit.device}" for terminal in TERMINALS) + ("VSS",)
                devices.append(Device(f"XQ{unit.device}{numbers[unit.device]}", nodes, "npn13G2", params))
        return Subckt(self.name, self.port_names, tuple(devices))

    def draw(self, layout: db.Layout) -> db.Cell:
        cell = layout.create_cell(self.name)
        units = self.placement()
        rows, columns = self.grid
        for unit in units:
            self._draw_unit(cell, unit)

        # Array extents
        last_x, last_y = (columns + 1) * PITCH_X, (rows + 1) * PITCH_Y
        array = db.Box(nm(PSD_LEFT), nm(PSD_BOTTOM), nm(last_x + PSD_RIGHT), nm(last_y + PSD_TOP))

        # Row tracks on Metal3
        left, right = ACTIV_LEFT + 0.3, last_x + ACTIV_RIGHT - 0.3
        for row in range(rows + 2):
            for net in TRACKS:
                y = row * PITCH_Y + track_y(net)
                rect(cell, "Metal3", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)

        # Guard ring
        clearance = nm(self.ring_clearance)
        inner = array.enlarged(clearance, clearance)
        taken = draw_ring(cell, inner, "substrate", self.ring_width)
        dbu = layout.dbu
        top = taken.top * dbu

        # Metal4 spines, one a net, over the middle of the array
        centre = last_x / 2
        spines = {net: round(centre + (index - (len(TRACKS) - 1) / 2) * self.spine_pitch, 3)
                  for index, net in enumerate(self.port_names)}
        bottom = PSD_BOTTOM
        half = self.spine_width / 2
        for net, x in spines.items():
            rect(cell, "Metal4", x - half, bottom, x + half, top - PIN_LENGTH)
            pin(cell, "Metal4", net, x - half, top - PIN_LENGTH, x + half, top)
            for row in range(rows + 2):
                for shift in self.spine_vias:
                    via(cell, "Metal3", x + shift, row * PITCH_Y + track_y(net))

        # Tie the VSS spine to the ring
        ring_y = (inner.top * dbu) + self.ring_width / 2
        via_stack(cell, "Metal1", "Metal4", spines["VSS"], ring_y)

        boundary(cell, taken.left * dbu, taken.bottom * dbu, taken.right * dbu, top)
        cell.transform(db.Trans(-taken.left, -taken.bottom))
        return cell

    def _draw_unit(self, cell: db.Cell, unit: Unit) -> None:
        layout = cell.layout()
        device = kit.pcell(layout, "npn13G2", Nx="1", le=kit.um(0.9), we=kit.um(0.07))
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans(nm(unit.x), nm(unit.y))))
        x, y = unit.x, unit.y
        if unit.device is None:
            # Short C, B and E on Metal1 and take them to the VSS track through the emitter's Metal2
            rect(cell, "Metal1", x - 0.975, y - 1.26, x + 0.975, y + 1.25)
            self._channel(cell, x, y, "E", "VSS")
            return
        rect(cell, "Metal1", x - 1.75, y + 1.01, x - 0.9, y + 1.25)
        rect(cell, "Metal1", x + 0.9, y - 1.26, x + 1.75, y - 1.02)
        for terminal in TERMINALS:
            self._channel(cell, x, y, terminal, f"{terminal}{unit.device}")

    @staticmethod
    def _channel(cell: db.Cell, x: float, y: float, terminal: str, net: str) -> None:
        """A Metal2 run from a terminal to its net's track; the emitter starts on the PCell's own Metal2."""
        riser(cell, x + CHANNEL_X[terminal], y + TERMINAL_Y[terminal], y + track_y(net), from_metal1=terminal != "E")

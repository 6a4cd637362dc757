"""HV MOS mirrors and pairs"""

from __future__ import annotations

import dataclasses
import functools

import klayout.db as db

from .. import kit
from ..generator import Generator
from ..geometry import boundary, contacts, nm, pin, rect, riser, via
from ..units import Count, Micron, count, length, snap
from ..writers.spice import Device, Subckt
from .guard_ring import draw_ring

# PCell, model, ring and rail of each device type
DEVICES = {"nmos": ("nmosHV", "sg13_hv_nmos", "substrate", "VSS"),
           "pmos": ("pmosHV", "sg13_hv_pmos", "nwell", "VDD")}
ROLES = ("mirror", "pair")
PATTERNS = ("interdigitated", "common_centroid")

# Kit limits of nmosHV and pmosHV
MIN_LENGTH = {"nmos": 0.45, "pmos": 0.40}
MAX_LENGTH = 10.0
MIN_FINGER = 0.30

# PCell finger geometry
STRIP = 0.30
POLY_START = 0.34
PITCH_EXTRA = 0.38
COLUMN_HALF = 0.08

# Row, from the Activ bottom and top
GAP = 0.30
BUS = (-0.51, -0.25)
SOURCE_VIA = -0.38
BAR = (0.10, 0.56)
GATE_CONTACTS = (0.30, 0.46)
STRAP = (0.25, 0.51)
GATE_VIA = 0.38
POLY_ENCLOSURE = 0.07
PLATE_INSET = 0.05

# Via landings and Metal2 stubs
# The drain pad is sized so that it meets M1.d by itself on a 0.3 um finger.
PAD_HALF_X = 0.13
PAD_HALF_Y = 0.18
STUB_HALF = 0.15
VIA_END = 0.16
MIN_STUB = 0.5

# Metal3 tracks and Metal4 spines
TRACK_WIDTH = 0.24
TRACK_PITCH = 0.46
TRACK_CLEAR = 0.25
HALF_GAP = 0.60
EMPTY_CHANNEL = 0.50
SPINE_WIDTH = 0.30
SPINE_PITCH = 0.80
PIN_LENGTH = 2.0

# Oxide, ring and latch-up
TGO_MARGIN_X = 0.65
TGO_MARGIN_Y = 0.35
RING_CLEARANCE = 0.50
LATCHUP = 20.0


def round_um(value: float) -> float:
    return round(value, 4)


@dataclasses.dataclass(frozen=True)
class Unit:
    """One PCell of the array: its leg (None for a dummy) and the lower left corner of its Activ."""

    leg: int | None
    stage: int
    row: int
    slot: int
    x: float
    y: float
    fingers: int
    gate_length: float
    finger_width: float

    @property
    def width(self) -> float:
        return round_um(self.fingers * (self.gate_length + PITCH_EXTRA) + STRIP)

    @property
    def right(self) -> float:
        return round_um(self.x + self.width)

    @property
    def top(self) -> float:
        return round_um(self.y + self.finger_width)

    def column(self, index: int) -> float:
        """Centre of S/D strip index, counted from the source at the left end."""
        return round_um(self.x + STRIP / 2 + index * (self.gate_length + PITCH_EXTRA))

    def finger_centres(self) -> list[tuple[float, float]]:
        y = self.y + self.finger_width / 2
        pitch = self.gate_length + PITCH_EXTRA
        return [(self.x + POLY_START + self.gate_length / 2 + index * pitch, y) for index in range(self.fingers)]


@dataclasses.dataclass(frozen=True)
class Row:
    stage: int
    index: int
    y: float
    units: tuple[Unit, ...]

    @property
    def left(self) -> float:
        return self.units[0].x

    @property
    def right(self) -> float:
        return self.units[-1].right

    @property
    def centre(self) -> tuple[float, float]:
        return (self.left + self.right) / 2, self.y + self.units[0].finger_width / 2


@dataclasses.dataclass(frozen=True)
class Channel:
    """Metal3 tracks between two rows; the lower ones serve the row below, the upper ones the row above."""

    lower: tuple[tuple[str, float], ...]
    upper: tuple[tuple[str, float], ...]
    bottom: float
    top: float

    @property
    def tracks(self) -> tuple[tuple[str, float], ...]:
        return self.lower + self.upper


@dataclasses.dataclass(frozen=True)
class Plan:
    rows: tuple[Row, ...]
    channels: tuple[Channel, ...]
    spines: tuple[str, ...]
    left: float
    right: float
    oxide: tuple[float, float, float, float]

    @property
    def bottom(self) -> float:
        return self.channels[0].bottom

    @property
    def top(self) -> float:
        return self.channels[-1].top

    @property
    def inner(self) -> tuple[float, float, float, float]:
        """The ring's inner edge."""
        return (min(self.oxide[0], self.left) - RING_CLEARANCE, min(self.oxide[1], self.bottom) - RING_CLEARANCE,
                max(self.oxide[2], self.right) + RING_CLEARANCE, max(self.oxide[3], self.top) + RING_CLEARANCE)

    def track_above(self, row: int, net: str) -> float:
        return dict(self.channels[row + 1].lower)[net]

    def track_below(self, row: int, net: str) -> float:
        return dict(self.channels[row].upper)[net]


def interleave(counts: list[int], shift: int = 0) -> list[int]:
    """Legs spread evenly along a sequence; ties go to the legs in turn from leg shift."""
    keyed = []
    for leg, total in enumerate(counts):
        for index in range(total):
            keyed.append(((index + 0.5) / total, (leg - shift) % len(counts), leg))
    return [leg for _, _, leg in sorted(keyed)]


@dataclasses.dataclass(frozen=True)
class MosArray(Generator):
    """sg13_hv_nmos or sg13_hv_pmos legs built from equal units, with dummies and the matching guard ring.

    A mirror's first leg has units units and every other leg ratio times as many, gates on G. With cascode
    set, each mirror unit gets a cascode unit of cascode_length in rows of their own, gates on GC. A pair
    has two legs of units units each, sources on S. rows is the number of rows that each stage takes."""

    name: str = "hv_nmirror"
    device: str = "nmos"
    role: str = "mirror"
    legs: Count = count(4, 2, 8)
    ratio: Count = count(1, 1, 8)
    units: Count = count(2, 1, 8)
    rows: Count = count(1, 1, 4)
    unit_width: Micron = length(8.5, 0.3, 10.0)
    unit_length: Micron = length(5.0, 0.4, MAX_LENGTH)
    fingers: Count = count(1, 1, 32)
    cascode: bool = True
    cascode_length: Micron = length(1.0, 0.4, MAX_LENGTH)
    pattern: str = "common_centroid"
    dummies: Count = count(1, 1, 4)
    ring_width: Micron = length(0.5, 0.3, 5.0)

    def validate(self) -> None:
        # Check the choices
        choices = {"device": tuple(DEVICES), "role": ROLES, "pattern": PATTERNS}
        for field, allowed in choices.items():
            if getattr(self, field) not in allowed:
                raise ValueError(f"{field} = {getattr(self, field)!r} is outside its range, {' or '.join(allowed)}")
        if not isinstance(self.cascode, bool):
            raise ValueError(f"cascode = {self.cascode!r} is outside its range, True or False")

        # Check the kit limits of this device
        shortest = MIN_LENGTH[self.device]
        for field in ("unit_length", "cascode_length"):
            if getattr(self, field) < shortest - 1e-9:
                raise ValueError(f"{field} = {getattr(self, field)!r} is outside its range, "
                                 f"{shortest:g} to {MAX_LENGTH:g} um for {self.device}")
        finger = self.unit_width / self.fingers
        if finger < MIN_FINGER - 1e-9 or abs(finger / kit.GRID - round(finger / kit.GRID)) > 1e-6:
            raise ValueError(f"fingers = {self.fingers!r} is outside its range: unit_width / fingers ({finger:g} um) "
                             f"must be at least {MIN_FINGER:g} um and on the {kit.GRID:g} um grid")

        # Check the pair
        if self.role == "pair":
            for field, wanted in (("legs", 2), ("ratio", 1), ("cascode", False)):
                if getattr(self, field) != wanted:
                    raise ValueError(f"{field} = {getattr(self, field)!r} is outside its range, {wanted} for a pair")

        # Check that the rows share the legs evenly
        counts = self.leg_units()
        if self.pattern == "interdigitated":
            if sum(counts) % self.rows:
                raise ValueError(f"rows = {self.rows!r} is outside its range: it must divide the "
                                 f"{sum(counts)} units of a stage")
        else:
            if any(total % self.rows for total in counts):
                raise ValueError(f"rows = {self.rows!r} is outside its range: for a common centroid it must "
                                 f"divide the units of every leg, {counts}")
            odd = [leg + 1 for leg, total in enumerate(counts) if (total // self.rows) % 2]
            if len(odd) > 1 and self.rows % 2:
                raise ValueError(f"units = {self.units!r} is outside its range: for a common centroid in an odd "
                                 f"number of rows, no more than one leg may have an odd count in a row "
                                 f"(legs {odd} have)")

        # Check the distance to the ring
        left, bottom, right, top = self.plan.inner
        if min(right - left, top - bottom) / 2 > LATCHUP:
            raise ValueError(f"units = {self.units!r} is outside its range with rows = {self.rows!r}: the ring "
                             f"is {right - left:.1f} by {top - bottom:.1f} um inside, so a device may lie more "
                             f"than {LATCHUP:g} um from its ties (LU.b)")

    @property
    def pcell(self) -> str:
        return DEVICES[self.device][0]

    @property
    def model(self) -> str:
        return DEVICES[self.device][1]

    @property
    def well(self) -> str:
        return DEVICES[self.device][2]

    @property
    def rail(self) -> str:
        return DEVICES[self.device][3]

    @property
    def finger_width(self) -> float:
        return round_um(self.unit_width / self.fingers)

    @property
    def stages(self) -> int:
        return 2 if self.role == "mirror" and self.cascode else 1

    def leg_units(self) -> list[int]:
        """Units of each leg in one stage."""
        if self.role == "pair":
            return [self.units, self.units]
        return [self.units] + [self.units * self.ratio] * (self.legs - 1)

    @property
    def port_names(self) -> tuple[str, ...]:
        drains = tuple(f"D{leg + 1}" for leg in range(self.legs))
        if self.role == "pair":
            return (*drains, "G1", "G2", "S", self.rail)
        gates = ("G", "GC") if self.cascode else ("G",)
        return (*drains, *gates, self.rail)

    def nets(self, unit: Unit) -> tuple[str, str, str]:
        """Drain, gate and source of a unit."""
        if unit.leg is None:
            return self.rail, self.rail, self.rail
        leg = unit.leg + 1
        if self.role == "pair":
            return f"D{leg}", f"G{leg}", "S"
        if unit.stage == 1:
            return f"D{leg}", "GC", f"X{leg}"
        return (f"X{leg}" if self.cascode else f"D{leg}"), "G", self.rail

    def sequence(self, row: int) -> list[int]:
        """Legs of the matched units in one row of a stage, left to right."""
        counts = self.leg_units()
        if self.pattern == "interdigitated":
            every = interleave(counts)
            size = len(every) // self.rows
            return every[row * size:(row + 1) * size]
        share = [total // self.rows for total in counts]

        # Pair off rows through the array centre when several legs have an odd count in a row
        if sum(total % 2 for total in share) > 1:
            partner = self.rows - 1 - row
            if row < partner:
                return interleave(share, shift=row)
            return interleave(share, shift=partner)[::-1]

        # Otherwise mirror each row about its own centre
        half = interleave([total // 2 for total in share], shift=row)
        middle = [leg for leg, total in enumerate(share) if total % 2]
        return half + middle + half[::-1]

    def placement(self) -> list[Unit]:
        return [unit for row in self.plan.rows for unit in row.units]

    def _row_units(self, stage: int, index: int, within: int) -> tuple[Unit, ...]:
        gate_length = self.cascode_length if stage == 1 else self.unit_length
        legs: list[int | None] = [None, *self.sequence(within), None]
        sizes = [self.dummies if leg is None else self.fingers for leg in legs]
        widths = [round_um(size * (gate_length + PITCH_EXTRA) + STRIP) for size in sizes]
        total = round_um(sum(widths) + GAP * (len(widths) - 1))
        x = -snap(total / 2)
        placed = []
        for slot, (leg, size, width) in enumerate(zip(legs, sizes, widths)):
            placed.append(Unit(leg, stage, index, slot, round_um(x), 0.0, size, gate_length, self.finger_width))
            x += width + GAP
        return tuple(placed)

    def _ordered(self, nets: list[str]) -> list[str]:
        """Distinct nets other than the rail, ports first."""
        order = list(self.port_names)
        unique = [net for net in dict.fromkeys(nets) if net != self.rail]
        return sorted(unique, key=lambda net: (order.index(net) if net in order else len(order), net))

    def _up_nets(self, units: tuple[Unit, ...]) -> list[str]:
        return self._ordered([net for unit in units if unit.leg is not None for net in self.nets(unit)[:2]])

    def _down_nets(self, units: tuple[Unit, ...]) -> list[str]:
        return self._ordered([self.nets(unit)[2] for unit in units if unit.leg is not None])

    @functools.cached_property
    def plan(self) -> Plan:
        rows: list[Row] = []
        channels: list[Channel] = []
        total = self.stages * self.rows
        cursor = 0.0
        below: tuple[Unit, ...] = ()
        for index in range(total + 1):
            stage, within = divmod(index, self.rows)
            units = self._row_units(stage, index, within) if index < total else ()

            # Stack the tracks of the row below, then those of the row above one wider step away
            first = cursor + TRACK_CLEAR + TRACK_WIDTH / 2
            lower = tuple((net, round_um(first + step * TRACK_PITCH))
                          for step, net in enumerate(self._up_nets(below)))
            if lower:
                first = lower[-1][1] + HALF_GAP
            upper = tuple((net, round_um(first + step * TRACK_PITCH))
                          for step, net in enumerate(self._down_nets(units)))
            if lower or upper:
                end = (lower + upper)[-1][1] + TRACK_WIDTH / 2 + TRACK_CLEAR
            else:
                end = cursor + (EMPTY_CHANNEL if 0 < index < total else 0.0)
            channels.append(Channel(lower, upper, round_um(cursor), round_um(end)))
            if index == total:
                break

            # Place the row above the channel
            activ = round_um(end - BUS[0])
            units = tuple(dataclasses.replace(unit, y=activ) for unit in units)
            rows.append(Row(stage, index, activ, units))
            cursor = round_um(activ + self.finger_width + BAR[1])
            below = units

        spines = tuple(self._ordered([net for channel in channels for net, _ in channel.tracks]))
        spread = len(spines) * SPINE_PITCH / 2 + 0.3
        left = min(row.left for row in rows)
        right = max(row.right for row in rows)
        oxide = (left - TGO_MARGIN_X, rows[0].y + BUS[0] - TGO_MARGIN_Y,
                 right + TGO_MARGIN_X, cursor + TGO_MARGIN_Y)
        return Plan(tuple(rows), tuple(channels), spines, round_um(min(left, -spread)),
                    round_um(max(right, spread)), oxide)

    def subckt(self) -> Subckt:
        devices = []
        numbers: dict[str, int] = {}
        for unit in self.placement():
            if unit.leg is None:
                prefix = "XMDUMMY"
            elif unit.stage == 1:
                prefix = f"XMC{unit.leg + 1}_"
            else:
                prefix = f"XM{unit.leg + 1}_"
            numbers[prefix] = numbers.get(prefix, 0) + 1
            params = (("w", kit.um(unit.finger_width * unit.fingers)), ("l", kit.um(unit.gate_length)),
                      ("ng", str(unit.fingers)))
            devices.append(Device(f"{prefix}{numbers[prefix]}", (*self.nets(unit), self.rail), self.model, params))
        return Subckt(self.name, self.port_names, tuple(devices))

    def draw(self, layout: db.Layout) -> db.Cell:
        cell = layout.create_cell(self.name)
        plan = self.plan
        dbu = layout.dbu

        # Draw the oxide and the ring
        rect(cell, "ThickGateOx", *plan.oxide)
        inner = db.Box(*(nm(value) for value in plan.inner))
        taken = draw_ring(cell, inner, self.well, self.ring_width, self.rail)
        middle_of_ring = (plan.inner[0] - self.ring_width / 2, plan.inner[2] + self.ring_width / 2)

        for row in plan.rows:
            self._draw_row(cell, row, *middle_of_ring)

        # Run the tracks across the array
        for channel in plan.channels:
            for _, y in channel.tracks:
                rect(cell, "Metal3", plan.left, y - TRACK_WIDTH / 2, plan.right, y + TRACK_WIDTH / 2)

        # Join each net's tracks on a spine and pin the ports at the top
        top = taken.top * dbu
        for index, net in enumerate(plan.spines):
            x = snap((index - (len(plan.spines) - 1) / 2) * SPINE_PITCH)
            heights = [y for channel in plan.channels for name, y in channel.tracks if name == net]
            for y in heights:
                via(cell, "Metal3", x, y)
            low = min(heights) - VIA_END
            if net in self.port_names:
                rect(cell, "Metal4", x - SPINE_WIDTH / 2, low, x + SPINE_WIDTH / 2, top - PIN_LENGTH)
                pin(cell, "Metal4", net, x - SPINE_WIDTH / 2, top - PIN_LENGTH, x + SPINE_WIDTH / 2, top)
            else:
                high = max(max(heights) + VIA_END, low + MIN_STUB)
                rect(cell, "Metal4", x - SPINE_WIDTH / 2, low, x + SPINE_WIDTH / 2, high)

        boundary(cell, taken.left * dbu, taken.bottom * dbu, taken.right * dbu, top)
        cell.transform(db.Trans(-taken.left, -taken.bottom))
        return cell

    def _draw_row(self, cell: db.Cell, row: Row, ring_left: float, ring_right: float) -> None:
        top = row.y + self.finger_width
        rail_sources = all(self.nets(unit)[2] == self.rail for unit in row.units)
        for unit in row.units:
            self._draw_unit(cell, unit, rail_sources)

        # Tie the dummies to the ring
        first, last = row.units[0], row.units[-1]
        rect(cell, "Metal1", ring_left, row.y + BUS[0], first.right - PLATE_INSET, top + STRAP[1])
        rect(cell, "Metal1", last.x + PLATE_INSET, row.y + BUS[0], ring_right, top + STRAP[1])

        # Share one source bus when every source is on the rail
        if rail_sources:
            rect(cell, "Metal1", first.x, row.y + BUS[0], last.right, row.y + BUS[1])

    def _draw_unit(self, cell: db.Cell, unit: Unit, rail_sources: bool) -> None:
        device = kit.pcell(cell.layout(), self.pcell, w=kit.um(unit.finger_width * unit.fingers),
                           l=kit.um(unit.gate_length), ng=str(unit.fingers))
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans(nm(unit.x), nm(unit.y))))

        # Contact the gates on a bar above the fingers
        top = unit.top
        bar_left, bar_right = unit.x + POLY_START, unit.right - POLY_START
        rect(cell, "GatPoly", bar_left, top + BAR[0], bar_right, top + BAR[1])
        contacts(cell, bar_left + POLY_ENCLOSURE, top + GATE_CONTACTS[0], bar_right - POLY_ENCLOSURE,
                 top + GATE_CONTACTS[1])
        rect(cell, "Metal1", unit.x, top + STRAP[0], unit.right, top + STRAP[1])
        if unit.leg is None:
            return

        # Extend the sources down to the bus
        sources = list(range(0, unit.fingers + 1, 2))
        drains = list(range(1, unit.fingers + 1, 2))
        for index in sources:
            x = unit.column(index)
            rect(cell, "Metal1", x - COLUMN_HALF, unit.y + BUS[1], x + COLUMN_HALF, unit.y)
        if not rail_sources:
            rect(cell, "Metal1", unit.x, unit.y + BUS[0], unit.right, unit.y + BUS[1])

        # Join the drains on Metal2
        middle = snap(unit.y + unit.finger_width / 2)
        for index in drains:
            x = unit.column(index)
            rect(cell, "Metal1", x - PAD_HALF_X, middle - PAD_HALF_Y, x + PAD_HALF_X, middle + PAD_HALF_Y)
            via(cell, "Metal1", x, middle)
        rect(cell, "Metal2", unit.column(drains[0]) - STUB_HALF, middle - STUB_HALF,
             unit.column(drains[-1]) + STUB_HALF, middle + STUB_HALF)

        # Take drain and gate up and the source down to their tracks
        centre = (unit.x + unit.right) / 2
        drain_x = min((unit.column(index) for index in drains), key=lambda x: abs(x - centre))
        tap_x = min((unit.column(index) for index in sources), key=lambda x: abs(x - centre))
        drain, gate, source = self.nets(unit)
        riser(cell, drain_x, middle, self.plan.track_above(unit.row, drain), from_metal1=False)
        riser(cell, tap_x, top + GATE_VIA, self.plan.track_above(unit.row, gate))
        if not rail_sources:
            riser(cell, tap_x, unit.y + SOURCE_VIA, self.plan.track_below(unit.row, source))


def cells() -> list[MosArray]:
    return [
        MosArray(name="hv_nmirror", device="nmos", role="mirror", legs=4, ratio=1, units=2, rows=1,
                 unit_width=8.5, unit_length=5.0, fingers=1, cascode=True, cascode_length=1.0),
        MosArray(name="hv_pmirror", device="pmos", role="mirror", legs=4, ratio=1, units=4, rows=1,
                 unit_width=8.0, unit_length=2.65, fingers=1, cascode=True, cascode_length=1.0),
        MosArray(name="hv_npair", device="nmos", role="pair", legs=2, ratio=1, units=4, rows=2,
                 unit_width=4.0, unit_length=1.6, fingers=2, cascode=False),
        MosArray(name="hv_ppair", device="pmos", role="pair", legs=2, ratio=1, units=4, rows=2,
                 unit_width=9.0, unit_length=1.0, fingers=2, cascode=False),
    ]

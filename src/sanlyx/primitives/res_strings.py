"""Matched rppd strings in one row"""

from __future__ import annotations

import dataclasses

import klayout.db as db

from .. import kit
from ..generator import Generator
from ..geometry import boundary, nm, pin, rect, via
from ..units import Count, Micron, count, length
from ..writers.spice import Device, Subckt
from .guard_ring import draw_ring
from .res_array import (CHANNEL_EDGE, ENDCAP, PORT_GAP, RING_CLEARANCE, SEGMENT_SPACE, STUB_OVERHANG, STUB_WIDTH,
                        TRACK_PITCH, TRACK_SPACE, TRACK_WIDTH, VIA_HALF, head_boxes, segment_cell)

STRINGS = "ABC"

# Port stacks: Metal2 and Metal3 pads long enough for the minimum area, then a Metal4 strip to the top edge
PAD_LONG = 0.50
PAD_SHORT = 0.30
STRIP_WIDTH = 0.30
PIN_LENGTH = 2.0


@dataclasses.dataclass(frozen=True)
class Head:
    column: int
    top: bool


@dataclasses.dataclass(frozen=True)
class Wire:
    """A link between two segments of one string, or one end of a string (a port)."""

    net: str
    heads: tuple[Head, ...]

    @property
    def top(self) -> bool:
        return self.heads[0].top

    @property
    def port(self) -> bool:
        return len(self.heads) == 1


@dataclasses.dataclass(frozen=True)
class ResStrings(Generator):
    """Two matched strings A and B of equal straight rppd segments, interleaved A B B A, with a third string C
    in the middle of the row and a dummy segment at each end, all in one substrate ring.

    Ports A1, B1 and C1 are the ends at each string's leftmost segment, A2, B2 and C2 the other ends. Every port
    leaves on a Metal4 pin at the top edge, where a channel of the cell above can reach it, and VSS is the ring."""

    name: str = "rppd_strings"
    segment_width: Micron = length(1.0, 0.5, 10.0)
    segment_length: Micron = length(21.0, 2.0, 100.0)
    pair_segments: Count = count(9, 1, 40)
    centre_segments: Count = count(1, 1, 40)
    ring_width: Micron = length(0.5, 0.3, 10.0)

    @property
    def pitch(self) -> float:
        return round(self.segment_width + SEGMENT_SPACE, 3)

    @property
    def port_names(self) -> tuple[str, ...]:
        return tuple(f"{string}{end}" for string in STRINGS for end in "12") + ("VSS",)

    def pattern(self) -> list[str | None]:
        """The string of each column from the left, None for a dummy."""
        pair = [("A", "B", "B", "A")[index % 4] for index in range(2 * self.pair_segments)]
        middle = self.pair_segments
        return [None] + pair[:middle] + ["C"] * self.centre_segments + pair[middle:] + [None]

    def chains(self) -> dict[str, list[int]]:
        """The columns of each string in series order, from its end 1."""
        found: dict[str, list[int]] = {string: [] for string in STRINGS}
        for column, string in enumerate(self.pattern()):
            if string is not None:
                found[string].append(column)
        return found

    def wires(self) -> list[Wire]:
        """Each string enters its first segment from below and zigzags, so that every link joins two heads on
        one side of the row."""
        wires = []
        for string, columns in self.chains().items():
            previous = None
            for index, column in enumerate(columns):
                entry, leaving = Head(column, index % 2 == 1), Head(column, index % 2 == 0)
                if previous is None:
                    wires.append(Wire(f"{string}1", (entry,)))
                else:
                    wires.append(Wire(f"{string}_{index}", (previous, entry)))
                previous = leaving
            wires.append(Wire(f"{string}2", (previous,)))
        return wires

    def stub_x(self, head: Head) -> float:
        """Top heads take their stub at the left edge, bottom heads at the right edge."""
        bottom, top = head_boxes(self.segment_width, self.segment_length)
        left = head.column * self.pitch
        if head.top:
            return round(left + top[0] - STUB_OVERHANG + STUB_WIDTH / 2, 3)
        return round(left + bottom[2] + STUB_OVERHANG - STUB_WIDTH / 2, 3)

    def span(self, wire: Wire) -> tuple[float, float]:
        xs = [self.stub_x(head) for head in wire.heads]
        return round(min(xs) - VIA_HALF - ENDCAP, 3), round(max(xs) + VIA_HALF + ENDCAP, 3)

    def heights(self) -> list[tuple[Wire, float]]:
        """Each wire with the y of its vias: links packed on tracks left edge first, ports one gap past them."""
        bottom, top = head_boxes(self.segment_width, self.segment_length)
        wires = self.wires()
        found: dict[Wire, float] = {}
        for upper in (False, True):
            ends: list[float] = []
            links = sorted((wire for wire in wires if wire.top == upper and not wire.port), key=self.span)
            for wire in links:
                low, high = self.span(wire)
                for track, end in enumerate(ends):
                    if end + TRACK_SPACE <= low:
                        ends[track] = high
                        break
                else:
                    ends.append(high)
                    track = len(ends) - 1
                offset = CHANNEL_EDGE + track * TRACK_PITCH
                found[wire] = round(top[3] + offset if upper else bottom[1] - offset, 3)
            offset = CHANNEL_EDGE + ((len(ends) - 1) * TRACK_PITCH + PORT_GAP if ends else 0.0)
            for wire in wires:
                if wire.top == upper and wire.port:
                    found[wire] = round(top[3] + offset if upper else bottom[1] - offset, 3)
        return [(wire, found[wire]) for wire in wires]

    def subckt(self) -> Subckt:
        params = (("w", kit.um(self.segment_width)), ("l", kit.um(self.segment_length)), ("b", "0"))
        devices = []
        for string, columns in self.chains().items():
            nodes = [f"{string}1"] + [f"{string}_{index}" for index in range(1, len(columns))] + [f"{string}2"]
            for index in range(len(columns)):
                ends = (nodes[index], nodes[index + 1], "VSS")
                devices.append(Device(f"XR{string}{index + 1}", ends, "rppd", params))
        for index in (1, 2):
            devices.append(Device(f"XRDUMMY{index}", ("VSS", "VSS", "VSS"), "rppd", params))
        return Subckt(self.name, self.port_names, tuple(devices))

    def draw(self, layout: db.Layout) -> db.Cell:
        cell = layout.create_cell(self.name)
        device = segment_cell(layout, self.segment_width, self.segment_length)
        pattern = self.pattern()
        for column in range(len(pattern)):
            cell.insert(db.CellInstArray(device.cell_index(), db.Trans(nm(column * self.pitch), 0)))

        # Link the segments on Metal2
        ports = []
        for wire, height in self.heights():
            for head in wire.heads:
                self._stub(cell, head, height)
            if wire.port:
                ports.append((wire.net, self.stub_x(wire.heads[0]), height))
            else:
                low, high = self.span(wire)
                rect(cell, "Metal2", low, height - TRACK_WIDTH / 2, high, height + TRACK_WIDTH / 2)

        # Lift every port onto Metal4
        for _, x, height in ports:
            for metal in ("Metal2", "Metal3"):
                rect(cell, metal, x - PAD_LONG / 2, height - PAD_SHORT / 2, x + PAD_LONG / 2, height + PAD_SHORT / 2)
                via(cell, metal, x, height)

        # Ring the row
        clearance = nm(RING_CLEARANCE)
        inner = cell.bbox().enlarged(clearance, clearance)
        taken = draw_ring(cell, inner, "substrate", self.ring_width, "VSS")
        dbu = layout.dbu
        ring_left = inner.left * dbu - self.ring_width / 2
        ring_right = inner.right * dbu + self.ring_width / 2
        top_edge = taken.top * dbu

        # Tie both heads of each dummy to the ring
        for column in (0, len(pattern) - 1):
            for left, bottom, right, top in head_boxes(self.segment_width, self.segment_length):
                x1, x2 = column * self.pitch + left, column * self.pitch + right
                if column == 0:
                    rect(cell, "Metal1", ring_left, bottom, x2, top)
                else:
                    rect(cell, "Metal1", x1, bottom, ring_right, top)

        # Run each port up to its pin at the top edge
        for name, x, height in ports:
            half = STRIP_WIDTH / 2
            rect(cell, "Metal4", x - half, height - half, x + half, top_edge)
            pin(cell, "Metal4", name, x - half, top_edge - PIN_LENGTH, x + half, top_edge)

        boundary(cell, taken.left * dbu, taken.bottom * dbu, taken.right * dbu, top_edge)
        cell.transform(db.Trans(-taken.left, -taken.bottom))
        return cell

    def _stub(self, cell: db.Cell, head: Head, height: float) -> None:
        """A Metal1 stub over the whole height of a head's metal, out to a via at height."""
        bottom, top = head_boxes(self.segment_width, self.segment_length)
        x = self.stub_x(head)
        reach = VIA_HALF + ENDCAP
        if head.top:
            rect(cell, "Metal1", x - STUB_WIDTH / 2, top[1], x + STUB_WIDTH / 2, height + reach)
        else:
            rect(cell, "Metal1", x - STUB_WIDTH / 2, height - reach, x + STUB_WIDTH / 2, bottom[3])
        via(cell, "Metal1", x, height)

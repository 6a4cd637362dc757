"""Interdigitated rppd resistor arrays"""

from __future__ import annotations

import argparse
import dataclasses
import functools
import re
import sys
import time
from pathlib import Path

import klayout.db as db

from .. import kit, ngspice
from ..generator import Generator
from ..geometry import boundary, nm, pin, rect, via
from ..units import Count, Micron, count, length
from ..writers.spice import Device, Subckt
from .guard_ring import draw_ring

# Space the bodies so that their SalBlock, 0.2 um past each body, keeps Sal.b (0.42 um)
SEGMENT_SPACE = 0.82

# Metal1 stubs from the heads, Metal2 tracks along the channels
VIA_HALF = kit.RULES["V1.a"] / 2
ENDCAP = 0.05
STUB_WIDTH = 0.21
STUB_OVERHANG = 0.08
TRACK_WIDTH = 0.20
TRACK_PITCH = 0.42
TRACK_SPACE = 0.25
TRACK_MIN = 0.75
CHANNEL_EDGE = 0.33
CHANNEL_MIN = 0.70
PORT_GAP = 0.48
PIN_WIDTH = 0.30
RING_CLEARANCE = 0.6

# Simulation of the schematic
CORNERS = ("res_typ", "res_bcs", "res_wcs")
TEMPERATURES = (-40, 27, 125)
VCM = 1.65
ACROSS = 0.1


@functools.lru_cache(maxsize=None)
def head_boxes(width: float, length: float) -> tuple[tuple[float, float, float, float], ...]:
    """Metal1 of the kit's rppd heads, bottom first, in um from the lower left of the body."""
    layout = kit.new_layout()
    device = segment_cell(layout, width, length)
    metal = db.Region(device.begin_shapes_rec(kit.layer(layout, "Metal1"))).merged()
    boxes = sorted(((box.left * kit.DBU, box.bottom * kit.DBU, box.right * kit.DBU, box.top * kit.DBU)
                    for box in (polygon.bbox() for polygon in metal.each())), key=lambda item: item[1])
    if len(boxes) != 2:
        raise RuntimeError(f"the kit's rppd drew {len(boxes)} Metal1 shapes, not one on each head")
    return tuple(boxes)


def segment_cell(layout: db.Layout, width: float, length: float) -> db.Cell:
    return kit.pcell(layout, "rppd", w=kit.um(width), l=kit.um(length), b="0", ps=kit.um(0.18))


@dataclasses.dataclass(frozen=True)
class Segment:
    """One rppd of the array: its resistor (1 up), or None for a dummy, and the lower left of its body."""

    resistor: int | None
    row: int
    column: int
    x: float
    y: float


@dataclasses.dataclass(frozen=True)
class Head:
    row: int
    column: int
    top: bool

    @property
    def channel(self) -> int:
        """Channels are counted from 0 below the bottom row to rows above the top row."""
        return self.row + 1 if self.top else self.row


@dataclasses.dataclass(frozen=True)
class Wire:
    """A net in one channel: two heads for a link between segments, one head for a port."""

    net: str
    heads: tuple[Head, ...]

    @property
    def channel(self) -> int:
        return self.heads[0].channel

    @property
    def port(self) -> bool:
        return len(self.heads) == 1


@dataclasses.dataclass(frozen=True)
class ResArray(Generator):
    """Equal rppd resistors, each a series string of equal straight segments, interdigitated in rows.

    A pass places one segment of every resistor, in the order 1 up or back down. The passes alternate in
    order along a row and the rows are filled in alternate directions, so every resistor has its centroid at
    the array centre. This needs an even segment count and a row count that divides it."""

    name: str = "rppd_array8"
    resistors: Count = count(8, 1, 16)
    segments: Count = count(4, 2, 64, step=2)
    segment_width: Micron = length(1.0, 0.5, 1000.0)
    segment_length: Micron = length(24.055, 0.5, 1000.0)
    rows: Count = count(2, 1, 16)
    ring_width: Micron = length(0.5, 0.3, 10.0)

    def validate(self) -> None:
        if self.segments % self.rows:
            raise ValueError(f"rows = {self.rows!r} is outside its range: it must divide segments ({self.segments})")

    @property
    def passes(self) -> int:
        return self.segments // self.rows

    @property
    def columns(self) -> int:
        return self.resistors * self.passes + 2

    @property
    def pitch(self) -> float:
        return round(self.segment_width + SEGMENT_SPACE, 3)

    @property
    def port_names(self) -> tuple[str, ...]:
        return tuple(f"R{index}{end}" for index in range(1, self.resistors + 1) for end in "AB") + ("VSS",)

    def pattern(self) -> dict[tuple[int, int], int | None]:
        """The resistor at each (row, column), with None for the dummies at the row ends."""
        owner: dict[tuple[int, int], int | None] = {}
        forward = list(range(1, self.resistors + 1))
        for row in range(self.rows):
            owner[(row, 0)] = owner[(row, self.columns - 1)] = None
            for step in range(self.passes):
                order = forward if (row * self.passes + step) % 2 == 0 else forward[::-1]
                slot = step if row % 2 == 0 else self.passes - 1 - step
                for position, resistor in enumerate(order):
                    owner[(row, 1 + slot * self.resistors + position)] = resistor
        return owner

    def chains(self) -> dict[int, list[tuple[int, int]]]:
        """The (row, column) of every segment of each resistor in series order from its A end.

        The string climbs through all rows and comes back down, once for each pass, so that each link joins
        heads that face one channel."""
        places: dict[tuple[int, int], list[int]] = {}
        for (row, column), resistor in sorted(self.pattern().items()):
            if resistor is not None:
                places.setdefault((resistor, row), []).append(column)
        chains = {}
        for resistor in range(1, self.resistors + 1):
            order = []
            for step in range(self.passes):
                rows = range(self.rows) if step % 2 == 0 else range(self.rows - 1, -1, -1)
                order += [(row, places[(resistor, row)][step]) for row in rows]
            chains[resistor] = order
        return chains

    def wires(self) -> list[Wire]:
        wires = []
        for resistor, order in self.chains().items():
            previous = None
            for index, (row, column) in enumerate(order):
                upward = (index // self.rows) % 2 == 0
                entry, leaving = Head(row, column, not upward), Head(row, column, upward)
                if previous is None:
                    wires.append(Wire(f"R{resistor}A", (entry,)))
                else:
                    wires.append(Wire(f"R{resistor}_{index}", (previous, entry)))
                previous = leaving
            wires.append(Wire(f"R{resistor}B", (previous,)))
        return wires

    def stub_x(self, head: Head) -> float:
        """Centre of the stub on a head: top heads at their left edge, bottom heads at their right edge."""
        bottom, top = head_boxes(self.segment_width, self.segment_length)
        left = head.column * self.pitch
        if head.top:
            return round(left + top[0] - STUB_OVERHANG + STUB_WIDTH / 2, 3)
        return round(left + bottom[2] + STUB_OVERHANG - STUB_WIDTH / 2, 3)

    def track_span(self, wire: Wire) -> tuple[float, float]:
        xs = [self.stub_x(head) for head in wire.heads]
        low, high = min(xs) - VIA_HALF - ENDCAP, max(xs) + VIA_HALF + ENDCAP
        short = TRACK_MIN - (high - low)
        if short > 0:
            low, high = low - short / 2, high + short / 2
        return round(low, 3), round(high, 3)

    def tracks(self) -> tuple[list[Wire], list[int], dict[int, int]]:
        """The wires, the track of each link in its channel (ports get -1) and the track count of each channel."""
        wires = self.wires()
        chosen = [-1] * len(wires)
        counts: dict[int, int] = {channel: 0 for channel in range(self.rows + 1)}
        for channel in counts:
            ends: list[float] = []
            links = [index for index, wire in enumerate(wires) if wire.channel == channel and not wire.port]
            links.sort(key=lambda index: self.track_span(wires[index]))

            # Pack the links left edge first
            for index in links:
                low, high = self.track_span(wires[index])
                for track, end in enumerate(ends):
                    if end + TRACK_SPACE <= low:
                        ends[track] = high
                        chosen[index] = track
                        break
                else:
                    ends.append(high)
                    chosen[index] = len(ends) - 1
            counts[channel] = len(ends)
        return wires, chosen, counts

    def row_bottoms(self) -> list[float]:
        """Every inner channel is as tall as the fullest one, so that the rows sit at an even pitch."""
        _, _, counts = self.tracks()
        bottom, top = head_boxes(self.segment_width, self.segment_length)
        inner = [counts[channel] for channel in range(1, self.rows)]
        height = max([CHANNEL_MIN] + [2 * CHANNEL_EDGE + (tracks - 1) * TRACK_PITCH for tracks in inner])
        row_pitch = round(top[3] - bottom[1] + height, 3)
        return [round(row * row_pitch, 3) for row in range(self.rows)]

    def placement(self) -> list[Segment]:
        bottoms = self.row_bottoms()
        return [Segment(resistor, row, column, round(column * self.pitch, 3), bottoms[row])
                for (row, column), resistor in sorted(self.pattern().items())]

    def wire_heights(self) -> tuple[list[Wire], list[float]]:
        """The y of the vias of each wire: its track, or for a port one slot past the tracks of its channel."""
        wires, chosen, counts = self.tracks()
        bottoms = self.row_bottoms()
        bottom, top = head_boxes(self.segment_width, self.segment_length)
        heights = []
        for wire, track in zip(wires, chosen):
            channel = wire.channel
            if channel == 0:
                start, sense = bottoms[0] + bottom[1], -1
            else:
                start, sense = bottoms[channel - 1] + top[3], 1
            if wire.port and counts[channel]:
                offset = CHANNEL_EDGE + (counts[channel] - 1) * TRACK_PITCH + PORT_GAP
            elif wire.port:
                offset = CHANNEL_EDGE
            else:
                offset = CHANNEL_EDGE + track * TRACK_PITCH
            heights.append(round(start + sense * offset, 3))
        return wires, heights

    def subckt(self) -> Subckt:
        params = (("w", kit.um(self.segment_width)), ("l", kit.um(self.segment_length)), ("b", "0"))
        devices = []
        for resistor in range(1, self.resistors + 1):
            inside = [f"R{resistor}_{index}" for index in range(1, self.segments)]
            nodes = [f"R{resistor}A", *inside, f"R{resistor}B"]
            for index in range(self.segments):
                ends = (nodes[index], nodes[index + 1], "VSS")
                devices.append(Device(f"XR{resistor}_{index + 1}", ends, "rppd", params))
        for index in range(1, 2 * self.rows + 1):
            devices.append(Device(f"XRDUMMY{index}", ("VSS", "VSS", "VSS"), "rppd", params))
        return Subckt(self.name, self.port_names, tuple(devices))

    def draw(self, layout: db.Layout) -> db.Cell:
        cell = layout.create_cell(self.name)
        device = segment_cell(layout, self.segment_width, self.segment_length)
        placed = self.placement()
        for segment in placed:
            cell.insert(db.CellInstArray(device.cell_index(), db.Trans(nm(segment.x), nm(segment.y))))

        # Draw the stubs, vias and tracks
        bottoms = self.row_bottoms()
        boxes = head_boxes(self.segment_width, self.segment_length)
        ports = []
        wires, heights = self.wire_heights()
        for wire, height in zip(wires, heights):
            for head in wire.heads:
                self._stub(cell, head, height, bottoms[head.row])
            if wire.port:
                ports.append((wire.net, self.stub_x(wire.heads[0]), height, wire.channel == 0))
            else:
                low, high = self.track_span(wire)
                rect(cell, "Metal2", low, height - TRACK_WIDTH / 2, high, height + TRACK_WIDTH / 2)

        # Ring the array
        clearance = nm(RING_CLEARANCE)
        inner = cell.bbox().enlarged(clearance, clearance)
        taken = draw_ring(cell, inner, "substrate", self.ring_width, "VSS")
        dbu = layout.dbu
        ring_left = inner.left * dbu - self.ring_width / 2
        ring_right = inner.right * dbu + self.ring_width / 2

        # Tie both heads of every dummy to the ring
        for segment in placed:
            if segment.resistor is not None:
                continue
            for left, bottom, right, top in boxes:
                x1, x2 = segment.x + left, segment.x + right
                if segment.column == 0:
                    rect(cell, "Metal1", ring_left, segment.y + bottom, x2, segment.y + top)
                else:
                    rect(cell, "Metal1", x1, segment.y + bottom, ring_right, segment.y + top)

        # Run each port out to the edge on Metal2
        for name, x, y, below in ports:
            half = PIN_WIDTH / 2
            if below:
                pin(cell, "Metal2", name, x - half, taken.bottom * dbu, x + half, y + VIA_HALF + ENDCAP)
            else:
                pin(cell, "Metal2", name, x - half, y - VIA_HALF - ENDCAP, x + half, taken.top * dbu)

        boundary(cell, taken.left * dbu, taken.bottom * dbu, taken.right * dbu, taken.top * dbu)
        cell.transform(db.Trans(-taken.left, -taken.bottom))
        return cell

    def _stub(self, cell: db.Cell, head: Head, height: float, row_bottom: float) -> None:
        """A Metal1 stub over the whole height of a head's metal, out to a via at height."""
        bottom, top = head_boxes(self.segment_width, self.segment_length)
        x = self.stub_x(head)
        reach = VIA_HALF + ENDCAP
        if head.top:
            rect(cell, "Metal1", x - STUB_WIDTH / 2, row_bottom + top[1], x + STUB_WIDTH / 2, height + reach)
        else:
            rect(cell, "Metal1", x - STUB_WIDTH / 2, height - reach, x + STUB_WIDTH / 2, row_bottom + bottom[3])
        via(cell, "Metal1", x, height)


def cells() -> ResArray:
    return ResArray(name="rppd_array8", resistors=8, segments=4, segment_width=1.0, segment_length=24.055,
                    rows=2, ring_width=0.5)


def simulate(generator: ResArray, corner: str, folder: Path,
             temperatures: tuple[int, ...] = TEMPERATURES) -> dict[int, dict[int, float]]:
    """Resistance in ohm of every resistor of the schematic at each temperature, from ngspice operating points."""
    if corner not in CORNERS:
        raise ValueError(f"corner = {corner!r} is outside its range, {', '.join(CORNERS)}")
    library = ngspice.models() / "models" / "cornerRES.lib"
    if not library.is_file():
        raise RuntimeError(f"the kit's cornerRES.lib is missing at {library}")

    # Write the schematic and the deck
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = generator.spice(folder)
    count = generator.resistors
    lines = [f"* {generator.name} resistance at {corner}",
             f".lib {library} {corner}",
             f".include {netlist.name}",
             f"X1 {' '.join(generator.port_names)} {generator.name}",
             "VSS VSS 0 0"]
    for index in range(1, count + 1):
        lines += [f"VA{index} R{index}A 0 {VCM + ACROSS:g}", f"VB{index} R{index}B 0 {VCM:g}"]
    lines += [".control"]
    for temperature in temperatures:
        lines += [f"option temp={temperature}", "op"]
        for index in range(1, count + 1):
            lines += [f"let r{index} = {ACROSS:g}/i(vb{index})",
                      f'echo "resistance {temperature} {index} $&r{index}"']
    lines += [".endc", ".end", ""]
    deck = folder / f"{generator.name}_{corner}.cir"
    deck.write_text("\n".join(lines))

    output = ngspice.run(deck)

    # Read one value for every resistor at every temperature
    values: dict[int, dict[int, float]] = {temperature: {} for temperature in temperatures}
    for found in re.finditer(r"^resistance (\S+) (\d+) (\S+)\s*$", output, re.M):
        value = float(found.group(3))
        if not 0 < value < float("inf"):
            raise RuntimeError(f"ngspice gave R{found.group(2)} = {found.group(3)} ohm (see {deck.stem}.log)")
        values[int(found.group(1))][int(found.group(2))] = value
    for temperature in temperatures:
        missing = set(range(1, count + 1)) - set(values[temperature])
        if missing:
            raise RuntimeError(f"ngspice gave no resistance for R{min(missing)} at {temperature} C "
                               f"(see {deck.stem}.log)")
    return values


def datasheet(root: Path) -> Path:
    generator = cells()
    version = ngspice.version()
    folder = root / "build" / "datasheet" / generator.name

    # Simulate every corner
    results = {}
    for corner in CORNERS:
        started = time.time()
        print(f"simulating {generator.name} at {corner}, {', '.join(f'{t} C' for t in TEMPERATURES)}")
        results[corner] = simulate(generator, corner, folder)
        print(f"  done in {time.time() - started:.2f} s")

    # Measure the drawn cell
    print(f"drawing {generator.name} for its size")
    layout, cell = generator.build()
    size = cell.bbox()
    width, height = size.width() * layout.dbu, size.height() * layout.dbu

    # Write the page
    columns = [(corner, temperature) for corner in CORNERS for temperature in TEMPERATURES]
    lines = [f".. Written by python3 -m sanlyx.primitives.res_array datasheet with {version}. "
             "Rerun the script after a change instead of editing this file.",
             "",
             generator.name,
             "=" * len(generator.name),
             "",
             f"{generator.name} holds the eight 25 kOhm rppd resistors R1 to R8 of the biquad. "
             f"Each resistor is a series string of {generator.segments} equal rppd segments, "
             f"and the segments of all eight are interleaved in {generator.rows} rows in the order below, "
             "so every resistor has its centroid at the array centre. "
             "Each row ends in a dummy segment (D) on both sides, with both ends and the body tied to VSS. "
             "A substrate guard ring on VSS surrounds the array.",
             "",
             ".. list-table:: Segment order, top row first",
             "   :header-rows: 1",
             "",
             "   * - row",
             "     - segments from left to right"]
    owner = generator.pattern()
    for row in range(generator.rows - 1, -1, -1):
        order = " ".join(f"R{owner[(row, column)]}" if owner[(row, column)] else "D"
                         for column in range(generator.columns))
        lines += [f"   * - {row + 1}", f"     - {order}"]
    if generator.passes % 2:
        edges = "The A ports leave the bottom edge and the B ports the top edge, on Metal2."
    else:
        edges = "The resistor ports leave the bottom edge on Metal2."
    lines += ["",
              "Segments",
              "--------",
              "",
              "Every segment is a straight kit rppd (b = 0) with its heads and contacts as the PCell draws them.",
              "",
              ".. list-table::",
              "   :header-rows: 1",
              "",
              "   * - item",
              "     - value",
              "   * - segment width w",
              f"     - {generator.segment_width:g} um",
              "   * - segment length l",
              f"     - {generator.segment_length:g} um",
              "   * - segments in each resistor",
              f"     - {generator.segments}",
              "   * - rows",
              f"     - {generator.rows}, each with {generator.columns - 2} segments and 2 dummies",
              "   * - cell size",
              f"     - {width:.2f} um by {height:.2f} um ({width * height:.0f} um2)",
              "",
              "Ports",
              "-----",
              "",
              f"{edges} VSS is the guard ring on Metal1.",
              "",
              ".. list-table::",
              "   :header-rows: 1",
              "",
              "   * - port",
              "     - meaning",
              f"   * - RnA, RnB (n = 1 to {generator.resistors})",
              "     - the two ends of resistor Rn",
              "   * - VSS",
              "     - substrate, guard ring and dummy segments",
              "",
              "Resistance",
              "----------",
              "",
              "The values are ngspice operating points of the schematic, in which every segment is a kit rppd "
              "device, so they include the heads and contacts as the model has them. "
              f"Each resistor has {ACROSS:g} V across it with its B end at {VCM:g} V, and VSS is at 0 V. "
              "You can rerun the table with ``python3 -m sanlyx.primitives.res_array datasheet``.",
              "",
              ".. list-table:: Resistance in kOhm",
              "   :header-rows: 1",
              "",
              "   * - resistor"]
    lines += [f"     - {corner.removeprefix('res_')} {temperature} C" for corner, temperature in columns]
    for index in range(1, generator.resistors + 1):
        lines.append(f"   * - R{index}")
        lines += [f"     - {results[corner][temperature][index] / 1000:.3f}" for corner, temperature in columns]
    lines.append("")
    path = root / "doc" / f"{generator.name}.rst"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    print(f"wrote {path}")
    return path


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m sanlyx.primitives.res_array")
    commands = parser.add_subparsers(dest="command", required=True)
    sheet = commands.add_parser("datasheet",
                                help="simulate rppd_array8 at every resistor corner and write its datasheet")
    sheet.add_argument("--root", type=Path, default=Path.cwd())
    arguments = parser.parse_args(argv)
    datasheet(arguments.root)
    return 0


if __name__ == "__main__":
    sys.exit(main())

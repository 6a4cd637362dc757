"""Bias block floorplan on bands"""

from __future__ import annotations

import bisect
import dataclasses
import functools
from pathlib import Path

import klayout.db as db

from .. import kit
from ..geometry import boundary, nm, rect, via
from ..layout import rows
from ..layout.rows import Band, Channel, Macro, Mos, Npn, Placed, RowBlock, Track
from ..primitives.cap_array import TOPVIA1, TOPVIA1_TOPMETAL1
from ..primitives.res_strings import ResStrings
from ..units import snap
from ..writers import lef
from ..writers.spice import Device
from .eccii_layout import cluster, split

ROOT = Path(__file__).resolve().parents[3]
ECCII_LEF = ROOT / "lef" / "eccii.lef"
OUTPUTS = ("IA1", "IA2", "IB", "IF")
SHARED = ("reference", "startup", "lines")

# A spine without a region may sit this far outside its net's connections
SPINE_REACH = 2.0
# A slice keeps its devices and spines this far inside its window, so that no pin of a slice leaves the window
WINDOW_KEEP = 2.5
# Two tracks on one y keep this much Metal3 apart
LANE_GAP = 0.40
# Rings, margins and channels of a band, for comparing floorplans by area
BAND_OVERHEAD = 8.0

# TopMetal1 straps to the core, and the Metal1 link of their substrate rings
STRAP_WIDTH = 1.64
STRAP_PITCH = 3.40
STRAP_EDGE = 0.05
TOPVIA1_PAD = TOPVIA1 + 2 * 0.10
LINK_WIDTH = 1.0
# Metal1 space around the link where it ends on the bar
LINK_CLEAR = 0.5
CORE_STEP = 0.5


def eccii_pins(path: Path = ECCII_LEF) -> tuple[float, dict[str, float]]:
    """The ECCII's width and the x centre of each Metal5 pin at its top edge, from its LEF."""
    (width, height), rectangles = lef.read(path)
    pins = {name: round((box[0] + box[2]) / 2, 4) for name, layer, box in rectangles
            if layer == "Metal5" and abs(box[3] - height) < 1e-6}
    missing = [name for name in OUTPUTS if name not in pins]
    if missing:
        raise ValueError(f"{path} has no top-edge Metal5 pin for {', '.join(missing)}")
    return width, pins


def pack(widths: list[float], targets: list[float], low: float, high: float, gap: float) -> list[float]:
    """Left edges in the given order, each at its target or just right of the one before, then pushed back
    left where the row would pass high."""
    xs = []
    cursor = low
    for width, target in zip(widths, targets):
        x = snap(max(cursor, target))
        xs.append(x)
        cursor = x + width + gap
    limit = high
    for index in range(len(xs) - 1, -1, -1):
        xs[index] = snap(min(xs[index], limit - widths[index]))
        limit = xs[index] - gap
    if xs and xs[0] < low - 1e-6:
        raise ValueError(f"{len(xs)} items of {sum(widths):.2f} um do not fit between {low:.2f} and {high:.2f} um")
    return [rows.round_um(x) for x in xs]


def strings(resistors: list[Device], others: list[Device]) -> list[tuple[str, str, int]]:
    """The rppd devices as series strings, (first net, last net, segments) in the schematic's order. A string
    runs on through each net that joins two of its ends and nothing else."""
    ends: dict[str, int] = {}
    for device in resistors:
        for net in device.nodes[:2]:
            ends[net] = ends.get(net, 0) + 1
    elsewhere = {net for device in others for net in device.nodes}
    found: list[list] = []
    for device in resistors:
        start, end = device.nodes[:2]
        inner = ends[start] == 2 and start not in elsewhere
        chained = next((item for item in found if item[1] == start), None) if inner else None
        if chained is None:
            found.append([start, end, 1])
        else:
            chained[1], chained[2] = end, chained[2] + 1
    return [tuple(item) for item in found]


@dataclasses.dataclass(frozen=True)
class PlacedRows(RowBlock):
    """A RowBlock whose items stand at given x instead of in the middle of their band. A net's spine stays in
    its region, or else within spine_reach of its connections, and tracks whose nets lie apart along the block
    share one y."""

    places: tuple[tuple[str, float], ...] = ()
    spine_reach: float = SPINE_REACH
    # (net, low, high): where the spine of net may go, such as its slice's window
    regions: tuple[tuple[str, float, float], ...] = ()

    def _xs(self, band: Band) -> tuple[float, ...]:
        place = dict(self.places)
        half = rows.NPN_HALF_X if band.kind == "npn" else 0.0
        return tuple(rows.round_um(place[item.name] + half) for item in band.items)

    @functools.cached_property
    def sketch(self) -> tuple[tuple[Placed, ...], tuple[Channel, ...]]:
        """The bands at their x and the nets of each channel, before any band or track has its y."""
        placed = tuple(Placed(band, index, 0.0, self._xs(band), None) for index, band in enumerate(self.bands))
        channels = []
        for index in range(len(self.bands) + 1):
            lower = rows.order(self.bands[index - 1].up_nets()) if index > 0 else []
            upper = rows.order(self.bands[index].down_nets()) if index < len(self.bands) else []
            channels.append(Channel(index, tuple(Track(net, 0.0, rows.TRACK_WIDTH) for net in lower),
                                    tuple(Track(net, 0.0, rows.TRACK_WIDTH) for net in upper), 0.0, 0.0))
        return placed, tuple(channels)

    @functools.cached_property
    def spans(self) -> dict[str, tuple[float, float]]:
        """From the leftmost to the rightmost connection of each net, over every channel."""
        placed, _ = self.sketch
        found: dict[str, list[float]] = {}
        for (_, net, _), xs in self.taps(placed).items():
            found.setdefault(net, []).extend(xs)
        for net, x in self.spine_hint:
            found.setdefault(net, []).append(x)
        if "VSS" in self.rails:
            found.setdefault("VSS", []).append(-rows.RING_WIDTH / 2)
        if "VDD" in self.rails:
            found.setdefault("VDD", []).append(self.inner_width + rows.RING_WIDTH / 2)
        return {net: (min(xs), max(xs)) for net, xs in found.items()}

    @functools.cached_property
    def open_slots(self) -> tuple[float, ...]:
        """The regular slots less every hinted place and those too near a hint off the regular pitch."""
        hinted = {x for _, x in self.spine_hint}
        regular = set(self.slots)
        off = [x for x in hinted if x not in regular]
        return tuple(slot for slot in self.slots if slot not in hinted
                     and all(abs(slot - x) > rows.SPINE_PITCH - 1e-6 for x in off))

    def spine_slots(self, net: str) -> tuple[float, ...]:
        region = {name: (low, high) for name, low, high in self.regions}.get(net)
        if region is None:
            low, high = self.spans.get(net, (0.0, self.inner_width))
            region = (low - self.spine_reach, high + self.spine_reach)
        slots = self.open_slots
        chosen = list(slots[bisect.bisect_left(slots, region[0]):bisect.bisect_right(slots, region[1])])
        own = dict(self.spine_hint).get(net)
        if own is not None:
            chosen = sorted(chosen + [own])
        return tuple(chosen)

    @functools.cached_property
    def chosen_spines(self) -> tuple[tuple[str, float], ...]:
        placed, channels = self.sketch
        return RowBlock._spines(self, placed, channels, self.taps(placed))

    def _spines(self, bands: tuple[Placed, ...], channels: tuple[Channel, ...],
                taps: dict[tuple[int, str, bool], list[float]]) -> tuple[tuple[str, float], ...]:
        # Take the spines chosen from the sketch, since the lanes are shared by where the spines went
        return self.chosen_spines

    def lane_span(self, net: str) -> tuple[float, float]:
        low, high = self.spans[net]
        spine = dict(self.chosen_spines).get(net)
        if spine is not None:
            low, high = min(low, spine), max(high, spine)
        return low - rows.TRACK_END, high + rows.TRACK_END

    def stack_tracks(self, nets: list[str], widths: dict[str, float], start: float) -> tuple[list[Track], float]:
        # Share lanes between nets that lie apart, left edge first
        lanes: list[list[str]] = []
        for net in sorted(nets, key=lambda name: (self.lane_span(name), nets.index(name))):
            low, _ = self.lane_span(net)
            for lane in lanes:
                if self.lane_span(lane[-1])[1] + LANE_GAP <= low:
                    lane.append(net)
                    break
            else:
                lanes.append([net])

        # Stack the lanes like single tracks
        tracks = []
        edge = start
        previous = None
        for lane in lanes:
            width = max(widths.get(net, rows.TRACK_WIDTH) for net in lane)
            if previous is not None:
                edge += rows.WIDE_SPACE if max(width, previous) > rows.WIDE_TRACK else rows.TRACK_SPACE
            y = rows.round_um(snap(edge + width / 2))
            tracks += [Track(net, y, widths.get(net, rows.TRACK_WIDTH)) for net in lane]
            edge = y + width / 2
            previous = width
        return tracks, edge


def _units(devices: tuple[Device, ...], kind: str) -> list[Mos]:
    model = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}[kind]
    return [unit for device in devices if device.model == model for unit in split(device)]


def _legs(units: list[Mos], outputs: list[str]) -> tuple[list[tuple[str, Mos, Mos]], list[Mos]]:
    """(output, cascode, leg) for each unit whose drain is an output, and the units left over."""
    found = []
    taken: set[str] = set()
    for output in outputs:
        for cascode in (unit for unit in units if unit.drain == output):
            leg = next((unit for unit in units if unit.drain == cascode.source and unit.name not in taken), None)
            if leg is None:
                raise ValueError(f"{cascode.name} drives {output}, but no unit feeds its source {cascode.source}")
            found.append((output, cascode, leg))
            taken.update((cascode.name, leg.name))
    return found, [unit for unit in units if unit.name not in taken]


def _width(block: list[Mos]) -> float:
    return sum(unit.width for unit in block) + rows.mos.GAP * (len(block) - 1)


def _height(block: list[Mos]) -> float:
    return max(unit.finger_width for unit in block)


def fill(blocks: list[list[Mos]], capacity: float, start: list[list[list[Mos]]], heights: list[float],
         grow: bool, strict: bool = False) -> list[list[list[Mos]]] | None:
    """Blocks added to rows of a capacity, tallest and widest first. Each goes into the lowest row already as
    tall as itself that has room, else (unless strict) into the tallest row with room, else into a new row
    where grow allows. None when they don't fit."""
    gap = rows.mos.GAP
    found = [list(row) for row in start]
    tall = list(heights)
    used = [_width([unit for block in row for unit in block]) if row else 0.0 for row in found]
    for block in sorted(blocks, key=lambda item: (-_height(item), -_width(item))):
        width, height = _width(block), _height(block)
        room = [row for row in range(len(found)) if used[row] + (gap if found[row] else 0.0) + width <= capacity + 1e-6]
        covering = [row for row in room if tall[row] >= height - 1e-6]
        if covering:
            row = min(covering, key=lambda index: (tall[index], index))
        elif room and not strict:
            row = max(room, key=lambda index: (tall[index], -index))
        elif grow and width <= capacity + 1e-6:
            found.append([])
            used.append(0.0)
            tall.append(height)
            row = len(found) - 1
        else:
            return None
        used[row] += (gap if found[row] else 0.0) + width
        found[row].append(block)
        tall[row] = max(tall[row], height)
    return found


def _slice_rows(bias, index: int, left: float, right: float,
                pin_x: dict[str, float]) -> dict[str, list[list[tuple[Mos, float]]]]:
    """Rows of one slice, bottom first, with the left edge of each unit. The legs and their cascodes take the
    bottom row of their kind as far as it holds them: each PMOS cascode by its output's pin with its leg to the
    right, the NMOS legs in pairs whose cascodes sit side by side where the window holds a pair."""
    devices = bias.sections()[f"slice{index}"]
    outputs = sorted((port for port in bias.slice_ports(index) if port.rsplit("_", 1)[0] in OUTPUTS),
                     key=lambda port: pin_x[port])
    gap = rows.mos.GAP
    capacity = right - left
    found = {}
    for kind in ("pmos", "nmos"):
        legs, rest = _legs(_units(devices, kind), outputs)

        # Group the legs with their cascodes
        groups: list[tuple[list[Mos], list[float]]] = []
        if kind == "pmos":
            for output, cascode, leg in legs:
                groups.append(([cascode, leg], [pin_x[output] - cascode.width / 2,
                                                pin_x[output] + cascode.width / 2 + gap]))
        else:
            for position in range(0, len(legs), 2):
                pair = [unit for _, cascode, leg in legs[position:position + 2] for unit in (leg, cascode)]
                if len(pair) == 4:
                    pair[2], pair[3] = pair[3], pair[2]

                # Split a pair wider than the window into its two legs
                if len(pair) == 4 and _width(pair) > capacity + 1e-6:
                    groups += [(pair[:2], [left] * 2), (pair[2:][::-1], [left] * 2)]
                else:
                    groups.append((pair, [left] * len(pair)))

        # Fill the bottom row with groups in order, the rest wherever they fit
        first: list[list[Mos]] = []
        for units, _ in groups:
            if _width([unit for block in first for unit in block] + units) > capacity + 1e-6:
                break
            first.append(units)
        blocks = [units for units, _ in groups[len(first):]] + [[unit] for unit in rest]
        start = [first] if first else []
        packed = fill(blocks, capacity, start, [max(_height(block) for block in first)] if first else [], grow=True)
        if packed is None:
            raise ValueError(f"slice {index}: a {kind} unit or leg is wider than the window ({capacity:.2f} um)")

        # Order each row: single units by shared nets, then the groups, the bottom row's at their targets
        targets = {id(units): wanted for units, wanted in groups}
        placed = []
        for row, row_blocks in enumerate(packed):
            items = cluster([block[0] for block in row_blocks if id(block) not in targets])
            wanted = [left] * len(items)
            for block in (block for block in row_blocks if id(block) in targets):
                items += block
                wanted += targets[id(block)] if row == 0 else [left] * len(block)
            xs = pack([item.width for item in items], wanted, left, right, gap)
            placed.append(list(zip(items, xs)))
        found[kind] = placed
    return found


def _shared_rows(units: dict[str, list[Mos]], heights: dict[str, list[float]], start: float,
                 least: float, overhead: float,
                 width_beside: float) -> tuple[float, dict[str, list[list[tuple[Mos, float]]]]]:
    """The width of the shared parts and their rows. Every width from the least upwards is tried, the rows
    of the slices' bands kept, and the one that gives the smallest estimated area is taken: a tall unit in a
    low band raises that band over the whole block."""
    gap = rows.mos.GAP
    total = max(sum(unit.width + gap for unit in found) for found in units.values())
    best = None
    for step in range(int(max(0.0, total - least)) + 2):
        capacity = least + step
        packed = {}
        for kind, found in units.items():
            blocks = [[unit] for unit in found]
            empty = [[] for _ in heights[kind]]
            packed[kind] = (fill(blocks, capacity, empty, heights[kind], grow=False, strict=True)
                            or fill(blocks, capacity, empty, heights[kind], grow=False))
        if any(result is None for result in packed.values()):
            continue
        tall = sum(max([heights[kind][row]] + [_height(block) for block in packed[kind][row]])
                   for kind in packed for row in range(len(heights[kind])))
        area = (width_beside + capacity) * (tall + overhead)
        if best is None or area < best[0] - 1e-6:
            best = (area, capacity, packed)
    if best is None:
        raise ValueError("the shared parts fit no width")
    _, capacity, packed = best
    placed = {}
    for kind, found in packed.items():
        placed[kind] = []
        for blocks in found:
            items = cluster([block[0] for block in blocks])
            xs = pack([item.width for item in items], [start] * len(items), start, start + capacity, gap)
            placed[kind].append(list(zip(items, xs)))
    return capacity, placed


def _npn_row(devices: tuple[Device, ...]) -> list[Npn]:
    """The units of the largest device split to both sides of the others."""
    units = [Npn(device.name, *device.nodes[:3]) for device in devices if device.model == "npn13G2"]
    groups: dict[tuple[str, str, str], list[Npn]] = {}
    for unit in units:
        groups.setdefault((unit.collector, unit.base, unit.emitter), []).append(unit)
    ordered = sorted(groups.values(), key=len, reverse=True)
    largest, rest = ordered[0], [unit for group in ordered[1:] for unit in group]
    half = len(largest) // 2
    return largest[:half] + rest + largest[half:]


def _resistors(bias, devices: tuple[Device, ...]) -> Macro:
    found = [device for device in devices if device.model == "rppd"]
    for device in found:
        params = dict(device.params)
        if params.get("w") != kit.um(bias.resistor_width) or params.get("l") != kit.um(bias.resistor_length):
            raise ValueError(f"{device.name}: w and l differ from resistor_width and resistor_length")
    chains = strings(found, [device for device in devices if device.model != "rppd"])
    counts = [segments for _, _, segments in chains]
    pairs = [chain for chain in chains if counts.count(chain[2]) == 2]
    single = [chain for chain in chains if counts.count(chain[2]) == 1]
    if len(chains) != 3 or len(pairs) != 2 or len(single) != 1:
        raise ValueError(f"the resistors form strings of {counts} segments, not a matched pair and one other")
    generator = ResStrings(name=f"{bias.name}_resistors", segment_width=bias.resistor_width,
                           segment_length=bias.resistor_length, pair_segments=pairs[0][2],
                           centre_segments=single[0][2])
    nets = []
    for letter, (first, last, _) in zip("ABC", pairs + single):
        nets += [(f"{letter}1", first), (f"{letter}2", last)]
    return Macro("XRES", generator, tuple(nets) + (("VSS", "VSS"),))


@dataclasses.dataclass(frozen=True)
class Floorplan:
    """The MOS rows of the slices and the shared parts, with the core of npn13G2 and resistors beside their
    right end, top edges level. The nets between the two run on TopMetal1 straps near the top edge, VSS on a
    Metal1 link between their substrate rings."""

    name: str
    rows: PlacedRows
    core: PlacedRows
    joins: tuple[str, ...]
    # The core's lower left corner, found by core_origin
    place: tuple[float, float] | None = None

    @staticmethod
    def size(block: PlacedRows) -> tuple[float, float]:
        return rows.round_um(block.inner_width + 2 * block.side), rows.round_um(block.plan.top - block.plan.bottom)

    @functools.cached_property
    def core_origin(self) -> tuple[float, float]:
        """Beside the rows' right end, as high as its VSS link and straps allow."""
        if self.place is not None:
            return self.place
        width, height = self.size(self.rows)
        core_height = self.size(self.core)[1]
        if core_height > height:
            raise ValueError(f"the core ({core_height:.2f} um) is taller than the rows ({height:.2f} um)")
        for step in range(int((height - core_height) / CORE_STEP) + 1):
            origin = (width, rows.round_um(snap(height - core_height - step * CORE_STEP)))
            trial = dataclasses.replace(self, place=origin)
            try:
                trial.link()
                trial.straps()
            except ValueError:
                continue
            return origin
        raise ValueError("no height beside the rows gives the core a VSS link and its straps")

    @property
    def outline(self) -> tuple[float, float]:
        return rows.round_um(self.size(self.rows)[0] + self.size(self.core)[0]), self.size(self.rows)[1]

    def to_cell(self, block: PlacedRows, x: float, y: float) -> tuple[float, float]:
        """A point of a block's plan in the cell's frame."""
        origin = self.core_origin if block is self.core else (0.0, 0.0)
        return rows.round_um(origin[0] + x + block.side), rows.round_um(origin[1] + y - block.plan.bottom)

    def spine(self, block: PlacedRows, net: str) -> tuple[float, float, float]:
        """x, lowest and highest y of a join's spine in the cell's frame."""
        x = dict(block.plan.spines)[net]
        ys = [track.y for channel in block.plan.channels for track in channel.tracks if track.net == net]
        low = self.to_cell(block, x, min(ys) - rows.PAD / 2)
        high = self.to_cell(block, x, block.plan.top)
        return low[0], low[1], high[1]

    def straps(self) -> list[tuple[str, float, float, float]]:
        """(net, y, x in the rows, x in the core) of each TopMetal1 strap, from the top edge down, the net whose
        spines end highest first. A via's pad may hang below the end of its spine."""
        spines = {net: (self.spine(self.rows, net), self.spine(self.core, net)) for net in self.joins}
        order = sorted(self.joins, key=lambda net: (-max(spines[net][0][1], spines[net][1][1]), net))
        found = []
        top = min(self.outline[1], self.to_cell(self.core, 0.0, self.core.plan.top)[1])
        for position, net in enumerate(order):
            y = rows.round_um(snap(top - STRAP_WIDTH / 2 - STRAP_EDGE - position * STRAP_PITCH))
            (left, left_low, left_high), (right, right_low, right_high) = spines[net]
            if not max(left_low, right_low) <= y <= min(left_high, right_high) - TOPVIA1_PAD / 2:
                raise ValueError(f"the strap of {net} at {y:.2f} um misses its spines")
            found.append((net, y, left, right))
        return found

    def link(self) -> tuple[float, float, bool]:
        """y range of the VSS link from a substrate ring of the rows to the core's npn13G2 ring, or else to a
        Via1 on the core's VSS bar clear of that ring; the flag asks for the via."""
        core_ring = next(placed for placed in self.core.plan.bands if placed.band.kind == "npn").ring
        ring_low = self.to_cell(self.core, 0.0, core_ring[0] - rows.RING_WIDTH)[1]
        ring_high = self.to_cell(self.core, 0.0, core_ring[1] + rows.RING_WIDTH)[1]
        core_low = self.to_cell(self.core, 0.0, self.core.plan.bottom)[1] + LINK_CLEAR
        core_high = self.to_cell(self.core, 0.0, self.core.plan.top)[1] - LINK_CLEAR
        faces = [(self.to_cell(self.rows, 0.0, placed.ring[0] - rows.RING_WIDTH)[1],
                  self.to_cell(self.rows, 0.0, placed.ring[1] + rows.RING_WIDTH)[1])
                 for placed in self.rows.plan.bands if placed.band.ring == "substrate"]
        choices = [(max(low, ring_low), min(high, ring_high), False) for low, high in faces]
        for low, high in faces:
            choices += [(max(low, core_low), min(high, ring_low - LINK_CLEAR), True),
                        (max(low, ring_high + LINK_CLEAR), min(high, core_high), True)]
        for low, high, bar in choices:
            if high - low >= LINK_WIDTH:
                middle = snap((low + high) / 2)
                return rows.round_um(middle - LINK_WIDTH / 2), rows.round_um(middle + LINK_WIDTH / 2), bar
        raise ValueError("no substrate ring of the rows faces the core")

    def draw(self, layout: db.Layout) -> db.Cell:
        cell = layout.create_cell(self.name)

        # Draw both blocks with only the cell's own ports labelled
        for block, keep in ((self.rows, set(self.rows.ports) - set(self.joins)), (self.core, set())):
            drawn = block.draw(layout)
            _strip(drawn, keep)
            origin = self.core_origin if block is self.core else (0.0, 0.0)
            cell.insert(db.CellInstArray(drawn.cell_index(), db.Trans(nm(origin[0]), nm(origin[1]))))
        cell.flatten(1, True)

        # Join the core's nets on TopMetal1
        half = STRAP_WIDTH / 2
        for _, y, left, right in self.straps():
            for x in (left, right):
                rect(cell, "Metal5", x - TOPVIA1_PAD / 2, y - TOPVIA1_PAD / 2, x + TOPVIA1_PAD / 2, y + TOPVIA1_PAD / 2)
                rect(cell, "TopVia1", x - TOPVIA1 / 2, y - TOPVIA1 / 2, x + TOPVIA1 / 2, y + TOPVIA1 / 2)
            reach = TOPVIA1 / 2 + TOPVIA1_TOPMETAL1
            rect(cell, "TopMetal1", min(left, right) - reach, y - half, max(left, right) + reach, y + half)

        # Link the substrate rings across the blocks' sides
        low, high, bar = self.link()
        ring_right = self.to_cell(self.rows, self.rows.inner_width, 0.0)[0]
        core_left = self.to_cell(self.core, 0.0, 0.0)[0]
        if bar:
            core_left = self.to_cell(self.core, -rows.RING_WIDTH / 2, 0.0)[0]
            rect(cell, "Metal1", ring_right, low, core_left + LINK_WIDTH / 2, high)
            via(cell, "Metal1", core_left, (low + high) / 2)
        else:
            rect(cell, "Metal1", ring_right, low, core_left, high)

        width, height = self.outline
        boundary(cell, 0.0, 0.0, width, height)
        return cell


def _strip(cell: db.Cell, keep: set[str]) -> None:
    """Take every label but those of keep, with its pin shape, and the boundary out of a drawn block."""
    layout = cell.layout()
    cell.shapes(kit.layer(layout, "prBoundary")).clear()
    for metal in kit.METALS:
        labels = cell.shapes(kit.layer(layout, metal, kit.LABEL_PURPOSE))
        pins = cell.shapes(kit.layer(layout, metal, kit.PIN_PURPOSE))
        gone = [shape for shape in labels.each() if shape.is_text() and shape.text.string not in keep]
        for shape in gone:
            point = db.Box(shape.text.x, shape.text.y, shape.text.x, shape.text.y)
            for box in [item for item in pins.each() if item.is_box() and item.box.contains(point.center())]:
                pins.erase(box)
            labels.erase(shape)


def block(bias, eccii_lef: Path = ECCII_LEF) -> Floorplan:
    """Slice j under the j-th ECCII's window with its outputs on that ECCII's pins, the reference, start-up and
    line drivers to the right of the last slice."""
    pitch, pins = eccii_pins(eccii_lef)
    # The side of a RowBlock is the same for every block, so it can be read before there is one
    side = RowBlock.side.fget(None)
    sections = bias.sections()
    rows_of: dict[str, list[list[tuple[Mos, float]]]] = {"pmos": [], "nmos": []}
    hints: list[tuple[str, float]] = []

    # Place each slice under its ECCII
    for index in range(1, bias.slices + 1):
        window = (index - 1) * pitch - side
        left = max(window + WINDOW_KEEP, rows.SIDE_MARGIN)
        right = window + pitch - WINDOW_KEEP
        pin_x = {port: rows.round_um(window + pins[port.rsplit("_", 1)[0]])
                 for port in bias.slice_ports(index) if port.rsplit("_", 1)[0] in OUTPUTS}
        for kind, found in _slice_rows(bias, index, left, right, pin_x).items():
            for row, items in enumerate(found):
                if row == len(rows_of[kind]):
                    rows_of[kind].append([])
                rows_of[kind][row] += items
        hints += sorted(pin_x.items(), key=lambda pair: pair[1])
    heights = {kind: [max(unit.finger_width for unit, _ in row) for row in found] for kind, found in rows_of.items()}

    # Build the core of npn13G2 and resistors
    devices = tuple(device for part in SHARED for device in sections[part])
    npn = _npn_row(devices)
    resistors = _resistors(bias, devices)
    npn_width = len(npn) * Npn.width
    core_nets = {net for unit in npn for net in unit.up_nets} | {net for net, _, _ in resistors.pins()}
    spines = 2.0 + len(core_nets - {"VDD", "VSS"}) * rows.SPINE_PITCH
    core_inner = rows.round_um(snap(max(npn_width + 2 * rows.NPN_CLEARANCE, spines,
                                        rows.needed_width(Band("macro", (resistors,)))) + 0.0025))
    first = snap((core_inner - npn_width) / 2)
    core_places = [(unit.name, rows.round_um(first + position * Npn.width)) for position, unit in enumerate(npn)]
    core_places.append((resistors.name, snap((core_inner - resistors.width) / 2)))
    mos_nets = {net for part, found in sections.items() for device in found if device.model.startswith("sg13_hv")
                for net in device.nodes}
    joins = tuple(sorted(core_nets & mos_nets - {"VDD", "VSS"}))
    core = PlacedRows(name=f"{bias.name}_core", ports=joins + ("VSS",), rails=("VSS",),
                      bands=(Band("npn", tuple(npn)), Band("macro", (resistors,))), inner_width=core_inner,
                      top_ports=joins, places=tuple(core_places), spine_reach=core_inner)

    # Place the shared MOS beyond the last slice, in the slices' bands where they can
    start = bias.slices * pitch - side + WINDOW_KEEP
    least = max(unit.width for kind in rows_of for unit in _units(devices, kind))
    overhead = BAND_OVERHEAD * sum(len(found) for found in rows_of.values())
    capacity, shared = _shared_rows({kind: _units(devices, kind) for kind in rows_of}, heights, start, least,
                                    overhead, start + core_inner)
    for kind, found in shared.items():
        for row, items in enumerate(found):
            rows_of[kind][row] += items
    inner = rows.round_um(snap(start + capacity + rows.SIDE_MARGIN + 0.0025))

    # Put the spines of the slices' gate lines by their drivers
    parts_of: dict[str, set[str]] = {}
    for part, found in sections.items():
        for device in found:
            for net in device.nodes:
                parts_of.setdefault(net, set()).add(part)
    lines = sorted(net for net, found in parts_of.items()
                   if found & set(SHARED) and found - set(SHARED) and net not in ("VDD", "VSS"))
    slots = [rows.round_um(snap(1.0 + step * rows.SPINE_PITCH))
             for step in range(int((inner - 2.0) / rows.SPINE_PITCH) + 1)]
    taken = {x for _, x in hints}
    for net in lines:
        xs = [x + offset for found in shared.values() for row in found for unit, x in row
              if net in unit.up_nets + unit.down_nets for offset in (0.0, unit.width)]
        if not xs:
            continue
        middle = (min(xs) + max(xs)) / 2
        choice = min((slot for slot in slots if slot not in taken), key=lambda slot: (abs(slot - middle), slot))
        taken.add(choice)
        hints.append((net, choice))

    # Keep every other spine in its slice's window, or beyond the last slice
    windows = {f"slice{index}": ((index - 1) * pitch - side + WINDOW_KEEP, index * pitch - side - WINDOW_KEEP)
               for index in range(1, bias.slices + 1)}
    regions = []
    for net, found in sorted(parts_of.items()):
        if net in lines or net in ("VDD", "VSS"):
            continue
        if len(found) == 1 and min(found) in windows:
            regions.append((net, *windows[min(found)]))
        elif found <= set(SHARED):
            regions.append((net, start, inner))

    # Stack the bands, PMOS at the bottom by the outputs
    bands, places = [], []
    for kind in ("pmos", "nmos"):
        for found in rows_of[kind]:
            ordered = sorted(found, key=lambda pair: pair[1])
            bands.append(Band(kind, tuple(unit for unit, _ in ordered)))
            places += [(unit.name, x) for unit, x in ordered]
    top = tuple(bias.code_pin(index, pin) for index in range(1, bias.slices + 1) for pin in range(bias.code_pins))
    mos = PlacedRows(name=f"{bias.name}_rows", ports=bias.subckt().ports + joins, bands=tuple(bands),
                     inner_width=inner, top_ports=top + joins, spine_hint=tuple(hints), places=tuple(places),
                     regions=tuple(regions))
    return Floorplan(bias.name, mos, core, joins)

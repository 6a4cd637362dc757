"""Bands of devices joined by channel tracks and spines"""

from __future__ import annotations

import dataclasses
import functools
import math

import klayout.db as db

from .. import kit
from ..generator import Generator
from ..geometry import boundary, contacts, nm, pin, rect, riser, via
from ..primitives import hbt_quad as hbt
from ..primitives import mos_array as mos
from ..primitives.guard_ring import draw_ring, outside
from ..units import snap
from ..writers import lef
from ..writers.spice import Device, Subckt

KINDS = ("nmos", "pmos", "npn", "macro")
RING_KIND = {"nmos": "substrate", "npn": "substrate", "pmos": "nwell"}
RAIL_OF_RING = {"substrate": "VSS", "nwell": "VDD"}
MODELS = {"nmos": ("nmosHV", "sg13_hv_nmos", "VSS"), "pmos": ("pmosHV", "sg13_hv_pmos", "VDD")}

# Rings and gaps
RING_WIDTH = 0.5
MOS_MARGIN = mos.TGO_MARGIN_Y + mos.RING_CLEARANCE
SIDE_MARGIN = mos.TGO_MARGIN_X + mos.RING_CLEARANCE
NPN_CLEARANCE = 0.4
WELL_GAP = 2.5
MACRO_GAP = 2.5
EDGE = 0.5

# Metal2 rail bars over the ring sides, VSS on the left and VDD on the right
BAR_WIDTH = 0.5
BAR_VIA_PITCH = 1.0

# Tracks, spines and their junctions
TRACK_WIDTH = mos.TRACK_WIDTH
TRACK_SPACE = mos.TRACK_PITCH - mos.TRACK_WIDTH
TRACK_CLEAR = 0.30
TRACK_END = 0.35
# Beside a track wider than 0.39 um the kit asks 0.24 um (M3.e)
WIDE_TRACK = 0.39
WIDE_SPACE = 0.26
HALF_GAP = mos.HALF_GAP
SPINE_WIDTH = 0.30
SPINE_PITCH = 0.80
PAD = 0.40
PAD_SPACE = 0.25
# A spine beside a capacitor's plate keeps the wide-metal space (M5.f)
PLATE_KEEP = 0.60 + SPINE_WIDTH / 2 + 0.05
VIA_PITCH = 0.41
PIN_LENGTH = 2.0

# The PCells set no longest gate; the ECCII's enable leaker is 30 um long
LONGEST = 50.0

# npn13G2 terminals, from the quad's unit
NPN_HALF_X = hbt.PSD_RIGHT
NPN_BOTTOM, NPN_TOP = hbt.PSD_BOTTOM, hbt.PSD_TOP


def round_um(value: float) -> float:
    return round(value, 4)


@dataclasses.dataclass(frozen=True)
class Mos:
    """One sg13_hv MOS of fingers equal fingers, drawn as one PCell."""

    name: str
    device: str
    drain: str
    gate: str
    source: str
    finger_width: float
    length: float
    fingers: int = 1

    def __post_init__(self) -> None:
        if self.device not in MODELS:
            raise ValueError(f"device = {self.device!r} is outside its range, nmos or pmos")
        if self.length < mos.MIN_LENGTH[self.device] - 1e-9 or self.length > LONGEST + 1e-9:
            raise ValueError(f"{self.name}: length = {self.length!r} is outside its range, "
                             f"{mos.MIN_LENGTH[self.device]:g} to {LONGEST:g} um")
        on_grid = abs(self.finger_width / kit.GRID - round(self.finger_width / kit.GRID)) < 1e-6
        if self.finger_width < mos.MIN_FINGER - 1e-9 or not on_grid:
            raise ValueError(f"{self.name}: finger_width = {self.finger_width!r} is outside its range, at least "
                             f"{mos.MIN_FINGER:g} um on the {kit.GRID:g} um grid")
        if self.fingers < 1:
            raise ValueError(f"{self.name}: fingers = {self.fingers!r} is outside its range, at least 1")

    @property
    def width(self) -> float:
        return round_um(self.fingers * (self.length + mos.PITCH_EXTRA) + mos.STRIP)

    @property
    def up_nets(self) -> tuple[str, ...]:
        return (self.drain, self.gate)

    @property
    def down_nets(self) -> tuple[str, ...]:
        return (self.source,)

    def device_line(self) -> Device:
        params = (("w", kit.um(self.finger_width * self.fingers)), ("l", kit.um(self.length)),
                  ("ng", str(self.fingers)))
        return Device(self.name, (self.drain, self.gate, self.source, MODELS[self.device][2]),
                      MODELS[self.device][1], params)


@dataclasses.dataclass(frozen=True)
class Npn:
    """One npn13G2 of Nx = 1 in a band of its own kind, so that the band's ring guards only npn13G2."""

    name: str
    collector: str
    base: str
    emitter: str

    width = 2 * NPN_HALF_X

    @property
    def up_nets(self) -> tuple[str, ...]:
        return (self.collector, self.base, self.emitter)

    @property
    def down_nets(self) -> tuple[str, ...]:
        return ()

    def device_line(self) -> Device:
        params = (("Nx", "1"), ("le", "0.9u"), ("we", "0.07u"), ("selft", "0"))
        return Device(self.name, (self.collector, self.base, self.emitter, "VSS"), "npn13G2", params)


@dataclasses.dataclass(frozen=True)
class Macro:
    """A library cell with its pins on Metal4 at its top edge, or a rail on its Metal1 ring."""

    name: str
    generator: Generator
    nets: tuple[tuple[str, str], ...]
    # Tracks as wide as the pins, for a cell whose pins carry currents that must see little resistance
    wide: bool = False

    def __post_init__(self) -> None:
        ports = set(self.generator.ports)
        given = [port for port, _ in self.nets]
        if set(given) != ports or len(given) != len(ports):
            raise ValueError(f"{self.name}: nets must give each port of {self.generator.name} once, "
                             f"{sorted(ports)}; got {given}")

    @functools.cached_property
    def drawn(self) -> tuple[db.Layout, db.Cell]:
        return self.generator.build()

    @functools.cached_property
    def abstract(self) -> dict:
        return lef.abstract(self.drawn[1])

    @property
    def origin(self) -> tuple[float, float]:
        outline = self.abstract["boundary"]
        return outline.left * kit.DBU, outline.bottom * kit.DBU

    @property
    def size(self) -> tuple[float, float]:
        outline = self.abstract["boundary"]
        return outline.width() * kit.DBU, outline.height() * kit.DBU

    @property
    def width(self) -> float:
        return self.size[0]

    def net(self, port: str) -> str:
        return dict(self.nets)[port]

    def port_pins(self) -> list[tuple[str, str, tuple[float, float, float, float]]]:
        """(port, metal, box) of every port shape in the cell's own frame: Metal4 pins at the top, Metal1 rings."""
        found = []
        x0, y0 = self.origin
        for port, metals in sorted(self.abstract["pins"].items()):
            for metal, boxes in metals.items():
                top = max(boxes, key=lambda item: (item.top, item.width()))
                box = (top.left * kit.DBU - x0, top.bottom * kit.DBU - y0, top.right * kit.DBU - x0,
                       top.top * kit.DBU - y0)
                found.append((port, metal, tuple(round_um(value) for value in box)))
        return found

    def pins(self) -> list[tuple[str, str, tuple[float, float, float, float]]]:
        """(net, metal, box) of every port shape."""
        return [(self.net(port), metal, box) for port, metal, box in self.port_pins()]

    def metal5(self) -> list[tuple[float, float]]:
        """x ranges of the cell's Metal5, which a spine must not cross."""
        x0, _ = self.origin
        boxes = list(self.abstract["obstructions"].get("Metal5", []))
        boxes += [box for metals in self.abstract["pins"].values() for box in metals.get("Metal5", [])]
        return [(box.left * kit.DBU - x0, box.right * kit.DBU - x0) for box in boxes]

    @property
    def up_nets(self) -> tuple[str, ...]:
        return tuple(net for net, _, _ in self.pins())

    @property
    def down_nets(self) -> tuple[str, ...]:
        return ()

    def device_line(self) -> Device:
        order = dict(self.nets)
        return Device(self.name, tuple(order[port] for port in self.generator.ports), self.generator.name)


Item = Mos | Npn | Macro


@dataclasses.dataclass(frozen=True)
class Band:
    kind: str
    items: tuple[Item, ...]

    def __post_init__(self) -> None:
        if self.kind not in KINDS:
            raise ValueError(f"kind = {self.kind!r} is outside its range, {' or '.join(KINDS)}")
        if not self.items:
            raise ValueError("a band needs at least one item")
        expected = {"nmos": Mos, "pmos": Mos, "npn": Npn, "macro": Macro}[self.kind]
        for item in self.items:
            if not isinstance(item, expected) or (isinstance(item, Mos) and item.device != self.kind):
                raise ValueError(f"{getattr(item, 'name', item)} does not belong in a {self.kind} band")

    @property
    def ring(self) -> str | None:
        return RING_KIND.get(self.kind)

    @property
    def margin(self) -> float:
        """From the band's lowest or highest feature to its ring's inner edge."""
        return {"nmos": MOS_MARGIN, "pmos": MOS_MARGIN, "npn": NPN_CLEARANCE, "macro": 0.0}[self.kind]

    @property
    def side_margin(self) -> float:
        return {"nmos": SIDE_MARGIN, "pmos": SIDE_MARGIN, "npn": NPN_CLEARANCE, "macro": 0.0}[self.kind]

    @property
    def reach(self) -> float:
        """From the ring's inner edge to the outer edge of its implant or well."""
        return 0.0 if self.ring is None else RING_WIDTH + outside(self.ring)

    def extent(self) -> tuple[float, float]:
        """Lowest and highest feature in the band's own y, where Activ or the macros start at 0."""
        if self.kind in ("nmos", "pmos"):
            return mos.BUS[0], max(item.finger_width for item in self.items) + mos.BAR[1]
        if self.kind == "npn":
            return NPN_BOTTOM, NPN_TOP
        return 0.0, max(item.size[1] for item in self.items)

    def gap(self) -> float:
        return {"nmos": mos.GAP, "pmos": mos.GAP, "npn": 0.0, "macro": MACRO_GAP}[self.kind]

    def span(self) -> float:
        return round_um(sum(item.width for item in self.items) + self.gap() * (len(self.items) - 1))

    def up_nets(self) -> list[str]:
        return list(dict.fromkeys(net for item in self.items for net in item.up_nets))

    def down_nets(self) -> list[str]:
        return list(dict.fromkeys(net for item in self.items for net in item.down_nets))


@dataclasses.dataclass(frozen=True)
class Track:
    net: str
    y: float
    width: float


@dataclasses.dataclass(frozen=True)
class Channel:
    index: int
    lower: tuple[Track, ...]
    upper: tuple[Track, ...]
    bottom: float
    top: float

    @property
    def tracks(self) -> tuple[Track, ...]:
        return self.lower + self.upper


@dataclasses.dataclass(frozen=True)
class Placed:
    band: Band
    index: int
    y: float
    xs: tuple[float, ...]
    ring: tuple[float, float] | None


@dataclasses.dataclass(frozen=True)
class Plan:
    bands: tuple[Placed, ...]
    channels: tuple[Channel, ...]
    spines: tuple[tuple[str, float], ...]
    inner_width: float
    bottom: float
    top: float
    reach: dict[tuple[int, str, bool], tuple[float, float]] = dataclasses.field(default_factory=dict)


def track_widths(band: Band) -> dict[str, float]:
    """A net's track is as wide as the widest Metal4 pin that lands on it, so wide pins keep their low resistance."""
    widths: dict[str, float] = {}
    if band.kind == "macro":
        for item in band.items:
            for net, metal, box in item.pins():
                if metal == "Metal4" and item.wide:
                    widths[net] = max(widths.get(net, TRACK_WIDTH), min(box[2] - box[0], 4.0))
    return widths


def stack(nets: list[str], widths: dict[str, float], start: float) -> tuple[list[Track], float]:
    """Tracks upwards from start, each a space from the one below; returns them and the top of the last."""
    tracks = []
    edge = start
    for net in nets:
        width = widths.get(net, TRACK_WIDTH)
        if tracks:
            wide = max(width, tracks[-1].width) > WIDE_TRACK
            edge += WIDE_SPACE if wide else TRACK_SPACE
        tracks.append(Track(net, round_um(snap(edge + width / 2)), width))
        edge = tracks[-1].y + width / 2
    return tracks, edge


def needed_width(band: Band) -> float:
    """The narrowest inner width that holds the band; macros may cover the rings' sides."""
    if band.kind == "macro":
        return round_um(band.span() - 2 * (RING_WIDTH + outside("substrate")))
    return round_um(band.span() + 2 * band.side_margin)


def mos_columns(item: Mos, x: float) -> tuple[float, float]:
    """x of a unit's drain riser and of its gate and source risers: the strips nearest its middle."""
    unit = mos.Unit(0, 0, 0, 0, x, 0.0, item.fingers, item.length, item.finger_width)
    centre = (x + unit.right) / 2
    drains = range(1, item.fingers + 1, 2)
    sources = range(0, item.fingers + 1, 2)
    drain_x = min((unit.column(index) for index in drains), key=lambda value: abs(value - centre))
    tap_x = min((unit.column(index) for index in sources), key=lambda value: abs(value - centre))
    return drain_x, tap_x


def via_array(width: float, track_width: float) -> tuple[int, int]:
    """Columns and rows of the vias that join a pin of the given width to a track of the given width."""
    count = max(1, int((width - 0.3) / VIA_PITCH) + 1)
    # Three rows at most, so that the array needs no wider spacing (V3.b1)
    rows = min(3, max(1, int((track_width - 0.2) / VIA_PITCH) + 1))
    return count, rows


def order(nets: list[str]) -> list[str]:
    """Rails last, so that a rail's track lies nearest the ring edge."""
    return sorted(nets, key=lambda net: (net in ("VDD", "VSS"), nets.index(net)))


@dataclasses.dataclass(frozen=True)
class RowBlock(Generator):
    """Bands of MOS units, npn13G2 units or library cells, stacked with a channel of Metal3 tracks between
    each two. Every band but a macro band has its own ring; neighbouring rings of one kind share their edge.
    A net that reaches more than one channel, or a port, gets a Metal5 spine through Via3 and Via4 at each of
    its tracks. VSS and VDD tracks end on Metal2 bars over the rings' sides."""

    name: str = "rows"
    ports: tuple[str, ...] = ()
    bands: tuple[Band, ...] = ()
    inner_width: float = 40.0
    top_ports: tuple[str, ...] = ()
    # Preferred spine places by net, such as another cell's, so that two cells share their pins
    spine_hint: tuple[tuple[str, float], ...] = ()
    # Rails that get a bar; a block of npn13G2 and resistors alone has no VDD
    rails: tuple[str, ...] = ("VSS", "VDD")

    def validate(self) -> None:
        if not self.bands:
            raise ValueError("bands must hold at least one band")
        for port in self.rails:
            if port not in ("VDD", "VSS"):
                raise ValueError(f"rails = {self.rails!r} is outside its range, VSS and VDD")
            if port not in self.ports:
                raise ValueError(f"ports must hold {port}")
        for band in self.bands:
            if band.ring is not None and RAIL_OF_RING[band.ring] not in self.rails:
                raise ValueError(f"a {band.kind} band needs the {RAIL_OF_RING[band.ring]} rail, not in rails")
            need = needed_width(band)
            if need > self.inner_width + 1e-6:
                raise ValueError(f"inner_width = {self.inner_width!r} is outside its range: a {band.kind} band "
                                 f"needs {need:.2f} um")
        names = [item.name for band in self.bands for item in band.items]
        if len(set(names)) != len(names):
            raise ValueError("every item needs a name of its own")
        used = {net for band in self.bands for net in band.up_nets() + band.down_nets()}
        missing = [port for port in self.ports if port not in used and port not in ("VDD", "VSS")]
        if missing:
            raise ValueError(f"ports {missing} reach no device")

    @property
    def side(self) -> float:
        """From the rings' inner edge to the cell's side: the ring, its well and half the well spacing, so that
        cells placed side by side keep their wells apart."""
        return round_um(snap(RING_WIDTH + outside("nwell") + kit.RULES["NW.b"] / 2))

    # Schematic

    def subckt(self) -> Subckt:
        return Subckt(self.name, self.ports, tuple(item.device_line() for band in self.bands for item in band.items))

    # Placement

    def _xs(self, band: Band) -> tuple[float, ...]:
        if band.kind == "macro":
            x = -(RING_WIDTH + outside("substrate"))
            x += max(0.0, (self.inner_width + 2 * (RING_WIDTH + outside("substrate")) - band.span()) / 2)
        else:
            x = band.side_margin + (self.inner_width - 2 * band.side_margin - band.span()) / 2
        x = snap(x)
        xs = []
        for item in band.items:
            xs.append(round_um(x + (NPN_HALF_X if band.kind == "npn" else 0.0)))
            x += item.width + band.gap()
        return tuple(xs)

    @functools.cached_property
    def plan(self) -> Plan:
        placed: list[Placed] = []
        channels: list[Channel] = []
        below: Band | None = None
        below_top = 0.0
        below_placed: Placed | None = None
        rings: list[tuple[float, float] | None] = []
        cursor = 0.0
        for index in range(len(self.bands) + 1):
            band = self.bands[index] if index < len(self.bands) else None

            # Tracks of the band below and of this band's sources
            lower_nets = order(below.up_nets()) if below else []
            upper_nets = order(band.down_nets()) if band else []
            widths = track_widths(below) if below else {}
            lower, edge = self.stack_tracks(lower_nets, widths, cursor + TRACK_CLEAR)
            if lower and upper_nets:
                edge += HALF_GAP
            upper, edge = self.stack_tracks(upper_nets, {}, edge + (TRACK_CLEAR if not lower else 0.0))
            tracks_top = edge + TRACK_CLEAR

            # Room for the rings' edges between the two bands
            need = cursor
            shared = below is not None and band is not None and below.ring is not None and below.ring == band.ring
            if below is not None and below.ring is not None:
                need += below.margin + RING_WIDTH + (0.0 if shared else outside(below.ring))
            if band is not None and band.ring is not None and not shared:
                need += outside(band.ring) + RING_WIDTH + band.margin
            elif shared:
                need += band.margin
            if below is not None and band is not None and not shared:
                need += WELL_GAP if (below.ring or band.ring) else MACRO_GAP
            if band is None or below is None:
                need += EDGE
            end = max(tracks_top, need)

            channels.append(Channel(index, tuple(lower), tuple(upper), round_um(cursor), round_um(end)))
            if band is None:
                break

            low, high = band.extent()
            y = round_um(snap(end - low))
            placed.append(Placed(band, index, y, self._xs(band), None))
            cursor = round_um(y + high)
            below = band

        # Ring boxes: shared edges meet in the middle of their channel
        final: list[Placed] = []
        for position, item in enumerate(placed):
            band = item.band
            if band.ring is None:
                final.append(item)
                continue
            low, high = band.extent()
            bottom = item.y + low - band.margin
            top = item.y + high + band.margin
            if position > 0 and placed[position - 1].band.ring == band.ring:
                channel = channels[position]
                bottom = round_um(snap((channel.bottom + channel.top) / 2 - RING_WIDTH / 2)) + RING_WIDTH
            if position + 1 < len(placed) and placed[position + 1].band.ring == band.ring:
                channel = channels[position + 1]
                top = round_um(snap((channel.bottom + channel.top) / 2 - RING_WIDTH / 2))
            final.append(dataclasses.replace(item, ring=(round_um(bottom), round_um(top))))

        taps = self.taps(tuple(final))
        spines = self._spines(tuple(final), tuple(channels), taps)
        reach = self._reach(tuple(channels), taps, spines)
        return Plan(tuple(final), tuple(channels), spines, self.inner_width,
                    channels[0].bottom - EDGE, channels[-1].top + EDGE, reach)

    def stack_tracks(self, nets: list[str], widths: dict[str, float], start: float) -> tuple[list[Track], float]:
        """The tracks of one side of a channel upwards from start; every net on a y of its own."""
        return stack(nets, widths, start)

    @functools.cached_property
    def slots(self) -> tuple[float, ...]:
        return tuple(round_um(snap(1.0 + index * SPINE_PITCH))
                     for index in range(int((self.inner_width - 2.0) / SPINE_PITCH) + 1))

    def spine_slots(self, net: str) -> tuple[float, ...]:
        """The x where the spine of net may go: every slot across the block."""
        return self.slots

    def taps(self, bands: tuple[Placed, ...]) -> dict[tuple[int, str, bool], list[float]]:
        """x of every riser or pin that lands on a track: (channel, net, upper) to a list of x."""
        taps: dict[tuple[int, str, bool], list[float]] = {}

        def add(channel: int, net: str, upper: bool, *xs: float) -> None:
            taps.setdefault((channel, net, upper), []).extend(xs)

        for placed in bands:
            above, below = placed.index + 1, placed.index
            for item, x in zip(placed.band.items, placed.xs):
                if isinstance(item, Mos):
                    drain_x, tap_x = mos_columns(item, x)
                    add(above, item.drain, False, drain_x)
                    add(above, item.gate, False, tap_x)
                    add(below, item.source, True, tap_x)
                elif isinstance(item, Npn):
                    for terminal, net in zip(hbt.TERMINALS, (item.collector, item.base, item.emitter)):
                        add(above, net, False, x + hbt.CHANNEL_X[terminal])
                else:
                    for net, metal, box in item.pins():
                        if metal == "Metal4":
                            add(above, net, False, x + box[0], x + box[2])
                        else:
                            add(above, net, False, x + box[0] + 1.0)
        return taps

    def _reach(self, channels: tuple[Channel, ...], taps: dict[tuple[int, str, bool], list[float]],
               spines: tuple[tuple[str, float], ...]) -> dict[tuple[int, str, bool], tuple[float, float]]:
        """Each track runs only from its first to its last connection: its risers, its spine or its rail bar."""
        spine_x = dict(spines)
        reach = {}
        for channel in channels:
            for upper, tracks in ((False, channel.lower), (True, channel.upper)):
                for track in tracks:
                    xs = list(taps.get((channel.index, track.net, upper), []))
                    if track.net in spine_x:
                        xs.append(spine_x[track.net])
                    if track.net == "VSS" and "VSS" in self.rails:
                        xs.append(-RING_WIDTH / 2)
                    elif track.net == "VDD" and "VDD" in self.rails:
                        xs.append(self.inner_width + RING_WIDTH / 2)
                    if not xs:
                        raise ValueError(f"the track of {track.net} in channel {channel.index} joins nothing")
                    reach[(channel.index, track.net, upper)] = (round_um(min(xs) - TRACK_END),
                                                                round_um(max(xs) + TRACK_END))
        return reach

    def _pin_blocks(self, bands: tuple[Placed, ...], channels: tuple[Channel, ...]) -> dict[int, list[tuple[float, float]]]:
        """Metal4 x ranges that macro pins take up in the channel above them."""
        blocked: dict[int, list[tuple[float, float]]] = {}
        for placed in bands:
            if placed.band.kind != "macro":
                continue
            for item, x in zip(placed.band.items, placed.xs):
                for net, metal, box in item.pins():
                    if metal == "Metal4":
                        blocked.setdefault(placed.index + 1, []).append((x + box[0], x + box[2]))
        return blocked

    def _spines(self, bands: tuple[Placed, ...], channels: tuple[Channel, ...],
                taps: dict[tuple[int, str, bool], list[float]]) -> tuple[tuple[str, float], ...]:
        reached: dict[str, set[int]] = {}
        counts: dict[str, int] = {}
        for channel in channels:
            for track in channel.tracks:
                reached.setdefault(track.net, set()).add(channel.index)
                counts[track.net] = counts.get(track.net, 0) + 1

        # A net with two tracks, even in one channel (one from each side), needs a spine to join them
        needing = [net for net, found in counts.items()
                   if net not in ("VDD", "VSS") and (found > 1 or net in self.ports)]
        pins = self._pin_blocks(bands, channels)

        # Metal5 of the macros, by band
        metal5: dict[int, list[tuple[float, float]]] = {}
        for placed in bands:
            if placed.band.kind == "macro":
                for item, x in zip(placed.band.items, placed.xs):
                    metal5.setdefault(placed.index, []).extend((x + low, x + high) for low, high in item.metal5())

        taken: set[float] = set()
        chosen = []
        keep = PAD / 2 + kit.RULES["Mn.b"]
        for net in sorted(needing, key=lambda name: (-len(reached[name]), name)):
            low_channel, high_channel = min(reached[net]), max(reached[net])
            if net in self.ports:
                if net in self.top_ports:
                    high_channel = len(channels) - 1
                else:
                    low_channel = 0
            crossed = range(low_channel, high_channel)
            slots = self.spine_slots(net)
            blocked = [(low - keep, high + keep) for index in reached[net] for low, high in pins.get(index, [])]
            blocked += [(low - PLATE_KEEP, high + PLATE_KEEP) for index in crossed for low, high in metal5.get(index, [])]
            # Nearest free slot to the middle of the net's connections, so that its tracks stay short
            xs = [x for (index, name, _), found in taps.items() if name == net for x in found]
            middle = (min(xs) + max(xs)) / 2 if xs else self.inner_width / 2
            preferred = dict(self.spine_hint).get(net)
            order = sorted(slots, key=lambda slot: (abs(slot - middle), slot))
            if preferred is not None and preferred in slots:
                order = [preferred] + [slot for slot in order if slot != preferred]
            for x in order:
                if x in taken:
                    continue
                if not any(low < x < high for low, high in blocked):
                    taken.add(x)
                    chosen.append((net, x))
                    break
            else:
                raise ValueError(f"inner_width = {self.inner_width!r} is outside its range: no room for the spine of "
                                 f"{net} ({len(needing)} spines)")
        return tuple(sorted(chosen, key=lambda pair: pair[1]))

    # Layout

    def draw(self, layout: db.Layout) -> db.Cell:
        cell = layout.create_cell(self.name)
        plan = self.plan
        left_bar = -RING_WIDTH / 2
        right_bar = self.inner_width + RING_WIDTH / 2

        for placed in plan.bands:
            self._draw_band(cell, placed)

        # Tracks across the block, rails onto their bars
        for channel in plan.channels:
            for upper, tracks in ((False, channel.lower), (True, channel.upper)):
                for track in tracks:
                    left, right = plan.reach[(channel.index, track.net, upper)]
                    rect(cell, "Metal3", left, track.y - track.width / 2, right, track.y + track.width / 2)
            for track in channel.tracks:
                if track.net == "VSS" and "VSS" in self.rails:
                    via(cell, "Metal2", left_bar, track.y)
                elif track.net == "VDD" and "VDD" in self.rails:
                    via(cell, "Metal2", right_bar, track.y)

        # Rail bars, tied to the rings of their own rail
        for x, net in ((left_bar, "VSS"), (right_bar, "VDD")):
            if net not in self.rails:
                continue
            rect(cell, "Metal2", x - BAR_WIDTH / 2, plan.bottom, x + BAR_WIDTH / 2, plan.top)
            pin(cell, "Metal2", net, x - BAR_WIDTH / 2, plan.top - PIN_LENGTH, x + BAR_WIDTH / 2, plan.top)
            spans = db.Region()
            for placed in plan.bands:
                if placed.ring is not None and RAIL_OF_RING[placed.band.ring] == net:
                    spans.insert(db.Box(0, nm(placed.ring[0] - RING_WIDTH), 1, nm(placed.ring[1] + RING_WIDTH)))
            for span in spans.merged().each():
                bottom, top = span.bbox().bottom * kit.DBU, span.bbox().top * kit.DBU
                first = math.ceil((bottom + 0.3) / BAR_VIA_PITCH)
                last = math.floor((top - 0.3) / BAR_VIA_PITCH)
                for step in range(first, last + 1):
                    via(cell, "Metal1", x, snap(step * BAR_VIA_PITCH))

        self._draw_spines(cell, plan)
        left = -self.side
        boundary(cell, left, plan.bottom, self.inner_width + self.side, plan.top)
        cell.transform(db.Trans(-nm(left), -nm(plan.bottom)))
        return cell

    def track(self, channel: int, net: str, upper: bool) -> Track:
        tracks = self.plan.channels[channel].upper if upper else self.plan.channels[channel].lower
        for track in tracks:
            if track.net == net:
                return track
        raise KeyError(f"no track of {net} in channel {channel}")

    def _draw_band(self, cell: db.Cell, placed: Placed) -> None:
        band = placed.band
        if placed.ring is not None:
            inner = db.Box(nm(0.0), nm(placed.ring[0]), nm(self.inner_width), nm(placed.ring[1]))
            draw_ring(cell, inner, band.ring, RING_WIDTH)
        if band.kind in ("nmos", "pmos"):
            low, high = band.extent()
            left = placed.xs[0] - mos.TGO_MARGIN_X
            right = placed.xs[-1] + band.items[-1].width + mos.TGO_MARGIN_X
            rect(cell, "ThickGateOx", left, placed.y + low - mos.TGO_MARGIN_Y, right, placed.y + high + mos.TGO_MARGIN_Y)
            for item, x in zip(band.items, placed.xs):
                self._draw_mos(cell, item, x, placed)
        elif band.kind == "npn":
            for item, x in zip(band.items, placed.xs):
                self._draw_npn(cell, item, x, placed)
        else:
            for item, x in zip(band.items, placed.xs):
                self._draw_macro(cell, item, x, placed)

    def _draw_mos(self, cell: db.Cell, item: Mos, x: float, placed: Placed) -> None:
        y = placed.y
        device = kit.pcell(cell.layout(), MODELS[item.device][0], w=kit.um(item.finger_width * item.fingers),
                           l=kit.um(item.length), ng=str(item.fingers))
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans(nm(x), nm(y))))
        unit = mos.Unit(0, 0, 0, 0, x, y, item.fingers, item.length, item.finger_width)

        # Gates on a contacted bar above the fingers
        top = unit.top
        bar_left, bar_right = x + mos.POLY_START, unit.right - mos.POLY_START
        rect(cell, "GatPoly", bar_left, top + mos.BAR[0], bar_right, top + mos.BAR[1])
        contacts(cell, bar_left + mos.POLY_ENCLOSURE, top + mos.GATE_CONTACTS[0], bar_right - mos.POLY_ENCLOSURE,
                 top + mos.GATE_CONTACTS[1])
        rect(cell, "Metal1", x, top + mos.STRAP[0], unit.right, top + mos.STRAP[1])

        # Sources down to a bus under the device
        sources = list(range(0, item.fingers + 1, 2))
        drains = list(range(1, item.fingers + 1, 2))
        for index in sources:
            column = unit.column(index)
            rect(cell, "Metal1", column - mos.COLUMN_HALF, y + mos.BUS[1], column + mos.COLUMN_HALF, y)
        rect(cell, "Metal1", x, y + mos.BUS[0], unit.right, y + mos.BUS[1])

        # Drains joined on Metal2
        middle = snap(y + item.finger_width / 2)
        for index in drains:
            column = unit.column(index)
            rect(cell, "Metal1", column - mos.PAD_HALF_X, middle - mos.PAD_HALF_Y, column + mos.PAD_HALF_X,
                 middle + mos.PAD_HALF_Y)
            via(cell, "Metal1", column, middle)
        rect(cell, "Metal2", unit.column(drains[0]) - mos.STUB_HALF, middle - mos.STUB_HALF,
             unit.column(drains[-1]) + mos.STUB_HALF, middle + mos.STUB_HALF)

        # Drain and gate up, source down
        drain_x, tap_x = mos_columns(item, x)
        above, below = placed.index + 1, placed.index
        riser(cell, drain_x, middle, self.track(above, item.drain, False).y, from_metal1=False)
        riser(cell, tap_x, top + mos.GATE_VIA, self.track(above, item.gate, False).y)
        riser(cell, tap_x, y + mos.SOURCE_VIA, self.track(below, item.source, True).y)

    def _draw_npn(self, cell: db.Cell, item: Npn, x: float, placed: Placed) -> None:
        y = placed.y
        device = kit.pcell(cell.layout(), "npn13G2", Nx="1", le=kit.um(0.9), we=kit.um(0.07))
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans(nm(x), nm(y))))
        rect(cell, "Metal1", x - 1.75, y + 1.01, x - 0.9, y + 1.25)
        rect(cell, "Metal1", x + 0.9, y - 1.26, x + 1.75, y - 1.02)
        above = placed.index + 1
        for terminal, net in zip(hbt.TERMINALS, (item.collector, item.base, item.emitter)):
            riser(cell, x + hbt.CHANNEL_X[terminal], y + hbt.TERMINAL_Y[terminal], self.track(above, net, False).y,
                  from_metal1=terminal != "E")

    def _draw_macro(self, cell: db.Cell, item: Macro, x: float, placed: Placed) -> None:
        layout = cell.layout()
        if layout.has_cell(item.generator.name):
            drawn = layout.cell(item.generator.name)
        else:
            drawn = item.generator.draw(layout)
        x0, y0 = item.origin
        cell.insert(db.CellInstArray(drawn.cell_index(), db.Trans(nm(x - x0), nm(placed.y - y0))))
        above = placed.index + 1
        for net, metal, box in item.pins():
            left, bottom, right, top = (x + box[0], placed.y + box[1], x + box[2], placed.y + box[3])
            track = self.track(above, net, False)
            if metal == "Metal4":
                # Take the pin up into the channel at its full width
                rect(cell, "Metal4", left, top - 0.5, right, track.y + track.width / 2)
                self._via_row(cell, "Metal3", left, right, track)
            elif metal == "Metal1":
                # Tie a ring to its rail through its top edge
                riser(cell, left + 1.0, (bottom + top) / 2, track.y)
            else:
                raise ValueError(f"{item.name}: pin {net} on {metal}, which the band can't reach")

    @staticmethod
    def _via_row(cell: db.Cell, lower: str, left: float, right: float, track: Track) -> None:
        count, rows = via_array(right - left, track.width)
        for column in range(count):
            for row in range(rows):
                vx = snap((left + right) / 2 + (column - (count - 1) / 2) * VIA_PITCH)
                vy = snap(track.y + (row - (rows - 1) / 2) * VIA_PITCH)
                via(cell, lower, vx, vy)

    def _draw_spines(self, cell: db.Cell, plan: Plan) -> None:
        half = SPINE_WIDTH / 2
        for net, x in plan.spines:
            ys = [track.y for channel in plan.channels for track in channel.tracks if track.net == net]
            for y in ys:
                via(cell, "Metal3", x, y)
                rect(cell, "Metal4", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
                via(cell, "Metal4", x, y)
            low, high = min(ys) - PAD / 2, max(ys) + PAD / 2
            if net in self.ports:
                if net in self.top_ports:
                    high = plan.top
                    pin(cell, "Metal5", net, x - half, high - PIN_LENGTH, x + half, high)
                else:
                    low = plan.bottom
                    pin(cell, "Metal5", net, x - half, low, x + half, low + PIN_LENGTH)
            rect(cell, "Metal5", x - half, low, x + half, high)

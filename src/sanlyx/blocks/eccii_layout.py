"""ECCII floorplan on bands"""

from __future__ import annotations

import dataclasses
import math

from .. import kit
from ..layout.mim import MimCap
from ..layout.rows import Band, Macro, Mos, Npn, RowBlock
from ..units import snap
from ..writers.spice import Device

MAX_FINGER = 10.0
TRIM = 0.02
BOTTOM_PORTS = ("Y", "X", "Z")
TOP_PORTS = ("IA1", "IA2", "IB", "IF")

# The quad's ring is the column's width: 130.36 um less the block ring's Activ and implant on each side
INNER_WIDTH = 129.30


def value(text: str) -> float:
    """A SPICE length such as '2.5u' in um."""
    if not text.endswith("u"):
        raise ValueError(f"length {text!r} is not in um")
    return float(text[:-1])


def fingers_of(width: float) -> tuple[int, float]:
    """The fewest fingers of about MAX_FINGER um at most, on the grid, that make up width.

    A trimmed copy such as 30.09 um keeps the finger count of the 30 um device that it copies, so that the
    two have the same finger width; 30.09 um in fingers of at most 10 um would take 6 of 5.015 um, and the
    copy's narrow-width shift moved k at k = 1 by 0.7 % after extraction."""
    steps = round(width / kit.GRID)
    if abs(steps * kit.GRID - width) > 1e-6:
        raise ValueError(f"width {width} um is off the {kit.GRID} um grid")
    for fingers in range(max(1, math.ceil(width / MAX_FINGER - TRIM)), steps + 1):
        if steps % fingers == 0:
            return fingers, round(width / fingers, 4)
    raise ValueError(f"width {width} um can't be split into fingers")


def split(device: Device) -> list[Mos]:
    """The PCells that draw one schematic MOS: one for each of its m, fingered to MAX_FINGER."""
    params = dict(device.params)
    kind = "nmos" if device.model == "sg13_hv_nmos" else "pmos"
    width, gate = value(params["w"]), value(params["l"])
    copies = int(params.get("m", "1"))
    fingers, finger = fingers_of(width)
    drain, gate_net, source, _ = device.nodes
    return [Mos(f"{device.name}_{copy + 1}" if copies > 1 else device.name, kind, drain, gate_net, source, finger,
                gate, fingers) for copy in range(copies)]


def cluster(units: list[Mos], recent: int = 3) -> list[Mos]:
    """Units in an order where each shares the most nets with the few placed just before it, so that
    connected devices sit side by side; ties keep the schematic's order."""
    remaining = list(units)
    ordered: list[Mos] = []
    while remaining:
        near = {net for unit in ordered[-recent:] for net in (unit.drain, unit.gate, unit.source)} - {"VDD", "VSS"}
        best = max(range(len(remaining)),
                   key=lambda index: (len({remaining[index].drain, remaining[index].gate, remaining[index].source} & near),
                                      -index))
        ordered.append(remaining.pop(best))
    return ordered


def pack(units: list[Mos], width: float, side: float, gap: float) -> list[list[Mos]]:
    """Units into rows in the given order, a new row when the next unit would not fit."""
    rows: list[list[Mos]] = [[]]
    used = 2 * side
    for unit in units:
        extra = unit.width + (gap if rows[-1] else 0.0)
        if rows[-1] and used + extra > width:
            rows.append([])
            used = 2 * side
            extra = unit.width
        rows[-1].append(unit)
        used += extra

    # Every other row right to left, so that a run of connected units continues above where it ended
    return [row if index % 2 == 0 else row[::-1] for index, row in enumerate(rows)]


def sort(devices: tuple[Device, ...], cells: dict) -> dict[str, list]:
    """MOS units, npn13G2 and macros of a group of schematic devices."""
    found: dict[str, list] = {"nmos": [], "pmos": [], "npn": [], "macro": []}
    for device in devices:
        if device.model == "sg13_hv_nmos":
            found["nmos"] += split(device)
        elif device.model == "sg13_hv_pmos":
            found["pmos"] += split(device)
        elif device.model == "npn13G2":
            collector, base, emitter, _ = device.nodes
            found["npn"].append(Npn(device.name, collector, base, emitter))
        elif device.model == "cap_cmim":
            side = snap(value(dict(device.params)["w"]))
            cap = MimCap(name="mim_cap", side=side)
            found["macro"].append(Macro(device.name, cap, tuple(zip(("T", "B"), device.nodes))))
        elif device.model in cells:
            generator = cells[device.model]
            wide = device.model.startswith("gain_quad")
            found["macro"].append(Macro(device.name, generator, tuple(zip(generator.ports, device.nodes)), wide))
        else:
            raise ValueError(f"{device.name}: no layout for {device.model}")
    return found


def bands_of(eccii) -> list[Band]:
    """The follower by Y and X at the bottom, with its input pairs and Miller capacitors in the first band, the
    gain cell and its NMOS below the quad, and the PMOS mirrors above it."""
    from .. import library
    from ..layout import rows as layout_rows

    # A switch that pulls a follower node to a rail at code 0 sits with the follower, so that the node's wiring
    # stays short; a long spine beside other long spines added tens of fF to the folded-cascode nodes
    cells = library.cells()
    sections = eccii.sections()
    follower_nets = {net for device in sections["follower"] for net in device.nodes} - {"VDD", "VSS"}
    moved = tuple(device for device in sections["disable"] if device.nodes[0] in follower_nets)
    follower = sort(sections["follower"] + moved, cells)
    rest = sort(tuple(device for name, part in sections.items() if name != "follower" for device in part
                      if device not in moved), cells)
    side, gap = layout_rows.SIDE_MARGIN, layout_rows.mos.GAP

    # The follower's NMOS and PMOS rows alternate, so that its folded-cascode nodes cross one channel
    bands = [Band("macro", tuple(follower["macro"]))]
    nmos_rows = pack(cluster(follower["nmos"]), INNER_WIDTH, side, gap)
    pmos_rows = pack(cluster(follower["pmos"]), INNER_WIDTH, side, gap)
    for index in range(max(len(nmos_rows), len(pmos_rows))):
        bands += [Band(kind, tuple(rows[index])) for kind, rows in (("nmos", nmos_rows), ("pmos", pmos_rows))
                  if index < len(rows)]
    bands += [Band("nmos", tuple(row)) for row in pack(cluster(rest["nmos"]), INNER_WIDTH, side, gap)]
    bands.append(Band("npn", tuple(rest["npn"])))
    bands.append(Band("macro", tuple(rest["macro"])))
    bands += [Band("pmos", tuple(row)) for row in pack(cluster(rest["pmos"]), INNER_WIDTH, side, gap)]
    return bands


def block(eccii) -> RowBlock:
    """The cell's layout. Both polarities take the places that the ECCII+ gets, its devices by name, and its
    spines where their nets are the same, so that eccii and eccii_minus have one size and one set of pins."""
    reference = dataclasses.replace(eccii, name="eccii_reference", polarity=1)
    placed = bands_of(reference)
    subckt = eccii.subckt()
    if eccii.polarity != 1:
        items = {item.name: item for band in bands_of(eccii) for item in band.items}
        placed = [Band(band.kind, tuple(items[item.name] for item in band.items)) for band in placed]
    hint: tuple[tuple[str, float], ...] = ()
    if eccii.polarity != 1:
        hint = block(reference).plan.spines
    return RowBlock(name=eccii.name, ports=subckt.ports, bands=tuple(placed), inner_width=INNER_WIDTH,
                    top_ports=TOP_PORTS, spine_hint=hint)

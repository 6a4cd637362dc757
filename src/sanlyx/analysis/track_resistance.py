"""Emitter track resistance of the gain quad, alone and as the ECCII's layout wires it"""

from __future__ import annotations

import argparse
import dataclasses
import sys
from collections.abc import Sequence
from pathlib import Path

import numpy as np

from . import k_bench
from ..layout.rows import Macro, Placed, RowBlock, via_array
from ..primitives import hbt_quad
from ..primitives.hbt_quad import HbtQuad

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
DIODE_CURRENT = 25e-6
EMITTERS = ("EA", "EB", "EC", "ED")
# Metal2 width of a unit's riser, as riser() draws it
RISER_WIDTH = 0.30
ROOT = k_bench.ROOT
OTHER_CELLS = ("hv_npair", "hv_ppair", "eccii")
# The two emitters of each pair of the translinear loop, joined in the ECCII
PARTNERS = {"EA": "EB", "EB": "EA", "EC": "ED", "ED": "EC"}
QUAD_CELL = "gain_quad"


@dataclasses.dataclass(frozen=True)
class Sheet:
    """Sheet resistance of Metal2 to Metal4 in ohm per square and the resistance of one Via2 or Via3 in ohm."""

    name: str
    metal: float
    via: float

    def __post_init__(self) -> None:
        if not (self.metal > 0 and self.via > 0):
            raise ValueError(f"sheet {self.name}: resistances must be positive, got {self.metal} and {self.via}")


# Take the typical and high-end values of the kit's Magic extraction rules
TYPICAL = Sheet("typical", 0.088, 9.0)
HIGH = Sheet("high", 0.103, 20.0)


@dataclasses.dataclass(frozen=True)
class Network:
    """Resistors between named nodes; the pin is the node held at 0 V and each unit draws from its own node."""

    net: str
    pin: str
    resistors: tuple[tuple[str, str, float], ...]
    units: tuple[str, ...]


def thermal_voltage(celsius: float) -> float:
    if celsius < -273.15:
        raise ValueError(f"temperature {celsius} C is below absolute zero")
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def spine_x(quad: HbtQuad, net: str) -> float:
    """x of a net's Metal4 spine, as HbtQuad.draw places it, before the cell is moved to its origin."""
    names = quad.port_names
    if net not in names:
        raise ValueError(f"{net} is not a port of {quad.name}")
    _, columns = quad.grid
    centre = (columns + 1) * hbt_quad.PITCH_X / 2
    return round(centre + (names.index(net) - (len(hbt_quad.TRACKS) - 1) / 2) * quad.spine_pitch, 3)


def pin_y(quad: HbtQuad) -> float:
    """y of the middle of the Metal4 pins: the ring's outer top less half the pin, as HbtQuad.draw draws it."""
    rows, _ = quad.grid
    top = (rows + 1) * hbt_quad.PITCH_Y + hbt_quad.PSD_TOP + quad.ring_clearance + quad.ring_width
    return round(top - hbt_quad.PIN_LENGTH / 2, 3)


def network(quad: HbtQuad, net: str, sheet: Sheet = TYPICAL) -> Network:
    """The resistor network of one emitter net from the drawn widths and lengths."""
    if net not in EMITTERS:
        raise ValueError(f"{net} is not an emitter net; the networks cover {', '.join(EMITTERS)}")
    device = net[1]
    x_spine = spine_x(quad, net)
    offset = hbt_quad.track_y(net)
    units = [unit for unit in quad.placement() if unit.device == device]
    if not units:
        raise ValueError(f"{quad.name} has no unit of device {device}")
    rows = sorted({unit.row for unit in units})
    resistors: list[tuple[str, str, float]] = []
    unit_nodes: list[str] = []

    # Run the spine down from the pin, with a via row wherever the device has units
    spine_rows = sorted({unit.row for unit in quad.placement()}, reverse=True)
    above, above_y = "pin", pin_y(quad)
    for row in spine_rows:
        y = row * hbt_quad.PITCH_Y + offset
        node = f"s{row}"
        resistors.append((above, node, sheet.metal * (above_y - y) / quad.spine_width))
        above, above_y = node, y
        if row in rows:
            resistors.append((node, f"t{row}_spine", sheet.via / len(quad.spine_vias)))

    # Follow each row's track out to the units and up their risers
    for row in rows:
        here = sorted((unit for unit in units if unit.row == row), key=lambda unit: unit.x)
        points = sorted([(x_spine, f"t{row}_spine")] + [(unit.x, f"t{row}_c{unit.column}") for unit in here])
        for (x0, left), (x1, right) in zip(points, points[1:]):
            resistors.append((left, right, sheet.metal * (x1 - x0) / hbt_quad.TRACK_WIDTH))
        for unit in here:
            node = f"u{row}_{unit.column}"
            riser = sheet.metal * abs(offset - hbt_quad.TERMINAL_Y["E"]) / RISER_WIDTH + sheet.via
            resistors.append((f"t{row}_c{unit.column}", node, riser))
            unit_nodes.append(node)
    return Network(net, "pin", tuple(resistors), tuple(unit_nodes))


def unit_voltages(network: Network, current: float) -> dict[str, float]:
    """Voltage of each node below the pin when the units draw current in equal shares."""
    nodes = sorted({node for a, b, _ in network.resistors for node in (a, b)} - {network.pin})
    index = {node: number for number, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, resistance in network.resistors:
        if resistance <= 0:
            raise ValueError(f"{network.net}: resistor {a} to {b} of {resistance} ohm")
        g = 1.0 / resistance
        for node, other in ((a, b), (b, a)):
            if node != network.pin:
                conductance[index[node], index[node]] += g
                if other != network.pin:
                    conductance[index[node], index[other]] -= g
    drawn = np.zeros(len(nodes))
    for node in network.units:
        drawn[index[node]] = current / len(network.units)
    # Solve G v = i for the drops below the pin
    drops = np.linalg.solve(conductance, drawn)
    return {node: float(drops[index[node]]) for node in nodes}


def effective_resistance(network: Network) -> float:
    """Mean drop of the units' emitters over the device's current."""
    drops = unit_voltages(network, 1.0)
    return sum(drops[node] for node in network.units) / len(network.units)


def k_factor(r_diode: float, r_output: float, kratio: float, celsius: float) -> float:
    """k over its value without track resistance, from the loop's small-signal gains."""
    if kratio <= 0:
        raise ValueError(f"kratio {kratio} must be positive")
    vt = thermal_voltage(celsius)
    return (1 + DIODE_CURRENT * r_diode / vt) / (1 + kratio * DIODE_CURRENT * r_output / vt)


def resistances(quad: HbtQuad, sheet: Sheet) -> dict[str, float]:
    return {net: effective_resistance(network(quad, net, sheet)) for net in EMITTERS}


@dataclasses.dataclass(frozen=True)
class Lead:
    """What the ECCII's wiring adds to one emitter of the quad alone, in ohm: the Metal4 pin taken up from its
    middle to its track's middle, the Via3 array onto the track, and the Metal3 track from the pin to where its
    partner's current joins it. Past that point both emitters carry the pair's sum, which is a bias current,
    so the rest of the way to the spine shifts both emitters alike and leaves the loop alone."""

    port: str
    riser: float
    vias: float
    track: float

    @property
    def total(self) -> float:
        return self.riser + self.vias + self.track


def apart(pin: float, partner: float, exit_x: float) -> float:
    """Length of track that carries only the pin's current, on the way to the track's one exit at exit_x."""
    if (pin - exit_x) * (partner - exit_x) <= 0:
        # On opposite sides of the exit, or one of them over it: the currents meet at the exit
        return abs(pin - exit_x)
    if abs(partner - exit_x) < abs(pin - exit_x):
        # The partner lies between the pin and the exit, and its current joins there
        return abs(pin - partner)
    return 0.0


def placed_quad(block: RowBlock) -> tuple[Placed, Macro, float]:
    """The band, the item and the x of the one gain quad that the block places."""
    found = [(placed, item, x) for placed in block.plan.bands for item, x in zip(placed.band.items, placed.xs)
             if isinstance(item, Macro) and item.generator.name == QUAD_CELL]
    if len(found) != 1:
        raise ValueError(f"{block.name} holds {len(found)} instances of {QUAD_CELL}, where the leads need one")
    return found[0]


def eccii_leads(block: RowBlock, sheet: Sheet = TYPICAL) -> dict[str, Lead]:
    """The lead of each emitter pin of the quad in an ECCII's layout, from the plan that draws it."""
    plan = block.plan
    placed, item, x = placed_quad(block)
    boxes = {port: box for port, metal, box in item.port_pins() if metal == "Metal4"}
    missing = [port for port in EMITTERS if port not in boxes]
    if missing:
        raise ValueError(f"{QUAD_CELL} has no Metal4 pin for {', '.join(missing)}")
    centre = {port: x + (boxes[port][0] + boxes[port][2]) / 2 for port in EMITTERS}
    spines = dict(plan.spines)
    channel = placed.index + 1
    taps = block.taps(plan.bands)
    leads = {}
    for port in EMITTERS:
        net, partner = item.net(port), PARTNERS[port]
        if item.net(partner) != net:
            raise ValueError(f"{port} and {partner} of {item.name} are on {net} and {item.net(partner)}; the "
                             "loop needs each pair's emitters joined")
        # The track must leave by its spine alone, so that the pair's sum is all that flows past the pins
        edges = [x + boxes[name][side] for name in (port, partner) for side in (0, 2)]
        others = [tap for tap in taps.get((channel, net, False), [])
                  if all(abs(tap - edge) > 1e-6 for edge in edges)]
        if others or net not in spines:
            raise ValueError(f"the track of {net} above {item.name} must leave by its spine alone; it has "
                             f"{len(others)} other connections and {'a' if net in spines else 'no'} spine")
        track = block.track(channel, net, False)
        box = boxes[port]
        width = box[2] - box[0]
        rise = track.y - (placed.y + (box[1] + box[3]) / 2)
        if rise <= 0:
            raise ValueError(f"the track of {net} lies below the pin {port} of {item.name}")
        columns, rows = via_array(width, track.width)
        leads[port] = Lead(port, sheet.metal * rise / width, sheet.via / (columns * rows),
                           sheet.metal * apart(centre[port], centre[partner], spines[net]) / track.width)
    return leads


def quad_of(block: RowBlock) -> HbtQuad:
    """The gain quad that the block places."""
    quad = placed_quad(block)[1].generator
    if not isinstance(quad, HbtQuad):
        raise ValueError(f"{block.name} places a {QUAD_CELL} that is not an HbtQuad")
    return quad


def eccii_resistances(block: RowBlock, sheet: Sheet) -> dict[str, float]:
    """Each emitter's resistance in the ECCII: the quad's own network and the lead that the ECCII draws."""
    inside = resistances(quad_of(block), sheet)
    leads = eccii_leads(block, sheet)
    return {port: inside[port] + leads[port].total for port in EMITTERS}


def loop_factor(found: dict[str, float], kratio: float, celsius: float) -> float:
    """k / k_0 with the mean resistance of each pair: the diodes A and B, and the output devices C and D."""
    r_diode = (found["EA"] + found["EB"]) / 2
    r_output = (found["EC"] + found["ED"]) / 2
    return k_factor(r_diode, r_output, kratio, celsius)


def network_netlist(quad: HbtQuad, sheet: Sheet = TYPICAL, leads: dict[str, float] | None = None) -> str:
    """The quad's subcircuit with each emitter network drawn in as resistors, for a second simulation.

    Every unit's emitter gets a node of its own, and the port of its net becomes the network's pin, or with
    leads (ohm by port) the far end of a resistor from the pin, as the ECCII's wiring adds it."""
    subckt = quad.subckt()
    numbers = {device: 0 for device in hbt_quad.DEVICES}
    unit_node = {}
    for unit in quad.placement():
        if unit.device is not None:
            numbers[unit.device] += 1
            unit_node[f"XQ{unit.device}{numbers[unit.device]}"] = f"E{unit.device}_u{unit.row}_{unit.column}"
    lines = [f"* {quad.name} with its emitter tracks as resistors ({sheet.name} sheet), written by "
             "sanlyx.analysis.track_resistance for a second simulation; not a signed-off netlist",
             f".subckt {quad.name} {' '.join(subckt.ports)}"]
    for device in subckt.devices:
        nodes = list(device.nodes)
        if device.name in unit_node:
            nodes[2] = unit_node[device.name]
        lines.append(" ".join([device.name, *nodes, device.model, *(f"{k}={v}" for k, v in device.params)]))
    for net in EMITTERS:
        found = network(quad, net, sheet)

        def name(node: str) -> str:
            return net if node == found.pin and leads is None else f"{net}_{node}"

        for number, (a, b, resistance) in enumerate(found.resistors, 1):
            lines.append(f"R{net}_{number} {name(a)} {name(b)} {resistance:.6g}")
        if leads is not None:
            lines.append(f"R{net}_lead {net} {name(found.pin)} {leads[net]:.6g}")
    lines += [f".ends {quad.name}", ""]
    return "\n".join(lines)


def simulated_k(folder: Path, quad_netlist: str, kratio: float, root: Path = ROOT) -> float:
    """k from bench k with the given netlist of gain_quad and the committed netlists of the other cells."""
    others = []
    for name in OTHER_CELLS:
        path = root / "cells" / f"{name}.spice"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing")
        others.append(path.read_text())
    return k_bench.simulated_k(folder, "\n".join([quad_netlist, *others]), kratio, root)


def eccii_block() -> RowBlock:
    from ..blocks import eccii_layout
    from ..library import cells

    return eccii_layout.block(cells()["eccii"])


def second_simulation(folder: Path, kratio: float, sheet: Sheet = TYPICAL, root: Path = ROOT,
                      eccii: bool = False) -> tuple[float, float, float]:
    """k with the committed gain_quad, k with its emitter networks (and with eccii, the ECCII's leads as well),
    and the hand calculation's k / k_0."""
    from ..library import cells

    quad = cells()["gain_quad"]
    plain = (root / "cells" / "gain_quad.spice").read_text()
    k_plain = simulated_k(folder / "plain", plain, kratio, root)
    if eccii:
        block = eccii_block()
        leads = {port: lead.total for port, lead in eccii_leads(block, sheet).items()}
        netlist, found = network_netlist(quad, sheet, leads), eccii_resistances(block, sheet)
    else:
        netlist, found = network_netlist(quad, sheet), resistances(quad, sheet)
    k_network = simulated_k(folder / "network", netlist, kratio, root)
    return k_plain, k_network, loop_factor(found, kratio, 27.0)


def report(quad: HbtQuad, kratios: Sequence[float] = (0.5, 1.0, 2.0),
           temperatures: Sequence[float] = (-40.0, 27.0, 125.0), block: RowBlock | None = None) -> str:
    lines = [f"{quad.name}: {quad.units} units per device, emitter track resistance from the drawn geometry"]
    for within in (None, block) if block is not None else (None,):
        title = quad.name if within is None else f"{quad.name} in {within.name}"
        for sheet in (TYPICAL, HIGH):
            found = resistances(quad, sheet) if within is None else eccii_resistances(within, sheet)
            lines.append(f"{title}, {sheet.name} ({sheet.metal * 1000:g} mohm/sq, {sheet.via:g} ohm a via): "
                         + ", ".join(f"R_{net} = {value:.4f} ohm" for net, value in found.items()))
            if within is not None:
                leads = eccii_leads(within, sheet)
                lines.append("  leads (riser + vias + track): " + ", ".join(
                    f"{port} {lead.riser:.4f} + {lead.vias:.4f} + {lead.track:.4f}" for port, lead in leads.items()))
            for celsius in temperatures:
                factors = ", ".join(f"k {kratio:g}: {100 * (loop_factor(found, kratio, celsius) - 1):+.4f} %"
                                    for kratio in kratios)
                lines.append(f"  {celsius:g} C: {factors}")
    return "\n".join(lines) + "\n"


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="emitter track resistance of gain_quad and its k error")
    parser.add_argument("--simulate", type=Path, metavar="FOLDER",
                        help="also run bench k at tt with and without the networks, in FOLDER")
    parser.add_argument("--kratio", type=float, action="append", help="kratio of the simulation (repeatable)")
    parser.add_argument("--eccii", action="store_true", help="simulate with the ECCII's leads as well")
    arguments = parser.parse_args(argv)
    from ..library import cells

    sys.stdout.write(report(cells()["gain_quad"], block=eccii_block()))
    if arguments.simulate:
        for kratio in arguments.kratio or [2.0]:
            k_plain, k_network, factor = second_simulation(arguments.simulate / f"kratio_{kratio:g}", kratio,
                                                           eccii=arguments.eccii)
            ratio = k_network / k_plain
            print(f"kratio {kratio:g}, tt, 27 C: k {k_plain:.6f} without the tracks, {k_network:.6f} with them; "
                  f"simulated k / k_0 - 1 = {100 * (ratio - 1):+.4f} %, calculated {100 * (factor - 1):+.4f} %, "
                  f"difference {100 * (ratio / factor - 1):+.4f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())

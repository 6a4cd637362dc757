"""Substrate and n-well guard rings"""

from __future__ import annotations

import dataclasses

import klayout.db as db

from .. import kit
from ..generator import Generator
from ..geometry import boundary, contacts, frame, label, nm, pin, rect, via
from ..units import Micron, length
from ..writers.spice import Device, Subckt

WELLS = {"substrate": "VSS", "nwell": "VDD"}
PSD_ENCLOSURE = kit.RULES["pSD.c1"]
NWELL_ENCLOSURE = kit.RULES["NW.e"]


def outside(well: str) -> float:
    """How far the implant or the well reaches past the ring's outer Activ edge."""
    return PSD_ENCLOSURE if well == "substrate" else NWELL_ENCLOSURE


def draw_ring(cell: db.Cell, inner: db.Box, well: str, width: float, net: str | None = None) -> db.Box:
    """A closed contacted ring whose Activ starts at inner; returns the box that it takes up with its implant or well.

    net labels the ring's Metal1 as a port of cell; without it the ring is only drawn."""
    if well not in WELLS:
        raise ValueError(f"well = {well!r} is outside its range, {' or '.join(WELLS)}")
    dbu = cell.layout().dbu
    left, bottom = inner.left * dbu, inner.bottom * dbu
    right, top = inner.right * dbu, inner.top * dbu
    outer = db.Box(inner.left - nm(width), inner.bottom - nm(width), inner.right + nm(width), inner.top + nm(width))
    frame(cell, "Activ", outer, width)
    frame(cell, "Metal1", outer, width)
    extra = outside(well)
    taken = outer.enlarged(nm(extra), nm(extra))
    if well == "substrate":
        frame(cell, "pSD", taken, width + 2 * extra)
    else:
        cell.shapes(kit.layer(cell.layout(), "NWell")).insert(taken)

    # Contacts along each side, the corners with the horizontal sides
    inset = kit.RULES["Cnt.c"]
    contacts(cell, left - width + inset, bottom - width + inset, right + width - inset, bottom - inset)
    contacts(cell, left - width + inset, top + inset, right + width - inset, top + width - inset)
    space = kit.RULES["Cnt.b"]
    contacts(cell, left - width + inset, bottom + space, left - inset, top - space)
    contacts(cell, right + inset, bottom + space, right + width - inset, top - space)

    if net is not None:
        cell.shapes(kit.layer(cell.layout(), "Metal1", kit.PIN_PURPOSE)).insert(
            db.Region(outer) - db.Region(inner))
        label(cell, "Metal1", net, (left + right) / 2, bottom - width / 2)
    return taken


GUARDED = {"substrate": "npn13G2", "nwell": "sg13_hv_pmos"}


def place_npn(cell: db.Cell, x: float, y: float, ports: tuple[str, str, str] | None = None) -> db.Box:
    """One npn13G2 (Nx = 1) centred at (x, y); ports labels C, B and E on Metal2 pads beside the device."""
    device = kit.pcell(cell.layout(), "npn13G2", Nx="1", le=kit.um(0.9), we=kit.um(0.07))
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans(nm(x), nm(y))))
    if ports is not None:
        collector, base, emitter = ports
        for name, height, side in ((collector, 1.13, -1), (base, -1.14, 1)):
            rect(cell, "Metal1", x + side * 0.9, y + height - 0.12, x + side * 1.75, y + height + 0.12)
            via(cell, "Metal1", x + side * 1.6, y + height)
            pin(cell, "Metal2", name, x + side * 1.45, y + height - 0.3, x + side * 1.75, y + height + 0.3)
        label(cell, "Metal2", emitter, x, y)
    return device.bbox().moved(nm(x), nm(y))


def place_pmos(cell: db.Cell, x: float, y: float, ports: tuple[str, str, str]) -> db.Box:
    """One sg13_hv_pmos, 1 um by 0.5 um, with its lower left Activ corner at (x, y) and a gate contact above."""
    device = kit.pcell(cell.layout(), "pmosHV", w=kit.um(1.0), l=kit.um(0.5), ng="1")
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans(nm(x), nm(y))))
    drain, gate, source = ports
    rect(cell, "GatPoly", x + 0.34, y + 1.0, x + 0.84, y + 1.56)
    rect(cell, "Cont", x + 0.51, y + 1.33, x + 0.67, y + 1.49)
    pin(cell, "Metal1", gate, x + 0.44, y + 1.26, x + 0.74, y + 1.56)
    label(cell, "Metal1", source, x + 0.15, y + 0.5)
    label(cell, "Metal1", drain, x + 1.03, y + 0.5)
    return device.bbox().moved(nm(x), nm(y))


@dataclasses.dataclass(frozen=True)
class GuardRing(Generator):
    """A ring around one small device of the kind that it guards.

    signoff's LVS needs at least one device in a schematic, so the ring is signed off with an npn13G2 inside a
    substrate ring and an sg13_hv_pmos inside an n-well ring."""

    name: str = "sub_ring"
    well: str = "substrate"
    ring_width: Micron = length(0.5, 0.3, 10.0)
    clearance: Micron = length(1.0, 0.4, 50.0)

    def validate(self) -> None:
        if self.well not in WELLS:
            raise ValueError(f"well = {self.well!r} is outside its range, {' or '.join(WELLS)}")

    @property
    def net(self) -> str:
        return WELLS[self.well]

    def subckt(self) -> Subckt:
        if self.well == "substrate":
            device = Device("XQ1", ("C", "B", "E", "VSS"), "npn13G2", (("Nx", "1"), ("le", "0.9u"), ("we", "0.07u")))
        else:
            device = Device("XM1", ("D", "G", "S", "VDD"), "sg13_hv_pmos", (("w", "1u"), ("l", "0.5u"), ("ng", "1")))
        return Subckt(self.name, (*device.nodes[:3], self.net), (device,))

    def draw(self, layout: db.Layout) -> db.Cell:
        cell = layout.create_cell(self.name)
        if self.well == "substrate":
            content = place_npn(cell, 0, 0, ("C", "B", "E"))
        else:
            content = place_pmos(cell, 0, 0, ("D", "G", "S"))
        inner = content.enlarged(nm(self.clearance), nm(self.clearance))
        taken = draw_ring(cell, inner, self.well, self.ring_width, self.net)
        boundary(cell, taken.left * layout.dbu, taken.bottom * layout.dbu, taken.right * layout.dbu, taken.top * layout.dbu)
        cell.transform(db.Trans(-taken.left, -taken.bottom))
        return cell

#!/usr/bin/env python3
"""Guard ring check cases"""

from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as db

from sanlyx.writers import gds

HERE = Path(__file__).resolve().parent
DBU = 0.001

# SG13G2 layer and datatype, as in the kit's sg13g2.lyp
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "RES": (24, 0), "TRANS": (26, 0), "SalBlock": (28, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "EmWind": (33, 0), "MIM": (36, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "TEXT": (63, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "PolyRes": (128, 0), "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
PIN = 2
LABEL = 25

RING_WIDTH = 0.5
CLEARANCE = 0.6
GAP = 0.005


def nm(value: float) -> int:
    return int(round(value / DBU))


def box(left: float, bottom: float, right: float, top: float) -> db.Box:
    return db.Box(nm(left), nm(bottom), nm(right), nm(top))


def layer(cell: db.Cell, name: str, purpose: int | None = None) -> int:
    number, datatype = LAYERS[name]
    return cell.layout().layer(number, datatype if purpose is None else purpose)


def rect(cell: db.Cell, name: str, left: float, bottom: float, right: float, top: float,
         purpose: int | None = None) -> None:
    cell.shapes(layer(cell, name, purpose)).insert(box(left, bottom, right, top))


def text(cell: db.Cell, name: str, string: str, x: float, y: float, purpose: int | None = None) -> None:
    cell.shapes(layer(cell, name, purpose)).insert(db.Text(string, nm(x), nm(y)))


def new_layout() -> db.Layout:
    layout = db.Layout()
    layout.dbu = DBU
    return layout


# Draw the devices

def transistor(layout: db.Layout, string: str = "npn13G2", emitter: bool = True) -> db.Cell:
    """An npn13G2 stand-in: TRANS over a small Activ, with the emitter window and the device text inside."""
    name = "npn13G2_stub" if string == "npn13G2" and emitter else f"trans_{string}_stub"
    if layout.has_cell(name):
        return layout.cell(name)
    cell = layout.create_cell(name)
    rect(cell, "TRANS", -1.0, -1.2, 1.0, 1.2)
    rect(cell, "Activ", -0.4, -0.7, 0.4, 0.7)
    if emitter:
        rect(cell, "EmWind", -0.035, -0.45, 0.035, 0.45)
    text(cell, "TEXT", string, 0.0, 0.95)
    return cell


def place(parent: db.Cell, child: db.Cell, x: float, y: float) -> None:
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans(nm(x), nm(y))))


def pair(layout: db.Layout, name: str = "hbt_pair") -> db.Cell:
    """Two npn13G2 stand-ins side by side, centred on the origin; their TRANS spans -2.5 to 2.5 by -1.2 to 1.2."""
    if layout.has_cell(name):
        return layout.cell(name)
    cell = layout.create_cell(name)
    for x in (-1.5, 1.5):
        place(cell, transistor(layout), x, 0.0)
    return cell


def mos(cell: db.Cell, x: float, y: float) -> None:
    """A MOS gate: GatPoly across an Activ box, centred at (x, y)."""
    rect(cell, "Activ", x - 1.0, y - 1.0, x + 1.0, y + 1.0)
    rect(cell, "GatPoly", x - 0.2, y - 1.4, x + 0.2, y + 1.4)


def mim(cell: db.Cell, x: float, y: float) -> None:
    rect(cell, "MIM", x - 0.8, y - 0.8, x + 0.8, y + 0.8)


def resistor(cell: db.Cell, x: float, y: float, marker: str = "RES") -> None:
    rect(cell, "GatPoly", x - 0.25, y - 1.5, x + 0.25, y + 1.5)
    rect(cell, marker, x - 0.45, y - 1.0, x + 0.45, y + 1.0)


def other_hbt(cell: db.Cell, x: float, y: float) -> None:
    place(cell, transistor(cell.layout(), "npn13G2V"), x, y)


# Draw the rings

def frame(cell: db.Cell, name: str, inner: db.Box, width: float, cut: db.Box | None = None) -> None:
    outer = inner.enlarged(nm(width), nm(width))
    region = db.Region(outer) - db.Region(inner)
    if cut is not None:
        region -= db.Region(cut)
    cell.shapes(layer(cell, name)).insert(region)


def ring(cell: db.Cell, left: float, bottom: float, right: float, top: float, net: str | None = "VSS",
         contacts: bool = True, gap: bool = False, nwell: bool = False) -> None:
    """A substrate ring whose hole is the given box; net labels its Metal1 on the label purpose."""
    inner = box(left, bottom, right, top)
    width = RING_WIDTH

    # Cut the right side with a one-grid slit when asked
    cut = None
    if gap:
        middle = (bottom + top) / 2
        cut = box(right - 1.0, middle, right + width + 1.0, middle + GAP)

    frame(cell, "Activ", inner, width, cut)
    frame(cell, "Metal1", inner, width, cut)
    frame(cell, "pSD", inner.enlarged(-nm(0.03), -nm(0.03)), width + 0.06, cut)
    if nwell:
        rect(cell, "NWell", left - width - 0.5, bottom - width - 0.5, right + width + 0.5, top + width + 0.5)

    # Place contacts along the middle line of every side
    if contacts:
        size, pitch = 0.16, 0.36
        centres = []
        for y in (bottom - width / 2, top + width / 2):
            x = left
            while x <= right:
                centres.append((x, y))
                x += pitch
        for x in (left - width / 2, right + width / 2):
            y = bottom + pitch
            while y <= top - pitch:
                centres.append((x, y))
                y += pitch
        for x, y in centres:
            rect(cell, "Cont", x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    if net is not None:
        text(cell, "Metal1", net, (left + right) / 2, bottom - width / 2, LABEL)


def ring_around(cell: db.Cell, content: db.Box, **options) -> None:
    """A ring with the standard clearance around content, a box in database units."""
    edge = CLEARANCE / DBU
    ring(cell, (content.left - edge) * DBU, (content.bottom - edge) * DBU,
         (content.right + edge) * DBU, (content.top + edge) * DBU, **options)


def via_stack(cell: db.Cell, x: float, y: float, upper: str) -> None:
    """Vias from Metal1 up to upper at (x, y), with a landing pad on every metal above Metal1."""
    half_via, half_pad = 0.095, 0.25
    for name in STACK[1:STACK.index(upper) + 1]:
        half = half_via if "Via" in name else half_pad
        rect(cell, name, x - half, y - half, x + half, y + half)


# Build the cases

PAIR = box(-2.5, -1.2, 2.5, 1.2)
OUTER = (-4.5, -3.0, 8.0, 3.0)
DEVICE_X = 6.0


def single(name: str, **options) -> db.Layout:
    layout = new_layout()
    top = layout.create_cell(name)
    place(top, pair(layout), 0.0, 0.0)
    if options.pop("draw_ring", True):
        ring_around(top, PAIR, **options)
    return layout


def shared(name: str, device, own_ring: bool = False) -> db.Layout:
    """The pair and another device in one outer VSS ring; own_ring adds a ring of the pair's own, strapped to the outer one."""
    layout = new_layout()
    top = layout.create_cell(name)
    place(top, pair(layout), 0.0, 0.0)
    device(top, DEVICE_X, 0.0)
    ring(top, *OUTER)
    if own_ring:
        ring_around(top, PAIR, net=None)
        inner_top = PAIR.top * DBU + CLEARANCE + RING_WIDTH / 2
        outer_side = OUTER[3] + RING_WIDTH / 2
        rect(top, "Via1", -0.095, inner_top - 0.095, 0.095, inner_top + 0.095)
        rect(top, "Via1", -0.095, outer_side - 0.095, 0.095, outer_side + 0.095)
        rect(top, "Metal2", -0.2, inner_top - 0.2, 0.2, outer_side + 0.2)
    return layout


def tied_high(name: str) -> db.Layout:
    """The pair in a ring without a Metal1 label, tied through the via stack to a VSS pin on TopMetal2."""
    layout = new_layout()
    top = layout.create_cell(name)
    place(top, pair(layout), 0.0, 0.0)
    ring_around(top, PAIR, net=None)
    y = PAIR.top * DBU + CLEARANCE + RING_WIDTH / 2
    via_stack(top, 0.0, y, "TopMetal2")
    rect(top, "TopMetal2", -0.25, y - 0.25, 0.25, y + 0.25, PIN)
    text(top, "TopMetal2", "VSS", 0.0, y, PIN)
    return layout


def two_groups(name: str, guarded_left: bool, bare_other: bool) -> db.Layout:
    """Two pairs in cells of their own; one has a VSS ring, the other no ring or a ring labelled GND."""
    layout = new_layout()
    top = layout.create_cell(name)
    for x, guarded in ((-8.0, guarded_left), (8.0, not guarded_left)):
        group = layout.create_cell("pair_guarded" if guarded else "pair_unguarded")
        place(group, pair(layout), 0.0, 0.0)
        if guarded:
            ring_around(group, PAIR)
        elif not bare_other:
            ring_around(group, PAIR, net="GND")
        place(top, group, x, 0.0)
    return layout


def no_npn(name: str) -> db.Layout:
    layout = new_layout()
    top = layout.create_cell(name)
    mos(top, 0.0, 0.0)
    ring(top, -2.0, -2.0, 2.0, 2.0)
    return layout


CASES = {
    "guarded_pair": lambda name: single(name),
    "no_ring": lambda name: single(name, draw_ring=False),
    "ring_gap": lambda name: single(name, gap=True),
    "ring_other_net": lambda name: single(name, net="GND"),
    "ring_no_contacts": lambda name: single(name, contacts=False),
    "ring_in_nwell": lambda name: single(name, nwell=True),
    "ring_tied_topmetal2": tied_high,
    "shared_ring_mos": lambda name: shared(name, mos),
    "shared_ring_mim": lambda name: shared(name, mim),
    "shared_ring_resistor": lambda name: shared(name, resistor),
    "shared_ring_hbt": lambda name: shared(name, other_hbt),
    "nested_rings": lambda name: shared(name, mos, own_ring=True),
    "left_guarded_right_bare": lambda name: two_groups(name, True, True),
    "left_bare_right_guarded": lambda name: two_groups(name, False, True),
    "left_guarded_right_gnd": lambda name: two_groups(name, True, False),
    "left_gnd_right_guarded": lambda name: two_groups(name, False, False),
    "no_npn": no_npn,
}


def write(layout: db.Layout, path: Path) -> Path:
    return gds.write_layout(layout, path)


def garble(source: Path, path: Path) -> Path:
    """Keep the first 100 bytes of a real case and follow them with bytes that are not GDS records."""
    junk = b"this is not a GDS stream record " * 8
    path.write_bytes(source.read_bytes()[:100] + junk)
    return path


def main(folder: Path = HERE) -> list[Path]:
    written = []
    for name, build in CASES.items():
        path = write(build(name), folder / f"{name}.gds")
        print(f"wrote {path} ({path.stat().st_size} bytes)")
        written.append(path)
    path = garble(folder / "guarded_pair.gds", folder / "garbled.gds")
    print(f"wrote {path} ({path.stat().st_size} bytes, garbled on purpose)")
    written.append(path)
    return written


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else HERE)

"""Guard ring check for npn13G2"""

from __future__ import annotations

import argparse
import dataclasses
import sys
from collections.abc import Callable
from pathlib import Path

import klayout.db as db

from .. import kit
from .layout import CannotRun, Layers, open_layers

NPN = "npn13G2"
NET = "VSS"

NO_RING = "no closed substrate ring"
NOT_TIED = "ring not tied to VSS"


@dataclasses.dataclass(frozen=True)
class Npn:
    x: float
    y: float
    path: str
    polygon: db.Polygon = dataclasses.field(compare=False, repr=False)

    def __str__(self) -> str:
        return f"{NPN} at {self.x:.3f},{self.y:.3f} in {self.path}"


@dataclasses.dataclass(frozen=True)
class Device:
    kind: str
    x: float
    y: float
    polygon: db.Polygon

    def __str__(self) -> str:
        return f"{self.kind} at {self.x:.3f},{self.y:.3f}"


@dataclasses.dataclass(frozen=True)
class Finding:
    npn: Npn
    reason: str

    def __str__(self) -> str:
        return f"{self.npn}: {self.reason}"


@dataclasses.dataclass(frozen=True)
class Report:
    top: str
    npns: tuple[Npn, ...]
    findings: tuple[Finding, ...]

    @property
    def passed(self) -> bool:
        return not self.findings

    def summary(self) -> str:
        if self.findings:
            return f"FAIL: {len(self.findings)} of {len(self.npns)} {NPN} lack their own guard ring"
        return f"PASS: {len(self.npns)} {NPN} checked, each in its own guard ring"


@dataclasses.dataclass
class Hole:
    region: db.Region
    area: int
    foreign: list[Device]


@dataclasses.dataclass
class Ring:
    tied: bool
    holes: list[Hole]


def centre(polygon: db.Polygon, dbu: float) -> tuple[float, float]:
    box = polygon.bbox()
    return round(box.center().x * dbu, 3), round(box.center().y * dbu, 3)


def trans_paths(layers: Layers) -> list[tuple[db.Box, str]]:
    """Every TRANS shape as a box in top cell coordinates, with the cell path that holds it."""
    index = layers.index("TRANS")
    if index is None:
        return []
    found = []
    shapes = layers.top.begin_shapes_rec(index)
    while not shapes.at_end():
        names = [layers.top.name] + [layers.layout.cell(element.cell_inst().cell_index).name for element in shapes.path()]
        found.append((shapes.shape().bbox().transformed(shapes.trans()), "/".join(names)))
        shapes.next()
    return found


def find_transistors(layers: Layers) -> tuple[list[Npn], list[Device], db.Region]:
    """Sort the TRANS polygons into npn13G2 and other devices."""
    dbu = layers.layout.dbu
    trans = layers.region("TRANS")
    emitters = layers.region("EmWind")
    texts = layers.texts("TEXT")
    paths = trans_paths(layers)
    npns, others = [], []
    for polygon in trans.each():
        area = db.Region(polygon)
        strings = sorted({text.string for text in texts.interacting(area).each()})
        x, y = centre(polygon, dbu)
        if NPN in strings and not emitters.inside(area).is_empty():
            path = next((name for box, name in paths if polygon.bbox().contains(box.center())), layers.top.name)
            npns.append(Npn(x, y, path, polygon))
        elif NPN in strings:
            others.append(Device("TRANS without EmWind", x, y, polygon))
        elif strings:
            others.append(Device(f"TRANS labelled {strings[0]}", x, y, polygon))
        else:
            others.append(Device(f"TRANS without {NPN} text", x, y, polygon))
    return npns, others, trans


def find_devices(layers: Layers, others: list[Device], trans: db.Region) -> list[Device]:
    """Gates, MIM capacitors, resistor bodies, n+ Activ and NWell outside TRANS, added to the TRANS polygons that are not npn13G2."""
    dbu = layers.layout.dbu
    devices = list(others)
    poly = layers.region("GatPoly")
    markers = layers.region("SalBlock") + layers.region("RES") + layers.region("PolyRes")
    kinds = {
        "MOS gate": (poly & layers.region("Activ")) - trans,
        "MIM capacitor": layers.region("MIM"),
        "poly resistor": poly & markers,
        "n+ Activ": (layers.region("Activ") - layers.region("pSD")) - trans,
        "NWell": layers.region("NWell") - trans,
    }
    for kind, region in kinds.items():
        for polygon in region.merged().each():
            devices.append(Device(kind, *centre(polygon, dbu), polygon))
    return devices


def vss_metal1(layers: Layers) -> db.Region:
    """Metal1 of the VSS net, flooded from every VSS text on a metal's label or pin purpose."""
    metals = [layers.region(name) for name in kit.METALS]
    vias = [layers.region(kit.VIAS[name]) for name in kit.METALS[:-1]]
    net = []
    for name, metal in zip(kit.METALS, metals):
        labels = layers.texts(name, kit.LABEL_PURPOSE) + layers.texts(name, kit.PIN_PURPOSE)
        net.append(metal.interacting(labels.with_text(NET, False)))

    # Grow the net through the vias, up and down, until it stops growing
    grown = True
    while grown:
        grown = False
        for lower, via in enumerate(vias):
            joints = via.overlapping(net[lower]) + via.overlapping(net[lower + 1])
            for level in (lower, lower + 1):
                larger = (net[level] + metals[level].overlapping(joints)).merged()
                if larger.area() > net[level].area():
                    net[level] = larger
                    grown = True
    return net[0]


def find_rings(layers: Layers, devices: list[Device]) -> list[Ring]:
    """Closed Activ and pSD rings outside NWell, with what their holes hold."""
    substrate = (layers.region("Activ") & layers.region("pSD")) - layers.region("NWell")
    contacts = layers.region("Cont")
    tie = vss_metal1(layers)
    rings = []
    for polygon in substrate.merged().each():
        if polygon.holes() == 0:
            continue
        on_ring = contacts.inside(db.Region(polygon))
        ring = Ring(tied=not on_ring.inside(tie).is_empty(), holes=[])
        for number in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(number)))
            region = db.Region(hole)
            foreign = [device for device in devices if hole.bbox().overlaps(device.polygon.bbox())
                       and not region.overlapping(db.Region(device.polygon)).is_empty()]
            ring.holes.append(Hole(region, hole.area(), foreign))
        rings.append(ring)
    return rings


def judge(npn: Npn, rings: list[Ring]) -> str | None:
    """The reason npn has no guard ring of its own, or None when it has one."""
    box = db.Region(npn.polygon)
    around = [(hole.area, ring, hole) for ring in rings for hole in ring.holes
              if npn.polygon.bbox().inside(hole.region.bbox()) and not box.inside(hole.region).is_empty()]
    if not around:
        return NO_RING
    if any(ring.tied and not hole.foreign for _, ring, hole in around):
        return None
    tied = sorted((entry for entry in around if entry[1].tied), key=lambda entry: entry[0])
    if not tied:
        return NOT_TIED

    # Name the other device nearest to the npn in the innermost tied ring
    nearest = min(tied[0][2].foreign, key=lambda device: (device.x - npn.x) ** 2 + (device.y - npn.y) ** 2)
    return f"ring also encloses {nearest}"


def check(path: Path, top: str | None = None, echo: Callable[[str], None] = print) -> Report:
    """Check every npn13G2 below the top cell of the GDS at path; raise CannotRun when there is nothing to judge."""
    layers = open_layers(path, top, echo)
    cell = layers.top

    # Find the devices
    npns, others, trans = find_transistors(layers)
    if not npns:
        raise CannotRun(f"{path} holds no {NPN} below {cell.name}, so there is nothing to check")
    devices = find_devices(layers, others, trans)
    echo(f"found {len(npns)} {NPN} and {len(devices)} other devices")

    # Find the rings and what they hold
    rings = find_rings(layers, devices)
    tied = sum(ring.tied for ring in rings)
    echo(f"found {len(rings)} closed substrate rings, {tied} tied to {NET}")

    # Judge every npn
    findings = []
    for npn in npns:
        reason = judge(npn, rings)
        if reason is not None:
            findings.append(Finding(npn, reason))
    return Report(cell.name, tuple(npns), tuple(findings))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m sanlyx.checks.guard_ring",
                                     description=f"Report every {NPN} without a closed, {NET}-tied substrate ring of its own.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--top", help="top cell, needed when the file has more than one")
    args = parser.parse_args(argv)

    # Turn every failure of the check itself into exit code 2, because Python's own exit code 1 would read as a verdict
    try:
        report = check(args.gds, args.top)
    except Exception as error:
        reason = str(error) if isinstance(error, CannotRun) else f"{type(error).__name__}: {error}"
        print(f"error: {reason}", file=sys.stderr)
        print("guard ring check did not run")
        return 2
    for finding in report.findings:
        print(finding)
    print(report.summary())
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())

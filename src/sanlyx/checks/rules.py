"""Rule margin check"""

from __future__ import annotations

import argparse
import dataclasses
import math
import sys
from collections.abc import Callable
from pathlib import Path

import klayout.db as db

from .layout import CannotRun, Layers, open_layers

LATCHUP = "LU.b"
LATCHUP_LIMIT = 20.0
SHORTFALL = 2


@dataclasses.dataclass(frozen=True)
class Spacing:
    name: str
    layer: str
    space: float
    width: float
    run: float
    reach: float


def spacing_rules() -> list[Spacing]:
    """The wide-metal rules of the kit deck, each measured out to its reach past the rule."""
    rules = [Spacing("M1.e", "Metal1", 0.22, 0.30, 1.0, 1.0),
             Spacing("M1.f", "Metal1", 0.60, 10.0, 10.0, 1.0)]
    for number in range(2, 6):
        rules.append(Spacing(f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0, 1.0))
        rules.append(Spacing(f"M{number}.f", f"Metal{number}", 0.60, 10.0, 10.0, 1.0))
    rules.append(Spacing("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0, 5.0))
    return rules


SPACING = spacing_rules()
RULE_NAMES = [LATCHUP] + [rule.name for rule in SPACING]


@dataclasses.dataclass(frozen=True)
class Margin:
    rule: str
    cell: str
    margin: float | None
    failed: bool
    where: str

    @property
    def verdict(self) -> str:
        if self.failed:
            return "FAIL"
        return "n/a" if self.margin is None else "pass"

    @property
    def measured(self) -> bool:
        return self.verdict != "n/a"


def coordinates(x: float, y: float, dbu: float) -> str:
    return f"{x * dbu:.3f}, {y * dbu:.3f}"


Points = list[tuple[int, int]]
Lines = dict[tuple[int, int, int], list[tuple[int, int]]]


def cross(origin: tuple[int, int], first: tuple[int, int], second: tuple[int, int]) -> int:
    return (first[0] - origin[0]) * (second[1] - origin[1]) - (first[1] - origin[1]) * (second[0] - origin[0])


def hull(points: Points) -> Points:
    """Convex hull, counter-clockwise from the leftmost point, by the monotone chain."""
    ordered = sorted(set(points))
    if len(ordered) < 3:
        return ordered
    lower: Points = []
    upper: Points = []
    for chain, sequence in ((lower, ordered), (upper, reversed(ordered))):
        for corner in sequence:
            while len(chain) >= 2 and cross(chain[-2], chain[-1], corner) <= 0:
                chain.pop()
            chain.append(corner)
    return lower[:-1] + upper[:-1]


def disk(radius: int) -> Points:
    """A convex polygon inside the circle of radius dbu, short of it by at most SHORTFALL dbu."""
    sides = math.ceil(math.pi / math.acos(1.0 - 0.25 / max(radius, 1)))
    sides = max(8, 8 * math.ceil(sides / 8))

    # Draw on a radius 1 dbu short, so rounding to the grid never puts a corner outside the circle
    inner = max(radius - 1, 0)
    return hull([(round(inner * math.cos(2 * math.pi * step / sides)), round(inner * math.sin(2 * math.pi * step / sides)))
                 for step in range(sides)])


def convex_sum(first: Points, second: Points) -> db.Polygon:
    """Minkowski sum of two convex polygons given counter-clockwise from their leftmost points."""
    first = first + first[:2]
    second = second + second[:2]
    corners = []
    i = j = 0
    while i < len(first) - 2 or j < len(second) - 2:
        corners.append(db.Point(first[i][0] + second[j][0], first[i][1] + second[j][1]))
        turn = ((first[i + 1][0] - first[i][0]) * (second[j + 1][1] - second[j][1])
                - (first[i + 1][1] - first[i][1]) * (second[j + 1][0] - second[j][0]))
        if turn >= 0 and i < len(first) - 2:
            i += 1
        if turn <= 0 and j < len(second) - 2:
            j += 1
    return db.Polygon(corners)


def distance_to(x: int, y: int, edges: list[db.Edge]) -> float:
    """Euclidean distance in dbu from a point to the nearest of the edges."""
    nearest = math.inf
    for edge in edges:
        dx, dy = edge.dx(), edge.dy()
        length = dx * dx + dy * dy
        share = 0.0 if length == 0 else ((x - edge.p1.x) * dx + (y - edge.p1.y) * dy) / length
        share = min(1.0, max(0.0, share))
        nearest = min(nearest, math.hypot(x - edge.p1.x - share * dx, y - edge.p1.y - share * dy))
    return nearest


def latchup(layers: Layers) -> Margin:
    """LU.b: 20 um less the largest distance from N+ Activ outside a well to the nearest substrate tie."""
    cell = layers.top.name
    dbu = layers.layout.dbu
    activ = layers.region("Activ")
    psd = layers.region("pSD")
    well = layers.region("NWell") + layers.region("PWell.block")
    nplus = (activ - psd - layers.region("nSD.block")) - well
    ties = (activ & psd) - well

    # Judge the cases without a distance
    if nplus.is_empty():
        return Margin(LATCHUP, cell, None, False, "no N+ Activ outside NWell")
    if ties.is_empty():
        centre = nplus.bbox().center()
        return Margin(LATCHUP, cell, None, True, f"no substrate tie, N+ Activ near {coordinates(centre.x, centre.y, dbu)}")

    # Split the ties into convex pieces, because a Minkowski sum of convex shapes is a cheap edge merge
    pieces = [hull([(corner.x, corner.y) for corner in polygon.each_point_hull()])
              for polygon in ties.decompose_convex_to_region().each()]

    def uncovered(radius: int) -> db.Region:
        circle = disk(radius)
        grown = db.Region()
        for piece in pieces:
            grown.insert(convex_sum(piece, circle))
        return nplus - grown.merged()

    # Bisect on the radius, with lo leaving some N+ Activ uncovered and hi covering all of it
    extent = (nplus + ties).bbox()
    lo, hi = 0, math.ceil(math.hypot(extent.width(), extent.height())) + 10
    far = nplus
    while hi - lo > 1:
        middle = (lo + hi) // 2
        left = uncovered(middle)
        if left.is_empty():
            hi = middle
        else:
            lo, far = middle, left

    # Measure the corners of N+ Activ left in the last uncovered patch exactly. The disk falls short of its
    # radius by up to SHORTFALL, so such a corner within that of lo is the farthest point. Failing one, the
    # farthest point lies along an edge or inside, and hi is kept as the safe bound.
    edges = list(ties.edges().each())
    outline = {corner for polygon in nplus.each() for corner in polygon.each_point_hull()}
    corners = [corner for polygon in far.each() for corner in polygon.each_point_hull()]
    best, where = max(((distance_to(corner.x, corner.y, edges), corner) for corner in corners), key=lambda entry: entry[0])
    if where not in outline or best < lo - SHORTFALL:
        best = float(hi)
    margin = round(LATCHUP_LIMIT - best * dbu, 6)
    return Margin(LATCHUP, cell, margin, margin < 0, coordinates(where.x, where.y, dbu))


def line_of(edge: db.Edge) -> tuple[tuple[int, int, int], int, int]:
    """The line an edge lies on, as its reduced direction and offset, and the edge's span along it."""
    divisor = math.gcd(edge.dx(), edge.dy()) or 1
    ux, uy = edge.dx() // divisor, edge.dy() // divisor
    offset = ux * edge.p1.y - uy * edge.p1.x
    first, second = ux * edge.p1.x + uy * edge.p1.y, ux * edge.p2.x + uy * edge.p2.y
    return (ux, uy, offset), min(first, second), max(first, second)


def on_lines(edges: db.Edges) -> Lines:
    """Spans of the edges grouped by the line they lie on."""
    found: Lines = {}
    for edge in edges.each():
        key, start, end = line_of(edge)
        found.setdefault(key, []).append((start, end))
    return found


def longest_overlap(edge: db.Edge, lines: Lines, window: tuple[float, float] | None = None) -> float:
    """Longest stretch in dbu over which the edge lies on one of the edges in lines, in the same direction.

    window limits the stretch to a span along the edge's own line."""
    key, start, end = line_of(edge)
    if window is not None:
        start, end = max(start, window[0]), min(end, window[1])
    pieces = sorted((max(start, low), min(end, high)) for low, high in lines.get(key, []) if min(end, high) > max(start, low))
    longest, stretch = 0.0, None
    for low, high in pieces:
        if stretch is None or low > stretch[1]:
            stretch = [low, high]
        else:
            stretch[1] = max(stretch[1], high)
        longest = max(longest, stretch[1] - stretch[0])
    return longest / math.hypot(key[0], key[1])


def clear_run(pair: db.EdgePair, metal: db.Region, lines: Lines) -> float:
    """Longest stretch in dbu along which the pair faces a wide part with no metal between the two edges."""
    key, start, end = line_of(pair.first)
    other, _, _ = line_of(pair.second)
    if other[:2] != (-key[0], -key[1]):
        return max(longest_overlap(pair.first, lines), longest_overlap(pair.second, lines))

    # Cut the span wherever metal lies between the edges
    free = [(float(start), float(end))]
    for polygon in (metal & db.Region(pair.polygon(0))).each():
        along = [key[0] * corner.x + key[1] * corner.y for corner in polygon.each_point_hull()]
        low, high = min(along), max(along)
        free = [piece for begin, finish in free
                for piece in ((begin, min(finish, low)), (max(begin, high), finish)) if piece[1] > piece[0]]

    # The second edge runs the other way, so its span is the mirror of the first one's
    return max((max(longest_overlap(pair.first, lines, (begin, finish)),
                    longest_overlap(pair.second, lines, (-finish, -begin))) for begin, finish in free), default=0.0)


def spacing(layers: Layers, rule: Spacing) -> Margin:
    """Measured space less the rule, smallest over every wide line and neighbour with a run above the rule's run."""
    cell = layers.top.name
    dbu = layers.layout.dbu
    metal = layers.region(rule.layer)
    eligible = metal - layers.region("IND") if rule.layer == "TopMetal2" else metal

    # Open by half the width, so only parts strictly wider than the rule width survive
    half = round(rule.width / 2 / dbu)
    wide = eligible.sized(-half).sized(half)
    if wide.is_empty():
        return Margin(rule.name, cell, None, False, f"no {rule.layer} wider than {rule.width:.2f} um")

    # The kit deck separates the metal from its own wide parts, which loses every pair of two wide lines
    # because each wide edge shields the metal edge under it. Space the metal against itself instead and keep
    # the pairs that face a wide part over more than the run.
    lines = on_lines(wide.edges())
    run = round(rule.run / dbu)
    pairs = [pair for pair in metal.space_check(round((rule.space + rule.reach) / dbu), metrics=db.Metrics.Projection).each()
             if max(longest_overlap(pair.first, lines), longest_overlap(pair.second, lines)) > run]
    pairs.sort(key=lambda pair: (pair.distance(), pair.bbox().center().x, pair.bbox().center().y))

    # Shielding drops a neighbour only where it hides the whole edge, so measure the clear run of each pair
    # again, nearest first, and stop at the first that still qualifies
    nearest = next((pair for pair in pairs if clear_run(pair, metal, lines) > run), None)
    if nearest is None:
        return Margin(rule.name, cell, None, False,
                      f"no neighbour within {rule.space + rule.reach:g} um over a run above {rule.run:g} um")
    margin = round(nearest.distance() * dbu - rule.space, 6)
    centre = nearest.bbox().center()
    return Margin(rule.name, cell, margin, margin < 0, coordinates(centre.x, centre.y, dbu))


def measure(path: Path, top: str | None = None, echo: Callable[[str], None] = print) -> list[Margin]:
    """Every rule's smallest margin on the flattened top cell of the GDS at path."""
    layers = open_layers(path, top, echo)

    echo(f"measuring {LATCHUP}")
    margins = [latchup(layers)]
    for rule in SPACING:
        echo(f"measuring {rule.name}")
        margins.append(spacing(layers, rule))
    return margins


def table(margins: list[Margin]) -> list[str]:
    width = max([len("cell")] + [len(margin.cell) for margin in margins])
    lines = [f"{'rule':<7} {'cell':<{width}} {'margin um':>10}  {'verdict':<7}  where"]
    for margin in margins:
        value = "-" if margin.margin is None else f"{margin.margin:.3f}"
        lines.append(f"{margin.rule:<7} {margin.cell:<{width}} {value:>10}  {margin.verdict:<7}  {margin.where}")
    return lines


def summary(margins: list[Margin]) -> str:
    measured = sum(margin.measured for margin in margins)
    failed = sum(margin.failed for margin in margins)
    return f"{measured} rules measured, {failed} violated, {len(margins) - measured} not applicable"


def describe() -> str:
    rows = "\n".join(f"  {rule.name:<7} {rule.layer:<10} {rule.space:>5.2f} um beside lines wider than {rule.width:g} um "
                     f"over a run above {rule.run:g} um" for rule in SPACING)
    return f"""\
Print the smallest margin in um of every shape to each rule, positive where the rule holds.

{LATCHUP}: every part of N+ Activ outside NWell lies within {LATCHUP_LIMIT:g} um of a substrate tie.
N+ Activ is Activ not pSD and not nSD.block, and a substrate tie is Activ and pSD, both outside NWell
and PWell.block. As in the kit's deck, a p+ area counts as a tie whether or not it has a contact.
Distances are Euclidean. They are exact where the farthest point is a corner of N+ Activ and
overstated by at most 3 nm elsewhere.

Wide-metal spacing:
{rows}
Neighbours are measured out to 1 um past the rule (5 um on TopMetal2). TopMetal2 inside IND is not
counted as wide. Two wide lines facing each other are measured as well, which the kit deck's own
check misses.

Exit code 0 when every rule holds, 1 on a violation, 2 when a file cannot be measured."""


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m sanlyx.checks.rules", description=describe(),
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("gds", type=Path, nargs="+")
    parser.add_argument("--top", help="top cell, needed when a file has more than one")
    args = parser.parse_args(argv)

    # Report progress on stderr to keep the table whole
    def echo(text: str) -> None:
        print(text, file=sys.stderr, flush=True)

    # Turn every failure of the check itself into exit code 2, because Python's own exit code 1 would read as a verdict
    margins, broken = [], 0
    for path in args.gds:
        try:
            margins.extend(measure(path, args.top, echo))
        except Exception as error:
            reason = str(error) if isinstance(error, CannotRun) else f"{type(error).__name__}: {error}"
            print(f"error: {reason}", file=sys.stderr)
            broken += 1
    for line in table(margins):
        print(line)
    if broken:
        print(f"{broken} of {len(args.gds)} files could not be measured")
    print(summary(margins))
    if broken:
        return 2
    return 1 if any(margin.failed for margin in margins) else 0


if __name__ == "__main__":
    sys.exit(main())

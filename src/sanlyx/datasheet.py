"""ECCII datasheet"""

from __future__ import annotations

import argparse
import csv
import dataclasses
import datetime
import math
import re
import shlex
import sys
import json
import tomllib
from collections.abc import Sequence
from pathlib import Path

from .blocks.eccii import PORTS, Eccii
from .writers import lef

PROGRAM = "python3 -m sanlyx.datasheet"
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
TABLE_COLUMNS = 8
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic": "the schematic", "layout": "the extracted layout", "configured": "the configured netlist"}
CELLS = ("eccii", "eccii_minus")
TYPICAL = ("tt", "typ", "typ", "typ")
NOT_RUN = "not run"
REFUSED = 2

WHERE = re.compile(r"(?P<corner>\w[\w.+-]*)(?P<changes>(?: [^\s=,]+=[^\s=,]+)*)(?: sample (?P<seed>\d+))?"
                   r"(?:, (?P<statistic>\S+ of \d+ samples))?")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
DATE = re.compile(r"\d{4}-\d{2}-\d{2}")

PORT_TABLE = {
    "Y": ("input", "high-impedance voltage input"),
    "X": ("in/out", "low-impedance terminal that follows Y"),
    "Z": ("output", "high-impedance current output, i_z = +k i_x (eccii) or -k i_x (eccii_minus)"),
    "IA1": ("bias, sourced into the cell", "I_A / 2 = 25 uA, sets the sink under the gain cell's diodes"),
    "IA2": ("bias, sourced into the cell", "I_A / 2 = 25 uA, biases the diode that the copies drive"),
    "IB": ("bias, sunk from the cell", "I_B = n x 25 uA with n = 0 to 4, the tail of the output pair"),
    "IF": ("bias, sourced into the cell", "follower bias, 25 uA, from which every inner bias is derived"),
    "VDD": ("supply", "3.3 V"),
    "VSS": ("supply", "0 V, the substrate"),
}

OPERATING_POINT = (
    ("VDD", "3.3 V", "supply"),
    ("VCM", "1.65 V", "analog ground, VDD / 2, where X and Z return in the testbenches"),
    ("IA1", "25 uA", "sourced into the cell from VDD"),
    ("IA2", "25 uA", "sourced into the cell from VDD"),
    ("IF", "25 uA", "sourced into the cell from VDD"),
    ("IB", "k x 50 uA", "sunk from the cell to VSS, 0 to 100 uA"),
)


class DatasheetError(ValueError):
    """An input the datasheet refuses; the message names the file and line."""


@dataclasses.dataclass(frozen=True)
class Row:
    """A [[spec]] row of the sign-off configuration."""

    name: str
    figure: str
    cell: str
    unit: str
    about: str
    corners: tuple[str, ...]
    at: tuple[tuple[str, tuple], ...]
    samples: int
    stretch: bool
    statistic: str = ""

    @property
    def bench(self) -> str:
        return self.figure.rpartition(".")[0]

    @property
    def quantity(self) -> str:
        return self.figure.rpartition(".")[2]

    @property
    def label(self) -> str:
        return (self.about or self.name).replace("|", r"\|")


@dataclasses.dataclass(frozen=True)
class Config:
    corners: tuple[str, ...]
    typical: str
    rows: tuple[Row, ...]

    def corners_of(self, row: Row) -> tuple[str, ...]:
        if row.corners:
            return row.corners
        return (self.typical,) if row.samples else self.corners


@dataclasses.dataclass(frozen=True)
class Line:
    """A line of spec/table.md."""

    label: str
    limit: str
    worst: str
    unit: str
    where: str
    least: str
    greatest: str
    status: str
    number: int


@dataclasses.dataclass(frozen=True)
class Value:
    """A line of spec/values.csv."""

    row: str
    where: str
    text: str
    number: float
    unit: str
    netlist: str
    corner: str
    changes: tuple[tuple[str, object], ...]
    statistic: str
    line: int

    @property
    def point(self) -> tuple[str, tuple]:
        return self.corner, self.changes


@dataclasses.dataclass(frozen=True)
class Figure:
    """What the datasheet shows at one corner and point of a row."""

    corner: str
    changes: tuple[tuple[str, object], ...]
    least: Value | None
    greatest: Value | None
    count: int
    statistic: str


@dataclasses.dataclass(frozen=True)
class Entry:
    row: Row
    line: Line | None
    figures: tuple[Figure, ...]
    netlists: tuple[str, ...]
    run: int = 0


def progress(text: str) -> None:
    print(f"datasheet: {text}", file=sys.stderr, flush=True)


def condition(value: object) -> object:
    """An at value as a float where it is a number, so that 1, 1.0 and "1" agree."""
    if isinstance(value, bool):
        return str(value).lower()
    if isinstance(value, (int, float)):
        return float(value)
    text = str(value)
    return float(text) if NUMBER.fullmatch(text) else text


def shown(value: object) -> str:
    return f"{value:g}" if isinstance(value, float) else str(value)


# Read the configuration

def read_toml(path: Path, root: Path, parents: tuple[Path, ...] = ()) -> tuple[list[dict], list[dict]]:
    """Corners and rows of a configuration and its includes, limits files first as signoff merges them."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing configuration")
    if path.resolve() in parents:
        raise DatasheetError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: not a readable TOML file: {error}") from None

    included = data.get("include", [])
    included = [included] if isinstance(included, str) else included
    if not isinstance(included, list) or not all(isinstance(item, str) for item in included):
        raise DatasheetError(f"{path}: include must be a path or a list of paths")
    parts = [(name, read_toml(root / name, root, (*parents, path.resolve()))) for name in included]
    parts.sort(key=lambda part: not part[0].endswith(".limits.toml"))

    corners: list[dict] = []
    rows: list[dict] = []
    for _, (more_corners, more_rows) in parts:
        corners += more_corners
        rows += more_rows
    for key, store in (("corner", corners), ("spec", rows)):
        entries = data.get(key, [])
        if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
            raise DatasheetError(f"{path}: {key} must be an array of tables ([[{key}]])")
        store += entries
    return corners, rows


def load_config(path: Path, root: Path | None = None) -> Config:
    """Corners and rows of the sign-off configuration; included paths are taken from the project's root."""
    root = Path.cwd() if root is None else root
    corner_entries, row_entries = read_toml(Path(path), root)

    # Merge the corners by name
    corners: dict[str, dict] = {}
    for entry in corner_entries:
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise DatasheetError(f"{path}: a [[corner]] has no name")
        corners.setdefault(name, entry)
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] in the configuration or its includes")
    typical = next((name for name, entry in corners.items()
                    if (entry.get("process"), entry.get("res", "typ"), entry.get("cap", "typ"),
                        entry.get("hbt", "typ")) == TYPICAL), next(iter(corners)))

    # Read the rows
    rows = []
    for entry in row_entries:
        name, figure = entry.get("name"), entry.get("figure", "")
        if not isinstance(name, str) or not name:
            raise DatasheetError(f"{path}: a [[spec]] row has no name")
        if not isinstance(figure, str) or not re.fullmatch(r"[^.\s]+\.[^.\s]+", figure):
            raise DatasheetError(f"{path}: row {name} has figure {figure!r}, not BENCH.NAME")
        at = entry.get("at", {})
        if not isinstance(at, dict):
            raise DatasheetError(f"{path}: row {name} has at = {at!r}, not a table")
        conditions = tuple((str(key).lower(), tuple(value if isinstance(value, list) else [value]))
                           for key, value in sorted(at.items()))
        unknown = [corner for corner in entry.get("corners", []) if corner not in corners]
        if unknown:
            raise DatasheetError(f"{path}: row {name} names corner {', '.join(unknown)}, which is not configured")
        rows.append(Row(name, figure, str(entry.get("cell", "")), str(entry.get("unit", "")),
                        str(entry.get("about", "")), tuple(entry.get("corners", [])), conditions,
                        int(entry.get("samples", 0)), bool(entry.get("stretch", False)),
                        str(entry.get("statistic", ""))))
    return Config(tuple(corners), typical, tuple(rows))


# Read the spec folder

def read_table(path: Path) -> list[Line]:
    if not path.is_file():
        raise DatasheetError(f"{path}: missing; signoff run and signoff sim write it beside values.csv")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 2 or lines[0].strip() != TABLE_HEADER or not re.fullmatch(r"(\|---)+\|", lines[1].strip()):
        raise DatasheetError(f"{path}: line 1 and 2 are not the header of signoff's specification table")
    found = []
    for number, text in enumerate(lines[2:], 3):
        text = text.strip()
        if not text:
            continue
        if not (text.startswith("| ") and text.endswith(" |")):
            raise DatasheetError(f"{path}:{number}: not a table line: {text[:60]!r}")
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", text[1:-1])]
        if len(cells) != TABLE_COLUMNS:
            raise DatasheetError(f"{path}:{number}: {len(cells)} columns, expected {TABLE_COLUMNS}")
        if not cells[0] or not cells[1] or not cells[7]:
            raise DatasheetError(f"{path}:{number}: row, limit or status is empty")
        found.append(Line(*cells, number))
    return found


def parse_where(where: str, path: Path, number: int) -> tuple[str, tuple[tuple[str, object], ...], str]:
    match = WHERE.fullmatch(where)
    if not match:
        raise DatasheetError(f"{path}:{number}: where {where!r} is not 'CORNER name=value ...'")
    changes = tuple((key.lower(), condition(value))
                    for key, value in (item.split("=", 1) for item in match["changes"].split()))
    return match["corner"], changes, match["statistic"] or ""


def read_values(path: Path) -> list[Value]:
    if not path.is_file():
        raise DatasheetError(f"{path}: missing; signoff run and signoff sim write it beside table.md")
    with open(path, newline="", errors="replace") as stream:
        records = list(csv.reader(stream))
    if not records or records[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: line 1 is not the header {','.join(VALUES_HEADER)}")
    found = []
    for number, record in enumerate(records[1:], 2):
        if not record:
            continue
        if len(record) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(record)} fields, expected {len(VALUES_HEADER)}")
        name, where, text, unit, netlist = record
        if not name:
            raise DatasheetError(f"{path}:{number}: no row name")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value {text!r} is not finite")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{path}:{number}: netlist {netlist!r} is none of {', '.join(NETLISTS)}")
        corner, changes, statistic = parse_where(where, path, number)
        found.append(Value(name, where, text, value, unit, netlist, corner, changes, statistic, number))
    return found


# Join the table, the values and the rows

def match_lines(config: Config, lines: list[Line], path: Path) -> dict[str, Line]:
    """Each table line belongs to the next configured row of its text, as signoff writes them in row order."""
    matched: dict[str, Line] = {}
    rows = list(config.rows)
    start = 0
    for line in lines:
        index = next((i for i in range(start, len(rows)) if rows[i].label == line.label), None)
        if index is None:
            raise DatasheetError(f"{path}:{line.number}: row {line.label[:60]!r} is not a row of the configuration, "
                                 "in its order")
        matched[rows[index].name] = line
        start = index + 1
    return matched


def check_agreement(row: Row, line: Line | None, values: list[Value], table: Path, path: Path) -> None:
    numbers = [value.number for value in values]
    if line is None:
        if values:
            raise DatasheetError(f"{path}:{values[0].line}: row {row.name} has values but no line in {table}")
        return
    if not values:
        if line.worst or line.least or line.greatest:
            raise DatasheetError(f"{table}:{line.number}: row {row.name} has figures but no values in {path}")
        return
    expected = (f"{min(numbers):.5g}", f"{max(numbers):.5g}")
    if (line.least, line.greatest) != expected:
        raise DatasheetError(f"{table}:{line.number}: row {row.name} reads least {line.least} and greatest "
                             f"{line.greatest}, but {path} holds {expected[0]} to {expected[1]}")
    for value in values:
        if value.unit != row.unit:
            raise DatasheetError(f"{path}:{value.line}: unit {value.unit!r}, the row {row.name} has {row.unit!r}")


def expected_points(config: Config, row: Row) -> list[tuple[str, tuple]]:
    grid: list[tuple] = [()]
    for key, choices in row.at:
        grid = [(*done, (key, condition(choice))) for done in grid for choice in choices]
    return [(corner, changes) for corner in config.corners_of(row) for changes in grid]


def figures_of(config: Config, row: Row, values: list[Value], path: Path) -> tuple[Figure, ...]:
    """Least and greatest at every point the row asks for and every point the run made."""
    for value in values:
        if value.corner not in config.corners:
            raise DatasheetError(f"{path}:{value.line}: corner {value.corner!r} is not configured")
    points = list(dict.fromkeys(expected_points(config, row) + [value.point for value in values]))

    # Sort by corner, then by each condition as the row lists it
    def order(point):
        corner, changes = point
        keys = []
        for key, value in changes:
            choices = [condition(choice) for choice in dict(row.at).get(key, ())]
            keys.append((choices.index(value), "") if value in choices else (len(choices), str(value)))
        return config.corners.index(corner), keys

    found = []
    for point in sorted(points, key=order):
        here = [value for value in values if value.point == point]
        least = min(here, key=lambda value: value.number, default=None)
        greatest = max(here, key=lambda value: value.number, default=None)
        statistic = next((value.statistic for value in here if value.statistic), "")
        found.append(Figure(point[0], point[1], least, greatest, len(here), statistic))
    return tuple(found)


def collect(config: Config, folder: Path, cells: Sequence[str] = CELLS) -> list[Entry]:
    table, csv_path = Path(folder) / "table.md", Path(folder) / "values.csv"
    lines = read_table(table)
    values = read_values(csv_path)
    progress(f"read {len(lines)} rows from {table} and {len(values)} values from {csv_path}")

    # Refuse a value of a row that is not configured
    known = {row.name for row in config.rows}
    for value in values:
        if value.row not in known:
            raise DatasheetError(f"{csv_path}:{value.line}: row {value.row!r} is not a row of the configuration")

    matched = match_lines(config, lines, table)
    entries = []
    for row in config.rows:
        mine = [value for value in values if value.row == row.name]
        check_agreement(row, matched.get(row.name), mine, table, csv_path)
        if row.cell not in cells:
            continue
        netlists = tuple(dict.fromkeys(value.netlist for value in mine))
        entries.append(Entry(row, matched.get(row.name), figures_of(config, row, mine, csv_path), netlists))
    if not entries:
        raise DatasheetError(f"the configuration has no row of cell {', '.join(cells)}")
    return entries


# Write the page

def table(title: str, header: Sequence[str], body: Sequence[Sequence[str]]) -> list[str]:
    text = [f".. list-table:: {title}".rstrip(), "   :header-rows: 1", ""]
    for cells in [header, *body]:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" for cell in cells[1:]]
    return text + [""]


def read_page(path: Path, row: str) -> list[dict[str, str]]:
    """The list-table under one row's heading of a written datasheet, one dict a line, keyed by the header."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    title = f"Row {escape(row)}"
    try:
        start = next(index for index, line in enumerate(lines[:-1])
                     if line == title and lines[index + 1] == "^" * len(title))
    except StopIteration:
        raise DatasheetError(f"{path}: no section for row {row}") from None
    cells: list[list[str]] = []
    for line in lines[start + 2:]:
        if line.startswith("Row ") or line.startswith("Bench "):
            break
        if line.startswith("   * - "):
            cells.append([line[7:]])
        elif line.startswith("     - ") and cells:
            cells[-1].append(line[7:])
    if len(cells) < 2 or any(len(found) != len(cells[0]) for found in cells):
        raise DatasheetError(f"{path}: row {row} has no table or a line of the wrong length")
    return [dict(zip(cells[0], found)) for found in cells[1:]]


WORST = re.compile(r"The worst value is (?P<value>.+?) at (?P<where>.+?)\.(?: |$)")


def read_worst(path: Path, row: str) -> tuple[str, str] | None:
    """The worst value and its place that a written datasheet gives for one row, or None where its run had none."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    title = f"Row {escape(row)}"
    for index, line in enumerate(lines[:-3]):
        if line == title and lines[index + 1] == "^" * len(title):
            found = WORST.search(lines[index + 3])
            return (found.group("value"), found.group("where")) if found else None
    raise DatasheetError(f"{path}: no section for row {row}")


def comparison(entries: list[Entry], page: Path, label: str, runs: int = 1) -> list[str]:
    """Each row's worst value on the earlier page beside this run's."""
    body = []
    for entry in entries:
        earlier = read_worst(page, entry.row.name)
        line = entry.line
        now = f"{escape(line.worst)} at {escape(line.where)}" if line and line.worst else NOT_RUN
        unit = f" {entry.row.unit}" if entry.row.unit else ""
        body.append((escape(entry.row.name), f"{earlier[0]} at {earlier[1]}" if earlier else NOT_RUN,
                     now.replace(" at ", f"{unit} at ", 1) if line and line.worst else now))
    now = "this run's" if runs == 1 else "this page's, from the run that the row names below"
    return [f"The first column is the worst value on {label}, read from that page; the second is {now}.",
            "", *table("", ("row", "before", "this run"), body)]


def heading(text: str, mark: str) -> list[str]:
    return [text, mark * len(text), ""]


def description() -> list[str]:
    cell = Eccii()
    return [
        "The ECCII is an electronically controlled second-generation current conveyor at 3.3 V. Y is a "
        "high-impedance input, X follows Y at low impedance, and Z delivers i_z = k i_x with k = I_B / I_A, "
        "where I_A = IA1 + IA2 and currents flow into the terminals. Two cells are generated by "
        "``sanlyx.blocks.eccii``: eccii (polarity +1, i_z = +k i_x) and eccii_minus (polarity -1, "
        "i_z = -k i_x). They differ only in which collector of the gain cell drives which output mirror.",
        "",
        "The cell has four parts.",
        "",
        "#. The follower is a two-stage Miller-compensated amplifier in unity feedback from Y to X. "
        "Complementary sg13_hv input pairs (hv_npair and hv_ppair) are summed in folded cascodes, because a "
        "single-type pair does not cover the required terminal range at the slow and cold corner. The "
        "class-AB output stage drives X through regulated cascodes, and each Miller capacitor has a MOS "
        "nulling resistor in series.",
        f"#. The copies are one unit of each of the {cell.copy_units}-unit output devices, with their drains "
        "held at the same reference voltage as the output devices, so that they track i_x while X swings. "
        f"They add i_x / {cell.copy_units} to the gain cell's diode at IA2, and a loop that holds the sink "
        "under both diodes at 2 x IA1 takes the same current from the other diode. Each diode therefore "
        f"carries 25 uA plus or minus i_x / {cell.copy_units}.",
        f"#. The gain cell is a translinear npn13G2 Gilbert cell on {cell.quad}, with {cell.quad_units} "
        "separate units per device in a common-centroid pattern. Its output pair has the tail I_B, so that "
        "I1 - I2 = (I_B / I_A) i_x / 2 for abs(i_x) < 2 I_A. The output collectors are cascoded, with the "
        "cascode gate biased through an npn13G2 replica of the diodes, to hold every collector-emitter "
        "voltage below 1.5 V. Output device D takes its base current from the diode at IA2, so a replica "
        f"of D with {cell.replica_units} units, fed a copy of D's collector current at D's current density, "
        f"supplies its own base current {cell.quad_units // cell.replica_units} times over into IA2 in its "
        "place; without it the Z offset grew as I_B squared over beta.",
        "#. The output stage consists of 1:2 mirrors with regulated cascodes in the low-voltage form, "
        "in which a servo amplifier holds each output mirror device's drain at its input device's, about "
        "0.2 V from the rail, with the mirror devices in moderate inversion. One collector current is "
        "mirrored 1:2 into Z and the other through a 1:1 PMOS and a 1:2 NMOS mirror out of Z, so that "
        "i_z = 2 I1 - 2 I2. An NMOS with its gate at VDD sits between Z and the NMOS output cascode and takes "
        "the drop when Z is high, where the cascode's impact ionisation would otherwise lower r_z.",
        "",
        "When IF is off, switches tie the follower's output gates, the Z mirrors' gates, every bias line and "
        "both input-pair tails to the rails that turn them off, because these nodes would otherwise be held "
        "only by leakage. The bias block switches IA1, IA2, IB and IF off together for code 0, so that the "
        "slice draws no current. Keep abs(i_x) below 2 I_A, the range of the gain cell.",
        "",
    ]


def ports() -> list[str]:
    missing = [port for port in PORTS if port not in PORT_TABLE]
    if missing:
        raise DatasheetError(f"port {', '.join(missing)} of the ECCII generator has no description")
    body = [(port, *PORT_TABLE[port]) for port in PORTS]
    return table("", ("port", "direction", "meaning"), body)


def operating_point() -> list[str]:
    return [
        "Every bias current arrives from the bias block in the polarity in which it is used. The "
        "testbenches set the currents below from ideal sources and take k from the .param kratio.",
        "",
        *table("", ("quantity", "value", "note"), OPERATING_POINT),
    ]


def value_cell(value: Value | None) -> str:
    return value.text if value else NOT_RUN


def escape(text: str) -> str:
    """Text from the inputs with the characters that reStructuredText would read as markup escaped."""
    text = re.sub(r"([\\|*`])", r"\\\1", text.replace(r"\|", "|"))
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def entry_text(entry: Entry, runs: int = 1) -> list[str]:
    row, line = entry.row, entry.line
    keys = list(dict.fromkeys([key for key, _ in row.at] +
                              [key for figure in entry.figures for key, _ in figure.changes]))
    unit = f" {row.unit}" if row.unit else ""

    # Describe the row
    text = [f"The figure is {escape(row.quantity)} of bench {escape(row.bench)}."]
    if line:
        limit = "It has no limit" if line.limit == "no limit" else f"Its limit is {escape(line.limit)}{unit}"
        text.append(f"{limit}, and its status in this run is {escape(line.status)}.")
        if line.worst:
            text.append(f"The worst value is {escape(line.worst)}{unit} at {escape(line.where)}.")
    else:
        text.append(f"This run did not simulate it, so every figure reads {NOT_RUN}.")
    if entry.netlists:
        text.append("It was simulated on " + " and ".join(NETLISTS[name] for name in entry.netlists) + ".")
    if runs > 1:
        text.append(f"It comes from run {entry.run + 1}.")
    if row.samples and row.statistic:
        text.append(f"Each point gives the {escape(row.statistic)} of its {row.samples} mismatch samples.")
    elif row.samples:
        text.append(f"Each point gives the least and greatest of its {row.samples} mismatch samples.")

    # List every corner and point; a statistic is one value a point
    body = []
    for figure in entry.figures:
        changes = dict(figure.changes)
        count = figure.statistic or (str(figure.count) if figure.count else NOT_RUN)
        where = (figure.corner, *[escape(shown(changes[key])) if key in changes else "" for key in keys])
        if row.statistic:
            body.append((*where, value_cell(figure.least), escape(count)))
        else:
            body.append((*where, value_cell(figure.least), value_cell(figure.greatest), escape(count)))
    named = [escape(row.statistic)] if row.statistic else ["least", "greatest"]
    header = ("corner", *map(escape, keys), *[f"{name} ({row.unit})" if row.unit else name for name in named],
              "values")
    title = escape(row.about or row.name)
    return [*heading(f"Row {escape(row.name)}", "^"), " ".join(text), "", *table(title, header, body)]


@dataclasses.dataclass(frozen=True)
class Abstract:
    """Size and pin rectangles of a LEF macro, in um."""

    cell: str
    size: tuple[float, float]
    pins: tuple[tuple[str, str, tuple[float, float, float, float]], ...]


def read_lef(path: Path, cell: str, ports: Sequence[str] = PORTS) -> Abstract:
    """The size and each pin's first rectangle of one macro, which must hold every one of ports."""
    try:
        size, rectangles = lef.read(path)
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    except ValueError as error:
        raise DatasheetError(str(error)) from None
    pins = []
    for name, layer, box in rectangles:
        if name not in {pin for pin, _, _ in pins}:
            pins.append((name, layer, box))
    missing = [port for port in ports if port not in {name for name, _, _ in pins}]
    if missing:
        raise DatasheetError(f"{path}: no rectangle for pin {', '.join(missing)}")
    return Abstract(cell, size, tuple(pins))


def read_figures(path: Path, cells: Sequence[str]) -> dict[str, float]:
    """Area and wiring capacitance of each cell from signoff's report.json."""
    try:
        figures = json.loads(Path(path).read_text())["figures"]
    except (OSError, ValueError, KeyError, TypeError):
        raise DatasheetError(f"{path}: no figures of a sign-off run") from None
    wanted = [f"{cell}.{name}" for cell in cells for name in ("area_um2", "wiring_fF")]
    missing = [name for name in wanted if not isinstance(figures.get(name), (int, float))]
    if missing:
        raise DatasheetError(f"{path}: no figure {', '.join(missing)}")
    return {name: float(figures[name]) for name in wanted}


def edge(abstract: Abstract, box: tuple[float, float, float, float]) -> str:
    if box[1] <= 0.0:
        return "bottom"
    if box[3] >= abstract.size[1]:
        return "top"
    return "inside"


def layout(abstracts: Sequence[Abstract], figures: dict[str, float]) -> list[str]:
    text = [
        "Each cell is one column of fixed width, so that eight of them sit side by side in signal order. Y, X "
        "and Z leave on Metal5 at the bottom edge and the bias pins on Metal5 at the top, with VSS and VDD on "
        "the Metal2 bars over the left and right ring sides. The area and the wiring capacitance are signoff's "
        "figures of the run named below.",
        "",
    ]
    body = [(item.cell, f"{item.size[0]:.3f} x {item.size[1]:.3f}", f"{figures[f'{item.cell}.area_um2']:.0f}",
             f"{figures[f'{item.cell}.wiring_fF']:.0f}") for item in abstracts]
    text += table("", ("cell", "size (um)", "area (um2)", "wiring (fF)"), body)
    first = abstracts[0]
    rows = [(name, layer, f"{(box[0] + box[2]) / 2:.3f}", f"{box[2] - box[0]:.3f}", edge(first, box))
            for name, layer, box in sorted(first.pins, key=lambda pin: (PORTS.index(pin[0]), pin[2][0]))]
    text += ["", f"Pins of {first.cell}, x of each rectangle's centre from the cell's left edge:", ""]
    text += table("", ("pin", "layer", "x (um)", "width (um)", "edge"), rows)
    return text


def figures_section(entries: list[Entry], runs: Sequence[str], date: str,
                    earlier: tuple[Path, str] | None = None) -> list[str]:
    """The figures of every row, bench by bench, with the runs that made them."""
    text = heading("Figures", "-")
    if len(runs) == 1:
        text += [
            "Every figure below comes from one run, made on " + date + " with the command below. The values "
            f"are those of signoff's values.csv, and a corner or point that the configuration asks for but the "
            f"run did not make reads {NOT_RUN}. Only figures with a row in the sign-off configuration are listed.",
            "",
            "::",
            "",
            f"   {runs[0]}",
            "",
        ]
    else:
        text += [
            f"Every figure below comes from one of {len(runs)} runs, made on " + date + " with the commands "
            "below, and each row names its run. The values are those of signoff's values.csv, and a corner or "
            f"point that the configuration asks for but the run did not make reads {NOT_RUN}. Only figures with "
            "a row in a sign-off configuration are listed.",
            "",
        ]
        for number, command_line in enumerate(runs, 1):
            text += [f"Run {number}::", "", f"   {command_line}", ""]
    if earlier is not None:
        text += heading("Worst values against the earlier run", "~")
        text += comparison(entries, *earlier, len(runs))
        text.append("")
    for bench in dict.fromkeys(entry.row.bench for entry in entries):
        text += heading(f"Bench {bench}", "~")
        for entry in entries:
            if entry.row.bench == bench:
                text += entry_text(entry, len(runs))
    return text


def render(entries: list[Entry], run: str | Sequence[str], date: str, command: str,
           drawn: tuple[Sequence[Abstract], dict[str, float]] | None = None,
           earlier: tuple[Path, str] | None = None) -> str:
    runs = [run] if isinstance(run, str) else list(run)
    text = [f".. Generated by {command}. Rerun it after a sign-off run instead of editing this file.", ""]
    text += heading("ECCII", "=")
    text += description()
    text += heading("Ports", "-")
    text += ports()
    text += heading("Operating point", "-")
    text += operating_point()
    if drawn is not None:
        text += heading("Layout", "-")
        text += layout(*drawn)
    text += figures_section(entries, runs, date, earlier)
    return "\n".join(text).rstrip() + "\n"


def collect_runs(runs: Sequence[tuple[Path, Path, str]], cells: Sequence[str],
                 root: Path | None = None) -> list[Entry]:
    """The rows of the cells from each run, given as (spec folder, configuration, command), each with its run's
    number; a row judged in two runs is refused."""
    entries: list[Entry] = []
    seen: dict[str, Path] = {}
    for number, (spec, config, _) in enumerate(runs):
        for entry in collect(load_config(config, root), spec, cells):
            if entry.row.name in seen:
                raise DatasheetError(f"row {entry.row.name} is in both {seen[entry.row.name]} and {spec}")
            seen[entry.row.name] = spec
            entries.append(dataclasses.replace(entry, run=number))
    return entries


def write_page(out: Path, page: str, entries: list[Entry]) -> Path:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(page)
    measured = sum(1 for entry in entries for figure in entry.figures if figure.count)
    total = sum(len(entry.figures) for entry in entries)
    progress(f"wrote {out}: {len(entries)} rows, {measured} of {total} points measured")
    return out


def write(spec: Path, config: Path, run: str, date: str, out: Path, command: str,
          cells: Sequence[str] = CELLS, root: Path | None = None, lef: Path | None = None,
          report: Path | None = None, earlier: tuple[Path, str] | None = None,
          more: Sequence[tuple[Path, Path, str]] = ()) -> Path:
    """Write the page from one run, or from several given as (spec folder, configuration, command) in more."""
    entries = collect_runs([(spec, config, run), *more], cells, root)

    drawn = None
    if lef is not None:
        abstracts = [read_lef(Path(lef) / f"{cell}.lef", cell) for cell in cells]
        drawn = (abstracts, read_figures(report or Path(spec).parent / "report.json", cells))
    page = render(entries, [run, *[other_run for _, _, other_run in more]], date, command, drawn, earlier)
    return write_page(out, page, entries)


def valid_date(text: str) -> str:
    try:
        if not DATE.fullmatch(text):
            raise ValueError
        datetime.date.fromisoformat(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a date as YYYY-MM-DD") from None
    return text


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(
        prog=PROGRAM,
        description="Write the ECCII datasheet from the spec/table.md and spec/values.csv that signoff run "
                    "or signoff sim leaves. Exit code 0 when written, 2 when an input is refused.")
    parser.add_argument("--spec", required=True, type=Path, action="append",
                        help="folder holding table.md and values.csv; repeat it with --config and --run for "
                             "each further run")
    parser.add_argument("--config", type=Path, action="append",
                        help="sign-off configuration that names the rows, default signoff/sanlyx.toml")
    parser.add_argument("--run", required=True, action="append", help="the command that made the spec folder")
    parser.add_argument("--date", required=True, type=valid_date, help="the day of that run, YYYY-MM-DD")
    parser.add_argument("--out", type=Path, default=Path("doc/eccii.rst"), help="page to write")
    parser.add_argument("--cell", action="append", help="cells whose rows are listed, default eccii and eccii_minus")
    parser.add_argument("--lef", type=Path, help="folder of the cells' LEF, for the layout section")
    parser.add_argument("--report", type=Path, help="signoff's report.json, default beside the spec folder")
    parser.add_argument("--earlier", type=Path, help="a page written from an earlier run, whose worst values are "
                        "listed beside this run's")
    parser.add_argument("--earlier-label", default="the earlier page", help="what that run was, for the page")
    args = parser.parse_args(argv)
    configs = args.config or [Path("signoff/sanlyx.toml")]
    if not len(args.spec) == len(configs) == len(args.run):
        parser.error(f"{len(args.spec)} --spec, {len(configs)} --config and {len(args.run)} --run given; "
                     "each run needs one of each")
    if not all(run.strip() for run in args.run):
        parser.error("--run is empty")
    more = [(spec, config, run.strip()) for spec, config, run in zip(args.spec[1:], configs[1:], args.run[1:])]

    # Refuse a missing or garbled input with exit code 2
    try:
        write(args.spec[0], configs[0], args.run[0].strip(), args.date, args.out, f"{PROGRAM} {shlex.join(argv)}",
              tuple(args.cell or CELLS), lef=args.lef, report=args.report,
              earlier=(args.earlier, args.earlier_label) if args.earlier else None, more=more)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return REFUSED
    return 0


if __name__ == "__main__":
    sys.exit(main())

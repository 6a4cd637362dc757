#!/usr/bin/env python3
"""ECCII datasheet cases"""

from __future__ import annotations

import csv
import io
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
FOLDER = "datasheet"

LIMITS = """\
# Corners and rows for the datasheet tests, in the form of signoff/sanlyx.limits.toml
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
res = "typ"
cap = "typ"
hbt = "typ"
vdd = 3.3
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
res = "bcs"
cap = "bcs"
hbt = "wcs"
vdd = 3.3
temp = -40

[[corner]]
name = "fast_hot"
process = "ff"
res = "wcs"
cap = "wcs"
hbt = "bcs"
vdd = 3.3
temp = 125

[[spec]]
name = "lp_f0"
about = "LP f0, untrimmed, 150 kHz within 25 %"
figure = "lp_ac.f0_khz"
cell = "biquad"
unit = "kHz"
min = 112.5
max = 187.5

[[spec]]
name = "k_error"
about = "ECCII current gain over I_B / I_A, within 3 %"
figure = "k.k_over_nominal"
cell = "eccii"
min = 0.97
max = 1.03
at = {kratio = [0.5, 1.0], ydc = [0.0]}

[[spec]]
name = "k_error_mc"
about = "ECCII current gain over I_B / I_A under mismatch, Y at VCM"
figure = "k.k_over_nominal"
cell = "eccii"
min = 0.97
max = 1.03
samples = 3
at = {kratio = [1.0], ydc = [0.0]}

[[spec]]
name = "eccii_r_x"
about = "largest |v(x) / i_x| from 1 kHz to 500 kHz"
figure = "eccii_ac.r_x_ohm"
cell = "eccii"
unit = "ohm"
max = 100
corners = ["tt", "slow_cold"]
reason = "the test needs a row with its own corners"

[[spec]]
name = "eccii_tau"
about = "ECCII delay from the phase of i_z / i_x at 150 kHz"
figure = "eccii_ac.tau_ns"
cell = "eccii"
unit = "ns"
stretch = true
"""

CONFIG = """\
# Configuration for the datasheet tests; the project row follows the included rows
include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "k_unity_systematic"
about = "k at k = 1 within 0.5 %"
figure = "k.k_over_nominal"
cell = "eccii"
min = 0.995
max = 1.005
at = {kratio = 1.0, ydc = [-0.8, 0.0, 0.8]}

[[spec]]
name = "k_sigma_mc"
about = "sigma of k over 3 samples"
figure = "k.k_over_nominal"
cell = "eccii"
max = 0.01
samples = 3
statistic = "sigma"
at = {kratio = [1.0], ydc = [0.0]}
"""

# Rows as the tables list them: name, about, min, max, unit, stretch
ROWS = (
    ("lp_f0", "LP f0, untrimmed, 150 kHz within 25 %", 112.5, 187.5, "kHz", False),
    ("k_error", "ECCII current gain over I_B / I_A, within 3 %", 0.97, 1.03, "", False),
    ("k_error_mc", "ECCII current gain over I_B / I_A under mismatch, Y at VCM", 0.97, 1.03, "", False),
    ("eccii_r_x", "largest |v(x) / i_x| from 1 kHz to 500 kHz", None, 100, "ohm", False),
    ("eccii_tau", "ECCII delay from the phase of i_z / i_x at 150 kHz", None, None, "ns", True),
    ("k_unity_systematic", "k at k = 1 within 0.5 %", 0.995, 1.005, "", False),
    ("k_sigma_mc", "sigma of k over 3 samples", None, 0.01, "", False),
)

# Values as signoff's values.csv lists them, by row
GOOD = {
    "k_error": [("tt kratio=0.5 ydc=0.0", "0.9912"), ("tt kratio=1.0 ydc=0.0", "0.996432"),
                ("slow_cold kratio=1.0 ydc=0.0", "0.9931"), ("fast_hot kratio=0.5 ydc=0.0", "1.0004")],
    "k_error_mc": [("tt kratio=1.0 ydc=0.0 sample 1", "0.9962"), ("tt kratio=1.0 ydc=0.0 sample 2", "0.9981"),
                   ("tt kratio=1.0 ydc=0.0 sample 3", "0.9947")],
    "eccii_tau": [("tt", "14.2")],
    "k_unity_systematic": [("tt kratio=1.0 ydc=0.0", "0.996432")],
    "k_sigma_mc": [("tt kratio=1.0 ydc=0.0, sigma of 3 samples", "0.0017")],
}

# A run of bench k alone with --samples 0 chooses the rows of k without samples
BENCH_K = ("k_error", "k_unity_systematic")
BENCH_K_VALUES = {name: GOOD[name] for name in BENCH_K}

# The same two values at two corners and three samples, in either order
LOW_FIRST = {
    "k_error": [("tt kratio=1.0 ydc=0.0", "0.9871"), ("slow_cold kratio=1.0 ydc=0.0", "1.0123")],
    "k_error_mc": [("tt kratio=1.0 ydc=0.0 sample 1", "0.9903"), ("tt kratio=1.0 ydc=0.0 sample 2", "0.9958"),
                   ("tt kratio=1.0 ydc=0.0 sample 3", "1.0021")],
}
HIGH_FIRST = {
    "k_error": [("tt kratio=1.0 ydc=0.0", "1.0123"), ("slow_cold kratio=1.0 ydc=0.0", "0.9871")],
    "k_error_mc": [("tt kratio=1.0 ydc=0.0 sample 1", "1.0021"), ("tt kratio=1.0 ydc=0.0 sample 2", "0.9958"),
                   ("tt kratio=1.0 ydc=0.0 sample 3", "0.9903")],
}


def limits(low: float | None, high: float | None) -> str:
    words = [f"at {word} {bar:.7g}" for word, bar in (("least", low), ("most", high)) if bar is not None]
    return ", ".join(words) or "no limit"


def margin(value: float, low: float | None, high: float | None) -> float:
    return min([sign * (value - bar) for sign, bar in ((1, low), (-1, high)) if bar is not None], default=0)


def table_md(values: dict[str, list[tuple[str, str]]], names: tuple[str, ...] | None = None) -> str:
    """The table as signoff writes it, for every row or for the rows that a run of one bench chooses."""
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---" * 8 + "|"]
    for name, about, low, high, unit, stretch in ROWS:
        if names is not None and name not in names:
            continue
        found = [(float(text), where) for where, text in values.get(name, [])]
        if found:
            worst = min(found, key=lambda pair: margin(pair[0], low, high))
            numbers = [number for number, _ in found]
            word = "measured" if limits(low, high) == "no limit" else "met" if margin(worst[0], low, high) >= 0 else "missed"
            cells = [f"{worst[0]:.5g}", unit, worst[1], f"{min(numbers):.5g}", f"{max(numbers):.5g}",
                     word + " on the schematic"]
        else:
            cells = ["", unit, "", "", "", "not measured"]
        cells[-1] += " (stretch)" * stretch
        lines.append("| " + " | ".join([about.replace("|", r"\|"), limits(low, high), *cells]) + " |")
    return "\n".join(lines) + "\n"


def values_csv(values: dict[str, list[tuple[str, str]]]) -> str:
    stream = io.StringIO(newline="")
    writer = csv.writer(stream)
    writer.writerow(["row", "where", "value", "unit", "netlist"])
    units = {row[0]: row[4] for row in ROWS}
    for name, _, *_ in ROWS:
        writer.writerows([name, where, text, units[name], "schematic"] for where, text in values.get(name, []))
    return stream.getvalue()


def replace(text: str, old: str, new: str) -> str:
    assert old in text, old
    return text.replace(old, new, 1)


def cases() -> dict[str, dict[str, str | None]]:
    """Each case as its table.md and values.csv text; None leaves the file out."""
    table, values = table_md(GOOD), values_csv(GOOD)
    return {
        "good": {"table.md": table, "values.csv": values},
        "low_first": {"table.md": table_md(LOW_FIRST), "values.csv": values_csv(LOW_FIRST)},
        "high_first": {"table.md": table_md(HIGH_FIRST), "values.csv": values_csv(HIGH_FIRST)},
        "bench_k": {"table.md": table_md(BENCH_K_VALUES, BENCH_K), "values.csv": values_csv(BENCH_K_VALUES)},
        "missing_values": {"table.md": table, "values.csv": None},
        "missing_table": {"table.md": None, "values.csv": values},
        "empty_values": {"table.md": table, "values.csv": ""},
        "garbled_value": {"table.md": table, "values.csv": replace(values, ",0.9931,", ",0.99x1,")},
        "garbled_fields": {"table.md": table, "values.csv": replace(values, ",0.9931,,", ",0.9931,")},
        "garbled_where": {"table.md": table, "values.csv": replace(values, "slow_cold kratio=1.0 ydc=0.0",
                                                                     "slow_cold kratio ydc")},
        "garbled_header": {"table.md": table, "values.csv": replace(values, "row,where,value", "row,value,where")},
        "garbled_table": {"table.md": replace(table, "| 0.9912 |  | tt", "| 0.9912 | tt"), "values.csv": values},
        "unknown_row": {"table.md": table, "values.csv": replace(values, "k_error,slow_cold", "k_error_old,slow_cold")},
        "unknown_corner": {"table.md": table, "values.csv": replace(values, "slow_cold kratio=1.0", "cold kratio=1.0")},
        "disagreeing": {"table.md": replace(table, "| 0.9912 | 1.0004 |", "| 0.9913 | 1.0004 |"), "values.csv": values},
    }


def main(folder: Path = HERE) -> list[Path]:
    base = folder / FOLDER
    if base.exists():
        shutil.rmtree(base)
    base.mkdir(parents=True)
    written = []

    # Write the configuration
    for name, text in (("limits.toml", LIMITS), ("config.toml", CONFIG)):
        path = base / name
        path.write_text(text)
        written.append(path)

    # Write each spec folder
    for case, files in cases().items():
        (base / case).mkdir()
        for name, text in files.items():
            if text is None:
                continue
            path = base / case / name
            path.write_bytes(text.encode())
            written.append(path)
    for path in written:
        print(f"wrote {path} ({path.stat().st_size} bytes)")
    return written


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else HERE)

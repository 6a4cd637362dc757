#!/usr/bin/env python3
"""ECCII mismatch by device group"""

from __future__ import annotations

import argparse
import datetime
import importlib.util
import json
import math
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from sanlyx.analysis import gain_cell  # noqa: E402
from sanlyx.blocks.eccii import GAIN_QUAD_UNITS  # noqa: E402

_spec = importlib.util.spec_from_file_location("gain_cell_study", ROOT / "benches" / "gain_cell_study.py")
study = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(study)

NAMES = ("hd2_signed_pct", "z_offset_ua")

# Instances of the ECCII that are cells of the project, and the netlists that hold their devices
OWN = {"XQUAD": "gain_quad", "XNPAIR": "hv_npair", "XPPAIR": "hv_ppair"}

# Device groups of the ECCII netlist, by instance name; every instance must fall in exactly one
GROUPS: dict[str, tuple[str, str]] = {
    "quad": ("gain quad", r"XQUAD"),
    "sink": ("diode sink, IA1 to twice IA1", r"XMS(I|O1|O2)"),
    "copy": ("copies of the output devices and their drain regulators", r"X(MNCP|MPCP|MNCPC|MPCPC|MCN.*|MCP.*)"),
    "output": ("follower output devices and their drain regulators", r"X(MNO|MPO|MNOC|MPOC|MON.*|MOP.*)"),
    "class_ab": ("class-AB control", r"X(MPAB|MNAB|MBAB.*)"),
    "input": ("follower input pairs, tails and folded cascodes", r"X(NPAIR|PPAIR|MNT|MPT|MP5|MP6|MP7|MP8|MN9|MN10|MN11|MN12)"),
    "z_mirror": ("1:2 output mirrors, their servos and cascode bias", r"X(MPZ.*|MPN.*|MNZ.*|MRA.*|MRB.*|MBPM.*|MBNM.*)"),
    "feed": ("diode A's feed loop and the collector cascodes", r"X(MLT|MLE|MLR|MLED|MLRD|MF|MK3|MK4|MBGC.*|QGC|MBGE)"),
    "replica": ("base-current replica", r"X(MCC.*|QCR.*|MCB.*|MCO.*)"),
    "bias": ("bias units, references and Miller branch",
             r"X(MBF|MBP|MBPD|MBN2.|MBP2.|MBRN.|MBRP.|CCN|MRZN|CCP|MRZP)"),
    "disable": ("code-0 switches", r"X(MEN.*|MD.*)"),
}


def log(message: str) -> None:
    print(f"mismatch_groups: {message}", flush=True)


def instances(text: str) -> list[str]:
    """Instance names of a netlist's subcircuit body; continuation lines are refused."""
    names = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            raise ValueError(f"line {number}: continuation lines are not handled")
        if line[:1].upper() == "X":
            names.append(line.split()[0])
    if not names:
        raise ValueError("no instances in the netlist")
    return names


def assign(names: list[str], groups: dict[str, tuple[str, str]] = GROUPS) -> dict[str, str]:
    """The group of every instance; an instance in no group or in two fails."""
    found: dict[str, str] = {}
    for name in names:
        owners = [group for group, (_, pattern) in groups.items() if re.fullmatch(pattern, name)]
        if len(owners) != 1:
            where = ", ".join(owners) if owners else "no group"
            raise ValueError(f"{name} falls in {where}; every instance must fall in exactly one group")
        found[name] = owners[0]
    return found


def switch_off(text: str, keep: set[str]) -> str:
    """Append mm_ok=0 to every kit instance not named in keep; the project's own cells are left as they are."""
    lines = []
    for line in text.splitlines():
        name = line.split()[0] if line.strip() else ""
        if name[:1].upper() == "X" and name not in OWN and name not in keep:
            line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def switch_off_cell(text: str) -> str:
    """Append mm_ok=0 to every instance of one of the project's own cells."""
    instances(text)
    return switch_off(text, set())


def build(base: Path, folder: Path, group: str | None, membership: dict[str, str]) -> None:
    """A copy of the base project with mismatch left on in one group only, or everywhere for None."""
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(base, folder, ignore=shutil.ignore_patterns("study", "retry", "*.log"))
    if group is None:
        return
    keep = {name for name, owner in membership.items() if owner == group}
    eccii = folder / "cells" / "eccii.spice"
    eccii.write_text(switch_off(eccii.read_text(), keep))
    for instance, cell in OWN.items():
        if instance not in keep:
            path = folder / "cells" / f"{cell}.spice"
            path.write_text(switch_off_cell(path.read_text()))


def root_sum_square(values: list[float]) -> float:
    if not values:
        raise ValueError("no values")
    return math.sqrt(sum(value * value for value in values))


def write_doc(path: Path, summary: dict) -> None:
    rows = []
    for group, record in summary["groups"].items():
        about = GROUPS[group][0] if group in GROUPS else "every device"
        rows.append([group, about, f"{record['hd2_sigma']:.4f}", f"{record['offset_sigma']:.3f}",
                     str(record["samples"])])
    parts = [record for group, record in summary["groups"].items() if group != "all"]
    hd2_sum = root_sum_square([record["hd2_sigma"] for record in parts])
    offset_sum = root_sum_square([record["offset_sigma"] for record in parts])
    rows.append(["root sum of squares", "of the groups above", f"{hd2_sum:.4f}", f"{offset_sum:.3f}", ""])
    table = study.table(["group", "devices", "HD2 sigma (%)", "Z offset sigma (uA)", "samples"], rows)
    retried = summary.get("retried") or {}
    retried_text = ""
    if retried:
        retried_text = ("The operating point of these samples did not converge in the first run, and they were run "
                        "again with .option rshunt = 1e12 ohm and the same seed: "
                        + "; ".join(f"{group} {', '.join(map(str, numbers))}" for group, numbers in retried.items())
                        + ".\n")
    text = f""".. Generated by benches/mismatch_groups.py (make mismatch-groups); edit the script, not this file

ECCII mismatch by device group
==============================

The gain-cell testbench (benches/gain_cell.spice, DC form at tt, k = 1, i_x = 25 uA peak) is run over
the same fixed seeds once with every device's mismatch drawn and once per device group with the mismatch
of every other device switched off (mm_ok = 0 on its instance). The groups split the ECCII+ netlist, so
every instance falls in exactly one. The sigma of the signed HD2 and of the Z offset at i_x = 0 then
shows where each figure comes from. Because the groups are independent, their root sum of squares
should come close to the figure with every device drawn.

{table}
{retried_text}
The quad's count is {summary['units']} units per device. The figures come from
``python3 benches/mismatch_groups.py {summary['arguments']}`` on {summary['date']}, with the generator at
{summary['state']}.
"""
    path.write_text(text)
    log(f"wrote {path}")


def main() -> int:
    parser = argparse.ArgumentParser(description="sigma of the ECCII's HD2 and Z offset per device group")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=3, choices=range(1, 9))
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "mismatch_groups")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "mismatch_groups.rst")
    arguments = parser.parse_args()

    # Write the netlists once and split them into groups
    state = study.tree_state(None)
    base = arguments.output / "base"
    study.prepare(GAIN_QUAD_UNITS, base, ROOT / "src")
    membership = assign(instances((base / "cells" / "eccii.spice").read_text()))
    log(f"{len(membership)} instances in {len(GROUPS)} groups, generator {state}")

    # Run every device drawn, then each group alone
    summary: dict = {"units": GAIN_QUAD_UNITS, "state": state, "date": datetime.date.today().isoformat(),
                     "arguments": " ".join(sys.argv[1:]), "groups": {}, "retried": {}}
    for group in ["all", *GROUPS]:
        folder = arguments.output / group
        build(base, folder, None if group == "all" else group, membership)
        study.simulate(folder, "gain_cell", arguments.samples, arguments.jobs, "study")
        retried = study.retry(folder, NAMES)
        if retried:
            summary["retried"][group] = retried
        samples = study.sample_figures(folder / "study", "gain_cell", NAMES)
        if len(samples) != arguments.samples:
            raise RuntimeError(f"{group}: {len(samples)} of {arguments.samples} samples ran")
        hd2 = gain_cell.spread([values["hd2_signed_pct"] for values in samples.values()])
        offset = gain_cell.spread([values["z_offset_ua"] for values in samples.values()])
        summary["groups"][group] = {"hd2_sigma": hd2.sigma, "offset_sigma": offset.sigma, "samples": len(samples)}
        log(f"{group}: HD2 sigma {hd2.sigma:.4f} %, Z offset sigma {offset.sigma:.3f} uA")

    (arguments.output / "summary.json").write_text(json.dumps(summary, indent=1))
    write_doc(arguments.doc, summary)
    return 0


if __name__ == "__main__":
    sys.exit(main())

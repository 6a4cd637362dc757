#!/usr/bin/env python3
"""Gain-cell unit-count study"""

from __future__ import annotations

import argparse
import csv
import dataclasses
import datetime
import hashlib
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from sanlyx import ngspice  # noqa: E402
from sanlyx.analysis import gain_cell  # noqa: E402
from sanlyx.blocks.eccii import Eccii, quad_cell  # noqa: E402
from sanlyx.primitives.hbt_quad import HbtQuad  # noqa: E402

GENERATOR = ROOT / "src" / "sanlyx" / "blocks" / "eccii.py"
DECKS = ("gain_cell.spice", "eccii_hd2.spice")
PAIRS = ("hv_npair", "hv_ppair")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
X_FULL_SCALE = 0.25
RSHUNT = "1e12"
QUAD_OFF = "gain_cell_quad_off.txt"
SHOWN = 5
TIME_LIMIT_SECONDS = 4 * 3600

CONFIG = '''# Gain-cell study at {units} units per quad device, written by benches/gain_cell_study.py
include = "signoff/sanlyx.limits.toml"

[[cell]]
name = "eccii"
schematic = "cells/eccii.spice"
layout = ""
lef = []

[[cell]]
name = "{quad}"
schematic = "cells/{quad}.spice"
layout = ""
lef = []
{pairs}
[[bench]]
name = "gain_cell"
deck = "benches/gain_cell.spice"
post = "python3 -m sanlyx.analysis.gain_cell --file gain_cell.txt"
minutes = 10

[[bench]]
name = "eccii_hd2"
deck = "benches/eccii_hd2.spice"
post = "python3 -m sanlyx.analysis.fft --file eccii_hd2.txt --fundamental 15e3 --points 512"
minutes = 20

[[spec]]
name = "gain_cell_hd2"
about = "HD2 of i_z from the DC sweep, without mismatch"
figure = "gain_cell.hd2_pct"
cell = "eccii"
unit = "%"
max = 0.1

[[spec]]
name = "gain_cell_hd2_mc"
about = "HD2 of i_z from the DC sweep, signed, sigma over samples"
figure = "gain_cell.hd2_signed_pct"
cell = "eccii"
unit = "%"
max = 0.15
samples = 30
statistic = "sigma"

[[spec]]
name = "gain_cell_z_offset_mc"
about = "Z offset at i_x = 0, sigma over samples"
figure = "gain_cell.z_offset_ua"
cell = "eccii"
unit = "uA"
max = 1.1
samples = 30
statistic = "sigma"

[[spec]]
name = "eccii_hd2_mc"
about = "HD2 of i_z from the transient, magnitude"
figure = "eccii_hd2.hd2_pct"
cell = "eccii"
unit = "%"
max = 0.15
samples = 30
statistic = "sigma"
'''

PAIR_ENTRY = '''
[[cell]]
name = "{name}"
schematic = "cells/{name}.spice"
layout = ""
lef = []
'''


def log(message: str) -> None:
    print(f"gain_cell_study: {message}", flush=True)


GENERATE = """
import sys
from pathlib import Path
from sanlyx import library
from sanlyx.blocks.eccii import Eccii, nearest_divisor, quad_cell
from sanlyx.primitives.hbt_quad import HbtQuad
units, cells = int(sys.argv[1]), Path(sys.argv[2])
replica = nearest_divisor(units, Eccii.replica_units)
Eccii(name="eccii", quad_units=units, replica_units=replica).spice(cells)
HbtQuad(name=quad_cell(units), units=units, self_heating=False).spice(cells)
known = library.cells()
for name in sys.argv[3:]:
    known[name].spice(cells)
"""


def git(*arguments: str) -> str:
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def tree_state(commit: str | None) -> str:
    """The commit whose generators write the netlists, and whether the ECCII generator differs from it."""
    if commit:
        return f"commit {git('rev-parse', '--short', commit)} (generators taken from that commit)"
    changed = git("status", "--porcelain", "--", str(GENERATOR.relative_to(ROOT)))
    digest = hashlib.sha256(GENERATOR.read_bytes()).hexdigest()[:12]
    state = "changed in the working tree" if changed else "as committed"
    return f"commit {git('rev-parse', '--short', 'HEAD')}, src/sanlyx/blocks/eccii.py {state} (sha256 {digest})"


def source_tree(commit: str | None, output: Path) -> Path:
    """The src folder whose generators write the netlists: the working tree's, or a commit's unpacked."""
    if not commit:
        return ROOT / "src"
    target = output / f"source_{git('rev-parse', '--short', commit)}"
    if not (target / "src" / "sanlyx").is_dir():
        target.mkdir(parents=True, exist_ok=True)
        archive = subprocess.run(["git", "archive", commit, "src"], cwd=ROOT, capture_output=True, check=True)
        subprocess.run(["tar", "-x", "-C", str(target)], input=archive.stdout, check=True)
    return target / "src"


def prepare(units: int, folder: Path, source: Path) -> None:
    """A small project of its own for one count: the ECCII cells, the decks and a configuration."""
    cells = folder / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    (folder / "benches").mkdir(exist_ok=True)
    (folder / "signoff").mkdir(exist_ok=True)

    # Write the netlists from the generators of the chosen tree
    environment = dict(os.environ, PYTHONPATH=str(source))
    subprocess.run([sys.executable, "-c", GENERATE, str(units), str(cells), *PAIRS], env=environment, check=True)
    copy_decks(units, folder)


def copy_decks(units: int, folder: Path) -> None:
    """Copy the decks and the locked limits, and write the configuration."""
    quad = quad_cell(units)
    for deck in DECKS:
        shutil.copyfile(ROOT / "benches" / deck, folder / "benches" / deck)
    shutil.copyfile(ROOT / "signoff" / "sanlyx.limits.toml", folder / "signoff" / "sanlyx.limits.toml")
    pairs = "".join(PAIR_ENTRY.format(name=name) for name in PAIRS)
    (folder / "signoff" / "gain_cell.toml").write_text(CONFIG.format(units=units, quad=quad, pairs=pairs))


def finished(folder: Path, samples: int) -> bool:
    """Whether the count's Monte Carlo ran to its end with this many samples."""
    log_path = folder / "study.log"
    runs = folder / "study" / "spec" / "gain_cell"
    if not log_path.is_file() or "runs in study/spec" not in log_path.read_text(errors="replace"):
        return False
    return len(list(runs.glob("tt_sample_*"))) == samples


def retry(folder: Path, names: tuple[str, ...]) -> list[int]:
    """Run again, with rshunt, every sample of the DC form whose operating point failed; return their numbers.

    The seed option stays in the deck, so each sample draws the same mismatch."""
    failed = []
    for path in sorted((folder / "study" / "spec" / "gain_cell").glob("tt_sample_*")):
        found = figures(path)
        if all(name in found for name in names):
            continue
        number = int(path.name.rsplit("_", 1)[1])
        target = folder / "retry" / path.name
        failed.append(number)
        if all(name in figures(target) for name in names):
            continue
        target.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(path / "cells.spice", target / "cells.spice")
        deck = (path / "run.sp").read_text().splitlines(keepends=True)
        deck.insert(1, f".option rshunt={RSHUNT}\n")
        (target / "run.sp").write_text("".join(deck))
        log(f"{folder.name}: sample {number} gave no figures, running it again with rshunt = {RSHUNT} ohm")
        ngspice.run(target / "run.sp", target, timeout=1200)
        sweep = gain_cell.read_sweep(target / "gain_cell.txt")
        hd2 = gain_cell.hd2_pct(sweep)
        (target / "post.log").write_text(f"hd2_pct = {abs(hd2):.9g}\nhd2_signed_pct = {hd2:.9g}\n"
                                         f"z_offset_ua = {gain_cell.z_offset_ua(sweep):.9g}\n")
    return failed


def simulate(folder: Path, bench: str, samples: int, jobs: int, out: str) -> float:
    """Run signoff sim in the count's folder; return the wall time in seconds and log the CPU time."""
    command = ["signoff", "sim", "signoff/gain_cell.toml", bench, "--corner", "tt", "--schematic",
               "--samples", str(samples), "-j", str(jobs), "--out", out]
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"), OMP_NUM_THREADS="1")
    log(f"{folder.name}: {' '.join(command)}")
    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with (folder / f"{out}.log").open("w") as output:
        result = subprocess.run(command, cwd=folder, env=environment, stdout=output, stderr=subprocess.STDOUT,
                                timeout=TIME_LIMIT_SECONDS)
    seconds = time.monotonic() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    processor = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    log(f"{folder.name}: {bench} finished in {seconds:.0f} s wall, {processor:.0f} s CPU, "
        f"exit code {result.returncode}")
    if not (folder / out / "spec").is_dir():
        raise RuntimeError(f"{folder / out}: signoff sim left no spec folder, see {folder / out}.log")
    return seconds


def figures(folder: Path) -> dict[str, float]:
    """The 'name = number' lines of one run, from the deck's log and the post script's."""
    found: dict[str, float] = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                try:
                    found[match[1]] = float(match[2])
                except ValueError:
                    continue
    return found


def sample_figures(run: Path, bench: str, names: tuple[str, ...]) -> dict[int, dict[str, float]]:
    """Figures of every Monte Carlo sample of a bench, by sample number; a sample that lacks one fails."""
    folder = run / "spec" / bench
    pattern = re.compile(r"^tt_sample_(\d+)$")
    samples: dict[int, dict[str, float]] = {}
    for path in sorted(folder.glob("tt_sample_*")):
        match = pattern.match(path.name)
        if not match:
            continue
        found = figures(path)
        again = run.parent / "retry" / path.name
        if any(name not in found for name in names) and again.is_dir() and run.name == "study":
            found = figures(again)
        missing = [name for name in names if name not in found]
        if missing:
            raise ValueError(f"{path}: no {', '.join(missing)} in the run's logs")
        samples[int(match[1])] = {name: found[name] for name in names}
    if not samples:
        raise ValueError(f"{folder}: no sample runs")
    return samples


def nominal_figures(run: Path, bench: str, names: tuple[str, ...]) -> dict[str, float]:
    found = figures(run / "spec" / bench / "tt")
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{run}: the run without mismatch printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def quad_area_um2(units: int) -> tuple[float, float]:
    """Width and height of the quad's layout in um, from its bounding box."""
    _, cell = HbtQuad(name=quad_cell(units), units=units).build()
    box = cell.dbbox()
    return box.width(), box.height()


def hand_check(folder: Path, sample: int, units: int) -> dict[str, float]:
    """Run one Monte Carlo sample of the DC form again, printing the quad's unit areas as drawn."""
    source = folder / "study" / "spec" / "gain_cell" / f"tt_sample_{sample}"
    target = folder / "hand"
    target.mkdir(exist_ok=True)
    shutil.copyfile(source / "cells.spice", target / "cells.spice")
    deck = (source / "run.sp").read_text()
    if "\n.endc" not in deck:
        raise ValueError(f"{source / 'run.sp'}: no .endc to put the area read-out before")

    # Sum the drawn area factors of each device and print the sums
    numbers = " ".join(str(unit) for unit in range(1, units + 1))
    # The instance name ends in $unit, so the parameter suffix goes in a variable of its own
    lines = ["set area = .qnpn13g2[area]"]
    lines += [f"let area_{device} = 0" for device in "abcd"]
    lines.append(f"foreach unit {numbers}")
    lines += [f"let area_{device} = area_{device} + @q.xdut.xquad.xq{device}$unit$area" for device in "abcd"]
    lines.append("end")
    lines += [f'echo "area_{device} = $&area_{device}"' for device in "abcd"]

    # Set every quad unit back to area 1 and sweep again, so that the quad's own part can be split off
    lines.append(f"foreach unit {numbers}")
    lines += [f"alter @q.xdut.xquad.xq{device}$unit$area = 1" for device in "abcd"]
    lines.append("end")
    lines.append("dc vy -0.65 0.65 0.005")
    lines.append("let ix = -i(vsx)")
    lines.append("let iz = -i(vsz)")
    lines.append(f"wrdata {QUAD_OFF} ix iz")
    deck = deck.replace("\n.endc", "\n" + "\n".join(lines) + "\n.endc", 1)
    (target / "run.sp").write_text(deck)
    log(f"hand check: sample {sample} at {units} units in {target}")
    output = ngspice.run(target / "run.sp", target, timeout=600)

    # Read the areas and the sweep
    found: dict[str, float] = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match[1].startswith("area_"):
            found[match[1]] = float(match[2])
    missing = [f"area_{device}" for device in "abcd" if f"area_{device}" not in found]
    if missing:
        raise ValueError(f"{target}: ngspice printed no {', '.join(missing)}")
    sweep = gain_cell.read_sweep(target / "gain_cell.txt")
    quad_off = gain_cell.read_sweep(target / QUAD_OFF)
    result = {"sample": sample, "units": units, **found, "x": X_FULL_SCALE,
              "hd2_signed_pct": gain_cell.hd2_pct(sweep), "z_offset_ua": gain_cell.z_offset_ua(sweep),
              "hd2_quad_off_pct": gain_cell.hd2_pct(quad_off), "z_offset_quad_off_ua": gain_cell.z_offset_ua(quad_off)}
    # Refuse a run that did not draw the sample again exactly
    study = figures(source)["hd2_signed_pct"]
    if abs(result["hd2_signed_pct"] - study) > 1e-6:
        raise ValueError(f"{target}: HD2 {result['hd2_signed_pct']:.6f} % differs from the study's {study:.6f} % "
                         "for the same seed")
    log("hand check: " + ", ".join(f"{key} {value:.6g}" for key, value in result.items()))
    return result


def table(header: list[str], rows: list[list[str]]) -> str:
    """An RST grid table."""
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    def line(cells: list[str]) -> str:
        return "| " + " | ".join(cell.ljust(width) for cell, width in zip(cells, widths)) + " |"
    head = rule.replace("-", "=")
    return "\n".join([rule, line(header), head, *(line(row) + "\n" + rule for row in rows)]) + "\n"


def write_doc(summary: dict, path: Path) -> None:
    counts = [gain_cell.Count(int(units), gain_cell.Spread(record["hd2_mean"], record["hd2_sigma"],
                                                            record["samples_done"]),
                              gain_cell.Spread(record["offset_mean"], record["offset_sigma"], record["samples_done"]))
              for units, record in summary["counts"].items()]
    chosen = gain_cell.choose(counts)
    samples = min(count.hd2.samples for count in counts)
    requested = summary["samples"]
    records = {int(units): record for units, record in summary["counts"].items()}

    # Tabulate the results
    rows = []
    for units in sorted(records):
        record = records[units]
        count = next(count for count in counts if count.units == units)
        rows.append([str(units), f"{record['hd2_sigma']:.4f}", f"{record['hd2_mean']:+.4f}",
                     f"{record['offset_sigma']:.3f}", f"{record['offset_mean']:+.3f}",
                     f"{record['transient_seconds']:.0f}", f"{record['width_um'] * record['height_um']:.0f}",
                     "yes" if count.meets else "no"])
    results = table(["units per device", "HD2 sigma (%)", "HD2 mean (%)", "Z offset sigma (uA)",
                     "Z offset mean (uA)", "one transient (s)", "gain-quad area (um2)", "meets both"], rows)

    nominal = table(["units per device", "HD2 (%)", "Z offset (uA)", "samples", "study wall time (min)", "jobs"],
                    [[str(units), f"{records[units]['nominal_hd2']:.4f}", f"{records[units]['nominal_offset']:+.3f}",
                      str(records[units]["samples_done"]), f"{records[units]['study_seconds'] / 60:.0f}",
                      str(records[units]["jobs"])] for units in sorted(records)])

    # Name the samples that needed a second run
    again = [f"{', '.join(str(number) for number in sorted(records[units]['retried']))} at {units} units"
             for units in sorted(records) if records[units].get("retried")]
    retried = ""
    if again:
        retried = (f"The operating point of some samples did not converge in the first run. They were run again "
                   f"with .option rshunt = {RSHUNT} ohm and the same seed: sample {'; sample '.join(again)}.\n")

    # Split each sigma into the quad's part and the rest
    order = sorted(records)
    split_text = ""
    unreachable = []
    if len(order) >= 2:
        hd2_quad, hd2_rest = gain_cell.split(order, [records[units]["hd2_sigma"] for units in order])
        offset_quad, offset_rest = gain_cell.split(order, [records[units]["offset_sigma"] for units in order])
        split_text = (
            f"A fit of sigma^2 = a {gain_cell.DEFAULT_UNITS} / N + b over the counts separates the quad's part, "
            "which falls as the square root of the units N, from the rest, which does not. At "
            f"{gain_cell.DEFAULT_UNITS} units the quad's part is {hd2_quad:.4f} % of HD2 and {offset_quad:.3f} uA "
            f"of Z offset, and the rest is {hd2_rest:.4f} % and {offset_rest:.3f} uA. The architecture predicts "
            "0.1275 % and 1.02 uA for the quad alone.")
        needs = []
        for figure, quad, rest, limit in (("HD2", hd2_quad, hd2_rest, gain_cell.HD2_LIMIT_PCT),
                                          ("the Z offset", offset_quad, offset_rest, gain_cell.OFFSET_LIMIT_UA)):
            units = gain_cell.units_needed(quad, rest, limit)
            if units is None:
                unreachable.append(figure)
                needs.append(f"no count of quad units brings {figure} under its limit, because the rest alone "
                             "reaches it")
            else:
                needs.append(f"the fit puts {figure} at its limit from about {units:.0f} units per device")
        most = next(field for field in dataclasses.fields(Eccii) if field.name == "quad_units").metadata["range"].high
        default_units = gain_cell.DEFAULT_UNITS
        fitted = (f"The fit is a line through {len(order)} points, not through each: at {default_units} units it "
                  f"gives {math.hypot(hd2_quad, hd2_rest):.4f} % and {math.hypot(offset_quad, offset_rest):.3f} uA "
                  f"where the samples read {records[default_units]['hd2_sigma']:.4f} % and "
                  f"{records[default_units]['offset_sigma']:.3f} uA.") if default_units in records else ""
        split_text += (" With the rest as it is, " + ", and ".join(needs) + f". The generator allows at most "
                       f"{most:g} units per device. {fitted}\n")

    # Word the choice
    default = records[gain_cell.DEFAULT_UNITS]
    if chosen is None and unreachable:
        met = [figure for figure, sigma, limit in (("HD2", default["hd2_sigma"], gain_cell.HD2_LIMIT_PCT),
                                                   ("the Z offset", default["offset_sigma"],
                                                    gain_cell.OFFSET_LIMIT_UA)) if sigma < limit]
        limits = "its limit" if len(unreachable) == 1 else "their limits"
        choice = (f"No studied count meets both limits. By the split below, {' and '.join(unreachable)} can't be "
                  f"brought under {limits} by any count of quad units, because the part outside the quad reaches "
                  "the limit alone, so a larger count would cost area and simulation time without meeting it. ")
        if met:
            choice += f"At {gain_cell.DEFAULT_UNITS} units {' and '.join(met)} meets its limit. "
        choice += (f"gain_quad keeps {gain_cell.DEFAULT_UNITS} units per device, and the miss stays listed in "
                   "signoff/pending. The limits stay as they are.")
    elif chosen is None:
        choice = (f"No studied count at or above {gain_cell.DEFAULT_UNITS} units meets both limits, so "
                  f"{gain_cell.DEFAULT_UNITS} misses and the unit count must rise past every count studied. "
                  "The limits stay as they are.")
    elif chosen < gain_cell.DEFAULT_UNITS:
        choice = (f"The chosen count is {chosen} units per device, the least count studied that meets both "
                  f"limits, against the {gain_cell.DEFAULT_UNITS} that the architecture planned.")
    else:
        choice = (f"The chosen count is {chosen} units per device. No smaller count studied meets both limits.")
    if samples < requested or samples < 300:
        choice = (f"These figures are preliminary: each count ran {samples} samples, short of the 300 that the "
                  "requirement asks for, so they do not decide the count. " + choice)

    # Compare the two forms
    compare = ""
    if summary.get("compare"):
        compare_rows = [[str(row["sample"]), f"{row['dc_hd2']:.4f}", f"{row['transient_hd2']:.4f}",
                         f"{row['dc_hd2'] - row['transient_hd2']:+.4f}"] for row in summary["compare"]]
        compare = table(["sample", "HD2, DC form (%)", "HD2, transient (%)", "difference (% points)"],
                        compare_rows[:SHOWN])
        differences = [row["dc_hd2"] - row["transient_hd2"] for row in summary["compare"]]
        dc_spread = gain_cell.spread([row["dc_hd2"] for row in summary["compare"]])
        transient_spread = gain_cell.spread([row["transient_hd2"] for row in summary["compare"]])
        compare += (f"\nOver all {len(differences)} samples the two forms differ by "
                    f"{sum(differences) / len(differences):+.4f} % points on average and by "
                    f"{max(differences, key=abs):+.4f} % points at most. The sigma of the magnitude is "
                    f"{dc_spread.sigma:.4f} % in the DC form and {transient_spread.sigma:.4f} % in the transient.\n")

    hand = summary.get("hand")
    hand_text = ""
    if hand:
        delta = gain_cell.loop_error({device: [hand[f"area_{device}"]] for device in "abcd"})
        predicted = gain_cell.hand_hd2_pct(delta, hand["x"])
        quad_hd2 = hand["hd2_signed_pct"] - hand["hd2_quad_off_pct"]
        quad_offset = hand["z_offset_ua"] - hand["z_offset_quad_off_ua"]
        hand_text = (
            f"Sample {hand['sample']} at {hand['units']} units was run again with the area factor of every quad "
            "unit printed, and then once more with every quad unit set back to area 1, which leaves the "
            "mismatch of every other device in place. The difference of the two sweeps is the quad's own part. "
            "The sums of the drawn factors per device (A and B are the diodes, C shares its base with A and D "
            f"with B) give delta = ln(A_B A_C / (A_A A_D)) = {100 * delta:+.3f} %.\n\n"
            + table(["figure", "hand", "simulated quad part", "whole sample", "quad at area 1"],
                    [["HD2 (%), delta x / 4", f"{predicted:+.4f}", f"{quad_hd2:+.4f}",
                      f"{hand['hd2_signed_pct']:+.4f}", f"{hand['hd2_quad_off_pct']:+.4f}"],
                     ["Z offset (uA), I_B delta", f"{50 * delta:+.3f}", f"{quad_offset:+.3f}",
                      f"{hand['z_offset_ua']:+.3f}", f"{hand['z_offset_quad_off_ua']:+.3f}"]])
            + "\nThe quad's part follows delta x / 4 and I_B delta. The rest of the sample's HD2 comes from "
            "the mismatch of the other devices, which the quad's unit count does not reduce. "
            "tests/test_gain_cell.py holds these numbers (tests/cases/gain_cell_hand.txt) to the two "
            "formulas.\n")

    text = f""".. Generated by benches/gain_cell_study.py (make gain-cell); edit the script, not this file

Gain-cell unit count
====================

The ECCII's gain cell is a translinear npn13G2 quad (cell gain_quad), each device built from separate
Nx = 1 units. The kit draws a 10 % sigma area factor for every unit, so a device averages its units'
draws. The loop error delta of the four devices makes the output pair carry
I_B tanh(atanh x + delta / 2), with x = i_x / (2 I_A) = 0.25 at 25 uA peak. That gives an HD2 of
delta x / 4 and a Z offset of I_B delta at i_x = 0. This study measures both figures on the ECCII+
schematic for several unit counts, with every device's mismatch drawn, to fix the count of gain_quad.

The requirements at 25 uA peak, 15 kHz and k = 1 are an HD2 of i_z below {gain_cell.HD2_LIMIT_PCT} % sigma
over 300 samples and a Z offset below {gain_cell.OFFSET_LIMIT_UA} uA sigma. The count stays at
{gain_cell.DEFAULT_UNITS} unless a smaller count meets both, and it rises if {gain_cell.DEFAULT_UNITS} misses.

Results
-------

Every count ran at tt with the kit's mismatch sections and fixed seeds 1 to {samples}.
HD2 is signed against the fundamental (a cos 2 theta term on a sin theta fundamental is positive), so its
sigma is the sigma of delta x / 4. The sigma of the magnitude, which the FFT script prints, reads
lower (about 0.6 of it for a spread centred on zero). The transient time is one run of the eccii_hd2
testbench at tt on one thread. The area is the bounding box of the quad's layout, including its dummy
ring and guard ring.

{results}
{retried}
{choice}

{split_text}
Without mismatch the same testbench gives:

{nominal}
Method
------

The study runs a DC sweep (benches/gain_cell.spice) in place of the transient. The cell is
quasi-static at 15 kHz, because its bandwidth is several MHz, and one sweep gives both the signed HD2
and the Z offset at i_x = 0, where the transient gives only the magnitude of HD2. X returns to VCM
through 25 kOhm and a 0 V sense, Z is held at VCM, and Y is swept over VCM +/- 0.65 V in 5 mV steps,
which takes i_x a little past 25 uA each way. The post script sanlyx.analysis.gain_cell interpolates
i_z at i_x = 25 uA sin over 512 points, takes the second harmonic against the fundamental, and
interpolates i_z at i_x = 0 for the Z offset. At {gain_cell.DEFAULT_UNITS} units one transient costs \
{records[gain_cell.DEFAULT_UNITS]['transient_seconds']:.0f} s, so a 300-sample transient study would cost about \
{300 * records[gain_cell.DEFAULT_UNITS]['transient_seconds'] / 3600:.1f} core-hours per count and still lack the offset.

The transient testbench was run beside the DC form on the first {len(summary.get('compare') or [])} samples \
at {gain_cell.DEFAULT_UNITS} units, with the same seeds. The transient reads the magnitude of HD2, so the
DC form's magnitude is compared.

{compare}
Hand comparison
---------------

{hand_text}
Running the study
-----------------

You run the study from the project root with ``make gain-cell``, which is not part of CI. It writes one
small project per count under build/gain_cell/unitsN/ (the ECCII netlist with that count, its quad, the
decks and a configuration), runs ``signoff sim`` there with ``--samples 300 -j 3``, and writes this page.
A count whose Monte Carlo has already finished with the same generator state is kept and not run again,
and the jobs column above shows how each count ran. ``python3 benches/gain_cell_study.py --reuse``
writes the page again from finished runs alone, and ``--generator-commit`` takes the generators from a
commit instead of the working tree. The figures on this page come from ``python3 benches/gain_cell_study.py {summary.get('arguments', '')}`` on
{summary['date']}, with the generator at {summary['state']}.
"""
    path.write_text(text)
    log(f"wrote {path}")


def write_hand_case(path: Path, hand: dict, state: str) -> None:
    lines = [f"# Written by benches/gain_cell_study.py from one Monte Carlo sample at tt, {state}"]
    lines += [f"{key} = {hand[key]!r}" for key in ("sample", "units", "x", "area_a", "area_b", "area_c", "area_d",
                                                   "hd2_signed_pct", "z_offset_ua", "hd2_quad_off_pct",
                                                   "z_offset_quad_off_ua")]
    path.write_text("\n".join(lines) + "\n")
    log(f"wrote {path}")


def write_csv(path: Path, samples: dict[int, dict[str, float]]) -> None:
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        names = sorted(next(iter(samples.values())))
        writer.writerow(["sample", *names])
        for number in sorted(samples):
            writer.writerow([number, *(f"{samples[number][name]:.9g}" for name in names)])


def main() -> int:
    parser = argparse.ArgumentParser(description="HD2 and Z offset of the ECCII gain cell against the quad's units")
    parser.add_argument("--units", type=int, nargs="+", default=[96, 48, 24])
    parser.add_argument("--samples", type=int, default=300)
    parser.add_argument("--jobs", type=int, default=3, choices=range(1, 9))
    parser.add_argument("--compare", type=int, default=30, help="transient samples at 96 units beside the DC form")
    parser.add_argument("--generator-commit", help="take the generators from this commit, not the working tree")
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "gain_cell")
    parser.add_argument("--reuse", action="store_true", help="write the page again from finished runs alone")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "gain_cell.rst")
    parser.add_argument("--hand-case", type=Path, default=ROOT / "tests" / "cases" / "gain_cell_hand.txt")
    arguments = parser.parse_args()
    if gain_cell.DEFAULT_UNITS not in arguments.units:
        parser.error(f"--units must hold {gain_cell.DEFAULT_UNITS}, the count that the choice starts from")

    state = tree_state(arguments.generator_commit)
    log(f"generator state: {state}")
    summary: dict[str, object] = {"state": state, "samples": arguments.samples, "counts": {},
                                  "date": datetime.date.today().isoformat(), "arguments": " ".join(sys.argv[1:])}

    # Keep the provenance of the runs that are read again
    previous = arguments.output / "summary.json"
    if arguments.reuse:
        if not previous.is_file():
            raise SystemExit(f"gain_cell_study: {previous} is missing, so there are no finished runs to read")
        earlier = json.loads(previous.read_text())
        for key in ("date", "state", "samples", "arguments"):
            summary[key] = earlier[key]
        log(f"reading runs of {summary['date']} ({summary['state']})")

    # Write the netlists of every count still to run before any run, so that all come from one generator state
    source = source_tree(arguments.generator_commit, arguments.output)
    pending = []
    for units in arguments.units:
        folder = arguments.output / f"units{units}"
        if arguments.reuse:
            continue
        if finished(folder, arguments.samples) and (folder / "record.json").is_file():
            earlier = json.loads((folder / "record.json").read_text())
            if earlier.get("state") != state:
                raise SystemExit(f"gain_cell_study: {folder} ran at {earlier.get('state')}, not at {state}")
            log(f"{folder.name}: Monte Carlo finished earlier, kept")
            copy_decks(units, folder)
            continue
        prepare(units, folder, source)
        pending.append(units)

    for units in arguments.units:
        folder = arguments.output / f"units{units}"
        record: dict[str, object] = {"units": units, "state": state}

        # Run the Monte Carlo of the DC form, failed samples again, and one transient
        if arguments.reuse:
            earlier = json.loads((folder / "record.json").read_text())
            record.update({key: earlier[key] for key in ("study_seconds", "jobs", "transient_seconds", "retried")})
        else:
            if units in pending:
                record["study_seconds"] = simulate(folder, "gain_cell", arguments.samples, arguments.jobs, "study")
                record["jobs"] = arguments.jobs
            else:
                earlier = json.loads((folder / "record.json").read_text())
                record["study_seconds"], record["jobs"] = earlier["study_seconds"], earlier["jobs"]
            (folder / "record.json").write_text(json.dumps(record, indent=1))
            record["retried"] = retry(folder, ("hd2_signed_pct", "z_offset_ua"))
            record["transient_seconds"] = simulate(folder, "eccii_hd2", 0, 1, "transient")

        samples = sample_figures(folder / "study", "gain_cell", ("hd2_signed_pct", "z_offset_ua"))
        write_csv(folder / "samples.csv", samples)
        nominal = nominal_figures(folder / "study", "gain_cell", ("hd2_pct", "z_offset_ua"))
        hd2 = gain_cell.spread([values["hd2_signed_pct"] for values in samples.values()])
        offset = gain_cell.spread([values["z_offset_ua"] for values in samples.values()])
        width, height = quad_area_um2(units)
        record.update(samples_done=len(samples), hd2_mean=hd2.mean, hd2_sigma=hd2.sigma, offset_mean=offset.mean,
                      offset_sigma=offset.sigma, nominal_hd2=nominal["hd2_pct"],
                      nominal_offset=nominal["z_offset_ua"], width_um=width, height_um=height)
        log(f"{units} units: {len(samples)} samples, HD2 sigma {hd2.sigma:.4f} % mean {hd2.mean:+.4f} %, "
            f"Z offset sigma {offset.sigma:.3f} uA mean {offset.mean:+.3f} uA, quad {width:.1f} x {height:.1f} um")
        (folder / "record.json").write_text(json.dumps(record, indent=1))
        summary["counts"][units] = record

    # Run the transient form beside the DC form on the first samples at 96 units
    if arguments.compare:
        folder = arguments.output / f"units{gain_cell.DEFAULT_UNITS}"
        if not arguments.reuse:
            simulate(folder, "eccii_hd2", arguments.compare, arguments.jobs, "compare")
        transient = sample_figures(folder / "compare", "eccii_hd2", ("hd2_pct",))
        dc = sample_figures(folder / "study", "gain_cell", ("hd2_signed_pct",))
        rows = []
        for number in sorted(transient):
            if number not in dc:
                raise ValueError(f"sample {number} ran as a transient but not in the DC form")
            rows.append({"sample": number, "dc_hd2": abs(dc[number]["hd2_signed_pct"]),
                         "transient_hd2": transient[number]["hd2_pct"]})
            log(f"sample {number}: HD2 {rows[-1]['dc_hd2']:.4f} % (DC) against {rows[-1]['transient_hd2']:.4f} % "
                "(transient)")
        summary["compare"] = rows

    # Check delta x / 4 on one sample against the quad's drawn areas
    folder = arguments.output / f"units{gain_cell.DEFAULT_UNITS}"
    hand_path = folder / "hand.json"
    if arguments.reuse and hand_path.is_file():
        summary["hand"] = json.loads(hand_path.read_text())
    else:
        summary["hand"] = hand_check(folder, 1, gain_cell.DEFAULT_UNITS)
        hand_path.write_text(json.dumps(summary["hand"], indent=1))
    write_hand_case(arguments.hand_case, summary["hand"], summary["state"])

    previous.write_text(json.dumps(summary, indent=1))
    log(f"summary in {previous}")
    write_doc(summary, arguments.doc)
    return 0


if __name__ == "__main__":
    sys.exit(main())

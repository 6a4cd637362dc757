#!/usr/bin/env python3
"""ECCII terminal range cases"""

from __future__ import annotations

import shutil
import sys
from collections.abc import Callable
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

VDD = 3.3
VCM = VDD / 2
STEP = 0.05
GRID = np.round(np.arange(round(VDD / STEP) + 1) * STEP, 10)
LOAD = 10e3
X_CURRENT = 20e-6
Z_CONDUCTANCE = 2e-7
RATIO = 0.01
VXY = 0.010

# Every k and vxy profile is linear for KNEE volts inside an edge, so both midpoints around an edge lie on
# one line and the interpolated crossing is exact.
KNEE = 0.2

Profile = Callable[[np.ndarray], np.ndarray]


# Shape k and vxy

def droop(low: float, high: float, gain: float = 1.0) -> Profile:
    """k flat at gain, rising by 1 % at VCM - low and falling by 1 % at VCM + high."""
    def k(volts: np.ndarray) -> np.ndarray:
        above = np.clip((volts - (VCM + high - KNEE)) / KNEE, 0, None)
        below = np.clip(((VCM - low + KNEE) - volts) / KNEE, 0, None)
        return gain * (1 - RATIO * above + RATIO * below)
    return k


def flat(value: float) -> Profile:
    return lambda volts: np.full_like(volts, value)


def vxy_edges(low: float, high: float, offset: float = 0.001) -> Profile:
    """vxy at offset, reaching +10 mV at VCM + high and -10 mV at VCM - low."""
    def vxy(volts: np.ndarray) -> np.ndarray:
        above = np.clip((volts - (VCM + high - KNEE)) / KNEE, 0, None)
        below = np.clip(((VCM - low + KNEE) - volts) / KNEE, 0, None)
        return offset + (VXY - offset) * above - (VXY + offset) * below
    return vxy


def spike(profile: Profile, at: tuple[float, ...], value: float, relative: bool) -> Profile:
    """The profile with the points at the given volts set to value, or scaled by 1 + value."""
    def shaped(volts: np.ndarray) -> np.ndarray:
        result = profile(volts).copy()
        for where in at:
            hit = np.abs(volts - where) < 1e-9
            result[hit] = result[hit] * (1 + value) if relative else value
        return result
    return shaped


# Build the sweeps

def yx_sweep(k: Profile, vxy: Profile, volts: np.ndarray = GRID) -> np.ndarray:
    """Columns vy ix vy iz vy vxy, with iz built by stepping k at each midpoint over the ix step."""
    difference = vxy(volts)
    ix = (VCM - volts - difference) / LOAD
    middle = (volts[:-1] + volts[1:]) / 2
    iz = np.concatenate(([0.0], np.cumsum(k(middle) * np.diff(ix))))
    iz += k(volts[:1]) * ix[0]
    return np.column_stack([volts, ix, volts, iz, volts, difference])


def z_sweeps(k: Profile, volts: np.ndarray = GRID) -> tuple[np.ndarray, np.ndarray]:
    """Columns vz ix vz iz at +X_CURRENT and -X_CURRENT; the output conductance cancels in k."""
    sweeps = []
    for current in (X_CURRENT, -X_CURRENT):
        ix = np.full_like(volts, current)
        iz = k(volts) * ix + Z_CONDUCTANCE * (volts - VCM)
        sweeps.append(np.column_stack([volts, ix, volts, iz]))
    return sweeps[0], sweeps[1]


def wrdata(table: np.ndarray) -> str:
    """Text as ngspice wrdata writes it, nine significant digits and a space after each column."""
    return "".join("".join(f"{value: .8e} " for value in row) + "\n" for row in table)


@dataclass
class Case:
    k: Profile = field(default_factory=lambda: droop(1.30, 1.22))
    vxy: Profile = field(default_factory=lambda: (lambda volts: 0.002 + 0.001 * (volts - VCM)))
    kz: Profile = field(default_factory=lambda: droop(1.50, 1.50))
    yx_volts: np.ndarray = field(default_factory=lambda: GRID)
    falling: bool = False

    def tables(self) -> dict[str, np.ndarray]:
        plus, minus = z_sweeps(self.kz)
        tables = {"range_yx.txt": yx_sweep(self.k, self.vxy, self.yx_volts), "range_zp.txt": plus,
                  "range_zm.txt": minus}
        return {name: table[::-1] if self.falling else table for name, table in tables.items()}


SPIKE_MIDDLE = VCM + 1.175
SPIKE_SAMPLES = (VCM + 1.15, VCM + 1.20)

CASES: dict[str, Case] = {
    "hand": Case(),
    "falling": Case(falling=True),
    "low_first": Case(k=droop(1.15, 1.28, gain=0.98)),
    "high_first": Case(k=droop(1.28, 1.17, gain=0.98)),
    "vxy": Case(k=flat(0.99), vxy=vxy_edges(1.26, 1.24)),
    "z_smaller": Case(k=droop(1.30, 1.28), kz=droop(1.21, 1.40, gain=1.02)),
    "k_past": Case(k=spike(droop(1.40, 1.45), (SPIKE_MIDDLE,), 0.0101, relative=True), vxy=flat(0.002)),
    "k_inside": Case(k=spike(droop(1.40, 1.45), (SPIKE_MIDDLE,), 0.0099, relative=True), vxy=flat(0.002)),
    "vxy_past": Case(k=droop(1.40, 1.45), vxy=spike(flat(0.002), SPIKE_SAMPLES, -0.0101, relative=False)),
    "vxy_inside": Case(k=droop(1.40, 1.45), vxy=spike(flat(0.002), SPIKE_SAMPLES, -0.0099, relative=False)),
    "never": Case(vxy=flat(0.020)),
    "narrow": Case(yx_volts=GRID[GRID <= 1.5]),
}


def write_case(folder: Path, texts: dict[str, str]) -> list[Path]:
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    written = []
    for name, text in texts.items():
        path = folder / name
        path.write_text(text)
        written.append(path)
    return written


def report(folder: Path, written: list[Path], note: str = "") -> None:
    sizes = ", ".join(f"{path.name} {path.stat().st_size} bytes" for path in written)
    print(f"wrote {folder} ({sizes}{note})")


def main(folder: Path = HERE) -> list[Path]:
    written = []
    for name, case in CASES.items():
        target = folder / f"range_{name}"
        paths = write_case(target, {file: wrdata(table) for file, table in case.tables().items()})
        report(target, paths)
        written += paths

    # Break the hand case in one way each
    hand = Case().tables()

    def drop_zm(texts: dict[str, str]) -> None:
        del texts["range_zm.txt"]

    def bad_number(texts: dict[str, str]) -> None:
        lines = texts["range_yx.txt"].splitlines(keepends=True)
        fields = lines[20].split()
        fields[3] = fields[3].replace("0", "O", 1)
        lines[20] = " ".join(fields) + " \n"
        texts["range_yx.txt"] = "".join(lines)

    def short_row(texts: dict[str, str]) -> None:
        lines = texts["range_zp.txt"].splitlines(keepends=True)
        lines[10] = " ".join(lines[10].split()[:3]) + " \n"
        texts["range_zp.txt"] = "".join(lines)

    def not_a_number(texts: dict[str, str]) -> None:
        lines = texts["range_zm.txt"].splitlines(keepends=True)
        fields = lines[30].split()
        fields[3] = "nan"
        lines[30] = " ".join(fields) + " \n"
        texts["range_zm.txt"] = "".join(lines)

    def swap_rows(texts: dict[str, str]) -> None:
        lines = texts["range_yx.txt"].splitlines(keepends=True)
        lines[40], lines[41] = lines[41], lines[40]
        texts["range_yx.txt"] = "".join(lines)

    def shift_z(texts: dict[str, str]) -> None:
        table = hand["range_zm.txt"].copy()
        table[5, [0, 2]] += STEP / 2
        texts["range_zm.txt"] = wrdata(table)

    broken = {
        "missing": (drop_zm, "no range_zm.txt"),
        "garbled_text": (bad_number, "a broken number in range_yx.txt"),
        "garbled_columns": (short_row, "a short row in range_zp.txt"),
        "garbled_nan": (not_a_number, "nan in range_zm.txt"),
        "unsorted": (swap_rows, "two rows of range_yx.txt swapped"),
        "z_mismatch": (shift_z, "one range_zm.txt point moved"),
    }
    for name, (breaking, note) in broken.items():
        texts = {file: wrdata(table) for file, table in hand.items()}
        breaking(texts)
        target = folder / f"range_{name}"
        paths = write_case(target, texts)
        report(target, paths, f", {note} on purpose")
        written += paths
    return written


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else HERE)

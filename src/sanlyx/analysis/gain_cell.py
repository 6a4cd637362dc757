"""Gain-cell HD2 and Z offset from a DC sweep"""

from __future__ import annotations

import argparse
import dataclasses
import math
import os
import sys
from collections.abc import Mapping, Sequence
from pathlib import Path

import numpy as np

AMPLITUDE = 25e-6
POINTS = 512
HD2_LIMIT_PCT = 0.15
OFFSET_LIMIT_UA = 1.1
DEFAULT_UNITS = 96
REFUSED = 2


@dataclasses.dataclass(frozen=True)
class Sweep:
    """i_z against i_x in amperes, i_x increasing."""

    ix: np.ndarray
    iz: np.ndarray


@dataclasses.dataclass(frozen=True)
class Spread:
    mean: float
    sigma: float
    samples: int


@dataclasses.dataclass(frozen=True)
class Count:
    """Study figures of one unit count: HD2 in percent, Z offset in microamperes."""

    units: int
    hd2: Spread
    offset: Spread

    @property
    def meets(self) -> bool:
        return self.hd2.sigma < HD2_LIMIT_PCT and self.offset.sigma < OFFSET_LIMIT_UA


def read_sweep(path: Path) -> Sweep:
    """i_x and i_z from an ngspice wrdata file of the sweep, the scale and i_x and i_z in three columns."""
    try:
        text = Path(path).read_text(encoding="ascii", errors="replace")
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    except OSError as error:
        raise ValueError(f"{path}: cannot read the file: {error.strerror or error}") from None

    # Parse the lines
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != 3:
            raise ValueError(f"{path}:{number}: {len(tokens)} columns, expected the sweep, i_x and i_z")
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            raise ValueError(f"{path}:{number}: not numbers: {line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}:{number}: not a finite number: {line.strip()[:60]!r}")
        rows.append(row[1:])
    if len(rows) < 4:
        raise ValueError(f"{path}: {len(rows)} points, a cubic interpolation needs at least 4")

    # Order the points by i_x
    record = np.array(rows)
    ix, iz = record[:, 0], record[:, 1]
    if ix[-1] < ix[0]:
        ix, iz = ix[::-1], iz[::-1]
    if not np.all(np.diff(ix) > 0):
        bad = int(np.flatnonzero(np.diff(ix) <= 0)[0])
        raise ValueError(f"{path}: i_x does not rise steadily at point {bad + 2}")
    return Sweep(ix.copy(), iz.copy())


def interpolate(sweep: Sweep, targets: np.ndarray) -> np.ndarray:
    """i_z at the given i_x by four-point Lagrange interpolation on the nearest points."""
    targets = np.asarray(targets, dtype=float)
    low, high = sweep.ix[0], sweep.ix[-1]
    if targets.min() < low or targets.max() > high:
        raise ValueError(f"i_x from {targets.min() * 1e6:.3f} to {targets.max() * 1e6:.3f} uA lies outside the "
                         f"sweep's {low * 1e6:.3f} to {high * 1e6:.3f} uA")
    last = sweep.ix.size - 4
    first = np.clip(np.searchsorted(sweep.ix, targets) - 2, 0, last)
    result = np.zeros_like(targets)
    for i in range(4):
        weight = np.ones_like(targets)
        for j in range(4):
            if j != i:
                weight *= (targets - sweep.ix[first + j]) / (sweep.ix[first + i] - sweep.ix[first + j])
        result += weight * sweep.iz[first + i]
    return result


def hd2_pct(sweep: Sweep, amplitude: float = AMPLITUDE, points: int = POINTS) -> float:
    """Second harmonic of i_z at i_x = amplitude sin, signed against the fundamental, in percent.

    A positive figure is a cos 2 theta term on a sin theta fundamental, which is what a positive loop
    error delta gives in tanh(atanh x + delta / 2)."""
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise ValueError(f"amplitude {amplitude!r} A is not a positive number")
    phase = 2 * np.pi * np.arange(points) / points
    spectrum = np.fft.rfft(interpolate(sweep, amplitude * np.sin(phase)))
    fundamental = abs(spectrum[1])
    if not fundamental > 0:
        raise ValueError("i_z does not follow i_x: no fundamental")
    turn = np.conj(spectrum[1] / fundamental) ** 2
    return float(-100 * (spectrum[2] * turn).real / fundamental)


def z_offset_ua(sweep: Sweep) -> float:
    """i_z at i_x = 0 in microamperes."""
    return float(interpolate(sweep, np.array([0.0]))[0] * 1e6)


def spread(values: Sequence[float]) -> Spread:
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise ValueError(f"a sigma needs at least 2 samples, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError("a sample figure is not a finite number")
    return Spread(float(np.mean(values)), float(np.std(values, ddof=1)), int(values.size))


def choose(counts: Sequence[Count], default: int = DEFAULT_UNITS) -> int | None:
    """The unit count to use: the least studied count below the default that meets both limits, else the
    default if it meets them, else the least larger count that does; None when no count at or above the
    default meets them, so that the count must rise past every one studied."""
    by_units = {count.units: count for count in counts}
    if len(by_units) != len(counts):
        raise ValueError("a unit count appears twice")
    if default not in by_units:
        raise ValueError(f"the default count {default} was not studied")
    smaller = sorted(units for units, count in by_units.items() if units < default and count.meets)
    if smaller and by_units[default].meets:
        return smaller[0]
    larger = sorted(units for units, count in by_units.items() if units >= default and count.meets)
    return larger[0] if larger else None


def split(units: Sequence[int], sigmas: Sequence[float], reference: int = DEFAULT_UNITS) -> tuple[float, float]:
    """The quad's part of a sigma at the reference count and the part that does not scale with the units.

    The quad's variance falls as 1 / units and the rest stays, so sigma^2 = a reference / units + b is fitted
    by least squares; the return value is (sqrt(a), sqrt(b)), with b below zero read as zero."""
    if len(units) != len(sigmas) or len(set(units)) < 2:
        raise ValueError("a split needs sigmas at two or more different unit counts")
    scale = np.array([reference / count for count in units], dtype=float)
    variance = np.array(sigmas, dtype=float) ** 2
    matrix = np.column_stack([scale, np.ones_like(scale)])
    (quad, rest), *_ = np.linalg.lstsq(matrix, variance, rcond=None)
    return math.sqrt(max(quad, 0.0)), math.sqrt(max(rest, 0.0))


def units_needed(quad: float, rest: float, limit: float, reference: int = DEFAULT_UNITS) -> float | None:
    """Units per device at which quad^2 reference / units + rest^2 falls to limit^2; None if the rest alone
    reaches the limit."""
    room = limit ** 2 - rest ** 2
    if room <= 0:
        return None
    return quad ** 2 * reference / room


def hand_hd2_pct(delta: float, x: float) -> float:
    """HD2 of tanh(atanh x + delta / 2) for small delta, in percent."""
    return 100 * delta * x / 4


def loop_error(areas: Mapping[str, Sequence[float]]) -> float:
    """delta = ln(A_B A_C / (A_A A_D)) from the unit area factors of the four quad devices.

    A and B are the diodes and C and D the output pair; C shares its base with A, and D with B."""
    total = {}
    for device in "abcd":
        units = np.asarray(areas[device], dtype=float)
        if units.size == 0 or not np.all(np.isfinite(units)) or np.any(units <= 0):
            raise ValueError(f"device {device.upper()}: area factors must be positive numbers")
        total[device] = float(np.sum(units))
    return math.log(total["b"] * total["c"] / (total["a"] * total["d"]))


def resolve(file: str) -> Path:
    path = Path(file)
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not path.is_absolute():
        return Path(folder) / path
    return path


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m sanlyx.analysis.gain_cell",
        description="Print hd2_pct, hd2_signed_pct (signed against the fundamental) and z_offset_ua of the gain cell from an "
                    "ngspice wrdata file of the sweep, i_x and i_z. Exit code 0 when measured, 2 when refused.")
    parser.add_argument("--file", required=True, help="wrdata file, relative to $SIGNOFF_DIR when it is set")
    parser.add_argument("--amplitude", type=float, default=AMPLITUDE, help="peak of i_x in amperes")
    args = parser.parse_args(argv)
    path = resolve(args.file)

    # Refuse a bad sweep with exit code 2 and nothing on stdout
    try:
        sweep = read_sweep(path)
        print(f"gain_cell: read {sweep.ix.size} points from {path}", file=sys.stderr)
        hd2 = hd2_pct(sweep, args.amplitude)
        offset = z_offset_ua(sweep)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return REFUSED

    print(f"hd2_pct = {abs(hd2):.9g}")
    print(f"hd2_signed_pct = {hd2:.9g}")
    print(f"z_offset_ua = {offset:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

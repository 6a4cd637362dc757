"""ECCII terminal range"""

from __future__ import annotations

import math
import os
import sys
from collections.abc import Mapping, Sequence
from dataclasses import dataclass
from pathlib import Path

import numpy as np

YX_FILE = "range_yx.txt"
ZP_FILE = "range_zp.txt"
ZM_FILE = "range_zm.txt"

RATIO_LIMIT = 0.01
VXY_LIMIT = 0.010

# Required range in volts by temperature in degrees C
REQUIRED_RANGE = {-40.0: 1.20, 27.0: 1.20, 125.0: 1.25}
TEMPERATURE_MATCH = 0.5

FIGURES = ("range_yx_low_v", "range_yx_high_v", "range_yx_v", "range_z_low_v", "range_z_high_v",
           "range_z_v", "range_v", "margin_v", "k0", "kz0")


class RangeError(ValueError):
    """Input the analysis refuses; the message names the file or variable."""


@dataclass(frozen=True)
class Sweep:
    volts: np.ndarray
    vectors: list[np.ndarray]


def progress(text: str) -> None:
    print(text, file=sys.stderr, flush=True)


# Read the ngspice files

def read_wrdata(path: Path, vectors: int) -> Sweep:
    """A wrdata file of `x y1 x y2 ...`, sorted to rising x."""
    path = Path(path)
    if not path.is_file():
        raise RangeError(f"{path}: missing, the deck did not write it")
    columns = 2 * vectors
    rows, numbers = [], []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise RangeError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise RangeError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise RangeError(f"{path}:{number}: not finite in {line.strip()!r}")
        rows.append(row)
        numbers.append(number)
    if len(rows) < 2:
        raise RangeError(f"{path}: {len(rows)} sweep points, a range needs at least 2")
    table = np.array(rows)

    # Check the repeated sweep columns
    volts = table[:, 0]
    for column in range(2, columns, 2):
        if not np.array_equal(table[:, column], volts):
            raise RangeError(f"{path}: sweep column {column + 1} differs from column 1")

    # Sort a falling sweep to rising
    steps = np.diff(volts)
    if np.all(steps < 0):
        table = table[::-1]
    elif not np.all(steps > 0):
        wrong = steps <= 0 if steps[0] > 0 else steps >= 0
        number = numbers[int(np.argmax(wrong)) + 1]
        raise RangeError(f"{path}:{number}: sweep is not strictly monotonic")
    return Sweep(table[:, 0].copy(), [table[:, column].copy() for column in range(1, columns, 2)])


# Find the band

def _outward(volts: np.ndarray, criteria: list[tuple[np.ndarray, float]], centre: float,
             start: list[float], indices: Sequence[int]) -> tuple[float, bool]:
    """The band edge walking through indices from the centre, and whether the sweep ended in band."""
    last_volt, last = centre, start
    for i in indices:
        values = [float(series[i]) for series, _ in criteria]
        failing = [j for j, (value, (_, limit)) in enumerate(zip(values, criteria)) if abs(value) > limit]
        if not failing:
            last_volt, last = float(volts[i]), values
            continue

        # Interpolate each failing criterion to the limit on its own side
        # The signed value is interpolated, not its magnitude, so a sign change inside the step does not
        # pull the crossing toward the last point.
        crossings = []
        for j in failing:
            target = math.copysign(criteria[j][1], values[j])
            fraction = (target - last[j]) / (values[j] - last[j])
            crossings.append(last_volt + fraction * (float(volts[i]) - last_volt))
        return min(crossings, key=lambda volt: abs(volt - last_volt)), False
    return last_volt, True


def band_edges(volts: Sequence[float] | np.ndarray, ratio_error: Sequence[float] | np.ndarray,
               vxy: Sequence[float] | np.ndarray | None = None, *, centre: float,
               label: str = "band") -> tuple[float, float]:
    """Low and high edge of the band around centre.

    In band means |ratio_error| <= RATIO_LIMIT and, where vxy is given, |vxy| <= VXY_LIMIT. Volts must rise
    strictly. An edge is the interpolated crossing of the criterion that fails first; where the sweep ends
    in band, it is the last point, and a note goes to stderr."""
    volts = np.asarray(volts, dtype=float)
    criteria = [(np.asarray(ratio_error, dtype=float), RATIO_LIMIT)]
    if vxy is not None:
        criteria.append((np.asarray(vxy, dtype=float), VXY_LIMIT))

    # Check the arrays
    if volts.ndim != 1 or len(volts) < 2:
        raise RangeError(f"{label}: needs at least 2 points")
    if any(series.shape != volts.shape for series, _ in criteria):
        raise RangeError(f"{label}: the vectors differ in length from the volts")
    if not np.all(np.isfinite(volts)) or any(not np.all(np.isfinite(series)) for series, _ in criteria):
        raise RangeError(f"{label}: a value is not finite")
    if not np.all(np.diff(volts) > 0):
        raise RangeError(f"{label}: volts do not rise strictly")
    if not volts[0] <= centre <= volts[-1]:
        raise RangeError(f"{label}: centre {centre:g} V lies outside the sweep {volts[0]:g} V to {volts[-1]:g} V")

    # Check the centre itself
    start = [float(np.interp(centre, volts, series)) for series, _ in criteria]
    names = ("ratio error", "vxy")
    for name, value, (_, limit) in zip(names, start, criteria):
        if abs(value) > limit:
            raise RangeError(f"{label}: the sweep never enters the band, {name} is {value:g} at {centre:g} V "
                             f"(limit {limit:g})")

    # Walk out on each side
    above = [i for i in range(len(volts)) if volts[i] > centre]
    below = [i for i in reversed(range(len(volts))) if volts[i] < centre]
    low, low_open = _outward(volts, criteria, centre, start, below)
    high, high_open = _outward(volts, criteria, centre, start, above)
    for side, edge, open_end in (("low", low, low_open), ("high", high, high_open)):
        if open_end:
            progress(f"{label}: the sweep ends in band on the {side} side, edge taken at its last point {edge:g} V")
    return low, high


# Measure the terminals

def yx_band(sweep: Sweep, centre: float, label: str = YX_FILE) -> tuple[float, float, float]:
    """k0 and the low and high Y/X band edges, from k and vxy at the midpoints of adjacent samples."""
    volts, ix, iz, vxy = sweep.volts, *sweep.vectors
    middle = (volts[:-1] + volts[1:]) / 2
    if not middle[0] <= centre <= middle[-1]:
        raise RangeError(f"{label}: VCM {centre:g} V lies outside the sweep midpoints "
                         f"{middle[0]:g} V to {middle[-1]:g} V")

    # Take k from adjacent samples
    step = np.diff(ix)
    if np.any(step == 0):
        at = float(middle[int(np.argmax(step == 0))])
        raise RangeError(f"{label}: ix does not change around {at:g} V, so k is undefined")
    k = np.diff(iz) / step
    k0 = float(np.interp(centre, middle, k))
    if k0 == 0:
        raise RangeError(f"{label}: k0 is zero at VCM {centre:g} V")

    low, high = band_edges(middle, k / k0 - 1, (vxy[:-1] + vxy[1:]) / 2, centre=centre, label=label)
    return k0, low, high


def z_band(plus: Sweep, minus: Sweep, centre: float,
           label: str = f"{ZP_FILE} and {ZM_FILE}") -> tuple[float, float, float]:
    """kz0 and the low and high Z band edges, from the two X currents at each Z voltage."""
    if not np.array_equal(plus.volts, minus.volts):
        raise RangeError(f"{label}: the Z sweeps differ in points")
    volts = plus.volts
    if not volts[0] <= centre <= volts[-1]:
        raise RangeError(f"{label}: VCM {centre:g} V lies outside the sweep {volts[0]:g} V to {volts[-1]:g} V")

    # Take k from the two X currents
    (ix_plus, iz_plus), (ix_minus, iz_minus) = plus.vectors, minus.vectors
    step = ix_plus - ix_minus
    if np.any(step == 0):
        at = float(volts[int(np.argmax(step == 0))])
        raise RangeError(f"{label}: the X currents are equal at {at:g} V, so k is undefined")
    k = (iz_plus - iz_minus) / step
    k0 = float(np.interp(centre, volts, k))
    if k0 == 0:
        raise RangeError(f"{label}: kz0 is zero at VCM {centre:g} V")

    low, high = band_edges(volts, k / k0 - 1, centre=centre, label=label)
    return k0, low, high


def required_range(temp_c: float) -> float:
    for temperature, volts in REQUIRED_RANGE.items():
        if abs(temp_c - temperature) <= TEMPERATURE_MATCH:
            return volts
    known = ", ".join(f"{temperature:g}" for temperature in REQUIRED_RANGE)
    raise RangeError(f"SIGNOFF_TEMP: no required range at {temp_c:g} C (known: {known} C)")


def terminal_range(folder: Path, temp_c: float, vdd: float) -> dict[str, float]:
    """Every printed figure, by name."""
    folder = Path(folder)
    centre = vdd / 2
    required = required_range(temp_c)

    # Read the sweeps
    yx = read_wrdata(folder / YX_FILE, 3)
    plus = read_wrdata(folder / ZP_FILE, 2)
    minus = read_wrdata(folder / ZM_FILE, 2)
    progress(f"read {len(yx.volts)} Y points and {len(plus.volts)} Z points from {folder}, VCM {centre:g} V")

    # Find the band of each terminal
    k0, yx_low, yx_high = yx_band(yx, centre, str(folder / YX_FILE))
    kz0, z_low, z_high = z_band(plus, minus, centre, f"{folder / ZP_FILE} and {ZM_FILE}")

    # Take the smaller side of each terminal
    figures = {
        "range_yx_low_v": centre - yx_low,
        "range_yx_high_v": yx_high - centre,
        "range_z_low_v": centre - z_low,
        "range_z_high_v": z_high - centre,
    }
    figures["range_yx_v"] = min(figures["range_yx_low_v"], figures["range_yx_high_v"])
    figures["range_z_v"] = min(figures["range_z_low_v"], figures["range_z_high_v"])
    figures["range_v"] = min(figures["range_yx_v"], figures["range_z_v"])
    figures["margin_v"] = figures["range_v"] - required
    figures["k0"] = k0
    figures["kz0"] = kz0
    progress(f"required {required:g} V at {temp_c:g} C")
    return {name: figures[name] for name in FIGURES}


# Run from the sign-off tool

def _number(environ: Mapping[str, str], name: str) -> float:
    text = environ.get(name)
    if text is None or not text.strip():
        raise RangeError(f"{name}: not set")
    try:
        value = float(text)
    except ValueError:
        raise RangeError(f"{name}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise RangeError(f"{name}: not finite: {text!r}")
    return value


def main(argv: Sequence[str] | None = None, environ: Mapping[str, str] | None = None) -> int:
    """Print the figures and return 0, or return 2 with one line on stderr and nothing on stdout."""
    argv = sys.argv[1:] if argv is None else list(argv)
    environ = os.environ if environ is None else environ
    try:
        if argv:
            raise RangeError("takes no arguments; set SIGNOFF_DIR, SIGNOFF_TEMP and SIGNOFF_VDD")
        folder = environ.get("SIGNOFF_DIR")
        if not folder:
            raise RangeError("SIGNOFF_DIR: not set")
        if not Path(folder).is_dir():
            raise RangeError(f"SIGNOFF_DIR: {folder} is not a folder")
        temp_c = _number(environ, "SIGNOFF_TEMP")
        vdd = _number(environ, "SIGNOFF_VDD")
        if vdd <= 0:
            raise RangeError(f"SIGNOFF_VDD: {vdd:g} V is not a supply")
        figures = terminal_range(Path(folder), temp_c, vdd)
    except RangeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # Print only after every figure is known
    for name, value in figures.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

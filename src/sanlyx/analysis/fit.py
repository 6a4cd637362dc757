"""f0, Q and gain from an AC sweep"""

from __future__ import annotations

import argparse
import dataclasses
import math
import sys
from collections.abc import Sequence
from pathlib import Path

import numpy as np

KINDS = ("LP", "BP", "HP")
# Points each side of a crossing that the local cubic is fitted through
NEIGHBOURS = 3


class FitError(ValueError):
    """A sweep that can't give the figure asked for."""


@dataclasses.dataclass(frozen=True)
class Sweep:
    """A complex response against frequency in Hz, frequency increasing."""

    frequency: np.ndarray
    response: np.ndarray

    @property
    def magnitude_db(self) -> np.ndarray:
        return 20 * np.log10(np.abs(self.response))

    @property
    def phase_deg(self) -> np.ndarray:
        return np.degrees(np.unwrap(np.angle(self.response)))


@dataclasses.dataclass(frozen=True)
class Marks:
    f0: float
    q: float
    gain_db: float


def read(path: Path) -> Sweep:
    """A wrdata file of one complex vector: frequency, real part and imaginary part on each line."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3:
            raise FitError(f"{path}:{number}: expected frequency, real and imaginary part, found {len(words)} fields")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise FitError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2 * NEIGHBOURS + 2:
        raise FitError(f"{path}: {len(rows)} points, too few for a sweep")
    table = np.array(rows)
    frequency = table[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FitError(f"{path}: the frequencies are not positive and increasing")
    response = table[:, 1] + 1j * table[:, 2]
    if np.any(np.abs(response) == 0) or not np.all(np.isfinite(response)):
        raise FitError(f"{path}: the response is zero or not finite at some point")
    return Sweep(frequency, response)


def crossing(sweep: Sweep, values: np.ndarray, level: float, rising: bool | None = None,
             start: int = 0) -> float:
    """Frequency of the first crossing of level at or after point start, by a local cubic in log frequency."""
    shifted = values - level
    for index in range(start, len(values) - 1):
        a, b = shifted[index], shifted[index + 1]
        if a == 0:
            return float(sweep.frequency[index])
        if a * b < 0 and (rising is None or (b > a) == rising):
            low, high = max(0, index - NEIGHBOURS + 1), min(len(values), index + NEIGHBOURS + 1)
            x = np.log(sweep.frequency[low:high])
            poly = np.polynomial.Polynomial.fit(x, shifted[low:high], min(3, high - low - 1))
            roots = [root.real for root in poly.roots()
                     if abs(root.imag) < 1e-12 and x[index - low] - 1e-12 <= root.real <= x[index - low + 1] + 1e-12]
            if len(roots) != 1:
                # Fall back on the straight line between the two points
                t = a / (a - b)
                return float(math.exp(x[index - low] + t * (x[index - low + 1] - x[index - low])))
            return float(math.exp(roots[0]))
    raise FitError(f"the sweep from {sweep.frequency[0]:g} to {sweep.frequency[-1]:g} Hz never reaches {level:g}")


def magnitude_at(sweep: Sweep, frequency: float) -> float:
    """|H| at a frequency inside the sweep, by a local cubic of dB in log frequency."""
    if not sweep.frequency[0] <= frequency <= sweep.frequency[-1]:
        raise FitError(f"{frequency:g} Hz lies outside the sweep")
    index = int(np.searchsorted(sweep.frequency, frequency))
    low, high = max(0, index - NEIGHBOURS), min(len(sweep.frequency), index + NEIGHBOURS)
    x = np.log(sweep.frequency[low:high])
    poly = np.polynomial.Polynomial.fit(x, sweep.magnitude_db[low:high], min(3, high - low - 1))
    return float(10 ** (poly(math.log(frequency)) / 20))


def marks(sweep: Sweep, kind: str) -> Marks:
    """LP: f0 where the phase has turned 90 degrees from its DC value, Q as |H(f0)| / |H(0)|, gain at DC.
    BP: f0 at the phase's return to its value at the peak's centre (zero for a positive gain), Q from the
    -3 dB points, gain at f0. HP: f0 where the phase is 90 degrees from its value at the top, Q as
    |H(f0)| / |H(top)|, gain at the top."""
    # A response that is real at DC or at the top has a phase there of a whole multiple of 180 degrees, which
    # the end points of the sweep only come near to
    phase = sweep.phase_deg
    if kind == "LP":
        reference = 180.0 * round(phase[0] / 180.0)
        f0 = crossing(sweep, phase, reference - 90.0)
        gain = abs(sweep.response[0])
        return Marks(f0, magnitude_at(sweep, f0) / gain, 20 * math.log10(gain))
    if kind == "HP":
        reference = 180.0 * round(phase[-1] / 180.0)
        f0 = crossing(sweep, phase, reference + 90.0)
        gain = abs(sweep.response[-1])
        return Marks(f0, magnitude_at(sweep, f0) / gain, 20 * math.log10(gain))
    if kind == "BP":
        # The phase falls through its value at the centre, which is 0 or 180 degrees by the gain's sign
        peak = int(np.argmax(np.abs(sweep.response)))
        centre = 180.0 * round(phase[peak] / 180.0)
        f0 = crossing(sweep, phase, centre, rising=False, start=max(0, peak - 2 * NEIGHBOURS))
        gain = magnitude_at(sweep, f0)
        edge = 20 * math.log10(gain) - 10 * math.log10(2)
        magnitude = sweep.magnitude_db
        if magnitude[0] >= edge or magnitude[-1] >= edge:
            raise FitError("the BP response does not fall 3 dB below its peak at both ends of the sweep")
        low = crossing(sweep, magnitude, edge, rising=True)
        high = crossing(sweep, magnitude, edge, rising=False, start=peak)
        return Marks(f0, f0 / (high - low), 20 * math.log10(gain))
    raise FitError(f"kind {kind!r} must be one of {', '.join(KINDS)}")


def worst(differences: dict[str, dict[str, float]]) -> dict[str, tuple[str, float]]:
    """The largest absolute difference of each figure over the cases, and the case that gave it."""
    if not differences:
        raise FitError("no cases to compare")
    found: dict[str, tuple[str, float]] = {}
    for case, figures in differences.items():
        for figure, value in figures.items():
            if not math.isfinite(value):
                raise FitError(f"{case}: {figure} difference is {value}")
            if figure not in found or abs(value) > abs(found[figure][1]):
                found[figure] = (case, value)
    return found


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="f0, Q and gain of an AC sweep written by wrdata")
    parser.add_argument("file", type=Path)
    parser.add_argument("--kind", choices=KINDS, required=True)
    arguments = parser.parse_args(argv)
    try:
        found = marks(read(arguments.file), arguments.kind)
    except FitError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 2
    print(f"f0_khz = {found.f0 / 1e3:.7g}")
    print(f"q = {found.q:.7g}")
    print(f"gain_db = {found.gain_db:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Coherent FFT distortion"""

from __future__ import annotations

import argparse
import dataclasses
import math
import os
import re
import sys
from collections.abc import Iterable, Sequence
from pathlib import Path

import numpy as np

SPACING_TOLERANCE = 1e-6
COHERENCE_TOLERANCE = 1e-6
SMALLEST_FUNDAMENTAL = 1e-30
HARMONICS = range(2, 10)
PRINTED = (2, 3)
REFUSED = 2
PREFIX = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


@dataclasses.dataclass(frozen=True)
class Result:
    """Fundamental as peak amplitude in the unit of the data; harmonics and THD in percent of it."""

    fundamental: float
    periods: int
    points: int
    harmonic_pct: tuple[tuple[int, float], ...]
    thd_pct: float
    signed_pct: tuple[tuple[int, float], ...] = ()

    def hd_signed_pct(self, order: int) -> float:
        """The harmonic's part in phase with the fundamental raised to its order, so that y = x + a x^2 gives
        HD2 with the sign of a whatever the phase of x; its mismatch sigma then keeps the sign of each sample."""
        for harmonic, percent in self.signed_pct:
            if harmonic == order:
                return percent
        raise KeyError(f"harmonic {order} was not measured")

    def hd_pct(self, order: int) -> float:
        for harmonic, percent in self.harmonic_pct:
            if harmonic == order:
                return percent
        raise KeyError(f"harmonic {order} was not measured")

    @property
    def harmonics(self) -> tuple[int, ...]:
        return tuple(harmonic for harmonic, _ in self.harmonic_pct)


def orders(harmonics: Iterable[int]) -> list[int]:
    chosen = list(harmonics)
    if not chosen:
        raise ValueError("no harmonic chosen")
    for harmonic in chosen:
        if isinstance(harmonic, bool) or not isinstance(harmonic, (int, np.integer)) or harmonic < 2:
            raise ValueError(f"harmonic {harmonic!r} is not a whole number of 2 or more")
    return sorted({int(harmonic) for harmonic in chosen})


def measure(times: Sequence[float] | np.ndarray, values: Sequence[float] | np.ndarray, fundamental: float,
            harmonics: Iterable[int] = HARMONICS, points: int | None = None) -> Result:
    """Amplitudes at the bins of the fundamental and its harmonics in one record of whole periods.

    With points None the record length is taken from the samples: one less than their number when
    the last sample lies a whole number of periods after the first.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    chosen = orders(harmonics)

    # Check the inputs
    if times.ndim != 1 or values.ndim != 1 or times.size != values.size:
        raise ValueError(f"times and values must be two lists of one length, not {times.shape} and {values.shape}")
    if not (math.isfinite(fundamental) and fundamental > 0):
        raise ValueError(f"fundamental {fundamental!r} Hz is not a positive number")
    if points is not None and (isinstance(points, bool) or points < 2):
        raise ValueError(f"points {points!r} is not a whole number of 2 or more")
    for name, column in (("time", times), ("value", values)):
        bad = np.flatnonzero(~np.isfinite(column))
        if bad.size:
            raise ValueError(f"{name} of sample {bad[0] + 1} is {column[bad[0]]!r}, not a finite number")

    # Check the record length
    count = times.size
    if points is not None and count not in (points, points + 1):
        raise ValueError(f"record holds {count} samples, expected {points} or {points + 1}")
    if count < 2:
        raise ValueError(f"record holds {count} samples, too few to measure")

    # Check the spacing
    step = (times[-1] - times[0]) / (count - 1)
    if not step > 0:
        raise ValueError("time does not increase from the first sample to the last")
    spacing_error = float(np.max(np.abs(np.diff(times) - step)) / step)
    if not spacing_error < SPACING_TOLERANCE:
        raise ValueError(f"samples are not evenly spaced: a step is off by {spacing_error:.3g} of the mean step "
                         f"{step:.6g} s, limit {SPACING_TOLERANCE:g} (ngspice wrdata writes 9 digits unless the deck sets numdgt=15)")

    # Drop the sample that closes the period
    closed = (count - 1) * step * fundamental
    if points is None:
        closing = round(closed) >= 1 and abs(closed - round(closed)) <= COHERENCE_TOLERANCE * round(closed)
    else:
        closing = count == points + 1
    if closing:
        values = values[:-1]
    length = values.size

    # Check the record holds whole periods
    cycles = length * step * fundamental
    periods = round(cycles)
    if periods < 1:
        raise ValueError(f"record spans {cycles:.6g} periods of {fundamental:g} Hz, less than one")
    coherence_error = abs(cycles - periods) / periods
    if coherence_error > COHERENCE_TOLERANCE:
        raise ValueError(f"record is not coherent: it spans {cycles:.9g} periods of {fundamental:g} Hz, "
                         f"off a whole number by {coherence_error:.3g}, limit {COHERENCE_TOLERANCE:g}")

    # Check every bin lies below Nyquist
    for harmonic in [1, *chosen]:
        if 2 * periods * harmonic >= length:
            raise ValueError(f"harmonic {harmonic} falls in bin {periods * harmonic}, at or above the Nyquist bin "
                             f"{length / 2:g} of {length} points")

    # Read the amplitudes
    spectrum = np.fft.rfft(values)
    amplitudes = 2 * np.abs(spectrum) / length
    fundamental_amplitude = float(amplitudes[periods])
    harmonic_amplitudes = [float(amplitudes[periods * harmonic]) for harmonic in chosen]
    if not all(math.isfinite(amplitude) for amplitude in [fundamental_amplitude, *harmonic_amplitudes]):
        raise ValueError("spectrum overflowed")
    if not fundamental_amplitude >= SMALLEST_FUNDAMENTAL:
        raise ValueError(f"fundamental amplitude {fundamental_amplitude:.3g} at {fundamental:g} Hz is below "
                         f"{SMALLEST_FUNDAMENTAL:g}: no fundamental in the record")

    # Relate the harmonics to the fundamental
    percents = tuple((harmonic, 100 * amplitude / fundamental_amplitude)
                     for harmonic, amplitude in zip(chosen, harmonic_amplitudes))
    thd = 100 * math.sqrt(sum(amplitude ** 2 for amplitude in harmonic_amplitudes)) / fundamental_amplitude

    # Project each harmonic on the fundamental's phase times its order
    phase = np.angle(spectrum[periods])
    signed = tuple((harmonic, float(100 * amplitude / fundamental_amplitude
                                    * math.cos(np.angle(spectrum[periods * harmonic]) - harmonic * phase)))
                   for harmonic, amplitude in zip(chosen, harmonic_amplitudes))
    return Result(fundamental_amplitude, periods, length, percents, thd, signed)


def read_record(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Time and the first vector from an ngspice wrdata file, with or without the wr_vecnames header."""
    try:
        text = path.read_bytes().decode("ascii", errors="replace")
    except FileNotFoundError:
        raise ValueError("no such file") from None
    except OSError as error:
        raise ValueError(f"cannot read the file: {error.strerror or error}") from None

    # Parse the lines
    rows: list[list[float]] = []
    width = first = None
    for number, line in enumerate(text.splitlines(), 1):
        tokens = line.split()
        if not tokens:
            continue
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            # Take a text line as the header only where wr_vecnames puts it, above the data and led by time
            if width is None and tokens[0].lower() == "time" and not any(looks_numeric(token) for token in tokens):
                width, first = len(tokens), number
                continue
            raise ValueError(f"line {number} is not numbers: {line.strip()[:60]!r}") from None
        if len(row) < 2:
            raise ValueError(f"line {number} has {len(row)} column, expected time and value")
        if width is None:
            width, first = len(row), number
        elif len(row) != width:
            raise ValueError(f"line {number} has {len(row)} columns, line {first} has {width}")
        for column, name in ((0, "time"), (1, "value")):
            if not math.isfinite(row[column]):
                raise ValueError(f"line {number} has {name} {tokens[column]!r}, not a finite number")
        rows.append(row[:2])
    if not rows:
        raise ValueError("file holds no samples")
    record = np.array(rows)
    return record[:, 0], record[:, 1]


def looks_numeric(token: str) -> bool:
    try:
        float(token)
    except ValueError:
        return False
    return True


def resolve(file: str) -> Path:
    path = Path(file)
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not path.is_absolute():
        return Path(folder) / path
    return path


def harmonic_range(text: str) -> list[int]:
    """Harmonics from '2-9', '2,3,5' or '2-5,7'."""
    chosen: list[int] = []
    try:
        for item in text.split(","):
            low, _, high = item.strip().partition("-")
            first, last = int(low), int(high or low)
            if first < 2 or last < first:
                raise ValueError
            chosen.extend(range(first, last + 1))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a range of harmonics of 2 or more, such as 2-9") from None
    return sorted(set(chosen))


def prefix_name(text: str) -> str:
    if text and not PREFIX.fullmatch(text):
        raise argparse.ArgumentTypeError(f"{text!r} is not a name of letters, digits and underscores")
    return text


def figures(result: Result, prefix: str = "") -> list[tuple[str, float]]:
    named = [(f"hd{harmonic}_pct", result.hd_pct(harmonic)) for harmonic in PRINTED if harmonic in result.harmonics]
    if 2 in result.harmonics:
        named.append(("hd2_signed_pct", result.hd_signed_pct(2)))
    named += [("thd_pct", result.thd_pct), ("fund", result.fundamental)]
    return [(f"{prefix}_{name}" if prefix else name, value) for name, value in named]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m sanlyx.analysis.fft",
        description="Print the harmonic distortion of one ngspice wrdata record of whole periods as 'name = number' "
                    "lines: PREFIX_hd2_pct and PREFIX_hd3_pct where the range holds them, PREFIX_hd2_signed_pct "
                    "(HD2 with the sign of the square-law term), PREFIX_thd_pct "
                    "(root-sum-square over the range) and PREFIX_fund (peak, unit of the data). "
                    "Exit code 0 when measured, 2 when the record is refused.")
    parser.add_argument("--file", required=True, help="wrdata file, relative to $SIGNOFF_DIR when it is set")
    parser.add_argument("--fundamental", type=float, required=True, help="fundamental frequency in Hz")
    parser.add_argument("--points", type=int, required=True,
                        help="record length; one more sample is taken as closing the period and dropped")
    parser.add_argument("--prefix", type=prefix_name, default="", help="start of every printed name")
    parser.add_argument("--harmonics", type=harmonic_range, default=list(HARMONICS),
                        help="harmonics in the THD, default 2-9")
    args = parser.parse_args(argv)
    path = resolve(args.file)

    # Refuse the record with exit code 2, and keep stdout empty for the sign-off tool
    try:
        times, values = read_record(path)
        print(f"fft: read {times.size} samples from {path}", file=sys.stderr)
        result = measure(times, values, args.fundamental, args.harmonics, args.points)
    except Exception as error:
        reason = str(error) if isinstance(error, ValueError) else f"{type(error).__name__}: {error}"
        print(f"error: {path}: {reason}", file=sys.stderr)
        return REFUSED
    print(f"fft: {result.periods} period(s) of {args.fundamental:g} Hz in {result.points} points", file=sys.stderr)

    for name, value in figures(result, args.prefix):
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

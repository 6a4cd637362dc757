"""Figures of the bias block's benches"""

from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

# The band around the final value that settling is read against
STARTUP_BAND = 0.05
SWITCH_BAND = 0.01

# ngspice's note when Newton's method failed and a transient stood in for the operating point
FALLBACK_NOTE = "Transient op started"


class BenchError(ValueError):
    """A record that is missing, garbled or can't give the figure."""


def read_wrdata(path: Path, vectors: int) -> tuple[list[float], list[list[float]]]:
    """The scale and each vector of an ngspice wrdata file, which holds a (scale, value) pair per vector."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    scale: list[float] = []
    values: list[list[float]] = [[] for _ in range(vectors)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * vectors:
            raise BenchError(f"{path}:{number}: {len(words)} columns, expected {2 * vectors}")
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in numbers):
            raise BenchError(f"{path}:{number}: a value is not finite")
        scale.append(numbers[0])
        for index in range(vectors):
            values[index].append(numbers[2 * index + 1])
    if not scale:
        raise BenchError(f"{path}: no data")
    return scale, values


def check_converged(folder: Path) -> None:
    """Refuse a run whose operating point came from ngspice's transient fallback, which may be an unsettled state."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise BenchError(f"{log}: missing, so the operating point's convergence can't be read")
    if FALLBACK_NOTE in log.read_text(errors="replace"):
        raise BenchError(f"{log}: the operating point came from the transient fallback ({FALLBACK_NOTE!r})")


def settling_time(times: list[float], values: list[float], start: float, target: float, band: float) -> float:
    """Time from start until values stay within band of target, with the last exit from the band
    interpolated on its edge; 0 when they are already inside at start."""
    if band <= 0:
        raise BenchError(f"band = {band!r} must be positive")
    if len(times) != len(values) or len(times) < 2:
        raise BenchError("a waveform needs at least two points and one value a time")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError("the times do not rise")
    if start < times[0] or start > times[-1]:
        raise BenchError(f"start = {start!r} lies outside the record, {times[0]!r} to {times[-1]!r}")
    if abs(values[-1] - target) > band:
        raise BenchError(f"not settled: the last value {values[-1]!r} lies outside {target!r} +/- {band!r}")

    # Find the last sample outside the band at or after start
    last = None
    for index in range(len(times) - 1, -1, -1):
        if times[index] < start:
            break
        if abs(values[index] - target) > band:
            last = index
            break
    if last is None:
        return 0.0

    # Interpolate the crossing of the band's edge towards the next sample, which is inside
    edge = target + math.copysign(band, values[last] - target)
    t0, t1, v0, v1 = times[last], times[last + 1], values[last], values[last + 1]
    crossing = t0 + (edge - v0) * (t1 - t0) / (v1 - v0)
    return max(0.0, crossing - start)


def worst(figures: list[float]) -> float:
    """The greatest of several settling times or deviations."""
    if not figures:
        raise BenchError("no figures to choose from")
    return max(figures)


def worst_signed(figures: list[float]) -> float:
    """The figure of greatest magnitude, with its sign."""
    if not figures:
        raise BenchError("no figures to choose from")
    return max(figures, key=abs)


def startup(folder: Path) -> dict[str, float]:
    check_converged(folder)
    _, (dc, ramp_end) = read_wrdata(folder / "startup_dc.txt", 2)
    times, (current,) = read_wrdata(folder / "startup.txt", 1)
    reference = dc[0]
    if reference <= 0:
        raise BenchError(f"the reference current's DC value is {reference!r} A, not a sourced current")
    settle = settling_time(times, current, ramp_end[0], reference, STARTUP_BAND * reference)
    return {"iref_dc_ua": reference * 1e6, "iref_end_pct": (current[-1] / reference - 1) * 100,
            "startup_us": settle * 1e6}


def ratio(folder: Path) -> dict[str, float]:
    """Slice 1's I_B / (IA1 + IA2) against n / 2 at each operating point, or its legs' largest current at n = 0."""
    check_converged(folder)
    _, (codes, ia1, ia2, follower, ib) = read_wrdata(folder / "slice_ratio.txt", 5)
    if len(set(codes)) != 1 or codes[0] not in (0, 1, 2, 3, 4):
        raise BenchError(f"codes {sorted(set(codes))} are not one code from 0 to 4")
    code = int(codes[0])
    if code == 0:
        leak = max(abs(value) for column in (ia1, ia2, follower, ib) for value in column)
        return {"leak_na": leak * 1e9}

    # IB flows into the sink, so its source reads it negative
    errors = []
    for first, second, sink in zip(ia1, ia2, ib):
        if first + second <= 0:
            raise BenchError(f"IA1 + IA2 = {first + second!r} A at code {code}, not a sourced current")
        errors.append((-sink / (first + second) / (code / 2) - 1) * 100)
    return {"ratio_error_pct": worst_signed(errors)}


def switch(folder: Path) -> dict[str, float]:
    """IB of the stepped slice settling after each edge, and the other slices' largest relative move."""
    check_converged(folder)
    _, (rise, fall) = read_wrdata(folder / "switch_times.txt", 2)
    times, columns = read_wrdata(folder / "switch.txt", 29)
    stepped, others = [-value for value in columns[0]], columns[1:]
    on, off = rise[0], fall[0]
    if not times[0] < on < off < times[-1]:
        raise BenchError(f"the edges at {on!r} and {off!r} s do not lie inside the record")

    # The on value is the last one before the falling edge
    before_off = max(index for index, time in enumerate(times) if time <= off)
    level = stepped[before_off]
    if level <= 0:
        raise BenchError(f"IB of the stepped slice is {level!r} A when on")
    rising = settling_time(times[:before_off + 1], stepped[:before_off + 1], on, level, SWITCH_BAND * level)
    falling = settling_time(times, stepped, off, 0.0, SWITCH_BAND * level)

    # Every other leg against its value just before the rising edge
    before_on = max(index for index, time in enumerate(times) if time <= on)
    moves = []
    for column in others:
        reference = column[before_on]
        if reference == 0:
            raise BenchError("a leg of another slice carries no current before the step")
        moves.append(max(abs(value / reference - 1) for value in column[before_on:]) * 100)
    return {"switch_settle_us": worst([rising, falling]) * 1e6, "disturb_pct": worst(moves)}


def converged(folder: Path) -> dict[str, float]:
    """Only the convergence check, for a deck that prints its own figures."""
    check_converged(folder)
    return {}


COMMANDS = {"startup": startup, "ratio": ratio, "switch": switch, "converged": converged}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m sanlyx.analysis.bias_bench")
    parser.add_argument("bench", choices=sorted(COMMANDS))
    parser.add_argument("--dir", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")),
                        help="the run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    try:
        figures = COMMANDS[arguments.bench](arguments.dir)
    except BenchError as error:
        print(f"bias_bench {arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

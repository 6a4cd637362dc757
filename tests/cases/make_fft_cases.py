#!/usr/bin/env python3
"""FFT distortion cases"""

from __future__ import annotations

import math
import sys
from collections.abc import Callable
from pathlib import Path

HERE = Path(__file__).resolve().parent
FREQUENCY = 15e3
AMPLITUDE = 25e-6
POINTS = 512
SQUARE_LAW = 1234.0

# Harmonic number, amplitude relative to the fundamental, phase in radians
DISTORTION = ((2, 0.01, 0.0), (3, 0.005, 0.0))
SHIFTED = ((2, 0.01, 1.1), (3, 0.005, -2.3))

Signal = Callable[[float], float]


def times(count: int = POINTS + 1, periods: float = 1.0, start: float = 0.5) -> list[float]:
    """Sample times from start periods on, the last one periods later, as linearize spaces them."""
    return [(start + i * periods / (count - 1)) / FREQUENCY for i in range(count)]


def tones(harmonics: tuple[tuple[int, float, float], ...], phase: float = 0.0, offset: float = 0.0) -> Signal:
    # Use math.sin, because numpy's vector sine may differ in the last bit from one machine to the next
    def signal(t: float) -> float:
        angle = 2 * math.pi * FREQUENCY * t
        value = offset + math.sin(angle + phase)
        for order, size, shift in harmonics:
            value += size * math.sin(order * angle + shift)
        return AMPLITUDE * value
    return signal


def square_law(t: float) -> float:
    x = AMPLITUDE * math.sin(2 * math.pi * FREQUENCY * t)
    return x + SQUARE_LAW * x * x


def zero(t: float) -> float:
    return 0.0


DISTORTED = tones(DISTORTION)
PURE = tones(())


def line(*columns: float) -> str:
    # Print as ngspice wrdata does after 'set numdgt=15'
    return "".join(f"{column: .15e} " for column in columns) + "\n"


def record(stamps: list[float], signal: Signal) -> str:
    return "".join(line(t, signal(t)) for t in stamps)


def moved(index: int, fraction: float) -> list[float]:
    """One closed period with one sample moved by a fraction of the step, the ends left in place."""
    stamps = times()
    step = (stamps[-1] - stamps[0]) / POINTS
    stamps[index] += fraction * step
    return stamps


def garbled() -> str:
    lines = record(times(), DISTORTED).splitlines(keepends=True)
    lines[200] = "Error: no such vector v(out)\n"
    return "".join(lines)


def garbled_first() -> str:
    """A first line of text that is not the wr_vecnames header."""
    lines = record(times(), DISTORTED).splitlines(keepends=True)
    lines[0] = "Error: no such vector\n"
    return "".join(lines)


def with_nan() -> str:
    stamps = times()
    return "".join(line(t, math.nan if i == 100 else DISTORTED(t)) for i, t in enumerate(stamps))


def two_vectors() -> str:
    """Two vectors under the header that wr_vecnames adds, each with its own time column."""
    header = " time            v(out)          time            v(mid)         \n"
    half = tones((), phase=0.4)
    return header + "".join(line(t, DISTORTED(t), t, 0.5 * half(t)) for t in times())


CASES: dict[str, Callable[[], str]] = {
    "distorted": lambda: record(times(), DISTORTED),
    "shifted": lambda: record(times(), tones(SHIFTED, phase=0.7, offset=0.12)),
    "pure": lambda: record(times(), PURE),
    "square_law": lambda: record(times(), square_law),
    "three_periods": lambda: record(times(periods=3.0), DISTORTED),
    "open": lambda: record(times()[:-1], DISTORTED),
    "two_vectors": two_vectors,
    "incoherent": lambda: record(times(periods=1.01), DISTORTED),
    "garbled": garbled,
    "garbled_first": garbled_first,
    "nan": with_nan,
    "short": lambda: record(times(count=400), DISTORTED),
    "spacing_inside": lambda: record(moved(256, 0.99e-6), DISTORTED),
    "spacing_past": lambda: record(moved(256, 1.01e-6), DISTORTED),
    "span_inside": lambda: record(times(periods=1 + 0.99e-6), DISTORTED),
    "span_past": lambda: record(times(periods=1 + 1.01e-6), DISTORTED),
    "coarse": lambda: record(times(count=17), DISTORTED),
    "zero": lambda: record(times(), zero),
}


def main(folder: Path = HERE) -> list[Path]:
    written = []
    for name, build in CASES.items():
        path = folder / f"fft_{name}.txt"
        path.write_text(build())
        print(f"wrote {path} ({path.stat().st_size} bytes)")
        written.append(path)
    return written


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else HERE)

#!/usr/bin/env python3
"""AC sweep cases for the fit"""

from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent / "fit"
# The benches' grid: 200 points a decade from 1 kHz to 100 MHz
FREQUENCY = np.logspace(3, 8, 1001)


def lines(response: np.ndarray) -> str:
    return "".join(f" {f:.8e} {h.real:.8e} {h.imag:.8e} \n" for f, h in zip(FREQUENCY, response))


def main(folder: Path = HERE) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    s = 1j * FREQUENCY

    # Write an LP whose only pole lies far above the sweep, so its phase never turns 90 degrees
    flat = 1 / (1 + s / 10e9)
    cases = {"flat_lp.txt": lines(flat)}

    # Write the C1-open response of finding R9, poles near 152 kHz and 16 MHz
    cases["c1_open.txt"] = lines(1 / ((1 + s / 152e3) * (1 + s / 16e6)))

    # Garble a good sweep: a word that is no number, and a line with two fields
    good = lines(flat).splitlines(keepends=True)
    garbled = good.copy()
    garbled[500] = garbled[500].replace("e", "x", 1)
    cases["garbled.txt"] = "".join(garbled)
    short = good.copy()
    short[10] = " ".join(short[10].split()[:2]) + "\n"
    cases["two_fields.txt"] = "".join(short)
    for name, text in cases.items():
        (folder / name).write_text(text)
        print(f"wrote {folder / name}")


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else HERE)

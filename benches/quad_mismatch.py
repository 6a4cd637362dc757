#!/usr/bin/env python3
"""HBT quad mismatch study"""

from __future__ import annotations

import argparse
import csv
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sanlyx import ngspice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "quad_mismatch.spice"
RESULT = "quad_mismatch.txt"
DEVICES = "abcd"
TIMEOUT_SECONDS = 120

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
THERMAL_VOLTAGE = BOLTZMANN * (27 + 273.15) / CHARGE

# Off values must agree to 0.1 uV, far below the 27 uV of a 0.1 % area error
OFF_TOLERANCE = 1e-7
KEYS = ("seed", "current_step",
        *(f"{kind}_{device}" for kind in ("vbe", "area", "vbe_off", "vbe_step") for device in DEVICES))
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


@dataclass(frozen=True)
class Statistics:
    seeds: list[int]
    slope: np.ndarray
    area_error: dict[str, np.ndarray]
    unit_area_error: dict[str, np.ndarray]
    delta: np.ndarray

    @property
    def samples(self) -> int:
        return len(self.seeds)

    def sigma(self, values: np.ndarray) -> float:
        return float(np.std(values, ddof=1))


def read_result(path: Path) -> dict[str, float]:
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no result file, the deck did not finish")
    values: dict[str, float] = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: unreadable line {line!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise ValueError(f"{path}:{number}: {match[1]} is not a number: {match[2]!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: {match[1]} is {value}")
        values[match[1]] = value
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return values


def statistics(samples: list[dict[str, float]]) -> Statistics:
    if len(samples) < 2:
        raise ValueError(f"a sigma needs at least 2 samples, got {len(samples)}")

    # Check that mismatch was on, and off where switched off
    for sample in samples:
        seed = int(sample["seed"])
        off = [sample[f"vbe_off_{device}"] for device in DEVICES]
        if max(off) - min(off) > OFF_TOLERANCE:
            raise ValueError(f"seed {seed}: V_BE differs by {(max(off) - min(off)) * 1e6:.3f} uV with mismatch off")
        on = [sample[f"vbe_{device}"] for device in DEVICES]
        if max(on) - min(on) <= OFF_TOLERANCE:
            raise ValueError(f"seed {seed}: V_BE of A to D agree with mismatch on, so no mismatch was drawn")

    # Take the slope dV_BE/dln(I) from the current step
    if any(sample["current_step"] <= 1 for sample in samples):
        raise ValueError("the current step must raise the current")
    slope = np.array([
        np.mean([sample[f"vbe_step_{device}"] - sample[f"vbe_off_{device}"] for device in DEVICES])
        / math.log(sample["current_step"]) for sample in samples])
    if np.any(slope <= 0):
        raise ValueError("V_BE did not rise with the current step")

    # Convert V_BE shifts to area errors
    # A larger area needs less V_BE for the same current, so the sign is turned.
    area_error = {
        device: np.array([-(sample[f"vbe_{device}"] - sample[f"vbe_off_{device}"]) for sample in samples]) / slope
        for device in DEVICES}
    unit_area_error = {device: np.log([sample[f"area_{device}"] for sample in samples]) for device in DEVICES}

    # Form the loop error of A-C-D-B
    volts = {device: np.array([sample[f"vbe_{device}"] for sample in samples]) for device in DEVICES}
    delta = (volts["a"] - volts["b"] - volts["c"] + volts["d"]) / slope

    return Statistics([int(sample["seed"]) for sample in samples], slope, area_error, unit_area_error, delta)


def hd2(delta: float, x: float) -> float:
    return delta * x / 4


def hd2_exact(delta: float, x: float, points: int = 256) -> float:
    phase = 2 * np.pi * np.arange(points) / points
    output = np.tanh(np.arctanh(x * np.sin(phase)) + delta / 2)
    spectrum = np.abs(np.fft.rfft(output))
    return float(spectrum[2] / spectrum[1])


def run_sample(seed: int, folder: Path) -> dict[str, float]:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / RESULT).unlink(missing_ok=True)

    # Run ngspice on one thread, with the kit's set-up
    try:
        ngspice.run(DECK, folder, defines={"seed": str(seed)}, timeout=TIMEOUT_SECONDS)
    except RuntimeError as error:
        raise RuntimeError(f"seed {seed}: {error}") from None

    values = read_result(folder / RESULT)
    if int(values["seed"]) != seed:
        raise RuntimeError(f"seed {seed}: result file holds seed {values['seed']:g}")
    return values


def percent(value: float) -> str:
    return f"{100 * value:.3f} %"


def interval(sigma: float, samples: int) -> tuple[float, float]:
    spread = 1.96 / math.sqrt(2 * (samples - 1))
    return sigma * (1 - spread), sigma * (1 + spread)


def report(result: Statistics, x: float, cells: int) -> None:
    print(f"\n{result.samples} samples, seeds {result.seeds[0]} to {result.seeds[-1]}, tt, 27 C, 25 uA per device")
    print(f"slope dV_BE/dln(I): {1e3 * float(np.mean(result.slope)):.3f} mV (kT/q is {1e3 * THERMAL_VOLTAGE:.3f} mV)")
    print(f"{'quantity':<16}{'mean':>12}{'sigma':>12}{'from units':>14}")
    for device in DEVICES:
        from_units = result.sigma(result.unit_area_error[device])
        print(f"{'dA/A ' + device.upper():<16}{percent(float(np.mean(result.area_error[device]))):>12}"
              f"{percent(result.sigma(result.area_error[device])):>12}{percent(from_units):>14}")
    sigma_delta = result.sigma(result.delta)
    print(f"{'delta':<16}{percent(float(np.mean(result.delta))):>12}{percent(sigma_delta):>12}")
    low, high = interval(sigma_delta, result.samples)
    print(f"sigma of delta, approximate 95 % interval: {percent(low)} to {percent(high)}")

    # Compare the V_BE route with the drawn unit areas
    worst = max(float(np.max(np.abs(result.area_error[device] - result.unit_area_error[device]))) for device in DEVICES)
    print(f"largest gap between V_BE and unit-area estimates: {percent(worst)}")

    one_cell = hd2(sigma_delta, x)
    print(f"HD2 sigma at x = {x}: {percent(one_cell)} for one cell (exact at delta = 1 sigma: "
          f"{percent(hd2_exact(sigma_delta, x))}), {percent(math.sqrt(cells) * one_cell)} for {cells} cells")


def write_table(path: Path, samples: list[dict[str, float]], result: Statistics) -> None:
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed", *(f"area_error_{device}" for device in DEVICES), "delta", "slope"])
        for index, sample in enumerate(samples):
            writer.writerow([int(sample["seed"]), *(f"{result.area_error[device][index]:.6e}" for device in DEVICES),
                             f"{result.delta[index]:.6e}", f"{result.slope[index]:.6e}"])


def main() -> int:
    parser = argparse.ArgumentParser(description="Monte Carlo of the hbt_quad V_BE mismatch")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2, 3))
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "quad_mismatch")
    parser.add_argument("--x", type=float, default=0.5)
    parser.add_argument("--cells", type=int, default=3)
    arguments = parser.parse_args()

    seeds = list(range(arguments.first_seed, arguments.first_seed + arguments.samples))
    folder = arguments.output / f"samples{arguments.samples}"
    print(f"running {len(seeds)} samples of {DECK.relative_to(ROOT)} in {folder}, {arguments.jobs} at a time")
    start = time.monotonic()

    # Run the samples
    def one(seed: int) -> dict[str, float]:
        values = run_sample(seed, folder / f"seed{seed:04d}")
        shifts = "  ".join(f"{device.upper()} {1e3 * (values[f'vbe_{device}'] - values[f'vbe_off_{device}']):+.3f}"
                           for device in DEVICES)
        print(f"seed {seed:4d}: dV_BE mV  {shifts}", flush=True)
        return values

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        samples = list(pool.map(one, seeds))
    print(f"{len(samples)} runs in {time.monotonic() - start:.1f} s")

    # Summarise
    result = statistics(samples)
    report(result, arguments.x, arguments.cells)
    write_table(folder / "samples.csv", samples, result)
    print(f"per-sample values in {folder / 'samples.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

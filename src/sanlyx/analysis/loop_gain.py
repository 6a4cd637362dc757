"""Loop gain from double injection"""

from __future__ import annotations

import math
import re
from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class LoopError(ValueError):
    """Input the analysis refuses; the message says which."""


@dataclass(frozen=True)
class Margin:
    crossover_hz: float
    phase_margin_deg: float
    first_gain: float


def combine(voltage_ratio: np.ndarray, current_ratio: np.ndarray) -> np.ndarray:
    """The loop gain T from Middlebrook's two injections, T = (Tv Ti - 1) / (Tv + Ti + 2).

    Tv = -v(return) / v(drive) with a voltage injected in series at the break, and Ti = i(return) / i(drive)
    with a current injected into it, so that both are positive at DC for negative feedback."""
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    if tv.shape != ti.shape:
        raise LoopError(f"the two injections have {tv.size} and {ti.size} points")
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise LoopError("Tv + Ti + 2 is zero at some frequency")
    return (tv * ti - 1) / denominator


def margin(frequencies: Sequence[float] | np.ndarray, loop: Sequence[complex] | np.ndarray) -> Margin:
    """Crossover and phase margin of a negative-feedback loop gain, from its first fall through 1."""
    freq = np.asarray(frequencies, dtype=float)
    gain = np.asarray(loop, dtype=complex)
    if freq.size != gain.size or freq.size < 2:
        raise LoopError(f"{freq.size} frequencies and {gain.size} loop gains, expected equal and at least 2")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(gain)):
        raise LoopError("the sweep holds a value that is not finite")
    if np.any(np.diff(freq) <= 0):
        raise LoopError("the frequencies do not rise")
    if gain[0].real <= 0:
        raise LoopError(f"the loop gain at {freq[0]:g} Hz is {gain[0]:.4g}, not positive: no negative feedback")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise LoopError(f"the loop gain is {magnitude[0]:.4g} at {freq[0]:g} Hz, so it never crosses 1")

    # Find the first fall through 1 and interpolate on log frequency
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise LoopError(f"the loop gain is still {magnitude[-1]:.4g} at {freq[-1]:g} Hz")
    upper = int(below[0])
    lower = upper - 1
    fraction = (math.log(magnitude[lower]) / (math.log(magnitude[lower]) - math.log(magnitude[upper])))
    crossover = math.exp(math.log(freq[lower]) + fraction * (math.log(freq[upper]) - math.log(freq[lower])))

    # Unwrap the phase from DC so that a lag past 180 degrees stays a lag
    phase = np.degrees(np.unwrap(np.angle(gain)))
    at_crossover = phase[lower] + fraction * (phase[upper] - phase[lower])
    return Margin(crossover, 180.0 + at_crossover, float(magnitude[0]))


def read_ratio(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and a complex ratio from a wrdata file of its real and imaginary parts."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: missing, the simulation did not write it")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise LoopError(f"{path}: not numbers ({error})") from None
    if data.shape[1] != 3 or data.shape[0] < 2:
        raise LoopError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected frequency, real, imaginary")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


# Break a loop inside a subcircuit

def break_gate(netlist: str, cell: str, channel: tuple[str, str], gate: str, drive: str) -> str:
    """The netlist with the gate of every MOS between the nets `channel` and gated by `gate` moved to a new net
    `drive`, and both nets made ports of `cell` at the end of its port list, so that a bench can inject between
    them. The device is found by its nets, which an extraction keeps, and not by its name, which it does not;
    net names are compared without case, as ngspice does."""
    start = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", netlist, re.MULTILINE | re.IGNORECASE)
    if start is None:
        raise LoopError(f"no .subckt {cell} in the netlist")
    end = re.search(r"^\.ends\b", netlist[start.end():], re.MULTILINE | re.IGNORECASE)
    if end is None:
        raise LoopError(f".subckt {cell} has no .ends")
    body = netlist[start.end():start.end() + end.start()]
    ports = start.group(1).split()
    if gate.lower() in map(str.lower, ports) or drive.lower() in map(str.lower, ports):
        raise LoopError(f"{gate} or {drive} is already a port of {cell}")
    if re.search(rf"\b{re.escape(drive)}\b", body, re.IGNORECASE):
        raise LoopError(f"net {drive} is already used in {cell}")

    # Move the gate of the devices between the channel nets
    wanted = sorted(net.lower() for net in channel)
    lines, count = [], 0
    for line in body.split("\n"):
        words = line.split()
        if (len(words) > 5 and words[0][0] in "XxMm" and re.search(r"mos", words[5], re.IGNORECASE)
                and words[2].lower() == gate.lower() and sorted((words[1].lower(), words[3].lower())) == wanted):
            words[2] = drive
            line = " ".join(words)
            count += 1
        lines.append(line)
    if count == 0:
        raise LoopError(f"0 devices between {' and '.join(channel)} with gate {gate} in {cell}, expected one or more")
    body = "\n".join(lines)
    if not re.search(rf"\b{re.escape(gate)}\b", body, re.IGNORECASE):
        raise LoopError(f"net {gate} has no other device in {cell}, so the loop has no return side")

    header = f".subckt {cell} {' '.join(ports)} {gate} {drive}"
    return netlist[:start.start()] + header + body + netlist[start.end() + end.start():]

"""Units and range checks"""

from __future__ import annotations

import dataclasses
import math
from typing import Any


class Micron(float):
    unit = "um"


class Ampere(float):
    unit = "A"


class Ohm(float):
    unit = "ohm"


class Farad(float):
    unit = "F"


class Ratio(float):
    unit = ""


class Count(int):
    unit = ""


GRID = 0.005


@dataclasses.dataclass(frozen=True)
class Range:
    low: float
    high: float
    unit: str = ""
    grid: float | None = None
    step: int | None = None

    def describe(self) -> str:
        text = f"{self.low:g} to {self.high:g}{' ' + self.unit if self.unit else ''}"
        if self.grid:
            text += f" on a {self.grid:g} {self.unit} grid"
        if self.step:
            text += f" in steps of {self.step}"
        return text

    def check(self, name: str, value: Any) -> None:
        wrong = isinstance(value, bool) or not isinstance(value, (int, float))
        if not wrong:
            wrong = not math.isfinite(value) or not self.low <= value <= self.high
        if not wrong and self.grid:
            wrong = abs(value / self.grid - round(value / self.grid)) > 1e-6
        if not wrong and self.step:
            wrong = value != int(value) or int(value) % self.step != 0
        if wrong:
            raise ValueError(f"{name} = {value!r} is outside its range, {self.describe()}")


def quantity(default: Any, low: float, high: float, unit: str = "", grid: float | None = None,
             step: int | None = None) -> Any:
    """A dataclass field whose value must lie in [low, high]."""
    return dataclasses.field(default=default, metadata={"range": Range(low, high, unit, grid, step)})


def length(default: float, low: float, high: float, grid: float = GRID) -> Any:
    return quantity(default, low, high, "um", grid)


def count(default: int, low: int, high: int, step: int = 1) -> Any:
    return quantity(default, low, high, "", None, step)


def check_ranges(instance: Any) -> None:
    """Raise ValueError for the first field of a dataclass instance that is out of its range."""
    for field in dataclasses.fields(instance):
        limits = field.metadata.get("range")
        if limits is not None:
            limits.check(field.name, getattr(instance, field.name))


def snap(value: float, grid: float = GRID) -> float:
    return round(round(value / grid) * grid, 6)


def ranges_of(cls: type) -> dict[str, Range]:
    return {field.name: field.metadata["range"] for field in dataclasses.fields(cls) if "range" in field.metadata}

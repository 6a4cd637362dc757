"""Generator base class"""

from __future__ import annotations

import dataclasses
import re
from pathlib import Path

import klayout.db as db

from . import kit
from .units import check_ranges
from .writers import gds, lef, spice

CELL_NAME = re.compile(r"^[a-z][a-z0-9_]*$")


@dataclasses.dataclass(frozen=True)
class Generator:
    """A cell generator: fields with checked ranges, a schematic, a layout and an abstract."""

    name: str = ""
    kit: str = kit.KIT

    def __post_init__(self) -> None:
        if not isinstance(self.name, str) or not CELL_NAME.match(self.name):
            raise ValueError(f"name = {self.name!r} is outside its range, lower-case letters, digits and _")
        kit.check_kit(self.kit)
        check_ranges(self)
        self.validate()

    def validate(self) -> None:
        """Rules between fields; raise ValueError naming the field."""

    @property
    def generator(self) -> str:
        return f"{type(self).__module__}.{type(self).__name__}"

    @property
    def ports(self) -> tuple[str, ...]:
        return self.subckt().ports

    @property
    def has_layout(self) -> bool:
        """False for a cell that is signed off on its schematic until its layout is drawn."""
        return True

    def subckt(self) -> spice.Subckt:
        raise NotImplementedError

    def draw(self, layout: db.Layout) -> db.Cell:
        raise NotImplementedError

    def build(self) -> tuple[db.Layout, db.Cell]:
        """A new layout with this cell drawn in it; keep the layout while the cell is used."""
        layout = kit.new_layout(self.kit)
        return layout, self.draw(layout)

    def spice(self, folder: Path) -> Path:
        return spice.write(self.subckt(), self.generator, Path(folder) / f"{self.name}.spice")

    def gds(self, folder: Path) -> Path:
        layout, cell = self.build()
        return gds.write(cell, Path(folder) / f"{self.name}.gds")

    def lef(self, folder: Path) -> Path:
        layout, cell = self.build()
        return lef.write(cell, self.generator, Path(folder) / f"{self.name}.lef")

    def write_all(self, gds_folder: Path, spice_folder: Path, lef_folder: Path) -> list[Path]:
        layout, cell = self.build()
        return [gds.write(cell, Path(gds_folder) / f"{self.name}.gds"),
                self.spice(spice_folder),
                lef.write(cell, self.generator, Path(lef_folder) / f"{self.name}.lef")]

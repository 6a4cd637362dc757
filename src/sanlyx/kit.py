"""SG13G2 layers, drawing rules and PCells"""

from __future__ import annotations

import os
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
DBU = 0.001
GRID = 0.005

LAYERS: dict[str, tuple[int, int]] = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "TRANS": (26, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "EmWind": (33, 0),
    "MIM": (36, 0),
    "Substrate": (40, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "TEXT": (63, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "prBoundary": (189, 4),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1", "TopMetal1": "TopVia2"}
PIN_PURPOSE = 2
LABEL_PURPOSE = 25

# Drawing rules of the kit's DRC deck, in um
RULES = {
    "Act.a": 0.15, "Act.b": 0.21,
    "Cnt.a": 0.16, "Cnt.b": 0.18, "Cnt.c": 0.07,
    "pSD.a": 0.31, "pSD.b": 0.31, "pSD.c1": 0.03,
    "NW.a": 0.62, "NW.b": 0.62, "NW.e": 0.24,
    "M1.a": 0.16, "M1.b": 0.18, "M1.c1": 0.05, "M1.d": 0.09,
    "Mn.a": 0.20, "Mn.b": 0.21, "Mn.d": 0.144,
    "V1.a": 0.19, "V1.b": 0.22, "V1.c1": 0.05,
    "Vn.a": 0.19, "Vn.b": 0.22, "Vn.c1": 0.05,
}


def layer(layout: db.Layout, name: str, purpose: int | None = None) -> int:
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype if purpose is None else purpose)


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    return Path(root)


def check_kit(kit: str) -> str:
    if kit != KIT:
        raise ValueError(f"kit = {kit!r} is not supported; Sanlyx draws on {KIT} only")
    return kit


def load(kit: str = KIT) -> db.Library:
    """The kit's PCell library, loaded from PDK_ROOT once per process."""
    check_kit(kit)
    library = db.Library.library_by_name(LIBRARY)
    if library is not None:
        return library
    klayout_dir = pdk_root() / KIT / "libs.tech" / "klayout"
    python_dir = klayout_dir / "python"
    if not (python_dir / "sg13g2_pycell_lib").is_dir():
        raise RuntimeError(f"the kit's PCell library is missing under {python_dir}")
    for path in (python_dir, python_dir / "pycell4klayout-api" / "source" / "python"):
        if str(path) not in sys.path:
            sys.path.append(str(path))
    # The kit's library writes each PCell module, preprocessed, to a file of a fixed name in the temporary folder
    # (via_stack_code_pre.py and the like), runs it and deletes it. Builds that start at the same time, as the
    # faults' builds in signoff do, then delete each other's files: a fault build failed so with FileNotFoundError.
    # The import runs with a temporary folder of this process's own.
    private = tempfile.mkdtemp(prefix="sanlyx-kit-")
    shared, tempfile.tempdir = tempfile.tempdir, private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)

    library = db.Library.library_by_name(LIBRARY)
    if library is None:
        raise RuntimeError(f"the kit's PCell library did not register {LIBRARY}")
    return library


def new_layout(kit: str = KIT) -> db.Layout:
    load(kit)
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = TECHNOLOGY
    return layout


def um(value: float) -> str:
    """A length as the PCells take it, such as '0.9u'."""
    return f"{round(value, 4):g}u"


def pcell(layout: db.Layout, name: str, **params: str) -> db.Cell:
    """Place a variant of an SG13_dev PCell; every parameter is passed as a string."""
    library = load()
    if library.layout().pcell_declaration(name) is None:
        raise ValueError(f"{LIBRARY} has no PCell {name!r}")
    for key, value in params.items():
        if not isinstance(value, str):
            raise TypeError(f"PCell parameter {key} must be a string such as '2u', not {value!r}")
    cell = layout.create_cell(name, LIBRARY, dict(params))
    if cell is None:
        raise RuntimeError(f"{LIBRARY} did not draw {name} with {params}")
    return cell

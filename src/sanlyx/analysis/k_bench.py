"""Bench k at tt as a deck of its own"""

from __future__ import annotations

import re
from collections.abc import Sequence
from pathlib import Path

from .. import kit, ngspice

ROOT = Path(__file__).resolve().parents[3]
# Include the kit's tt libraries as signoff does
CORNER_LIBRARIES = (("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
                    ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt"))
FIGURE = re.compile(r"^k\s*=\s*(\S+)\s*$", re.M)


def deck(cells: str, kratio: float, root: Path = ROOT, preamble: Sequence[str] = ()) -> str:
    """benches/k.spice at tt, 27 C and Y at VCM, with the given cells; preamble lines go before the models."""
    models = kit.pdk_root() / kit.KIT / "libs.tech" / "ngspice" / "models"
    body = (root / "benches" / "k.spice").read_text().splitlines()[1:]
    kept = [line for line in body if not re.match(r"\.param\s+(kratio|ydc)\b", line)]
    if len(kept) != len(body) - 2:
        raise ValueError("benches/k.spice does not set kratio and ydc with one .param each")
    header = [f"* bench k with {kratio:g} for kratio, tt, 27 C, written by sanlyx.analysis.k_bench", *preamble]
    header += [f".lib {models / name} {section}" for name, section in CORNER_LIBRARIES]
    header += [f".include {models / 'sg13g2_bondpad.lib'}", ".option reltol=1e-5", ".temp 27", ".param vdd=3.3",
               f".param kratio={kratio:g}", ".param ydc=0.0"]
    return "\n".join(header + [cells] + kept) + "\n"


def simulated_k(folder: Path, cells: str, kratio: float, root: Path = ROOT, preamble: Sequence[str] = ()) -> float:
    """k that bench k prints with the given cells."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "k.sp"
    path.write_text(deck(cells, kratio, root, preamble))
    printed = ngspice.run(path, folder, timeout=600)
    found = FIGURE.findall(printed)
    if len(found) != 1:
        raise RuntimeError(f"{path}: expected one 'k = ' line, found {len(found)}")
    return float(found[0])

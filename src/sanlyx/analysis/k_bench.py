"""Benches k and eccii_op at tt as decks of their own"""

from __future__ import annotations

import math
import re
from collections.abc import Sequence
from pathlib import Path

from .. import kit, ngspice

ROOT = Path(__file__).resolve().parents[3]
# Include the kit's tt libraries as signoff does
CORNER_LIBRARIES = (("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
                    ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt"))
# Parameters that signoff sets on each bench, and that the bench's own .param lines give way to here
PARAMETERS = {"k": ("kratio", "ydc"), "eccii_op": ("kratio",)}


def tt_libraries() -> list[str]:
    """The .lib lines of the kit's tt corner, as signoff writes them."""
    models = kit.pdk_root() / kit.KIT / "libs.tech" / "ngspice" / "models"
    return [f".lib {models / name} {section}" for name, section in CORNER_LIBRARIES]


def deck(cells: str, kratio: float, root: Path = ROOT, preamble: Sequence[str] = (), bench: str = "k") -> str:
    """benches/BENCH.spice at tt, 27 C and Y at VCM, with the given cells; preamble lines go before the models."""
    names = PARAMETERS[bench]
    models = kit.pdk_root() / kit.KIT / "libs.tech" / "ngspice" / "models"
    body = (root / "benches" / f"{bench}.spice").read_text().splitlines()[1:]
    kept = [line for line in body if not re.match(rf"\.param\s+({'|'.join(names)})\b", line)]
    if len(kept) != len(body) - len(names):
        raise ValueError(f"benches/{bench}.spice does not set {' and '.join(names)} with one .param each")
    header = [f"* bench {bench} with {kratio:g} for kratio, tt, 27 C, written by sanlyx.analysis.k_bench", *preamble]
    header += tt_libraries()
    header += [f".include {models / 'sg13g2_bondpad.lib'}", ".option reltol=1e-5", ".temp 27", ".param vdd=3.3",
               f".param kratio={kratio:g}"]
    if "ydc" in names:
        header.append(".param ydc=0.0")
    return "\n".join(header + [cells] + kept) + "\n"


def figure(printed: str, name: str, source: str = "the deck") -> float:
    """The one finite number that a deck printed as 'NAME = number'."""
    found = re.findall(rf"^{re.escape(name)}\s*=(.*)$", printed, re.M)
    if len(found) != 1:
        raise RuntimeError(f"{source}: expected one '{name} = ' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise RuntimeError(f"{source}: '{name} ={found[0]}' is not a number") from None
    if not math.isfinite(value):
        raise RuntimeError(f"{source}: '{name} ={found[0]}' is not finite")
    return value


def simulated(folder: Path, cells: str, kratio: float, names: Sequence[str], root: Path = ROOT,
              preamble: Sequence[str] = (), bench: str = "k") -> dict[str, float]:
    """The named figures that the bench prints with the given cells."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{bench}.sp"
    path.write_text(deck(cells, kratio, root, preamble, bench))
    printed = ngspice.run(path, folder, timeout=600)
    return {name: figure(printed, name, str(path)) for name in names}


def simulated_k(folder: Path, cells: str, kratio: float, root: Path = ROOT, preamble: Sequence[str] = ()) -> float:
    """k that bench k prints with the given cells."""
    return simulated(folder, cells, kratio, ("k",), root, preamble)["k"]

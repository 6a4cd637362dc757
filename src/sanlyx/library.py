"""Signed-off cells of the library"""

from __future__ import annotations

from .blocks import eccii
from .generator import Generator
from .primitives import cap_array, mos_array, res_array
from .primitives.guard_ring import GuardRing
from .primitives.hbt_quad import HbtQuad


def cells() -> dict[str, Generator]:
    chosen: list[Generator] = [
        GuardRing(name="sub_ring", well="substrate"),
        GuardRing(name="nwell_ring", well="nwell"),
        HbtQuad(name="hbt_quad", units=12),
        HbtQuad(name="gain_quad", units=96),
        *mos_array.cells(),
        res_array.cells(),
        cap_array.cells(),
        *eccii.cells(),
    ]
    return {generator.name: generator for generator in chosen}

"""Signed-off cells of the library"""

from __future__ import annotations

from .generator import Generator
from .primitives.guard_ring import GuardRing
from .primitives.hbt_quad import HbtQuad


def cells() -> dict[str, Generator]:
    chosen: list[Generator] = [
        GuardRing(name="sub_ring", well="substrate"),
        GuardRing(name="nwell_ring", well="nwell"),
        HbtQuad(name="hbt_quad", units=12),
    ]
    return {generator.name: generator for generator in chosen}

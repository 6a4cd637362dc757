"""Signed-off cells of the library"""

from __future__ import annotations

from .blocks import bias, eccii
from .generator import Generator
from .primitives import cap_array, mos_array, res_array
from .primitives.guard_ring import GuardRing
from .primitives.hbt_quad import HbtQuad


def cells() -> dict[str, Generator]:
    chosen: list[Generator] = [
        GuardRing(name="sub_ring", well="substrate"),
        GuardRing(name="nwell_ring", well="nwell"),
        HbtQuad(name="hbt_quad", units=12),
        # Each unit of the ECCII's quad dissipates under 3 uW, about 30 mK through the kit's 11 kK/W, while
        # the thermal nodes of its instances (484 at 96 units) stalled the DC solution for minutes; so they
        # are left out. At the narrowest spines, 0.38 um, the emitter tracks came to about 12 ohm a device and
        # k at k = 2 to 1.5 % low at -40 C; at 4 um they come to 1.5 ohm and 0.19 % (sanlyx.analysis.track_resistance)
        HbtQuad(name="gain_quad", units=eccii.GAIN_QUAD_UNITS, self_heating=False, spine_width=4.0),
        *mos_array.cells(),
        res_array.cells(),
        cap_array.cells(),
        *eccii.cells(),
        *bias.cells(),
    ]
    return {generator.name: generator for generator in chosen}

"""Field ranges of every generator"""

import dataclasses

import pytest

from sanlyx import kit
from sanlyx.blocks.eccii import Eccii
from sanlyx.primitives.guard_ring import GuardRing
from sanlyx.primitives.cap_array import CapArray
from sanlyx.primitives.hbt_quad import HbtQuad
from sanlyx.primitives.mos_array import MosArray
from sanlyx.primitives.res_array import ResArray
from sanlyx.units import Range, ranges_of

GENERATORS = [GuardRing, HbtQuad, MosArray, ResArray, CapArray, Eccii]


def just_past(limits: Range) -> list[float]:
    """Values one smallest step outside each end of a range."""
    if limits.step:
        return [limits.low - 1, limits.high + 1, limits.low - limits.step, limits.high + limits.step]
    step = limits.grid or 1e-6
    return [round(limits.low - step, 9), round(limits.high + step, 9)]


CASES = [(generator, name, value)
         for generator in GENERATORS
         for name, limits in ranges_of(generator).items()
         for value in just_past(limits)]


@pytest.mark.parametrize("generator, field, value", CASES,
                         ids=[f"{g.__name__}.{f}={v}" for g, f, v in CASES])
def test_value_just_past_the_range_is_refused(generator, field, value):
    print(f"{generator.__name__}({field}={value})")
    with pytest.raises(ValueError, match=field):
        generator(**{field: value})


# MosArray, ResArray and CapArray tie fields together, so their own tests accept the range ends (HbtQuad ties
# spine_width to units);
# the polarity of Eccii is a choice of +1 or -1, tested in test_eccii
@pytest.mark.parametrize("generator", [GuardRing, HbtQuad])
def test_range_ends_are_accepted(generator):
    for name, limits in ranges_of(generator).items():
        for value in (limits.low, limits.high):
            if generator is HbtQuad and name == "emitter_ratio_a":
                continue
            if generator is HbtQuad and name == "units":
                value = int(value)
            # The widest spines fit only across a large array
            if generator is HbtQuad and name == "spine_width":
                generator(units=256, spine_width=value)
                continue
            generator(**{name: value})


@pytest.mark.parametrize("generator", GENERATORS)
def test_every_numeric_field_has_a_range(generator):
    checked = set(ranges_of(generator))
    numeric = {field.name for field in dataclasses.fields(generator)
               if field.name not in ("name", "kit", "well", "device", "role", "pattern", "cascode", "polarity", "self_heating")}
    assert numeric == checked


@pytest.mark.parametrize("generator", GENERATORS)
def test_wrong_kit_is_refused(generator):
    with pytest.raises(ValueError, match="kit"):
        generator(kit="nokit")


def test_kit_loader_refuses_a_wrong_kit():
    with pytest.raises(ValueError, match="nokit"):
        kit.load("nokit")


@pytest.mark.parametrize("value", ["", "Hbt", "1quad", "quad-1", None])
def test_bad_cell_name_is_refused(value):
    with pytest.raises(ValueError, match="name"):
        HbtQuad(name=value)


def test_bad_well_is_refused():
    with pytest.raises(ValueError, match="well"):
        GuardRing(well="pwell")


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "12", True])
def test_non_numbers_are_refused(value):
    with pytest.raises(ValueError, match="units"):
        HbtQuad(units=value)


def test_off_grid_length_is_refused():
    with pytest.raises(ValueError, match="ring_width"):
        GuardRing(ring_width=0.503)


@pytest.mark.parametrize("ratio", [0.5 + 1 / 12, 1 / 12, 0.25])
def test_emitter_ratio_must_give_an_even_unit_count(ratio):
    with pytest.raises(ValueError, match="emitter_ratio_a"):
        HbtQuad(units=12, emitter_ratio_a=ratio)


def test_pcell_parameters_must_be_strings():
    layout = kit.new_layout()
    with pytest.raises(TypeError, match="string"):
        kit.pcell(layout, "npn13G2", Nx=1)
    with pytest.raises(ValueError, match="no PCell"):
        kit.pcell(layout, "nopcell")

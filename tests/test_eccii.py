"""The ECCII generator's netlist"""

import re

import pytest

from sanlyx.blocks.eccii import CMIM_DENSITY, PORTS, Eccii, cells, nearest_divisor
from sanlyx.primitives.cap_array import cmim_farad
from sanlyx.writers import spice


def lines_of(generator: Eccii) -> list[str]:
    return spice.text(generator.subckt(), generator.generator).splitlines()


def test_ports_follow_the_architecture():
    for generator in cells():
        assert lines_of(generator)[1] == f".subckt {generator.name} " + " ".join(PORTS)


def test_miller_capacitors_hold_the_field_value():
    # A MIM of w x l um2 at 1.5 fF/um2 and 40 aF/um of edge; a unit slip of 1e6 in the side once gave farads here
    generator = Eccii()
    caps = [line for line in lines_of(generator) if " cap_cmim " in line]
    assert len(caps) == 2
    for line in caps:
        w = float(re.search(r"\bw=([0-9.e+-]+)u", line).group(1))
        l = float(re.search(r"\bl=([0-9.e+-]+)u", line).group(1))
        assert cmim_farad(w, l) == pytest.approx(generator.miller, rel=1e-4)
        # The edge term is about half a percent at 0.65 pF: area alone would miss it
        assert w * l * CMIM_DENSITY < 0.997 * generator.miller


def test_polarity_only_swaps_the_output_collectors():
    plus = [line for line in lines_of(Eccii(name="x", polarity=1))[2:]]
    minus = [line for line in lines_of(Eccii(name="x", polarity=-1))[2:]]
    changed = [(a, b) for a, b in zip(plus, minus) if a != b]
    assert len(plus) == len(minus)
    assert changed, "the two polarities give the same netlist"
    for a, b in changed:
        assert a.split()[0] == b.split()[0]
        assert set(re.findall(r"\bP[34]\b", a + b)) == {"P3", "P4"}


@pytest.mark.parametrize("polarity", [0, 2, -2])
def test_polarity_outside_plus_or_minus_one_is_refused(polarity):
    with pytest.raises(ValueError, match="polarity"):
        Eccii(polarity=polarity)


def test_gain_quad_name_follows_the_unit_count():
    assert Eccii().quad == "gain_quad"
    assert Eccii(quad_units=24).quad == "gain_quad24"


def devices_of(generator: Eccii) -> dict[str, list[str]]:
    return {line.split()[0]: line.split() for line in lines_of(generator)[2:-1]}


@pytest.mark.parametrize("units, replicas", [(96, 6), (48, 6), (24, 4)])
def test_base_current_copy_follows_the_replica(units, replicas):
    # The replica runs at D's density: its units take quad_units / replica_units of D's copied current, and
    # its base current is copied back that many times into IA2
    generator = Eccii(quad_units=units, replica_units=replicas)
    devices = devices_of(generator)
    ratio = units // replicas
    assert len([name for name in devices if name.startswith("XQCR")]) == replicas
    for name in ("XMCO1", "XMCO2"):
        assert f"m={ratio}" in devices[name]
    assert devices["XMCO2"][1:4] == ["IA2", "CCB", "CO1"]
    width = float(re.search(r"w=([0-9.]+)u", " ".join(devices["XMCCP"])).group(1))
    assert width == pytest.approx(generator.mirror_p_width / ratio, abs=0.005)
    assert devices["XMCCP"][2] == "P4"


@pytest.mark.parametrize("replicas", [5, 7])
def test_replica_that_does_not_divide_the_quad_is_refused(replicas):
    with pytest.raises(ValueError, match="replica_units"):
        Eccii(quad_units=96, replica_units=replicas)


@pytest.mark.parametrize("replicas", [0, 17])
def test_replica_count_past_its_range_is_refused(replicas):
    with pytest.raises(ValueError):
        Eccii(replica_units=replicas)


def test_shield_sits_between_z_and_the_nmos_cascode():
    devices = devices_of(Eccii())
    assert devices["XMNZOX"][1:4] == ["Z", "VDD", "ZX"]
    assert devices["XMNZOC"][1] == "ZX"
    assert not [name for name, nodes in devices.items() if name != "XMNZOX" and "Z" in nodes[1:4]
                and name not in ("XMPZOC",)]


@pytest.mark.parametrize(("units", "preferred", "expected"), [
    (96, 6, 6),      # divides
    (128, 6, 8),     # 4 and 8 are equally near: the larger
    (160, 6, 5),     # 5 is nearer than 8
    (160, 7, 8),     # 8 is nearer than 5
    (24, 100, 24),   # past the units: the units themselves
    (7, 3, 1),       # a prime: 1 is nearer than 7
])
def test_nearest_divisor(units, preferred, expected):
    assert nearest_divisor(units, preferred) == expected


@pytest.mark.parametrize(("units", "preferred"), [(0, 6), (96, 0), (-4, 6)])
def test_nearest_divisor_refuses_counts_below_one(units, preferred):
    with pytest.raises(ValueError):
        nearest_divisor(units, preferred)


def test_study_counts_build_with_a_dividing_replica():
    for units in (24, 48, 96, 128, 160, 192, 256):
        cell = Eccii(quad_units=units, replica_units=nearest_divisor(units, Eccii.replica_units))
        assert units % cell.replica_units == 0

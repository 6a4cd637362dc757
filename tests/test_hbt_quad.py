"""Common centroid and dummies of the HBT quad"""

import klayout.db as db
import pytest

from sanlyx.primitives.hbt_quad import DEVICES, HbtQuad, PITCH_X, PITCH_Y
from sanlyx.units import GRID


def centroid(units, device):
    chosen = [unit for unit in units if unit.device == device]
    return (sum(unit.x for unit in chosen) / len(chosen), sum(unit.y for unit in chosen) / len(chosen))


def array_centre(quad):
    rows, columns = quad.grid
    return (columns + 1) * PITCH_X / 2, (rows + 1) * PITCH_Y / 2


def assert_common_centroid(quad):
    placed = quad.placement()
    centre = array_centre(quad)
    for device in DEVICES:
        x, y = centroid(placed, device)
        print(f"{quad.name} at {quad.units} units: {device} centroid ({x:.3f}, {y:.3f}), "
              f"centre ({centre[0]:.3f}, {centre[1]:.3f})")
        assert abs(x - centre[0]) <= GRID and abs(y - centre[1]) <= GRID
        assert sum(unit.device == device for unit in placed) == quad.units


@pytest.mark.parametrize("units", [2, 4, 6, 10, 12, 16, 32])
def test_every_device_shares_the_array_centre(units):
    assert_common_centroid(HbtQuad(units=units))


@pytest.mark.parametrize("units", [1, 3, 13])
def test_odd_unit_count_is_refused(units):
    # A unit count that can't be split into pairs mirrored through the centre has no common centroid.
    with pytest.raises(ValueError, match="units"):
        HbtQuad(units=units)


@pytest.mark.parametrize("units", [2, 12, 16])
def test_dummy_ring_surrounds_the_matched_units(units):
    quad = HbtQuad(units=units)
    rows, columns = quad.grid
    for unit in quad.placement():
        edge = unit.row in (0, rows + 1) or unit.column in (0, columns + 1)
        if edge:
            assert unit.device is None
    assert len(quad.placement()) == (rows + 2) * (columns + 2)


def test_halved_emitter_ratio_keeps_the_centroid():
    quad = HbtQuad(units=12, emitter_ratio_a=0.5)
    placed = quad.placement()
    assert sum(unit.device == "A" for unit in placed) == 6
    assert all(sum(unit.device == device for unit in placed) == 12 for device in "BCD")
    centre = array_centre(quad)
    x, y = centroid(placed, "A")
    assert abs(x - centre[0]) <= GRID and abs(y - centre[1]) <= GRID
    assert len(placed) == len(HbtQuad(units=12).placement())


def test_neighbours_differ_along_rows():
    placed = {(unit.row, unit.column): unit.device for unit in HbtQuad(units=12).placement()}
    same = sum(1 for (row, column), device in placed.items()
               if device and placed.get((row, column + 1)) == device)
    assert same == 0


def test_schematic_lists_every_unit():
    quad = HbtQuad(units=12, emitter_ratio_a=0.5)
    circuit = quad.subckt()
    assert circuit.ports == ("CA", "BA", "EA", "CB", "BB", "EB", "CC", "BC", "EC", "CD", "BD", "ED", "VSS")
    assert sum(device.nodes == ("CA", "BA", "EA", "VSS") for device in circuit.devices) == 6
    assert sum(device.nodes == ("VSS",) * 4 for device in circuit.devices) == len(quad.placement()) - 42
    assert all(device.model == "npn13G2" and ("Nx", "1") in device.params for device in circuit.devices)


@pytest.mark.parametrize("units", [2, 12])
def test_drawn_units_sit_where_the_placement_says(units):
    quad = HbtQuad(units=units)
    layout, cell = quad.build()
    centres = set()
    for instance in cell.each_inst():
        if instance.cell.name.startswith("npn13G2"):
            centres.add((instance.trans.disp.x, instance.trans.disp.y))
    assert len(centres) == len(quad.placement())
    outline = db.Region(cell.begin_shapes_rec(layout.layer(189, 4))).bbox()
    assert outline.left == 0 and outline.bottom == 0
    # Compare the drawn centres with the placement after the one shift that puts the boundary at the origin
    wanted = sorted((round(unit.x * 1000), round(unit.y * 1000)) for unit in quad.placement())
    drawn = sorted(centres)
    shift = (drawn[0][0] - wanted[0][0], drawn[0][1] - wanted[0][1])
    assert drawn == sorted((x + shift[0], y + shift[1]) for x, y in wanted)
    assert all(outline.contains(db.Point(x, y)) for x, y in drawn)


def test_self_heating_is_left_out_only_where_asked():
    from sanlyx.library import cells
    from sanlyx.writers import spice

    library = cells()
    quiet = spice.text(library["gain_quad"].subckt(), "test")
    plain = spice.text(library["hbt_quad"].subckt(), "test")
    print(f"gain_quad: {quiet.count('selft=0')} units without self-heating")
    assert quiet.count("selft=0") == quiet.count(" npn13G2 ") == 484
    assert "selft" not in plain


@pytest.mark.parametrize("value", [0, 1, "False", None])
def test_self_heating_must_be_a_bool(value):
    with pytest.raises(ValueError, match="self_heating"):
        HbtQuad(units=12, self_heating=value)


def test_library_gain_quad_shares_the_centre_at_the_chosen_count():
    # gain_quad is the cell that the ECCII instantiates, at the count that the gain-cell study chose
    from sanlyx.blocks.eccii import GAIN_QUAD_UNITS
    from sanlyx.library import cells

    quad = cells()["gain_quad"]
    assert quad.units == GAIN_QUAD_UNITS == 96
    assert_common_centroid(quad)

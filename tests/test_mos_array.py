"""MOS array ranges, patterns and schematics"""

import klayout.db as db
import pytest

from sanlyx import kit
from sanlyx.primitives import mos_array
from sanlyx.primitives.mos_array import MosArray
from sanlyx.units import GRID, ranges_of
from sanlyx.writers import spice

LETTERS = "ABCDEFGH"
SIGNED = {generator.name: generator for generator in mos_array.cells()}
SMALL = dict(legs=2, ratio=1, units=4, rows=1, unit_width=1.2, unit_length=1.0, fingers=2, cascode=True,
             cascode_length=1.0, pattern="interdigitated")


def letters(row):
    return "".join("." if unit.leg is None else LETTERS[unit.leg] for unit in row.units)


def leg_centroid(units, leg):
    centres = [centre for unit in units if unit.leg == leg for centre in unit.finger_centres()]
    return sum(x for x, _ in centres) / len(centres), sum(y for _, y in centres) / len(centres)


# Ranges

@pytest.mark.parametrize("field", list(ranges_of(MosArray)))
def test_range_ends_are_accepted(field):
    limits = ranges_of(MosArray)[field]
    for value in (limits.low, limits.high):
        fields = {**SMALL, field: value}
        if field in ("unit_length", "cascode_length"):
            fields["device"] = "pmos"
        if field == "fingers":
            fields["unit_width"] = round(0.3 * value, 3)
        if field == "unit_width":
            fields["fingers"] = 1
        print(f"MosArray({field}={value})")
        MosArray(**fields)


@pytest.mark.parametrize("device, field, value", [
    ("nmos", "unit_length", 0.445), ("nmos", "cascode_length", 0.445),
    ("pmos", "unit_length", 0.395), ("pmos", "cascode_length", 0.395)])
def test_length_below_the_kit_minimum_is_refused(device, field, value):
    print(f"{device} {field}={value}")
    with pytest.raises(ValueError, match=field):
        MosArray(**{**SMALL, "device": device, field: value})


@pytest.mark.parametrize("unit_width, fingers", [(0.5, 2), (1.0, 3), (10.0, 32), (0.3, 2)])
def test_narrow_or_off_grid_finger_is_refused(unit_width, fingers):
    print(f"unit_width {unit_width}, fingers {fingers}")
    with pytest.raises(ValueError, match="fingers"):
        MosArray(**{**SMALL, "unit_width": unit_width, "fingers": fingers})


@pytest.mark.parametrize("field, value", [("device", "lvmos"), ("role", "cascode"), ("pattern", "random"),
                                          ("cascode", 1), ("legs", 2.5)])
def test_bad_choice_is_refused(field, value):
    with pytest.raises(ValueError, match=field):
        MosArray(**{**SMALL, field: value})


@pytest.mark.parametrize("field, value", [("legs", 3), ("ratio", 2), ("cascode", True)])
def test_pair_must_have_two_equal_legs_without_cascode(field, value):
    fields = {**SMALL, "role": "pair", "cascode": False, field: value}
    with pytest.raises(ValueError, match=field):
        MosArray(**fields)


def test_wrong_kit_is_refused():
    with pytest.raises(ValueError, match="kit"):
        MosArray(kit="nokit")


@pytest.mark.parametrize("fields, field", [
    (dict(pattern="interdigitated", legs=2, units=1, ratio=2, rows=2), "rows"),
    (dict(pattern="common_centroid", legs=2, units=2, ratio=1, rows=4), "rows"),
    (dict(pattern="common_centroid", legs=3, units=1, ratio=1, rows=1), "units")])
def test_rows_that_cannot_share_the_legs_are_refused(fields, field):
    print(fields)
    with pytest.raises(ValueError, match=field):
        MosArray(**{**SMALL, **fields})


def test_array_too_large_for_its_ring_is_refused():
    with pytest.raises(ValueError, match="LU.b"):
        MosArray(legs=8, ratio=1, units=4, rows=4, unit_width=10.0, unit_length=5.0, fingers=1, cascode=True)


# Patterns

CENTROID_CASES = {
    **SIGNED,
    "one_to_four": MosArray(**{**SMALL, "pattern": "common_centroid", "ratio": 4, "units": 1}),
    "one_two_two_in_two_rows": MosArray(**{**SMALL, "pattern": "common_centroid", "legs": 3, "ratio": 2,
                                           "units": 2, "rows": 2}),
    "eight_legs_in_two_rows": MosArray(**{**SMALL, "pattern": "common_centroid", "legs": 8, "units": 2,
                                          "rows": 2, "fingers": 1, "unit_width": 0.6}),
    "one_to_two_three_fingers": MosArray(**{**SMALL, "pattern": "common_centroid", "ratio": 2, "units": 1,
                                            "fingers": 3, "unit_width": 0.9}),
}


@pytest.mark.parametrize("case", list(CENTROID_CASES))
def test_every_leg_shares_the_centre_of_its_stage(case):
    array = CENTROID_CASES[case]
    for stage in range(array.stages):
        rows = [row for row in array.plan.rows if row.stage == stage]
        print(f"{case} stage {stage}: {' / '.join(letters(row) for row in rows)}")
        centre_x = sum(row.centre[0] for row in rows) / len(rows)
        centre_y = sum(row.centre[1] for row in rows) / len(rows)
        units = [unit for row in rows for unit in row.units]
        for leg, total in enumerate(array.leg_units()):
            x, y = leg_centroid(units, leg)
            print(f"  leg {LETTERS[leg]} at ({x:.4f}, {y:.4f}), centre ({centre_x:.4f}, {centre_y:.4f})")
            assert abs(x - centre_x) <= GRID and abs(y - centre_y) <= GRID
            assert sum(unit.leg == leg for unit in units) == total
        for row in rows:
            assert abs(row.centre[0]) <= GRID / 2 + 1e-9


def test_pair_is_abba_over_baab():
    rows = [letters(row) for row in SIGNED["hv_npair"].plan.rows]
    print(rows)
    assert rows == [".ABBA.", ".BAAB."]


def test_unit_mirror_is_mirrored_in_its_row():
    rows = [letters(row) for row in SIGNED["hv_nmirror"].plan.rows]
    print(rows)
    assert rows == [".ABCDDCBA.", ".ABCDDCBA."]


@pytest.mark.parametrize("fields, wanted", [
    (dict(legs=4, ratio=1, units=2, rows=1), [".ABCDABCD.", ".ABCDABCD."]),
    (dict(legs=4, ratio=1, units=2, rows=2), [".ABCD.", ".ABCD.", ".ABCD.", ".ABCD."]),
    (dict(legs=2, ratio=3, units=1, rows=1), [".BABB.", ".BABB."]),
    (dict(legs=3, ratio=2, units=1, rows=1, cascode=False), [".BCABC."])])
def test_interdigitated_order(fields, wanted):
    array = MosArray(**{**SMALL, **fields})
    rows = [letters(row) for row in array.plan.rows]
    print(fields, rows)
    assert rows == wanted


# Dummies

@pytest.mark.parametrize("name", list(SIGNED))
def test_dummies_close_every_row(name):
    array = SIGNED[name]
    for row in array.plan.rows:
        print(f"{name} row {row.index}: {letters(row)}")
        assert row.units[0].leg is None and row.units[-1].leg is None
        assert all(unit.leg is not None for unit in row.units[1:-1])
        assert row.units[0].fingers == row.units[-1].fingers == array.dummies
        assert row.units[0].gate_length == row.units[1].gate_length


@pytest.mark.parametrize("dummies", [1, 4])
def test_dummies_are_tied_to_the_rail(dummies):
    array = MosArray(**{**SMALL, "device": "pmos", "dummies": dummies})
    tied = [device for device in array.subckt().devices if device.name.startswith("XMDUMMY")]
    assert len(tied) == 2 * len(array.plan.rows)
    assert all(device.nodes == ("VDD",) * 4 and ("ng", str(dummies)) in device.params for device in tied)


# Schematic

@pytest.mark.parametrize("name, ports, count", [
    ("hv_nmirror", ("D1", "D2", "D3", "D4", "G", "GC", "VSS"), 8 + 8 + 4),
    ("hv_pmirror", ("D1", "D2", "D3", "D4", "G", "GC", "VDD"), 16 + 16 + 4),
    ("hv_npair", ("D1", "D2", "G1", "G2", "S", "VSS"), 8 + 4),
    ("hv_ppair", ("D1", "D2", "G1", "G2", "S", "VDD"), 8 + 4)])
def test_schematic_ports_and_devices(name, ports, count):
    circuit = SIGNED[name].subckt()
    print(f"{name}: {' '.join(circuit.ports)}, {len(circuit.devices)} devices")
    assert circuit.ports == ports
    assert len(circuit.devices) == count
    assert len(SIGNED[name].placement()) == count


def test_cascoded_legs_run_through_their_own_inner_node():
    circuit = SIGNED["hv_nmirror"].subckt()
    for leg in range(1, 5):
        mirror = [device for device in circuit.devices if device.name.startswith(f"XM{leg}_")]
        cascode = [device for device in circuit.devices if device.name.startswith(f"XMC{leg}_")]
        assert {device.nodes for device in mirror} == {(f"X{leg}", "G", "VSS", "VSS")}
        assert {device.nodes for device in cascode} == {(f"D{leg}", "GC", f"X{leg}", "VSS")}


@pytest.mark.parametrize("name", list(SIGNED))
def test_no_multiplier_on_any_instance(name, tmp_path):
    path = SIGNED[name].spice(tmp_path)
    text = path.read_text()
    print(text.splitlines()[1])
    assert " m=" not in text.lower()
    assert all(device.model in spice.KIT_SUBCIRCUITS for device in SIGNED[name].subckt().devices)
    assert spice.read_ports(path)[name] == SIGNED[name].port_names


@pytest.mark.parametrize("name, area", [("hv_nmirror", 85.0), ("hv_pmirror", 85.0)])
def test_mirror_legs_have_the_planned_gate_area(name, area):
    array = SIGNED[name]
    per_leg = array.units * array.unit_width * array.unit_length
    print(f"{name}: {per_leg:.1f} um2 a leg")
    assert abs(per_leg - area) / area < 0.02


# Layout

@pytest.mark.parametrize("name", list(SIGNED))
def test_drawn_cell_matches_the_placement(name):
    array = SIGNED[name]
    layout, cell = array.build()
    print(f"{name}: {cell.bbox().width() / 1000:.2f} by {cell.bbox().height() / 1000:.2f} um")
    outline = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["prBoundary"]))).bbox()
    assert outline.left == 0 and outline.bottom == 0

    # Compare the PCell corners with the placement after the one shift to the origin
    drawn = sorted((instance.trans.disp.x, instance.trans.disp.y) for instance in cell.each_inst())
    wanted = sorted((round(unit.x * 1000), round(unit.y * 1000)) for unit in array.placement())
    shift = (drawn[0][0] - wanted[0][0], drawn[0][1] - wanted[0][1])
    assert drawn == sorted((x + shift[0], y + shift[1]) for x, y in wanted)

    # Find every port as a label on metal in the top cell
    found = set()
    for metal in kit.METALS:
        for shape in cell.shapes(kit.layer(layout, metal, kit.LABEL_PURPOSE)).each():
            if shape.is_text():
                found.add(shape.text.string)
    assert found == set(array.port_names)

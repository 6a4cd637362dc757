"""Ranges, common centroid, schematic and value of the cap_cmim array"""

import math
import re

import klayout.db as db
import pytest

from sanlyx import kit, ngspice
from sanlyx.primitives.cap_array import AREA_FARAD, CapArray, cells, cmim_farad, cmim_square_side
from sanlyx.units import GRID
from sanlyx.writers import spice

SIGNED = cells()
OTHERS = [
    CapArray(name="cap_one", capacitors=1, units=6, unit_width=10.0, unit_length=12.0, dummy_width=3.0),
    CapArray(name="cap_three", capacitors=3, units=4, unit_width=8.0, unit_length=9.0, dummy_width=2.4),
    CapArray(name="cap_four", capacitors=4, units=8, unit_width=11.135, unit_length=6.005, dummy_width=3.335),
]


# Each end of each range, with the other fields moved where the rules between fields need it
ENDS = [
    {"capacitors": 1}, {"capacitors": 4},
    {"units": 2}, {"units": 64, "unit_width": 20.0, "unit_length": 20.0},
    {"unit_width": 3.2, "dummy_width": 3.2},
    {"unit_width": 1000.0, "unit_length": 5.0, "dummy_width": 5.0, "units": 2},
    {"unit_length": 2.4, "dummy_width": 2.4},
    {"unit_length": 1000.0, "unit_width": 5.0, "dummy_width": 5.0, "units": 2},
    {"dummy_width": 2.4}, {"dummy_width": 40.0, "unit_width": 40.0, "unit_length": 40.0},
    {"ring_width": 0.3}, {"ring_width": 5.0},
]


@pytest.mark.parametrize("values", ENDS, ids=[",".join(f"{k}={v}" for k, v in item.items()) for item in ENDS])
def test_range_ends_are_accepted(values):
    print(f"CapArray({values})")
    CapArray(**values)


@pytest.mark.parametrize("values, field", [
    ({"unit_width": 80.0, "unit_length": 75.0}, "unit_width"),
    ({"unit_width": 72.0, "unit_length": 74.0}, "unit_width"),
    ({"dummy_width": 10.005, "unit_width": 10.0, "unit_length": 20.0}, "dummy_width"),
    ({"units": 64}, "units"),
    ({"units": 3}, "units"),
    ({"kit": "nokit"}, "kit"),
])
def test_rules_between_fields(values, field):
    # 80 x 75 um is past MIM.g, and 72 x 74 um passes 8 pF only through its perimeter term
    print(f"CapArray({values}) must name {field}")
    with pytest.raises(ValueError, match=field):
        CapArray(**values)


def array_centre(array):
    """The middle of the bounding box of every MIM, dummies included."""
    placed = array.placement()
    left = min(unit.x for unit in placed)
    right = max(unit.x + unit.width for unit in placed)
    bottom = min(unit.y for unit in placed)
    top = max(unit.y + unit.length for unit in placed)
    return (left + right) / 2, (bottom + top) / 2


@pytest.mark.parametrize("array", [SIGNED, *OTHERS], ids=lambda array: array.name)
def test_every_capacitor_shares_the_array_centre(array):
    placed = array.placement()
    centre = array_centre(array)
    for capacitor in range(array.capacitors):
        chosen = [unit.centre for unit in placed if unit.capacitor == capacitor]
        x = sum(point[0] for point in chosen) / len(chosen)
        y = sum(point[1] for point in chosen) / len(chosen)
        print(f"{array.name}: C{capacitor + 1} of {len(chosen)} units at ({x:.4f}, {y:.4f}), "
              f"centre ({centre[0]:.4f}, {centre[1]:.4f})")
        assert len(chosen) == array.units
        assert abs(x - centre[0]) <= GRID and abs(y - centre[1]) <= GRID


@pytest.mark.parametrize("array", [SIGNED, *OTHERS], ids=lambda array: array.name)
def test_dummy_on_every_edge_position(array):
    rows, columns = array.grid
    placed = {(unit.row, unit.column): unit for unit in array.placement()}
    assert len(placed) == (rows + 2) * (columns + 2)
    edge = [(row, column) for row in range(rows + 2) for column in range(columns + 2)
            if row in (0, rows + 1) or column in (0, columns + 1)]
    print(f"{array.name}: {rows} x {columns} units, {len(edge)} edge positions")
    assert all(placed[position].capacitor is None for position in edge)
    assert sum(unit.capacitor is None for unit in placed.values()) == len(edge)


def test_signed_instance_layout():
    rows, columns = SIGNED.grid
    print(f"cmim_array2: {rows} rows by {columns} columns, owners {SIGNED.owners}")
    assert (rows, columns) == (4, 8)
    assert SIGNED.owners == [0, 1, 0, 1, 1, 0, 1, 0]
    assert SIGNED.name == "cmim_array2"


def test_top_plate_first_and_port_order(tmp_path):
    path = spice.write(SIGNED.subckt(), SIGNED.generator, tmp_path / "cmim_array2.spice")
    assert spice.read_ports(path)["cmim_array2"] == ("C1T", "C1B", "C2T", "C2B", "VSS")
    lines = [line.split() for line in path.read_text().splitlines() if "cap_cmim" in line]
    print(f"{len(lines)} cap_cmim lines")
    assert len(lines) == len(SIGNED.placement())
    for words in lines:
        top, bottom = words[1], words[2]
        if top == "VSS":
            assert bottom == "VSS"
        else:
            assert re.fullmatch(r"C[12]T", top) and bottom == top[:-1] + "B", words
    assert sum(words[1] == "C1T" for words in lines) == 16
    assert sum(words[1] == "C2T" for words in lines) == 16


def test_drawn_units_sit_where_the_placement_says():
    layout, cell = SIGNED.build()
    mim = layout.layer(*kit.LAYERS["MIM"])
    boxes = [polygon.bbox() for polygon in db.Region(cell.begin_shapes_rec(mim)).each()]
    drawn = sorted((box.left, box.bottom, box.width(), box.height()) for box in boxes)
    outline = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["prBoundary"]))).bbox()
    assert outline.left == 0 and outline.bottom == 0
    wanted = sorted((round(unit.x * 1000), round(unit.y * 1000), round(unit.width * 1000), round(unit.length * 1000))
                    for unit in SIGNED.placement())
    shift = (drawn[0][0] - wanted[0][0], drawn[0][1] - wanted[0][1])
    print(f"{len(drawn)} MIM boxes, shifted by {shift} nm, outline {outline.width()} by {outline.height()} nm")
    assert drawn == sorted((x + shift[0], y + shift[1], w, h) for x, y, w, h in wanted)
    area = outline.width() * outline.height() * 1e-12
    print(f"cell area {area:.4f} mm2")
    assert 0.06 <= area <= 0.1

    # Check every port label on metal in the top cell
    labels = set()
    for metal in ("Metal1", "Metal5", "TopMetal1"):
        for shape in cell.shapes(kit.layer(layout, metal, kit.LABEL_PURPOSE)).each():
            labels.add(shape.text.string)
    assert labels == set(SIGNED.port_names)


# Hand values of cap_cmim at cap typ: 1.5 fF/um2 and 40 aF/um of perimeter
AREA_FARAD = 1.5e-15
PERIMETER_FARAD = 40e-18


def test_hand_coefficients_are_the_kit_model():
    models = ngspice.models() / "models"
    corners = (models / "cornerCAP.lib").read_text()
    typical = re.search(r"\.LIB cap_typ\n(.*?)\.ENDL", corners, re.S).group(1)
    area = float(re.search(r"cap_carea\s*=\s*(\S+)", typical).group(1))
    perimeter = float(re.search(r"cmim_core C \(.*CJSW=(\S+?)\)", (models / "capacitors_mod.lib").read_text()).group(1))
    print(f"model: cap_carea {area:g} F/um2, CJSW {perimeter:g} F/um")
    assert math.isclose(area, AREA_FARAD) and math.isclose(perimeter, PERIMETER_FARAD)


def hand_farad():
    width, length = 29.5, 59.16
    area = width * length
    perimeter = 2 * (width + length)
    unit = AREA_FARAD * area + PERIMETER_FARAD * perimeter
    return 16 * unit


def test_c1_by_hand():
    farad = hand_farad()
    print(f"C1 from the hand calculation {farad * 1e12:.4f} pF, generator {SIGNED.capacitor_farad * 1e12:.4f} pF")
    assert (SIGNED.units, SIGNED.unit_width, SIGNED.unit_length) == (16, 29.5, 59.16)
    assert math.isclose(SIGNED.capacitor_farad, farad, rel_tol=1e-9)
    assert abs(farad / 42e-12 - 1) < 0.005


def test_c1_in_ngspice(root):
    folder = root / "build" / "test_cap_array"
    folder.mkdir(parents=True, exist_ok=True)

    # Drive C1T at 1 kHz and take C1 from the current, with C2 tied off
    frequency = 1e3
    deck = "\n".join([
        "* C1 of cmim_array2 at cap typ",
        f".lib {ngspice.models() / 'models' / 'cornerCAP.lib'} cap_typ",
        spice.text(SIGNED.subckt(), SIGNED.generator),
        "X1 top 0 0 0 0 cmim_array2",
        "VDRIVE top 0 dc 0 ac 1",
        ".control",
        f"ac lin 1 {frequency:g} {frequency:g}",
        f"let farad = imag(-i(VDRIVE)) / (2 * pi * {frequency:g})",
        "print farad",
        ".endc",
        ".end",
        "",
    ])
    (folder / "c1.cir").write_text(deck)
    print(f"running ngspice in {folder}")
    output = ngspice.run(folder / "c1.cir", timeout=300)
    found = re.search(r"farad\s*=\s*(\S+)", output)
    assert found, output
    measured = float(found.group(1))
    print(f"C1 in ngspice {measured * 1e12:.4f} pF, hand calculation {hand_farad() * 1e12:.4f} pF")
    assert abs(measured / hand_farad() - 1) < 0.01


# Square capacitor side from a capacitance

@pytest.mark.parametrize("farad", [10e-15, 0.65e-12, 42e-12])
def test_square_side_inverts_the_capacitance(farad):
    side = cmim_square_side(farad)
    assert cmim_farad(side, side) == pytest.approx(farad, rel=1e-12)

    # The edge makes the side shorter than area alone would
    assert side < math.sqrt(farad / AREA_FARAD)


@pytest.mark.parametrize("farad", [0.0, -1e-12, float("nan"), float("inf")])
def test_square_side_refuses_a_capacitance_that_is_not_positive(farad):
    with pytest.raises(ValueError, match="not a positive number"):
        cmim_square_side(farad)

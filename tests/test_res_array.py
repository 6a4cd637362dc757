"""Interdigitated rppd arrays"""

import klayout.db as db
import pytest

from sanlyx.primitives.res_array import ResArray, cells, simulate
from sanlyx.units import GRID, ranges_of
from sanlyx.writers import spice

SHAPES = [
    dict(resistors=8, segments=4, rows=2),
    dict(resistors=8, segments=8, rows=4),
    dict(resistors=3, segments=6, rows=3),
    dict(resistors=2, segments=6, rows=2),
    dict(resistors=5, segments=4, rows=1),
    dict(resistors=1, segments=2, rows=1),
    dict(resistors=16, segments=2, rows=2),
    dict(resistors=4, segments=12, rows=3),
]


def label(shape):
    return "-".join(f"{key}{value}" for key, value in shape.items())


def test_range_ends_are_accepted():
    # Rows must divide the segment count, so the row ends are tried with 64 segments
    for name, limits in ranges_of(ResArray).items():
        for value in (limits.low, limits.high):
            extra = {"segments": 64} if name == "rows" else {}
            print(f"ResArray({name}={value})")
            ResArray(**{name: value}, **extra)


@pytest.mark.parametrize("segments, rows", [(4, 3), (6, 4), (2, 16)])
def test_rows_must_divide_the_segments(segments, rows):
    with pytest.raises(ValueError, match="rows"):
        ResArray(segments=segments, rows=rows)


def test_off_grid_width_and_wrong_kit_are_refused():
    with pytest.raises(ValueError, match="segment_width"):
        ResArray(segment_width=1.003)
    with pytest.raises(ValueError, match="kit"):
        ResArray(kit="nokit")


@pytest.mark.parametrize("shape", SHAPES, ids=label)
def test_every_resistor_shares_the_array_centre(shape):
    array = ResArray(**shape)
    placed = array.placement()
    width, height = array.segment_width, array.segment_length
    xs = [segment.x + width / 2 for segment in placed]
    ys = [segment.y + height / 2 for segment in placed]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    for resistor in range(1, array.resistors + 1):
        own = [segment for segment in placed if segment.resistor == resistor]
        x = sum(segment.x + width / 2 for segment in own) / len(own)
        y = sum(segment.y + height / 2 for segment in own) / len(own)
        print(f"{label(shape)}: R{resistor} has {len(own)} segments, centroid ({x:.3f}, {y:.3f}), "
              f"centre ({centre[0]:.3f}, {centre[1]:.3f})")
        assert len(own) == array.segments
        assert abs(x - centre[0]) <= GRID and abs(y - centre[1]) <= GRID


@pytest.mark.parametrize("shape", SHAPES, ids=label)
def test_every_row_ends_in_dummies(shape):
    array = ResArray(**shape)
    placed = array.placement()
    for row in range(array.rows):
        line = sorted((segment for segment in placed if segment.row == row), key=lambda segment: segment.column)
        print(f"{label(shape)} row {row}: {' '.join(str(segment.resistor or 'D') for segment in line)}")
        assert line[0].resistor is None and line[-1].resistor is None
        assert all(segment.resistor is not None for segment in line[1:-1])
        assert len(line) == array.columns


def test_rows_interleave_every_resistor():
    array = cells()
    owner = array.pattern()
    first = [owner[(0, column)] for column in range(1, array.columns - 1)]
    second = [owner[(1, column)] for column in range(1, array.columns - 1)]
    assert first == list(range(1, 9)) + list(range(8, 0, -1))
    assert second == list(range(8, 0, -1)) + list(range(1, 9))


@pytest.mark.parametrize("shape", SHAPES, ids=label)
def test_links_join_heads_that_face_one_channel(shape):
    array = ResArray(**shape)
    wires = array.wires()
    for wire in wires:
        assert len({head.channel for head in wire.heads}) == 1
    ports = [wire.net for wire in wires if wire.port]
    assert sorted(ports) == sorted(array.port_names[:-1])
    # Check that every head carries one wire
    heads = [head for wire in wires for head in wire.heads]
    assert len(heads) == len(set(heads)) == 2 * array.resistors * array.segments


def test_schematic_lists_every_segment():
    array = cells()
    circuit = array.subckt()
    names = tuple(f"R{index}{end}" for index in range(1, 9) for end in "AB") + ("VSS",)
    print(f"ports: {' '.join(circuit.ports)}")
    assert circuit.ports == names
    resistors = [device for device in circuit.devices if not device.name.startswith("XRDUMMY")]
    dummies = [device for device in circuit.devices if device.name.startswith("XRDUMMY")]
    assert len(resistors) == 32 and len(dummies) == 4
    assert all(device.nodes == ("VSS", "VSS", "VSS") for device in dummies)
    wanted = (("w", "1u"), ("l", "24.055u"), ("b", "0"))
    assert all(device.model == "rppd" and device.params == wanted for device in circuit.devices)

    # Walk each series string from its A end to its B end
    for index in range(1, 9):
        node = f"R{index}A"
        for _ in range(4):
            step = [device for device in resistors if device.nodes[0] == node]
            assert len(step) == 1 and step[0].nodes[2] == "VSS"
            node = step[0].nodes[1]
        assert node == f"R{index}B"


def test_written_schematic_keeps_the_port_order(tmp_path):
    array = cells()
    path = array.spice(tmp_path)
    assert spice.read_ports(path)[array.name] == array.ports


@pytest.mark.parametrize("shape", SHAPES[:3], ids=label)
def test_drawn_segments_sit_where_the_placement_says(shape):
    array = ResArray(**shape)
    layout, cell = array.build()
    drawn = sorted((instance.trans.disp.x, instance.trans.disp.y) for instance in cell.each_inst()
                   if instance.cell.name.startswith("rppd"))
    wanted = sorted((round(segment.x * 1000), round(segment.y * 1000)) for segment in array.placement())
    assert len(drawn) == len(wanted)
    shift = (drawn[0][0] - wanted[0][0], drawn[0][1] - wanted[0][1])
    assert drawn == sorted((x + shift[0], y + shift[1]) for x, y in wanted)
    outline = db.Region(cell.begin_shapes_rec(layout.layer(189, 4))).bbox()
    assert outline.left == 0 and outline.bottom == 0

    # Find every port label in the top cell
    texts = set()
    for layer in (layout.layer(10, 25), layout.layer(8, 25)):
        for item in cell.shapes(layer).each():
            if item.is_text():
                texts.add(item.text.string)
    print(f"{label(shape)}: labels {' '.join(sorted(texts))}")
    assert texts == set(array.port_names)


# Kit values for the hand calculation, from the ngspice models of ihp-sg13g2:
# rsh_rppd = 260.0 ohm/sq in cornerRES.lib, section res_typ.
# weff = w + 0.006e-6 in the subcircuit rppd of resistors_mod.lib, and xw = 0.006 um in its model res_rppd,
# which r3_cmc adds to the width that it is given.
# rzspec = 35e-6 ohm m in the subcircuit rppd. Each of the two heads of a segment adds rz = rzspec / w.
SHEET_TYP = 260.0
WIDTH_GAIN = 0.006e-6 + 0.006e-6
END_SPEC = 35e-6


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    array = cells()
    print(f"simulating {array.name} at res_typ, 27 C")
    return array, simulate(array, "res_typ", tmp_path_factory.mktemp("rppd_array8"), (27,))[27]


def test_one_resistor_matches_the_hand_calculation(typical):
    array, values = typical
    width, length = array.segment_width * 1e-6, array.segment_length * 1e-6
    body = SHEET_TYP * length / (width + WIDTH_GAIN)
    head = END_SPEC / width
    expected = array.segments * (body + 2 * head)
    print(f"R1 simulated {values[1]:.1f} ohm, "
          f"hand calculation {array.segments} x ({body:.1f} + 2 x {head:.1f}) = {expected:.1f} ohm")
    assert abs(values[1] / expected - 1) < 0.02


def test_every_resistor_simulates_25_kohm(typical):
    _, values = typical
    for index, value in sorted(values.items()):
        print(f"R{index}: {value:.1f} ohm")
        assert abs(value / 25e3 - 1) < 0.01

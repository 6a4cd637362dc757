"""Emitter track resistance of gain_quad and its share of the k error"""

import math

import klayout.db as db
import pytest

from conftest import ROOT
from sanlyx import kit
from sanlyx.analysis import k_bench
from sanlyx.analysis import track_resistance as tr
from sanlyx.library import cells
from sanlyx.primitives import hbt_quad
from sanlyx.primitives.hbt_quad import HbtQuad


@pytest.fixture(scope="module")
def quad():
    return cells()["gain_quad"]


def test_thermal_voltage_at_27_c():
    assert tr.thermal_voltage(27.0) == pytest.approx(0.025865, abs=2e-6)
    with pytest.raises(ValueError, match="absolute zero"):
        tr.thermal_voltage(-300.0)


def test_k_factor_by_hand():
    # 10 ohm in the output devices only, at k = 2: each carries 50 uA, so k / k_0 = 1 / (1 + 50 uA x 10 ohm / V_T)
    vt = tr.thermal_voltage(27.0)
    expected = 1 / (1 + 50e-6 * 10 / vt)
    assert tr.k_factor(0.0, 10.0, 2.0, 27.0) == pytest.approx(expected, rel=1e-12)
    # The same resistance in the diodes raises k by the same form, and equal ones cancel at k = 1
    assert tr.k_factor(10.0, 0.0, 1.0, 27.0) == pytest.approx(1 + 25e-6 * 10 / vt, rel=1e-12)
    assert tr.k_factor(7.0, 7.0, 1.0, -40.0) == pytest.approx(1.0, abs=1e-15)
    with pytest.raises(ValueError, match="kratio"):
        tr.k_factor(1.0, 1.0, 0.0, 27.0)


def test_effective_resistance_of_a_small_network_by_hand():
    # Two units share 1 ohm to the pin and have 2 ohm each: each unit's emitter sits 1 x 1 + 2 x 0.5 = 2 V
    # below the pin at 1 A
    network = tr.Network("EA", "pin", (("pin", "a", 1.0), ("a", "u1", 2.0), ("a", "u2", 2.0)), ("u1", "u2"))
    assert tr.effective_resistance(network) == pytest.approx(2.0, rel=1e-12)
    # Unequal branches: the mean of 1 + 0.5 x 1 and 1 + 0.5 x 3 in either order
    for branches in ((1.0, 3.0), (3.0, 1.0)):
        network = tr.Network("EA", "pin", (("pin", "a", 1.0), ("a", "u1", branches[0]), ("a", "u2", branches[1])),
                             ("u1", "u2"))
        assert tr.effective_resistance(network) == pytest.approx(2.0, rel=1e-12)


def test_a_resistor_of_no_resistance_or_a_wrong_net_is_refused(quad):
    network = tr.Network("EA", "pin", (("pin", "u1", 0.0),), ("u1",))
    with pytest.raises(ValueError, match="resistor"):
        tr.effective_resistance(network)
    with pytest.raises(ValueError, match="emitter net"):
        tr.network(quad, "BA")
    with pytest.raises(ValueError, match="positive"):
        tr.Sheet("broken", 0.0, 9.0)


def test_network_follows_the_drawn_layout(quad):
    # Every Via3 from a spine onto a track and every unit's Via2 that the networks assume is drawn, and the
    # pins sit where the networks start. The drawn cell is moved to put its ring's corner at the origin, so
    # each net's offset is read from its label against where the networks put the pin
    layout, cell = quad.build()
    drawn = {name: db.Region(cell.begin_shapes_rec(kit.layer(layout, name))) for name in ("Via2", "Via3")}
    rows, _ = quad.grid
    pins = {}
    for shape in cell.begin_shapes_rec(kit.layer(layout, "Metal4", kit.PIN_PURPOSE)):
        box = shape.shape().box.transformed(shape.trans())
        pins[round(box.center().x * layout.dbu, 3)] = box
    texts = {shape.shape().text.string: shape.shape().text for shape in
             cell.begin_shapes_rec(kit.layer(layout, "Metal4", kit.LABEL_PURPOSE))}
    for net in tr.EMITTERS:
        label = texts[net]
        offset_x = label.x * layout.dbu - tr.spine_x(quad, net)
        offset_y = label.y * layout.dbu - tr.pin_y(quad)
        box = pins[round(label.x * layout.dbu, 3)]
        print(f"{net}: pin {box.width() * layout.dbu:.3f} um wide, label at offset ({offset_x:.3f}, {offset_y:.3f})")
        assert box.width() * layout.dbu == pytest.approx(quad.spine_width, abs=1e-6)
        for unit in quad.placement():
            if unit.device != net[1]:
                continue
            x, y = unit.x + offset_x, unit.y + hbt_quad.track_y(net) + offset_y
            assert drawn["Via2"].interacting(db.Region(db.Box(round(x / layout.dbu), round(y / layout.dbu),
                                                               round(x / layout.dbu) + 1,
                                                               round(y / layout.dbu) + 1))).count() == 1
        for row in range(rows + 2):
            y = row * hbt_quad.PITCH_Y + hbt_quad.track_y(net) + offset_y
            for via in quad.spine_vias:
                x = tr.spine_x(quad, net) + via + offset_x
                probe = db.Region(db.Box(round(x / layout.dbu), round(y / layout.dbu),
                                         round(x / layout.dbu) + 1, round(y / layout.dbu) + 1))
                assert drawn["Via3"].interacting(probe).count() == 1


def test_spines_wider_than_the_cell_are_refused():
    # At 12 units the cell is 8 x 5.8 + 6.7 + 2 x 0.9 = 54.9 um wide, and 13 spines at a pitch of width + 0.62
    # take 13 w + 7.44 um, so 3.65 um fits (54.89 um) and one grid step more does not (54.955 um)
    HbtQuad(units=12, spine_width=3.65)
    for width in (3.655, 4.0):
        with pytest.raises(ValueError, match="spine_width"):
            HbtQuad(units=12, spine_width=width)
    assert len(HbtQuad(units=12).spine_vias) == 1
    assert len(HbtQuad(units=96, spine_width=4.0).spine_vias) == 9


def test_narrow_spines_cost_more_k_than_the_chosen_ones(quad):
    narrow = HbtQuad(name="gain_quad", units=quad.units, self_heating=False)
    chosen = tr.loop_factor(tr.resistances(quad, tr.HIGH), 2.0, -40.0)
    worse = tr.loop_factor(tr.resistances(narrow, tr.HIGH), 2.0, -40.0)
    print(f"k / k_0 at k = 2, -40 C, high sheet: {chosen:.5f} at {quad.spine_width} um, {worse:.5f} at 0.38 um")
    assert 1 - chosen < 0.003 < 1 - worse


def test_k_deck_refuses_a_bench_without_its_parameters(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "k.spice").write_text("title\n.param ydc = 0\n.end\n")
    with pytest.raises(ValueError, match="kratio and ydc"):
        k_bench.deck("", 2.0, tmp_path)


def test_a_missing_cell_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="hv_npair"):
        tr.simulated_k(tmp_path / "run", "", 2.0, tmp_path)


def test_hand_calculation_agrees_with_a_second_simulation(tmp_path, quad):
    # Bench k at tt with the emitter networks drawn into gain_quad as resistors, against the committed netlist
    k_plain, k_network, factor = tr.second_simulation(tmp_path, 2.0)
    ratio = k_network / k_plain
    print(f"k {k_plain:.6f} without, {k_network:.6f} with the tracks: simulated {100 * (ratio - 1):+.4f} %, "
          f"calculated {100 * (factor - 1):+.4f} %")
    assert math.isclose(ratio, factor, rel_tol=1e-3)
    assert ratio < 1

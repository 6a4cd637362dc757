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


def test_apart_by_hand_in_both_orders():
    # Both pins left of the exit at 10: the farther pin alone carries its current as far as the nearer one
    assert tr.apart(2.0, 6.0, 10.0) == pytest.approx(4.0)
    assert tr.apart(6.0, 2.0, 10.0) == 0.0
    # The same to the right of the exit
    assert tr.apart(18.0, 14.0, 10.0) == pytest.approx(4.0)
    assert tr.apart(14.0, 18.0, 10.0) == 0.0
    # On opposite sides, or over the exit, the currents meet at the exit
    assert tr.apart(4.0, 13.0, 10.0) == pytest.approx(6.0)
    assert tr.apart(13.0, 4.0, 10.0) == pytest.approx(3.0)
    assert tr.apart(10.0, 4.0, 10.0) == 0.0
    assert tr.apart(4.0, 10.0, 10.0) == pytest.approx(6.0)


@pytest.fixture(scope="module")
def eccii_block():
    return tr.eccii_block()


def test_leads_by_hand(eccii_block):
    # EA and EB lie left of the ED spine, EA farther out, so only EA has track of its own; the riser is the
    # Metal4 pin from its middle to the middle of its 4 um track, and the vias an array of 10 by 3
    leads = tr.eccii_leads(eccii_block, tr.TYPICAL)
    assert leads["EB"].track == 0.0 and leads["ED"].track == 0.0
    assert leads["EA"].track == pytest.approx(0.088 * 13.86 / 4.0, rel=1e-3)
    assert leads["EA"].vias == pytest.approx(9.0 / 30, rel=1e-9)
    assert leads["EA"].riser == pytest.approx(leads["EB"].riser, rel=1e-9)
    assert leads["EC"].riser > leads["EA"].riser
    # Past the join only bias current flows, so a lead above 2 ohm would mean a wrong join
    assert all(0.5 < lead.total < 2.0 for lead in leads.values())


def test_leads_follow_the_drawn_layout(eccii_block):
    # The Metal4 riser of each emitter pin reaches its track at the pin's full width, and the Via3 array that
    # the leads count is drawn where the riser meets the track
    layout, cell = eccii_block.build()
    dbu = layout.dbu
    metal4 = db.Region(cell.begin_shapes_rec(kit.layer(layout, "Metal4"))).merged()
    via3 = db.Region(cell.begin_shapes_rec(kit.layer(layout, "Via3")))
    plan = eccii_block.plan
    shift_x, shift_y = eccii_block.side, -plan.bottom
    placed, item, x = [(p, i, x) for p in plan.bands for i, x in zip(p.band.items, p.xs)
                       if getattr(i, "name", "") == "XQUAD"][0]
    boxes = {port: box for port, metal, box in item.port_pins() if metal == "Metal4"}
    for port in tr.EMITTERS:
        box = boxes[port]
        track = eccii_block.track(placed.index + 1, item.net(port), False)
        left, right = x + box[0] + shift_x, x + box[2] + shift_x
        bottom, top = placed.y + (box[1] + box[3]) / 2 + shift_y, track.y + shift_y
        riser = db.Region(db.Box(round(left / dbu), round(bottom / dbu), round(right / dbu), round(top / dbu)))
        assert (riser - metal4).is_empty(), port
        landing = db.Region(db.Box(round(left / dbu), round((track.y - track.width / 2 + shift_y) / dbu),
                                   round(right / dbu), round((track.y + track.width / 2 + shift_y) / dbu)))
        columns, rows = tr.via_array(box[2] - box[0], track.width)
        assert via3.inside(landing).count() == columns * rows == 30, port


def test_leads_refuse_a_block_without_one_quad():
    from sanlyx.layout.rows import Band, Mos, RowBlock

    block = RowBlock(name="noquad", ports=("D", "VDD", "VSS"),
                     bands=(Band("nmos", (Mos("M1", "nmos", "D", "D", "VSS", 2.0, 1.0, 1),)),))
    with pytest.raises(ValueError, match="0 instances of gain_quad"):
        tr.eccii_leads(block)
    with pytest.raises(ValueError, match="0 instances of gain_quad"):
        tr.quad_of(block)


def test_leads_refuse_a_track_with_another_way_out(eccii_block, monkeypatch):
    # A device tapping the ED track between the pins would take a share of the pair's current there, so the
    # join rule would no longer hold: the calculation must refuse the plan
    from sanlyx.layout.rows import RowBlock

    plain = RowBlock.taps

    def with_extra(self, bands):
        taps = plain(self, bands)
        for (channel, net, upper), xs in taps.items():
            if net == "ED" and not upper and len(xs) == 4:
                taps[(channel, net, upper)] = xs + [min(xs) + 5.0]
        return taps

    monkeypatch.setattr(RowBlock, "taps", with_extra)
    with pytest.raises(ValueError, match="must leave by its spine alone; it has 1 other"):
        tr.eccii_leads(eccii_block)


def test_eccii_leads_agree_with_a_second_simulation(tmp_path):
    # Bench k at tt with the quad's networks and the ECCII's leads as resistors, against the committed netlist
    k_plain, k_network, factor = tr.second_simulation(tmp_path, 2.0, eccii=True)
    ratio = k_network / k_plain
    print(f"k {k_plain:.6f} without, {k_network:.6f} with the tracks and leads: simulated "
          f"{100 * (ratio - 1):+.4f} %, calculated {100 * (factor - 1):+.4f} %")
    assert math.isclose(ratio, factor, rel_tol=1e-3)
    assert ratio < tr.loop_factor(tr.resistances(tr.quad_of(tr.eccii_block()), tr.TYPICAL), 2.0, 27.0)


def test_leads_refuse_a_track_below_its_pin(eccii_block, monkeypatch):
    # A track at or below the pin's middle leaves no riser to measure; the calculation must refuse it
    from sanlyx.layout.rows import RowBlock, Track

    placed = tr.placed_quad(eccii_block)[0]
    pin_middle = placed.y + 138.38

    def low(self, channel, net, upper):
        return Track(net, pin_middle - 5.0, 4.0)

    monkeypatch.setattr(RowBlock, "track", low)
    with pytest.raises(ValueError, match="lies below the pin"):
        tr.eccii_leads(eccii_block)

"""Bands, channels and spines"""

from __future__ import annotations

import dataclasses

import pytest

from sanlyx.layout import rows
from sanlyx.layout.rows import Band, Macro, Mos, Npn, RowBlock
from sanlyx.primitives import mos_array
from sanlyx.writers import lef


def npair() -> mos_array.MosArray:
    return next(cell for cell in mos_array.cells() if cell.name == "hv_npair")


def small(**changes) -> RowBlock:
    fields = dict(
        name="rows_case", ports=("A", "B", "C", "D", "VDD", "VSS"), inner_width=40.0, top_ports=("D",),
        bands=(
            Band("macro", (Macro("XP", npair(), (("D1", "C"), ("D2", "D"), ("G1", "A"), ("G2", "B"), ("S", "E"),
                                                 ("VSS", "VSS"))),)),
            Band("nmos", (Mos("XM1", "nmos", "A", "B", "VSS", 2.0, 1.0, 1), Mos("XM2", "nmos", "C", "B", "A", 2.0, 1.0, 2),
                          Mos("XM5", "nmos", "E", "E", "VSS", 1.0, 1.0, 1))),
            Band("nmos", (Mos("XM6", "nmos", "D", "C", "VSS", 3.0, 0.5, 3),)),
            Band("pmos", (Mos("XM3", "pmos", "C", "D", "VDD", 4.0, 1.0, 2), Mos("XM4", "pmos", "B", "B", "VDD", 2.0, 0.5, 1))),
            Band("npn", (Npn("XQ1", "C", "E", "A"), Npn("XQ2", "C", "E", "A"))),
        ))
    fields.update(changes)
    return RowBlock(**fields)


@pytest.fixture(scope="module")
def block() -> RowBlock:
    return small()


@pytest.fixture(scope="module")
def drawn(block):
    layout, cell = block.build()
    return layout, cell


def test_every_port_is_a_labelled_pin_on_metal(drawn, block):
    _, cell = drawn
    pins = lef.abstract(cell)["pins"]
    assert sorted(pins) == sorted(block.ports)
    for port in block.ports:
        assert pins[port], port


def test_ports_leave_on_their_edges(drawn, block):
    _, cell = drawn
    abstract = lef.abstract(cell)
    height = abstract["boundary"].height()
    for port in ("A", "B", "C"):
        assert min(box.bottom for box in abstract["pins"][port]["Metal5"]) == 0
    assert max(box.top for box in abstract["pins"]["D"]["Metal5"]) == height


def test_tracks_of_a_channel_keep_their_spacing(block):
    for channel in block.plan.channels:
        tracks = sorted(channel.tracks, key=lambda track: track.y)
        for low, high in zip(tracks, tracks[1:]):
            space = (high.y - high.width / 2) - (low.y + low.width / 2)
            wide = max(low.width, high.width) > rows.WIDE_TRACK
            assert space >= (rows.WIDE_SPACE if wide else rows.TRACK_SPACE) - 1e-6


def test_spines_have_slots_of_their_own(block):
    xs = [x for _, x in block.plan.spines]
    assert len(set(xs)) == len(xs)
    gaps = [high - low for low, high in zip(sorted(xs), sorted(xs)[1:])]
    assert min(gaps) >= rows.SPINE_PITCH - 1e-6


def test_net_with_two_tracks_in_one_channel_gets_a_spine():
    # N is the lower band's drain and the upper band's source: two tracks of one channel that only a spine joins
    stacked = RowBlock(name="stacked", ports=("A", "B", "VDD", "VSS"), inner_width=20.0, bands=(
        Band("nmos", (Mos("XM1", "nmos", "N", "A", "VSS", 2.0, 1.0),)),
        Band("nmos", (Mos("XM2", "nmos", "B", "A", "N", 2.0, 1.0),))))
    channel = stacked.plan.channels[1]
    assert "N" in {track.net for track in channel.lower} & {track.net for track in channel.upper}
    assert "N" in {net for net, _ in stacked.plan.spines}


def test_rail_nets_have_no_spine(block):
    assert not {"VDD", "VSS"} & {net for net, _ in block.plan.spines}


def test_schematic_lists_every_item(block):
    names = [device.name for device in block.subckt().devices]
    assert names == ["XP", "XM1", "XM2", "XM5", "XM6", "XM3", "XM4", "XQ1", "XQ2"]


def test_width_just_under_a_band_is_refused():
    need = max(rows.needed_width(band) for band in small().bands)
    small(inner_width=need + 0.01)
    with pytest.raises(ValueError, match="inner_width"):
        small(inner_width=need - 0.01)


@pytest.mark.parametrize("device, length, ok", [
    ("nmos", 0.45, True), ("nmos", 0.445, False), ("pmos", 0.40, True), ("pmos", 0.395, False),
    ("nmos", rows.LONGEST, True), ("nmos", rows.LONGEST + 0.005, False)])
def test_gate_length_range(device, length, ok):
    make = lambda: Mos("XM", device, "D", "G", "S", 1.0, length)  # noqa: E731
    if ok:
        make()
    else:
        with pytest.raises(ValueError, match="length"):
            make()


@pytest.mark.parametrize("finger, ok", [(0.3, True), (0.295, False), (1.003, False), (1.005, True)])
def test_finger_width_range(finger, ok):
    make = lambda: Mos("XM", "nmos", "D", "G", "S", finger, 1.0)  # noqa: E731
    if ok:
        make()
    else:
        with pytest.raises(ValueError, match="finger_width"):
            make()


def test_band_refuses_a_foreign_item():
    with pytest.raises(ValueError, match="does not belong"):
        Band("nmos", (Mos("XM", "pmos", "D", "G", "S", 1.0, 1.0),))
    with pytest.raises(ValueError, match="kind"):
        Band("nokind", (Npn("XQ", "C", "B", "E"),))


def test_macro_needs_every_port_once():
    with pytest.raises(ValueError, match="each port"):
        Macro("XP", npair(), (("D1", "C"),))


def test_ports_must_reach_a_device():
    with pytest.raises(ValueError, match="reach no device"):
        small(ports=("A", "B", "C", "D", "F", "VDD", "VSS"))


def test_repeated_item_names_are_refused():
    bands = small().bands
    twice = bands + (dataclasses.replace(bands[-1]),)
    with pytest.raises(ValueError, match="name of its own"):
        small(bands=twice)

"""ECCII layout"""

from __future__ import annotations

from pathlib import Path

import pytest

from sanlyx import kit, library
from sanlyx.blocks import eccii, eccii_layout
from sanlyx.checks import guard_ring
from sanlyx.writers import gds, lef
from sanlyx.writers.spice import Device


@pytest.mark.parametrize("width, fingers, finger", [
    (0.3, 1, 0.3), (10.0, 1, 10.0), (10.1, 1, 10.1), (10.3, 2, 5.15), (15.0, 2, 7.5), (15.04, 2, 7.52), (30.0, 3, 10.0),
    (30.09, 3, 10.03), (400.0, 40, 10.0), (25.0, 4, 6.25)])
def test_fingers(width, fingers, finger):
    assert eccii_layout.fingers_of(width) == (fingers, pytest.approx(finger))


def test_trimmed_copy_keeps_the_finger_count_of_its_device():
    # The copy of the 30 um output device draws fingers of the same width as that device
    assert eccii_layout.fingers_of(30.09)[0] == eccii_layout.fingers_of(30.0)[0]
    assert eccii_layout.fingers_of(15.04)[0] == eccii_layout.fingers_of(15.0)[0]


def test_width_off_the_grid_is_refused():
    with pytest.raises(ValueError, match="grid"):
        eccii_layout.fingers_of(1.003)


def test_split_repeats_each_m():
    device = Device("XMNO", ("NN", "GN", "VSS", "VSS"), "sg13_hv_nmos",
                    (("w", "15u"), ("l", "1u"), ("ng", "1"), ("m", "4")))
    units = eccii_layout.split(device)
    assert [unit.name for unit in units] == ["XMNO_1", "XMNO_2", "XMNO_3", "XMNO_4"]
    assert all((unit.fingers, unit.finger_width, unit.length) == (2, 7.5, 1.0) for unit in units)
    assert all((unit.drain, unit.gate, unit.source) == ("NN", "GN", "VSS") for unit in units)


def test_pack_starts_a_row_when_full():
    device = Device("XM", ("D", "G", "S", "VSS"), "sg13_hv_nmos", (("w", "10u"), ("l", "2u"), ("ng", "1"), ("m", "5")))
    units = eccii_layout.split(device)
    width = 2 * 1.0 + 2 * units[0].width + 0.3
    assert [len(row) for row in eccii_layout.pack(units, width, 1.0, 0.3)] == [2, 2, 1]


@pytest.fixture(scope="module", params=["eccii", "eccii_minus"])
def built(request, tmp_path_factory):
    cell = next(item for item in eccii.cells() if item.name == request.param)
    layout, drawn = cell.build()
    path = gds.write(drawn, tmp_path_factory.mktemp(request.param) / f"{request.param}.gds")
    return cell, layout, drawn, path


def test_every_port_is_a_labelled_pin_on_its_edge(built):
    cell, _, drawn, _ = built
    abstract = lef.abstract(drawn)
    assert sorted(abstract["pins"]) == sorted(cell.ports)
    height = abstract["boundary"].height()
    for port in eccii_layout.BOTTOM_PORTS:
        assert min(box.bottom for box in abstract["pins"][port]["Metal5"]) == 0, port
    for port in eccii_layout.TOP_PORTS:
        assert max(box.top for box in abstract["pins"][port]["Metal5"]) == height, port


def test_column_width_is_the_quads(built):
    _, _, drawn, _ = built
    width = lef.abstract(drawn)["boundary"].width() * kit.DBU
    assert width == pytest.approx(eccii_layout.INNER_WIDTH + 2 * eccii_layout.block(built[0]).side)


def test_every_npn_has_its_own_ring(built):
    _, _, _, path = built
    assert guard_ring.check(path, echo=lambda line: None).passed


def test_quad_without_its_ring_fails_the_guard_ring_check(built, tmp_path):
    # Take the quad's own ring out of a copy; the replica band's ring stays
    _, layout, drawn, _ = built
    copy = layout.dup()
    quad = copy.cell("gain_quad")
    for name in ("Activ", "pSD", "Metal1", "Cont"):
        quad.shapes(kit.layer(copy, name)).clear()
    path = gds.write(copy.cell(drawn.name), tmp_path / "without_ring.gds")
    report = guard_ring.check(path, echo=lambda line: None)
    assert not report.passed
    quad = next(cell for name, cell in library.cells().items() if name == "gain_quad")
    assert len(report.findings) == len(quad.subckt().devices)
    assert all("/gain_quad/" in finding.npn.path for finding in report.findings)


def test_both_polarities_share_size_and_pins():
    built = [cell.build() for cell in eccii.cells()]
    plus, minus = (lef.abstract(drawn) for _, drawn in built)
    assert plus["boundary"] == minus["boundary"]
    assert plus["pins"] == minus["pins"]

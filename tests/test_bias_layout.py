"""Bias block layout"""

from __future__ import annotations

import dataclasses
import statistics

import pytest

from sanlyx import kit
from sanlyx.blocks import bias, bias_layout
from sanlyx.checks import guard_ring
from sanlyx.primitives.res_strings import ResStrings
from sanlyx.writers import gds, lef
from sanlyx.writers.spice import Device

# The output pins land exactly on the ECCII's pins, to the layout grid
PIN_TOLERANCE = kit.GRID


@pytest.fixture(scope="module")
def generator() -> bias.BiasBlock:
    return bias.cells()[0]


@pytest.fixture(scope="module")
def plan(generator) -> bias_layout.Floorplan:
    return bias_layout.block(generator)


@pytest.fixture(scope="module")
def built(generator, tmp_path_factory):
    layout, cell = generator.build()
    path = gds.write(cell, tmp_path_factory.mktemp("bias") / "bias.gds")
    return cell, lef.abstract(cell), path


def centre_x(box) -> float:
    return (box.left + box.right) / 2 * kit.DBU


def unit_extents(plan: bias_layout.Floorplan) -> dict[str, tuple[float, float]]:
    """Cell x of the left and right edge of every unit of the rows and the core."""
    found = {}
    for block in (plan.rows, plan.core):
        for placed in block.plan.bands:
            for item, x in zip(placed.band.items, placed.xs):
                low = x - item.width / 2 if placed.band.kind == "npn" else x
                high = low + item.width
                found[item.name] = (plan.to_cell(block, low, 0.0)[0], plan.to_cell(block, high, 0.0)[0])
    return found


def test_outputs_sit_on_the_ecciis_pins(generator, built):
    _, abstract, _ = built
    pitch, pins = bias_layout.eccii_pins()
    for index in range(1, generator.slices + 1):
        print(f"checking the outputs of slice {index}")
        for output in bias_layout.OUTPUTS:
            boxes = abstract["pins"][f"{output}_{index}"]["Metal5"]
            assert min(box.bottom for box in boxes) == abstract["boundary"].bottom
            expected = (index - 1) * pitch + pins[output]
            assert centre_x(boxes[0]) == pytest.approx(expected, abs=PIN_TOLERANCE), f"{output}_{index}"


def test_code_pins_on_the_top_edge_in_their_window(generator, built):
    _, abstract, _ = built
    pitch, _ = bias_layout.eccii_pins()
    for index in range(1, generator.slices + 1):
        for pin in range(generator.code_pins):
            boxes = abstract["pins"][generator.code_pin(index, pin)]["Metal5"]
            assert max(box.top for box in boxes) == abstract["boundary"].top
            for box in boxes:
                assert (index - 1) * pitch <= box.left * kit.DBU and box.right * kit.DBU < index * pitch


def test_only_the_ports_are_pins(generator, built):
    _, abstract, _ = built
    assert sorted(abstract["pins"]) == sorted(generator.ports)


def test_every_slice_inside_its_window(generator, plan):
    pitch, _ = bias_layout.eccii_pins()
    extents = unit_extents(plan)
    for index in range(1, generator.slices + 1):
        print(f"checking the units of slice {index}")
        for device in generator.sections()[f"slice{index}"]:
            names = [name for name in extents if name == device.name or name.startswith(f"{device.name}_")]
            assert names, device.name
            for name in names:
                low, high = extents[name]
                assert (index - 1) * pitch <= low and high < index * pitch, name


def test_shared_parts_right_of_the_last_slice(generator, plan):
    pitch, _ = bias_layout.eccii_pins()
    extents = unit_extents(plan)
    for part in bias_layout.SHARED:
        for device in generator.sections()[part]:
            names = [name for name in extents if name == device.name or name.startswith(f"{device.name}_")]
            if device.model == "rppd":
                names = ["XRES"]
            assert names, device.name
            for name in names:
                assert extents[name][0] >= generator.slices * pitch, name


@dataclasses.dataclass(frozen=True)
class CrowdedBias(bias.BiasBlock):
    """Each code pin's pull-down limiter in two halves, and a spare inverter on its KB net: six more nets in
    every slice."""

    def _slice(self, parts, index: int) -> None:
        super()._slice(parts, index)
        for pin in range(self.code_pins):
            limiter = next(device for device in parts.devices if device.name == f"XMPDL{pin}_{index}")
            parts.devices.remove(limiter)
            parts.nmos(f"MPDL{pin}_{index}", f"PD{pin}_{index}", "VCN", f"PE{pin}_{index}", 0.3, 25.0)
            parts.nmos(f"MPEL{pin}_{index}", f"PE{pin}_{index}", "VCN", "VSS", 0.3, 25.0)
            parts.pmos(f"MXP{pin}_{index}", f"KX{pin}_{index}", f"KB{pin}_{index}", "VDD", 2.0, 0.5)
            parts.nmos(f"MXN{pin}_{index}", f"KX{pin}_{index}", f"KB{pin}_{index}", "VSS", 1.0, 0.5)


def slice_spines(generator: bias.BiasBlock, plan: bias_layout.Floorplan) -> dict[int, dict[str, float]]:
    """Cell x of the spine of every net that only one slice uses, by slice."""
    sections = generator.sections()
    users: dict[str, set[str]] = {}
    for part, devices in sections.items():
        for device in devices:
            for net in device.nodes:
                users.setdefault(net, set()).add(part)
    spines = dict(plan.rows.plan.spines)
    return {index: {net: plan.to_cell(plan.rows, spines[net], 0.0)[0] for net in spines
                    if users.get(net) == {f"slice{index}"}}
            for index in range(1, generator.slices + 1)}


@pytest.mark.parametrize("crowded", [False, True], ids=["as drawn", "six more nets a slice"])
def test_slice_spines_stay_in_their_window(generator, plan, crowded):
    if crowded:
        generator = CrowdedBias()
        print("placing a bias block with six more nets in every slice")
        plan = bias_layout.block(generator)
    pitch, _ = bias_layout.eccii_pins()
    for index, spines in slice_spines(generator, plan).items():
        print(f"checking {len(spines)} spines of slice {index}")
        assert spines
        for net, x in spines.items():
            assert (index - 1) * pitch < x < index * pitch, net


def test_nmos_legs_too_wide_to_pair_stay_in_their_window():
    generator = bias.BiasBlock(leg_n_width=40.0, leg_n_length=20.0)
    print("placing a bias block whose NMOS leg pairs are wider than a window")
    plan = bias_layout.block(generator)
    pitch, _ = bias_layout.eccii_pins()
    extents = unit_extents(plan)
    for index in range(1, generator.slices + 1):
        for device in generator.sections()[f"slice{index}"]:
            for name in (name for name in extents if name == device.name or name.startswith(f"{device.name}_")):
                low, high = extents[name]
                assert (index - 1) * pitch <= low and high < index * pitch, name


def test_npn_have_their_own_ring(built):
    _, _, path = built
    assert guard_ring.check(path, echo=lambda line: None).passed


def test_tracks_that_share_a_y_keep_apart(plan):
    for block in (plan.rows, plan.core):
        for channel in block.plan.channels:
            for upper, tracks in ((False, channel.lower), (True, channel.upper)):
                by_y: dict[float, list[tuple[float, float]]] = {}
                for track in tracks:
                    by_y.setdefault(track.y, []).append(block.plan.reach[(channel.index, track.net, upper)])
                for spans in by_y.values():
                    spans.sort()
                    for (_, right), (left, _) in zip(spans, spans[1:]):
                        assert left - right >= bias_layout.LANE_GAP - 1e-6


def test_core_has_no_vdd(plan):
    assert "VDD" not in plan.core.ports
    layout, cell = plan.core.build()
    assert "VDD" not in lef.abstract(cell)["pins"]


def test_build_is_deterministic(generator, built, tmp_path):
    _, _, path = built
    print("drawing the block a second time")
    layout, cell = generator.build()
    again = gds.write(cell, tmp_path / "again.gds")
    assert again.read_bytes() == path.read_bytes()


def test_eccii_pins_without_an_output_are_refused(tmp_path):
    text = bias_layout.ECCII_LEF.read_text()
    broken = tmp_path / "eccii.lef"
    broken.write_text(text.replace("PIN IB\n", "PIN IBX\n").replace("END IB\n", "END IBX\n"))
    with pytest.raises(ValueError, match="IB"):
        bias_layout.eccii_pins(broken)
    garbled = tmp_path / "garbled.lef"
    garbled.write_text("MACRO eccii\n")
    with pytest.raises(ValueError, match="SIZE"):
        bias_layout.eccii_pins(garbled)


def test_pack_keeps_targets_and_order():
    assert bias_layout.pack([2.0, 2.0], [0.0, 5.0], 0.0, 10.0, 0.5) == [0.0, 5.0]
    assert bias_layout.pack([2.0, 2.0], [0.0, 1.0], 0.0, 10.0, 0.5) == [0.0, 2.5]
    assert bias_layout.pack([2.0, 2.0], [0.0, 9.0], 0.0, 10.0, 0.5) == [0.0, 8.0]
    with pytest.raises(ValueError):
        bias_layout.pack([2.0, 2.0], [0.0, 0.0], 0.0, 4.4, 0.5)


def test_strings_run_through_inner_nets_only():
    params = (("w", "1u"), ("l", "21u"), ("b", "0"))
    resistors = [Device("XR1", ("RD", "RE", "VSS"), "rppd", params),
                 Device("XRA_1", ("RC", "A1", "VSS"), "rppd", params),
                 Device("XRA_2", ("A1", "VSS", "VSS"), "rppd", params),
                 Device("XRB_1", ("RD", "B1", "VSS"), "rppd", params),
                 Device("XRB_2", ("B1", "VSS", "VSS"), "rppd", params)]
    others = [Device("XQ", ("RC", "RC", "VSS", "VSS"), "npn13G2")]
    assert bias_layout.strings(resistors, others) == [("RD", "RE", 1), ("RC", "VSS", 2), ("RD", "VSS", 2)]


@pytest.mark.parametrize("pair, centre", [(9, 1), (8, 1), (4, 2)])
def test_resistor_pair_shares_its_centre(pair, centre):
    strings = ResStrings(pair_segments=pair, centre_segments=centre)
    chains = strings.chains()
    middle = (len(strings.pattern()) - 1) / 2
    assert statistics.mean(chains["C"]) == pytest.approx(middle)
    # An odd count can't be mirrored exactly, so each centroid may miss by a fraction of a column
    for letter in "AB":
        assert len(chains[letter]) == pair
        assert abs(statistics.mean(chains[letter]) - middle) <= (0.0 if pair % 4 == 0 else 0.5)
    assert strings.pattern()[0] is None and strings.pattern()[-1] is None

"""Bias block generator and benches against second readings"""

from __future__ import annotations

import re

import numpy
import pytest

from sanlyx import ngspice
from sanlyx.analysis import bias_bench
from sanlyx.analysis.k_bench import figure, tt_libraries
from sanlyx.blocks.bias import BiasBlock
from sanlyx.writers import spice


def tt_deck(root, bench: str, cells: str, params: dict[str, str], extra: str = "") -> str:
    """benches/BENCH.spice at tt and 27 C with the given cells, its own .param lines of params dropped."""
    body = (root / "benches" / f"{bench}.spice").read_text().splitlines()[1:]
    kept = [line for line in body if not any(re.match(rf"\.param\s+{name}\b", line) for name in params)]
    header = [f"* {bench} at tt for a test"]
    header += tt_libraries()
    header += [".option reltol=1e-5", ".temp 27", ".param vdd=3.3"]
    header += [f".param {name}={value}" for name, value in params.items()]
    text = "\n".join(header + [f".include {cells}"] + kept) + "\n"
    return text.replace(".endc", extra + ".endc") if extra else text


@pytest.mark.parametrize("field, value", [("slices", 9), ("slices", 0), ("code_pins", 4), ("code_pins", 0)])
def test_the_generator_refuses_counts_just_past_their_range(field, value):
    with pytest.raises(ValueError, match=field):
        BiasBlock(**{field: value})


def test_each_slice_has_its_pins_and_weights():
    block = BiasBlock()
    ports = block.subckt().ports
    assert ports[:7] == ("IA1_1", "IA2_1", "IB_1", "IF_1", "K1_0", "K1_1", "K1_2")
    assert len(ports) == 7 * 8 + 2
    legs = [device for device in block.sections()["slice1"] if re.match(r"XMLB\d+_1$", device.name)]
    assert len(legs) == sum(block.weights) == 4


def test_the_bias_dc_deck_copies_the_start_up_leakers(root):
    leakers = [device for device in BiasBlock().sections()["startup"] if device.name.startswith("XMSL")]
    copies = re.findall(r"^xcl\d+ .* sg13_hv_nmos (.*)$", (root / "benches" / "bias_dc.spice").read_text(), re.M)
    print(f"{len(leakers)} leakers, {len(copies)} copies")
    assert len(copies) == len(leakers)
    for leaker, copy in zip(leakers, copies):
        assert dict(leaker.params) == dict(word.split("=") for word in copy.split())


def test_the_start_up_current_by_its_copy_equals_the_device_current(root, tmp_path):
    cells = tmp_path / "bias.spice"
    cells.write_text(spice.text(BiasBlock().subckt(), "test"))
    probe = 'let sense = @n.xdut.xmss.nsg13_hv_pmos[ids] * 1e6\necho "sense_ua = $&sense"\n'
    deck = tmp_path / "bias_dc.sp"
    deck.write_text(tt_deck(root, "bias_dc", str(cells), {}, probe))
    printed = ngspice.run(deck, tmp_path, timeout=300)
    copy, device = figure(printed, "startup_ua"), figure(printed, "sense_ua")
    print(f"start-up current: copy of the leakers {copy:.5f} uA, sense device {device:.5f} uA")
    assert 0.05 < device < 1.0
    assert copy == pytest.approx(device, rel=0.01)


def test_settling_time_agrees_with_the_interpolated_crossing_of_the_record(root, tmp_path):
    cells = tmp_path / "bias.spice"
    cells.write_text(spice.text(BiasBlock().subckt(), "test"))
    deck = tmp_path / "startup.sp"
    deck.write_text(tt_deck(root, "startup", str(cells), {"ramp": "1u"}))
    ngspice.run(deck, tmp_path, timeout=300)
    (tmp_path / "run.log").write_text((tmp_path / "startup.log").read_text())
    figures = bias_bench.startup(tmp_path)

    # Read the crossing of 95 % of the DC value from the record by interpolating between the two samples
    dc_row = numpy.loadtxt(tmp_path / "startup_dc.txt")
    reference, ramp_end = dc_row[1], dc_row[3]
    record = numpy.loadtxt(tmp_path / "startup.txt")
    times, current = record[:, 0], record[:, 1]
    below = numpy.nonzero(current < 0.95 * reference)[0]
    last = below[-1]
    crossing = numpy.interp(0.95 * reference, current[last:last + 2], times[last:last + 2])
    interpolated = (crossing - ramp_end) * 1e6
    print(f"settling {figures['startup_us']:.3f} us by the script, {interpolated:.3f} us from the interpolated crossing")
    assert numpy.all(numpy.abs(current[last + 1:] / reference - 1) <= 0.05)
    assert figures["startup_us"] == pytest.approx(interpolated, abs=0.1)

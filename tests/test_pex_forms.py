"""Corner and units netlists of the extracted ECCII against each other"""

import math

import pytest

from conftest import ROOT
from sanlyx.analysis import k_bench
from sanlyx.library import cells

PEX = ROOT / "build" / "pex"


def netlist(form: str, cell: str) -> str:
    path = PEX / form / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make pex first")
    return path.read_text()


def npn_instances(text: str) -> int:
    return sum(1 for line in text.splitlines() if line[:1] in "Xx" and line.split()[5].lower() == "npn13g2")


@pytest.mark.parametrize("cell", ["eccii", "eccii_minus"])
def test_corner_netlist_joins_the_expected_units(cell):
    # Each quad device's units join into one instance, and so do the cascode replica's; dummies are in neither
    design = cells()[cell]
    expected = 4 * (design.quad_units - 1) + design.replica_units - 1
    corner, units = npn_instances(netlist("corner", cell)), npn_instances(netlist("units", cell))
    print(f"{cell}: {units} npn13G2 instances in the units netlist, {corner} in the corner netlist")
    assert units - corner == expected
    assert units == 4 * design.quad_units + design.replica_units + 1


def test_corner_and_units_netlists_agree_on_k(tmp_path):
    # Bench k at tt and k = 2, Y at VCM, on both forms of the extracted ECCII+
    figures = {form: k_bench.simulated(tmp_path / form, netlist(form, "eccii"), 2.0, ("k_over_nominal",))
               for form in ("corner", "units")}
    corner, units = figures["corner"]["k_over_nominal"], figures["units"]["k_over_nominal"]
    print(f"k_over_nominal {corner:.6f} on the corner netlist, {units:.6f} on the units netlist")
    assert math.isclose(corner, units, rel_tol=1e-4)

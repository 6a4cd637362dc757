"""Symbolic biquad of ideal ECCIIs"""

import math
import shutil
import subprocess
import sys

import pytest
import sympy

from conftest import ROOT
from sanlyx.analysis import symbolic as sy

R, C = 25e3, 44.0e-12


@pytest.fixture(scope="module")
def solution():
    return sy.solve()


def test_mode_1_at_k_1_gives_the_closed_form(solution):
    f0, quality = sy.check_closed_form(solution, R, C)
    found = sy.marks(solution, "LP", sy.k_of_mode(1), R, C)
    print(f"mode 1: f0 {found.f0:.6f} Hz, Q {found.q:.9f}, gain {found.gain_db:.9f} dB")
    assert f0 == pytest.approx(1 / (2 * math.pi * R * C), rel=1e-12)
    assert found.f0 == pytest.approx(1 / (2 * math.pi * R * C), rel=1e-12)
    assert found.q == pytest.approx(1.0, rel=1e-12)
    assert found.gain_db == pytest.approx(0.0, abs=1e-9)


def test_general_result_reduces_to_equation_6_of_the_eccii_paper(solution):
    # Equation (6) of High-Order Current-Mode Tunable Filter Design with the CMOS ECCII (section 3) gives
    # I_HP, I_BP and I_LP over I_in with k_a2 = k4, k_a1 = k5, k_a0 = k6, k_b1 = k7 and k_b0 = k8, and
    # equation (7) sums them; the derived -I_out / I_in must equal that sum when k1 = k2 = k3 = 1
    k = sy.gains()
    e = sy.element_symbols()
    s = sy.s
    d = s ** 2 + k[6] * e["R1"] / (e["R5"] * e["R2"] * e["C1"]) * s + k[7] * e["R1"] / (
        e["R7"] * e["R2"] * e["R3"] * e["C1"] * e["C2"])
    paper = (k[3] * e["R1"] / e["R4"] * s ** 2 + k[4] * e["R1"] / (e["R6"] * e["R2"] * e["C1"]) * s
             + k[5] * e["R1"] / (e["R8"] * e["R2"] * e["R3"] * e["C1"] * e["C2"])) / d
    derived = -solution.output.subs({k[0]: 1, k[1]: 1, k[2]: 1})
    assert sympy.simplify(derived - paper) == 0


def test_general_result_keeps_k1_to_k3_as_the_architecture_gives(solution):
    k = sy.gains()
    e = sy.element_symbols()
    s = sy.s
    d = s ** 2 + k[1] * k[6] * e["R1"] / (e["R5"] * e["R2"] * e["C1"]) * s + k[1] * k[2] * k[7] * e["R1"] / (
        e["R7"] * e["R2"] * e["R3"] * e["C1"] * e["C2"])
    expected = k[0] * e["R1"] * (k[3] * s ** 2 / e["R4"] + k[4] * k[1] * s / (e["R6"] * e["R2"] * e["C1"])
                                 + k[5] * k[1] * k[2] / (e["R8"] * e["R2"] * e["R3"] * e["C1"] * e["C2"])) / d
    assert sympy.simplify(-solution.output - expected) == 0
    # Node 1 carries the HP shape, -k1 R1 s^2 / D
    assert sympy.simplify(solution.nodes["n1"] + k[0] * e["R1"] * s ** 2 / d) == 0


@pytest.mark.parametrize("mode, kind, f0_ratio, q", [
    (1, "LP", 1.0, 1.0), (4, "BP", math.sqrt(2), math.sqrt(2)), (7, "BP", math.sqrt(1.5), math.sqrt(1.5)),
    (5, "HP", 1.0, 1.0)])
def test_modes_move_f0_and_q_as_k_b0_does(solution, mode, kind, f0_ratio, q):
    found = sy.marks(solution, kind, sy.k_of_mode(mode), R, C)
    assert found.f0 == pytest.approx(f0_ratio / (2 * math.pi * R * C), rel=1e-12)
    assert found.q == pytest.approx(q, rel=1e-12)


def test_lp_gain_is_k_a0_over_k_b0(solution):
    found = sy.marks(solution, "LP", sy.k_of_mode(1, k_a0=1.5, k_b0=2.0), R, C)
    assert found.gain_db == pytest.approx(20 * math.log10(1.5 / 2.0), abs=1e-9)


def test_an_unknown_mode_or_kind_is_refused(solution):
    with pytest.raises(ValueError, match="mode 8"):
        sy.k_of_mode(8)
    with pytest.raises(ValueError, match="kind"):
        sy.marks(solution, "AP", sy.k_of_mode(1), R, C)
    with pytest.raises(ValueError, match="polarity"):
        sy.Conveyor("E9", "n1", "x9", "n2", 2)


def symbolic_on_patched_copy(tmp_path, patch_name: str) -> subprocess.CompletedProcess:
    """python3 -m sanlyx.analysis.symbolic on a copy of the package with one patch of tests/faults applied."""
    shutil.copytree(ROOT / "src", tmp_path / "src")
    patch = ROOT / "tests" / "faults" / patch_name
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    result = subprocess.run([sys.executable, "-m", "sanlyx.analysis.symbolic"], cwd=tmp_path,
                            env={"PYTHONPATH": str(tmp_path / "src"), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True, timeout=300)
    print(result.stdout[-500:], result.stderr[-500:])
    return result


def test_a_flipped_eccii_makes_the_gate_refuse(tmp_path):
    # The patch changes one element equation in a copy of the package; the module must then refuse to give
    # any figure
    result = symbolic_on_patched_copy(tmp_path, "symbolic_polarity.patch")
    assert result.returncode != 0
    assert "not positive" in result.stderr
    assert "mode 1" not in result.stdout


def test_a_changed_capacitor_equation_fails_the_closed_form_comparison(tmp_path):
    # Both coefficients stay positive here, so the refusal must come from the 1e-9 comparison with the closed form
    result = symbolic_on_patched_copy(tmp_path, "symbolic_capacitor.patch")
    assert result.returncode != 0
    assert "from the closed form" in result.stderr
    assert "mode 1" not in result.stdout

"""ECCII terminal-range bench"""

from __future__ import annotations

import contextlib
import io
import re
from pathlib import Path

import numpy as np
import pytest

from sanlyx import decks, ngspice
from sanlyx.analysis.terminal_range import main

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "eccii_range.spice"
VCM = 1.65

# The three files that benches/eccii_range.spice wrote at tt on the eccii schematic of commit f86b71c
# (cells/eccii.spice at blob 9fd41f1), in
#   signoff sim CONFIG eccii_range --corner tt --schematic --samples 0 -j 1
# on 24 December 2026, with CONFIG the project configuration plus the eccii_range bench. The deck printed
# k_vcm = 1.01601 in the same run.
SWEEP = ROOT / "tests" / "fixtures" / "eccii_range_tt"
DECK_K_VCM = 1.01601

# Controlled-source stand-in with hand-set limits:
# X follows Y above 0.5 V and falls 50 mV/V behind below it, so V_X - V_Y reaches -10 mV at Y = 0.3 V;
# i_z = gain i_x (1 + 0.1 (V_Z - 2.8 V)) above Z = 2.8 V, so k is 1 % high at Z = 2.9 V;
# 1 uA of offset and 100 kOhm at Z that the two-current Z sweep must take out.
STAND_IN = """
.subckt {cell} Y X Z IA1 IA2 IB IF VDD VSS
bx xi VSS v = v(Y) - 0.05 * max(0, 0.5 - v(Y))
vsx X xi 0
bz Z VSS i = {gain} * i(vsx) * (1 + 0.1 * max(0, v(Z) - 2.8)) + 1u
rz Z VSS 100k
ra1 IA1 VSS 10k
ra2 IA2 VSS 10k
rb VDD IB 10k
rf IF VSS 10k
.ends
"""


def printed(text: str) -> dict[str, float]:
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def analyse(folder: Path, temp: str = "27") -> dict[str, float]:
    out, err = io.StringIO(), io.StringIO()
    environ = {"SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": temp, "SIGNOFF_VDD": "3.3"}
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = main([], environ)
    assert code == 0, err.getvalue()
    return printed(out.getvalue())


def run_deck(folder: Path, text: str, cell: str = "eccii", gain: float = 0.7,
             settings: str = "") -> dict[str, float]:
    """Run a deck on the stand-in with the parameters that signoff would set, in folder."""
    body = text.split("\n", 1)[1]
    deck = folder / "range.sp"
    deck.write_text(f"range deck on the stand-in\n.param vdd=3.3\n{STAND_IN.format(cell=cell, gain=gain)}"
                    f"{body}{settings}")
    print(f"running the deck on the {cell} stand-in, gain {gain} {settings.strip()}")
    return printed(ngspice.run(deck))


# The tt sweep, looked at a second way

def sweep_columns(name: str) -> np.ndarray:
    return np.loadtxt(SWEEP / name)


def test_k0_matches_the_deck_and_a_line_fit():
    figures = analyse(SWEEP)
    yx = sweep_columns("range_yx.txt")
    volts, ix, iz = yx[:, 0], yx[:, 1], yx[:, 3]

    # Fit i_z against i_x over VCM +/- 0.125 V, as bench k does
    near = np.abs(volts - VCM) <= 0.125 + 1e-9
    slope = np.polyfit(ix[near], iz[near], 1)[0]
    print(f"k0 {figures['k0']:.6f}, deck k_vcm {DECK_K_VCM:.6f}, fit {slope:.6f}, kz0 {figures['kz0']:.6f}")
    assert figures["k0"] == pytest.approx(DECK_K_VCM, abs=1e-5)
    assert figures["k0"] == pytest.approx(slope, rel=5e-4)
    assert figures["kz0"] == pytest.approx(figures["k0"], rel=1e-3)

    # Compare with I_B / (IA1 + IA2) = 1, currents into the terminals, loosely enough for the cell's 1.6 %
    assert figures["k0"] == pytest.approx(1.0, abs=0.05)


def test_y_band_edges_bracket_the_first_sample_pair_out_of_band():
    figures = analyse(SWEEP)
    yx = sweep_columns("range_yx.txt")
    volts, ix, iz, vxy = yx[:, 0], yx[:, 1], yx[:, 3], yx[:, 5]
    assert np.abs(vxy).max() < 0.010

    # Walk out from VCM pair by pair with k of each pair of adjacent samples
    k = np.diff(iz) / np.diff(ix)
    middle = (volts[:-1] + volts[1:]) / 2
    error = np.abs(k / figures["k0"] - 1)
    for side, order, edge in (("high", np.flatnonzero(middle > VCM), VCM + figures["range_yx_high_v"]),
                              ("low", np.flatnonzero(middle < VCM)[::-1], VCM - figures["range_yx_low_v"])):
        first_out = order[np.argmax(error[order] > 0.01)]
        last_in = first_out - 1 if side == "high" else first_out + 1
        print(f"{side} edge {edge:.4f} V, between midpoints {middle[last_in]:.4f} V and {middle[first_out]:.4f} V")
        assert error[first_out] > 0.01 and error[last_in] <= 0.01
        assert min(middle[last_in], middle[first_out]) <= edge <= max(middle[last_in], middle[first_out])


def test_z_sweep_stays_in_band_to_both_ends_at_tt():
    figures = analyse(SWEEP)
    plus, minus = sweep_columns("range_zp.txt"), sweep_columns("range_zm.txt")
    k = (plus[:, 3] - minus[:, 3]) / (plus[:, 1] - minus[:, 1])
    worst = np.abs(k / figures["kz0"] - 1).max()
    print(f"largest Z-sweep k error {worst * 100:.3f} %, Z range {figures['range_z_low_v']} V and "
          f"{figures['range_z_high_v']} V")
    assert worst < 0.01
    assert figures["range_z_low_v"] == figures["range_z_high_v"] == pytest.approx(1.4, abs=1e-9)


# The deck on the stand-in

def test_deck_finds_the_stand_in_limits(tmp_path):
    deck = run_deck(tmp_path, DECK.read_text())
    figures = analyse(tmp_path)
    print(f"deck {deck}; script {figures}")
    assert deck["k_vcm"] == pytest.approx(0.7, rel=1e-6)
    assert deck["k_vcm_over_nominal"] == pytest.approx(0.7, rel=1e-6)
    assert figures["k0"] == pytest.approx(0.7, rel=1e-6)
    assert figures["kz0"] == pytest.approx(0.7, rel=1e-6)
    assert figures["range_yx_low_v"] == pytest.approx(1.35, abs=1e-6)
    assert figures["range_yx_high_v"] == pytest.approx(1.3875, abs=1e-6)
    assert figures["range_z_low_v"] == pytest.approx(1.4, abs=1e-6)
    assert figures["range_z_high_v"] == pytest.approx(1.25, abs=1e-6)
    assert figures["margin_v"] == pytest.approx(0.05, abs=1e-6)


def test_deck_writes_each_segment_at_its_own_voltages(tmp_path):
    run_deck(tmp_path, DECK.read_text())
    grid = 0.25 + 0.025 * np.arange(113)
    yx, plus, minus = (np.loadtxt(tmp_path / name) for name in ("range_yx.txt", "range_zp.txt", "range_zm.txt"))
    print("checking the grid, i_x = (VCM - V_X) / 25 kOhm on the Y sweep and -/+ 5 uA on the Z sweeps")
    for table in (yx, plus, minus):
        assert np.allclose(table[:, 0], grid, rtol=0, atol=1e-12)
    x_volts = grid - 0.05 * np.clip(0.5 - grid, 0, None)
    assert np.allclose(yx[:, 1], (VCM - x_volts) / 25e3, rtol=1e-6, atol=1e-14)
    assert np.allclose(plus[:, 1], -0.125 / 25e3, rtol=1e-6, atol=1e-14)
    assert np.allclose(minus[:, 1], 0.125 / 25e3, rtol=1e-6, atol=1e-14)


def test_minus_twin_keeps_the_sign_of_k(tmp_path):
    twin = decks.minus_text(DECK.read_text(), "benches/eccii_range.spice")
    deck = run_deck(tmp_path, twin, cell="eccii_minus", gain=-0.7, settings=".param kratio=2\n")
    figures = analyse(tmp_path)
    print(f"deck {deck}; k0 {figures['k0']}, kz0 {figures['kz0']}")
    assert deck["k_vcm"] == pytest.approx(-0.7, rel=1e-6)
    assert deck["k_vcm_over_nominal"] == pytest.approx(0.35, rel=1e-6)
    assert figures["k0"] == pytest.approx(-0.7, rel=1e-6)
    assert figures["kz0"] == pytest.approx(-0.7, rel=1e-6)
    assert figures["range_z_high_v"] == pytest.approx(1.25, abs=1e-6)


@pytest.mark.parametrize("settings, refused", [
    (".param span = 1.2\n", False),
    (".param span = 1.41\n", True),
    (".param zdy = 0.13\n", True),
    (".param substeps = 2.5\n", True),
])
def test_deck_refuses_a_path_off_the_grid(tmp_path, settings, refused):
    if not refused:
        run_deck(tmp_path, DECK.read_text(), settings=settings)
        rows = len(np.loadtxt(tmp_path / "range_zm.txt"))
        print(f"span 1.2 V on the grid: {rows} Z points")
        assert rows == 2 * 48 + 1
        return
    with pytest.raises(RuntimeError, match="ngspice failed"):
        run_deck(tmp_path, DECK.read_text(), settings=settings)
    log = (tmp_path / "range.log").read_text()
    print(log.strip().splitlines()[-1])
    assert "must lie on the step grid" in log
    assert not (tmp_path / "range_yx.txt").exists()

"""Z offset from bench k"""

import concurrent.futures
from pathlib import Path

import pytest

from conftest import ROOT
from sanlyx import ngspice
from sanlyx.analysis import k_bench

BENCHES = ROOT / "benches"
FAKE = ROOT / "tests" / "cases" / "fake_eccii_z.spice"
CELLS = ("hv_npair", "hv_ppair", "gain_quad", "eccii")
CURVATURE = 1e5


def k_deck(tmp_path: Path, deck: str = "k", ydc: float = 0.0, drop: str = "", **cell: float) -> str:
    """Run a k deck on the stand-in with the parameters that signoff would set; drop leaves out one line."""
    name = "eccii_minus" if deck.endswith("_minus") else "eccii"
    body = (BENCHES / f"{deck}.spice").read_text().split("\n", 1)[1]
    if drop:
        assert f"\n{drop}\n" in body
        body = body.replace(f"\n{drop}\n", "\n", 1)
    settings = " ".join(f"{key}={value:g}" for key, value in cell.items())
    text = f"k deck on the stand-in\n.param vdd=3.3\n.include {FAKE}\n{body}.param kratio=1\n.param ydc={ydc}\n"
    text = text.replace(f" {name}\n", f" {name} {settings}\n", 1)
    path = tmp_path / f"{deck}.sp"
    path.write_text(text)
    print(f"running {deck} on the stand-in with {settings or 'its defaults'}, ydc {ydc:g}")
    return ngspice.run(path)


def chord_error_ua(shift: float, slope: float = 1.0) -> float:
    # i_x = -(V_X - VCM) / 25 kOhm at the points Y = VCM -/+ 0.025 V that bracket i_x = 0
    currents = [-(slope * volts + shift) / 25e3 for volts in (-0.025, 0.025)]
    assert currents[0] * currents[1] < 0
    return CURVATURE * abs(currents[0] * currents[1]) * 1e6


# The interpolation on the stand-in

@pytest.mark.parametrize("deck", ["k", "k_minus"])
def test_zero_on_a_point_reads_that_point(tmp_path, deck):
    # V_X = VCM at Y = VCM - 0.025 V, a point of the sweep, so the curvature does not enter
    gain = -0.7 if deck == "k_minus" else 0.7
    printed = k_deck(tmp_path, deck, shift=0.025, curvature=CURVATURE, gain=gain)
    value = k_bench.figure(printed, "z_offset_ua")
    print(f"{deck}: z_offset_ua {value}")
    assert value == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("slope", [1.0, -1.0])
def test_zero_between_points_reads_the_chord(tmp_path, slope):
    # i_x crosses 0 at 60 % of a step from one point; slope -1 walks the same points in the other order
    printed = k_deck(tmp_path, shift=0.01 * slope, slope=slope, curvature=CURVATURE)
    value = k_bench.figure(printed, "z_offset_ua")
    expected = 1.0 + chord_error_ua(0.01 * slope, slope)
    print(f"slope {slope:+g}: z_offset_ua {value}, offset plus chord error {expected}")
    assert expected == pytest.approx(1.084, rel=1e-9)
    assert value == pytest.approx(expected, rel=1e-6)


def test_straight_line_reads_the_offset_exactly(tmp_path):
    printed = k_deck(tmp_path, shift=0.0137, offset=-2.5e-6)
    value = k_bench.figure(printed, "z_offset_ua")
    print(f"z_offset_ua {value}")
    assert value == pytest.approx(-2.5, rel=1e-6)


def test_a_sweep_that_never_crosses_zero_fails(tmp_path):
    # V_X stays 75 mV or more above VCM, so i_x is negative at every point
    with pytest.raises(RuntimeError, match="ngspice failed"):
        k_deck(tmp_path, shift=0.2)
    log = (tmp_path / "k.log").read_text()
    print(log.strip().splitlines()[-2])
    assert "i_x does not cross 0" in log
    assert "z_offset_ua" not in log


def test_a_missing_sense_line_fails(tmp_path):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        k_deck(tmp_path, drop="vsx xs vcm 0")
    assert "z_offset_ua =" not in (tmp_path / "k.log").read_text()


@pytest.mark.parametrize("ydc", [-0.8, 0.8])
def test_no_figure_away_from_vcm(tmp_path, ydc):
    # With Z at VCM + ydc the reading would be another figure under the same name
    printed = k_deck(tmp_path, ydc=ydc, shift=0.2)
    assert "z_offset_ua" not in printed


@pytest.mark.parametrize("printed, says", [
    ("k = 1.0\n", "found 0"),
    ("z_offset_ua = 1.2.3\n", "not a number"),
    ("z_offset_ua = \n", "not a number"),
    ("z_offset_ua = nan\n", "not finite"),
    ("z_offset_ua = 1.0\nz_offset_ua = 1.1\n", "found 2"),
])
def test_a_garbled_or_missing_line_fails(printed, says):
    with pytest.raises(RuntimeError, match=says):
        k_bench.figure(printed, "z_offset_ua")


# The transistor schematic, read a second way

def test_loaded_reading_agrees_with_x_open(tmp_path):
    """Bench k's Z offset at i_x = 0 with X loaded against eccii_op's with X open, at tt without mismatch.

    At i_x = 0 no current flows in the 25 kOhm, so the two differ only by the Y-X offset on Y (0.08 mV) and by
    the chord's curvature error. At commit 10dd834 with this deck, k read -0.0210797 uA and eccii_op
    -0.021085 uA, and at sample 1 of the tt Monte Carlo (seed 1) 1.34229 uA and 1.34219 uA. The 2 nA bound
    catches a factor of 2 (21 nA) or a sign (42 nA)."""
    cells = "\n".join((ROOT / "cells" / f"{name}.spice").read_text() for name in CELLS)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        loaded = pool.submit(k_bench.simulated, tmp_path / "k", cells, 1.0, ("z_offset_ua", "k"))
        open_x = pool.submit(k_bench.simulated, tmp_path / "op", cells, 1.0, ("z_offset_ua", "offset_yx_mv"),
                             bench="eccii_op")
        loaded, open_x = loaded.result(), open_x.result()
    print(f"z_offset_ua {loaded['z_offset_ua']:.6f} from k, {open_x['z_offset_ua']:.6f} from eccii_op; "
          f"k {loaded['k']:.6f}, offset_yx_mv {open_x['offset_yx_mv']:.4f}")
    assert abs(loaded["z_offset_ua"]) > 0.01
    assert loaded["z_offset_ua"] == pytest.approx(open_x["z_offset_ua"], abs=0.002)

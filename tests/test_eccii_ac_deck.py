"""ECCII small-signal deck"""

import math
import re
from pathlib import Path

import pytest

from sanlyx import ngspice
from test_decks import figures

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
FAKE = ROOT / "tests" / "cases" / "fake_eccii_ac.spice"

LOAD_R = 25e3
LOAD_C = 2e-12
TAU_HZ = 150e3


def ac_deck(tmp_path: Path, deck: str = "eccii_ac", include: Path = FAKE, **cell: float) -> str:
    """Run a small-signal deck on the stand-in, with the cell's parameters on the instance line."""
    name = "eccii_minus" if deck.endswith("_minus") else "eccii"
    body = (BENCHES / f"{deck}.spice").read_text().split("\n", 1)[1]
    settings = " ".join(f"{key}={value:g}" for key, value in cell.items())
    text = f"ac deck on the stand-in\n.param vdd=3.3\n.include {include}\n{body}"
    if settings:
        text = text.replace(f" {name}\n", f" {name} {settings}\n", 1)
    path = tmp_path / f"{deck}.sp"
    path.write_text(text)
    return ngspice.run(path)


def crossing(unity_hz: float, pole_hz: float) -> tuple[float, float]:
    """Crossover and phase margin of an integrator with one pole."""
    q = unity_hz / pole_hz
    x = math.sqrt((math.sqrt(1 + 4 * q * q) - 1) / (2 * q * q))
    return unity_hz * x, 90 - math.degrees(math.atan(q * x))


def delay_ns(lag: float, lead: float) -> float:
    w = 2 * math.pi * TAU_HZ
    return (math.atan(w * lag) - math.atan(w * lead)) / w * 1e9


# Follower loop, an integrator at X times the divider of ro and the load

FA = 10e6
RO = 25e3

# 25 kOhm halves the integrator, and 12.5 kOhm with 2 pF sets the pole
LOADED = crossing(FA * LOAD_R / (LOAD_R + RO), 1 / (2 * math.pi * (LOAD_R * RO / (LOAD_R + RO)) * LOAD_C))
OPEN = crossing(FA, 1 / (2 * math.pi * RO * LOAD_C))


# The deck interpolates |A| linearly between sweep points 12 % apart, which reads up to 0.4 % high here
@pytest.mark.parametrize("name, hand", [
    ("ugb_mhz", LOADED[0] / 1e6),
    ("ugb_open_mhz", OPEN[0] / 1e6),
])
def test_unity_gain_frequency(tmp_path, name, hand):
    result = figures(ac_deck(tmp_path, fa=FA, ro=RO))
    print(f"{name}: hand {hand:.5g}, deck {result[name]:.6g}")
    assert result[name] == pytest.approx(hand, rel=5e-3)


@pytest.mark.parametrize("name, hand", [
    ("pm_r_deg", LOADED[1]),
    ("pm_open_deg", OPEN[1]),
])
def test_phase_margin(tmp_path, name, hand):
    result = figures(ac_deck(tmp_path, fa=FA, ro=RO))
    print(f"{name}: hand {hand:.5g}, deck {result[name]:.6g}")
    assert result[name] == pytest.approx(hand, abs=0.1)


# X and Z resistances

def test_r_x_is_taken_at_the_top_of_the_sweep(tmp_path):
    # ro / (1 + fa / jf) rises with frequency, so the largest is at 500 kHz
    ratio = 500e3 / 10e6
    hand = 1e3 * ratio / math.sqrt(1 + ratio**2)
    result = figures(ac_deck(tmp_path, fa=10e6, ro=1e3))
    print(f"r_x_ohm: hand {hand:.5g}, deck {result['r_x_ohm']:.6g}")
    assert result["r_x_ohm"] == pytest.approx(hand, rel=1e-3)


def test_r_x_peak_inside_the_sweep_is_found(tmp_path):
    # A capacitor on X turns the rising source into a tank that peaks at 100 kHz, a sweep point
    ro, fa, cx = 1e3, 52e3, 0.83e-9
    w = 2 * math.pi * 100e3
    source = ro / (1 + fa / (1j * w / (2 * math.pi)))
    hand = abs(1 / (1 / source + 1j * w * cx + 1 / LOAD_R + 1j * w * LOAD_C))
    result = figures(ac_deck(tmp_path, fa=fa, ro=ro, cx=cx))
    print(f"r_x_ohm: hand {hand:.5g}, deck {result['r_x_ohm']:.6g}")
    assert result["r_x_ohm"] == pytest.approx(hand, rel=2e-3)


def test_r_z_at_each_z_voltage(tmp_path):
    rz, cz = 2e6, 0.5e-12
    hand = rz / math.sqrt(1 + (2 * math.pi * TAU_HZ * rz * cz) ** 2) / 1e6
    output = ac_deck(tmp_path, rz=rz, cz=cz)
    found = [float(value) for value in re.findall(r"^r_z_mohm = (\S+)$", output, re.MULTILINE)]
    print(f"r_z_mohm: hand {hand:.5g}, deck {found}")
    assert found == pytest.approx([hand] * 3, rel=1e-4)


# Delay of i_z over i_x

# 150 kHz falls between sweep points, and the phase interpolated there reads 0.1 % short of atan
@pytest.mark.parametrize("deck, lag, lead", [
    ("eccii_ac", 1e-6, 0),
    ("eccii_ac", 0, 1e-6),
    ("eccii_ac_minus", 1e-6, 0),
])
def test_tau_is_the_phase_over_frequency(tmp_path, deck, lag, lead):
    hand = delay_ns(lag, lead)
    result = figures(ac_deck(tmp_path, deck, k=0.7, lag=lag, lead=lead))
    print(f"{deck} tau_ns: hand {hand:.5g}, deck {result['tau_ns']:.6g}")
    assert result["tau_ns"] == pytest.approx(hand, rel=2e-3)


# The capacitance at X that the copies pass on, and tau at R = 0

def tau_with_load_ns(r: float, cx: float, lag: float) -> float:
    # The stand-in copies the current of its own cx with the load's; the load is r in parallel with 2 pF
    w = 2 * math.pi * TAU_HZ
    load = r / (1 + 1j * w * LOAD_C * r)
    gain = (1 + 1j * w * cx * load) / (1 + 1j * w * lag)
    return -math.atan2(gain.imag, gain.real) / w * 1e9


@pytest.mark.parametrize("deck, cx, lag", [
    ("eccii_ac", 1.5e-12, 8e-9),
    ("eccii_ac", 0.4e-12, 20e-9),
    ("eccii_ac_minus", 1.5e-12, 8e-9),
])
def test_copied_capacitance_and_tau0(tmp_path, deck, cx, lag):
    full, half = tau_with_load_ns(25e3, cx, lag), tau_with_load_ns(12.5e3, cx, lag)
    result = figures(ac_deck(tmp_path, deck, k=0.7, cx=cx, lag=lag))
    print(f"{deck}: c_x_pf hand {(half - full) / 12.5:.5g}, deck {result['c_x_pf']:.6g}; "
          f"tau0_ns hand {2 * half - full:.5g}, deck {result['tau0_ns']:.6g}")
    assert result["c_x_pf"] == pytest.approx((half - full) / 12.5, rel=1e-3)
    assert result["tau0_ns"] == pytest.approx(2 * half - full, rel=1e-3)
    # The two-load reading is first order in w C R: within 5 % of the stand-in's own cx and lag
    assert result["c_x_pf"] == pytest.approx(cx * 1e12, rel=0.05)
    assert result["tau0_ns"] == pytest.approx(lag * 1e9, rel=0.05)


# Runs that must fail

def test_deck_without_the_cell_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text("* a library without the ECCII\n.subckt other a b\nr1 a b 1k\n.ends\n")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        ac_deck(tmp_path, include=other)
    log = (tmp_path / "eccii_ac.log").read_text()
    assert "unknown subckt" in log
    assert "tau_ns =" not in log
    assert "c_x_pf =" not in log


def test_deck_with_a_missing_include_fails(tmp_path):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        ac_deck(tmp_path, include=tmp_path / "nokit_eccii.spice")
    log = (tmp_path / "eccii_ac.log").read_text()
    assert "Could not find include file" in log
    assert "tau_ns =" not in log

"""Loop gain from double injection"""

import math

import numpy as np
import pytest

from sanlyx.analysis import loop_gain
from sanlyx.analysis.loop_gain import LoopError

FREQ = np.logspace(3, 9, 601)


def two_pole(unity: float, second: float, dc: float = 1e5) -> np.ndarray:
    s = 2j * math.pi * FREQ
    first = 2 * math.pi * unity / dc
    return dc / ((1 + s / first) * (1 + s / (2 * math.pi * second)))


# Combining the two injections

def test_combination_gives_the_loop_gain_of_a_loaded_break():
    # A transconductance g drives the return side A, the drive side B loads it: T = g / (A + B)
    s = 2j * math.pi * FREQ
    g = 1e-3
    a = 1 / 2e6 + s * 0.3e-12
    b = 1 / 5e6 + s * 0.1e-12
    tv = (g + b) / a
    ti = (a + g) / b
    assert np.allclose(loop_gain.combine(tv, ti), g / (a + b), rtol=1e-12)


def test_combination_keeps_an_exact_injection():
    # A return side of zero impedance makes Ti infinite, so T is Tv
    tv = two_pole(1e6, 3e6)
    assert np.allclose(loop_gain.combine(tv, np.full(FREQ.shape, 1e15)), tv, rtol=1e-9)


def test_combination_refuses_unequal_sweeps():
    with pytest.raises(LoopError, match="601 and 600 points"):
        loop_gain.combine(two_pole(1e6, 3e6), two_pole(1e6, 3e6)[:-1])


# Phase margin

def test_margin_of_a_two_pole_loop_matches_the_closed_form():
    # With the second pole at the integrator's unity frequency, x^2 (1 + x^2) = 1 at crossover
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    result = loop_gain.margin(FREQ, two_pole(1e6, 1e6))
    print(f"crossover {result.crossover_hz:.5g} Hz, margin {result.phase_margin_deg:.4f} deg")
    assert result.crossover_hz == pytest.approx(x * 1e6, rel=2e-3)
    assert result.phase_margin_deg == pytest.approx(90 - math.degrees(math.atan(x)), abs=0.05)
    assert result.first_gain == pytest.approx(1e6 / FREQ[0], rel=1e-3)


def test_margin_past_180_degrees_of_lag_stays_negative():
    s = 2j * math.pi * FREQ
    loop = two_pole(1e6, 3e6) * np.exp(-s * 400e-9)
    assert loop_gain.margin(FREQ, loop).phase_margin_deg < -30


@pytest.mark.parametrize("first, second", [(1e6, 5e6), (5e6, 1e6)])
def test_margin_takes_the_first_crossing(first, second):
    # A gain that falls through 1, rises above it and falls again is judged at the first fall
    loop = two_pole(first, 20e6)
    bump = np.where(FREQ > 2 * first, 3.0, 1.0)
    result = loop_gain.margin(FREQ, loop * bump)
    assert result.crossover_hz == pytest.approx(first, rel=0.05)


@pytest.mark.parametrize("loop, says", [
    (-two_pole(1e6, 3e6), "not positive"),
    (two_pole(1e6, 3e6) * 1e-6, "never crosses 1"),
    (two_pole(1e12, 1e13), "still"),
])
def test_margin_refuses_a_loop_it_cannot_judge(loop, says):
    with pytest.raises(LoopError, match=says):
        loop_gain.margin(FREQ, loop)


def test_margin_refuses_bad_sweeps():
    loop = two_pole(1e6, 3e6)
    with pytest.raises(LoopError, match="do not rise"):
        loop_gain.margin(FREQ[::-1], loop)
    with pytest.raises(LoopError, match="not finite"):
        loop_gain.margin(FREQ, np.where(FREQ > 1e6, np.nan, loop))
    with pytest.raises(LoopError, match="expected equal"):
        loop_gain.margin(FREQ[:10], loop)


# Reading the injections

def test_ratio_file_reads_back(tmp_path):
    path = tmp_path / "ratio.txt"
    path.write_text(" 1.0e3  2.0 -1.0\n 1.0e4  1.5 -2.0\n")
    freq, ratio = loop_gain.read_ratio(path)
    assert list(freq) == [1e3, 1e4]
    assert list(ratio) == [2 - 1j, 1.5 - 2j]


@pytest.mark.parametrize("text, says", [
    (None, "missing"),
    (" 1.0e3  2.0 -1.0\n 1.0e4  oops -2.0\n", "not numbers"),
    (" 1.0e3  2.0\n 1.0e4  1.5\n", "expected frequency, real, imaginary"),
    (" 1.0e3  2.0 -1.0\n", "1 rows"),
])
def test_ratio_file_refused(tmp_path, text, says):
    path = tmp_path / "ratio.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(LoopError, match=says):
        loop_gain.read_ratio(path)


# Breaking the loop in a netlist

NETLIST = """* cells
.subckt amp A B VDD VSS
XM1 A B VSS VSS sg13_hv_nmos w=1u l=1u ng=1
.ends
.subckt cell Y Z VDD VSS
XMC Z RG Q VDD sg13_hv_pmos w=60u l=0.5u ng=1 m=2
XMA1 RG IN T VDD sg13_hv_pmos w=16u l=4u ng=1
XMRG RG2 RG VSS VSS sg13_hv_nmos w=1u l=1u ng=1
.ends
"""


def test_break_moves_one_gate_and_adds_two_ports():
    broken = loop_gain.break_gate(NETLIST, "cell", ("Z", "Q"), "RG", "RG_DRIVE")
    assert ".subckt cell Y Z VDD VSS RG RG_DRIVE\n" in broken
    assert "XMC Z RG_DRIVE Q VDD sg13_hv_pmos" in broken
    assert "XMA1 RG IN T VDD" in broken and "XMRG RG2 RG VSS" in broken
    assert broken.split(".subckt cell")[0] == NETLIST.split(".subckt cell")[0]


def test_break_finds_the_device_by_its_nets_after_extraction():
    # An extraction renames the device, writes internal nets in lower case and may swap drain and source
    extracted = ".subckt cell Y Z VDD VSS\nXM7 q rg Z VDD sg13_hv_pmos w=120u l=0.5u ng=24\n" \
                "XM8 rg in t VDD sg13_hv_pmos w=16u l=4u ng=2\nCw0 rg Z 1e-15\n.ends cell\n"
    broken = loop_gain.break_gate(extracted, "cell", ("Z", "Q"), "RG", "RG_DRIVE")
    assert "XM7 q RG_DRIVE Z VDD sg13_hv_pmos" in broken
    assert "XM8 rg in t VDD" in broken and "Cw0 rg Z 1e-15" in broken


@pytest.mark.parametrize("cell, channel, gate, drive, says", [
    ("nocell", ("Z", "Q"), "RG", "RG_DRIVE", "no .subckt nocell"),
    ("cell", ("Z", "T"), "RG", "RG_DRIVE", "0 devices between Z and T"),
    ("cell", ("Z", "Q"), "IN", "RG_DRIVE", "0 devices between Z and Q with gate IN"),
    ("cell", ("Z", "Q"), "RG", "RG2", "already used"),
    ("cell", ("Z", "Q"), "Z", "RG_DRIVE", "already a port"),
    ("amp", ("A", "VSS"), "B", "B_DRIVE", "already a port"),
])
def test_break_refuses_what_it_cannot_find(cell, channel, gate, drive, says):
    with pytest.raises(LoopError, match=says):
        loop_gain.break_gate(NETLIST, cell, channel, gate, drive)


def test_break_refuses_a_gate_with_no_return_side():
    netlist = ".subckt cell Y Z\nXMC Z RG Q VDD sg13_hv_pmos\n.ends\n"
    with pytest.raises(LoopError, match="no other device"):
        loop_gain.break_gate(netlist, "cell", ("Z", "Q"), "RG", "RG_DRIVE")

"""f0, Q and gain from an AC sweep"""

import math

import numpy as np
import pytest

from conftest import ROOT
from sanlyx.analysis import fit

CASES = ROOT / "tests" / "cases" / "fit"
FREQUENCY = np.logspace(3, 8, 1001)
F0 = 150e3


def response(kind: str, q: float, gain: float) -> np.ndarray:
    w0 = 2 * math.pi * F0
    s = 1j * 2 * math.pi * FREQUENCY
    below = s ** 2 + w0 / q * s + w0 ** 2
    return {"LP": gain * w0 ** 2, "BP": gain * w0 / q * s, "HP": gain * s ** 2}[kind] / below


@pytest.mark.parametrize("kind", fit.KINDS)
@pytest.mark.parametrize("q", [0.7, 1.0, 1.41])
@pytest.mark.parametrize("gain", [-2.0, 0.5])
def test_known_second_order_response_is_read_back(kind, q, gain):
    found = fit.marks(fit.Sweep(FREQUENCY, response(kind, q, gain)), kind)
    print(f"{kind} Q {q} gain {gain}: f0 {found.f0:.2f} Hz, Q {found.q:.6f}, gain {found.gain_db:.5f} dB")
    assert found.f0 == pytest.approx(F0, rel=1e-3)
    assert found.q == pytest.approx(q, rel=1e-3)
    assert found.gain_db == pytest.approx(20 * math.log10(abs(gain)), abs=0.01)


def test_c1_open_gives_an_lp_f0_far_outside_the_window():
    # Finding R9: the phase turns 90 degrees near the geometric mean of the two poles, about 1.56 MHz
    found = fit.marks(fit.read(CASES / "c1_open.txt"), "LP")
    print(f"C1 open: f0 {found.f0 / 1e3:.1f} kHz")
    assert found.f0 == pytest.approx(math.sqrt(152e3 * 16e6), rel=1e-3)
    assert not 112.5e3 <= found.f0 <= 187.5e3


def test_a_sweep_that_never_turns_90_degrees_fails():
    with pytest.raises(fit.FitError, match="never reaches"):
        fit.marks(fit.read(CASES / "flat_lp.txt"), "LP")


@pytest.mark.parametrize("name, message", [("missing.txt", "no such file"), ("garbled.txt", "not a number"),
                                           ("two_fields.txt", "found 2 fields")])
def test_a_missing_or_garbled_file_fails(name, message):
    with pytest.raises(fit.FitError, match=message):
        fit.read(CASES / name)


def test_the_command_fails_with_a_message(capsys):
    assert fit.main([str(CASES / "garbled.txt"), "--kind", "LP"]) == 2
    assert "not a number" in capsys.readouterr().err


def test_a_bp_sweep_that_does_not_fall_3_db_fails():
    wide = FREQUENCY[(FREQUENCY > 100e3) & (FREQUENCY < 220e3)]
    w0, s = 2 * math.pi * F0, 1j * 2 * math.pi * wide
    with pytest.raises(fit.FitError, match="3 dB"):
        fit.marks(fit.Sweep(wide, (w0 * s) / (s ** 2 + w0 * s + w0 ** 2)), "BP")


def test_unknown_kind_fails():
    with pytest.raises(fit.FitError, match="kind"):
        fit.marks(fit.Sweep(FREQUENCY, response("LP", 1.0, 1.0)), "AP")


@pytest.mark.parametrize("order", [("mode 1", "mode 4"), ("mode 4", "mode 1")])
def test_largest_difference_is_the_same_in_either_order(order):
    differences = {"mode 1": {"f0": 0.1, "q": -0.7, "gain": 0.01}, "mode 4": {"f0": -0.3, "q": 0.2, "gain": 0.02}}
    found = fit.worst({case: differences[case] for case in order})
    assert found == {"f0": ("mode 4", -0.3), "q": ("mode 1", -0.7), "gain": ("mode 4", 0.02)}


def test_no_cases_or_a_nan_fails():
    with pytest.raises(fit.FitError, match="no cases"):
        fit.worst({})
    with pytest.raises(fit.FitError, match="nan"):
        fit.worst({"mode 1": {"f0": float("nan")}})

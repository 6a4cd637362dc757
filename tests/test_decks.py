"""ECCII bench decks"""

import re
from pathlib import Path

import pytest

from sanlyx import decks, ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
FAKE = ROOT / "tests" / "cases" / "fake_eccii.spice"


def figures(output: str) -> dict[str, float]:
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}


def k_deck(tmp_path: Path, deck: str, kratio: float, ydc: float, gain: float) -> dict[str, float]:
    """Run a k deck on the controlled-source stand-in, with the parameters that signoff would set."""
    cell = "eccii_minus" if deck.endswith("_minus") else "eccii"
    body = (BENCHES / f"{deck}.spice").read_text().split("\n", 1)[1]
    text = (f"k deck on the stand-in\n.param vdd=3.3\n.include {FAKE}\n{body}"
            f".param kratio={kratio}\n.param ydc={ydc}\n")
    text = text.replace(f" {cell}\n", f" {cell} gain={gain}\n", 1)
    path = tmp_path / f"{deck}.sp"
    path.write_text(text)
    return figures(ngspice.run(path))


# Twins of the ECCII+ decks

def test_committed_minus_decks_are_current():
    for name in decks.PLUS_DECKS:
        plus = BENCHES / f"{name}.spice"
        expected = decks.minus_text(plus.read_text(), f"benches/{plus.name}")
        assert decks.minus_path(plus).read_text() == expected, f"run python3 -m sanlyx.decks for {name}"


def test_minus_changes_title_polarity_and_cell_only():
    plus = "ECCII+ bench\n.param polarity = 1\nxdut y x z ia1 ia2 ib if vdd 0 eccii\n.end\n"
    minus = decks.minus_text(plus, "plus.spice")
    assert minus.splitlines() == ["ECCII- bench", minus.splitlines()[1], ".param polarity = -1",
                                  "xdut y x z ia1 ia2 ib if vdd 0 eccii_minus", ".end"]


@pytest.mark.parametrize("text, says", [
    ("Some bench\n.param polarity = 1\nxdut y x z ia1 ia2 ib if vdd 0 eccii\n", "title"),
    ("ECCII+ bench\n.param polarity = 1\n.param polarity = 1\nxdut y x z ia1 ia2 ib if vdd 0 eccii\n", "2 lines"),
    ("ECCII+ bench\n.param polarity = 1\nxdut y x z ia1 ia2 ib if vdd 0 eccii_minus\n", "0 instances"),
    ("ECCII+ bench\n.param polarity = 1\nxdut y x z ia1 vdd 0 eccii\n", "0 instances"),
    ("ECCII+", "title"),
])
def test_minus_refuses_a_deck_it_cannot_change(text, says):
    with pytest.raises(decks.DeckError, match=says):
        decks.minus_text(text, "bad.spice")


def test_minus_of_a_deck_without_polarity_changes_the_cell_only():
    minus = decks.minus_text("ECCII+ bench\nxdut y x z ia1 ia2 ib if vdd 0 eccii\n", "plus.spice")
    assert minus.splitlines()[2:] == ["xdut y x z ia1 ia2 ib if vdd 0 eccii_minus"]


def test_minus_refuses_a_missing_deck(tmp_path):
    with pytest.raises(decks.DeckError, match="missing"):
        decks.write(tmp_path, ["k"])


# The k deck's slope, against a hand calculation on the stand-in

@pytest.mark.parametrize("ydc", [-0.8, 0.0, 0.8])
def test_k_is_the_slope_not_the_ratio(tmp_path, ydc):
    # i_z = 0.7 i_x + 1 uA, so the ratio of the currents is not 0.7 but the slope is
    result = k_deck(tmp_path, "k", kratio=1.0, ydc=ydc, gain=0.7)
    assert result["k"] == pytest.approx(0.7, rel=1e-6)
    assert result["k_over_nominal"] == pytest.approx(0.7, rel=1e-6)


def test_k_over_nominal_divides_by_kratio(tmp_path):
    # I_B / I_A = 2, so a cell with k = 1.4 reads 0.7 of nominal
    result = k_deck(tmp_path, "k", kratio=2.0, ydc=0.0, gain=1.4)
    assert result["k"] == pytest.approx(1.4, rel=1e-6)
    assert result["k_over_nominal"] == pytest.approx(0.7, rel=1e-6)


def test_k_minus_takes_out_the_polarity(tmp_path):
    result = k_deck(tmp_path, "k_minus", kratio=0.5, ydc=0.8, gain=-0.35)
    assert result["k"] == pytest.approx(-0.35, rel=1e-6)
    assert result["k_over_nominal"] == pytest.approx(0.7, rel=1e-6)


def test_k_with_the_wrong_sign_reads_negative(tmp_path):
    result = k_deck(tmp_path, "k", kratio=1.0, ydc=0.0, gain=-0.7)
    assert result["k_over_nominal"] == pytest.approx(-0.7, rel=1e-6)


@pytest.mark.parametrize("ydc", [0.03, -0.775])
def test_k_refuses_a_ydc_off_the_grid(tmp_path, ydc):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        k_deck(tmp_path, "k", kratio=1.0, ydc=ydc, gain=0.7)
    assert "ydc is not on the 50 mV grid" in (tmp_path / "k.log").read_text()


# The operating-point deck's figures, against the stand-in's own values

OP_FAKE = ROOT / "tests" / "cases" / "fake_eccii_op.spice"


def op_deck(tmp_path: Path, kratio: float, **nets: float) -> dict[str, float]:
    body = (BENCHES / "eccii_op.spice").read_text().split("\n", 1)[1]
    settings = " ".join(f"{name}={value}" for name, value in nets.items())
    text = f"op deck on the stand-in\n.param vdd=3.3\n.include {OP_FAKE}\n{body}.param kratio={kratio}\n"
    text = text.replace(" eccii\n", f" eccii {settings}\n", 1)
    path = tmp_path / "op.sp"
    path.write_text(text)
    return figures(ngspice.run(path))


def test_op_deck_reads_the_offsets_and_the_supply(tmp_path):
    # V_X - V_Y is the stand-in's 1 mV; with X open i_z is its 1 uA offset; VDD draws 100 uA plus I_B
    result = op_deck(tmp_path, kratio=2.0)
    print(result)
    assert result["offset_yx_mv"] == pytest.approx(1.0, rel=1e-6)
    assert result["z_offset_ua"] == pytest.approx(1.0, rel=1e-6)
    assert result["idd_ua"] == pytest.approx(3.3 / 33e3 * 1e6 + 100, rel=1e-3)


# (A) qa - ed, (B) ia2 - ed with ia2 at 25 uA * 10 kOhm, (C) c3 - ib and (D) c4 - ib with ib at 3.3 - 0.5 V,
# (R) kg - ke, (S) ccc - cce of the base-current replica; each case puts the greatest on another device, and
# two cases swap C and D
@pytest.mark.parametrize("nets, expected", [
    ({"qa": 2.6, "ed": 1.2}, 1.4),
    ({"qa": 0.1, "ed": -1.1}, 1.35),
    ({"c3": 4.2, "c4": 4.1}, 1.4),
    ({"c3": 4.1, "c4": 4.2}, 1.4),
    ({"kg": 2.69, "ke": 1.2}, 1.49),
    ({"ccc": 2.68, "cce": 1.2}, 1.48),
])
def test_op_deck_takes_the_greatest_collector_emitter_voltage(tmp_path, nets, expected):
    result = op_deck(tmp_path, kratio=1.0, **nets)
    assert result["vce_max_v"] == pytest.approx(expected, abs=1e-6)

"""ECCII code-0 deck"""

import re
from pathlib import Path

import pytest

from sanlyx import ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
FAKE = ROOT / "tests" / "cases" / "fake_eccii_off.spice"
VCM = 1.65

# The deck puts 100 GOhm from every node to ground; the shunt at the sensed terminal is counted in that
# terminal's current, and the rest stay far below these currents
SHUNT = 1e11
SHUNT_SLACK = 5e-3


def off_deck(tmp_path: Path, deck: str = "eccii_off", include: Path = FAKE, **cell: float) -> str:
    name = "eccii_minus" if deck.endswith("_minus") else "eccii"
    body = (BENCHES / f"{deck}.spice").read_text().split("\n", 1)[1]
    settings = " ".join(f"{key}={value:g}" for key, value in cell.items())
    text = f"off deck on the stand-in\n.param vdd=3.3\n.include {include}\n{body}"
    text = text.replace(f" {name}\n", f" {name} {settings}\n", 1)
    path = tmp_path / f"{deck}.sp"
    path.write_text(text)
    return ngspice.run(path)


def values(output: str, name: str) -> list[float]:
    return [float(value) for value in re.findall(rf"^{name} = (\S+)$", output, re.MULTILINE)]


@pytest.mark.parametrize("deck", ["eccii_off", "eccii_off_minus"])
def test_figures_match_the_stand_in(tmp_path, deck):
    output = off_deck(tmp_path, deck, idd=2e-6, ry=1e9, rz=100e6)
    supply, y_current, z_current = values(output, "idd_off_ua"), values(output, "iy_off_na"), values(output, "iz_off_na")
    print(f"{deck}: idd {supply}, iy {y_current}, iz {z_current}")

    # Supply in uA; Y at VCM - 1 and + 1 V into 1 GOhm; Z at VCM -/+ 1.25 V into 100 MOhm, in nA
    assert supply == pytest.approx([2.0], rel=SHUNT_SLACK)
    y_levels, z_levels = (VCM - 1, VCM + 1), (VCM - 1.25, VCM + 1.25)
    assert y_current == pytest.approx([v * (1 / 1e9 + 1 / SHUNT) * 1e9 for v in y_levels], rel=1e-4)
    assert z_current == pytest.approx([v * (1 / 100e6 + 1 / SHUNT) * 1e9 for v in z_levels], rel=1e-4)


def test_a_missing_cell_fails(tmp_path):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        off_deck(tmp_path, include=tmp_path / "nokit_eccii.spice", idd=1e-6)
    assert "idd_off_ua =" not in (tmp_path / "eccii_off.log").read_text()

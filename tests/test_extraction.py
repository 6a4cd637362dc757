"""Joining extracted fingers"""

from __future__ import annotations

from pathlib import Path

import pytest

from sanlyx import extraction

CASE = Path(__file__).resolve().parent / "cases" / "extracted_fingers.spice"


def converted() -> list[str]:
    text, _ = extraction.convert(CASE.read_text(), "cell")
    return text.splitlines()


def mos_lines(lines: list[str]) -> list[list[str]]:
    return [line.split() for line in lines if line.startswith("XM")]


def test_parallel_fingers_become_one_instance():
    lines = mos_lines(converted())
    assert len(lines) == 4
    first = dict(word.split("=") for word in lines[0][6:])
    assert lines[0][1:6] == ["VSS", "g", "a", "VSS", "sg13_hv_nmos"]
    assert float(first["w"]) == pytest.approx(2e-6)
    assert float(first["ad"]) == pytest.approx(0.68e-12)
    assert float(first["ps"]) == pytest.approx(5.36e-6)
    assert first["ng"] == "2" and first["l"] == "2u" and first["pre_layout"] == "0"


def test_other_length_or_finger_width_stays_apart():
    lines = mos_lines(converted())
    lengths = sorted((dict(word.split("=") for word in line[6:])["l"], dict(word.split("=") for word in line[6:])["ng"])
                     for line in lines if line[5] == "sg13_hv_nmos")
    assert lengths == [("2u", "1"), ("2u", "2"), ("5u", "1")]


def test_pmos_fingers_sum():
    pmos = [line for line in mos_lines(converted()) if line[5] == "sg13_hv_pmos"]
    assert len(pmos) == 1
    values = dict(word.split("=") for word in pmos[0][6:])
    assert float(values["w"]) == pytest.approx(20e-6) and values["ng"] == "2"


def test_npn_gets_selft_unless_given():
    npn = [line for line in converted() if "npn13g2" in line]
    assert npn[0].endswith("nx=1 selft=0")
    assert npn[1].endswith("selft=1")


def test_capacitors_and_other_devices_pass_through():
    lines = converted()
    assert "Cw0 A B 1.5e-15" in lines and "Cw1 a VSS 2e-16" in lines
    assert any(line.startswith("X8 A B cap_cmim") for line in lines)
    assert lines[1] == ".subckt cell A B C VDD VSS" and lines[-1] == ".ends cell"


def test_totals_are_kept():
    _, counts = extraction.convert(CASE.read_text(), "cell")
    assert counts == {"fingers": 6, "instances": 4, "npn": 2}


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace(".ends cell\n", ""), "exactly one .subckt"),
    (lambda text: text.replace(" w=1u l=5u", " l=5u"), "without w or l"),
    (lambda text: text.replace("ps=2.68u w=1u l=5u", "ps=2.68u w=1u l=5u\n+ m=1"), "continuation"),
    (lambda text: text.replace("Cw1 a VSS", "Lw1 a VSS"), "does not know"),
    (lambda text: text.replace("w=10u", "w=ten"), "not a number"),
    (lambda text: text.replace("pd=2.68u as=0.34p", "pd=2.68u as"), "key=value"),
])
def test_garbled_netlist_fails(damage, message):
    with pytest.raises(extraction.Garbled, match=message):
        extraction.convert(damage(CASE.read_text()), "cell")


def test_wrong_cell_fails():
    with pytest.raises(extraction.Garbled, match="not nocell"):
        extraction.convert(CASE.read_text(), "nocell")


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert extraction.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice"), "--cell", "cell"]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_the_netlist(tmp_path):
    out = tmp_path / "out.spice"
    assert extraction.main([str(CASE), str(out), "--cell", "cell"]) == 0
    assert out.read_text().startswith("* cell, extracted by Magic through signoff extract")

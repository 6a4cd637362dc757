"""Corner and units netlists from Magic's extraction"""

from __future__ import annotations

from pathlib import Path

import pytest

from sanlyx import extraction

CASES = Path(__file__).resolve().parent / "cases"
CASE = CASES / "extracted_fingers.spice"
UNITS = CASES / "extracted_units.spice"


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
    assert counts == {"fingers": 6, "instances": 4, "npn": 2, "npn_instances": 2, "dropped": 0}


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
    out = tmp_path / "out.spice"
    assert extraction.main([str(tmp_path / "missing.spice"), "--cell", "cell", "--corner", str(out)]) == 1
    assert "missing.spice" in capsys.readouterr().err
    assert not out.exists()


def test_command_writes_nothing_from_a_garbled_netlist(tmp_path, capsys):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(UNITS.read_text().replace("nx=2", "nx"))
    corner, units = tmp_path / "corner.spice", tmp_path / "units.spice"
    assert extraction.main([str(garbled), "--cell", "units", "--corner", str(corner), "--units", str(units)]) == 1
    assert "'nx' is not key=value" in capsys.readouterr().err
    assert not corner.exists() and not units.exists()


def test_command_needs_a_form(tmp_path):
    with pytest.raises(SystemExit):
        extraction.main([str(CASE), "--cell", "cell"])


def test_command_writes_both_forms(tmp_path):
    corner, units = tmp_path / "corner.spice", tmp_path / "units.spice"
    assert extraction.main([str(UNITS), "--cell", "units", "--corner", str(corner), "--units", str(units)]) == 0
    assert corner.read_text().startswith("* units, extracted by Magic through signoff extract; corner netlist")
    assert units.read_text().startswith("* units, extracted by Magic through signoff extract; units netlist")


def test_an_unknown_form_is_refused():
    with pytest.raises(ValueError, match="form 'joined'"):
        extraction.convert(UNITS.read_text(), "units", "joined")


# npn13G2 units
def npn_lines(text: str) -> list[list[str]]:
    return [line.split() for line in text.splitlines() if " npn13g2 " in line]


def by_terminals(lines: list[list[str]]) -> dict[tuple, list[list[str]]]:
    found: dict[tuple, list[list[str]]] = {}
    for words in lines:
        found.setdefault(tuple(words[1:5]), []).append(words)
    return found


def test_units_with_equal_nets_and_parameters_join_with_m():
    text, counts = extraction.convert(UNITS.read_text(), "units")
    lines = by_terminals(npn_lines(text))
    joined = [words for words in lines[("C1", "B1", "E1", "VSS")] if "nx=1" in words]
    assert joined == [["X10", "C1", "B1", "E1", "VSS", "npn13g2", "nx=1", "selft=0", "m=3"]]
    assert counts["npn"] == 9 and counts["npn_instances"] == 6


def test_a_unit_off_by_one_terminal_or_one_parameter_stays_apart():
    lines = by_terminals(npn_lines(extraction.convert(UNITS.read_text(), "units")[0]))
    assert lines[("C2", "B1", "E1", "VSS")] == [["X13", "C2", "B1", "E1", "VSS", "npn13g2", "nx=1", "selft=0"]]
    other = [words for words in lines[("C1", "B1", "E1", "VSS")] if "nx=2" in words]
    assert other == [["X14", "C1", "B1", "E1", "VSS", "npn13g2", "nx=2", "selft=0"]]


def test_equal_values_in_other_spellings_join():
    lines = by_terminals(npn_lines(extraction.convert(UNITS.read_text(), "units")[0]))
    assert len(lines[("B1", "B1", "E1", "VSS")]) == 1
    assert "m=2" in lines[("B1", "B1", "E1", "VSS")][0]


def test_groups_in_either_order_give_the_same_netlist():
    text = UNITS.read_text().splitlines()
    first = [line for line in text if line.startswith(("X10", "X11", "X12"))]
    second = [line for line in text if line.startswith(("X20", "X21"))]
    others = [line for line in text if line not in first + second]
    swapped = others[:3] + second[::-1] + first[::-1] + others[3:]
    assert extraction.convert("\n".join(swapped), "units")[0] == extraction.convert("\n".join(text), "units")[0]


def test_dummies_on_one_rail_are_dropped_and_the_rest_kept():
    for form in extraction.FORMS:
        text, counts = extraction.convert(UNITS.read_text(), "units", form)
        assert counts["dropped"] == 2
        assert "X30 " not in text and "X32 " not in text
        assert "X31 VSS VSS E1 VSS npn13g2 nx=1 selft=0" in text
        assert "X33 VSS VSS VSS VDD npn13g2 nx=1 selft=0" in text


def test_units_form_keeps_every_unit_its_own_instance():
    text, counts = extraction.convert(UNITS.read_text(), "units", "units")
    names = [words[0] for words in npn_lines(text)]
    assert names == ["X10", "X11", "X12", "X13", "X14", "X20", "X21", "X31", "X33"]
    assert not any(word.startswith("m=") for words in npn_lines(text) for word in words)
    assert counts["npn"] == counts["npn_instances"] == 9


def test_a_unit_with_m_counts_as_that_many_units():
    text = UNITS.read_text().replace("X12 C1 B1 E1 VSS npn13g2 nx=1", "X12 C1 B1 E1 VSS npn13g2 nx=1 m=2")
    corner, counts = extraction.convert(text, "units")
    assert "X10 C1 B1 E1 VSS npn13g2 nx=1 selft=0 m=4" in corner and counts["npn"] == 10
    units, _ = extraction.convert(text, "units", "units")
    assert "X12_1 C1 B1 E1 VSS npn13g2 nx=1 selft=0" in units and "X12_2 C1 B1 E1 VSS npn13g2 nx=1 selft=0" in units


@pytest.mark.parametrize("count", ["0", "1.5", "two"])
def test_a_unit_count_that_is_no_whole_number_fails(count):
    text = UNITS.read_text().replace("X12 C1 B1 E1 VSS npn13g2 nx=1", f"X12 C1 B1 E1 VSS npn13g2 nx=1 m={count}")
    with pytest.raises(extraction.Garbled, match="not a whole number"):
        extraction.convert(text, "units")

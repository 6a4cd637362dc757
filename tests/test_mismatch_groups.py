"""Mismatch-group study helpers"""

from __future__ import annotations


import pytest

from conftest import ROOT, load_script

CASE = ROOT / "tests" / "cases" / "mismatch_groups.spice"


@pytest.fixture(scope="module")
def groups():
    return load_script(ROOT / "benches" / "mismatch_groups.py")


def test_every_eccii_instance_falls_in_one_group(groups):
    for cell in ("eccii", "eccii_minus"):
        names = groups.instances((ROOT / "cells" / f"{cell}.spice").read_text())
        membership = groups.assign(names)
        print(f"{cell}: {len(names)} instances in {len(set(membership.values()))} groups")
        assert set(membership.values()) == set(groups.GROUPS)


def test_switch_off_leaves_the_group_and_the_own_cells(groups):
    text = CASE.read_text()
    edited = groups.switch_off(text, {"XMNCP"}).splitlines()
    line = {entry.split()[0]: entry for entry in edited if entry.startswith("X")}
    assert not line["XQUAD"].endswith("mm_ok=0")
    assert not line["XMNCP"].endswith("mm_ok=0")
    assert line["XMSI"].endswith(" mm_ok=0")
    assert line["XMNO"].endswith(" mm_ok=0")
    assert [entry for entry in edited if not entry.startswith("X")] == \
        [entry for entry in text.splitlines() if not entry.startswith("X")]


def test_an_instance_in_no_group_fails(groups):
    with pytest.raises(ValueError, match="XNEW falls in no group"):
        groups.assign(["XMSI", "XNEW"])


def test_an_instance_in_two_groups_fails(groups):
    overlapping = {"one": ("first", r"XM.*"), "two": ("second", r"XMS.*")}
    with pytest.raises(ValueError, match="XMSI falls in one, two"):
        groups.assign(["XMSI"], overlapping)


def test_a_continuation_line_fails(groups):
    with pytest.raises(ValueError, match="continuation"):
        groups.instances(CASE.read_text() + "+ w=2u\n")


def test_an_empty_netlist_fails(groups):
    with pytest.raises(ValueError, match="no instances"):
        groups.instances("* nothing\n.end\n")


def test_root_sum_square(groups):
    assert groups.root_sum_square([0.3, 0.4]) == pytest.approx(0.5)
    assert groups.root_sum_square([0.4, 0.3]) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        groups.root_sum_square([])

"""Guard ring check"""

from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from sanlyx.checks import guard_ring
from sanlyx.checks.guard_ring import NO_RING, NOT_TIED

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))
import make_guard_ring_cases as cases  # noqa: E402

LEFT, RIGHT = (-1.5, 1.5)
PAIR = [(LEFT, 0.0), (RIGHT, 0.0)]
LEFT_GROUP = [(-9.5, 0.0), (-6.5, 0.0)]
RIGHT_GROUP = [(6.5, 0.0), (9.5, 0.0)]


def shared(kind: str) -> str:
    return f"ring also encloses {kind} at 6.000,0.000"


# Case, exit code and the reason given for each unguarded npn13G2 by position
EXPECTED = {
    "guarded_pair": (0, {}),
    "no_ring": (1, {at: NO_RING for at in PAIR}),
    "ring_gap": (1, {at: NO_RING for at in PAIR}),
    "ring_other_net": (1, {at: NOT_TIED for at in PAIR}),
    "ring_no_contacts": (1, {at: NOT_TIED for at in PAIR}),
    "ring_in_nwell": (1, {at: NO_RING for at in PAIR}),
    "ring_tied_topmetal2": (0, {}),
    "shared_ring_mos": (1, {at: shared("MOS gate") for at in PAIR}),
    "shared_ring_mim": (1, {at: shared("MIM capacitor") for at in PAIR}),
    "shared_ring_resistor": (1, {at: shared("poly resistor") for at in PAIR}),
    "shared_ring_hbt": (1, {at: shared("TRANS labelled npn13G2V") for at in PAIR}),
    "nested_rings": (0, {}),
    "left_guarded_right_bare": (1, {at: NO_RING for at in RIGHT_GROUP}),
    "left_bare_right_guarded": (1, {at: NO_RING for at in LEFT_GROUP}),
    "left_guarded_right_gnd": (1, {at: NOT_TIED for at in RIGHT_GROUP}),
    "left_gnd_right_guarded": (1, {at: NOT_TIED for at in LEFT_GROUP}),
}
CHECKED = {name: 4 if name.startswith("left_") else 2 for name in EXPECTED}


def run(path: Path, *options: str) -> subprocess.CompletedProcess:
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT / "src"), environment.get("PYTHONPATH")]))
    command = [sys.executable, "-m", "sanlyx.checks.guard_ring", str(path), *options]
    print("running", " ".join(command[1:]))
    return subprocess.run(command, capture_output=True, text=True, env=environment, cwd=ROOT, timeout=300)


def reported(stdout: str) -> dict[tuple[float, float], str]:
    """Position and reason of every finding line of the command's output."""
    found = {}
    for line in stdout.splitlines():
        if line.startswith("npn13G2 at "):
            place, reason = line.split(": ", 1)
            x, y = place.split()[2].split(",")
            found[(float(x), float(y))] = reason
    return found


def quiet(line: str) -> None:
    pass


# Check the stored cases

@pytest.mark.parametrize("name", EXPECTED)
def test_case_command(name):
    code, reasons = EXPECTED[name]
    result = run(CASES / f"{name}.gds")
    print(result.stdout)
    assert result.returncode == code, result.stdout + result.stderr
    assert reported(result.stdout) == reasons
    if reasons:
        assert f"FAIL: {len(reasons)} of {CHECKED[name]} npn13G2 lack their own guard ring" in result.stdout
    else:
        assert f"PASS: {CHECKED[name]} npn13G2 checked, each in its own guard ring" in result.stdout


@pytest.mark.parametrize("name", EXPECTED)
def test_case_function(name, capsys):
    code, reasons = EXPECTED[name]
    report = guard_ring.check(CASES / f"{name}.gds", echo=quiet)
    assert len(report.npns) == CHECKED[name]
    assert {(finding.npn.x, finding.npn.y): finding.reason for finding in report.findings} == reasons
    assert report.passed == (code == 0)
    assert guard_ring.main([str(CASES / f"{name}.gds")]) == code
    assert report.summary() in capsys.readouterr().out


@pytest.mark.parametrize("name", ["left_guarded_right_bare", "left_bare_right_guarded",
                                  "left_guarded_right_gnd", "left_gnd_right_guarded"])
def test_unguarded_group_is_named(name):
    report = guard_ring.check(CASES / f"{name}.gds", echo=quiet)
    assert report.findings
    for finding in report.findings:
        assert finding.npn.path == f"{name}/pair_unguarded/hbt_pair/npn13G2_stub"
    guarded = {(npn.x, npn.y) for npn in report.npns} - {(finding.npn.x, finding.npn.y) for finding in report.findings}
    assert guarded == set(LEFT_GROUP if name.startswith("left_guarded") else RIGHT_GROUP)


def test_stored_cases_are_current(tmp_path):
    for path in cases.main(tmp_path):
        assert path.read_bytes() == (CASES / path.name).read_bytes(), f"{path.name} is stale; rerun make_guard_ring_cases.py"


# Refuse files that cannot be checked

@pytest.mark.parametrize("name", ["garbled.gds", "no_npn.gds", "missing.gds"])
def test_cannot_run(name):
    path = CASES / name
    result = run(path)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "checked" not in result.stdout
    with pytest.raises(guard_ring.CannotRun):
        guard_ring.check(path, echo=quiet)
    assert guard_ring.main([str(path)]) == 2


def test_internal_error_is_not_a_verdict(monkeypatch):
    def broken(*args):
        raise TypeError("broken on purpose")

    monkeypatch.setattr(guard_ring, "find_rings", broken)
    assert guard_ring.main([str(CASES / "guarded_pair.gds")]) == 2
    assert guard_ring.main([str(CASES / "no_ring.gds")]) == 2


def test_empty_file(tmp_path):
    path = cases.write(cases.new_layout(), tmp_path / "empty.gds")
    assert run(path).returncode == 2


def test_top_cell_choice(tmp_path):
    layout = db.Layout()
    layout.read(str(CASES / "no_ring.gds"))
    source = db.Layout()
    source.read(str(CASES / "guarded_pair.gds"))
    target = layout.create_cell("guarded_pair")
    target.copy_tree(source.top_cell())
    path = cases.write(layout, tmp_path / "two_tops.gds")

    assert run(path).returncode == 2
    assert run(path, "--top", "guarded_pair").returncode == 0
    assert run(path, "--top", "no_ring").returncode == 1
    assert run(path, "--top", "nosuch").returncode == 2


# Build other device kinds on the fly

@pytest.mark.parametrize("marker", ["SalBlock", "RES", "PolyRes"])
def test_resistor_markers(marker, tmp_path):
    layout = cases.shared("resistor", lambda cell, x, y: cases.resistor(cell, x, y, marker))
    path = cases.write(layout, tmp_path / f"resistor_{marker}.gds")
    report = guard_ring.check(path, echo=quiet)
    assert [finding.reason for finding in report.findings] == [shared("poly resistor")] * 2


def test_trans_without_emitter(tmp_path):
    layout = cases.shared("no_emitter", lambda cell, x, y: cases.place(
        cell, cases.transistor(cell.layout(), emitter=False), x, y))
    path = cases.write(layout, tmp_path / "no_emitter.gds")
    report = guard_ring.check(path, echo=quiet)
    assert len(report.npns) == 2
    assert [finding.reason for finding in report.findings] == [shared("TRANS without EmWind")] * 2


def test_tied_ring_outranks_untied_inner_ring(tmp_path):
    layout = cases.shared("nested_untied", cases.mos)
    top = layout.top_cell()
    cases.ring_around(top, cases.PAIR, net="GND")
    path = cases.write(layout, tmp_path / "nested_untied.gds")
    report = guard_ring.check(path, echo=quiet)
    assert [finding.reason for finding in report.findings] == [shared("MOS gate")] * 2


def test_nwell_in_shared_ring(tmp_path):
    layout = cases.shared("nwell", lambda cell, x, y: cases.rect(cell, "NWell", x - 1.0, y - 1.0, x + 1.0, y + 1.0))
    path = cases.write(layout, tmp_path / "nwell.gds")
    assert guard_ring.main([str(path)]) == 1


def test_diode_in_shared_ring(tmp_path):
    layout = cases.shared("diode", lambda cell, x, y: cases.rect(cell, "Activ", x - 0.5, y - 0.5, x + 0.5, y + 0.5))
    path = cases.write(layout, tmp_path / "diode.gds")
    assert guard_ring.main([str(path)]) == 1


# Check the generated HBT quad

@pytest.fixture(scope="module")
def quads(tmp_path_factory):
    from sanlyx.primitives import hbt_quad
    from sanlyx.primitives.guard_ring import outside
    from sanlyx.geometry import nm
    from sanlyx.writers import gds

    folder = tmp_path_factory.mktemp("hbt_quad")
    print("building hbt_quad with and without its guard ring in", folder)
    layout, cell = hbt_quad.HbtQuad().build()
    ringed = gds.write(cell, folder / "ringed" / "hbt_quad.gds")

    # Leave the ring out but keep the box that it would take, so the rest of the cell is drawn as before
    def no_ring(cell, inner, well, width, net=None):
        grow = nm(width) + nm(outside(well))
        return inner.enlarged(grow, grow)

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(hbt_quad, "draw_ring", no_ring)
        bare_layout, bare_cell = hbt_quad.HbtQuad().build()
        bare = gds.write(bare_cell, folder / "bare" / "hbt_quad.gds")
    return ringed, bare, len(hbt_quad.HbtQuad().placement())


def test_hbt_quad_passes(quads):
    ringed, _, units = quads
    result = run(ringed)
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"PASS: {units} npn13G2 checked, each in its own guard ring" in result.stdout


def test_hbt_quad_without_ring_fails(quads):
    _, bare, units = quads
    result = run(bare)
    assert result.returncode == 1, result.stdout + result.stderr
    assert f"FAIL: {units} of {units} npn13G2 lack their own guard ring" in result.stdout

    # The units' own p+ rings are closed but carry no contacts
    report = guard_ring.check(bare, echo=quiet)
    assert {finding.reason for finding in report.findings} == {NOT_TIED}
    assert {finding.npn.path for finding in report.findings} == {"hbt_quad/npn13G2"}

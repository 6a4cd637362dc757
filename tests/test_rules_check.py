"""Rule margin check on drawn cases and on the library"""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import load_script
from sanlyx.checks.rules import RULE_NAMES
from sanlyx.library import cells
from sanlyx.writers import gds

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Case, the rule it is drawn for, the margin in um (None where no margin is printed), verdict and exit code
EXPECTED = [
    ("lu_inside", "LU.b", 0.010, "pass", 0),
    ("lu_past", "LU.b", -0.010, "FAIL", 1),
    ("lu_hand", "LU.b", 7.631, "pass", 0),
    ("lu_no_tie", "LU.b", None, "FAIL", 1),
    ("lu_well_only", "LU.b", None, "n/a", 0),
    ("lu_tie_in_well", "LU.b", None, "FAIL", 1),
    ("m1_inside", "M1.e", 0.000, "pass", 0),
    ("m1_past", "M1.e", -0.001, "FAIL", 1),
    ("m1_narrow", "M1.e", None, "n/a", 0),
    ("m1_run_exact", "M1.e", None, "n/a", 0),
    ("m1_wide_inside", "M1.f", 0.000, "pass", 0),
    ("m1_wide_past", "M1.f", -0.001, "FAIL", 1),
    ("m1_wide_shielded", "M1.f", None, "n/a", 0),
    ("m2_inside", "M2.e", 0.000, "pass", 0),
    ("m2_past", "M2.e", -0.001, "FAIL", 1),
    ("m2_wide_inside", "M2.f", 0.000, "pass", 0),
    ("m2_wide_past", "M2.f", -0.001, "FAIL", 1),
    ("m3_inside", "M3.e", 0.000, "pass", 0),
    ("m3_past", "M3.e", -0.001, "FAIL", 1),
    ("m4_inside", "M4.e", 0.000, "pass", 0),
    ("m4_past", "M4.e", -0.001, "FAIL", 1),
    ("m5_inside", "M5.e", 0.000, "pass", 0),
    ("m5_past", "M5.e", -0.001, "FAIL", 1),
    ("tm2_inside", "TM2.bR", 0.000, "pass", 0),
    ("tm2_past", "TM2.bR", -0.010, "FAIL", 1),
]


def run(*args):
    """Run the check as a user would; return the exit code, the rows by rule and cell, and the printed lines."""
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT / "src"), env.get("PYTHONPATH")]))
    result = subprocess.run([sys.executable, "-m", "sanlyx.checks.rules", *map(str, args)],
                            capture_output=True, text=True, env=env, timeout=600)
    lines = result.stdout.splitlines()
    rows = {}
    for line in lines[1:]:
        fields = line.split(None, 4)
        if len(fields) == 5 and fields[0] in RULE_NAMES:
            rule, cell, value, verdict, where = fields
            rows[rule, cell] = (None if value == "-" else float(value), verdict, where)
    print(result.stderr.strip().splitlines()[-1] if result.stderr.strip() else "(no progress printed)")
    print(f"exit {result.returncode}: {lines[-1] if lines else '(nothing printed)'}")
    return result.returncode, rows, lines


@pytest.mark.parametrize("case, rule, margin, verdict, code", EXPECTED, ids=[entry[0] for entry in EXPECTED])
def test_case_verdict_margin_and_exit_code(case, rule, margin, verdict, code):
    returned, rows, lines = run(CASES / f"rules_{case}.gds")
    reported, judged, where = rows[rule, case]
    print(f"{case}: {rule} margin {reported} um, {judged} at {where}, exit {returned}")
    assert judged == verdict
    assert returned == code
    if margin is None:
        assert reported is None
    else:
        assert reported == pytest.approx(margin, abs=1e-9)

    # Every row is printed, and no rule other than the drawn one fails
    assert {name for name, _ in rows} == set(RULE_NAMES)
    assert all(row[1] != "FAIL" for (name, _), row in rows.items() if name != rule)
    assert lines[-1].startswith(f"{sum(row[1] != 'n/a' for row in rows.values())} rules measured, {1 if code else 0} violated")


def test_latchup_margin_matches_a_hand_calculation():
    # Tie Activ and pSD from (0, 0) to (1, 1), N+ Activ from (4, 0) to (13, 4), in um.
    # The distance to a box is convex, so its largest value over the N+ box is at one of its corners:
    #   (4, 0)  -> 3.000, (4, 4) -> sqrt(3^2 + 3^2) = 4.243
    #   (13, 0) -> 12.000, (13, 4) -> sqrt(12^2 + 3^2) = 12.369
    farthest = math.sqrt(12.0**2 + 3.0**2)
    by_hand = 20.0 - farthest
    print(f"hand calculation: farthest point 13.000, 4.000 at {farthest:.6f} um, margin {by_hand:.6f} um")
    code, rows, _ = run(CASES / "rules_lu_hand.gds")
    reported, verdict, where = rows["LU.b", "lu_hand"]
    print(f"reported: margin {reported} um at {where}")
    assert abs(reported - by_hand) <= 0.001
    assert where == "13.000, 4.000"
    assert verdict == "pass" and code == 0


def test_wide_lines_also_meet_the_narrower_rule():
    for case, margin in (("m1_wide_inside", 0.380), ("m1_wide_past", 0.379), ("m1_wide_shielded", 0.360),
                         ("m2_wide_inside", 0.360), ("m2_wide_past", 0.359)):
        _, rows, _ = run(CASES / f"rules_{case}.gds")
        rule = case[:2].upper() + ".e"
        print(f"{case}: {rule} margin {rows[rule, case][0]} um")
        assert rows[rule, case][:2] == (pytest.approx(margin, abs=1e-9), "pass")


@pytest.mark.parametrize("case, left", [("small_first", True), ("small_last", False)])
def test_smallest_margin_wins_in_either_order(case, left):
    code, rows, _ = run(CASES / f"rules_{case}.gds")
    metal, verdict, where = rows["M1.e", case]
    print(f"{case}: M1.e {metal} um at {where}")
    assert (metal, verdict) == (pytest.approx(0.010, abs=1e-9), "pass")
    assert float(where.split(",")[0]) == pytest.approx(0.505 if left else 5.505, abs=1e-9)

    latchup, verdict, where = rows["LU.b", case]
    print(f"{case}: LU.b {latchup} um at {where}")
    assert (latchup, verdict) == (pytest.approx(2.5, abs=1e-9), "pass")
    assert float(where.split(",")[0]) == pytest.approx(-17.5 if left else 18.5, abs=1e-9)
    assert code == 0


def test_missing_file_exits_2():
    path = CASES / "rules_missing.gds"
    assert not path.exists()
    code, rows, lines = run(path)
    assert code == 2 and not rows
    assert "1 of 1 files could not be measured" in lines


@pytest.mark.parametrize("case", ["garbled", "empty", "two_tops"])
def test_unreadable_file_exits_2(case):
    code, rows, lines = run(CASES / f"rules_{case}.gds")
    assert code == 2 and not rows
    assert "1 of 1 files could not be measured" in lines


def test_top_option_picks_the_cell():
    path = CASES / "rules_two_tops.gds"
    code, rows, _ = run(path, "--top", "two_tops")
    assert code == 1 and rows["M1.e", "two_tops"][:2] == (pytest.approx(-0.001, abs=1e-9), "FAIL")
    code, rows, _ = run(path, "--top", "two_tops_other")
    assert code == 0 and rows["M1.e", "two_tops_other"][:2] == (pytest.approx(0.0, abs=1e-9), "pass")
    code, rows, _ = run(path, "--top", "nothing_here")
    assert code == 2 and not rows


def test_one_missing_file_fails_the_run_but_the_others_are_measured():
    code, rows, _ = run(CASES / "rules_m1_inside.gds", CASES / "rules_missing.gds")
    assert code == 2
    assert rows["M1.e", "m1_inside"][1] == "pass"


def test_cases_are_rebuilt_byte_for_byte(tmp_path):
    written = load_script(CASES / "make_rules_cases.py").main(tmp_path)
    for path in written:
        print(f"comparing {path.name}")
        assert path.read_bytes() == (CASES / path.name).read_bytes(), f"{path.name} differs from the committed case"


def test_library_cells(tmp_path):
    paths = []
    drawn = {name: generator for name, generator in cells().items() if generator.has_layout}
    for name, generator in drawn.items():
        print(f"building {name}")
        layout, cell = generator.build()
        paths.append(gds.write(cell, tmp_path / f"{name}.gds"))
    code, rows, lines = run(*paths)
    print("\n".join(lines))
    for name in drawn:
        assert {rule for rule, cell in rows if cell == name} == set(RULE_NAMES)
    failed = sorted(f"{rule} on {cell}" for (rule, cell), row in rows.items() if row[1] == "FAIL")
    assert code == 0, f"library cells violate {', '.join(failed)}"

"""ECCII terminal range post-processing"""

from __future__ import annotations

import contextlib
import importlib.util
import io
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sanlyx.analysis.terminal_range import FIGURES, RangeError, band_edges, main, required_range

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MODULE = "sanlyx.analysis.terminal_range"
LINE = re.compile(r"^(\w+) = (-?\d+\.\d+)$")
VCM = 1.65


def parse(stdout: str) -> dict[str, float]:
    figures = {}
    for line in stdout.splitlines():
        match = LINE.match(line)
        assert match, f"stdout line is not `name = number`: {line!r}"
        figures[match[1]] = float(match[2])
    return figures


def environment(case: str, temp: str | None = "27", vdd: str | None = "3.3") -> dict[str, str]:
    values = {"SIGNOFF_DIR": str(CASES / f"range_{case}"), "SIGNOFF_TEMP": temp, "SIGNOFF_VDD": vdd}
    return {name: value for name, value in values.items() if value is not None}


def call(argv: list[str], env: dict[str, str]) -> tuple[int, str, str]:
    """Run main in this process; return the exit code and both streams."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = main(argv, env)
    return code, out.getvalue(), err.getvalue()


def analyse(case: str, **settings: str | None) -> tuple[int, dict[str, float], str, str]:
    code, out, err = call([], environment(case, **settings))
    figures = parse(out) if code == 0 else {}
    shown = ", ".join(f"{name} {figures[name]:.6f}" for name in ("range_yx_v", "range_z_v", "range_v", "margin_v")
                      if name in figures)
    last = err.strip().splitlines()[-1] if err.strip() else "(nothing on stderr)"
    print(f"{case} {settings or ''}: exit {code}; {shown or last}")
    return code, figures, out, err


def succeeded(case: str, **settings: str | None) -> dict[str, float]:
    code, figures, _, err = analyse(case, **settings)
    assert code == 0, err
    assert list(figures) == list(FIGURES)
    return figures


# Hand-made sweeps

@pytest.mark.parametrize("temp, margin", [("27", 0.02), ("27.0", 0.02), ("125", -0.03), ("-40", 0.02)])
def test_hand_case_range_and_margin(temp, margin):
    figures = succeeded("hand", temp=temp)
    print(f"checking range_v 1.22 and margin {margin:+.2f} at {temp} C")
    assert figures["range_yx_high_v"] == pytest.approx(1.22, abs=1e-4)
    assert figures["range_yx_low_v"] == pytest.approx(1.30, abs=1e-4)
    assert figures["range_yx_v"] == pytest.approx(1.22, abs=1e-4)
    assert figures["range_z_low_v"] == pytest.approx(1.50, abs=1e-4)
    assert figures["range_z_high_v"] == pytest.approx(1.50, abs=1e-4)
    assert figures["range_v"] == pytest.approx(1.22, abs=1e-4)
    assert figures["margin_v"] == pytest.approx(margin, abs=1e-4)
    assert figures["k0"] == pytest.approx(1.0, abs=1e-6)
    assert figures["kz0"] == pytest.approx(1.0, abs=1e-6)


def test_falling_sweep_gives_the_same_figures():
    rising = succeeded("hand")
    falling = succeeded("falling")
    print("checking the falling sweep against the rising one")
    assert falling == rising


@pytest.mark.parametrize("case, low, high", [("low_first", 1.15, 1.28), ("high_first", 1.28, 1.17)])
def test_smaller_side_wins_in_either_order(case, low, high):
    figures = succeeded(case)
    print(f"checking {case}: low {low}, high {high}, range {min(low, high)}")
    assert figures["range_yx_low_v"] == pytest.approx(low, abs=1e-4)
    assert figures["range_yx_high_v"] == pytest.approx(high, abs=1e-4)
    assert figures["range_yx_v"] == pytest.approx(min(low, high), abs=1e-4)
    assert figures["range_v"] == pytest.approx(min(low, high), abs=1e-4)
    assert figures["k0"] == pytest.approx(0.98, abs=1e-6)


def test_vxy_alone_limits_the_range():
    figures = succeeded("vxy")
    print("checking vxy crossing 10 mV at VCM - 1.26 V and VCM + 1.24 V with k flat at 0.99")
    assert figures["k0"] == pytest.approx(0.99, abs=1e-6)
    assert figures["range_yx_low_v"] == pytest.approx(1.26, abs=1e-4)
    assert figures["range_yx_high_v"] == pytest.approx(1.24, abs=1e-4)
    assert figures["range_v"] == pytest.approx(1.24, abs=1e-4)


def test_z_range_smaller_sets_the_range():
    figures = succeeded("z_smaller")
    print("checking range_v = range_z_v = 1.21 with the Y/X range at 1.28")
    assert figures["kz0"] == pytest.approx(1.02, abs=1e-6)
    assert figures["range_z_low_v"] == pytest.approx(1.21, abs=1e-4)
    assert figures["range_z_high_v"] == pytest.approx(1.40, abs=1e-4)
    assert figures["range_yx_v"] == pytest.approx(1.28, abs=1e-4)
    assert figures["range_v"] == figures["range_z_v"]
    assert figures["range_v"] == pytest.approx(1.21, abs=1e-4)


# The spike sits at the midpoint VCM + 1.175 V, the last in-band midpoint is VCM + 1.125 V, 50 mV below.
# A k spike of 1.01 % is reached from 0 %; the vxy spike of -10.1 mV is reached from the midpoint average
# (2 - 10.1) / 2 = -4.05 mV.
JUST_PAST = [
    ("k_past", 1.125 + 0.05 * 0.01 / 0.0101),
    ("k_inside", 1.45),
    ("vxy_past", 1.125 + 0.05 * (0.010 - 0.00405) / (0.0101 - 0.00405)),
    ("vxy_inside", 1.45),
]


@pytest.mark.parametrize("case, high", JUST_PAST, ids=[case for case, _ in JUST_PAST])
def test_just_past_and_just_inside_each_limit(case, high):
    figures = succeeded(case)
    print(f"checking {case}: high edge {high:.6f} V from VCM")
    assert figures["range_yx_high_v"] == pytest.approx(high, abs=1e-4)
    assert figures["range_yx_low_v"] == pytest.approx(1.40, abs=1e-4)


# Band edges on arrays

VOLTS = np.arange(11) * 0.1


@pytest.mark.parametrize("error, inside", [(0.0101, False), (-0.0101, False), (0.0099, True), (-0.0099, True)])
def test_ratio_limit_on_one_point(error, inside):
    ratio = np.zeros(11)
    ratio[8] = error
    low, high = band_edges(VOLTS, ratio, centre=0.5)
    print(f"ratio error {error:+.4f} at 0.8 V: edges {low:.6f} V, {high:.6f} V")
    assert low == pytest.approx(0.0, abs=1e-12)
    assert high == pytest.approx(1.0 if inside else 0.7 + 0.1 * 0.01 / 0.0101, abs=1e-12)


@pytest.mark.parametrize("vxy_value, inside", [(0.0101, False), (-0.0101, False), (0.0099, True), (-0.0099, True)])
def test_vxy_limit_on_one_point(vxy_value, inside):
    vxy = np.zeros(11)
    vxy[2] = vxy_value
    low, high = band_edges(VOLTS, np.zeros(11), vxy, centre=0.5)
    print(f"vxy {vxy_value * 1e3:+.1f} mV at 0.2 V: edges {low:.6f} V, {high:.6f} V")
    assert high == pytest.approx(1.0, abs=1e-12)
    assert low == pytest.approx(0.0 if inside else 0.3 - 0.1 * 0.010 / 0.0101, abs=1e-12)


@pytest.mark.parametrize("ratio_end, vxy_end, expected", [
    (0.03, 0.015, 0.6 + 0.1 * 0.01 / 0.03),
    (0.015, 0.03, 0.6 + 0.1 * 0.010 / 0.03),
])
def test_criterion_failing_first_sets_the_edge(ratio_end, vxy_end, expected):
    ratio = np.zeros(11)
    vxy = np.zeros(11)
    ratio[7:] = ratio_end
    vxy[7:] = vxy_end
    low, high = band_edges(VOLTS, ratio, vxy, centre=0.5)
    print(f"ratio error to {ratio_end}, vxy to {vxy_end} V between 0.6 V and 0.7 V: high edge {high:.6f} V")
    assert high == pytest.approx(expected, abs=1e-12)


def test_sign_change_within_a_step_interpolates_the_signed_value():
    ratio = np.zeros(11)
    ratio[6] = -0.005
    ratio[7] = 0.025
    _, high = band_edges(VOLTS, ratio, centre=0.5)
    print(f"ratio error -0.5 % to +2.5 % between 0.6 V and 0.7 V: high edge {high:.6f} V")
    assert high == pytest.approx(0.6 + 0.1 * 0.015 / 0.030, abs=1e-12)


def test_sweep_ending_in_band_takes_the_last_points(capsys):
    low, high = band_edges(VOLTS, np.zeros(11), centre=0.45, label="flat")
    notes = capsys.readouterr().err
    print(f"flat sweep: edges {low} V and {high} V; {notes.strip()}")
    assert (low, high) == (0.0, 1.0)
    assert "low side" in notes and "high side" in notes


def test_centre_between_samples_interpolates_the_start():
    ratio = np.zeros(11)
    ratio[5] = 0.02
    low, high = band_edges(VOLTS, ratio, centre=0.42)
    print(f"out of band at 0.5 V, centre 0.42 V: edges {low:.6f} V, {high:.6f} V")
    assert low == pytest.approx(0.0, abs=1e-12)
    assert high == pytest.approx(0.45, abs=1e-12)


@pytest.mark.parametrize("centre, vxy_value, words", [(0.5, 0.020, "never enters"), (1.2, 0.0, "outside")])
def test_band_edges_refuses(centre, vxy_value, words):
    with pytest.raises(RangeError, match=words) as refused:
        band_edges(VOLTS, np.zeros(11), np.full(11, vxy_value), centre=centre)
    print(f"refused: {refused.value}")


# Requirement table

@pytest.mark.parametrize("temp, volts", [(27, 1.20), (-40, 1.20), (125, 1.25), (27.4, 1.20), (124.6, 1.25)])
def test_required_range(temp, volts):
    print(f"{temp} C needs {volts} V")
    assert required_range(temp) == volts


@pytest.mark.parametrize("temp", [85, 26.4, 0])
def test_required_range_refuses_other_temperatures(temp):
    with pytest.raises(RangeError, match="SIGNOFF_TEMP") as refused:
        required_range(temp)
    print(f"refused: {refused.value}")


# Refusals

REFUSED = [
    ("missing", {}, "range_zm.txt: missing"),
    ("garbled_text", {}, "range_yx.txt:21: not a number"),
    ("garbled_columns", {}, "range_zp.txt:11: 3 columns"),
    ("garbled_nan", {}, "range_zm.txt:31: not finite"),
    ("unsorted", {}, "range_yx.txt:42: sweep is not strictly monotonic"),
    ("z_mismatch", {}, "range_zp.txt and range_zm.txt: the Z sweeps differ"),
    ("never", {}, "range_yx.txt: the sweep never enters the band, vxy is 0.02"),
    ("narrow", {}, "range_yx.txt: VCM 1.65 V lies outside"),
    ("hand", {"temp": "85"}, "SIGNOFF_TEMP: no required range at 85"),
    ("hand", {"temp": None}, "SIGNOFF_TEMP: not set"),
    ("hand", {"temp": "warm"}, "SIGNOFF_TEMP: not a number"),
    ("hand", {"vdd": None}, "SIGNOFF_VDD: not set"),
    ("hand", {"vdd": "3,3"}, "SIGNOFF_VDD: not a number"),
    ("hand", {"vdd": "8.0"}, "lies outside"),
]


@pytest.mark.parametrize("case, settings, words", REFUSED,
                         ids=[f"{case}-{'-'.join(f'{k}={v}' for k, v in settings.items())}" for case, settings, _
                              in REFUSED])
def test_refused_with_exit_2_and_nothing_on_stdout(case, settings, words):
    code, _, out, err = analyse(case, **settings)
    message = err.strip().splitlines()[-1] if err.strip() else ""
    print(f"checking exit 2, empty stdout and {words!r} in {message!r}")
    assert code == 2
    assert out == ""
    assert message.startswith("error: ") and words in message


@pytest.mark.parametrize("argv, env, words", [
    ([], {"SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "3.3"}, "SIGNOFF_DIR: not set"),
    ([], environment("not_there"), "SIGNOFF_DIR: "),
    (["range_hand"], environment("hand"), "takes no arguments"),
], ids=["no_dir", "no_folder", "argument"])
def test_missing_folder_and_arguments_are_refused(argv, env, words):
    code, out, err = call(argv, env)
    print(f"checking exit 2, empty stdout and {words!r} in {err.strip()!r}")
    assert code == 2
    assert out == ""
    assert err.startswith("error: ") and words in err and err.count("\n") == 1


# Command line

def command_line(env: dict[str, str]) -> subprocess.CompletedProcess:
    settings = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    settings["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT / "src"), settings.get("PYTHONPATH")]))
    settings.update(env)
    print(f"running python3 -m {MODULE} with {env}")
    return subprocess.run([sys.executable, "-m", MODULE], cwd=ROOT, env=settings, capture_output=True, text=True,
                          timeout=120)


def test_command_line_end_to_end():
    result = command_line(environment("hand", temp="125"))
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    figures = parse(result.stdout)
    assert list(figures) == list(FIGURES)
    assert figures["range_v"] == pytest.approx(1.22, abs=1e-4)
    assert figures["margin_v"] == pytest.approx(-0.03, abs=1e-4)
    assert "required 1.25 V at 125 C" in result.stderr


def test_command_line_refusal():
    result = command_line(environment("hand", temp=None))
    print(f"exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.strip() == "error: SIGNOFF_TEMP: not set"


# Committed cases

def test_cases_are_rebuilt_byte_for_byte(tmp_path):
    spec = importlib.util.spec_from_file_location("make_range_cases", CASES / "make_range_cases.py")
    module = importlib.util.module_from_spec(spec)

    # Register the module first, as its dataclass looks itself up while being defined
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    written = module.main(tmp_path)
    committed = sorted(path.relative_to(CASES) for path in CASES.glob("range_*/*"))
    rebuilt = sorted(path.relative_to(tmp_path) for path in written)
    assert committed == rebuilt
    for name in rebuilt:
        print(f"comparing {name}")
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), f"{name} differs from the committed case"

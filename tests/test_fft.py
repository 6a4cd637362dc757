"""Coherent FFT distortion on written records"""

from __future__ import annotations

import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import load_script
from sanlyx.analysis import fft

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FREQUENCY = 15e3
AMPLITUDE = 25e-6
POINTS = 512
FIGURE = re.compile(r"(\S+) = (\S+)")


def load_cases():
    return load_script(CASES / "make_fft_cases.py")


def run(file, *options, folder=CASES, fundamental=FREQUENCY, points=POINTS, prefix="hd2"):
    """Run the script as the sign-off tool does, from the project root; return the exit code, stdout and stderr."""
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT / "src"), env.get("PYTHONPATH")]))
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    command = [sys.executable, "-m", "sanlyx.analysis.fft", "--file", str(file), "--fundamental", repr(fundamental),
               "--points", str(points), "--prefix", prefix, *options]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env, timeout=120)
    print(f"ran {' '.join(command[2:])}: exit {result.returncode}")
    for line in result.stdout.splitlines():
        print(f"  stdout: {line}")
    for line in result.stderr.splitlines():
        print(f"  stderr: {line}")
    return result.returncode, result.stdout, result.stderr


def figures(stdout: str) -> dict[str, float]:
    """Every stdout line as name = number, and nothing else."""
    named = {}
    for line in stdout.splitlines():
        match = FIGURE.fullmatch(line)
        assert match, f"stdout line {line!r} is not 'name = number'"
        named[match[1]] = float(match[2])
    return named


def measured(name: str, **options) -> fft.Result:
    times, values = fft.read_record(CASES / f"fft_{name}.txt")
    return fft.measure(times, values, FREQUENCY, points=options.pop("points", POINTS), **options)


# Distortion read back

def test_synthetic_distortion_reads_back():
    code, stdout, _ = run("fft_distorted.txt")
    named = figures(stdout)
    print(f"HD2 {named['hd2_hd2_pct']} %, HD3 {named['hd2_hd3_pct']} %, THD {named['hd2_thd_pct']} %, "
          f"fundamental {named['hd2_fund']}; expected 1.00 %, 0.50 %, {math.hypot(1, 0.5):.4f} % and {AMPLITUDE}")
    assert code == 0
    assert named["hd2_hd2_pct"] == pytest.approx(1.00, abs=0.01)
    assert named["hd2_hd3_pct"] == pytest.approx(0.50, abs=0.01)
    assert named["hd2_thd_pct"] == pytest.approx(math.hypot(1.0, 0.5), abs=0.01)
    assert named["hd2_fund"] == pytest.approx(AMPLITUDE, rel=1e-6)


@pytest.mark.parametrize("case", ["shifted", "three_periods", "open", "two_vectors"])
def test_same_distortion_reads_the_same(case):
    reference = measured("distorted")
    result = measured(case)
    print(f"{case}: {result.periods} period(s) in {result.points} points, HD2 {result.hd_pct(2):.9f} %, "
          f"HD3 {result.hd_pct(3):.9f} %, THD {result.thd_pct:.9f} % against the plain record's "
          f"{reference.hd_pct(2):.9f} %, {reference.hd_pct(3):.9f} %, {reference.thd_pct:.9f} %")
    assert result.points == POINTS
    assert result.harmonics == reference.harmonics
    for harmonic in result.harmonics:
        assert result.hd_pct(harmonic) == pytest.approx(reference.hd_pct(harmonic), abs=1e-9)
    assert result.thd_pct == pytest.approx(reference.thd_pct, abs=1e-9)
    assert result.fundamental == pytest.approx(AMPLITUDE, rel=1e-9)


def test_pure_sine_has_no_distortion():
    result = measured("pure")
    print(f"pure sine: THD {result.thd_pct:.3g} %, expected below 1e-6 %")
    assert 0 <= result.thd_pct < 1e-6
    assert result.fundamental == pytest.approx(AMPLITUDE, rel=1e-9)


def test_square_law_matches_a_hand_calculation():
    # x + a x^2 with x = A sin(wt) adds a A^2/2 at DC and a A^2/2 at 2w, and nothing at w or 3w
    cases = load_cases()
    expected = 100 * cases.SQUARE_LAW * AMPLITUDE / 2
    result = measured("square_law")
    print(f"square law a = {cases.SQUARE_LAW}, A = {AMPLITUDE}: HD2 {result.hd_pct(2):.9f} % against a A / 2 = "
          f"{expected:.9f} %, fundamental {result.fundamental:.9g} against {AMPLITUDE}, HD3 {result.hd_pct(3):.3g} %")
    assert result.hd_pct(2) == pytest.approx(expected, rel=1e-6)
    assert result.fundamental == pytest.approx(AMPLITUDE, rel=1e-6)
    assert result.hd_pct(3) < 1e-9
    assert result.thd_pct == pytest.approx(expected, rel=1e-6)


# Refused records

REFUSED = [
    ("incoherent", "fft_incoherent.txt", [], "not coherent"),
    ("missing", "fft_missing.txt", [], "no such file"),
    ("garbled", "fft_garbled.txt", [], "line 201 is not numbers"),
    ("garbled_first", "fft_garbled_first.txt", [], "line 1 is not numbers"),
    ("nan", "fft_nan.txt", [], "line 101 has value 'nan', not a finite number"),
    ("short", "fft_short.txt", [], "record holds 400 samples, expected 512 or 513"),
    ("spacing_past", "fft_spacing_past.txt", [], "not evenly spaced"),
    ("span_past", "fft_span_past.txt", [], "not coherent"),
    ("nyquist", "fft_coarse.txt", ["--points", "16"], "harmonic 8 falls in bin 8, at or above the Nyquist bin"),
    ("zero", "fft_zero.txt", [], "no fundamental"),
]


@pytest.mark.parametrize("case, file, options, reason", REFUSED, ids=[entry[0] for entry in REFUSED])
def test_faulty_record_is_refused(case, file, options, reason):
    assert not (case == "missing" and (CASES / file).exists())
    code, stdout, stderr = run(file, *options)
    errors = [line for line in stderr.splitlines() if line.startswith("error:")]
    print(f"{case}: exit {code}, {len(stdout)} characters on stdout, message {errors}")
    assert code == 2
    assert stdout == ""
    assert len(errors) == 1
    assert str(CASES / file) in errors[0]
    assert reason in errors[0]

    # Refuse it in the library as well
    points = int(options[1]) if options else POINTS
    with pytest.raises(ValueError, match=re.escape(reason)):
        times, values = fft.read_record(CASES / file)
        fft.measure(times, values, FREQUENCY, points=points)


@pytest.mark.parametrize("case", ["spacing_inside", "span_inside"])
def test_record_just_inside_a_limit_is_measured(case):
    code, stdout, _ = run(f"fft_{case}.txt")
    named = figures(stdout)
    print(f"{case}: exit {code}, HD2 {named.get('hd2_hd2_pct')} %, THD {named.get('hd2_thd_pct')} %")
    assert code == 0
    assert named["hd2_hd2_pct"] == pytest.approx(1.00, abs=0.01)
    assert named["hd2_thd_pct"] == pytest.approx(math.hypot(1.0, 0.5), abs=0.01)


def test_harmonics_below_nyquist_are_measured():
    result = measured("coarse", points=16, harmonics=range(2, 8))
    print(f"17 samples, harmonics 2 to 7: HD2 {result.hd_pct(2):.6f} %, THD {result.thd_pct:.6f} %")
    assert result.hd_pct(2) == pytest.approx(1.0, abs=1e-9)
    assert result.thd_pct == pytest.approx(math.hypot(1.0, 0.5), abs=1e-9)


# Command line end to end

def test_command_line_prints_the_figures_and_nothing_else():
    code, stdout, _ = run("fft_distorted.txt")
    print("expected the five figures named hd2_*")
    assert code == 0
    named = figures(stdout)
    assert list(named) == ["hd2_hd2_pct", "hd2_hd3_pct", "hd2_hd2_signed_pct", "hd2_thd_pct", "hd2_fund"]
    assert stdout.startswith("hd2_hd2_pct = 1\nhd2_hd3_pct = 0.5\nhd2_hd2_signed_pct = ")
    assert stdout.endswith("\nhd2_thd_pct = 1.11803399\nhd2_fund = 2.5e-05\n")

    # The second harmonic of this case is a sine, in quadrature with the square of the fundamental
    assert abs(named["hd2_hd2_signed_pct"]) < 1e-9


def test_empty_prefix_and_absolute_path_without_signoff_dir():
    code, stdout, _ = run(CASES / "fft_distorted.txt", folder=None, prefix="")
    print("expected the five figures without a prefix")
    assert code == 0
    assert list(figures(stdout)) == ["hd2_pct", "hd3_pct", "hd2_signed_pct", "thd_pct", "fund"]


def test_relative_path_follows_signoff_dir(tmp_path):
    (tmp_path / "hd2.txt").write_bytes((CASES / "fft_square_law.txt").read_bytes())
    code, stdout, _ = run("hd2.txt", folder=tmp_path, prefix="law")
    named = figures(stdout)
    print(f"read hd2.txt from {tmp_path}: {named}")
    assert code == 0
    assert list(named) == ["law_hd2_pct", "law_hd3_pct", "law_hd2_signed_pct", "law_thd_pct", "law_fund"]
    assert named["law_hd2_pct"] == pytest.approx(1.5425, rel=1e-6)
    assert named["law_hd2_signed_pct"] == pytest.approx(1.5425, rel=1e-6)


def test_harmonic_range_sets_the_thd():
    code, stdout, _ = run("fft_distorted.txt", "--harmonics", "3-9")
    print("harmonics 3 to 9: no HD2 line, THD of HD3 alone")
    assert code == 0
    assert stdout == "hd2_hd3_pct = 0.5\nhd2_thd_pct = 0.5\nhd2_fund = 2.5e-05\n"


@pytest.mark.parametrize("options", [["--harmonics", "1-9"], ["--harmonics", "two"], ["--prefix", "a b"]],
                         ids=["harmonic_one", "harmonic_word", "prefix_space"])
def test_bad_option_is_refused(options):
    code, stdout, stderr = run("fft_distorted.txt", *options)
    print(f"{options}: exit {code}, {stderr.strip().splitlines()[-1] if stderr.strip() else '(no message)'}")
    assert code == 2
    assert stdout == ""
    assert "error:" in stderr


# Library

def test_library_result_and_record_length():
    times, values = fft.read_record(CASES / "fft_distorted.txt")
    closed = fft.measure(times, values, FREQUENCY)
    open_record = fft.measure(times[:-1], values[:-1], FREQUENCY)
    print(f"without points: {closed.points} points from 513 samples and {open_record.points} from 512")
    assert closed.points == open_record.points == POINTS
    assert closed.harmonics == tuple(range(2, 10))
    assert closed.thd_pct == pytest.approx(open_record.thd_pct, abs=1e-12)
    with pytest.raises(dataclasses.FrozenInstanceError):
        closed.thd_pct = 0.0

    # Refuse bad arguments
    for arguments, reason in [((times, values, 0.0), "not a positive number"),
                              ((times, values, FREQUENCY, [1, 2]), "harmonic 1"),
                              ((times, values, FREQUENCY, []), "no harmonic"),
                              ((times[::-1], values, FREQUENCY), "does not increase")]:
        with pytest.raises(ValueError, match=reason):
            fft.measure(*arguments)
        print(f"refused: {reason}")


def test_analytic_record_in_memory():
    angle = 2 * np.pi * FREQUENCY * np.arange(POINTS) / (POINTS * FREQUENCY)
    values = 3.0 * np.cos(angle) + 0.03 * np.sin(2 * angle + 0.3) + 0.006 * np.cos(5 * angle)
    result = fft.measure(np.arange(POINTS) / (POINTS * FREQUENCY), values, FREQUENCY, points=POINTS)
    print(f"in memory: fundamental {result.fundamental:.9g}, HD2 {result.hd_pct(2):.9g} %, "
          f"HD5 {result.hd_pct(5):.9g} %, THD {result.thd_pct:.9g} %")
    assert result.fundamental == pytest.approx(3.0, rel=1e-12)
    assert result.hd_pct(2) == pytest.approx(1.0, rel=1e-9)
    assert result.hd_pct(5) == pytest.approx(0.2, rel=1e-9)
    assert result.thd_pct == pytest.approx(math.hypot(1.0, 0.2), rel=1e-9)


def test_cases_are_rebuilt_byte_for_byte(tmp_path):
    written = load_cases().main(tmp_path)
    print(f"rebuilt {len(written)} cases")
    assert written
    for path in written:
        assert path.read_bytes() == (CASES / path.name).read_bytes(), f"{path.name} differs from the committed case"


@pytest.mark.parametrize("law", [0.02, -0.02])
@pytest.mark.parametrize("shift", [0.0, 1.1, -2.5])
def test_signed_hd2_keeps_the_sign_of_the_square_law(law, shift):
    # y = x + a x^2 with x = sin(wt + shift): HD2 is a / 2 of the amplitude whatever the phase, and so is its sign
    times = np.arange(513) / (512 * FREQUENCY)
    x = np.sin(2 * np.pi * FREQUENCY * times + shift)
    result = fft.measure(times, x + law * x * x, FREQUENCY, points=512)
    print(f"a = {law}, shift {shift}: HD2 {result.hd_pct(2):.6f} %, signed {result.hd_signed_pct(2):.6f} %")
    assert result.hd_pct(2) == pytest.approx(100 * abs(law) / 2, rel=1e-9)
    assert result.hd_signed_pct(2) == pytest.approx(100 * law / 2, rel=1e-9)


def test_signed_hd2_of_an_inverted_output_keeps_the_sign():
    # An inverting cell y = -x + a x^2 has HD2 of sign a against its own fundamental
    times = np.arange(513) / (512 * FREQUENCY)
    x = np.sin(2 * np.pi * FREQUENCY * times)
    assert fft.measure(times, -x + 0.02 * x * x, FREQUENCY, points=512).hd_signed_pct(2) == pytest.approx(1.0)

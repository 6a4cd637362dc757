"""Gain-cell figures, the unit-count choice and the hand comparison"""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, load_script
from sanlyx.analysis import fft, gain_cell

CASES = ROOT / "tests" / "cases"
I_A = 50e-6
I_B = 50e-6
FIGURE = re.compile(r"(\S+) = (\S+)")


def cell(ix, delta, offset=0.0):
    # Output of the gain cell and the 1:2 mirrors at k = 1, with an extra Z offset
    return 2 * I_B * np.tanh(np.arctanh(ix / (2 * I_A)) + delta / 2) + offset


def write_sweep(path, delta=0.0, offset=0.0, points=261, descending=False):
    volts = np.linspace(-0.65, 0.65, points)
    ix = volts / 25e3
    iz = cell(ix, delta, offset)
    rows = list(zip(volts, ix, iz))
    if descending:
        rows.reverse()
    path.write_text("".join(f" {v: .15e}  {x: .15e}  {z: .15e} \n" for v, x, z in rows))
    return path


def run(path, folder=None):
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT / "src"), env.get("PYTHONPATH")]))
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    command = [sys.executable, "-m", "sanlyx.analysis.gain_cell", "--file", str(path)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env, timeout=120)
    print(f"ran gain_cell on {path}: exit {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        print(f"  {line}")
    return result.returncode, result.stdout, result.stderr


def count(units, hd2_sigma, offset_sigma):
    return gain_cell.Count(units, gain_cell.Spread(0.0, hd2_sigma, 300), gain_cell.Spread(0.0, offset_sigma, 300))


# Figures from a synthetic sweep

@pytest.mark.parametrize("delta", [0.02, -0.02])
def test_hd2_and_offset_follow_delta(tmp_path, delta):
    sweep = gain_cell.read_sweep(write_sweep(tmp_path / "sweep.txt", delta))
    hd2 = gain_cell.hd2_pct(sweep)
    offset = gain_cell.z_offset_ua(sweep)
    expected = gain_cell.hand_hd2_pct(delta, 0.25)
    print(f"delta {delta:+.3f}: HD2 {hd2:+.5f} % against delta x / 4 = {expected:+.5f} %, "
          f"Z offset {offset:+.4f} uA against I_B delta = {I_B * delta * 1e6:+.4f} uA")
    assert hd2 == pytest.approx(expected, rel=0.01)
    assert offset == pytest.approx(2 * I_B * math.tanh(delta / 2) * 1e6, rel=1e-6)


def test_offset_alone_gives_no_hd2(tmp_path):
    sweep = gain_cell.read_sweep(write_sweep(tmp_path / "sweep.txt", 0.0, offset=1e-6))
    hd2 = gain_cell.hd2_pct(sweep)
    print(f"a 1 uA offset alone: HD2 {hd2:.2e} %, Z offset {gain_cell.z_offset_ua(sweep):.6f} uA")
    assert abs(hd2) < 1e-6
    assert gain_cell.z_offset_ua(sweep) == pytest.approx(1.0, rel=1e-6)


def test_magnitude_agrees_with_fft_script(tmp_path):
    sweep = gain_cell.read_sweep(write_sweep(tmp_path / "sweep.txt", 0.03))
    phase = 2 * np.pi * np.arange(512) / 512
    values = gain_cell.interpolate(sweep, 25e-6 * np.sin(phase))
    result = fft.measure(np.arange(512) / 512, values, 1.0, points=512)
    print(f"HD2 {gain_cell.hd2_pct(sweep):.6f} % here, {result.hd_pct(2):.6f} % from the FFT script")
    assert abs(gain_cell.hd2_pct(sweep)) == pytest.approx(result.hd_pct(2), rel=1e-9)


def test_descending_sweep_reads_the_same(tmp_path):
    rising = gain_cell.read_sweep(write_sweep(tmp_path / "up.txt", 0.02))
    falling = gain_cell.read_sweep(write_sweep(tmp_path / "down.txt", 0.02, descending=True))
    assert gain_cell.hd2_pct(falling) == pytest.approx(gain_cell.hd2_pct(rising), rel=1e-12)


def test_script_prints_figures(tmp_path):
    write_sweep(tmp_path / "sweep.txt", 0.02, offset=0.2e-6)
    code, stdout, _ = run("sweep.txt", folder=tmp_path)
    named = {match[1]: float(match[2]) for match in map(FIGURE.fullmatch, stdout.splitlines())}
    assert code == 0
    assert set(named) == {"hd2_pct", "hd2_signed_pct", "z_offset_ua"}
    assert named["hd2_pct"] == pytest.approx(abs(named["hd2_signed_pct"]))
    assert named["hd2_signed_pct"] == pytest.approx(0.125, rel=0.01)


# Refused sweeps

def test_missing_file_fails(tmp_path):
    code, stdout, stderr = run(tmp_path / "absent.txt")
    assert code == gain_cell.REFUSED
    assert stdout == ""
    assert "no such file" in stderr


@pytest.mark.parametrize("garble, reason", [
    (lambda lines: lines[:5] + [" -6.0e-01  nan  1.0e-05 \n"] + lines[5:], "finite"),
    (lambda lines: lines[:5] + [" ngspice stopped here \n"] + lines[5:], "not numbers"),
    (lambda lines: lines[:5] + [" -6.0e-01  2.0e-05  abc \n"] + lines[5:], "not numbers"),
    (lambda lines: lines[:5] + [" -6.0e-01  2.0e-05 \n"] + lines[5:], "columns"),
    (lambda lines: lines[:3], "at least 4"),
    (lambda lines: lines[:100] + lines[99:], "does not rise"),
])
def test_garbled_sweep_fails(tmp_path, garble, reason):
    lines = write_sweep(tmp_path / "good.txt").read_text().splitlines(keepends=True)
    path = tmp_path / "bad.txt"
    path.write_text("".join(garble(lines)))
    code, stdout, stderr = run(path)
    assert code == gain_cell.REFUSED
    assert stdout == ""
    assert reason in stderr


def test_sweep_short_of_full_scale_fails(tmp_path):
    volts = np.linspace(-0.5, 0.5, 201)
    path = tmp_path / "short.txt"
    path.write_text("".join(f" {v: .15e}  {v / 25e3: .15e}  {v / 25e3: .15e} \n" for v in volts))
    code, stdout, stderr = run(path)
    assert code == gain_cell.REFUSED
    assert "outside the sweep" in stderr


# Limits and the choice of count

@pytest.mark.parametrize("hd2, offset, meets", [
    (0.1499, 1.0, True), (0.1501, 1.0, False), (0.15, 1.0, False),
    (0.10, 1.0999, True), (0.10, 1.1001, False), (0.10, 1.1, False),
])
def test_limits(hd2, offset, meets):
    print(f"HD2 sigma {hd2} %, Z offset sigma {offset} uA: expected {'meets' if meets else 'misses'}")
    assert count(48, hd2, offset).meets is meets


def test_smaller_count_chosen_in_both_orders():
    counts = [count(24, 0.14, 1.05), count(48, 0.10, 0.80), count(96, 0.07, 0.60)]
    assert gain_cell.choose(counts) == 24
    assert gain_cell.choose(counts[::-1]) == 24


def test_least_meeting_count_chosen_in_both_orders():
    counts = [count(24, 0.16, 1.05), count(48, 0.10, 0.80), count(96, 0.07, 0.60)]
    assert gain_cell.choose(counts) == 48
    assert gain_cell.choose(counts[::-1]) == 48


def test_default_kept_when_smaller_counts_miss_either_limit():
    counts = [count(24, 0.20, 1.05), count(48, 0.10, 1.15), count(96, 0.07, 0.60)]
    assert gain_cell.choose(counts) == 96
    assert gain_cell.choose(counts[::-1]) == 96


def test_default_missing_asks_for_more_units():
    counts = [count(48, 0.14, 1.0), count(96, 0.07, 1.2)]
    assert gain_cell.choose(counts) is None
    assert gain_cell.choose(counts[::-1]) is None
    assert gain_cell.choose(counts + [count(128, 0.06, 1.0)]) == 128


def test_choice_needs_the_default_count():
    with pytest.raises(ValueError, match="not studied"):
        gain_cell.choose([count(24, 0.1, 0.5), count(48, 0.1, 0.5)])


def test_split_recovers_quad_and_rest_in_both_orders():
    units = [24, 48, 96]
    sigmas = [math.sqrt(0.1 ** 2 * 96 / count + 0.05 ** 2) for count in units]
    for order in (slice(None), slice(None, None, -1)):
        quad, rest = gain_cell.split(units[order], sigmas[order])
        print(f"units {units[order]}: quad part {quad:.6f}, rest {rest:.6f}")
        assert quad == pytest.approx(0.1, rel=1e-9)
        assert rest == pytest.approx(0.05, rel=1e-9)
    with pytest.raises(ValueError, match="two or more"):
        gain_cell.split([96, 96], [0.1, 0.1])


def test_units_needed():
    assert gain_cell.units_needed(0.12, 0.09, 0.15) == pytest.approx(0.12 ** 2 * 96 / (0.15 ** 2 - 0.09 ** 2))
    assert gain_cell.units_needed(0.12, 0.1499, 0.15) > 1e4
    assert gain_cell.units_needed(0.12, 0.15, 0.15) is None
    assert gain_cell.units_needed(0.12, 0.1501, 0.15) is None


def test_spread_refuses_too_few_or_bad_samples():
    with pytest.raises(ValueError, match="at least 2"):
        gain_cell.spread([0.1])
    with pytest.raises(ValueError, match="finite"):
        gain_cell.spread([0.1, float("nan")])
    assert gain_cell.spread([1.0, 3.0]).sigma == pytest.approx(math.sqrt(2))


# Hand comparison of one Monte Carlo sample

def test_loop_error_signs():
    ones = [1.0] * 4
    assert gain_cell.loop_error({"a": ones, "b": ones, "c": ones, "d": ones}) == 0.0
    larger_c = gain_cell.loop_error({"a": ones, "b": ones, "c": [1.02] * 4, "d": ones})
    larger_a = gain_cell.loop_error({"a": [1.02] * 4, "b": ones, "c": ones, "d": ones})
    assert larger_c == pytest.approx(math.log(1.02))
    assert larger_a == pytest.approx(-math.log(1.02))
    with pytest.raises(ValueError, match="positive"):
        gain_cell.loop_error({"a": [0.0], "b": ones, "c": ones, "d": ones})


def read_case(path):
    values = {}
    for line in path.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def test_hand_formulas_match_the_quad_part_of_a_sample():
    case = read_case(CASES / "gain_cell_hand.txt")
    delta = gain_cell.loop_error({device: [case[f"area_{device}"]] for device in "abcd"})
    hand_hd2 = gain_cell.hand_hd2_pct(delta, case["x"])
    hand_offset = I_B * delta * 1e6
    quad_hd2 = case["hd2_signed_pct"] - case["hd2_quad_off_pct"]
    quad_offset = case["z_offset_ua"] - case["z_offset_quad_off_ua"]
    print(f"sample {case['sample']:.0f} at {case['units']:.0f} units: delta {100 * delta:+.3f} %")
    print(f"  HD2: delta x / 4 = {hand_hd2:+.4f} %, quad part {quad_hd2:+.4f} % of {case['hd2_signed_pct']:+.4f} %")
    print(f"  Z offset: I_B delta = {hand_offset:+.4f} uA, quad part {quad_offset:+.4f} uA")
    assert hand_hd2 == pytest.approx(quad_hd2, rel=0.1)
    assert hand_offset == pytest.approx(quad_offset, rel=0.1)


# The study script's reading of runs and its page

def load_study():
    return load_script(ROOT / "benches" / "gain_cell_study.py")


study = load_study()


def sample_folder(run, number, text, name="post.log"):
    folder = run / "spec" / "gain_cell" / f"tt_sample_{number}"
    folder.mkdir(parents=True)
    (folder / name).write_text(text)
    return folder


def test_sample_figures_read_every_sample(tmp_path):
    run = tmp_path / "study"
    sample_folder(run, 1, "hd2_signed_pct = 0.1\nz_offset_ua = -0.5\n")
    sample_folder(run, 2, "hd2_signed_pct = -0.2\nz_offset_ua = 0.7\n")
    found = study.sample_figures(run, "gain_cell", ("hd2_signed_pct", "z_offset_ua"))
    assert found == {1: {"hd2_signed_pct": 0.1, "z_offset_ua": -0.5}, 2: {"hd2_signed_pct": -0.2, "z_offset_ua": 0.7}}


@pytest.mark.parametrize("text", ["", "hd2_signed_pct = 0.1\n", "hd2_signed_pct = 0.1\nz_offset_ua = abc\n"])
def test_sample_without_a_figure_fails(tmp_path, text):
    run = tmp_path / "study"
    sample_folder(run, 1, "hd2_signed_pct = 0.1\nz_offset_ua = -0.5\n")
    sample_folder(run, 2, text)
    with pytest.raises(ValueError, match="tt_sample_2: no (hd2_signed_pct, )?z_offset_ua"):
        study.sample_figures(run, "gain_cell", ("hd2_signed_pct", "z_offset_ua"))


def test_missing_run_fails(tmp_path):
    with pytest.raises(ValueError, match="no sample runs"):
        study.sample_figures(tmp_path / "study", "gain_cell", ("hd2_signed_pct",))


def test_retried_sample_replaces_a_failed_one(tmp_path):
    run = tmp_path / "study"
    sample_folder(run, 1, "hd2_signed_pct = 0.1\nz_offset_ua = -0.5\n")
    sample_folder(run, 2, "")
    again = tmp_path / "retry" / "tt_sample_2"
    again.mkdir(parents=True)
    (again / "post.log").write_text("hd2_signed_pct = 0.3\nz_offset_ua = 0.2\n")
    found = study.sample_figures(run, "gain_cell", ("hd2_signed_pct", "z_offset_ua"))
    assert found[2] == {"hd2_signed_pct": 0.3, "z_offset_ua": 0.2}


def summary(samples, sigmas):
    counts = {}
    for units, (hd2, offset) in sigmas.items():
        counts[str(units)] = {"units": units, "samples_done": samples, "hd2_mean": 0.0, "hd2_sigma": hd2,
                              "offset_mean": 0.1, "offset_sigma": offset, "nominal_hd2": 0.008,
                              "nominal_offset": 0.19, "width_um": 100.0, "height_um": 100.0,
                              "study_seconds": 600.0, "jobs": 3, "transient_seconds": 20.0, "retried": []}
    return {"state": "commit 0000000", "samples": 300, "counts": counts, "date": "2026-12-24",
            "arguments": "--jobs 3"}


def test_page_says_the_count_must_rise_when_96_misses(tmp_path):
    page = tmp_path / "gain_cell.rst"
    study.write_doc(summary(300, {24: (0.30, 2.5), 48: (0.22, 1.9), 96: (0.17, 1.5)}), page)
    text = page.read_text()
    print(text[:400])
    assert text.startswith(".. Generated by benches/gain_cell_study.py")
    assert "96 misses and the unit count must rise" in text
    assert "preliminary" not in text


def test_page_marks_fewer_samples_as_preliminary(tmp_path):
    page = tmp_path / "gain_cell.rst"
    study.write_doc(summary(30, {24: (0.14, 1.0), 48: (0.10, 0.8), 96: (0.07, 0.6)}), page)
    text = page.read_text()
    assert "preliminary: each count ran 30 samples" in text
    assert "The chosen count is 24 units per device" in text


def test_page_keeps_96_when_no_count_can_meet_the_offset(tmp_path):
    page = tmp_path / "gain_cell.rst"
    study.write_doc(summary(300, {24: (0.29, 2.3), 48: (0.21, 1.9), 96: (0.146, 1.68), 128: (0.140, 1.62)}), page)
    text = page.read_text()
    assert "the Z offset can't be brought under its limit by any count" in text
    assert "At 96 units HD2 meets its limit" in text
    assert "gain_quad keeps 96 units per device" in text
    assert "must rise" not in text
    # The fit's figure at 96 units stands beside the samples' own, so a count that the fit puts on the other
    # side of the limit is read against what was measured
    assert "where the samples read 0.1460 % and 1.680 uA" in text
    assert "the fit puts HD2 at its limit from about" in text


def test_study_quads_match_the_library_netlist(tmp_path):
    # The study writes its own quad for each count; at 96 units it must be the signed-off gain_quad's netlist
    study.prepare(96, tmp_path / "units96", ROOT / "src")
    written = (tmp_path / "units96" / "cells" / "gain_quad.spice").read_text()
    committed = (ROOT / "cells" / "gain_quad.spice").read_text()
    body = [line for line in written.splitlines() if not line.startswith("*")]
    print(f"{len(body)} lines written, first unit: {next(line for line in body if line.startswith('XQA1 '))}")
    assert body == [line for line in committed.splitlines() if not line.startswith("*")]

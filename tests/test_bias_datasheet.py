"""Bias block datasheet from signoff's spec tables"""

from __future__ import annotations

import contextlib
import io
import os
from pathlib import Path

from sanlyx import bias_datasheet

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bias_datasheet"
CORNERS = "signoff sim signoff/sanlyx.toml startup bias_dc slice_ratio slice_switch --schematic -j 5"
SAMPLES = "signoff sim signoff/sanlyx_mc.toml slice_ratio --schematic -j 5"


def call(tmp_path: Path, *runs: tuple[str, str, str]) -> tuple[int, str, Path]:
    out = tmp_path / "bias.rst"
    argv = ["--date", "2026-12-26", "--out", str(out)]
    for spec, config, run in runs:
        argv += ["--spec", str(spec), "--config", config, "--run", run]
    err = io.StringIO()
    cwd = Path.cwd()
    os.chdir(ROOT)
    try:
        with contextlib.redirect_stderr(err):
            code = bias_datasheet.main(argv)
    finally:
        os.chdir(cwd)
    print(f"exit {code}; {err.getvalue().strip()[-200:]}")
    return code, err.getvalue(), out


def test_a_page_from_both_configurations_names_each_row_and_its_run(tmp_path):
    code, err, out = call(tmp_path, (CASES / "corners", "signoff/sanlyx.toml", CORNERS),
                          (CASES / "samples", "signoff/sanlyx_mc.toml", SAMPLES))
    assert code == 0, err
    text = out.read_text()
    for row in ("startup_current", "startup_time", "bias_ia", "bias_supply", "slice_ratio", "slice_off",
                "slice_switch_disturb", "slice_ratio_mc"):
        assert f"Row {row}" in text
    assert CORNERS in text and SAMPLES in text
    assert "Bias block" in text.splitlines()[2]


def test_a_row_in_two_runs_is_refused(tmp_path):
    code, err, _ = call(tmp_path, (CASES / "corners", "signoff/sanlyx.toml", CORNERS),
                        (CASES / "corners", "signoff/sanlyx.toml", CORNERS))
    assert code == 2 and "in both" in err


def test_a_missing_spec_folder_is_refused(tmp_path):
    code, err, _ = call(tmp_path, (tmp_path / "nowhere", "signoff/sanlyx.toml", CORNERS))
    assert code == 2


def test_a_garbled_values_file_is_refused(tmp_path):
    spec = tmp_path / "corners"
    spec.mkdir()
    (spec / "table.md").write_text((CASES / "corners" / "table.md").read_text())
    lines = (CASES / "corners" / "values.csv").read_text().splitlines()
    lines[3] = lines[3].replace(",", ";", 2)
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    code, err, _ = call(tmp_path, (spec, "signoff/sanlyx.toml", CORNERS))
    assert code == 2 and "values.csv" in err

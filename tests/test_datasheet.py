"""ECCII datasheet from signoff's spec tables"""

from __future__ import annotations

import contextlib
import io
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import load_script
from sanlyx import datasheet

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FOLDER = CASES / "datasheet"
CONFIG = FOLDER / "config.toml"
RUN = "signoff sim signoff/sanlyx.toml k --corner tt --schematic --samples 0 -j 1"
DATE = "2025-01-01"


def load_cases():
    return load_script(CASES / "make_datasheet_cases.py")


def call(case: str, out: Path, *options: str, config: Path = CONFIG) -> tuple[int, str]:
    """Run main in this process from the project root; return the exit code and stderr."""
    argv = ["--spec", str(FOLDER / case), "--config", str(config), "--run", RUN, "--date", DATE,
            "--out", str(out), *options]
    err = io.StringIO()
    cwd = Path.cwd()
    os.chdir(ROOT)
    try:
        with contextlib.redirect_stderr(err):
            code = datasheet.main(argv)
    finally:
        os.chdir(cwd)
    last = err.getvalue().strip().splitlines()[-1:] or ["(nothing on stderr)"]
    print(f"{case}: exit {code}; {last[0]}")
    return code, err.getvalue()


def page(case: str, tmp_path: Path) -> str:
    out = tmp_path / "eccii.rst"
    code, err = call(case, out)
    assert code == 0, err
    return out.read_text()


def rows_of(text: str, row: str, title: str = "Row {}") -> list[tuple[str, ...]]:
    """The body of the list-table under the heading of a row."""
    lines = text.splitlines()
    start = lines.index(title.format(row))
    found: list[list[str]] = []
    for line in lines[start + 2:]:
        if line and line[0] in "=-~^" and set(line) == {line[0]}:
            break
        if line.startswith("   * - "):
            found.append([line[7:]])
        elif line.startswith("     - ") and found:
            found[-1].append(line[7:])
    return [tuple(cells) for cells in found[1:]]


def paragraph_of(text: str, row: str) -> str:
    lines = text.splitlines()
    return lines[lines.index(f"Row {row}") + 3]


# Figures in the table

def test_figure_appears_with_its_corner_and_value(tmp_path):
    text = page("good", tmp_path)
    table = rows_of(text, "k_error")
    print("\n".join(" | ".join(cells) for cells in table))
    assert ("tt", "0.5", "0", "0.9912", "0.9912", "1") in table
    assert ("slow_cold", "1", "0", "0.9931", "0.9931", "1") in table
    assert ("fast_hot", "0.5", "0", "1.0004", "1.0004", "1") in table
    assert "Bench k" in text and "The figure is k_over_nominal of bench k." in paragraph_of(text, "k_error")


def test_corners_and_points_follow_the_configuration(tmp_path):
    table = rows_of(page("good", tmp_path), "k_error")
    assert [cells[:3] for cells in table] == [("tt", "0.5", "0"), ("tt", "1", "0"), ("slow_cold", "0.5", "0"),
                                              ("slow_cold", "1", "0"), ("fast_hot", "0.5", "0"),
                                              ("fast_hot", "1", "0")]


def test_point_that_the_run_lacks_reads_not_run(tmp_path):
    text = page("good", tmp_path)
    assert ("slow_cold", "0.5", "0", "not run", "not run", "not run") in rows_of(text, "k_error")
    assert rows_of(text, "eccii_r_x") == [("tt", "not run", "not run", "not run"),
                                          ("slow_cold", "not run", "not run", "not run")]
    assert ("tt", "1", "-0.8", "not run", "not run", "not run") in rows_of(text, "k_unity_systematic")


def test_row_that_the_run_left_out_reads_not_run(tmp_path):
    text = page("bench_k", tmp_path)
    for row in ("k_error_mc", "eccii_r_x", "eccii_tau"):
        print(f"{row}: {paragraph_of(text, row)}")
        assert "This run did not simulate it" in paragraph_of(text, row)
        assert all(cells[-3:] == ("not run",) * 3 for cells in rows_of(text, row))
    assert ("tt", "1", "0", "0.996432", "0.996432", "1") in rows_of(text, "k_error")


def test_rows_of_other_cells_are_left_out(tmp_path):
    text = page("good", tmp_path)
    assert "lp_f0" not in text and "LP f0" not in text


def test_samples_give_least_greatest_and_count(tmp_path):
    text = page("good", tmp_path)
    assert rows_of(text, "k_error_mc") == [("tt", "1", "0", "0.9947", "0.9981", "3")]
    assert "least and greatest of its 3 mismatch samples" in paragraph_of(text, "k_error_mc")


def test_a_statistic_row_gives_one_value_a_point(tmp_path):
    text = page("good", tmp_path)
    print(paragraph_of(text, "k_sigma_mc"))
    assert rows_of(text, "k_sigma_mc") == [("tt", "1", "0", "0.0017", "sigma of 3 samples")]
    assert "Each point gives the sigma of its 3 mismatch samples." in paragraph_of(text, "k_sigma_mc")
    assert "least and greatest" not in paragraph_of(text, "k_sigma_mc")


# Least and greatest

@pytest.mark.parametrize("case, tt, cold, worst", [
    ("low_first", "0.9871", "1.0123", "0.9871 at tt kratio=1.0 ydc=0.0"),
    ("high_first", "1.0123", "0.9871", "0.9871 at slow_cold kratio=1.0 ydc=0.0"),
])
def test_unequal_values_in_either_order(tmp_path, case, tt, cold, worst):
    text = page(case, tmp_path)
    table = rows_of(text, "k_error")
    assert ("tt", "1", "0", tt, tt, "1") in table
    assert ("slow_cold", "1", "0", cold, cold, "1") in table
    assert f"The worst value is {worst}." in paragraph_of(text, "k_error")
    assert rows_of(text, "k_error_mc") == [("tt", "1", "0", "0.9903", "1.0021", "3")]


@pytest.mark.parametrize("case", ["low_first", "high_first"])
def test_figure_keeps_the_values_it_picked(case):
    entries = datasheet.collect(datasheet.load_config(CONFIG, ROOT), FOLDER / case)
    sampled = next(entry for entry in entries if entry.row.name == "k_error_mc").figures[0]
    print(f"{case}: least {sampled.least.where}, greatest {sampled.greatest.where}")
    assert (sampled.least.number, sampled.greatest.number, sampled.count) == (0.9903, 1.0021, 3)
    expected = ("sample 1", "sample 3") if case == "low_first" else ("sample 3", "sample 1")
    assert sampled.least.where.endswith(expected[0]) and sampled.greatest.where.endswith(expected[1])


# Limits and the run

def test_row_with_a_limit_shows_the_limit(tmp_path):
    text = page("good", tmp_path)
    assert "Its limit is at least 0.97, at most 1.03, and its status in this run is met on the schematic." \
        in paragraph_of(text, "k_error")
    assert "Its limit is at most 100 ohm, and its status in this run is not measured." \
        in paragraph_of(text, "eccii_r_x")
    assert "It has no limit, and its status in this run is measured on the schematic (stretch)." \
        in paragraph_of(text, "eccii_tau")


def test_page_names_its_generator_and_its_run(tmp_path):
    text = page("good", tmp_path)
    first = text.splitlines()[0]
    print(first)
    assert first.startswith(".. Generated by python3 -m sanlyx.datasheet --spec ")
    assert "--date 2025-01-01" in first
    assert f"made on {DATE} with the command below" in text
    assert f"\n   {RUN}\n" in text


def test_ports_follow_the_generator(tmp_path):
    table = rows_of(page("good", tmp_path), "Ports", title="{}")
    assert [cells[0] for cells in table] == list(datasheet.PORTS)


def test_page_is_valid_restructuredtext(tmp_path):
    core = pytest.importorskip("docutils.core")
    warnings = io.StringIO()
    core.publish_string(page("good", tmp_path), writer_name="null",
                        settings_overrides={"warning_stream": warnings, "report_level": 1})
    assert warnings.getvalue() == ""


# Refused inputs

@pytest.mark.parametrize("case, words", [
    ("missing_values", "values.csv: missing"),
    ("missing_table", "table.md: missing"),
    ("empty_values", "values.csv: line 1 is not the header"),
    ("garbled_header", "values.csv: line 1 is not the header"),
    ("garbled_value", "values.csv:4: value '0.99x1' is not a number"),
    ("garbled_fields", "values.csv:4: 4 fields, expected 5"),
    ("garbled_where", "values.csv:4: where 'slow_cold kratio ydc'"),
    ("garbled_table", "table.md:4: 7 columns, expected 8"),
    ("unknown_row", "row 'k_error_old' is not a row of the configuration"),
    ("unknown_corner", "corner 'cold' is not configured"),
    ("disagreeing", "table.md:4: row k_error reads least 0.9913"),
])
def test_missing_or_garbled_input_fails(tmp_path, case, words):
    out = tmp_path / "eccii.rst"
    code, err = call(case, out)
    assert code == datasheet.REFUSED
    assert words in err
    assert not out.exists()


def test_missing_configuration_fails(tmp_path):
    code, err = call("good", tmp_path / "eccii.rst", config=FOLDER / "nokit.toml")
    assert code == datasheet.REFUSED and "nokit.toml: missing configuration" in err


def test_configuration_without_rows_of_the_cell_fails(tmp_path):
    code, err = call("good", tmp_path / "eccii.rst", "--cell", "bias")
    assert code == datasheet.REFUSED and "no row of cell bias" in err


@pytest.mark.parametrize("date", ["2025-13-01", "01.01.2025", ""])
def test_bad_date_is_refused(tmp_path, date):
    with pytest.raises(SystemExit) as stopped:
        call("good", tmp_path / "eccii.rst", "--date", date)
    assert stopped.value.code == 2


def test_included_rows_come_before_the_own_rows():
    config = datasheet.load_config(CONFIG, ROOT)
    names = [row.name for row in config.rows]
    print(names)
    assert names == ["lp_f0", "k_error", "k_error_mc", "eccii_r_x", "eccii_tau", "k_unity_systematic", "k_sigma_mc"]
    assert config.corners == ("tt", "slow_cold", "fast_hot") and config.typical == "tt"


# Command line and cases

def test_command_line_end_to_end(tmp_path):
    out = tmp_path / "eccii.rst"
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT / "src"), env.get("PYTHONPATH")]))
    command = [sys.executable, "-m", "sanlyx.datasheet", "--spec", "tests/cases/datasheet/good",
               "--config", "tests/cases/datasheet/config.toml", "--run", RUN, "--date", DATE, "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env, timeout=120)
    print(result.stderr)
    assert result.returncode == 0 and result.stdout == ""
    assert "wrote" in result.stderr and out.read_text().startswith(".. Generated by python3 -m sanlyx.datasheet")


def test_cases_are_rebuilt_byte_for_byte(tmp_path):
    written = load_cases().main(tmp_path)
    print(f"rebuilt {len(written)} case files")
    assert written
    for path in written:
        committed = FOLDER / path.relative_to(tmp_path / "datasheet")
        assert path.read_bytes() == committed.read_bytes(), f"{committed} differs from the rebuilt case"
    committed = {path.relative_to(FOLDER) for path in FOLDER.rglob("*") if path.is_file()}
    assert committed == {path.relative_to(tmp_path / "datasheet") for path in written}


# Reading a written page back

def test_a_written_page_reads_back(tmp_path):
    text = page("good", tmp_path)
    path = tmp_path / "page.rst"
    path.write_text(text)
    lines = datasheet.read_page(path, "k_error")
    print(lines)
    assert {"corner": "tt", "kratio": "1", "ydc": "0", "least": "0.996432", "greatest": "0.996432",
            "values": "1"} in lines
    assert datasheet.read_page(path, "k_sigma_mc") == [
        {"corner": "tt", "kratio": "1", "ydc": "0", "sigma": "0.0017", "values": "sigma of 3 samples"}]


def test_reading_a_missing_row_a_short_line_or_no_file_fails(tmp_path):
    text = page("good", tmp_path)
    path = tmp_path / "page.rst"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="no section for row k_old"):
        datasheet.read_page(path, "k_old")
    start = text.index("Row k_error\n")
    cut = text.index("     - 0.996432\n", start)
    path.write_text(text[:cut] + text[cut + len("     - 0.996432\n"):])
    with pytest.raises(datasheet.DatasheetError, match="wrong length"):
        datasheet.read_page(path, "k_error")
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.read_page(tmp_path / "none.rst", "k_error")


# Layout section

ABSTRACT = Path(__file__).resolve().parent / "cases" / "eccii_abstract.lef"


def test_lef_gives_size_and_pins():
    abstract = datasheet.read_lef(ABSTRACT, "eccii")
    assert abstract.size == (10.0, 20.0)
    pins = {name: (layer, box) for name, layer, box in abstract.pins}
    assert pins["Y"] == ("Metal5", (1.0, 0.0, 1.3, 2.0))
    assert datasheet.edge(abstract, pins["Y"][1]) == "bottom"
    assert datasheet.edge(abstract, pins["IB"][1]) == "top"


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("  SIZE 10.000 BY 20.000 ;\n", ""), "no SIZE"),
    (lambda text: text.replace("RECT 6.000 18.000", "RECT six 18.000"), "not a number"),
    (lambda text: text.replace("RECT 7.000 18.000 7.300 20.000 ;", ""), "pin IF"),
])
def test_garbled_lef_is_refused(tmp_path, damage, message):
    path = tmp_path / "eccii.lef"
    path.write_text(damage(ABSTRACT.read_text()))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_lef(path, "eccii")


def test_missing_lef_is_refused(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing.lef"):
        datasheet.read_lef(tmp_path / "missing.lef", "eccii")


def test_figures_come_from_the_report(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": {"eccii.area_um2": 100.0, "eccii.wiring_fF": 20.5, "other": 1}}))
    assert datasheet.read_figures(path, ["eccii"]) == {"eccii.area_um2": 100.0, "eccii.wiring_fF": 20.5}


@pytest.mark.parametrize("text", ['{"figures": {"eccii.area_um2": 100.0}}', "not json", '{"checks": {}}',
                                  '{"figures": {"eccii.area_um2": "big", "eccii.wiring_fF": 1}}'])
def test_report_without_the_figures_is_refused(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="report.json"):
        datasheet.read_figures(path, ["eccii"])


def test_layout_section_lists_the_figures():
    abstract = datasheet.read_lef(ABSTRACT, "eccii")
    text = "\n".join(datasheet.layout([abstract], {"eccii.area_um2": 200.0, "eccii.wiring_fF": 12345.0}))
    assert "10.000 x 20.000" in text and "12345" in text and "     - 1.150" in text


# Worst values of an earlier page

PAGE = """Row k_error
^^^^^^^^^^^

The figure is k_over_nominal of bench k. Its limit is at least 0.97, and its status in this run is met. The worst value is 0.99597 at slow_hot kratio=2.0 ydc=0.8. It was simulated on the schematic.

Row eccii_tau
^^^^^^^^^^^^^

The figure is tau_ns of bench eccii_ac. This run did not simulate it, so every figure reads not run.
"""


def test_worst_value_is_read_back(tmp_path):
    page = tmp_path / "page.rst"
    page.write_text(PAGE)
    assert datasheet.read_worst(page, "k_error") == ("0.99597", "slow_hot kratio=2.0 ydc=0.8")
    assert datasheet.read_worst(page, "eccii_tau") is None


def test_worst_value_of_a_missing_row_or_page_fails(tmp_path):
    page = tmp_path / "page.rst"
    page.write_text(PAGE)
    with pytest.raises(datasheet.DatasheetError, match="no section for row k_unity"):
        datasheet.read_worst(page, "k_unity")
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.read_worst(tmp_path / "missing.rst", "k_error")


# Pages from two runs

MC_RUN = "signoff sim signoff/sanlyx_mc.toml k -j 1"


def split_runs(tmp_path: Path) -> tuple[Path, Path, Path, Path]:
    """The good case split as the corner and Monte Carlo configurations split it: rows with samples apart."""
    sampled = {"k_error_mc", "k_sigma_mc"}
    blocks = ((FOLDER / "limits.toml").read_text() + CONFIG.read_text().split("\n", 2)[2]).split("\n[[spec]]\n")
    head, rows = blocks[0], blocks[1:]
    configs, folders = [], []
    for name, keep in (("corner", lambda row: row not in sampled), ("mc", lambda row: row in sampled)):
        chosen = [block for block in rows if keep(block.split('"')[1])]
        config = tmp_path / f"{name}.toml"
        config.write_text(head + "".join(f"\n[[spec]]\n{block}" for block in chosen))
        folder = tmp_path / name / "spec"
        folder.mkdir(parents=True)
        lines = (FOLDER / "good" / "values.csv").read_text().splitlines()
        (folder / "values.csv").write_text("\n".join([lines[0]] + [line for line in lines[1:]
                                                                   if keep(line.split(",")[0])]) + "\n")
        table = (FOLDER / "good" / "table.md").read_text().splitlines()
        abouts = {block.split('"')[1]: block.split('about = "')[1].split('"')[0] for block in chosen}
        body = [line for line in table[2:] if any(line.startswith(f"| {about.replace('|', chr(92) + '|')} |")
                                                  for about in abouts.values())]
        (folder / "table.md").write_text("\n".join(table[:2] + body) + "\n")
        configs.append(config)
        folders.append(folder)
    return folders[0], configs[0], folders[1], configs[1]


def test_two_runs_give_one_page_that_names_each_run(tmp_path):
    corner, corner_config, mc, mc_config = split_runs(tmp_path)
    out = tmp_path / "eccii.rst"
    code = datasheet.main(["--spec", str(corner), "--config", str(corner_config), "--run", RUN,
                           "--spec", str(mc), "--config", str(mc_config), "--run", MC_RUN,
                           "--date", DATE, "--out", str(out)])
    text = out.read_text()
    print(paragraph_of(text, "k_error"), paragraph_of(text, "k_sigma_mc"), sep="\n")
    assert code == 0
    assert f"Run 1::\n\n   {RUN}\n" in text and f"Run 2::\n\n   {MC_RUN}\n" in text
    assert "It comes from run 1." in paragraph_of(text, "k_error")
    assert "It comes from run 2." in paragraph_of(text, "k_sigma_mc")
    assert rows_of(text, "k_error_mc") == [("tt", "1", "0", "0.9947", "0.9981", "3")]
    assert ("fast_hot", "0.5", "0", "1.0004", "1.0004", "1") in rows_of(text, "k_error")


def test_a_row_of_both_runs_is_refused(tmp_path):
    corner, corner_config, _, _ = split_runs(tmp_path)
    out = tmp_path / "eccii.rst"
    err = io.StringIO()
    with contextlib.redirect_stderr(err):
        code = datasheet.main(["--spec", str(corner), "--config", str(corner_config), "--run", RUN,
                               "--spec", str(FOLDER / "good"), "--config", str(CONFIG), "--run", MC_RUN,
                               "--date", DATE, "--out", str(out)])
    print(err.getvalue())
    assert code == datasheet.REFUSED and "row k_error is in both" in err.getvalue()
    assert not out.exists()


@pytest.mark.parametrize("extra", [["--spec", "tests/cases/datasheet/good"],
                                   ["--run", MC_RUN],
                                   ["--config", "tests/cases/datasheet/config.toml"]])
def test_each_run_needs_its_own_spec_config_and_command(tmp_path, extra):
    with pytest.raises(SystemExit) as stopped:
        call("good", tmp_path / "eccii.rst", *extra)
    assert stopped.value.code == 2


def test_two_runs_against_an_earlier_page(tmp_path):
    corner, corner_config, mc, mc_config = split_runs(tmp_path)
    earlier = tmp_path / "earlier.rst"
    assert call("good", earlier)[0] == 0
    out = tmp_path / "eccii.rst"
    code = datasheet.main(["--spec", str(corner), "--config", str(corner_config), "--run", RUN,
                           "--spec", str(mc), "--config", str(mc_config), "--run", MC_RUN,
                           "--date", DATE, "--out", str(out), "--earlier", str(earlier)])
    text = out.read_text()
    assert code == 0
    assert "the second is this page's, from the run that the row names below." in text
    compared = rows_of(text, "Worst values against the earlier run", title="{}")
    worst = "0.0017 at tt kratio=1.0 ydc=0.0, sigma of 3 samples"
    assert ("k_sigma_mc", worst, worst) in compared

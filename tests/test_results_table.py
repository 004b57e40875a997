"""Tests of the results table"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import results_table  # noqa: E402

CASES = ROOT / "tests" / "cases"


def table(name):
    values = results_table.read_values(CASES / name)
    return results_table.tables(values, results_table.read_limits(), "CI test")


def line_of(text, row):
    found = [line for line in text.splitlines() if line.startswith(f"| {row} |")]
    assert len(found) == 1, text
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def test_point_figures_land_in_their_columns():
    text = table("values_small.csv")
    cells = line_of(text, "ripple_jitter")
    assert cells[1] == "at most 5 ps"
    # tt 2.4 is the first point and ss_cold 3.2 the fourth; the others stay empty
    assert cells[2:8] == ["1.761", "", "", "2.184", "", ""]
    assert cells[8] == "schematic"


def test_corner_figures_keep_their_order():
    cells = line_of(table("values_small.csv"), "range_low")
    assert cells[1] == "at most 2.4 GHz"
    assert cells[2:5] == ["0.9075", "0.3768", "2.129"]


def test_crossed_point_is_listed_with_its_settings():
    cells = line_of(table("values_small.csv"), "lock_crossed_fast")
    assert cells[2] == "ss_cold fin_ghz=2.4 rspread=0.8 cspread=0.8"
    assert cells[3] == "0"


def test_rows_without_a_figure_are_named():
    text = table("values_small.csv")
    missing = text.split("Rows with no figure in this run: ")[1]
    assert "lock_all" in missing and "power" in missing
    assert "range_low" not in missing and "ripple_jitter," not in missing


def test_run_name_heads_the_table():
    assert table("values_small.csv").startswith("Figures of run CI test,")


def test_garbled_value_fails():
    with pytest.raises(results_table.TableError, match="not a number"):
        results_table.read_values(CASES / "values_garbled.csv")


def test_value_given_twice_fails():
    with pytest.raises(results_table.TableError, match="twice"):
        results_table.read_values(CASES / "values_twice.csv")


def test_missing_file_fails(tmp_path):
    with pytest.raises(results_table.TableError, match="(?i)no such file"):
        results_table.read_values(tmp_path / "values.csv")


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\nrange_low,1\n")
    with pytest.raises(results_table.TableError, match="header"):
        results_table.read_values(path)


def test_unknown_row_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nnokit_row,tt,1,,schematic\n")
    with pytest.raises(results_table.TableError, match="not in the limits"):
        results_table.tables(results_table.read_values(path), results_table.read_limits(), "x")


def test_readme_block_is_replaced_once():
    text = f"intro\n{results_table.BEGIN}\nold\n{results_table.END}\nend\n"
    assert results_table.replace_block(text, "new\n") == f"intro\n{results_table.BEGIN}\nnew\n{results_table.END}\nend\n"
    with pytest.raises(results_table.TableError):
        results_table.replace_block("no markers", "new\n")


def test_command_fails_on_a_garbled_file(capsys):
    arguments = [str(CASES / "values_garbled.csv"), "--run", "x", "--ci-log", str(CASES / "ci_log_small.txt")]
    assert results_table.main(arguments) == 1
    assert "not a number" in capsys.readouterr().err


def test_ci_cpu_line_is_read():
    assert results_table.read_ci_cpu(CASES / "ci_log_small.txt") == (163, 47)


def test_ci_cpu_heads_the_table():
    values = results_table.read_values(CASES / "values_small.csv")
    text = results_table.tables(values, results_table.read_limits(), "CI test", (163, 47))
    assert "used 163 core-minutes of CPU and 47 minutes of wall time" in text.splitlines()[0]


def test_ci_log_without_or_with_two_cpu_lines_fails(tmp_path):
    path = tmp_path / "ci.log"
    path.write_text("ci: make test\nci: CPU used many core-minutes\n")
    with pytest.raises(results_table.TableError, match="0 CPU lines"):
        results_table.read_ci_cpu(path)
    line = "ci: CPU used 150 core-minutes (aim 120, limit 200), wall 40 minutes\n"
    path.write_text(line + line)
    with pytest.raises(results_table.TableError, match="2 CPU lines"):
        results_table.read_ci_cpu(path)
    with pytest.raises(results_table.TableError, match="(?i)no such file"):
        results_table.read_ci_cpu(tmp_path / "missing.log")


def test_model_rows_name_the_model():
    cells = line_of(table("values_small.csv"), "model_bandwidth_low")
    assert cells[-1] == "model fitted to the schematic"
    assert line_of(table("values_small.csv"), "range_low")[-1] == "schematic"


def test_project_rows_join_the_locked_rows(tmp_path):
    rows = results_table.read_limits()
    assert "model_bandwidth_high" in rows and "model_bandwidth_high_typical" in rows
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "range_low"\nfigure = "tuning.fmin_ghz"\nmax = 2.4\n')
    with pytest.raises(results_table.TableError, match="given twice"):
        results_table.read_limits(config=config)


def rows_of(entries):
    return results_table.rows_table(entries, results_table.read_limits(), "CI test")


def test_rows_table_picks_the_least_margin_in_either_order():
    low = ("ripple_jitter", "tt", {"fin_ghz": "2.4"}, 4.5, "ps", "schematic")
    high = ("ripple_jitter", "ss_cold", {"fin_ghz": "3.2"}, 2.0, "ps", "schematic")
    for entries in ([low, high], [high, low]):
        cells = line_of(rows_of(entries), "ripple_jitter")
        assert cells[3:7] == ["4.5", "tt fin_ghz=2.4", "+10.0 %", "met"]


def test_rows_table_reads_a_min_row_the_other_way():
    slow = ("loop_bandwidth_low", "ff_hot", {"fin_ghz": "3.2"}, 54.0, "MHz", "schematic")
    fast = ("loop_bandwidth_low", "tt", {"fin_ghz": "2.4"}, 90.0, "MHz", "schematic")
    for entries in ([slow, fast], [fast, slow]):
        cells = line_of(rows_of(entries), "loop_bandwidth_low")
        assert cells[3:7] == ["54", "ff_hot fin_ghz=3.2", "-10.0 %", "missed"]


def test_rows_table_zero_limit_in_its_unit_and_rows_without_figure():
    text = rows_of([("harmonic_locks", "tt", {}, 2.0, "", "schematic")])
    assert line_of(text, "harmonic_locks")[5:7] == ["-2", "missed"]
    assert line_of(text, "lock_all")[6] == "no figure"
    assert text.startswith("Worst figure of every row in run CI test,")


def test_rows_table_marks_stretch_rows():
    cells = line_of(rows_of([("monitor_agreement_stretch", "tt", {"fin_ghz": "2.4"}, 1.5, "codes", "schematic")]),
                    "monitor_agreement_stretch")
    assert cells[6] == "stretch aim not met"

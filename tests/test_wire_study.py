"""Wire study tables"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("wire_study", ROOT / "tools" / "wire_study.py")
wire_study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(wire_study)
margins = wire_study.margins


def limits():
    return margins.read_limits(ROOT / "signoff" / "parade_tap.toml")


def pairs():
    return wire_study.pair(margins.read_values(CASES / "wire_base.csv"), margins.read_values(CASES / "wire_doubled.csv"))


def test_points_match_without_wire():
    assert wire_study.point_key("tt fin_ghz=2.4 wire=2.0") == "tt fin_ghz=2.4"
    assert wire_study.wire_of("tt fin_ghz=2.4 wire=2.0") == 2.0
    assert wire_study.wire_of("ss_cold") == 1.0


def test_pairs_keep_a_point_of_one_run_only():
    found = {(row, point): (first, second) for row, point, first, second in pairs()}
    assert found[("ripple_jitter", "tt fin_ghz=2.4")] == (4, 4.5)
    assert found[("range_low", "tt")] == (0.9, None)


def test_runs_in_the_wrong_order_fail():
    base = margins.read_values(CASES / "wire_base.csv")
    doubled = margins.read_values(CASES / "wire_doubled.csv")
    with pytest.raises(wire_study.StudyError):
        wire_study.pair(doubled, base)


def test_margins_of_max_and_min_rows():
    text = wire_study.report(pairs(), limits(), "run one", "run two", [])
    lines = {line.split(" | ")[0].lstrip("| "): line for line in text.splitlines() if line.startswith("| ")}

    # A max row of 5 ps: 4 ps is 20 % inside, 4.5 ps 10 %
    assert "| +20.0 % | +10.0 % | -10.0 points |" in lines["ripple_jitter"]

    # A min row of 60 MHz: 66 MHz is 10 % inside, 63 MHz 5 %
    assert "| +10.0 % | +5.0 % | -5.0 points |" in lines["loop_bandwidth_low"]

    # A zero limit moves in its own unit
    assert "| +0 | -1 | -1 |" in lines["harmonic_locks"]
    assert "run one" in text and "run two" in text


def test_largest_moves_come_first_in_the_plot_data():
    changes = wire_study.moved(pairs(), limits())
    assert sorted((row, round(change, 6)) for row, _, change in changes) == [
        ("loop_bandwidth_low", -5.0), ("ripple_jitter", -10.0)]


def test_unknown_row_fails():
    with pytest.raises(wire_study.StudyError):
        wire_study.report([("no_such_row", "tt", 1.0, 2.0)], limits(), "a", "b", [])


def test_garbled_values_fail():
    with pytest.raises(margins.MarginError):
        margins.read_values(CASES / "values_garbled.csv")


def test_benches_without_wire_loads_are_named():
    run, left = wire_study.benches()
    names = dict(left)
    assert {"flow", "reset", "block_ladder"} <= set(names)
    assert "loop" in run and "flow" not in run


def test_document_needs_its_markers():
    with pytest.raises(wire_study.TableError):
        wire_study.replace_block("no markers here", "table\n", wire_study.BEGIN, wire_study.END)

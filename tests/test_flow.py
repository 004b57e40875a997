"""Figures of the flow bench"""

from pathlib import Path

import pytest

from parade_tap import flow

CASES = Path(__file__).resolve().parent / "cases"


def timing(name):
    return flow.read_timing((CASES / f"flow_timing_{name}.txt").read_text())


def route(name, log=None):
    return flow.route_violations((CASES / f"flow_route_{name}.rpt").read_text(),
                                 (CASES / f"flow_route_{log or name}.log").read_text())


# Timing reports

def annotation(name, drivers="drivers"):
    return flow.read_annotation((CASES / f"flow_annotation_{name}.txt").read_text(),
                                (CASES / f"flow_{drivers}.txt").read_text())


def test_slacks_in_ns():
    slow = timing("slow")
    assert slow["corner"] == "slow"
    assert slow["setup_slack_ns"] == pytest.approx(0.44447, abs=1e-5)
    assert slow["hold_slack_ns"] == pytest.approx(0.06440, abs=1e-5)


def test_counts_and_checks():
    slow = timing("slow")
    assert slow["slew_violations"] == 0
    assert slow["cap_violations"] == 0
    assert slow["checks_clean"] is True
    text = (CASES / "flow_timing_slow.txt").read_text()
    text = text.replace("slew_violations 0", "slew_violations 3").replace("checks_clean 1", "checks_clean 0")
    figures = flow.read_timing(text)
    assert figures["slew_violations"] == 3
    assert figures["cap_violations"] == 0
    assert figures["checks_clean"] is False


def test_derate_read_back():
    assert flow.derate_pct(timing("slow")) == 5.0
    assert flow.derate_pct(timing("no_derate")) == 0.0


def test_derate_takes_the_smaller_side():
    figures = dict(timing("slow"), late_derate=1.05, early_derate=0.97)
    assert flow.derate_pct(figures) == 3.0
    figures = dict(timing("slow"), late_derate=1.02, early_derate=0.95)
    assert flow.derate_pct(figures) == 2.0


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners(order):
    worst = flow.worst_corners([timing(name) for name in order])
    # Setup is worst at the slow corner, hold at the fast one
    assert worst["setup_slack_ns"] == pytest.approx(0.44447, abs=1e-5)
    assert worst["hold_slack_ns"] == pytest.approx(0.01930, abs=1e-5)
    assert worst["derate_pct"] == 5.0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_most_violations_of_two_corners(order):
    slow = dict(timing("slow"), slew_violations=4, cap_violations=0)
    fast = dict(timing("fast"), slew_violations=1, cap_violations=2)
    reports = [slow, fast]
    worst = flow.worst_corners([reports[index] for index in order])
    assert worst["slew_violations"] == 4
    assert worst["cap_violations"] == 2


def test_negative_hold_stays_negative():
    # The flow with the fast corner's Liberty left out of its repair
    worst = flow.worst_corners([timing("fault_slow"), timing("fault_fast")])
    assert worst["hold_slack_ns"] == pytest.approx(-0.005149, abs=1e-6)
    assert worst["setup_slack_ns"] == pytest.approx(0.44429, abs=1e-5)


def test_one_corner_is_not_enough():
    with pytest.raises(ValueError):
        flow.worst_corners([timing("slow")])
    with pytest.raises(ValueError):
        flow.worst_corners([timing("slow"), timing("slow")])


@pytest.mark.parametrize("name", ["garbled", "unfinished", "untimed"])
def test_bad_timing_report_fails(name):
    with pytest.raises(ValueError):
        timing(name)


def test_empty_timing_report_fails():
    with pytest.raises(ValueError):
        flow.read_timing("")


def test_missing_report_fails(tmp_path):
    with pytest.raises(ValueError):
        flow.report_text(tmp_path / "timing_slow.txt")


def test_repeated_line_fails():
    text = (CASES / "flow_timing_slow.txt").read_text().replace("end", "hold_slack_s 1e-11\nend")
    with pytest.raises(ValueError):
        flow.read_timing(text)


@pytest.mark.parametrize("line", ["slew_violations 0", "cap_violations 0", "checks_clean 1"])
def test_missing_count_fails(line):
    text = (CASES / "flow_timing_slow.txt").read_text().replace(line + "\n", "")
    with pytest.raises(ValueError):
        flow.read_timing(text)


@pytest.mark.parametrize("old, new", [("slew_violations 0", "slew_violations 1.5"),
                                      ("cap_violations 0", "cap_violations -1"),
                                      ("cap_violations 0", "cap_violations none"),
                                      ("checks_clean 1", "checks_clean 2"),
                                      ("slew_violations 0", "slew_violations 0 2")])
def test_garbled_count_fails(old, new):
    text = (CASES / "flow_timing_slow.txt").read_text().replace(old, new)
    with pytest.raises(ValueError):
        flow.read_timing(text)


def test_no_register_fails():
    text = (CASES / "flow_timing_slow.txt").read_text().replace("derate_pins 217", "derate_pins 0")
    with pytest.raises(ValueError):
        flow.read_timing(text)


# Parasitic annotation

def test_annotation_leaves_out_ports_constants_and_unloaded_drivers():
    found = annotation("clean")
    assert found["drivers"] == 11
    assert found["unannotated"]["unloaded"] == ["_2089_/SN", "clkload0/Y"]
    assert found["unannotated"]["constant"] == ["_0712_/H"]
    assert found["unannotated"]["port"] == ["rst_n"]
    assert found["partial"] == []
    assert flow.missing_parasitics(found) == []


def test_routed_block_annotation():
    found = annotation("routed", drivers="drivers_routed")
    assert found["drivers"] == 1742
    assert len(found["unannotated"]["unloaded"]) == 18
    assert flow.missing_parasitics(found) == []


def test_extraction_not_read_back_leaves_loaded_drivers_missing():
    # The routed block timed after extract_parasitics without reading the SPEF
    found = annotation("not_read", drivers="drivers_routed")
    assert found["drivers"] == 1742
    assert len(flow.missing_parasitics(found)) == 1480
    assert len(found["unannotated"]["constant"]) == 219
    assert len(found["unannotated"]["port"]) == 25
    assert len(found["unannotated"]["unloaded"]) == 18


def test_loaded_driver_without_parasitics_is_missing():
    found = annotation("loaded")
    assert flow.missing_parasitics(found) == ["_1711_/Y"]
    assert found["unannotated"]["unloaded"] == ["clkload0/Y"]


def test_escaped_pin_name_is_the_same_driver():
    # The annotation report escapes brackets inside an instance name, the driver list does not
    text = "Found 1 unannotated drivers.\n lock_checks\\[5\\]$_DFFE_PN0P_/QN\nFound 0 partially unannotated drivers.\n"
    found = flow.read_annotation(text, (CASES / "flow_drivers.txt").read_text())
    assert flow.missing_parasitics(found) == ["lock_checks[5]$_DFFE_PN0P_/QN"]


def test_partially_annotated_driver_is_missing():
    found = annotation("partial")
    assert flow.missing_parasitics(found) == ["_1932_/Y"]
    assert found["unannotated"]["unloaded"] == ["_2089_/SN"]


@pytest.mark.parametrize("name", ["miscounted", "unfinished", "garbled"])
def test_bad_annotation_report_fails(name):
    with pytest.raises(ValueError):
        annotation(name)


def test_empty_annotation_report_fails():
    with pytest.raises(ValueError):
        flow.read_annotation("", (CASES / "flow_drivers.txt").read_text())


def test_pin_that_is_no_driver_fails():
    text = (CASES / "flow_annotation_loaded.txt").read_text().replace("_1711_/Y", "_1711_/A")
    with pytest.raises(ValueError):
        flow.read_annotation(text, (CASES / "flow_drivers.txt").read_text())


@pytest.mark.parametrize("old, new", [("clkload0/Y unloaded", "clkload0/Y floating"),
                                      ("clkload0/Y unloaded", "clkload0/Y"),
                                      ("_1711_/Y cell", "_1932_/Y cell")])
def test_bad_driver_list_fails(old, new):
    drivers = (CASES / "flow_drivers.txt").read_text().replace(old, new)
    with pytest.raises(ValueError):
        flow.read_annotation((CASES / "flow_annotation_clean.txt").read_text(), drivers)


def test_empty_driver_list_fails():
    with pytest.raises(ValueError):
        flow.read_annotation((CASES / "flow_annotation_clean.txt").read_text(), "")


# Checks of the constraints

def test_clean_checks():
    assert flow.setup_findings("") == []
    assert flow.setup_findings("\n\n") == []


def test_each_check_finding_counts_once():
    findings = flow.setup_findings((CASES / "flow_checks_unconstrained.txt").read_text())
    assert len(findings) == 2
    assert findings[0].startswith("Warning: There are 24 input ports missing set_input_delay.")
    assert findings[1].startswith("Warning: There are 50 unconstrained endpoints.")
    assert findings[1].count("\n") == 50


def test_unindented_text_is_a_finding():
    assert flow.setup_findings("Error: no clocks\n") == ["Error: no clocks"]


# Routing reports

def test_clean_route():
    assert route("clean") == 0


def test_dirty_route_counts_each_violation():
    assert route("dirty") == 23


def test_report_and_log_must_agree():
    with pytest.raises(ValueError):
        route("clean", log="dirty")
    with pytest.raises(ValueError):
        route("dirty", log="clean")


def test_garbled_route_report_fails():
    with pytest.raises(ValueError):
        route("garbled", log="dirty")


def test_log_without_count_fails():
    with pytest.raises(ValueError):
        flow.route_violations("", "[INFO DRT-0194] Start detail routing.\n")


def test_flow_variables_need_flow_home(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(ValueError, match="FLOW_HOME is not set"):
        flow.flow_variables(["PLATFORM"])

"""Power measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

from parade_tap import power
from waves import PS, clock, pulse_train, time_axis

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import power as bench  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1 / 3.2e9
VDD = 0.7


def square_current(t, period, high, low, duty):
    """A current of high for the first duty of every period and low for the rest."""
    return np.where(np.mod(t, period) < duty * period, high, low)


# Averages over whole cycles

def test_mean_of_a_square_current_over_whole_cycles():
    print("1 mA for 30 % of each cycle, 0.2 mA for the rest, on an uneven time grid")
    rng = np.random.default_rng(1)
    t = np.cumsum(rng.uniform(0.1, 1.0, 40000)) * PS
    current = square_current(t, 8 * PERIOD, 1e-3, 0.2e-3, 0.3)
    mean = power.mean_between(t, current, 2 * 8 * PERIOD, 6 * 8 * PERIOD)
    assert mean == pytest.approx(0.44e-3, rel=2e-3)


def test_mean_scales_with_the_current():
    print("twice the current gives twice the mean, a quarter cycle off gives another")
    t = time_axis(40 * PERIOD, 0.2 * PS)
    current = square_current(t, 8 * PERIOD, 1e-3, 0.2e-3, 0.3)
    single = power.mean_between(t, current, 8 * PERIOD, 24 * PERIOD)
    assert power.mean_between(t, 2 * current, 8 * PERIOD, 24 * PERIOD) == pytest.approx(2 * single, rel=1e-9)
    assert power.mean_between(t, current, 10 * PERIOD, 24 * PERIOD) != pytest.approx(single, rel=1e-2)


def test_mean_outside_the_run_fails():
    print("a window past the end of the run")
    t = time_axis(10 * PERIOD, PS)
    with pytest.raises(ValueError, match="outside the run"):
        power.mean_between(t, np.ones_like(t), 5 * PERIOD, 12 * PERIOD)


def test_mean_of_a_garbled_signal_fails():
    print("a current with a NaN in it")
    t = time_axis(10 * PERIOD, PS)
    current = np.ones_like(t)
    current[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        power.mean_between(t, current, PERIOD, 5 * PERIOD)


def test_whole_cycles_end_at_the_last_rising_edge():
    print("CLKDIV at 400 MHz from 130 ps, the last two whole cycles")
    t = time_axis(10.4e-9, PS)
    divided = clock(t, 130 * PS, 8 * PERIOD, high=VDD)
    begin, end = power.whole_cycles(t, divided, VDD / 2, 2)
    assert end == pytest.approx(130 * PS + 4 * 8 * PERIOD, abs=0.01 * PS)
    assert end - begin == pytest.approx(2 * 8 * PERIOD, abs=0.01 * PS)


def test_whole_cycles_need_enough_edges():
    print("one rising edge cannot make a cycle")
    t = time_axis(3e-9, PS)
    with pytest.raises(ValueError, match="rising edges"):
        power.whole_cycles(t, clock(t, 2e-9, 8 * PERIOD, high=VDD), VDD / 2, 1)


# Shares

def test_split_gives_each_instance_its_own_supply():
    print("two buffers on VDD, one across a continuation line")
    text, instances = power.split_supply((CASES / "power_split.sp").read_text(), "pt_pair", "pt_pair_split")
    assert instances == ["XFIRST", "XSECOND"]
    assert text.splitlines()[0] == ".subckt pt_pair_split IN OUT VDD VSS VDD_XFIRST VDD_XSECOND"
    assert "Xfirst IN MID VDD_XFIRST VSS pt_buffer" in text
    assert "Xsecond MID OUT VDD_XSECOND VSS pt_buffer" in text
    assert "Cwire MID VSS 1f" in text


def test_split_refuses_an_element_on_the_supply():
    print("a resistor to VDD would draw current that no share carries")
    with pytest.raises(ValueError, match="Rpull"):
        power.split_supply((CASES / "power_split_tied.sp").read_text(), "pt_pair", "pt_pair_split")


def test_split_of_a_missing_subcircuit_fails():
    print("no such subcircuit")
    with pytest.raises(ValueError, match="0 subcircuits"):
        power.split_supply((CASES / "power_split.sp").read_text(), "pt_none", "pt_none_split")


def test_bench_shares_cover_every_block_of_pt_dll():
    print("every supply instance of pt_dll sits in one share of the bench")
    _, instances = power.split_supply((ROOT / "spice" / "pt_dll.sp").read_text(), "pt_dll", "pt_dll_power")
    placed = [member for members in bench.SHARES.values() for member in members]
    assert sorted(placed) == sorted(instances)


def test_shares_add_their_members():
    print("two groups of instances")
    shares = power.share_currents({"XA": 1e-6, "XB": 2e-6, "XC": 4e-6}, {"one": ("XA",), "two": ("XB", "XC")})
    assert shares == {"one": pytest.approx(1e-6), "two": pytest.approx(6e-6)}


def test_an_instance_in_no_share_fails():
    print("XC is measured but in no group")
    with pytest.raises(ValueError, match="no share holds XC"):
        power.share_currents({"XA": 1e-6, "XB": 2e-6, "XC": 4e-6}, {"one": ("XA",), "two": ("XB",)})


def test_a_share_without_a_current_fails():
    print("XD is grouped but not measured")
    with pytest.raises(ValueError, match="no current for XD"):
        power.share_currents({"XA": 1e-6}, {"one": ("XA", "XD")})


def test_shares_that_add_up_pass():
    print("shares of 300 and 700 uA against 1 mA")
    assert power.check_sum(1e-3, {"a": 0.3e-3, "b": 0.7e-3}) == pytest.approx(1e-3)


@pytest.mark.parametrize("shares", [{"a": 0.3e-3, "b": 0.6e-3}, {"a": 0.3e-3, "b": 0.8e-3}])
def test_shares_that_do_not_add_up_fail(shares):
    print(f"shares adding to {sum(shares.values()) * 1e6:.0f} uA against 1 mA")
    with pytest.raises(ValueError, match="add up"):
        power.check_sum(1e-3, shares)


# Lock over the window

def restored(t, error):
    """REF every period from 100 ps and FB one period later plus error(time of the REF edge)."""
    rises = np.arange(100 * PS, t[-1] - 2 * PERIOD, PERIOD)
    late = rises + PERIOD + error(rises)
    ref = pulse_train(t, rises, rises + PERIOD / 2, high=VDD)
    fb = pulse_train(t, late, late + PERIOD / 2, high=VDD)
    return ref, fb


def test_lock_reads_a_long_line():
    print("FB 1 ps late on every edge")
    t = time_axis(30 * PERIOD, 0.5 * PS)
    ref, fb = restored(t, lambda rises: np.full_like(rises, 1 * PS))
    figures = power.lock_figures(t, ref, fb, VDD / 2, PERIOD, 10 * PERIOD, 26 * PERIOD, 3 * PS, 0.5 * PS)
    assert figures["mean"] == pytest.approx(1 * PS, abs=0.01 * PS)
    assert figures["drift"] == pytest.approx(0, abs=0.01 * PS)
    assert figures["count"] == 16


def test_lock_reads_a_short_line():
    print("FB 2 ps early on every edge")
    t = time_axis(30 * PERIOD, 0.5 * PS)
    ref, fb = restored(t, lambda rises: np.full_like(rises, -2 * PS))
    figures = power.lock_figures(t, ref, fb, VDD / 2, PERIOD, 10 * PERIOD, 26 * PERIOD, 3 * PS, 0.5 * PS)
    assert figures["low"] == pytest.approx(-2 * PS, abs=0.01 * PS)


def test_a_line_off_the_period_is_not_in_lock():
    print("FB 10 ps late")
    t = time_axis(30 * PERIOD, 0.5 * PS)
    ref, fb = restored(t, lambda rises: np.full_like(rises, 10 * PS))
    with pytest.raises(power.LockLost, match="beyond"):
        power.lock_figures(t, ref, fb, VDD / 2, PERIOD, 10 * PERIOD, 26 * PERIOD, 3 * PS, 0.5 * PS)


def test_a_drifting_line_is_not_in_lock():
    print("FB moving from -1 ps to +1 ps across the window")
    t = time_axis(30 * PERIOD, 0.5 * PS)
    ref, fb = restored(t, lambda rises: (rises - 18 * PERIOD) / (16 * PERIOD) * 2 * PS)
    with pytest.raises(power.LockLost, match="drifts by \\+2"):
        power.lock_figures(t, ref, fb, VDD / 2, PERIOD, 10 * PERIOD, 26 * PERIOD, 3 * PS, 0.5 * PS)


def test_a_line_without_feedback_is_not_in_lock():
    print("REF alone")
    t = time_axis(30 * PERIOD, 0.5 * PS)
    ref, _ = restored(t, lambda rises: np.zeros_like(rises))
    with pytest.raises(power.LockLost, match="FB edges"):
        power.lock_figures(t, ref, np.zeros_like(t), VDD / 2, PERIOD, 10 * PERIOD, 26 * PERIOD, 3 * PS, 0.5 * PS)


# The bench on a synthetic run

def synthetic_run(error=0.0, total=1e-3):
    """A run with CLKDIV, REF and FB, and a supply current split over the instances of pt_dll."""
    _, instances = power.split_supply((ROOT / "spice" / "pt_dll.sp").read_text(), "pt_dll", "pt_dll_power")
    t = time_axis(12.9e-9, 0.5 * PS)
    ref, fb = restored(t, lambda rises: np.full_like(rises, error))
    wave = {"time": t, "v(xdut.ref)": ref, "v(xdut.fb)": fb, "v(clkdiv)": clock(t, 130 * PS, 8 * PERIOD, high=VDD),
            "v(xdut.vctrl)": np.full_like(t, 0.54), "v(xdut.vreg)": np.full_like(t, 0.32)}
    each = square_current(t, 8 * PERIOD, 2 * total / len(instances), 0.0, 0.5)
    for instance in instances:
        wave[f"i(vs_{instance.lower()})"] = each
    wave["i(vdd)"] = -each * len(instances)
    return wave, instances


def test_bench_reads_a_locked_run():
    print("a run in lock drawing 1 mA on average")
    wave, instances = synthetic_run(error=-1.5 * PS)
    result = bench.evaluate(wave, VDD, PERIOD, instances)
    assert result["total"] == pytest.approx(1e-3, rel=1e-3)
    assert sum(result["shares"].values()) == pytest.approx(result["total"], rel=1e-6)
    assert result["shares"]["dividers"] == pytest.approx(5 * result["shares"]["bias"], rel=1e-6)
    assert result["lock"]["mean"] == pytest.approx(-1.5 * PS, abs=0.01 * PS)


def test_bench_fails_a_run_not_in_lock():
    print("a run whose FB comes 20 ps late")
    wave, instances = synthetic_run(error=20 * PS)
    with pytest.raises(power.LockLost):
        bench.evaluate(wave, VDD, PERIOD, instances)


def test_bench_fails_a_supply_that_does_not_add_up():
    print("the supply draws more than its blocks")
    wave, instances = synthetic_run()
    wave["i(vdd)"] = 1.01 * wave["i(vdd)"]
    with pytest.raises(ValueError, match="add up"):
        bench.evaluate(wave, VDD, PERIOD, instances)


def test_bench_fails_a_missing_vector():
    print("a run without the pump's current")
    wave, instances = synthetic_run()
    del wave["i(vs_xcp)"]
    with pytest.raises(ValueError, match="i\\(vs_xcp\\)"):
        bench.evaluate(wave, VDD, PERIOD, instances)


def test_lane_levels_follow_the_decoder():
    print("codes 0, 20 and 127")
    zero = bench.lane_levels(0)
    assert (zero["even0"], zero["odd0"], sum(zero[f"weight{k}"] for k in range(16))) == (1, 1, 0)
    twenty = bench.lane_levels(20)
    assert (twenty["even1"], twenty["odd0"], sum(twenty[f"weight{k}"] for k in range(16))) == (1, 1, 12)
    last = bench.lane_levels(127)
    assert (last["even0"], last["odd3"], sum(last[f"weight{k}"] for k in range(16))) == (1, 1, 1)


# Logic power from OpenSTA

def test_power_report_total():
    print("the OpenSTA report of the synthesised pt_ctrl")
    figures = power.read_power((CASES / "power_sta.log").read_text())
    assert figures["total"] == pytest.approx(1.1899e-4)
    assert figures["internal"] == pytest.approx(1.1540e-4)
    assert figures["leakage"] == pytest.approx(1.4574e-7)


def test_garbled_power_report_fails():
    print("a letter inside a number of the Total row")
    with pytest.raises(ValueError, match="unreadable"):
        power.read_power((CASES / "power_sta_garbled.log").read_text())


def test_power_report_without_total_fails():
    print("the report cut before its Total row")
    text = (CASES / "power_sta.log").read_text().split("Total   ")[0]
    with pytest.raises(ValueError, match="no Total row"):
        power.read_power(text)


def test_power_report_that_does_not_add_up_fails():
    print("a Total of twice its parts")
    text = (CASES / "power_sta.log").read_text().replace("1.1899e-04 100.0%", "2.3798e-04 100.0%")
    with pytest.raises(ValueError, match="does not add up"):
        power.read_power(text)


def test_annotation_counts():
    print("every pin annotated from the VCD")
    assert power.read_annotation((CASES / "power_sta.log").read_text()) == (3939, 0)


def test_missing_annotation_fails():
    print("a report without the annotation")
    text = "\n".join(line for line in (CASES / "power_sta.log").read_text().splitlines()
                     if not line.startswith(("vcd", "unannotated")))
    with pytest.raises(ValueError, match="unannotated"):
        power.read_annotation(text)


def test_activity_log_of_a_locked_run():
    print("lock in band 1, two sweeps to code 64")
    run = power.read_activity_log((CASES / "power_activity.log").read_text(), 1)
    assert run["lock_cycle"] == 160
    assert run["icp"] == 3
    assert run["cycles"] == 2110
    assert run["crossing"] == 64
    assert run["sweep_cycles"] == [1615, 1854]


def test_activity_log_in_another_band_fails():
    print("the analog run locked in band 2")
    with pytest.raises(ValueError, match="band 1, the analog run in band 2"):
        power.read_activity_log((CASES / "power_activity.log").read_text(), 2)


def test_activity_log_of_a_stopped_run_fails():
    print("the second sweep did not finish")
    with pytest.raises(ValueError, match="sweep 2 did not finish"):
        power.read_activity_log((CASES / "power_activity_stopped.log").read_text(), 1)


def test_empty_activity_log_fails():
    print("nothing printed")
    with pytest.raises(ValueError, match="no lock, end, done"):
        power.read_activity_log("", 1)


def test_cell_count():
    print("yosys stat in both formats")
    assert power.read_cell_count("      978  156.822 cells\n") == 978
    assert power.read_cell_count("   Number of cells:                978\n") == 978
    with pytest.raises(ValueError):
        power.read_cell_count("no count here\n")


# Guess of the operating point from the start run

NODES = """* Intermediate Transient Solution
* Circuit: * parade-tap power at lock
* Recorded at simulation time: 7.3e-10
.ic v(vdd) = 0.7
.ic v(xdut.vctrl) = 0.5389
.ic v(xdut.xcp.vbnc) = 0.3312
.ic v(xdut.xdiv.q1#internal) = 0.1
"""


def test_start_voltages_leave_out_the_held_and_internal_nodes():
    print("a wrnodev file with a node outside pt_dll, a held node and an internal node")
    found = bench.node_voltages(NODES, {"xdut.vctrl"})
    assert found == {"xdut.xcp.vbnc": pytest.approx(0.3312)}


@pytest.mark.parametrize("text", ["", "* nothing but comments\n", ".ic v(xdut.vreg) = garbled\n", ".ic v(vdd) = 0.7\n"])
def test_start_run_without_voltages_fails(text):
    print("a wrnodev file with no usable line")
    with pytest.raises(bench.spice.SimulationError):
        bench.node_voltages(text)


def test_start_lines_set_every_node():
    print("a state as .ic lines, six nodes a line")
    guess = {f"xdut.n{k}": 0.1 * k for k in range(8)}
    lines = bench.start_lines(guess)
    assert [line.split()[0] for line in lines] == [".ic", ".ic"]
    assert "v(xdut.n7)=0.7" in lines[1]

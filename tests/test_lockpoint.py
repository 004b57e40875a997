"""Lock point tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from parade_tap import lockpoint
from waves import PS, pulse_train, time_axis

VDD = 0.7
CASES = Path(__file__).resolve().parent / "cases"

STAND_IN_S = 7.0
STAND_IN_VGS = 0.24
LEVELS = {"vrefsr": 0.52, "vreflo": 0.23, "vrefhi": 0.66}


def restored(delay, period=400 * PS, first=100 * PS, stop=3000 * PS, lost_after=None):
    """REF and FB pulse trains, FB one delay after each REF edge, optionally losing FB edges after a time."""
    t = time_axis(stop, 0.5 * PS)
    rises = np.arange(first, stop - period, period)
    arrivals = rises + delay
    if lost_after is not None:
        arrivals = arrivals[(rises < lost_after) | (np.arange(rises.size) % 2 == 1)]
    ref = pulse_train(t, rises, rises + period / 2, high=VDD)
    fb = pulse_train(t, arrivals, arrivals + period / 2, high=VDD)
    return t, ref, fb


class StandIn:
    """Line with D = D0 exp(-S (VCTRL - 0.5)) by band and VREG = VCTRL - 0.24 V."""

    def __init__(self, d0):
        self.d0 = d0

    def point(self, env, band, vctrl, f_clock, run_dir):
        delay = self.delay(band, vctrl)
        return (None if delay > 1.2 / f_clock else delay), vctrl - STAND_IN_VGS

    def delay(self, band, vctrl):
        return self.d0[band] * math.exp(-STAND_IN_S * (vctrl - 0.5))

    def vctrl(self, band, delay):
        return 0.5 + math.log(self.d0[band] / delay) / STAND_IN_S


@pytest.fixture
def env(monkeypatch, tmp_path):
    print("using a stand-in line")
    netlist = tmp_path / "netlist.sp"
    netlist.write_text("".join(f".subckt {name} a b\n.ends\n" for name in lockpoint.CELLS))
    monkeypatch.setattr(lockpoint, "thresholds", lambda env, run_dir: dict(LEVELS))
    monkeypatch.setattr(lockpoint, "_runs", {})
    monkeypatch.setattr(lockpoint, "_states", {})
    return {"header": "header.sp", "netlist": str(netlist), "vdd": VDD}


def use(monkeypatch, d0):
    line = StandIn([d * PS for d in d0])
    monkeypatch.setattr(lockpoint, "line_point", line.point)
    return line


def test_restored_delay_known_answer():
    print("REF to FB delay of 310 ps")
    t, ref, fb = restored(310 * PS)
    delays = lockpoint.restored_delays(t, ref, fb, VDD, 1e-9)
    assert delays.size >= 3
    assert delays == pytest.approx(310 * PS, abs=0.05 * PS)


def test_restored_delay_starts_at_start():
    t, ref, fb = restored(150 * PS)
    assert lockpoint.restored_delays(t, ref, fb, VDD, 0).size == 7
    assert lockpoint.restored_delays(t, ref, fb, VDD, 1.5e-9).size == 3


def test_swapped_ref_and_fb_fail():
    print("FB passed as REF")
    t, ref, fb = restored(310 * PS)
    with pytest.raises(ValueError):
        lockpoint.restored_delays(t, fb, ref, VDD, 1e-9)


def test_lost_edge_reads_as_no_arrival():
    print("FB loses every other edge after 1.2 ns")
    t, ref, fb = restored(200 * PS, lost_after=1.2e-9)
    with pytest.raises(lockpoint.LostEdge):
        lockpoint.restored_delays(t, ref, fb, VDD, 1e-9)
    wave = {"time": t, "v(ref)": ref, "v(fb)": fb, "v(vreg)": np.full(t.size, 0.3)}
    assert lockpoint.reading(wave, VDD, 1e-9) == (None, pytest.approx(0.3))


def test_reading_takes_last_delay_and_mean_vreg():
    t, ref, fb = restored(330 * PS)
    vreg = np.where(t < 1e-9, 0.4, 0.31)
    delay, level = lockpoint.reading({"time": t, "v(ref)": ref, "v(fb)": fb, "v(vreg)": vreg}, VDD, 1e-9)
    assert delay == pytest.approx(330 * PS, abs=0.05 * PS)
    assert level == pytest.approx(0.31)


def test_reading_without_arrival_is_none():
    t, ref, _ = restored(330 * PS)
    wave = {"time": t, "v(ref)": ref, "v(fb)": np.zeros_like(t), "v(vreg)": np.full(t.size, 0.3)}
    assert lockpoint.reading(wave, VDD, 1e-9)[0] is None


def test_missing_or_garbled_waveform_fails():
    print("waveform without FB, and with a NaN")
    t, ref, fb = restored(330 * PS)
    with pytest.raises(ValueError):
        lockpoint.reading({"time": t, "v(ref)": ref, "v(vreg)": np.zeros_like(t)}, VDD, 1e-9)
    fb[100] = math.nan
    with pytest.raises(ValueError):
        lockpoint.reading({"time": t, "v(ref)": ref, "v(fb)": fb, "v(vreg)": np.zeros_like(t)}, VDD, 1e-9)
    with pytest.raises(ValueError):
        lockpoint.reading({"time": t, "v(ref)": ref, "v(fb)": fb, "v(vreg)": np.zeros_like(t)}, VDD, 5e-9)


def test_secant_hits_an_exponential_curve():
    print("one secant step inside a bracket of an exponential curve")
    line = StandIn([250 * PS, 380 * PS])
    period = 300 * PS
    points = [(v, line.delay(1, v)) for v in (0.5, 0.6)]
    assert lockpoint.next_vctrl(points, period, 0.66) == pytest.approx(line.vctrl(1, period), abs=1e-9)


def test_secant_steps_up_from_a_long_line():
    period = 300 * PS
    assert lockpoint.next_vctrl([(0.5, None)], period, 0.66) == pytest.approx(0.55)
    first = lockpoint.next_vctrl([(0.5, 400 * PS)], period, 0.66)
    assert first == pytest.approx(0.5 + math.log(4 / 3) / lockpoint.FIRST_SLOPE)
    assert lockpoint.next_vctrl([(0.5, 400 * PS)], period, 0.52) == pytest.approx(0.52)


def test_step_takes_the_slope_of_the_band_at_another_clock(env):
    print("band 1 read at 3.2 GHz with d ln D / dVCTRL of 9 /V, searched at 2.4 GHz")
    period = 1 / 2.4e9
    for vctrl in (0.50, 0.52):
        key = lockpoint.run_key(env, 1, vctrl, 3.2e9)
        lockpoint._runs[key] = (400 * PS * math.exp(-9 * (vctrl - 0.5)), vctrl - STAND_IN_VGS)
    lockpoint._runs[lockpoint.run_key(env, 2, 0.5, 3.2e9)] = (500 * PS, 0.26)
    lockpoint._runs[("ladder", env["header"], env["netlist"], VDD)] = dict(LEVELS)
    assert lockpoint.band_slope(env, 1, 2.4e9, period) == pytest.approx(9)
    assert lockpoint.band_slope(env, 1, 3.2e9, period) is None
    assert lockpoint.band_slope(env, 2, 2.4e9, period) is None
    step = lockpoint.next_vctrl([(0.5, 400 * PS)], 300 * PS, 0.66, slope=9)
    assert step == pytest.approx(0.5 + math.log(4 / 3) / 9)


def test_secant_falls_back_to_the_bracket():
    print("closest delays nearly flat, so their secant would leave the bracket")
    period = 300 * PS
    points = [(0.5, 400 * PS), (0.6, 250 * PS), (0.7, 240 * PS)]
    inside = 0.5 + math.log(4 / 3) * 0.1 / math.log(400 / 250)
    assert lockpoint.next_vctrl(points, period, 0.76) == pytest.approx(inside)
    assert lockpoint.next_vctrl(points[::-1], period, 0.76) == pytest.approx(inside)


def test_lock_point_takes_first_band_at_or_above_vrefsr(env, tmp_path, monkeypatch):
    print("3.2 GHz: band 0 locks below VREFSR, band 1 above it")
    line = use(monkeypatch, [250, 380, 520, 700])
    period = 1 / 3.2e9
    point = lockpoint.lock_point(env, 3.2e9, tmp_path)
    assert point["band"] == 1
    assert point["vctrl"] == pytest.approx(line.vctrl(1, period), abs=0.2e-3)
    assert point["delay_s"] == pytest.approx(period, abs=lockpoint.TOLERANCE)
    assert point["vreg"] == pytest.approx(point["vctrl"] - STAND_IN_VGS)
    assert (point["vrefsr"], point["vreflo"]) == (LEVELS["vrefsr"], LEVELS["vreflo"])


def test_lock_point_band_follows_frequency(env, tmp_path, monkeypatch):
    use(monkeypatch, [250, 380, 520, 700])
    assert lockpoint.lock_point(env, 5.0e9, tmp_path)["band"] == 0
    assert lockpoint.lock_point(env, 4.0e9, tmp_path)["band"] == 1
    assert lockpoint.lock_point(env, 2.3e9, tmp_path)["band"] == 2
    assert lockpoint.lock_point(env, 2.0e9, tmp_path)["band"] == 3


def test_lock_point_fails_when_every_band_is_rejected(env, tmp_path, monkeypatch):
    print("a line too fast for the input in every band")
    use(monkeypatch, [100, 110, 120, 130])
    with pytest.raises(lockpoint.LockError):
        lockpoint.lock_point(env, 2.4e9, tmp_path)


def test_lowest_lock_at_vrefsr(env, tmp_path, monkeypatch):
    print("lowest lock where band 1 meets VREFSR, band 2 slower than the range there")
    line = use(monkeypatch, [250, 380, 520, 700])
    lowest = lockpoint.lowest_lock(env, 3.2e9, tmp_path)
    delay = line.delay(1, LEVELS["vrefsr"])
    assert lowest["band"] == 1
    assert lowest["flag"] == "railsr"
    assert lowest["vctrl"] == pytest.approx(LEVELS["vrefsr"])
    assert lowest["vreg"] == pytest.approx(LEVELS["vrefsr"] - STAND_IN_VGS)
    assert lowest["delay_s"] == pytest.approx(delay)
    assert lowest["f_lock_hz"] == pytest.approx(1 / delay)


def test_lowest_lock_of_a_band_slower_than_range_at_vrefsr(env, tmp_path, monkeypatch):
    print("band 0 slower than 2.4 GHz at VREFSR, so it serves the whole range and locks 2.4 GHz higher up")
    line = use(monkeypatch, [560, 700, 900, 1200])
    lowest = lockpoint.lowest_lock(env, 3.2e9, tmp_path)
    assert (lowest["band"], lowest["flag"]) == (0, "range_low")
    assert lowest["f_lock_hz"] == pytest.approx(2.4e9)
    assert lowest["vctrl"] == pytest.approx(line.vctrl(0, 1 / 2.4e9), abs=0.2e-3)
    assert lowest["vreg"] == pytest.approx(lowest["vctrl"] - STAND_IN_VGS)


def test_lowest_lock_reaches_band_3(env, tmp_path, monkeypatch):
    print("band 2 at VREFSR inside the range, so band 3 is reached at 2.4 GHz and locks lower")
    line = use(monkeypatch, [250, 300, 360, 430])
    lowest = lockpoint.lowest_lock(env, 3.2e9, tmp_path)
    assert lowest["band"] == 3
    assert lowest["flag"] == "range_low"
    assert lowest["f_lock_hz"] == pytest.approx(2.4e9)
    assert lowest["vctrl"] == pytest.approx(line.vctrl(3, 1 / 2.4e9), abs=0.2e-3)
    assert lowest["vreg"] < LEVELS["vrefsr"] - STAND_IN_VGS


def test_lowest_lock_band_3_just_slower_than_range_at_vreflo(env, tmp_path, monkeypatch):
    print("band 3 at VREFLO a few ps longer than the longest period")
    line = use(monkeypatch, [250, 300, 360, 340])
    lowest = lockpoint.lowest_lock(env, 3.2e9, tmp_path)
    assert (lowest["band"], lowest["flag"]) == (3, "range_low")
    assert lowest["vctrl"] == pytest.approx(line.vctrl(3, 1 / 2.4e9), abs=0.2e-3)
    assert lowest["vreg"] > LEVELS["vreflo"]


def test_lowest_lock_band_3_at_vreflo(env, tmp_path, monkeypatch):
    print("band 3 fast enough at VREFLO for the range")
    use(monkeypatch, [250, 300, 360, 320])
    lowest = lockpoint.lowest_lock(env, 3.2e9, tmp_path)
    assert lowest["band"] == 3
    assert lowest["flag"] == "raillo"
    assert lowest["vreg"] == pytest.approx(LEVELS["vreflo"], abs=lockpoint.VREG_TOLERANCE)


def test_input_range_and_flags_come_from_the_tables():
    assert lockpoint.input_range() == (pytest.approx(2.4e9), pytest.approx(3.2e9))
    assert lockpoint.search_flags() == ["railsr", "railsr", "railsr", "raillo"]
    with pytest.raises(ValueError):
        lockpoint.search_flags(CASES / "control_bad_flag.toml")


def test_netlist_without_a_cell_fails():
    with pytest.raises(ValueError, match="pt_ladder"):
        lockpoint.check_cells(".subckt pt_stage a b\n.ends\n")


def test_run_retries_only_a_failed_operating_point(monkeypatch, tmp_path):
    print("first options give no operating point, the second converge")
    tried = []

    def run(deck, folder, name, minutes):
        tried.append(deck)
        if len(tried) == 1:
            raise lockpoint.spice.SimulationError(f"{name}: Error: Transient op failed, timestep too small")
        return "log"

    monkeypatch.setattr(lockpoint.spice, "run", run)
    assert lockpoint.run_converged(lambda options: options, tmp_path, "deck", 1) == "log"
    assert tried == list(lockpoint.SOLVER_OPTIONS[:2])


def test_run_gives_up_after_the_last_options_or_on_another_error(monkeypatch, tmp_path):
    def no_point(deck, folder, name, minutes):
        raise lockpoint.spice.SimulationError(f"{name}: Error: Transient op failed, timestep too small")

    def aborted(deck, folder, name, minutes):
        raise lockpoint.spice.SimulationError(f"{name}: timestep too small at 2 ns")

    for failing in (no_point, aborted):
        monkeypatch.setattr(lockpoint.spice, "run", failing)
        with pytest.raises(lockpoint.spice.SimulationError):
            lockpoint.run_converged(lambda options: options, tmp_path, "deck", 1)


# Short search

def test_band_is_confirmed_below_a_prediction_that_overshoots(env, tmp_path, monkeypatch):
    print("bands twice as slow as their neighbours: band 0 points to band 2, band 1 is accepted")
    line = use(monkeypatch, [250, 500, 1000, 2000])
    period = 1 / 2.4e9
    assert lockpoint.predicted_band(line.delay(0, LEVELS["vrefsr"]), period) == 2
    point, rejected = lockpoint.search_lock_point(env, 2.4e9, tmp_path)
    assert point["band"] == 1
    assert point["vctrl"] == pytest.approx(line.vctrl(1, period), abs=0.2e-3)
    assert rejected["band"] == 0
    assert rejected["delay_s"] == pytest.approx(line.delay(0, LEVELS["vrefsr"]))
    assert rejected["delay_s"] < period


def test_band_is_confirmed_above_a_prediction_that_falls_short(env, tmp_path, monkeypatch):
    print("bands 10 % apart: band 0 points to band 2, band 3 is accepted at VREFLO")
    line = use(monkeypatch, [300, 330, 365, 400])
    period = 1 / 2.4e9
    assert lockpoint.predicted_band(line.delay(0, LEVELS["vrefsr"]), period) == 2
    point, rejected = lockpoint.search_lock_point(env, 2.4e9, tmp_path)
    assert point["band"] == 3
    assert point["vctrl"] == pytest.approx(line.vctrl(3, period), abs=0.2e-3)
    assert point["delay_s"] == pytest.approx(period, abs=lockpoint.TOLERANCE)
    assert (rejected["band"], rejected["vctrl"]) == (2, LEVELS["vrefsr"])
    assert rejected["delay_s"] < period


def test_band_below_the_lock_is_read_and_rejected(env, tmp_path, monkeypatch):
    print("band 1 just 2 ps short of the period at VREFSR, band 2 accepted")
    period = 1 / 2.4e9
    d1 = (period - 2 * PS) * math.exp(STAND_IN_S * (LEVELS["vrefsr"] - 0.5)) / PS
    line = use(monkeypatch, [d1 / 1.5, d1, d1 * 1.45, d1 * 2])
    point, rejected = lockpoint.search_lock_point(env, 2.4e9, tmp_path)
    assert point["band"] == 2
    assert point["vctrl"] == pytest.approx(line.vctrl(2, period), abs=0.2e-3)
    assert rejected["band"] == 1
    assert rejected["delay_s"] == pytest.approx(period - 2 * PS)


def test_bands_out_of_order_fail(env, tmp_path, monkeypatch):
    print("band 1 slower than band 2 at VREFSR")
    use(monkeypatch, [250, 330, 300, 700])
    with pytest.raises(lockpoint.LockError, match="out of order"):
        lockpoint.lock_point(env, 2.4e9, tmp_path)


def test_curve_that_never_reaches_the_period_fails(env, tmp_path, monkeypatch):
    print("band 0 still longer than the period at RAILHI")
    use(monkeypatch, [2000, 2500, 3000, 3500])
    with pytest.raises(lockpoint.LockError, match="RAILHI"):
        lockpoint.lock_point(env, 2.4e9, tmp_path)


@pytest.mark.parametrize("f_in", [2.4e9, 2.8e9, 3.2e9, 4.0e9, 5.0e9])
def test_lock_point_runs_stay_few(env, tmp_path, monkeypatch, f_in):
    print(f"run count of the lock point at {f_in / 1e9:g} GHz")
    line = use(monkeypatch, [250, 380, 520, 700])
    point = lockpoint.lock_point(env, f_in, tmp_path)
    assert point["vctrl"] == pytest.approx(line.vctrl(point["band"], 1 / f_in), abs=0.2e-3)
    assert lockpoint.runs_made() <= 5


def test_lowest_lock_reuses_the_lock_point(env, tmp_path, monkeypatch):
    print("band 3 locks 2.4 GHz at the lock point, so the lowest lock adds no run there")
    use(monkeypatch, [250, 300, 360, 430])
    point = lockpoint.lock_point(env, 2.4e9, tmp_path)
    band_3 = [key for key in lockpoint._runs if key[0] == "line" and key[4] == 3]
    lowest = lockpoint.lowest_lock(env, 2.4e9, tmp_path)
    assert (lowest["band"], lowest["vctrl"]) == (3, point["vctrl"])
    assert [key for key in lockpoint._runs if key[0] == "line" and key[4] == 3] == band_3


def test_lowest_lock_stops_at_its_floor(env, tmp_path, monkeypatch):
    print("band 2 locks 2.4 GHz above the VREG of band 1 at VREFSR, so its search stops after a run")
    line = use(monkeypatch, [250, 380, 520, 700])
    lockpoint.lock_point(env, 3.2e9, tmp_path)
    before = lockpoint.runs_made()
    lowest = lockpoint.lowest_lock(env, 3.2e9, tmp_path)
    assert (lowest["band"], lowest["flag"]) == (1, "railsr")
    assert lowest["delay_s"] == pytest.approx(line.delay(1, LEVELS["vrefsr"]))
    assert lockpoint.runs_made() - before <= 2
    assert lockpoint.run_key(env, 2, LEVELS["vrefsr"], 2.4e9) not in lockpoint._runs
    band_2 = [key for key in lockpoint._runs if key[0] == "line" and key[4] == 2]
    assert all(line.delay(2, key[5]) > 1 / 2.4e9 for key in band_2)


def test_lowest_lock_skips_bands_under_a_fast_band(env, tmp_path, monkeypatch):
    print("band 2 faster than the range at VREFSR at the input, so band 1 is never run")
    use(monkeypatch, [100, 140, 190, 700])
    assert lockpoint.lock_point(env, 2.4e9, tmp_path)["band"] == 3
    lowest = lockpoint.lowest_lock(env, 2.4e9, tmp_path)
    assert (lowest["band"], lowest["flag"]) == (3, "range_low")
    assert not [key for key in lockpoint._runs if key[0] == "line" and key[4] == 1]


def test_runs_without_a_delay_at_two_clocks_are_listed(env):
    print("band 3 beyond the run at one VCTRL and two clocks")
    for f_clock in (2.4e9, 3.2e9):
        lockpoint._runs[lockpoint.run_key(env, 3, 0.4, f_clock)] = (None, 0.24)
    lockpoint._runs[lockpoint.run_key(env, 3, 0.45, 3.2e9)] = (300 * PS, 0.28)
    assert [run[1] for run in lockpoint.band_runs(env, 3)] == [None, None, 300 * PS]
    assert lockpoint.band_runs(env, 3, 2.4e9) == [(0.4, None, 0.24, 2.4e9)]
    assert lockpoint.other_clocks(env, 3, 2.4e9) == [[(0.4, None), (0.45, 300 * PS)]]


# Operating point and bounds

OP_LOG = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
cksrc                                        0
vctrl                                  0.51333
xcore.n8                              0.436012
vreg                                  0.417429
vctrl#branch                      -5.19117e-11


No. of Data Rows : 574
"""


def fake_line_run(delay, decks, refuse_nodeset=False):
    """An ngspice stand-in that writes REF and FB one delay apart and prints the operating point of OP_LOG."""

    def run(deck, folder, name, minutes):
        decks.append(deck)
        if refuse_nodeset and ".nodeset" in deck:
            raise lockpoint.spice.SimulationError(f"{name}: Error: Transient op failed")
        t, ref, fb = restored(delay, period=1 / 2.4e9, stop=2.2e-9)
        data = next(line.split()[1] for line in deck.splitlines() if line.startswith("wrdata"))
        columns = np.column_stack([t, ref, fb, np.full(t.size, 0.31)])
        np.savetxt(Path(folder) / data, columns, header="time v(ref) v(fb) v(vreg)", comments="")
        return OP_LOG + lockpoint.spice.MARKER

    return run


def test_operating_point_is_read_from_the_log():
    print("node voltages of the initial solution, without the sources' own nodes and branches")
    assert lockpoint.operating_point(OP_LOG) == {"xcore.n8": 0.436012, "vreg": 0.417429}
    assert lockpoint.operating_point("No. of Data Rows : 574\n") == {}


def test_line_run_starts_from_the_nearest_earlier_operating_point(env, tmp_path, monkeypatch):
    print("the second run of the process carries the first run's operating point as its nodeset")
    monkeypatch.setattr(lockpoint, "_states", {})
    decks = []
    monkeypatch.setattr(lockpoint.spice, "run", fake_line_run(330 * PS, decks))
    assert lockpoint.line_point(env, 1, 0.50, 2.4e9, tmp_path)[0] == pytest.approx(330 * PS, abs=0.05 * PS)
    lockpoint.line_point(env, 2, 0.52, 2.4e9, tmp_path)
    assert ".nodeset" not in decks[0] and "noopiter" in decks[0]
    assert ".nodeset v(vreg)=0.417429" in decks[1] and "noopiter" not in decks[1]
    assert ".nodeset v(vctrl)" not in decks[1]
    other = dict(env, netlist="other.sp")
    assert lockpoint.nearest_state(other, 1, 0.50, 2.4e9) is None

    # A run 100 mV away starts from zero with the default solver options
    lockpoint.line_point(env, 3, 0.62, 2.4e9, tmp_path)
    assert ".nodeset" not in decks[2] and "noopiter" not in decks[2]
    assert lockpoint.nearest_state(env, 3, 0.57, 2.4e9) is lockpoint._states[lockpoint.run_key(env, 3, 0.62, 2.4e9)]


def test_line_run_without_the_earlier_point_when_it_fails(env, tmp_path, monkeypatch):
    print("a run that finds no operating point from the nodeset runs again from zero")
    monkeypatch.setattr(lockpoint, "_states", {})
    decks = []
    monkeypatch.setattr(lockpoint.spice, "run", fake_line_run(330 * PS, decks, refuse_nodeset=True))
    lockpoint.line_point(env, 1, 0.50, 2.4e9, tmp_path)
    delay, _ = lockpoint.line_point(env, 1, 0.51, 2.4e9, tmp_path)
    assert delay == pytest.approx(330 * PS, abs=0.05 * PS)
    assert [".nodeset" in deck for deck in decks] == [False, True, False]


def test_line_run_failing_in_its_transient_is_not_repeated(env, tmp_path, monkeypatch):
    print("a transient that aborts after its operating point fails at once")
    tried = []

    def aborted(deck, folder, name, minutes):
        tried.append(deck)
        raise lockpoint.spice.SimulationError(f"{name}: simulation aborted at 1.2 ns")

    monkeypatch.setattr(lockpoint.spice, "run", aborted)
    with pytest.raises(lockpoint.spice.SimulationError):
        lockpoint.line_point(env, 1, 0.50, 2.4e9, tmp_path)
    assert len(tried) == 1


def test_run_longer_above_vreflo_stands_for_the_threshold(env, tmp_path, monkeypatch):
    print("band 3 at VREG 20 mV above VREFLO already longer than the period, so VREFLO is not searched")
    f_clock = 2.4e9

    def no_run(*args):
        raise AssertionError("a line run was made")

    monkeypatch.setattr(lockpoint, "line_point", no_run)
    lockpoint._runs[lockpoint.run_key(env, 3, 0.47, f_clock)] = (480 * PS, LEVELS["vreflo"] + 0.02)
    lockpoint._runs[lockpoint.run_key(env, 3, 0.45, f_clock)] = (None, LEVELS["vreflo"] + 0.01)
    found = lockpoint.band_vctrl_at_vreg(env, 3, LEVELS["vreflo"], 0.40, f_clock, (f_clock, f_clock), tmp_path)
    assert found == (0.45, None, LEVELS["vreflo"] + 0.01, f_clock)

    # Within the VREG window, or shorter than the period, a run bounds nothing
    lockpoint._runs.clear()
    lockpoint._runs[lockpoint.run_key(env, 3, 0.47, f_clock)] = (480 * PS, LEVELS["vreflo"] + 0.001)
    lockpoint._runs[lockpoint.run_key(env, 3, 0.50, f_clock)] = (400 * PS, LEVELS["vreflo"] + 0.02)
    assert lockpoint.longer_above(env, 3, LEVELS["vreflo"], f_clock) is None


def test_lowest_lock_of_a_slow_band_reads_its_threshold_without_a_bound(env, tmp_path, monkeypatch):
    print("band 0 beyond the run at VREFSR at 3.2 GHz; its 2.4 GHz lock lands just short, so VREFSR is read too")
    line = use(monkeypatch, [560, 700, 900, 1200])
    lockpoint.lock_point(env, 3.2e9, tmp_path)
    lowest = lockpoint.lowest_lock(env, 3.2e9, tmp_path)
    assert (lowest["band"], lowest["flag"]) == (0, "range_low")
    assert lowest["vctrl"] == pytest.approx(line.vctrl(0, 1 / 2.4e9), abs=0.2e-3)
    assert lockpoint.run_key(env, 0, LEVELS["vrefsr"], 2.4e9) in lockpoint._runs


def test_run_longer_at_or_above_the_threshold_bounds_it(env):
    print("a run 10 mV above VREFSR and 20 ps longer than the period bounds the band at VREFSR")
    f_clock = 2.4e9
    lockpoint._runs[lockpoint.run_key(env, 2, 0.53, f_clock)] = (1 / f_clock + 20 * PS, 0.30)
    lockpoint._runs[lockpoint.run_key(env, 2, 0.55, f_clock)] = (1 / f_clock - 20 * PS, 0.32)
    assert lockpoint.longer_at_or_above(env, 2, LEVELS["vrefsr"], f_clock)
    assert not lockpoint.longer_at_or_above(env, 2, 0.54, f_clock)
    assert not lockpoint.longer_at_or_above(env, 2, LEVELS["vrefsr"], 3.2e9)

"""Spacing run tests"""

import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

from parade_tap import spacing, spice
from waves import PS, clock, pulse_train, time_axis

CASES = Path(__file__).resolve().parent / "cases"
BENCH = importlib.util.spec_from_file_location("spacing_bench", Path(__file__).resolve().parents[1] / "benches" / "spacing.py")
bench = importlib.util.module_from_spec(BENCH)
BENCH.loader.exec_module(bench)
PERIOD = 1 / 2.4e9
SEEDED = {"top", "kid"}


def cells():
    return spacing.parse_cells((CASES / "spacing_cells.sp").read_text())


def taps(t, offsets, first=50 * PS, cycles=3):
    """Eight tap pairs spaced T/8 apart, tap k moved by offsets[k]."""
    pairs = []
    for k in range(8):
        rises = first + k * PERIOD / 8 + offsets[k] + PERIOD * np.arange(cycles)
        true = pulse_train(t, rises, rises + PERIOD / 2, low=0.0, high=0.3)
        pairs.append((true, 0.3 - true))
    return pairs


def point(vctrl, charge, skew, shift):
    return {"vctrl": vctrl, "charge": charge, "skew": skew, "spacing": np.full(8, shift)}


# Netlist

def test_cells_lift_nested_and_join_continuations():
    print("parse the test cells")
    found = cells()
    assert set(found) == {"top", "kid", "fixed"}
    assert found["top"].ports == ["A", "B", "VDD", "VSS"]
    assert not any(line.lower().startswith("nk") for line in found["top"].lines)
    assert any("nfin=1" in line and line.startswith("Nb") for line in found["top"].lines)
    assert all("$" not in line for line in found["top"].lines)


def test_cells_reject_unbalanced():
    print("reject a .subckt without .ends and an .ends alone")
    with pytest.raises(ValueError):
        spacing.parse_cells(".subckt open A\nNa A A 0 0 nmos_slvt nfin=1\n")
    with pytest.raises(ValueError):
        spacing.parse_cells(".ends lonely\n")
    with pytest.raises(ValueError):
        spacing.device_fins("Nx a b c d nmos_slvt l=20n")


def test_devices_follow_seeded_cells_only():
    print("list the devices under top")
    devices = spacing.devices_under(cells(), "top", "xtop", SEEDED)
    assert [(path, fins) for path, cell, device, fins in devices] == [
        ("xtop.na", 4), ("xtop.nb", 1), ("xtop.xkid.nk", 2)]


def test_offsets_have_the_fin_sigma():
    print("draw 4000 four-fin devices")
    devices = [(f"x.n{k}", "pt_stage", "nn1", 4) for k in range(4000)]
    values = np.array(list(spacing.draw_offsets(devices, 1).values()))
    assert np.std(values) == pytest.approx(0.010, rel=0.05)
    assert abs(np.mean(values)) < 0.001
    assert spacing.draw_offsets(devices, 1) == spacing.draw_offsets(devices, 1)
    assert spacing.draw_offsets(devices, 1) != spacing.draw_offsets(devices, 2)


def test_offsets_keep_their_values_by_group():
    print("seed the keepers alone")
    devices = [("x.nn1", "pt_stage", "nn1", 6), ("x.nk1", "pt_stage", "nk1", 2), ("y.ntail", "pt_restore", "ntail", 2)]
    every = spacing.draw_offsets(devices, 7)
    keepers = spacing.draw_offsets(devices, 7, ("keeper",))
    assert keepers == {"x.nn1": 0.0, "x.nk1": every["x.nk1"], "y.ntail": 0.0}
    assert every["x.nk1"] != 0.0
    with pytest.raises(ValueError):
        spacing.draw_offsets(devices, 7, ("nokit",))


def test_groups_of_devices():
    print("classify devices")
    assert spacing.group_of("pt_stage", "nn1") == "stage"
    assert spacing.group_of("pt_stage", "ns0p") == "band_switch"
    assert spacing.group_of("pt_pfd_flop", "nf1") == "pfd"
    assert spacing.group_of("pt_cp", "nsb1") == "pump"
    with pytest.raises(ValueError):
        spacing.group_of("pt_interp", "npu0")


def test_seeded_copy_renames_and_offsets():
    print("write a seeded copy of top")
    found = cells()
    offsets = {"xtop.na": 0.0125, "xtop.xkid.nk": -0.003}
    out = []
    name = spacing.seeded_copy(found, "top", "xtop", offsets, SEEDED, out)
    text = "\n".join(out)
    assert name == "top_xtop"
    assert ".subckt kid_xtop_xkid P Q VDD VSS" in text
    assert "Xkid A B VDD VSS kid_xtop_xkid" in text
    assert "Xfixed A B fixed" in text
    assert "nfin=4 delvtrand=0.012500" in text
    assert "nfin=2 delvtrand=-0.003000" in text
    assert "nfin=1 delvtrand=0.000000" in text


def test_element_lines_in_asked_order():
    print("pick the rail filter out of its cell")
    found = spacing.parse_cells((CASES / "spacing_rail_filter.sp").read_text())
    lines = spacing.element_lines(found, "dll", ("crailsr", "rrailhi", "rrailsr"))
    assert lines == ["crailsr vctrlsr 0 {10f*cspread}", "rrailhi vctrl vctrlhi {1meg*rspread}",
                     "rrailsr vctrl vctrlsr {1meg*rspread}"]


def test_element_lines_fail_on_a_missing_element_or_cell():
    print("ask for elements that are not there")
    found = spacing.parse_cells((CASES / "spacing_rail_filter.sp").read_text())
    with pytest.raises(ValueError, match="crailhx"):
        spacing.element_lines(found, "dll", ("rrailhi", "crailhx"))
    with pytest.raises(ValueError, match="no pt_dll"):
        spacing.element_lines(found, "pt_dll", ("rrailhi",))
    garbled = (CASES / "spacing_rail_filter.sp").read_text().replace(".ends dll", "")
    with pytest.raises(ValueError, match="no .ends"):
        spacing.parse_cells(garbled)


# Measurements

def test_tap_spacing_known_answer_and_sign():
    print("move P3 by +3 ps")
    t = time_axis(2e-9, 0.5 * PS)
    offsets = [0.0] * 8
    offsets[3] = 3 * PS
    errors, first = spacing.tap_spacing_errors(t, taps(t, offsets), 100 * PS, PERIOD)
    expected = np.zeros(8)
    expected[2], expected[3] = 3 * PS, -3 * PS
    assert first == pytest.approx(50 * PS + PERIOD, abs=0.05 * PS)
    assert np.allclose(errors, expected, atol=0.05 * PS)


def test_tap_spacing_wrap_and_scale():
    print("move P7 by -6 ps")
    t = time_axis(2e-9, 0.5 * PS)
    offsets = [0.0] * 7 + [-6 * PS]
    errors, _ = spacing.tap_spacing_errors(t, taps(t, offsets), 0.0, PERIOD)
    assert errors[6] == pytest.approx(-6 * PS, abs=0.05 * PS)
    assert errors[7] == pytest.approx(6 * PS, abs=0.05 * PS)


def test_tap_spacing_rejects_a_swapped_pair():
    print("swap the pair of P5")
    t = time_axis(2e-9, 0.5 * PS)
    pairs = taps(t, [0.0] * 8)
    pairs[5] = (pairs[5][1], pairs[5][0])
    with pytest.raises(ValueError):
        spacing.tap_spacing_errors(t, pairs, 0.0, PERIOD)


def test_tap_spacing_fails_on_missing_input():
    print("drop a tap and cut the waveform")
    t = time_axis(2e-9, 0.5 * PS)
    pairs = taps(t, [0.0] * 8)
    with pytest.raises(ValueError):
        spacing.tap_spacing_errors(t, pairs[:7], 0.0, PERIOD)
    with pytest.raises(ValueError):
        spacing.tap_spacing_errors(t, pairs, 1.9e-9, PERIOD)
    with pytest.raises(ValueError):
        spacing.tap_spacing_errors(t, [(np.full(t.size, np.nan), p[1]) for p in pairs], 0.0, PERIOD)


def test_restored_skew_sign():
    print("FB 4 ps late, then 4 ps early")
    ref = 100 * PS + PERIOD * np.arange(6)
    late, edge = spacing.restored_skew(ref, ref + 4 * PS, 300 * PS, PERIOD)
    early, _ = spacing.restored_skew(ref, ref - 4 * PS, 300 * PS, PERIOD)
    assert late == pytest.approx(4 * PS, abs=0.05 * PS)
    assert early == pytest.approx(-4 * PS, abs=0.05 * PS)
    assert edge == pytest.approx(ref[1] + 4 * PS, abs=0.05 * PS)
    with pytest.raises(ValueError):
        spacing.restored_skew(ref, ref + 4 * PS, 10e-9, PERIOD)
    with pytest.raises(ValueError):
        spacing.restored_skew(ref, [], 0.0, PERIOD)


def test_charge_of_a_pulse():
    print("20 uA for 30 ps")
    t = time_axis(1e-9, 1 * PS)
    current = 20e-6 * ((t >= 400 * PS) & (t < 430 * PS))
    assert spacing.charge(t, current, 300 * PS, 600 * PS) == pytest.approx(0.6e-15, rel=0.04, abs=0)
    assert spacing.charge(t, -current, 300 * PS, 600 * PS) == pytest.approx(-0.6e-15, rel=0.04, abs=0)
    with pytest.raises(ValueError):
        spacing.charge(t, current, 300 * PS, 2e-9)
    with pytest.raises(ValueError):
        spacing.charge(t, current[:-1], 300 * PS, 600 * PS)


def test_pump_charge_window_ends_after_fb():
    print("count a pulse 0.6 T before FB and drop the others, then move the window half a period on")
    t = time_axis(2e-9, 1 * PS)
    fb = 1e-9
    counted = (t >= fb - 0.6 * PERIOD) & (t < fb - 0.6 * PERIOD + 30 * PS)
    late = (t >= fb + 0.4 * PERIOD) & (t < fb + 0.4 * PERIOD + 30 * PS)
    early = (t >= fb - 0.8 * PERIOD) & (t < fb - 0.8 * PERIOD + 30 * PS)
    current = 20e-6 * counted - 50e-6 * late + 70e-6 * early
    assert spacing.pump_charge(t, current, fb, PERIOD, 0.3) == pytest.approx(0.6e-15, rel=0.04, abs=0)
    assert spacing.pump_charge(t, current, fb, PERIOD, 0.5) == pytest.approx(-1.5e-15, rel=0.04, abs=0)


def test_pump_charge_fails_on_a_short_run():
    print("stop the waveform before the window ends")
    t = time_axis(1e-9, 1 * PS)
    current = np.zeros_like(t)
    with pytest.raises(spacing.ShortRun):
        spacing.pump_charge(t, current, 0.9e-9, PERIOD, 0.3)
    with pytest.raises(ValueError):
        spacing.pump_charge(t, current[:-1], 0.5e-9, PERIOD, 0.3)


def test_lock_point_interpolates_to_zero_charge():
    print("lock between two points")
    lock = spacing.lock_point([point(0.50, -0.3e-15, -3 * PS, 1 * PS), point(0.52, 0.1e-15, 1 * PS, 3 * PS)])
    assert lock["vctrl"] == pytest.approx(0.515)
    assert lock["skew"] == pytest.approx(0.0, abs=1e-15)
    assert np.allclose(lock["spacing"], 2.5 * PS)

    # Beyond both points the line is extended
    lock = spacing.lock_point([point(0.50, 0.2e-15, 2 * PS, 0.0), point(0.51, 0.1e-15, 1 * PS, 1 * PS)])
    assert lock["vctrl"] == pytest.approx(0.52)
    assert np.allclose(lock["spacing"], 2 * PS)


def test_lock_point_rejects_bad_points():
    print("reject missing and equal points")
    good = point(0.50, -0.3e-15, -3 * PS, 1 * PS)
    with pytest.raises(ValueError):
        spacing.lock_point([good])
    with pytest.raises(ValueError):
        spacing.lock_point([good, dict(good)])
    with pytest.raises(ValueError):
        spacing.lock_point([good, {"vctrl": 0.51, "charge": 0.1e-15}])
    with pytest.raises(ValueError):
        spacing.lock_point([good, dict(point(0.51, 0.1e-15, 1 * PS, 0.0), spacing=np.zeros(7))])


def test_worst_spacing_in_both_orders():
    print("pick the worst magnitude")
    small = np.array([1, -2, 0.5, 0, 0, 0, 0, 1.5]) * PS
    large = np.array([0, 0, 0, 0, 0, -3.5, 0, 3.0]) * PS
    assert spacing.worst_spacing({1: small, 2: large}) == (pytest.approx(3.5 * PS, abs=0.01 * PS), 2, 5)
    assert spacing.worst_spacing({2: large, 1: small}) == (pytest.approx(3.5 * PS, abs=0.01 * PS), 2, 5)
    assert spacing.worst_spacing({4: -large, 9: small})[1:] == (4, 5)
    with pytest.raises(ValueError):
        spacing.worst_spacing({})
    with pytest.raises(ValueError):
        spacing.worst_spacing({1: small[:7]})
    with pytest.raises(ValueError):
        spacing.worst_spacing({1: [math.nan] * 8})


def seed_locks(name):
    """Lock of every seed of a case file of two warm runs a seed."""
    runs = json.loads((CASES / name).read_text())
    return {int(seed): spacing.lock_point(points) for seed, points in runs.items()}


def test_static_error_known_answer():
    print("three seeds locking at -10.6, +18.4 and +2.0 ps")
    locks = seed_locks("spacing_seed_runs.json")
    assert [locks[seed]["skew"] / PS for seed in (1, 2, 3)] == pytest.approx([-10.6, 18.4, 2.0], abs=1e-6)
    worst = spacing.worst_static({seed: lock["skew"] for seed, lock in locks.items()})
    assert worst == (pytest.approx(18.4 * PS, abs=1e-6 * PS), 2, pytest.approx(18.4 * PS, abs=1e-6 * PS))


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_static_error_takes_the_magnitude_in_both_orders(order):
    print("a larger negative error beats a smaller positive one, and the sign is kept")
    errors = {1: -12.0 * PS, 2: 7.0 * PS}
    magnitude, seed, value = spacing.worst_static({key: errors[key] for key in order})
    assert (magnitude / PS, seed, value / PS) == (pytest.approx(12.0), 1, pytest.approx(-12.0))
    errors = {1: -7.0 * PS, 2: 12.0 * PS}
    magnitude, seed, value = spacing.worst_static({key: errors[key] for key in order})
    assert (magnitude / PS, seed, value / PS) == (pytest.approx(12.0), 2, pytest.approx(12.0))


def test_static_error_fails_on_a_missing_seed_result():
    print("a seed with one warm run, a seed without a figure, garbled and empty results")
    with pytest.raises(ValueError):
        seed_locks("spacing_seed_runs_missing.json")
    for garbled in ({1: 3 * PS, 2: None}, {1: 3 * PS, 2: math.nan}, {1: "garbled"}, {}):
        with pytest.raises(ValueError):
            spacing.worst_static(garbled)


class FailingSearch:
    """Search whose seeds 2 and 3 fail, and whose seed 5 cannot start its band."""

    def seed(self, seed, groups):
        if seed == 2:
            raise ValueError("seed 2 locks band 3 at VREG 0.2100 V, below VREFLO")
        if seed == 3:
            raise spice.SimulationError("seed3_band2_a: transient stopped")
        if seed == 5:
            raise bench.NominalFailure("nominal run of band 2: no operating point")
        skew = {1: -10.6 * PS, 4: 18.4 * PS}[seed]
        return {"band": 2, "vctrl": 0.54, "vreg": 0.32, "skew": skew, "spacing": np.full(8, 0.5 * PS)}


def test_bench_goes_on_past_a_failed_seed():
    print("seeds 2 and 3 fail, seeds 1 and 4 lock and carry the figures")
    results, failed = bench.lock_seeds(FailingSearch(), (1, 2, 3, 4), ())
    assert sorted(results) == [1, 4]
    assert sorted(failed) == [2, 3]
    assert "VREFLO" in failed[2]
    figures = bench.summary(results)
    assert (figures["static"] / PS, figures["static_seed"]) == (pytest.approx(18.4), 4)
    with pytest.raises(bench.NominalFailure):
        bench.lock_seeds(FailingSearch(), (1, 5), ())


def test_band_row_pairs_edges_by_count():
    print("FB 7 ps late and 5 ps early over the last period, VREG its mean there, no row without FB")
    t = time_axis(3e-9, 1 * PS)
    ref_rises = np.arange(50 * PS, 3e-9, PERIOD)
    vreg = np.where(t > 2e-9, 0.32, 0.30)
    ref = clock(t, 50 * PS, PERIOD, high=0.7)
    for skew in (7 * PS, -5 * PS):
        fb = pulse_train(t, ref_rises + PERIOD + skew, ref_rises + 1.5 * PERIOD + skew, high=0.7)
        row, level = spacing.band_row(t, ref, fb, vreg, 2.9e-9, PERIOD, 0.35)
        assert row == pytest.approx(skew, abs=0.05 * PS)
        assert level == pytest.approx(0.32)

    # Stop FB, so that no edge falls in the last period
    row, _ = spacing.band_row(t, ref, np.zeros_like(t), vreg, 2.9e-9, PERIOD, 0.35)
    assert row is None
    with pytest.raises(ValueError):
        spacing.band_row(t, ref, ref, vreg, -1e-9, PERIOD, 0.35)


class StairBench:
    """Bench whose staircase bands return slices of one waveform with FB 30 ps early, 10 ps early, 12 ps and 40 ps
    late at the end of bands 0 to 3."""

    period = PERIOD
    vdd = 0.7

    def __init__(self):
        self.dwells = (1.5e-9, 1e-9, 1e-9, 1e-9 + PERIOD / 2)
        self.ends = np.cumsum(self.dwells)
        self.t = time_axis(self.ends[-1] + 1 * PS, 1 * PS)
        rises = np.arange(50 * PS, self.ends[-1], PERIOD)
        skews = np.select([rises + PERIOD < end for end in self.ends], [-30, -10, 12, 40], 40) * PS
        self.ref = clock(self.t, 50 * PS, PERIOD, high=0.7)
        self.fb = pulse_train(self.t, rises + PERIOD + skews, rises + 1.5 * PERIOD + skews, high=0.7)
        self.calls = []

    def band_step(self, band, vref_sr, state, begin):
        self.calls.append((band, begin))
        start = 0.0 if band == 0 else self.ends[band - 1]
        inside = (self.t >= start - 0.1 * PS) & (self.t <= self.ends[band] + 0.1 * PS)
        wave = {"time": self.t[inside] - start, "v(ref)": self.ref[inside], "v(fb)": self.fb[inside],
                "v(vreg)": np.full(inside.sum(), 0.3 - 0.01 * band)}
        return wave, (self.ends[band], {"vreg": 0.3})


def test_staircase_stops_at_the_band_asked_and_joins_its_runs():
    print("ask band 2, then band 1, then band 3 of a staircase run one band at a time")
    stair = StairBench()
    steps = bench.Staircase(stair, 0.5)
    skew, vreg = steps.row(2)
    assert skew == pytest.approx(12 * PS, abs=0.05 * PS)
    assert vreg == pytest.approx(0.28)
    assert [band for band, _ in stair.calls] == [0, 1, 2]
    assert [begin for _, begin in stair.calls] == pytest.approx([0.0, *stair.ends[:2]])
    assert steps.row(1)[0] == pytest.approx(-10 * PS, abs=0.05 * PS)
    assert len(stair.calls) == 3
    assert steps.row(3)[0] == pytest.approx(40 * PS, abs=0.05 * PS)
    assert steps.time.size == np.unique(steps.time).size
    with pytest.raises(ValueError):
        steps.row(4)


class PlanBench:
    """Bench whose first warm run returns a set charge with FB 2 ps after nominal, and records the second run."""

    def __init__(self, charge):
        self.charge = charge
        self.runs = []

    def warm(self, name, band, nominal, state, offsets, vctrl, vreg_shift, fb_late=0.0, room=bench.FB_ROOM,
             step=bench.MAX_STEP):
        self.runs.append({"vctrl": vctrl, "fb_late": fb_late, "room": room, "step": step})
        charge = self.charge if len(self.runs) == 1 else -0.02e-15
        skew = 3 * PS if len(self.runs) == 1 else 0.0
        return {"vctrl": vctrl, "charge": charge, "skew": skew, "spacing": np.zeros(8), "fb": 1.002e-9,
                "vreg": 0.32}


def test_second_run_is_planned_from_the_move():
    print("a charge that moves FB 10 ps early, then one that moves it 5 ps late")
    nominal = {"vctrl": 0.54, "vreg": 0.32, "fb": 1e-9, "skew": 0.0}
    for charge, move in ((0.8e-15, -10 * PS), (-0.4e-15, 5 * PS)):
        plan = PlanBench(charge)
        bench.seed_lock(plan, 2, nominal, (0.0, {}), -2.5e-9, 1, {})
        first, second = plan.runs
        assert (first["fb_late"], first["room"]) == (0.0, bench.FB_ROOM)
        assert (first["step"], second["step"]) == (bench.FIRST_STEP, bench.MAX_STEP)
        spread = bench.FB_FOLLOW[0 if move < 0 else 1]
        assert second["fb_late"] == pytest.approx(2 * PS + spread * move, abs=0.01 * PS)
        assert second["room"] == bench.SECOND_ROOM
        assert (second["vctrl"] - first["vctrl"]) * -2.5e-9 == pytest.approx(move, rel=1e-6)


def test_band_acceptance():
    print("accept by VREFSR in bands 0 to 2 and by VREFLO in band 3")
    assert spacing.band_accepted(1, 0.52, 0.30, 0.51, 0.23)
    assert not spacing.band_accepted(2, 0.50, 0.30, 0.51, 0.23)
    assert spacing.band_accepted(3, 0.40, 0.25, 0.51, 0.23)
    assert not spacing.band_accepted(3, 0.60, 0.22, 0.51, 0.23)
    with pytest.raises(ValueError):
        spacing.band_accepted(4, 0.52, 0.30, 0.51, 0.23)


# Start state

def raw_file(path, cut=0):
    """A binary raw file as ngspice writes it: v(in) follows 0, 0.5, 0.2 V at 0, 1 and 2 ns."""
    t = np.linspace(0, 2e-9, 21)
    table = np.column_stack([t, np.interp(t, [0, 1e-9, 2e-9], [0, 0.5, 0.2]), 0.1 * t / 2e-9, 1e-6 * np.ones(t.size)])
    header = (
        "Title: * state\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
        f"No. Variables: 4\nNo. Points: {t.size}\nVariables:\n"
        "\t0\ttime\ttime\n\t1\tv(in)\tvoltage\n\t2\tv(xcore.out)\tvoltage\n\t3\ti(v1)\tcurrent\nBinary:\n"
    )
    data = header.encode() + table.astype("<f8").tobytes()
    path.write_bytes(data[:len(data) - cut])
    return path


def test_state_reads_the_point_before(tmp_path):
    print("read the state at 1.45 ns")
    moment, state = spacing.read_state(raw_file(tmp_path / "state.raw"), 1.45e-9)
    assert moment == pytest.approx(1.4e-9)
    assert state["in"] == pytest.approx(0.5 - 0.3 * 0.4)
    assert state["xcore.out"] == pytest.approx(0.07)
    assert set(state) == {"in", "xcore.out"}


def test_state_fails_on_garbled_files(tmp_path):
    print("reject a cut file, a text file and an early moment")
    with pytest.raises(ValueError):
        spacing.read_state(raw_file(tmp_path / "short.raw", cut=100), 1e-9)
    with pytest.raises(ValueError):
        spacing.read_state(CASES / "spacing_cells.sp", 1e-9)
    with pytest.raises(ValueError):
        spacing.read_state(raw_file(tmp_path / "state.raw"), -1e-9)


# Cold run starts and CPU parts

def test_start_guess_takes_the_nearest_state_in_both_orders():
    print("two earlier states 40 mV and 10 mV away, stored in both orders")
    low = {"vreg": 0.30, "xcore.p1": 0.10, "xcp.kc": 0.40, "vdd": 0.7}
    high = {"vreg": 0.33, "xcore.p1": 0.20, "xcp.kc": 0.45, "vdd": 0.7}
    for states in ({0.50: low, 0.56: high}, {0.56: high, 0.50: low}):
        start = bench.start_guess(states, 0.54, {"vreg": 0.32}, {"xcp.kc": 0.47})
        assert start == {"xcore.p1": 0.20, "xcp.kc": 0.47}
        start = bench.start_guess(states, 0.51, None, None)
        assert start == {"vreg": 0.30, "xcore.p1": 0.10, "xcp.kc": 0.40}
    guess = {"xcp.kc": 0.47}
    assert bench.start_guess({}, 0.54, {"vreg": 0.32}, guess) is guess


class OperatingPoints:
    """Stand-in for ngspice that fails every operating point started from a node outside the bias and pump."""

    def __init__(self, folder, failure):
        self.folder = folder
        self.failure = failure
        self.decks = []

    def run(self, text, name, minutes=bench.MINUTES):
        self.decks.append(text)
        if "v(xcore.p1)" in text:
            raise spice.SimulationError(f"{name}: {self.failure}")
        raw_file(self.folder / f"{name}.raw")
        return ""


def unloaded_bench(tmp_path, failure):
    ngspice = OperatingPoints(tmp_path, failure)
    stand_in = bench.Bench.__new__(bench.Bench)
    stand_in.folder = tmp_path
    stand_in.unloaded = {0.50: {"xcore.p1": 0.1, "vreg": 0.3}}
    stand_in.run = ngspice.run
    return stand_in, ngspice


def test_unloaded_state_falls_back_to_the_pump_guess(tmp_path):
    print("the start from the earlier state finds no operating point, the pump guess alone does")
    stand_in, ngspice = unloaded_bench(tmp_path, "doAnalyses: op failed")
    state = stand_in.unloaded_state("nominal_band1_0", ["* head"], 0.54, {"vreg": 0.32}, {"xcp.kc": 0.47})
    assert len(ngspice.decks) == 2
    assert "v(xcore.p1)=0.100000" in ngspice.decks[0] and "v(xcore.p1)" not in ngspice.decks[1]
    assert ".ic v(vreg)=0.320000" in ngspice.decks[1]
    assert state["in"] == pytest.approx(0.0)
    assert stand_in.unloaded[0.54] == state and stand_in.unloaded[0.54] is not state


def test_unloaded_state_passes_on_other_failures(tmp_path):
    print("a deck that fails on its netlist is not run again")
    stand_in, ngspice = unloaded_bench(tmp_path, "unable to open the model file")
    with pytest.raises(spice.SimulationError):
        stand_in.unloaded_state("nominal_band1_0", ["* head"], 0.54, {"vreg": 0.32}, {"xcp.kc": 0.47})
    assert len(ngspice.decks) == 1


def test_parts_of_the_runs():
    print("sort run names into the parts whose CPU the bench prints")
    names = {"ladder": "operating points", "pump_point": "operating points", "bands0_op": "operating points",
             "bands2": "band staircase", "nominal_band3_1": "nominal search",
             "nominal_band3_1_op": "operating points", "seed12_band2_b": "warm runs"}
    assert {name: bench.part_of(name) for name in names} == names
    assert set(bench.PARTS.values()) == set(names.values())

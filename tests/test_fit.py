"""Model fit tests"""

import json
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import fit  # noqa: E402
from model.params import Params  # noqa: E402
from parade_tap import spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case_figures(name):
    return spice.values((CASES / f"fit_{name}.log").read_text())


def runner_from(changes=None):
    """A deck runner that reads the logged figures of each deck, with some figures changed or removed."""
    changes = changes or {}

    def runner(name, header, netlist, folder, minutes, decks):
        figures = case_figures(name)
        for key, value in changes.get(name, {}).items():
            if value is None:
                figures.pop(key)
            else:
                figures[key] = value
        return figures, 1.0
    return runner


def fitted(changes=None):
    return fit.fit_corner("header.sp", "netlist.sp", "/tmp", "tt", 0.70, runner=runner_from(changes))


# Deck preparation

def test_prepare_replaces_the_deck_includes():
    deck = ("block title\n"
            ".include \"$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm\"\n"
            ".include spice/pt_bias.sp\n"
            ".include \"spice/pt_core.sp\"\n"
            "Vdd vdd 0 {vdd}\n")
    text = fit.prepare(deck, "/run/header.sp", "/run/netlist.sp")
    lines = text.splitlines()
    assert lines[0] == "block title"
    assert lines[1] == '.include "/run/header.sp"'
    assert lines[2] == '.include "/run/netlist.sp"'
    assert "7nm_TT.pm" not in text
    assert "pt_bias" not in text
    assert f'.include "{ROOT / "spice" / "pt_core.sp"}"' in lines
    assert "Vdd vdd 0 {vdd}" in lines


def test_prepare_rejects_an_unknown_include():
    with pytest.raises(fit.FitError):
        fit.prepare("title\n.include spice/pt_nokit.sp\n", "h", "n")
    with pytest.raises(fit.FitError):
        fit.prepare("title\n.include /elsewhere/cells.sp\n", "h", "n")


def test_prepare_rejects_a_corner_parameter_in_the_deck():
    with pytest.raises(fit.FitError, match="vdd"):
        fit.prepare("title\n.param vdd=0.7 rspread=1\nR1 a 0 1k\n", "h", "n")
    assert "vh={vdd-0.06}" in fit.prepare("title\n.param vh={vdd-0.06}\n", "h", "n")


def test_prepare_needs_a_title_line():
    with pytest.raises(fit.FitError):
        fit.prepare(".include spice/pt_bias.sp\nR1 a 0 1k\n", "h", "n")


def test_every_fit_deck_is_committed():
    for name in fit.FIT_DECKS:
        text = (fit.DECKS / f"{name}.sp").read_text()
        fit.prepare(text, "h", "n", name)


# Figures from the logged decks

def test_logged_decks_give_the_parameters():
    params = fitted()
    assert isinstance(params, Params)
    assert params.tuning_clock_hz == pytest.approx(2.4e9)

    # Band curves ascend in VCTRL and hold NaN where the line stops
    line = case_figures("line")
    for band in range(4):
        curve = params.bands[band]
        assert np.all(np.diff(curve.vctrl) > 0)
        top = curve.vctrl.size - 1
        assert curve.vctrl[top] == pytest.approx(line[f"band{band}_step0_vctrl_v"])
        assert curve.vreg[top] == pytest.approx(line[f"band{band}_step0_vreg_v"])
        assert curve.delay[top] == pytest.approx(line[f"band{band}_step0_delay_ps"] * 1e-12)
        stopped = False
        for step in range(curve.vctrl.size):
            stopped = stopped or line[f"band{band}_step{step}_running"] == 0
            assert math.isnan(curve.delay[top - step]) == stopped

    # Pump currents in amperes, idle current signed
    pump = case_figures("pump")
    assert params.pump[3].i_up[0] == pytest.approx(pump["icp3_step0_up_current_ua"] * 1e-6)
    assert params.pump[1].i_dn[-1] == pytest.approx(pump["icp1_step11_dn_current_ua"] * 1e-6)
    assert params.leak_a > 0

    # C_loop is the pump current over the VCTRL slope
    cloop = case_figures("cloop")
    up = np.interp(cloop["up_vctrl_v"], params.pump[2].vctrl, params.pump[2].i_up)
    assert params.c_loop_f == pytest.approx(up / (cloop["up_slope_mv_per_ns"] * 1e6), rel=0.03)
    assert 0.8e-12 < params.c_loop_f < 1.3e-12

    # Remaining scalars in seconds, volts and hertz
    assert params.t_start_s == pytest.approx(case_figures("startup")["settle_ns"] * 1e-9)
    assert params.vref_lo_v < params.vref_sr_v < params.vref_hi_v < params.vdd
    assert 5e-12 < params.t_r_s < 100e-12
    assert params.interp_delay_s == pytest.approx(case_figures("interp_delay")["interp_ps"] * 1e-12)
    assert 10e-12 < params.ck_to_p0_s < 300e-12
    assert 1e-12 < params.overlap_s < 100e-12
    assert 1e-12 < params.blind_s < 200e-12
    assert abs(params.pfd_offset_s) < 10e-12
    assert 100e6 < params.reg_pole_hz < 10e9
    assert params.preset_vctrl_v == pytest.approx(cloop["preset_vctrl_v"])


def test_offset_follows_the_sign_of_the_drift():
    # A steady upward drift means INC wins, so zero charge needs FB earlier than REF
    up = fitted({"pfd": {"group0_drift_uv": 60.0, "group1_drift_uv": 60.0, "group2_drift_uv": 60.0}})
    down = fitted({"pfd": {"group0_drift_uv": -60.0, "group1_drift_uv": -60.0, "group2_drift_uv": -60.0}})
    assert up.pfd_offset_s < 0 < down.pfd_offset_s
    assert up.pfd_offset_s == pytest.approx(-down.pfd_offset_s)


def test_parameters_survive_json():
    params = fitted()
    again = Params.from_json(params.to_json())
    assert again.c_loop_f == params.c_loop_f
    assert np.array_equal(np.isnan(again.bands[3].delay), np.isnan(params.bands[3].delay))


# Missing, garbled and slipped figures

@pytest.mark.parametrize("deck, name", [
    ("line", "band2_step3_vreg_v"),
    ("line", "band0_step1_delay_ps"),
    ("line", "tuning_clock_ghz"),
    ("pump", "icp1_step4_dn_current_ua"),
    ("cloop", "up_slope_mv_per_ns"),
    ("pfd", "group1_drift_uv"),
    ("pfd", "vctrl_v"),
    ("interp_delay", "interp_ps"),
    ("ladder", "vrefsr_v"),
    ("startup", "settle_ns"),
])
def test_a_missing_figure_fails(deck, name):
    with pytest.raises(fit.FitError, match=name):
        fitted({deck: {name: None}})


def test_a_garbled_line_is_a_missing_figure():
    figures = spice.values("band0_step1_delay_ps = 1.2.3\nvreflo_v = nan\n")
    assert "band0_step1_delay_ps" not in figures and "vreflo_v" not in figures


@pytest.mark.parametrize("deck, name, factor", [
    ("line", "band1_step1_delay_ps", 1e-12),
    ("line", "band0_step0_vreg_v", 1e3),
    ("pump", "icp2_step5_up_current_ua", 1e-6),
    ("cloop", "dn_slope_mv_per_ns", 1e3),
    ("line", "band0_step0_t_r_ps", 1e3),
    ("interp_delay", "interp_ps", 1e-3),
    ("startup", "settle_ns", 1e3),
    ("ladder", "vrefhi_v", 1e3),
])
def test_a_unit_slip_of_1000_fails(deck, name, factor):
    value = case_figures(deck)[name] * factor
    with pytest.raises(fit.FitError, match=name):
        fitted({deck: {name: value}})


def test_pump_current_may_start_under_1_ua_at_the_low_end():
    pump = case_figures("pump")
    low = {name: 0.02 for name in pump if name.startswith("icp") and "_step0_" in name and name.endswith("_ua")}
    params = fitted({"pump": low})
    assert params.pump[2].i_up[0] == pytest.approx(0.02e-6)


@pytest.mark.parametrize("name", ["icp2_step0_up_current_ua", "icp1_step0_dn_current_ua"])
def test_pump_current_under_1_ua_everywhere_fails(name):
    code, side = name[3], name.split("_")[2]
    pump = case_figures("pump")
    slipped = {key: value * 1e-6 for key, value in pump.items() if key.startswith(f"icp{code}_") and f"_{side}_" in key}
    with pytest.raises(fit.FitError, match=f"icp{code} {side} current stays under 1 uA"):
        fitted({"pump": slipped})


def test_a_bad_flag_fails():
    with pytest.raises(fit.FitError, match="running"):
        fitted({"line": {"band0_step1_running": 0.5}})
    with pytest.raises(fit.FitError, match="late_edges"):
        fitted({"line": {"band0_step1_late_edges": None}})


def test_a_gap_in_the_steps_fails():
    with pytest.raises(fit.FitError, match="gap"):
        fitted({"line": {"band1_step2_vctrl_v": None}})


# Fit steps on synthetic values

def test_steady_drift_still_moving_one_way_takes_the_last_group():
    assert fit.steady_drift([2.38, 2.08, 1.66]) == pytest.approx(1.66)
    assert fit.steady_drift([-2.38, -2.08, -1.66]) == pytest.approx(-1.66)
    with pytest.raises(fit.FitError):
        fit.steady_drift([2.0, 1.0, -0.5])


def test_steady_drift_of_a_geometric_settling():
    groups = [100 + 60 * 0.6 ** k for k in range(3)]
    assert fit.steady_drift(groups) == pytest.approx(100)
    assert fit.steady_drift([80.0, 80.0, 80.0]) == pytest.approx(80)
    with pytest.raises(fit.FitError):
        fit.steady_drift([100.0, 40.0, 100.0])


def test_step_time_constant_of_a_known_decay():
    tau, start, width = 130e-12, 50e-12, 417e-12
    before, settled = 0.44, 0.38
    after = settled + (before - settled) * fit.window_average(tau, start, width)
    assert fit.step_time_constant(before, after, settled, start, width) == pytest.approx(tau, rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.step_time_constant(before, before + 0.01, settled, start, width)


# Runs of ngspice

def test_a_failed_deck_fails(tmp_path):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "broken.sp").write_text("broken deck\nR1 a 0 {nokit}\n.control\nop\necho RUN_COMPLETE\n.endc\n.end\n")
    (tmp_path / "header.sp").write_text("* empty header\n")
    (tmp_path / "netlist.sp").write_text("* empty netlist\n")
    with pytest.raises(fit.FitError):
        fit.run_deck("broken", tmp_path / "header.sp", tmp_path / "netlist.sp", tmp_path / "run", 1, decks)


def test_a_deck_that_stops_early_fails(tmp_path):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "short.sp").write_text("short deck\nR1 a 0 1k\nV1 a 0 0.5\n.control\nop\nprint v(a)\n.endc\n.end\n")
    (tmp_path / "header.sp").write_text("* empty header\n")
    (tmp_path / "netlist.sp").write_text("* empty netlist\n")
    with pytest.raises(fit.FitError):
        fit.run_deck("short", tmp_path / "header.sp", tmp_path / "netlist.sp", tmp_path / "run", 1, decks)


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(fit.FitError, match="startup"):
        fit.fit_corner(tmp_path / "h.sp", tmp_path / "n.sp", tmp_path, "tt", 0.7, decks=tmp_path)


def test_corner_files_outside_signoff(tmp_path):
    header, netlist, vdd = fit.corner_files("ff_hot", tmp_path)
    assert vdd == pytest.approx(0.735)
    text = header.read_text()
    assert ".param vdd=0.735" in text and "7nm_FF.pm" in text and "cspread=0.8" in text
    cells = netlist.read_text().lower()
    assert ".subckt pt_stage " in cells and ".subckt pt_cp " in cells
    assert ".subckt pt_core " not in cells
    with pytest.raises(ValueError):
        fit.corner_files("nokit_hot", tmp_path)


def test_offset_is_the_steady_drift_over_the_slope_at_the_deck_vctrl():
    params = fitted()
    groups = [case_figures("pfd")[f"group{k}_drift_uv"] * 1e-6 for k in range(3)]
    curve = params.pump[2]
    current = (np.interp(0.5, curve.vctrl, curve.i_up) + np.interp(0.5, curve.vctrl, curve.i_dn)) / 2
    assert params.pfd_offset_s == pytest.approx(-fit.steady_drift(groups) * params.c_loop_f / current)


def test_offset_follows_the_pump_current_at_the_deck_vctrl():
    pump = case_figures("pump")
    steep = {name: value * (3.0 if "_step11_" in name or "_step10_" in name else 1.0) for name, value in pump.items()
             if name.endswith("_current_ua")}
    flat = fitted({"pfd": {"vctrl_v": 0.40}})
    high = fitted({"pfd": {"vctrl_v": 0.64}, "pump": steep})
    assert flat.pfd_offset_s == pytest.approx(fitted().pfd_offset_s, rel=0.05)
    assert abs(high.pfd_offset_s) < 0.6 * abs(fitted({"pfd": {"vctrl_v": 0.64}}).pfd_offset_s)


def test_pump_off_at_the_detector_vctrl_fails():
    pump = case_figures("pump")
    off = {name: 0.0 for name in pump if name.endswith("_current_ua") and name.startswith("icp2_")}
    with pytest.raises(fit.FitError):
        fitted({"pump": off})


# Settled line supply

def test_settle_decks_give_the_follower_shift():
    params = fitted()
    assert params.follower_shift_v == pytest.approx(0.015, abs=0.0005)
    assert params.follower_shift_slope_v == pytest.approx(0.009 / math.log(3.2 / 2.4), abs=0.002)


@pytest.mark.parametrize("vref_sr, expected", [(0.53, 3), (0.50, 2)], ids=["band 2 below it", "band 2 above it"])
def test_settle_point_follows_the_search_rule(vref_sr, expected):
    # Band 2 of the case line reaches the 2.4 GHz period near 0.518 V
    bands, clock = fit.line_figures(case_figures("line"))[:2]
    band, vctrl, _ = fit.settle_point(bands, clock, vref_sr)
    curve = bands[band]
    delay = np.exp(np.interp(vctrl, curve.vctrl, np.log(curve.delay)))
    assert band == expected
    assert delay == pytest.approx(1 / clock, rel=0.02)


@pytest.mark.parametrize("changes, reason", [
    ({"settle_low": {"settle_drift_mv": 2.5}}, "still moved"),
    ({"settle_high": {"settle_clock_ghz": 2.4}}, "not 3.2 GHz"),
    ({"settle_low": {"settle_vreg_v": None}}, "settle_vreg_v"),
], ids=["drifting", "swapped clock", "missing"])
def test_a_bad_settle_deck_fails(changes, reason):
    with pytest.raises(fit.FitError, match=reason):
        fitted(changes)


# Decks run only as far as the fit reads them

def test_startup_copy_stops_after_the_release(tmp_path):
    committed = (fit.DECKS / "startup.sp").read_text()
    copy = (fit.startup_deck(tmp_path) / "startup.sp").read_text()
    params = [line for line in copy.splitlines() if line.startswith(".param")]
    assert len(params) == 1 and params[0].endswith(" tstop=201n") and "tstop=340n" not in copy
    assert copy.replace(params[0], params[0].replace("tstop=201n", "tstop=340n")) == committed
    fit.prepare(copy, "h", "n", "startup")

    # settle_ns reads the run up to 199 ns, so the copy must run past that and past the release
    values = {key: float(value[:-1]) for key, value in
              (word.split("=") for word in committed.split("\n.param ", 1)[1].split("\n", 1)[0].split())}
    assert values["trel"] < float(fit.STARTUP_STOP[:-1]) < values["tdec"]


def test_startup_deck_measures_after_the_release_only_in_a_full_run():
    control = (fit.DECKS / "startup.sp").read_text().split(".control", 1)[1]
    guard = control.index("if full")
    for late in ("at=299n", "at=339n", "from=312n", "recovery_ns >", "preset_ns >"):
        assert control.index(late) > guard, late
    assert control.index("settle_ns = (t_set") < guard
    assert ".csparam tstop_v={tstop}" in (fit.DECKS / "startup.sp").read_text()


def test_a_startup_deck_without_tstop_fails(tmp_path):
    (tmp_path / "startup.sp").write_text("start-up\n.param tramp=1n\n.tran 1p 340n\n")
    with pytest.raises(fit.FitError, match="tstop"):
        fit.startup_deck(tmp_path / "run", tmp_path)


def test_settle_deck_runs_once_on_the_default_solver(tmp_path):
    # KLU found no operating point at tt in band 2, so the deck ran a second time on the default solver
    text = (fit.settle_deck(tmp_path, "settle_low", 2, 0.53, 0.32, 2.4e9) / "settle_low.sp").read_text()
    options = [line for line in text.splitlines() if line.lower().startswith(".option")]
    assert options and not any("klu" in line.lower() for line in options)


# Reruns of a failed deck

STEP_STOP = "doAnalyses: TRAN:  Timestep too small; time = 4.13533e-09, timestep = 5e-24: trouble with node \"ckin\""
KLU_DECK = "deck\n.options method=trap klu\n.control\ntran 4p 18200p 0 4p\necho RUN_COMPLETE\n.endc\n.end\n"


def scripted_runs(monkeypatch, failures):
    """Replace spice.run_once with one that fails with each given message in turn, and record each deck."""
    decks = []

    def run_once(deck, folder, name, minutes=20):
        decks.append(deck)
        if len(decks) <= len(failures):
            raise spice.SimulationError(f"{name}: {failures[len(decks) - 1]}")
        return "RUN_COMPLETE\n"
    monkeypatch.setattr(spice, "run_once", run_once)
    return decks


def test_a_step_stop_with_klu_goes_straight_to_half_the_step(monkeypatch, capsys):
    decks = scripted_runs(monkeypatch, [STEP_STOP])
    assert spice.run(KLU_DECK, "/tmp", "line", 1, halve_first=True) == "RUN_COMPLETE\n"
    assert len(decks) == 2
    assert "klu" not in decks[1] and "tran 2p 18200p 0 2p" in decks[1]

    # The note must not quote the words that signoff takes for an error of the rerun
    assert "Timestep too small" not in capsys.readouterr().out


def test_a_failed_operating_point_with_klu_runs_again_on_the_default_solver(monkeypatch):
    decks = scripted_runs(monkeypatch, ["Error: Transient op failed, timestep too small"])
    spice.run(KLU_DECK, "/tmp", "settle_low", 1, halve_first=True)
    assert len(decks) == 2
    assert "klu" not in decks[1] and "tran 4p 18200p 0 4p" in decks[1]

    # and at half the step when the default solver then stops on its step
    decks = scripted_runs(monkeypatch, ["Error: Transient op failed, timestep too small", STEP_STOP])
    spice.run(KLU_DECK, "/tmp", "settle_low", 1, halve_first=True)
    assert len(decks) == 3 and "klu" not in decks[2] and "tran 2p 18200p 0 2p" in decks[2]


def test_a_step_stop_without_klu_runs_at_half_the_step_once(monkeypatch):
    decks = scripted_runs(monkeypatch, [STEP_STOP, STEP_STOP])
    with pytest.raises(spice.SimulationError):
        spice.run(KLU_DECK.replace(" klu", ""), "/tmp", "settle_low", 1, halve_first=True)
    assert len(decks) == 2 and "tran 2p 18200p 0 2p" in decks[1]


def test_any_other_failure_is_not_run_again(monkeypatch):
    decks = scripted_runs(monkeypatch, ["Error: no such vector v(xcore.p9)"])
    with pytest.raises(spice.SimulationError, match="no such vector"):
        spice.run(KLU_DECK, "/tmp", "line", 1, halve_first=True)
    assert len(decks) == 1


# Preset settling from the cloop deck

def test_preset_time_constants_come_from_the_cloop_deck():
    params = fitted()
    cloop = case_figures("cloop")
    assert params.preset_rise_s == pytest.approx(cloop["preset_rise_ns"] * 1e-9)
    assert params.preset_fall_s == pytest.approx(cloop["preset_fall_ns"] * 1e-9)
    assert params.preset_rise_s != params.preset_fall_s


def test_preset_settling_of_a_known_decay():
    # 1/e at 1.5 ns and 1/e^2 at 3.0 ns on the way up, 0.8 and 1.6 ns on the way down
    figures = {"preset_rise_ns": 1.5, "preset_rise_second_ns": 3.0, "preset_fall_ns": 0.8,
               "preset_fall_second_ns": 1.6}
    assert fit.preset_settling(figures) == pytest.approx((1.5e-9, 0.8e-9))


@pytest.mark.parametrize("name, value", [
    ("preset_rise_second_ns", 1.6659410000e+00 * 3),
    ("preset_fall_second_ns", 1.5677110000e+00 * 1.2),
    ("preset_rise_ns", 1.6659410000e+03),
    ("preset_fall_ns", None),
    ("preset_rise_second_ns", None),
])
def test_a_bad_preset_settling_fails(name, value):
    with pytest.raises(fit.FitError, match="PRESET|preset"):
        fitted({"cloop": {name: value}})


# Operating points started from the run before

SOLUTION_LOG = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
vctrl                                     0.64
b0                                           0
vreg                                  0.401234
xcore.p0                              0.123457
vbn                                   0.340891
xcore.xsample2.opb                    0.699991
vctrl#branch                       1.97122e-13


No. of Data Rows : 5206
"""


def test_operating_point_of_a_logged_run(tmp_path):
    (tmp_path / "line.log").write_text("Circuit: line\n" + SOLUTION_LOG + "RUN_COMPLETE\n")
    start = fit.operating_point(tmp_path, "line")
    assert start == {"xcore.p0": 0.123457, "vbn": 0.340891, "xcore.xsample2.opb": 0.699991}


def test_no_operating_point_without_a_log_or_its_table(tmp_path):
    assert fit.operating_point(tmp_path, "line") == {}
    (tmp_path / "line.log").write_text("Circuit: line\nRUN_COMPLETE\n")
    assert fit.operating_point(tmp_path, "line") == {}
    (tmp_path / "line.log").write_text(SOLUTION_LOG.split("Node ", 1)[0] + "\nNo. of Data Rows : 5206\n")
    assert fit.operating_point(tmp_path, "line") == {}

    # A garbled voltage gives that node no start
    (tmp_path / "line.log").write_text(SOLUTION_LOG.replace("0.123457", "nan"))
    assert "xcore.p0" not in fit.operating_point(tmp_path, "line")


def test_settle_deck_starts_from_the_given_nodes(tmp_path):
    start = {f"xcore.p{k}": 0.1 * k + 0.0123456789 for k in range(7)}
    text = (fit.settle_deck(tmp_path, "settle_high", 1, 0.51, 0.30, 3.2e9, start=start) / "settle_high.sp").read_text()
    lines = text.splitlines()
    nodesets = [number for number, line in enumerate(lines) if line.startswith(".nodeset")]
    assert len(nodesets) == 2
    assert nodesets[-1] < lines.index(".control")
    assert lines[nodesets[0]].split()[1:] == [f"v(xcore.p{k})={0.1 * k + 0.0123456789:.6g}" for k in range(6)]
    assert lines[nodesets[1]] == ".nodeset v(xcore.p6)=0.612346"
    assert "vstart=0.2800" in text and "vhold=0.5100" in text
    fit.prepare(text, "h", "n", "settle_high")

    # Without a start the copy has no .nodeset
    text = (fit.settle_deck(tmp_path, "settle_low", 2, 0.53, 0.32, 2.4e9) / "settle_low.sp").read_text()
    assert ".nodeset" not in text


def scripted_settle(monkeypatch, failures):
    """Replace run_deck with one that fails with each given message in turn, and record each deck's text."""
    decks = []

    def run_deck(name, header, netlist, folder, minutes=10, decks_folder=fit.DECKS):
        decks.append((Path(decks_folder) / f"{name}.sp").read_text())
        if len(decks) <= len(failures):
            raise fit.FitError(f"{name}: {failures[len(decks) - 1]}")
        return case_figures(name), 1.0
    monkeypatch.setattr(fit, "run_deck", run_deck)
    return decks


def test_a_settle_deck_with_no_operating_point_from_its_start_runs_again_without_it(monkeypatch, tmp_path, capsys):
    decks = scripted_settle(monkeypatch, ["Error: Transient op failed"])
    found, _ = fit.run_settle("settle_low", (2, 0.53, 0.32), 2.4e9, "h", "n", tmp_path, 5, fit.DECKS,
                              {"vbn": 0.34})
    assert found == case_figures("settle_low")
    assert len(decks) == 2
    assert ".nodeset v(vbn)=0.34" in decks[0] and ".nodeset" not in decks[1]
    assert "runs again without it" in capsys.readouterr().out


@pytest.mark.parametrize("failure, start", [
    ("Error: no such vector v(vreg)", {"vbn": 0.34}),
    ("Error: Transient op failed", {}),
], ids=["other failure", "no start"])
def test_a_settle_deck_is_not_run_again_otherwise(monkeypatch, tmp_path, failure, start):
    decks = scripted_settle(monkeypatch, [failure])
    with pytest.raises(fit.FitError, match=re.escape(failure)):
        fit.run_settle("settle_low", (2, 0.53, 0.32), 2.4e9, "h", "n", tmp_path, 5, fit.DECKS, start)
    assert len(decks) == 1


def test_each_settle_deck_starts_from_the_run_before(monkeypatch, tmp_path):
    # The line deck and the first settle deck leave different operating points in their logs
    levels = {"line": 0.111111, "settle_low": 0.222222}
    decks = {}

    def run_deck(name, header, netlist, folder, minutes=10, decks_folder=fit.DECKS):
        decks[name] = (Path(decks_folder) / f"{name}.sp").read_text()
        if name in levels:
            log = SOLUTION_LOG.replace("0.123457", f"{levels[name]:.6f}")
            (Path(folder) / f"{name}.log").write_text(log)
        return case_figures(name), 1.0
    monkeypatch.setattr(fit, "run_deck", run_deck)
    fit.fit_corner("h", "n", tmp_path, "tt", 0.70)
    assert ".nodeset" not in decks["line"]
    assert "v(xcore.p0)=0.111111" in decks["settle_low"]
    assert "v(xcore.p0)=0.222222" in decks["settle_high"]
    for name in ("settle_low", "settle_high"):
        nodesets = " ".join(line for line in decks[name].splitlines() if line.startswith(".nodeset"))
        assert "v(vbn)=0.340891" in nodesets
        assert not any(f"v({node})=" in nodesets for node in ("vdd", "vreg", "vctrl", "b0"))


# A bench that starts bias and pump settled

def recording_runner(ran):
    """The logged decks, with the name of every deck that the fit runs appended to ran."""
    runner = runner_from()

    def recording(name, *args):
        ran.append(name)
        return runner(name, *args)
    return recording


def test_settled_start_leaves_out_the_startup_deck(monkeypatch):
    ran = []
    params = fit.fit_corner("h", "n", "/tmp", "tt", 0.70, runner=recording_runner(ran), settled_start=True)
    assert "startup" not in ran and "interp_delay" in ran and "line" in ran
    assert params.t_start_s == 0.0
    assert any("start-up deck not run" in note for note in params.notes)

    # Every other parameter is the one the full fit gives
    full = fitted()
    assert full.t_start_s > 1e-9
    settled = json.loads(params.to_json())
    expected = json.loads(full.to_json())
    for table in (settled, expected):
        table.pop("t_start_s")
        table.pop("notes")
    assert settled == expected


def test_pump_deck_goes_straight_to_gmin_stepping():
    options = [line for line in (fit.DECKS / "pump.sp").read_text().splitlines() if line.startswith(".options")]
    assert len(options) == 1 and "noopiter" in options[0].split()


# A bench that never reads the monitor and runs at one input clock

def one_clock_runner(fin_hz, ran=None, changes=None):
    """The logged decks, with the settle deck of the case's own clock under the one-clock name."""
    runner = runner_from(changes)
    logged = "settle_high" if fin_hz == 3.2e9 else "settle_low"

    def run(name, *args):
        if ran is not None:
            ran.append(name)
        if name == fit.ONE_CLOCK_SETTLE:
            figures, cpu = runner(logged, *args)
            figures.update((changes or {}).get(name, {}))
            return {key: value for key, value in figures.items() if value is not None}, cpu
        return runner(name, *args)
    return run


def one_clock_fit(fin_hz, ran=None, changes=None):
    return fit.fit_corner("h", "n", "/tmp", "tt", 0.70, runner=one_clock_runner(fin_hz, ran, changes),
                          settled_start=True, monitor=False, fin_hz=fin_hz)


def test_a_fit_without_the_monitor_leaves_out_the_interpolator_deck():
    from model.loop import Loop, MissingParameter

    ran = []
    params = fit.fit_corner("h", "n", "/tmp", "tt", 0.70, runner=recording_runner(ran), monitor=False)
    assert "interp_delay" not in ran and "startup" in ran and "settle_high" in ran
    assert params.interp_delay_s is None
    assert any("interpolator deck not run" in note for note in params.notes)

    # Every other parameter is the one the full fit gives
    bare, full = json.loads(params.to_json()), json.loads(fitted().to_json())
    assert full["interp_delay_s"] == pytest.approx(case_figures("interp_delay")["interp_ps"] * 1e-12)
    for table in (bare, full):
        table.pop("interp_delay_s")
        table.pop("notes")
    assert bare == full

    # The loop runs, and the monitor fails where it is read
    loop = Loop(params, 2.4e9, 0.6, time_s=1e-6)
    loop.period(0, 2, preset=False, pden=True, code=5)
    with pytest.raises(MissingParameter, match="interp_delay_s"):
        loop.cycle(0, 2, preset=False, pden=True)


def test_a_fit_without_the_monitor_does_not_need_the_interpolator_figure():
    params = fit.fit_corner("h", "n", "/tmp", "tt", 0.70, runner=runner_from({"interp_delay": {"interp_ps": None}}),
                            monitor=False)
    assert params.interp_delay_s is None
    with pytest.raises(fit.FitError, match="interp_ps"):
        fitted({"interp_delay": {"interp_ps": None}})


@pytest.mark.parametrize("fin_hz", [2.4e9, 3.2e9])
def test_one_clock_fit_runs_the_settle_deck_at_that_clock_alone(fin_hz):
    from model.loop import follower_shift

    ran = []
    params = one_clock_fit(fin_hz, ran)
    assert ran.count(fit.ONE_CLOCK_SETTLE) == 1
    assert not {"settle_low", "settle_high", "interp_delay", "startup"} & set(ran)
    assert params.follower_shift_slope_v is None and params.follower_clock_hz == fin_hz

    # The shift at the fit's clock is the one the two-deck fit gives there
    full = fitted()
    assert follower_shift(params, fin_hz) == pytest.approx(follower_shift(full, fin_hz), abs=1e-12)
    if fin_hz == 2.4e9:
        assert params.follower_shift_v == full.follower_shift_v

    # Every parameter but the follower's and the decks left out is the full fit's
    one, expected = json.loads(params.to_json()), json.loads(full.to_json())
    for table in (one, expected):
        for name in ("follower_shift_v", "follower_shift_slope_v", "follower_clock_hz", "interp_delay_s",
                     "t_start_s", "notes"):
            table.pop(name)
    assert one == expected


def test_one_clock_shift_of_a_known_settle_point():
    # The 3.2 GHz case deck settles at VCTRL 0.5692 V, and 10 mV more control at the same VREG is 10 mV more shift
    base = one_clock_fit(3.2e9)
    logged = case_figures("settle_high")["settle_vctrl_v"]
    moved = one_clock_fit(3.2e9, changes={fit.ONE_CLOCK_SETTLE: {"settle_vctrl_v": logged + 0.010}})
    assert moved.follower_shift_v - base.follower_shift_v == pytest.approx(0.010, abs=1e-9)
    assert base.follower_shift_v == pytest.approx(0.015 + 0.009, abs=0.001)


def test_one_clock_fit_serves_no_other_clock():
    from model.loop import MissingParameter, follower_shift
    from model.search import accepted_band

    params = one_clock_fit(3.2e9)
    with pytest.raises(MissingParameter, match="3.2 GHz only"):
        follower_shift(params, 2.4e9)
    with pytest.raises(MissingParameter):
        accepted_band(params, 2.4e9)


@pytest.mark.parametrize("changes, reason", [
    ({fit.ONE_CLOCK_SETTLE: {"settle_clock_ghz": 2.4}}, "not 3.2 GHz"),
    ({fit.ONE_CLOCK_SETTLE: {"settle_drift_mv": -1.5}}, "still moved"),
    ({fit.ONE_CLOCK_SETTLE: {"settle_vreg_v": None}}, "settle_vreg_v"),
    ({fit.ONE_CLOCK_SETTLE: {"settle_vreg_v": 0.9}}, "outside the band curve"),
], ids=["swapped clock", "drifting", "missing", "off the curve"])
def test_a_bad_one_clock_settle_deck_fails(changes, reason):
    with pytest.raises(fit.FitError, match=reason):
        one_clock_fit(3.2e9, changes=changes)


def test_one_clock_settle_deck_starts_from_the_line_deck(monkeypatch, tmp_path):
    decks = {}

    def run_deck(name, header, netlist, folder, minutes=10, decks_folder=fit.DECKS):
        decks[name] = (Path(decks_folder) / f"{name}.sp").read_text()
        if name == "line":
            (Path(folder) / "line.log").write_text(SOLUTION_LOG.replace("0.123457", "0.111111"))
        return case_figures("settle_high" if name == fit.ONE_CLOCK_SETTLE else name), 1.0
    monkeypatch.setattr(fit, "run_deck", run_deck)
    fit.fit_corner("h", "n", tmp_path, "tt", 0.70, settled_start=True, monitor=False, fin_hz=3.2e9)
    assert sorted(decks) == sorted(["ladder", "pump", "cloop", "pfd", "line", fit.ONE_CLOCK_SETTLE])
    text = decks[fit.ONE_CLOCK_SETTLE]
    assert ".param fclock=3.2e+09 " in text and "v(xcore.p0)=0.111111" in text


def test_one_clock_fit_gives_the_loop_bench_the_same_stimulus():
    # Band, lock point, model bandwidth and preset that the loop bench reads, from both fits of the case decks
    sys.path.insert(0, str(ROOT / "benches"))
    import loop as bench
    from model.figures import model_bandwidth
    from model.search import accepted_band

    full = fitted()
    for fin_hz in (2.4e9, 3.2e9):
        one = one_clock_fit(fin_hz)
        band, vctrl, vreg = accepted_band(one, fin_hz)
        assert (band, vctrl, vreg) == pytest.approx(accepted_band(full, fin_hz), abs=1e-12)
        bandwidth = model_bandwidth(one, fin_hz)["bandwidth_hz"]
        assert bandwidth == pytest.approx(model_bandwidth(full, fin_hz)["bandwidth_hz"], rel=1e-9)
        assert bench.preset_vctrl(one, band, 1 / fin_hz, vctrl) == pytest.approx(
            bench.preset_vctrl(full, band, 1 / fin_hz, vctrl), abs=1e-12)

"""Branched ngspice run tests"""

import math
import os
from pathlib import Path

import numpy as np
import pytest

from parade_tap import branch, spice

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice/7nm_TT.pm"

# RC low pass with a 20 ps time constant, driven low until the branch point
RC = """* rc low pass
V1 in 0 PWL(0 0 120p 0 1n 0)
R1 in out 20k
C1 out 0 1f
.options method=trap
.tran 0.5p 400p 0 0.5p
.end
"""
TAU = 20e3 * 1e-15
BRANCH_AT = 100e-12
STEP_AT = 150e-12


def step_branches(volts=0.5, source="v1"):
    """The source held, and stepped with its corner at 120 ps kept, so that its chain of breakpoints goes on."""
    held = branch.Branch("held", [], "held.dat")
    stepped = branch.Branch("stepped", [f"alter @{source}[pwl] = [ 100p 0 120p 0 150p 0 150.1p {volts} 1n {volts} ]"],
                            "stepped.dat")
    return [held, stepped]


@pytest.fixture
def no_userinit(monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)


def test_branches_share_the_run_before_the_branch_point(tmp_path, no_userinit):
    logs = branch.run(RC, tmp_path, "rc", BRANCH_AT, step_branches(), ["v(out)"], minutes=1)
    assert set(logs) == {"held", "stepped"}
    held = spice.read_wrdata(tmp_path / "held.dat")
    stepped = spice.read_wrdata(tmp_path / "stepped.dat")
    before = held["time"] <= BRANCH_AT
    assert np.count_nonzero(before) > 100
    assert np.array_equal(held["time"][before], stepped["time"][:np.count_nonzero(before)])
    assert np.array_equal(held["v(out)"][before], stepped["v(out)"][:np.count_nonzero(before)])
    assert held["time"][-1] == pytest.approx(400e-12)
    assert stepped["time"][-1] == pytest.approx(400e-12)


def test_stepped_branch_follows_the_rc_response(tmp_path, no_userinit):
    branch.run(RC, tmp_path, "rc", BRANCH_AT, step_branches(0.5), ["v(out)"], minutes=1)
    held = spice.read_wrdata(tmp_path / "held.dat")
    stepped = spice.read_wrdata(tmp_path / "stepped.dat")

    # The held branch stays at zero, the stepped one rises with the time constant from the step
    assert np.max(np.abs(held["v(out)"])) < 1e-9
    for after in (10e-12, 20e-12, 60e-12):
        expected = 0.5 * (1 - math.exp(-after / TAU))
        assert np.interp(STEP_AT + after, stepped["time"], stepped["v(out)"]) == pytest.approx(expected, rel=0.02)


def test_branch_matches_a_run_from_the_start(tmp_path, no_userinit):
    branch.run(RC, tmp_path / "branched", "rc", BRANCH_AT, step_branches(0.5), ["v(out)"], minutes=1)
    whole = RC.replace("PWL(0 0 120p 0 1n 0)", "PWL(0 0 120p 0 150p 0 150.1p 0.5 1n 0.5)").replace(
        ".end\n", ".control\nset wr_singlescale\nset wr_vecnames\nrun\nwrdata whole.dat v(out)\n"
        "echo RUN_COMPLETE\n.endc\n.end\n")
    spice.run(whole, tmp_path / "whole", "whole", minutes=1)
    stepped = spice.read_wrdata(tmp_path / "branched" / "stepped.dat")
    reference = spice.read_wrdata(tmp_path / "whole" / "whole.dat")

    # Away from the edge of the step, where the two time grids differ, the waveforms agree
    grid = np.concatenate([np.linspace(BRANCH_AT, STEP_AT, 51), np.linspace(STEP_AT + 5e-12, 400e-12, 246)])
    difference = np.interp(grid, stepped["time"], stepped["v(out)"]) - np.interp(grid, reference["time"],
                                                                                 reference["v(out)"])
    assert np.max(np.abs(difference)) < 1e-5


def test_deck_with_a_control_block_raises(tmp_path, no_userinit):
    deck = RC.replace(".end\n", ".control\nrun\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError, match="control block"):
        branch.run(deck, tmp_path, "rc", BRANCH_AT, step_branches(), ["v(out)"], minutes=1)


def test_repeated_branch_names_raise(tmp_path, no_userinit):
    first, _ = step_branches()
    with pytest.raises(spice.SimulationError, match="distinct"):
        branch.run(RC, tmp_path, "rc", BRANCH_AT, [first, first], ["v(out)"], minutes=1)


def test_branch_point_after_the_end_raises(tmp_path, no_userinit):
    with pytest.raises(spice.SimulationError, match="before the branch point"):
        branch.run(RC, tmp_path, "rc", 500e-12, step_branches(), ["v(out)"], minutes=1)


def test_unknown_source_in_a_branch_raises(tmp_path, no_userinit):
    with pytest.raises(spice.SimulationError):
        branch.run(RC, tmp_path, "rc", BRANCH_AT, step_branches(source="vnosuch"), ["v(out)"], minutes=1)


def test_missing_vector_raises(tmp_path, no_userinit):
    with pytest.raises(spice.SimulationError, match="nosuch"):
        branch.run(RC, tmp_path, "rc", BRANCH_AT, step_branches(), ["v(nosuch)"], minutes=1)


def test_deck_error_raises(tmp_path, no_userinit):
    deck = RC.replace("R1 in out 20k", "R1 in out {20k")
    with pytest.raises(spice.SimulationError):
        branch.run(deck, tmp_path, "rc", BRANCH_AT, step_branches(), ["v(out)"], minutes=1)


def test_time_out_raises(tmp_path, no_userinit):
    deck = RC.replace(".tran 0.5p 400p 0 0.5p", ".tran 0.001p 1u 0 0.001p")
    with pytest.raises(spice.SimulationError, match="no result"):
        branch.run(deck, tmp_path, "slow", 0.9e-6, step_branches(), ["v(out)"], minutes=0.02)


def test_userinit_dir_is_read(tmp_path, monkeypatch):
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text(spice.spiceinit_text())
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    deck = f"""* nmos_slvt drain current
.include {MODELS}
Vd d 0 0.7
Vg g 0 PWL(0 0 10p 0.7 25p 0.7)
Nn1 d g 0 0 nmos_slvt l=20n nfin=2
.tran 1p 60p
.end
"""
    branches = [branch.Branch("on", [], "on.dat"), branch.Branch("off", ["alter @vg[pwl] = [ 0 0 10p 0.7 25p 0.7 35p 0 ]"], "off.dat")]
    branch.run(deck, tmp_path / "run", "nmos", 20e-12, branches, ["i(vd)"], minutes=1)
    assert not (tmp_path / "run" / ".spiceinit").exists()
    on = spice.read_wrdata(tmp_path / "run" / "on.dat")
    off = spice.read_wrdata(tmp_path / "run" / "off.dat")

    # Current flows out of the supply into the drain, and stops once the gate falls
    assert -1e-3 < on["i(vd)"][-1] < -5e-6
    assert abs(off["i(vd)"][-1]) < 0.01 * abs(on["i(vd)"][-1])


# Pause lines

@pytest.mark.parametrize("number", ["1 ", "46"])
@pytest.mark.parametrize("analysis", ["pause requested", "Too many iterations without convergence"])
def test_pause_at_the_stop_condition(number, analysis):
    lines = ["Using KLU as Direct Linear Solver", f"{number}: condition met: stop  when time > 1.84375e-08",
             f"doAnalyses: {analysis}", "run simulation interrupted"]
    assert branch.paused(lines)


@pytest.mark.parametrize("lines", [
    ["doAnalyses: TRAN:  Timestep too small; time = 1.2e-10", "tran simulation(s) aborted"],
    ["1 : condition met: stop  when time > 1e-09", "doAnalyses: TRAN:  Timestep too small", "run simulation interrupted"],
    ["1 : condition met: stop  when time > 1e-09", "doAnalyses: pause requested"],
    ["1 : condition met: stop  when time > 1e-09", "doAnalyses: pause requested", "run simulation interrupted",
     "Error: no such vector"],
])
def test_other_endings_are_not_a_pause(lines):
    assert not branch.paused(lines)

"""ngspice runner tests"""

import os
from pathlib import Path

import numpy as np
import pytest

from parade_tap import spice

CASES = Path(__file__).resolve().parent / "cases"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice/7nm_TT.pm"

DIVIDER = """* resistor divider
V1 in 0 PULSE(0 0.7 10p 20p 20p 300p 600p)
R1 in mid 1k
R2 mid 0 3k
C1 mid 0 2f
.tran 1p 400p
.meas tran vmid FIND v(mid) AT=250p
.control
set wr_singlescale
set wr_vecnames
run
wrdata divider.data v(in) v(mid)
echo RUN_COMPLETE
quit
.endc
.end
"""

TRANSISTOR = f"""* nmos_slvt drain current
.include {MODELS}
.temp 25
Vd d 0 0.7
Vg g 0 PULSE(0 0.7 10p 10p 10p 40p 100p)
Nn1 d g 0 0 nmos_slvt l=20n nfin=2
.meas tran ion FIND i(Vd) AT=40p
.meas tran ioff FIND i(Vd) AT=5p
.control
tran 1p 60p
echo RUN_COMPLETE
quit
.endc
.end
"""


@pytest.fixture
def no_userinit(monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)


# Real runs

def test_divider_runs(tmp_path, no_userinit):
    log = spice.run(DIVIDER, tmp_path, "divider", minutes=1)
    assert (tmp_path / "divider.sp").is_file()
    assert (tmp_path / "divider.log").read_text() == log
    assert "osdi" in (tmp_path / ".spiceinit").read_text()

    # Check the settled divider output, 3/4 of the step
    assert spice.values(log)["vmid"] == pytest.approx(0.525, rel=1e-3)
    data = spice.read_wrdata(tmp_path / "divider.data")
    assert list(data) == ["time", "v(in)", "v(mid)"]
    assert data["time"][-1] == pytest.approx(400e-12)
    assert np.max(data["v(mid)"]) == pytest.approx(0.525, rel=1e-3)


def test_transistor_loads_osdi(tmp_path, no_userinit):
    figures = spice.values(spice.run(TRANSISTOR, tmp_path, "nmos", minutes=2))

    # Current flows out of the supply into the drain, so i(Vd) is negative
    assert -1e-3 < figures["ion"] < -5e-6
    assert abs(figures["ioff"]) < 0.01 * abs(figures["ion"])


def test_userinit_dir_is_respected(tmp_path, monkeypatch):
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text(spice.spiceinit_text())
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    run_folder = tmp_path / "run"
    figures = spice.values(spice.run(TRANSISTOR, run_folder, "nmos", minutes=2))
    assert not (run_folder / ".spiceinit").exists()
    assert figures["ion"] < -5e-6


def test_meas_deck_runs_once(tmp_path, no_userinit):
    deck = DIVIDER.replace("echo RUN_COMPLETE\nquit\n", "echo RUN_COMPLETE\n")
    log = spice.run(deck, tmp_path, "once", minutes=1)
    assert log.count("Doing analysis") == 1
    assert "quit" in (tmp_path / "once.sp").read_text().split("echo RUN_COMPLETE")[1]


# Failing runs

def test_syntax_error_raises(tmp_path, no_userinit):
    deck = DIVIDER.replace("R2 mid 0 3k", "R2 mid 0 {3k")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "syntax", minutes=1)


def test_unknown_model_raises(tmp_path, no_userinit):
    deck = TRANSISTOR.replace("nmos_slvt", "nmos_nokit")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "model", minutes=1)


def test_missing_marker_raises(tmp_path, no_userinit):
    deck = DIVIDER.replace("echo RUN_COMPLETE\n", "")
    with pytest.raises(spice.SimulationError, match="RUN_COMPLETE"):
        spice.run(deck, tmp_path, "marker", minutes=1)
    assert not (tmp_path / "marker.log").exists()


def test_unreached_marker_raises(tmp_path, no_userinit):
    deck = DIVIDER.replace("echo RUN_COMPLETE\nquit\n", "quit\necho RUN_COMPLETE\n")
    with pytest.raises(spice.SimulationError, match="did not finish"):
        spice.run(deck, tmp_path, "early", minutes=1)


def test_exit_code_raises(tmp_path, no_userinit):
    deck = DIVIDER.replace("echo RUN_COMPLETE\nquit\n", "echo RUN_COMPLETE\nquit 3\n")
    with pytest.raises(spice.SimulationError, match="exit 3"):
        spice.run(deck, tmp_path, "exit", minutes=1)


def test_failed_meas_raises(tmp_path, no_userinit):
    deck = DIVIDER.replace("AT=250p", "AT=900p")
    with pytest.raises(spice.SimulationError, match="vmid"):
        spice.run(deck, tmp_path, "meas", minutes=1)


def test_missing_vector_raises(tmp_path, no_userinit):
    deck = DIVIDER.replace("v(in) v(mid)", "v(in) v(nosuch)")
    with pytest.raises(spice.SimulationError, match="nosuch"):
        spice.run(deck, tmp_path, "vector", minutes=1)


def test_time_out_raises(tmp_path, no_userinit):
    deck = DIVIDER.replace("tran 1p 400p", "tran 0.01p 1u")
    with pytest.raises(spice.SimulationError, match="no result"):
        spice.run(deck, tmp_path, "slow", minutes=0.01)


# Log checks

@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-22",
    "tran simulation(s) aborted",
    "Error: no such vector v(x)",
    "Error on line 12 : rx a b",
    "Unable to open file sub.sp",
    "Undefined parameter [wire]",
    "Too few parameters for subcircuit type \"pt_stage\" (instance: xs1)",
    "Too many parameters for subcircuit type \"pt_stage\" (instance: xs1)",
    "Error: could not find a valid modelname",
    " .meas tran tbad trig v(a) val=5 rise=1 targ v(a) val=6 rise=1 failed!",
])
def test_check_log_finds_error(line):
    with pytest.raises(spice.SimulationError):
        spice.check_log(f"Circuit: * bench\n{line}\nRUN_COMPLETE\n")


def test_check_log_passes_figure_names():
    log = "static_error = 1.2e-12\nerror_count.max = 0\nRUN_COMPLETE\n"
    spice.check_log(log)
    assert spice.values(log) == {"static_error": 1.2e-12, "error_count.max": 0.0}


def test_values_reads_meas_lines():
    log = (
        "vmax                =  5.000000e-01 at=  2.185000e-10\n"
        "TDelay              =  -4.1e-12 targ=  1.0e-10 trig=  1.04e-10\n"
        "plain = 3\n"
        "Stack = 0 bytes.\n"
        "Total analysis time (seconds) = 0.004\n"
    )
    assert spice.values(log) == {"vmax": 0.5, "tdelay": -4.1e-12, "plain": 3.0}


# Output files

def test_read_wrdata_case():
    data = spice.read_wrdata(CASES / "wrdata_divider.data")
    assert list(data) == ["time", "v(in)", "v(mid)"]
    assert data["time"].size == 71
    assert data["time"][-1] == pytest.approx(200e-12)
    assert data["v(in)"][20] == pytest.approx(0.7)
    assert data["v(mid)"][47] == pytest.approx(0.52464387)


def test_read_wrdata_lowers_names():
    data = spice.read_wrdata(CASES / "wrdata_names.data")
    assert list(data) == ["time", "v(xdut.p0)", "v(xdut.n0)"]
    assert data["v(xdut.p0)"] == pytest.approx([0.1, 0.2, 0.3])
    assert data["v(xdut.n0)"] == pytest.approx([0.4, 0.3, 0.2])


@pytest.mark.parametrize("name", [
    "wrdata_ragged.data",
    "wrdata_text.data",
    "wrdata_header.data",
    "wrdata_header_only.data",
    "wrdata_empty.data",
    "wrdata_no_names.data",
    "wrdata_two_scales.data",
    "wrdata_missing.data",
])
def test_read_wrdata_garbled_raises(name):
    with pytest.raises(ValueError):
        spice.read_wrdata(CASES / name)


# KLU fallback

KLU_DECK = "* t\n.options method=trap rshunt=1e8 klu\nR1 a 0 1\n.tran 1p 2p\n"


def test_without_klu_drops_the_option_only():
    assert spice.without_klu(KLU_DECK) == "* t\n.options method=trap rshunt=1e8\nR1 a 0 1\n.tran 1p 2p\n"
    assert spice.without_klu(".option klu method=gear\n") == ".option method=gear\n"
    assert spice.without_klu(".options method=trap\n* klu in a comment\n") is None


def fake_runs(monkeypatch, failures):
    """run_once that fails with the next message of failures while the deck asks for KLU."""
    decks = []

    def run_once(deck, folder, name, minutes=20):
        decks.append(deck)
        if " klu" in deck and failures:
            raise spice.SimulationError(f"{name}: {failures.pop(0)}")
        if failures and failures[0] == "always":
            raise spice.SimulationError(f"{name}: Error: Transient op failed, timestep too small")
        return "log"

    monkeypatch.setattr(spice, "run_once", run_once)
    return decks


def test_solver_failure_with_klu_reruns_without(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, ["Error: Transient op failed, timestep too small"])
    assert spice.run(KLU_DECK, tmp_path, "cloop") == "log"
    assert len(decks) == 2 and "klu" in decks[0] and "klu" not in decks[1]


def test_other_failure_with_klu_is_not_rerun(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, ["Error: no such vector v(x)"])
    with pytest.raises(spice.SimulationError, match="no such vector"):
        spice.run(KLU_DECK, tmp_path, "loop")
    assert len(decks) == 1


def test_failure_without_klu_is_not_rerun(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, ["always"])
    with pytest.raises(spice.SimulationError, match="op failed"):
        spice.run(KLU_DECK.replace(" klu", ""), tmp_path, "pump")
    assert len(decks) == 1


def test_rerun_that_fails_raises(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, ["Error: Transient op failed", "always"])
    with pytest.raises(spice.SimulationError, match="op failed"):
        spice.run(KLU_DECK, tmp_path, "cloop")
    assert len(decks) == 2


# Half step rerun

STEP_DECK = "* t\n.options method=trap klu\nR1 a 0 1\n.control\ntran 2p $&stop 0 2p\necho RUN_COMPLETE\n.endc\n"
STEP_FAILURE = "doAnalyses: TRAN:  Timestep too small; time = 6.04667e-10, timestep = 2.5e-24: trouble with node \"vdd\""


def test_finer_step_halves_print_and_maximum_step():
    assert spice.finer_step("tran 2p $&stop 0 2p\n") == "tran 1p $&stop 0 1p\n"
    assert spice.finer_step(".control\n  tran 1p 2.4n 0 5p\ntran 2p 8n 0 20p\n") == ".control\n  tran 0.5p 2.4n 0 2.5p\ntran 1p 8n 0 10p\n"
    assert spice.finer_step(".tran 2e-12 1.4063e-08 0 2e-12 uic\n") == ".tran 1e-12 1.4063e-08 0 1e-12 uic\n"


def test_finer_step_without_maximum_step_is_none():
    assert spice.finer_step("* t\n.tran 1p 2p\n") is None
    assert spice.finer_step("tran 2p $&stop 0 $&step\n") is None


def fake_step_runs(monkeypatch, failures):
    """run_once that fails with the next message of failures."""
    decks = []

    def run_once(deck, folder, name, minutes=20):
        decks.append(deck)
        if failures:
            raise spice.SimulationError(f"{name}: {failures.pop(0)}")
        return "log"

    monkeypatch.setattr(spice, "run_once", run_once)
    return decks


def test_step_failure_reruns_at_half_step(monkeypatch, tmp_path):
    decks = fake_step_runs(monkeypatch, [STEP_FAILURE, STEP_FAILURE])
    assert spice.run(STEP_DECK, tmp_path, "interp_delay") == "log"
    assert len(decks) == 3
    assert "klu" in decks[0] and "klu" not in decks[1] and "klu" not in decks[2]
    assert "tran 2p $&stop 0 2p" in decks[1] and "tran 1p $&stop 0 1p" in decks[2]


def test_notes_of_a_rerun_hold_no_error_words(monkeypatch, tmp_path, capsys):
    fake_step_runs(monkeypatch, [STEP_FAILURE, STEP_FAILURE])
    spice.run(STEP_DECK, tmp_path, "interp_delay")
    printed = capsys.readouterr().out
    assert printed.count("note: interp_delay stopped") == 2
    assert "Timestep too small" not in printed and "time step too small" in printed


def test_step_failure_at_half_step_raises(monkeypatch, tmp_path):
    decks = fake_step_runs(monkeypatch, [STEP_FAILURE] * 3)
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        spice.run(STEP_DECK, tmp_path, "interp_delay")
    assert len(decks) == 3


def test_operating_point_failure_gets_no_half_step(monkeypatch, tmp_path):
    decks = fake_step_runs(monkeypatch, ["Error: Transient op failed, timestep too small"] * 2)
    with pytest.raises(spice.SimulationError, match="op failed"):
        spice.run(STEP_DECK, tmp_path, "startup")
    assert len(decks) == 2

"""Icarus and cocotb runs of pt_ctrl around the model"""

import json
import os
from dataclasses import asdict, dataclass
from pathlib import Path

from cocotb_tools.runner import get_results, get_runner

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
SOURCES = [ROOT / "rtl" / name for name in ("pt_ctrl_pkg.sv", "pt_lane_dec.sv", "pt_ctrl.sv")]


@dataclass
class StartCase:
    fin_hz: float
    vctrl: float = 0.0
    pden_delay_s: float = 0.0
    forced_band: int | None = None
    start_band: int = 0
    rate_change: tuple[float, float] | None = None
    name: str = ""


@dataclass
class StartResult:
    name: str
    lock_time_s: float | None
    relock_time_s: float | None
    band: int
    harmonic: bool
    cal_fail: bool
    locked: bool
    delay_s: float
    cycles: int
    pden_rises: int
    signature: str


def simulate(folder, test, setup):
    """Build pt_ctrl, run one cocotb test on it and return what the test wrote."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    given = folder / "input.json"
    taken = folder / "output.json"
    given.write_text(json.dumps(setup))
    taken.unlink(missing_ok=True)

    # Build with Icarus
    runner = get_runner("icarus")
    try:
        runner.build(sources=SOURCES, hdl_toplevel="pt_ctrl", build_dir=folder / "build", always=True,
                     timescale=("1ns", "1ps"), log_file=folder / "build.log")
    except Exception as error:
        raise RuntimeError(f"Icarus build failed, see {folder / 'build.log'}: {error}") from error

    # Run the test with the repository root importable
    path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    try:
        runner.test(test_module="closed_loop", hdl_toplevel="pt_ctrl", testcase=test, test_dir=HERE,
                    build_dir=folder / "build", results_xml=str(results), log_file=folder / "test.log",
                    extra_env={"PT_INPUT": str(given), "PT_OUTPUT": str(taken), "PYTHONPATH": path})
    except Exception as error:
        raise RuntimeError(f"cocotb run failed, see {folder / 'test.log'}: {error}") from error
    if not results.exists() or not taken.exists():
        raise RuntimeError(f"cocotb run left no results, see {folder / 'test.log'}")
    tests, failed = get_results(results)
    return json.loads(taken.read_text()), tests, failed


def tally(output):
    """Failed checks and failed case names of a finished run; an unfinished or garbled run raises."""
    try:
        planned, results = output["planned"], output["results"]
        names = [result["name"] for result in results]
        failures = {result["name"]: result["failures"] for result in results}
    except (KeyError, TypeError) as error:
        raise ValueError(f"unreadable results: {error!r}") from None
    if not planned:
        raise ValueError("no cases were planned")
    if names != planned:
        missing = [name for name in planned if name not in names]
        raise ValueError(f"the run stopped before {', '.join(missing) or 'the planned cases'}")
    if any(not isinstance(messages, list) or not all(isinstance(text, str) for text in messages)
           for messages in failures.values()):
        raise ValueError("a case's failures are not a list of messages")
    failed = [name for name in planned if failures[name]]
    return sum(len(messages) for messages in failures.values()), failed, failures


def run_start_cases(params, cases, folder, max_cycles=4000, hold_cycles=64):
    """Run every start case from reset in one cocotb run."""
    setup = {
        "params": params.to_json(),
        "start_cases": [dict(asdict(case), name=case.name or f"case{number}") for number, case in enumerate(cases)],
        "max_cycles": max_cycles,
        "hold_cycles": hold_cycles,
    }
    results, tests, failed = simulate(Path(folder) / "start_cases", "start_cases", setup)
    if tests != 1 or failed or len(results) != len(cases):
        raise RuntimeError(f"start cases stopped after {len(results)} of {len(cases)} cases")
    return [StartResult(**result) for result in results]

"""Figures of the routed pt_ctrl"""

import math
import os
import re
import subprocess
from pathlib import Path

CONFIG = Path(__file__).resolve().parents[2] / "flow" / "config.mk"

TIMING_KEYS = ("corner", "libraries", "setup_slack_s", "hold_slack_s", "derate_pins", "late_derate", "early_derate")
VIOLATION = re.compile(r"^violation type: \S.*$", re.MULTILINE)
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")

# OpenSTA keeps delays in single precision, so a derate read back from arrivals is good to a few parts in 1e7
DERATE_DIGITS = 3


def report_text(path):
    """Text of a report that the flow or the timing step must have written."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no report {path}")
    return path.read_text()


def read_timing(text):
    """Figures of one corner's timing report, slacks in ns."""
    values = {}
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != "end":
        raise ValueError("the timing report is empty or did not finish")
    for line in lines[:-1]:
        parts = line.split()
        if len(parts) != 2 or parts[0] not in TIMING_KEYS:
            raise ValueError(f"unreadable timing line {line!r}")
        if parts[0] in values:
            raise ValueError(f"{parts[0]} given twice")
        values[parts[0]] = parts[1]
    missing = [key for key in TIMING_KEYS if key not in values]
    if missing:
        raise ValueError(f"the timing report has no {', '.join(missing)}")

    figures = {"corner": values["corner"]}
    for key in TIMING_KEYS[1:]:
        try:
            number = float(values[key])
        except ValueError:
            raise ValueError(f"{key} is not a number: {values[key]!r}") from None
        if not math.isfinite(number):
            raise ValueError(f"{key} is not finite: {values[key]}")
        figures[key] = number

    # A slack of 1e30 s is OpenSTA's infinity, left where no path was timed
    for key in ("setup_slack_s", "hold_slack_s"):
        if abs(figures[key]) > 1e-6:
            raise ValueError(f"{key} of {values[key]} s is no timed path")
    for key in ("libraries", "derate_pins"):
        if figures[key] < 1 or figures[key] != int(figures[key]):
            raise ValueError(f"{key} is {values[key]}, not a count of at least one")
    for key in ("late_derate", "early_derate"):
        if not 0.5 < figures[key] < 1.5:
            raise ValueError(f"{key} of {values[key]} is no derate")
    figures["setup_slack_ns"] = figures.pop("setup_slack_s") * 1e9
    figures["hold_slack_ns"] = figures.pop("hold_slack_s") * 1e9
    return figures


def derate_pct(figures):
    """Derate applied at a corner, the smaller of its late and early sides, in percent."""
    late = (figures["late_derate"] - 1) * 100
    early = (1 - figures["early_derate"]) * 100
    return round(min(late, early), DERATE_DIGITS)


def worst_corners(reports):
    """Worst setup and hold slack and smallest derate over the corners' reports."""
    if len(reports) < 2:
        raise ValueError("the slow and the fast corner must both be timed")
    names = [report["corner"] for report in reports]
    if len(set(names)) != len(names):
        raise ValueError(f"a corner is timed twice: {names}")
    return {
        "setup_slack_ns": min(report["setup_slack_ns"] for report in reports),
        "hold_slack_ns": min(report["hold_slack_ns"] for report in reports),
        "derate_pct": min(derate_pct(report) for report in reports),
    }


def route_violations(report_text, log_text):
    """Violations left by the detailed router, from its report, checked against its log's last count."""
    counts = ROUTER_COUNT.findall(log_text)
    if not counts:
        raise ValueError("the router's log has no violation count")
    logged = int(counts[-1])

    entries = len(VIOLATION.findall(report_text))
    if report_text.strip() and entries == 0:
        raise ValueError("the router's report holds no readable violation")
    if entries != logged:
        raise ValueError(f"the router's report lists {entries} violations, its log {logged}")
    return entries


def flow_variables(names, config=CONFIG):
    """Values of the flow's own make variables for pt_ctrl, each a list of words."""
    if not os.environ.get("FLOW_HOME"):
        raise ValueError("FLOW_HOME is not set")
    command = ["make", "--no-print-directory", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={config}", "WORK_HOME=/nonexistent"] + [f"print-{name}" for name in names]
    run = subprocess.run(command, capture_output=True, text=True, cwd=Path(config).parents[1], timeout=120)
    if run.returncode != 0:
        raise ValueError(f"make print failed:\n{run.stderr}")
    values = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise ValueError(f"the flow sets no {', '.join(missing)}")
    return values

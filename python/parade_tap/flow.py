"""Figures of the routed pt_ctrl"""

import math
import os
import re
import subprocess
from pathlib import Path

CONFIG = Path(__file__).resolve().parents[2] / "flow" / "config.mk"

TIMING_KEYS = ("corner", "libraries", "setup_slack_s", "hold_slack_s", "slew_violations", "cap_violations",
               "checks_clean", "derate_pins", "late_derate", "early_derate")
COUNT_KEYS = ("slew_violations", "cap_violations")
VIOLATION = re.compile(r"^violation type: \S.*$", re.MULTILINE)
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANNOTATION_COUNT = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
DRIVER_KINDS = ("cell", "unloaded", "constant", "port")
ESCAPE = re.compile(r"\\(.)")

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
    for key in COUNT_KEYS:
        if figures[key] < 0 or figures[key] != int(figures[key]):
            raise ValueError(f"{key} is {values[key]}, not a count")
        figures[key] = int(figures[key])
    if figures["checks_clean"] not in (0, 1):
        raise ValueError(f"checks_clean is {values['checks_clean']}, not 0 or 1")
    figures["checks_clean"] = bool(figures["checks_clean"])
    for key in ("late_derate", "early_derate"):
        if not 0.5 < figures[key] < 1.5:
            raise ValueError(f"{key} of {values[key]} is no derate")
    figures["setup_slack_ns"] = figures.pop("setup_slack_s") * 1e9
    figures["hold_slack_ns"] = figures.pop("hold_slack_s") * 1e9
    return figures


def plain_name(name):
    """Pin name without the backslashes that OpenSTA puts before brackets inside an instance name."""
    return ESCAPE.sub(r"\1", name)


def read_drivers(text):
    """Kind of every driver pin and input port of the block, by name."""
    kinds = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 2 or parts[1] not in DRIVER_KINDS:
            raise ValueError(f"unreadable driver line {line!r}")
        name = plain_name(parts[0])
        if name in kinds:
            raise ValueError(f"driver {name} listed twice")
        kinds[name] = parts[1]
    if not kinds:
        raise ValueError("the driver list is empty")
    return kinds


def read_annotation(report, drivers):
    """Drivers that the SPEF leaves without parasitics, from report_parasitic_annotation -report_unannotated.

    Returns the number of drivers, the unannotated ones by kind, and the partially annotated ones. A listed
    count that differs from the pins listed under it, or a pin that is not a driver, fails.
    """
    kinds = read_drivers(drivers)
    sections = {}
    current = None
    for line in report.splitlines():
        if not line.strip():
            continue
        found = ANNOTATION_COUNT.match(line)
        if found:
            current = found.group(2)
            if current in sections:
                raise ValueError(f"the annotation report gives the {current} drivers twice")
            sections[current] = (int(found.group(1)), [])
        elif line.startswith("  ") and current == "partially unannotated" and sections[current][1]:
            continue
        elif line.startswith(" ") and not line.startswith("  ") and current is not None:
            sections[current][1].append(plain_name(line.strip()))
        else:
            raise ValueError(f"unreadable annotation line {line!r}")
    for name in ("unannotated", "partially unannotated"):
        if name not in sections:
            raise ValueError(f"the annotation report has no count of {name} drivers")
        count, pins = sections[name]
        if count != len(pins):
            raise ValueError(f"the annotation report counts {count} {name} drivers and lists {len(pins)}")
        strangers = [pin for pin in pins if pin not in kinds]
        if strangers:
            raise ValueError(f"{strangers[0]} is listed as {name} but is no driver of the block")

    unannotated = {kind: [] for kind in DRIVER_KINDS}
    for pin in sections["unannotated"][1]:
        unannotated[kinds[pin]].append(pin)
    return {"drivers": len(kinds), "unannotated": unannotated, "partial": sections["partially unannotated"][1]}


def missing_parasitics(annotation):
    """Drivers of a load with no parasitics or only some, which make the slack unsound."""
    return annotation["unannotated"]["cell"] + annotation["partial"]


def setup_findings(text):
    """Findings of check_setup -verbose, one entry for each warning with the objects listed under it."""
    findings = []
    for line in text.splitlines():
        if not line.strip():
            continue
        if line[0].isspace() and findings:
            findings[-1] += "\n" + line
        else:
            findings.append(line)
    return findings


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
        "slew_violations": max(report["slew_violations"] for report in reports),
        "cap_violations": max(report["cap_violations"] for report in reports),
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

"""ngspice runs and output files"""

import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np

MARKER = "RUN_COMPLETE"

ERROR_PATTERNS = [
    r"(?<![\w.])error\b",
    r"simulation(?:s|\(s\))? aborted",
    r"timestep too small",
    r"doanalyses",
    r"no such vector",
    r"unable to open",
    r"too few parameters",
    r"too many parameters",
    r"undefined parameter",
    r"could not find a valid modelname",
    r"expression err",
    r"cannot compute substitute",
    r"\.meas(ure)?\b.*\bfailed",
]
ERROR_RE = re.compile("|".join(ERROR_PATTERNS), re.IGNORECASE)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NUMBER_RE = re.compile(NUMBER)

# Accept a .meas result alone on its line or followed by at=, from=, targ= and the like
FIGURE_RE = re.compile(
    rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})"
    r"(?:\s*$|\s+[A-Za-z]\w*\s*=)"
)


class SimulationError(RuntimeError):
    pass


# KLU ran the transients about a quarter faster with the same waveforms, but found no operating point in some
# ss_cold decks that the default solver solves, so a deck that stops there runs once more without it
KLU_RE = re.compile(r"^(\s*\.options?\b.*?)\s+klu\b", re.IGNORECASE | re.MULTILINE)
SOLVER_FAILURE_RE = re.compile(r"op failed|operating point|initial timepoint|timestep too small", re.IGNORECASE)


def without_klu(deck):
    """The deck with KLU taken off its option lines, or None when it asks for no KLU."""
    text, count = KLU_RE.subn(r"\1", deck)
    return text if count else None


# A transient can stop on its time step at one exact corner (the interpolator deck at ff, 0.735 V and -40 C at a
# 2 ps maximum step) and pass a degree or a millivolt away, so such a deck runs once more at half its maximum step
STEP_FAILURE_RE = re.compile(r"doAnalyses: TRAN:\s+Timestep too small", re.IGNORECASE)
TRAN_RE = re.compile(r"^(\s*\.?tran\s+)(\S+)(\s+\S+\s+\S+\s+)(\S+)", re.IGNORECASE | re.MULTILINE)
STEP_RE = re.compile(r"^((?:\d+(?:\.\d*)?|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$", re.IGNORECASE)
SIGNOFF_WORDS_RE = re.compile(r"Timestep too small")


def _noted(failure):
    """A failure as a note says it, in words that signoff does not take for an error of the rerun that follows."""
    return SIGNOFF_WORDS_RE.sub("time step too small", str(failure))


def _half(step):
    match = STEP_RE.match(step)
    if not match:
        return None
    return f"{float(match.group(1)) / 2:g}{match.group(2)}"


def finer_step(deck):
    """The deck with the print and maximum step of each tran line halved, or None when no line gives both."""
    count = 0

    def halve(match):
        nonlocal count
        first, last = _half(match.group(2)), _half(match.group(4))
        if first is None or last is None:
            return match.group(0)
        count += 1
        return f"{match.group(1)}{first}{match.group(3)}{last}"

    text = TRAN_RE.sub(halve, deck)
    return text if count else None


def spiceinit_text():
    # Print 10 digits as the signoff start-up file does, so that a run outside signoff matches it
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return (
        "set num_threads=1\n"
        "set ng_nomodcheck\n"
        "set norefvalue\n"
        "set numdgt=10\n"
        f"osdi {pdk_root}/asap7/models/osdi/bsimcmg.osdi\n"
    )


NODE_LINE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s+({NUMBER})\s*$")


def initial_solution(log, driven=()):
    """Node voltages of the initial transient solution that ngspice printed, less the driven nodes.

    Returns an empty dict when the log holds no such table, and raises ValueError on an unreadable one.
    """
    _, found, rest = log.partition("Initial Transient Solution")
    if not found:
        return {}
    voltages = {}
    for line in rest.split("No. of Data Rows", 1)[0].splitlines():
        match = NODE_LINE.match(line)
        if match and match.group(1).lower() not in driven:
            voltages[match.group(1).lower()] = float(match.group(2))
    if not voltages:
        raise ValueError("the initial transient solution holds no node voltages")
    if not all(math.isfinite(value) for value in voltages.values()):
        raise ValueError("the initial transient solution holds a NaN or infinite node voltage")
    return voltages


def first_error(log):
    for line in log.splitlines():
        if ERROR_RE.search(line):
            return line.strip()
    return None


def check_log(log, name="run"):
    """Raise SimulationError when a log shows an error or lacks the completion marker."""
    # Find the first error line
    error = first_error(log)
    if error:
        raise SimulationError(f"{name}: {error}")

    # Require the completion marker on a line of its own
    if not any(line.strip() == MARKER for line in log.splitlines()):
        raise SimulationError(f"{name}: no {MARKER} in the log, the run did not finish")


def end_control(deck):
    lines = deck.splitlines()
    marker = [k for k, line in enumerate(lines) if line.strip().lower() == f"echo {MARKER.lower()}"]
    if not marker:
        raise SimulationError(f"the deck has no 'echo {MARKER}' line")

    # Quit after the marker, because ngspice -b reruns every analysis after the control block of a
    # deck holding .meas lines, which doubles the run time
    following = [line.strip().lower() for line in lines[marker[0] + 1:] if line.strip()]
    if not following or following[0].split()[0] not in ("quit", "exit"):
        lines.insert(marker[0] + 1, "quit")
    return "\n".join(lines) + "\n"


def run(deck: str, folder, name: str, minutes: float = 20, halve_first: bool = False) -> str:
    """Run a deck in batch mode and return its log, raising SimulationError on any failure.

    With halve_first, a KLU transient that stopped on its time step goes straight to the default solver at half
    the step, skipping the default solver at the same step.
    """
    try:
        return run_once(deck, folder, name, minutes)
    except SimulationError as failure:
        stopped = failure
    fallback = without_klu(deck)
    if fallback is not None and halve_first and STEP_FAILURE_RE.search(str(stopped)):
        stopped, deck = stopped, fallback
    elif fallback is not None and SOLVER_FAILURE_RE.search(str(stopped)):
        print(f"note: {name} stopped with KLU ({_noted(stopped)}), repeated with the default solver", flush=True)
        try:
            return run_once(fallback, folder, name, minutes)
        except SimulationError as failure:
            stopped, deck = failure, fallback

    # Try half the maximum step where the transient stopped on its step
    finer = finer_step(deck) if STEP_FAILURE_RE.search(str(stopped)) else None
    if finer is None:
        raise stopped
    print(f"note: {name} stopped on its time step ({_noted(stopped)}), repeated at half the maximum step", flush=True)
    return run_once(finer, folder, name, minutes)


def run_once(deck: str, folder, name: str, minutes: float = 20) -> str:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        deck = end_control(deck)
    except SimulationError as missing:
        raise SimulationError(f"{name}: {missing}") from None

    # Write the deck and a start-up file
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    if not os.environ.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text(spiceinit_text())

    # Run ngspice in the folder, its output line-buffered because a note on stderr can otherwise land
    # inside a printed figure
    print(f"{name}: ngspice {deck_path}", flush=True)
    command = ["ngspice", "-b", deck_path.name]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL"] + command
    start = time.monotonic()
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(log_path, "w") as log_file:
            result = subprocess.run(
                command,
                cwd=folder,
                stdin=subprocess.DEVNULL,
                stdout=log_file,
                stderr=subprocess.STDOUT,
                env=environment,
                timeout=minutes * 60,
            )
    except subprocess.TimeoutExpired as timeout:
        raise SimulationError(f"{name}: no result after {minutes:g} min, see {log_path}") from timeout
    except FileNotFoundError as missing:
        raise SimulationError(f"{name}: ngspice not found") from missing

    # Judge the log
    log = log_path.read_text(errors="replace")
    if result.returncode != 0:
        lines = [line.strip() for line in log.splitlines() if line.strip()]
        reason = first_error(log) or (lines[-1] if lines else "empty log")
        raise SimulationError(f"{name}: ngspice exit {result.returncode} ({reason}), see {log_path}")
    check_log(log, name)
    print(f"{name}: finished in {time.monotonic() - start:.1f} s", flush=True)
    return log


def read_wrdata(path) -> dict:
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data")

    # Check the header
    names = [name.lower() for name in lines[0].split()]
    if any(NUMBER_RE.fullmatch(name) for name in names):
        raise ValueError(f"{path}: the first line holds numbers, not names (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated names in the header (set wr_singlescale)")

    # Parse the rows
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as garbled:
        raise ValueError(f"{path}: {garbled}") from garbled
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: {data.shape[1]} columns, header names {len(names)}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite value")
    return {name: data[:, k] for k, name in enumerate(names)}


def values(log: str) -> dict:
    """The name = number results of a log, names lower-cased."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE_RE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures

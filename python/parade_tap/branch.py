"""Branched ngspice runs"""

import ctypes
import ctypes.util
import json
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

# The worker at the end of this file runs as a script outside the package, so it takes nothing from it
LIBRARY = "ngspice"


class Branch:
    """One continuation: commands before the run resumes, and the file its vectors go to.

    A PWL source sets its next breakpoint only when the run lands on one of its corners, so a PWL that a branch
    alters must keep, exactly as written in the deck, the source's first corner after the branch point. Otherwise
    its later corners get no breakpoints, and trapezoidal integration rings after each of them.
    """

    def __init__(self, name, commands, data):
        self.name = name
        self.commands = list(commands)
        self.data = data


def run(deck: str, folder, name: str, stop_time: float, branches, vectors, minutes: float = 20) -> dict:
    """Run a transient deck up to stop_time once, then each branch from that state to the end.

    The deck must hold no control block. Every branch writes the whole run, the shared part included, with wrdata.
    Returns the log of each branch (the shared part first), and raises SimulationError on any failure.
    """
    from parade_tap import spice

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if ".control" in deck.lower():
        raise spice.SimulationError(f"{name}: a branched deck takes its commands from the runner, not a control block")
    names = [branch.name for branch in branches]
    if not names or len(set(names)) != len(names):
        raise spice.SimulationError(f"{name}: the branches need distinct names")

    # Write the deck, the job and a start-up file
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    job = {
        "deck": deck_path.name,
        "log": f"{name}.log",
        "stop": stop_time,
        "marker": spice.MARKER,
        "vectors": list(vectors),
        "branches": [{"name": b.name, "commands": b.commands, "data": b.data, "log": f"{b.name}.log"} for b in branches],
    }
    job_path = folder / f"{name}.json"
    job_path.write_text(json.dumps(job, indent=1))
    if not os.environ.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text(spice.spiceinit_text())
    for branch in branches:
        (folder / f"{branch.name}.log").unlink(missing_ok=True)

    # Run the worker in its own session, so that a time-out ends its branches too
    print(f"{name}: libngspice {deck_path}, branching at {stop_time:.4e} s into {', '.join(names)}", flush=True)
    start = time.monotonic()
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    worker = subprocess.Popen([sys.executable, str(Path(__file__).resolve()), job_path.name], cwd=folder,
                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              env=environment, start_new_session=True)
    try:
        output, _ = worker.communicate(timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        os.killpg(worker.pid, signal.SIGKILL)
        worker.communicate()
        raise spice.SimulationError(f"{name}: no result after {minutes:g} min, see {folder / job['log']}") from None
    text = output.decode(errors="replace").strip()

    # Judge the shared part and each branch
    shared = (folder / job["log"]).read_text(errors="replace") if (folder / job["log"]).is_file() else ""
    if worker.returncode != 0:
        lines = [line for line in (shared + "\n" + text).splitlines() if line.strip()]
        reason = spice.first_error(shared) or (lines[-1].strip() if lines else "no output")
        raise spice.SimulationError(f"{name}: worker exit {worker.returncode} ({reason}), see {folder / job['log']}")
    logs = {}
    for branch in branches:
        path = folder / f"{branch.name}.log"
        if not path.is_file():
            raise spice.SimulationError(f"{branch.name}: no log, the branch did not run")
        logs[branch.name] = shared + path.read_text(errors="replace")
        spice.check_log(logs[branch.name], branch.name)
    print(f"{name}: finished in {time.monotonic() - start:.1f} s", flush=True)
    return logs


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


PAUSE_RE = re.compile(r"\d+\s*: condition met: stop\s+when time > \S+")
PAUSE_LINES = (re.compile(r"doAnalyses: (?:pause requested|Too many iterations without convergence)"),
               re.compile(r"run simulation interrupted"))


def paused(lines):
    """Whether a log ends with the three lines of a pause at a stop condition and nothing else."""
    tail = [line.strip() for line in lines[-3:]]
    return len(tail) == 3 and all(pattern.fullmatch(line) for pattern, line in zip((PAUSE_RE, *PAUSE_LINES), tail))


PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _Worker:
    """libngspice in this process, its output going to one log at a time."""

    def __init__(self, log_path):
        self.lines = []
        found = ctypes.util.find_library(LIBRARY)
        if not found:
            raise SystemExit(f"lib{LIBRARY} not found")
        self.library = ctypes.CDLL(found)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.log = open(log_path, "w")
        self.exited = None
        self.callbacks = (PRINT(self._print), STATUS(lambda *_: 0), EXIT(self._exit))
        self.library.ngSpice_Init(*self.callbacks, None, None, None, None)

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exited = status
        self.log.write(f"ngspice asked to exit with status {status}\n")
        return 0

    def switch(self, log_path):
        self.log.close()
        self.log = open(log_path, "w")

    def command(self, text):
        self.library.ngSpice_Command(text.encode())
        self.log.flush()
        if self.exited is not None:
            raise SystemExit(f"ngspice exited on '{text[:60]}'")

    def last_time(self):
        info = self.library.ngGet_Vec_Info(b"time")
        if not info or info.contents.length < 1:
            return None
        return info.contents.real[info.contents.length - 1]


def _continue(worker, branch, vectors, marker):
    worker.switch(branch["log"])
    worker.command("delete all")
    for text in branch["commands"]:
        worker.command(text)
    worker.command("resume")
    worker.command("set wr_singlescale")
    worker.command("set wr_vecnames")
    worker.command(f"wrdata {branch['data']} {' '.join(vectors)}")
    worker.command(f"echo {marker}")
    worker.log.close()


def main(job_path):
    job = json.loads(Path(job_path).read_text())
    worker = _Worker(job["log"])

    # The library reads a start-up file in the run folder but not the one that SPICE_USERINIT_DIR names
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if folder:
        for line in (Path(folder) / ".spiceinit").read_text().splitlines():
            if line.strip() and not line.lstrip().startswith("*"):
                worker.command(line.strip())

    # Run the shared part up to the branch point
    worker.command(f"source {job['deck']}")
    worker.command(f"stop when time > {job['stop']:.6e}")
    worker.command("run")
    reached = worker.last_time()
    if reached is None or reached < job["stop"]:
        raise SystemExit(f"the shared run ended at {reached} s, before the branch point {job['stop']:.6e} s")

    # ngspice reports the pause at a stop condition as an analysis error, so those exact lines become a note
    if not paused(worker.lines):
        tail = [line.strip() for line in worker.lines[-3:]]
        raise SystemExit(f"the shared run did not pause at the branch point: {' / '.join(tail)}")
    worker.switch(job["log"])
    worker.log.write("\n".join(worker.lines[:-3]) + f"\nnote: paused at {reached:.6e} s, the branch point\n")

    # Run each branch but the last in a copy of this process, one after the other, and the last in this one
    failed = []
    for branch in job["branches"][:-1]:
        worker.log.flush()
        pid = os.fork()
        if pid == 0:
            try:
                _continue(worker, branch, job["vectors"], job["marker"])
                code = 0
            except SystemExit as failure:
                print(f"{branch['name']}: {failure}", flush=True)
                code = 1
            os._exit(code)
        _, status = os.waitpid(pid, 0)
        if status != 0:
            failed.append(branch["name"])
    _continue(worker, job["branches"][-1], job["vectors"], job["marker"])
    if failed:
        raise SystemExit(f"branch {', '.join(failed)} failed")


if __name__ == "__main__":
    main(sys.argv[1])

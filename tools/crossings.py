#!/usr/bin/env python3
"""Corner crossings study"""

import argparse
import os
import re
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from parade_tap import margins  # noqa: E402

CONFIG = ROOT / "tools" / "crossings.toml"
DOC = ROOT / "doc" / "crossings.md"
BEGIN = "<!-- crossings table begin -->"
END = "<!-- crossings table end -->"
CONDITIONS = ("vdd", "temp", "rspread", "cspread")
SOURCES = ("spice", "benches", "model", "python", "rtl", "signoff")
PASSIVES = ("rspread", "cspread")
DECK_PASSIVES = ("signoff sim refuses --at cspread on a deck whose own lines never name it, though its cells use it, "
                 "so the model bench's fit runs this deck at this case")


class StudyError(Exception):
    pass


@dataclass
class Case:
    name: str
    corner: str
    process: str
    at: dict
    conditions: dict
    about: str = ""
    judged: bool = False


@dataclass
class Job:
    case: Case
    bench: str
    fin_ghz: float = None
    arguments: list = field(default_factory=list)

    @property
    def label(self):
        return f"{self.bench}_{self.fin_ghz:g}" if self.fin_ghz is not None else self.bench

    @property
    def point(self):
        return f"{self.fin_ghz:g} GHz" if self.fin_ghz is not None else "corner"


@dataclass
class Study:
    config: Path
    limits: dict
    corners: dict
    cases: list
    benches: list
    deck_benches: set
    cells: list
    unbenched: dict


def _table(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except tomllib.TOMLDecodeError as failure:
        raise StudyError(f"{path}: {failure}") from None


def load(path=CONFIG, root=ROOT):
    """The cases and benches of the study, checked against the project's sign-off configuration."""
    study = _table(path)
    for key in ("config", "limits", "case", "bench"):
        if key not in study:
            raise StudyError(f"{path}: no {key}")
    config = root / study["config"]
    signoff = _table(config)
    limit_files = [root / name for name in study["limits"]]
    corners = {}
    for name in limit_files:
        for corner in _table(name).get("corner", []):
            corners[corner["name"]] = corner
    limits = margins.read_limits(limit_files)

    # Cases
    cases = []
    for entry in study["case"]:
        name, corner = entry.get("name"), entry.get("corner")
        if not name or name in [case.name for case in cases]:
            raise StudyError(f"{path}: case {name!r} needs a name of its own")
        if corner not in corners:
            raise StudyError(f"{path}: case {name} names no corner of the limits files ({corner!r})")
        at = dict(entry.get("at", {}))
        if unknown := [key for key in at if key not in CONDITIONS]:
            raise StudyError(f"{path}: case {name} sets {', '.join(unknown)}; a case sets only {', '.join(CONDITIONS)}")
        base = corners[corner]
        conditions = {"vdd": float(base["vdd"]), "temp": float(base["temp"]),
                      **{key: float(base.get("params", {}).get(key, 1.0)) for key in PASSIVES}}
        conditions |= {key: float(value) for key, value in at.items()}
        judged = bool(entry.get("judged", False))
        if judged == bool(at):
            raise StudyError(f"{path}: case {name} must change a condition of its corner, or be judged = true")
        cases.append(Case(name, corner, base["process"], at, conditions, entry.get("about", ""), judged))

    # Benches
    known = {bench["name"]: bench for bench in signoff.get("bench", [])}
    benches = []
    for entry in study["bench"]:
        if entry.get("name") not in known:
            raise StudyError(f"{path}: bench {entry.get('name')!r} is not a [[bench]] of {config}")
        if not isinstance(entry.get("blocks"), list):
            raise StudyError(f"{path}: bench {entry['name']} needs its list of blocks")
        for left in entry.get("leave_out", []):
            if left.get("case") not in [case.name for case in cases] or not left.get("reason"):
                raise StudyError(f"{path}: bench {entry['name']} leaves out {left} without a case and a reason")
        benches.append(entry)
    cells = [cell["name"] for cell in signoff.get("cell", [])]
    unbenched = study.get("unbenched", {})
    chosen = {block for bench in benches for block in bench["blocks"]}
    if missing := [cell for cell in cells if cell not in chosen and cell not in unbenched]:
        raise StudyError(f"{path}: no bench is chosen for {', '.join(missing)}")
    if foreign := sorted(chosen - set(cells)):
        raise StudyError(f"{path}: {', '.join(foreign)} is no [[cell]] of {config}")
    decks = {name for name, bench in known.items() if "deck" in bench}
    return Study(Path(path), limits, corners, cases, benches, decks, cells, unbenched)


def bench_rows(study, bench):
    """Rows of the limits whose figure this bench prints, in the order of the files."""
    return {name: row for name, row in study.limits.items() if row["figure"].split(".")[0] == bench}


def own_conditions(study, bench):
    """Conditions other than fin_ghz that a row of this bench sets itself."""
    return {key for row in bench_rows(study, bench).values() for key in row.get("at", {}) if key in CONDITIONS}


def plan(study):
    """(jobs, left) for every case: the runs, and (case, bench, point, reason) for the points left out."""
    jobs, left = [], []
    for bench in study.benches:
        name = bench["name"]
        own = own_conditions(study, name)
        for case in study.cases:
            if case.judged and not bench.get("reference", False):
                continue
            for fin in bench.get("fin_ghz", [None]):
                job = Job(case, name, fin)
                reasons = [entry["reason"] for entry in bench.get("leave_out", [])
                           if entry["case"] == case.name and entry.get("fin_ghz") in (None, fin)]
                if name in study.deck_benches and not bench.get("passives", True) and set(case.at) & set(PASSIVES):
                    reasons.append(DECK_PASSIVES)
                if reasons:
                    left.append((case, name, job.point, reasons[0]))
                    continue

                # Give every condition that a row sets itself at the case's value, so such a row shares the case's point
                arguments = ["--corner", case.corner]
                for key in CONDITIONS:
                    if key in case.at or key in own:
                        arguments += ["--at", f"{key}={case.conditions[key]:g}"]
                if fin is not None:
                    arguments += ["--at", f"fin_ghz={fin:g}"]
                job.arguments = arguments
                jobs.append(job)
    return jobs, left


def command(study, job, folder):
    return ["signoff", "sim", str(study_path(study)), job.bench, *job.arguments, "-j", "1", "--out", str(folder)]


def study_path(study):
    config = _table(study.config)["config"]
    return Path(config)


def run_folder(out, job):
    return Path(out) / job.case.name / job.label


def run_one(study, job, out, lock, counter, total):
    """Run one job through signoff sim, with its own log and the CPU of its whole process tree."""
    folder = run_folder(out, job)
    log = folder.with_name(folder.name + ".log")
    log.parent.mkdir(parents=True, exist_ok=True)
    with lock:
        counter[0] += 1
        print(f"crossings: start {job.case.name} {job.label} ({counter[0]} of {total})", flush=True)
    made_at = commit()
    with open(log, "w") as stream:
        process = subprocess.Popen(command(study, job, folder), cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    folder.with_name(folder.name + ".cpu").write_text(f"cpu_s = {cpu:.1f}\nexit = {process.returncode}\ncommit = {made_at}\n")
    with lock:
        print(f"crossings: done {job.case.name} {job.label}, exit {process.returncode}, {cpu:.0f} s of CPU", flush=True)
    return process.returncode


def run_all(study, jobs, out, cores):
    lock, counter = threading.Lock(), [0]
    with ThreadPoolExecutor(max_workers=cores) as pool:
        codes = list(pool.map(lambda job: run_one(study, job, out, lock, counter, len(jobs)), jobs))
    return codes


# Results

@dataclass
class Line:
    case: str
    bench: str
    point: str
    rows: list
    limit: str
    value: float = None
    unit: str = ""
    margin: float = None
    judged: float = None
    status: str = ""


def read_cpu(out, job):
    path = run_folder(out, job)
    path = path.with_name(path.name + ".cpu")
    if not path.is_file():
        raise StudyError(f"{path}: missing, so {job.case.name} {job.label} was not run")
    match = re.search(r"^cpu_s = ([0-9.]+)$", path.read_text(), re.M)
    if not match:
        raise StudyError(f"{path}: no cpu_s line")
    return float(match.group(1))


def read_log(out, job):
    """signoff's own words on the run: the summary of each point and the verdict of each row."""
    folder = run_folder(out, job)
    path = folder.with_name(folder.name + ".log")
    if not path.is_file():
        raise StudyError(f"{path}: missing, so {job.case.name} {job.label} was not run")
    text = path.read_text(errors="replace")
    if "Not a sign-off." not in text:
        tail = " | ".join(text.strip().splitlines()[-3:])
        raise StudyError(f"{path}: signoff sim did not finish ({tail})")
    points = {}
    verdicts = {}
    for line in text.splitlines():
        if match := re.match(rf"^{re.escape(job.bench)} (\S.*?): (.*)$", line):
            points[match.group(1)] = match.group(2)
        elif match := re.match(r"^row (\w[\w.+-]*), ([^:]+): (.*)$", line):
            verdicts[match.group(1)] = (match.group(2), match.group(3))
    if not points:
        raise StudyError(f"{path}: no summary line for bench {job.bench}")
    return points, verdicts


def run_fault(summary):
    """What voided a deck's run in signoff's summary line, or None when it printed its figures."""
    if re.match(r"^\w+=\S", summary):
        return None
    return summary.split("; see ")[0]


def deck_figures(log):
    """Every 'name = number' line of a deck's own ngspice log."""
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", Path(log).read_text(errors="replace")):
        try:
            figures[name] = float(value)
        except ValueError:
            figures[name] = None
    return figures


def judged_figure(reference, row, case, fin):
    """The row's figure at the case's own judged corner in the reference run, or None."""
    wanted = case.corner + ("" if fin is None else f" fin_ghz={fin:g}")
    found = [entry["value"] for entry in reference if entry["row"] == row and entry["where"] == wanted]
    return found[0] if found else None


def merged_limit(rows):
    low = [row["min"] for row in rows if row["min"] is not None]
    high = [row["max"] for row in rows if row["max"] is not None]
    return (max(low) if low else None), (min(high) if high else None)


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g}" if low == high else f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def status_of(margin, stretch):
    if margin is None:
        return "not measured"
    word = "met" if margin >= 0 else "missed"
    return f"{word} (stretch)" if stretch else word


def bench_lines(study, job, out, reference):
    """One line per figure and limit at one run, from its values.csv and signoff's verdicts."""
    folder = run_folder(out, job)
    values = margins.read_values(folder / "spec" / "values.csv")
    points, verdicts = read_log(out, job)
    rows = bench_rows(study, job.bench)
    found = {}
    for entry in values:
        if entry["row"] in found and found[entry["row"]] != entry["value"]:
            raise StudyError(f"{folder}: row {entry['row']} has two values in one run")
        found[entry["row"]] = entry["value"]
    if unknown := sorted(set(found) - set(rows)):
        raise StudyError(f"{folder}: values.csv holds rows that the limits do not ({', '.join(unknown)})")

    # Group rows that hold the same figure at the same point
    groups = {}
    for name, row in rows.items():
        groups.setdefault((row["figure"], row["stretch"]), []).append(name)

    lines = []
    for (figure, stretch), names in groups.items():
        chosen = [rows[name] for name in names]
        low, high = merged_limit(chosen)
        if low is None and high is None:
            raise StudyError(f"rows {', '.join(names)} have no limit")
        measured = {found[name] for name in names if name in found}
        if len(measured) > 1:
            raise StudyError(f"{folder}: rows {', '.join(names)} of figure {figure} gave {sorted(measured)}")
        value = measured.pop() if measured else None
        margin = None if value is None else margins.margin(value, low, high)
        status = status_of(margin, stretch)

        # signoff's verdict must agree with the margin
        for name in names:
            verdict = verdicts.get(name)
            if verdict is None:
                raise StudyError(f"{folder}: signoff printed no verdict for row {name}")
            said = verdict[0]
            if value is None and not said.startswith("not measured"):
                raise StudyError(f"{folder}: row {name} has no value but signoff says {said!r}")
            if value is not None and (said.startswith("met")) != (margins.margin(value, rows[name]["min"], rows[name]["max"]) >= 0):
                raise StudyError(f"{folder}: row {name} at {value:g} is {said!r} to signoff")
        judged = next((number for name in names if (number := judged_figure(reference, name, job.case, job.fin_ghz)) is not None), None)
        lines.append(Line(job.case.name, job.bench, job.point, names, limit_text(low, high), value, chosen[0]["unit"],
                          margin, judged, status))
    return lines


def deck_lines(study, job, out):
    """One line per chosen figure of a deck bench, which no row judges."""
    points, _ = read_log(out, job)
    margins.read_values(run_folder(out, job) / "spec" / "values.csv")
    if len(points) != 1:
        raise StudyError(f"{job.case.name} {job.label}: {len(points)} points where one was asked for")
    summary = next(iter(points.values()))
    fault = run_fault(summary)
    figures = {}
    if fault is None:
        logs = sorted((run_folder(out, job) / "spec" / job.bench).glob("*/run.log"))
        if len(logs) != 1:
            raise StudyError(f"{job.case.name} {job.label}: {len(logs)} deck logs where one was expected")
        figures = deck_figures(logs[0])
    wanted = next(bench for bench in study.benches if bench["name"] == job.bench).get("figures", [])
    lines = []
    for name in wanted:
        value = figures.get(name)
        reason = fault or f"no line {name} = number"
        lines.append(Line(job.case.name, job.bench, job.point, [name], "", value, "", None, None,
                          "ran" if value is not None else f"not measured ({reason[:120]})"))
    return lines


def collect(study, out, reference_path):
    """Lines of the table, CPU of each case, and the points left out."""
    reference = margins.read_values(reference_path) if reference_path else []
    jobs, left = plan(study)
    lines, cpu, commits = [], {}, {}
    for job in jobs:
        cpu.setdefault(job.case.name, {})[job.label] = read_cpu(out, job)
        commits.setdefault(read_commit(out, job), []).append(f"{job.case.name}/{job.label}")
        if job.bench in study.deck_benches:
            lines += deck_lines(study, job, out)
        else:
            lines += bench_lines(study, job, out, reference)

    # Give each deck figure its value at the judged corner of the case
    judged = {(line.case, line.bench, line.rows[0]): line.value for line in lines if line.bench in study.deck_benches}
    for line in lines:
        case = next(case for case in study.cases if case.name == line.case)
        if line.bench in study.deck_benches and not case.judged:
            line.judged = judged.get((case.corner, line.bench, line.rows[0]))
    return lines, cpu, left, commits


def number(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


def margin_text(value):
    if value is None:
        return ""
    return f"{value:+.1%}" if abs(value) != float("inf") else ("+inf" if value > 0 else "-inf")


def table_text(study, lines, cpu, left, run_line):
    """The Markdown that goes between the markers."""
    cases = {case.name: case for case in study.cases}
    text = [run_line, "", "| Case | Process | VDD (V) | Temp (°C) | rspread | cspread | CPU (s) |", "|---|---|---|---|---|---|---|"]
    for case in study.cases:
        if case.name in cpu:
            conditions = case.conditions
            text.append(f"| {case.name} | {case.process} | {conditions['vdd']:g} | {conditions['temp']:g} | "
                        f"{conditions['rspread']:g} | {conditions['cspread']:g} | {sum(cpu[case.name].values()):.0f} |")
    total = sum(sum(each.values()) for each in cpu.values())
    text += ["", f"The study took {total:.0f} s of CPU ({total / 3600:.2f} core-hours).", ""]

    text += ["| Case | Bench | Point | Rows | Limit | Figure | Unit | Margin | At the judged corner | Status |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for line in lines:
        if line.bench in study.deck_benches:
            continue
        text.append(f"| {line.case} | {line.bench} | {line.point} | {', '.join(line.rows)} | {line.limit} | "
                    f"{number(line.value)} | {line.unit} | {margin_text(line.margin)} | {number(line.judged)} | {line.status} |")

    text += ["", "| Case | Bench | Figure | Value | At the judged corner |", "|---|---|---|---|---|"]
    for line in lines:
        if line.bench in study.deck_benches and not cases[line.case].judged:
            shown = number(line.value) if line.value is not None else line.status
            text.append(f"| {line.case} | {line.bench} | {line.rows[0]} | {shown} | {number(line.judged)} |")

    if left:
        grouped = {}
        for case, bench, point, reason in left:
            grouped.setdefault((case.name, reason), []).append(bench if point == "corner" else f"{bench} at {point}")
        text += ["", "| Case | Not run | Because |", "|---|---|---|"]
        for (case, reason), runs in grouped.items():
            text.append(f"| {case} | {', '.join(runs)} | {reason} |")
    return "\n".join(text)


def split_doc(path):
    """The text of the document before and after its markers."""
    text = Path(path).read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise StudyError(f"{path}: needs one {BEGIN} line and one {END} line after it")
    head, rest = text.split(BEGIN)
    return head, rest.split(END)[1]


def write_doc(path, body):
    """Replace the text between the markers of the document."""
    head, tail = split_doc(path)
    Path(path).write_text(f"{head}{BEGIN}\n<!-- written by tools/crossings.py from the runs named below -->\n{body}\n{END}{tail}")


def commit():
    """Short hash of HEAD, with a + where the circuits, benches or their support differ from it."""
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if found.returncode:
        raise StudyError(f"git rev-parse: {found.stderr.strip()}")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", *SOURCES],
                             cwd=ROOT, capture_output=True, text=True)
    return found.stdout.strip() + ("+" if changed.stdout.strip() else "")


def read_commit(out, job):
    path = run_folder(out, job)
    match = re.search(r"^commit = (\S+)$", path.with_name(path.name + ".cpu").read_text(), re.M)
    return match.group(1) if match else "unknown"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/crossings", help="run folder (default build/crossings)")
    parser.add_argument("-j", type=int, default=1, help="signoff runs at once, each on one core")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--doc", default=str(DOC))
    parser.add_argument("--reference", help="values.csv of a sign-off run, for the figures at the judged corners")
    parser.add_argument("--table-only", action="store_true", help="write the table from the runs already in the folder")
    parser.add_argument("--case", action="append", default=[], help="run only this case (repeat for more)")
    parser.add_argument("--bench", action="append", default=[], help="run only this bench (repeat for more)")
    options = parser.parse_args()
    if options.j < 1:
        parser.error("-j takes 1 or more")

    try:
        study = load(options.config)
        jobs, left = plan(study)
        out = Path(options.folder) if Path(options.folder).is_absolute() else ROOT / options.folder
        print(f"crossings: {len(jobs)} runs in {out}, {len(left)} points left out", flush=True)
        if unknown := sorted(set(options.case) - {case.name for case in study.cases}):
            raise StudyError(f"no case {', '.join(unknown)}")
        if unknown := sorted(set(options.bench) - {bench["name"] for bench in study.benches}):
            raise StudyError(f"no bench {', '.join(unknown)} in the study")
        # Check what the table needs before any run
        if options.reference and not Path(options.reference).is_file():
            raise StudyError(f"{options.reference}: no such file")
        split_doc(options.doc)

        if not options.table_only:
            # Order the runs longest first
            order = {bench["name"]: index for index, bench in enumerate(study.benches)}
            chosen = [job for job in jobs if (not options.case or job.case.name in options.case)
                      and (not options.bench or job.bench in options.bench)]
            chosen.sort(key=lambda job: order[job.bench])
            print(f"crossings: running {len(chosen)} of them", flush=True)
            run_all(study, chosen, out, options.j)

        # Write the table
        lines, cpu, left, commits = collect(study, out, options.reference)
        made = ", ".join(f"{name} ({len(runs)} runs)" if len(commits) > 1 else name for name, runs in sorted(commits.items()))
        run_line = (f"Runs in `{options.folder}` by `python3 tools/crossings.py`, on the schematic, at commit {made}"
                    + (f", judged corners from {options.reference}" if options.reference else "") + ".")
        write_doc(options.doc, table_text(study, lines, cpu, left, run_line))
        missed = [line for line in lines if line.status.startswith(("missed", "not measured")) and "stretch" not in line.status]
        print(f"crossings: table written to {options.doc}, {len(lines)} lines, {len(missed)} missed or not measured")
    except (StudyError, margins.MarginError, FileNotFoundError) as failure:
        print(f"crossings: {failure}", file=sys.stderr)
        return 1
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())

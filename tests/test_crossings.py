"""Tests of the corner crossings driver"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import crossings  # noqa: E402

LIMITS = """
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {rspread = 1.0, cspread = 1.0}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 0.665
temp = -40
params = {rspread = 1.2, cspread = 1.2}

[[spec]]
name = "lock_all"
figure = "loop.locked"
min = 1
at = {fin_ghz = [2.4, 3.2]}

[[spec]]
name = "bandwidth_low"
figure = "loop.bandwidth_mhz"
min = 60
unit = "MHz"
at = {fin_ghz = [2.4, 3.2]}

[[spec]]
name = "bandwidth_high"
figure = "loop.bandwidth_mhz"
max = 120
unit = "MHz"
at = {fin_ghz = [2.4, 3.2]}

[[spec]]
name = "lock_crossed"
figure = "loop.locked"
min = 1
corners = ["ss_cold"]
at = {fin_ghz = 2.4, rspread = 0.8, cspread = 0.8}
"""

CONFIG = """
include = "signoff/x.limits.toml"

[[cell]]
name = "pt_a"
schematic = "spice/pt_a.sp"

[[cell]]
name = "pt_b"
schematic = "spice/pt_b.sp"

[[bench]]
name = "loop"
command = "python3 benches/loop.py"
cell = ["pt_a", "pt_b"]

[[bench]]
name = "block_b"
deck = "benches/b.sp"
cell = ["pt_b"]
"""

STUDY = """
config = "signoff/x.toml"
limits = ["signoff/x.limits.toml", "signoff/x.toml"]

[[case]]
name = "ss_hot"
corner = "ss_cold"
at = {temp = 125}

[[case]]
name = "ss_fast_passives"
corner = "ss_cold"
at = {rspread = 0.8, cspread = 0.8}

[[case]]
name = "ss_cold"
corner = "ss_cold"
judged = true

[[bench]]
name = "loop"
fin_ghz = [2.4, 3.2]
blocks = ["pt_a"]

[[bench.leave_out]]
case = "ss_fast_passives"
fin_ghz = 2.4
reason = "the crossed row's own point"

[[bench]]
name = "block_b"
blocks = ["pt_b"]
figures = ["delay_ps"]
reference = true
passives = false
"""


def project(tmp_path, study=STUDY, config=CONFIG):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "tools").mkdir()
    (tmp_path / "signoff" / "x.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "x.toml").write_text(config)
    path = tmp_path / "tools" / "crossings.toml"
    path.write_text(study)
    return crossings.load(path, root=tmp_path)


def job_of(study, case, label):
    jobs, _ = crossings.plan(study)
    return next(job for job in jobs if job.case.name == case and job.label == label)


def write_run(out, job, values=None, log="", cpu="cpu_s = 12.5\nexit = 0\ncommit = abc1234\n"):
    folder = crossings.run_folder(out, job)
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    if values is not None:
        (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    folder.with_name(folder.name + ".log").write_text(log + "Not a sign-off. Schematic of pt_a; runs in x\n")
    folder.with_name(folder.name + ".cpu").write_text(cpu)


LOOP_LOG = """loop ss_cold cspread=1.2 fin_ghz=3.2 rspread=1.2 temp=125.0: locked=1, bandwidth_mhz=70.5
row lock_all, met on the schematic: 1 (at least 1) at ss_cold
row bandwidth_low, met on the schematic: 70.5 (at least 60) at ss_cold
row bandwidth_high, met on the schematic: 70.5 (at most 120) at ss_cold
row lock_crossed, met on the schematic: 1 (at least 1) at ss_cold
"""
LOOP_VALUES = """lock_all,ss_cold cspread=1.2 fin_ghz=3.2 rspread=1.2 temp=125.0,1.0,,schematic
bandwidth_low,ss_cold cspread=1.2 fin_ghz=3.2 rspread=1.2 temp=125.0,70.5,MHz,schematic
bandwidth_high,ss_cold cspread=1.2 fin_ghz=3.2 rspread=1.2 temp=125.0,70.5,MHz,schematic
lock_crossed,ss_cold cspread=1.2 fin_ghz=3.2 rspread=1.2 temp=125.0,1.0,,schematic
"""


# Cases

def test_cases_of_the_project():
    study = crossings.load()
    cases = {case.name: case for case in study.cases}
    print("crossings: cases", ", ".join(cases))
    assert cases["ss_hot"].process == "ss"
    assert cases["ss_hot"].conditions == {"vdd": 0.665, "temp": 125.0, "rspread": 1.2, "cspread": 1.2}
    assert cases["ff_cold"].conditions == {"vdd": 0.735, "temp": -40.0, "rspread": 0.8, "cspread": 0.8}
    assert cases["ff_hot_low_supply"].conditions == {"vdd": 0.665, "temp": 125.0, "rspread": 0.8, "cspread": 0.8}
    assert cases["ss_cold_fast_passives"].conditions == {"vdd": 0.665, "temp": -40.0, "rspread": 0.8, "cspread": 0.8}
    assert cases["ff_hot_slow_passives"].conditions == {"vdd": 0.735, "temp": 125.0, "rspread": 1.2, "cspread": 1.2}
    assert [case.name for case in study.cases if case.judged] == ["tt", "ss_cold", "ff_hot"]


def test_every_cell_of_the_project_has_a_bench_or_a_reason():
    study = crossings.load()
    chosen = {block for bench in study.benches for block in bench["blocks"]}
    assert set(study.cells) <= chosen | set(study.unbenched)


def test_loop_rows_share_one_point_a_run():
    # Merge each row's own conditions under the run's --at, as signoff sim does
    study = crossings.load()
    jobs, _ = crossings.plan(study)
    loops = [job for job in jobs if job.bench == "loop"]
    print(f"crossings: {len(loops)} loop runs")
    for job in loops:
        given = {key: float(value) for key, value in (word.split("=") for word in job.arguments if "=" in word)}
        points = set()
        for row in crossings.bench_rows(study, "loop").values():
            own = {key: value for key, value in row["at"].items() if not isinstance(value, list)}
            points.add(tuple(sorted(({key: float(value) for key, value in own.items()} | given).items())))
        assert len(points) == 1, (job.case.name, job.label, points)


def test_plan_of_a_small_study(tmp_path):
    study = project(tmp_path)
    jobs, left = crossings.plan(study)
    labels = [(job.case.name, job.label) for job in jobs]
    assert labels == [("ss_hot", "loop_2.4"), ("ss_hot", "loop_3.2"), ("ss_fast_passives", "loop_3.2"),
                      ("ss_hot", "block_b"), ("ss_cold", "block_b")]
    assert job_of(study, "ss_hot", "loop_2.4").arguments == [
        "--corner", "ss_cold", "--at", "temp=125", "--at", "rspread=1.2", "--at", "cspread=1.2", "--at", "fin_ghz=2.4"]
    assert job_of(study, "ss_hot", "block_b").arguments == ["--corner", "ss_cold", "--at", "temp=125"]
    reasons = {(case.name, bench, point): reason for case, bench, point, reason in left}
    assert reasons[("ss_fast_passives", "loop", "2.4 GHz")] == "the crossed row's own point"
    assert reasons[("ss_fast_passives", "block_b", "corner")] == crossings.DECK_PASSIVES
    command = crossings.command(study, jobs[0], Path("/tmp/out"))
    assert command[:4] == ["signoff", "sim", "signoff/x.toml", "loop"]
    assert command[-4:] == ["-j", "1", "--out", "/tmp/out"]


@pytest.mark.parametrize("old, new", [
    ('corner = "ss_cold"\nat = {temp = 125}', 'corner = "nokit_cold"\nat = {temp = 125}'),
    ('name = "ss_fast_passives"', 'name = "ss_hot"'),
    ('at = {temp = 125}', 'at = {wire = 2}'),
    ('at = {temp = 125}', 'at = {}'),
    ('name = "block_b"\nblocks', 'name = "block_c"\nblocks'),
    ('blocks = ["pt_b"]', 'blocks = []'),
    ('reason = "the crossed row\'s own point"', ''),
])
def test_a_wrong_study_fails(tmp_path, old, new):
    assert old in STUDY
    with pytest.raises(crossings.StudyError):
        project(tmp_path, STUDY.replace(old, new, 1))


def test_a_missing_study_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        crossings.load(tmp_path / "none.toml", root=tmp_path)


# Table

def test_lines_of_a_run(tmp_path):
    study = project(tmp_path)
    job = job_of(study, "ss_hot", "loop_3.2")
    write_run(tmp_path / "out", job, LOOP_VALUES, LOOP_LOG)
    reference = [{"row": "bandwidth_low", "where": "ss_cold fin_ghz=3.2", "value": 67.18}]
    lines = crossings.bench_lines(study, job, tmp_path / "out", reference)
    by_rows = {tuple(line.rows): line for line in lines}
    assert set(by_rows) == {("lock_all", "lock_crossed"), ("bandwidth_low", "bandwidth_high")}
    bandwidth = by_rows[("bandwidth_low", "bandwidth_high")]
    assert bandwidth.limit == "60 to 120"
    assert bandwidth.value == 70.5
    assert bandwidth.margin == pytest.approx(10.5 / 60)
    assert bandwidth.judged == 67.18
    assert bandwidth.status == "met"


def test_row_without_figure_is_not_measured(tmp_path):
    study = project(tmp_path)
    job = job_of(study, "ss_hot", "loop_3.2")
    values = "\n".join(line for line in LOOP_VALUES.splitlines() if not line.startswith("bandwidth")) + "\n"
    log = LOOP_LOG.replace("row bandwidth_low, met on the schematic: 70.5 (at least 60)", "row bandwidth_low, not measured: no fit") \
                  .replace("row bandwidth_high, met on the schematic: 70.5 (at most 120)", "row bandwidth_high, not measured: no fit")
    write_run(tmp_path / "out", job, values, log)
    lines = crossings.bench_lines(study, job, tmp_path / "out", [])
    bandwidth = next(line for line in lines if "bandwidth_low" in line.rows)
    assert bandwidth.value is None
    assert bandwidth.margin is None
    assert bandwidth.status == "not measured"


def test_missed_row_is_missed_in_both_directions(tmp_path):
    study = project(tmp_path)
    job = job_of(study, "ss_hot", "loop_3.2")
    for value, verdict_low, verdict_high in (("26.12", "missed", "met"), ("240", "met", "missed")):
        values = LOOP_VALUES.replace("70.5", value)
        log = LOOP_LOG.replace("70.5", value).replace("bandwidth_low, met", f"bandwidth_low, {verdict_low}") \
                      .replace("bandwidth_high, met", f"bandwidth_high, {verdict_high}")
        write_run(tmp_path / "out", job, values, log)
        bandwidth = next(line for line in crossings.bench_lines(study, job, tmp_path / "out", []) if "bandwidth_low" in line.rows)
        assert bandwidth.status == "missed"
        assert bandwidth.margin < 0


def test_verdict_that_disagrees_fails(tmp_path):
    study = project(tmp_path)
    job = job_of(study, "ss_hot", "loop_3.2")
    write_run(tmp_path / "out", job, LOOP_VALUES, LOOP_LOG.replace("bandwidth_low, met", "bandwidth_low, missed"))
    with pytest.raises(crossings.StudyError):
        crossings.bench_lines(study, job, tmp_path / "out", [])


def test_missing_values_fail(tmp_path):
    study = project(tmp_path)
    job = job_of(study, "ss_hot", "loop_3.2")
    write_run(tmp_path / "out", job, None, LOOP_LOG)
    with pytest.raises(FileNotFoundError):
        crossings.bench_lines(study, job, tmp_path / "out", [])


def test_run_that_did_not_finish_fails(tmp_path):
    study = project(tmp_path)
    job = job_of(study, "ss_hot", "loop_3.2")
    write_run(tmp_path / "out", job, LOOP_VALUES, LOOP_LOG)
    log = crossings.run_folder(tmp_path / "out", job).with_name("loop_3.2.log")
    log.write_text("SIGNOFF ERROR: the deck never uses {cspread}\n")
    with pytest.raises(crossings.StudyError):
        crossings.bench_lines(study, job, tmp_path / "out", [])


def test_missing_run_fails_the_table(tmp_path):
    study = project(tmp_path)
    with pytest.raises(crossings.StudyError):
        crossings.collect(study, tmp_path / "out", None)


def test_deck_figures_and_their_judged_corner(tmp_path):
    study = project(tmp_path)
    out = tmp_path / "out"
    jobs, _ = crossings.plan(study)
    for job in jobs:
        if job.bench == "loop":
            write_run(out, job, LOOP_VALUES.replace("3.2", f"{job.fin_ghz:g}"), LOOP_LOG.replace("3.2", f"{job.fin_ghz:g}"))
    for case, delay in (("ss_hot", "31.5"), ("ss_cold", "27.25")):
        job = job_of(study, case, "block_b")
        write_run(out, job, "", f"block_b {case}: delay_ps={delay}, other=2, and 40 more\n")
        deck_log(out, job, f"Note: a line\ndelay_ps = {delay}\nother = 2\nRUN_COMPLETE\n")
    lines, cpu, left, commits = crossings.collect(study, out, None)
    assert commits == {"abc1234": ["ss_hot/loop_2.4", "ss_hot/loop_3.2", "ss_fast_passives/loop_3.2", "ss_hot/block_b", "ss_cold/block_b"]}
    deck = [line for line in lines if line.bench == "block_b" and line.case == "ss_hot"]
    assert [(line.rows, line.value, line.judged) for line in deck] == [(["delay_ps"], 31.5, 27.25)]
    assert cpu["ss_hot"] == {"loop_2.4": 12.5, "loop_3.2": 12.5, "block_b": 12.5}
    text = crossings.table_text(study, lines, cpu, left, "Run: test.")
    assert "| ss_hot | ss | 0.665 | 125 | 1.2 | 1.2 | 38 |" in text
    assert "| ss_hot | block_b | delay_ps | 31.5 | 27.25 |" in text
    assert "| ss_fast_passives | loop at 2.4 GHz | the crossed row's own point |" in text


def deck_log(out, job, text):
    path = crossings.run_folder(out, job) / "spec" / job.bench / "ss_cold_temp_125.0" / "run.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_deck_figure_not_printed_is_not_measured(tmp_path):
    study = project(tmp_path)
    job = job_of(study, "ss_hot", "block_b")
    write_run(tmp_path / "out", job, "", "block_b ss_cold temp=125.0: other=2\n")
    deck_log(tmp_path / "out", job, "other = 2\nRUN_COMPLETE\n")
    line, = crossings.deck_lines(study, job, tmp_path / "out")
    assert line.value is None
    assert line.status == "not measured (no line delay_ps = number)"


def test_deck_run_that_signoff_voided_is_not_measured(tmp_path):
    study = project(tmp_path)
    job = job_of(study, "ss_hot", "block_b")
    write_run(tmp_path / "out", job, "", "block_b ss_cold temp=125.0: ngspice: Error: Transient op failed; see x/run.log\n")
    deck_log(tmp_path / "out", job, "delay_ps = 31.5\nRUN_COMPLETE\n")
    line, = crossings.deck_lines(study, job, tmp_path / "out")
    assert line.value is None
    assert line.status == "not measured (ngspice: Error: Transient op failed)"


def test_deck_without_its_log_fails(tmp_path):
    study = project(tmp_path)
    job = job_of(study, "ss_hot", "block_b")
    write_run(tmp_path / "out", job, "", "block_b ss_cold temp=125.0: delay_ps=31.5\n")
    with pytest.raises(crossings.StudyError):
        crossings.deck_lines(study, job, tmp_path / "out")


def test_table_goes_between_the_markers(tmp_path):
    doc = tmp_path / "doc.md"
    doc.write_text(f"# Title\n\nText.\n\n{crossings.BEGIN}\nold\n{crossings.END}\n\nAfter.\n")
    crossings.write_doc(doc, "new table")
    text = doc.read_text()
    assert text.startswith("# Title\n\nText.\n\n")
    assert "old" not in text and "new table" in text
    assert text.endswith(f"{crossings.END}\n\nAfter.\n")


def test_document_without_markers_fails(tmp_path):
    doc = tmp_path / "doc.md"
    doc.write_text(f"# Title\n\n{crossings.END}\n{crossings.BEGIN}\n")
    with pytest.raises(crossings.StudyError):
        crossings.write_doc(doc, "table")

#!/usr/bin/env python3
"""Flow bench: pt_ctrl routed by ORFS on asap7, timed at the slow and the fast corner"""

import os
import resource
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from parade_tap import flow  # noqa: E402

SDC = ROOT / "flow" / "pt_ctrl.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
DESIGN = "asap7/pt_ctrl/base"
# Each corner is timed with its own Liberty alone, named by the kit's process tag
CORNERS = {"slow": ("WC_NLDM_LIB_FILES", "_SS_"), "fast": ("BC_NLDM_LIB_FILES", "_FF_")}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_group(command, timeout, **options):
    """Run a command in its own process group, and end the whole group if it overruns."""
    process = subprocess.Popen(command, start_new_session=True, **options)
    try:
        return process.wait(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.wait()
        raise RuntimeError(f"{Path(command[0]).name} ran past {timeout} s") from None


def corner_libraries(values, corner):
    variable, tag = CORNERS[corner]
    libraries = values[variable]
    for library in libraries:
        if tag not in Path(library).name or not Path(library).is_file():
            raise RuntimeError(f"{corner} corner: {library} is not a {tag.strip('_')} Liberty file")
    return libraries


def time_corner(folder, corner, libraries, odb, rcx):
    files = {name: folder / f"{name}_{corner}.{suffix}" for name, suffix in
             (("timing", "txt"), ("paths", "txt"), ("annotation", "txt"), ("drivers", "txt"), ("checks", "txt"),
              ("parasitics", "spef"))}
    for path in files.values():
        path.unlink(missing_ok=True)
    report = files["timing"]
    environment = dict(os.environ, TIMING_CORNER=corner, TIMING_LIBS=" ".join(libraries), TIMING_ODB=str(odb),
                       TIMING_SDC=str(SDC), TIMING_RCX=rcx, TIMING_REPORT=str(report),
                       TIMING_PATHS=str(files["paths"]), TIMING_SPEF=str(files["parasitics"]),
                       TIMING_ANNOTATION=str(files["annotation"]), TIMING_DRIVERS=str(files["drivers"]),
                       TIMING_CHECKS=str(files["checks"]))
    print(f"flow: timing the {corner} corner with {len(libraries)} Liberty files", flush=True)
    with open(folder / f"timing_{corner}.log", "w") as log:
        status = run_group(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING)], 600, env=environment,
                           stdout=log, stderr=subprocess.STDOUT, cwd=folder)
    if status != 0:
        raise RuntimeError(f"{corner} timing failed, see {folder / f'timing_{corner}.log'}")
    figures = flow.read_timing(flow.report_text(report))
    if figures["corner"] != corner:
        raise RuntimeError(f"{report} is for corner {figures['corner']}")

    # Judge the annotation of the SPEF read back
    annotation = flow.read_annotation(flow.report_text(files["annotation"]), flow.report_text(files["drivers"]))
    missing = flow.missing_parasitics(annotation)
    left_out = annotation["unannotated"]
    print(f"flow: {corner} corner {len(missing)} unannotated drivers of {annotation['drivers']} "
          f"({len(left_out['unloaded'])} drive no load, {len(left_out['constant'])} tie cells "
          f"and {len(left_out['port'])} ports left out)", flush=True)
    if missing:
        raise RuntimeError(f"{corner} corner: {len(missing)} drivers have no parasitics or only some, "
                           f"first {missing[0]} (see {files['annotation']})")

    # Stop on any finding of check_setup
    findings = flow.setup_findings(flow.report_text(files["checks"]))
    if findings or not figures["checks_clean"]:
        first = findings[0].splitlines()[0] if findings else "no text"
        raise RuntimeError(f"{corner} corner: check_setup found {len(findings)} problems, first {first!r} "
                           f"(see {files['checks']})")

    print(f"flow: {corner} setup {figures['setup_slack_ns']:.4f} ns, hold {figures['hold_slack_ns']:.4f} ns, "
          f"derate {flow.derate_pct(figures):.3f} %, {figures['slew_violations']} slew and "
          f"{figures['cap_violations']} capacitance violations", flush=True)
    figures["unannotated_drivers"] = len(missing)
    return figures


def main():
    # The run folder is signoff's, or one given on the command line, outside the repository
    named = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not named:
        print("flow: give a run folder, for example python3 benches/flow.py /tmp/flow", file=sys.stderr)
        return 1
    folder = Path(named).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("FLOW_HOME"):
        print("flow: FLOW_HOME is not set", file=sys.stderr)
        return 1
    work = folder / "orfs"
    results = work / "results" / DESIGN
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN

    try:
        # Route from a clean folder, so that no earlier result is read
        shutil.rmtree(work, ignore_errors=True)
        if run_group([str(ROOT / "flow" / "run.sh"), str(work)], 1800) != 0:
            raise RuntimeError("the flow failed")

        # Count what the detailed router left
        violations = flow.route_violations(flow.report_text(reports / "5_route_drc.rpt"),
                                           flow.report_text(logs / "5_2_route.log"))
        print(f"flow: detailed routing left {violations} violations", flush=True)

        # Time each corner alone on the routed block
        values = flow.flow_variables(["WC_NLDM_LIB_FILES", "BC_NLDM_LIB_FILES", "RCX_RULES"])
        odb = results / "5_2_route.odb"
        if not odb.is_file():
            raise RuntimeError(f"the flow left no {odb}")
        reports_by_corner = [time_corner(folder, corner, corner_libraries(values, corner), odb,
                                         values["RCX_RULES"][0]) for corner in CORNERS]
        worst = flow.worst_corners(reports_by_corner)

        # Stop on slew or load past the Liberty tables, where every delay is extrapolated
        if worst["slew_violations"] or worst["cap_violations"]:
            raise RuntimeError(f"{worst['slew_violations']} slew and {worst['cap_violations']} capacitance "
                               "violations, see the paths report of each corner")
    except (RuntimeError, ValueError, OSError, subprocess.SubprocessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {worst['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {worst['hold_slack_ns']:.4f}")
    print(f"route_violations = {violations}")
    print(f"slew_violations = {worst['slew_violations']}")
    print(f"cap_violations = {worst['cap_violations']}")
    print(f"unannotated_drivers = {max(report['unannotated_drivers'] for report in reports_by_corner)}")
    print(f"derate_pct = {worst['derate_pct']:.3f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Logic bench of pt_ctrl around the fitted model"""

import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "python"), str(ROOT / "benches" / "cocotb")]

from model.fit import corner_files, fit_corner  # noqa: E402
from simulate import simulate, tally  # noqa: E402

FIT_MINUTES = 10


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER") or "tt"

    # Fit the model from the block decks at the corner
    if os.environ.get("SIGNOFF_HEADER"):
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        header, netlist, vdd = corner_files(corner, folder / "corner")
    print(f"logic: fitting the model at {corner}", flush=True)
    start = time.time()
    try:
        params = fit_corner(header, netlist, folder / "fit", corner, vdd, FIT_MINUTES)
    except Exception as error:
        print(f"logic: the model fit failed: {error}", file=sys.stderr)
        return 1
    print(f"logic: fit took {time.time() - start:.0f} s", flush=True)

    # Run the cases in one cocotb run
    print("logic: running the cases under cocotb and Icarus", flush=True)
    start = time.time()
    try:
        output, _, _ = simulate(folder / "cocotb", "logic_cases", {"params": params.to_json()})
        checks, failed, failures = tally(output)
    except (RuntimeError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"logic: cases took {time.time() - start:.0f} s", flush=True)

    for result in output["results"]:
        verdict = "FAILED" if result["failures"] else "passed"
        print(f"logic: case {result['name']} {verdict} in {result['cycles']} cycles")
        for message in result["failures"]:
            print(f"logic:   {message}")
    if failed:
        print(f"logic: failed cases: {' '.join(failed)}")
    print(f"logic: CPU {cpu_seconds():.0f} s")
    print(f"failures = {checks}")
    print(f"cases = {len(output['results'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

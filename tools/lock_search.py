#!/usr/bin/env python3
"""Lock search alone"""

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from parade_tap import blocks, lockpoint, spice  # noqa: E402


def cpu_since(started):
    times = os.times()
    return time.process_time() - started + times.children_user + times.children_system


def main():
    env = blocks.signoff_environment("lock_search", frequency=True)
    fin = env["fin"]
    folder = env["folder"] / "lock"
    started = time.process_time()
    print(f"lock_search: {env['corner']} at {fin / 1e9:g} GHz", flush=True)

    # Search the lock point, then the lowest lock on the same runs
    point = lockpoint.lock_point(env, fin, folder)
    runs, cpu = lockpoint.runs_made(), cpu_since(started)
    print(f"note: lock point band {point['band']}, VCTRL {point['vctrl']:.5f} V, VREG {point['vreg']:.4f} V, "
          f"D {point['delay_s'] * 1e12:.2f} ps, {runs} line runs, cpu {cpu:.0f} s")
    lowest = lockpoint.lowest_lock(env, fin, folder)
    print(f"note: lowest lock band {lowest['band']} ({lowest['flag']}), VCTRL {lowest['vctrl']:.5f} V, "
          f"VREG {lowest['vreg']:.4f} V, D {lowest['delay_s'] * 1e12:.2f} ps, "
          f"clock {lowest['f_lock_hz'] / 1e9:.4f} GHz, {lockpoint.runs_made()} line runs in all, "
          f"cpu {cpu_since(started):.0f} s in all")
    print(f"lock_band = {point['band']}\nlock_vctrl_v = {point['vctrl']:.5f}\nlock_runs = {runs}\nlock_cpu_s = {cpu:.0f}")
    print(f"lowest_band = {lowest['band']}\nlowest_vreg_v = {lowest['vreg']:.4f}\n"
          f"lowest_f_ghz = {lowest['f_lock_hz'] / 1e9:.4f}\nall_runs = {lockpoint.runs_made()}\n"
          f"all_cpu_s = {cpu_since(started):.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, lockpoint.LockError, ValueError) as failure:
        print(f"lock_search: failed, {failure}", file=sys.stderr)
        sys.exit(1)

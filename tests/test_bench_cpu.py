"""Tests of the bench CPU table"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import bench_cpu  # noqa: E402


def write_log(folder, bench, point, text):
    path = folder / "spec" / bench / point / "command.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_each_cpu_line_is_read(tmp_path):
    write_log(tmp_path, "loop", "tt_fin_ghz_2.4", "loop: transient took 273 s\ncpu_s = 384.3\n")
    write_log(tmp_path, "tuning", "tt", "note: cpu_s 252, ngspice and Python of the whole corner\n")
    write_log(tmp_path, "ripple", "tt_fin_ghz_3.2", "note: worse point lowest, cpu 455 s\n")
    write_log(tmp_path, "logic", "tt", "logic: CPU 117 s\n")
    write_log(tmp_path, "reset", "tt", "reset: 0 unknown outputs\n")
    points = bench_cpu.run_cpu(tmp_path)
    assert points == {("loop", "tt_fin_ghz_2.4"): 384.3, ("tuning", "tt"): 252.0, ("ripple", "tt_fin_ghz_3.2"): 455.0,
                      ("logic", "tt"): 117.0, ("reset", "tt"): None}


def test_last_cpu_line_of_a_log_counts(tmp_path):
    # The monitor prints its lock search's CPU in a note before the whole point's
    log = write_log(tmp_path, "monitor", "tt_fin_ghz_2.4", "note: cpu 225 s, of which the lock search 57 s\n"
                    "cpu_s = 224.9\n")
    assert bench_cpu.point_cpu(log) == pytest.approx(224.9)


def test_fault_reruns_are_named(tmp_path):
    write_log(tmp_path, "model", "tt", "cpu_s = 226\n")
    write_log(tmp_path / "faults" / "cloop_decade_small" / "run", "model", "tt", "cpu_s = 221\n")
    points = bench_cpu.run_cpu(tmp_path)
    assert points[("model (cloop_decade_small)", "tt")] == 221.0
    assert points[("model", "tt")] == 226.0


def test_table_sums_in_minutes(tmp_path):
    text = bench_cpu.table({("loop", "a"): 120.0, ("loop", "b"): 60.0, ("reset", "tt"): None})
    assert "| loop | 2 | a 120, b 60 | 3.0 |" in text
    assert "| reset | 1 | tt none | none printed |" in text
    assert text.rstrip().endswith("| all that print their CPU | 2 | | 3.0 |")


def test_garbled_cpu_fails(tmp_path):
    log = write_log(tmp_path, "loop", "tt", "cpu_s = 1.2.3\n")
    with pytest.raises(bench_cpu.CpuError, match="not a number"):
        bench_cpu.point_cpu(log)


def test_missing_run_fails(tmp_path):
    with pytest.raises(bench_cpu.CpuError, match="no such folder"):
        bench_cpu.run_cpu(tmp_path / "nothing")
    (tmp_path / "spec").mkdir()
    with pytest.raises(bench_cpu.CpuError, match="no bench logs"):
        bench_cpu.run_cpu(tmp_path)
    assert bench_cpu.main([str(tmp_path / "nothing")]) == 1

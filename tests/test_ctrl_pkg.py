"""Control package generator"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "tools" / "ctrl_pkg.py"
CASES = ROOT / "tests" / "cases"


def generate(table, out):
    return subprocess.run([sys.executable, str(GENERATOR), "--table", str(table), "--out", str(out)],
                          capture_output=True, text=True)


def test_committed_package_is_current(tmp_path):
    out = tmp_path / "pt_ctrl_pkg.sv"
    result = generate(ROOT / "model" / "control.toml", out)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == (ROOT / "rtl" / "pt_ctrl_pkg.sv").read_text()


def test_package_packs_band_tables(tmp_path):
    out = tmp_path / "pt_ctrl_pkg.sv"
    table = (ROOT / "model" / "control.toml").read_text()
    table = re.sub(r"(?m)^icp_by_band = .*$", "icp_by_band = [0, 1, 2, 3]", table)
    table = table.replace('search_flag = ["railsr", "railsr", "railsr", "raillo"]',
                          'search_flag = ["raillo", "railsr", "railsr", "railsr"]')
    source = tmp_path / "control.toml"
    source.write_text(table)
    assert generate(source, out).returncode == 0
    text = out.read_text()

    # Band 0 sits in the low bits
    assert "ICP_BY_BAND = 8'b11100100;" in text
    assert "SEARCH_ON_RAILLO = 4'b0001;" in text
    assert "LOCK_CHECKS = 16;" in text


@pytest.mark.parametrize("name", ["control_bad_flag.toml", "control_missing_count.toml", "control_garbled.toml",
                                  "no_such_table.toml"])
def test_bad_table_fails(tmp_path, name):
    out = tmp_path / "pt_ctrl_pkg.sv"
    result = generate(CASES / name, out)
    assert result.returncode != 0
    assert not out.exists()

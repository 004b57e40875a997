"""Tests of the datasheet's block figures"""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import block_figures  # noqa: E402


def params(corner="tt"):
    pump = {str(code): {"vctrl": [0.49, 0.52, 0.55],
                        "i_up": [1e-6, (50 + 10 * code) * 1e-6, 2e-6],
                        "i_dn": [3e-6, (51 + 10 * code) * 1e-6, 4e-6]} for code in range(4)}
    return {"corner": corner, "t_start_s": 2.9e-8, "pump": pump, "c_loop_f": 1.2e-12, "leak_a": -3e-11,
            "preset_vctrl_v": 0.634, "preset_rise_s": 1.6e-9, "preset_fall_s": 1.5e-9, "pfd_offset_s": -1.5e-12,
            "overlap_s": 2.4e-11, "blind_s": 4.6e-11, "reg_pole_hz": 9.6e8, "vref_lo_v": 0.23,
            "vref_sr_v": 0.513, "vref_hi_v": 0.66, "ck_to_p0_s": 1.48e-10, "t_r_s": 3.8e-11,
            "interp_delay_s": 1.02e-10}


def run_folder(tmp_path, change=None):
    for corner in block_figures.CORNERS:
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        values = params(corner)
        if change:
            change(corner, values)
        (folder / "params.json").write_text(json.dumps(values))
    return tmp_path


def row(text, figure):
    found = [line for line in text.splitlines() if f"| {figure} |" in line]
    assert len(found) == 1, text
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def test_figures_in_their_units(tmp_path):
    text = block_figures.table(block_figures.read_run(run_folder(tmp_path)), "CI test")
    assert row(text, "settled from the supply ramp (ns)")[2] == "29.0"
    assert row(text, "C_loop seen by the pump (pF)")[2] == "1.200"
    assert row(text, "largest idle current into VCTRL (nA)")[2] == "-0.03"
    assert row(text, "zero-charge offset (ps)")[2] == "-1.50"
    assert row(text, "regulator pole (MHz)")[2] == "960"
    assert "run CI test" in text.splitlines()[0]


def test_pump_currents_at_the_step_nearest_the_level(tmp_path):
    text = block_figures.table(block_figures.read_run(run_folder(tmp_path)), "x")
    cells = row(text, "I_up and I_dn for ICP = 0 to 3 at VCTRL 0.52 V (µA)")
    assert cells[2] == "50.0/51.0, 60.0/61.0, 70.0/71.0, 80.0/81.0"


def test_corners_keep_their_columns(tmp_path):
    def slower(corner, values):
        values["reg_pole_hz"] = {"tt": 9e8, "ss_cold": 8e8, "ff_hot": 1.1e9}[corner]
    text = block_figures.table(block_figures.read_run(run_folder(tmp_path, slower)), "x")
    assert row(text, "regulator pole (MHz)")[2:] == ["900", "800", "1100"]


def test_missing_figure_fails(tmp_path):
    def drop(corner, values):
        if corner == "ff_hot":
            del values["blind_s"]
    with pytest.raises(block_figures.FigureError, match="ff_hot: blind_s"):
        block_figures.table(block_figures.read_run(run_folder(tmp_path, drop)), "x")


def test_wrong_corner_and_missing_file_fail(tmp_path):
    def swap(corner, values):
        values["corner"] = "nokit_corner" if corner == "ss_cold" else corner
    with pytest.raises(block_figures.FigureError, match="not ss_cold"):
        block_figures.read_run(run_folder(tmp_path, swap))
    with pytest.raises(block_figures.FigureError, match="no such file"):
        block_figures.read_run(tmp_path / "empty")


def test_garbled_file_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "spec" / "model" / "tt" / "params.json").write_text("{not json")
    with pytest.raises(block_figures.FigureError, match="params.json"):
        block_figures.read_run(folder)


def test_pump_without_a_code_fails(tmp_path):
    def drop(corner, values):
        del values["pump"]["3"]
    with pytest.raises(block_figures.FigureError, match="codes 0 to 3"):
        block_figures.table(block_figures.read_run(run_folder(tmp_path, drop)), "x")


def test_block_is_replaced_between_its_markers():
    text = f"head\n{block_figures.BEGIN}\nold\n{block_figures.END}\ntail\n"
    assert block_figures.replace_block(text, "new\n") == f"head\n{block_figures.BEGIN}\nnew\n{block_figures.END}\ntail\n"
    with pytest.raises(block_figures.FigureError, match="must hold one"):
        block_figures.replace_block("head only\n", "new\n")

"""Tests of the figure and limit readers"""

import math
from pathlib import Path

import pytest

from parade_tap import margins

ROOT = Path(__file__).resolve().parent.parent
HEADER = "row,where,value,unit,netlist\n"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# Margins

def test_margin_below_a_max():
    assert margins.margin(4.0, None, 5.0) == pytest.approx(0.2)
    assert margins.margin(6.0, None, 5.0) == pytest.approx(-0.2)


def test_margin_above_a_min():
    assert margins.margin(66.0, 60.0, None) == pytest.approx(0.1)
    assert margins.margin(30.0, 60.0, None) == pytest.approx(-0.5)
    assert margins.margin(120.0, 60.0, None) == pytest.approx(1.0)


def test_margin_of_a_min_is_not_that_of_a_max():
    assert margins.margin(26.12, 60.0, None) < 0
    assert margins.margin(26.12, None, 60.0) > 0


def test_margin_takes_the_nearer_bound_in_both_orders():
    assert margins.margin(70.0, 60.0, 120.0) == pytest.approx(10 / 60)
    assert margins.margin(110.0, 60.0, 120.0) == pytest.approx(10 / 120)
    assert margins.margin(130.0, 60.0, 120.0) == pytest.approx(-10 / 120)
    assert margins.margin(50.0, 60.0, 120.0) == pytest.approx(-10 / 60)


def test_margin_on_the_limit_is_met():
    assert margins.margin(8.0, 8.0, 8.0) == 0.0
    assert margins.margin(5.0, None, 5.0) == 0.0


def test_margin_of_a_zero_limit():
    assert margins.margin(0.0, None, 0.0) == 0.0
    assert margins.margin(1.0, None, 0.0) == -math.inf
    assert margins.margin(0.45, 0.0, None) == math.inf
    assert margins.margin(-0.01, 0.0, None) == -math.inf


def test_margin_of_a_negative_limit():
    assert margins.margin(-3.0, -2.0, None) == pytest.approx(-0.5)
    assert margins.margin(-1.0, -2.0, None) == pytest.approx(0.5)


def test_margin_without_limit_fails():
    with pytest.raises(margins.MarginError):
        margins.margin(1.0, None, None)


@pytest.mark.parametrize("value", [None, "abc", math.nan, math.inf])
def test_margin_of_no_number_fails(value):
    with pytest.raises(margins.MarginError):
        margins.margin(value, None, 5.0)


# Values

def test_values_are_read(tmp_path):
    path = write(tmp_path / "values.csv", HEADER + "lock_all,tt fin_ghz=2.4,1.0,,schematic\n"
                 "static_phase_error,ss_cold fin_ghz=3.2,0.7384,ps,schematic\n")
    rows = margins.read_values(path)
    assert rows == [
        {"row": "lock_all", "where": "tt fin_ghz=2.4", "value": 1.0, "unit": "", "netlist": "schematic"},
        {"row": "static_phase_error", "where": "ss_cold fin_ghz=3.2", "value": 0.7384, "unit": "ps",
         "netlist": "schematic"},
    ]


def test_values_header_alone_has_no_rows(tmp_path):
    assert margins.read_values(write(tmp_path / "values.csv", HEADER)) == []


def test_values_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        margins.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    "row,value\nlock_all,1.0\n",
    HEADER + "lock_all,tt,one,,schematic\n",
    HEADER + "lock_all,tt,1.0,schematic\n",
    HEADER + "lock_all,tt,nan,,schematic\n",
    HEADER + ",tt,1.0,,schematic\n",
    HEADER + "lock_all,tt,,,schematic\n",
])
def test_values_garbled_file_fails(tmp_path, text):
    with pytest.raises(margins.MarginError):
        margins.read_values(write(tmp_path / "values.csv", text))


def test_values_of_the_ci_format(tmp_path):
    # Copy two lines as signoff writes them
    text = (HEADER + "range_low,tt,0.9026,GHz,schematic\n"
            "lock_crossed_fast,ss_cold cspread=0.8 fin_ghz=2.4 rspread=0.8,0.0,,schematic\n")
    rows = margins.read_values(write(tmp_path / "values.csv", text))
    assert [row["where"] for row in rows] == ["tt", "ss_cold cspread=0.8 fin_ghz=2.4 rspread=0.8"]
    assert rows[1]["value"] == 0.0


# Limits

LIMITS = """
[[spec]]
name = "gain_low"
figure = "ac.gain_db"
min = 50
unit = "dB"
about = "gain"

[[spec]]
name = "noise"
figure = "ac.noise_nv"
max = 4
unit = "nV"
stretch = true
"""


def test_limits_are_read(tmp_path):
    limits = margins.read_limits([write(tmp_path / "a.toml", LIMITS)])
    assert limits["gain_low"] == {"figure": "ac.gain_db", "min": 50.0, "max": None, "unit": "dB", "about": "gain",
                                  "stretch": False, "corners": [], "at": {}}
    assert limits["noise"]["max"] == 4.0
    assert limits["noise"]["min"] is None
    assert limits["noise"]["stretch"] is True


def test_limits_follow_include(tmp_path):
    write(tmp_path / "signoff" / "x.limits.toml", LIMITS)
    top = write(tmp_path / "signoff" / "x.toml", 'include = "signoff/x.limits.toml"\n\n[[spec]]\nname = "extra"\n'
                'figure = "ac.extra"\nmax = 1\n')
    assert sorted(margins.read_limits(top)) == ["extra", "gain_low", "noise"]
    assert sorted(margins.read_limits([top, tmp_path / "signoff" / "x.limits.toml"])) == ["extra", "gain_low", "noise"]


def test_limits_of_the_project():
    limits = margins.read_limits([ROOT / "signoff" / "parade_tap.limits.toml", ROOT / "signoff" / "parade_tap.toml"])
    assert limits["lock_all"]["min"] == 1.0
    assert limits["static_phase_error"]["max"] == 5.0
    assert limits["loop_bandwidth_crossed_slow"] == {
        "figure": "loop.bandwidth_mhz", "min": 60.0, "max": None, "unit": "MHz",
        "about": "loop bandwidth with the passive spreads crossed, slow side", "stretch": False,
        "corners": ["ff_hot"], "at": {"fin_ghz": 3.2, "rspread": 1.2, "cspread": 1.2}}
    assert "model_bandwidth_high_typical" in limits


def test_limits_row_twice_fails(tmp_path):
    first = write(tmp_path / "a.toml", LIMITS)
    second = write(tmp_path / "b.toml", LIMITS)
    with pytest.raises(margins.MarginError):
        margins.read_limits([first, second])


@pytest.mark.parametrize("text", [
    "[[spec]\nname = 'x'\n",
    "[[spec]]\nname = 'x'\nmax = 1\n",
    "[[spec]]\nfigure = 'a.b'\nmax = 1\n",
    "[[spec]]\nname = 'x'\nfigure = 'a.b'\nmax = 'high'\n",
    "kind = 'models'\n",
])
def test_limits_garbled_file_fails(tmp_path, text):
    with pytest.raises(margins.MarginError):
        margins.read_limits([write(tmp_path / "a.toml", text)])


def test_limits_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        margins.read_limits([tmp_path / "none.toml"])

"""Interpolator measurement tests"""

from pathlib import Path

import numpy as np
import pytest

from parade_tap import interp

PS = 1e-12
PERIOD = 416 * PS
ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def table_vector(code):
    """Vector of the lane code table, written out independently of the decoder."""
    sector, fine = divmod(code, 16)
    even = [0] * 4
    odd = [0] * 4
    even[(sector + 1) // 2 % 4] = 1
    odd[sector // 2] = 1
    ones = 16 - fine if sector % 2 else fine
    return {"even": even, "odd": odd, "weight": [1] * ones + [0] * (16 - ones)}


def table_text():
    lines = []
    for code in range(128):
        vector = table_vector(code)
        fields = ["".join(str(bit) for bit in reversed(vector[name])) for name in ("even", "odd", "weight")]
        lines.append(f"code {code} even {fields[0]} odd {fields[1]} weight {fields[2]}")
    return "\n".join(lines + [interp.DONE]) + "\n"


# Lane vectors

def test_parse_vectors_of_the_table():
    vectors = interp.parse_vectors(table_text())
    assert vectors[3] == {"even": [1, 0, 0, 0], "odd": [1, 0, 0, 0], "weight": [1, 1, 1] + [0] * 13}
    assert vectors[17]["even"] == [0, 1, 0, 0]
    assert sum(vectors[17]["weight"]) == 15
    assert vectors[127]["odd"] == [0, 0, 0, 1]


def test_decoder_matches_the_table(tmp_path):
    vectors = interp.lane_vectors(ROOT, tmp_path)
    for code in range(128):
        assert vectors[code] == table_vector(code), f"code {code}"


@pytest.mark.parametrize("name, message", [
    ("interp_vectors_short.txt", "100 codes"),
    ("interp_vectors_unknown.txt", "unknown bit"),
    ("interp_vectors_garbled.txt", "unreadable"),
])
def test_parse_vectors_rejects_bad_output(name, message):
    with pytest.raises(ValueError, match=message):
        interp.parse_vectors((CASES / name).read_text())


@pytest.mark.parametrize("old, new, message", [
    ("code 5 even 0001", "code 5 even 0011", "one-hot"),
    ("weight 0000000000011111\n", "weight 0000000000010111\n", "thermometer"),
    (interp.DONE, "", "did not finish"),
    ("code 9 ", "code 8 ", "twice"),
])
def test_parse_vectors_rejects_wrong_vectors(old, new, message):
    text = table_text()
    assert old in text
    with pytest.raises(ValueError, match=message):
        interp.parse_vectors(text.replace(old, new, 1))


def test_code_sources_switch_only_changed_bits():
    vectors = interp.parse_vectors(table_text())
    lines = interp.code_sources(vectors, [(0.0, 15), (1e-9, 16)], 0.7, 20 * PS)
    by_name = {line.split()[0]: line for line in lines}
    assert len(lines) == 24
    assert by_name["Vweight15"] == "Vweight15 weight15 0 PWL(0.000000e+00 0 1.000000e-09 0 1.020000e-09 0.7)"
    assert by_name["Veven0"].endswith("1.000000e-09 0.7 1.020000e-09 0)")
    assert by_name["Veven1"].endswith("1.000000e-09 0 1.020000e-09 0.7)")
    assert by_name["Vweight0"] == "Vweight0 weight0 0 PWL(0.000000e+00 0.7)"


def test_code_sources_reject_crowded_switches():
    vectors = interp.parse_vectors(table_text())
    with pytest.raises(ValueError, match="rise"):
        interp.code_sources(vectors, [(0.0, 1), (10 * PS, 2)], 0.7, 20 * PS)


# Edge timing

def test_window_edges_pick_one_edge_a_window():
    edges = [0.5, 1.6, 2.2]
    assert interp.window_edges(edges, [0.0, 1.0, 2.0, 3.0]) == pytest.approx(edges)


@pytest.mark.parametrize("edges", [[0.5, 2.2], [0.5, 1.2, 1.6, 2.2]])
def test_window_edges_reject_a_missing_or_extra_edge(edges):
    with pytest.raises(ValueError, match="window 1"):
        interp.window_edges(edges, [0.0, 1.0, 2.0, 3.0])


def test_edge_phases_from_the_latest_reference():
    references = np.arange(5) * PERIOD
    edges = np.array([10, 450, 1250]) * PS
    assert interp.edge_phases(edges, references, PERIOD) == pytest.approx(np.array([10, 34, 2]) * PS)


@pytest.mark.parametrize("edges", [[-5 * PS], [3 * PERIOD]])
def test_edge_phases_reject_an_edge_without_its_reference(edges):
    with pytest.raises(ValueError):
        interp.edge_phases(edges, [0.0, PERIOD], PERIOD)


def test_settling_of_the_last_two_edges():
    references = np.arange(6) * PERIOD
    edges = references[1:] + np.array([200, 190, 185, 183, 150]) * PS
    assert interp.settling(edges, references, PERIOD, 4.5 * PERIOD) == pytest.approx(-2 * PS)


def test_settling_wraps_round_the_period():
    references = np.arange(4) * PERIOD
    edges = np.array([PERIOD - 1 * PS, 2 * PERIOD + 2 * PS])
    assert interp.settling(edges, references, PERIOD, 3 * PERIOD) == pytest.approx(3 * PS)


def test_settling_sign_follows_the_later_edge():
    references = np.arange(4) * PERIOD
    early = np.array([PERIOD + 120 * PS, 2 * PERIOD + 100 * PS])
    late = np.array([PERIOD + 100 * PS, 2 * PERIOD + 120 * PS])
    assert interp.settling(early, references, PERIOD, 3 * PERIOD) == pytest.approx(-20 * PS)
    assert interp.settling(late, references, PERIOD, 3 * PERIOD) == pytest.approx(20 * PS)


@pytest.mark.parametrize("edges", [[], [PERIOD + 100 * PS], [PERIOD + 100 * PS, 5 * PERIOD]])
def test_settling_needs_two_edges_ahead_of_the_bound(edges):
    with pytest.raises(ValueError, match="two needed"):
        interp.settling(edges, np.arange(6) * PERIOD, PERIOD, 3 * PERIOD)


def test_settling_rejects_a_garbled_edge():
    with pytest.raises(ValueError):
        interp.settling([PERIOD, np.nan], np.arange(4) * PERIOD, PERIOD, 3 * PERIOD)


def ideal_phases(offset=100 * PS):
    return np.mod(offset + np.arange(128) * PERIOD / 128, PERIOD)


def test_linearity_of_an_ideal_turn():
    result = interp.linearity(ideal_phases(), PERIOD)
    assert result["inl"] == pytest.approx(0, abs=1e-18)
    assert result["dnl"] == pytest.approx(0, abs=1e-18)
    assert result["steps"] == pytest.approx(np.full(128, PERIOD / 128))


def test_linearity_of_one_late_code():
    phases = ideal_phases()
    phases[40] += 2 * PS
    result = interp.linearity(phases, PERIOD)
    assert result["inl"] == pytest.approx(2 * PS)
    assert result["inl_code"] == 40
    assert result["dnl"] == pytest.approx(2 * PS)
    assert result["inl_fit"] == pytest.approx(2 * PS * 127 / 128)


@pytest.mark.parametrize("late, early", [(30, 90), (90, 30)])
def test_linearity_takes_the_larger_deviation_in_either_order(late, early):
    phases = ideal_phases()
    phases[late] += 1.5 * PS
    phases[early] -= 2.5 * PS
    result = interp.linearity(phases, PERIOD)
    assert result["inl"] == pytest.approx(2.5 * PS)
    assert result["inl_code"] == early


def test_linearity_counts_the_wrap_step():
    # A line 2 ps longer than the period stretches every code, and the step back to code 0 is 2 ps short
    phases = np.mod(100 * PS + np.arange(128) * (PERIOD + 2 * PS) / 128, PERIOD)
    result = interp.linearity(phases, PERIOD)
    assert result["inl"] == pytest.approx(2 * PS * 127 / 128)
    assert result["inl_code"] == 127
    assert result["steps"][-1] == pytest.approx(PERIOD / 128 - 2 * PS * 127 / 128)


def test_linearity_rejects_codes_running_backwards():
    with pytest.raises(ValueError, match="-1 times"):
        interp.linearity(ideal_phases()[::-1], PERIOD)


def test_linearity_rejects_garbled_phases():
    phases = ideal_phases()
    phases[3] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        interp.linearity(phases, PERIOD)
    with pytest.raises(ValueError):
        interp.linearity(ideal_phases()[:1], PERIOD)


# Start state

def test_node_voltages_of_an_operating_point():
    voltages = interp.node_voltages((CASES / "interp_op.log").read_text())
    assert voltages == {"ck": pytest.approx(9.4686905684e-06), "ckout": pytest.approx(0.6999),
                        "xcore.xline.p0": pytest.approx(0.32500114695), "xinterp.outp": pytest.approx(-1.2e-3)}


@pytest.mark.parametrize("name, message", [
    ("interp_op_nan.log", "NaN"),
    ("interp_op_empty.log", "no node voltages"),
])
def test_node_voltages_reject_a_bad_log(name, message):
    with pytest.raises(ValueError, match=message):
        interp.node_voltages((CASES / name).read_text())


def test_sampler_precharge_holds_q_low():
    nodes = interp.sampler_precharge("xmonitor", "mon", "monb", 0.7)
    assert nodes["mon"] == 0 and nodes["monb"] == 0.7
    assert nodes["xmonitor.op"] == nodes["xmonitor.on"] == 0.7
    assert nodes["xmonitor.opb"] == nodes["xmonitor.onb"] == 0


def test_initial_conditions_name_every_node():
    lines = interp.initial_conditions({"ck": 0.0, "xcore.xline.p0": 0.325})
    assert lines == [".ic v(ck)=0", ".ic v(xcore.xline.p0)=0.325"]
    with pytest.raises(ValueError):
        interp.initial_conditions({})

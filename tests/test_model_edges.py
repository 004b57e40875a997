"""Edge kernel tests of the loop model"""

import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.figures import step_response  # noqa: E402
from model.params import Params  # noqa: E402
from model.search import accepted_band  # noqa: E402

CASE = ROOT / "tests/cases/model_params.json"
FIN = 2.4e9
STEP = 300
PERIODS = 320


def base():
    return Params.from_json(CASE.read_text())


def with_edges(params, line=(1.0, 1.0), lead=(0.0, 1.0), ratio=0.0, line_memory=(0.0, 0.0), lead_memory=(0.0,)):
    times = [n / FIN for n in range(len(line))]
    return dataclasses.replace(params, edge_times_s=times, line_kernel=list(line), lead_kernel=list(lead),
                               lead_ratio=ratio, line_memory=list(line_memory), lead_memory=list(lead_memory))


def response(params):
    band, vctrl, _ = accepted_band(params, FIN)
    errors = step_response(params, FIN, band, 3, vctrl, 0, STEP, PERIODS)
    return errors[STEP + 1:] - np.mean(errors[STEP - 20:STEP])


def test_a_full_kernel_is_a_regulator_without_lag():
    fast = dataclasses.replace(base(), reg_pole_hz=1e15)
    np.testing.assert_allclose(response(with_edges(base())), response(fast), atol=1e-15)


def test_a_half_kernel_halves_the_first_edge():
    full = response(with_edges(base()))
    half = response(with_edges(base(), line=(0.5, 1.0)))
    assert half[0] == pytest.approx(full[0] / 2, rel=0.02)
    assert np.argmax(half) > 0


def test_edge_memory_makes_the_first_edge_faster():
    plain = response(with_edges(base(), line=(0.0, 1.0)))
    memory = response(with_edges(base(), line=(0.0, 1.0), line_memory=(0.0, -0.1)))
    assert plain[0] == pytest.approx(0.0, abs=1e-15)
    assert memory[0] == pytest.approx(-0.1 / 16 / FIN, rel=0.02)


def test_the_edge_in_flight_feels_the_jump_at_once():
    params = with_edges(base(), line=(0.0, 1.0), line_memory=(-0.05, 0.0))
    band, vctrl, _ = accepted_band(params, FIN)
    errors = step_response(params, FIN, band, 3, vctrl, 0, STEP, PERIODS)
    plain = step_response(with_edges(base(), line=(0.0, 1.0)), FIN, band, 3, vctrl, 0, STEP, PERIODS)
    assert errors[STEP] - plain[STEP] == pytest.approx(-0.05 / 16 / FIN, rel=0.02)


def test_a_later_reference_edge_shrinks_the_error():
    # The lead-in of the next P0 edge slows a period before the line edge it is compared with
    plain = response(with_edges(base(), line=(0.0, 1.0)))
    lead = response(with_edges(base(), line=(0.0, 1.0), lead=(0.0, 1.0), ratio=0.25))
    assert plain[1] > 0
    assert lead[0] == pytest.approx(-0.25 * plain[1], rel=0.05)


def test_kernels_of_unequal_length_are_refused():
    with pytest.raises(ValueError, match="kernels"):
        dataclasses.replace(base(), edge_times_s=[0.0, 1e-10], line_kernel=[0.5, 1.0], lead_kernel=[1.0])

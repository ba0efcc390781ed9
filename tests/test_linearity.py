import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import linearity  # noqa: E402

CHARGE = np.linspace(0, 200e-15, 9)
LINE = 2.5e12 * CHARGE + 0.01
FULL_SCALE = 0.51


def bump(indices, size):
    # a symmetric (1, -2, 1) pattern has zero sum and zero moment, so the
    # least-squares line stays LINE and the residual is the pattern itself
    pattern = np.zeros_like(CHARGE)
    pattern[list(indices)] = np.array([1, -2, 1]) * size
    return pattern


def test_straight_line_has_no_inl():
    assert linearity.inl_percent(CHARGE, LINE) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("size", [0.002, -0.002])
def test_known_deviation_either_sign(size):
    # worst residual is the middle point, twice the size
    result = linearity.inl_percent(CHARGE, LINE + bump((0, 4, 8), size))
    assert result == pytest.approx(100 * 2 * 0.002 / FULL_SCALE, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_deviations_either_order(order):
    # residuals 0.004 at the ends, -0.001 at 2 and 6, -0.006 in the middle
    peak = LINE + bump((0, 4, 8), 0.004) + bump((2, 4, 6), -0.001)
    result = linearity.inl_percent(CHARGE[::order], peak[::order])
    assert result == pytest.approx(100 * 0.006 / FULL_SCALE, rel=1e-6)


def test_compression_is_not_halved_or_doubled():
    peak = LINE + bump((0, 4, 8), 0.00255)
    assert linearity.inl_percent(CHARGE, peak) == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("charge, peak", [
    (CHARGE[:2], LINE[:2]),
    (CHARGE, LINE[:-1]),
    (CHARGE, np.where(CHARGE > 1e-13, np.nan, LINE)),
    (CHARGE, -LINE),
])
def test_bad_input_fails(charge, peak):
    with pytest.raises(ValueError):
        linearity.inl_percent(charge, peak)


def staircase(amplitudes, charge_time=1e-6):
    time = np.linspace(0, 5e-6, 5001)
    shape = np.where(time > charge_time, ((time - charge_time) / 0.5e-6) ** 4
                     * np.exp(4 * (1 - (time - charge_time) / 0.5e-6)), 0.0)
    return [(time, 0.35 + amplitude * shape) for amplitude in amplitudes]


def test_step_amplitudes_recovers_staircase():
    amplitudes = [0.0, 0.0625, 0.125, 0.25, 0.5]
    measured = linearity.step_amplitudes(staircase(amplitudes), 1e-6)
    assert measured == pytest.approx(amplitudes, abs=1e-4)


def test_step_amplitudes_needs_three_records():
    with pytest.raises(ValueError):
        linearity.step_amplitudes(staircase([0.0, 0.5]), 1e-6)

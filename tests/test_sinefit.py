# ============================================================================
# test_sinefit.py   Sine fit of a coherent record
# ============================================================================

import numpy as np
import pytest

from donestep import sinefit

COUNT, CYCLES = 16, 7


def record(amplitude=480.0, phase=0.3, mean=512.0):
    angle = 2 * np.pi * CYCLES * np.arange(COUNT) / COUNT
    return mean + amplitude * np.cos(angle + phase)


def test_clean_sine_is_recovered():
    amplitude, phase, mean, residuals = sinefit.fit(record(), CYCLES)
    assert amplitude == pytest.approx(480.0)
    assert phase == pytest.approx(0.3)
    assert mean == pytest.approx(512.0)
    assert np.max(np.abs(residuals)) < 1e-9


def test_negative_phase_keeps_its_sign():
    assert sinefit.fit(record(phase=-0.7), CYCLES)[1] == pytest.approx(-0.7)


@pytest.mark.parametrize("bump", [3.0, -3.0])
def test_one_bad_code_shows(bump):
    codes = record()
    codes[5] += bump
    residuals = sinefit.fit(codes, CYCLES)[3]
    assert residuals[5] == pytest.approx(bump * (1 - 3 / COUNT), rel=0.02)
    assert sinefit.worst_error(codes, CYCLES) == pytest.approx(abs(bump) * (1 - 3 / COUNT), rel=0.02)


def test_wrong_frequency_leaves_large_error():
    assert sinefit.worst_error(record(), CYCLES - 1) > 100


@pytest.mark.parametrize("codes, cycles", [
    ([1.0, 2.0, 3.0], 1),
    (list(record()), 8),
    (list(record()), 0),
    ([float("nan")] * COUNT, CYCLES),
])
def test_bad_input_fails(codes, cycles):
    with pytest.raises(ValueError):
        sinefit.fit(codes, cycles)

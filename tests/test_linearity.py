# ============================================================================
# test_linearity.py   End-point corrected code error and offset
# ============================================================================

import numpy as np
import pytest

from donestep import linearity
from donestep.codes import LSB_V, ideal_code

INPUTS = np.array([-0.78, -0.40, -0.012, 0.013, 0.40, 0.78])


def test_ideal_converter_stays_within_quantisation():
    # quantised end points tilt the line, so the bound is one LSB, not a half
    codes = np.floor(INPUTS / LSB_V + 512)
    assert linearity.worst_error(INPUTS, codes) < 1.0


def test_gain_and_offset_are_removed():
    codes = 1.03 * ideal_code(INPUTS) + 7.0
    assert linearity.worst_error(INPUTS, codes) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("bump", [2.0, -3.0])
def test_bump_in_the_middle_is_found_with_its_size(bump):
    codes = ideal_code(INPUTS).copy()
    codes[2] += bump
    errors = linearity.endpoint_errors(INPUTS, codes)
    assert errors[2] == pytest.approx(bump)
    assert linearity.worst_error(INPUTS, codes) == pytest.approx(abs(bump))


def test_end_points_are_the_extreme_inputs_in_either_order():
    codes = ideal_code(INPUTS).copy()
    codes[1] += 1.5
    codes[4] -= 2.5
    forward = linearity.worst_error(INPUTS, codes)
    backward = linearity.worst_error(INPUTS[::-1], codes[::-1])
    assert forward == pytest.approx(2.5)
    assert backward == pytest.approx(2.5)


def test_offset_keeps_its_sign():
    assert linearity.offset(INPUTS, ideal_code(INPUTS) + 4) == pytest.approx(4)
    assert linearity.offset(INPUTS, ideal_code(INPUTS) - 4) == pytest.approx(-4)


@pytest.mark.parametrize("gain, expected", [(1.007, 0.7), (0.993, -0.7), (2.0, 100.0)])
def test_gain_error_keeps_its_size_and_sign(gain, expected):
    codes = gain * (ideal_code(INPUTS) - 511.5) + 511.5 + 3.0
    assert linearity.gain_error_pct(INPUTS, codes) == pytest.approx(expected)


def test_gain_error_of_an_ideal_converter():
    # end-point codes 12 and 1011 span 999 codes over 1.56 V, 640.4 per volt
    codes = np.floor(INPUTS / LSB_V + 512)
    assert linearity.gain_error_pct(INPUTS, codes) == pytest.approx(0.0601, abs=1e-3)


def test_gain_error_takes_the_extreme_inputs_in_either_order():
    codes = ideal_code(INPUTS).copy()
    codes[0] -= 5.0
    codes[2] += 40.0
    forward = linearity.gain_error_pct(INPUTS, codes)
    backward = linearity.gain_error_pct(INPUTS[::-1], codes[::-1])
    assert forward == pytest.approx(100 * 5.0 * LSB_V / 1.56)
    assert backward == pytest.approx(forward)


@pytest.mark.parametrize("vins, codes", [
    ([0.1], [1]),
    ([0.1, 0.2, 0.3], [1, 2]),
    ([0.1, float("nan")], [1, 2]),
    ([0.1, 0.2], [1, float("inf")]),
    ([0.2, 0.2], [1, 2]),
])
def test_gain_error_rejects_bad_input(vins, codes):
    with pytest.raises(ValueError):
        linearity.gain_error_pct(vins, codes)


def test_zero_volts_sits_between_511_and_512():
    assert ideal_code(0.0) == pytest.approx(511.5)
    assert ideal_code(0.8) == pytest.approx(1023.5)


@pytest.mark.parametrize("vins, codes", [
    ([0.1, 0.2], [1, 2]),
    ([0.1, 0.2, 0.3], [1, 2]),
    ([0.1, 0.2, float("nan")], [1, 2, 3]),
    ([0.1, 0.2, 0.3], [300, 200, 100]),
])
def test_bad_input_fails(vins, codes):
    with pytest.raises(ValueError):
        linearity.worst_error(vins, codes)


STARTUP_VIN = [0.0225] * 4


@pytest.mark.parametrize("codes, first", [
    ([526, 526, 526, 526], 1),
    ([0, 527, 526, 526], 2),
    ([526, 0, 526, 526], 3),
    ([900, 600, 527, 526], 3),
    ([520, 520, 520, 520], 5),
    ([526, 526, 526, 0], 5),
])
def test_first_good_conversion(codes, first):
    assert linearity.first_good(STARTUP_VIN, codes) == first


def test_first_good_needs_the_expected_code_not_just_agreement():
    # a dead amplifier gives the same wrong code every time
    assert linearity.first_good(STARTUP_VIN, [520] * 4) == 5


def test_first_good_rejects_bad_input():
    with pytest.raises(ValueError):
        linearity.first_good([], [])
    with pytest.raises(ValueError):
        linearity.first_good([0.1, 0.2], [1])

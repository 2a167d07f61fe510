# ============================================================================
# test_histogram.py   DNL and INL from ramp and sine histograms
# ============================================================================

import numpy as np
import pytest

from donestep import histogram

LEVELS = 1024
IDEAL = np.arange(1, LEVELS, dtype=float)
SINE_COUNT, SINE_CYCLES = 2**20, 65537


def quantise(inputs, transitions=IDEAL):
    return np.searchsorted(transitions, inputs, side="right")


def ramp(transitions=IDEAL, step=1 / 37.3):
    return quantise(np.arange(-3.0, LEVELS + 3.0, step), transitions)


def sine(transitions=IDEAL, amplitude=520.0):
    angle = 2 * np.pi * SINE_CYCLES * np.arange(SINE_COUNT) / SINE_COUNT
    return quantise(512 + amplitude * np.sin(angle + 0.1), transitions)


def moved(code, shift):
    transitions = IDEAL.copy()
    transitions[code - 1] += shift
    return transitions


def bowed(height):
    # transitions 1 and 1023 stay put, the middle rises by height
    return IDEAL + 4 * height * (IDEAL - 1) * (LEVELS - 1 - IDEAL) / (LEVELS - 2) ** 2


METHODS = [(histogram.from_ramp, ramp), (histogram.from_sine, sine)]


# ----------------------------------------------------------------------------
# Ideal converter
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("method, record", METHODS)
def test_ideal_quantiser_is_flat(method, record):
    dnl, inl = method(record())
    assert dnl.shape == inl.shape == (LEVELS - 2,)
    assert histogram.worst(dnl) < 0.05
    assert histogram.worst(inl) < 0.05


def test_sine_through_ramp_method_is_not_flat():
    assert histogram.worst(histogram.from_ramp(sine())[0]) > 1.0


@pytest.mark.parametrize("method, record", METHODS)
def test_gain_and_offset_leave_no_inl(method, record):
    dnl, inl = method(record(0.97 * IDEAL + 12.0))
    assert histogram.worst(dnl) < 0.05
    assert histogram.worst(inl) < 0.05


# ----------------------------------------------------------------------------
# Known errors
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("method, record", METHODS)
@pytest.mark.parametrize("shift", [0.5, -0.5])
def test_moved_transition_widens_one_code_and_narrows_the_next(method, record, shift):
    # transition 300 is the lower edge of code 300, index 299 in the inner codes
    dnl, inl = method(record(moved(300, shift)))
    assert dnl[298] == pytest.approx(shift, abs=0.05)
    assert dnl[299] == pytest.approx(-shift, abs=0.05)
    assert inl[298] == pytest.approx(shift, abs=0.05)
    assert histogram.worst(np.delete(dnl, [298, 299])) < 0.05


@pytest.mark.parametrize("method, record", METHODS)
def test_missing_code_reads_minus_one(method, record):
    transitions = IDEAL.copy()
    transitions[699] = transitions[700]
    dnl, _ = method(record(transitions))
    assert dnl[699] == -1.0
    assert dnl[698] == pytest.approx(1.0, abs=0.05)


@pytest.mark.parametrize("method, record", METHODS)
@pytest.mark.parametrize("height", [2.0, -2.0])
def test_bow_shows_in_inl_with_its_sign(method, record, height):
    _, inl = method(record(bowed(height)))
    assert inl[510] == pytest.approx(height, abs=0.05)
    assert histogram.worst(inl) == pytest.approx(abs(height), abs=0.05)


@pytest.mark.parametrize("values, expected", [
    ([0.3, -0.5], 0.5),
    ([-0.5, 0.3], 0.5),
    ([0.6, -0.2], 0.6),
    ([-0.2, 0.6], 0.6),
])
def test_worst_takes_the_largest_magnitude_in_either_order(values, expected):
    assert histogram.worst(values) == expected


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("method", [histogram.from_ramp, histogram.from_sine])
@pytest.mark.parametrize("codes", [
    [],
    np.arange(LEVELS),
    np.append(ramp()[:-1], 3.5),
    np.append(ramp()[:-1], np.nan),
    np.append(ramp()[:-1], LEVELS),
    np.append(ramp()[:-1], -1),
    np.clip(ramp(), 5, LEVELS - 1),
    np.clip(ramp(), 0, LEVELS - 6),
    ["x"] * 20000,
])
def test_bad_record_fails(method, codes):
    with pytest.raises(ValueError):
        method(codes)


@pytest.mark.parametrize("bits", [1, 10.0, True])
def test_bad_resolution_fails(bits):
    with pytest.raises(ValueError):
        histogram.from_ramp(ramp(), bits)


@pytest.mark.parametrize("values", [[], [0.1, np.nan]])
def test_worst_of_garbled_values_fails(values):
    with pytest.raises(ValueError):
        histogram.worst(values)

# ============================================================================
# test_spectrum.py   SNDR, SFDR and ENOB of coherent records
# ============================================================================

import numpy as np
import pytest

from donestep import spectrum

COUNT = 4096


def tone(amplitude, cycles, count=COUNT, phase=0.3):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + phase)


# ----------------------------------------------------------------------------
# Scaling
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("count", [4096, 4095])
def test_white_record_sums_to_its_variance(count):
    noise = np.random.default_rng(7).normal(3.0, 2.0, count)
    power = spectrum.power_spectrum(noise)
    assert len(power) == count // 2 + 1
    assert np.sum(power[1:]) == pytest.approx(np.var(noise), rel=1e-9)


def test_nyquist_tone_is_not_doubled():
    alternating = np.tile([1.0, -1.0], COUNT // 2)
    assert spectrum.power_spectrum(alternating)[-1] == pytest.approx(1.0)


def test_tone_power_is_half_the_square_of_its_amplitude():
    assert spectrum.power_spectrum(tone(100.0, 13) + 512)[13] == pytest.approx(5000.0)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cycles", [2039, 13])
def test_ideal_ten_bit_sine(cycles):
    amplitude = 511.5
    codes = np.round(511.5 + tone(amplitude, cycles))
    theory = 10 * np.log10(amplitude**2 / 2 / (1 / 12))
    assert theory == pytest.approx(61.96, abs=0.01)
    assert spectrum.sndr_db(codes, cycles) == pytest.approx(theory, abs=0.3)
    assert spectrum.enob(spectrum.sndr_db(codes, cycles)) == pytest.approx(10.0, abs=0.05)


def test_gaussian_noise_sets_sndr():
    count, cycles, amplitude, sigma = 16384, 1021, 400.0, 2.0
    noise = np.random.default_rng(11).normal(0.0, 1.0, count)
    clean = 512 + tone(amplitude, cycles, count)
    single = spectrum.sndr_db(clean + sigma * noise, cycles)
    double = spectrum.sndr_db(clean + 2 * sigma * noise, cycles)
    assert single == pytest.approx(10 * np.log10(amplitude**2 / 2 / sigma**2), abs=0.2)
    assert single - double == pytest.approx(6.02, abs=0.2)


def test_third_harmonic_sets_sfdr_and_sndr():
    amplitude, harmonic = 500.0, 0.5
    codes = 512 + tone(amplitude, 13) + tone(harmonic, 39, phase=1.1)
    expected = 20 * np.log10(amplitude / harmonic)
    assert spectrum.sfdr_db(codes, 13) == pytest.approx(expected, abs=0.01)
    assert spectrum.sndr_db(codes, 13) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("second, third", [(0.5, 0.2), (0.2, 0.5)])
def test_sfdr_takes_the_larger_spur_in_either_order(second, third):
    codes = 512 + tone(500.0, 13) + tone(second, 26) + tone(third, 39)
    assert spectrum.sfdr_db(codes, 13) == pytest.approx(60.0, abs=0.01)
    assert spectrum.sndr_db(codes, 13) == pytest.approx(
        10 * np.log10(500.0**2 / (second**2 + third**2)), abs=0.01)


def test_enob_of_known_sndr():
    assert spectrum.enob(61.96) == pytest.approx(10.0, abs=1e-3)
    assert spectrum.enob(49.92) == pytest.approx(8.0, abs=1e-3)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_harmonic_passed_as_signal_fails():
    codes = 512 + tone(500.0, 13) + tone(0.5, 39)
    with pytest.raises(ValueError):
        spectrum.sndr_db(codes, 39)
    with pytest.raises(ValueError):
        spectrum.sfdr_db(codes, 39)


@pytest.mark.parametrize("codes, cycles", [
    ([], 1),
    (list(tone(100.0, 5, 15)), 5),
    (np.append(tone(100.0, 13)[:-1], np.nan), 13),
    (tone(100.0, 13), 14),
    (tone(100.0, 13), 0),
    (tone(100.0, 13), 2048),
    (tone(100.0, 13), -13),
    (tone(100.0, 13), 13.0),
    (tone(100.0, 13), 15),
    (np.full(COUNT, 512.0), 13),
    (["a"] * COUNT, 13),
    (tone(100.0, 13).reshape(64, 64), 13),
])
def test_bad_record_fails(codes, cycles):
    with pytest.raises(ValueError):
        spectrum.sndr_db(codes, cycles)


@pytest.mark.parametrize("sndr", [float("nan"), float("inf")])
def test_enob_of_garbled_sndr_fails(sndr):
    with pytest.raises(ValueError):
        spectrum.enob(sndr)

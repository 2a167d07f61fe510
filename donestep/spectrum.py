# ============================================================================
# spectrum.py   SNDR, SFDR and ENOB of a coherent record
# ============================================================================

from math import gcd
from numbers import Integral

import numpy as np

MIN_SAMPLES = 16


def _record(codes):
    try:
        values = np.asarray(codes, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"codes are not numbers: {error}") from None
    if values.ndim != 1 or len(values) < MIN_SAMPLES:
        raise ValueError(f"a flat record of at least {MIN_SAMPLES} samples is needed")
    if not np.all(np.isfinite(values)):
        raise ValueError("codes must be finite")
    if np.ptp(values) == 0:
        raise ValueError("record is constant")
    return values


def power_spectrum(codes):
    """One-sided power of bins 0 to N/2, scaled so that bins 1 and up sum to the variance."""
    values = _record(codes)
    count = len(values)
    power = np.abs(np.fft.rfft(values) / count) ** 2

    # the Nyquist bin of an even record has no mirror image, so it is not doubled
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    return power


def _signal_and_rest(codes, cycles):
    power = power_spectrum(codes)
    count = len(codes)
    if isinstance(cycles, bool) or not isinstance(cycles, Integral):
        raise ValueError(f"cycles {cycles!r} is not a whole number")
    if cycles < 1 or 2 * cycles >= count:
        raise ValueError(f"{cycles} cycles in {count} samples is not between DC and Nyquist")
    if gcd(cycles, count) != 1:
        raise ValueError(f"{cycles} cycles and {count} samples share a factor, so the record is not coherent")

    rest = power[1:].copy()
    signal = rest[cycles - 1]
    rest[cycles - 1] = 0.0
    if signal <= np.max(rest):
        raise ValueError(f"bin {cycles} is not the largest tone in the record")
    if np.max(rest) == 0:
        raise ValueError("record holds no noise or distortion to measure")
    return signal, rest


def sndr_db(codes, cycles):
    signal, rest = _signal_and_rest(codes, cycles)
    return float(10 * np.log10(signal / np.sum(rest)))


def sfdr_db(codes, cycles):
    signal, rest = _signal_and_rest(codes, cycles)
    return float(10 * np.log10(signal / np.max(rest)))


def enob(sndr):
    sndr = float(sndr)
    if not np.isfinite(sndr):
        raise ValueError("SNDR must be finite")
    return (sndr - 1.76) / 6.02

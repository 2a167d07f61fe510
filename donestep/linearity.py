# ============================================================================
# linearity.py   Code error after end-point gain and offset correction
# ============================================================================

import numpy as np

from .codes import LSB_V, ideal_code


def _checked(vins, codes, least):
    vins = np.asarray(vins, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if vins.shape != codes.shape or vins.ndim != 1:
        raise ValueError("inputs and codes must be equal-length lists")
    if len(vins) < least:
        raise ValueError(f"at least {least} inputs are needed")
    if not (np.all(np.isfinite(vins)) and np.all(np.isfinite(codes))):
        raise ValueError("inputs and codes must be finite")
    return vins, codes


def endpoint_errors(vins, codes):
    """Error of each code, in LSB, against the line through the two end points.

    The end points are the lowest and the highest input; the line is fitted in
    codes against the ideal transfer, so gain and offset are both removed.
    """
    vins, codes = _checked(vins, codes, 3)
    low, high = int(np.argmin(vins)), int(np.argmax(vins))
    ideal = ideal_code(vins)
    if ideal[high] - ideal[low] <= 0:
        raise ValueError("end points coincide")
    gain = (codes[high] - codes[low]) / (ideal[high] - ideal[low])
    if gain <= 0:
        raise ValueError(f"end-point gain {gain:.3f} is not positive")
    fitted = codes[low] + gain * (ideal - ideal[low])
    return codes - fitted


def worst_error(vins, codes):
    return float(np.max(np.abs(endpoint_errors(vins, codes))))


def offset(vins, codes):
    """Mean code minus ideal code, uncorrected, in LSB."""
    vins = np.asarray(vins, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if len(vins) == 0 or vins.shape != codes.shape:
        raise ValueError("inputs and codes must be equal-length, non-empty lists")
    return float(np.mean(codes - ideal_code(vins)))


def gain_error_pct(vins, codes):
    """End-point slope of code against input, uncorrected, in percent of 1/LSB_V."""
    vins, codes = _checked(vins, codes, 2)
    low, high = int(np.argmin(vins)), int(np.argmax(vins))
    if vins[high] - vins[low] <= 0:
        raise ValueError("end points coincide")
    slope = (codes[high] - codes[low]) / (vins[high] - vins[low])
    return float(100 * (slope * LSB_V - 1))


def first_good(vins, codes, tolerance=2):
    """1-based index from which every conversion is within tolerance of both the
    ideal code of its input and the last (settled) code; len + 1 if none is.
    """
    vins = np.asarray(vins, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if len(vins) == 0 or vins.shape != codes.shape:
        raise ValueError("inputs and codes must be equal-length, non-empty lists")
    if not (np.all(np.isfinite(vins)) and np.all(np.isfinite(codes))):
        raise ValueError("inputs and codes must be finite")
    expected = np.clip(np.floor(vins / LSB_V + 512), 0, 1023)
    good = (np.abs(codes - expected) <= tolerance) & (np.abs(codes - codes[-1]) <= tolerance)
    first = len(codes) + 1
    for index in range(len(codes) - 1, -1, -1):
        if not good[index]:
            break
        first = index + 1
    return first

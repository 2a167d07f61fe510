# ============================================================================
# histogram.py   DNL and INL by the code-density method
# ============================================================================

from numbers import Integral

import numpy as np

MIN_HITS = 16


def _cumulative(codes, bits):
    """Fraction of the record below each transition, from code 1 to the top code."""
    if isinstance(bits, bool) or not isinstance(bits, Integral) or bits < 2:
        raise ValueError(f"bits {bits!r} must be a whole number of at least 2")
    try:
        values = np.asarray(codes, dtype=float).ravel()
    except (TypeError, ValueError) as error:
        raise ValueError(f"codes are not numbers: {error}") from None
    levels = 2 ** bits
    if len(values) == 0:
        raise ValueError("record is empty")
    if not np.all(np.isfinite(values)) or np.any(values != np.round(values)):
        raise ValueError("codes must be whole numbers")
    if values.min() < 0 or values.max() > levels - 1:
        raise ValueError(f"codes must lie in 0..{levels - 1}")

    hits = np.bincount(values.astype(int), minlength=levels)
    inner = levels - 2
    if hits[1:-1].sum() < MIN_HITS * inner:
        raise ValueError(f"{hits[1:-1].sum()} hits is fewer than {MIN_HITS} per inner code")

    # both end codes must be overdriven, otherwise the outer transitions are unknown
    if hits[0] == 0 or hits[-1] == 0:
        raise ValueError("the record does not reach both end codes")
    return np.cumsum(hits)[:-1] / len(values)


def _linearity(transitions):
    widths = np.diff(transitions)
    dnl = widths / widths.mean() - 1
    inl = np.cumsum(dnl)

    # end-point line through the first and the last inner code
    line = np.linspace(inl[0], inl[-1], len(inl))
    return dnl, inl - line


def from_ramp(codes, bits=10):
    """DNL and INL in LSB of codes 1 to 2^bits - 2 from a slow, uniform ramp."""
    return _linearity(_cumulative(codes, bits))


def from_sine(codes, bits=10):
    """DNL and INL in LSB of codes 1 to 2^bits - 2 from a sine that overdrives both ends.

    A sine spends a fraction acos(-x)/pi of its period below x (amplitude 1), so each
    transition is placed at -cos(pi * fraction below it).  Offset and amplitude drop
    out because the widths are normalised to their mean.
    """
    return _linearity(-np.cos(np.pi * _cumulative(codes, bits)))


def worst(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("values must be finite and non-empty")
    return float(np.max(np.abs(values)))

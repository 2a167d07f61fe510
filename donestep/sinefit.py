# ============================================================================
# sinefit.py   Three-parameter sine fit of a coherent record
# ============================================================================

import numpy as np


def fit(codes, cycles):
    """Least-squares fit of A cos + B sin + C at a known number of cycles in the record.

    Returns (amplitude, phase, mean, residuals).
    """
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    if count < 4:
        raise ValueError("at least four samples are needed")
    if not np.all(np.isfinite(codes)):
        raise ValueError("codes must be finite")
    if cycles <= 0 or 2 * cycles >= count:
        raise ValueError(f"{cycles} cycles in {count} samples is not below Nyquist")
    angle = 2 * np.pi * cycles * np.arange(count) / count
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones(count)])
    (a, b, c), *_ = np.linalg.lstsq(basis, codes, rcond=None)
    residuals = codes - basis @ np.array([a, b, c])
    return float(np.hypot(a, b)), float(np.arctan2(-b, a)), float(c), residuals


def worst_error(codes, cycles):
    return float(np.max(np.abs(fit(codes, cycles)[3])))

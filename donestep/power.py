# ============================================================================
# power.py   Average power of a transient
# ============================================================================

import numpy as np


def average_power(time, voltage, current, start, stop):
    """Mean of voltage times current over [start, stop] by the trapezoid rule.

    current is the current the source delivers into the circuit (ngspice's source
    current with its sign turned).
    """
    time = np.asarray(time, dtype=float)
    product = np.asarray(voltage, dtype=float) * np.asarray(current, dtype=float)
    if not (len(time) == len(product) and len(time) >= 2):
        raise ValueError("time, voltage and current must be equal-length records")
    if not stop > start:
        raise ValueError("the window is empty")
    if start < time[0] or stop > time[-1]:
        raise ValueError("the window lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, product)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start))

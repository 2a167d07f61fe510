# ============================================================================
# waveforms.py   Read ngspice wrdata tables and find edges
# ============================================================================

import math

import numpy as np


class WaveformError(ValueError):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise WaveformError(f"{path}: no data")

    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated column names")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: value not finite")
        rows.append(values)

    data = np.array(rows)
    table = {name: data[:, index] for index, name in enumerate(names)}
    time = table[names[0]]
    # ngspice repeats a time point at breakpoints, so equal steps are kept
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return table


def column(table, name):
    """A column by its name, or by the name of its node voltage v(name)."""
    for key in (name.lower(), f"v({name.lower()})"):
        if key in table:
            return table[key]
    raise WaveformError(f"missing column {name}")


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level in the given direction, by linear interpolation."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, instant):
    if instant < time[0] or instant > time[-1]:
        raise WaveformError(f"time {instant:g} outside the record")
    return float(np.interp(instant, time, signal))

# ============================================================================
# test_power.py   Average power of a transient
# ============================================================================

import numpy as np
import pytest

from donestep.power import average_power


def test_constant_power():
    time = np.linspace(0, 1e-6, 11)
    assert average_power(time, np.full(11, 1.2), np.full(11, 1e-3), 0, 1e-6) == pytest.approx(1.2e-3)


def test_uneven_steps_and_window():
    time = np.array([0, 1e-9, 1.5e-9, 4e-9, 10e-9])
    current = np.array([0, 2e-3, 2e-3, 2e-3, 2e-3])
    voltage = np.ones(5)
    # ramp to 2 mA over the first ns, then flat: the mean over 0..2 ns is 1.5 mA
    assert average_power(time, voltage, current, 0, 2e-9) == pytest.approx(1.5e-3)
    assert average_power(time, voltage, current, 2e-9, 10e-9) == pytest.approx(2e-3)


def test_sign_follows_the_current():
    time = np.linspace(0, 1, 5)
    assert average_power(time, np.ones(5), -np.ones(5), 0, 1) == pytest.approx(-1)


@pytest.mark.parametrize("start, stop", [(0.5, 0.5), (0.6, 0.4), (-0.1, 0.5), (0.5, 1.1)])
def test_bad_window_fails(start, stop):
    time = np.linspace(0, 1, 5)
    with pytest.raises(ValueError):
        average_power(time, np.ones(5), np.ones(5), start, stop)


def test_unequal_records_fail():
    with pytest.raises(ValueError):
        average_power([0, 1, 2], [1, 1], [1, 1, 1], 0, 1)

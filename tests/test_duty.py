"""benches/duty.py: the supply-current average over a pulse train, and records it refuses."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import duty  # noqa: E402

PERIOD, ON, EDGE = 20e-3, 200e-6, 10e-9
LOW, HIGH = 3e-9, 2.8e-6


def pulse_train(periods=4, seed=1):
    """A pulse train on an uneven grid that holds every corner of its edges, so that the
    trapezoidal rule is exact on it."""
    corners = []
    for k in range(periods):
        rise = k * PERIOD + 5e-6
        corners += [rise, rise + EDGE, rise + ON, rise + ON + EDGE]
    rng = np.random.default_rng(seed)
    t = np.unique(np.concatenate(([0.0, periods * PERIOD], corners,
                                  rng.uniform(0, periods * PERIOD, 3000))))
    y = np.interp(t, [0.0] + corners + [periods * PERIOD],
                  [LOW] + [LOW, HIGH, HIGH, LOW] * periods + [LOW])
    return t, y


# edges of EDGE, each half high
KNOWN = LOW + (HIGH - LOW) * ON / PERIOD


def test_average_of_a_pulse_train():
    t, y = pulse_train()
    assert duty.average(t, y, 0, 4 * PERIOD) == pytest.approx(KNOWN, rel=1e-6)
    assert duty.average(t, y, 0, PERIOD) == pytest.approx(KNOWN, rel=1e-6)
    # ends between grid points, three whole periods
    start = 0.5 * PERIOD + 1.234e-6
    assert start not in t
    assert duty.average(t, y, start, start + 3 * PERIOD) == pytest.approx(KNOWN, rel=1e-6)
    # power-down alone
    assert duty.average(t, y, 1e-3, 5e-3) == pytest.approx(LOW, rel=1e-6)


def test_average_refuses_short_or_empty_records():
    t, y = pulse_train()
    keep = t < 3.5 * PERIOD
    with pytest.raises(ValueError, match="not inside the record"):
        duty.average(t[keep], y[keep], 0, 4 * PERIOD)
    with pytest.raises(ValueError, match="not inside the record"):
        duty.average(t[t > 1e-3], y[t > 1e-3], 0, PERIOD)
    with pytest.raises(ValueError, match="at least 2 points"):
        duty.average([], [], 0, PERIOD)
    with pytest.raises(ValueError, match="at least 2 points"):
        duty.average([0.0], [LOW], 0, PERIOD)
    with pytest.raises(ValueError, match="empty interval"):
        duty.average(t, y, PERIOD, PERIOD)
    bad = y.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        duty.average(t, bad, 0, PERIOD)

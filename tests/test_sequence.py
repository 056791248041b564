import math

import numpy as np
import pytest

from meas.sequence import RELEASE_WAVES, crossings, low_pulses, max_step, release_events

VDD = 1.8
T = np.linspace(0.0, 100e-6, 10001)  # 10 ns steps


def step(at, up=True):
    """A 10 ns edge between the rails, starting at `at`."""
    y = np.clip((T - at) / 10e-9, 0.0, 1.0) * VDD
    return y if up else VDD - y


def waves(**changes):
    w = {"rel": step(20e-6), "set": step(19.9e-6), "t1": step(15e-6), "isok": step(10e-6),
         "fdetb": step(18e-6), "fdet2": np.full_like(T, VDD), "t2": np.zeros_like(T),
         "kick2": step(30e-6, up=False)}
    w.update(changes)
    return w


def test_crossings_of_a_sine():
    t = np.linspace(0.0, 1.0, 100001)
    y = np.sin(2 * math.pi * 3 * t)
    up = crossings(t, y, 0.5)
    down = crossings(t, y, 0.5, rising=False)
    assert up == pytest.approx([(1 / 12 + k) / 3 for k in range(3)], abs=1e-6)
    assert down == pytest.approx([(5 / 12 + k) / 3 for k in range(3)], abs=1e-6)


def test_max_step():
    t = np.array([0.0, 1.0, 1.5, 4.0, 4.1, 6.0])
    assert max_step(t, 0.0, 6.0) == 2.5
    assert max_step(t, 4.0, 6.0) == pytest.approx(1.9)
    assert max_step(t, 0.0, 1.5) == 1.0
    with pytest.raises(ValueError, match="not inside"):
        max_step(t, 0.0, 7.0)


def test_release_by_the_comparator():
    (ev,) = release_events(T, waves(), VDD)
    assert ev.time == pytest.approx(20.005e-6)
    assert ev.by_timer is False
    assert ev.hold_end == pytest.approx(30.005e-6)


def test_release_by_the_timer():
    (ev,) = release_events(T, waves(fdetb=np.zeros_like(T), t2=step(19e-6)), VDD)
    assert ev.by_timer is True


def test_no_release():
    assert release_events(T, waves(rel=np.zeros_like(T)), VDD) == []


@pytest.mark.parametrize("late", ["set", "t1", "isok"])
def test_release_without_a_cause_fails(late):
    # The cause rises only after REL, as when a coarse step flips the latch.
    with pytest.raises(ValueError, match=late.upper()):
        release_events(T, waves(**{late: step(40e-6)}), VDD)


def test_release_with_neither_done_nor_timer_fails():
    with pytest.raises(ValueError, match="neither DONE"):
        release_events(T, waves(fdet2=np.zeros_like(T)), VDD)


def test_levels_judged_at_half_the_supply():
    # SET at 0.55 vdd at the release is high; at 0.45 vdd it is not.
    assert release_events(T, waves(set=np.full_like(T, 0.55 * VDD)), VDD)
    with pytest.raises(ValueError, match="SET"):
        release_events(T, waves(set=np.full_like(T, 0.45 * VDD)), VDD)


@pytest.mark.parametrize("change, match", [
    ({"rel": np.where(T > 50e-6, np.nan, 0.0)}, "NaN"),
    ({"set": np.ones(5)}, "equal length"),
])
def test_garbled_waves_fail(change, match):
    with pytest.raises(ValueError, match=match):
        release_events(T, waves(**change), VDD)


def test_missing_wave_or_bad_record_fails():
    w = waves()
    del w["t1"]
    with pytest.raises(ValueError, match="missing: t1"):
        release_events(T, w, VDD)
    with pytest.raises(ValueError, match="increasing"):
        release_events(T[::-1], waves(), VDD)
    with pytest.raises(ValueError, match="positive"):
        release_events(T, waves(), float("nan"))
    assert set(RELEASE_WAVES) == set(waves())


# ---- low pulses --------------------------------------------------------------


def pwl(*points):
    """A waveform on T through (time, volts) points, held flat outside them."""
    times, volts = zip(*points)
    return np.interp(T, times, volts)


def test_low_pulses_known_answer():
    # Rises at 5 us from the low start, then low pulses of 20 ns at 40 us and 1 us at 70 us, each
    # edge 10 ns long, so each crossing lies 5 ns into its edge.
    en = pwl((5e-6, 0), (5.01e-6, VDD), (40e-6, VDD), (40.01e-6, 0), (40.02e-6, 0), (40.03e-6, VDD),
             (70e-6, VDD), (70.01e-6, 0), (71e-6, 0), (71.01e-6, VDD))
    pulses = low_pulses(T, en, VDD / 2, name="EN")
    assert len(pulses) == 2
    assert pulses[0] == pytest.approx((40.005e-6, 40.025e-6), abs=1e-12)
    assert pulses[1] == pytest.approx((70.005e-6, 71.005e-6), abs=1e-12)


def test_low_pulses_none_and_low_start():
    assert low_pulses(T, step(5e-6), VDD / 2) == []
    assert low_pulses(T, np.full_like(T, VDD), VDD / 2) == []


def test_low_pulses_ending_low_fails():
    with pytest.raises(ValueError, match="never rose"):
        low_pulses(T, pwl((5e-6, 0), (5.01e-6, VDD), (90e-6, VDD), (90.01e-6, 0)), VDD / 2,
                   name="EN")


@pytest.mark.parametrize("t, y, match", [
    (T, np.where(T > 50e-6, np.nan, VDD), "NaN"),
    (T, np.ones(5), "equal length"),
    (T[::-1], np.full_like(T, VDD), "increasing"),
])
def test_low_pulses_garbled_fails(t, y, match):
    with pytest.raises(ValueError, match=match):
        low_pulses(t, y, VDD / 2)

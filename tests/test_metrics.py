import math

import numpy as np
import pytest

from meas.metrics import (
    box_ls_pct_per_v,
    box_tc_ppm,
    pick_best_code,
    settle,
    change_pct,
    settling_time,
    worst,
    worst_signed,
)

# ---- box TC and line sensitivity --------------------------------------------

TEMP = np.linspace(0.0, 70.0, 71)


@pytest.mark.parametrize("slope", [100e-6, -100e-6])
def test_box_tc_linear(slope):
    i = 1e-6 * (1 + slope * (TEMP - 35))
    assert box_tc_ppm(TEMP, i) == pytest.approx(100.0, rel=1e-9)
    assert box_tc_ppm(TEMP[::-1], i[::-1]) == pytest.approx(100.0, rel=1e-9)


def test_box_tc_parabola():
    # I = 1 uA * (1 - 1e-6 * (T - 35)^2) on T = 0, 35, 70:
    # values 1 - 1.225e-3, 1, 1 - 1.225e-3 (uA); spread 1.225e-3 uA,
    # mean 1 - 2/3 * 1.225e-3 uA, span 70 C.
    t = np.array([0.0, 35.0, 70.0])
    i = 1e-6 * (1 - 1e-6 * (t - 35) ** 2)
    expected = 1.225e-3 / ((1 - 2 / 3 * 1.225e-3) * 70) * 1e6
    assert expected == pytest.approx(17.5143, rel=1e-5)
    assert box_tc_ppm(t, i) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("temp, value, match", [
    ([25.0], [1e-6], "at least 2"),
    ([0.0, 70.0], [1e-6], "points"),
    ([0.0, 70.0], [1e-6, np.nan], "NaN"),
    ([25.0, 25.0], [1e-6, 1.1e-6], "span is zero"),
    ([0.0, 70.0], [-1e-6, -1.1e-6], "positive"),
    ([0.0, 70.0], [0.0, 0.0], "positive"),
])
def test_box_tc_bad_input_raises(temp, value, match):
    with pytest.raises(ValueError, match=match):
        box_tc_ppm(temp, value)


def test_box_ls_linear():
    # 1 uA rising 0.5 %/V about its mid-supply value, VDD 1.6 .. 2.0 V.
    vdd = np.linspace(1.6, 2.0, 9)
    i = 1e-6 * (1 + 0.005 * (vdd - 1.8))
    assert box_ls_pct_per_v(vdd, i) == pytest.approx(0.5, rel=1e-9)
    assert box_ls_pct_per_v(vdd, 2 * i) == pytest.approx(0.5, rel=1e-9)
    with pytest.raises(ValueError, match="span is zero"):
        box_ls_pct_per_v([1.8, 1.8], [1e-6, 1e-6])


# ---- settling time ----------------------------------------------------------

TAU = 2e-6
T0 = 5e-6
T = np.linspace(0.0, T0 + 12 * TAU, 200001)
TP = np.clip(T - T0, 0.0, None)  # time since the edge


def test_settling_rising_exponential():
    y = 1 - np.exp(-TP / TAU)
    assert settling_time(T, y, T0, 1.0) == pytest.approx(TAU * math.log(100), rel=1e-3)
    assert settling_time(T, y, T0, 1.0, tol_rel=0.02) == pytest.approx(
        TAU * math.log(50), rel=1e-3)


def test_settling_falling_exponential():
    y = 1 + np.exp(-TP / TAU)
    assert settling_time(T, y, T0, 1.0) == pytest.approx(TAU * math.log(100), rel=1e-3)


def test_settling_negative_final():
    y = -(1 - np.exp(-TP / TAU))
    assert settling_time(T, y, T0, -1.0) == pytest.approx(TAU * math.log(100), rel=1e-3)


def test_settling_measured_from_t0():
    y = 1 - np.exp(-TP / TAU)
    late = T0 + 3e-6
    y_late = 1 - np.exp(-np.clip(T - late, 0.0, None) / TAU)
    assert settling_time(T, y_late, late, 1.0) == pytest.approx(
        TAU * math.log(100), rel=1e-3)
    # Measuring y from a later edge than its own shortens the answer by the offset.
    assert settling_time(T, y, late, 1.0) == pytest.approx(
        TAU * math.log(100) - 3e-6, rel=1e-3)


def test_settling_ringing():
    # Underdamped step: enters the 1 % band early, leaves it again on later peaks.
    w = 2 * math.pi / TAU
    y = 1 - np.exp(-TP / TAU) * np.cos(w * TP)
    # Reference: last band exit on a much finer grid of the same function.
    tf = np.linspace(0.0, 12 * TAU, 4_000_001)
    err = np.abs(np.exp(-tf / TAU) * np.cos(w * tf))
    expected = tf[np.flatnonzero(err > 0.01)[-1]]
    first_entry = tf[np.flatnonzero(err <= 0.01)[0]]
    assert first_entry < 0.5 * expected
    got = settling_time(T, y, T0, 1.0)
    assert got == pytest.approx(expected, rel=1e-3)
    assert got < TAU * math.log(100)  # the last exit is before the envelope reaches 1 %


def test_settling_already_settled_is_zero():
    y = np.full_like(T, 1.001)
    assert settling_time(T, y, T0, 1.0) == 0.0
    # An ideal step at t0: outside the band before the edge only.
    step = np.where(T >= T0, 1.0, 0.0)
    assert settling_time(T, step, T0, 1.0) == 0.0


def test_settling_never_settled_raises():
    y = 1 - np.exp(-TP / (10 * TAU))
    with pytest.raises(ValueError, match="end of the record"):
        settling_time(T, y, T0, 1.0)


@pytest.mark.parametrize("t0, final, match", [
    (-1e-6, 1.0, "outside the record"),
    (T[-1] + 1e-9, 1.0, "outside the record"),
    (T0, 0.0, "non-zero"),
    (T0, float("nan"), "non-zero"),
])
def test_settling_bad_input_raises(t0, final, match):
    y = 1 - np.exp(-TP / TAU)
    with pytest.raises(ValueError, match=match):
        settling_time(T, y, t0, final)


# ---- best trim code and worst case -------------------------------------------

def test_pick_best_code_sequence_both_orders():
    tcs = [40.0, 31.0, 12.5, 18.0, 55.0, 27.0]
    assert pick_best_code(tcs) == (2, 12.5)
    rev = tcs[::-1]
    assert pick_best_code(dict(zip(range(5, -1, -1), rev))) == (2, 12.5)
    assert pick_best_code(rev) == (3, 12.5)  # index in the reversed list


def test_pick_best_code_mapping_both_orders():
    tcs = {3: 22.0, 9: 14.0, 12: 30.0, 6: 14.5}
    assert pick_best_code(tcs) == (9, 14.0)
    assert pick_best_code(dict(reversed(list(tcs.items())))) == (9, 14.0)


def test_pick_best_code_ties():
    # Equal TC on codes 5 and 10: 10 is nearer the default code 8.
    tcs = {0: 20.0, 5: 10.0, 10: 10.0, 15: 30.0}
    assert pick_best_code(tcs) == (10, 10.0)
    assert pick_best_code(dict(reversed(list(tcs.items())))) == (10, 10.0)
    # Equal distance from 8 (codes 6 and 10): the lower code wins.
    tcs = {10: 10.0, 6: 10.0}
    assert pick_best_code(tcs) == (6, 10.0)
    assert pick_best_code(dict(reversed(list(tcs.items())))) == (6, 10.0)


@pytest.mark.parametrize("bad, match", [
    ([], "no TC"),
    ({}, "no TC"),
    ([10.0, float("nan"), 5.0], "nan"),
    ({2.5: 10.0}, "not an integer"),
])
def test_pick_best_code_bad_input_raises(bad, match):
    with pytest.raises(ValueError, match=match):
        pick_best_code(bad)


def test_worst_both_orders():
    corners = {"tt": 1.00e-6, "ss": 0.93e-6, "ff": 1.06e-6, "sf": 0.97e-6}
    flipped = dict(reversed(list(corners.items())))
    for d in (corners, flipped):
        assert worst(d, "max") == ("ff", 1.06e-6)
        assert worst(d, "min") == ("ss", 0.93e-6)
    values = list(corners.values())
    for seq in (values, values[::-1]):
        assert worst(seq, "max") == 1.06e-6
        assert worst(seq, "min") == 0.93e-6
    assert worst([-3.0, -1.0, -2.0], "max") == -1.0
    assert worst([-3.0, -1.0, -2.0], "min") == -3.0


@pytest.mark.parametrize("bad, sense, match", [
    ([], "max", "no value"),
    ({}, "min", "no value"),
    ([1.0, float("nan")], "max", "nan"),
    ({"tt": float("nan")}, "min", "nan"),
    ([1.0], "mean", "sense"),
])
def test_worst_bad_input_raises(bad, sense, match):
    with pytest.raises(ValueError, match=match):
        worst(bad, sense)


# ---- settling decided or not -------------------------------------------------

RUN = 50 * TAU
TD = np.linspace(0.0, T0 + RUN, 50001)
TDP = np.clip(TD - T0, 0.0, None)


def test_settle_decided_on_exponential():
    y = 1 - 0.5 * np.exp(-TDP / TAU)
    s = settle(TD, y, T0, 1.0)
    assert s.decided and s.entered
    assert s.time == pytest.approx(TAU * math.log(50), rel=1e-3)
    assert s.run == pytest.approx(RUN)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settle_projection_factor_and_sign(sign):
    # Inside the band at the end, the distance growing linearly over the last fifth of the run:
    # the projection one run length on adds five times the last fifth's growth.
    growth = 0.001
    for end, decided in ((0.0049, True), (0.0051, False)):
        last = end - growth  # distance at the start of the last fifth
        dist = np.interp(TD, [0, T0, T0 + 0.8 * RUN, T0 + RUN], [0.5, 0.5, last, end])
        y = 1 + sign * dist
        s = settle(TD, y, T0, 1.0)
        assert s.decided is decided, (end, sign)
        assert s.entered
        if not decided:
            assert s.time == pytest.approx(RUN)


def test_settle_approaching_is_decided_receding_is_not():
    # The same distances in the last fifth, once shrinking, once growing: a sign error in the
    # projection swaps the two.
    shrinking = np.interp(TD, [0, T0, T0 + 0.8 * RUN, T0 + RUN], [0.5, 0.5, 0.0095, 0.0075])
    growing = np.interp(TD, [0, T0, T0 + 0.1 * RUN, T0 + 0.8 * RUN, T0 + RUN],
                        [0.5, 0.5, 0.005, 0.0075, 0.0095])
    assert settle(TD, 1 - shrinking, T0, 1.0).decided
    assert not settle(TD, 1 - growing, T0, 1.0).decided


def test_settle_outside_at_end_is_a_lower_bound():
    y = 1 - 0.5 * np.exp(-TDP / (20 * TAU))
    s = settle(TD, y, T0, 1.0)
    assert not s.decided and s.entered is False
    assert s.time == pytest.approx(RUN)


@pytest.mark.parametrize("t, y, t0, final, match", [
    (TD, np.where(TD > T0, np.nan, 0.0), T0, 1.0, "NaN"),
    (TD[::-1], np.ones_like(TD), T0, 1.0, "monotonic"),
    (TD, np.ones(10), T0, 1.0, "points"),
    (TD, np.ones_like(TD), T0, 0.0, "non-zero"),
    (TD, np.ones_like(TD), TD[-1] + 1, 1.0, "outside the record"),
    ([0.0, 1.0], [1.0, 1.0], 0.5, 1.0, "no sample"),
])
def test_settle_garbled_input_raises(t, y, t0, final, match):
    with pytest.raises(ValueError, match=match):
        settle(t, y, t0, final)


# ---- change across a pulse and the signed worst -------------------------------


def test_change_pct_known_answer():
    # 1 uA, then 0.98 uA from 10 us: -2% from 5 us to 20 us, 0 from 12 to 20 us.
    t = np.linspace(0.0, 30e-6, 301)
    i = np.where(t < 10e-6, 1e-6, 0.98e-6)
    assert change_pct(t, i, 5e-6, 20e-6) == pytest.approx(-2.0, rel=1e-9)
    assert change_pct(t, i, 12e-6, 20e-6) == pytest.approx(0.0, abs=1e-9)
    # Interpolated between samples, and relative to a negative value's magnitude
    assert change_pct([0.0, 1.0, 2.0], [-2.0, -1.0, -1.0], 0.0, 0.5) == pytest.approx(25.0)


@pytest.mark.parametrize("t, y, before, after, match", [
    ([0.0, 1.0], [1.0, 1.0], -0.1, 0.5, "outside the record"),
    ([0.0, 1.0], [1.0, 1.0], 0.2, 1.5, "outside the record"),
    ([0.0, 1.0], [1.0, 1.0], 0.5, 0.5, "not earlier"),
    ([0.0, 1.0], [1.0, 1.0], float("nan"), 0.5, "outside the record"),
    ([0.0, 1.0], [0.0, 1.0], 0.0, 0.5, "zero"),
    ([0.0, 1.0], [1.0, float("nan")], 0.0, 0.5, "NaN"),
    ([0.0, 1.0, 2.0], [1.0, 1.0], 0.0, 0.5, "points"),
    ([0.0, 0.0, 2.0], [1.0, 1.0, 1.0], 0.0, 0.5, "increasing"),
])
def test_change_pct_garbled_input_raises(t, y, before, after, match):
    with pytest.raises(ValueError, match=match):
        change_pct(t, y, before, after)


def test_worst_signed_both_orders():
    pulses = {"5us": 0.02, "1us": -0.05, "200ns": 0.01, "50ns": 0.08, "20ns": -1.1}
    flipped = dict(reversed(list(pulses.items())))
    for d in (pulses, flipped):
        assert worst_signed(d) == ("20ns", -1.1)
    for seq in ([0.3, -0.7, 0.5], [0.5, -0.7, 0.3]):
        assert worst_signed(seq) == -0.7
    for seq in ([-0.3, 0.7, -0.5], [-0.5, 0.7, -0.3]):
        assert worst_signed(seq) == 0.7
    # Equal magnitudes go to the first one given
    assert worst_signed([0.4, -0.4]) == 0.4
    assert worst_signed([-0.4, 0.4]) == -0.4


@pytest.mark.parametrize("bad, match", [
    ([], "no value"),
    ({}, "no value"),
    ([0.1, float("nan")], "nan"),
    ({"20ns": float("inf")}, "inf"),
])
def test_worst_signed_bad_input_raises(bad, match):
    with pytest.raises(ValueError, match=match):
        worst_signed(bad)

"""Tests of meas.loopgain: the double-injection loop gain and its margins, on loops with known answers."""

import numpy as np
import pytest

from meas.loopgain import margins, middlebrook


def probe_runs(a, za, zb):
    """The three probe readings of a driver E = -a v(b) behind za into a load zb (see middlebrook())."""
    r = za / zb
    v_b = 1.0 / (1.0 + a + r)            # voltage run: v(b) - v(a) = 1
    v_a = v_b - 1.0
    v = 1.0 / (1.0 / zb + (a + 1.0) / za)  # current run: 1 A into b, a and b tied by the 0 V source
    i_probe = (a + 1.0) * v / za         # through the source from b to a: minus the driver's return
    return v_a, v_b, i_probe


def two_pole(f, a0, p1, p2):
    s = 1j * f
    return a0 / ((1 + s / p1) * (1 + s / p2))


def test_middlebrook_recovers_known_loop_gain():
    f = np.logspace(0, 7, 50)
    s = 2j * np.pi * f
    a = 300.0 / (1 + s / (2 * np.pi * 1e3))
    za = 1e5 / (1 + s * 1e5 * 1e-12)     # driver: 100 kOhm with 1 pF
    zb = 1e6 / (1 + s * 1e6 * 2e-12)     # load: 1 MOhm with 2 pF
    t = middlebrook(*probe_runs(a, za, zb))
    assert np.allclose(t, a * zb / (za + zb), rtol=1e-9)


def test_middlebrook_sign_follows_the_loop():
    za, zb = 1e5, 1e6
    assert middlebrook(*probe_runs(100.0, za, zb)).real > 0
    assert middlebrook(*probe_runs(-100.0, za, zb)).real < 0


def test_margins_of_a_two_pole_loop():
    a0, p1, p2 = 1000.0, 10.0, 1e6
    f = np.logspace(-1, 9, 4001)
    m = margins(f, two_pole(f, a0, p1, p2))
    # |T(fu)| = 1 solved on a fine grid; PM = 180 - atan(fu/p1) - atan(fu/p2)
    fine = np.logspace(3, 7, 200001)
    fu = fine[np.argmin(np.abs(np.abs(two_pole(fine, a0, p1, p2)) - 1))]
    pm = 180 - np.degrees(np.arctan(fu / p1) + np.arctan(fu / p2))
    assert m["ugf_hz"] == pytest.approx(fu, rel=2e-3)
    assert m["pm_deg"] == pytest.approx(pm, abs=0.2)
    assert m["a0_db"] == pytest.approx(60.0, abs=0.01)
    assert m["gm_db"] is None            # two poles never reach -180 deg
    assert m["n_crossings"] == 1


def test_margins_see_a_factor_of_two_in_gain():
    f = np.logspace(-1, 9, 4001)
    low = margins(f, two_pole(f, 1000.0, 10.0, 1e4))     # PM near 52 deg
    high = margins(f, two_pole(f, 2000.0, 10.0, 1e4))
    assert high["pm_deg"] < low["pm_deg"] - 5
    assert high["ugf_hz"] > 1.3 * low["ugf_hz"]


def test_margins_gain_margin_of_a_three_pole_loop():
    f = np.logspace(0, 9, 6001)
    t = 100.0 / ((1 + 1j * f / 1e3) ** 3)
    m = margins(f, t)
    # phase -180 deg where each pole gives 60 deg: f = sqrt(3) kHz, |T| = 100 / 8
    assert m["gm_db"] == pytest.approx(-20 * np.log10(100.0 / 8.0), abs=0.05)


def test_margins_reject_positive_feedback():
    f = np.logspace(-1, 9, 1001)
    with pytest.raises(ValueError, match="not near 0"):
        margins(f, -two_pole(f, 1000.0, 10.0, 1e6))


def test_margins_reject_a_loop_without_crossing():
    f = np.logspace(-1, 9, 1001)
    with pytest.raises(ValueError, match="no unity-gain crossing"):
        margins(f, two_pole(f, 0.5, 10.0, 1e6))


def test_margins_reject_a_band_that_ends_above_0_db():
    f = np.logspace(-1, 3, 1001)
    with pytest.raises(ValueError, match="above 0 dB"):
        margins(f, two_pole(f, 1000.0, 10.0, 1e6))


def test_margins_reject_garbled_frequencies():
    f = np.logspace(-1, 9, 1001)[::-1]
    with pytest.raises(ValueError, match="not increasing"):
        margins(f, two_pole(f, 1000.0, 10.0, 1e6))

import math

import numpy as np
import pytest

from meas import modelfit

TNOM = 27.0
TEMP = np.arange(0.0, 71.0, 1.0)


def vref_curves(n0=1.3, n_tc=2e-3, codes=(0, 8, 15)):
    dt = TEMP - TNOM
    base = 0.52 + 2.6e-4 * dt - 1.5e-7 * dt ** 2 + 3e-9 * dt ** 3
    ut = modelfit.thermal_voltage(TEMP)
    n = n0 * (1 + n_tc * dt)
    return {c: base - n * ut * math.log((c + 1) / 9) for c in codes}


def test_vref_fit_recovers_the_equation():
    params, residual = modelfit.vref_fit(TEMP, vref_curves(), TNOM)
    assert params["vref_nom"] == pytest.approx(0.52, abs=1e-9)
    assert params["vref_tc1"] == pytest.approx(2.6e-4, rel=1e-6)
    assert params["vref_tc2"] == pytest.approx(-1.5e-7, rel=1e-5)
    assert params["vref_tc3"] == pytest.approx(3e-9, rel=1e-4)
    assert params["slope_n"] == pytest.approx(1.3, rel=1e-6)
    assert params["slope_n_tc"] == pytest.approx(2e-3, rel=1e-5)
    assert residual < 1e-9


def test_vref_fit_codes_swapped_fails():
    curves = vref_curves()
    swapped = {0: curves[15], 8: curves[8], 15: curves[0]}
    with pytest.raises(ValueError, match="wrong way"):
        modelfit.vref_fit(TEMP, swapped, TNOM)


def test_vref_fit_needs_the_default_code_and_clean_data():
    curves = vref_curves()
    with pytest.raises(ValueError):
        modelfit.vref_fit(TEMP, {0: curves[0], 15: curves[15]}, TNOM)
    curves[0] = curves[0].copy()
    curves[0][5] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        modelfit.vref_fit(TEMP, curves, TNOM)
    with pytest.raises(ValueError):
        modelfit.vref_fit(TEMP[:-1], vref_curves(), TNOM)


def test_units():
    assert modelfit.units(0) == 1 and modelfit.units(8) == 9 and modelfit.units(15) == 16
    with pytest.raises(ValueError):
        modelfit.units(16)


def test_res_fit():
    dt = TEMP - TNOM
    r = 5.2e5 * (1 + 5.1e-4 * dt + 1.2e-6 * dt ** 2)
    p = modelfit.res_fit(TEMP, r, TNOM)
    assert p["res_nom"] == pytest.approx(5.2e5, rel=1e-9)
    assert p["res_tc1"] == pytest.approx(5.1e-4, rel=1e-6)
    assert p["res_tc2"] == pytest.approx(1.2e-6, rel=1e-5)
    with pytest.raises(ValueError):
        modelfit.res_fit(TEMP, -r, TNOM)


def test_converter_fit():
    dt = TEMP - TNOM
    r = 5.2e5 * (1 + 5.1e-4 * dt)
    ratio = 0.998 * (1 + 7e-6 * dt)
    vos = -4e-4 + 1.5e-6 * dt
    i_lo = ratio * (0.45 + vos) / r
    i_hi = ratio * (0.65 + vos) / r
    p = modelfit.converter_fit(TEMP, 0.45, i_lo, 0.65, i_hi, r, TNOM, "b")
    assert p["ratio_b_nom"] == pytest.approx(0.998, rel=1e-9)
    assert p["ratio_b_tc"] == pytest.approx(7e-6, rel=1e-5)
    assert p["vos_nom"] == pytest.approx(-4e-4, rel=1e-6)
    assert p["vos_tc"] == pytest.approx(1.5e-6, rel=1e-5)
    with pytest.raises(ValueError, match="rising order"):
        modelfit.converter_fit(TEMP, 0.65, i_hi, 0.45, i_lo, r, TNOM, "b")
    with pytest.raises(ValueError, match="does not rise"):
        modelfit.converter_fit(TEMP, 0.45, i_hi, 0.65, i_lo, r, TNOM, "b")


def test_slopes():
    x = np.linspace(1.6, 1.98, 20)
    assert modelfit.slope(x, 0.5 + 0.003 * x) == pytest.approx(0.003, rel=1e-9)
    y = 1e-6 * (1 + 0.01 * (x - 1.8))
    assert modelfit.relative_slope(x, y, 1.8) == pytest.approx(0.01, rel=1e-9)
    with pytest.raises(ValueError):
        modelfit.relative_slope(x, -y, 1.8)


def test_ipd_fit():
    temp = np.array([0.0, 17.5, 35.0, 52.5, 70.0])
    dt = temp - TNOM
    i = 6e-11 * np.exp(0.065 * dt + 4e-5 * dt ** 2)
    p = modelfit.ipd_fit(temp, i, TNOM)
    assert p["ipd_nom"] == pytest.approx(6e-11, rel=1e-9)
    assert p["ipd_tc1"] == pytest.approx(0.065, rel=1e-7)
    assert p["ipd_tc2"] == pytest.approx(4e-5, rel=1e-5)
    with pytest.raises(ValueError):
        modelfit.ipd_fit(temp, np.zeros(5), TNOM)


def first_order(delay, tau, t_on=5e-6, final=1e-6):
    t = np.unique(np.concatenate([np.linspace(0, 80e-6, 700), t_on + np.geomspace(1e-9, 70e-6, 900)]))
    i = np.where(t > t_on + delay, final * (1 - np.exp(-(t - t_on - delay) / tau)), 0.0)
    return t, i


def test_startup_fit_first_order_with_delay():
    t, i = first_order(6e-6, 3e-6)
    p = modelfit.startup_fit(t, i, 5e-6, 1e-6)
    assert p["t_delay"] == pytest.approx(6e-6, rel=0.01)
    assert p["tau_start"] == pytest.approx(3e-6, rel=0.01)
    t, i = first_order(1e-6, 8e-6)
    p = modelfit.startup_fit(t, i, 5e-6, 1e-6)
    assert p["t_delay"] == pytest.approx(1e-6, rel=0.02)
    assert p["tau_start"] == pytest.approx(8e-6, rel=0.01)


def test_startup_fit_never_rising_fails():
    t, i = first_order(6e-6, 3e-6)
    with pytest.raises(ValueError, match="half"):
        modelfit.startup_fit(t, 0.3 * i, 5e-6, 1e-6)


def test_charge():
    t = np.array([0, 1e-6, 1e-6 + 1e-12, 3e-6, 3e-6 + 1e-12, 10e-6])
    i = np.array([1e-6, 1e-6, 5e-6, 5e-6, 1e-6, 1e-6])
    assert modelfit.charge(t, i, 0, 10e-6, 1e-6) == pytest.approx(8e-12, rel=1e-5)
    with pytest.raises(ValueError):
        modelfit.charge(t, i, 0, 20e-6, 1e-6)


def test_error_pct_both_orders():
    a = np.array([1.0, 1.02, 0.995])
    b = np.array([1.0, 1.0, 1.0])
    assert modelfit.error_pct(a, b) == pytest.approx(2.0)
    assert modelfit.error_pct(b, a) == pytest.approx(100 * (1 / 1.02 - 1) * -1)
    with pytest.raises(ValueError):
        modelfit.error_pct(a, b[:2])
    with pytest.raises(ValueError):
        modelfit.error_pct(a, np.array([1.0, 0.0, 1.0]))
    with pytest.raises(ValueError):
        modelfit.error_pct(np.array([np.nan, 1, 1]), b)


def test_knee_fit():
    v = np.linspace(0.0, 1.2, 49)
    i = 1e-6 * (1 + 0.002 * (v - 0.8)) * np.tanh(v / 0.13)
    assert modelfit.knee_fit(v, i, 0.8, 0.002) == pytest.approx(0.13, rel=1e-4)
    with pytest.raises(ValueError, match="no point"):
        modelfit.knee_fit(v[v > 0.6], i[v > 0.6], 0.8, 0.002)


def test_ipd_at_follows_the_models_law():
    params = {"tnom_c": 27.0, "ipd_nom": 2e-9, "ipd_tc1": 0.05, "ipd_tc2": 1e-4}
    assert modelfit.ipd_at(params, 27.0) == pytest.approx(2e-9)
    assert modelfit.ipd_at(params, 70.0) == pytest.approx(2e-9 * math.exp(0.05 * 43 + 1e-4 * 43 ** 2))
    assert modelfit.ipd_at(params, 0.0) < modelfit.ipd_at(params, 27.0)

"""Parameters of the Verilog-A model (model/narrowbias.va) from block runs at one corner.

Each function takes arrays from a run, checks them, and returns the model's parameters under their
names in the .va file. Temperatures are in C; every nominal value is at tnom_c.
"""

import math

import numpy as np

from meas.metrics import DEFAULT_CODE, settling_time

K_OVER_Q = 8.617333262e-5  # V/K
KELVIN = 273.15


def _series(x, y, xname, yname, points=2):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.shape != x.shape:
        raise ValueError(f"{xname} and {yname} must be 1-D of one length "
                         f"(got {x.shape} and {y.shape})")
    if len(x) < points:
        raise ValueError(f"need at least {points} points of {yname}, got {len(x)}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{xname} or {yname} holds NaN or inf")
    if np.ptp(x) <= 0:
        raise ValueError(f"{xname} spans nothing")
    return x, y


def units(code: int) -> int:
    """M1 units on at a trim code: unit 0 always, and one per code step."""
    if int(code) != code or not 0 <= code <= 15:
        raise ValueError(f"trim code {code!r} is not 0..15")
    return 1 + int(code)


def thermal_voltage(temp_c):
    return K_OVER_Q * (np.asarray(temp_c, dtype=float) + KELVIN)


def poly(temp, y, degree, tnom):
    """Coefficients c0..c_degree of y = sum c_k (T - tnom)^k, least squares."""
    temp, y = _series(temp, y, "temp", "value", degree + 2)
    return np.polyfit(temp - tnom, y, degree)[::-1]


def vref_fit(temp, vref_by_code: dict, tnom: float) -> tuple[dict, float]:
    """VREF at the default code as a cubic in dT, and the slope factor n of the code term
    -n UT ln(units / units_default) from the other codes, n linear in dT.

    Returns the parameters and the largest residual of the fitted VREF over every code (V)."""
    if DEFAULT_CODE not in vref_by_code or len(vref_by_code) < 2:
        raise ValueError(f"need VREF at code {DEFAULT_CODE} and at least one other code")
    temp = np.asarray(temp, dtype=float)
    series = {c: _series(temp, v, "temp", f"VREF at code {c}", 5)[1] for c, v in vref_by_code.items()}
    c0, c1, c2, c3 = poly(temp, series[DEFAULT_CODE], 3, tnom)
    ut = thermal_voltage(temp)
    others = [c for c in series if c != DEFAULT_CODE]
    # n at each temperature, least squares over the other codes
    x = np.array([-ut * math.log(units(c) / units(DEFAULT_CODE)) for c in others])
    y = np.array([series[c] - series[DEFAULT_CODE] for c in others])
    n_t = (x * y).sum(axis=0) / (x * x).sum(axis=0)
    n0, n1 = poly(temp, n_t, 1, tnom)
    if not n0 > 0:
        raise ValueError(f"slope factor {n0:g} is not positive: the code moves VREF the wrong way")
    params = {"vref_nom": c0, "vref_tc1": c1, "vref_tc2": c2, "vref_tc3": c3,
              "slope_n": n0, "slope_n_tc": n1 / n0}
    worst = 0.0
    for c, v in series.items():
        dt = temp - tnom
        fitted = (c0 + c1 * dt + c2 * dt ** 2 + c3 * dt ** 3
                  - n0 * (1 + n1 / n0 * dt) * ut * math.log(units(c) / units(DEFAULT_CODE)))
        worst = max(worst, float(np.abs(fitted - v).max()))
    return {k: float(v) for k, v in params.items()}, worst


def res_fit(temp, resistance, tnom) -> dict:
    """R(T) = res_nom (1 + res_tc1 dT + res_tc2 dT^2)."""
    temp, resistance = _series(temp, resistance, "temp", "R", 4)
    if not np.all(resistance > 0):
        raise ValueError("R is not positive")
    c0, c1, c2 = poly(temp, resistance, 2, tnom)
    return {"res_nom": float(c0), "res_tc1": float(c1 / c0), "res_tc2": float(c2 / c0)}


def converter_fit(temp, v_lo, i_lo, v_hi, i_hi, resistance, tnom, output: str) -> dict:
    """I = ratio(T) (VREF + vos(T)) / R(T) through two VREF points at each temperature; ratio and
    vos linear in dT. output: 'a' or 'b', the suffix of the ratio's names."""
    temp, i_lo = _series(temp, i_lo, "temp", "current at the low VREF", 3)
    _, i_hi = _series(temp, i_hi, "temp", "current at the high VREF", 3)
    _, resistance = _series(temp, resistance, "temp", "R", 3)
    if not v_hi > v_lo:
        raise ValueError(f"VREF points {v_lo:g} and {v_hi:g} V are not in rising order")
    gain = (i_hi - i_lo) / (v_hi - v_lo)
    if not np.all(gain > 0):
        raise ValueError("the output current does not rise with VREF")
    vos = i_lo / gain - v_lo
    r0, r1 = poly(temp, gain * resistance, 1, tnom)
    v0, v1 = poly(temp, vos, 1, tnom)
    return {f"ratio_{output}_nom": float(r0), f"ratio_{output}_tc": float(r1 / r0),
            "vos_nom": float(v0), "vos_tc": float(v1)}


def slope(x, y, xname="x", yname="y") -> float:
    """dy/dx of a straight line through the points, least squares."""
    x, y = _series(x, y, xname, yname, 2)
    return float(np.polyfit(x, y, 1)[0])


def relative_slope(x, y, x0, xname="x", yname="y") -> float:
    """dy/dx over y at x0, of a straight line through the points."""
    x, y = _series(x, y, xname, yname, 2)
    b, a = np.polyfit(x, y, 1)
    at = a + b * x0
    if not at > 0:
        raise ValueError(f"{yname} at {x0:g} is {at:g}; must be positive")
    return float(b / at)


def knee_fit(vout, current, vout_ref, gout_rel, lo=0.2, hi=0.95) -> float:
    """vout_knee of I = I_line(V) tanh(V / vout_knee), I_line the straight line of gout_rel through
    the current at vout_ref: the mean of V / atanh(I / I_line) over the points where I / I_line lies
    between lo and hi (the knee itself)."""
    vout, current = _series(vout, current, "output voltage", "output current", 2)
    at_ref = float(np.interp(vout_ref, vout, current))
    if not at_ref > 0:
        raise ValueError(f"output current at {vout_ref:g} V is {at_ref:g}; must be positive")
    share = current / (at_ref * (1 + gout_rel * (vout - vout_ref)))
    knee = (vout > 0) & (share > lo) & (share < hi)
    if not knee.any():
        raise ValueError(f"no point of the output sweep lies between {lo:g} and {hi:g} of the line")
    return float(np.mean(vout[knee] / np.arctanh(share[knee])))


def ipd_fit(temp, current, tnom) -> dict:
    """ipd = ipd_nom exp(ipd_tc1 dT + ipd_tc2 dT^2), least squares on the logarithm."""
    temp, current = _series(temp, current, "temp", "power-down current", 4)
    if not np.all(current > 0):
        raise ValueError("power-down current is not positive")
    c0, c1, c2 = poly(temp, np.log(current), 2, tnom)
    return {"ipd_nom": float(math.exp(c0)), "ipd_tc1": float(c1), "ipd_tc2": float(c2)}


def ipd_at(params: dict, temp_c: float) -> float:
    """The fitted power-down current at a temperature, by the model's own law."""
    d_t = temp_c - params["tnom_c"]
    return params["ipd_nom"] * math.exp(params["ipd_tc1"] * d_t + params["ipd_tc2"] * d_t ** 2)


def startup_fit(t, current, t_on, final) -> dict:
    """t_delay and tau_start of I = final (1 - exp(-(t - t_on - t_delay) / tau_start)), through
    the first 50% crossing after t_on and the settling time to 1%."""
    t, current = _series(t, current, "t", "output current", 3)
    if not final > 0:
        raise ValueError(f"final current {final:g} is not positive")
    after = np.flatnonzero((t >= t_on) & (current >= 0.5 * final))
    if len(after) == 0 or after[0] == 0:
        raise ValueError("the output never reaches half its final current after the edge")
    k = after[0]
    t50 = t[k - 1] + (0.5 * final - current[k - 1]) * (t[k] - t[k - 1]) / (current[k] - current[k - 1])
    t1 = t_on + settling_time(t, current, t_on, final, 0.01)
    tau = (t1 - t50) / math.log(50)
    delay = t50 - t_on - tau * math.log(2)
    if not tau > 0:
        raise ValueError(f"the 1% point ({t1:g} s) is not after the 50% point ({t50:g} s)")
    if delay < 0:
        delay, tau = 0.0, (t1 - t_on) / math.log(100)
    return {"t_delay": float(delay), "tau_start": float(tau)}


def charge(t, current, start, end, base) -> float:
    """Integral of (current - base) from start to end (trapezoids on the record's own points)."""
    t, current = _series(t, current, "t", "current", 2)
    if not (t[0] <= start < end <= t[-1]):
        raise ValueError(f"{start:g} to {end:g} s is not inside the record")
    keep = (t >= start) & (t <= end)
    tk, ik = t[keep], current[keep] - base
    return float(np.sum(np.diff(tk) * (ik[1:] + ik[:-1]) / 2))


def error_pct(model, transistors) -> float:
    """Largest |model / transistors - 1| in percent, point by point."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or model.size == 0:
        raise ValueError(f"model has shape {model.shape}, transistors {transistors.shape}")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise ValueError("NaN or inf in the currents compared")
    if not np.all(transistors > 0):
        raise ValueError("a transistor current compared is not positive")
    return float(100 * np.abs(model / transistors - 1).max())

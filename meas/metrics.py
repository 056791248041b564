"""Figures of merit for the NarrowBias current reference.

Every function checks its inputs and raises ValueError rather than return a
number it cannot stand behind (NaN, empty or mismatched data, no settling).
"""

from collections.abc import Mapping
from dataclasses import dataclass

import numpy as np

DEFAULT_CODE = 8  # trim code the block powers up with


def _pair(x, y, xname, yname):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.ndim != 1:
        raise ValueError(f"{xname} and {yname} must be 1-D")
    if len(x) != len(y):
        raise ValueError(f"{xname} has {len(x)} points, {yname} has {len(y)}")
    if len(x) < 2:
        raise ValueError(f"need at least 2 points, got {len(x)}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError(f"{xname} or {yname} contains NaN or inf")
    return x, y


def _box(x, y, xname, yname):
    """(max(y) - min(y)) / (mean(y) * (max(x) - min(x)))."""
    x, y = _pair(x, y, xname, yname)
    span = x.max() - x.min()
    if span <= 0:
        raise ValueError(f"{xname} span is zero")
    mean = y.mean()
    if mean <= 0:
        raise ValueError(f"mean of {yname} is {mean:g}; must be positive")
    return (y.max() - y.min()) / (mean * span)


def box_tc_ppm(temp, value) -> float:
    """Box-method temperature coefficient in ppm/C, normalised to the mean value."""
    return _box(temp, value, "temp", "value") * 1e6


def box_ls_pct_per_v(vdd, value) -> float:
    """Box-method line sensitivity in %/V, normalised to the mean value."""
    return _box(vdd, value, "vdd", "value") * 100.0


def settling_time(t, y, t0, final, tol_rel=0.01) -> float:
    """Time from the edge at t0 until y stays within +-tol_rel*|final| of final.

    The end of settling is the last band exit at or after t0, placed by linear
    interpolation between the last sample outside the band and the next one.
    Returns 0 if y is inside the band at every sample from t0 on.
    """
    t, y = _pair(t, y, "t", "y")
    if np.any(np.diff(t) < 0):
        raise ValueError("t is not monotonic")
    if not np.isfinite(final) or final == 0:
        raise ValueError(f"final value {final!r} must be finite and non-zero")
    if not np.isfinite(t0) or t0 < t[0] or t0 > t[-1]:
        raise ValueError(f"t0={t0!r} outside the record [{t[0]:g}, {t[-1]:g}]")
    if not tol_rel > 0:
        raise ValueError(f"tol_rel={tol_rel!r} must be positive")
    band = tol_rel * abs(final)
    after = t >= t0
    outside = after & (np.abs(y - final) > band)
    if not outside.any():
        return 0.0
    k = int(np.flatnonzero(outside)[-1])
    if k == len(t) - 1:
        raise ValueError(f"y is outside the {tol_rel:g} band at the end of the record")
    edge = final + band if y[k] > final else final - band
    frac = (edge - y[k]) / (y[k + 1] - y[k])
    return float(t[k] + frac * (t[k + 1] - t[k]) - t0)


@dataclass(frozen=True)
class Settling:
    """Settling of one output over one run: see settle()."""

    time: float  # from t0 to the last band exit; the run length when not decided
    decided: bool  # inside the band at the end and projected to stay inside
    entered: bool  # inside the band at some sample from t0 on
    run: float  # the record's length from t0


def settle(t, y, t0, final, tol_rel=0.01, tail=0.2) -> Settling:
    """Settling time from t0 to within +-tol_rel*|final|, and whether the record decides it.

    Decided: y is inside the band at the end of the record, and would still be inside one record
    length (from t0) later if its distance to final went on changing at the rate it had over the
    last `tail` of that length. Undecided, the time returned is the record's length from t0, a
    lower bound.
    """
    t, y = _pair(t, y, "t", "y")
    if not 0 < tail < 1:
        raise ValueError(f"tail={tail!r} must lie between 0 and 1")
    run = float(t[-1] - t0)
    try:
        time = settling_time(t, y, t0, final, tol_rel)
        inside_at_end = True
    except ValueError as exc:
        if "end of the record" not in str(exc):
            raise
        time, inside_at_end = run, False
    band = tol_rel * abs(final)
    distance = np.abs(y - final)
    after = t >= t0
    entered = bool(np.any(after & (distance <= band)))
    before_tail = np.flatnonzero(t < t[-1] - tail * run)
    if len(before_tail) == 0 or t[before_tail[-1]] < t0:
        raise ValueError(f"the record has no sample between t0 and its last {tail:g} of the run")
    start = distance[before_tail[-1]]
    projected = distance[-1] + (distance[-1] - start) / tail
    decided = inside_at_end and projected <= band
    return Settling(time if decided else run, bool(decided), entered, run)


def _finite_items(values, what):
    if isinstance(values, Mapping):
        items = list(values.items())
    else:
        items = list(enumerate(values))
    if not items:
        raise ValueError(f"no {what} given")
    for key, v in items:
        if not np.isfinite(v):
            raise ValueError(f"{what} for {key!r} is {v!r}")
    return [(key, float(v)) for key, v in items]


def pick_best_code(tc_by_code) -> tuple[int, float]:
    """Trim code with the smallest TC, as (code, tc).

    tc_by_code is a mapping code -> TC or a sequence indexed by code. Equal TCs
    go to the code nearest DEFAULT_CODE, then to the lower code.
    """
    items = _finite_items(tc_by_code, "TC")
    for code, _ in items:
        if int(code) != code:
            raise ValueError(f"trim code {code!r} is not an integer")
    code, tc = min(items, key=lambda kv: (kv[1], abs(kv[0] - DEFAULT_CODE), kv[0]))
    return int(code), tc


def worst(values, sense):
    """Worst of several figures: the largest for sense='max', the smallest for 'min'.

    Given a mapping, returns (key, value); given a sequence, returns the value.
    Equal values go to the first one given.
    """
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be 'max' or 'min', got {sense!r}")
    items = _finite_items(values, "value")
    sign = -1.0 if sense == "max" else 1.0
    key, value = min(items, key=lambda kv: sign * kv[1])
    if isinstance(values, Mapping):
        return key, value
    return value


def change_pct(t, y, before, after) -> float:
    """Change of y from time `before` to time `after` (linear interpolation), in percent of its
    value at `before`."""
    t, y = _pair(t, y, "t", "y")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t is not strictly increasing")
    for name, at in (("before", before), ("after", after)):
        if not (np.isfinite(at) and t[0] <= at <= t[-1]):
            raise ValueError(f"{name}={at!r} outside the record [{t[0]:g}, {t[-1]:g}]")
    if not before < after:
        raise ValueError(f"before={before!r} is not earlier than after={after!r}")
    start = float(np.interp(before, t, y))
    if start == 0:
        raise ValueError(f"y is zero at {before:g}")
    return 100.0 * (float(np.interp(after, t, y)) - start) / abs(start)


def worst_signed(values):
    """The figure of largest magnitude, sign kept: (key, value) of a mapping, else the value.
    Equal magnitudes go to the first one given."""
    items = _finite_items(values, "value")
    key, value = max(items, key=lambda kv: abs(kv[1]))
    if isinstance(values, Mapping):
        return key, value
    return value

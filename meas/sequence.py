"""Events of a transient: level crossings, low pulses, the kick's release and its cause, the step size.

The release latch of nb_kick sets REL once SET is high, and SET needs T1, ISOK and either DONE (the
follower's current window, FDETB and FDET2 high) or the backup timer T2. A release whose causes were
not all high at REL's rising crossing is a solver hop through a bistable latch, not the circuit:
release_events() raises on it.
"""

from dataclasses import dataclass

import numpy as np

# Waveforms that release_events() reads, by the names it takes them under.
RELEASE_WAVES = ("rel", "set", "t1", "isok", "fdetb", "fdet2", "t2", "kick2")
# The causes that must all be high at a release.
RELEASE_CAUSES = ("set", "t1", "isok")


def _record(t, y, name):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or y.ndim != 1 or len(t) != len(y):
        raise ValueError(f"time and {name} must be 1-D and of equal length")
    if len(t) < 2:
        raise ValueError(f"need at least 2 points, got {len(t)}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError(f"time or {name} contains NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return t, y


def crossings(t, y, level, rising=True, name="y") -> list[float]:
    """Times at which y crosses level upwards (rising) or downwards, by linear interpolation."""
    t, y = _record(t, y, name)
    if not np.isfinite(level):
        raise ValueError(f"level {level!r} is not finite")
    above = y > level
    if rising:
        k = np.flatnonzero(~above[:-1] & above[1:])
    else:
        k = np.flatnonzero(above[:-1] & ~above[1:])
    return [float(t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])) for i in k]


def low_pulses(t, y, level, name="y") -> list[tuple[float, float]]:
    """Every low pulse of y as (falling crossing, next rising crossing) of level.

    A low stretch at the start of the record is no pulse; a fall with no rise after it raises."""
    falls = crossings(t, y, level, rising=False, name=name)
    rises = crossings(t, y, level, name=name)
    pulses = []
    for fall in falls:
        rise = next((r for r in rises if r > fall), None)
        if rise is None:
            raise ValueError(f"{name} fell at {fall:g} and never rose again")
        pulses.append((fall, rise))
    return pulses


def max_step(t, start, end) -> float:
    """The longest time step lying wholly inside [start, end]."""
    t = np.asarray(t, dtype=float)
    if not start < end:
        raise ValueError(f"empty interval [{start!r}, {end!r}]")
    if len(t) < 2 or start < t[0] or end > t[-1]:
        raise ValueError(f"[{start:g}, {end:g}] is not inside the record")
    inside = (t[:-1] >= start) & (t[1:] <= end)
    if not inside.any():
        raise ValueError(f"no time step inside [{start:g}, {end:g}]")
    return float(np.diff(t)[inside].max())


@dataclass(frozen=True)
class Release:
    """One rising crossing of REL, with its causes' levels there (volts)."""

    time: float
    levels: dict
    by_timer: bool  # DONE was low and T2 high: the backup timer released
    hold_end: float | None  # KICK2's next falling crossing (the end of the hold), if in the record


def release_events(t, waves, vdd) -> list[Release]:
    """Every release in a record; raises ValueError on a release that lacks one of its causes.

    waves maps each name of RELEASE_WAVES to its waveform on t. High is above vdd/2.
    """
    missing = [n for n in RELEASE_WAVES if n not in waves]
    if missing:
        raise ValueError(f"waveforms missing: {', '.join(missing)}")
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd {vdd!r} must be positive")
    for name in RELEASE_WAVES:
        _record(t, waves[name], name)
    t = np.asarray(t, dtype=float)
    level = vdd / 2
    hold_ends = crossings(t, waves["kick2"], level, rising=False, name="kick2")
    events = []
    for when in crossings(t, waves["rel"], level, name="rel"):
        levels = {n: float(np.interp(when, t, waves[n])) for n in RELEASE_WAVES if n != "rel"}
        low = [n.upper() for n in RELEASE_CAUSES if not levels[n] > level]
        if low:
            raise ValueError(f"REL rose at {when * 1e6:.4g} us with {', '.join(low)} low "
                             f"({', '.join(f'{n.upper()} {levels[n]:.3g} V' for n in RELEASE_CAUSES)})")
        done = levels["fdetb"] > level and levels["fdet2"] > level
        timer = levels["t2"] > level
        if not (done or timer):
            raise ValueError(f"REL rose at {when * 1e6:.4g} us with neither DONE (FDETB "
                             f"{levels['fdetb']:.3g} V, FDET2 {levels['fdet2']:.3g} V) nor T2 "
                             f"({levels['t2']:.3g} V)")
        hold_end = next((x for x in hold_ends if x > when), None)
        events.append(Release(when, levels, not done, hold_end))
    return events

"""Measurement code for NarrowBias: ngspice raw-file reading, figures of merit, transient events."""

from meas.rawfile import Plot, RawFileError, read_raw
from meas.metrics import (
    Settling,
    box_ls_pct_per_v,
    box_tc_ppm,
    change_pct,
    pick_best_code,
    settle,
    settling_time,
    worst,
    worst_signed,
)
from meas.sequence import Release, crossings, low_pulses, max_step, release_events

__all__ = [
    "Plot",
    "RawFileError",
    "read_raw",
    "Settling",
    "box_ls_pct_per_v",
    "box_tc_ppm",
    "change_pct",
    "pick_best_code",
    "settle",
    "settling_time",
    "worst",
    "worst_signed",
    "Release",
    "crossings",
    "low_pulses",
    "max_step",
    "release_events",
]

"""Measurement code for NarrowBias: ngspice raw-file reading and figures of merit."""

from meas.rawfile import Plot, RawFileError, read_raw
from meas.metrics import (
    box_ls_pct_per_v,
    box_tc_ppm,
    pick_best_code,
    settling_time,
    worst,
)

__all__ = [
    "Plot",
    "RawFileError",
    "read_raw",
    "box_ls_pct_per_v",
    "box_tc_ppm",
    "pick_best_code",
    "settling_time",
    "worst",
]

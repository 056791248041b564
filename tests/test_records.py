"""benches/records.py and the verdicts of benches/crossings.py: figures read back, failures kept."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import crossings  # noqa: E402
import records  # noqa: E402


def test_parse_log_figures_and_notes():
    figures, notes = records.parse_log(
        "SIGNOFF_CORNER = tt\nt_settle_us = 12.5\nruns = 1\niout = twelve\n"
        "bench check failed: the latch did not release\n")
    assert figures == {"t_settle_us": 12.5, "runs": 1.0}
    assert notes == ["iout = twelve", "bench check failed: the latch did not release"]


def run(bench, figures, rows=None, failure=None):
    return records.Run(bench, "x", "signoff sim", figures=figures, rows=rows or {},
                       failure=failure)


def test_crossing_cells():
    judged, stretch = {"startup", "iout_lo"}, {"startup_stretch"}
    text, notes = crossings.cell(run("startup", {"t_settle_us": 20.0},
                                     {"startup": "met on the schematic: 20 us",
                                      "startup_stretch": "met on the schematic: 20 us",
                                      "iout_typ": "missed on the schematic: 0.6 uA"}),
                                 judged, stretch)
    assert text == "20 us, met" and notes == []
    text, notes = crossings.cell(run("startup", {"t_settle_us": 250.0, "released_by_timer": 1.0},
                                     {"startup": "missed on the schematic: 250 us",
                                      "startup_stretch": "missed on the schematic: 250 us"}),
                                 judged, stretch)
    assert text == "250 us (released by T2), MISSED"
    assert notes[0].startswith("row startup: missed") and notes[1].startswith("stretch row")
    text, notes = crossings.cell(run("dc", {}, failure="bench check failed: no release"),
                                 judged, stretch)
    assert text == "FAILED" and notes == ["bench check failed: no release"]

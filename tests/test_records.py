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


def fake_run(tmp_path, log, values=None, table=None, said=""):
    out = tmp_path / "run"
    (out / "spec" / "startup" / "tt").mkdir(parents=True)
    (out / "spec" / "startup" / "tt" / "command.log").write_text(log)
    if values is not None:
        (out / "spec" / "values.csv").write_text(values)
        (out / "spec" / "table.md").write_text(table)
    (out / "signoff.out").write_text(said)
    return out


VALUES = "row,where,value,unit,netlist\nstartup,tt,250,us,schematic\n"
TABLE = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|\n"
         "| start-up | at most 100 | 250 | us | tt | 250 | 250 | missed on the schematic |\n")


def test_collect_rows_and_failures(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "ROOT", tmp_path)
    out = fake_run(tmp_path, "t_settle_us = 250\n", VALUES, TABLE)
    r = records.collect(records.Run("startup", "tt", "x"), out)
    assert r.failure is None and r.figures == {"t_settle_us": 250.0}
    assert r.rows == {"startup": "missed on the schematic: 250 us"}

    out = fake_run(tmp_path / "b", "runs = 1\nbench check failed: the latch did not release\n")
    r = records.collect(records.Run("startup", "tt", "x"), out)
    assert r.failure == "bench check failed: the latch did not release"

    out = fake_run(tmp_path / "c", "runs = 1\n", said="startup tt: the command of bench startup "
                   "exited with 1: Traceback\n")
    r = records.collect(records.Run("startup", "tt", "x"), out)
    assert r.failure.startswith("startup tt: the command")

    r = records.collect(records.Run("startup", "tt", "x"), tmp_path / "none")
    assert r.failure.startswith("no run")

"""benches/trim_report.py: figures read from a trim run's log, misses found, a garbled log fails."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import trim_report  # noqa: E402

CORNERS = [{"name": "a", "process": "tt", "vdd": 1.8}, {"name": "b", "process": "ss", "vdd": 1.6}]


def figures(best, tcs):
    f = {"tc_best_ppm": tcs[best], "best_code": best, "iout_best_27c_ua": 1.0,
         "dc_temp_vs_fixed_pct": 1e-4}
    f.update({f"tc_code_{c}_ppm": tc for c, tc in enumerate(tcs)})
    return f


def log_text(figs):
    return "SIGNOFF_CORNER = x\n" + "".join(f"{k} = {v:g}\n" for k, v in figs.items())


class Done:
    def __init__(self, rc):
        self.returncode, self.stdout, self.stderr = rc, "", ""


@pytest.fixture
def fake_run(tmp_path, monkeypatch):
    monkeypatch.setattr(trim_report, "RUN_DIR", tmp_path)

    def use(name, text, rc=0):
        log = tmp_path / name / "trim" / "spec" / "trim" / name
        log.mkdir(parents=True)
        (log / "command.log").write_text(text)
        monkeypatch.setattr(trim_report.subprocess, "run", lambda *a, **k: Done(rc))
    return use


def test_figures_read_from_log(fake_run):
    tcs = [300.0 - 20 * c for c in range(16)]  # code 15 best, 0 ppm/C
    fake_run("a", log_text(figures(15, tcs)))
    figs, why, _ = trim_report.run_corner("a")
    assert why is None
    assert figs["best_code"] == 15 and figs["tc_code_3_ppm"] == 240.0


@pytest.mark.parametrize("text, rc", [
    ("bench check failed: 3 of 16 codes failed; no figures\n", 1),
    ("tc_best_ppm = 20\nbest_code = 8\n", 0),           # truncated: per-code TCs missing
    ("tc_best_ppm = twenty\n", 0),                       # garbled
])
def test_failed_or_garbled_run_gives_no_figures(fake_run, text, rc):
    fake_run("a", text, rc)
    figs, why, _ = trim_report.run_corner("a")
    assert figs is None and why


@pytest.mark.parametrize("order", [0, 1])
def test_misses_listed_in_both_orders(tmp_path, order):
    good = figures(8, [50.0] * 8 + [20.0] + [50.0] * 7)
    bad = figures(3, [400.0] * 3 + [170.0] + [400.0] * 12)
    corners = CORNERS if order == 0 else CORNERS[::-1]
    results = {"a": (good, None, []), "b": (bad, None, [])}
    out = tmp_path / "r.md"
    trim_report.write_report(out, corners, results, 150.0, 60.0)
    text = out.read_text()
    assert "b: best TC 170.0 ppm/C misses the row (150 ppm/C)" in text
    assert "a: best TC" not in text
    assert "**20.0**" in text and "**170.0** (over row)" in text


def test_not_measured_corner_is_a_miss(tmp_path):
    results = {"a": (None, "bench check failed: no figures", []),
               "b": (figures(8, [30.0] * 16), None, [])}
    out = tmp_path / "r.md"
    trim_report.write_report(out, CORNERS, results, 150.0, 60.0)
    text = out.read_text()
    assert "a: the bench gave no figures: bench check failed" in text
    assert "| a | tt | 1.8 | typ/typ | - | - | not measured" in text


def test_missed_row_is_not_a_failure(fake_run):
    # signoff exits 1 when a row is missed; the figures still stand.
    tcs = [400.0] * 3 + [170.0] + [400.0] * 12
    fake_run("a", log_text(figures(3, tcs)), rc=1)
    figs, why, _ = trim_report.run_corner("a")
    assert why is None and figs["tc_best_ppm"] == 170.0

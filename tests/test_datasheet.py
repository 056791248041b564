"""doc/datasheet.py: the figures it computes, and inputs that must stop it."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import datasheet  # noqa: E402
from datasheet import Characteristic, DatasheetError  # noqa: E402

SPECS = {
    "startup": {"figure": "startup.t_settle_us", "max": 100, "unit": "us", "about": "start-up"},
    "ripple": {"figure": "dc.iout_a_ua", "samples": 3, "statistic": "sigma/mean", "max": 0.025,
               "about": "sigma/mu"},
}
CORNERS = [{"name": "tt"}, {"name": "ss_cold"}, {"name": "ff_hot"}]
HEADER = "row,where,value,unit,netlist\n"
TABLE = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
         "|---|---|---|---|---|---|---|---|\n"
         "| start-up | at most 100 | 4000 | us | ss_cold | 12 | 4000 | missed on the schematic |\n")
CELLS = "* The cells of bench x\n* nb_ref2t, extracted by Magic\n.subckt nb_ref2t A B\n.ends\n"
STARTUP = Characteristic("start-up", "startup", "t_settle_us", "us", ("startup",))


def make_run(tmp_path, logs, values, table=TABLE):
    """A run folder: spec/values.csv, spec/table.md and one command.log per bench folder."""
    folder = tmp_path / "run"
    for (bench, where), text in logs.items():
        path = folder / "spec" / bench / where
        path.mkdir(parents=True)
        (path / "command.log").write_text(text)
        (path / "cells.spice").write_text(CELLS)
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    if values is not None:
        (folder / "spec" / "values.csv").write_text(values)
    (folder / "spec" / "table.md").write_text(table)
    return folder


STARTUP_LOGS = {
    ("startup", "tt"): "t_settle_us = 12\n",
    ("startup", "ss_cold"): ("output A outside the 1% band at the end of the run, or still moving away: "
                             "t_settle_us is the run length (a lower bound)\nt_settle_us = 4000\n"),
    ("startup", "ff_hot"): "t_settle_us = 15\n",
}
STARTUP_VALUES = HEADER + "startup,tt,12,us,schematic\nstartup,ss_cold,4000,us,schematic\n" \
                          "startup,ff_hot,15,us,schematic\n"


# 3 sigma and least/greatest

def test_three_sigma_known_answer():
    # sample standard deviation of 1..5 is sqrt(2.5); the population's would be sqrt(2)
    assert math.isclose(datasheet.three_sigma([1, 2, 3, 4, 5]), 3 * math.sqrt(2.5))
    assert math.isclose(datasheet.three_sigma([5, 4, 3, 2, 1]), 3 * math.sqrt(2.5))
    assert datasheet.three_sigma([2.0, 2.0, 2.0]) == 0.0


@pytest.mark.parametrize("samples", [[], [1.0], [1.0, float("nan")]])
def test_three_sigma_needs_two_finite_samples(samples):
    with pytest.raises(DatasheetError):
        datasheet.three_sigma(samples)


@pytest.mark.parametrize("by_corner", [
    {"tt": 1.0, "ss_cold": 0.8, "ff_hot": 1.3},
    {"ff_hot": 1.3, "ss_cold": 0.8, "tt": 1.0},
    {"ss_cold": 0.8, "ff_hot": 1.3},
    {"ff_hot": 1.3, "ss_cold": 0.8},
])
def test_extremes_unequal_values_both_orders(by_corner):
    assert datasheet.extremes(by_corner) == (("ss_cold", 0.8), ("ff_hot", 1.3))


def test_extremes_signed_values():
    assert datasheet.extremes({"a": -0.4, "b": 0.2}) == (("a", -0.4), ("b", 0.2))
    assert datasheet.extremes({"b": 0.2, "a": -0.4}) == (("a", -0.4), ("b", 0.2))
    with pytest.raises(DatasheetError):
        datasheet.extremes({})


def test_figure_cells_least_greatest_and_lower_bound(tmp_path):
    run = datasheet.Run(make_run(tmp_path, STARTUP_LOGS, STARTUP_VALUES), "", "E", SPECS, CORNERS)
    typical, least, greatest, sigma = datasheet.figure_cells(run, STARTUP)
    assert typical == "12"
    assert least == "12 (tt)"
    assert greatest == "> 4000 (ss_cold)"
    assert sigma == "no mismatch run"
    assert datasheet.verdict_text(run, STARTUP) == "missed at ss_cold (> 4000 us, limit at most 100)"


def test_sigma_cell_over_samples(tmp_path):
    logs = dict(STARTUP_LOGS)
    for n, x in enumerate((10.0, 12.0, 14.0), start=1):
        logs[("startup", f"tt_sample_{n}")] = f"t_settle_us = {x}\n"
    run = datasheet.Run(make_run(tmp_path, logs, STARTUP_VALUES), "", "E", SPECS, CORNERS)
    assert datasheet.figure_cells(run, STARTUP)[3] == "12 +- 6 (tt, 3 samples)"


def test_mismatch_statistic_checked_against_samples(tmp_path):
    samples = (0.98, 1.0, 1.02)
    ratio = 0.02  # sample sigma 0.02 over mean 1.0
    logs = {("dc", f"tt_sample_{n}"): f"iout_a_ua = {x}\n" for n, x in enumerate(samples, start=1)}
    item = Characteristic("sigma/mu", "dc", "iout_a_ua", "%", ("ripple",), scale=100.0,
                          kind="mismatch")
    values = HEADER + f'ripple,"tt, sigma/mean of 3 samples",{ratio},,schematic\n'
    run = datasheet.Run(make_run(tmp_path, logs, values, TABLE.rsplit("\n", 2)[0] + "\n"), "", "E",
                        SPECS, CORNERS)
    assert datasheet.mismatch_cells(run, item)[0] == "2"
    wrong = HEADER + 'ripple,"tt, sigma/mean of 3 samples",0.04,,schematic\n'
    run.values = datasheet.read_values(make_values(tmp_path, wrong), SPECS)
    with pytest.raises(DatasheetError, match="samples give"):
        datasheet.mismatch_cells(run, item)


def make_values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


# inputs that must fail

def test_missing_values_csv_fails(tmp_path):
    folder = make_run(tmp_path, STARTUP_LOGS, None)
    with pytest.raises(DatasheetError, match="values.csv: missing"):
        datasheet.Run(folder, "", "E", SPECS, CORNERS)


@pytest.mark.parametrize("text, why", [
    ("", "header"),
    ("row,where,value\nstartup,tt,12\n", "header"),
    (HEADER, "no rows"),
    (HEADER + "startup,tt,,us,schematic\n", "not a number"),
    (HEADER + "startup,tt,twelve,us,schematic\n", "not a number"),
    (HEADER + "startup,tt,nan,us,schematic\n", "not finite"),
    (HEADER + "startup,tt,12,us\n", "fields"),
    (HEADER + "nosuchrow,tt,12,us,schematic\n", "not in the configuration"),
])
def test_garbled_values_csv_fails(tmp_path, text, why):
    with pytest.raises(DatasheetError, match=why):
        datasheet.read_values(make_values(tmp_path, text), SPECS)


def test_values_csv_disagreeing_with_log_fails(tmp_path):
    values = STARTUP_VALUES.replace("startup,tt,12,", "startup,tt,13,")
    with pytest.raises(DatasheetError, match="its log 12"):
        datasheet.Run(make_run(tmp_path, STARTUP_LOGS, values), "", "E", SPECS, CORNERS)


def test_value_without_its_bench_log_fails(tmp_path):
    values = STARTUP_VALUES + "startup,fs_hot,20,us,schematic\n"
    with pytest.raises(DatasheetError, match="not run"):
        datasheet.Run(make_run(tmp_path, STARTUP_LOGS, values), "", "E", SPECS, CORNERS)


@pytest.mark.parametrize("table, why", [
    ("", "header"),
    (TABLE.replace("missed on the schematic", "unsure"), "unknown status"),
    (TABLE.replace("| start-up |", "| other row |"), "not in the configuration"),
    (TABLE.replace("| 4000 | us |", "| 4000 |"), "cells"),
])
def test_garbled_table_fails(tmp_path, table, why):
    with pytest.raises(DatasheetError, match=why):
        datasheet.Run(make_run(tmp_path, STARTUP_LOGS, STARTUP_VALUES, table), "", "E", SPECS,
                      CORNERS)


def test_run_without_cells_has_no_view(tmp_path):
    folder = make_run(tmp_path, STARTUP_LOGS, STARTUP_VALUES)
    for path in folder.glob("spec/*/*/cells.spice"):
        path.unlink()
    with pytest.raises(DatasheetError, match="view is unknown"):
        datasheet.Run(folder, "", "E", SPECS, CORNERS)


def test_main_reports_garbled_values_as_error(tmp_path):
    folder = make_run(tmp_path, STARTUP_LOGS, HEADER + "startup,tt,twelve,us,schematic\n")
    with pytest.raises(SystemExit, match="datasheet: error: .*not a number"):
        datasheet.main(["--extracted", str(folder), "--schematic", str(folder),
                        "--out", str(tmp_path / "datasheet.md")])
    assert not (tmp_path / "datasheet.md").exists()


# records that may be absent

DUTY = """# Duty-cycled supply current

Model parameters fitted on nb_ref2t, nb_vtoi and nb_kick extracted from their layouts.

| corner | conditions | average of 10 periods (nA) | power-down (nA) | average at half the step (%) |
|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C | 35.49 | 0.0617 | +2.68e-05 |
| ss_cold | ss, 1.6 V, 0 C | 31.28 | 1.52 | +0.000125 |
| ff_hot | ff, 1.98 V, 70 C | 51.25 | 7.01 | +0.000142 |

| run | power-down step (us) | average (nA) |
|---|---|---|
| transistors | 10 | 36.40 |
| transistors | 5 | 36.44 |
| Verilog-A model, last of 10 periods | 10 | 35.49 |
"""


def test_duty_record_absent_or_read(tmp_path):
    assert datasheet.read_duty(tmp_path / "duty.md") is None
    record = tmp_path / "duty.md"
    record.write_text(DUTY)
    duty = datasheet.read_duty(record)
    assert duty.view == "extracted" and duty.unit == "nA"
    assert duty.model == {"tt": 35.49, "ss_cold": 31.28, "ff_hot": 51.25}
    assert duty.transistors == 36.44
    assert datasheet.duty_cells(duty, "extracted")[:3] == ["35.49", "31.28 (ss_cold)",
                                                           "51.25 (ff_hot)"]
    assert datasheet.duty_cells(duty, "schematic")[0].startswith("not run")
    assert datasheet.duty_cells(None, "extracted") == ["not run"] * 4


def test_duty_record_garbled_fails(tmp_path):
    record = tmp_path / "duty.md"
    record.write_text(DUTY.replace("| 31.28 |", "| n/a |"))
    with pytest.raises(DatasheetError, match="no average at ss_cold"):
        datasheet.read_duty(record)


def test_duty_record_without_its_table_fails(tmp_path):
    record = tmp_path / "duty.md"
    record.write_text("# Duty\n\nThe average is 31 nA.\n")
    with pytest.raises(DatasheetError, match="no table"):
        datasheet.read_duty(record)


def test_trim_sweep_garbled_fails(tmp_path):
    path = tmp_path / "trim_sweep.csv"
    path.write_text("code,temp_c,iouta_a,ioutb_a\n" +
                    "".join(f"{c},0,1e-6,1e-6\n" for c in range(15)))
    with pytest.raises(DatasheetError, match="expected 0 to 15"):
        datasheet.read_sweep(path)
    path.write_text("code,temp_c,iouta_a,ioutb_a\n0,0,one,1e-6\n")
    with pytest.raises(DatasheetError, match="not code"):
        datasheet.read_sweep(path)


ONE_ROW = ({("startup", "tt"): "t_settle_us = 12\n"}, HEADER + "startup,tt,12,us,schematic\n")


def fit_params(**extra):
    params = {name: 1.0 for name, *_ in datasheet.MODEL_PARAMS}
    params |= {"tnom_c": 27.0, "ipd_nom": 2e-9, "ipd_tc1": 0.05, "ipd_tc2": 1e-4}
    return params | extra


def model_run(tmp_path, text):
    folder = make_run(tmp_path, {("model", "tt"): "err_pct = 0.1\n", **ONE_ROW[0]}, ONE_ROW[1])
    (folder / "spec" / "model" / "tt" / "model_params.json").write_text(text)
    return datasheet.Run(folder, "", "E", SPECS, CORNERS)


def test_read_fits(tmp_path):
    import json
    run = model_run(tmp_path, json.dumps({"params": fit_params(vref_nom=0.53)}))
    assert datasheet.read_fits(run)["tt"]["vref_nom"] == 0.53


@pytest.mark.parametrize("text", ["{not json", '{"corner": "tt"}', '{"params": {"vref_nom": 0.5}}'])
def test_read_fits_garbled_fails(tmp_path, text):
    run = model_run(tmp_path, text)
    with pytest.raises(DatasheetError):
        datasheet.read_fits(run)


def test_faults_section_without_a_report_says_not_run(tmp_path):
    run = datasheet.Run(make_run(tmp_path, *ONE_ROW), "", "E", SPECS, CORNERS)
    lines = datasheet.faults_section(run, tmp_path / "blocks", ["nb_ref2t"])
    assert sum(datasheet.NOT_RUN in line for line in lines) == 2

"""make duty: the average supply current when EN is high for 200 us in every 20 ms period.

At each corner of the locked limits, the `model` bench fits the Verilog-A model's parameters, and an
ngspice deck runs that model in the bench harness for ten periods. At tt, one period of the
transistors (nb_ref2t, nb_vtoi and nb_kick extracted) is run twice, the second time at half the
power-down step, and set beside the model. The record is doc/results/duty.md; the exit status is 1
if a corner or the transistor period gave no figure.
"""

import argparse
import json
import math
import os
import re
import shutil
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import nbsim
import records
from nbsim import SimError

OUT = records.ROOT / "doc" / "results" / "duty.md"
RUN_DIR = "build/duty"
VA = records.ROOT / "model" / "narrowbias.va"
OSDI = records.ROOT / "build" / "model" / "narrowbias.osdi"

# Duty cycle
PERIOD = 20e-3
ON_TIME = 200e-6
T_ON = 5e-6
PERIODS = 10
EDGE = 10e-9

# Model decks: the step is bounded from each EN rise to MODEL_TAIL after its fall, so that the kick's
# start-up term is integrated (tau_start is 3.5 to 5.5 us and t_delay under 1 us in the fits);
# power-down is constant in the model and runs at MODEL_COARSE.
MODEL_BOUND = 20e-9
MODEL_TAIL = 20e-6
MODEL_COARSE = 10e-6

# Transistor period: power-down step, and the bound through the rest of the on-time and the turn-off
TRAN_COARSE = 10e-6
TRAN_BOUND = 0.2e-6
TRAN_TAIL = 50e-6

# Kick charge: the supply charge above the run current over KICK_SPAN from the EN rise, against the
# run current's mean over RUN_SPAN from the rise
KICK_SPAN = 100e-6
RUN_SPAN = (150e-6, 200e-6)
PD_SPAN = 1e-3

# Largest change of an average when its step is halved
STEP_TOLERANCE = 0.01

DRAWN = ("nb_ref2t", "nb_vtoi", "nb_kick")


@dataclass
class Currents:
    average: float
    first: float = math.nan
    last: float = math.nan
    powerdown: float = math.nan
    powerdown_start: float = math.nan
    run: float = math.nan
    kick: float = math.nan


@dataclass
class Corner:
    corner: dict
    model_run: records.Run | None = None
    params: dict = field(default_factory=dict)
    defaults: list = field(default_factory=list)
    model: Currents | None = None
    model_halved: Currents | None = None
    failure: str | None = None

    @property
    def name(self):
        return self.corner["name"]

    def step_change(self):
        return 100 * (self.model_halved.average / self.model.average - 1)


def average(t, y, start, end) -> float:
    """Mean of y over [start, end] by the trapezoidal rule, the ends interpolated."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise ValueError("time and value must be 1-D and of equal length")
    if len(t) < 2:
        raise ValueError(f"need at least 2 points, got {len(t)}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("the record contains NaN or inf")
    if np.any(np.diff(t) < 0):
        raise ValueError("time runs backwards")
    if not end > start:
        raise ValueError(f"empty interval [{start:g}, {end:g}]")
    # ngspice's last point can fall short of the stop time by rounding
    slack = 1e-9 * (end - start)
    if start < t[0] - slack or end > t[-1] + slack:
        raise ValueError(f"[{start:g}, {end:g}] is not inside the record [{t[0]:g}, {t[-1]:g}]")
    start, end = max(start, t[0]), min(end, t[-1])
    inside = (t > start) & (t < end)
    tt = np.concatenate(([start], t[inside], [end]))
    yy = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(end, t, y)]))
    return float(np.trapezoid(yy, tt) / (end - start))


def supply(plot):
    """Time and the current drawn from VDD."""
    return np.real(plot.scale), -np.real(plot["i(vsup)"])


def period_currents(t, current, rise, start, end) -> Currents:
    """Average over [start, end], and the power-down, run and kick figures of the period whose EN
    rise is at `rise` (the period ends at `end`)."""
    try:
        run = average(t, current, rise + RUN_SPAN[0], rise + RUN_SPAN[1])
        return Currents(
            average=average(t, current, start, end),
            powerdown=average(t, current, end - PD_SPAN, end),
            powerdown_start=float(current[0]),
            run=run,
            kick=(average(t, current, rise, rise + KICK_SPAN) - run) * KICK_SPAN)
    except ValueError as exc:
        raise SimError(f"average: {exc}") from exc


def shown(path: Path) -> str:
    path = Path(path)
    return str(path.relative_to(records.ROOT)) if path.is_relative_to(records.ROOT) else str(path)


def bench_in(folder: Path, header: Path, cells: Path, vdd: float, name: str) -> nbsim.Bench:
    """An nbsim.Bench in a fresh folder, on the header and cells of a signoff run."""
    if folder.exists():
        shutil.rmtree(folder)
    os.environ.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header),
                      SIGNOFF_NETLIST=str(cells), SIGNOFF_VDD=f"{vdd:g}")
    return nbsim.Bench(name)


# Model
def va_parameters(path=None) -> set:
    """The parameter names that the Verilog-A source declares."""
    path = path or VA
    if not path.exists():
        raise SimError(f"{shown(path)} is missing")
    names = set()
    for body in re.findall(r"\bparameter\s+(?:real|integer)\s+(.*?);", path.read_text(), re.S):
        names.update(re.findall(r"(?:^|,)\s*(\w+)\s*=", body))
    if not names:
        raise SimError(f"no parameters in {shown(path)}")
    return names


def model_parameters(path: Path, corner: dict, declared: set) -> dict:
    """The fitted parameters of model_params.json, checked against the corner and the model. A
    parameter that the fit leaves out keeps the model's default (Corner.defaults lists them)."""
    if not path.exists():
        raise SimError(f"no fitted parameters: {shown(path)} is missing")
    try:
        fit = json.loads(path.read_text())
        params = {k: float(v) for k, v in fit["params"].items()}
        conditions = (fit["corner"], fit.get("process", corner["process"]), float(fit["vdd"]),
                      float(fit["temp"]))
    except (ValueError, KeyError, TypeError, AttributeError) as exc:
        raise SimError(f"{path.name} is not a parameter record: {exc!r}") from exc
    expected = (corner["name"], corner["process"], float(corner["vdd"]), float(corner["temp"]))
    if conditions != expected:
        raise SimError(f"{path.name} was fitted at {conditions}, not at {expected}")
    unknown = set(params) - declared
    if unknown:
        raise SimError(f"{path.name} has parameters that the model lacks: {sorted(unknown)}")
    if not all(math.isfinite(v) for v in params.values()):
        raise SimError(f"{path.name} holds a value that is not finite")
    return params


def on_windows(periods: int, tail: float):
    return [(k * PERIOD + T_ON, k * PERIOD + T_ON + ON_TIME + tail) for k in range(periods)]


def model_deck(bench: nbsim.Bench, params: dict, bound: float, osdi: Path) -> Currents:
    """PERIODS periods of the model in the bench harness: the whole run's average, its first and
    last periods, and the power-down, run and kick figures of the last."""
    stop = PERIODS * PERIOD
    windows = on_windows(PERIODS, MODEL_TAIL)
    # EN is above VDD/2 for exactly ON_TIME, as the harness's t_on and t_off give it
    replace = {"XDUT": nbsim.MODEL_INSTANCE,
               "Ven": f"Ven enp 0 pulse(0 {{vdd}} {T_ON:g} {EDGE:g} {EDGE:g} "
                      f"{ON_TIME - EDGE:.12g} {PERIOD:g})"}
    circuit = (f"* duty: NarrowBias's Verilog-A model in the bench harness, EN pulsed\n"
               f".include {bench.header}\n" + nbsim.harness_text(replace)
               + nbsim.guard_sources(windows, bound) + nbsim.model_card(params))
    control = (f"pre_osdi {osdi}\n{nbsim.OP_OPTIONS}\nsave i(vsup) v(en) i(vma) i(vmb)\n"
               f"tran {EDGE:g} {stop:.12g} 0 {MODEL_COARSE:g}\nwrite $RAW")
    _, plots = bench.run(f"model_{bound * 1e9:.0f}ns", circuit, control)
    t, current = supply(plots[0])
    try:
        nbsim.check_steps(t, windows, bound)
    except ValueError as exc:
        raise SimError(f"step: {exc}") from exc
    last = (PERIODS - 1) * PERIOD
    result = period_currents(t, current, last + T_ON, last, stop)
    try:
        result.average = average(t, current, 0, stop)
        result.first = average(t, current, 0, PERIOD)
        result.last = average(t, current, last, stop)
    except ValueError as exc:
        raise SimError(f"average: {exc}") from exc
    return result


def model_corner(entry: Corner, declared: set, osdi: Path) -> None:
    name = entry.name
    folder = records.ROOT / RUN_DIR / name / "spec" / "model" / name
    entry.params = model_parameters(folder / "model_params.json", entry.corner, declared)
    entry.defaults = sorted(declared - set(entry.params))
    header = folder / "header.spice"
    if not header.exists():
        raise SimError(f"{shown(header)} is missing")
    bench = bench_in(records.ROOT / RUN_DIR / name / "deck", header, folder / "cells.spice",
                     entry.corner["vdd"], "duty")
    entry.model = model_deck(bench, entry.params, MODEL_BOUND, osdi)
    entry.model_halved = model_deck(bench, entry.params, MODEL_BOUND / 2, osdi)


# Transistors at tt
def transistor_period(folder: Path, vdd: float) -> list[tuple[float, Currents]]:
    """One period of the whole circuit at TRAN_COARSE and at half of it: [(step, Currents)]."""
    header, cells = folder / "header.spice", folder / "cells.spice"
    for path in (header, cells):
        if not path.exists():
            raise SimError(f"{shown(path)} is missing")
    text = cells.read_text()
    absent = [b for b in DRAWN if f"* {b}, extracted by Magic" not in text]
    if absent:
        raise SimError(f"{shown(cells)} does not hold {', '.join(absent)} extracted")
    bench = bench_in(records.ROOT / RUN_DIR / "tt" / "period", header, cells, vdd, "duty")
    t_off = T_ON + ON_TIME
    guard = [(T_ON + nbsim.HOLD_WINDOW, t_off + TRAN_TAIL, TRAN_BOUND)]
    results = []
    for step in (TRAN_COARSE, TRAN_COARSE / 2):
        plot = bench.transient(f"period_{step * 1e6:g}us", {"t_on": T_ON, "t_off": t_off}, PERIOD,
                               [T_ON], t_max=step, t_step=EDGE, guards=guard)
        rel = np.real(plot["v(xdut.rel)"])
        t = np.real(plot.scale)
        if not (bench.releases and float(np.interp(t_off - 1e-6, t, rel)) > 0.9 * vdd
                and rel[-1] < 0.1 * vdd):
            raise SimError("the latch was not released in run and reset in power-down")
        t, current = supply(plot)
        results.append((step, period_currents(t, current, T_ON, 0.0, PERIOD)))
    return results


# Record
def nano(x):
    return "-" if x is None or not math.isfinite(x) else f"{x * 1e9:.4g}"


def paragraph(*parts) -> list:
    return textwrap.wrap("".join(parts), width=100, break_on_hyphens=False) + [""]


def write(entries, transistors, transistor_failure, circuit) -> None:
    lines = ["# Duty-cycled supply current", ""]
    lines += paragraph(
        f"EN is high for {ON_TIME * 1e6:g} us in every {PERIOD * 1e3:g} ms period (its rise "
        f"{T_ON * 1e6:g} us into the period), with the TRIM pins at code 8 and both outputs loaded "
        "by the bench harness's next stage, whose own supply keeps the output currents out of the "
        "supply current. Every figure is a mean current drawn from VDD through its 10 Ohm.")
    lines += paragraph(
        "At each corner the model bench fits the Verilog-A model's parameters on the transistors, "
        f"and an ngspice deck runs that model in the same harness for {PERIODS} periods "
        f"({PERIODS * PERIOD * 1e3:g} ms). The step is held within {MODEL_BOUND * 1e9:g} ns from "
        f"each EN rise to {MODEL_TAIL * 1e6:g} us after its fall, so that the start-up state and "
        "the kick's charge are integrated, and the deck is run again at half that bound. The "
        "power-down and run currents are the model's own in the last period (its last "
        f"{PD_SPAN * 1e3:g} ms, and {RUN_SPAN[0] * 1e6:g} to {RUN_SPAN[1] * 1e6:g} us after the "
        "EN rise). The kick charge is the supply charge above that run current in the first "
        f"{KICK_SPAN * 1e6:g} us after the rise.")
    lines += paragraph(
        f"Runs: `make duty` (benches/duty.py). For each corner, `signoff sim {records.CONFIG} model "
        f"--corner C --samples 0` fits the model (on {records.VIEW}) and leaves model_params.json "
        f"and the corner's header in {RUN_DIR}/C; the model decks run build/model/narrowbias.osdi "
        f"in {RUN_DIR}/C/deck. The circuit is that of {circuit}.")
    lines += ["## Verilog-A model at every corner", "",
              f"| corner | conditions | average of {PERIODS} periods (nA) | first period (nA) | last period (nA) "
              "| power-down (nA) | run (uA) | kick charge (pC) | average at half the step bound (%) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for e in entries:
        m = e.model
        if m is None:
            lines.append(f"| {e.name} | {records.corner_text(e.corner)} "
                         f"| no figure: {e.failure} | | | | | | |")
            continue
        lines.append(f"| {e.name} | {records.corner_text(e.corner)} | {nano(m.average)} "
                     f"| {nano(m.first)} | {nano(m.last)} | {nano(m.powerdown)} "
                     f"| {m.run * 1e6:.4g} | {m.kick * 1e12:.4g} | {e.step_change():+.3g} |")
    lines.append("")
    defaults = {tuple(e.defaults) for e in entries if e.model is not None and e.defaults}
    for names in sorted(defaults):
        where = [e.name for e in entries if e.model is not None and tuple(e.defaults) == names]
        lines += paragraph(f"The fit at {', '.join(where)} leaves {', '.join(names)} at the "
                           "model's defaults.")
    for e in entries:
        if e.model is not None and e.model_run is not None and e.model_run.failure:
            lines += paragraph(f"At {e.name} the model run reported `{e.model_run.failure}`, and "
                               "the parameters it left were used.")

    lines += ["## Transistors at tt", ""]
    lines += paragraph(
        f"One period of the whole circuit ({records.VIEW}) starts in power-down, with the header "
        "and cells of the tt model run, through nbsim's transient. The step is held within "
        f"{nbsim.FINE_STEP * 1e9:g} ns for {nbsim.HOLD_WINDOW * 1e6:g} us from the EN rise, "
        f"within {TRAN_BOUND * 1e9:g} ns from then to {TRAN_TAIL * 1e6:g} us after the fall, and "
        "within the power-down step elsewhere. The run is repeated at half that power-down step, "
        f"and its average must not move by more than {STEP_TOLERANCE * 100:g}%. The runs are in "
        f"{RUN_DIR}/tt/period.")
    tt = next((e for e in entries if e.name == "tt" and e.model is not None), None)
    if transistors:
        lines += ["| run | power-down step (us) | average (nA) | power-down at the start, .op (nA) "
                  "| power-down, last ms (nA) | run (uA) | kick charge (pC) |",
                  "|---|---|---|---|---|---|---|"]
        for step, c in transistors:
            lines.append(f"| transistors | {step * 1e6:g} | {nano(c.average)} "
                         f"| {nano(c.powerdown_start)} | {nano(c.powerdown)} | {c.run * 1e6:.4g} "
                         f"| {c.kick * 1e12:.4g} |")
        if tt:
            m = tt.model
            lines.append(f"| Verilog-A model, last of {PERIODS} periods | {MODEL_COARSE * 1e6:g} "
                         f"| {nano(m.last)} | {nano(m.powerdown_start)} | {nano(m.powerdown)} "
                         f"| {m.run * 1e6:.4g} | {m.kick * 1e12:.4g} |")
        coarse, fine = transistors[0][1].average, transistors[-1][1].average
        text = (f"Halving the power-down step moved the transistors' average by "
                f"{100 * (fine / coarse - 1):+.3g}%.")
        if tt:
            text += (f" The model's {PERIODS}-period average at tt is "
                     f"{100 * (tt.model.average / fine - 1):+.3g}% from the transistors' period at "
                     "the halved step.")
        lines += [""] + paragraph(text)
    if transistor_failure:
        lines += paragraph(f"The transistor period gave no figure: {transistor_failure}")
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text("\n".join(lines).rstrip() + "\n")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--reuse", action="store_true",
                    help=f"take the fits already in {RUN_DIR} (no signoff sim); the decks still run")
    args = ap.parse_args(argv)
    corners = records.limits_corners()
    circuit = records.circuit_of_runs(RUN_DIR, args.reuse)
    entries = [Corner(c) for c in corners]

    # fits
    runs = records.run_all([("model", e.name, f"{RUN_DIR}/{e.name}") for e in entries], args.reuse)
    for e, r in zip(entries, runs):
        e.model_run = r

    # model decks
    try:
        declared = va_parameters()
        if not OSDI.exists():
            raise SimError(f"{shown(OSDI)} is missing (make model)")
    except SimError as exc:
        declared = None
        for e in entries:
            e.failure = str(exc)
    for e in entries:
        if declared is None:
            continue
        try:
            model_corner(e, declared, OSDI)
            if abs(e.step_change()) > 100 * STEP_TOLERANCE:
                raise SimError(f"the average moved by {e.step_change():+.3g}% at half the step bound")
        except SimError as exc:
            e.failure = str(exc) + (f" (model run: {e.model_run.failure})"
                                    if e.model_run.failure else "")
            e.model = None

    # transistors at tt
    transistors, transistor_failure = [], None
    tt = next((c for c in corners if c["name"] == "tt"), None)
    try:
        if tt is None:
            raise SimError("the limits have no corner tt")
        folder = records.ROOT / RUN_DIR / "tt" / "spec" / "model" / "tt"
        transistors = transistor_period(folder, float(tt["vdd"]))
        coarse, fine = transistors[0][1].average, transistors[-1][1].average
        if abs(fine / coarse - 1) > STEP_TOLERANCE:
            transistor_failure = (f"halving the power-down step moved the average by "
                                  f"{100 * (fine / coarse - 1):+.3g}%")
    except SimError as exc:
        transistor_failure = str(exc)

    write(entries, transistors, transistor_failure, circuit)
    print(OUT.read_text())
    failed = [e for e in entries if e.model is None]
    for e in failed:
        print(f"duty: {e.name}: {e.failure}", file=sys.stderr)
    if transistor_failure:
        print(f"duty: transistors at tt: {transistor_failure}", file=sys.stderr)
    return 1 if failed or transistor_failure else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""datasheet: doc/datasheet.md and its plots from signoff's run folders.

Two runs of the whole circuit, one on the schematic and one with the drawn blocks extracted, give the
figures (each bench's command.log, checked against spec/values.csv), signoff's verdicts (spec/table.md)
and the view simulated (each bench folder's cells.spice). The drawn blocks' own runs give their areas
and doc/results/duty.md the duty-cycled supply current. A missing input is printed as "not run", and
a garbled one stops the script with an error.

Usage, from the project root:
    python3 doc/datasheet.py [--extracted build/signoff/narrowbias] [--extracted-name TEXT]
        [--schematic build/datasheet/schematic] [--schematic-name TEXT] [--blocks build/signoff]
        [--duty doc/results/duty.md] [--out doc/datasheet.md]
"""

import argparse
import csv
import json
import math
import os
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from meas import modelfit  # noqa: E402
from meas.rawfile import RawFileError, read_raw  # noqa: E402
from records import corner_text, parse_log  # noqa: E402

CONFIG = ROOT / "signoff" / "narrowbias.toml"
TOP = ROOT / "ip" / "narrowbias.spice"
NOT_RUN = "not run"
NO_FIGURE = "no figure"
NOT_MEASURED = "not measured"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
SWEEP_HEADER = ["code", "temp_c", "iouta_a", "ioutb_a"]
LOWER_BOUND = re.compile(r"\b([a-z][a-z0-9_]*) is the run length \(a lower bound\)")
SAMPLE = re.compile(r"^(.+)_sample_(\d+)$")
COMPLIANCE_V = (0.5, 1.2)
STARTUP_CORNERS = ("tt", "ss_cold", "sf_cold")


class DatasheetError(Exception):
    """An input that exists but cannot be read as it must be."""


# Pins and blocks
PINS = {
    "VDD": ("supply", "Supply. The replica, the supply-rise detector, the latch and the EN buffers "
                      "stay on it in power-down."),
    "VSS": ("supply", "Ground."),
    "EN": ("input", "High runs the reference, low powers it down (gated rail off, VREF held at "
                    "VSS). Every rise starts a kick."),
    "TRIM0": ("input", "TC trim code, bit 0 (least significant). Static."),
    "TRIM1": ("input", "TC trim code, bit 1. Static."),
    "TRIM2": ("input", "TC trim code, bit 2. Static."),
    "TRIM3": ("input", "TC trim code, bit 3. The untrimmed (default) code is 8 (1000)."),
    "IOUTA": ("output", "Current sink of about 1 uA from a node held at 0.5 to 1.2 V."),
    "IOUTB": ("output", "Second current sink, matched to IOUTA."),
}

BLOCKS = {
    "nb_pgate": "power gate: header from VDD to the gated rail VDDI, EN input with a minimum reset "
                "(pulse stretcher)",
    "nb_ref2t": "main 2T reference: zero-VGS pfet_01v8_lvt over a 16-unit pfet_01v8 array, trim "
                "switches, the array's well follower (VW)",
    "nb_kick": "enable kick: always-on replica 2T, follower, current comparator, release latch, "
               "timers, supply-rise detector",
    "nb_vtoi": "V-to-I converter: 5T OTA, pfet_01v8 source and res_high_po string",
    "nb_mirror": "low-voltage cascoded nfet_01v8 sink mirror with two outputs and bias legs",
}


@dataclass
class Characteristic:
    label: str
    bench: str = ""
    figure: str = ""
    unit: str = ""
    rows: tuple = ()  # signoff rows that give the limit and the verdict
    scale: float = 1.0
    digits: int = 4
    kind: str = "figure"  # figure, mismatch or duty


CHARACTERISTICS = [
    Characteristic("Output current IOUTA, code 8, output at 0.8 V", "dc", "iout_a_ua", "uA",
                   ("iout_typ",)),
    Characteristic("Output current IOUTB, code 8, output at 0.8 V", "dc", "iout_b_ua", "uA"),
    Characteristic("Lowest current of both outputs, each held at 0.5, 0.8 and 1.2 V", "dc",
                   "iout_lo_ua", "uA", ("iout_lo",)),
    Characteristic("Highest current of both outputs, each held at 0.5, 0.8 and 1.2 V", "dc",
                   "iout_hi_ua", "uA", ("iout_hi",)),
    Characteristic("Chosen trim code (best TC of the 16 codes)", "trim", "best_code", "-",
                   digits=2),
    Characteristic("TC at the chosen code, box method over 0 to 70 C", "trim", "tc_best_ppm",
                   "ppm/C", ("tc_trim", "tc_trim_stretch")),
    Characteristic("Line sensitivity over 1.6 to 1.98 V at code 8, box method (it rises with the "
                   "code)", "line", "ls_pct_per_v", "%/V",
                   ("line_sens",)),
    Characteristic("Start-up from a 10 ns EN edge to within 1%", "startup", "t_settle_us", "us",
                   ("startup", "startup_stretch", "startup_mismatch")),
    Characteristic("Start-up from a 1 us supply ramp with EN high to within 1%", "ramp",
                   "t_settle_us", "us", ("ramp_startup",)),
    Characteristic("IOUTA at the end of the supply-ramp run against its final value", "ramp",
                   "ramp_final_vs_op_pct", "%", ("ramp_final",)),
    Characteristic("Start-up from EN when TRIM moved from code 8 to 3 at the stated set-up time "
                   "before EN", "trimstep", "trimstep_t_settle_us", "us", ("trimstep_startup",)),
    Characteristic("Start-up in every period of 200 us on in every 20 ms, from power-down and at "
                   "VREP's periodic state", "dutycycle", "dutycycle_t_settle_us", "us",
                   ("dutycycle_startup",)),
    Characteristic("VREP's periodic state in that duty cycle against its settled value",
                   "dutycycle", "vrep_periodic_shift_mv", "mV"),
    Characteristic("Start-up from the first EN rise 5 ms and 20 ms after a 1 us supply ramp with "
                   "EN low, the worse", "firstedge", "firstedge_t_settle_us", "us",
                   ("firstedge_startup",)),
    Characteristic("Delay after that supply ramp from which the first EN rise meets 100 us",
                   "firstedge", "firstedge_met_after_s", "s"),
    Characteristic("IOUTA 100 us after a 100 mV supply step, worse step, signed", "vstep",
                   "vstep_err_pct", "%", ("vstep",)),
    Characteristic("IOUTA 100 us after EN-low pulses of 20 ns to 5 us in run, worst pulse, signed",
                   "glitch", "glitch_err_pct", "%", ("glitch",)),
    Characteristic("Quiescent supply current, outputs excluded", "iq", "iq_ua", "uA", ("iq",)),
    Characteristic("Power-down supply current", "pd", "ipd_na", "nA", ("ipd",)),
    Characteristic("Average supply current, 200 us on in every 20 ms (model)", kind="duty"),
    Characteristic("Output current sigma/mu, untrimmed, fixed-seed mismatch", "dc", "iout_a_ua", "%",
                   ("mismatch",), scale=100.0, kind="mismatch"),
    Characteristic("Largest error of the model's settled current against the transistors, 0 to "
                   "70 C", "model", "err_pct", "%", ("model_agree",)),
]


# Configuration

def load_config(path=CONFIG) -> tuple[dict, list, list]:
    """Rows by name, corners, and the drawn blocks, from the configuration and what it includes."""
    specs, corners, drawn, seen = {}, [], [], set()

    def read(file):
        if file in seen:
            return
        seen.add(file)
        data = tomllib.loads(file.read_text())
        includes = data.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            read(ROOT / name)
        for spec in data.get("spec", []):
            specs[spec["name"]] = spec
        corners.extend(data.get("corner", []))
        drawn.extend(c["name"] for c in data.get("cell", []) if "layout" in c)

    read(Path(path))
    if not specs or not corners:
        raise DatasheetError(f"{path}: no [[spec]] rows or no corners")
    return specs, corners, drawn


def limit_text(spec: dict, scale: float = 1.0) -> str:
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min'] * scale:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max'] * scale:g}")
    text = ", ".join(parts)
    if spec.get("stretch"):
        text = "stretch: " + text
    if "samples" in spec and "statistic" not in spec:
        text += ", every mismatch sample"
    elif spec.get("corners"):
        text += f" ({', '.join(spec['corners'])})"
    return text


# Inputs of one run

def read_values(path: Path, specs: dict) -> list[dict]:
    """spec/values.csv: every line a known row with a numeric value."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing (is this a signoff run folder?)")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no rows")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(line)} fields, expected 5")
        entry = dict(zip(VALUES_HEADER, line))
        if entry["row"] not in specs:
            raise DatasheetError(f"{path}:{number}: row {entry['row']!r} is not in the configuration")
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {entry['value']!r} is not a number")
        if not math.isfinite(entry["value"]):
            raise DatasheetError(f"{path}:{number}: value {entry['value']} is not finite")
        rows.append(entry)
    return rows


def read_verdicts(path: Path, specs: dict) -> dict:
    """spec/table.md: signoff's verdict for each row it judged, by row name."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    about = {spec.get("about", name): name for name, spec in specs.items()}
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    cells = [[c.strip() for c in ln.strip().strip("|").split("|")] for ln in lines]
    if len(cells) < 2 or cells[0] != TABLE_HEADER:
        raise DatasheetError(f"{path}: header is not | {' | '.join(TABLE_HEADER)} |")
    verdicts = {}
    for line in cells[2:]:
        if len(line) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: a line has {len(line)} cells: {' | '.join(line)}")
        entry = dict(zip(TABLE_HEADER, line))
        if entry["Row"] not in about:
            raise DatasheetError(f"{path}: row {entry['Row']!r} is not in the configuration")
        status = entry["Status"]
        if status.startswith("met"):
            entry["verdict"] = "met"
        elif status.startswith("missed"):
            entry["verdict"] = "missed"
        elif status.startswith("not measured"):
            entry["verdict"] = NOT_MEASURED
        else:
            raise DatasheetError(f"{path}: unknown status {status!r}")
        verdicts[about[entry["Row"]]] = entry
    return verdicts


def read_view(folder: Path) -> dict:
    """Each cell's view (extracted or schematic), from every cells.spice of the run; they must
    agree."""
    views, first = {}, None
    for path in sorted(folder.glob("spec/*/*/cells.spice")):
        lines = path.read_text(errors="replace").splitlines()
        these = {}
        for before, line in zip([""] + lines, lines):
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                these[words[1]] = "extracted" if "extracted by magic" in before.lower() else "schematic"
        if not these:
            raise DatasheetError(f"{path}: no subcircuits")
        if first is None:
            views, first = these, path
        elif these != views:
            raise DatasheetError(f"{path} and {first} simulate the cells in different views")
    if first is None:
        raise DatasheetError(f"{folder}: no cells.spice in any bench folder, so its view is unknown")
    return views


def view_text(views: dict) -> str:
    extracted = sorted(c for c, v in views.items() if v == "extracted")
    schematic = sorted(c for c, v in views.items() if v == "schematic")
    if not extracted:
        return "every block as its schematic"
    return (f"{words(extracted)} extracted from their layouts (Magic), {words(schematic)} as "
            "schematics") if schematic else f"{words(extracted)} extracted from their layouts (Magic)"


def words(items) -> str:
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


@dataclass
class Value:
    value: float
    lower_bound: bool = False


class Run:
    def __init__(self, folder, name, label, specs, corners=()):
        self.folder = Path(folder)
        self.order = [c["name"] for c in corners]
        if not self.folder.is_dir():
            raise DatasheetError(f"{self.folder}: no such run folder")
        self.name, self.label, self.specs = name, label, specs
        self.values = read_values(self.folder / "spec" / "values.csv", specs)
        self.verdicts = read_verdicts(self.folder / "spec" / "table.md", specs)
        self.views = read_view(self.folder)
        self.logs = {}
        self.check_values()

    def folders(self, bench: str) -> tuple[list, dict]:
        """Nominal corner folders, and sample folders by corner, that the run holds for a bench."""
        nominal, samples = [], {}
        for path in sorted((self.folder / "spec" / bench).glob("*")):
            if not path.is_dir():
                continue
            m = SAMPLE.match(path.name)
            if m:
                samples.setdefault(m.group(1), []).append(path.name)
            else:
                nominal.append(path.name)
        rank = {c: i for i, c in enumerate(self.order)}
        nominal.sort(key=lambda c: (rank.get(c, len(rank)), c))
        samples = {c: sorted(f, key=lambda n: int(SAMPLE.match(n).group(2)))
                   for c, f in sorted(samples.items(), key=lambda i: (rank.get(i[0], len(rank)), i[0]))}
        return nominal, samples

    def log(self, bench: str, folder: str):
        key = (bench, folder)
        if key not in self.logs:
            path = self.folder / "spec" / bench / folder / "command.log"
            if not path.parent.is_dir():
                self.logs[key] = None
            elif not path.is_file():
                self.logs[key] = ({}, [])
            else:
                self.logs[key] = parse_log(path.read_text(errors="replace"))
        return self.logs[key]

    def figure(self, bench: str, folder: str, name: str):
        """A Value, or NOT_RUN (no folder) or NO_FIGURE (the bench printed none)."""
        log = self.log(bench, folder)
        if log is None:
            return NOT_RUN
        figures, notes = log
        if name not in figures:
            return NO_FIGURE
        bound = any(m.group(1) == name for n in notes for m in [LOWER_BOUND.search(n)] if m)
        return Value(figures[name], bound)

    def check_values(self):
        """Every corner and sample value of values.csv against the bench's own log."""
        for entry in self.values:
            bench, name = self.specs[entry["row"]]["figure"].split(".", 1)
            where = entry["where"]
            if "," in where:
                continue
            folder = folder_of(where)
            got = self.figure(bench, folder, name)
            if not isinstance(got, Value):
                raise DatasheetError(f"{self.folder}: values.csv has {entry['row']} at {where}, but "
                                     f"spec/{bench}/{folder}/command.log has {got}")
            if not math.isclose(got.value, entry["value"], rel_tol=1e-6, abs_tol=1e-12):
                raise DatasheetError(f"{self.folder}: values.csv has {entry['row']} = "
                                     f"{entry['value']} at {where}, its log {got.value}")


def shown_path(path: Path) -> str:
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


# Statistics

def three_sigma(samples) -> float:
    """Three times the sample standard deviation (n - 1), as signoff's sigma/mean row uses."""
    values = np.asarray(list(samples), dtype=float)
    if values.size < 2:
        raise DatasheetError(f"3 sigma needs two samples or more, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise DatasheetError("3 sigma of samples that are not all finite")
    return 3.0 * float(np.std(values, ddof=1))


def extremes(by_corner: dict) -> tuple:
    """(corner, value) of the least and of the greatest value; the first corner wins a tie."""
    if not by_corner:
        raise DatasheetError("least and greatest of no corners")
    items = list(by_corner.items())
    least = min(items, key=lambda item: item[1])
    greatest = max(items, key=lambda item: item[1])
    return least, greatest


# Cells of the table

def number(x: float, digits: int = 4) -> str:
    return f"{x:.{digits}g}"


def shown(value: Value, unit: str, scale: float = 1.0, digits: int = 4, with_unit=False) -> str:
    x = value.value * scale
    text = number(x, digits)
    if with_unit and unit not in ("", "-"):
        text += f" {unit}"
    if unit == "us" and x >= 1e4:
        text += f" ({x / 1e6:.3g} s)" if x >= 1e6 else f" ({x / 1e3:.3g} ms)"
    return "> " + text if value.lower_bound else text


def figure_cells(run: Run, item: Characteristic) -> list[str]:
    """Typical, least, greatest and 3 sigma over mismatch of one figure in one run."""
    nominal, samples = run.folders(item.bench)
    if not nominal and not samples:
        return [NOT_RUN] * 4
    at = {c: run.figure(item.bench, c, item.figure) for c in nominal}
    typical = at.get("tt", f"{NOT_RUN} at tt")
    if isinstance(typical, Value):
        typical = shown(typical, item.unit, item.scale, item.digits)
    found = {c: v for c, v in at.items() if isinstance(v, Value)}
    if found:
        (low_corner, _), (high_corner, _) = extremes({c: v.value for c, v in found.items()})
        least = f"{shown(found[low_corner], item.unit, item.scale, item.digits)} ({low_corner})"
        greatest = f"{shown(found[high_corner], item.unit, item.scale, item.digits)} ({high_corner})"
    else:
        least = greatest = NO_FIGURE if nominal else NOT_RUN
    missing = [c for c, v in at.items() if not isinstance(v, Value)]
    if found and missing:
        greatest += f", {NO_FIGURE} at {', '.join(missing)}"
    return [typical, least, greatest, sigma_cell(run, item, samples)]


def sigma_cell(run: Run, item: Characteristic, samples: dict) -> str:
    if not samples:
        return "no mismatch run"
    parts = []
    for corner, folders in samples.items():
        got = [run.figure(item.bench, f, item.figure) for f in folders]
        values = [g.value * item.scale for g in got if isinstance(g, Value)]
        if len(values) < 2:
            parts.append(f"{NO_FIGURE} ({corner}, {len(values)} of {len(folders)} samples)")
            continue
        text = (f"{number(float(np.mean(values)), item.digits)} +- "
                f"{number(three_sigma(values), 2)} ({corner}, {len(values)} samples")
        if len(values) < len(folders):
            text += f", {len(folders) - len(values)} without a figure"
        if any(g.lower_bound for g in got if isinstance(g, Value)):
            text += ", some lower bounds"
        parts.append(text + ")")
    return "; ".join(parts)


def mismatch_cells(run: Run, item: Characteristic) -> list[str]:
    """sigma/mu from values.csv's statistic row, checked against the samples' own logs."""
    entries = [e for e in run.values if e["row"] == item.rows[0]]
    if not entries:
        return [NOT_RUN, NOT_RUN, NOT_RUN, "no mismatch run"]
    cells = {}
    for entry in entries:
        corner = entry["where"].split(",")[0].strip()
        _, samples = run.folders(item.bench)
        got = [run.figure(item.bench, f, item.figure) for f in samples.get(corner, [])]
        values = [g.value for g in got if isinstance(g, Value)]
        if len(values) < 2:
            raise DatasheetError(f"{run.folder}: values.csv has {entry['row']} at {corner}, but "
                                 f"{len(values)} samples of {item.bench} have {item.figure}")
        ratio = float(np.std(values, ddof=1) / np.mean(values))
        if not math.isclose(ratio, entry["value"], rel_tol=1e-6):
            raise DatasheetError(f"{run.folder}: values.csv has {entry['row']} = {entry['value']}, "
                                 f"its {len(values)} samples give {ratio}")
        cells[corner] = entry["value"] * item.scale
    typical = number(cells["tt"], item.digits) if "tt" in cells else NOT_RUN
    (low_corner, low), (high_corner, high) = extremes(cells)
    spread = "; ".join(f"3 sigma/mu {number(3 * x, 3)} % ({c})" for c, x in cells.items())
    return [typical, f"{number(low, item.digits)} ({low_corner})",
            f"{number(high, item.digits)} ({high_corner})", spread]


def verdict_text(run: Run, item: Characteristic) -> str:
    """met or missed, in signoff's own word from the run's table.md, with the limit of a miss."""
    said = []
    for name in item.rows:
        spec, entry = run.specs[name], run.verdicts.get(name)
        tag = ("stretch " if spec.get("stretch")
               else "mismatch " if "samples" in spec and "statistic" not in spec else "")
        if entry is None or run.folders(item.bench) == ([], {}):
            said.append((tag, NOT_RUN))
        elif entry["verdict"] == NOT_MEASURED:
            failed = failed_folders(run, item.bench, item.figure, "samples" in spec)
            said.append((tag, f"{NOT_MEASURED} ({NO_FIGURE} {failed})" if failed else NOT_MEASURED))
        elif entry["verdict"] == "met":
            said.append((tag, "met"))
        else:
            worst = run.figure(item.bench, folder_of(entry["Where"]), item.figure)
            if not isinstance(worst, Value):
                try:
                    worst = Value(float(entry["Worst"]))
                except ValueError:
                    raise DatasheetError(f"{run.folder}: table.md gives {name} a worst figure of "
                                         f"{entry['Worst']!r}")
            worst = shown(worst, item.unit, item.scale, with_unit=True)
            said.append((tag, f"missed at {entry['Where']} ({worst}, limit "
                              f"{limit_text(spec, item.scale).removeprefix('stretch: ')})"))
    if len(said) == 1:
        return said[0][1] if said[0][1] == NOT_RUN else said[0][0] + said[0][1]
    if len({status for _, status in said}) == 1:
        return said[0][1]
    return ", ".join(tag + status for tag, status in said)


def failed_folders(run: Run, bench: str, name: str, samples: bool) -> str:
    """Where a bench ran but printed no figure: its corners, or a count of its samples."""
    nominal, by_corner = run.folders(bench)
    if not samples:
        failed = [c for c in nominal if run.figure(bench, c, name) == NO_FIGURE]
        return f"at {words(failed)}" if failed else ""
    folders = [f for fs in by_corner.values() for f in fs]
    failed = [f for f in folders if run.figure(bench, f, name) == NO_FIGURE]
    return f"in {len(failed)} of {len(folders)} samples" if failed else ""


def failures(run: Run, benches) -> list[str]:
    """Each bench folder of a run whose bench failed, with the bench's own first word on it."""
    lines = []
    for bench in benches:
        nominal, by_corner = run.folders(bench)
        for group in [[c] for c in nominal] + list(by_corner.values()):
            said = []
            for folder in group:
                figures, notes = run.log(bench, folder)
                why = next((n for n in notes if "failed" in n or n.startswith("Traceback")), None)
                if why or not figures:
                    said.append((folder, why or "no figures and no failure line in command.log"))
            if not said:
                continue
            if len(group) == 1:
                lines.append(f"Run {run.label}, {bench} at {said[0][0]}: {said[0][1]}")
            else:
                corner = SAMPLE.match(group[0]).group(1)
                lines.append(f"Run {run.label}, {bench} at {corner}: {len(said)} of {len(group)} "
                             f"mismatch samples failed, the first ({said[0][0]}): {said[0][1]}")
    return lines


def folder_of(where: str) -> str:
    """The bench folder of a values.csv or table.md place: tt, or tt sample 3 (tt_sample_3)."""
    corner, _, sample = where.partition(" sample ")
    return f"{corner}_sample_{sample}" if sample else corner


# Duty-cycled supply current and the drawn blocks' areas

@dataclass
class Duty:
    path: Path
    view: str
    unit: str
    model: dict = field(default_factory=dict)  # corner -> the model's average supply current
    transistors: float | None = None  # the transistors' average at tt


def markdown_tables(text: str) -> list[list[list[str]]]:
    tables, current = [], []
    for line in text.splitlines() + [""]:
        if line.strip().startswith("|"):
            current.append([c.strip() for c in line.strip().strip("|").split("|")])
        elif current:
            tables.append(current)
            current = []
    return tables


def first_number(cell: str):
    m = re.search(r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?", cell)
    return float(m.group(0)) if m else None


def column(header: list, start: str):
    return next((i for i, c in enumerate(header) if c.lower().startswith(start)), None)


def read_duty(path: Path):
    """The record of `make duty`, or None if there is none. Its model table has a corner column and
    an average column (the first whose header begins with "average", unit in parentheses); its
    transistor table has a run column whose rows named "transistors" give the average at tt (the
    last such row, at the finest step)."""
    if not path.is_file():
        return None
    text = path.read_text()
    duty = None
    for table in markdown_tables(text):
        header = table[0]
        average = column(header, "average")
        if average is None or len(table) < 3:
            continue
        for line in table[2:]:
            if len(line) != len(header):
                raise DatasheetError(f"{path}: a table line has {len(line)} cells, not {len(header)}")
        corner, run = column(header, "corner"), column(header, "run")
        unit = re.search(r"\(([^)]+)\)", header[average])
        if corner is not None and duty is None:
            duty = Duty(path, "extracted" if "extracted" in text.lower() else "schematic",
                        unit.group(1) if unit else "")
            for line in table[2:]:
                value = first_number(line[average])
                if value is None:
                    raise DatasheetError(f"{path}: no average at {line[corner]}: {line[average]!r}")
                duty.model[line[corner]] = value
        elif run is not None and duty is not None:
            rows = [ln for ln in table[2:] if ln[run].lower().startswith("transistors")]
            if rows:
                duty.transistors = first_number(rows[-1][average])
                if unit is None or unit.group(1) != duty.unit:
                    raise DatasheetError(f"{path}: the transistors' average is not in {duty.unit}")
    if duty is None:
        raise DatasheetError(f"{path}: no table with a corner column and an average column")
    return duty


def duty_cells(duty, side_view: str) -> list[str]:
    if duty is None:
        return [NOT_RUN] * 4
    if duty.view != side_view:
        return [f"{NOT_RUN} (fitted on the {duty.view} core)"] * 3 + ["no mismatch run"]
    (low_corner, low), (high_corner, high) = extremes(duty.model)
    typical = number(duty.model["tt"]) if "tt" in duty.model else f"{NOT_RUN} at tt"
    return [typical, f"{number(low)} ({low_corner})", f"{number(high)} ({high_corner})",
            "no mismatch run"]


def read_block(folder: Path, block: str):
    """(area in um2, verdict) from a drawn block's own signoff run, or None if it has none."""
    path = folder / block / "report.json"
    if not path.is_file():
        return None
    try:
        report = json.loads(path.read_text())
        area = float(report["figures"][f"{block}.area_um2"])
        verdict = str(report["verdict"])
    except (ValueError, KeyError, TypeError) as exc:
        raise DatasheetError(f"{path}: no {block}.area_um2 or verdict ({exc})")
    return area, verdict


# Plots

def plot_setup():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(fig, path: Path):
    fig.tight_layout()
    fig.savefig(path, dpi=110, metadata={"Software": None})
    fig.clear()


def read_sweep(path: Path) -> dict:
    """trim_sweep.csv: code -> (temperatures, IOUTA in A), 16 codes."""
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != SWEEP_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(SWEEP_HEADER)}")
    sweep = {}
    for number_, line in enumerate(lines[1:], start=2):
        try:
            code, temp, current, _ = int(line[0]), float(line[1]), float(line[2]), float(line[3])
        except (ValueError, IndexError):
            raise DatasheetError(f"{path}:{number_}: not code,temp_c,iouta_a,ioutb_a: {line}")
        sweep.setdefault(code, ([], []))
        sweep[code][0].append(temp)
        sweep[code][1].append(current)
    if sorted(sweep) != list(range(16)):
        raise DatasheetError(f"{path}: codes {sorted(sweep)}, expected 0 to 15")
    return {c: (np.array(t), np.array(i)) for c, (t, i) in sweep.items()}


def plot_trim(run: Run, path: Path):
    sweep_file = run.folder / "spec" / "trim" / "tt" / "trim_sweep.csv"
    if not sweep_file.is_file():
        return None
    sweep = read_sweep(sweep_file)
    best = run.figure("trim", "tt", "best_code")
    plt = plot_setup()
    fig, axes = plt.subplots(figsize=(6.0, 3.6))
    colors = plt.get_cmap("viridis")
    for code, (temps, currents) in sweep.items():
        chosen = isinstance(best, Value) and code == int(best.value)
        axes.plot(temps, currents * 1e6, color="crimson" if chosen else colors(code / 15),
                  lw=2.0 if chosen else 0.9, zorder=3 if chosen else 2,
                  label=f"code {code} (chosen)" if chosen else None)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("IOUTA (uA)")
    scale = plt.cm.ScalarMappable(cmap=colors, norm=plt.Normalize(0, 15))
    fig.colorbar(scale, ax=axes, label="trim code", ticks=[0, 4, 8, 12, 15])
    if isinstance(best, Value):
        axes.legend(loc="best")
    save(fig, path)
    plt.close(fig)
    return f"`spec/trim/tt/trim_sweep.csv` of run {run.label}"


def transient(run: Run, bench: str, corner: str):
    """The last transient raw file of a bench at a corner (the longest run), or None."""
    folder = run.folder / "spec" / bench / corner
    files = sorted(folder.glob("*_tran*.raw"), key=lambda p: int(p.name.split("_")[0]))
    return files[-1] if files else None


def plot_startup(run: Run, path: Path):
    nominal, _ = run.folders("startup")
    # a corner whose bench failed has no edge time, and is left out
    corners = [c for c in STARTUP_CORNERS if c in nominal and transient(run, "startup", c)
               and isinstance(run.figure("startup", c, "t_en_edge_us"), Value)]
    if not corners:
        return None
    plt = plot_setup()
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.0), sharex=True,
                                      gridspec_kw={"height_ratios": [3, 1]})
    for corner in corners:
        edge = run.figure("startup", corner, "t_en_edge_us")
        raw = transient(run, "startup", corner)
        try:
            plot = read_raw(raw)[0]
            time = (plot.scale - edge.value * 1e-6) * 1e6
            current, enable = plot["i(vma)"] * 1e6, plot["v(en)"]
        except (RawFileError, KeyError) as exc:
            raise DatasheetError(f"{raw}: {exc}")
        keep = time >= -5
        line, = top.plot(time[keep], current[keep], lw=1.0, label=corner)
        bottom.plot(time[keep], enable[keep], lw=1.0, color=line.get_color())
        settle = run.figure("startup", corner, "t_settle_us")
        if isinstance(settle, Value):
            top.axvline(settle.value, color=line.get_color(), ls=":", lw=0.8)
    top.set_ylabel("IOUTA (uA)")
    top.legend(loc="lower right", title="dotted: within 1%")
    bottom.set_ylabel("EN (V)")
    bottom.set_xlabel("time from the EN rise (us)")
    save(fig, path)
    plt.close(fig)
    return corners


def sweep_raw(run: Run, corner: str):
    """dc's sweep of both outputs over the bench source (DC transfer, scale v(v-sweep)), or None."""
    for raw in sorted((run.folder / "spec" / "dc" / corner).glob("*_op2_*.raw")):
        try:
            plots = read_raw(raw)
        except RawFileError as exc:
            raise DatasheetError(str(exc))
        for plot in plots:
            if plot.names[0] == "v(v-sweep)" and "i(vma)" in plot.names:
                return plot
    return None


def plot_vout(run: Run, path: Path):
    nominal, _ = run.folders("dc")
    sweeps = {c: p for c in nominal for p in [sweep_raw(run, c)] if p is not None}
    if not sweeps:
        return None
    plt = plot_setup()
    fig, axes = plt.subplots(figsize=(6.0, 3.6))
    axes.axvspan(*COMPLIANCE_V, color="0.9", zorder=0, label="0.5 to 1.2 V")
    for corner, plot in sweeps.items():
        line, = axes.plot(plot.scale, plot["i(vma)"] * 1e6, lw=1.0, label=corner)
        axes.plot(plot.scale, plot["i(vmb)"] * 1e6, lw=1.0, ls="--", color=line.get_color())
    axes.set_xlabel("output voltage (V)")
    axes.set_ylabel("output current (uA)")
    axes.legend(loc="lower right", title="IOUTA solid, IOUTB dashed")
    save(fig, path)
    plt.close(fig)
    return list(sweeps)


# The document

def table(header, lines) -> list[str]:
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return out + ["| " + " | ".join(str(c) for c in line) + " |" for line in lines]


def port_contract() -> tuple[list, str]:
    """Pins from the .subckt line of ip/narrowbias.spice, and its port contract comment."""
    text = TOP.read_text()
    subckt = next((ln.split() for ln in text.splitlines() if ln.lower().startswith(".subckt")), None)
    if not subckt or subckt[1] != "narrowbias":
        raise DatasheetError(f"{TOP}: no .subckt narrowbias")
    pins = subckt[2:]
    if set(pins) != set(PINS):
        raise DatasheetError(f"{TOP}: pins {pins} differ from the datasheet's {list(PINS)}")
    contract, inside = [], False
    for line in text.splitlines():
        if line.startswith("* Port contract:"):
            inside = True
            line = line.replace("Port contract:", "", 1)
        elif not line.startswith("*"):
            inside = False
        if inside:
            contract.append(line.lstrip("* ").strip())
    if not contract:
        raise DatasheetError(f"{TOP}: no port contract comment")
    return pins, " ".join(contract)


def setup_time_s(contract: str, runs) -> float:
    m = re.search(r"TRIM steady for (\d+(?:\.\d+)?) s before EN", contract)
    if not m:
        raise DatasheetError(f"{TOP}: the port contract states no TRIM set-up time")
    seconds = float(m.group(1))
    for run in runs:
        for corner in run.folders("trimstep")[0]:
            used = run.figure("trimstep", corner, "t_su_us")
            if isinstance(used, Value) and not math.isclose(used.value * 1e-6, seconds):
                raise DatasheetError(f"{run.folder}: trimstep at {corner} used {used.value} us of "
                                     f"set-up, the port contract states {seconds:g} s")
    return seconds


def powerup_hold(run: Run) -> str:
    """The kick's hold after the supply ramp ends, over the powerup bench's samples and ramps."""
    nominal, samples = run.folders("powerup")
    folders = {c: [c] for c in nominal}
    for corner, names in samples.items():
        folders.setdefault(corner, []).extend(names)
    parts = []
    for corner, names in folders.items():
        holds = [v.value for f in names for k in ("ramp_hold_1ms_us", "ramp_hold_10ms_us")
                 for v in [run.figure("powerup", f, k)] if isinstance(v, Value)]
        if holds:
            parts.append(f"{min(holds) / 1e3:.2f} to {max(holds) / 1e3:.2f} ms at {corner}")
    if not parts:
        return ""
    return (f"In the powerup bench of run {run.label} ({view_word(run)}; ramps of 1 and 10 ms, "
            f"every mismatch sample) the kick held for {words(parts)} after the supply stopped "
            "rising.")


def first_edge(run: Run) -> str:
    """How long after a power-up the first EN rise meets the start-up row, corner by corner."""
    nominal, _ = run.folders("firstedge")
    parts = []
    for corner in nominal:
        after = run.figure("firstedge", corner, "firstedge_met_after_s")
        if isinstance(after, Value):
            text = f"{after.value * 1e3:g} ms" if after.value < 1 else f"{after.value:g} s"
            parts.append(f"{'more than ' if after.lower_bound else ''}{text} at {corner}")
    if not parts:
        return ""
    return ("After a power-up with EN low, the first EN rise meets the start-up time only once the "
            "replica has settled, since the kick copies VREP and the supply-rise detector leaves "
            f"VREP high. In the firstedge bench of run {run.label} ({view_word(run)}; 1 us ramp, "
            f"code 8) the first rise met 100 us from {words(parts)} after the ramp.")


def model_fits(run: Run) -> str:
    """Where the model bench left its fitted parameters (model_params.json) in a run."""
    nominal, _ = run.folders("model")
    fitted = []
    for corner in nominal:
        path = run.folder / "spec" / "model" / corner / "model_params.json"
        if path.is_file():
            try:
                json.loads(path.read_text())
            except ValueError as exc:
                raise DatasheetError(f"{path}: {exc}")
            fitted.append(corner)
    if not nominal:
        return ""
    unfitted = [c for c in nominal if c not in fitted]
    text = (f"In run {run.label} the model bench fitted the model's parameters (model_params.json) "
            f"at {words(fitted)}" if fitted else f"In run {run.label} the model bench left no "
            "model_params.json")
    return text + (f", and left none at {words(unfitted)}." if fitted and unfitted else ".")


# Fitted parameters shown in the model's table: (name, unit, scale, digits)
MODEL_PARAMS = (("vref_nom", "mV", 1e3, 5), ("vref_tc1", "uV/K", 1e6, 4), ("slope_n", "-", 1, 4),
                ("res_nom", "kOhm", 1e-3, 5), ("res_tc1", "ppm/K", 1e6, 4),
                ("ratio_a_nom", "-", 1, 5), ("vos_nom", "mV", 1e3, 3), ("iq_ratio", "A/A", 1, 4),
                ("ipd_nom", "nA", 1e9, 3), ("t_delay", "us", 1e6, 3), ("tau_start", "us", 1e6, 3),
                ("q_kick", "pC", 1e12, 4))


def read_fits(run: Run) -> dict:
    """{corner: parameters} of the model bench's model_params.json in a run."""
    nominal, _ = run.folders("model")
    fits = {}
    for corner in nominal:
        path = run.folder / "spec" / "model" / corner / "model_params.json"
        if not path.is_file():
            continue
        try:
            params = json.loads(path.read_text())["params"]
            missing = [n for n, *_ in MODEL_PARAMS if n not in params]
        except (ValueError, KeyError, TypeError) as exc:
            raise DatasheetError(f"{path}: {exc}")
        if missing:
            raise DatasheetError(f"{path}: no {', '.join(missing)}")
        fits[corner] = params
    return fits


def model_section(run: Run, corners: list) -> list[str]:
    fits = read_fits(run)
    if not fits:
        return [f"The model's fitted parameters: {NOT_RUN} (run {run.label} has no "
                "model_params.json).", ""]
    names = [c["name"] for c in corners if c["name"] in fits]
    temps = {c["name"]: float(c["temp"]) for c in corners}
    md = ["## Behavioural model", "",
          "`model/narrowbias.va` (OpenVAF, `make model`) has the top level's pins. Its settled "
          "output is I = ratio (VREF + vos) / R(T), with VREF the 2T's equation (Lefebvre and Bol, "
          "Section III): a cubic in temperature at the default code, less n UT ln(units / 9) for "
          "the code's width, plus a line term; R(T) is res_high_po's quadratic, and the ratio "
          "carries Mc and the mirror. In power-down it draws ipd(T), in run ipd(T) plus iq_ratio "
          "times output A, and at each EN rise the output follows a first-order state after a "
          "delay while the kick draws q_kick. The model bench fits every parameter in the run "
          "from block simulations at the corner: the 2T behind the header at codes 0, 8 and 15, "
          "the converter and mirror with VREF from a bench source, a bench copy of the resistor "
          "string, the whole circuit in power-down, and the start-up through the kick (at 0 C). "
          f"The table gives the fits of run {run.label} ({view_word(run)}).", ""]
    header = ["Parameter", "Unit"] + names
    lines = []
    for name, unit, scale, digits in MODEL_PARAMS:
        lines.append([name, unit] + [number(fits[c][name] * scale, digits) for c in names])
    lines.append(["power-down current at the corner's temperature", "nA"]
                 + [number(modelfit.ipd_at(fits[c], temps[c]) * 1e9, 3) for c in names])
    for figure, text in (("err_pct", "largest error of the settled current, %"),
                         ("err_default_pct", "error at code 8, %"),
                         ("chosen_code", "transistors' chosen code"),
                         ("err_chosen_pct", "error at the chosen code, %"),
                         ("best_code", "model's best-TC code"),
                         ("tc_best_ppm", "model's TC there, ppm/C"),
                         ("tc_best_transistors_ppm", "transistors' TC at that code, ppm/C"),
                         ("codes_run", "codes run on the transistors")):
        row = []
        for c in names:
            v = run.figure("model", c, figure)
            row.append(number(v.value, 4) if isinstance(v, Value) else NO_FIGURE)
        lines.append([text, ""] + row)
    md += table(header, lines)
    md += ["", "The error is the largest of both outputs over 0 to 70 C at every code run on "
           "the transistors (code 8, the model's best code and the codes beside it, until the "
           "transistors' own best lies between two codes run), against the whole circuit's .dc "
           "temp sweep in the same run. The "
           "power-down current at each corner is the fit's, from .op runs of the whole circuit in "
           "power-down at five temperatures; the locked row judges it at ff_hot only.", ""]
    return md


def faults_section(run: Run, blocks_folder: Path, drawn) -> list[str]:
    """The planted faults and what caught each, from the runs' report.json."""
    md = ["## Planted faults", "",
          "Each planted fault is a patch in `tests/faults/` that signoff applies to a copy of the "
          "project; a fault counts as caught when a check that passes without it fails with it.", ""]
    lines = []
    for folder in [run.folder] + [blocks_folder / b for b in drawn]:
        report = folder / "report.json"
        if not report.is_file():
            lines.append([shown_path(folder), NOT_RUN, "no report.json"])
            continue
        try:
            faults = json.loads(report.read_text())["checks"].get("faults", {})
        except (ValueError, KeyError) as exc:
            raise DatasheetError(f"{report}: {exc}")
        for item in faults.get("items", []):
            lines.append([item.get("name", "?"), item.get("status", "?"),
                          str(item.get("text", "")).replace("|", "/")])
    md += table(["Fault", "Status", "signoff's finding"], lines)
    md.append("")
    return md


def view_word(run: Run) -> str:
    return "extracted core" if "extracted" in run.views.values() else "schematic"


def chosen_codes(run: Run) -> str:
    nominal, _ = run.folders("trim")
    codes = [f"{int(v.value)} at {c}" for c in nominal
             for v in [run.figure("trim", c, "best_code")] if isinstance(v, Value)]
    return f"{words(codes)} (run {run.label}, {view_word(run)})" if codes else ""


def write(args, argv) -> tuple[list, list]:
    specs, corners, drawn = load_config()
    extracted = Run(args.extracted, args.extracted_name, "E", specs, corners)
    schematic = Run(args.schematic, args.schematic_name, "S", specs, corners)
    if "extracted" in schematic.views.values():
        raise DatasheetError(f"{schematic.folder}: the schematic run simulates "
                             f"{view_text(schematic.views)}")
    flat = [c for c in drawn if extracted.views.get(c) != "extracted"]
    if flat:
        raise DatasheetError(f"{extracted.folder}: the extracted run simulates {words(flat)} "
                             "as schematics")
    duty = read_duty(Path(args.duty))
    blocks = {b: read_block(Path(args.blocks), b) for b in drawn}
    pins, contract = port_contract()
    setup = setup_time_s(contract, (extracted, schematic))
    slow = re.search(r"and for (\d+(?:\.\d+)?) s at the slow skew", contract)
    slow_setup = float(slow.group(1)) if slow else None
    out = Path(args.out)
    missing = []

    # characteristics table
    lines = []
    for item in CHARACTERISTICS:
        limits = "; ".join(limit_text(specs[r], item.scale) for r in item.rows) or "none"
        unit = item.unit
        if item.kind == "duty":
            left, right = duty_cells(duty, "schematic"), duty_cells(duty, "extracted")
            unit = duty.unit if duty else "-"
            status = "no limit"
            if duty is None:
                missing.append(f"duty-cycled supply current ({shown_path(Path(args.duty))})")
        else:
            cells = mismatch_cells if item.kind == "mismatch" else figure_cells
            left, right = cells(schematic, item), cells(extracted, item)
            said = [f"S: {verdict_text(schematic, item)}.", f"E: {verdict_text(extracted, item)}."]
            status = " ".join(said) if item.rows else "no limit"
            for run, cells_ in ((schematic, left), (extracted, right)):
                if cells_[1] == NOT_RUN:
                    what = "mismatch samples of " if item.kind == "mismatch" else ""
                    missing.append(f"{what}{item.bench} ({item.figure}) in run {run.label}")
        lines.append([item.label, unit, limits, *left, *right, status])
    for block in drawn:
        got = blocks[block]
        if got is None:
            missing.append(f"{block}'s own signoff run ({shown_path(Path(args.blocks) / block)})")
            area = [NOT_RUN] * 4
        else:
            area = [number(got[0], 5), number(got[0], 5), number(got[0], 5), "no mismatch run"]
        source = (f"{shown_path(Path(args.blocks) / block)}, SIGNOFF {got[1]}" if got
                  else f"{NOT_RUN}: no report.json in {shown_path(Path(args.blocks) / block)}")
        lines.append([f"Area of {block} as drawn ({source})", "um2", "none", "no layout", "no layout",
                      "no layout", "no layout", *area, "no limit"])

    # plots
    made = []
    plots = {}
    for key, maker in (("trim", plot_trim), ("startup", plot_startup), ("vout", plot_vout)):
        target = out.parent / f"datasheet_{key}.png"
        for run in (extracted, schematic):
            got = maker(run, target)
            if got:
                plots[key] = (run, got, target.name)
                made.append(target)
                break
        else:
            missing.append(f"the {key} plot's input in both runs")

    # text
    command = "python3 doc/datasheet.py " + " ".join(shlex.quote(a) for a in argv)
    vdd = sorted(c["vdd"] for c in corners)
    temp = sorted(c["temp"] for c in corners)
    md = ["# NarrowBias datasheet", "",
          f"Generated by `{command.strip()}` from the run folders named under Electrical "
          "characteristics. Edit the script, not this file.", "",
          "NarrowBias is a 1 uA, two-output, temperature-flat current reference hard block for a "
          "duty-cycled wearable ECG chip on SKY130, built from 1.8 V devices. A 2T subthreshold "
          "voltage reference (a zero-VGS pfet_01v8_lvt over a 16-unit pfet_01v8 diode array, whose "
          "width is the 4-bit TC trim on the TRIM pins) sets VREF. A five-transistor OTA and a "
          "pfet_01v8 source force VREF across a res_high_po resistor, and a low-voltage cascoded "
          "nfet_01v8 mirror sinks the resulting current at two outputs. On its own a 2T settles in "
          "milliseconds to seconds, which a duty-cycled chip cannot wait for, so an enable kick "
          "takes the block from EN to a settled current within microseconds. An always-on replica "
          "of the 2T keeps its node VREP settled through power-down, and at every EN rise a "
          "follower drives VREF to VREP while a start current runs the loop. A current comparator, "
          "a loop-current check and a minimum time then release an analog latch, and the follower "
          "auto-zeroes and lets go. The main array's n-well sits on VW, a follower of VREF, so "
          "that the array's drain and well junctions load VW instead of the 2T's node; the off "
          "trim groups' gates sit on VW too. EN passes through a pulse stretcher, so that an "
          "EN-low pulse either leaves the block alone or resets it whole.", "",
          "NarrowBias has no synthesised logic. The kick's latch, timers and gates are "
          "transistor-level circuits in nb_kick and the trim is on pins, so no OpenROAD flow "
          "applies.", ""]
    md += table(["Block", "Contains", "Layout"],
                [[b, BLOCKS.get(b, ""), f"drawn (layout/{b}.py)" if b in drawn else "schematic only"]
                 for b in BLOCKS])
    md += ["", "## Pins", "", "`narrowbias` (ip/narrowbias.spice): " + " ".join(pins) + ".", ""]
    md += table(["Pin", "Direction", "Description"], [[p, *PINS[p]] for p in pins])
    md += ["", "## Operating conditions", ""]
    md += table(["Condition", "Range"], [
        ["Supply VDD", f"{vdd[0]:g} to {vdd[-1]:g} V"],
        ["Temperature", f"{temp[0]:g} to {temp[-1]:g} C"],
        ["Output voltage (IOUTA, IOUTB)", f"{COMPLIANCE_V[0]:g} to {COMPLIANCE_V[1]:g} V"],
        ["EN and TRIM levels", "1.8 V CMOS"],
        ["TRIM set-up time before EN rises", f"{setup:g} s" + (
            f" ({slow_setup:g} s at the slow skew)" if slow_setup else "")],
    ])
    md += ["", "Port contract, as ip/narrowbias.spice states it: " + contract, ""]
    hold = powerup_hold(extracted) or powerup_hold(schematic)
    if hold:
        md += [hold, ""]
    md += ["## Use", "",
           "Connect each output to the node it biases, typically the tail of an nfet input pair held "
           "between 0.5 and 1.2 V. Set TRIM3..TRIM0 to the part's code, or leave the default code 8, "
           f"at least {setup:g} s before EN rises (longer at the slow skew, as the port contract "
           "states), and keep it static. Raise EN to run and lower it "
           "to power down. Every EN rise starts a kick, so EN may be pulsed as the duty cycle needs, "
           "and the current is within 1% of its final value after the start-up time in the table "
           "below, except at the first rise soon after a power-up (see below). The trim corrects the TC, and the magnitude moves with the code. The "
           "untrimmed magnitude is reported as it is, not trimmed.", "",
           "After a supply ramp with EN high, the kick holds until the supply-rise detector lets go "
           "and the current then approaches its final value with the replica's own time constant, "
           "which is seconds at the cold corners (the supply-ramp rows below).", ""]
    edge = first_edge(extracted) or first_edge(schematic)
    if edge:
        md += [edge, ""]
    md += [

           "## Electrical characteristics", "",
           "The figures below come from two runs of `signoff/narrowbias.toml`, at the corners "
           "below and with fixed-seed mismatch samples where a row asks for them. The areas come "
           "from each drawn block's own run, and the duty-cycled average from the model.", ""]
    for run, how in ((schematic, "schematic"), (extracted, "extracted core")):
        name = f" ({run.name})" if run.name else ""
        md.append(f"- Run {run.label}, {how}: `{shown_path(run.folder)}`{name}, "
                  f"{view_text(run.views)}.")
    md += ["", "Corners: " + "; ".join(f"{c['name']} ({corner_text(c)})" for c in corners) + ".",
           "", "Typical is tt. Least and greatest are over the corners that the run simulated for "
           "the row, nominal devices. The mismatch column gives the mean and 3 sigma (sample "
           "standard deviation) of the fixed-seed samples at each corner that has them. The status "
           "is signoff's verdict in each run's own table. A figure after > is a lower bound: the "
           "bench's longest run ended before the output settled.", ""]
    header = ["Characteristic", "Unit", "Limit", "S tt", "S least", "S greatest", "S 3 sigma",
              "E tt", "E least", "E greatest", "E 3 sigma", "Status"]
    md += table(header, lines)
    md.append("")
    benches = list(dict.fromkeys(i.bench for i in CHARACTERISTICS if i.bench))
    failed = failures(schematic, benches) + failures(extracted, benches)
    if failed:
        md += ["These bench runs failed and gave no figure, so the rows above leave them out:", ""]
        md += [f"- {line}" for line in failed]
        md.append("")
    for run in (schematic, extracted):
        codes = chosen_codes(run)
        if codes:
            md += [f"Chosen trim codes: {codes}.", ""]
    for run in (schematic, extracted):
        fits = model_fits(run)
        if fits:
            md += [fits, ""]
    if duty is not None:
        sentence = (f"The duty-cycled average is the Verilog-A model's, with its parameters fitted "
                    f"on the {duty.view} core at each corner (`{shown_path(duty.path)}`, made by "
                    "`make duty`).")
        if duty.transistors is not None and "tt" in duty.model:
            offset = 100 * (duty.model["tt"] / duty.transistors - 1)
            sentence += (f" One period of the transistors at tt, in the same record, averages "
                         f"{number(duty.transistors)} {duty.unit}, so the model is {offset:+.2f}% "
                         "from it there.")
        else:
            sentence += " The record gives no transistor period at tt."
        md += [sentence, ""]
    else:
        md += [f"Duty-cycled average current: {NOT_RUN} (there is no "
               f"`{shown_path(Path(args.duty))}`, which `make duty` writes).", ""]

    md += model_section(extracted, corners)
    md += faults_section(extracted, Path(args.blocks), drawn)

    md += ["## Curves", ""]
    captions = {
        "trim": lambda run, got: (
            f"IOUTA against temperature at every trim code, tt, outputs at 0.8 V, from {got} "
            f"({view_word(run)}). The chosen code is drawn in red."),
        "startup": lambda run, got: (
            f"Start-up of IOUTA from the EN rise (10 ns edge through 1 kOhm, from the settled "
            f"power-down state) at {words(got)}, from the startup bench's transient in run {run.label} "
            f"({view_word(run)}). The dotted lines mark the time to within 1%."),
        "vout": lambda run, got: (
            f"Output current against output voltage, both outputs swept from 0 V to the supply on "
            f"a bench source at code 8, at {words(got)}, from the dc bench in run {run.label} "
            f"({view_word(run)}). The shaded band is the output range."),
    }
    for key in ("trim", "startup", "vout"):
        if key in plots:
            run, got, name = plots[key]
            md += [f"![{key}]({name})", "", captions[key](run, got), ""]
        else:
            md += [f"The {key} plot is {NOT_RUN}: neither run holds its input.", ""]

    md += ["## Layout", "",
           f"{words(drawn)} are drawn by the klayout.db scripts in `layout/`, and each is signed off "
           "on its own (DRC, LVS and extraction). The pictures are made by `make layout-png`.", ""]
    for block in drawn:
        picture = ROOT / "doc" / f"{block}_layout.png"
        got = blocks[block]
        area = (f"{number(got[0], 5)} um2 (`{shown_path(Path(args.blocks) / block)}`, SIGNOFF "
                f"{got[1]})") if got else f"area {NOT_RUN}"
        if picture.is_file():
            md += [f"![{block}]({os.path.relpath(picture, out.parent)})", "", f"{block}, {area}.", ""]
        else:
            md += [f"{block}: picture {NOT_RUN} (`make layout-png`), {area}.", ""]
            missing.append(f"{picture.name}")
    out.write_text("\n".join(md).rstrip() + "\n")
    return [out] + made, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="doc/datasheet.md from signoff's run folders")
    parser.add_argument("--extracted", default=str(ROOT / "build/signoff/narrowbias"))
    parser.add_argument("--extracted-name", default="")
    parser.add_argument("--schematic", default=str(ROOT / "build/datasheet/schematic"))
    parser.add_argument("--schematic-name", default="")
    parser.add_argument("--blocks", default=str(ROOT / "build/signoff"))
    parser.add_argument("--duty", default=str(ROOT / "doc/results/duty.md"))
    parser.add_argument("--out", default=str(ROOT / "doc/datasheet.md"))
    argv = sys.argv[1:] if argv is None else argv
    args = parser.parse_args(argv)
    try:
        written, missing = write(args, argv)
    except DatasheetError as exc:
        raise SystemExit(f"datasheet: error: {exc}")
    for path in written:
        print(f"datasheet: wrote {shown_path(path)}")
    for item in missing:
        print(f"datasheet: not run: {item}")


if __name__ == "__main__":
    main()

"""Bench runs for the records in doc/results/: `signoff sim` of one bench at one corner, its figures
read back from the run's own log (a failed run's log still holds the figures printed before the
failure), RECORD_JOBS runs at a time (default 2).
"""

import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/narrowbias.toml"
LIMITS = ROOT / "signoff" / "narrowbias.limits.toml"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
# Runs at once (shared machine): RECORD_JOBS from the environment, else 2
JOBS = int(os.environ.get("RECORD_JOBS", "2"))


@dataclass
class Run:
    bench: str
    corner: str
    command: str
    defines: dict = field(default_factory=dict)  # -D NAME=VALUE of the run
    figures: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)  # row name -> signoff's verdict line
    failure: str | None = None
    notes: list = field(default_factory=list)  # the bench's own lines that are not figures


def limits_corners(path=LIMITS) -> list[dict]:
    corners = tomllib.loads(Path(path).read_text()).get("corner", [])
    if not corners:
        raise SystemExit(f"no corners in {path}")
    return corners


def circuit_commit() -> str:
    """The circuit these runs simulate: the last commit of ip/, and whether the work tree differs."""
    def git(*args):
        proc = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        if proc.returncode != 0:
            raise SystemExit(f"git {' '.join(args)} failed: {proc.stderr.strip()}")
        return proc.stdout.strip()
    commit = git("log", "-1", "--format=%h", "--", "ip")
    drawn = git("log", "-1", "--format=%h", "--", "layout")
    head = git("rev-parse", "--short", "HEAD")
    dirty = git("status", "--porcelain", "--", "ip", "layout")
    text = f"ip/ at commit {commit}, layout/ at commit {drawn} (work tree at {head})"
    return text + (", with uncommitted changes in ip/ or layout/" if dirty else "")


# What signoff simulates for signoff/narrowbias.toml: its [[cell]] layout keys name the drawn blocks.
VIEW = ("nb_ref2t, nb_vtoi and nb_kick extracted from their layouts, nb_pgate and nb_mirror as "
        "schematics")


def parse_log(text: str) -> tuple[dict, list]:
    figures, notes = {}, []
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            try:
                figures[m.group(1)] = float(m.group(2))
                continue
            except ValueError:
                pass
        if line.strip() and not line.startswith("SIGNOFF_"):
            notes.append(line.strip())
    return figures, notes


def run(bench: str, corner: str, out: str, config: str = CONFIG, defines=(), reuse=False) -> Run:
    """`signoff sim CONFIG BENCH --corner C --samples 0` into its own folder `out`, read back by
    collect(). reuse: read back the run already in `out`, without simulating."""
    cmd = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "-j", "1"]
    for d in defines:
        cmd += ["-D", d]
    record = Run(bench, corner, " ".join(cmd), dict(d.split("=", 1) for d in defines))
    if not reuse:
        cmd += ["--out", out]
        print(f"records: {' '.join(cmd)}", file=sys.stderr, flush=True)
        proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
        (ROOT / out).mkdir(parents=True, exist_ok=True)
        (ROOT / out / "signoff.out").write_text(proc.stdout + proc.stderr)
    return collect(record, ROOT / out)


def collect(record: Run, out: Path) -> Run:
    """Figures from the bench's log, row verdicts from signoff's spec/values.csv and table.md (in
    the same order), and a failure: the bench's own failure line, or signoff's word that the bench
    did not finish."""
    log = out / "spec" / record.bench / record.corner / "command.log"
    if not log.exists():
        record.failure = f"no run in {out.relative_to(ROOT)}"
        return record
    record.figures, record.notes = parse_log(log.read_text(errors="replace"))
    values, table = out / "spec" / "values.csv", out / "spec" / "table.md"
    if values.exists() and table.exists():
        rows = [ln.split(",") for ln in values.read_text().splitlines()[1:] if ln.strip()]
        statuses = [ln.strip().strip("|").split("|")[-1].strip()
                    for ln in table.read_text().splitlines()[2:] if ln.startswith("|")]
        if len(rows) == len(statuses):
            record.rows = {r[0]: f"{status}: {r[2]} {r[3]}" for r, status in zip(rows, statuses)}
    said = out / "signoff.out"
    said = said.read_text(errors="replace") if said.exists() else ""
    ended = [ln for ln in said.splitlines()
             if ln.startswith(f"{record.bench} {record.corner}: the command")]
    failed = [n for n in record.notes if "bench check failed" in n or n.startswith("Traceback")]
    if failed:
        record.failure = failed[0]
    elif ended:
        record.failure = ended[0]
    elif not record.figures:
        record.failure = "the bench printed no figures"
    return record
def run_all(jobs: list[tuple], reuse=False) -> list[Run]:
    """run() for each (bench, corner, out[, config[, defines]]), JOBS at once, in the given order."""
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(lambda job: run(*job, reuse=reuse), jobs))


def circuit_of_runs(folder: str, reuse: bool) -> str:
    """circuit_commit() when simulating, kept in the runs' folder for a record written again
    from them (reuse)."""
    path = ROOT / folder / "circuit.txt"
    if reuse:
        if not path.exists():
            raise SystemExit(f"no runs to reuse in {folder}")
        return path.read_text().strip()
    text = circuit_commit()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text + "\n")
    return text


def corner_text(corner: dict) -> str:
    rc = f"res/cap {corner['res']}" if "res" in corner else "res/cap typical"
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, {rc}"


def number(figures: dict, name: str, digits: int = 4) -> str:
    return f"{figures[name]:.{digits}g}" if name in figures else "-"


def microseconds(figures: dict, name: str) -> str:
    """A time in us, with its value in ms or s beside it when long."""
    if name not in figures:
        return "-"
    x = figures[name]
    if x >= 1e6:
        return f"{x:.4g} ({x / 1e6:.3g} s)"
    if x >= 1e4:
        return f"{x:.4g} ({x / 1e3:.3g} ms)"
    return f"{x:.4g}"

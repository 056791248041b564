#!/usr/bin/env python3
"""trim_report: the trim sweep at every corner, recorded in doc/results/trim-codes.md.

Runs `signoff sim signoff/narrowbias.toml trim --corner C` for each corner of the locked limits
(all 16 codes over 0 to 70 C, the drawn blocks extracted; benches/trim.py), then the startup bench
at codes 0, 15 and each corner's chosen code [design review L2], RECORD_JOBS at a time. It writes the
chosen code per corner, every code's TC per corner, the start-up at those codes, and every miss: a
corner whose bench failed (no figures), a corner whose best TC misses the tc_trim row or its stretch
row, and the codes whose TC is above the row. The limits are read from
signoff/narrowbias.limits.toml.

Exit status: 1 if a bench failed at any corner (the file still records it), else 0; a row miss
is recorded, not an error of this script.

Usage, from the project root: python3 benches/trim_report.py [--out doc/results/trim-codes.md] [--reuse]
"""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import records  # noqa: E402

CONFIG = "signoff/narrowbias.toml"
LIMITS = ROOT / "signoff" / "narrowbias.limits.toml"
RUN_DIR = ROOT / "build" / "trimsweep"
COMMAND = "python3 benches/trim_report.py"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
STARTUP_CODES = (0, 15)  # with each corner's chosen code


def limits():
    data = tomllib.loads(LIMITS.read_text())
    rows = {s["name"]: s for s in data.get("spec", [])}
    try:
        row, stretch = rows["tc_trim"]["max"], rows["tc_trim_stretch"]["max"]
    except KeyError as exc:
        raise SystemExit(f"trim_report: no tc_trim row limit in {LIMITS}: {exc}")
    return data.get("corner", []), float(row), float(stretch)


def run_corner(name, reuse=False):
    """Run the bench at one corner (reuse: read the run already in RUN_DIR); return (figures,
    failure text or None, per-code log lines). A row missed is no failure here."""
    out = RUN_DIR / name / "trim"
    said_path = out / "signoff.out"
    if reuse:
        said = said_path.read_text(errors="replace") if said_path.exists() else ""
    else:
        cmd = ["signoff", "sim", CONFIG, "trim", "--corner", name, "--out", str(out)]
        print(f"trim_report: {' '.join(cmd)}", file=sys.stderr, flush=True)
        proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
        said = proc.stdout + proc.stderr
        out.mkdir(parents=True, exist_ok=True)
        said_path.write_text(said)
    log_path = out / "spec" / "trim" / name / "command.log"
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    figures = {}
    for line in log.splitlines():
        m = FIGURE.match(line)
        if m:
            try:
                figures[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    detail = [ln[len("trim: "):] for ln in log.splitlines() if ln.startswith("trim: ")]
    failed = [ln for ln in (log + said).splitlines()
              if "bench check failed" in ln or ln.startswith(f"trim {name}: the command")]
    need = ["tc_best_ppm", "best_code"] + [f"tc_code_{c}_ppm" for c in range(16)]
    if failed or any(k not in figures for k in need):
        return None, failed[0].strip() if failed else "figures missing", detail
    return figures, None, detail


def fmt(x, nd=1):
    return f"{x:.{nd}f}"


def startup_jobs(corners, results):
    """startup runs at codes 0, 15 and the chosen code of each corner that has one."""
    jobs = []
    for c in corners:
        figs = results[c["name"]][0]
        codes = list(STARTUP_CODES)
        if figs is not None and int(figs["best_code"]) not in codes:
            codes.append(int(figs["best_code"]))
        jobs += [("startup", c["name"], f"build/trimsweep/{c['name']}/code{code}", CONFIG,
                  [f"startup_code={code}"]) for code in sorted(codes)]
    return jobs


def startup_lines(corners, results, startups):
    lines = ["", "## Start-up at codes 0, 15 and the chosen code", "",
             "The startup bench at each code (`signoff sim " + CONFIG + " startup --corner C",
             "--samples 0 -D startup_code=N`): from the EN rise (from the settled power-down state) to",
             "within 1% of the final current at that code.", "",
             "| corner | code | chosen | t_settle_us | t_settle_b_us | final current A (uA) "
             "| release after EN (us) | released by |",
             "|---|---|---|---|---|---|---|---|"]
    misses = []
    rows = {r["name"]: r for r in tomllib.loads(LIMITS.read_text()).get("spec", [])}
    limit = float(rows["startup"]["max"])
    for c in corners:
        figs = results[c["name"]][0]
        best = int(figs["best_code"]) if figs is not None else None
        for r in startups:
            if r.corner != c["name"]:
                continue
            code = int(r.defines["startup_code"])
            f = r.figures
            settle = records.number(f, "t_settle_us")
            if r.failure:
                settle = f"no figure: {r.failure}"
                misses.append(f"{c['name']}: start-up at code {code} gave no figure: {r.failure}")
            elif any("t_settle_us is the run length" in n for n in r.notes):
                settle = f"> {settle} (not decided)"
            if "t_settle_us" in f and f["t_settle_us"] > limit:
                misses.append(f"{c['name']}: start-up at code {code} takes {f['t_settle_us']:.4g} us, "
                              f"over the startup row ({limit:g} us)")
            timer = {0.0: "comparator", 1.0: "timer T2"}.get(f.get("released_by_timer"), "-")
            lines.append(f"| {c['name']} | {code} | {'yes' if code == best else ''} | {settle} "
                         f"| {records.number(f, 't_settle_b_us')} "
                         f"| {records.number(f, 'iout_final_ua', 5)} "
                         f"| {records.number(f, 't_release_us')} | {timer} |")
    return lines, misses


def write_report(out, corners, results, row, stretch, startups=None, circuit=None):
    lines = [
        "# Trim codes per corner",
        "",
        f"Generated by `{COMMAND}`, which runs",
        f"`signoff sim {CONFIG} trim --corner C` at each corner (benches/trim.py: all 16 codes",
        "of TRIM3..TRIM0, each from a transient through the kick at 0 C, then an operating point in",
        "run and `.dc temp 0 70 1`, outputs on their next stage at 0.8 V). Figures with",
        records.VIEW + (f"; {circuit}." if circuit else "."),
        "Box-method TC of output A over 0 to 70 C. The trim corrects TC only; the magnitude is the",
        "untrimmed current at the chosen code and 27 C. Do not edit: regenerate.",
        "",
        f"Rows: tc_trim at most {row:g} ppm/C at every corner; stretch at most {stretch:g} ppm/C.",
        "",
        "## Chosen codes",
        "",
        "| corner | process | VDD (V) | res/cap | best code | TC at best (ppm/C) | row | stretch "
        "| I(27 C) at best (uA) | .dc temp vs fixed (%) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    misses = []
    for c in corners:
        name = c["name"]
        figs, why, _ = results[name]
        rc = f"{c.get('res', 'typ')}/{c.get('cap', 'typ')}"
        if figs is None:
            lines.append(f"| {name} | {c['process']} | {c['vdd']:g} | {rc} | - | - | not measured "
                         f"| not measured | - | - |")
            misses.append(f"{name}: the bench gave no figures: {why}")
            continue
        tc = figs["tc_best_ppm"]
        ok, ok_s = tc <= row, tc <= stretch
        lines.append(
            f"| {name} | {c['process']} | {c['vdd']:g} | {rc} | {int(figs['best_code'])} | {fmt(tc)} "
            f"| {'met' if ok else 'MISSED'} | {'met' if ok_s else 'missed'} "
            f"| {figs.get('iout_best_27c_ua', float('nan')):.4f} "
            f"| {figs.get('dc_temp_vs_fixed_pct', float('nan')):.2g} |")
        if not ok:
            misses.append(f"{name}: best TC {fmt(tc)} ppm/C misses the row ({row:g} ppm/C)")
        if not ok_s:
            misses.append(f"{name}: best TC {fmt(tc)} ppm/C misses the stretch row "
                          f"({stretch:g} ppm/C)")
    lines += ["", "## TC of every code (ppm/C)", "",
              "| code | TRIM3..0 | " + " | ".join(c["name"] for c in corners) + " |",
              "|---|---|" + "---|" * len(corners)]
    for code in range(16):
        cells = []
        for c in corners:
            figs = results[c["name"]][0]
            if figs is None:
                cells.append("-")
                continue
            tc = figs[f"tc_code_{code}_ppm"]
            mark = "**" if int(figs["best_code"]) == code else ""
            cells.append(f"{mark}{fmt(tc)}{mark}" + ("" if tc <= row else " (over row)"))
        lines.append(f"| {code} | {code:04b} | " + " | ".join(cells) + " |")
    over = []
    for c in corners:
        figs = results[c["name"]][0]
        if figs is not None:
            codes = [k for k in range(16) if figs[f"tc_code_{k}_ppm"] > row]
            if codes:
                over.append(f"{c['name']}: codes {', '.join(map(str, codes))} are over "
                            f"{row:g} ppm/C (not chosen)")
    lines += ["", "The chosen code is in bold. Equal TCs would go to the code nearest 8."]
    if startups is not None:
        more, startup_misses = startup_lines(corners, results, startups)
        lines += more
        misses += startup_misses
    lines += ["", "## Misses", ""]
    lines += [f"- {m}" for m in misses] or ["- none: every corner's best code meets the row and "
                                             "the stretch row"]
    lines += ["", "Codes over the row at each corner (a miss of that code, not of the row):", ""]
    lines += [f"- {o}" for o in over] or ["- none"]
    lines.append("")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(ROOT / "doc" / "results" / "trim-codes.md"))
    ap.add_argument("--reuse", action="store_true",
                    help="write the record from the runs already in build/trimsweep, simulating nothing")
    args = ap.parse_args(argv)
    corners, row, stretch = limits()
    if not corners:
        print(f"trim_report: no corners in {LIMITS}", file=sys.stderr)
        return 1
    circuit = records.circuit_of_runs("build/trimsweep", args.reuse)
    results = {c["name"]: run_corner(c["name"], args.reuse) for c in corners}
    startups = records.run_all(startup_jobs(corners, results), args.reuse)
    out = Path(args.out)
    write_report(out, corners, results, row, stretch, startups, circuit)
    print(f"trim_report: wrote {out}", file=sys.stderr)
    failed = [n for n, (figs, _, _) in results.items() if figs is None]
    for name in failed:
        print(f"trim_report: {name}: {results[name][1]}", file=sys.stderr)
    for r in startups:
        if r.failure:
            print(f"trim_report: startup at {r.corner}: {r.failure}", file=sys.stderr)
    return 1 if failed or any(r.failure for r in startups) else 0


if __name__ == "__main__":
    sys.exit(main())

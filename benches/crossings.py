"""make crossings: each block's shortest bench at the crossings of the specification's ranges.

The crossings are the corners of benches/crossings.toml, a configuration outside signoff/ that adds
them to the sign-off configuration. Each runs dc (ref2t, V-to-I and mirror at DC), startup (kick),
loop (V-to-I stability) and pd (power gate), two runs at a time, and every result, failures too, goes
to doc/results/crossings.md, judged against the rows that hold at every corner. Exit status 1 if any
run failed or missed a row (the record still lists it).
"""

import argparse
import sys
import tomllib

import records
from records import number

CROSSINGS = "benches/crossings.toml"
BENCHES = ("dc", "startup", "loop", "pd")
# The figure shown for each bench, with its unit.
SHOWN = {"dc": ("iout_a_ua", "uA"), "startup": ("t_settle_us", "us"), "loop": ("pm_deg", "deg"),
         "pd": ("ipd_na", "nA")}
OUT = records.ROOT / "doc" / "results" / "crossings.md"
RUN_DIR = "build/crossings"


def row_kinds():
    """Rows judged here (no corner list, not stretch) and the stretch rows, by name."""
    specs = []
    for path in (records.LIMITS, records.ROOT / records.CONFIG):
        specs += tomllib.loads(path.read_text()).get("spec", [])
    judged = {s["name"] for s in specs if "corners" not in s and not s.get("stretch")}
    stretch = {s["name"] for s in specs if "corners" not in s and s.get("stretch")}
    return judged, stretch


def cell(run, judged, stretch):
    """One bench's result at one crossing: its figure and verdict, and the lines for the misses."""
    figure, unit = SHOWN[run.bench]
    value = f"{number(run.figures, figure)} {unit}"
    if run.figures.get("released_by_timer") == 1:
        value += " (released by T2)"
    if run.failure:
        return f"FAILED ({value})" if figure in run.figures else "FAILED", [run.failure]
    misses = [f"row {name}: {verdict}" for name, verdict in run.rows.items()
              if name in judged and not verdict.startswith("met")]
    notes = [f"stretch row {name}: {verdict}" for name, verdict in run.rows.items()
             if name in stretch and not verdict.startswith("met")]
    status = "MISSED" if misses else "met"
    return f"{value}, {status}", misses + notes


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--reuse", action="store_true",
                    help=f"write the record from the runs already in {RUN_DIR}, simulating nothing")
    args = ap.parse_args(argv)
    crossings = tomllib.loads((records.ROOT / CROSSINGS).read_text())["corner"]
    judged, stretch = row_kinds()
    circuit = records.circuit_of_runs(RUN_DIR, args.reuse)
    jobs = [(b, c["name"], f"{RUN_DIR}/{c['name']}/{b}", CROSSINGS) for c in crossings for b in BENCHES]
    runs = {(r.corner, r.bench): r for r in records.run_all(jobs, args.reuse)}
    lines = [
        "# Crossings of the specification's ranges",
        "",
        "Each block's shortest bench at the crossings that the five locked corners leave out: dc",
        "(ref2t, V-to-I and mirror at DC; the figure is output A at code 8), startup (the kick; time",
        "from the EN rise to within 1%), loop (the V-to-I loop's phase margin) and pd (the power",
        "gate; supply current in power-down). A result is met when every row that holds at all corners",
        "is met; rows held at named corners only (iout_typ, iq, ipd, the mismatch rows) are shown",
        "but not judged here.",
        "",
        f"Runs: `make crossings` (benches/crossings.py), one `signoff sim {CROSSINGS} BENCH --corner C",
        f"--samples 0` for each crossing and bench, with {records.VIEW}; {circuit}.",
        "",
        "| crossing | conditions | " + " | ".join(BENCHES) + " |",
        "|---|---|" + "---|" * len(BENCHES),
    ]
    details = []
    bad = 0
    for c in crossings:
        cells = []
        for b in BENCHES:
            r = runs[(c["name"], b)]
            text, notes = cell(r, judged, stretch)
            cells.append(text)
            if not text.endswith("met"):
                bad += 1
            details += [f"- {c['name']}, {b}: {n}" for n in notes]
        lines.append(f"| {c['name']} | {records.corner_text(c)} | " + " | ".join(cells) + " |")
    lines += ["", "## Failures and misses", ""]
    lines += details or ["- none"]
    lines.append("")
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text("\n".join(lines))
    print(OUT.read_text())
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())

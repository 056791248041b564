"""make rampstart: power-on settling from a 1 us supply ramp with EN high, to the end, at every corner.

Runs the ramp bench (benches/ramp.py, lengthened up to 3 s until decided) at each corner of the
locked limits, two at a time, and writes doc/results/rampstart.md. Exit status 1 if a run gave no
t_settle_us (the record still lists it).
"""

import argparse
import sys

import records
from records import number

OUT = records.ROOT / "doc" / "results" / "rampstart.md"
RUN_DIR = "build/rampstart"


def write(corners, runs, circuit) -> list:
    """Write the record; the runs that gave no t_settle_us."""
    lines = [
        "# Power-on settling from the supply ramp",
        "",
        "VDD (10 Ohm source), EN and the TRIM pins (code 8) ramp from 0 in 1 us, and output A is",
        "timed from the start of the ramp to within 1% of its final current, the .op in run. The",
        "bench lengthens its run (3 ms, 30 ms, 300 ms, 3 s) until the settling is decided;",
        "a time marked as a lower bound was not decided within 3 s.",
        "",
        f"Runs: `make rampstart` (benches/rampstart.py), one `signoff sim {records.CONFIG} ramp",
        f"--corner C --samples 0` for each corner, with {records.VIEW}; {circuit}.",
        "",
        "| corner | conditions | t_settle_us | final current, .op (uA) | end of run (uA) "
        "| end of run against .op (%) | run (us) | release after the ramp (us) | released by |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    failed = []
    for corner, r in zip(corners, runs):
        f = r.figures
        if r.failure or "t_settle_us" not in f:
            failed.append(r)
            settle = f"no figure: {r.failure or 'missing'}"
        else:
            undecided = any("t_settle_us is the run length" in n for n in r.notes)
            settle = records.microseconds(f, "t_settle_us")
            settle = f"> {settle} (not decided)" if undecided else settle
        timer = {0.0: "comparator", 1.0: "timer T2"}.get(f.get("released_by_timer_1us"), "-")
        lines.append(f"| {corner['name']} | {records.corner_text(corner)} | {settle} "
                     f"| {number(f, 'iout_op_ua', 5)} | {number(f, 'iout_final_ua', 5)} "
                     f"| {number(f, 'ramp_final_1us_pct', 3)} "
                     f"| {records.microseconds(f, 'run_us')} | {number(f, 't_release_1us_us')} | {timer} |")
    lines.append("")
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text("\n".join(lines))
    return failed


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--reuse", action="store_true",
                    help=f"write the record from the runs already in {RUN_DIR}, simulating nothing")
    args = ap.parse_args(argv)
    corners = records.limits_corners()
    circuit = records.circuit_of_runs(RUN_DIR, args.reuse)
    runs = records.run_all([("ramp", c["name"], f"{RUN_DIR}/{c['name']}") for c in corners],
                           args.reuse)
    failed = write(corners, runs, circuit)
    print(OUT.read_text())
    for r in failed:
        print(f"rampstart: {r.corner}: {r.failure}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

"""Deck writing and operating points for NarrowBias's command benches.

A command bench of signoff runs once per corner and sample with SIGNOFF_DIR, SIGNOFF_HEADER (models,
options, .temp, .param vdd) and SIGNOFF_NETLIST (the five blocks) set. This module writes ngspice decks
around the whole circuit (ip/narrowbias.spice wires the blocks) and the bench harness
(benches/nb_harness.inc), runs them, and reads their raw files.

Operating points in run [design review L4]. The release latch of nb_kick is bistable in run, and its
metastable point is a DC solution too. ngspice's direct Newton iteration does not converge from nodesets
taken at the end of a transient (the follower's and timers' nets float in run, and their stored charge is
no DC value), so it falls back to gmin stepping, which drops the nodesets and can land on the latch's
metastable point (seen at ff, 1.98 V, 70 C: REL = RELB = 0.83 V). So an operating point here takes two
.op runs, both with ngspice's op-to-transient fallback off (a failed .op fails):
  1. nodesets at the loop's, kick's and latch's main nets (STATE_NETS) from a settled state (a
     transient's last point); ngspice may need gmin stepping here;
  2. nodesets at every net from the first .op, except the latch's own nets, which keep the settled
     state's values. This one converges by direct Newton iteration from a point that is a DC solution
     everywhere but in the latch.
The bench then checks the latch state and compares the current with the transient's.
"""

from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.rawfile import read_raw  # noqa: E402

# Nets of the release latch: their settled values are kept in the second .op.
LATCH_NETS = ("v(xdut.rel)", "v(xdut.xkick.relb)", "v(xdut.xkick.rel_x)", "v(xdut.xkick.relb_x)")
# Nets seeded in the first .op: the loop's and kick's analog state and the latch (as the harness'
# nodesets). Seeding every net from a transient made the first .op fail outright at ss, 1.6 V, 0 C.
STATE_NETS = ("v(xdut.vref)", "v(xdut.xkick.vrep)", "v(xdut.vddi)", "v(xdut.vbp)", "v(xdut.iin)",
              "v(xdut.isns)", "v(xdut.xkick.kick)", "v(xdut.xkick.kickb)", "v(xdut.xvi.vr)",
              "v(xdut.xvi.og)", "v(xdut.xvi.tail)", "v(xdut.xvi.na)", "v(xdut.xmir.vcas)",
              "v(xdut.xmir.ni)", "v(ta)", "v(tb)") + LATCH_NETS
# Bench nets driven by a source whose value a bench parameter sets (EN through its 1 kOhm): never
# nodeset.
DRIVEN_NETS = {"v(en)", "v(enp)", "v(en2)", "v(tr0)", "v(tr1)", "v(tr2)", "v(tr3)", "v(vsup)", "v(smu)",
               "v(vddl)", "v(gsa)", "v(gsb)"}
# The kit's models need these before the netlist is read (compatibility mode, and no model-parameter
# check, which stops ff pfet_01v8 bins with a negative Pclm); one thread a run.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class SimError(RuntimeError):
    """A simulation that failed: the bench must print no figure and exit non-zero."""


def env(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise SimError(f"{name} is not set: run this bench through signoff")
    return value


def harness_text() -> str:
    """benches/nb_harness.inc without its parameterised nodesets (this module sets every net)."""
    lines = []
    for line in (ROOT / "benches" / "nb_harness.inc").read_text().splitlines():
        if "{ns_" in line or line.startswith(".param ns_"):
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


class Bench:
    """One bench run in its own folder (SIGNOFF_DIR)."""

    def __init__(self, name: str):
        self.name = name
        self.dir = Path(env("SIGNOFF_DIR"))
        self.header = env("SIGNOFF_HEADER")
        self.netlist = env("SIGNOFF_NETLIST")
        self.vdd = float(env("SIGNOFF_VDD"))
        self.dir.mkdir(parents=True, exist_ok=True)
        (self.dir / ".spiceinit").write_text(SPICEINIT)
        self.count = 0

    def circuit(self, params: dict | None = None, netlist: str | None = None,
                harness: str | None = None) -> str:
        """The circuit part of a deck: models, blocks, top, harness, then parameter overrides."""
        text = [f"* {self.name}: NarrowBias with its bench harness",
                f".include {self.header}",
                f".include {netlist or self.netlist}",
                f".include {ROOT / 'ip' / 'narrowbias.spice'}",
                harness if harness is not None else harness_text()]
        for key, value in (params or {}).items():
            text.append(f".param {key}={value}")
        return "\n".join(text) + "\n"

    def run(self, tag: str, circuit: str, control: str, nodesets: dict | None = None) -> tuple[str, list]:
        """Write and run one deck; return its log and the first plot of each raw file it wrote.

        In `control`, $RAW names the deck's raw file and $RAW2 .. $RAW9 further ones, in that order."""
        self.count += 1
        stem = f"{self.count:02d}_{tag}"
        deck = self.dir / f"{stem}.sp"
        raws = [self.dir / f"{stem}.raw"] + [self.dir / f"{stem}_{k}.raw" for k in range(2, 10)]
        for raw in raws:
            raw.unlink(missing_ok=True)
        for k in range(9, 1, -1):
            control = control.replace(f"$RAW{k}", str(raws[k - 1]))
        control = control.replace("$RAW", str(raws[0]))
        body = circuit
        if nodesets:
            body += "".join(f".nodeset {n}={v:.12g}\n" for n, v in nodesets.items())
        body += ".control\nset num_threads=1\n" + control + "\n.endc\n.end\n"
        deck.write_text(body)
        proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.dir, capture_output=True, text=True)
        log = proc.stdout + proc.stderr
        (self.dir / f"{stem}.log").write_text(log)
        if proc.returncode != 0 or re.search(r"^\s*Error|aborted|failed!|Fatal", log, re.M | re.I):
            raise SimError(f"ngspice failed in {deck.name}; see {stem}.log")
        plots = [read_raw(raw)[0] for raw in raws if raw.exists()]
        return log, plots

    def settle(self, params: dict, t_stop: str = "150u", t_step: str = "0.1u") -> object:
        """A transient from power-down (EN rises at t_on) with every net saved; its plot."""
        _, plots = self.run("tran", self.circuit(params),
                            f"save all\ntran {t_step} {t_stop}\nwrite $RAW")
        return plots[0]

    def op(self, params: dict, state: dict, analyses: str = "", tag: str = "op") -> list:
        """The two-pass operating point from a settled state {net: volts} (module docstring).

        Returns the second .op's plot, then the plots that `analyses` wrote ($RAW2 ..), which run
        after it in the same deck (with the op-to-transient fallback still off)."""
        circuit = self.circuit(params)
        ctl = "optran 1 1 1 0 0 0\nop\nwrite $RAW"
        seeds = {n: state[n] for n in STATE_NETS if n in state}
        _, plots = self.run(tag + "1", circuit, ctl, nodesets=seeds)
        first = last_values(plots[0])
        seeds = {n: (state[n] if n in LATCH_NETS and n in state else v) for n, v in first.items()}
        _, plots = self.run(tag + "2", circuit, ctl + ("\n" + analyses if analyses else ""),
                              nodesets=seeds)
        return plots


def last_values(plot) -> dict:
    """Every settable net's value at a plot's last point (branch currents and device nets left out)."""
    out = {}
    for name in plot.names[1:] if plot.names[0] == "time" else plot.names:
        if name.startswith("v(") and "#" not in name and name not in DRIVEN_NETS:
            out[name] = float(plot[name][-1])
    if not out:
        raise SimError(f"no node voltages in plot {plot.plotname}")
    return out


def value(plot, name: str) -> float:
    try:
        return float(plot[name][-1])
    except KeyError as exc:
        raise SimError(f"{name} is not in plot {plot.plotname}") from exc


def figure(name: str, number: float) -> None:
    print(f"{name} = {number:.6g}", flush=True)


def fail(message: str) -> None:
    print(f"bench check failed: {message}", flush=True)
    sys.exit(1)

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
     transient's last point); ngspice may need gmin stepping here, and up to OP_ITERATIONS direct
     Newton iterations (with the kick extracted, more than ngspice's 100 at tt);
  2. nodesets at every net from the first .op, except the latch's own nets, which keep the settled
     state's values. This one converges by direct Newton iteration from a point that is a DC solution
     everywhere but in the latch.
The bench then checks the latch state and compares the current with the transient's.

Transients through the kick [design review R4]. A 40 ns step once flipped the release latch at tt (REL
rose 2 us after EN with SET, T1 and ISOK low); 10 ns did not. That latch was free from EN's rise; the
latch is now forced in kick until T1 (about 10 us after EN) and while RAMP is high, and is free only
from T1 to its release. Bench.transient() bounds the step to FINE_STEP (20 ns) from each EN rise until
HOLD_WINDOW later, and checks every release in the plot: at REL's
rising crossing SET, T1 and ISOK must all be high (meas.sequence.release_events), and the release and
the end of its hold must fall inside a bounded window, whose longest step is measured.
"""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.metrics import settle  # noqa: E402
from meas.rawfile import read_raw  # noqa: E402
from meas.sequence import crossings, max_step, release_events  # noqa: E402

# Nets of the release latch: their settled values are kept in the second .op.
LATCH_NETS = ("v(xdut.rel)", "v(xdut.xkick.relb)", "v(xdut.xkick.rel_x)", "v(xdut.xkick.relb_x)")
# Nets seeded in the first .op: the loop's and kick's analog state and the latch (as the harness'
# nodesets). Seeding every net from a transient made the first .op fail outright at ss, 1.6 V, 0 C.
STATE_NETS = ("v(xdut.vref)", "v(xdut.vrep)", "v(xdut.vw)", "v(xdut.xref.fd)", "v(xdut.vddi)", "v(xdut.vbp)", "v(xdut.iin)",
              "v(xdut.isns)", "v(xdut.xkick.kick)", "v(xdut.xvi.vr)",
              "v(xdut.xvi.og)", "v(xdut.xvi.tail)", "v(xdut.xvi.na)", "v(xdut.xmir.vcas)",
              "v(xdut.xmir.ni)", "v(ta)", "v(tb)") + LATCH_NETS

# The always-on replica's node, and VREF with its copies in run
REPLICA_NETS = ("v(xdut.vrep)",)
VREF_NETS = ("v(xdut.vref)", "v(xdut.vw)", "v(xdut.xvi.vr)")

# Where the seeded power-down .op still fails (extracted kick at ff, 1.98 V and sf, 1.6 V, 0 C, some
# trim codes), the .op at this gmin converged, and the transient's .op at the project's gmin then
# converged by direct Newton iteration from every net of it. With the replica's well buffer, a
# mismatch sample at tt needed 1e-14 (startup, sample 30 of the whole run on commit 4d368e2): the
# gmins are tried in turn.
SEED_GMINS = (1e-15, 1e-14, 1e-13)


def powerdown_seeds(vdd: float) -> dict:
    """Seeds of a transient's first .op in power-down (supply up, EN low): VDDI, VREF and the loop
    at VSS, the latch in kick (REL low, RELB high), the kick's gated nodes low, the replica near its
    settled VREP and the next stage at 0.8 V. With the kick extracted, the power-down .op failed at
    ff, 1.98 V, 0 C (trim bench, codes 0, 2, 3, 10, 13 and 15) and at sf, 1.6 V, 0 C (codes 4, 7
    and 9), where direct Newton, gmin and source stepping all gave up; with these seeds each converged
    by direct Newton iteration."""
    low = ("v(xdut.vref)", "v(xdut.vddi)", "v(xdut.vbp)", "v(xdut.iin)", "v(xdut.rel)",
           "v(xdut.xkick.set)", "v(xdut.xkick.t1)", "v(xdut.xkick.t2)", "v(xdut.xkick.isok)",
           "v(xdut.xkick.kick)", "v(xdut.xkick.kick2)",
           "v(xdut.xkick.fdetb)", "v(xdut.xmir.ni)", "v(xdut.xmir.vcas)", "v(xdut.xvi.na)",
           "v(xdut.xvi.og)", "v(xdut.xvi.tail)", "v(xdut.xvi.vr)")
    high = ("v(xdut.xkick.relb)", "v(xdut.xkick.relb_x)", "v(xdut.xkick.rel_x)")
    seeds = {n: 0.0 for n in low} | {n: vdd for n in high}
    return seeds | {"v(xdut.vrep)": 0.45, "v(ta)": 0.8, "v(tb)": 0.8}


# Bench nets driven by a source whose value a bench parameter sets (EN through its 1 kOhm): never
# nodeset.
DRIVEN_NETS = {"v(en)", "v(enp)", "v(en2)", "v(tr0)", "v(tr1)", "v(tr2)", "v(tr3)", "v(vsup)", "v(smu)",
               "v(vddl)", "v(gsa)", "v(gsb)"}
# The release latch and its causes, by the names meas.sequence.release_events() takes.
RELEASE_NETS = {"rel": "v(xdut.rel)", "set": "v(xdut.xkick.set)", "t1": "v(xdut.xkick.t1)",
                "isok": "v(xdut.xkick.isok)", "fdetb": "v(xdut.xkick.fdetb)",
                "fdet2": "v(xdut.xkick.fdet2)", "t2": "v(xdut.xkick.t2)",
                "kick2": "v(xdut.xkick.kick2)"}
# Saved in every transient: the .op's seeds, the release, the bench's pins and currents.
TRAN_NETS = tuple(dict.fromkeys(STATE_NETS + tuple(RELEASE_NETS.values()) + (
    "v(en)", "v(vsup)", "v(iouta)", "v(ioutb)", "i(vma)", "i(vmb)", "i(vsup)")))
# Direct Newton iterations of an .op (itl1) before ngspice turns to gmin stepping, and its gmin steps.
# The extracted kick's power-down .op at tt, 0 C needed both (1000 iterations alone failed).
OP_ITERATIONS = 5000
GMIN_STEPS = 50
# A transient's first .op may not fall back to a transient from zero: that ramp of every source is a
# supply rise to the kick's detector, which then holds the kick for milliseconds.
OP_OPTIONS = f"optran 1 1 1 0 0 0\noption itl1={OP_ITERATIONS} gminsteps={GMIN_STEPS}"
# Step bound from each EN rise through the kick and the hold. The hold ended by 30.3 us after the
# edge in every startup run of a whole sign-off run (94 runs, 90 of them mismatch samples; commit
# 4d368e2, the latest at ss_cold); check_sequence fails a hold that ends outside its window.
FINE_STEP = 20e-9
HOLD_WINDOW = 50e-6
# Around a release that no EN rise explains: from RELEASE_LEAD before it to RELEASE_TAIL after, which
# holds its hold (in the startup bench the hold ended 6 us after the release at fs_hot, 9 us at tt and
# 17 us at ss_cold).
RELEASE_LEAD = 5e-6
RELEASE_TAIL = 40e-6
# Long runs bound the step in those windows by a guard (guard_sources): a sine and a cosine on their
# own capacitors, apart from the circuit, whose truncation error holds ngspice's step near K / f.
# Measured with the project's options (gear, reltol 1e-3, abstol 1e-16): on the guard alone at
# 13 MHz, longest step 0.114 / f and mean 0.081 / f; in the powerup bench's judged run at tt
# (6.5 MHz), longest 0.117 / f and mean 0.078 / f. f = GUARD_F_STEP / bound keeps the longest step
# 10% inside the bound there, at a mean of 0.6 of it; breakpoints instead (a pulse) gave a mean of
# 0.35 of the longest step, since ngspice cuts the step to a tenth after each. A run takes the
# cheaper way, flat or guarded.
GUARD_F_STEP = 0.13
GUARD_MEAN = 0.6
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


def harness_text(replace: dict | None = None) -> str:
    """benches/nb_harness.inc without its parameterised nodesets (this module sets every net).

    replace: {element name: card} swaps whole cards (a PWL supply, trim pins that move)."""
    replace = {k.lower(): v for k, v in (replace or {}).items()}
    lines, found = [], set()
    for line in (ROOT / "benches" / "nb_harness.inc").read_text().splitlines():
        if "{ns_" in line or line.startswith(".param ns_"):
            continue
        name = line.split()[0].lower() if line.split() else ""
        if name in replace:
            found.add(name)
            line = replace[name]
        lines.append(line)
    if found != set(replace):
        raise SimError(f"harness has no element {', '.join(sorted(set(replace) - found))}")
    return "\n".join(lines) + "\n"


# The Verilog-A model (model/narrowbias.va) in place of the harness's device under test
MODEL_INSTANCE = "NDUT VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 IOUTA IOUTB nbmodel"


def model_card(params: dict) -> str:
    """The .model card of the Verilog-A model with these parameters."""
    return ".model nbmodel narrowbias\n" + "".join(f"+ {k}={v:.12g}\n"
                                                   for k, v in sorted(params.items()))


def supply_ramp(t_ramp: float, bits: dict) -> dict:
    """Harness cards (for harness_text) of VDD and the TRIM pins rising from 0 in t_ramp, as logic
    on the same supply drives them; bits as code_params gives them."""
    cards = {"Vsup": f"Vsup vsup 0 pwl(0 0 {t_ramp:g} {{vdd}})"}
    for k in range(4):
        cards[f"Vtr{k}"] = f"Vtr{k} tr{k} 0 pwl(0 0 {t_ramp:g} {{{bits[f'b{k}']}*vdd}})"
    return cards


def code_params(code: int) -> dict:
    """Harness parameters b0..b3 (TRIM0..TRIM3) for a trim code."""
    if not (isinstance(code, int) and 0 <= code <= 15):
        raise SimError(f"trim code {code!r} is not 0..15")
    return {f"b{k}": (code >> k) & 1 for k in range(4)}


def trim_code(argv) -> int:
    """The trim code given as a command's only argument, else the default 8."""
    if len(argv) > 1 or (argv and not argv[0].isdigit()):
        raise SimError(f"expected one trim code 0..15 as the argument, got {' '.join(argv)!r}")
    code = int(argv[0]) if argv else 8
    code_params(code)
    return code


def spice_number(text) -> float:
    """A SPICE number with an optional scale suffix (5u, 2.5meg, 1e-6)."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    m = re.fullmatch(r"\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?\s*", str(text).lower())
    if not m:
        raise SimError(f"not a number: {text!r}")
    return float(m.group(1)) * scales.get(m.group(2), 1.0)


def guard_sources(windows, bound: float, prefix: str = "") -> str:
    """Bench cards that hold the time step within bound inside each (start, end) window: per window
    a pulse whose edges are breakpoints at its start and end, and a sine and a cosine, each through
    1 Ohm into 1 nF, that run a whole number of periods inside it and are exactly 0 outside (two
    sources in series that cancelled each other left a residue whose current, against abstol,
    held the step short after the window). They drive nothing of the circuit."""
    f = GUARD_F_STEP / bound
    cards = ["* time-step guard (GUARD_F_STEP): drives nothing of the circuit"]
    for k, (a, b) in enumerate(windows):
        n = f"{prefix}{k}"
        end = a + math.ceil((b - a) * f) / f
        inside = f"(time >= {a:.12g} && time <= {end:.12g})"
        phase = f"2*pi*{f:.9g}*(time-{a:.12g})"
        cards += [f"Vgm{n} gm{n} 0 pulse(0 1 {a:.12g} 1n 1n {end - a:.12g} 2)", f"Rgm{n} gm{n} 0 1meg",
                  f"Bgs{n} gs{n}0 0 V = {inside} ? sin({phase}) : 0",
                  f"Rgs{n} gs{n}0 gs{n}1 1", f"Cgs{n} gs{n}1 0 1n",
                  f"Bgc{n} gc{n}0 0 V = {inside} ? cos({phase}) - 1 : 0",
                  f"Rgc{n} gc{n}0 gc{n}1 1", f"Cgc{n} gc{n}1 0 1n"]
    return "\n".join(cards) + "\n"


def release_span(t_rel: float) -> tuple[float, float]:
    """The bounded-step span around a release that no EN rise explains."""
    return max(0.0, t_rel - RELEASE_LEAD), t_rel + RELEASE_TAIL


def check_steps(t, windows, bound: float) -> None:
    """Raise ValueError if a step of the time axis t inside a (start, end) window exceeds bound."""
    for a, b in windows:
        step = max_step(t, a, min(b, t[-1]))
        if step > bound * (1 + 1e-6):
            raise ValueError(f"the step reached {step * 1e9:.3g} ns in the bounded window "
                             f"{a * 1e6:.4g} to {b * 1e6:.4g} us")


def fine_windows(edges, t_stop: float, extra=()) -> list[tuple[float, float]]:
    """Spans of bounded step: HOLD_WINDOW from each EN rise, and the spans in extra, each cut at
    t_stop, overlaps merged."""
    spans = [(e, e + HOLD_WINDOW) for e in edges] + [tuple(x) for x in extra]
    spans = sorted((a, min(b, t_stop)) for a, b in spans if 0 <= a < t_stop)
    merged: list[tuple[float, float]] = []
    for a, b in spans:
        if merged and a <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], b))
        else:
            merged.append((a, b))
    return merged


class Bench:
    """One bench run in its own folder (SIGNOFF_DIR)."""

    def __init__(self, name: str):
        self.name = name
        self.dir = Path(env("SIGNOFF_DIR"))
        self.header = env("SIGNOFF_HEADER")
        self.netlist = env("SIGNOFF_NETLIST")
        self.vdd = float(env("SIGNOFF_VDD"))
        self.dir.mkdir(parents=True, exist_ok=True)
        # Under signoff, ngspice reads signoff's start-up file (SPICE_USERINIT_DIR), which also loads
        # the [spice] osdi models; a .spiceinit here would shadow it.
        if not os.environ.get("SPICE_USERINIT_DIR"):
            (self.dir / ".spiceinit").write_text(SPICEINIT)
        self.count = 0
        self.releases = []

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

    def transient(self, tag: str, params: dict, t_stop: float, edges, t_max: float = 1e-7,
                  t_step: float = 1e-7, harness: str | None = None, netlist: str | None = None,
                  before: str = "", saves=(), release: bool = True, powerdown: bool = True,
                  spans=(), guards=()):
        """A transient from 0 to t_stop with its step bounded through the kick after each EN rise
        (edges, in seconds) and at most t_max elsewhere; its plot, after check_sequence().

        before: control lines ahead of the tran (an option). release: whether the latch may
        release (False for a bench that holds the kick). powerdown: the run starts in power-down
        with the supply up, and its first .op is seeded so (False for a supply ramp from zero).
        spans: further (start, end) spans of bounded step, where a release is expected. guards:
        (start, end, bound) spans whose step is held within bound, apart from the checks."""
        windows = fine_windows(edges, t_stop, spans)
        seeds = powerdown_seeds(self.vdd) if powerdown else None
        try:
            plot = self._transient(tag, params, t_stop, windows, t_max, t_step, harness, netlist,
                                   before, saves, seeds, guards)
        except SimError:
            if not powerdown:
                raise
            # Retried once for any failure, though the one seen was the first .op: every net is
            # seeded from the power-down .op at SEED_GMINS.
            seeds = self.powerdown_state(tag, params, harness, netlist, before)
            plot = self._transient(tag + "_seeded", params, t_stop, windows, t_max, t_step, harness,
                                   netlist, before, saves, seeds, guards)
        # A release that no EN rise explains (after a supply ramp, the kick lets go when the
        # supply-rise detector's tail ends): the run is repeated with the step bounded around it
        # (release_span), so that its causes are read at a fine step too.
        try:
            rises = crossings(np.real(plot.scale), np.real(plot[RELEASE_NETS["rel"]]), self.vdd / 2,
                              name="REL")
        except (KeyError, ValueError) as exc:
            raise SimError(f"release sequence: {exc}") from exc
        late = [r for r in rises if not any(a <= r <= b for a, b in windows)]
        if late and release:
            windows = fine_windows(edges, t_stop, list(spans) + [release_span(r) for r in late])
            plot = self._transient(tag + "_fine", params, t_stop, windows, t_max, t_step, harness,
                                   netlist, before, saves, seeds, guards)
        self.releases = self.check_sequence(plot, windows, release)
        return plot

    def powerdown_state(self, tag, params, harness, netlist, before) -> dict:
        """Every net of the power-down .op at the first of SEED_GMINS that converges, seeded by
        powerdown_seeds()."""
        circuit = self.circuit(params, netlist=netlist,
                               harness=harness if harness is not None else harness_text())
        for k, gmin in enumerate(SEED_GMINS):
            control = (OP_OPTIONS + "\n" + (before + "\n" if before else "")
                       + f"option gmin={gmin:g}\nop\nwrite $RAW")
            try:
                _, plots = self.run(f"{tag}_pdop{k + 1}", circuit, control,
                                    nodesets=powerdown_seeds(self.vdd))
            except SimError:
                if k + 1 == len(SEED_GMINS):
                    raise
                continue
            return last_values(plots[0])

    def _transient(self, tag, params, t_stop, windows, t_max, t_step, harness, netlist, before, saves,
                   seeds=None, guards=()):
        fine = sum(b - a for a, b in windows)
        flat = t_stop / FINE_STEP
        guarded = fine / (GUARD_MEAN * FINE_STEP) + (t_stop - fine) / t_max
        extra = ""
        tmax = t_max
        if windows and flat <= guarded:
            tmax = min(t_max, FINE_STEP)
        elif windows:
            extra = guard_sources(windows, FINE_STEP)
        if tmax > FINE_STEP:
            for k, (a, b, bound) in enumerate(guards):
                extra += guard_sources([(a, b)], bound, prefix=f"x{k}_")
        nets = " ".join(dict.fromkeys(TRAN_NETS + tuple(saves)))
        control = OP_OPTIONS + "\n" + (before + "\n" if before else "") + (
            f"save {nets}\ntran {t_step:g} {t_stop:.12g} 0 {tmax:g}\nwrite $RAW")
        circuit = self.circuit(params, netlist=netlist,
                               harness=(harness if harness is not None else harness_text()) + extra)
        _, plots = self.run(tag, circuit, control, nodesets=seeds)
        return plots[0]

    def check_sequence(self, plot, windows, release: bool = True) -> list:
        """Every release in a transient had SET, T1 and ISOK high, and it and the end of its hold lie
        in a window whose longest step is FINE_STEP; the releases (meas.sequence.Release)."""
        t = np.real(plot.scale)
        try:
            waves = {k: np.real(plot[v]) for k, v in RELEASE_NETS.items()}
            events = release_events(t, waves, self.vdd)
            check_steps(t, windows, FINE_STEP)
        except (KeyError, ValueError) as exc:
            raise SimError(f"release sequence: {exc}") from exc
        if events and not release:
            raise SimError(f"release sequence: REL rose at {events[0].time * 1e6:.4g} us in a bench "
                           "that holds the kick")
        for ev in events:
            window = next(((a, b) for a, b in windows if a <= ev.time <= b), None)
            if window is None:
                raise SimError(f"release sequence: REL rose at {ev.time * 1e6:.4g} us, outside every "
                               "bounded-step window (a release with no EN rise before it)")
            if (ev.hold_end is None and t[-1] > window[1]) or (ev.hold_end or 0) > window[1]:
                raise SimError(f"release sequence: the hold after the release at "
                               f"{ev.time * 1e6:.4g} us did not end by {window[1] * 1e6:.4g} us, "
                               "the end of its bounded-step window")
        return events

    def settle(self, params: dict, t_stop: str = "110u", t_step: str = "0.1u") -> object:
        """A transient from power-down (EN rises at t_on, and at t_on2 if in the run); its plot."""
        stop = spice_number(t_stop)
        edges = [spice_number(params.get(k, d)) for k, d in (("t_on", "5u"), ("t_on2", "2"))]
        return self.transient("tran", params, stop, edges, t_max=spice_number(t_step),
                              t_step=spice_number(t_step))

    def op(self, params: dict, state: dict, analyses: str = "", tag: str = "op") -> list:
        """The two-pass operating point from a settled state {net: volts} (module docstring).

        Returns the second .op's plot, then the plots that `analyses` wrote ($RAW2 ..), which run
        after it in the same deck (with the op-to-transient fallback still off)."""
        circuit = self.circuit(params)
        ctl = f"{OP_OPTIONS}\nop\nwrite $RAW"
        seeds = {n: state[n] for n in STATE_NETS if n in state}
        try:
            _, plots = self.run(tag + "1", circuit, ctl, nodesets=seeds)
        except SimError:
            # The 2T nodes settle in seconds at the cold corners, and without the kick's precharge
            # (make nokick) in milliseconds, so a transient that ends sooner seeds them far from
            # their DC point (trimstep at sf_cold, 2 s after a code change): they are seeded again
            # from the power-down .op at the same code, VREP as the always-on replica takes it and
            # VREF, its copies VW and VR, at VREP too (within the release budget in run), and the
            # .op is run once more.
            down = self.powerdown_state(tag + "_replica", params | {"en_dc": 0}, None, None, "")
            vrep = down["v(xdut.vrep)"]
            seeds |= {n: vrep for n in REPLICA_NETS + VREF_NETS}
            _, plots = self.run(tag + "1_reseeded", circuit, ctl, nodesets=seeds)
        control = ctl + ("\n" + analyses if analyses else "")
        return second_pass(lambda seeds, name: self.run(tag + name[2:], circuit, control,
                                                        nodesets=seeds)[1],
                           last_values(plots[0]), state)


def second_pass(run, first: dict, state: dict):
    """The second .op of the two-pass scheme: run(seeds, tag) from every net of the first .op with
    the latch's nets from the settled state. Where that fails (trim at sf_cold, four codes of 16,
    with the replica's well buffer in), it is run once more from the first .op's nets alone; the
    benches check the latch's state in what it gives."""
    seeds = {n: (state[n] if n in LATCH_NETS and n in state else v) for n, v in first.items()}
    try:
        return run(seeds, "op2")
    except SimError:
        return run(first, "op2_from_op1")


def last_values(plot, at: float | None = None) -> dict:
    """Every settable net's value at a plot's last point, or at time `at` of a transient (branch
    currents and device nets left out)."""
    out = {}
    for name in plot.names[1:] if plot.names[0] == "time" else plot.names:
        if name.startswith("v(") and "#" not in name and name not in DRIVEN_NETS:
            wave = plot[name]
            out[name] = float(wave[-1] if at is None else
                              np.interp(at, np.real(plot.scale), np.real(wave)))
    if not out:
        raise SimError(f"no node voltages in plot {plot.plotname}")
    return out


def last_rise(plot, name: str, vdd: float) -> float:
    """The last rising crossing of a net at vdd/2 (an EN edge on the pin)."""
    rises = crossings(np.real(plot.scale), np.real(plot[name]), vdd / 2, name=name)
    if not rises:
        raise SimError(f"{name} never rises through {vdd / 2:g} V")
    return rises[-1]


def until_decided(bench: Bench, run_lengths, transient, run_params: dict, edge,
                  outputs=("i(vma)",)):
    """The run lengthening of the start-up benches: for each run length in turn, transient(run)
    gives the plot, nbsim's two-pass .op in run (run_params) the final currents, and
    meas.metrics.settle() each output's settling from edge(plot). Stops at the first run whose
    outputs are all decided; a run that ends before the latch's release goes on to the next length.
    Returns (transient, .op, {output: Settling}, runs)."""
    for runs, run in enumerate(run_lengths, 1):
        tran = transient(run)
        if value(tran, RELEASE_NETS["rel"]) < bench.vdd / 2 and runs < len(run_lengths):
            # not released yet (make nokick's variant, which T2 releases later): no state in run to
            # seed the .op from, so a longer run
            continue
        (op,) = bench.op(run_params, last_values(tran), tag=f"op_run{runs}_")
        t0 = edge(tran)
        t = np.real(tran.scale)
        try:
            result = {n: settle(t, np.real(tran[n]), t0, value(op, n)) for n in outputs}
        except ValueError as exc:
            raise SimError(f"settling: {exc}") from exc
        if all(s.decided for s in result.values()):
            break
    return tran, op, result, runs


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

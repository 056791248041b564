# NarrowBias design notes

Each design failure met so far: what failed, its cause, its fix. Runs are schematic runs of the whole
circuit unless a note says otherwise.

## Circuit

- **Picoampere floor on VREF.** With MOS junction areas left at zero, the 2T's nodes carried a leakage
  floor near 1e-14 A that no device explained. Cause: zero `ad as pd ps` leave the kit's junction models
  without geometry. Fix: every MOS carries its drawn one-finger geometry (0.29 um of diffusion each side).
- **Ratio mirrors off by several percent.** Mirror legs drawn as one device of W = k x unit missed their
  ratio. Cause: the wider device fell in another model bin. Fix: every ratio is built from identical unit
  devices (separate instances, so that each draws its own mismatch).
- **20 uA crowbar after release.** A timer node, no longer charged after release, drifted to its
  inverter's threshold. Fix: the timer capacitors are emptied by KICKB in run (and by ENIB in
  power-down), so no timer node rests mid-rail.
- **-16 mV step on VREF at release.** The follower's switches dumped their channel charge into the bare
  VREF node (about 0.1 pF). Fix: a 2 pF MIM capacitor on VREF.
- **VREP pulled by the follower's input.** The follower's input device coupled about 3.5 mV into VREP at
  enable and release, when its well sat on VDDI. Fix: the follower pair's wells on VDD, and a 4 pF MIM
  capacitor on VREP.
- **Open trim groups leaked 19% of the 2T current at ss_cold.** Trim units disconnected by one switch
  left their gates floating. Fix: each group's gate is switched to VSS (unit on) or to VREF (unit off,
  zero VGS) by stacked long switches, so no gate floats.
- **Line sensitivity 2.5 %/V at tt, 3.2 %/V at ss_cold (row: 1.5 %/V).** Runs: `line`, schematic. VREF
  moved 5.2 mV/V (M2's DIBL at L = 3 um) and the OTA's input error 7.4 mV/V: Mp's gate must follow VDDI,
  and the first-cut 5T OTA had 43 dB of gain (gm 2 uS against 15 nS of output conductance at 0.12 uA
  per side). Fix, in part: M2 80/10 (2.3 mV/V; L = 15 and 20 gained nothing: the remaining slope does
  not scale with L) and an OTA of lvt 8/16 over nfet 0.5/20 loads (about 50 dB: the lvt pair's output
  conductance limits it, and neither wider pairs nor stacked devices gained more than 1 dB). Now
  1.14 %/V at ff_hot and 1.54 %/V at ss_cold, where the row still misses (`signoff/pending`).
- **Power-down .op failed at ss, 0 C with 0.42/20 OTA loads.** Gmin stepping, source stepping and the
  transient op all failed from the power-down state; 0.5/20, 1/20 and 0.42/16 converged. Fix: 0.5/20.
- **-16 mV step on VREF at release with the 8/16 OTA pair (tt).** The start current over-biased the OTA's
  tail during the kick (VBP at 0.15 V); when it stopped, the tail node fell 160 mV and coupled into VREF
  through the pair's 1 pF gate after the follower had let go. Fix: a two-step release: the start current
  stops at release, the follower holds VREF until a hold timer (about 3 to 5 us) runs out.
- **+2 mV step on VREF at the end of the hold (tt).** The kick's 7 uA of bias stopped on VDDI, and the
  header let VDDI jump 20 mV, which moved VREF through M2 and the OTA pair. Fix: the kick's bias on VDD.
- **Release latch metastable in the .op at ff_hot** (REL = RELB = 0.83 V). The timers were emptied in
  run, so SET fell after release and the latch was a bare bistable with EN high. Fix (circuit): the
  timer capacitors are held at VDDI in run, so SET stays asserted while EN is high and run is the
  latch's only DC state; SET is gated by ENI so that a short EN-low pulse still resets it.
- **84% low after a supply ramp at ss_cold, 300 ms on.** The always-on replica charges VREP from zero at
  about 1e-13 A into 4.4 pF, for seconds; the kick released on loop current with VREF far low. Fix: a
  power-on timer on VDD pulls VREP above its settled value for about 10 us after the ramp; the 2T
  discharges an excess fast (exponentially, through M1) but charges a deficit slowly. The final
  approach is still VREP's own time constant, about 0.5 s at ss_cold.
- **Start-up under mismatch missed at ss_cold** (8 of 30 fixed-seed samples never settled; 1 of 30 at
  tt). After release the main 2T corrects with a time constant near 0.7 s at ss_cold, so the release
  error must stay within 1% by itself, and the follower's offset (about 2.7 mV sigma, plus +2.5 mV
  systematic from its 38 dB of gain) did not fit 4.3 mV at 3 sigma. Fix: the follower is auto-zeroed
  inside the hold after release: a nulling twin of its sense input (XFX) on a held 2 pF node, sampled
  with both main inputs on VREP, then the nulled follower drives VREF to VREP. Release error at
  ss_cold +0.28% (was +0.92%); 30 of 30 samples within 60 us at tt and at ss_cold.
- **Sampling the auto-zero during the kick, up to release, left +0.2% (ff_hot).** VREF was still
  moved by the start current and the settling loop when the hold node was held. Fix: sample after
  release, inside the hold.
- **Remaining main-to-replica gap at ss_cold (about 1.4 mV before the 2T's current was doubled).** Found
  by removing each load in turn: the follower switches' off leakage 0.49 mV, ref2t's power-down hold
  switch 0.28 mV, the OTA input gate 0.13 mV, the follower gate on VREP 0.05 mV, the power-up aid
  0.08 mV. Dummy leakage devices on VREP changed nothing. Open; doubling the 2T's current halved its
  share.
- **Well follower overshot by 70 mV after the kick's ramp (block run, 0.12 uA tail).** With two
  stacked 1/8 tail devices the follower's diode node FD (two 8/16 nfet gates, about 2 pF) slewed at
  its half of the tail, so VW ran 50 to 100 mV behind VREF on the ramp and 70 mV above it for about
  10 us after. Fix: one 1/8 tail at 0.25 uA (VW within 5 mV of VREF on the same ramp at every
  corner). In the whole circuit the kick over-biases that tail through VBP, so VW leads VREF while it
  rises; at release the tail current drops, VW dips 60 to 100 mV for about 2 us and VREF 11 mV for
  about 1 us through the input pair's gate, while the kick's follower still holds VREF.

- **TC after trim at sf_cold 198.6 ppm/C, ref2t_leak 4.04%** (CI run on commit 8cf167e, extracted
  core). The M1 array's n-well sat on VREF, so the units' drain junctions (p+ on VSS in that well) and
  the well's own junction to the substrate loaded the 2T's node: 2.6 of the 4.04 points at sf, 0 C
  and about a third of M2's 18.7 pA at sf, 70 C, growing with temperature. Fix: the well on VW, which
  a follower of VREF inside nb_ref2t holds (lvt 16/16 pair, 8/16 loads, tail from VBP). The first
  plan put the well on VR, the converter's resistor top, which the OTA already holds at VREF; its
  review (C1) found that VR - VREF moves 6.3 mV/V with the supply at fs, 70 C, and the body effect
  (0.28 to 0.49 of a well-to-source step reaches VREF) would have added about 0.28 %/V of line
  sensitivity. With the follower VW - VREF moves by microvolts over the supply range, and trim at
  sf_cold gave 52.9 ppm/C at code 9 (schematic).
- **ref2t_leak still 1.62% at sf_cold with the well off VREF.** Ammeters on every device terminal at
  VREF in the run .op (schematic, sf_cold, code 8) found M2 sourcing 32.97 fA and the nine on units
  taking 32.53 fA; the rest went into the n+ junctions of the trim stacks. Each of the three on stacks
  (XSR0B..XSR2B, which tie the off groups' gates to VREF) passed 0.127 fA into its own and the off
  stacks' junctions on SRk and Gk; the off stack, the hold and the kick's three switches took 0.02 to
  0.04 fA each. Fix: the off groups' gates go to VW instead of VREF (their VSG is then the follower's
  offset, under a millivolt), so the stacks' junctions load VW. ref2t_leak 0.28% and TC after trim
  29.8 ppm/C at code 11 at sf_cold (schematic). The replica's stacks stay on VREP: on VWR a code
  change drew the group gates' charge from the well buffer, whose output stage moves at femtoamperes
  at sf, 0 C, and VWR was still 22 mV below VREP 2 s later (trimstep at sf_cold, schematic). On VREP
  their junctions take about 0.5 fA of the replica's 66 fA there, about 0.2 mV of VREP.
- **The kick-enable gate tripped from REL at 0.81 V at sf_cold, against the 0.80 V at which the
  benches read the release's causes (review K2).** With pfet_01v8 series devices the trip sits near
  the pfets' threshold at sf, and a DC sweep of REL on the gate alone moved it by at most 0.06 VDD
  for a 0.42/16 nfet or 10 um pfets. Fix: lvt series pfets 2.52/0.35 against a 0.42/2 nfet: 0.61 VDD
  at sf_cold, 0.65 at ss_cold, 0.71 at tt, 0.77 at ff_hot, 0.80 at fs_hot (the same sweep).

## Corners, supply steps and power-up

- **VREF at 0.13 V instead of 0.435 V at sf, 0 C (nb_ref2t alone; the whole circuit's run .op gave
  0.04 V).** M2 sources 34 fA there (the lvt pfet at its slowest), and every nfet that was off at
  VGS = 0 with a terminal on VREF sank a few fA (the nfet at its fastest): each trim group's off stack,
  the power-down hold, and the follower's switches XSO and XSS. Found by removing each load in turn and
  by ammeters on every device at VREF and VREP in the power-down and run .op. Fix: the middle node of
  every off stack is lifted while it is off, so the nfet on VREF's side sits at VGS = -VREF; in the kick,
  weak pull-ups hold the follower's switch nodes at VDD outside the hold. nb_ref2t alone is now within
  0.6 mV of the same 2T with ideal gate ties at tt, ss_cold, ff_hot, sf_cold, fs_hot and at the cold
  and fast crossings (codes 0, 8 and 15). Two first tries failed: a pfet bootstrap on the XSR stacks,
  off while its drain passes VREF with gate and well at VDDI, leaked 7 fA into VREF at ss, 0 C (an
  nfet is used there); and the off units' gates tied to VDDI instead of VREF made their GIDL pull VREF
  104 mV low at sf, 0 C, code 0.
- **VREP in power-down 0.382 V at sf, 0 C.** The follower's sense node SB sat between XSZ (to VREP)
  and XSS (to VREF, held at VSS in power-down); the two off switches sank 28 fA, 41% of the replica's
  current. Fix: SB pulled to VDD outside the hold (0.4346 V, the ideal 2T's 0.435 V).
- **The follower ran at 2.5 uA in run and 4 uA in power-down** (iq 5.3 uA at tt, pd 4039 nA at ff_hot)
  once its output BO was pulled up: BO at VDD drove the buffer's pfets backwards, FTAIL rose and XFA and
  the loads turned on. Fix: XSO is split by a second switch XSOB and the pull-up holds the node between.
- **A 100 mV supply step in run left output A 2.3% off 100 us later at tt.** An .ac from VDD in the run
  .op gave 11.7% of the step on VREF at 1 kHz: the V-to-I pair's body effect through its gate
  capacitance about 4.5 points, the on trim switches' channels (gates at VDDI) 2.3, M2's drain junction
  1.4 and its overlap 1.1. VREF then recovers with the 2T's own time constant (seconds at the cold
  corners). Fix: the pair 2/16 instead of 8/16, trim switches 0.42/0.5 instead of 0.42/4 (the bootstraps
  took away the reason for L = 4), M2 as two fingers on one drain, and 4 pF on VREF instead of 2 pF:
  1.9% of the step at ss_cold, vstep 0.47% at tt (schematic). Two tries failed review or a row: 16 pF on
  VREF alone (vstep -0.56% at ss_cold) slowed the follower's auto-zero past its phases and the main
  2T's recovery after a supply ramp (ramp_final +3.3% at ss_cold); the pair's wells on TAIL halved the
  coupling but took away the body effect's lift of the OTA's output range, so the OTA's gain fell to
  28 dB and line sensitivity rose to 1.86 %/V at fs_hot, and with the full start current the OTA's
  output stuck high there and the latch never released.
- **Auto-zero short of settling with 4 pF on VREF.** With a 6 mV offset put in the follower's input in a
  scratch copy, the release error at ss_cold was 0.81% (0.46% with 2 pF). Fix: T6 and T7 as long as T3
  (21 x 21 um capacitors): 0.34%, start-up 24.7 us at ss_cold.

## The slow skew's time constants

At sf, 1.6 V, 0 C M2 carries 33 fA, so the 2T's node moves at about C n UT / I, seconds with the
4 pF on VREF and VREP. Two project rows meet that time constant and miss there; each has three
recorded attempts.

- **trimstep_startup (code 8 to 3 in power-down, EN 2 s later).** (1) As landed: 4000 us, a lower
  bound (CI runs on commits b380312 and 8cf167e). (2) Both arrays' wells on followers (the
  replica's buffer since withdrawn): 4000 us, with VREP 7.4% below its code-3 value at EN
  (schematic, trimstep at sf_cold, commit 8cc80f4). (3) XCREP at 1 pF instead of
  4 pF, to let the replica move four times faster: 4000 us, and VREP 9.6% low at EN (same run with
  `-D ipdir` on a copy). The third shows the cause: turning the group of eight units off charges
  their gates from VREP, a dip of tens of millivolts, and the replica climbs back at 66 fA, so a
  smaller capacitor dips further for the same climb. The set-up time that the step needs at
  sf_cold was measured instead: met with 12 s (22.7 us), missed with 8 s (VREP 2.0% low at EN)
  (`-D trimstep_setup=12` and `=8`, schematic, commits 31f053a and 8cc80f4). The port contract
  states 12 s there; larger steps need longer (review D1).
- **ramp_final (output A 3 s after a supply ramp against the .op).** (1) As landed: +5.89% (CI run
  on commit 8cf167e). (2) Both arrays' wells on followers (the replica's buffer since
  withdrawn): +4.92% (extracted, whole sign-off run on commit 4d368e2). (3) XCREF at 1 pF instead of 4 pF, for a main 2T four times faster: +0.43%, met, but
  vstep rose to +2.17% against its 1% row (schematic, ramp and vstep at sf_cold, commit 31f053a),
  so it is not taken. After the kick lets go, 1.4 to 2.3 ms after the ramp, VREF approaches its
  DC point with the main 2T's own time constant, and the VREP that the kick copied is itself
  seconds from its point. The capacitance on VREF is what vstep needs, and more M2 current is what
  ipd at ff_hot cannot give (review S2), so the row stays open at sf_cold.

- **firstedge_startup (the first EN rise 5 ms and 20 ms after a power-up with EN low).** The
  supply-rise detector's aid pulls VREP to about VDD - 0.9 V while the supply rises, and afterwards
  the replica sheds the excess through its M1 array, whose current falls exponentially as VREP nears
  its point. From high above, the excess after a time t is about -n UT ln(1 - exp(-t / tau)),
  whatever the level that the aid left, with tau = C n UT / I of the replica (C is XCREP's 4 pF
  and the replica's own 0.4 pF). The kick copies that VREP onto VREF, and the main 2T then needs
  its own time constant. Three attempts, firstedge on the schematic with `-D ipdir` on copies of
  commit 1064f15's ip/: (1) as built: 5 ms after the ramp +2.5% at tt, +34.5% at ss_cold, +46.5%
  at sf_cold; met from 20 ms at tt, 2 s at ss_cold, 8 s at sf_cold. (2) XCREP at 1 pF: met from
  5 ms at tt, 0.5 s at ss_cold, 2 s at sf_cold. (3) No XCREP at all: met from 5 ms at tt, 0.2 s
  at ss_cold, 1 s at sf_cold. Neither is taken, since both still miss the row at the cold corners
  by a hundred times, and XCREP is what holds VREP against the charge that each kick moves onto it
  (the follower's input at enable and release; on the extracted core also VREP's 3.4 fF to the T2
  timer's node, which rises by the supply in each kick, about 1.2 mV on 4.4 pF and three times that
  on 1.4 pF, estimated from the extracted capacitance). Meeting
  100 us from 5 ms at sf_cold needs a tau near 2 ms, against about 2 s there (M2 carries 66 fA),
  and a faster replica made of the same units has the same tau on its own capacitance. The
  row stays open, and the port contract states how long after a power-up the first rise meets it.

## Simulation

- **.op of the whole circuit failed at ss, 1.6 V, 0 C with reltol = 1e-4.** The picoampere nodes jitter
  by about 1e-4 between Newton iterations. Fix: reltol at ngspice's default 1e-3, with gmin = 1e-17 S and
  abstol = 1e-16 A (far below the 2T's currents; second design review, case 3).
- **The op-to-transient fallback hides a failed .op.** `optran 0 0 0 1n 0 0` gave a wrong operating
  point without a word. Fix: `optran 1 1 1 0 0 0` before every DC-type analysis: direct Newton, gmin and
  source stepping, and no transient fallback; a failed .op fails the bench.
- **The .op put the release latch at its metastable point at ff_hot** (REL = RELB = 0.83 V), even with
  nodesets at every net taken from a settled transient. Cause: direct Newton did not converge from the
  transient's last point (the follower's and timers' nets float in run and hold charge that is no DC
  value), and gmin stepping drops the nodesets and follows the latch's symmetric branch. Fix (benches):
  a two-pass .op (benches/nbsim.py): the first from nodesets at the loop's and kick's main nets, the
  second from every net of the first with the latch's nets from the transient; the second converges by
  direct Newton iteration. Seeding every net from the transient in the first pass made it fail outright at
  ss_cold.
- **Output current rang by 5% point to point in the settled loop at ss_cold.** Cause: the trapezoidal
  rule's numerical ringing (the dc bench's op-against-transient check read 7% off). Fix: `method=gear`
  in the sign-off options, for every deck.
- **The trim's .dc temp sweep lost the latch at ss_cold** (REL 0.66 V, or source stepping failed at
  14 of 16 codes). Each point failed direct Newton from the harness' nodesets and restarted through
  gmin and source stepping. Fix: the two-pass .op before the sweep; every point then converges directly.
- **ngspice stopped on the ff pfet_01v8 model** ("Pclm is not positive") in decks run outside signoff.
  Cause: the kit's models need `set ngbehavior=hsa` and `set ng_nomodcheck` before the netlist is read.
  Fix: the command benches write them into a `.spiceinit` in their run folder.

- **Dummies on VREF moved the simulated VREF.** With nb_ref2t extracted, VREF at sf, 0 C read 5 mV
  above the schematic's, and the 2T's balance showed more current into the M1 array than M2 gives.
  The 29 dummies of the array, every terminal on VREF, did it: removed from the extracted netlist,
  VREF agreed with the schematic; 29 such devices added to the schematic moved it by 4 mV, although
  each carried under 0.01 fA and tighter abstol, reltol or gmin changed nothing. Fix (layout): the
  dummies are gates alone, with no diffusion, so they extract as no device (nb_ref2t and the replica).
- **A transient's first .op fell back to a transient from zero at tt, 0 C** (trim bench, kick
  extracted). ngspice then ramps every source from zero, which the supply-rise detector reads as a
  power-up: RAMP held the kick for milliseconds and no code released in the 150 us transient. Fix:
  every .op in the benches, a transient's first one too, runs without the fallback (a failed one
  fails) and with 5000 direct iterations and 50 gmin steps, which that .op needed.
- **The extracted kick's .op in run did not converge at ss_cold and sf_cold.** Newton oscillated on
  the nodes between the series pfets of T1 and T2, which rest on leakage alone in run. Fix (circuit):
  T1 and T2 charge through one device each (1/4 and 1/8 instead of two and four 1/2 units in series).
  The dc bench's compliance points then failed after a reset at ss_cold; they are now moved by alter
  from the run .op, so each .op starts from the one before.

- **With the core extracted, .op decks at 0 C failed at tt, ss and ff** (CI run on commit a9fb7b8:
  the trim bench lost 7, 12 and 3 of 16 codes; line at sf_cold lost 1.98 V). The trim bench's decks
  ran without the project's iteration limits (100 direct iterations); with them, the tt deck
  converged directly. The power-down .op at the start of trim's transient at ff, 1.98 V, 0 C, code 2,
  failed with every stepping, and converged from VREF and VDDI at 0 V and VREP at 0.45 V. line's
  1.98 V .op, seeded from the 1.6 V transient at sf_cold, failed. Fix (benches): trim uses the project's
  .op options; a transient from power-down seeds its first .op at the power-down state of its main nets,
  and where that still fails (ff and sf at 0 C, kick extracted, three to six codes of 16 after the
  change of KICK's gate), seeds every net from a power-down .op at gmin = 1e-15, after which the .op
  at the project's gmin converges directly; line walks the supplies out from the corner's own, each
  .op seeded from the nearest one found. With the kick's schematic the same power-down .op converged
  unseeded; the extracted block differs at DC only in its split fingers and junction geometry.
- **CI took about 80 minutes** (fresh clone of commit a9fb7b8, 8 cores, with `make crossings` beside
  it). At about 3 ms a time step for the whole circuit, the bounded step (10 ns for 100 us after each
  EN rise) set the cost: 34000 steps a start-up sample, whose last 200 us were still at 10 ns. Fixes:
  the startup bench's first run ends with its window (decided at tt in one run, 16.60 us against
  16.60 us); dc, line and trim transients shortened; a release that no EN rise explains gets a 45 us
  window instead of 120 us; long runs bound the step in their windows with a sine guard instead of
  breakpoints. The first guard, calibrated on the guard alone, let the step reach 10.9 ns inside
  trimstep's window (the sequence check failed the bench); recalibrated in the powerup bench's run,
  where the longest step was 17.4 ns against a 20 ns bound. Two sines that cancelled each other
  after the window left a residue whose current, against abstol = 1e-16 A, held the step short to
  the end of the run (88064 points in a 3 ms ramp run); the guard is now a pair of B-sources that are
  exactly zero outside their window. The ramp bench's longer runs released up to 150 us earlier than
  the first (RAMP's fall, integrated at their coarser step), outside the first run's window, and each
  was run twice; they now keep the first run's step up to its release. CI then took 33 minutes
  (commit 0f601a1). Last, the bounded step went from 10 to 20 ns: the 40 ns flip of review R4 came
  2 us after EN in a latch that was free from EN's rise, while the latch is now forced in kick until
  T1 and every release is still checked (startup at ss_cold: 27.71 us against 27.72 us at 10 ns).
  CI then took 28 min 19 s (commit 58adf38) and 29 min 32 s (commit 889c457), close to the 30 min
  that CI is allowed; the mismatch rows (90 start-up and 60 power-up samples) take most of it.
- **RAMP fell before the powerup bench's guarded window** in 6 of 60 mismatch samples of the 10 ms ramp
  (CI run on commit 0f601a1), once the window opened 3 us before the coarse run's fall and the coarse
  step was 10 us: the judged run's fall came up to 6 us earlier. The window now opens at least four
  coarse steps before it.

- **KLU was tried for CI time.** On a startup transient at tt it was 12% faster than ngspice's default
  Sparse solver and 5 to 20% on other decks, but the seeded first .op of the dc bench at sf_cold,
  which Sparse solves, did not converge with it. Not used.
- **CI took 35 min 19 s on commit 9679098 in the issue's run, and 32 min 20 s here for the whole
  circuit's configuration alone with other work on the machine** (user time 210 minutes). The
  mismatch rows' 60 power-up and 90 start-up samples, the trim search and the ramp bench took most
  of it. Changes, none of which drops a corner, sample or row: the startup bench kicks once from the
  settled power-down state (its second kick after a 2 us EN-low pulse is now one of the glitch
  bench's five pulses; 16.72 us against 16.69 us at tt); the ramp bench lengthens its runs 3 ms,
  30 ms, 3 s, since every run starts again from zero and costs about as much as the first (ss_cold
  in 3 min 19 s against 9 min 30 s, same figures); the trim transient is 66 us instead of 80 us
  (same codes and TC at tt). A first cut also ran each powerup ramp once, at a coarse step until
  RAMP fell, where ngspice stopped, armed a sine guard and resumed (27 s against 44 s at tt); in the
  next whole run 25 of its 60 mismatch samples failed the bench's step check, since where RAMP falls
  slowly (10 ms ramp) ngspice resumed with a step of microseconds, the guard's sine aliased at it
  and its truncation error never cut the step (518 ns inside the window). The powerup bench is back
  to its coarse and judged runs. After that run the bounded step after each EN rise went from
  100 us to 50 us (the latest hold ended 30.3 us after its edge in its 94 start-up runs, and
  check_sequence fails a hold that ends outside its window), and the startup bench's first run
  from 60 us to 45 us after the edge (each of those 92 runs, cut at 40 us, decided the same
  figure).
- **The two-pass .op failed after the ramp bench's 3 s run at sf_cold** once the replica's well had
  its buffer: VWR was not among the seeded nets, and the buffer, a femtoampere circuit at sf, 0 C,
  was still far from its DC point at the end of the transient. Seeded from the transient, the .op
  converged directly. VW and VWR are now among nbsim's state nets and power-down seeds.

## Layout

- **The drawn nb_vtoi moved the OTA's offset at ff.** The first cut split Mp and Mc into fingers of
  W = 1.75 um and the input pair into fingers of W = 2 um. With VREF held at 0.45 V (vtoi deck, ff, 1.98 V),
  VR - VREF drifted by 4.8 mV from 0 to 70 C on the extracted block against 1.1 mV on the schematic, and
  IIN read 1.6% high at 70 C. Cause: the narrower fingers fall in other model bins (no change of wiring
  did it: with the schematic's widths put back into the extracted netlist, it gave the schematic's
  figures). Fix: Mp and Mc as ABBA fingers of W = 3.5 um, the pair as a cross-coupled quad of W = 4 um
  (drift 2.4 mV); at each corner's own VREF the extracted block is within 0.17 mV of the schematic.
- **A 1 um finger of the lvt pair took the model bin below.** With the input pair at 2/16, the
  cross-coupled quad needs fingers of 1 um, and at W = 1 ngspice picks the pfet_01v8_lvt bin for
  0.55 to 1 um. Fix: fingers of 1.005 um, in the 1 to 3 um bin of the 2 um schematic device (LVS sizes
  0.5% apart). Even in one bin a 1.005 um finger carries 22% more current per micron than a 2 um one
  (narrow-width effect, one-point .op at tt), which both halves of the pair share: the offset on the
  extracted block is within 0.3 mV of the schematic's at every corner (vtoi bench,
  `signoff sim signoff/nb_vtoi.toml vtoi` with and without --schematic).

- **Two lvt diffusions side by side failed lvtn.2 in the redrawn nb_kick.** The well buffer's XWO
  beside the follower's pair, and XWB beside the mirror loads, sat at the rows' usual 0.6 um, so
  their lvtn implants (0.18 um around each diffusion) came 0.24 um apart against 0.38 um. Fix:
  neighbouring lvt diffusions in a row are placed 0.8 um apart.

- **Each kick drained VREP through the auto-zero switch on the drawn kick.** With EN high for
  200 us in every 20 ms (dutycycle bench, extracted core, commit 1064f15), VREP fell 0.24 mV a
  period at ss_cold and 0.21 mV at sf_cold, 1.06 and 0.90 fC a kick. The replica restores a
  displaced VREP by only about 3% a period at ss_cold and 0.5% at sf_cold, and its restoring
  current below the point is at most its M2 current, so VREP's periodic state lay 8.0 mV low at
  ss_cold and about 155 mV low at sf_cold, where that largest restoring current just meets the
  drain. Start-up then ran past the 200 us on-time at both. Cause: the drawn SB node coupled 18 fF to nets
  that switch (SET 7.5 fF on the neighbouring right spine, KICK2 2.6, SSG 1.1, the T6 chain about
  0.2 each), and any charge that these move onto SB between XSS opening and XSZ opening (phase B)
  stays on VREP. The schematic has none of it. Fix: SB on a short spine of its own between the
  left spines and the rows, XSZ and XSS moved into the row under the follower, SB's tracks beside
  static nets only, a VDD shield over XSP's gate, and the hold capacitor's plate over SB's wiring.
  SB now couples 0.06 fF to nets that are not static (VREP's own couplings unchanged), a kick
  leaves +0.056 fC at ss_cold and +0.022 fC at sf_cold, and VREP's periodic state is within
  0.2 mV of its settled value at both; start-up in every period 28.8 us at ss_cold and 25.1 us at
  sf_cold (dutycycle bench on this change's circuit). The first kick after a long power-down
  still lifts VREP by about 0.55 mV, which the replica sheds in the following periods. Under
  mismatch the drain moves: three fixed-seed samples at sf_cold (a scratch copy of the
  configuration with 3 samples on the row) gave +0.076, -0.270 and -0.057 fC a kick, VREP's
  periodic state +0.7, -11.6 and -3.4 mV, and start-up 25.7 us, past the on-time, and 25.8 us. The
  drain follows the follower's offset before its auto-zero (VREF - VREP late in phase A, +6.9,
  -8.6 and -0.9 mV in those samples), which SB's own capacitance carries onto VREP when XSZ closes.
  It stays open (signoff/pending, dutycycle_mismatch): the fix changes how VREP is sampled and is
  reviewed before it is built.

## Kick control and bias

Runs are schematic runs of the whole circuit (`signoff sim`, one bench and corner at a time) unless a
note says otherwise.

- **Kick ratios shared one mismatch draw.** The comparator window (XFD1P, XFD2P), the kick bias
  (XKN1, XKP), the start current (XST) and the follower tail (XFT) were `m=` copies, which draw one
  mismatch value for all copies. Fix: each unit is its own instance. Start-up without mismatch
  moved by the solver's step only (startup bench: 12.56 to 12.58 us at tt, 20.05 to 20.04 us at
  ss_cold, 8.43 to 8.34 us at ff_hot). With 30 samples at tt: 11.11 to 13.38 us; all 60 releases
  (first and second kick) by the comparator with SET, T1 and ISOK high, none by T2.
- **Power-up with EN high left the latch to mismatch (review R5).** ENIB stays low on a supply ramp
  with EN tied high, and the skew capacitors on REL and RELB give about 58 pA on a 1 ms ramp against
  latch currents near 1 nA at 0.3 to 0.4 V. Even in kick, nothing held the release until the supply
  had settled. The RC power-on timer of the VREP aid (PC, 1.8 pF through two 0.42/20 pfets) tracks a
  slow ramp and never fired on 1 ms or 10 ms ramps. Fix: a supply-rise detector (a 5 pF capacitor
  from VDD into a diode, its current copied with a gain near 1000 against a strong-inversion pull-up)
  whose RAMP output forces RELB high, empties T1 and T2 and drives the VREP aid; it replaces the PC
  timer. Its tail after the rise is set by C n UT, not by leakage (0.5 to 1.9 ms, powerup bench).
- **First detector sizing missed 10 ms ramps at tt and ff_hot.** With two 0.42/20 pull-up pfets and a
  10/0.5 copy, RAMP fell during a 10 ms ramp (detector alone, tt and ff_hot). Six pfets and a 30/0.5
  copy hold ramps up to about 30 ms at ff_hot, where the pull-up is strongest.
- **A 0.42/20 nfet diode failed the .op at ss, 0 C** (NaN at the first iteration, detector alone), as
  the 0.42/20 OTA loads once did. Fix: 0.5/20.
- **Latch flips without SET once its gate capacitors were removed.** With RAMP forcing RELB, the skew
  capacitors XLCA and XLCB looked redundant; without them the startup bench's coarse step (0.3 us)
  released 2 of 30 tt samples 1.4 us after the measured EN edge with SET, T1 and ISOK low, a
  numerical flip that a 10 ns step does not show. With them back, no sample flipped in either kick.
  They stay as weight on the latch nodes while it is bistable in kick.

- **A release with SET gone at REL's rise (sf_cold, mismatch sample 4 of the startup row, CI run on
  commit a9fb7b8).** DONE set SET, RELB fell, and KICK (then AND(ENI, RELB)) stopped the start current
  as soon as RELB passed its gate's threshold; the follower's current then left the comparator's
  window, DONE and SET fell within 3 ns, with REL at 0.1 V. The latch still flipped by its own
  regeneration, but REL crossed half VDD with SET low, and the bench failed it. Fix: KICK =
  NOR(REL, ENIB), so that the start current stops only once REL has risen, sized so that it trips
  above half VDD at every corner (review K2; 0.81 V at sf_cold, where the series pfets are near
  their threshold and no sizing got much more); the inverter that made KICKB drove nothing after
  the change and is gone (review K3).

- **Which samples the backup timer released** (issue's mismatch item). CI run on commit 889c457:
  in the startup row's 90 samples (30 each at tt, ss_cold and sf_cold) every release after the last
  EN rise came from the comparator (DONE), none from T2; the slowest sample settled in 17.8 us at tt,
  29.8 us at ss_cold and 26.0 us at sf_cold (18.8, 31.4 and 27.2 us on commit 58adf38, before the
  kick-enable gate's resize). In the powerup row's 60 samples (tt and ss_cold, 1 ms
  and 10 ms ramps) every release came from the comparator as well.

- **REL rose with T1 under half VDD** (sf_cold, the schematic run of every bench: startup, loop, trim
  at code 3 and ramp; T1 at 0.76 V). The latch flips from T1 well below half VDD. A DC sweep of T1 on
  the latch alone with SET high puts REL's crossing at 0.58 V at sf_cold, 0.65 V at ss_cold, 0.74 V at
  tt, 0.83 V at ff_hot and 0.91 V at fs_hot, and T1 came out of its two inverters at 10 to 20 mV/ns.
  As RELB fell, the charge of XLB7 and XLB8 pulled the weakly driven T1 back from 1.0 to 0.73 V at
  sf_cold. Most releases that passed had taken one 8 ns step across the edge. With the startup bench's
  first transient rerun at a 1 ns step, T1 at REL's crossing was 0.48 VDD at sf_cold and 0.58 to 0.66
  VDD at the other corners on the schematic, and 0.67 to 0.83 VDD extracted. Sizing XLB7 and XLB8
  cannot lift the trip enough, because XLB8 is near its threshold at 1.6 V and 0 C (XLB7 at 0.42/4
  with XLB8 at 4/0.15 reached 0.84 V). Fix: a keeper XT1F (nfet 0.42/1, gate T1, drain T1B) makes T1's
  buffer regenerative. At the 1 ns step T1 now runs from the latch's trip to 90% in 0.3 to 0.6 ns (7
  to 23 ns before, schematic) and is at 0.97 VDD or more at REL's crossing at every corner, 2.6 to 5.2
  ns after its own crossing on the schematic and 13 to 33 ns extracted. Its rising trip on C1N is
  unchanged (0.68 V at sf_cold), so start-up moved by under 0.05 us (startup bench, schematic and
  extracted). T1 falls again once C1N is below 0.27 V (sf_cold), which XT1R and XT1P reach. The device
  fits in its row, and the drawn block keeps its area.

- **A 20 ns EN-low pulse left the follower off (review G1; glitch bench at sf_cold and ss_cold).**
  The pulse reset the latch and reached the VREF hold, but not the hold chain: C6N and C7N were
  emptied only through T3B and T6B, one stage after another, so T7B stayed low and KICK2 stayed at
  0.03 V. The hold pulled VREF from 0.436 to 0.416 V during the pulse and nothing drove it back;
  output A was 1.1% low 295 us later at sf_cold. Fix: nb_pgate turns EN into one internal enable.
  The input inverter empties a 0.52 pF node P through a 2/0.15 nfet, P recharges through a pfet
  switch that is on only while EN is high and 0.8 MOhm of res_high_po, and a Schmitt inverter on P
  gives ENIB. An EN-low pulse that trips the input now holds ENIB high for 0.36 to 0.63 us, and
  ENIB empties C6N and C7N directly (XT6R, XT7R in nb_kick). Every EN rise reaches ENIB's fall as
  much later, so start-up grows by about that much. An EN pulse that just reaches the input's trip
  empties P only in part; its ENIB pulse was then 0.23 us at ff_hot (a sweep of pulse depth in
  40 mV steps on nb_pgate alone).
- **The power-down .op failed at ff_hot with a full Schmitt trigger on P** (pd bench, extracted
  kick: direct Newton, gmin and source stepping). The same .op already needed source stepping before
  the change. Without the Schmitt's pfet feedback device it converged again, so only the nfet side
  has feedback. That side sets the threshold for the slow rise of P, which is the one that matters,
  since P falls within a few ns.

### Replica well buffer (built, then withdrawn)

The replica's M1 array kept its n-well on VREP in the end. An always-on buffer of VREP for that
well (VWR) was designed, drawn and run through a whole sign-off run (commit 4d368e2), and taken out
for the reasons below; the notes that follow it record its own design failures.

- **Withdrawn: the buffer broke a met row and the operating points.** In that run trimstep_startup
  missed at ss_cold (VREP 1.13% low 2 s after the code step, against 0.42% with the well tied, CI
  run on commit 9679098): a code change kicks VWR through the switched units' gate-to-well
  capacitance, and the charge that the well node once returned to VREP now comes from VREP alone,
  while the buffer's femtoampere output stage follows late (review D1). Two attempts did not mend
  it: a buffer twice as fast (bias 40/10, less compensation) left VREP 1.16% and 1.33% low, since
  a VWR that follows VREP closely loses the body effect that helped VREP up; a capacitor of 2 or
  4 pF from VREP to VWR gave 0.91% and 0.85% (trimstep at ss_cold, schematic, scratch copies at
  commit 8cc80f4), and with the replica's trim stacks on VWR besides, 0.48%. In the same sign-off
  run the .op in run or in power-down failed to converge in four of sixteen trim codes at sf_cold,
  in two of 30 dc and one of 90 startup mismatch samples at tt, and in the model bench at ff_hot,
  where the tied well had converged; seeds for the buffer's nets, a gmin ladder and a second pass
  from the first .op's nets alone mended all but two trim codes. What it bought (vref_release
  within 0.3% at sf, 70 C, where the tied replica keeps about a quarter of its current in its
  well's junctions, review S5) did not outweigh a missed locked-corner row and operating points
  that a mismatch sample can lose, so the crossing stays open in signoff/pending. Its price is
  start-up at sf, 70 C (a crossing, not a locked corner): 11.4 ms, against 24.6 us when both
  wells sat on their own nodes and leaked alike (make crossings, this change and commit 889c457).
- **The nfet bias diode of the well buffer sat at 5 mV at sf, 0 C.** A 2/8 nfet leaks about 18 fA
  at zero VGS there, more than the 4 fA of the lvt bias, so the diode ran out of saturation and the
  tail carried 2.3 times the bias. The buffer's first stage then outran its output pole (23 deg of
  phase margin). Fix: diode and tail are 1/40 (two 1/20 in series), which leaves the tail at 1.4
  times the bias (phase margin 54 to 59 deg at tt, ff_hot, fs_hot and sf at 70 C in the final
  circuit; the cold corners had no converged .op for the probe).
- **The buffer held VWR 250 mV above VREP for seconds after a supply rise.** Its pfet_01v8 mirror
  and output ran with about 0.6 V of VSG, so after the ramp their gates had to slew 0.5 V at the
  tail current (fA at the cold corners), and a Miller capacitor alone coupled every fall of VWR into
  the output's gate, so XWO turned on as XWD pulled VWR down. Fix: lvt mirror loads and output at
  about 100 mV of VSG, XWO held off by RAMP, and most of the compensation from WO to VDD. Power-up
  is still slower than with the well tied (tt 32 ms against 7.8 ms, ss_cold 4.3 s against 0.85 s,
  sf_cold 1.85% off at 12 s against 4.3 s to 1%), since WO still moves at the tail current.

### Moved from the netlist's comments

- **VREP aid with pfets.** A 0.42/4 pfet pair (gates at VDD, junction in the VDD well) raised the
  settled VREP by 2 mV at ss_cold (7% of the replica's current) and made start-up at ss_cold miss
  (+1.4% at release). Nfet followers have only n+ junctions in the substrate on VREP.
- **Follower pair size.** The first cut's 4/2 lvt pair had 5.4 mV sigma of offset, which goes into
  VREF at release; 16/2 has 2.7 mV. L = 8 moved VREP by 2.8 mV at enable (inversion charge, tt);
  16/2 moves it by +0.3 mV at ss_cold and +0.5 mV at tt; a 32/2 pair moved VREP by 19 mV in
  power-down through its gate leakage at ss, 0 C.
- **Follower loads.** 1/8 nfet loads put FA far above VREF; 4/8 brought the systematic offset from
  +2.1 to +1.0 mV at tt and from +3.1 to +2.4 mV at ss_cold (startup bench, 16/2 pair).
- **Longer switches.** 0.42/4 switches on VREF injected -2.9 mV at the end of the hold and cut no
  leakage that mattered (the main 2T's .op VREF moved by 0.06 mV at ss_cold).
- **Auto-zero results.** The follower's offset left at release is +0.45 mV at ss_cold (+2.5 mV plain);
  VREF 10 us after the hold against the .op: +0.28% at ss_cold, +0.09% at tt, +0.04% at ff_hot (plain
  follower: +0.92%, +0.27%, -0.01%). The rest at ss_cold is the main 2T settling 1.44 mV below the
  replica: XSO and XSS 0.5 mV, nb_ref2t's hold switch 0.3 mV, the OTA's gate 0.1 mV (startup runs
  with each load removed in turn).
- **T3 charged from KP.** KP dies with the bias at the end of the hold, so C3N needed a hold pfet gated
  by KICK2; T3 was then a latch of its own in kick, and the follow bench's .op found C3N high with the
  follower off (ss_cold). Now C3N is set by RELB alone. T3's inverter on VDDI pulled VDDI down by
  10 mV just before the switches opened; it is on VDD.

### Simulation

- **The startup bench's coarse step flips the latch.** At its 0.3 us maximum step, 4 of 30 tt samples
  of the landed circuit released in the first kick 2 us after EN with SET, T1 and ISOK low (the
  figure is taken on the second kick, which released properly in all 30). The same samples with a
  10 ns or 50 ns maximum step released at 11.9 to 13.3 us on T1. The powerup bench bounds the step to
  20 ns from 10 us before RAMP falls through the release and checks SET, T1 and ISOK there.
- **The extracted nb_kick alone found no operating point in power-down at 1.6 V, 0 C.** At ss_cold
  and sf_cold, with gmin at the whole circuit's 1e-17, direct Newton iteration and both steppings
  failed although the node voltages had settled within vntol. In power-down the hold timers'
  pull-up stacks and the T2 chain rest on leakage alone. The schematic converged only through gmin
  stepping, and the extracted block's junction geometry (shared strips, split fingers) was enough to
  tip it. Fix: its configuration (signoff/nb_kick.toml) runs at gmin = 1e-16, which moves VREP by
  under 2 mV (1.9 mV at sf_cold on the schematic); schematic and extracted then agree within 0.5 mV
  at every corner.
- **With nb_kick extracted, the whole circuit's first .op in run failed at tt.** In the dc bench the
  direct Newton iteration from the transient's seeds did not converge in ngspice's 100 iterations,
  and gmin and source stepping failed after it. It converged directly with more iterations. Fix:
  nbsim's .op allows 1000 (itl1), which changes nothing where 100 sufficed. At ss_cold and sf_cold
  this is not enough: the .op in run still fails there with the kick extracted (signoff/pending).

## Model

- **The model's .op failed at sf, 1.6 V, 0 C, code 0** with the project's iteration limits
  (itl1 = 5000, 50 gmin steps): direct Newton did not converge and both steppings gave up, while
  ngspice's own limits converged at once at every code. Fix: the model decks of the model bench keep
  ngspice's limits and only switch off the op-to-transient fallback, so that a failed .op still fails.
- **A .dc temp sweep of the whole circuit in power-down did not finish in 4 minutes at tt.** Fix: the
  power-down current for the fit is taken from .op runs at five fixed temperatures, about 1 s each.
- **The model bench's decks did not find the compiled model under signoff.** signoff loads the
  [spice] osdi list from its own start-up file (SPICE_USERINIT_DIR), and the .spiceinit that nbsim
  wrote into each run folder shadowed it. Fix: nbsim writes its own start-up file only when signoff's
  is not there (runs outside signoff).
- **Reltol and the model.** At ngspice's default reltol of 1e-3 a Newton iterate is accepted once the
  currents move by less than 0.1%, so the model's settled current in the bench carries up to 0.1% of
  that error beside the fit's own (the model's own tests run at reltol = 1e-7).
- **The model bench's converter lost its loop at sf_cold** once the main well was off VREF: the 2T's
  span there reaches 0.537 V (code 0 at 70 C), and with the old 10 mV margin the converter's upper
  VREF point, 0.547 V, has no running state at 1.6 V, 0 C (a VREF sweep of the converter deck held
  the loop up to 0.5436 V and lost it by 0.5456 V). The sweeps also followed one another from 70 C
  back to 0 C. Fix: each VREF point in a deck of its own, walked to its point by a VREF sweep from
  the run state, and a margin of 3 mV; model_agree at sf_cold 0.10%, tt 0.13% (model bench,
  extracted core).
- **The duty record's model drew 7.3% less than the transistors at tt** (make duty, 36.92 against
  39.82 nA), once the main array's well had its follower. The model's run supply current came from
  the converter's deck alone (converter and mirror), and the follower's 0.25 uA tail in nb_ref2t was
  in no deck the fit read: 2.775 uA of run current against the transistors' 3.034. Fix: the run
  current is the converter deck's plus the 2T deck's supply current, less that deck's bench bias
  for VBP (iq_ratio 3.00 against 2.75 at tt, model bench, extracted core).

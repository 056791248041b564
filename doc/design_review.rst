Design review table
===================

Every finding of the reviews of NarrowBias, with the case that fails, its severity, the fix (or the
reason there is none) and the run or row that covers it. The plan's review (O, L, B) and the second
review of the plan (cases 1 to 6) read the plan only; the review of the first landed circuit (R1 to R6)
ran its benches at corners outside the first three; the review of this round's changes (V1 to V6, K1)
worked concrete cases through the change plans in scratch simulations before they were built. K2 to
K4 come from a read-through of the kick-enable gate after its change from RELB to REL, by a reviewer
with no part in it, who ran no simulation. S1 to S6 and G1 come from the review of the drawn core at
the slow skew; C1 to C7 from the review of the plan that answers them (wells off the 2T nodes, the EN
pulse stretcher, the kick-enable gate), held before it was built, with scratch simulations of the
blocks; D1 to D3 from a second reviewer's runs on the schematic of the change as built. E1 and E2
come from runs of the extracted core in duty cycle and after a power-up.

Figures are from the transistor circuit. "CI run" is ``signoff run signoff/narrowbias.toml`` as
``.ci/run`` runs it, named in README.md with its commit; it simulates nb_ref2t, nb_vtoi and nb_kick
extracted from their layouts and nb_pgate and nb_mirror as schematics. Other runs are named where
they are used.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - O1, L1, B1
     - Start-up at ss_cold from the EN edge: a gated replica 2T settles in milliseconds.
     - blocks
     - The replica stays on (on VDD) and is settled; at EN a follower drives VREF to it.
     - ``startup`` row at every corner; ``make nokick`` (doc/results/nokick.md).
   * - O2
     - The VDDI edge lifts VREF before the detector acts; release with the loop at zero.
     - blocks
     - VREF held at VSS in power-down; minimum kick time T1; release needs ISOK.
     - Every transient bench checks SET, T1 and ISOK at REL's rise (R4).
   * - O3
     - Mp's gate near the top of the OTA's range at ff_hot, 1.98 V.
     - must fix
     - Input-pair wells on VDDI; Mp at Vov near 0.2 V.
     - ``dc`` prints ``ota_margin_lo_v`` and ``ota_margin_hi_v``; ``line`` row.
   * - O4, B4
     - Untrimmed current out of band at ss_cold and ff_hot.
     - must fix
     - Budget line; corner band 0.5 to 1.5 uA, centre held at tt.
     - Rows ``iout_typ``, ``iout_lo``, ``iout_hi``.
   * - O5, B2
     - Release point off under mismatch; release never comes at ss_cold.
     - blocks
     - Settled replica of large devices, auto-zeroed follower, timer T2.
     - Row ``startup_mismatch`` (30 samples at tt, ss_cold and sf_cold); ``mismatch`` row.
   * - L2
     - No release at codes other than 8.
     - must fix
     - The replica follows the trim code; release does not cross an offset; T2.
     - ``make trimsweep`` runs start-up at codes 0, 15 and each corner's chosen code
       (doc/results/trim-codes.md).
   * - L3
     - Start current stops before VDDI can run the loop (ff_hot); short EN-low pulse.
     - must fix
     - Start current until release; release needs ISOK and T1.
     - ``startup`` (EN pulse, then a second rise) at every corner.
   * - L4
     - A failed .op hidden by optran, or a latch solved at mid-rail.
     - must fix
     - optran off; two-pass .op from a settled transient; current against the transient within 2%.
     - ``dc``, ``line``, ``loop``, ``trim`` fail on a bad operating point.
   * - L5
     - Outputs held at 1.2 V read at the wrong point.
     - minor
     - Next stage with its body on its source; compliance points on a bench source.
     - ``dc`` prints the output voltages and fails beyond 20 mV.
   * - B3
     - Line sensitivity from the OTA's finite gain.
     - must fix
     - Long-L pair and loads; M2 at L = 10 um.
     - ``line`` row; ``loop`` prints ``ota_a0_db``.
   * - B5
     - Mismatch and headroom of Mp and Mc at ss_cold.
     - must fix
     - Mp and Mc at Vov near 0.2 V, 56 um2 each.
     - ``mismatch`` row.
   * - Second review 1
     - Timer release with the replica unsettled after a supply ramp.
     - blocks
     - VREP aid on power-up (now driven by the supply-rise detector, R5).
     - Row ``ramp_final`` (1 us and 1 ms ramps).
   * - Second review 2
     - Follower offset against the release budget.
     - blocks
     - Auto-zero of the follower inside the hold.
     - Row ``startup_mismatch``.
   * - Second review 3
     - ngspice's default gmin feeds currents as large as the 2T's.
     - must fix
     - gmin 1e-17 S, abstol 1e-16 A in every deck; the dc bench refines the 2T's balance at 1e-18 A.
     - ``dc`` (``leak_share_pct``, ``vref_vs_vrep_pct``).
   * - Second review 4
     - TRIM change shortly before EN.
     - must fix
     - Set-up time of 2 s stated in the port contract.
     - Row ``trimstep_startup``.
   * - Second review 5
     - Binding rows on the extracted core.
     - must fix
     - nb_ref2t, nb_vtoi and nb_kick drawn; their extracted netlists are what every bench simulates.
     - ``signoff/nb_ref2t.toml``, ``nb_vtoi.toml``, ``nb_kick.toml`` (DRC, LVS, extraction); CI run.
   * - Second review 6
     - Stability of the kick's follower.
     - must fix
     - Follower held in kick and probed.
     - Row ``follow_pm``.
   * - R1
     - sf, 1.6 V, 0 C: the run .op had VREF at 0.042 V; nb_ref2t alone at 0.133 V against 0.435 V.
     - blocks
     - Off switches on VREF and VREP bootstrapped to VGS = -VREF; follower switch nodes pulled to VDD
       outside the hold (doc/design-notes.md). VREF at the run .op is now 0.44% below VREP at sf_cold
       (within the release budget), but 3.6 to 3.8% of M2's 33 fA still leaks past the M1 array there
       (the array's n-well junction and the off switches): open, with its remedy, in signoff/pending.
     - Rows ``ref2t_leak`` (missed at sf_cold, signoff/pending) and ``vref_release``; ``dc`` and
       ``startup`` at sf_cold; CI run.
   * - R2
     - sf, 1.98 V, 70 C: start-up 2506 us; main VREF 10 mV below VREP.
     - blocks
     - As R1; main and replica carry the same loads per unit. Start-up there is now 16.2 us, but the
       M1 array's n-well junction takes 36% of M2's current at 70 C and VREF sits 0.86% below VREP:
       open in signoff/pending (row ``crossings``).
     - ``make crossings`` (doc/results/crossings.md, extracted core); row ``vref_release`` at every
       corner in the CI run.
   * - R3
     - 100 mV supply step in run: output 2.2 to 3.0% off 100 us later.
     - blocks
     - OTA pair 2/16, short trim switches, M2 on one shared drain, 4 pF on VREF: about 2% of the step
       reaches VREF.
     - Row ``vstep``.
   * - R4
     - A 40 ns step flipped the latch at tt; no bench checked the release conditions.
     - must fix
     - Step bounded through the kick and hold; SET, T1 and ISOK checked at REL's rise in every
       transient bench; a release no EN rise explains is rerun at the bounded step. The check then
       found a race in the circuit (sf_cold, one mismatch sample: KICK, taken from RELB, stopped the
       start current, and SET fell before REL had risen); KICK now comes from REL.
     - Every transient bench (benches/nbsim.py, meas/sequence.py and its tests); row
       ``startup_mismatch`` in the CI run.
   * - R5
     - Power-up with EN high on a slow ramp: the latch's state left to mismatch.
     - blocks
     - Supply-rise detector holds the latch in kick and drives the VREP aid; the latch is held in
       kick until T1.
     - Row ``powerup_kick`` (1 ms and 10 ms ramps, 30 samples at tt and ss_cold); ``ramp_final``.
   * - R6
     - Three copies of a settling measurement in control language; the tested one unused.
     - minor
     - The benches measure with ``meas.metrics.settle`` and ``settling_time``.
     - tests/test_metrics.py; ``startup``, ``ramp``, ``trimstep``.
   * - V1
     - 16 pF on VREF (first plan): a 6 mV follower offset left 1.7% at ss_cold; auto-zero phases too
       short.
     - blocks
     - 4 pF instead, T6 and T7 as long as T3: 0.34% at ss_cold with 6 mV (scratch run).
     - Row ``startup_mismatch``.
   * - V2
     - 16 pF on VREF: ``ramp_final`` +3.3% at ss_cold.
     - blocks
     - 4 pF instead.
     - Row ``ramp_final``.
   * - V3
     - ``trimstep_startup`` at sf_cold: 4000 us; the replica charges at 14 mV/s there.
     - must fix
     - None yet: the replica's time constant at sf, 0 C is about 2 s, the stated set-up time.
     - Row ``trimstep_startup``; listed in signoff/pending.
   * - V4
     - The plan's text did not match the netlist (BO against BOM).
     - minor
     - Plan and netlist agree (XSOB, BOM).
     - By reading.
   * - V5
     - The change taken from an older tree would bring back nb_vtoi's wire loads.
     - minor
     - Only the ref2t and kick changes merged; ref2t redrawn and its LVS passed before its key.
     - ``signoff/nb_ref2t.toml``.
   * - V6
     - At a 300 ns step the start-up at ff_hot read 109 us.
     - must fix
     - Landed with the bounded step (R4).
     - ``startup`` at ff_hot.
   * - K1
     - The 1 ms ramp's final current was measured nowhere.
     - must fix
     - The ramp bench runs 1 us and 1 ms ramps; ``ramp_final`` takes the worse.
     - Row ``ramp_final``.
   * - K2
     - Normal enable at sf_cold (1.6 V, 0 C), the case of the mismatch sample that failed before.
       KICK now falls when REL reaches the trip point of the new gate, and the release check reads
       SET, T1, ISOK and DONE when REL crosses half VDD. With ENIB low the gate is an inverter on REL
       whose pull-up is XK1 and XK2 in series (0.84/0.15 each) against XK3 alone (0.42/0.15). That
       puts its trip below that of a 2:1 inverter and, by our square-law estimate, below 0.8 V at
       1.6 V. Between the trip and half VDD the start current has already stopped, so the check
       passes only if REL covers that step faster than the path from the start current to SET,
       which took about 3 ns in the failing sample. This is a margin on REL's slew, not the ordering
       that the netlist comment and the design note state. The latch does not flip back, because
       RELB has no pull-up while SET is high and XLB3 already conducts once REL has passed the trip.
       The CI run on commit 58adf38 met the startup_mismatch row, so the margin held there.
     - minor
     - Size the gate so that its trip from REL lies above half VDD at every corner (for example XK3
       at l = 0.5 um, with XK1 and XK2 widened). The start current then stops only after REL has
       passed the level that the check reads, and a slower fall of KICK only adds to that. Confirm
       the trip with a DC sweep of REL at sf_cold and fs_hot and rerun the startup_mismatch row.
       Until then the netlist comment and the design note should say that the start current stops
       once REL has passed the gate's threshold. Built: XK1 and XK2 2.52/0.15, XK3 0.42/4; a DC
       sweep of REL on the gate alone put the trip at 0.81 V at sf_cold, 0.84 V at ss_cold, 1.10 V
       at tt and 1.41 V at ff_hot and fs_hot (half VDD is 0.80, 0.80, 0.90 and 0.99 V). At sf_cold
       the margin was small, since the series pfets are near their threshold there; the pair is now
       pfet_01v8_lvt 2.52/0.35 against a 0.42/2 nfet, which trips at 0.61 VDD at sf_cold, 0.65 at
       ss_cold, 0.71 at tt, 0.77 at ff_hot and 0.80 at fs_hot (the same sweep).
     - Read-through of ip/nb_kick.spice at commit 69b3b24 (no simulation); the gate's DC sweep;
       ``startup_mismatch`` in the final CI run (README.md)
   * - K3
     - Case 5, whatever used KICKB. Before the change KICKB was the NAND's output and drove the
       inverter that made KICK. Now XK5 and XK6 make KICKB from KICK, and no device, port or check
       reads it. The pair is a dead inverter in the netlist and in the drawn block, and the harness
       still nodesets KICKB while the benches save and seed it.
     - minor
     - Remove XK5 and XK6 from the netlist and the layout script, and KICKB from the harness
       nodesets, the saved state nets and the power-down seeds. KICK alone drives XSTK, XT1H2 and
       XT2H2, so nothing else changes. Built as proposed.
     - Read-through of ip/nb_kick.spice at commit 69b3b24 (no simulation)
   * - K4
     - Cases 1 to 5 worked through the new gate, apart from the points in K2 and K3 (normal enable at
       tt, a 2 us EN-low pulse after a release, power-down, a 1 ms supply ramp with EN high, and the
       timers, holds and follower). No fault was found.
     - none
     - At enable REL is low and ENIB falls, so KICK follows VDDI and the start current runs. While
       REL is between 0.1 V and the trip, XK1 (gate at 0 V) and XK2 hold KICK up against XK3, and
       XSTK, which only switches the 1.6 uA of XST1 and XST2, passes it until KICK nears its
       threshold. With SET high RELB has no pull-up, so the latch has no half-way DC state, and T3,
       T6, T7 and KICK2 follow RELB as before. When EN goes low, ENIB turns on XK4 and XLA4
       together, so KICK is held at VSS while REL falls and VDDI discharges. XT1R, XT2R and XT3R
       empty the timers, which resets T6 and T7 and brings KICK2 back with ENI. At the next rise REL
       is low, and KICK follows VDDI as the header restores it. In power-down every terminal of the
       gate is at 0 V except the gates of XK1 and XK4 at ENIB. K_X is tied to KICK, which XK4 holds
       at VSS, through XK2 at zero bias with nothing opposing, so it rests at 0 V. No DC path runs
       from VDD, only gate leakage, as with RELB on the old XK2. KICK itself, which was the output
       of an inverter on a 0 V rail, is now held. On the ramp RAMP holds RELB high, XLA3 holds REL
       low and KICK follows VDDI as before. In run KICK is low, so XT1H2 and XT2H2 hold C1N and C2N
       at VDD as before. Outside the latch's transition REL is the complement of RELB with ENI
       high, and both gates hold KICK low with ENIB high, so only the timing of KICK's fall at
       release changes.
     - Read-through of ip/nb_kick.spice at commit 69b3b24 (no simulation)
   * - S1
     - Trim at sf_cold: 198.6 ppm/C at code 0 (CI run on commit 8cf167e). The M1 units' drain
       junctions and the array's n-well junction on VREF took 2.6 of ref2t_leak's 4.04 points at
       sf, 0 C and about a third of M2's current at sf, 70 C.
     - blocks
     - The main array's n-well on VW, a follower of VREF inside nb_ref2t, and the off trim groups'
       gates on VW, so that their stacks' junctions leave VREF too (an ammeter run found them taking
       1.2 points once the well was off).
     - Rows ``tc_trim`` and ``ref2t_leak`` at every corner in the CI run (README.md);
       ``make crossings``.
   * - S2
     - Raising M2's current several times spends the power-down row at ff_hot.
     - none
     - Not done: M2 is unchanged.
     - Row ``ipd``.
   * - S3
     - Shrinking the M1 units spends the main-to-replica matching.
     - none
     - Not done: the units are unchanged.
     - Row ``startup_mismatch``.
   * - S4
     - A shorter or wider M2 spends line and vstep.
     - none
     - Not done: M2 is unchanged.
     - Rows ``line_sens`` and ``vstep``.
   * - S5
     - The main array's well off VREF with the replica's left on VREP: the kick copies a VREP off
       the main's point at sf, 70 C (start-up 7.3 ms there).
     - must fix
     - Not fixed. A buffer of VREP for the replica's well (VWR) was built and drawn; it held
       vref_release within 0.3% at sf, 70 C, but missed trimstep_startup at ss_cold and lost
       operating points in a whole run, and was taken out (design notes). The replica's well is on
       VREP, so at sf, 70 C the kick copies a VREP about 10 mV low and start-up takes 11.4 ms there
       (24.6 us before the main's well moved, when both wells leaked alike); open.
     - ``make crossings`` (doc/results/crossings.md); signoff/pending, row ``crossings``.
   * - S6
     - The schematic's replica M2 copies carried 92.8 um2 of drain on VREP against 46.4 drawn.
     - must fix
     - Every MOS of nb_ref2t and nb_kick carries its drawn ad, as, pd and ps, as Magic extracts
       them (a shared diffusion counts half to each device); the replica's M2 drains are twice the
       main's.
     - ``dc`` at sf_cold on the schematic beside the extracted core (README.md).
   * - G1
     - A 20 ns EN-low pulse reset the latch but not the hold chain, so the follower never drove
       VREF again: output A 1.1% low 295 us later at sf_cold.
     - blocks
     - nb_pgate turns EN into one internal enable with a minimum reset (an RC node and a Schmitt
       inverter hold ENIB high for 0.36 to 0.63 us after any pulse that trips the input); ENIB
       empties C6N and C7N directly (XT6R, XT7R).
     - Row ``glitch`` (20 ns, 50 ns, 200 ns, 1 us and 5 us pulses) at every corner.
   * - C1
     - The plan's main well on VR: line sensitivity at fs, 70 C from 1.50 to 1.78 %/V, since VR -
       VREF moves 6.3 mV/V with the supply and the body effect carries 0.28 to 0.49 of it into VREF.
     - blocks
     - The main well on its own follower (lvt 16/16 pair, 8/16 loads whose drains sit near the
       same voltage): VW - VREF moves by microvolts over 1.6 to 1.98 V.
     - Row ``line_sens`` (1.41 %/V at fs_hot, extracted, CI run).
   * - C2
     - The two wells' random offsets (2.6 to 5.4 mV sigma as planned) against the 0.5% release
       budget.
     - must fix
     - The main follower's offset is 0.88 mV sigma (30 seeds at tt and sf, 0 C, block alone); the
       replica's buffer is gone.
     - Row ``startup_mismatch`` (90 samples, CI run).
   * - C3
     - Power-up: the planned buffer held the replica's well 0.34 to 0.43 V above VREP for seconds.
     - must fix
     - Gone with the buffer; the replica's well is on VREP as before.
     - Row ``ramp_final`` at ss_cold (CI run).
   * - C4
     - A TRIM change kicked the buffered well by about 130 mV at the cold corners.
     - must fix
     - Gone with the buffer.
     - Row ``trimstep_startup`` at ss_cold (CI run).
   * - C5
     - At sf_cold a code step in power-down is not settled 2 s later, with the well tied too.
     - must fix
     - The port contract states 12 s at sf, 1.6 V, 0 C for the row's step (measured: met with
       12 s, missed with 8 s); larger steps need longer (D1).
     - Row ``trimstep_startup`` (2 s, missed at sf_cold, signoff/pending); trimstep with
       ``-D trimstep_setup=12`` (design notes).
   * - C6
     - Near zero bias each M1 source junction passes Is/UT: about 0.5% of M2's current per mV of
       well-to-source offset at sf, 70 C.
     - minor
     - The main follower sits 0.05 mV above VREF at sf, 70 C (reverse bias) and 0.57 mV at
       sf_cold; its offset sigma is 0.88 mV.
     - ``make crossings`` (ref2t_leak at the hot crossings).
   * - C7
     - The plan's feasibility deck did not run as stored, and its text put the well's offset on the
       wrong side.
     - minor
     - Not a circuit fault; the plan's figures were taken again in the review.
     - By reading.
   * - D1
     - With the replica's well buffer, a code step in power-down settled later than with the well
       tied: at ss_cold 8 to 0, VREP 2.57% low 2 s later (tied 0.79%); at sf_cold 8 to 15 it
       overshot to +0.79%.
     - must fix
     - The buffer was taken out (S5); the replica's well is on VREP again, as when the row met.
     - Row ``trimstep_startup`` at ss_cold (CI run).
   * - D2
     - At sf, 1.6 V, 70 C the kick's switches on VREF (XSH, XHA, XSO, XSS) take 1.6% of M2's
       current, over the 1% budget of leakage into VREF; the replica's trim stacks take 4.2% of its
       own.
     - minor
     - Not fixed: no locked row fails there; the crossing is listed.
     - ``make crossings``; signoff/pending, row ``crossings``.
   * - D3
     - The power-down .op at ss_cold, code 15, failed from the standard seeds with the buffer in.
     - minor
     - The buffer is gone; the seeded power-down .op now tries gmin 1e-15, 1e-14 and 1e-13 in
       turn.
     - ``make trimsweep`` (start-up at code 15 at every corner).
   * - E1
     - EN 200 us in every 20 ms, extracted kick at ss_cold: SB's wiring (18 fF to switching nets)
       drained 1.06 fC a kick from VREP; start-up missed.
     - must fix
     - SB rerouted beside static nets: 0.06 fF.
     - Row ``dutycycle_startup``.
   * - E2
     - First EN rise 5 ms after a power-up with EN low: the aid leaves VREP high; output +3% at tt,
       +35% at ss_cold.
     - must fix
     - Not fixed: the replica's time constant. The contract states the delay per corner.
     - Row ``firstedge_startup``.

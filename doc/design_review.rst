Design review table
==================

Every finding of the reviews of NarrowBias, with the case that fails, its severity, the fix (or the
reason there is none) and the run or row that covers it. The plan's review (O, L, B) and the second
review of the plan (cases 1 to 6) read the plan only; the review of the first landed circuit (R1 to R6)
ran its benches at corners outside the first three; the review of this round's changes (V1 to V6, K1)
worked concrete cases through the change plans in scratch simulations before they were built.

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

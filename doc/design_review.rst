Design review: cases from the second review of the plan
=======================================================

The second review read the plan and the specification; it ran no simulation. Each case below was then
run on the schematic of the whole circuit (runs named), and those that held for the plan are entered
here in the project's words. Their status is also kept in ``docs/review.md``.

1. Timer release with the replica unsettled (held)
--------------------------------------------------
After a 1 us supply ramp with EN high, the always-on replica starts from zero and charges VREP for
seconds at ss, 0 C. The first-cut kick already refused release without loop current (ISOK), so the
loop did not rest at zero, but it released with VREF far low and the output was 84% low 300 ms later
(``ramp`` at ss_cold, with the kick of that time). Fixed by a power-on timer on VDD that pulls VREP above its settled value for
about 10 us after the ramp; the 2T discharges an excess fast but charges a deficit slowly. Kept as the
project row ``ramp_final`` (output A at the end of a decided ramp transient within 1% of the .op),
met at every corner in the CI run named in README.md (worst -0.13% at ss_cold, settled in 1.0 s).

2. Mismatch against the release budget (held, open)
---------------------------------------------------
The follower's random offset (about 2.7 mV sigma with an lvt 16/2 pair) plus its systematic offset and
the main-to-replica gap exceeded the 1% that VREF may be off at release, since after release the main
2T corrects with a time constant near 0.7 s at ss, 0 C: with a plain follower 8 of 30 fixed-seed
samples at ss_cold and 1 of 30 at tt never settled (``startup`` with samples). Fixed by auto-zeroing
the follower inside the hold after release. Kept as the project row ``startup_mismatch`` (30 samples
at tt and 30 at ss_cold, every one within 100 us), met in the CI run named in README.md (slowest
59.9 us).

3. gmin against picoampere currents (held, handled)
---------------------------------------------------
ngspice's default gmin of 1e-12 S would feed currents as large as the 2T's own into VREF. Every deck
runs with gmin = 1e-17 S and abstol = 1e-16 A (the sign-off configuration's options). Check, on the
current circuit: the dc bench's operating point in run at ss_cold (its second .op deck) rerun with
gmin at 1e-16, 1e-17 and 1e-18 S gave VREF = 0.45474, 0.45488 and 0.45486 V and output A = 0.78656,
0.78681 and 0.78677 uA: a tenfold change below 1e-17 S moves VREF by 0.02 mV (0.005%).

4. TRIM change shortly before EN (held)
---------------------------------------
Changing the code in power-down swings the M1 units' gates against their well on VREP, which drops VREP
by about 10 mV at ss, 0 C, and VREP recovers with its own time constant of about 0.5 s. With the kick
of that time, ``trimstep`` at ss_cold left 0.9% of error after a 1.5 s set-up and 0.2% after 2 s. The
set-up time from a TRIM change to EN is stated as 2 s in the port contract (ip/narrowbias.spice,
README.md) and kept as the project row ``trimstep_startup`` (code 8 to 3, EN 2 s later, start-up
within 100 us), met at every corner in the CI run named in README.md.

5. Binding rows on the extracted core (held, not built)
-------------------------------------------------------
The specification binds its rows with the core extracted; the configuration of kind models judges the
schematic. The core is not drawn yet. When it is, every binding-row bench runs with the extracted
ref2t, vtoi and kick netlists in the top level, and those rows stay in ``signoff/pending`` until they
pass that way.

6. Stability of the kick's follower (held, handled)
---------------------------------------------------
The follower is a feedback amplifier that drives VREF. The ``follow`` bench holds the circuit in kick
(in a probed copy of the netlist only) and measures its loop with Tian probes at the sense gate and at
the buffer output. Kept as the project row ``follow_pm`` (45 degrees or more at every corner), met
in the CI run named in README.md (84.0 to 86.7 degrees).

# NarrowBias design notes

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

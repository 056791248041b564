# Crossings of the specification's ranges

Each block's shortest bench at the crossings that the five locked corners leave out: dc
(ref2t, V-to-I and mirror at DC; the figure is output A at code 8), startup (the kick; time
from the EN rise to within 1%), loop (the V-to-I loop's phase margin) and pd (the power
gate; supply current in power-down). A result is met when every row that holds at all corners
is met; rows held at named corners only (iout_typ, iq, ipd, the mismatch rows) are shown
but not judged here.

Runs: `make crossings` (benches/crossings.py), one `signoff sim benches/crossings.toml BENCH --corner C
--samples 0` for each crossing and bench, with nb_ref2t, nb_vtoi and nb_kick extracted from their layouts, nb_pgate and nb_mirror as schematics; ip/ at commit 59cbd50, layout/ at commit 59cbd50 (work tree at 427f24d).

| crossing | conditions | dc | startup | loop | pd |
|---|---|---|---|---|---|
| ss_hot | ss, 1.6 V, 70 C, res/cap high | 0.7995 uA, MISSED | 28.96 us, met | 83.34 deg, met | 0.2195 nA, met |
| ff_1v6_0c | ff, 1.6 V, 0 C, res/cap low | 1.286 uA, met | 17.41 us, met | 80.41 deg, met | 0.1022 nA, met |
| ff_1v6_70c | ff, 1.6 V, 70 C, res/cap low | 1.289 uA, met | 17.23 us, met | 81.99 deg, met | 6.823 nA, met |
| sf_1v98_70c | sf, 1.98 V, 70 C, res/cap high | FAILED | 1.139e+04 us, MISSED | FAILED | 0.2825 nA, met |
| sf_1v6_70c | sf, 1.6 V, 70 C, res/cap high | FAILED | 1.148e+04 us, MISSED | FAILED | 0.2478 nA, met |
| fs_1v6_0c | fs, 1.6 V, 0 C, res/cap low | 1.395 uA, met | 19.73 us, met | 81.23 deg, met | 0.3656 nA, met |
| fs_1v98_0c | fs, 1.98 V, 0 C, res/cap low | 1.401 uA, met | 12.53 us, met | 79.31 deg, met | 0.3996 nA, met |
| ff_hot_rc_high | ff, 1.98 V, 70 C, res/cap high | 0.9704 uA, met | 16.6 us, met | 78.02 deg, met | 7.001 nA, met |
| ss_cold_rc_low | ss, 1.6 V, 0 C, res/cap low | 1.064 uA, met | 21.13 us, met | 81.71 deg, met | 0.0552 nA, met |
| tt_rc_high | tt, 1.8 V, 27 C, res/cap high | 0.8864 uA, met | 20.2 us, met | 79.38 deg, met | 0.1049 nA, met |
| tt_rc_low | tt, 1.8 V, 27 C, res/cap low | 1.183 uA, met | 14.43 us, met | 81.72 deg, met | 0.105 nA, met |

## Failures and misses

- ss_hot, dc: row vref_release: missed on the schematic: 0.675205 %
- sf_1v98_70c, dc: bench check failed: the .op's current differs from the transient's by 2% or more
- sf_1v98_70c, startup: row startup: missed on the schematic: 11386.0 us
- sf_1v98_70c, startup: stretch row startup_stretch: missed on the schematic (stretch): 11386.0 us
- sf_1v98_70c, loop: bench check failed: .op current differs from the transient's by 2.89% (limit 2%)
- sf_1v6_70c, dc: bench check failed: the .op's current differs from the transient's by 2% or more
- sf_1v6_70c, startup: row startup: missed on the schematic: 11475.7 us
- sf_1v6_70c, startup: stretch row startup_stretch: missed on the schematic (stretch): 11475.7 us
- sf_1v6_70c, loop: bench check failed: .op current differs from the transient's by 2.83% (limit 2%)

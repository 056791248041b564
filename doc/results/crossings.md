# Crossings of the specification's ranges

Each block's shortest bench at the crossings that the five locked corners leave out: dc
(ref2t, V-to-I and mirror at DC; the figure is output A at code 8), startup (the kick; time
from the last EN rise to within 1%), loop (the V-to-I loop's phase margin) and pd (the power
gate; supply current in power-down). A result is met when every row that holds at all corners
is met; rows held at named corners only (iout_typ, iq, ipd, the mismatch rows) are shown
but not judged here.

Runs: `make crossings` (benches/crossings.py), one `signoff sim benches/crossings.toml BENCH --corner C
--samples 0` for each crossing and bench, with nb_ref2t, nb_vtoi and nb_kick extracted from their layouts, nb_pgate and nb_mirror as schematics; ip/ at commit 889c457, layout/ at commit 889c457 (work tree at 13de711).

| crossing | conditions | dc | startup | loop | pd |
|---|---|---|---|---|---|
| ss_hot | ss, 1.6 V, 70 C, res/cap high | 0.7928 uA, MISSED | 28.28 us, met | 83.58 deg, met | 0.2181 nA, met |
| ff_1v6_0c | ff, 1.6 V, 0 C, res/cap low | 1.286 uA, met | 16.95 us, met | 79.95 deg, met | 0.09722 nA, met |
| ff_1v6_70c | ff, 1.6 V, 70 C, res/cap low | 1.289 uA, met | 16.81 us, met | 82.18 deg, met | 6.82 nA, met |
| sf_1v98_70c | sf, 1.98 V, 70 C, res/cap high | 0.7153 uA, MISSED | 16.34 us, met | 83.29 deg, met | 0.2685 nA, met |
| sf_1v6_70c | sf, 1.6 V, 70 C, res/cap high | 0.7112 uA, MISSED | 24.6 us, met | 83.6 deg, met | 0.2356 nA, met |
| fs_1v6_0c | fs, 1.6 V, 0 C, res/cap low | 1.395 uA, met | 19.29 us, met | 80.75 deg, met | 0.3648 nA, met |
| fs_1v98_0c | fs, 1.98 V, 0 C, res/cap low | 1.402 uA, met | 12.21 us, met | 78.78 deg, met | 0.3977 nA, met |
| ff_hot_rc_high | ff, 1.98 V, 70 C, res/cap high | 0.9707 uA, met | 16.07 us, met | 77.41 deg, met | 6.997 nA, met |
| ss_cold_rc_low | ss, 1.6 V, 0 C, res/cap low | 1.063 uA, met | 20.68 us, met | 81.78 deg, met | 0.04307 nA, met |
| tt_rc_high | tt, 1.8 V, 27 C, res/cap high | 0.8863 uA, met | 19.61 us, met | 78.77 deg, met | 0.1025 nA, met |
| tt_rc_low | tt, 1.8 V, 27 C, res/cap low | 1.183 uA, met | 14.06 us, met | 81.85 deg, met | 0.1026 nA, met |

## Failures and misses

- ss_hot, dc: row ref2t_leak: missed on the schematic: 9.85179 %
- sf_1v98_70c, dc: row ref2t_leak: missed on the schematic: 35.5852 %
- sf_1v98_70c, dc: row vref_release: missed on the schematic: -0.857502 %
- sf_1v6_70c, dc: row ref2t_leak: missed on the schematic: 36.3774 %
- sf_1v6_70c, dc: row vref_release: missed on the schematic: -0.888634 %

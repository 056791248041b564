# Crossings of the specification's ranges

Each block's shortest bench at the crossings that the five locked corners leave out: dc
(ref2t, V-to-I and mirror at DC; the figure is output A at code 8), startup (the kick; time
from the last EN rise to within 1%), loop (the V-to-I loop's phase margin) and pd (the power
gate; supply current in power-down). A result is met when every row that holds at all corners
is met; rows held at named corners only (iout_typ, iq, ipd, the mismatch rows) are shown
but not judged here.

Runs: `make crossings` (benches/crossings.py), one `signoff sim benches/crossings.toml BENCH --corner C
--samples 0` for each crossing and bench, on the transistor schematic of ip/ at commit 011fa24 (work tree at 420af53).

| crossing | conditions | dc | startup | loop | pd |
|---|---|---|---|---|---|
| ss_hot | ss, 1.6 V, 70 C, res/cap high | 0.7883 uA, met | 20.78 us, met | 73.63 deg, met | 0.1727 nA, met |
| ff_1v6_0c | ff, 1.6 V, 0 C, res/cap low | 1.279 uA, met | 12.16 us, met | 67.49 deg, met | 0.0678 nA, met |
| ff_1v6_70c | ff, 1.6 V, 70 C, res/cap low | 1.284 uA, met | 12.17 us, met | 69.64 deg, met | 6.725 nA, met |
| sf_1v98_70c | sf, 1.98 V, 70 C, res/cap high | 0.7063 uA, met | 3122 us, MISSED | 74.49 deg, met | 0.1429 nA, met |
| sf_1v6_70c | sf, 1.6 V, 70 C, res/cap high | 0.7011 uA, met | 4280 us, MISSED | 74.79 deg, met | 0.1162 nA, met |
| fs_1v6_0c | fs, 1.6 V, 0 C, res/cap low | 1.387 uA, met | 13.69 us, met | 67.46 deg, met | 0.3363 nA, met |
| fs_1v98_0c | fs, 1.98 V, 0 C, res/cap low | 1.392 uA, met | 9.295 us, met | 66.15 deg, met | 0.3694 nA, met |
| ff_hot_rc_high | ff, 1.98 V, 70 C, res/cap high | 0.9669 uA, met | 12.72 us, met | 66.93 deg, met | 6.899 nA, met |
| ss_cold_rc_low | ss, 1.6 V, 0 C, res/cap low | 1.05 uA, met | 14.4 us, met | 73.8 deg, met | 0.01587 nA, met |
| tt_rc_high | tt, 1.8 V, 27 C, res/cap high | 0.88 uA, met | 15.12 us, met | 68.74 deg, met | 0.06949 nA, met |
| tt_rc_low | tt, 1.8 V, 27 C, res/cap low | 1.174 uA, met | 10.43 us, met | 70.6 deg, met | 0.06935 nA, met |

## Failures and misses

- sf_1v98_70c, startup: row startup: missed on the schematic: 3121.5 us
- sf_1v98_70c, startup: stretch row startup_stretch: missed on the schematic (stretch): 3121.5 us
- sf_1v6_70c, startup: row startup: missed on the schematic: 4280.44 us
- sf_1v6_70c, startup: stretch row startup_stretch: missed on the schematic (stretch): 4280.44 us

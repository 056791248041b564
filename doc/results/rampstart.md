# Power-on settling from the supply ramp

VDD (10 Ohm source), EN and the TRIM pins (code 8) ramp from 0 in 1 us, and output A is
timed from the start of the ramp to within 1% of its final current, the .op in run. The
bench lengthens its run (3 ms, 30 ms, 300 ms, 3 s) until the settling is decided;
a time marked as a lower bound was not decided within 3 s.

Runs: `make rampstart` (benches/rampstart.py), one `signoff sim signoff/narrowbias.toml ramp
--corner C --samples 0` for each corner, with nb_ref2t, nb_vtoi and nb_kick extracted from their layouts, nb_pgate and nb_mirror as schematics; ip/ at commit 59cbd50, layout/ at commit 59cbd50 (work tree at 427f24d).

| corner | conditions | t_settle_us | final current, .op (uA) | end of run (uA) | end of run against .op (%) | run (us) | release after the ramp (us) | released by |
|---|---|---|---|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C, res/cap typical | 1.317e+04 (13.2 ms) | 1.0087 | 1.0093 | 0.0587 | 3e+04 (30 ms) | 1168 | comparator |
| ss_cold | ss, 1.6 V, 0 C, res/cap high | 1.657e+06 (1.66 s) | 0.79754 | 0.79907 | 0.192 | 3e+06 (3 s) | 1985 | comparator |
| ff_hot | ff, 1.98 V, 70 C, res/cap low | 940.5 | 1.2948 | 1.2948 | 0.000232 | 3000 | 844.1 | comparator |
| sf_cold | sf, 1.6 V, 0 C, res/cap high | > 3e+06 (3 s) (not decided) | 0.73661 | 0.77287 | 4.92 | 3e+06 (3 s) | 1479 | comparator |
| fs_hot | fs, 1.98 V, 70 C, res/cap low | 1181 | 1.414 | 1.414 | 7.07e-05 | 3000 | 1167 | comparator |

# Power-on settling from the supply ramp

VDD (10 Ohm source), EN and the TRIM pins (code 8) ramp from 0 in 1 us, and output A is
timed from the start of the ramp to within 1% of its final current, the .op in run. The
bench lengthens its run (3 ms, 30 ms, 300 ms, 3 s) until the settling is decided;
a time marked as a lower bound was not decided within 3 s.

Runs: `make rampstart` (benches/rampstart.py), one `signoff sim signoff/narrowbias.toml ramp
--corner C --samples 0` for each corner, with nb_ref2t, nb_vtoi and nb_kick extracted from their layouts, nb_pgate and nb_mirror as schematics; ip/ at commit 889c457, layout/ at commit 889c457 (work tree at 13de711).

| corner | conditions | t_settle_us | final current, .op (uA) | end of run (uA) | end of run against .op (%) | run (us) | release after the ramp (us) | released by |
|---|---|---|---|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C, res/cap typical | 1.549e+04 (15.5 ms) | 1.0086 | 1.0099 | 0.127 | 3e+04 (30 ms) | 1169 | comparator |
| ss_cold | ss, 1.6 V, 0 C, res/cap high | 1.965e+06 (1.97 s) | 0.7968 | 0.79943 | 0.331 | 3e+06 (3 s) | 1985 | comparator |
| ff_hot | ff, 1.98 V, 70 C, res/cap low | 958.7 | 1.2951 | 1.2951 | 0.000229 | 3000 | 844.2 | comparator |
| sf_cold | sf, 1.6 V, 0 C, res/cap high | > 3e+06 (3 s) (not decided) | 0.73477 | 0.77776 | 5.85 | 3e+06 (3 s) | 1479 | comparator |
| fs_hot | fs, 1.98 V, 70 C, res/cap low | 1183 | 1.4144 | 1.4144 | 7.01e-05 | 3000 | 1167 | comparator |

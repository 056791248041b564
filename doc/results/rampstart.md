# Power-on settling from the supply ramp

VDD (10 Ohm source), EN and the TRIM pins (code 8) ramp from 0 in 1 us, and output A is
timed from the start of the ramp to within 1% of its final current, the .op in run. The
bench lengthens its run (300 us, 3 ms, 30 ms, 300 ms, 3 s) until the settling is decided;
a time marked as a lower bound was not decided within 3 s.

Runs: `make rampstart` (benches/rampstart.py), one `signoff sim signoff/narrowbias.toml ramp
--corner C --samples 0` for each corner, on the transistor schematic of ip/ at commit 011fa24 (work tree at 0136984).

| corner | conditions | t_settle_us | final current, .op (uA) | end of run (uA) | end of run against .op (%) | run (us) | release after the ramp (us) | released by |
|---|---|---|---|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C, res/cap typical | 7411 | 1.0014 | 1.0012 | -0.0173 | 3e+04 (30 ms) | 7.686 | comparator |
| ss_cold | ss, 1.6 V, 0 C, res/cap high | 1.005e+06 (1.01 s) | 0.78683 | 0.78585 | -0.124 | 3e+06 (3 s) | 10.61 | comparator |
| ff_hot | ff, 1.98 V, 70 C, res/cap low | 73.9 | 1.2894 | 1.2894 | -0.00287 | 300 | 5.637 | comparator |
| sf_cold | sf, 1.6 V, 0 C, res/cap high | no figure: bench check failed: no t_settle_us: the latch did not release in the transient, or output A never entered the band | 0.067863 | 0.70017 | 932 | 3e+06 (3 s) | 8.995 | comparator |
| fs_hot | fs, 1.98 V, 70 C, res/cap low | 25.07 | 1.407 | 1.407 | -0.000184 | 300 | 6.364 | comparator |

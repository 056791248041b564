# NarrowBias review table

Each finding of the design review of the plan, with the bench, row or run that answers it and its
status now. Figures are from the schematic of the whole circuit: "run 3" is `signoff run
signoff/narrowbias.toml` as CI runs it (`bash .ci/run` in a fresh clone of commit 4020286; verdict
SIGNOFF OPEN: every row met but model_agree, whose model is not built); "nokick" is `make nokick`
(docs/results/nokick.md). Cases of the second review are in doc/design_review.rst.

| id | answered by | status |
|---|---|---|
| O1, L1, B1 | `startup` row at every corner; `make nokick` at tt and ss_cold | shown: kicked 12.6 us (tt), 20.0 us (ss_cold), 8.4 us (ff_hot), run 3; without the precharge 64.5 ms at tt and over 3 s at ss_cold (48% short of final at 3 s), nokick |
| O2 | `startup` and `dc` at every corner, printing `rel`; minimum kick time T1; release needs ISOK | shown: the latch released in every transient and .op of dc and startup at the three corners, run 3; startup rows met |
| O3 | `dc` prints the OTA output's margins (`ota_margin_lo_v`: OG above VSS; `ota_margin_hi_v`: OG below the tail); `line` row | shown: low margin 0.36 V at ss_cold, high margin 0.40 V at ff_hot (0.58 / 0.63 V at tt), run 3; line met at every corner |
| O4, B4 | rows `iout_lo`, `iout_hi`, `iout_typ` | shown: 0.787 uA lowest (ss_cold), 1.290 uA highest (ff_hot), 1.001 uA at tt, run 3 |
| O5, B2 | row `startup_mismatch`: 30 fixed-seed samples at tt and 30 at ss_cold; `mismatch` row | shown: every sample within 9.2 to 59.9 us (slowest: ss_cold sample 25, released by the backup timer), run 3; sigma/mu 1.56% at tt. Not simulated: the kick's bias and comparator ratio devices are `m=` copies, which share one mismatch draw per instance, so their spread within an instance is left out |
| L2 | start-up at codes 0, 15 and each corner's chosen code, by `make trimsweep` | not yet run: `make trimsweep` records the 16 codes' TCs only; listed in signoff/pending (trimsweep-startup). The kick's replica follows the trim code, and `trimstep` starts up at code 3 within 15.1 us at every corner, run 3 |
| L3 | `startup` row at ff_hot, with a short EN-low pulse (EN high 5 to 35 us, low 2 us, then high) | shown: 8.4 us at ff_hot from the second rise, run 3 |
| L4 | `trim` and `loop` fail on a bad operating point (optran off, two-pass .op from a settled transient, loop current against the transient within 2%, `rel` printed) | shown: both print `rel` and `loop_vs_tran_pct` and exit non-zero on a failed check; tried when the latch went metastable and when a release step put the .op 3% off (docs/design-notes.md) |
| L5 | `dc` prints V(IOUTA), V(IOUTB) and the compliance points, and fails beyond 20 mV | shown: outputs at 0.798 V on the next stage, 0.5 and 1.2 V on the bench source, run 3 |
| B3 | `line` row; A0 printed by `loop` | line shown: 1.07 to 1.32 %/V (worst ss_cold), run 3. The OTA's own A0 is 47.8 to 50.6 dB (`ota_a0_db`), short of the plan's 54 dB target: the lvt pair's output conductance limits a 5T OTA here (docs/design-notes.md); the loop gain is 61.6 to 64.6 dB |
| B5 | `mismatch` row (30 seeds); headroom at ss_cold | shown: 1.56% at tt, run 3; OTA output 0.36 V above VSS at ss_cold 1.6 V |

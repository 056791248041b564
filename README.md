# NarrowBias

NarrowBias is a 1 uA, two-output, temperature-flat current reference hard block for a duty-cycled
wearable ECG chip on SKY130 (1.8 V devices, 1.6 to 1.98 V, 0 to 70 C). A 2T subthreshold voltage
reference (a zero-VGS pfet_01v8_lvt over a 16-unit pfet_01v8 diode array with a 4-bit TC trim on pins)
sets VREF; a five-transistor OTA and a pfet_01v8 source turn it into VREF / R through res_high_po; a
low-voltage cascoded nfet_01v8 mirror sinks two 1 uA outputs. A 2T draws almost nothing but settles in
milliseconds; the enable kick fixes that: an always-on replica of the 2T keeps VREP settled through
power-down, and at enable a follower drives VREF to it while a start current runs the self-biased loop,
until a current comparator, a loop-current check and a minimum time release it into an analog latch.

```
 VDD ──┬─────────────────────────────────────────────────────────────────────┐
       ├─[nb_kick] always on: replica 2T (2 x wider, same trim) ── VREP       │
       │           gated: follower VREP -> VREF ; comparator ; latch ; timer  │
 EN ──[nb_pgate]── VDDI (gated rail), ENI/ENIB                                │
       ├─[nb_ref2t]  M2 pfet_01v8_lvt zero-VGS  VDDI..VREF                    │
       │             M1 pfet_01v8 16 units       VREF..VSS   (TRIM3..TRIM0)   │
       ├─[nb_vtoi]   5T OTA (lvt PMOS inputs): VREF vs VR -> gate of Mp       │
       │             Mp: VDDI -> VR ; R res_high_po VR -> VSS ; Mc -> IIN      │
       └─[nb_mirror] LV-cascode nfet_01v8: IIN -> IOUTA, IOUTB ; legs VBP,     │
                     VCAS, ISNS (loop-current sense for the kick)            ─┘
```

Ports of `narrowbias` (ip/narrowbias.spice): `VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 IOUTA IOUTB`. Each
output sinks about 1 uA from a node held at 0.5 to 1.2 V. The default (untrimmed) code is 8; the
best code is 9 at tt and ss_cold and 10 at ff_hot (docs/results/trim-codes.md).

Port contract: TRIM must be steady for 2 s before EN rises, since a code change in power-down moves
the always-on replica, which recovers slowly at ss, 0 C. The `trimstep` row (code 8 to 3 in
power-down, EN 2 s later, start-up within 100 us) is met at every corner in the run below; a shorter
set-up time has not been measured on this circuit. After power-up with EN high the current settles to
1% in 1.0 s at ss_cold, 74.9 us at ff_hot (`ramp` bench, run below) and 7.4 ms at tt (`make`). EN may
pulse low at any time: each rise kicks again.

## Results

All figures below are from the transistor schematic of the five blocks (no layout is drawn yet), made
by `signoff run signoff/narrowbias.toml` as `make test` runs it in CI (`bash .ci/run` in a fresh clone
of commit 4020286, 2026-12-25, 4 minutes on 8 cores; the later commits change documents only),
at the three corners of the locked limits: tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, 0 C, res and cap
high) and ff_hot (ff, 1.98 V, 70 C, res and cap low), with 30 fixed-seed mismatch samples where a row
asks for them. The table is signoff's `spec/table.md` of that run. Verdict: SIGNOFF OPEN, not signed
off: every row is met but the Verilog-A model's agreement, whose model is not built yet
(`signoff/pending`); the stretch row for start-up after a supply ramp misses (seconds at ss_cold).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output A settled current, default trim code, output at 0.8 V | at least 0.95, at most 1.05 | 1.0014 | uA | tt | 1.0014 | 1.0014 | met on the schematic |
| lowest settled current of both outputs, each held at 0.5, 0.8 and 1.2 V | at least 0.5 | 0.78651 | uA | ss_cold | 0.78651 | 1.2888 | met on the schematic |
| highest settled current of both outputs, each held at 0.5, 0.8 and 1.2 V | at most 1.5 | 1.2898 | uA | ff_hot | 0.7871 | 1.2898 | met on the schematic |
| TC after trim, box method over 0 to 70 C, best of the 16 codes at this process corner | at most 150 | 44.08 | ppm/C | ss_cold | 9.363 | 44.08 | met on the schematic |
| stretch: TC after trim | at most 60 | 44.08 | ppm/C | ss_cold | 9.363 | 44.08 | met on the schematic (stretch) |
| from a 10 ns enable edge to within 1% of the final current | at most 100 | 20.047 | us | ss_cold | 8.4294 | 20.047 | met on the schematic |
| stretch: start-up from the enable edge | at most 30 | 20.047 | us | ss_cold | 8.4294 | 20.047 | met on the schematic (stretch) |
| shown at every corner: from a 1 us supply ramp with enable high to within 1% of the final current; the always-on replica starts from zero here | at most 100 | 1.0048e+06 | us | ss_cold | 73.872 | 1.0048e+06 | missed on the schematic (stretch) |
| box-method line sensitivity over 1.6 to 1.98 V, outputs at 0.8 V | at most 1.5 | 1.3205 | %/V | ss_cold | 1.0717 | 1.3205 | met on the schematic |
| output-current sigma/mu, untrimmed, fixed-seed mismatch | at most 0.025 | 0.015632 |  | tt, sigma/mean of 30 samples | 0.015632 | 0.015632 | met on the schematic |
| quiescent supply current with outputs excluded, settled, taken from a transient | at most 6 | 2.7633 | uA | tt | 2.7633 | 2.7633 | met on the schematic |
| power-down supply current | at most 20 | 6.8987 | nA | ff_hot | 6.8987 | 6.8987 | met on the schematic |
| phase margin of the V-to-I feedback loop | at least 45 | 68.86 | deg | ff_hot | 68.86 | 71.39 | met on the schematic |
| largest error of the Verilog-A model's settled current against the transistors over 0 to 70 C | at most 1 |  | % |  |  |  | not measured |
| phase margin of the kick's follower loop, circuit held in kick driving VREF (second review, case 6) | at least 45 | 83.97 | deg | ff_hot | 83.97 | 86.69 | met on the schematic |
| output A at the end of a decided supply-ramp transient (EN high) against the .op in run (second review, case 1) | at least -1, at most 1 | -0.12531 | % | ss_cold | -0.12531 | -0.0023266 | met on the schematic |
| start-up to 1% after TRIM moves from code 8 to 3 in power-down and EN rises 2 s later, the set-up time stated (second review, case 4) | at most 100 | 12.252 | us | tt | 8.3866 | 12.252 | met on the schematic |
| start-up from the enable edge under fixed-seed mismatch, every sample | at most 100 | 59.9 | us | ss_cold sample 25 | 9.227 | 59.9 | met on the schematic |

## Commands

    make          every bench of the whole circuit at typical (schematic), then the table
    make test     CI: the measurement code's tests (pytest), then `signoff run` on each configuration

`bash .ci/run` installs what the project uses and runs `make test`, then prints `signoff/pending`, the
list of figures and parts not met yet. Other make targets: `nokick` (start-up without the kick's
precharge at tt and ss_cold, recorded in docs/results/) and `trimsweep` (the 16 codes over 0 to 70 C at
every corner, recorded in docs/results/).

The project needs two tools that it does not carry: **signoff**, the project's tested sign-off command
(`signoff help`), and ngspice 45 with the SKY130 kit under `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that everything that failed is on
the pending list.

## Layout of the repository

- `ip/`: one block a file, hand-written SPICE subcircuits with the reason for each size beside it.
- `benches/`: ngspice decks and command benches (Python around ngspice) that print the figures.
- `meas/`: measurement code (box-method TC and LS, settling time, worst-code pick, raw-file reader).
- `tests/`: pytest for `meas/`; `tests/cases/` holds the decks the tests run.
- `signoff/`: the sign-off configuration, its locked limits and the pending list.
- `docs/`: design notes, the review table and recorded results.

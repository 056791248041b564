# NarrowBias

NarrowBias is a 1 uA, two-output, temperature-flat current reference hard block for a duty-cycled
wearable ECG chip on SKY130 (1.8 V devices, 1.6 to 1.98 V, 0 to 70 C). A 2T subthreshold voltage
reference (a zero-VGS pfet_01v8_lvt over a 16-unit pfet_01v8 diode array with a 4-bit TC trim on
pins) sets VREF. A five-transistor OTA and a pfet_01v8 source turn it into VREF / R through
res_high_po, and a low-voltage cascoded nfet_01v8 mirror sinks two 1 uA outputs. The M1 array's
n-well sits on VW, which a follower of VREF holds, so that the array's drain and well junctions load
VW and not the 2T's picoampere node; the off trim groups' gates sit on VW too.

A 2T draws almost nothing but settles in milliseconds to seconds, and the enable kick fixes that. An
always-on replica of the 2T keeps VREP settled through power-down. At enable a follower drives VREF
to VREP while a start current runs the self-biased loop, until a current comparator (the follower's
output current inside its window), a loop-current check and a minimum time T1 release an analog
latch (a backup timer T2 releases if the comparator never does). The follower then holds VREF,
auto-zeroes its own offset on VREP and lets go. EN passes through a pulse stretcher in nb_pgate, so
that an EN-low pulse either leaves the block alone or resets it whole, and the next rise kicks
again. A supply-rise detector on VDD holds the latch in kick while the supply rises and for 0.5 to
2.2 ms after, and lifts VREP so that the replica, which starts from zero on power-up, approaches
from above.

```
 VDD ──┬─────────────────────────────────────────────────────────────────────────┐
       ├─[nb_kick]  always on: replica 2T (2 x the main 2T, same trim) ── VREP    │
       │            supply-rise detector (RAMP) ; release latch (REL)            │
       │            in kick: follower VREP -> VREF, comparator, start current,   │
       │            timers T1 (minimum kick), T2 (backup), hold and auto-zero    │
 EN ──[nb_pgate]── EN stretcher (minimum reset) ; VDDI (gated rail), ENI/ENIB    │
       ├─[nb_ref2t] M2 pfet_01v8_lvt zero-VGS  VDDI..VREF                        │
       │            M1 pfet_01v8 16 units       VREF..VSS   (TRIM3..TRIM0)       │
       │            well follower VREF -> VW (M1's n-well, off groups' gates)    │
       ├─[nb_vtoi]  5T OTA (lvt PMOS inputs): VREF vs VR -> gate of Mp           │
       │            Mp: VDDI -> VR ; R res_high_po VR -> VSS ; Mc -> IIN          │
       └─[nb_mirror] LV-cascode nfet_01v8: IIN -> IOUTA, IOUTB ; legs VBP,        │
                     VCAS, ISNS (loop-current sense for the kick)               ─┘
```

nb_ref2t, nb_vtoi and nb_kick are drawn (`layout/`, one klayout.db script a block); nb_pgate and
nb_mirror are schematics only. Every bench of the whole circuit simulates the three drawn blocks as
extracted from their layouts (parasitic capacitance included) and the other two as schematics.

## Ports and use

`narrowbias` (ip/narrowbias.spice): `VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 IOUTA IOUTB`.

| Pin | Dir | What it is |
|---|---|---|
| VDD | supply | 1.6 to 1.98 V; the replica, the detector, the latch and the EN input stay on it in power-down |
| VSS | supply | ground |
| EN | in | high: run; low: power-down (gated rail VDDI off, VREF held at VSS). Each rise kicks. |
| TRIM3..TRIM0 | in | 4-bit TC trim, M1 width = code + 1 units; default (untrimmed) code 8. Static. |
| IOUTA, IOUTB | out | each sinks about 1 uA from a node held at 0.5 to 1.2 V |

Contract for the integrator:

- TRIM must be steady for 2 s before EN rises, and for 12 s at the slow skew (sf, 1.6 V, 0 C). A
  code change in power-down moves the always-on replica, which recovers with its own time constant.
  The 12 s were measured with the trimstep bench's step (code 8 to 3) on the schematic: met with
  12 s of set-up, missed with 8 s. Larger steps need longer there: a scratch run of the review
  with the replica's well on VREP, as built, left VREP 1.0% low 10 s after a step from code 8 to 0
  (doc/design_review.rst, D1).
- After a supply ramp faster than about 60 V/s, the kick holds until about 0.5 to 2.2 ms after the
  supply stops rising, also when EN rises in that time; the current is settled only after that and
  after the replica's own approach, seconds at the cold corners (the supply-ramp rows below).
- After a power-up with EN low, the first EN rise meets the start-up time only once the replica
  has shed what the supply-rise detector's aid put on VREP: from 5 ms after a 1 us ramp at ff_hot
  and fs_hot, 20 ms at tt, 1 s at ss_cold and 8 s at sf_cold (firstedge bench, extracted core,
  EN rising 5 and 20 ms and 0.1, 0.2, 0.5, 1, 2, 4 and 8 s after the ramp; the delay before each
  figure missed). Later rises in a duty cycle of 200 us in every 20 ms meet it (dutycycle bench
  at tt, ss_cold and sf_cold).
- EN may pulse low at any time. An EN-low pulse that trips the EN input resets the block whole
  (ENIB stays high for at least 0.36 to 0.63 us) and the next rise kicks; a shorter dip does
  nothing. From EN rising, the current is within 1% of its final value within the start-up row's
  figure below.

## Results

All figures below come from one run: `bash .ci/run` in a fresh clone of commit e510960 on 2026-12-26
with an empty HOME (46 minutes 31 seconds on 8 cores), whose `make test` runs pytest (202 passed) and
then `signoff run` on each configuration in `signoff/`. For the whole circuit
(`signoff/narrowbias.toml`) every bench simulates nb_ref2t, nb_vtoi and nb_kick as extracted from
their layouts (devices and parasitic capacitance, Magic) and nb_pgate and nb_mirror as schematics,
at the five corners of the locked limits: tt (1.8 V, 27 C), ss_cold (ss, 1.6 V, 0 C, res and cap
high), ff_hot (ff, 1.98 V, 70 C, res and cap low), sf_cold (sf, 1.6 V, 0 C, res and cap high) and
fs_hot (fs, 1.98 V, 70 C, res and cap low), with 30 fixed-seed mismatch samples where a row asks
for them. The table is signoff's `spec/table.md` of that run. Its Status column says "on the
schematic" for every row, although three of the five blocks in the simulated netlists are
extracted: signoff's own note in that run says that only nb_pgate and nb_mirror were simulated
from their SPICE netlists. The datasheet, `doc/datasheet.md`, sets these figures beside a run of
every bench on the schematic of the same commit.

Verdict: SIGNOFF OPEN, not signed off. Every row is met at every corner except three, each in
`signoff/pending` with its three attempts and its analysis. Two are at sf_cold: start-up after a
TRIM change with the row's 2 s set-up time (4000 us or more; the port contract states 12 s there)
and the current at the end of the 3 s supply-ramp run (+4.94%, limit 1%). Both are the 2T's own
time constant at sf, 0 C, where the lvt M2 sources 33 fA, against 24 pA at tt. The third is the
first EN rise 5 ms and 20 ms after a power-up with EN low (firstedge_startup), missed at tt (at
5 ms), ss_cold and sf_cold: the replica sheds what the supply-rise detector put on VREP with its
own time constant, so the port contract states how long after a power-up the first rise meets the
start-up time at each corner. Start-up in every period of a duty cycle of 200 us in every 20 ms
is met at tt, ss_cold and sf_cold (28.8 us at worst), also at the periodic state that VREP reaches
there. Under mismatch that row was not run in CI; three scratch samples at sf_cold gave one miss
(`signoff/pending`, dutycycle_mismatch). TC after trim is met at every corner (29.6 ppm/C at
sf_cold, code 10) and meets the 60 ppm/C stretch too; start-up from EN meets its 30 us stretch,
and start-up after a supply ramp misses its stretch at every corner (from 0.94 ms at ff_hot to
seconds at the cold corners). Line sensitivity is given at code 8, the line bench's code, and it
rises with the code. Outside the five corners, `make crossings` (run on an earlier circuit, commit
59cbd50) found start-up at sf, 70 C slow (11.4 ms) and is listed in `signoff/pending` (review S5).
CI took 46 min 31 s: the two new benches run long single jobs (firstedge at sf_cold runs EN edges
up to 8 s after the ramp).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output A settled current, default trim code, output at 0.8 V | at least 0.95, at most 1.05 | 1.0087 | uA | tt | 1.0087 | 1.0087 | met on the schematic |
| lowest settled current of both outputs, each held at 0.5, 0.8 and 1.2 V | at least 0.5 | 0.73611 | uA | sf_cold | 0.73611 | 1.4129 | met on the schematic |
| highest settled current of both outputs, each held at 0.5, 0.8 and 1.2 V | at most 1.5 | 1.4143 | uA | fs_hot | 0.73705 | 1.4143 | met on the schematic |
| TC after trim, box method over 0 to 70 C, best of the 16 codes at this process corner | at most 150 | 29.59 | ppm/C | sf_cold | 11.51 | 29.59 | met on the schematic |
| stretch: TC after trim | at most 60 | 29.59 | ppm/C | sf_cold | 11.51 | 29.59 | met on the schematic (stretch) |
| from a 10 ns enable edge to within 1% of the final current | at most 100 | 28.731 | us | ss_cold | 11.69 | 28.731 | met on the schematic |
| stretch: start-up from the enable edge | at most 30 | 28.731 | us | ss_cold | 11.69 | 28.731 | met on the schematic (stretch) |
| shown at every corner: from a 1 us supply ramp with enable high to within 1% of the final current; the always-on replica starts from zero here | at most 100 | 3e+06 | us | sf_cold | 939.96 | 3e+06 | missed on the schematic (stretch) |
| box-method line sensitivity over 1.6 to 1.98 V, outputs at 0.8 V | at most 1.5 | 1.4075 | %/V | fs_hot | 1.1106 | 1.4075 | met on the schematic |
| output-current sigma/mu, untrimmed, fixed-seed mismatch | at most 0.025 | 0.016814 |  | tt, sigma/mean of 30 samples | 0.016814 | 0.016814 | met on the schematic |
| quiescent supply current with outputs excluded, settled, taken from a transient | at most 6 | 3.0295 | uA | tt | 3.0295 | 3.0295 | met on the schematic |
| power-down supply current | at most 20 | 7.0026 | nA | ff_hot | 7.0026 | 7.0026 | met on the schematic |
| phase margin of the V-to-I feedback loop | at least 45 | 80.82 | deg | tt | 80.82 | 81.8 | met on the schematic |
| largest error of the Verilog-A model's settled current against the transistors over 0 to 70 C | at most 1 | 0.51001 | % | fs_hot | 0.078725 | 0.51001 | met on the schematic |
| phase margin of the kick's follower loop, circuit held in kick driving VREF (second review, case 6) | at least 45 | 85.04 | deg | ff_hot | 85.04 | 86.92 | met on the schematic |
| output A at the end of a decided supply-ramp transient (EN high) against the .op in run (second review, case 1) | at least -1, at most 1 | 4.9444 | % | sf_cold | 7.0724e-05 | 4.9444 | missed on the schematic |
| start-up to 1% after TRIM moves from code 8 to 3 in power-down and EN rises 2 s later, the set-up time stated (second review, case 4) | at most 100 | 4000 | us | sf_cold | 11.695 | 4000 | missed on the schematic |
| start-up from the enable edge under fixed-seed mismatch, every sample | at most 100 | 30.148 | us | ss_cold sample 13 | 16.222 | 30.148 | met on the schematic |
| output A 100 us after a 100 mV supply step in run (down, then back up; 1 us edges through 10 Ohm), against its value before the step; the worse step, signed | at least -1, at most 1 | 0.82899 | % | sf_cold | 0.13851 | 0.82899 | met on the schematic |
| output A 100 us after EN-low pulses of 20 ns, 50 ns, 200 ns, 1 us and 5 us in run (1 kOhm, 10 ns edges), against its value before each pulse; the worst pulse, signed (review G1) | at least -1, at most 1 | -0.096591 | % | ff_hot | -0.096591 | 0.017669 | met on the schematic |
| share of M2's current that does not reach the M1 array, run .op (review R1) | at most 1 | 0.40247 | % | sf_cold | 0.0022081 | 0.40247 | met on the schematic |
| VREF at the run .op against VREP in power-down, the value the kick copies: the release budget (review R1, R2) | at least -0.5, at most 0.5 | -0.16777 | % | sf_cold | -0.16777 | 0.0093462 | met on the schematic |
| start-up from the EN rise in every period of EN high for 200 us in every 20 ms, from the settled power-down state and at VREP's periodic state; the worst period | at most 100 | 28.786 | us | ss_cold | 17.305 | 28.786 | met on the schematic |
| start-up from the first EN rise after a 1 us supply ramp with EN low, the rise 5 ms and 20 ms after the ramp; the worse | at most 100 | 300 | us | tt | 11.718 | 300 | missed on the schematic |
| supply ramps of 1 ms and 10 ms with EN high: the latch in kick when VDD passes 90%, then released with SET, T1 and ISOK (review R5), every sample | at least 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |

The drawn blocks, each signed off by its own configuration in the same run (DRC, LVS, extraction;
SIGNOFF PASS for each):

| Block | Configuration | Area (CELL.area_um2) |
|---|---|---|
| nb_ref2t (main 2T, 16-unit M1 array in common centroid, its well follower, trim switches) | signoff/nb_ref2t.toml | 7709.9 um2 |
| nb_vtoi (OTA, Mp and Mc, res_high_po string) | signoff/nb_vtoi.toml | 2296.7 um2 |
| nb_kick (replica 2T, follower, comparator, latch, timers, supply-rise detector) | signoff/nb_kick.toml | 33346 um2 |

Pictures of the drawn blocks: `doc/nb_ref2t_layout.png`, `doc/nb_vtoi_layout.png`,
`doc/nb_kick_layout.png`. Chosen trim codes in that run: 8 at tt, 9 at ss_cold, 9 at ff_hot, 10 at
sf_cold and 12 at fs_hot (trim bench; `make trimsweep` records every code in
`doc/results/trim-codes.md`, run on the circuit of commit 59cbd50, before this drawing of nb_kick).

### Planted faults

Each is a patch in `tests/faults/` whose first lines say that it is a deliberate test bug, applied
by signoff to a copy of the project; all three were caught in that run.

| Fault | Configuration | Caught by |
|---|---|---|
| a unit of the M1 array's second row strapped to trim group G8 instead of G4 (nb_ref2t's layout script) | signoff/nb_ref2t.toml | LVS: XU4 W=9 in the layout against 12 in the schematic, XU8 27 against 24 |
| a fifth unit on output A's side of nb_mirror (a repeated line) | signoff/narrowbias.toml | iout_typ: 1.259 uA at tt (limit 1.05) |
| nb_pgate's VDDI discharge gated by ENI instead of ENIB, on in run | signoff/narrowbias.toml | iq: 93.6 uA at tt (limit 6) |

### Behavioural model

`model/narrowbias.va` (OpenVAF, `make model`) has the top level's pins and gives the settled current
against temperature, trim code and supply (VREF of the 2T with the code's width term, R(T) of
res_high_po and the mirror's ratio), the power-down and run supply currents, and a first-order
start-up after a delay. The model bench fits every parameter in the run from block simulations at
the corner and compares the model with the whole circuit over 0 to 70 C at code 8, at the chosen
code and at the codes that the search for it ran: largest error 0.13% at tt, 0.08% at ss_cold, 0.15%
at ff_hot, 0.11% at sf_cold and 0.51% at fs_hot (limit 1%). `make duty` runs the fitted model over
ten periods of 200 us on in every 20 ms at each corner (`doc/results/duty.md`).

The power-down current meets its row at ff_hot (7.0 nA), where the specification states it; at
fs_hot it is 25.3 nA, drawn by the always-on replica (`signoff/pending`, row ipd_fs_hot).

## Commands

```
make              every bench of the whole circuit at tt, side by side (signoff sim), then the table
make test         CI: the measurement code's tests (pytest), then `signoff run` on each configuration
make layout       the drawn blocks' GDS from layout/*.py into build/gds/ (never committed)
make layout-png   the drawn blocks' pictures in doc/ (committed)
make nokick       start-up without the kick's precharge at tt and ss_cold, beside the kicked one
make trimsweep    the trim search at every corner, and start-up at codes 0, 15 and the chosen code
make rampstart    power-on settling from a supply ramp, run to the end at every corner
make crossings    each block's shortest bench at the crossings of the specification's ranges
make model        the Verilog-A model compiled with openvaf into build/model/narrowbias.osdi
make duty         the duty-cycled supply current (200 us on in every 20 ms): model at every corner,
                  one period of the transistors at tt
make datasheet    every bench on the schematic, then doc/datasheet.md beside the last signoff run
```

The TRIM set-up time of the slow skew is measured with the trimstep bench at another set-up time:
`signoff sim signoff/narrowbias.toml trimstep --corner sf_cold --samples 0 -D trimstep_setup=12`.

`bash .ci/run` installs what the project uses, runs `make test`, then prints `signoff/pending`, the
list of figures and parts not met yet. The records of `nokick`, `trimsweep`, `rampstart`,
`crossings` and `duty` are in `doc/results/`, each naming the run that made it.

The project needs tools that it does not carry: **signoff**, the project's tested sign-off command
(`signoff help`), ngspice 45 with the SKY130 kit under `$PDK_ROOT` (the layout checks also use Magic
and Netgen through signoff), and OpenVAF (`openvaf`) for the Verilog-A model. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that everything that failed is
on the pending list, and is not signed off.

## Layout of the repository

- `ip/`: one block a file, hand-written SPICE subcircuits with the reason for each size beside it.
- `layout/`: one klayout.db script per drawn block, and `sky130.py`, the shared device drawing.
- `benches/`: ngspice decks and command benches (Python around ngspice) that print the figures.
- `model/`: the Verilog-A model `narrowbias.va` (OpenVAF).
- `meas/`: measurement code (box-method TC and LS, settling time, release checks, raw-file reader,
  the model's fit).
- `tests/`: pytest for `meas/`, the model, the datasheet script and the duty record; `tests/cases/`
  holds the decks the tests run; `tests/faults/` the planted faults (patches that a `[[fault]]`
  applies to a copy; each says so in its first lines).
- `signoff/`: the sign-off configurations (the whole circuit and one per drawn block), the locked
  limits and the pending list.
- `doc/`: the datasheet (`datasheet.md`, generated by `datasheet.py` with its plots), design notes
  (`design-notes.md`), the review table (`design_review.rst`), recorded results (`results/`) and the
  pictures of the drawn blocks.

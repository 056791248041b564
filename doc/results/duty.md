# Duty-cycled supply current

EN is high for 200 us in every 20 ms period (its rise 5 us into the period), with the TRIM pins at
code 8 and both outputs loaded by the bench harness's next stage, whose own supply keeps the output
currents out of the supply current. Every figure is a mean current drawn from VDD through its 10
Ohm.

At each corner the model bench fits the Verilog-A model's parameters on the transistors, and an
ngspice deck runs that model in the same harness for 10 periods (200 ms). The step is held within 20
ns from each EN rise to 20 us after its fall, so that the start-up state and the kick's charge are
integrated, and the deck is run again at half that bound. The power-down and run currents are the
model's own in the last period (its last 1 ms, and 150 to 200 us after the EN rise). The kick charge
is the supply charge above that run current in the first 100 us after the rise.

Runs: `make duty` (benches/duty.py). For each corner, `signoff sim signoff/narrowbias.toml model
--corner C --samples 0` fits the model (on nb_ref2t, nb_vtoi and nb_kick extracted from their
layouts, nb_pgate and nb_mirror as schematics) and leaves model_params.json and the corner's header
in build/duty/C; the model decks run build/model/narrowbias.osdi in build/duty/C/deck. The circuit
is that of ip/ at commit 59cbd50, layout/ at commit 59cbd50 (work tree at 427f24d).

## Verilog-A model at every corner

| corner | conditions | average of 10 periods (nA) | first period (nA) | last period (nA) | power-down (nA) | run (uA) | kick charge (pC) | average at half the step bound (%) |
|---|---|---|---|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C, res/cap typical | 39.41 | 39.41 | 39.41 | 0.06231 | 3.028 | 178.8 | +0.000171 |
| ss_cold | ss, 1.6 V, 0 C, res/cap high | 33.62 | 33.62 | 33.62 | 0.002229 | 2.44 | 181.9 | +0.000117 |
| ff_hot | ff, 1.98 V, 70 C, res/cap low | 55.05 | 55.05 | 55.05 | 7.017 | 3.831 | 193 | +0.000137 |
| sf_cold | sf, 1.6 V, 0 C, res/cap high | 31.29 | 31.29 | 31.29 | 0.003583 | 2.274 | 168.6 | +1.74e-05 |
| fs_hot | fs, 1.98 V, 70 C, res/cap low | 76.18 | 76.18 | 76.18 | 25.18 | 4.185 | 185.5 | +8.51e-05 |

## Transistors at tt

One period of the whole circuit (nb_ref2t, nb_vtoi and nb_kick extracted from their layouts,
nb_pgate and nb_mirror as schematics) starts in power-down, with the header and cells of the tt
model run, through nbsim's transient. The step is held within 20 ns for 50 us from the EN rise,
within 200 ns from then to 50 us after the fall, and within the power-down step elsewhere. The run
is repeated at half that power-down step, and its average must not move by more than 1%. The runs
are in build/duty/tt/period.

| run | power-down step (us) | average (nA) | power-down at the start, .op (nA) | power-down, last ms (nA) | run (uA) | kick charge (pC) |
|---|---|---|---|---|---|---|
| transistors | 10 | 39.82 | 0.06044 | 0.06202 | 3.034 | 187 |
| transistors | 5 | 39.82 | 0.06044 | 0.06203 | 3.034 | 187 |
| Verilog-A model, last of 10 periods | 10 | 39.41 | 0.06231 | 0.06231 | 3.028 | 178.8 |

Halving the power-down step moved the transistors' average by +2.36e-06%. The model's 10-period
average at tt is -1.03% from the transistors' period at the halved step.

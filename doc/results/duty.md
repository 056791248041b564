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
is that of ip/ at commit b380312, layout/ at commit b380312 (work tree at 8e21a77).

## Verilog-A model at every corner

| corner | conditions | average of 10 periods (nA) | first period (nA) | last period (nA) | power-down (nA) | run (uA) | kick charge (pC) | average at half the step bound (%) |
|---|---|---|---|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C, res/cap typical | 35.99 | 35.99 | 35.99 | 0.0617 | 2.774 | 161.6 | +3.01e-05 |
| ss_cold | ss, 1.6 V, 0 C, res/cap high | 30.44 | 30.44 | 30.44 | 0.002103 | 2.189 | 168.6 | +0.000131 |
| ff_hot | ff, 1.98 V, 70 C, res/cap low | 51.66 | 51.66 | 51.66 | 7.01 | 3.571 | 178.2 | +9.33e-05 |
| sf_cold | sf, 1.6 V, 0 C, res/cap high | 28.11 | 28.11 | 28.11 | 0.003449 | 2.02 | 156.1 | +0.000143 |
| fs_hot | fs, 1.98 V, 70 C, res/cap low | 72.61 | 72.61 | 72.61 | 25.17 | 3.917 | 168.5 | +0.000141 |

## Transistors at tt

One period of the whole circuit (nb_ref2t, nb_vtoi and nb_kick extracted from their layouts,
nb_pgate and nb_mirror as schematics) starts in power-down, with the header and cells of the tt
model run, through nbsim's transient. The step is held within 20 ns for 100 us from the EN rise,
within 200 ns from then to 50 us after the fall, and within the power-down step elsewhere. The run
is repeated at half that power-down step, and its average must not move by more than 1%. The runs
are in build/duty/tt/period.

| run | power-down step (us) | average (nA) | power-down at the start, .op (nA) | power-down, last ms (nA) | run (uA) | kick charge (pC) |
|---|---|---|---|---|---|---|
| transistors | 10 | 36.39 | 0.05993 | 0.06151 | 2.774 | 170.5 |
| transistors | 5 | 36.39 | 0.05993 | 0.06151 | 2.774 | 170.5 |
| Verilog-A model, last of 10 periods | 10 | 35.99 | 0.0617 | 0.0617 | 2.774 | 161.6 |

Halving the power-down step moved the transistors' average by +1.75e-05%. The model's 10-period
average at tt is -1.1% from the transistors' period at the halved step.

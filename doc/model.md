# Channel model

The model in `mislope/model.py` gives the code of one frame from a handful of parameters, each taken
from transistor-level simulations of the blocks at the corner in question. It serves the records
that are too long for the whole channel (linearity over every code, the trim search) and is held
against the transistor channel on one figure, the code for 235 fC. Every figure on this page comes
from the model, with its parameters from simulations of the extracted integrator and the schematics
of the other blocks.

## Equations

A detector charge Q collected over N windows moves the integrator output by

    dV_out = (Q + N q_w) / (C_f (1 + (C_f + C_in) / (A C_f)))

where C_f is the feedback capacitance, C_in the capacitance that the detector, cinj and the OTA put
on `in`, A the OTA's gain, and q_w the charge that each shutter and window adds with no signal. The
sample stage holds the output twice. At the ramp start, sig_hold less rst_hold is

    D_0 = dV_out + V_hold + V_ped

where V_hold is the difference of the two holds' offsets (switch injection, the ramp's precharge
opening and droop up to the ramp start) and V_ped is the pedestal, the drop of rst_hold when c_sig
opens for the hold.

The ramp current I(t) depends on the time since the ramp started (the start, and the ramp's gate
line still settling from the trim load) and hardly on the signal. It charges the ramp node's own
capacitance C_R and c_sig (C_s) in series with the comparator's input, so the ramp node falls at

    dR/dt = I(t) / (C_R + C_s (1 - k(D)))

where k(D) is the divider from the ramp node to sig_hold, which depends on the level D of sig_hold
less rst_hold, and sig_hold falls at dD/dt = -k(D) dR/dt. One ramp run from the top of the swing
gives R(t) and k(D). For a held difference D_0, the model steps D from D_0 down to the comparator's
trip level V_os, with each step of the run's travel scaled by the load at the run's level against
the load at the level that sig_hold now has. This gives the crossing time t_x. The comparator
answers t_d later. The logic counts clock periods from the clock edge that starts the ramp, and the
code read is the number of the last edge before the synchronised comparator edge, less the
synchroniser's two cycles, as in logic/mislope_sequencer.sv:

    x = (t_x + t_d + t_logic) / T
    code as read = 0 if ceil(x) <= 1, else min(255, ceil(x) - 1)

where T is 10 ns and t_logic (1.1 ns) is the time from the clock edge that the logic sees to the
ramp_run edge that it drives, less the bridge delay on the comparator. `model.code()` returns
x - 0.5, the straight line through the centres of the code bins, so that the code read is its
nearest integer. `model.read_code()` returns the code as the logic reads it.

The noise is an estimate from `.noise`. The OTA's output noise in the window state is weighted by
double sampling over the 390 ns between the reset sample and the signal sample, the sampled kT/C of
both hold nodes is added, and the sum is referred to the input through the effective feedback
capacitance.

## Parameters

Each parameter comes from a simulation that the model bench runs at its corner, through the header
and netlist that signoff gives it. No result is shared between benches or cached between runs.

| Parameter | Simulation |
|---|---|
| q_w, C_f(1 + ...), A, V_hold, V_ped | the channel's top level and logic through a frame with an empty window and a 235 fC window, stopped at the ramp start; the ramp and comparator are the sample stage's load |
| test charge, C_f + C_in | small-signal run of the window state: out per ampere into `in` at 10 kHz against out per volt on `inj`, and `in` per ampere at 1 GHz |
| OTA noise, hold capacitances | `.noise` of the window state, then AC probes on both hold nodes with the sample switches open |
| R(t), k(D), t_d | one ramp run from 0.95 V at the hold with the bias, the sample stage, the ramp at the given word and the comparator, driven on the channel's clock edges |
| C_R, C_s | AC probe on the ramp node with the ramp stopped, with sig_hold free and with sig_hold shorted |
| V_os | trip point of the comparator with the bias block, sig_hold falling through rst_hold at 0.2 V at 1.5 mV/us |

The ramp run starts from the integrator's reset level, which sets the comparator's common mode and
the level of sig_hold at each code. It takes the front end's reset level from the same run, or vrst
where the front end has not run. At ss_hot the reset level is 0.25 V, and a ramp run from 0.2 V put
the model 1.5 codes below the channel. The ramp run repeats the channel's edges, including the trim
word reaching the ramp on the first clock edge and at the trim load, because the ramp's gate line
then settles for about 10 us and the ramp current still drifts by about 1.5% over the frame. `measure_converter(run, word, top_code)`
stops the ramp at the decision and starts it high enough to cover codes up to `top_code`. The ramp
travel is read as a line before 60 ns, which puts the start transient into the start delay.

The test charge is the charge that the 1.0 V step on `inj` puts through cinj at the corner. It goes
through the same path as a detector charge, so `model.code(params, front.test_charge)` is the code
that the test step reads.

## Results

The figures below come from the model bench in the CI run on a clean clone of commit cc87a1c, with
the parameters from the extracted integrator and the schematics of the other blocks, at word 16.

| Parameter | Unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| feedback capacitance C_f | fF | 527.8 | 592.4 | 592.3 | 467.9 |
| input capacitance C_in | fF | 315.0 | 289.6 | 252.9 | 332.2 |
| OTA gain A | V/V | 1500 | 2471 | 1584 | 642 |
| effective feedback capacitance | fF | 528.4 | 592.8 | 592.8 | 469.1 |
| charge per window q_w | fC | -0.10 | 0.50 | -0.26 | 0.60 |
| test charge | fC | 235.0 | 265.3 | 265.3 | 206.8 |
| reset level | V | 0.228 | 0.195 | 0.255 | 0.255 |
| hold offset V_hold | mV | 7.29 | 4.73 | 5.92 | 10.15 |
| pedestal V_ped | mV | 9.51 | 9.28 | 9.35 | 9.56 |
| ramp slope at sig_hold | V/us | 0.2325 | 0.2094 | 0.2107 | 0.2584 |
| ramp node slope | V/us | 0.2754 | 0.2443 | 0.2458 | 0.3114 |
| divider k |  | 0.845 | 0.860 | 0.858 | 0.830 |
| c_sig C_s | fF | 1502 | 1686 | 1686 | 1327 |
| ramp node capacitance C_R | fF | 3667 | 4112 | 4113 | 3247 |
| ramp start delay | ns | 0.80 | 0.77 | 0.87 | 0.83 |
| comparator trip point V_os | mV | 0.96 | 0.68 | 1.03 | 1.33 |
| comparator delay t_d | ns | 12.4 | 12.8 | 14.8 | 12.7 |
| OTA noise through double sampling | e- | 656 | 633 | 809 | 656 |
| sampled kT/C | e- | 217 | 205 | 253 | 228 |
| noise (estimate from .noise) | e- | 691 | 665 | 848 | 694 |

The OTA gain is read from the movement of `in` across the 235 fC window, so it is the average gain
over the output's swing. C_f and C_in are split with the loop capacitance from the small-signal run,
so they are estimates, but together with the gain they set only about 0.1% of the output step, and
the effective capacitance that sets the code is measured directly. The comparator's trip point is
read with sig_hold falling at 1.5 mV/us; the rest of the decision's lag is in t_d, which the ramp run
measures at the conversion's own slope. The noise is an estimate from `.noise`.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| DNL, codes 1 to 254 (LSB) | 0.5 max | 0.010 | 0.021 | 0.010 | 0.012 |
| INL, end-point fit (LSB) | 1 max | 0.35 | 0.45 | 0.39 | 0.45 |
| code for 235 fC |  | 198.2 | 195.7 | 194.9 | 201.9 |
| error before trim (%) | 10 max | 0.9 | 2.2 | 2.5 | 1.0 |

DNL and INL are read from the model's code transition levels. A transition whose crossing would come
before the comparator can answer lies below the trip level, and there the ramp is extended along its
line. The transistor channel returns code 0 with the underflow flag for a held difference below the
trip level. A `measure_converter` call takes about 12 s of CPU at ss_cold. The first call of a run
also measures the comparator's trip point and the ramp capacitances, which takes about 10 s more.

## Comparison with the transistor channel

The channel bench prints `model_gap_codes`, the distance of the model's code for 235 fC from the
transistor code of the same run, at the same corner and word. It measures the model's parameters
itself, without the noise, and only on the nominal run of a 235 fC detector packet with the recorded
word at the corner's own supply and temperature, so mismatch samples, the test step, the early
packet, a given word and the trim rows at 27 C and 1.8 V skip it.

| Corner | Word | Transistor code | Model code | model_gap_codes |
|---|---|---|---|---|
| tt | 15 | 201 | 199.64 | 1.36 |
| ss_cold | 12 | 203 | 201.57 | 1.43 |
| ss_hot | 12 | 202 | 200.77 | 1.23 |
| ff_hot | 18 | 200 | 198.98 | 1.02 |

These come from the channel bench in the same CI run, with the recorded trim word of each corner. The
limit is 1.5 codes, which every corner meets. The model reads below the transistor code at every
corner. The transistor code counts whole clock periods, so a model that reads the channel's
unquantised code exactly still shows up to 0.5 code of gap.

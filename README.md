# Mislope

Mislope is one charge-integrating channel for the readout chip of a hybrid X-ray pixel detector that
images single bunches at pulsed sources. A charge packet from the sensor is integrated on a switched
500 fF feedback capacitor, so one frame can collect charge from several gated windows. The output is
sampled after reset and after the last window, and a single-slope converter turns the difference into
an 8-bit code. The full-scale packet is 235 fC, which reads code 200. The channel is built at
transistor level in SKY130 from nfet_01v8, pfet_01v8 and cap_mim_m3_1, for 1.62 to 1.98 V and -30 to
85 C. The control logic and the counter are SystemVerilog and run inside the same ngspice transient
through d_cosim and Verilator.

```
            cdet 200 fF (bench)
 in  ──────┬──────────┬──────────────┐                     sample_stage
           │ cinj     │  cf 500 fF   │  out     ┌─ sample_sig ─ sig_hold ─┬─ c_sig ─ ramp ◄── ramp (PMOS DAC, NMOS sink, c_ramp) ◄── trim[4:0]
 inj ──────┤ 235 fF   ├─┤├─ connect ─┼────────► ┤                         │
           │          │              │          └─ sample_rst ─ rst_hold ─┼─ c_rst ─ vss
           │  reset (in to out)       │                                    │
           └──── OTA (class AB, FVF) ─┘                               comparator ──► comp ──► logic ──► code[7:0]
 vcm ──► OTA +      vrst ──► clear (cf top plate)
 iref 5 uA ──► bias ──► vcm, vrst, bias currents of the integrator, ramp and comparator
```

## How it works

The sensor delivers electrons, so the integrator output rises by Q/C_F (0.47 V for 235 fC) from its
reset level near 0.2 V. The OTA is a single-stage current-mirror OTA with NMOS inputs whose sources
are driven by flipped voltage followers from the opposite input, after Koerner, Tate and Gruner, "An
Accumulating Pixel Array Detector for Single-Bunch Synchrotron Experiments" (IEEE Transactions on
Nuclear Science, 2009), Section II. A large input step turns one side fully on, so the slew current is
set by the step rather than by the quiescent current. A small amplifier holds the source of the
output NMOS cascode near 0.1 V, so the OTA keeps its gain with the output at 0.2 V. Every switch that
must pass levels between 0.2 and 0.95 V at 1.62 V and -30 C is a bootstrapped NMOS. The main reset
and connect switches carry a half-size dummy. The fine reset and connect switches, which open two
cycles after the main ones, carry none and are used as a pair, so that the charge that reset_fine
leaves on `in` and the charge that connect_fine leaves on the bottom plate of cf cancel. Their gates
fall over a few nanoseconds, so that the loop takes most of their channel charge through the output.

Between windows the feedback capacitor is disconnected and holds its charge while the OTA sits in
unity-gain reset. c_sig holds through each shutter and reconnects together with cf, so the loop never
has to pull it back from vcm. In a shutter c_sig opens one step after connect_fine, with reset. A
1 pF load joins the output with reset_fine to keep the reset loop stable while both hold capacitors
are off, and a latch keeps it on until connect_fine closes again, so its opening never reaches
`in`. At the end of the last window c_sig holds, and the ramp block discharges the bottom plate of c_sig with a constant current, so sig_hold falls onto rst_hold
and the comparator always decides near 0.2 V. A capacitor in the sample stage lowers rst_hold by
about 10 mV when c_sig opens for the hold, so that zero charge reads a few codes above 0 and the
comparator has the hold to settle on it. The ramp current comes from a 5-bit binary-weighted PMOS
DAC (steps of about 0.75%), which is the trim. A trim unit that the word leaves out is steered to
vss rather than stopped, so a trim load does not kick the DAC's shared gate line. At power-up a detector waits until vdd stops rising,
then a switch bypasses the vcm filter and a clamp holds the ramp's gate line at the level of a sense
copy of the ramp's diode, both for about 12 us.

The operating sequence, the ports, the timing limits and the results at every corner are in the
Mislope datasheet.

## Verification

The drawn integrator (`layout/integrator.py`, picture in `doc/integrator_layout.png`) passes Magic's
and KLayout's DRC and netgen's LVS in `signoff run signoff/integrator.toml`, which ends in SIGNOFF
PASS. It takes 71,000 um2, because every net runs on its own track of a routing channel. The shortest
bench of each block ran once at four crossings of the specification's ranges (slow and cold at
1.98 V, fast and hot at 1.62 V, and slow and fast devices against fast and slow passives); the
results, with open findings on the comparator's lowest common mode and on the conversion with slow
devices and low passives, are in `doc/review_results.md`.

The channel model (`mislope/model.py`) gives the code of a frame from parameters that its bench,
`model`, measures on the blocks at each corner, and it prints the converter's DNL and INL and the
error before trim from them. The channel bench compares the model with the transistor code for
235 fC in the same run (`model_gap_codes`). In the CI run on commit cc87a1c the model read a DNL of
0.021 LSB or less and an INL of 0.35 to 0.45 LSB at the four corners, and it agreed with the
transistor code within 1.02 to 1.43 codes (model, with parameters from the extracted integrator and
the schematic blocks). The equations, the simulations behind each parameter and the figures are in
the Channel model document.

The trim search, its recorded words and the production procedure are described in the datasheet,
under Trim.

## Logic verification

The logic has its own testbench, `logic/tb/mislope_logic_tb.sv`, which runs in Verilator around a
behavioural model of the analog side. The model integrates a packet only while cf is connected and
out of reset, holds the reset and signal levels when their sample switches open, and raises `comp`
at the ramp start plus (pedestal + gain x charge) / slope plus the comparator delay. The slope scales
with the trim word as the DAC's 117 base units plus the word. The typical values are parameters of
the testbench: 10 mV pedestal, 2 mV/fC, 0.235 mV/ns at word 16 and 9 ns of comparator delay. For each
conversion the testbench expects the number of whole clock periods from the ramp start to the
comparator edge, up to 255. A crossing within the first period reads code 0 with the underflow flag,
because the first synchronised sample cannot tell it from a comparator that was high before the
ramp started.

The testbench converts one charge for each code from 0 to 255, with the crossing in the middle of
the code's clock period, and checks saturation, underflow, the trim register and its reset value,
one-cycle gates and gaps, windows and shutters either side of their minimum lengths (15 and 10
cycles) and at 2 and 3 us, the earliest packet at five clock phases, charge before the first gate and
in a shutter, a gate held high through the reset sample, sixteen windows in one frame, and a frame
request or a reset during a conversion. It prints `failures` and `checks`, the number of conversions
that it compared. The reset test, `logic/tb/mislope_reset_tb.sv`, runs in Icarus Verilog. It asserts
reset with unknown inputs and no clock, runs two frames and resets once during a conversion, and
prints `unknown_outputs`, the number of output bits that were x or z at any clock. Icarus 13 reads no
member names in a struct assignment pattern and wants a cast for an enumeration from a conditional
operator, so the sequencer is written without either.

`make logic-bench` runs both through `mislope/logic.py`, which is also the `logic` bench of the
sign-off. The planted fault `tests/faults/code_one_late.patch` makes every code below full scale one
too high, and the sign-off's fault check expects the `logic_bench` row to catch it.

## Logic layout

`make flow` runs the stock OpenROAD flow scripts (`$FLOW_HOME`) on `mislope_logic` with
sky130_fd_sc_hd, from `logic/flow/config.mk`, and keeps its work and results under `build/flow/`. The
block is a strip along the pixel's edge. The switch controls, the trim word and `comp` are placed on
the top edge, facing the channel, and the clock, the frame controls, the trim load and the results on
the bottom edge. The clock is 100 MHz (`logic/flow/constraint.sdc`), with 20% of the period as input
and output delay and every delay derated by 5%. The flow repairs and times the block at the kit's
slow corner (ss, 100 C, 1.60 V) and fast corner (ff, -40 C, 1.95 V), with 0.1 ns setup and hold
margins. These are the kit's nearest Liberty corners to the channel's range. Note that the fast one
is 30 mV below the highest supply. After the stock report, `logic/flow/report_timing.tcl` writes the
worst slack at each corner from the final database with its extracted parasitics.

The `flow` bench of the sign-off runs `make flow` in its own run folder through `mislope/flow.py`
and refuses a report that is missing, unreadable or older than its run. Its figures are in the datasheet.

## Using the project

The project needs the sign-off command `signoff`, which judges every row of the specification from
the project's benches. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item is listed in `signoff/pending`, with its reason.

| Command | What it does |
|---|---|
| `make convert` | builds the logic and converts one 235 fC frame at tt, printing the code, its error and the power |
| `make check` | builds the logic library and the integrator's drawing, runs the trim search, then `signoff run` on every configuration in `signoff/` and the unit tests. This is the test command of CI. |
| `make trim` | runs the trim search on the model at the three process corners and writes `build/trim/trim_words.toml` |
| `make layout` | draws the integrator into `build/layout/integrator.gds` with `layout/integrator.py` |
| `make plots` | runs settle, accumulation, noise and model at tt and writes the datasheet's plots (`doc/*.png`) with `mislope/plots.py`, and the picture of the drawing with `layout/plot.py` |
| `make review` | runs the review benches of `doc/design_review.rst` at the corners their findings name, and the shortest bench of each block at the crossings of the specification's ranges, and writes `doc/review_results.md` |
| `signoff sim signoff/mislope.toml BENCH --corner tt` | runs one bench at one corner while designing |
| `make cells` | regenerates the ramp cell from `cells/make_ramp.py` |
| `make logic-bench` | runs the logic testbench in Verilator and the reset test in Icarus, in `build/logic/bench/` |
| `make flow` | runs the OpenROAD flow on the logic into `build/flow/`, about 5 minutes on 2 cores |

You need ngspice 45 with d_cosim, Verilator 5, Icarus Verilog 13, OpenROAD with Yosys and the
OpenROAD flow scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, Python 3.11 with the
packages in `requirements.txt`, and Python's klayout module, found through `$PYTHON_EXE` (the kit's
own Python) or installed from the package registry. `.ci/run` installs what is missing and runs
`make check`.

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block: integrator, sample_stage, ramp, comparator, bias, and the bootstrapped switch (bootswitch, with its bare and wire-estimated variants) that the integrator and the sample stage share, which the sign-off configuration lists as a cell of its own |
| `layout/` | the klayout.db script that draws the integrator with cf and cinj, and the picture script |
| `channel/` | the channel top level, with the logic in d_cosim |
| `logic/` | SystemVerilog sequencer, counter and synchronisers, with the testbenches in `logic/tb/` and the flow settings in `logic/flow/` |
| `benches/` | ngspice testbenches, one per row group, and the review runs in `benches/review/` |
| `mislope/` | the bench drivers of the channel, the model, the trim search, the logic and the flow, and the measurement code behind the benches |
| `signoff/` | sign-off configurations of the channel (kind models) and of the drawn integrator (kind analog), the locked limits and the pending list |
| `doc/` | the datasheet with its plots, the channel model, the design review and the design notes |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |

## Open items

These rows of the specification are not met. Each is listed in `signoff/pending` with its best
figure from the CI run on commit cc87a1c:

- accumulation (sixteen windows 1 us apart against one) misses 2% at ss_cold with the shortest
  windows of 15 cycles (2.16%, accumulation_shortest), and with 300 ns windows in one of eight
  mismatch samples at tt (2.08%), because the fine reset and connect pair opens at two levels and
  does not cancel at every corner;
- the charge of one empty window (dark_frame, a project row) misses 0.1 fC at every corner (0.15 to
  0.39 fC), for the same reason;
- sixteen of the shortest windows and shutters (short_windows, a project row) land 2.09% from one
  window at ff_hot, against 2%, for the same reason;
- noise is 741.5 e- against 600 e- (estimate from .noise);
- start-up takes 12.7 to 16.5 us against 5 us, because the ramp's long units take about 10 us to
  fill;
- the comparator's offset spread (a project row) is 1.14 mV against 1 mV.

Every row has three or more recorded attempts in the design notes or the design review, the
accumulation rows with the shortest windows through those on accumulation.

The project also lists four open design items: the comparator's lowest common mode at 1.62 V and
85 C, the code of 235 fC with the ss word at slow devices with low passives (211), the fine pair's
balance, and the fine switches' gate fall, which rests on the drawing's wiring. CI took 22 minutes
on 8 cores of this machine (commit cc87a1c), with 156 minutes of CPU. The datasheet gives every row
with its figures at each corner.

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
are off, and a latch keeps it on until connect_fine closes again, so its opening never reaches `in`. At the end of the last window c_sig holds, and the ramp
block discharges the bottom plate of c_sig with a constant current, so sig_hold falls onto rst_hold
and the comparator always decides near 0.2 V. A capacitor in the sample stage lowers rst_hold by
about 10 mV when c_sig opens for the hold, so that zero charge reads a few codes above 0 and the
comparator has the hold to settle on it. The ramp current comes from a 5-bit binary-weighted PMOS
DAC (steps of about 0.75%), which is the trim. At power-up a detector waits until vdd stops rising,
then a switch bypasses the vcm filter and a clamp holds the ramp's gate line at the level of a sense
copy of the ramp's diode, both for about 12 us.

| Step | Cycles at 100 MHz | Integrator | Sample stage | Ramp |
|---|---|---|---|---|
| recharge | 2 | every bootstrapped switch off, clear on | both hold | precharged |
| clear | 20 | reset and clear on | c_sig and c_rst track | precharged |
| connect | 40 | reset off in two steps, clear off, then connect on | both track | precharged |
| reset sample | 5 | integrating | c_rst holds at the end | precharged |
| window | 15 or more, while `gate` is high | reset off in two steps, then connect on | c_sig reconnects with cf | precharged |
| shutter | 10 or more, between windows | connect off in two steps, then reset on | c_sig holds from the step after connect_fine opens | precharged |
| hold | 10, when `gate` falls with `convert` high | connect off, then reset and clear on | c_sig holds, and the pedestal lowers rst_hold | precharge opens |
| conversion | up to 257 | reset and clear on | both hold | runs down until the crossing |

A gate that is low when the reset sample ends puts the channel into a shutter, so charge that
arrives before the first gate is discarded. The code counts clock periods from the ramp start to the
comparator edge, less the two cycles of the synchroniser. A comparator already high on the first
synchronised sample after the ramp starts returns code 0 with the underflow flag.

| Operating limit | Value | Basis |
|---|---|---|
| earliest packet after `gate` rises | 60 ns | cf connects 50 to 60 ns after the rise, depending on the clock phase (`settle` runs at 60 ns) |
| shortest window | 15 cycles | sequencer minimum, `short_windows` |
| shortest shutter | 10 cycles | sequencer minimum, `short_windows` |
| supply ramp | 20 us at most | the start waits until vdd stops rising (`startup --at ramp_us=20`, schematic bias) |
| first frame after the supply ramp | 20 us | the ramp's units settle 12.8 to 16.6 us after a 1 us ramp (`startup`, schematic bias) |
| longest window or shutter | 2 us | the bootstrap gates droop, and beyond 2 us the fine pair's balance moves by more than 0.04 fC per window at ff_hot (`droop`, schematic) |

## Ports

| Port | Direction | Description |
|---|---|---|
| in | analog | sensor input, negative charge |
| inj | analog | test input through the 235 fF injection capacitor; a 1.0 V to 0 V step injects 235 fC |
| iref | analog | 5 uA reference current into the channel |
| clk | input | 100 MHz clock |
| rst_n | input | asynchronous reset, active low |
| frame | input | starts a frame |
| gate | input | integrate while high |
| convert | input | convert when the next gate falls |
| trim_load, trim_data[4:0] | input | load the trim word (reset value 16) |
| code[7:0] | output | conversion result |
| underflow | output | the comparator was already high when the ramp started |
| ready | output | code is valid |
| vdd, vss | supply | 1.62 to 1.98 V |

## Results

The figures below come from `signoff run signoff/mislope.toml` on commit 31e392c (2026-12-21,
2069 s on 8 cores), in which the integrator is its extracted drawing and every other block its
schematic, with the OTA gain rows from a rerun of the small-signal benches after their operating
point was fixed, and from `signoff run signoff/integrator.toml`, which signs off the drawn integrator
with the schematic sample stage as its load. Trim rows ran at word 16, because no recorded trim word
exists yet. Rows marked open are listed in `signoff/pending` with their reasons. CI repeats both runs
on every landing: on a clean clone of commit f99a730 with an empty HOME it read the same figures and
took 2168 s on 8 cores, above the 30 minutes that CI aims at.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| settling, 235 fC, error at 120 ns (extracted) | 1 mV max | 0.22 | 0.62 | 0.73 | 0.44 | met |
| settling stretch, error at 100 ns (extracted) | 250 uV max | 269 | 1993 | 2419 | 292 | stretch, missed |
| phase margin while integrating, 0.2 / 0.7 V (extracted) | 55 deg min | 82.9 / 83.2 | 84.7 / 85.1 | 85.5 / 85.8 | 82.2 / 81.5 | met |
| reset-loop phase margin, worst state (extracted) | 45 deg min | 65.7 | 69.8 | 69.2 | 62.6 | met |
| OTA gain at 0.2 V (extracted) | 66 dB min | 85.0 | 91.8 | 77.3 | 68.2 | met |
| lowest OTA gain, 0.3 to 0.8 V (extracted) | 75 dB min | 93.3 | 94.4 | 89.2 | 76.3 | met |
| accumulation, 16 x 14.7 fC against 235 fC (extracted) | 2% max | 0.25 | 1.85 | 2.12 | 1.06 | open |
| accumulation over 8 mismatch samples (extracted) | 2% max | 0.16 to 3.17 | | | | open |
| charge of one empty window (extracted) | 0.1 fC max | -0.20 | 0.26 | -0.42 | 0.23 | open |
| sixteen shortest windows against one (extracted) | 2% max | 0.23 | 1.89 | 1.93 | 1.79 | met |
| noise of one window (estimate from .noise, extracted) | 600 e- max | 746 | | | | open |
| start-up of the bias outputs and the ramp's gate line | 5 us max | 13.1 | 12.9 | 16.7 | 13.1 | open |
| ramp straightness at sig_hold | 0.5 LSB max | 0.31 | 0.46 | 0.40 | 0.15 | met |
| test step at word 16 | 5% max | 2.5 | | | | met |
| 235 fC at word 16 (error before trim) | 10% max | 2.5 | 3.5 | 3.0 | 1.0 | met |
| 235 fC at 27 C and 1.8 V | 3 codes max | 5 | | 7 | 1 | open, untrimmed |
| 235 fC over supply and temperature | 4% max | 2.5 | 3.5 | 3.0 | 1.0 | met at word 16 |
| 235 fC over 5 mismatch samples | 3 codes max | 4 to 5 | | | | open, untrimmed |
| code sigma over 8 mismatch samples at word 16 | 0.7 codes max | 0.76 | | | | open |
| power over one frame | 160 uW max | 157.9 | | | | met |
| zero charge reads above code 0 | 1 code min | 5 | 6 | 6 | 6 | met |
| zero charge over 5 mismatch samples | 1 code min | 5 to 6 | | | | met |
| packet before the first gate is dropped | 5% max | 2.5 | | | | met |
| ramp current over 30 mismatch samples | 0.5% max | 0.17 | | | | met |
| comparator offset over 30 mismatch samples | 1 mV max | 1.1 | | | | open |

The noise figure is an estimate from .noise: the hold-node spectra of the reset and signal samples
are weighted by double sampling over 300 ns, and the ramp precharge opening after the signal sample
is added. The sample switches' thermal noise already reaches the hold capacitors in .noise, so their
kT/C is not added again, and the noise of the conversion itself (ramp current and comparator) is not
included.

The drawn integrator (`layout/integrator.py`, picture in `doc/integrator_layout.png`) passes Magic's
and KLayout's DRC and netgen's LVS in `signoff run signoff/integrator.toml`, which ends in SIGNOFF
PASS. It takes 71,000 um2, because every net runs on its own track of a routing channel. The shortest
bench of each block ran once at four crossings of the specification's ranges (slow and cold at
1.98 V, fast and hot at 1.62 V, and slow and fast devices against fast and slow passives); the
results, with one open finding on the comparator's lowest common mode, are in
`doc/review_results.md`.

The channel model (`mislope/model.py`) gives the code of a frame from parameters that its bench,
`model`, measures on the blocks at each corner, and it prints the converter's DNL and INL and the
error before trim from them. The channel bench compares the model with the transistor code for
235 fC in the same run (`model_gap_codes`). At word 16 the model reads a DNL of 0.03 LSB or less and an
INL of 0.42 to 0.70 LSB at the four corners (model bench, extracted integrator, schematic blocks
otherwise). Before the ramp's precharge switch was lengthened, the model agreed with the transistor
channel within 0.7 codes at all four corners (model bench and channel command). The equations, the
simulations behind each parameter and the figures are in the Channel model document.

## Trim

The ramp current comes from a DAC of 117 base units and five binary-weighted units of 1 to 16,
selected by the trim word. Every unit that the word adds raises the ramp current by about 0.75%, so
the ramp runs down faster and a given charge reads a lower code. Word 16 is the middle of the range.

The channel is trimmed once for each process corner, on the model, at 27 C and 1.8 V. The trim
injects the test charge, which is the 1.0 V step on `inj` through cinj, and reads its code. This
charge is that corner's cinj times 1.0 V, not 235 fC, so the search aims at the code that it should
read on the scale of code 200 for 235 fC:

target = 200 x Q_test / 235 fC

The search is a successive approximation from the most significant bit. Each bit is kept while the
code still reads at or above the target, and the word whose code lies nearest the target is then
taken (the smaller word on a tie). It reads at most six words. The search fails when the code rises
with the word, or when the target lies more than half a step beyond word 0 or word 31. Each read is
printed as a code record (`search: word 16 reads code 203 for target 200.4`).

`make trim` runs the search at tt, ss_hot and ff_hot with `--at temp=27 --at vdd=1.8`, reads the code
records back from the three logs and writes `build/trim/trim_words.toml`. The table fails to build
if a log is truncated, a record is garbled, a run was not at 27 C and 1.8 V, or the recorded word is
not the nearest of its records. The committed copy is `signoff/trim_words.toml`, which the channel
bench reads for its trim rows. `make check` runs `make trim` before `signoff run`, and the rebuilt
check fails when the committed table differs from the fresh one, so after a change that moves a word
you must copy the new table into `signoff/` and commit it.

| Table | Contents, one entry for each process (tt, ss, ff) |
|---|---|
| corner | the corner that the search ran at |
| word | trim word |
| test_charge_fc | test charge from the model (fC) |
| test_code | code that the test charge reads at the word |
| target_code | code that the test charge should read |
| residual_codes | test code less target code |
| worst | process with the largest residual in magnitude, and that residual |

The test step carries the absolute error of cinj, about 11% over the MIM corners, while the code of a
detector charge depends on the ratio of c_ramp to cf, in which the MIM error cancels. If you trim a
wafer against a target computed from the nominal 235 fF, the error of cinj goes straight into every
channel's gain. In production you must therefore take cinj from the wafer itself, for example from
a monitor capacitor drawn like cinj and measured at probe, and compute the target from that charge.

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
and refuses a report that is missing, unreadable or older than its run. The figures below come from
`signoff sim signoff/mislope.toml logic flow -j 1` on commit 10697c3, where the flow took 293 s on 2
cores.

| Figure | slow | fast | Limit |
|---|---|---|---|
| worst setup slack | 3.13 ns | 7.14 ns | 0 ns min |
| worst hold slack | 0.56 ns | 0.10 ns | 0 ns min |
| violations after detailed routing | 0 | | 0 max |
| die | 240 x 40 um (9600 um2) | | |
| standard cells | 3914 um2, 57% of the core | | |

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
| `make plots` | writes the picture of the drawing, `doc/integrator_layout.png`, with `layout/plot.py` |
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
| `doc/` | design review, design notes and the channel model |
| `tests/` | unit tests of the measurement code, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |

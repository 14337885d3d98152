# Mislope datasheet

Mislope is one charge-integrating channel for the readout chip of a hybrid X-ray pixel detector that
images single bunches at pulsed sources. You connect the sensor pixel to `in`, give the channel a
100 MHz clock and a 5 uA reference current, and run frames. In each frame the channel collects the
charge of one or more gated windows on a 500 fF feedback capacitor and converts the total into an
8-bit code with a single-slope converter. A 235 fC packet reads code 200. The channel is built at
transistor level in SKY130 from nfet_01v8, pfet_01v8 and cap_mim_m3_1, and works from 1.62 to 1.98 V
and -30 to 85 C.

## Ports

| Port | Direction | Description |
|---|---|---|
| in | analog | sensor input, negative charge (electrons, current out of `in`) |
| inj | analog | test input through the 235 fF injection capacitor; hold it at 1.0 V, and a step to 0 V injects the test charge |
| iref | analog | 5 uA reference current into the channel |
| clk | input | 100 MHz clock |
| rst_n | input | asynchronous reset, active low |
| frame | input | starts a frame on its rising edge |
| gate | input | integrate while high |
| convert | input | convert when the next gate falls |
| trim_load, trim_data[4:0] | input | load the trim word on a clock edge while trim_load is high (reset value 16) |
| code[7:0] | output | conversion result |
| underflow | output | the comparator was already high when the ramp started, and the code is 0 |
| ready | output | code and underflow are valid; cleared when the next frame starts |
| vdd, vss | supply | 1.62 to 1.98 V |

`frame`, `gate` and `convert` are synchronised to `clk` by two flip-flops each, so they may change at
any time. Every switch pattern follows from the clock, so the timing below is given in clock cycles.

## Operating sequence

Between frames the channel idles with the integrator in reset, the feedback capacitor cleared and
both hold capacitors tracking the output. Before the first frame the integrator's state is not
defined. The reset and sample switches are bootstrapped, and their bootstrap capacitors charge only
while the switches are off, which after reset first happens in a frame's recharge step. After
power-up the integrator therefore need not be in reset, and `out` can sit far from its reset level
until the first frame. A rising `frame` starts the sequence below. To collect charge over several
windows you leave `convert` low while `gate` falls, and raise it before the last window closes.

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

The sequencer stretches a window to 15 cycles and a shutter to 10 cycles. It looks at the
synchronised `gate` only at the end of the reset sample and from a shutter's tenth cycle on, and a
window ends only when `gate` is low at the window's fifteenth cycle or later. A gate that rises and
falls before a shutter's tenth cycle therefore opens no window, and its charge is discarded. When
`convert` was high for such a gate, the frame does not convert either: the sequencer stays in the
shutter until the next gate, and `ready` stays low. A gap that opens and closes within a window's
first 15 cycles is ignored, and the window goes on.

| Operating limit | Value | Basis |
|---|---|---|
| earliest packet after `gate` rises, 10 or more cycles into a shutter | 60 ns | cf connects 50 to 60 ns after the rise, depending on the clock phase (`settle` runs at 60 ns); a gate that rises sooner opens its window at the shutter's tenth cycle, and the 60 ns count from there |
| earliest packet for a gate already high when the reset sample ends | 690 ns after `frame` rises | c_rst holds 66 cycles into the sequence, which starts 2 to 3 cycles after `frame` rises, so 680 to 690 ns after the rise (sequencer cycle counts); a packet before then is in both samples and is lost |
| shortest window | 15 cycles | sequencer minimum, `short_windows` |
| shortest shutter | 10 cycles | sequencer minimum, `short_windows` |
| supply ramp | 20 us at most | the start waits until vdd stops rising (`startup --at ramp_us=20`, schematic bias) |
| first frame after the supply ramp | 20 us | the bias outputs settle 12.7 to 16.5 us after a 1 us ramp (`startup`, schematic bias) |
| trim load before the first frame | 20 us | the ramp's sink mirror follows a new word with a time constant near 3 us (design notes, Ramp and comparator) |
| longest window or shutter | 2 us | the bootstrap gates droop, and beyond 2 us the fine pair's balance moves by more than 0.04 fC per window at ff_hot (`droop`, schematic) |

## Results

Every figure below comes from the CI run on a clean clone of commit cc87a1c (2026-12-22, 1,331 s on
8 cores), which runs `signoff run signoff/integrator.toml` and `signoff run signoff/mislope.toml`.
The integrator's configuration ended in SIGNOFF PASS, and the channel's in SIGNOFF OPEN with only
the listed rows failing. In the channel's
runs the integrator is its extracted drawing and every other block its schematic, and the From
column says where each figure comes from. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V,
-30 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C), with the MIM and resistor corners that go
with them. Every bench feeds `iref` from a 5 uA source whose 1 GOhm output resistance takes under
1 nA at the pin, and the row with exactly 5 uA has no resistance beside its source. Rows with the
recorded trim word use word 15 at tt, 12 at ss and 18 at ff. A mismatch row gives the range over its
fixed-seed samples, or the statistic that the row names.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | From |
|---|---|---|---|---|---|---|
| settling of 235 fC, error at 120 ns (mV) | 1 max | 0.25 | 0.52 | 0.61 | 0.45 | extracted |
| settling stretch, error at 100 ns (uV) | 250 max, stretch | 164 | 1737 | 2124 | 333 | extracted |
| phase margin while integrating, 0.2 / 0.7 V (deg) | 55 min | 82.7 / 83.0 | 84.5 / 84.9 | 85.3 / 85.6 | 82.0 / 81.3 | extracted |
| reset-loop phase margin, worst state (deg) | 45 min | 65.6 | 69.7 | 69.2 | 62.5 | extracted |
| OTA gain at 0.2 V (dB) | 66 min | 85.1 | 91.8 | 77.5 | 68.2 | extracted |
| lowest OTA gain, 0.3 to 0.8 V (dB) | 75 min | 93.3 | 94.4 | 89.3 | 76.1 | extracted |
| sixteen 14.7 fC windows of 300 ns, 1 us apart, against one 235 fC window (%) | 2 max | 0.01 | 1.97 | 1.94 | 1.38 | extracted |
| sixteen 14.7 fC windows of 15 cycles, 1 us apart, packets 60 ns after each gate rises, against one (%) | 2 max | 0.08 | 2.16 | 1.81 | 1.30 | extracted |
| accumulation over mismatch samples (%) | 2 max | 0.18 to 2.08 (8 samples) |  |  |  | extracted |
| charge of one empty window (fC) | 0.1 max | 0.15 | 0.28 | 0.39 | 0.29 | extracted |
| sixteen shortest windows and shutters against one (%) | 2 max | 0.03 | 1.97 | 1.76 | 2.09 | extracted |
| noise of one window, estimate from .noise (e-) | 600 max | 741.5 |  |  |  | extracted |
| start-up of the bias outputs (us) | 5 max | 13.0 | 12.7 | 16.5 | 12.9 | schematic |
| ramp straightness at sig_hold (LSB) | 0.5 max | 0.33 | 0.47 | 0.41 | 0.41 | schematic |
| ramp current at word 16, sigma/mean | 0.005 max | 0.0015 (30 samples) |  |  |  | schematic |
| comparator offset, sigma (mV) | 1 max | 1.14 (30 samples) |  |  |  | schematic |
| test step at word 16 (%) | 5 max | 0.5 |  |  |  | extracted |
| 235 fC at word 16, error before trim (%) | 10 max | 0.5 | 2.0 | 2.5 | 1.0 | extracted |
| 235 fC, recorded word, 27 C and 1.8 V (codes) | 3 max | 1 |  | 3 | 1 | extracted |
| 235 fC, recorded word, 27 C and 1.8 V, exactly 5 uA into `iref` (codes) | 3 max |  |  |  | 1 | extracted |
| 235 fC, recorded word (%) | 4 max | 0.5 | 1.5 | 1.0 | 0.0 | extracted |
| 235 fC, recorded word, mismatch samples (codes) | 3 max | 0 to 2 (5 samples) |  |  |  | extracted |
| code sigma at word 16, mismatch samples (codes) | 0.7 max | 0.53 (8 samples) |  |  |  | extracted |
| model against the transistor code for 235 fC (codes) | 1.5 max | 1.36 | 1.43 | 1.23 | 1.02 | model and extracted |
| power from vdd over one frame, reference and logic excluded (uW) | 160 max | 158.6 | 121.4 | 138.3 | 201.3 | extracted |
| the same, frame 20 us after a 1 us supply ramp and the trim load, exactly 5 uA into `iref` (uW) | 160 max | 159.6 |  |  |  | extracted |
| zero charge (code) | 1 min | 8 | 8 | 8 | 8 | extracted |
| zero charge, mismatch samples (code) | 1 min | 7 to 8 (5 samples) |  |  |  | extracted |
| packet before the first gate is dropped (%) | 5 max | 0.0 |  |  |  | extracted |
| DNL, codes 1 to 254 (LSB) | 0.5 max | 0.010 | 0.021 | 0.010 | 0.012 | model |
| INL, end-point fit (LSB) | 1 max | 0.35 | 0.45 | 0.39 | 0.45 | model |
| error before trim at word 16 (%) | 10 max, stretch | 0.9 | 2.2 | 2.5 | 1.0 | model |
| logic testbench failures | 0 max | 0 |  |  |  | logic |
| logic testbench conversions compared | 256 min | 280 |  |  |  | logic |
| outputs unknown after reset (Icarus) | 0 max | 0 |  |  |  | logic |
| worst setup slack, slow and fast (ns) | 0 min | 3.13 |  |  |  | routed logic |
| worst hold slack, slow and fast (ns) | 0 min | 0.10 |  |  |  | routed logic |
| violations after detailed routing | 0 max | 0 |  |  |  | routed logic |

Open rows are accumulation with the shortest windows at ss_cold, accumulation over mismatch
samples, the charge of one empty window, the sixteen shortest windows and shutters at ff_hot, noise,
start-up and the comparator offset spread. The
integrator's own configuration signs off the drawn integrator with the same settling figures, with
Magic's and KLayout's DRC and netgen's LVS, and ends in SIGNOFF PASS.

The settling rows come from frames that start 120 ns after the DC operating point. A channel whose
bias has settled after a supply ramp settles differently. Runs of the settle bench's frame 20 us
after a 1 us supply ramp were made at tt and ss_hot only, outside the sign-off: the 1 mV row held
with less margin at ss_hot, and the stretch row missed at tt as well. `vrst` held the same level
through the packet in both kinds of run, and what else differs has not been found.

The power row is the power that the channel draws from vdd, averaged from the frame start to the end
of the longest conversion's slot, 2.8 us after the window closes, in a frame with one 300 ns window
(3.88 us in all). It excludes the 5 uA reference, which the bench feeds from a source of its own,
and the logic, which the bench runs as a digital model with no supply. A reference drawn from vdd
adds 5 uA times vdd, 9 uW at 1.8 V. The first power row starts the frame 120 ns after the DC
operating point. The second runs the same frame as in operation, 20 us after a 1 us supply ramp and
the trim load, with exactly 5 uA into `iref`, and reads about 1 uW more.

The noise figure is an estimate from .noise: the hold-node spectra of the reset and signal samples
are weighted by double sampling over 300 ns, and the ramp precharge opening after the signal sample
is added. The sample switches' thermal noise already reaches the hold capacitors in .noise, so their
kT/C is not added again, and the noise of the conversion itself (ramp current and comparator) is not
included.

## Plots

Each plot comes from its bench's run at tt in the CI run on commit cc87a1c, drawn by
`mislope/plots.py --from`. `make plots` draws the same plots from fresh runs.

![Settling of a 235 fC packet](settling.png)

The packet arrives 60 ns after `gate` rises, just after cf connects, and the output is within
1 mV of its final value 120 ns after the pulse starts (extracted integrator, in a frame started
120 ns after the operating point).

![Sixteen windows against one](accumulation.png)

The first frame collects 235 fC in one window and the second 14.7 fC in each of sixteen windows 1 us
apart. Between windows the output returns to the OTA's reset level while cf holds its charge, and
the held difference sig_hold - rst_hold climbs window by window to the level of the single window
(extracted integrator).

![Transfer curve, DNL and INL](transfer.png)

The transfer curve and its end-point DNL and INL over codes 1 to 254 come from the model, with its
parameters from the block simulations at tt.

![Noise spectra at the hold nodes](noise.png)

Output noise density at the hold nodes from `.noise` in the three states that the noise estimate
combines (extracted integrator).

![Integrator layout](integrator_layout.png)

The drawn integrator with cf and cinj, from `layout/integrator.py`.

## Model parameters

The channel model gives the code of a frame from the parameters below, which its bench measures on
the blocks at each corner (model, with parameters from the extracted integrator and the schematics
of the other blocks, word 16, CI run on commit cc87a1c). The Channel model document gives the
equations and the simulation behind each parameter.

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

The recorded words, from `make trim` in the CI run on commit cc87a1c (model, with its parameters
from the extracted integrator and the schematics of the other blocks), are:

| Process | Corner run at 27 C and 1.8 V | Word | Test charge (fC) | Test code | Target code |
|---|---|---|---|---|---|
| tt | tt | 15 | 235.0 | 200 | 200.03 |
| ss | ss_hot | 12 | 265.3 | 226 | 225.82 |
| ff | ff_hot | 18 | 206.8 | 176 | 176.00 |

The test charge moves by 12 to 13% at the ss and ff corners, while the detector charge's code does not,
which is why the target follows the test charge. Note that the search reads whole codes, as
production does, so the word can sit one step from the one whose unquantised code lies nearest the
target.

Load the word at least 20 us before the first frame. The ramp's NMOS sink mirror follows a new word
with a time constant near 3 us, so a frame that starts sooner converts with a ramp current that is
still moving.

The test step carries the absolute error of cinj, about 11% over the MIM corners, while the code of a
detector charge depends on the ratio of c_ramp to cf, in which the MIM error cancels. If you trim a
wafer against a target computed from the nominal 235 fF, the error of cinj goes straight into every
channel's gain. In production you must therefore take cinj from the wafer itself, for example from
a monitor capacitor drawn like cinj and measured at probe, and compute the target from that charge.

## Logic block

The control logic and the counter are delivered as SystemVerilog and placed and routed with the
OpenROAD flow scripts on sky130_fd_sc_hd, as a strip along the pixel's edge. The switch controls,
the trim word and `comp` are on the top edge, facing the channel, and the clock, the frame controls,
the trim load and the results on the bottom edge. The figures come from the `flow` bench of the
sign-off in the CI run on commit cc87a1c, timed at the kit's slow corner (ss, 100 C, 1.60 V) and
fast corner (ff, -40 C, 1.95 V) with a 5% derate.

| Figure | slow | fast | Limit |
|---|---|---|---|
| worst setup slack | 3.13 ns | 7.14 ns | 0 ns min |
| worst hold slack | 0.56 ns | 0.10 ns | 0 ns min |
| violations after detailed routing | 0 | | 0 max |
| die | 240 x 40 um (9600 um2) | | |
| standard cells | 3914 um2, 57% of the core | | |

## Open rows

| Row | Best figure | Reason |
|---|---|---|
| sixteen 14.7 fC windows of 15 cycles, 1 us apart, against one 235 fC window | 2.16% at ss_cold | the fine reset and connect pair opens at two levels, at the input and at the output, and its charges do not cancel at every corner; a bootstrapped dummy on cf's bottom plate switched opposite to connect_fine is the proposed repair |
| accumulation over mismatch samples | 2.08% in one of eight samples | the same cause |
| charge of one empty window | 0.15 to 0.39 fC | the same cause |
| sixteen shortest windows and shutters | 2.09% at ff_hot | the same cause |
| noise | 741.5 e- (estimate from .noise) | the followers, the input devices and the output NMOS mirror share most of it, with about 28% flicker noise |
| start-up | 12.7 to 16.5 us | the ramp's long units take about 10 us to fill after the supply ramp |
| comparator offset sigma | 1.14 mV | the 45 um2 input half alone gives 0.87 mV, and a larger pair bends the ramp at sig_hold at ss_cold |

Each of these rows has three or more recorded attempts in the design notes and the design review,
the rows with the shortest windows through those on accumulation.

Four design items stay open beside them. At 1.62 V and 85 C (ss_hot, and the crossings
ff_hot_low and ss_fast_rc) the comparator no longer switches within 30 ns at 0.1 V common mode,
though it decides at 0.2 V in 7.2 to 10.3 ns. At the crossing ss_fast_rc, slow devices with low
passives, 235 fC reads code 211 with the ss word, 5.5% from 200, while ss_hot, the same devices
with high passives, reads 202 and the other crossings read 192 to 203 (design review runs). The
other two are the fine pair's balance, behind the accumulation rows, and the fine switches' gate
fall, which rests on the drawing's wiring rather than on a drawn element.

# Design notes

Each entry is a failure met while building the channel, with its cause and the fix taken. Figures are
from the schematic at the corner named.

## Integrator

**Follower and mirror currents 20 to 40% off target.** The kit's models are binned by width, so
devices 1 um and 3.6 um wide did not ratio. Every matched device is now one of a few identical units
(2/2 um in the bias block, 4/0.25 um for the input devices and followers), drawn as separate
instances.

**DC gain of 39 to 47 dB near 0.2 V output.** The NMOS output cascode was biased at 0.95 V and fell
into triode at low output levels. A 2/8 um bias diode now holds the cascode source near 0.1 V. The
gain is still below the 66 dB at 0.2 V budgeted in the Mislope architecture (Budgets), at 54 dB at tt,
which is open.

**Settling error of 1.07 mV at tt.** The input pair's gate capacitance kicked vcm by 2 to 5 mV as `in`
moved, and vcm recovered over about 100 ns. vcm is now filtered (about 1 MOhm and 4 pF) and the input
devices and followers were shortened to 0.25 um. The error is 0.14 mV at tt.

**Reset-loop phase margin of 43 degrees in the conversion state at tt.** The mirror poles were too
slow for the 55 MHz crossing. The PMOS mirrors went from 0.5 to 0.35 um and the output NMOS from 1 to
0.5 um, giving 56 degrees at tt at a cost of 2 to 3 dB of gain.

**Bias block dead after a supply ramp.** Wide-swing cascodes on the reference branches took their
gate bias from the same reference, a loop with a stable zero-current state. The reference branches
are now plain diodes fed forward from iref, and only the output mirrors are cascoded.

**Start-up of vcm and vrst takes 6 to 9 us.** The vcm filter that fixed the settling error is slow to
charge, and vrst follows it. This misses the 5 us limit and is open.

**Noise of 916 e- at tt, against 600 e-.** The OTA part dominates (886 e-) with a noise factor of 22
to 33 instead of the 2.3 of the Mislope architecture (Budgets). The output spectrum falls as flicker noise up to several MHz, so the
0.25 um input devices and followers are the likely cause. Longer input devices would trade against
the settling fix above. This is open.

**The settle bench passed where the channel missed.** The bench opened the window long before the
packet and ran no shutter, while the channel reconnects cf about 50 ns before the packet, after
a shutter in which c_sig tracked vcm. Run in the channel's own frame with the real ramp and
comparator as loads, the same schematic missed by 1.96 mV at tt. The bench now runs the channel's
frame under the logic, with the packet 100 ns after the gate rises.

## Layout

**Wiring on the input node.** The first drawing routes every net on its own m2 track to a shared
m3 spine, so `in` collects 139 fF of wiring against the 10 fF estimate, and the edges of cf and
cinj add 32 fF and 21 fF in parallel with them.

## Bootstrapped switch

**Injection of -3 to -7 fC at turn-off.** The bottom plate of the bootstrap capacitor was discharged
while the boost device still tied `a` to it, so `a` dragged `b` down. A five-stage timing chain now
discharges the gate before the bottom plate.

**The gate discharge drained the bootstrap capacitor.** It fought the boost PMOS, which was still on.
The boost control now turns the PMOS off one stage before the discharge starts.

**A 70 mV kick into `a` at turn-off.** The control holder fought the control pull-up. The holder is
now weak (0.42/2 um) and the pull-up 2 um wide.

**The dummy drew its charge from `a`.** It fired together with the gate discharge, through the main
device that was still on. The dummy moved to the last stage of the chain.

**1.93 V across a device at turn-on at 1.62 V.** The floating bottom plate dipped to -0.33 V while
the gate charged. The bottom-plate clamp is now released on the last stage.

**Residual injection of 0.13 to 0.43 fC at tt for the minimum switch.** The dummy gate swings between
0 and vdd while the main gate swings between b + vdd and 0, so the residue grows with level (about
0.5 fC/V). A dummy with a bootstrapped gate would cancel it. This is open, against the integrator's
budget of 0.1 fC per window.

## Ramp and comparator

**Ramp line error of 0.94 mV at ff_hot.** Near the end of the swing the steering NMOS left saturation,
so the sink node followed the ramp and its junction current was taken out of the ramp current. Long
steering and dump devices now keep the sink node below the ramp.

**Comparator delay of 75 ns at tt.** Before the crossing the first stage sat at 0 V and had to slew
0.7 V to the gain stage's threshold. An idle clamp, set by a replica of the clamp and gain devices,
now holds the first stage just below threshold (13.6 ns).

**Comparator offset sigma of 1.1 mV.** The mirror added 0.54 mV and the clamp 0.24 mV. A longer
mirror (3.5/14 um), a clamp further from threshold and a 5 uA tail give 0.85 to 0.91 mV.

**rst_hold dragged by 10 to 15 mV before the decision.** The tail moved by 40 mV as the pair left full
steering and coupled through the inn gate into the floating hold node. The clamp now draws its current
from the tail, so the inn device keeps half the tail current. The drift is about 0.1 mV.

**comp rose before the crossing at ss_hot and 0.1 V common mode.** The pair drains sat above the tail
when the pair's source-gate voltage was small. The pair wells moved to vdd and the mirror to W/L 0.25.

**Comparator input capacitance changes with level.** It rises from 195 fF at 0.75 V to 377 fF at
0.24 V as the inp device turns on, which bends the ramp at sig_hold by about 5 mV over the swing
(about 3 LSB of INL, estimated from the capacitance curve). It scales with the pair's area and so
trades against offset. This is open.

## Channel and logic

**A trim word from the command line stopped the channel bench.** `--at trim_word=16` reaches the
bench as `16.0`, which `int()` refused. The bench now reads any integral value and refuses a
fractional word by name.

**A missing logic library looked like a failed conversion.** Without `make logic`, d_cosim
cannot load its library and the bench reported only that ready stayed low. The bench now
checks for the library first and reads the d_cosim load error from the log, and both messages
say to run `make logic`.

**No d_cosim library from vlnggen.** vlnggen names its library after the first `.v` file on its
command line, so with SystemVerilog sources it writes `.so`. The Makefile renames it.

**The logic saw none of its inputs.** d_cosim hands the first bridge of each vector to the highest bit
of the Verilog port, so the clock drove a trim bit. The wrapper now maps the vectors from the top bit
down.

**Word 16 converted as word 1.** The channel top level wired trim4 to the ramp's trim0 pin, so the
test step read code 253 at tt. The pins are now in order, and the same fix went into the start-up and
small-signal fixtures.

**The loop and noise benches saw an open switch.** A DC operating point leaves a bootstrap capacitor
uncharged, so at ss_cold the connect switch gate sat at 1.41 V and the loop gave -4 degrees. The
small-signal fixture holds each bootstrap capacitor at vdd through an inductor that is open at AC.
Holding exactly vdd is slightly optimistic against the charge-shared value.

**Zero charge read code 0 with underflow at tt.** The output still settled from vcm to vrst when c_rst
held: with both hold capacitors on the output the loop time constant is about 29 ns, not the 10 ns of the
Mislope architecture (Budgets), and the 15-cycle connect step left 2 to 3 mV of tail. That tail, taken out of the
10 mV pedestal, left the comparator switched when the ramp started. The connect step is now 40
cycles, and the comparator is ignored for the first four cycles of the ramp while it settles on the
pedestal. Zero charge now reads code 6 to 9 over the corners.

**Frame A of the accumulation bench integrated nothing.** Its gate fell just after the reset sample
ended, so the sequencer ran a minimum window before the packet arrived and converted zero charge. Frame
A now has its own gate after the reset sample.

**A whole-channel transient took 8.5 minutes of CPU.** The ramp was written as 300 separate long
devices, and every run saved every node. The matched units are now grouped with `m` and `mult`
together (the kit scales mismatch by 1/sqrt(mult), so each group draws once with the sigma of its
sum), and the benches save only what they measure. A channel run now takes about 45 s at tt.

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
gain was still 54 dB at tt against the 66 dB at 0.2 V budgeted in the Mislope architecture (Budgets).
With 0.1 V on each device in weak inversion the cascode's gain cannot exceed about 56 dB at 85 C. A
four-device amplifier now holds the cascode source at a triode-stack reference near 0.1 V, and the
open-loop gain at 0.2 V is 76 to 90 dB at tt, ss_cold and ss_hot (`open_loop`).

**Settling error of 1.07 mV at tt.** The input pair's gate capacitance kicked vcm by 2 to 5 mV as `in`
moved, and vcm recovered over about 100 ns. vcm is now filtered (about 1 MOhm and 4 pF) and the input
devices and followers were shortened to 0.25 um. The error is 0.14 mV at tt.

**Reset-loop phase margin of 43 degrees in the conversion state at tt.** The mirror poles were too
slow for the 55 MHz crossing. The PMOS mirrors went from 0.5 to 0.35 um and the output NMOS from 1 to
0.5 um, giving 56 degrees at tt at a cost of 2 to 3 dB of gain.

**Bias block dead after a supply ramp.** Wide-swing cascodes on the reference branches took their
gate bias from the same reference, a loop with a stable zero-current state. The reference branches
are now plain diodes fed forward from iref, and only the output mirrors are cascoded.

**Start-up of vcm and vrst takes 6 to 13 us.** The filter charged 4 pF through its pseudo-resistor from
a 1.9 uA replica, and at ss_cold the pseudo-resistor's gate clamped at vdd, so vcm still moved at
20 us. A follower now drives vcm to the replica with the filter off for about 2 us after the reference
flows, then fades out on a delay ramp. The bias outputs settle within 2.7 us at every corner except
the ramp current at ss_cold (`startup`).

**Noise of 916 e- at tt, against 600 e-.** The estimate added kT/C of both hold capacitors on top of
`.noise`, which already carries the sample switches' noise onto them, so it counted them twice. It
now weights each device's own spectrum by the double sampling and adds the ramp precharge opening
instead. The original OTA reads 886 e- that way. Doubling the follower current gave 803 e-, shared
mostly by the followers (27%), the input devices (22%) and the output NMOS mirror (21%), with 28%
flicker. Input devices and followers at 0.5 um gave 796 e- because the input capacitance ate the
flicker gain, and a 10/1 um output mirror gave 813 e-, so both were reverted. A band-limiting
sample switch was estimated from the measured spectra at 650 to 690 e- at best. The row is open.

**The input crept by 2 mV after the packet.** The ramp's precharge switch (2/0.5 um, about 5.5 kOhm)
left c_sig's bottom plate on c_ramp, a pole-zero pair near 5 MHz in the OTA's load, and a PMOS cascode
bias that left the output PMOS only 0.19 V added a second slow part. The precharge switch is now
16/0.15 um and the cascode bias leaves 0.3 V.

**OTA gain at ff_hot limited by switch leakage.** Each bootstrapped switch that is on leaked about
50 nA from vdd through its 2/0.15 um boost-control pull-up into the switched node, so four switches
loaded the output with about 2 MOhm and the gain read 56 dB at 0.2 V. The pull-up is now 0.5 um long.

**The loop bench printed 450 degrees.** At high loop gain the DC fixture turns the phase at a few
hertz, so the unwrapped phase started a turn away. The margin is now folded into one turn.

**The settle bench passed where the channel missed.** The bench opened the window long before the
packet and ran no shutter, while the channel reconnects cf about 50 ns before the packet, after
a shutter in which c_sig tracked vcm. Run in the channel's own frame with the real ramp and
comparator as loads, the same schematic missed by 1.96 mV at tt. The bench now runs the channel's
frame under the logic, with the packet 100 ns after the gate rises.

## Layout

**Wiring on the input node.** The first drawing routed every net on its own m2 track to a shared
m3 spine, so `in` collected 139 fF of wiring against the 10 fF estimate, and the edges of cf and
cinj add 32 fF and 21 fF in parallel with them. The OTA, cf, cinj and the pass devices now share the
top row, and `in` carries 112 fF, of which 28 fF is the edge of cf.

**Bootstrapped gates lost their boost.** With each switch's devices spread over four rows, every
gate, top and bottom-plate node reached 70 to 90 fF of wiring against a 150 fF bootstrap capacitor,
and sixteen windows on the extracted integrator landed 36% from one. Each switch now keeps its
drivers and capacitor in one row, and the integrator's bootstrap capacitors are 290 fF, because the
gates still run 60 to 110 fF from the pass devices to their drivers.

**Switch drives coupled into the charge-holding nodes.** A floating `in` or cf bottom plate takes
the charge of every coupling capacitance times the swing of its neighbour, and 1 fF against a 1.8 V
drive is 1.8 fC, against a budget of 0.1 fC per window. Replacing the coupling capacitances of `in`
and cf_out by capacitances to ground brought sixteen windows from 14% to 2% on the extracted
integrator, and those of the output alone from 14% to 3.8%. The drawing now takes `in` and cf_out
to the top tracks of their channel on m3 over a vss track, runs the gate bars under the diffusion
so that no source or drain stub crosses a gate, holds the pass devices' terminals 1.5 um apart,
brings the output to the pass devices from the channel below and routes the switch drives up a
spine of their own. Together these took the output's coupling to `in` and cf_out from 5.4 to
0.6 fF.

**The fine gates crossed cf_out.** With the pass devices beside cf, the gate tracks of reset_fine
and connect_fine ran under the m3 stubs of cf_out on their way to the drivers, 0.66 fF and 0.23 fF.
A fine switch isolates its node partway down its gate's swing, so the rest of the swing stays on
whatever couples to the gate, about 0.9 fC per window here. Both gates now leave their pass devices
downwards and run in the channel below the top row, where no stub of `in` or cf_out passes: 0.06 fF
and less than 0.05 fF.

**The output ran beside the switch drives.** The output's track in the bottom channel and its spine
ran for about 400 um next to reset_on, 53 fF, and when reset opened, the output and `in` dipped by
45 mV and were still 10 mV low when reset_fine opened 20 ns later. The output now climbs the left
spine three pitches from the bias lines, takes the lowest track of each channel with a supply track
above it, and the buffers sit at the right end of the bottom row. The output's coupling to each
buffer output is now below 0.1 fF, and `settle` at ss_hot went from 0.99 to 0.70 mV.

**The test step carried 246 fC through the extracted integrator.** cinj was drawn at its 235 fF, and
the extraction adds 11 fF between `in` and `inj` beside the device (`Cw217` in the extracted netlist),
so the model's small-signal run read a test charge of 246.2 fC at tt and the test step at word 16
read 4.8% above the detector packet. With the ramp settled and the wider precharge switch, the test
step at word 16 read 211 at tt, past the 5% of the convert_typical row (full sign-off run on commit
c87c1a3). cinj is now
drawn at 224 fF (10.44 um), and the extracted pair is 224.3 fF plus 10.7 fF.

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
0 and vdd while the main gate falls from b + vdd, and near vcm the dummy has almost no overdrive, so
reset_fine left about 0.3 fC per window. The fine switches now carry no dummy and work as a pair:
reset_fine leaves its charge on `in` and connect_fine a nearly equal charge on cf_out, which reaches
`in` with the opposite sign. The residue is within 0.07 fC per window from 0.2 to 0.65 V at every
corner. The core of the cell is shared by the switch with a dummy and the bare one.

**c_sig dragged at every reconnect.** c_sig tracked the output to vcm during each shutter, so each
window had to pull 1.5 pF back down by 0.6 V, which kicked `in` to 1.05 V. c_sig now holds through
shutters and reconnects together with cf at the level it held. Sixteen minimum windows went from
15.1% to 0.66% at ss_hot (`short_windows`).

**Reset loop at about 40 degrees with c_sig held.** In a shutter neither hold capacitor nor cf is on
the output. A 1 pF load now joins the output with reset_fine, and it returns at the level it left,
so it moves no charge. The shutter margin is 71 to 78 degrees. When the load followed reset instead,
the loop rang for about 35 ns while reset_fine alone held it, and reset_fine opened at a random phase
of the ringing, adding about 0.1 fC per window.

**The shutter load's opening reached `in`.** The load opened together with reset_fine, and its kick
on the output, 70 mV at ss_cold, reached `in` through the fine switch while it was still opening. A
latch set by reset_fine and cleared by connect_fine now keeps the load on until the loop closes
through cf, so it still damps the loop while reset_fine alone holds it.

**c_sig's opening reached cf.** sample_sig opened on the same clock edge as connect_fine, and its kick
moved the output while connect_fine was still on. In a shutter c_sig now opens one step later, with
reset, when cf_out already floats. In the last window it still opens first, while the loop holds.
With the drawing changes above, the charge per empty window went from 2.9 to 0.79 fC at ss_cold on
the extracted integrator (`dark_frame`).

**The fine pair balances at one corner only.** With both fine switches 0.84 um wide, reset_fine's
opening left about 2 fC on cf at ss_cold and connect_fine's took back about 1 fC. Widening
connect_fine to 1.26 um gives 0.12 fC at tt, 0.57 at ss_cold and -0.20 at ff_hot per window
(`dark_frame`, extracted). The two open at different levels, reset_fine near vcm and connect_fine
near the output, so their thresholds and the overdrive left at the opening move apart over the
corners, and no single ratio holds 0.1 fC at all of them. Halving both (0.42 and 0.63 um) gave -0.33
to -0.80 fC and was not kept.

**The fine switches opened too fast for the loop.** Their gates fell in about 1 ns, so the channel
charge split between the node being isolated and the output, by a ratio that moved with the corner.
The bare switch now discharges its gate through a 1.5/2 um device over a few nanoseconds, so the loop
takes most of the charge through the output, and its bottom-plate clamp waits behind a 0.42/10 um
pull-up so that the boost device is off before the bottom plate is grounded. With connect_fine at
1.68 um, `dark_frame` reads -0.18 fC at tt, 0.23 at ss_cold, -0.39 at ss_hot and 0.20 at ff_hot, and `accumulation`
0.25, 1.84, 2.12 and 1.06% at tt, ss_cold, ss_hot and ff_hot (extracted). A discharge device twice as
long (1.5/4 um, with a 0.42/20 um pull-up) let the gate still be falling when the next step began,
and the charge per window rose to 0.6 to 3.0 fC.

**The accumulation row missed with the shortest windows.** The accumulation bench ran 300 ns windows
with each packet 100 ns after its gate rose, read 1.98% at ss_cold, and the row was shown as met.
The sequencer allows windows from 15 cycles, and the datasheet allows a packet 60 ns after the gate
rises. At that length and time the same bench reads 2.16% at ss_cold against 2%, and 0.08, 1.81
and 1.30% at tt, ss_hot and ff_hot (`accumulation_shortest`, CI run on commit cc87a1c). The cause is
the fine pair's balance above. The frame of sixteen windows has fifteen windows more than the frame
of one, and at 0.28 fC each at ss_cold (`dark_frame`) they add about 1.8% of 235 fC. No new repair
was tried, because three attempts on the pair's widths and three on its switching are recorded
above and in the design review (C1, L1), and the row is listed.

## Bias and start-up

**The ramp's gate line cannot settle faster than its units.** Held at its final voltage by an ideal
source from 3 us in a scratch deck at tt, the line still drew 1.85 uA at 5 us, 100 nA at 8 us and
24 nA at 10 us while the channels of the 60 um units filled. A power-up clamp must therefore hold
the line for about 12 us, and the charge it passes shows in the ib_ramp reading until then.

**A sense as long as the ramp's sections made the clamp overshoot.** While the line moved, a 20 um
sense passed about 1.5 pF of its gate current to its drain, so at loop gains of 30 to 100 the line
undershot by 72 to 90 mV, and at a gain of 8 the clamp was too soft. A sense of 1/8.4 um sections,
in the same model bin, balances within 1.3 mV of the ramp diode and allows a gain of 40.

**Three clamps on the ramp's gate line.** In a scratch deck at tt (schematic): a 20 um sense at a
loop gain of 100, let go at about 4.4 us, undershot to -90 mV and the line settled at 11 us; a gain
of 30 undershot by 72 mV, and a gain of 8 to 12 with a short coarse sense hunted, 17 mV off at 5 us;
the kept 8.4 um sense at a gain of 40 brings the line within 1% in 2.9 to 4.4 us at every corner, but
letting go at 5 us would leave about 2 uA of unit settling current, so it holds until about 12 us
and `startup` reads 12.9 to 16.7 us. Meeting 5 us needs shorter ramp units, which trades against
the ramp's matching.

**Cutting the clamp disturbed iref.** When the clamp's reference string was disconnected, its drain
collapsed and pulled iref down, and ib_int moved 3% at ss_cold. The string was then steered to vdd
through a weak PMOS and 100 fF on buffered edges, which kept the disturbance under 1%, and it keeps
its current after the start (see the next entry).

**The clamp's reference string drew its current from vdd after the start.** Steered to vdd, the
string's 0.91 uA at tt did no work once the clamp let go. With exactly 5 uA into iref, power at tt
read 160.4 uW on the channel bench (CI run on commit 526ec1c), and 161.4 uW over the same frame
started 20 us after a 1 us supply ramp and the trim load (`power_settled`, signoff sim at tt on
commit 59290ea), against 160 uW. The idle channel drew 146.7 uW. When the start ends, the string's drain now moves through an
NMOS to ib_cmp, the comparator's bias diode, and the comparator's own sink is 1.95 um wide rather
than 3.4 um, so that with the copy the comparator keeps its 2.14 uA at tt (2.06 to 2.22 uA over the
corners, within 1.3% of before, `startup` runs). A PMOS from ib_cmp would have no gate drive at
ss_cold, where ib_cmp sits at 0.45 V. The string's drain steps from 0.99 to 0.72 V at tt and from
0.74 to 0.44 V at ss_cold, against about 0.7 V up to vdd before. The 100 fF that had held the drain
first stayed on it, and once the steer closed it loaded ib_cmp, so the comparator's delay in the
model's runs rose by 0.4 to 0.6 ns at every corner (CI run on commit 31f638c). The drain now carries
no capacitor, and the delay reads 12.4, 12.8, 14.8 and 12.7 ns (CI run on commit cc87a1c). `startup`
reads 12.97, 12.71, 16.45 and 12.90 us at tt, ss_cold, ss_hot and ff_hot, against 12.98, 12.73,
16.46 and 12.91 us before, and ib_int moves by 0.30% at ss_cold when the clamp lets go, against
0.33% before (`startup` runs by themselves). Power reads 158.6 uW on the channel bench and 159.6 uW
with settled bias (CI run on commit cc87a1c), 0.4 uW under the limit with settled bias. A separate
reading of the change, given only the requirements, the architecture and the change, found that the
comments beside the switch described its edge wrongly, and they now say what the edge does. The
model's codes at ff moved a little with the change, and the trim search at ff, 27 C and 1.8 V, now
reads code 176 at word 18, on its target, so it records word 18 rather than 17 (code 177). With
word 18, 235 fC reads 192 at the crossing ff_slow_rc (4% from 200) and 199 at ff_hot_low, against
194 and 200 with word 17 (`make review` on commits 4088055 and 7d5d2cc).

**Turning the vcm bypass off disturbed pr.** A NAND gate on the weakly held `steady` node kicked it
45 mV above vdd, and the pr-gated source device passed the kick to pr, so ib_int dipped by 0.8 to 3%.
The bypass is now a NOR of the inverted levels.

**The vcm follower let go before a slow supply was final.** With a 20 us supply ramp at ss_cold the
follower's delay ran out while vdd still rose, and vcm was 101 mV low at the end of the ramp. Driving
the filter device's gate to vdd cannot help, because at ss_cold that gate already sits at 1.596 V
with vdd at 1.620 V. A supply-steady detector now holds the delay capacitor at vss while vdd rises,
and a bootstrapped switch shorts the filter from then until the end of the start.

**The small-signal benches lost their operating point.** The shutter load's latch and, at ff_hot,
the bias block's start-up nodes, which only leakage defines once the start has ended, defeated
ngspice's operating point: it fell back to a transient operating point that took minutes or failed,
and the open-loop bench still printed its figures. The benches now start the solver at the latch's
state with `.nodeset`, the fixture holds the power-up delay capacitor at vdd through an inductor that
is open at AC, as it holds the bootstrap capacitors, and a failed analysis fails the open-loop bench.

**Trapezoidal integration rang on the supply.** After the start ended, vdd alternated by 10 uV at
every step and the bias current readings swung by 0.5 uA without decaying. The start-up bench uses
Gear integration.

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

**Comparator input capacitance changes with level.** It rose from 195 fF at 0.75 V to 394 fF at
0.22 V as the sig-side device of the PMOS pair went into inversion, so the hold-node attenuation fell
from 0.885 to 0.782 over the swing and sig_hold left its best straight line by 3.4 to 4.3 LSB
(`ramp_line`). Source followers ahead of an NMOS pair starved at the top of the swing, because a PMOS
gated by sig_hold at 0.75 V needs its source near 1.75 V. The inp side is now a short 45 um2 pair
half, two gate capacitors of opposite sense on sig_hold (an NMOS 3/4 um and a PMOS 15/1 um with its
well on vss) cancel most of the remaining change, and c_sig grew from 1.5 to 1.95 pF. `ramp_line`
reads 0.25 to 0.37 LSB over the corners (schematic).

**Offset after shrinking the pair.** The smaller inp side raised the offset to 1.30 mV. The inn side
now carries three times the current in twelve sections with a 3:1 mirror and a cascode scaled with
it, for 0.88 mV of offset sigma and 8 to 10 ns of delay. An unscaled cascode left the two halves at
different drain voltages, which gave 3.7 mV of systematic offset and an early trip of 16 mV at
ss_hot.

**Ramp current moved 7% from -30 to 85 C.** The 1.82/2 um ramp bias device sat at 0.08 to 0.12 V of
drain-source voltage, so 235 fC read 193 to 215 at each process. Every branch that sets a ratio to
iref is now the same string of long sections in strong inversion, with no cascode under the ramp's
PMOS diode, which leaves only 0.45 V at ss_cold. A string of five sections against the reference's
two drifted 2% over temperature through body effect, so the strings match in depth.

**Channel-to-channel gain spread of 4 to 5 codes.** The four 2/2 um reference devices in weak
inversion alone spread the ramp current by 1.42%. The reference is now four strings of three 6/20 um
sections (1440 um2, gm/Id about 8 /V), the ramp branch one string of the same sections, the ramp's
PMOS units three 1/20 um sections each and its NMOS turnaround 640 um2 a side. The ramp current
spreads by 0.15% over 30 seeds, and `gain_mismatch` reads 0.64 codes at tt (schematic).

**The ramp's gate line starts slowly.** The PMOS units now carry about 100 pF of gate on the ramp's
bias line, which the 1 uA branch charges with a time constant near 9 us, so the line was still 0.5 V
from its operating point 20 us after the supply ramp. The start-up bench watched only the bias
currents and missed it. It now watches that line too, and the start-up row is open until the line
gets a power-up path like vcm's.

**A larger c_sig slowed the packet's settling.** c_sig at 1.95 pF halved the ramp's bend at the
comparator but loads the OTA while integrating, and the error 120 ns after the packet grew from 0.73
to 3.2 mV at ss_hot on the extracted integrator. c_sig is back at 1.5 pF. `ramp_line` still holds at
0.15 to 0.46 LSB, and `gain_mismatch` rose from 0.64 to 0.76 codes, which is open.

**Zero charge underflows at ss_hot and ff_hot.** With the fine switches cancelling, a dark frame
leaves sig_hold within 1 mV of rst_hold, inside the comparator's offset, so the comparator is high
before the ramp. After the pedestal it must fall back within the four blanked cycles, and at ss_hot
and ff_hot it does not, so zero charge reads code 0 with underflow. Applying the pedestal when c_sig
holds, six cycles earlier, or a faster recovery of the comparator's first stage are the candidate
fixes. This is open.

**INL of 1.007 LSB at ff_hot.** The model read 1.007 LSB at ff_hot, and 1.48 LSB with the ramp
settled long after the trim load (`signoff sim signoff/mislope.toml model --corner ff_hot` on
commit de0e967). A ramp run at word 16 with the word settled, taken from the model's converter
deck with the ramp cell's nodes saved, showed the cause (schematic, ff_hot). The sink node
moved by only 13 mV over the conversion and the NMOS cascodes not at all, but the ramp node slowed
by 2.7%. The 16/0.15 um precharge switch leaks from vdd into the ramp node, and at 0.15 um its
leakage grows with its drain-source voltage, by about 30 nA over the swing. The ramp node left its
best line by 2.0 LSB peak to peak, and by 0.2 LSB with an ideal switch in its place. The divider of
c_sig against the comparator's input also rises from 0.825 to 0.842 as sig_hold falls. Both make the
codes at the top of the range narrower. In a run from the top of the swing the two cancel, which is
why `ramp_line` read only 0.15 LSB at ff_hot.

**Attempt 1, a longer precharge switch.** The switch became 8/0.3 um, which keeps the gate area
and so the charge that it puts on the ramp node when it opens, but is 1 kOhm at ss_cold instead of
260 Ohm. The model bench read an INL of 0.38 LSB at ff_hot (0.49 LSB settled), 0.41 LSB at tt, 0.68
LSB at ss_cold and 0.50 LSB at ss_hot (model, word 16, `signoff sim signoff/mislope.toml model
--corner <corner> -j 1 --samples 0`). But c_sig is the OTA's load through the switch, and `settle`
at ss_hot read 1.06 mV against 0.73 mV on the original switch (extracted integrator, schematic
blocks otherwise), past its 1 mV limit. This size was not kept.

**Attempt 2, steered trim units.** On top of attempt 1, each trim unit also had a PMOS to vss,
driven by its trim bit, so that a unit that is not selected keeps conducting and a trim load no
longer kicks the PMOS gate line. The gate line then stayed within 0.2 mV of its level in the ramp
run, against a 2.7 mV dip that takes about 10 us to recover. The model bench at ff_hot read
1.62 LSB (0.49 LSB settled), and 235 fC read 213.3, 6.7% before trim. The NMOS turnaround's gate
line, 1280 um2 of gate on the diode's 1.1 uA, must still follow the 14% current step when the word
reaches the ramp on the first clock edge. It settles with a time constant near 2.5 us. The select
kick used to push the charge of the off units' drains into that line and sped it up, and with
steering that charge is gone. Steering was not kept, and the trim-load drift stays in the model's
ramp run.

**Attempt 3, a longer and wider precharge switch.** The switch is now 32/0.3 um, 245 Ohm at ss_cold.
`settle` at ss_hot reads 0.73 mV, as before, and 2408 uV at 100 ns against 2419 (extracted
integrator, schematic blocks otherwise). The model bench reads an INL of 0.42 LSB at ff_hot (0.46
LSB settled), 0.44 LSB at tt (0.34), 0.70 LSB at ss_cold (0.46) and 0.53 LSB at ss_hot (0.39)
(model, word 16, same command). The ramp slope at sig_hold at tt is 0.2328 V/us against 0.2333. The
larger gate puts more charge on the ramp node when the switch opens, so the hold offset rose from
2.3 to 7.3 mV at tt and from 3.4 to 10.1 mV at ff_hot. Every code moves up by 2 to 3, and 235 fC
reads 198.2 at tt and 202.9 at ff_hot. The ramp current's spread over 30 samples is 0.17% at tt, as
before. `ramp_line` reads 0.34 LSB at tt, 0.49 at ss_cold, 0.42 at ss_hot and 0.42 at ff_hot
(schematic), against 0.46 at ss_cold and 0.15 at ff_hot on the original switch. At ff_hot it now
shows the divider alone. This design is kept.

## Gain and offset between channels

The code of 235 fC depends on the integrator's charge, the ramp current, the capacitor ratios and the
comparator's trip point. The first table was read at tt from 30 fixed-seed mismatch samples of each
block alone (the bias and ramp for the currents, a DC deck of the comparator for its offset, both
schematic). Before the reference moved into strong inversion, the reference diode alone gave 1.42%
and the old ramp bias device 3.6%. One code is 0.5% of gain or 2.35 mV of offset at the comparator.

| Contributor | Sigma | Codes at 235 fC |
|---|---|---|
| ramp bias branch, a string of 6/20 um sections at 2 uA on 576 um2 | 0.11% | 0.21 |
| ramp current at word 16 with the bias block (`ramp_current`) | 0.19% | 0.38 |
| ramp NMOS turnaround, read in the channel's draw order | 0.09% | 0.18 |
| comparator offset (`comparator_offset`, under sign-off's settings) | 1.14 mV | 0.49 |
| MIM ratios (0.47%/sqrt(um2)) | 0.04% | 0.08 |
| pedestal capacitor, 9 fF | 0.02 mV | 0.01 |

**The gain spread exceeded the contributor table.** The eight samples of `gain_mismatch` read 0.756
codes against a table sum of 0.54. Split from the waveforms of the same eight samples (extracted
integrator, schematic elsewhere), the integrator's charge between the reset sample and the packet
gave 0.48 codes, which the table lacked, the comparator's trip 0.53 codes, the ramp slope 0.36
codes, and rounding to whole codes about 0.29. The ramp bias branch now runs at 2 uA on twice the
gate, against a ramp diode of 242 units, which took the ramp current's spread from 0.224% to 0.190%
and the eight samples to 0.707 codes.

**A larger comparator pair bent the ramp.** Lengthening the inp half to 0.75 or 1 um lowered the
offset to 0.67 to 0.75 mV, but its gate capacitance on sig_hold bowed the ramp over the whole swing,
and no mix of the two compensation capacitors kept ss_cold under 0.68 LSB against 0.5 (`ramp_line`).
The pair stays at 45 um2, and `comparator_offset_mismatch` stays open.

**Unequal pair lengths gave a large offset.** With inp at 0.75 um and inn at 1 um, the 3:1 current
split no longer balanced and the comparator tripped 25 mV early. Both halves keep one length.

**Hand runs drew other samples.** A sign-off deck run by hand with `ngspice -b` gave codes up to one
code away from the sign-off run, because it lacked the start-up file that sets `ngbehavior=hsa`.
Point `SPICE_USERINIT_DIR` at the run's `spice` folder to reproduce a sample. The draws also follow
the order of the devices, so adding devices to a block that comes first moves every later block's
draw.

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

**The channel bench's gate fell in no time.** Its piecewise-linear sources printed times with four
significant digits, so the 100 ps falling edge of `gate` at 1.2 us was written as 1.2 us twice and
ngspice warned of non-increasing time points. Times are now printed with seven digits, and a unit test
checks every control edge for its 100 ps.

**Stopping the channel transient at `ready` raised the power figure.** A trial stopped each run 20 ns
after `ready` to save the idle tail, which moved the average of the power row from 157.9 to 160.5 uW
at tt. The frame's slot runs to the end of the longest conversion, so the power row keeps averaging
over the whole slot, and the trial was dropped. ngspice also reported "too many iterations without
convergence" when the breakpoint paused the mixed-mode transient.

**The trim words were found with 4.92 uA in iref.** Every bench and model deck put 10 MOhm from
iref to vss beside its 5 uA source, which took about 84 nA at the pin's 0.84 V (the small-signal
fixtures had it from vdd, which added about 96 nA). The ramp current follows the reference while the
charge gain does not, so every code read about 1.7% high. The trim search and the channel bench
shared that reference, so they agreed with each other. With exactly 5 uA into iref, word 20 read
code 196 at ff, 27 C and 1.8 V, against 3 codes (channel bench run by itself on commit 2ff492b).
Every reference now has a 1 GOhm source
resistance, which takes under 1 nA, the search finds words 15, 12 and 17 (17, 15 and 20 before), and
the row trim_nominal_reference converts at ff with exactly 5 uA from a source with no shunt (code 201,
CI run on commit 526ec1c). The channel's supply current follows the reference too, so power at tt
rose from 158.1 uW (CI run on commit 7126d89) to 160.4 uW, past its 160 uW limit, and short_windows
at ff_hot from 1.90% (run by itself on the same circuits) to 2.09%, past its 2%. accumulation at
ss_hot fell from 2.02 to 1.94% and the model's agreement at ss_cold from 1.52 to 1.44 codes, inside
their limits. Both rows that moved past their limits are listed.

**235 fC read code 211 at the crossing of slow devices with low passives.** With the words found with
5 uA, `make review` converted 235 fC at ss_fast_rc (ss, 1.62 V, 85 C, low resistors and MIM) to code
211 with the ss word 12, 5.5% from 200, while ss_hot, the same devices with high passives, read 202.
The ss word is searched at ss_hot, and at one word the passives' corner moves the code by 4.5%. The
same review run found that the comparator at ss_hot no longer switches within 30 ns at 0.1 V common
mode, as at the two crossings with 1.62 V and 85 C. Neither is repaired, and both are listed.

## Model

**The model read 2.5 codes above the channel at tt.** The first model read the ramp as a slope
against the level of sig_hold, from one ramp run that starts at 0.95 V. The ramp node's current
depends on how long the ramp has run, and the divider of c_sig against the comparator's input
depends on the level, so a 235 fC ramp, which starts lower, ran faster than the model's. The model
now reads the ramp node's travel against time and the travel that sig_hold needs from each level,
and the two combine as in the model's equations.

**The model's ramp ran 1.5% slower than the channel's.** The ramp run held its trim word from the
operating point, while in the channel the logic's outputs are low in the operating point and the
word reaches the ramp on the first clock edge. The ramp's gate line then settles for about 10 us, so
in the channel the ramp current still rises during the frame. The ramp run now repeats the channel's
edges, from the first clock edge to the ramp start at the same time. The gap for 235 fC at tt fell
from 1.5 to 0.25 codes.

**The comparator's offset sweep took 3 minutes at ss_cold.** The ramp block loaded the bias block in
the sweep, and its 190 pF gate line slowed every point. A diode of the ramp's reference size now
stands in for it, and the sweep takes about 4 s.

**The ramp run did not stop at the decision.** `stop when v(comp) > 0.81 after 1.3e-06` is refused
by ngspice ("Syntax error parsing breakpoint specification"), and the run went on to its full
length. Two `when` clauses, one on time, do what was meant.

**The model bench took 7 minutes of CPU at ss_cold.** The front-end frame carried a third window for
the test step, which made it 2.2 us long. The test charge now comes from the small-signal run (out
per volt on `inj` against out per ampere into `in`, 0.1% from the transient's figure at tt), the
frame ends at 1.6 us, and the ramp run allows 5 ns steps, which moves the decision by 0.2 ns.

**The model read 1.5 codes below the channel at ss_hot.** The ramp run held the integrator's output
at 0.2 V, while at ss_hot the reset level is 0.25 V, so the comparator decided at another common
mode and sig_hold passed the comparator's input capacitance at other levels. The ramp run now starts
from the front end's reset level (vrst where the front end has not run), and the model reads 0.02
codes from the transistor channel's unquantised code at ss_hot.

**The ramp node ran 0.4 to 0.7% slower in the ramp run than in the channel.** The ramp current charges
the ramp node and c_sig in series with the comparator's input, and the run, which starts at 0.95 V,
kept sig_hold where that divider is lower. The model now scales the run's ramp travel by the load at
the run's level against the load at the level that sig_hold has, with c_sig and the ramp node's
capacitance from an AC probe, which moved the model by 0.6 codes at ss_cold.

**The model's agreement missed its limit at ss_cold.** With the ramp settled from the operating point,
the wider precharge switch and the recorded words, the CI run on commit 7126d89 read the transistor
channel 1.52 codes above the model at ss_cold (202 against 200.50 at word 15), against 1.5, and
0.64 to 1.33 codes at the other corners. The earlier repairs in this section brought the gap from
2.5 codes to under 0.7 on the ramp of that time. The row is listed as open with this figure.

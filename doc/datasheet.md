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

After reset the channel idles with the integrator in reset, the feedback capacitor cleared and both
hold capacitors tracking the output. A rising `frame` starts the sequence below.

| Step | Cycles at 100 MHz | What happens |
|---|---|---|
| recharge | 2 | every bootstrapped switch opens so its capacitor recharges |
| clear | 20 | the OTA is in unity-gain reset and the feedback capacitor is tied to vrst |
| connect | 40 | reset opens in two steps, the clear switch opens and the feedback capacitor is connected; the output falls to vrst, near 0.2 V |
| reset sample | 5 | rst_hold holds the reset level at the end of this step |
| window | 15 or more, while `gate` is high | the packet is integrated; sig_hold tracks the output |
| shutter | 10 or more, between windows | the feedback capacitor is disconnected and holds its charge, and the OTA returns to reset |
| hold | 10, when `gate` falls with `convert` high | sig_hold holds, and the pedestal lowers rst_hold by about 10 mV |
| conversion | up to 257 | the ramp runs sig_hold down onto rst_hold, and the counter stops at the crossing |

To collect charge over several windows you leave `convert` low while `gate` falls, and raise it before
the last window closes. A gate that is low when the reset sample ends starts a shutter, so charge that
arrives before the first gate is dropped. The sequencer stretches a window to 15 cycles and a shutter to
10 cycles, so a shorter gate or gap is lengthened, never lost.

| Operating limit | Value | Basis |
|---|---|---|
| earliest packet after `gate` rises | 60 ns | cf connects 50 to 60 ns after the rise, depending on the clock phase |
| shortest window | 15 cycles | sequencer minimum (`short_windows`) |
| shortest shutter | 10 cycles | sequencer minimum (`short_windows`) |
| longest window or shutter | 2 us | the bootstrap gates droop (`droop`) |
| supply ramp | 20 us at most | the bias block's start waits until vdd stops rising (`startup`) |
| first frame after the supply ramp | 20 us | the ramp's units settle 12.9 to 16.7 us after a 1 us ramp (`startup`) |
| frame slot | 4.0 us for one 300 ns window | recharge to the end of the longest conversion; the power figure is averaged over this slot |

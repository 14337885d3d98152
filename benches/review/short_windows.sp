mislope accumulation with the shortest windows and shutters
* Frame B takes sixteen gates shorter than the minimum window, spaced so that every window and every
* shutter runs at its minimum length. Each window carries 235/16 fC, against frame A's single
* 235 fC window. window_cycles and shutter_cycles must match the sequencer's minimums.
* The gates of frame B rise 0.5 ns after a clock edge, the latest phase for the synchronizer, so cf
* connects 59.5 ns after each gate rises, and each packet arrives 60 ns after its gate rises.
.param window_cycles=15 shutter_cycles=10 packet_delay=60n
.param period={(window_cycles + shutter_cycles)*10n}
.param first_gate=5.5055u
.param last_gate={first_gate + 15*period}
.param held_at={last_gate + window_cycles*10n + 65n}
.param reset_at={last_gate + 100n}

.include $ROOT/channel/mislope.spice
.include $ROOT/benches/frame_fixture.spice

vframe frame_source 0 pwl(0 0 120n 0 120.1n {vdd} 160n {vdd} 160.1n 0 4.7u 0 4.7001u {vdd} 4.74u {vdd} 4.7401u 0)
rframe frame_source frame 50
vgate_a gate_a 0 pwl(0 0 1.5u 0 1.5001u {vdd} 1.8u {vdd} 1.8001u 0)
vgate_b gate_b gate_a pulse(0 {vdd} {first_gate} 100p 100p 50n {period} 16)
rgate gate_b gate 50
vconvert convert_source 0 pwl(0 {vdd} 4.6u {vdd} 4.6001u 0 {last_gate - 20n} 0 {last_gate - 19.9n} {vdd})
rconvert convert_source convert 50

* the read times as node voltages, for the measurements below
vheld_time held_time 0 {held_at}
vreset_time reset_time 0 {reset_at}

ipacket in vss pwl(0 0 1.6u 0 1.601u 11.75u 1.62u 11.75u 1.621u 0)
iwindows in vss pulse(0 0.734375u {first_gate + packet_delay} 1n 1n 19n {period} 16)

.control
set num_threads=1
option klu
save v(xchannel.sig_hold) v(xchannel.rst_hold) v(held_time) v(reset_time)
tran 1n 10.5u
let held_at = v(held_time)[0]
let reset_at = v(reset_time)[0]

* compare the held differences of each frame, with rst_hold read in the frame's last window,
* before the hold adds the pedestal to it
let reset_one = -1e30
let reset_sixteen = -1e30
let signal_one = -1e30
let signal_sixteen = -1e30
meas tran reset_one find v(xchannel.rst_hold) at=1.75u
meas tran reset_sixteen find v(xchannel.rst_hold) at=$&reset_at
meas tran signal_one find v(xchannel.sig_hold) at=1.86u
meas tran signal_sixteen find v(xchannel.sig_hold) at=$&held_at
if (reset_one > -1e29) & (reset_sixteen > -1e29) & (signal_one > -1e29) & (signal_sixteen > -1e29)
  let held_one = signal_one - reset_one
  let held_sixteen = signal_sixteen - reset_sixteen
  let error = 100*abs(held_sixteen/held_one - 1)
  echo "error_pct = $&error"
else
  echo "short_windows: a measurement failed"
end
.endc
.end

mislope accumulation of sixteen windows against one
* The held difference sig_hold - rst_hold is read at the hold step of two frames:
* frame A integrates 235 fC in one window, frame B 235/16 fC in each of sixteen windows 1 us apart.
* window_ns sets every window's length and packet_ns each packet's start after its gate rises.
.include $ROOT/channel/mislope.spice
.include $ROOT/benches/frame_fixture.spice

.param window_ns=300
.param packet_ns=100
* rst_hold is read 50 ns before frame A's gate falls, sig_hold 60 ns after it, and frame B's reads
* 19 us later
.csparam reset_one_time={1.5u + (window_ns - 50)*1n}
.csparam signal_one_time={1.5u + (window_ns + 60)*1n}
.csparam reset_sixteen_time={20.5u + (window_ns - 50)*1n}
.csparam signal_sixteen_time={20.5u + (window_ns + 60)*1n}

* frame, gate and convert through 50 ohm
vframe frame_source 0 pwl(0 0 120n 0 120.1n {vdd} 160n {vdd} 160.1n 0 4.7u 0 4.7001u {vdd} 4.74u {vdd} 4.7401u 0)
rframe frame_source frame 50
* one window in frame A, sixteen 1 us apart in frame B
vgate_a gate_a 0 pwl(0 0 1.5u 0 1.5001u {vdd} {1.5u + window_ns*1n} {vdd} {1.5001u + window_ns*1n} 0)
vgate_b gate_b gate_a pulse(0 {vdd} 5.5u 100p 100p {window_ns*1n} 1u 16)
rgate gate_b gate 50
vconvert convert_source 0 pwl(0 {vdd} 4.6u {vdd} 4.6001u 0 20u 0 20.0001u {vdd})
rconvert convert_source convert 50

* one 235 fC packet in frame A, sixteen 14.6875 fC packets in frame B, each packet_ns after its gate rises
ipacket in vss pwl(0 0 {1.5u + packet_ns*1n} 0 {1.501u + packet_ns*1n} 11.75u {1.52u + packet_ns*1n} 11.75u
+ {1.521u + packet_ns*1n} 0)
iwindows in vss pulse(0 0.734375u {5.5u + packet_ns*1n} 1n 1n 19n 1u)

.control
set num_threads=1
option klu
save v(xchannel.sig_hold) v(xchannel.rst_hold) v(xchannel.out)
tran 1n 20.9u
* read rst_hold in each frame's last window, before the hold adds the pedestal to it
let reset_one = -1e30
let reset_sixteen = -1e30
let signal_one = -1e30
let signal_sixteen = -1e30
meas tran reset_one find v(xchannel.rst_hold) at=$&reset_one_time
meas tran reset_sixteen find v(xchannel.rst_hold) at=$&reset_sixteen_time
meas tran signal_one find v(xchannel.sig_hold) at=$&signal_one_time
meas tran signal_sixteen find v(xchannel.sig_hold) at=$&signal_sixteen_time
if (reset_one > -1e29) & (reset_sixteen > -1e29) & (signal_one > -1e29) & (signal_sixteen > -1e29)
  let held_one = signal_one - reset_one
  let held_sixteen = signal_sixteen - reset_sixteen
  let error = 100*abs(held_sixteen/held_one - 1)
  echo "held_one_v = $&held_one"
  echo "held_sixteen_v = $&held_sixteen"
  echo "error_pct = $&error"
else
  echo "accumulation: a measurement failed"
end

* write the output on a 1 ns grid for the datasheet's plot
linearize v(xchannel.out) v(xchannel.sig_hold) v(xchannel.rst_hold)
wrdata accumulation_out.txt v(xchannel.out) v(xchannel.sig_hold) v(xchannel.rst_hold)
.endc
.end

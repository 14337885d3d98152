mislope dark frame charge per window
* One frame of six empty windows 1 us apart. c_sig holds the output of each window through the
* shutter that follows, so the held level after window 6 against window 1 gives the charge that each
* window adds with no signal.
.include $ROOT/channel/mislope.spice
.include $ROOT/benches/frame_fixture.spice

vframe frame_source 0 pwl(0 0 120n 0 120.1n {vdd} 160n {vdd} 160.1n 0)
rframe frame_source frame 50
vgate gate_source 0 pulse(0 {vdd} 1u 100p 100p 300n 1u 6)
rgate gate_source gate 50
vconvert convert_source 0 0
rconvert convert_source convert 50

.control
set num_threads=1
option klu
save v(xchannel.sig_hold) v(xchannel.rst_hold) v(in)

* end in the shutter after the sixth window
tran 1n 6.9u

* read the held level in the shutters after windows 1 and 6
let held_first = -1e30
let held_last = -1e30
let rst_first = -1e30
let input_window = -1e30
let input_shutter = -1e30
meas tran held_first avg v(xchannel.sig_hold) from=1.8u to=1.9u
meas tran held_last avg v(xchannel.sig_hold) from=6.8u to=6.9u
meas tran rst_first avg v(xchannel.rst_hold) from=1.8u to=1.9u
meas tran input_window avg v(in) from=5.2u to=5.3u
meas tran input_shutter avg v(in) from=5.8u to=5.9u

* report
if (held_first > -1e29) & (held_last > -1e29) & (rst_first > -1e29) & (input_window > -1e29) & (input_shutter > -1e29)
  let signed_charge = 500*(held_last - held_first)/5
  let charge_per_window = abs(signed_charge)
  let held_one = 1000*(held_first - rst_first)
  let input_shift = 1e6*(input_window - input_shutter)
  echo "charge_per_window_fc = $&charge_per_window"
  echo "signed_charge_per_window_fc = $&signed_charge"
  echo "held_one_mv = $&held_one"
  echo "input_shift_uv = $&input_shift"
else
  echo "dark_frame: a measurement failed"
end
.endc
.end

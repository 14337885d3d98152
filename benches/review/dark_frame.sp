mislope dark frame injection per window
* Frame A has one empty window and frame B sixteen; the difference of their held levels over
* fifteen windows is the charge that each window adds with no signal.
.include $ROOT/channel/mislope.spice
.include $ROOT/benches/frame_fixture.spice

vframe frame_source 0 pwl(0 0 120n 0 120.1n {vdd} 160n {vdd} 160.1n 0 4.7u 0 4.7001u {vdd} 4.74u {vdd} 4.7401u 0)
rframe frame_source frame 50
* one window in frame A, sixteen 1 us apart in frame B
vgate_a gate_a 0 pwl(0 0 1.5u 0 1.5001u {vdd} 1.8u {vdd} 1.8001u 0)
vgate_b gate_b gate_a pulse(0 {vdd} 5.5u 100p 100p 300n 1u 16)
rgate gate_b gate 50
vconvert convert_source 0 pwl(0 {vdd} 4.6u {vdd} 4.6001u 0 20u 0 20.0001u {vdd})
rconvert convert_source convert 50

.control
set num_threads=1
option klu
save v(xchannel.sig_hold) v(xchannel.rst_hold)
tran 1n 20.9u
let held = v(xchannel.sig_hold) - v(xchannel.rst_hold)
meas tran held_one find held at=1.86u
meas tran held_sixteen find held at=20.86u
let per_window = 500*(held_sixteen - held_one)/15
let held_one_mv = 1000*held_one
echo "held_one_mv = $&held_one_mv"
echo "charge_per_window_fc = $&per_window"
.endc
.end

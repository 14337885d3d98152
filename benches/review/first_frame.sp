mislope first frame from two starting levels of rst_hold
* The same 235 fC frame is run with c_rst starting at 0 V and at 0.9 V; the held difference
* must not depend on where the operating point left c_rst.
.include $ROOT/channel/mislope.spice
.include $ROOT/benches/frame_fixture.spice
.param rst_start=0

vframe frame_source 0 pwl(0 0 120n 0 120.1n {vdd} 160n {vdd} 160.1n 0)
rframe frame_source frame 50
vgate gate_source 0 pwl(0 0 900n 0 900.1n {vdd} 1.2u {vdd} 1.2001u 0)
rgate gate_source gate 50
vconvert convert_source 0 {vdd}
rconvert convert_source convert 50
ipacket in vss pwl(0 0 1u 0 1.001u 11.75u 1.02u 11.75u 1.021u 0)
.ic v(xchannel.rst_hold)={rst_start}

.control
set num_threads=1
option klu
save v(xchannel.sig_hold) v(xchannel.rst_hold)
tran 1n 1.3u
let held = v(xchannel.sig_hold) - v(xchannel.rst_hold)
meas tran held_low find held at=1.26u
alterparam rst_start=0.9
reset
tran 1n 1.3u
let held = v(xchannel.sig_hold) - v(xchannel.rst_hold)
meas tran held_high find held at=1.26u
let difference_pct = 100*abs(held_high/tran1.held_low - 1)
let held_low_mv = 1000*tran1.held_low
let held_high_mv = 1000*held_high
echo "held_low_mv = $&held_low_mv"
echo "held_high_mv = $&held_high_mv"
echo "difference_pct = $&difference_pct"
.endc
.end

mislope accumulation with the shortest windows and gaps
* Frame B takes sixteen windows of 15 cycles with 10-cycle gaps, each carrying 235/16 fC,
* against frame A's single 235 fC window.
.include $ROOT/channel/mislope.spice
.include $ROOT/benches/frame_fixture.spice

vframe frame_source 0 pwl(0 0 120n 0 120.1n {vdd} 160n {vdd} 160.1n 0 4.7u 0 4.7001u {vdd} 4.74u {vdd} 4.7401u 0)
rframe frame_source frame 50
vgate_a gate_a 0 pwl(0 0 1.5u 0 1.5001u {vdd} 1.8u {vdd} 1.8001u 0)
vgate_b gate_b gate_a pulse(0 {vdd} 5.5u 100p 100p 150n 250n 16)
rgate gate_b gate 50
vconvert convert_source 0 pwl(0 {vdd} 4.6u {vdd} 4.6001u 0 9.2u 0 9.2001u {vdd})
rconvert convert_source convert 50

ipacket in vss pwl(0 0 1.6u 0 1.601u 11.75u 1.62u 11.75u 1.621u 0)
iwindows in vss pulse(0 1.46875u 5.58u 1n 1n 9n 250n 16)

.control
set num_threads=1
option klu
save v(xchannel.sig_hold) v(xchannel.rst_hold)
tran 1n 9.5u
let held = v(xchannel.sig_hold) - v(xchannel.rst_hold)
meas tran held_one find held at=1.86u
meas tran held_sixteen find held at=9.46u
let error = 100*abs(held_sixteen/held_one - 1)
echo "error_pct = $&error"
.endc
.end

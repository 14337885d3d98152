integrator settling of a 235 fC packet in the channel's own frame
* The logic runs the frame: clear, connect, the reset sample, a shutter, then the window. The gate
* rises 0.5 ns after a clock edge, the latest phase, so cf connects about 60 ns later. The packet
* starts at 965.5 ns, 60 ns after the gate rises, the earliest time that the operating table allows,
* and the output is compared with its level 400 ns later. The ramp and comparator load the sample
* stage.
* The blocks are included for the integrator's own configuration, which lists only the integrator.
.include $ROOT/cells/bootswitch.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/sample_stage.spice
.include $ROOT/cells/ramp.spice
.include $ROOT/cells/comparator.spice
.include $ROOT/channel/mislope.spice
.include $ROOT/benches/frame_fixture.spice

* frame, gate and convert through 50 ohm
vframe frame_source 0 pwl(0 0 120n 0 120.1n {vdd} 160n {vdd} 160.1n 0)
rframe frame_source frame 50
vgate gate_source 0 pwl(0 0 905.5n 0 905.6n {vdd})
rgate gate_source gate 50
vconvert convert_source 0 0
rconvert convert_source convert 50

* one 235 fC packet, 20 ns long
ipacket in vss pwl(0 0 965.5n 0 966.5n 11.75u 985.5n 11.75u 986.5n 0)

.control
set num_threads=1
option klu
save v(xchannel.out)
tran 0.2n 1600n 0 0.5n

* sample the output after the packet starts
let at100 = -1e30
let at120 = -1e30
let final = -1e30
meas tran at100 find v(xchannel.out) at=1065.5n
meas tran at120 find v(xchannel.out) at=1085.5n
meas tran final avg v(xchannel.out) from=1465.5n to=1515.5n

* report
if (at100 > -1e29) & (at120 > -1e29) & (final > -1e29)
  let error_120ns_mv = abs(at120 - final)*1e3
  let error_100ns_uv = abs(at100 - final)*1e6
  echo "error_120ns_mv = $&error_120ns_mv"
  echo "error_100ns_uv = $&error_100ns_uv"
  echo "final_out_v = $&final"
else
  echo "settle: a measurement failed"
end

* write the output for the datasheet's plot
wrdata settle_out.txt v(xchannel.out)
.endc
.end

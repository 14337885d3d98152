integrator loop gain while integrating, output held at vout

.include $ROOT/benches/integrator_fixture.spice

* integrating state
vreset reset 0 0
vreset_fine reset_fine 0 0
vclear clear 0 0
vconnect connect_src 0 {vdd}
vconnect_fine connect_fine_src 0 {vdd}
vsample_rst sample_rst 0 0
vsample_sig sample_sig_src 0 {vdd}
rconnect connect_src connect 1k
rconnect_fine connect_fine_src connect_fine 1k
rsample_sig sample_sig_src sample_sig 1k

* operating point fixture
* The inductor closes the loop at DC only, so the operating point lands at out = vout
* while the loop is untouched above a few hertz.
efix fix 0 vol='v(out) - {vout} + v(vcm_pin)'
lfix fix in 1e15

* The shutter load's latch is held cleared by connect_fine; start the solver there
.nodeset v(xint.load_on)=0 v(xint.load_off)={vdd}

.control
set num_threads=1
op
echo "op_out_v = $&v(out)"
ac dec 40 10 1e9
let loop = v(in)/(v(vcm_pin) - v(in))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let unity = -1
let phase_at_unity = -1e3
let gain_low = -1e3
meas ac unity when loop_db=0 fall=1
meas ac phase_at_unity find loop_deg when loop_db=0 fall=1
meas ac gain_low find loop_db at=100
if (unity > 0) & (phase_at_unity > -999)
* The DC fixture turns the phase by 180 degrees at a few hertz, so the unwrapped phase can start a
* turn away. Fold it back into one turn.
  let phase_margin_deg = 180 + phase_at_unity - 360*floor((phase_at_unity + 360)/360)
  let unity_mhz = unity/1e6
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "unity_gain_mhz = $&unity_mhz"
else
  echo "loop: no unity-gain crossing found"
end
if gain_low > -999
  echo "loop_gain_100hz_db = $&gain_low"
end
.endc
.end

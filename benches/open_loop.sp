integrator OTA open-loop gain with the sample stage as load

.include $ROOT/benches/integrator_fixture.spice
.param vout=0.2

* integrating state, both hold capacitors tracking
vreset reset 0 0
vreset_fine reset_fine 0 0
vclear clear 0 0
vconnect connect_src 0 {vdd}
vconnect_fine connect_fine_src 0 {vdd}
vsample_rst sample_rst_src 0 {vdd}
vsample_sig sample_sig_src 0 {vdd}
rconnect connect_src connect 1k
rconnect_fine connect_fine_src connect_fine 1k
rsample_rst sample_rst_src sample_rst 1k
rsample_sig sample_sig_src sample_sig 1k

* operating point fixture
* The inductor sets out within the OTA offset of vout at DC, and the 1 F capacitor holds in at AC
* ground, so the stimulus on vcm_pin is the whole differential input.
efix fix 0 vol='v(out) - {vout} + v(vcm_pin)'
lfix fix in 1e15
cground in 0 1

* The shutter load's latch is held cleared by connect_fine; start the solver there
.nodeset v(xint.load_on)=0 v(xint.load_off)={vdd}

.control
set num_threads=1
let failed = 0
let lowest = 1e3
let lowest_at = 0
let gain_low = 0
let levels = vector(12)*0.05 + 0.25
let levels[0] = 0.2
let index = 0
while index < length(levels)
  let level = levels[index]
  alterparam vout=$&level
  reset

* check the operating point, then read the gain in the analysis's own plot; a failed analysis
* leaves the texts at values that fail the level
  set error_text = "1"
  set gain_text = "-1000"
  op
  let error = abs(v(out) - const.level)
  set error_text = "$&error"
  ac dec 1 10 100
  let gain = db(v(out)/(v(vcm_pin) - v(in)))
  let first = gain[0]
  set gain_text = "$&first"
  setplot const
  if $error_text > 10e-3
    echo "open_loop: the output missed $&level V by $error_text V"
    let failed = 1
  end
  let gain_db = $gain_text
  if index = 0
    let gain_low = gain_db
  else
    if gain_db < lowest
      let lowest = gain_db
      let lowest_at = level
    end
  end
  let index = index + 1
end
if failed = 0
  echo "gain_0v2_db = $&gain_low"
  echo "gain_min_db = $&lowest"
  echo "gain_min_at_v = $&lowest_at"
end
.endc
.end

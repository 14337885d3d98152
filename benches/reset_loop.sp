integrator unity-gain reset loop in the clear, shutter and conversion states

.include $ROOT/benches/integrator_fixture.spice

* logic levels through 1 kOhm, clear state
vreset reset_src 0 {vdd}
vreset_fine reset_fine_src 0 {vdd}
vclear clear_src 0 {vdd}
vconnect connect_src 0 0
vconnect_fine connect_fine_src 0 0
vsample_rst sample_rst_src 0 {vdd}
vsample_sig sample_sig_src 0 {vdd}
rreset reset_src reset 1k
rreset_fine reset_fine_src reset_fine 1k
rclear clear_src clear 1k
rconnect connect_src connect 1k
rconnect_fine connect_fine_src connect_fine 1k
rsample_rst sample_rst_src sample_rst 1k
rsample_sig sample_sig_src sample_sig 1k

* The shutter load's latch is held set by reset_fine; start the solver there
.nodeset v(xint.load_on)={vdd} v(xint.load_off)=0

.control
set num_threads=1
let worst = 1e3
let failed = 0
let vlogic = @vsupply[dc]

* clear state
  ac dec 40 1e3 2e9
  let loop = v(in)/(v(vcm_pin) - v(in))
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let unity = -1
  let phase_at_unity = -1e3
  meas ac unity when loop_db=0 fall=1
  meas ac phase_at_unity find loop_deg when loop_db=0 fall=1
  if (unity > 0) & (phase_at_unity > -999)
    let margin = 180 + phase_at_unity
    let unity_mhz = unity/1e6
    echo "phase_margin_clear_deg = $&margin"
    echo "unity_gain_clear_mhz = $&unity_mhz"
    if margin < worst
      let worst = margin
    end
  else
    echo "reset_loop: no unity-gain crossing in the clear state"
    let failed = 1
  end

* shutter state
alter vclear dc=0
alter vsample_rst dc=0
  ac dec 40 1e3 2e9
  let loop = v(in)/(v(vcm_pin) - v(in))
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let unity = -1
  let phase_at_unity = -1e3
  meas ac unity when loop_db=0 fall=1
  meas ac phase_at_unity find loop_deg when loop_db=0 fall=1
  if (unity > 0) & (phase_at_unity > -999)
    let margin = 180 + phase_at_unity
    let unity_mhz = unity/1e6
    echo "phase_margin_shutter_deg = $&margin"
    echo "unity_gain_shutter_mhz = $&unity_mhz"
    if margin < worst
      let worst = margin
    end
  else
    echo "reset_loop: no unity-gain crossing in the shutter state"
    let failed = 1
  end

* conversion state
alter vclear dc=$&vlogic
alter vsample_sig dc=0
  ac dec 40 1e3 2e9
  let loop = v(in)/(v(vcm_pin) - v(in))
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let unity = -1
  let phase_at_unity = -1e3
  meas ac unity when loop_db=0 fall=1
  meas ac phase_at_unity find loop_deg when loop_db=0 fall=1
  if (unity > 0) & (phase_at_unity > -999)
    let margin = 180 + phase_at_unity
    let unity_mhz = unity/1e6
    echo "phase_margin_conversion_deg = $&margin"
    echo "unity_gain_conversion_mhz = $&unity_mhz"
    if margin < worst
      let worst = margin
    end
  else
    echo "reset_loop: no unity-gain crossing in the conversion state"
    let failed = 1
  end

* report the worst state
if failed = 0
  echo "phase_margin_deg = $&worst"
end
.endc
.end

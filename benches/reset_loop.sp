integrator unity-gain reset loop in the clear, shutter and conversion states

* supply and reference
vsupply vdd 0 {vdd}
iref vdd iref 5u
rref vdd iref 10meg
cref vdd iref 1p

* blocks, with the test source between vcm and the integrator
xbias iref vcm vrst ib_int ib_ramp ib_cmp vdd 0 bias
vloop vcm_pin vcm dc 0 ac 1
xint in inj out vcm_pin vrst ib_int reset reset_fine connect connect_fine clear vdd 0 integrator
xsample out ramp rst_hold sig_hold sample_rst sample_sig ramp_run vdd 0 sample_stage

* next-stage loads
xprecharge ramp 0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcramp ramp 0 sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
ccmp_rst rst_hold 0 100f
ccmp_sig sig_hold 0 100f
xcmp_ibias ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xramp_ibias ib_ramp ib_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sensor and test input
cdet in 0 200f
vinj inj_src 0 1.0
rinj inj_src inj 1k

* logic levels through 1 kOhm, clear state
vreset reset_src 0 {vdd}
vreset_fine reset_fine_src 0 {vdd}
vclear clear_src 0 {vdd}
vconnect connect_src 0 0
vconnect_fine connect_fine_src 0 0
vsample_rst sample_rst_src 0 {vdd}
vsample_sig sample_sig_src 0 {vdd}
vramp_run ramp_run 0 0
rreset reset_src reset 1k
rreset_fine reset_fine_src reset_fine 1k
rclear clear_src clear 1k
rconnect connect_src connect 1k
rconnect_fine connect_fine_src connect_fine 1k
rsample_rst sample_rst_src sample_rst 1k
rsample_sig sample_sig_src sample_sig 1k

* bootstrap capacitors charged
* A DC operating point cannot charge a bootstrap capacitor, so each one is held at vdd through an
* inductor that is open at AC. The node names follow the bootswitch and sample_stage cells.
vboot_reset boot_reset xint.xreset.bot {vdd}
lboot_reset boot_reset xint.xreset.top 1e15
vboot_reset_fine boot_reset_fine xint.xreset_fine.bot {vdd}
lboot_reset_fine boot_reset_fine xint.xreset_fine.top 1e15
vboot_connect boot_connect xint.xconnect.bot {vdd}
lboot_connect boot_connect xint.xconnect.top 1e15
vboot_connect_fine boot_connect_fine xint.xconnect_fine.bot {vdd}
lboot_connect_fine boot_connect_fine xint.xconnect_fine.top 1e15
vboot_sw_rst boot_sw_rst xsample.xsw_rst.bot {vdd}
lboot_sw_rst boot_sw_rst xsample.xsw_rst.top 1e15
vboot_sw_sig boot_sw_sig xsample.xsw_sig.bot {vdd}
lboot_sw_sig boot_sw_sig xsample.xsw_sig.top 1e15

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

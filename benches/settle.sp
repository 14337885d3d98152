integrator settling after a 235 fC detector packet

* supply and reference
vsupply vdd 0 {vdd}
iref vdd iref 5u
rref vdd iref 10meg
cref vdd iref 1p

* blocks
xbias iref vcm vrst ib_int ib_ramp ib_cmp vdd 0 bias
xint in inj out vcm vrst ib_int reset reset_fine connect connect_fine clear vdd 0 integrator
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
idet in 0 pulse(0 11.75u 450n 0.1n 0.1n 19.9n 10u)
vinj inj_src 0 1.0
rinj inj_src inj 1k

* logic levels through 1 kOhm
* Every bootstrapped switch stays off for the first cycle so that its capacitor recharges.
vreset reset_src 0 pwl(0 0 10n 0 10.1n {vdd} 210n {vdd} 210.1n 0)
vreset_fine reset_fine_src 0 pwl(0 0 10n 0 10.1n {vdd} 230n {vdd} 230.1n 0)
vclear clear_src 0 pwl(0 0 10n 0 10.1n {vdd} 240n {vdd} 240.1n 0)
vconnect connect_src 0 pwl(0 0 250n 0 250.1n {vdd})
vconnect_fine connect_fine_src 0 pwl(0 0 250n 0 250.1n {vdd})
vsample_rst sample_rst_src 0 pwl(0 0 10n 0 10.1n {vdd} 410n {vdd} 410.1n 0)
vsample_sig sample_sig_src 0 pwl(0 0 10n 0 10.1n {vdd})
vramp_run ramp_run_src 0 0
rreset reset_src reset 1k
rreset_fine reset_fine_src reset_fine 1k
rclear clear_src clear 1k
rconnect connect_src connect 1k
rconnect_fine connect_fine_src connect_fine 1k
rsample_rst sample_rst_src sample_rst 1k
rsample_sig sample_sig_src sample_sig 1k
rramp_run ramp_run_src ramp_run 1k

.control
set num_threads=1
save v(out) v(in)
tran 0.1n 1000n 0 0.5n

* sample the output
let at100 = -1e30
let at120 = -1e30
let final = -1e30
meas tran at100 find v(out) at=550n
meas tran at120 find v(out) at=570n
meas tran final avg v(out) from=950n to=1000n

* report
if (at100 > -1e29) & (at120 > -1e29) & (final > -1e29)
  let error_120ns_mv = abs(at120 - final)*1e3
  let error_100ns_uv = abs(at100 - final)*1e6
  let step_v = final
  echo "error_120ns_mv = $&error_120ns_mv"
  echo "error_100ns_uv = $&error_100ns_uv"
  echo "final_out_v = $&step_v"
else
  echo "settle: a measurement failed"
end
.endc
.end

ramp straightness at the hold node over the full swing

* supply and reference
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
vreference ref_source 0 {vdd}
ireference ref_source iref 5u
rreference iref 0 1g
creference iref 0 1p

* blocks
xbias iref vcm vrst ib_int ib_ramp ib_cmp vdd 0 bias
xsample out ramp rst_hold sig_hold sample_rst sample_sig ramp_run vdd 0 sample_stage
xramp ramp precharge ramp_run trim0 trim1 trim2 trim3 trim4 ib_ramp vdd 0 ramp
xcomparator sig_hold rst_hold comp ib_cmp vdd 0 comparator

* next-stage loads
xint_ibias ib_int ib_int 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ccomp comp 0 10f
cw_out out 0 20f
cw_ramp ramp 0 15f

* integrator output, 0.2 V at the reset sample and 0.75 V at hold
vout out_source 0 pwl(0 0.2 400n 0.2 450n 0.75)
rout out_source out 1k

* logic pins through 1 kOhm with 100 ps edges, in the channel's order
* Every bootstrapped switch stays off for the first cycle so that its capacitor recharges.
vsample_rst sample_rst_source 0 pwl(0 0 10n 0 10.1n {vdd} 300n {vdd} 300.1n 0)
vsample_sig sample_sig_source 0 pwl(0 0 10n 0 10.1n {vdd} 700n {vdd} 700.1n 0)
vprecharge precharge_source 0 pwl(0 {vdd} 750n {vdd} 750.1n 0)
vramp_run ramp_run_source 0 pwl(0 0 760n 0 760.1n {vdd})
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0
rsample_rst sample_rst_source sample_rst 1k
rsample_sig sample_sig_source sample_sig 1k
rprecharge precharge_source precharge 1k
rramp_run ramp_run_source ramp_run 1k
rtrim4 trim_high trim4 1k
rtrim3 trim_low trim3 1k
rtrim2 trim_low trim2 1k
rtrim1 trim_low trim1 1k
rtrim0 trim_low trim0 1k
cw_sample_rst sample_rst 0 5f
cw_sample_sig sample_sig 0 5f
cw_precharge precharge 0 5f
cw_ramp_run ramp_run 0 5f

.control
set num_threads=1
save v(sig_hold) v(rst_hold) v(ramp) v(comp) v(vdd)
tran 1n 3.8u 0 2n

* find the crossing of the hold nodes
meas tran top_v find v(sig_hold) at=800n
meas tran cross_time when v(sig_hold)=v(rst_hold) fall=1 from=800n
meas tran bottom_v find v(sig_hold) at=cross_time

* find the decision and how far past the crossing it came
let half_vdd = v(vdd) / 2
meas tran decision_time when v(comp)=half_vdd rise=1 from=800n
let held_apart = v(rst_hold) - v(sig_hold)
meas tran trip_v find held_apart at=decision_time
let delay_ns = (decision_time - cross_time) * 1e9
let trip_mv = trip_v * 1e3
set delay = "$&delay_ns"
set trip = "$&trip_mv"

* compare the slope at both ends
let near_bottom = cross_time - 200n
meas tran top_next find v(sig_hold) at=1000n
meas tran bottom_before find v(sig_hold) at=near_bottom
let slope_top = (top_v - top_next) / 200n
let slope_bottom = (bottom_before - bottom_v) / 200n
let slope_change_pct = (1 - slope_bottom / slope_top) * 100
let swing_v = top_v - bottom_v
set cross = "$&cross_time"
set change = "$&slope_change_pct"
set swing = "$&swing_v"

* fit a line to sig_hold from the ramp start to the crossing
linearize v(sig_hold)
let t = time
let y = v(sig_hold)
let inside = (t ge 800n) and (t le $cross)
let weight = mean(inside)
let t_mean = mean(inside * t) / weight
let y_mean = mean(inside * y) / weight
let dt = (t - t_mean) * inside
let dy = (y - y_mean) * inside
let slope = mean(dt * dy) / mean(dt * dt)
let residual = dy - slope * dt

* report in codes of the fitted slope, one clock period each
let lsb = abs(slope) * 10n
let line_error_lsb = vecmax(abs(residual)) / lsb
let slope_v_per_us = abs(slope) * 1e-6
let lsb_mv = lsb * 1e3
echo "slope_v_per_us = $&slope_v_per_us"
echo "lsb_mv = $&lsb_mv"
echo "swing_v = $swing"
echo "slope_change_pct = $change"
echo "line_error_lsb = $&line_error_lsb"
echo "delay_ns = $delay"
echo "trip_mv = $trip"
.endc
.end

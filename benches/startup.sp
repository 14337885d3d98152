mislope start-up from a supply ramp
* supply and reference rise together in ramp_us
.param ramp_us=1
.csparam stop_time={ramp_us*1u + 39u}
vsupply vdd_source 0 pwl(0 0 {ramp_us*1u} {vdd})
rsupply vdd_source vdd 0.5
vground vss 0 0
vreference ref_source 0 pwl(0 0 {ramp_us*1u} {vdd})
ireference ref_source iref 5u
rreference iref vss 1g
creference iref vss 1p

* idle logic levels: reset, clear, sampling and precharge on
vhigh high_source 0 pwl(0 0 {ramp_us*1u} {vdd})
vlow low_source 0 0
rreset high_source reset 1k
rreset_fine high_source reset_fine 1k
rclear high_source clear 1k
rsample_rst high_source sample_rst 1k
rsample_sig high_source sample_sig 1k
rprecharge high_source precharge 1k
rconnect low_source connect 1k
rconnect_fine low_source connect_fine 1k
rramp_run low_source ramp_run 1k
rtrim4 high_source trim4 1k
rtrim3 low_source trim3 1k
rtrim2 low_source trim2 1k
rtrim1 low_source trim1 1k
rtrim0 low_source trim0 1k

* every block, with zero-volt ammeters on the bias currents
xbias iref vcm vrst ib_int_bias ib_ramp_bias ib_cmp_bias vdd vss bias
vib_int ib_int_bias ib_int 0
vib_ramp ib_ramp ib_ramp_bias 0
vib_cmp ib_cmp ib_cmp_bias 0
cdetector in vss 200f
rstep inj_source inj 50
vstep inj_source 0 pwl(0 0 1u 1.0)
xintegrator in inj out vcm vrst ib_int reset reset_fine connect connect_fine clear vdd vss integrator
xsample out ramp rst_hold sig_hold sample_rst sample_sig ramp_run vdd vss sample_stage
xramp ramp precharge ramp_run trim0 trim1 trim2 trim3 trim4 ib_ramp vdd vss ramp
xcomparator sig_hold rst_hold comp ib_cmp vdd vss comparator
ccomp comp vss 5f

* Integrate with Gear's method. Trapezoidal steps ring on the supply's 0.5 Ohm source once the start
* ends, by 0.5 uA in the bias current readings, and the ringing never decays.
.option method=gear

.control
set num_threads=1
tran 2n $&stop_time uic
wrdata startup.txt v(vcm) v(vrst) i(vib_int) i(vib_ramp) i(vib_cmp) v(ib_ramp)
.endc
.end

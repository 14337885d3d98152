* Integrator small-signal fixture
* supply and reference
vsupply vdd 0 {vdd}
iref vdd iref 5u
rref iref 0 1g
cref vdd iref 1p

* blocks, with the test source between vcm and the integrator
xbias iref vcm vrst ib_int ib_ramp ib_cmp vdd 0 bias
vloop vcm_pin vcm dc 0 ac 1
xint in inj out vcm_pin vrst ib_int reset reset_fine connect connect_fine clear vdd 0 integrator
xsample out ramp rst_hold sig_hold sample_rst sample_sig ramp_run vdd 0 sample_stage
xramp ramp precharge ramp_run trim0 trim1 trim2 trim3 trim4 ib_ramp vdd 0 ramp
xcmp sig_hold rst_hold comp ib_cmp vdd 0 comparator
ccomp comp 0 5f

* sensor and idle test input
cdet in 0 200f
vinj inj_src 0 1.0
rinj inj_src inj 1k

* ramp held at vdd with the middle trim word
vprecharge precharge_src 0 {vdd}
rprecharge precharge_src precharge 1k
vramp_run ramp_run_src 0 0
rramp_run ramp_run_src ramp_run 1k
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0
rtrim4 trim_high trim4 1k
rtrim3 trim_low trim3 1k
rtrim2 trim_low trim2 1k
rtrim1 trim_low trim1 1k
rtrim0 trim_low trim0 1k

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
vboot_load boot_load xint.xload_switch.bot {vdd}
lboot_load boot_load xint.xload_switch.top 1e15
vboot_sw_rst boot_sw_rst xsample.xsw_rst.bot {vdd}
lboot_sw_rst boot_sw_rst xsample.xsw_rst.top 1e15
vboot_sw_sig boot_sw_sig xsample.xsw_sig.bot {vdd}
lboot_sw_sig boot_sw_sig xsample.xsw_sig.top 1e15

* power-up state
* Once the start has ended, the bias block's delay capacitor sits at vdd. The operating point is
* held there through an inductor that is open at AC, because at ff_hot the start-up nodes, defined
* only by leakage, otherwise defeat it.
vhold_delay hold_delay 0 {vdd}
lhold_delay hold_delay xbias.delay 1e15

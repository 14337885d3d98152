* Mislope channel
* Logic runs in the transient through d_cosim; $ROOT is the checkout, filled in by the bench that includes this file
.subckt mislope in inj iref clk rst_n frame gate convert trim_load
+ trim_data4 trim_data3 trim_data2 trim_data1 trim_data0
+ code7 code6 code5 code4 code3 code2 code1 code0 underflow ready vdd vss

* analog blocks
xbias iref vcm vrst ib_int ib_ramp ib_cmp vdd vss bias
xintegrator in inj out vcm vrst ib_int reset_a reset_fine_a connect_a connect_fine_a clear_a vdd vss integrator
xsample out ramp rst_hold sig_hold sample_rst_a sample_sig_a ramp_run_a vdd vss sample_stage
xramp ramp precharge_a ramp_run_a trim0_a trim1_a trim2_a trim3_a trim4_a ib_ramp vdd vss ramp
xcomparator sig_hold rst_hold comp ib_cmp vdd vss comparator

* wire estimates between blocks
cw_out out vss 20f
cw_ramp ramp vss 15f
cw_vcm vcm vss 15f
cw_vrst vrst vss 20f
cw_comp comp vss 5f

* logic inputs
aadc [clk rst_n frame gate convert comp trim_load trim_data4 trim_data3 trim_data2 trim_data1 trim_data0]
+ [d_clk d_rst_n d_frame d_gate d_convert d_comp d_trim_load d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)

* control and counter
acore [d_clk d_rst_n d_frame d_gate d_convert d_comp d_trim_load d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [d_clear d_reset d_reset_fine d_connect d_connect_fine d_sample_rst d_sample_sig d_precharge d_ramp_run
+ d_t4 d_t3 d_t2 d_t1 d_t0 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_underflow d_ready] null logic_core
.model logic_core d_cosim simulation="$ROOT/build/logic/mislope_cosim.so"

* logic outputs at the cells' edges
aout [d_clear d_reset d_reset_fine d_connect d_connect_fine d_sample_rst d_sample_sig d_precharge d_ramp_run
+ d_t4 d_t3 d_t2 d_t1 d_t0]
+ [clear_l reset_l reset_fine_l connect_l connect_fine_l sample_rst_l sample_sig_l precharge_l ramp_run_l
+ trim4_l trim3_l trim2_l trim1_l trim0_l] logic_out
aresult [d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_underflow d_ready]
+ [code7 code6 code5 code4 code3 code2 code1 code0 underflow ready] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* Drive each block pin through the output resistance and wire of a small logic cell
rd_clear clear_l clear_a 1k
rd_reset reset_l reset_a 1k
rd_reset_fine reset_fine_l reset_fine_a 1k
rd_connect connect_l connect_a 1k
rd_connect_fine connect_fine_l connect_fine_a 1k
rd_sample_rst sample_rst_l sample_rst_a 1k
rd_sample_sig sample_sig_l sample_sig_a 1k
rd_precharge precharge_l precharge_a 1k
rd_ramp_run ramp_run_l ramp_run_a 1k
rd_trim4 trim4_l trim4_a 1k
rd_trim3 trim3_l trim3_a 1k
rd_trim2 trim2_l trim2_a 1k
rd_trim1 trim1_l trim1_a 1k
rd_trim0 trim0_l trim0_a 1k
cw_clear clear_a vss 5f
cw_reset reset_a vss 5f
cw_reset_fine reset_fine_a vss 5f
cw_connect connect_a vss 5f
cw_connect_fine connect_fine_a vss 5f
cw_sample_rst sample_rst_a vss 5f
cw_sample_sig sample_sig_a vss 5f
cw_precharge precharge_a vss 5f
cw_ramp_run ramp_run_a vss 5f
cw_trim4 trim4_a vss 5f
cw_trim3 trim3_a vss 5f
cw_trim2 trim2_a vss 5f
cw_trim1 trim1_a vss 5f
cw_trim0 trim0_a vss 5f
.ends mislope

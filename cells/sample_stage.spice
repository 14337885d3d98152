* sample and hold stage

.subckt sample_stage out ramp rst_hold sig_hold sample_rst sample_sig ramp_run vdd vss

* sample switches
* Width 1 keeps the on-resistance near 1.5 kOhm at ss_cold and the level-dependent injection below 0.2 mV.
xsw_rst out rst_hold sample_rst vdd vss bootswitch_wired w=1
xsw_sig out sig_hold sample_sig vdd vss bootswitch_wired w=1

* hold capacitors
xc_rst rst_hold vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25   $ 1.5 pF
xc_sig sig_hold ramp sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25  $ 1.5 pF, bottom plate on the ramp; 1.95 pF straightened the ramp but slowed settling to 3.2 mV at ss_hot
cbottom_sig ramp vss 75f   $ bottom-plate parasitic estimate, 5 percent of xc_sig

* pedestal
* xc_ped lowers rst_hold by 10 mV (+/- 3 mV over corners and 1.62 to 1.98 V) when ramp_run rises,
* so zero charge reads about code 4. It scales with vdd and with the ratio to xc_rst plus the
* comparator's inn load.
xped_p ped ramp_run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xped_n ped ramp_run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_ped rst_hold ped sky130_fd_pr__cap_mim_m3_1 w=1.97 l=1.97   $ 9.0 fF, 10 mV pedestal

* wire estimates
cwire_out out vss 5f
cwire_rst rst_hold vss 3f
cwire_sig sig_hold vss 3f
cwire_ramp ramp vss 5f

.ends sample_stage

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
* xc_ped lowers rst_hold by about 9.5 mV when sample_sig opens, so zero charge reads about code 5.
* It comes with the hold, 100 ns before the ramp, because the comparator sits high while sig_hold
* tracks and takes 40 to 80 ns at 85 C to fall on a few mV. Each shutter removes and reapplies it,
* which leaves rst_hold where it was. ramp_run is not used in this cell.
xped_bp ped_b sample_sig vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xped_bn ped_b sample_sig vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xped_p ped ped_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xped_n ped ped_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_ped rst_hold ped sky130_fd_pr__cap_mim_m3_1 w=1.97 l=1.97   $ 9.0 fF, covers the dark offset and 4 sigma of comparator offset

* wire estimates
cwire_out out vss 5f
cwire_rst rst_hold vss 3f
cwire_sig sig_hold vss 3f
cwire_ramp ramp vss 5f

.ends sample_stage

* bias generator

.subckt bias iref vcm vrst ib_int ib_ramp ib_cmp vdd vss

* reference diode, 1.25 uA units
* Every branch is fed forward from iref, so no loop needs a start-up circuit.
xmr0a iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr0b iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr0c iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr0d iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode gate bias
xmvcn_src vcn pr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvcp_sink vcp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pmos reference
xmp0_sink pr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp0 pr pr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrator current, 5 uA sourced
xmia pint pr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmib pint pr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmic pint pr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmid pint pr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi_casc ib_int vcp pint vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ramp current, 1 uA sunk
* The branch is a stack of eight 2/2 um sections, seven wide, so it keeps the
* reference diode's length and tracks it over temperature, and its wide cascode
* holds it about 0.2 V into saturation. A single 1.82/2 um device sat at 0.1 V
* and moved the ramp current by 7% from -30 to 85 C.
xmramp0 nramp1 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7 mult=7  $ 224 um2 for matching
xmramp1 nramp2 iref nramp1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7 mult=7
xmramp2 nramp3 iref nramp2 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7 mult=7
xmramp3 nramp4 iref nramp3 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7 mult=7
xmramp4 nramp5 iref nramp4 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7 mult=7
xmramp5 nramp6 iref nramp5 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7 mult=7
xmramp6 nramp7 iref nramp6 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7 mult=7
xmramp7 nramp iref nramp7 vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7 mult=7
xmramp_casc ib_ramp vcn nramp vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* comparator current, 2 uA sunk
xmcmp ncmp iref vss vss sky130_fd_pr__nfet_01v8 w=3.46 l=2 ad=1.0034 as=1.0034 pd=7.5 ps=7.5
xmcmp_casc ib_cmp vcn ncmp vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* common-mode replica
* The triode device under the follower replica sets the shunt drain level of the integrator followers.
xmvcm_src vcm_raw pr vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ 1.9 uA, follower current density
xmvcm_follow vcm_raw vcm_raw vcm_shunt vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmvcm_shunt vcm_shunt vcm_raw vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common-mode filter
* The subthreshold pseudo-resistor (about 1 MOhm) and cvcm keep replica noise and the input-pair
* kickback slow compared with one frame. Its gate tracks vcm_raw, so it conducts hard at power-up.
xmvcm_tail vg pr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ about 50 nA
xmvcm_gate vg vg vcm_raw vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmvcm_res vcm vg vcm_raw vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6   $ 4 pF

* power-up buffer around the filter
* The filter would take several microseconds to charge, so a follower drives vcm to vcm_raw until
* the delay capacitor reaches the inverter threshold, about 2 us after the reference flows. Its
* tail current then fades with the delay ramp, so it lets go of vcm without a step.
* power-up delay
xmstart_src delay pr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdelay delay vss sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3   $ 600 fF
xmstart_p start delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long, little crossover current
xmstart_n start delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmstartb_p start_b start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmstartb_n start_b start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* follower tail, on while starting
xmtail_src tail_ref pr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail_on tail_gate start_b tail_ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtail_diode tail_gate tail_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail_off tail_gate start_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* follower, with the filter turned off
xmfilter_off vg start vcm_raw vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ turns the filter off and keeps its bias current in vcm_raw
xmbuf_tail buf_tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4   $ 5 uA while starting
xmbuf_in buf_mirror vcm_raw buf_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbuf_out vcm vcm buf_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbuf_diode buf_mirror buf_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbuf_load vcm buf_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset level follower
* The follower runs at a lower current density than the replica, so vrst sits a little above the
* replica shunt level, near 0.2 V. The follower loop only has to sink the charge of cf during clear.
xmvrst_src xrst pr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmvrst_follow xrst vcm_raw vrst vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmvrst_shunt vrst xrst vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcxrst xrst vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15   $ 470 fF, makes the follower loop node dominant
xcvrst vrst vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF decoupling
.ends bias

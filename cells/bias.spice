* bias generator

.subckt bias iref vcm vrst ib_int ib_ramp ib_cmp vdd vss

* reference diode, four strings of three 6/20 um sections
* The diode and the ramp branch are strings of the same three sections in strong
* inversion (gm/Id near 8 /V), so the ramp ratio rests on 1700 um2 of gate and
* tracks over temperature. Every branch is fed forward from iref, so no loop
* needs a start-up circuit.
xmr0a iref iref nr1 vss sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 mult=4
xmr0b nr1 iref nr0 vss sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 mult=4
xmr0c nr0 iref vss vss sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4 mult=4

* pmos cascode gate bias
xmvcp_sink vcp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ reference density, 1.25 uA
xmvcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pmos reference
xmp0_sink pr iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ reference density, 1.25 uA
xmp0 pr pr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrator current, 5 uA sourced
xmia pint pr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmib pint pr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmic pint pr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmid pint pr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi_casc ib_int vcp pint vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ramp current, 2 uA sunk
* Two strings of the reference's sections, each at a fifth of its width. The string needs
* about 0.3 V and the ramp's PMOS diode leaves it only 0.45 V at ss_cold, so it has
* no cascode. At 60 um long its output conductance is small. At a fixed depth the
* current's spread only falls with more gate at the same density, so the branch runs
* at 2 uA against the ramp's 242-unit diode.
xmramp0 nramp1 iref vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=20 ad=1.392 as=1.392 pd=10.18 ps=10.18 m=2 mult=2  $ 576 um2 for matching
xmramp1 nramp0 iref nramp1 vss sky130_fd_pr__nfet_01v8 w=4.8 l=20 ad=1.392 as=1.392 pd=10.18 ps=10.18 m=2 mult=2
xmramp2 ib_ramp iref nramp0 vss sky130_fd_pr__nfet_01v8 w=4.8 l=20 ad=1.392 as=1.392 pd=10.18 ps=10.18 m=2 mult=2

* comparator current, 2 uA sunk
* No cascode, for the same reason as the ramp branch. The comparator's diode also
* leaves 0.45 V at ss_cold, and this current only sets the comparator's delay.
xmcmp ib_cmp iref vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=20 ad=0.986 as=0.986 pd=7.38 ps=7.38  $ reference density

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

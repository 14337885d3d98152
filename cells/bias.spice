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

* comparator current, 2.1 uA sunk
* No cascode, for the same reason as the ramp branch. The comparator's diode also
* leaves 0.45 V at ss_cold, and this current only sets the comparator's delay.
* The clamp's ramp current copy (0.91 uA at tt) joins this device once the start
* ends, so the comparator runs on this device alone while the channel starts.
xmcmp ib_cmp iref vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=20 ad=0.5655 as=0.5655 pd=4.48 ps=4.48  $ reference density, 1.23 uA; 2.14 uA with the copy at tt

* common-mode replica
* The triode device under the follower replica sets the shunt drain level of the integrator followers.
xmvcm_src vcm_raw pr vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ 1.9 uA, follower current density
xmvcm_follow vcm_raw vcm_raw vcm_shunt vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmvcm_shunt vcm_shunt vcm_raw vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common-mode filter
* The subthreshold pseudo-resistor (about 1 MOhm) and cvcm keep replica noise and the input-pair
* kickback slow compared with one frame.
xmvcm_tail vg pr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ about 50 nA
xmvcm_gate vg vg vcm_raw vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmvcm_res vcm vg vcm_raw vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6   $ 4 pF

* supply slope
* The delay must not start until vdd has stopped rising, so the capacitor current of a rising supply
* holds it at vss through a 1:4 mirror, and steady stays low meanwhile. The hold is cut once the start
* ends, so ripple on vdd cannot bring the start back.
xcslope vdd slope sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4   $ 750 fF, holds the delay for supply ramps up to 20 us
xmslope_diode slope slope vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhold delay slope hold_en vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xmhold_en hold_en start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsteady_src steady pr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsteady_pull steady slope vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xmsteadyb_p steady_b steady vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsteadyb_n steady_b steady vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-up delay
xmstart_src delay pr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdelay delay vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6   $ 4 pF, about 12 us, so the ramp units settle under the clamp
xmstart_p start delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ long, little crossover current
xmstart_n start delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmstartb_p start_b start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmstartb_n start_b start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* filter bypass
* At 1.62 V no plain switch conducts near vcm, and the filter's own gate already sits within 30 mV
* of vdd at ss_cold, so a bootstrapped switch shorts the filter from the end of the supply ramp until
* the delay runs out. vcm then sits on vcm_raw with no follower offset. The switch's a side is on vcm,
* whose 4 pF absorbs the boost driver's pull at turn-off. The gate takes the inverted levels, because
* a gate on the weakly held steady node was kicked above vdd and passed the kick to pr.
xmbypass_pa bypass_mid steady_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbypass_pb bypass start_b bypass_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbypass_na bypass steady_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbypass_nb bypass start_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbypass vcm vcm_raw bypass vdd vss bootswitch_wired w=2

* follower, on while the supply rises
* It charges vcm ahead of the bypass, which can take only the replica's 1.9 uA.
xmtail_src tail_ref pr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail_on tail_gate steady tail_ref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtail_diode tail_gate tail_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail_off tail_gate steady vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* follower stage, with the filter turned off until the bypass closes
xmfilter_off vg steady_b vcm_raw vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ keeps vcm_raw off the empty cvcm and its bias current in vcm_raw
xmbuf_tail buf_tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4   $ 5 uA while starting
xmbuf_in buf_mirror vcm_raw buf_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbuf_out vcm vcm buf_tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbuf_diode buf_mirror buf_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbuf_load vcm buf_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ramp gate power-up clamp
* The ramp's gate line carries about 190 pF, and its 60 um units take about 10 us to settle after the
* line moves. While starting, a sense copy of the ramp diode compares the line with a copy of the ramp
* current, and the clamp pulls the line down forty times harder than the diode can until the units
* have settled. The sense is 8.4 um long, in the model bin of the ramp's 20 um sections, and balances
* within 1.3 mV of the ramp diode over the corners. A sense as long as those sections passes so much of
* its gate current to its drain while the line moves that the loop rings.
xmsense ramp_sense ib_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8.4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=17 mult=17   $ the ramp unit's density at 1 uA
xmsense_casc clamp_x ib_ramp ramp_sense vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10   $ the ramp diode's cascode

* ramp current copy
xmclamp_ref0 clamp_ref1 iref vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=20 ad=1.392 as=1.392 pd=10.18 ps=10.18   $ copy of the ramp current string
xmclamp_ref1 clamp_ref0 iref clamp_ref1 vss sky130_fd_pr__nfet_01v8 w=4.8 l=20 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmclamp_ref2 clamp_top iref clamp_ref0 vss sky130_fd_pr__nfet_01v8 w=4.8 l=20 ad=1.392 as=1.392 pd=10.18 ps=10.18

* clamp switching
* Switch on buffered edges. When the clamp is cut, an NMOS moves the string's drain to the
* comparator's bias diode, so the string's current joins the comparator's. The drain steps down by
* 0.27 to 0.30 V. A string drain left floating collapses and pulls iref down. The drain carries no
* capacitor, because any capacitance there loads ib_cmp once the steer closes (100 fF slowed the
* comparator by 0.46 ns at tt).
xmclampon_p clamp_on start_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmclampon_n clamp_on start_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmclamponb_p clamp_on_b clamp_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmclamponb_n clamp_on_b clamp_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmclamp_en clamp_x clamp_on clamp_top vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmclamp_hold clamp_x clamp_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmclamp_steer ib_cmp clamp_on_b clamp_top vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ NMOS: at ss_cold a PMOS from ib_cmp has no gate drive

* pull-down mirror
xmclamp_diode clamp_x clamp_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmclamp_mirror clamp_y clamp_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=5
xmclamp_sink clamp_y clamp_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmclamp_off clamp_y clamp_on_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmclamp_pull ib_ramp clamp_y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8   $ 40 uA at most

* reset level follower
* The follower runs at a lower current density than the replica, so vrst sits a little above the
* replica shunt level, near 0.2 V. The follower loop only has to sink the charge of cf during clear.
xmvrst_src xrst pr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmvrst_follow xrst vcm_raw vrst vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmvrst_shunt vrst xrst vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcxrst xrst vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15   $ 470 fF, makes the follower loop node dominant
xcvrst vrst vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2   $ 1 pF decoupling
.ends bias

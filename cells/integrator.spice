* charge integrator

.subckt integrator in inj out vcm vrst ibias reset reset_fine connect connect_fine clear vdd vss

* logic buffers
xbuf_reset reset reset_on vdd vss integrator_buffer
xbuf_reset_fine reset_fine reset_fine_on vdd vss integrator_buffer
xbuf_connect connect connect_on vdd vss integrator_buffer
xbuf_connect_fine connect_fine connect_fine_on vdd vss integrator_buffer
xbuf_clear clear clear_on vdd vss integrator_buffer

* amplifier
xota vcm in out ibias vdd vss integrator_ota

* feedback and injection capacitors
* The metal3 bottom plate of cf sits on the connect side, so its substrate parasitic loads the output rather than the input.
xcf in cf_out sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66   $ 500 fF
* cinj is drawn at 224 fF, because the drawing adds 11 fF between its plates' wiring and the test
* step must carry 235 fC through the extracted integrator.
xcinj in inj sky130_fd_pr__cap_mim_m3_1 w=10.44 l=10.44   $ 224 fF

* reset and connect switches
* Their gates run from the pass devices beside cf to the drivers, about 60 to 110 fF of wiring, so
* the bootstrap capacitors are 290 fF to keep the boost near 70% of vdd.
* The fine switches open last, slowly, and carry no dummy. In every window reset_fine puts its charge
* on in and connect_fine a similar charge on cf_out, which reaches in with the opposite sign. They
* open at different levels, so connect_fine is wider to balance the pair over the corners.
xreset out in reset_on vdd vss bootswitch w=2 side=12
xreset_fine out in reset_fine_on vdd vss bootswitch_bare w=0.84 side=12
xconnect out cf_out connect_on vdd vss bootswitch w=4 side=12
xconnect_fine out cf_out connect_fine_on vdd vss bootswitch_bare w=1.68 side=12   $ leaves -0.39 to 0.23 fC per window over the corners

* shutter load
* In a shutter both hold capacitors hold and cf is off, so without this load the reset loop has
* about 40 degrees of margin. It closes with reset_fine and stays on while reset_fine alone holds
* the loop, and it always returns at the level it left, so it moves no charge.
xload_switch out load load_on vdd vss bootswitch w=1 side=12
xload load vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36   $ 1 pF
* load latch
* Set by reset_fine and cleared by connect_fine, so the load opens only when the loop closes
* through cf. Opening with reset_fine, its kick on out reached in through the opening fine switch
* and left 2 to 4 fC on cf in each window at ss_cold.
xload_set load_off reset_fine_on load_on vdd vss integrator_nor
xload_clear load_on connect_fine_on load_off vdd vss integrator_nor

* clear switch
xclear cf_out clear_on vrst vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ passes vrst only
.ends integrator

.subckt integrator_nor out a b vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends integrator_nor

.subckt integrator_buffer in out vdd vss
xinv1p mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1n mid in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv2p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2n out mid vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends integrator_buffer

.subckt integrator_ota inp inn out ibias vdd vss

* bias mirror, 1.25 uA units
xmb0a ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb0b ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb0c ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb0d ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2 vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbn vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode gate bias
xmcp vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak, leaves xm5 0.3 V so it stays saturated while sourcing slew current
xmcn_top vbn vbn nref vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcn_bottom nref vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ triode, holds nref near 0.1 V

* follower sources, 7.5 uA each
xmpf1a x1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpf1b x1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpf1c x1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpf1d x1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpf1e x1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpf1f x1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpf2a x2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpf2b x2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpf2c x2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpf2d x2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpf2e x2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpf2f x2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* flipped voltage followers
xmf1a x1 inn s1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmf1b x1 inn s1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmf1c x1 inn s1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmf1d x1 inn s1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms1 s1 x1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmf2a x2 inp s2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmf2b x2 inp s2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmf2c x2 inp s2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmf2d x2 inp s2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms2 s2 x2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, 1.25 follower widths each, short for low kickback on vcm
xm1a d1 inp s1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b d1 inp s1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1c d1 inp s1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1d d1 inp s1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1e d1 inp s1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2a d2 inn s2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2b d2 inn s2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2c d2 inn s2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2d d2 inn s2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2e d2 inn s2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror loads
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm4 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm6 n7 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm7 n7 n7 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* push-pull output
xm5 pc d1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5c out vbpc pc vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm8c out gc nc vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm8 nc n7 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode regulation
* The amplifier holds nc at nref, so the output cascode keeps its gain with 0.1 V across it near 0.2 V.
xma_tail ta vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma1 gc nc ta ta sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ own well at ta, which keeps the tail within 1.62 V at ss_cold
xma2 ga nref ta ta sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma3 ga ga vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma4 gc ga vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends integrator_ota

* bootstrapped nmos switch

.subckt bootswitch a b on vdd vss w=2 side=8.5
xcore a b on onb3 gate top bot vdd vss bootswitch_core w={w} side={side}

* dummy on b
* It is half the main width, so w must be at least 0.84 (0.42 um is the smallest legal width).
xdummy b onb3 b vss sky130_fd_pr__nfet_01v8 w={w/2} l=0.15 ad={w*0.145} as={w*0.145} pd={w+0.58} ps={w+0.58}
.ends bootswitch

* bootstrapped nmos switch without dummy
* Use it only in pairs whose openings cancel each other. A dummy gate that swings from 0 to vdd
* cannot match a main gate that falls from b + vdd, and near vcm it absorbs little of the charge.
* Its gate falls over a few nanoseconds through a long discharge device, so most of the channel
* charge leaves through a, which the loop holds, and a slow clamp pull-up waits for the gate before
* it grounds the bottom plate, which the boost device still ties to a until then.
.subckt bootswitch_bare a b on vdd vss w=2 side=8.5
xcore a b on onb3 gate top bot vdd vss bootswitch_core w={w} side={side} dis_l=2 clamp_w=0.42 clamp_l=10
.ends bootswitch_bare

* bootstrapped nmos switch with wire estimates, for blocks that are not drawn
.subckt bootswitch_wired a b on vdd vss w=2 side=8.5
xcore a b on onb3 gate top bot vdd vss bootswitch_core w={w} side={side}
xdummy b onb3 b vss sky130_fd_pr__nfet_01v8 w={w/2} l=0.15 ad={w*0.145} as={w*0.145} pd={w+0.58} ps={w+0.58}
cbot bot vss {0.1f*side*side}   $ bottom-plate parasitic estimate, 5 percent of cboot
ctop top vss 2f
cgate gate vss 2f
.ends bootswitch_wired

.subckt bootswitch_core a b on onb3 gate top bot vdd vss w=2 side=8.5 dis_l=0.15 clamp_w=1.5 clamp_l=0.15

* input delay chain
* Five stages order the edges. At turn-off the boost pfet opens first, then the gate discharges,
* then onb3 fires the dummy, where there is one, and the bottom plate discharges. At turn-on the
* bottom plate stays clamped until the gate has charged, so it never dips below vss. The cost is a
* short pull on a through xboost_n at turn-on only.
xinv1p onb on vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xinv1n onb on vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xinv2p ond onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv2n ond onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv3p onb2 ond vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xinv3n onb2 ond vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xinv4p ond2 onb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv4n ond2 onb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv5p onb3 ond2 vdd vdd sky130_fd_pr__pfet_01v8 w={clamp_w} l={clamp_l} ad={clamp_w*0.29} as={clamp_w*0.29} pd={2*clamp_w+0.58} ps={2*clamp_w+0.58}
xinv5n onb3 ond2 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* main switch
xmain a gate b vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}

* bootstrap capacitor
xcboot top bot sky130_fd_pr__cap_mim_m3_1 w={side} l={side}   $ 150 fF at 8.5 um, ten times a short gate node

* recharge while off
* The n-wells of the top-plate pfets sit on top, because top rises vdd above a while on.
xcharge_n bot onb3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcharge_p top gate vdd top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* boost while on
xboost_p gate ctl top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboost_n a gate bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xctl_hold ctl gate bot vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak, only holds ctl at bot
xctl_n ctl ond bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xctl_p ctl ond vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ overrides xctl_hold at turn-off, long for low leakage into a

* gate discharge
* The cascode keeps the stack within vdd while the gate sits at a + vdd.
xdis_casc gate vdd dis1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdis_n1 dis1 onb2 dis2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdis_n2 dis2 onb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l={dis_l} ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends bootswitch_core


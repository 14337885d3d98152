* ramp comparator

.subckt comparator inp inn comp ibias vdd vss

* bias diode and mirrors, 1 uA units
xbias0 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail0 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 10 uA tail
xtail1 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail4 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail5 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail6 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail7 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail8 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail9 tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload0 out2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 uA gain stage

* input pair, four inp sections against twelve inn sections
* The wells are on vdd. With the wells on the tail, the pair runs out of drain
* voltage at 0.1 V common mode at 85 C. The gate capacitance on sig_hold grows as
* the inp side turns on over the last 0.35 V of the ramp, by an amount that scales
* with gate area, and this bends the ramp at sig_hold. The inp side is therefore
* short and only 45 um2. rst_hold does not move during the ramp, so the inn side
* is three times larger and carries three times the current, with a 3:1 mirror and
* cascode, which brings the offset back near 0.9 mV sigma.
xinp0 dp inp tail vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.5 ad=6.525 as=6.525 pd=45.58 ps=45.58  $ weak inversion
xinp1 dp inp tail vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xinp2 dp inp tail vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xinp3 dp inp tail vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xinn0 dn inn tail vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xinn1 dn inn tail vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xinn2 dn inn tail vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xinn3 dn inn tail vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xinn4 dn inn tail vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xinn5 dn inn tail vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xinn6 dn inn tail vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xinn7 dn inn tail vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xinn8 dn inn tail vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xinn9 dn inn tail vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xinn10 dn inn tail vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
xinn11 dn inn tail vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.5 ad=6.525 as=6.525 pd=45.58 ps=45.58

* input capacitance compensation
* Two gate capacitors on inp lose capacitance as sig_hold falls, against the pair's
* rise. The NMOS leaves inversion between 0.7 and 0.35 V, and the PMOS, with its
* well on vss, leaves accumulation lower down, between 0.45 and 0.15 V. Their
* corner shifts run in opposite directions, so the sum holds the bend under
* 0.4 LSB at every corner.
xcomp_n vss inp vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcomp_p vss inp vss vss sky130_fd_pr__pfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ own well on vss

* drain cascodes
* The gates sit on vss. The cascodes keep the large pair drains off the
* first-stage output, and xcasn is scaled with the inn current so that both
* halves of the short pair see the same drain voltage.
xcasp first vss dp dp sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasn mirror vss dn dn sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* mirror load
xmir0 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=14 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=3 mult=3  $ long for offset
xmir1 first mirror vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=14 ad=1.015 as=1.015 pd=7.58 ps=7.58

* first-stage idle clamp
* Before the crossing the first stage would rail at 0 V, far below the gain
* stage threshold, and the tail would step by about 40 mV as the pair comes
* out of full steering, which drags rst_hold by up to 15 mV through the gate
* capacitance of the pair. The clamp holds the first stage just below the
* threshold, set by a replica stack of the clamp and gain devices, and it draws
* its current from the tail, so the inn side keeps about half the tail current
* while inp is far above. The clamp current left at the threshold gives about
* 1 mV of systematic offset (early switching).
xclampbias vk ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.5 uA
xclampref vk vk vkm vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgainref vkm vkm vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1/16 of the gain device density at its threshold
xclamp tail vk first vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gain stage and output inverter
xgain out2 first vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small gate on the first stage
xinvn comp out2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinvp comp out2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends comparator

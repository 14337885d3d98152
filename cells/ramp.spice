* ramp generator
* Written by cells/make_ramp.py; edit the script and run make cells.

.subckt ramp ramp precharge ramp_run trim0 trim1 trim2 trim3 trim4 ibias vdd vss

* input inverters
xprn  pre_b precharge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xprp  pre_b precharge vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrun1n run_b ramp_run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrun1p run_b ramp_run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrun2n run run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrun2p run run_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtr0n trim_b0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtr0p trim_b0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtr1n trim_b1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtr1p trim_b1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtr2n trim_b2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtr2p trim_b2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtr3n trim_b3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtr3p trim_b3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtr4n trim_b4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtr4p trim_b4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* reference diode, 121 units
* The cascodes are wide and short, so the unit gate line biases them too
* and still leaves the units about 0.15 V of drain-source voltage.
xref xref ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=121 mult=121  $ long unit, 8.3 nA, sigma 2.5%
xrefc ibias ibias xref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 mult=10

* base units, always on
xbase xdac ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=117 mult=117

* binary trim units
xtrim0 xt0 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xsel0 xdac trim_b0 xt0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static select, nA only
xtrim1 xt1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xsel1 xdac trim_b1 xt1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim2 xt2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xsel2 xdac trim_b2 xt2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim3 xt3 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xsel3 xdac trim_b3 xt3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim4 xt4 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
xsel4 xdac trim_b4 xt4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* dac cascode, scaled to 133 units
xdacc idac ibias xdac vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=11 mult=11

* nmos turnaround, 1:1
* Each mirror device is two sections in series (36 um long), because in strong
* inversion the current mismatch only falls with length.
xnda nda idac vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=18 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 0.13% per side
xndb ndb idac nda vss sky130_fd_pr__nfet_01v8 w=2.5 l=18 ad=0.725 as=0.725 pd=5.58 ps=5.58
xndc idac idac ndb vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ weak inversion, self-cascode
xnsa nsa idac vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=18 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnsb nsb idac nsa vss sky130_fd_pr__nfet_01v8 w=2.5 l=18 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnsc sink idac nsb vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ small drain, see below

* run and dump steering
* The sink current flows to vdd while the ramp is stopped, so the mirror has
* settled when ramp_run rises. The steering devices are long to hold the sink
* node below the ramp over its whole swing at ff_hot, because a moving sink
* node takes its own capacitance current out of the ramp current.
xsteer ramp run sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdump vdd run_b sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* precharge switch
xpre ramp pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ low resistance, c_sig is the OTA load through it

* ramp capacitor, four sections of 0.95 pF
* Sized for 0.235 V/us at sig_hold at word 16 and tt, with 1.5 pF c_sig and the
* comparator's input on sig_hold. The bottom plate is on vss, so its parasitic is not added.
xcr0 ramp vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
xcr1 ramp vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
xcr2 ramp vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
xcr3 ramp vss sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6
cwire ramp vss 10f  $ wire estimate

.ends ramp

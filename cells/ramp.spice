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

* reference diode, 242 units
* Each unit is a string of 3 sections of 1/20 um, which puts it in moderate
* inversion (gm/Id near 11 /V) with 3 times the gate, for matching. The cascodes are wide and
* short, so the unit gate line biases them too and still leaves the units about
* 0.2 V of drain-source voltage.
xref_0 xref_1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=242 mult=242  $ 8.3 nA a unit
xref_1 xref_2 ibias xref_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=242 mult=242
xref_2 xref ibias xref_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=242 mult=242
xrefc ibias ibias xref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20 mult=20

* base units, always on
xbase_0 xdac_1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=117 mult=117
xbase_1 xdac_2 ibias xdac_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=117 mult=117
xbase_2 xdac ibias xdac_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=117 mult=117

* binary trim units, steered
* A unit that the word leaves out is steered to vss rather than stopped. A stopped string
* gives up its channel charge and takes it back when the word returns, which kicks the shared
* gate line and leaves the ramp current settling for about 10 us after every trim load.
xtrim0_0 xt0_1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xtrim0_1 xt0_2 ibias xt0_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xtrim0_2 xt0 ibias xt0_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 mult=1
xsel0 xdac trim_b0 xt0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ static select, nA only
xshunt0 vss trim0 xt0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim1_0 xt1_1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xtrim1_1 xt1_2 ibias xt1_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xtrim1_2 xt1 ibias xt1_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
xsel1 xdac trim_b1 xt1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xshunt1 vss trim1 xt1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim2_0 xt2_1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xtrim2_1 xt2_2 ibias xt2_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xtrim2_2 xt2 ibias xt2_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
xsel2 xdac trim_b2 xt2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xshunt2 vss trim2 xt2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim3_0 xt3_1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xtrim3_1 xt3_2 ibias xt3_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xtrim3_2 xt3 ibias xt3_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
xsel3 xdac trim_b3 xt3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xshunt3 vss trim3 xt3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrim4_0 xt4_1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
xtrim4_1 xt4_2 ibias xt4_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
xtrim4_2 xt4 ibias xt4_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
xsel4 xdac trim_b4 xt4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xshunt4 vss trim4 xt4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* dac cascode, scaled to 133 units
xdacc idac ibias xdac vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=11 mult=11

* nmos turnaround, 1:1
* Each mirror device is a string of 8 sections (160 um long), because in strong
* inversion the current mismatch only falls with gate area and overdrive. The ramp node
* stays above 0.9 V, so the sink has room for the 0.45 V that the string needs.
xnd0 nd1 idac vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 640 um2 a side
xnd1 nd2 idac nd1 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd2 nd3 idac nd2 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd3 nd4 idac nd3 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd4 nd5 idac nd4 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd5 nd6 idac nd5 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd6 nd7 idac nd6 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd7 ndc idac nd7 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndc idac idac ndc vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ weak inversion, self-cascode
xns0 ns1 idac vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns1 ns2 idac ns1 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns2 ns3 idac ns2 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns3 ns4 idac ns3 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns4 ns5 idac ns4 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns5 ns6 idac ns5 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns6 ns7 idac ns6 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns7 nsc idac ns7 vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsc sink idac nsc vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ small drain, see below

* run and dump steering
* The sink current flows to vdd while the ramp is stopped, so the mirror has
* settled when ramp_run rises. The steering devices are long to hold the sink
* node below the ramp over its whole swing at ff_hot, because a moving sink
* node takes its own capacitance current out of the ramp current.
xsteer ramp run sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdump vdd run_b sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* precharge switch
* The switch is 0.3 um long because at 0.15 um its off leakage grew with the ramp's
* swing and slowed the ramp by 2.7% over the conversion at ff_hot. It is wide because
* c_sig is the OTA's load through it, and 1 kOhm slowed the packet's settling.
xpre ramp pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 245 Ohm at ss_cold

* ramp capacitor, four sections of 0.98 pF
* Sized for about 0.23 V/us at sig_hold at word 16 and tt, with 1.5 pF c_sig and the
* comparator's input on sig_hold. The bottom plate is on vss, so its parasitic is not added.
xcr0 ramp vss sky130_fd_pr__cap_mim_m3_1 w=20.9 l=20.9
xcr1 ramp vss sky130_fd_pr__cap_mim_m3_1 w=20.9 l=20.9
xcr2 ramp vss sky130_fd_pr__cap_mim_m3_1 w=20.9 l=20.9
xcr3 ramp vss sky130_fd_pr__cap_mim_m3_1 w=20.9 l=20.9
cwire ramp vss 10f  $ wire estimate

.ends ramp

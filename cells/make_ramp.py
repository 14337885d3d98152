#!/usr/bin/env python3
"""Write the ramp cell netlist, one instance per group of matched units.

Usage: make_ramp.py OUTPUT [MIM_SIDE_UM]
"""
import sys

UNIT = "w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58"
CASC = "w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58"
NSTACK = "w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58"
NSECTIONS = 8
NCASC = "w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58"
INV_N = "w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42"
INV_P = "w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26"
PSECTIONS = 3
REF_UNITS = 242
BASE_UNITS = 117
REF_CASC = 20
DAC_CASC = 11
C_SIDE = float(sys.argv[2]) if len(sys.argv) > 2 else 20.9

out = []
emit = out.append


def units(count):
    """Multiplier of a group of identical units.

    The kit scales a device's mismatch by 1/sqrt(mult), so m and mult together give one draw per
    group with the sigma of the group's sum, which is what a binary-weighted DAC needs.
    """
    return f"m={count} mult={count}"


def unit_string(name, drain, count, note=""):
    """A group of PMOS units, each PSECTIONS sections in series from vdd down to drain."""
    for section in range(PSECTIONS):
        top = "vdd" if section == 0 else f"{drain}_{section}"
        bottom = drain if section == PSECTIONS - 1 else f"{drain}_{section + 1}"
        emit(f"{name}_{section} {bottom} ibias {top} vdd sky130_fd_pr__pfet_01v8 {UNIT} {units(count)}"
             + (note if section == 0 else ""))


emit("* ramp generator")
emit("* Written by cells/make_ramp.py; edit the script and run make cells.")
emit("")
emit(".subckt ramp ramp precharge ramp_run trim0 trim1 trim2 trim3 trim4 ibias vdd vss")
emit("")

emit("* input inverters")
emit(f"xprn  pre_b precharge vss vss sky130_fd_pr__nfet_01v8 {INV_N}")
emit(f"xprp  pre_b precharge vdd vdd sky130_fd_pr__pfet_01v8 {INV_P}")
emit(f"xrun1n run_b ramp_run vss vss sky130_fd_pr__nfet_01v8 {INV_N}")
emit(f"xrun1p run_b ramp_run vdd vdd sky130_fd_pr__pfet_01v8 {INV_P}")
emit(f"xrun2n run run_b vss vss sky130_fd_pr__nfet_01v8 {INV_N}")
emit(f"xrun2p run run_b vdd vdd sky130_fd_pr__pfet_01v8 {INV_P}")
for bit in range(5):
    emit(f"xtr{bit}n trim_b{bit} trim{bit} vss vss sky130_fd_pr__nfet_01v8 {INV_N}")
    emit(f"xtr{bit}p trim_b{bit} trim{bit} vdd vdd sky130_fd_pr__pfet_01v8 {INV_P}")
emit("")

emit(f"* reference diode, {REF_UNITS} units")
emit(f"* Each unit is a string of {PSECTIONS} sections of 1/20 um, which puts it in moderate")
emit(f"* inversion (gm/Id near 11 /V) with {PSECTIONS} times the gate, for matching. The cascodes are wide and")
emit("* short, so the unit gate line biases them too and still leaves the units about")
emit("* 0.2 V of drain-source voltage.")
unit_string("xref", "xref", REF_UNITS, "  $ 8.3 nA a unit")
emit(f"xrefc ibias ibias xref vdd sky130_fd_pr__pfet_01v8 {CASC} {units(REF_CASC)}")
emit("")

emit("* base units, always on")
unit_string("xbase", "xdac", BASE_UNITS)
emit("")

emit("* binary trim units, steered")
emit("* A unit that the word leaves out is steered to vss rather than stopped. A stopped string")
emit("* gives up its channel charge and takes it back when the word returns, which kicks the shared")
emit("* gate line and leaves the ramp current settling for about 10 us after every trim load.")
for bit in range(5):
    unit_string(f"xtrim{bit}", f"xt{bit}", 1 << bit)
    note = "  $ static select, nA only" if bit == 0 else ""
    emit(f"xsel{bit} xdac trim_b{bit} xt{bit} vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42{note}")
    emit(f"xshunt{bit} vss trim{bit} xt{bit} vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42")
emit("")

emit("* dac cascode, scaled to 133 units")
emit(f"xdacc idac ibias xdac vdd sky130_fd_pr__pfet_01v8 {CASC} {units(DAC_CASC)}")
emit("")

emit("* nmos turnaround, 1:1")
emit(f"* Each mirror device is a string of {NSECTIONS} sections ({20 * NSECTIONS} um long), because in strong")
emit("* inversion the current mismatch only falls with gate area and overdrive. The ramp node")
emit("* stays above 0.9 V, so the sink has room for the 0.45 V that the string needs.")
for side, top in (("d", "idac"), ("s", "sink")):
    for section in range(NSECTIONS):
        drain = f"n{side}{section + 1}" if section < NSECTIONS - 1 else f"n{side}c"
        source = f"n{side}{section}" if section else "vss"
        note = "  $ 640 um2 a side" if side == "d" and section == 0 else ""
        emit(f"xn{side}{section} {drain} idac {source} vss sky130_fd_pr__nfet_01v8 {NSTACK}{note}")
    gate_note = "weak inversion, self-cascode" if side == "d" else "small drain, see below"
    emit(f"xn{side}c {top} idac n{side}c vss sky130_fd_pr__nfet_01v8 {NCASC}  $ {gate_note}")
emit("")

emit("* run and dump steering")
emit("* The sink current flows to vdd while the ramp is stopped, so the mirror has")
emit("* settled when ramp_run rises. The steering devices are long to hold the sink")
emit("* node below the ramp over its whole swing at ff_hot, because a moving sink")
emit("* node takes its own capacitance current out of the ramp current.")
emit("xsteer ramp run sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42")
emit("xdump vdd run_b sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42")
emit("")

emit("* precharge switch")
emit("* The switch is 0.3 um long because at 0.15 um its off leakage grew with the ramp's")
emit("* swing and slowed the ramp by 2.7% over the conversion at ff_hot. It is wide because")
emit("* c_sig is the OTA's load through it, and 1 kOhm slowed the packet's settling.")
emit("xpre ramp pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 245 Ohm at ss_cold")
emit("")

emit("* ramp capacitor, four sections of 0.98 pF")
emit("* Sized for about 0.23 V/us at sig_hold at word 16 and tt, with 1.5 pF c_sig and the")
emit("* comparator's input on sig_hold. The bottom plate is on vss, so its parasitic is not added.")
for index in range(4):
    emit(f"xcr{index} ramp vss sky130_fd_pr__cap_mim_m3_1 w={C_SIDE} l={C_SIDE}")
emit("cwire ramp vss 10f  $ wire estimate")
emit("")
emit(".ends ramp")

with open(sys.argv[1], "w") as handle:
    handle.write("\n".join(out) + "\n")

ramp current at word 16 against the reference

* supply and reference
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
vreference ref_source 0 {vdd}
ireference ref_source iref 5u
rreference iref 0 1g

* blocks
xbias iref vcm vrst ib_int ib_ramp ib_cmp vdd 0 bias
xramp ramp precharge ramp_run trim0 trim1 trim2 trim3 trim4 ib_ramp vdd 0 ramp

* next-stage loads of the other bias outputs
xint_ibias ib_int ib_int 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp_ibias0 ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp_ibias1 ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ramp node held in the middle of its swing
* The current is read where the ramp runs, so the source stands for c_ramp, not for a block.
vramp ramp 0 {vdd - 0.3}

* logic pins through 1 kOhm, ramp running at word 16
vprecharge precharge_source 0 0
vramp_run ramp_run_source 0 {vdd}
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0
rprecharge precharge_source precharge 1k
rramp_run ramp_run_source ramp_run 1k
rtrim4 trim_high trim4 1k
rtrim3 trim_low trim3 1k
rtrim2 trim_low trim2 1k
rtrim1 trim_low trim1 1k
rtrim0 trim_low trim0 1k

.control
set num_threads=1
op
let i_ramp_na = -i(vramp) * 1e9
echo "i_ramp_na = $&i_ramp_na"
.endc
.end

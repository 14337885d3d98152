comparator input offset

* supply and bias current
vdd vdd 0 {vdd}
vss vss 0 0
ibias ibias vss 2u

* inputs on the hold capacitors, rst_hold at the decision level
vinn inn_src 0 0.2
rinn inn_src inn 10k
cinn inn vss 1.5p
vinp inp_src 0 0.25
rinp inp_src inp 10k
cinp inp vss 1.5p

* comparator with a bridge input as load
xdut inp inn comp ibias vdd vss comparator
cload comp vss 10f

* sweep sig_hold down through rst_hold
.control
set num_threads=1
dc vinp 0.22 0.18 -0.00005
let half = v(vdd) / 2
meas dc trip when v(comp)=half cross=1
let offset_mv = (trip - 0.2) * 1e3
echo "offset_mv = $&offset_mv"
.endc
.end

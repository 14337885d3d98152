comparator common-mode range and delay
* supply and bias current
vdd vdd 0 {vdd}
vss vss 0 0
ibias ibias vss 2u

* inputs on the hold capacitors
vinn inn_src 0 0.2
rinn inn_src inn 10k
cinn inn vss 1.5p
vlevel inp_level 0 0.2
vramp inp_src inp_level pwl(0 0.03 20n 0.03 1.02u -0.205)
rinp inp_src inp 10k
cinp inp vss 1.5p

* comparator with a bridge input as load
xdut inp inn comp ibias vdd vss comparator
cload comp vss 10f

* sweep the common mode, one short transient per level
* cm_max_v is the top of the run of levels from 0.1 V up that all switch
* within 30 ns, and a switch before the crossing counts as a failure.
.control
set num_threads=1
save inp inn comp vdd
op
let supply = v(vdd)
set half = "$&supply"
setplot const
let levels = vector(16) * 0.05 + 0.1
let delays = vector(16) * 0
let count = 16
let highest = 0
let contiguous = 1
let index = 0
while index < count
  let cm = levels[index]
  set level = "$&cm"
  alter vinn dc = $level
  alter vlevel dc = $level
  tran 0.2n 300n
  let vhalf = $half / 2
  meas tran tcross when v(inp)=v(inn) fall=1
  let peak = vecmax(v(comp))
  let delay = 999
  if peak > vhalf
    meas tran tswitch when v(comp)=vhalf rise=1
    let delay = (tswitch - tcross) * 1e9
  end
  set value = "$&delay"
  setplot const
  let delays[index] = $value
  let passed = 0
  if delays[index] >= 0
    if delays[index] <= 30
      let passed = 1
    end
  end
  if passed > 0
    if contiguous > 0
      let highest = levels[index]
    end
  else
    let contiguous = 0
  end
  let millivolts = floor(levels[index] * 1000 + 0.5)
  echo "delay_ns_cm_$&millivolts = $value"
  let index = index + 1
end
let at_0p2 = delays[2]
echo "cm_max_v = $&highest"
echo "delay_ns_at_0p2 = $&at_0p2"
.endc
.end

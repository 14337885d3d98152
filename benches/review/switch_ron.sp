bootstrapped switch on-resistance
* Written by benches/review/make_switch_ron.py; edit the script and rerun it.

* supply and switch drive
vsupply vdd 0 {vdd}
vswitch_on on_source 0 pwl(0 0 10n 0 10.1n {vdd})
ron on_source on 1k

* level staircase on the driven side
vlevel a 0 pwl(0 0.1 40n 0.1 40.1n 0.2 60n 0.2 60.1n 0.3 80n 0.3 80.1n 0.4 100n 0.4 100.1n 0.5 120n 0.5 120.1n 0.6 140n 0.6 140.1n 0.7 160n 0.7 160.1n 0.8 180n 0.8 180.1n 0.9 200n 0.9 200.1n 0.95 220n 0.95 220.1n 1.0 240n 1.0)

* reset switch, w = 2 um
vdiff_reset a bdrive_reset 5m
vsense_reset bdrive_reset b_reset 0
xreset a b_reset on vdd 0 bootswitch w=2

* reset_fine switch, w = 0.84 um
vdiff_reset_fine a bdrive_reset_fine 5m
vsense_reset_fine bdrive_reset_fine b_reset_fine 0
xreset_fine a b_reset_fine on vdd 0 bootswitch w=0.84

* connect switch, w = 4 um
vdiff_connect a bdrive_connect 5m
vsense_connect bdrive_connect b_connect 0
xconnect a b_connect on vdd 0 bootswitch w=4

* connect_fine switch, w = 0.84 um
vdiff_connect_fine a bdrive_connect_fine 5m
vsense_connect_fine bdrive_connect_fine b_connect_fine 0
xconnect_fine a b_connect_fine on vdd 0 bootswitch w=0.84

* sample switch, w = 1 um
vdiff_sample a bdrive_sample 5m
vsense_sample bdrive_sample b_sample 0
xsample a b_sample on vdd 0 bootswitch w=1

.save i(vsense_reset) i(vsense_reset_fine) i(vsense_connect) i(vsense_connect_fine) i(vsense_sample)
.tran 20p 240n

.control
set num_threads=1
run

* reset resistance at each level, worst over 0.7 to 0.95 V
let worst_reset = 0
meas tran i_reset_0p10 find i(vsense_reset) at=39n
let ron_reset_0p10_kohm = 0.005 / abs(i_reset_0p10) / 1000
meas tran i_reset_0p20 find i(vsense_reset) at=59n
let ron_reset_0p20_kohm = 0.005 / abs(i_reset_0p20) / 1000
meas tran i_reset_0p30 find i(vsense_reset) at=79n
let ron_reset_0p30_kohm = 0.005 / abs(i_reset_0p30) / 1000
meas tran i_reset_0p40 find i(vsense_reset) at=99n
let ron_reset_0p40_kohm = 0.005 / abs(i_reset_0p40) / 1000
meas tran i_reset_0p50 find i(vsense_reset) at=119n
let ron_reset_0p50_kohm = 0.005 / abs(i_reset_0p50) / 1000
meas tran i_reset_0p60 find i(vsense_reset) at=139n
let ron_reset_0p60_kohm = 0.005 / abs(i_reset_0p60) / 1000
meas tran i_reset_0p70 find i(vsense_reset) at=159n
let ron_reset_0p70_kohm = 0.005 / abs(i_reset_0p70) / 1000
if ron_reset_0p70_kohm > worst_reset
  let worst_reset = ron_reset_0p70_kohm
end
meas tran i_reset_0p80 find i(vsense_reset) at=179n
let ron_reset_0p80_kohm = 0.005 / abs(i_reset_0p80) / 1000
if ron_reset_0p80_kohm > worst_reset
  let worst_reset = ron_reset_0p80_kohm
end
meas tran i_reset_0p90 find i(vsense_reset) at=199n
let ron_reset_0p90_kohm = 0.005 / abs(i_reset_0p90) / 1000
if ron_reset_0p90_kohm > worst_reset
  let worst_reset = ron_reset_0p90_kohm
end
meas tran i_reset_0p95 find i(vsense_reset) at=219n
let ron_reset_0p95_kohm = 0.005 / abs(i_reset_0p95) / 1000
if ron_reset_0p95_kohm > worst_reset
  let worst_reset = ron_reset_0p95_kohm
end
meas tran i_reset_1p00 find i(vsense_reset) at=239n
let ron_reset_1p00_kohm = 0.005 / abs(i_reset_1p00) / 1000

* reset_fine resistance at each level, worst over 0.7 to 0.95 V
let worst_reset_fine = 0
meas tran i_reset_fine_0p10 find i(vsense_reset_fine) at=39n
let ron_reset_fine_0p10_kohm = 0.005 / abs(i_reset_fine_0p10) / 1000
meas tran i_reset_fine_0p20 find i(vsense_reset_fine) at=59n
let ron_reset_fine_0p20_kohm = 0.005 / abs(i_reset_fine_0p20) / 1000
meas tran i_reset_fine_0p30 find i(vsense_reset_fine) at=79n
let ron_reset_fine_0p30_kohm = 0.005 / abs(i_reset_fine_0p30) / 1000
meas tran i_reset_fine_0p40 find i(vsense_reset_fine) at=99n
let ron_reset_fine_0p40_kohm = 0.005 / abs(i_reset_fine_0p40) / 1000
meas tran i_reset_fine_0p50 find i(vsense_reset_fine) at=119n
let ron_reset_fine_0p50_kohm = 0.005 / abs(i_reset_fine_0p50) / 1000
meas tran i_reset_fine_0p60 find i(vsense_reset_fine) at=139n
let ron_reset_fine_0p60_kohm = 0.005 / abs(i_reset_fine_0p60) / 1000
meas tran i_reset_fine_0p70 find i(vsense_reset_fine) at=159n
let ron_reset_fine_0p70_kohm = 0.005 / abs(i_reset_fine_0p70) / 1000
if ron_reset_fine_0p70_kohm > worst_reset_fine
  let worst_reset_fine = ron_reset_fine_0p70_kohm
end
meas tran i_reset_fine_0p80 find i(vsense_reset_fine) at=179n
let ron_reset_fine_0p80_kohm = 0.005 / abs(i_reset_fine_0p80) / 1000
if ron_reset_fine_0p80_kohm > worst_reset_fine
  let worst_reset_fine = ron_reset_fine_0p80_kohm
end
meas tran i_reset_fine_0p90 find i(vsense_reset_fine) at=199n
let ron_reset_fine_0p90_kohm = 0.005 / abs(i_reset_fine_0p90) / 1000
if ron_reset_fine_0p90_kohm > worst_reset_fine
  let worst_reset_fine = ron_reset_fine_0p90_kohm
end
meas tran i_reset_fine_0p95 find i(vsense_reset_fine) at=219n
let ron_reset_fine_0p95_kohm = 0.005 / abs(i_reset_fine_0p95) / 1000
if ron_reset_fine_0p95_kohm > worst_reset_fine
  let worst_reset_fine = ron_reset_fine_0p95_kohm
end
meas tran i_reset_fine_1p00 find i(vsense_reset_fine) at=239n
let ron_reset_fine_1p00_kohm = 0.005 / abs(i_reset_fine_1p00) / 1000

* connect resistance at each level, worst over 0.2 to 0.8 V
let worst_connect = 0
meas tran i_connect_0p10 find i(vsense_connect) at=39n
let ron_connect_0p10_kohm = 0.005 / abs(i_connect_0p10) / 1000
meas tran i_connect_0p20 find i(vsense_connect) at=59n
let ron_connect_0p20_kohm = 0.005 / abs(i_connect_0p20) / 1000
if ron_connect_0p20_kohm > worst_connect
  let worst_connect = ron_connect_0p20_kohm
end
meas tran i_connect_0p30 find i(vsense_connect) at=79n
let ron_connect_0p30_kohm = 0.005 / abs(i_connect_0p30) / 1000
if ron_connect_0p30_kohm > worst_connect
  let worst_connect = ron_connect_0p30_kohm
end
meas tran i_connect_0p40 find i(vsense_connect) at=99n
let ron_connect_0p40_kohm = 0.005 / abs(i_connect_0p40) / 1000
if ron_connect_0p40_kohm > worst_connect
  let worst_connect = ron_connect_0p40_kohm
end
meas tran i_connect_0p50 find i(vsense_connect) at=119n
let ron_connect_0p50_kohm = 0.005 / abs(i_connect_0p50) / 1000
if ron_connect_0p50_kohm > worst_connect
  let worst_connect = ron_connect_0p50_kohm
end
meas tran i_connect_0p60 find i(vsense_connect) at=139n
let ron_connect_0p60_kohm = 0.005 / abs(i_connect_0p60) / 1000
if ron_connect_0p60_kohm > worst_connect
  let worst_connect = ron_connect_0p60_kohm
end
meas tran i_connect_0p70 find i(vsense_connect) at=159n
let ron_connect_0p70_kohm = 0.005 / abs(i_connect_0p70) / 1000
if ron_connect_0p70_kohm > worst_connect
  let worst_connect = ron_connect_0p70_kohm
end
meas tran i_connect_0p80 find i(vsense_connect) at=179n
let ron_connect_0p80_kohm = 0.005 / abs(i_connect_0p80) / 1000
if ron_connect_0p80_kohm > worst_connect
  let worst_connect = ron_connect_0p80_kohm
end
meas tran i_connect_0p90 find i(vsense_connect) at=199n
let ron_connect_0p90_kohm = 0.005 / abs(i_connect_0p90) / 1000
meas tran i_connect_0p95 find i(vsense_connect) at=219n
let ron_connect_0p95_kohm = 0.005 / abs(i_connect_0p95) / 1000
meas tran i_connect_1p00 find i(vsense_connect) at=239n
let ron_connect_1p00_kohm = 0.005 / abs(i_connect_1p00) / 1000

* connect_fine resistance at each level, worst over 0.2 to 0.8 V
let worst_connect_fine = 0
meas tran i_connect_fine_0p10 find i(vsense_connect_fine) at=39n
let ron_connect_fine_0p10_kohm = 0.005 / abs(i_connect_fine_0p10) / 1000
meas tran i_connect_fine_0p20 find i(vsense_connect_fine) at=59n
let ron_connect_fine_0p20_kohm = 0.005 / abs(i_connect_fine_0p20) / 1000
if ron_connect_fine_0p20_kohm > worst_connect_fine
  let worst_connect_fine = ron_connect_fine_0p20_kohm
end
meas tran i_connect_fine_0p30 find i(vsense_connect_fine) at=79n
let ron_connect_fine_0p30_kohm = 0.005 / abs(i_connect_fine_0p30) / 1000
if ron_connect_fine_0p30_kohm > worst_connect_fine
  let worst_connect_fine = ron_connect_fine_0p30_kohm
end
meas tran i_connect_fine_0p40 find i(vsense_connect_fine) at=99n
let ron_connect_fine_0p40_kohm = 0.005 / abs(i_connect_fine_0p40) / 1000
if ron_connect_fine_0p40_kohm > worst_connect_fine
  let worst_connect_fine = ron_connect_fine_0p40_kohm
end
meas tran i_connect_fine_0p50 find i(vsense_connect_fine) at=119n
let ron_connect_fine_0p50_kohm = 0.005 / abs(i_connect_fine_0p50) / 1000
if ron_connect_fine_0p50_kohm > worst_connect_fine
  let worst_connect_fine = ron_connect_fine_0p50_kohm
end
meas tran i_connect_fine_0p60 find i(vsense_connect_fine) at=139n
let ron_connect_fine_0p60_kohm = 0.005 / abs(i_connect_fine_0p60) / 1000
if ron_connect_fine_0p60_kohm > worst_connect_fine
  let worst_connect_fine = ron_connect_fine_0p60_kohm
end
meas tran i_connect_fine_0p70 find i(vsense_connect_fine) at=159n
let ron_connect_fine_0p70_kohm = 0.005 / abs(i_connect_fine_0p70) / 1000
if ron_connect_fine_0p70_kohm > worst_connect_fine
  let worst_connect_fine = ron_connect_fine_0p70_kohm
end
meas tran i_connect_fine_0p80 find i(vsense_connect_fine) at=179n
let ron_connect_fine_0p80_kohm = 0.005 / abs(i_connect_fine_0p80) / 1000
if ron_connect_fine_0p80_kohm > worst_connect_fine
  let worst_connect_fine = ron_connect_fine_0p80_kohm
end
meas tran i_connect_fine_0p90 find i(vsense_connect_fine) at=199n
let ron_connect_fine_0p90_kohm = 0.005 / abs(i_connect_fine_0p90) / 1000
meas tran i_connect_fine_0p95 find i(vsense_connect_fine) at=219n
let ron_connect_fine_0p95_kohm = 0.005 / abs(i_connect_fine_0p95) / 1000
meas tran i_connect_fine_1p00 find i(vsense_connect_fine) at=239n
let ron_connect_fine_1p00_kohm = 0.005 / abs(i_connect_fine_1p00) / 1000

* sample resistance at each level, worst over 0.2 to 0.8 V
let worst_sample = 0
meas tran i_sample_0p10 find i(vsense_sample) at=39n
let ron_sample_0p10_kohm = 0.005 / abs(i_sample_0p10) / 1000
meas tran i_sample_0p20 find i(vsense_sample) at=59n
let ron_sample_0p20_kohm = 0.005 / abs(i_sample_0p20) / 1000
if ron_sample_0p20_kohm > worst_sample
  let worst_sample = ron_sample_0p20_kohm
end
meas tran i_sample_0p30 find i(vsense_sample) at=79n
let ron_sample_0p30_kohm = 0.005 / abs(i_sample_0p30) / 1000
if ron_sample_0p30_kohm > worst_sample
  let worst_sample = ron_sample_0p30_kohm
end
meas tran i_sample_0p40 find i(vsense_sample) at=99n
let ron_sample_0p40_kohm = 0.005 / abs(i_sample_0p40) / 1000
if ron_sample_0p40_kohm > worst_sample
  let worst_sample = ron_sample_0p40_kohm
end
meas tran i_sample_0p50 find i(vsense_sample) at=119n
let ron_sample_0p50_kohm = 0.005 / abs(i_sample_0p50) / 1000
if ron_sample_0p50_kohm > worst_sample
  let worst_sample = ron_sample_0p50_kohm
end
meas tran i_sample_0p60 find i(vsense_sample) at=139n
let ron_sample_0p60_kohm = 0.005 / abs(i_sample_0p60) / 1000
if ron_sample_0p60_kohm > worst_sample
  let worst_sample = ron_sample_0p60_kohm
end
meas tran i_sample_0p70 find i(vsense_sample) at=159n
let ron_sample_0p70_kohm = 0.005 / abs(i_sample_0p70) / 1000
if ron_sample_0p70_kohm > worst_sample
  let worst_sample = ron_sample_0p70_kohm
end
meas tran i_sample_0p80 find i(vsense_sample) at=179n
let ron_sample_0p80_kohm = 0.005 / abs(i_sample_0p80) / 1000
if ron_sample_0p80_kohm > worst_sample
  let worst_sample = ron_sample_0p80_kohm
end
meas tran i_sample_0p90 find i(vsense_sample) at=199n
let ron_sample_0p90_kohm = 0.005 / abs(i_sample_0p90) / 1000
meas tran i_sample_0p95 find i(vsense_sample) at=219n
let ron_sample_0p95_kohm = 0.005 / abs(i_sample_0p95) / 1000
meas tran i_sample_1p00 find i(vsense_sample) at=239n
let ron_sample_1p00_kohm = 0.005 / abs(i_sample_1p00) / 1000

* figures
echo "ron_reset_kohm = $&worst_reset"
echo "ron_reset_fine_kohm = $&worst_reset_fine"
echo "ron_connect_kohm = $&worst_connect"
echo "ron_connect_fine_kohm = $&worst_connect_fine"
echo "ron_sample_kohm = $&worst_sample"
echo "ron_reset_0p10_kohm = $&ron_reset_0p10_kohm"
echo "ron_reset_0p20_kohm = $&ron_reset_0p20_kohm"
echo "ron_reset_0p30_kohm = $&ron_reset_0p30_kohm"
echo "ron_reset_0p40_kohm = $&ron_reset_0p40_kohm"
echo "ron_reset_0p50_kohm = $&ron_reset_0p50_kohm"
echo "ron_reset_0p60_kohm = $&ron_reset_0p60_kohm"
echo "ron_reset_0p70_kohm = $&ron_reset_0p70_kohm"
echo "ron_reset_0p80_kohm = $&ron_reset_0p80_kohm"
echo "ron_reset_0p90_kohm = $&ron_reset_0p90_kohm"
echo "ron_reset_0p95_kohm = $&ron_reset_0p95_kohm"
echo "ron_reset_1p00_kohm = $&ron_reset_1p00_kohm"
echo "ron_reset_fine_0p10_kohm = $&ron_reset_fine_0p10_kohm"
echo "ron_reset_fine_0p20_kohm = $&ron_reset_fine_0p20_kohm"
echo "ron_reset_fine_0p30_kohm = $&ron_reset_fine_0p30_kohm"
echo "ron_reset_fine_0p40_kohm = $&ron_reset_fine_0p40_kohm"
echo "ron_reset_fine_0p50_kohm = $&ron_reset_fine_0p50_kohm"
echo "ron_reset_fine_0p60_kohm = $&ron_reset_fine_0p60_kohm"
echo "ron_reset_fine_0p70_kohm = $&ron_reset_fine_0p70_kohm"
echo "ron_reset_fine_0p80_kohm = $&ron_reset_fine_0p80_kohm"
echo "ron_reset_fine_0p90_kohm = $&ron_reset_fine_0p90_kohm"
echo "ron_reset_fine_0p95_kohm = $&ron_reset_fine_0p95_kohm"
echo "ron_reset_fine_1p00_kohm = $&ron_reset_fine_1p00_kohm"
echo "ron_connect_0p10_kohm = $&ron_connect_0p10_kohm"
echo "ron_connect_0p20_kohm = $&ron_connect_0p20_kohm"
echo "ron_connect_0p30_kohm = $&ron_connect_0p30_kohm"
echo "ron_connect_0p40_kohm = $&ron_connect_0p40_kohm"
echo "ron_connect_0p50_kohm = $&ron_connect_0p50_kohm"
echo "ron_connect_0p60_kohm = $&ron_connect_0p60_kohm"
echo "ron_connect_0p70_kohm = $&ron_connect_0p70_kohm"
echo "ron_connect_0p80_kohm = $&ron_connect_0p80_kohm"
echo "ron_connect_0p90_kohm = $&ron_connect_0p90_kohm"
echo "ron_connect_0p95_kohm = $&ron_connect_0p95_kohm"
echo "ron_connect_1p00_kohm = $&ron_connect_1p00_kohm"
echo "ron_connect_fine_0p10_kohm = $&ron_connect_fine_0p10_kohm"
echo "ron_connect_fine_0p20_kohm = $&ron_connect_fine_0p20_kohm"
echo "ron_connect_fine_0p30_kohm = $&ron_connect_fine_0p30_kohm"
echo "ron_connect_fine_0p40_kohm = $&ron_connect_fine_0p40_kohm"
echo "ron_connect_fine_0p50_kohm = $&ron_connect_fine_0p50_kohm"
echo "ron_connect_fine_0p60_kohm = $&ron_connect_fine_0p60_kohm"
echo "ron_connect_fine_0p70_kohm = $&ron_connect_fine_0p70_kohm"
echo "ron_connect_fine_0p80_kohm = $&ron_connect_fine_0p80_kohm"
echo "ron_connect_fine_0p90_kohm = $&ron_connect_fine_0p90_kohm"
echo "ron_connect_fine_0p95_kohm = $&ron_connect_fine_0p95_kohm"
echo "ron_connect_fine_1p00_kohm = $&ron_connect_fine_1p00_kohm"
echo "ron_sample_0p10_kohm = $&ron_sample_0p10_kohm"
echo "ron_sample_0p20_kohm = $&ron_sample_0p20_kohm"
echo "ron_sample_0p30_kohm = $&ron_sample_0p30_kohm"
echo "ron_sample_0p40_kohm = $&ron_sample_0p40_kohm"
echo "ron_sample_0p50_kohm = $&ron_sample_0p50_kohm"
echo "ron_sample_0p60_kohm = $&ron_sample_0p60_kohm"
echo "ron_sample_0p70_kohm = $&ron_sample_0p70_kohm"
echo "ron_sample_0p80_kohm = $&ron_sample_0p80_kohm"
echo "ron_sample_0p90_kohm = $&ron_sample_0p90_kohm"
echo "ron_sample_0p95_kohm = $&ron_sample_0p95_kohm"
echo "ron_sample_1p00_kohm = $&ron_sample_1p00_kohm"
.endc

.end

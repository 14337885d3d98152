bootstrapped switch recharge after power-up
* The switch is held on through a 100 ns supply ramp, so its bootstrap capacitor starts empty.
* One 10 ns off cycle at 150 ns, the recharge step of a frame, must charge it fully.
vsupply vdd 0 pwl(0 0 100n {vdd})
von on_source 0 pwl(0 0 100n {vdd} 150n {vdd} 150.1n 0 160n 0 160.1n {vdd})
ron on_source on 1k

* reset switch at vcm and connect switch at the reset level
vreset_level a_reset 0 pwl(0 0 100n 0.95)
vreset_diff a_reset reset_drive 5m
vreset_sense reset_drive b_reset 0
xreset a_reset b_reset on vdd 0 bootswitch w=2
vconnect_level a_connect 0 pwl(0 0 100n 0.2)
vconnect_diff a_connect connect_drive 5m
vconnect_sense connect_drive b_connect 0
xconnect a_connect b_connect on vdd 0 bootswitch w=4

.control
set num_threads=1
tran 20p 300n uic
let reset_kohm = 0.005/abs(i(vreset_sense))/1000
let connect_kohm = 0.005/abs(i(vconnect_sense))/1000
let reset_cap = v(xreset.top) - v(xreset.bot)
let connect_cap = v(xconnect.top) - v(xconnect.bot)
meas tran ron_reset_before_kohm find reset_kohm at=140n
meas tran ron_reset_after_kohm find reset_kohm at=290n
meas tran ron_connect_after_kohm find connect_kohm at=290n
meas tran boot_reset_after_v find reset_cap at=159.9n
meas tran boot_connect_after_v find connect_cap at=159.9n
.endc
.end

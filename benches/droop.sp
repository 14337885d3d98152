bootstrapped switch droop while held on
* Each switch turns on at 50 ns after a full recharge and stays on for 100 us, with both ends at the
* highest level that it passes in a frame. The gate droops as the bootstrap capacitor leaks.

* supply and switch drive through 1 kOhm
vsupply vdd 0 {vdd}
vswitch_on on_source 0 pwl(0 0 50n 0 50.1n {vdd})
ron on_source on 1k

* connect switch at the top of the output range
vconnect_level a_connect 0 0.8
vconnect_diff a_connect connect_drive 5m
vconnect_sense connect_drive b_connect 0
xconnect a_connect b_connect on vdd 0 bootswitch w=4

* fine connect switch at the same level
vfine_level a_fine 0 0.8
vfine_diff a_fine fine_drive 5m
vfine_sense fine_drive b_fine 0
xfine a_fine b_fine on vdd 0 bootswitch_bare w=0.84

* sample switch at the same level
vsample_level a_sample 0 0.8
vsample_diff a_sample sample_drive 5m
vsample_sense sample_drive b_sample 0
xsample a_sample b_sample on vdd 0 bootswitch w=1

* reset switch at vcm
vreset_level a_reset 0 0.95
vreset_diff a_reset reset_drive 5m
vreset_sense reset_drive b_reset 0
xreset a_reset b_reset on vdd 0 bootswitch w=2

.control
set num_threads=1
save v(xconnect.gate) v(xfine.gate) v(xsample.gate) v(xreset.gate) i(vconnect_sense) i(vfine_sense) i(vsample_sense) i(vreset_sense)
tran 10n 100u 0 20n

* gate overdrive above the switched level and on-resistance
let connect_vgs = v(xconnect.gate) - 0.8
let fine_vgs = v(xfine.gate) - 0.8
let sample_vgs = v(xsample.gate) - 0.8
let reset_vgs = v(xreset.gate) - 0.95
let connect_kohm = 0.005/abs(i(vconnect_sense))/1000
let fine_kohm = 0.005/abs(i(vfine_sense))/1000
let sample_kohm = 0.005/abs(i(vsample_sense))/1000
let reset_kohm = 0.005/abs(i(vreset_sense))/1000

* read each switch at 0.2, 1, 3, 10, 30 and 100 us of on-time
foreach name connect fine sample reset
  let vgs = {$name}_vgs
  let kohm = {$name}_kohm
  let vgs_start = -1e30
  let kohm_start = -1e30
  meas tran vgs_start find vgs at=0.25u
  meas tran kohm_start find kohm at=0.25u
  if (vgs_start > -1e29) & (kohm_start > -1e29)
    echo "{$name}_vgs_start_v = $&vgs_start"
    echo "{$name}_ron_start_kohm = $&kohm_start"
    foreach time 1 3 10 30 100
      let at_time = 0.05u + $time*1u - 10n
      let vgs_now = -1e30
      let kohm_now = -1e30
      meas tran vgs_now find vgs at=$&at_time
      meas tran kohm_now find kohm at=$&at_time
      if (vgs_now > -1e29) & (kohm_now > -1e29)
        let droop = 1000*(vgs_start - vgs_now)
        echo "{$name}_droop_{$time}us_mv = $&droop"
        echo "{$name}_ron_{$time}us_kohm = $&kohm_now"
      else
        echo "droop: the $name reading at $time us failed"
      end
    end
  else
    echo "droop: the $name start reading failed"
  end
end
.endc
.end

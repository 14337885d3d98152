bootstrapped switch droop while held on
* Each switch turns on at 50 ns after a full recharge and stays on for 100 us, with both ends at the
* highest level that it passes in a frame. The gate droops as the bootstrap capacitor leaks.
* The switch variants come from their own file, since no listed block brings the bare one
.include $ROOT/cells/bootswitch.spice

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
save v(a_connect) v(a_fine) v(a_sample) v(a_reset)
save v(xconnect.gate) v(xfine.gate) v(xsample.gate) v(xreset.gate)
save i(vconnect_sense) i(vfine_sense) i(vsample_sense) i(vreset_sense)
tran 10n 100.1u 0 20n

* read each switch at 0.5, 1, 3, 10, 30 and 100 us of on-time
* The gate is read above the switched level, and the current through the 5 mV step over 200 ns.
foreach name connect fine sample reset
  let vgs_start = -1e30
  foreach time 0.5 1 3 10 30 100
    let at_time = 0.05u + $time*1u - 10n
    let from_time = at_time - 200n
    let gate_now = -1e30
    let level_now = -1e30
    let current_now = 0
    meas tran gate_now find v(x{$name}.gate) at=$&at_time
    meas tran level_now find v(a_{$name}) at=$&at_time
    meas tran current_now avg i(v{$name}_sense) from=$&from_time to=$&at_time
    if (gate_now > -1e29) & (level_now > -1e29) & (abs(current_now) > 0)
      let vgs = gate_now - level_now
      let kohm = 0.005/abs(current_now)/1000
      if $time = 0.5
        let vgs_start = vgs
        echo "{$name}_ron_start_kohm = $&kohm"
      else
        if vgs_start > -1e29
          let droop = 1000*(vgs_start - vgs)
          echo "{$name}_droop_{$time}us_mv = $&droop"
          echo "{$name}_ron_{$time}us_kohm = $&kohm"
        end
      end
    else
      echo "droop: the $name reading at $time us failed"
    end
  end
end
.endc
.end

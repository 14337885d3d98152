# Review run results

Written by `make review` (mislope/review.py) from `signoff sim` runs of the channel's
configuration. Runs from 2026-12-21 on simulate the integrator as its extracted drawing, earlier
ones as its schematic; every other block is its schematic. Each bench lists the figures it
printed at each corner; a run that gave none says why.

## switch_ron

Run on 2026-12-20 20:45 UTC.

- tt: ron_reset_kohm = 0.518964, ron_reset_fine_kohm = 1.33242, ron_connect_kohm = 0.251126, ron_connect_fine_kohm = 1.30491, ron_sample_kohm = 1.05517
- ss_cold: ron_reset_kohm = 0.592953, ron_reset_fine_kohm = 1.5784, ron_connect_kohm = 0.284223, ron_connect_fine_kohm = 1.52541, ron_sample_kohm = 1.22313
- ss_hot: ron_reset_kohm = 0.822769, ron_reset_fine_kohm = 2.2019, ron_connect_kohm = 0.379896, ron_connect_fine_kohm = 2.13526, ron_sample_kohm = 1.72264
- ff_hot: ron_reset_kohm = 0.473293, ron_reset_fine_kohm = 1.18285, ron_connect_kohm = 0.234904, ron_connect_fine_kohm = 1.16628, ron_sample_kohm = 0.950038

## boot_recharge

Run on 2026-12-20 19:59 UTC; each line is what `signoff sim` printed.

- ss_cold: boot_recharge ss_cold: ron_reset_before_kohm=1.7821e+05, ron_reset_after_kohm=0.59779, ron_connect_after_kohm=0.24285, boot_reset_after_v=1.62, boot_connect_after_v=1.62
- ff_hot: boot_recharge ff_hot: ron_reset_before_kohm=84.39, ron_reset_after_kohm=0.47872, ron_connect_after_kohm=0.21889, boot_reset_after_v=1.9799, boot_connect_after_v=1.9799

## comparator_cm

Run on 2026-12-20 21:25 UTC.

- tt: cm_max_v = 0.85, delay_ns_at_0p2 = 13.5977
- ss_cold: cm_max_v = 0.6, delay_ns_at_0p2 = 15.0195
- ss_hot: cm_max_v = 0.85, delay_ns_at_0p2 = 16.6165
- ff_hot: cm_max_v = 0.85, delay_ns_at_0p2 = 12.8721

## first_frame

Run on 2026-12-20 19:59 UTC; each line is what `signoff sim` printed.

- tt: first_frame tt: held_low=0.47156, held_high=0.47155, held_low_mv=471.56, held_high_mv=471.55, difference_pct=0.0014208
- ss_cold: first_frame ss_cold: held_low=0.42033, held_high=0.42033, held_low_mv=420.32, held_high_mv=420.33, difference_pct=0.0015702

## dark_frame

Run on 2026-12-20 19:59 UTC; each line is what `signoff sim` printed.

- tt: dark_frame tt: held_one=0.00040061, held_sixteen=0.012583, held_one_mv=0.40061, charge_per_window_fc=0.40609
- ss_cold: dark_frame ss_cold: held_one=0.00095212, held_sixteen=0.014425, held_one_mv=0.95212, charge_per_window_fc=0.4491
- ss_hot: dark_frame ss_hot: held_one=0.00080655, held_sixteen=0.012853, held_one_mv=0.80655, charge_per_window_fc=0.40156
- ff_hot: dark_frame ff_hot: held_one=0.00027824, held_sixteen=0.018403, held_one_mv=0.27824, charge_per_window_fc=0.60416

## short_windows

Run on 2026-12-20 19:59 UTC; each line is what `signoff sim` printed.

- ss_hot: short_windows ss_hot: held_one=0.4156, held_sixteen=0.47853, error_pct=15.142

## loop at the crossings

Run on 2026-12-21 02:52 UTC.

- ss_cold_high_vout_0.2: phase_margin_deg = 83.8029
- ss_cold_high_vout_0.7: phase_margin_deg = 84.17
- ff_hot_low_vout_0.2: phase_margin_deg = 83.4147
- ff_hot_low_vout_0.7: phase_margin_deg = 83.2354
- ss_fast_rc_vout_0.2: phase_margin_deg = 84.217
- ss_fast_rc_vout_0.7: phase_margin_deg = 84.2733
- ff_slow_rc_vout_0.2: phase_margin_deg = 83.1753
- ff_slow_rc_vout_0.7: phase_margin_deg = 83.4355

## reset_loop at the crossings

Run on 2026-12-21 02:52 UTC.

- ss_cold_high: phase_margin_deg = 68.5448
- ff_hot_low: phase_margin_deg = 65.8702
- ss_fast_rc: phase_margin_deg = 66.0817
- ff_slow_rc: phase_margin_deg = 68.3117

## settle at the crossings

Run on 2026-12-21 02:52 UTC.

- ss_cold_high: error_120ns_mv = 0.1619
- ff_hot_low: error_120ns_mv = 0.1477
- ss_fast_rc: error_120ns_mv = 0.3153
- ff_slow_rc: error_120ns_mv = 0.256

## switch_ron at the crossings

Run on 2026-12-21 02:52 UTC.

- ss_cold_high: ron_reset_kohm = 0.409739, ron_connect_kohm = 0.201102, ron_sample_kohm = 0.848846
- ff_hot_low: ron_reset_kohm = 0.607583, ron_connect_kohm = 0.297229, ron_sample_kohm = 1.22498
- ss_fast_rc: ron_reset_kohm = 0.836028, ron_connect_kohm = 0.389238, ron_sample_kohm = 1.75042
- ff_slow_rc: ron_reset_kohm = 0.318084, ron_connect_kohm = 0.153365, ron_sample_kohm = 0.635591

## comparator_cm at the crossings

Run on 2026-12-21 02:52 UTC.

- ss_cold_high: cm_max_v = 0.85, delay_ns_at_0p2 = 9.8186
- ff_hot_low: cm_max_v = 0, delay_ns_at_0p2 = 7.2101
- ss_fast_rc: cm_max_v = 0, delay_ns_at_0p2 = 10.2945
- ff_slow_rc: cm_max_v = 0.85, delay_ns_at_0p2 = 7.2544

## startup at the crossings

Run on 2026-12-21 02:52 UTC.

- ss_cold_high: time_us = 38.93
- ff_hot_low: time_us = 39
- ss_fast_rc: time_us = 38.96
- ff_slow_rc: time_us = 38.97

## convert at the crossings

Run on 2026-12-21 02:52 UTC.

- ss_cold_high: code = 193, code_error_pct = 3.5
- ff_hot_low: code = 200, code_error_pct = 0
- ss_fast_rc: code = 200, code_error_pct = 0
- ff_slow_rc: code = 191, code_error_pct = 4.5

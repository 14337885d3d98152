# Review run results

Written by `make review` (mislope/review.py) from `signoff sim` runs of the channel's
configuration. Runs from 2026-12-21 on simulate the integrator as its extracted drawing, earlier
ones as its schematic; every other block is its schematic. Each bench lists the figures it
printed at each corner; a run that gave none says why.

## switch_ron

Run on 2026-12-22 19:28 UTC.

- tt: ron_reset_kohm = 0.501686, ron_reset_fine_kohm = 1.28666, ron_connect_kohm = 0.244202, ron_connect_fine_kohm = 1.26583, ron_sample_kohm = 1.023
- ss_cold: ron_reset_kohm = 0.565277, ron_reset_fine_kohm = 1.50158, ron_connect_kohm = 0.273119, ron_connect_fine_kohm = 1.4614, ron_sample_kohm = 1.17121
- ss_hot: ron_reset_kohm = 0.789863, ron_reset_fine_kohm = 2.10972, ron_connect_kohm = 0.367152, ron_connect_fine_kohm = 2.05827, ron_sample_kohm = 1.65955
- ff_hot: ron_reset_kohm = 0.461647, ron_reset_fine_kohm = 1.15291, ron_connect_kohm = 0.230551, ron_connect_fine_kohm = 1.14046, ron_sample_kohm = 0.928445

## boot_recharge

Run on 2026-12-22 19:28 UTC.

- ss_cold: ron_reset_before_kohm = 194492, ron_reset_after_kohm = 0.569922, ron_connect_after_kohm = 0.238595, boot_reset_after_v = 1.62, boot_connect_after_v = 1.62
- ff_hot: ron_reset_before_kohm = 45.968, ron_reset_after_kohm = 0.466486, ron_connect_after_kohm = 0.217142, boot_reset_after_v = 1.97986, boot_connect_after_v = 1.97986

## comparator_cm

Run on 2026-12-22 19:28 UTC.

- tt: cm_max_v = 0.85, delay_ns_at_0p2 = 8.9208
- ss_cold: cm_max_v = 0.7, delay_ns_at_0p2 = 10.3322
- ss_hot: cm_max_v = 0, delay_ns_at_0p2 = 10.2945
- ff_hot: cm_max_v = 0.85, delay_ns_at_0p2 = 8.2095

## first_frame

Run on 2026-12-22 19:28 UTC.

- tt: held_low_mv = 453.829, held_high_mv = 453.832, difference_pct = 0.000484764
- ss_cold: held_low_mv = 406.506, held_high_mv = 406.511, difference_pct = 0.00127919

## dark_frame

Run on 2026-12-22 19:28 UTC.

- tt: held_one_mv = 6.1266, charge_per_window_fc = 0.14913
- ss_cold: held_one_mv = 6.0665, charge_per_window_fc = 0.28433
- ss_hot: held_one_mv = 4.7309, charge_per_window_fc = 0.39226
- ff_hot: held_one_mv = 8.2773, charge_per_window_fc = 0.28532

## short_windows

Run on 2026-12-22 19:28 UTC.

- ss_hot: error_pct = 1.76302

## loop at the crossings

Run on 2026-12-22 19:28 UTC.

- ss_cold_high_vout_0.2: phase_margin_deg = 83.1068
- ss_cold_high_vout_0.7: phase_margin_deg = 83.4953
- ff_hot_low_vout_0.2: phase_margin_deg = 82.8358
- ff_hot_low_vout_0.7: phase_margin_deg = 82.625
- ss_fast_rc_vout_0.2: phase_margin_deg = 83.6494
- ss_fast_rc_vout_0.7: phase_margin_deg = 83.6947
- ff_slow_rc_vout_0.2: phase_margin_deg = 82.4815
- ff_slow_rc_vout_0.7: phase_margin_deg = 82.7615

## reset_loop at the crossings

Run on 2026-12-22 19:28 UTC.

- ss_cold_high: phase_margin_deg = 67.2598
- ff_hot_low: phase_margin_deg = 64.3759
- ss_fast_rc: phase_margin_deg = 64.5797
- ff_slow_rc: phase_margin_deg = 67.0383

## settle at the crossings

Run on 2026-12-22 19:28 UTC.

- ss_cold_high: error_120ns_mv = 0.2153
- ff_hot_low: error_120ns_mv = 0.2457
- ss_fast_rc: error_120ns_mv = 0.1287
- ff_slow_rc: error_120ns_mv = 0.2685

## switch_ron at the crossings

Run on 2026-12-22 19:28 UTC.

- ss_cold_high: ron_reset_kohm = 0.409739, ron_connect_kohm = 0.201102, ron_sample_kohm = 0.848846
- ff_hot_low: ron_reset_kohm = 0.607583, ron_connect_kohm = 0.297229, ron_sample_kohm = 1.22498
- ss_fast_rc: ron_reset_kohm = 0.836028, ron_connect_kohm = 0.389238, ron_sample_kohm = 1.75042
- ff_slow_rc: ron_reset_kohm = 0.318084, ron_connect_kohm = 0.153365, ron_sample_kohm = 0.635591

## comparator_cm at the crossings

Run on 2026-12-22 19:28 UTC.

- ss_cold_high: cm_max_v = 0.85, delay_ns_at_0p2 = 9.8186
- ff_hot_low: cm_max_v = 0, delay_ns_at_0p2 = 7.2101
- ss_fast_rc: cm_max_v = 0, delay_ns_at_0p2 = 10.2945
- ff_slow_rc: cm_max_v = 0.85, delay_ns_at_0p2 = 7.2544

## startup at the crossings

Run on 2026-12-22 19:28 UTC.

- ss_cold_high: time_us = 14.65
- ff_hot_low: time_us = 11.19
- ss_fast_rc: time_us = 13.35
- ff_slow_rc: time_us = 12.26

## convert at the crossings

Run on 2026-12-22 19:28 UTC.

- ss_cold_high: code = 203, code_error_pct = 1.5
- ff_hot_low: code = 199, code_error_pct = 0.5
- ss_fast_rc: code = 211, code_error_pct = 5.5
- ff_slow_rc: code = 192, code_error_pct = 4

# Crossings

Each block's shortest bench, once, at the crossings that the specification's ranges allow beyond the three signed-off corners (sweeps/crossings.toml): slow and cold at VRECT 4.5 V (x_ss_cold_4v5), fast and hot at VRECT 3.0 V (x_ff_hot_3v0), slow transistors with resistors and capacitors low (x_ss_rc_low, -40 C, 3.0 V), fast transistors with them high (x_ff_rc_high, 85 C, 4.5 V); the chain at the first two. Written by tools/crossings.py from make crossings of 58d177e (its tree changed only in docs/design-notes.md), 2026-12-24 03:56-04:05 UTC (blocks 03:56-04:01, chain 04:01-04:05); the table written again from the same run folders after tools/crossings.py read the chain's command-bench folders (its first table had no chain row). Misses are kept; what a miss led to is in docs/design-notes.md and signoff/pending.

| row | bench | crossing | figure | unit | limit | state |
|---|---|---|---|---|---|---|
| `trim_step` | trim | x_ff_hot_3v0 | 0.25 | of the dip | <= 0.333 | met on the schematic |
| `trim_step` | trim | x_ff_rc_high | 0.3125 | of the dip | <= 0.333 | met on the schematic |
| `trim_step` | trim | x_ss_cold_4v5 | 0.29688 | of the dip | <= 0.333 | met on the schematic |
| `trim_step` | trim | x_ss_rc_low | 0.25 | of the dip | <= 0.333 | met on the schematic |
| `untrimmed_index` | trim | x_ff_hot_3v0 | 0.625 | % | no limit | met (stretch) on the schematic |
| `untrimmed_index` | trim | x_ff_rc_high | 1.25 | % | no limit | met (stretch) on the schematic |
| `untrimmed_index` | trim | x_ss_cold_4v5 | 2.3438 | % | no limit | met (stretch) on the schematic |
| `untrimmed_index` | trim | x_ss_rc_low | 1.875 | % | no limit | met (stretch) on the schematic |
| `vreg_low` | ldo_dc | x_ff_hot_3v0 | 1.7624 | V | >= 1.6 | met on the schematic |
| `vreg_low` | ldo_dc | x_ff_rc_high | 1.6701 | V | >= 1.6 | met on the schematic |
| `vreg_low` | ldo_dc | x_ss_cold_4v5 | 1.7678 | V | >= 1.6 | met on the schematic |
| `vreg_low` | ldo_dc | x_ss_rc_low | 1.8179 | V | >= 1.6 | met on the schematic |
| `vreg_high` | ldo_dc | x_ff_hot_3v0 | 1.8068 | V | <= 1.95 | met on the schematic |
| `vreg_high` | ldo_dc | x_ff_rc_high | 1.7097 | V | <= 1.95 | met on the schematic |
| `vreg_high` | ldo_dc | x_ss_cold_4v5 | 1.7981 | V | <= 1.95 | met on the schematic |
| `vreg_high` | ldo_dc | x_ss_rc_low | 1.8496 | V | <= 1.95 | met on the schematic |
| `ldo_pm_0ma` | ldo_loop | x_ff_hot_3v0 | 80.519 | deg | >= 45 | met on the schematic |
| `ldo_pm_0ma` | ldo_loop | x_ff_rc_high | 80.759 | deg | >= 45 | met on the schematic |
| `ldo_pm_0ma` | ldo_loop | x_ss_cold_4v5 | 83.496 | deg | >= 45 | met on the schematic |
| `ldo_pm_0ma` | ldo_loop | x_ss_rc_low | 83.009 | deg | >= 45 | met on the schematic |
| `ldo_pm_1ma` | ldo_loop | x_ff_hot_3v0 | 77.723 | deg | >= 45 | met on the schematic |
| `ldo_pm_1ma` | ldo_loop | x_ff_rc_high | 69.469 | deg | >= 45 | met on the schematic |
| `ldo_pm_1ma` | ldo_loop | x_ss_cold_4v5 | 70.916 | deg | >= 45 | met on the schematic |
| `ldo_pm_1ma` | ldo_loop | x_ss_rc_low | 82.999 | deg | >= 45 | met on the schematic |
| `startup` | startup | x_ff_hot_3v0 | 19.179 | us | <= 100 | met on the schematic |
| `startup` | startup | x_ff_rc_high | 25.693 | us | <= 100 | met on the schematic |
| `startup` | startup | x_ss_cold_4v5 | 24.649 | us | <= 100 | met on the schematic |
| `startup` | startup | x_ss_rc_low | 73.412 | us | <= 100 | met on the schematic |
| `trim_found_code` | trim | x_ff_hot_3v0 | 9 |  | 2 to 13 | met on the schematic |
| `trim_found_code` | trim | x_ff_rc_high | 9 |  | 2 to 13 | met on the schematic |
| `trim_found_code` | trim | x_ss_cold_4v5 | 9 |  | 2 to 13 | met on the schematic |
| `trim_found_code` | trim | x_ss_rc_low | 9 |  | 2 to 13 | met on the schematic |
| `load_step_low` | ldo_step | x_ff_hot_3v0 | 1.6386 | V | >= 1.6 | met on the schematic |
| `load_step_low` | ldo_step | x_ff_rc_high | 1.579 | V | >= 1.6 | missed on the schematic |
| `load_step_low` | ldo_step | x_ss_cold_4v5 | 1.7042 | V | >= 1.6 | met on the schematic |
| `load_step_low` | ldo_step | x_ss_rc_low | 1.7222 | V | >= 1.6 | met on the schematic |
| `load_step_high` | ldo_step | x_ff_hot_3v0 | 1.8884 | V | <= 1.95 | met on the schematic |
| `load_step_high` | ldo_step | x_ff_rc_high | 1.8091 | V | <= 1.95 | met on the schematic |
| `load_step_high` | ldo_step | x_ss_cold_4v5 | 1.8686 | V | <= 1.95 | met on the schematic |
| `load_step_high` | ldo_step | x_ss_rc_low | 1.911 | V | <= 1.95 | met on the schematic |
| `load_step_pgood` | ldo_step | x_ff_hot_3v0 | 1.6386 | V | >= 1.4 | met on the schematic |
| `load_step_pgood` | ldo_step | x_ff_rc_high | 1.579 | V | >= 1.4 | met on the schematic |
| `load_step_pgood` | ldo_step | x_ss_cold_4v5 | 1.7042 | V | >= 1.4 | met on the schematic |
| `load_step_pgood` | ldo_step | x_ss_rc_low | 1.7222 | V | >= 1.4 | met on the schematic |
| `nwell_forward` | rect | x_ff_hot_3v0 | 0.16602 | V | <= 0.4 | met on the schematic |
| `nwell_forward` | rect | x_ff_rc_high | 0.2054 | V | <= 0.4 | met on the schematic |
| `nwell_forward` | rect | x_ss_cold_4v5 | 0.17219 | V | <= 0.4 | met on the schematic |
| `nwell_forward` | rect | x_ss_rc_low | 0.19198 | V | <= 0.4 | met on the schematic |
| `pgood_vreg` | startup | x_ff_hot_3v0 | 1.5265 | V | >= 1.5 | met on the schematic |
| `pgood_vreg` | startup | x_ff_rc_high | 1.4566 | V | >= 1.5 | missed on the schematic |
| `pgood_vreg` | startup | x_ss_cold_4v5 | 1.5456 | V | >= 1.5 | met on the schematic |
| `pgood_vreg` | startup | x_ss_rc_low | 1.5908 | V | >= 1.5 | met on the schematic |
| `limit_release` | limit_step | x_ff_hot_3v0 | 0.16723 | us | <= 10 | met on the schematic |
| `limit_release` | limit_step | x_ff_rc_high | 0.51781 | us | <= 10 | met on the schematic |
| `limit_release` | limit_step | x_ss_cold_4v5 | 0.778 | us | <= 10 | met on the schematic |
| `limit_release` | limit_step | x_ss_rc_low | 0.40909 | us | <= 10 | met on the schematic |
| `limit_dip` | limit_step | x_ff_hot_3v0 | 11.321 | % | >= 5 | met on the schematic |
| `limit_dip` | limit_step | x_ff_rc_high | 11.555 | % | >= 5 | met on the schematic |
| `limit_dip` | limit_step | x_ss_cold_4v5 | 13.689 | % | >= 5 | met on the schematic |
| `limit_dip` | limit_step | x_ss_rc_low | 13.332 | % | >= 5 | met on the schematic |
| `ref_off_peak` | limit_step | x_ff_hot_3v0 | 4.8533 | V | <= 5.5 | met on the schematic |
| `ref_off_peak` | limit_step | x_ff_rc_high | 4.7723 | V | <= 5.5 | met on the schematic |
| `ref_off_peak` | limit_step | x_ss_cold_4v5 | 5.0686 | V | <= 5.5 | met on the schematic |
| `ref_off_peak` | limit_step | x_ss_rc_low | 5.1347 | V | <= 5.5 | met on the schematic |
| `bit_errors` | chain | x_ff_hot_3v0 | 0 | bits | <= 0 | met on the schematic |
| `bit_errors` | chain | x_ss_cold_4v5 | 0 | bits | <= 0 | met on the schematic |
| `bit_errors_5pct` | chain | x_ff_hot_3v0 | 6 | bits | <= 0 | missed (stretch) on the schematic |
| `bit_errors_5pct` | chain | x_ss_cold_4v5 | 7 | bits | <= 0 | missed (stretch) on the schematic |
| `search_time` | chain | x_ff_hot_3v0 | 35.68 | us | <= 60 | met on the schematic |
| `search_time` | chain | x_ss_cold_4v5 | 36.516 | us | <= 60 | met on the schematic |
| `ripple` | chain | x_ff_hot_3v0 | 57.69 | mV | <= 50 | missed on the schematic |
| `ripple` | chain | x_ss_cold_4v5 | 13.54 | mV | <= 50 | met on the schematic |
| `drive_vrect` | chain | x_ff_hot_3v0 | 0.22393 | % | <= 2 | met on the schematic |
| `drive_vrect` | chain | x_ss_cold_4v5 | 0.18329 | % | <= 2 | met on the schematic |
| `found_code` | chain | x_ff_hot_3v0 | 9 |  | 1 to 14 | met on the schematic |
| `found_code` | chain | x_ss_cold_4v5 | 9 |  | 1 to 14 | met on the schematic |
| `pgood_held` | chain | x_ff_hot_3v0 | 1.6356 | V | >= 1.4 | met on the schematic |
| `pgood_held` | chain | x_ss_cold_4v5 | 1.7768 | V | >= 1.4 | met on the schematic |
| `decode_0ma` | chain | x_ff_hot_3v0 iload=0 | 2 | bits | <= 0 | missed on the schematic |
| `decode_0ma` | chain | x_ss_cold_4v5 iload=0 | 1 | bits | <= 0 | missed on the schematic |
| `decode_runs` | chain | x_ff_hot_3v0 | 7 | bits | <= 0 | missed on the schematic |
| `decode_runs` | chain | x_ss_cold_4v5 | 1 | bits | <= 0 | missed on the schematic |
| `limiter_part2` | chain | x_ff_hot_3v0 | 0.020647 | uA | <= 1 | met on the schematic |
| `limiter_part2` | chain | x_ss_cold_4v5 | 0.00025247 | uA | <= 1 | met on the schematic |

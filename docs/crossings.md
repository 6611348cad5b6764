# Crossings

Each block's shortest bench, once, at the crossings that the specification's ranges allow beyond the three signed-off corners (sweeps/crossings.toml): slow and cold at VRECT 4.5 V (x_ss_cold_4v5), fast and hot at VRECT 3.0 V (x_ff_hot_3v0), slow transistors with resistors and capacitors low (x_ss_rc_low, -40 C, 3.0 V), fast transistors with them high (x_ff_rc_high, 85 C, 4.5 V); the chain at the first two. Written by tools/crossings.py from make crossings of 945f2c4, 2026-12-23 04:05-05:10 UTC (blocks 04:05-04:30, chain 04:30-05:10; the chain at iload = 0 stopped by hand, no figure; the trim bench hit its 8 minutes there on the loaded machine, no figure), and the trim bench again at its four crossings: signoff sim of 0db193e (the same circuits; its trim deck with KLU), 2026-12-23 09:08-09:33 UTC. Misses are kept; what a miss led to is in docs/design-notes.md and signoff/pending.

| row | bench | crossing | figure | unit | limit | state |
|---|---|---|---|---|---|---|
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
| `startup` | startup | x_ff_rc_high | 25.71 | us | <= 100 | met on the schematic |
| `startup` | startup | x_ss_cold_4v5 | 24.651 | us | <= 100 | met on the schematic |
| `startup` | startup | x_ss_rc_low | 73.412 | us | <= 100 | met on the schematic |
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
| `nwell_forward` | rect | x_ff_hot_3v0 | 0.2445 | V | <= 0.4 | met on the schematic |
| `nwell_forward` | rect | x_ff_rc_high | 0.25826 | V | <= 0.4 | met on the schematic |
| `nwell_forward` | rect | x_ss_cold_4v5 | 0.38186 | V | <= 0.4 | met on the schematic |
| `nwell_forward` | rect | x_ss_rc_low | 0.37879 | V | <= 0.4 | met on the schematic |
| `pgood_vreg` | startup | x_ff_hot_3v0 | 1.5265 | V | >= 1.5 | met on the schematic |
| `pgood_vreg` | startup | x_ff_rc_high | 1.4566 | V | >= 1.5 | missed on the schematic |
| `pgood_vreg` | startup | x_ss_cold_4v5 | 1.5456 | V | >= 1.5 | met on the schematic |
| `pgood_vreg` | startup | x_ss_rc_low | 1.5907 | V | >= 1.5 | met on the schematic |
| `limit_release` | limit_step | x_ff_hot_3v0 | 0.62918 | us | <= 10 | met on the schematic |
| `limit_release` | limit_step | x_ff_rc_high | 0.8484 | us | <= 10 | met on the schematic |
| `limit_release` | limit_step | x_ss_cold_4v5 | 0.9234 | us | <= 10 | met on the schematic |
| `limit_release` | limit_step | x_ss_rc_low | 0.62917 | us | <= 10 | met on the schematic |
| `limit_dip` | limit_step | x_ff_hot_3v0 | 10.585 | % | >= 5 | met on the schematic |
| `limit_dip` | limit_step | x_ff_rc_high | 10.292 | % | >= 5 | met on the schematic |
| `limit_dip` | limit_step | x_ss_cold_4v5 | 10.73 | % | >= 5 | met on the schematic |
| `limit_dip` | limit_step | x_ss_rc_low | 11.255 | % | >= 5 | met on the schematic |
| `bit_errors` | chain | x_ff_hot_3v0 | 0 | bits | <= 0 | met on the schematic |
| `bit_errors` | chain | x_ff_hot_3v0_iload_0 | - | bits | <= 0 | no figure (the run gave none: see its run.log) |
| `bit_errors` | chain | x_ss_cold_4v5 | 2 | bits | <= 0 | missed on the schematic |
| `bit_errors` | chain | x_ss_cold_4v5_iload_0 | - | bits | <= 0 | no figure (the run gave none: see its run.log) |
| `bit_errors_5pct` | chain | x_ff_hot_3v0 | - | bits | <= 0 | no figure (the run gave none: see its run.log) |
| `bit_errors_5pct` | chain | x_ff_hot_3v0_iload_0 | - | bits | <= 0 | no figure (the run gave none: see its run.log) |
| `bit_errors_5pct` | chain | x_ss_cold_4v5 | - | bits | <= 0 | no figure (the run gave none: see its run.log) |
| `bit_errors_5pct` | chain | x_ss_cold_4v5_iload_0 | - | bits | <= 0 | no figure (the run gave none: see its run.log) |
| `search_time` | chain | x_ff_hot_3v0 | 35.789 | us | <= 60 | met on the schematic |
| `search_time` | chain | x_ff_hot_3v0_iload_0 | - | us | <= 60 | no figure (the run gave none: see its run.log) |
| `search_time` | chain | x_ss_cold_4v5 | 35.659 | us | <= 60 | met on the schematic |
| `search_time` | chain | x_ss_cold_4v5_iload_0 | - | us | <= 60 | no figure (the run gave none: see its run.log) |
| `ripple` | chain | x_ff_hot_3v0 | 20.24 | mV | <= 50 | met on the schematic |
| `ripple` | chain | x_ff_hot_3v0_iload_0 | - | mV | <= 50 | no figure (the run gave none: see its run.log) |
| `ripple` | chain | x_ss_cold_4v5 | 11.07 | mV | <= 50 | met on the schematic |
| `ripple` | chain | x_ss_cold_4v5_iload_0 | - | mV | <= 50 | no figure (the run gave none: see its run.log) |
| `drive_vrect` | chain | x_ff_hot_3v0 | 0.80567 | % | <= 2 | met on the schematic |
| `drive_vrect` | chain | x_ff_hot_3v0_iload_0 | - | % | <= 2 | no figure (the run gave none: see its run.log) |
| `drive_vrect` | chain | x_ss_cold_4v5 | 0.9896 | % | <= 2 | met on the schematic |
| `drive_vrect` | chain | x_ss_cold_4v5_iload_0 | - | % | <= 2 | no figure (the run gave none: see its run.log) |
| `found_code` | chain | x_ff_hot_3v0 | 10 |  | 1 to 14 | met on the schematic |
| `found_code` | chain | x_ff_hot_3v0_iload_0 | - |  | 1 to 14 | no figure (the run gave none: see its run.log) |
| `found_code` | chain | x_ss_cold_4v5 | 9 |  | 1 to 14 | met on the schematic |
| `found_code` | chain | x_ss_cold_4v5_iload_0 | - |  | 1 to 14 | no figure (the run gave none: see its run.log) |
| `pgood_held` | chain | x_ff_hot_3v0 | 1.7165 | V | >= 1.4 | met on the schematic |
| `pgood_held` | chain | x_ff_hot_3v0_iload_0 | - | V | >= 1.4 | no figure (the run gave none: see its run.log) |
| `pgood_held` | chain | x_ss_cold_4v5 | 1.7803 | V | >= 1.4 | met on the schematic |
| `pgood_held` | chain | x_ss_cold_4v5_iload_0 | - | V | >= 1.4 | no figure (the run gave none: see its run.log) |
| `decode_0ma` | chain | x_ff_hot_3v0 iload=0 | - | bits | <= 0 | no figure (the run gave none: see its run.log) |
| `decode_0ma` | chain | x_ff_hot_3v0_iload_0 iload=0 | - | bits | <= 0 | no figure (the run gave none: see its run.log) |
| `decode_0ma` | chain | x_ss_cold_4v5 iload=0 | - | bits | <= 0 | no figure (the run gave none: see its run.log) |
| `decode_0ma` | chain | x_ss_cold_4v5_iload_0 iload=0 | - | bits | <= 0 | no figure (the run gave none: see its run.log) |
| `decode_runs` | chain | x_ff_hot_3v0 | 3 | bits | <= 0 | missed on the schematic |
| `decode_runs` | chain | x_ff_hot_3v0_iload_0 | - | bits | <= 0 | no figure (the run gave none: see its run.log) |
| `decode_runs` | chain | x_ss_cold_4v5 | 1 | bits | <= 0 | missed on the schematic |
| `decode_runs` | chain | x_ss_cold_4v5_iload_0 | - | bits | <= 0 | no figure (the run gave none: see its run.log) |
| `trim_step` | trim | x_ss_cold_4v5 | 0.29688 | of the dip | <= 0.333 | met on the schematic |
| `untrimmed_index` | trim | x_ss_cold_4v5 | 0.9375 | % | no limit | met (stretch) on the schematic |
| `trim_found_code` | trim | x_ss_cold_4v5 | 9 |  | 2 to 13 | met on the schematic |
| `trim_step` | trim | x_ff_hot_3v0 | 0.25 | of the dip | <= 0.333 | met on the schematic |
| `trim_step` | trim | x_ff_rc_high | 0.28907 | of the dip | <= 0.333 | met on the schematic |
| `trim_step` | trim | x_ss_rc_low | 0.25 | of the dip | <= 0.333 | met on the schematic |
| `untrimmed_index` | trim | x_ff_hot_3v0 | 100 | % | no limit | met (stretch) on the schematic |
| `untrimmed_index` | trim | x_ff_rc_high | 100 | % | no limit | met (stretch) on the schematic |
| `untrimmed_index` | trim | x_ss_rc_low | 100 | % | no limit | met (stretch) on the schematic |
| `trim_found_code` | trim | x_ff_hot_3v0 | 10 |  | 2 to 13 | met on the schematic |
| `trim_found_code` | trim | x_ff_rc_high | 10 |  | 2 to 13 | met on the schematic |
| `trim_found_code` | trim | x_ss_rc_low | 10 |  | 2 to 13 | met on the schematic |

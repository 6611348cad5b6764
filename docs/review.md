# Design review table

Each finding of the plan's design review (DR1 to DR9) and of its second review (R2-1 to R2-5, cases found
by reading the plan and the specification), the test or bench figure that covers it, and its state at the
last run. Figures of the first two sections are from the schematic (no block was drawn then), and three figures are tt / ss_cold / ff_hot. The
last run is the CI run of commit 6f286b8 (2026-12-23 00:05) unless a by-hand run is named. Open items stand
in `signoff/pending`.

## First review (DR1 to DR9)

| finding | covered by | state at the last run |
|---|---|---|
| DR1 coil was a 17 kohm source | coil 0.3 uH, Q = 10 (benches/coil.inc); chain prints vrect_min_v, vreg_min_v and pgood_min_v through the 0000 run; row `pgood_held` | met: VRECT trough 3.12 / 2.21 / 3.61 V, VREG min 1.753 / 1.754 / 1.784 V, PGOOD min 1.751 V or more (tt / ss_cold / ff_hot) |
| DR2 drive search loaded with 1 mA alone | chain step 1 measures the IP's own current at VRECT = vdd (33.7 uA at tt) and loads the drive search with 1 mA plus it; row `drive_vrect` (vrect_err_pct <= 2 %); measure tests for no 1.6 V crossing / no READY | met: 0.75 / 0.75 / 1.40 % |
| DR3 search trimmed against the power-up peak | demod_core holds Cf while PGOOD is low; the search waits 24 clocks (8 or more acquisition time constants: tau 1.9 / 2.9 / 1.6 us, trim bench); chain prints vave_drift_mv, VAVE at the pattern's start less VAVE at READY (the trip is not a node: with the drop cancelled, VAVE - trip = M - L, so VAVE's drift is what moves) | VAVE moved -0.36 / -0.08 / +0.28 mV; the variants with the pattern 150 us after READY and with 1 us / 100 us field ramps are not built (pending `dr3_variants`) |
| DR4 peak-diode drop outside the trim range | PMOS peak diode and PMOS inverter input, wells on their sources, so VAVE - trip = M - L (demod_core); the search saturates (rtl/sar.sv); rows `found_code` (chain, 1..14) and `trim_found_code` (trim, 2..13) | met: chain code 10 at every corner; trim code 10 / 9 / 10. Icarus runs of rtl/sar.sv with the boundary at every code end at boundary + 1, saturating at 15 (by hand; the logic's self-checking bench is stage 3, pending) |
| DR5 ripple follower dropped out at every low bit | ripple block: filter tau 44 us, VDH 2.07 V at ss_cold; chain prints follower_vds_min_v and vdh_pp_v; row `ripple` | ripple met: 12.2 / 13.5 / 14.2 mV. Follower Vds min 0.32 / 0.17 / 0.32 V (its Vdsat is not printed); VDH 88 / 116 / 122 mV p-p, over the plan's 20 mV budget, kept off VREG by the LDO's 0.30 V of headroom |
| DR6 rectifier dropped 1.6 to 2.2 V | one diode-connected g5v0d10v5 per branch (rect); rect bench prints drop_v; row `vrect_peak` | drop 1.29 / 1.37 / 1.21 V at 1 mA (over the 1.2 V budget at tt and ss_cold); vrect_peak met: 5.33 / 5.43 / 5.35 V |
| DR7 limiter blind at field-on, stress unbounded | limiter part 1 with its own threshold from VRECT (1 uA from a resistor to VRECT); limit bench field-on in 1 us and a 1.5x step; rows `limiter`, `vrect_peak` | met: settled 4.72 / 4.85 / 4.61 V, peak 5.33 / 5.43 / 5.35 V; the run with the main reference held off is not built (pending `dr7_ref_off`); part-2 current at the ff_hot clamp 2.1 uA (limit bench, by hand; the ff_hot chain figure is not printed) |
| DR8 inverter could not switch cold, loaded its taps hot | 5 V devices, the inverter starved at 50 nA from IB; trim prints inv_delay_ns and hl_move_share | delay 173 / 210 / 146 ns (over the 200 ns budget at ss_cold); L moves 0.014 / 0.006 / 0.005 of the dip (budget 0.10) |
| DR9 CI time past its aim | carrier benches run the logic event-driven behind kit port cells; CI prints each bench's wall time | first cut: CI 871 s on 8 cores; longest bench run 680 s (chain). With the drawn core, the new patterns and the mismatch runs: the CI run of 0638e6b, make test 1,773 s of wall time and 10,447 s of CPU (user), under the 10,800 s of a two-core machine by 3%, with the chain and chain_strong as ngspice runs of one circuit each and bypass in trim and limit (docs/design-notes.md, "CI time, attempt 4"); longest bench run 622 s (chain_strong) |

## Second review (R2-1 to R2-5)

| case | what was held for the plan | covered by | state |
|---|---|---|---|
| R2-1 light load: VRECT cannot fall fast enough | at 0 mA only the core's current discharges the 150 pF of storage, so a dip is slew-limited | demod_core has its own envelope detector on RF1 with a bleed; row `decode_0ma` (the chain with no load on VREG) | still open: 1 / 2 / 2 bits at tt / ss_cold / ff_hot (the single 0 after 11 comes late and short); pending |
| R2-2 parasitic bipolars of the rectifier | the top PMOS's well must follow the higher of RF1 and VRECT; the bottom NMOS injects into the substrate | rect: switched n-well; the rect bench adds the kit's pnp_05v5 as the vertical PNPs; row `nwell_forward` | closed: the doubler's four NMOS sit in isolated p-wells switched to the lower of their terminals (rect_bottom_well); row nwell_forward reads their forward bias, 0.18 / 0.16 / 0.19 V, and the rect bench the parasitic NPNs (0.12-0.16 uA) (CI run of 38964b0) |
| R2-3 limiter loop removes the dip while acting | the release must be much slower than a run of low bits | limiter: fast proportional attack, integral path released by a 5 nA stack (about 50 us) | fixed in the circuit: a 4 us 10 % dip with the limiter acting kept 0.46 V of VRECT dip at tt (by hand); not a row yet (pending `limit_dip`) |
| R2-4 search ends with no idle margin; short wait | the final code is one above the lowest code reading idle, higher codes raise L; the wait is at least 5 acquisition time constants | rtl/sar.sv; Icarus run over every boundary; trim prints each code's flip index either side | fixed: wait 24 us against tau 1.6-2.9 us; thresholds rise with the code at every corner, the found code's smallest flipping index 4.5 / 2.7 / 3.9 % against the 10 % dip |
| R2-5 a load step drops VREG and resets the trim | a 0 to 1 mA step with too little VREG capacitance or a slow loop | ldo: 800 pF on VREG, a faster error amplifier; ldo_step bench; rows `load_step_low`, `load_step_high`, `load_step_pgood` | fixed: VREG 1.651 to 1.923 V, PGOOD held |

## Review of the first cut (R3-1 to R3-7)

Figures of this section are from the CI run named at the top of README.md's results unless a run is named;
three figures are tt / ss_cold / ff_hot; demod_core is simulated from its extracted layout.

| finding | covered by | state |
|---|---|---|
| R3-1 5 V devices on RF1 over their rating | limit bench: measure/stress.py over every g5v0d10v5 and native device of the IP, field-on to the settled clamp (locked row `stress`) and through the 1.5x step (`stress_step`); `rf1_min_v` | closed (R4-1 below): stress 4.93 / 5.04 / 4.82 V and stress_step the same in the CI run of 38964b0, with each doubler branch a stack of two and the envelope diode a p+/n-well junction; 6.42 / 6.64 / 6.13 V in the CI run of 0638e6b |
| R3-2 the limiter's slow release turns a load step into a 100 us sag | limiter: a fast release below 0.81 of the knee (second comparator on tap DT114, MNFR), the 5 nA release kept for data dips; bench limit_step: rows `limit_release`, `limit_dip`; chain_strong: `decode_load_step` | release 0.93 / 0.92 / 0.63 us, data dip kept 10.8 / 10.7 / 10.6 % of VRECT; decode_load_step 0 / 0 / 0 bits (CI run of 0638e6b; 2 us from the step to the first good bit at tt) |
| R3-3 at no load the limiter acts and no row decodes there | chain_strong at the strongest field (7.0 V unclamped), no load: row `decode_strong` (replaces `limit_dip` of the list) | open: decode_strong 3 / 0 / 4 bits (CI runs of e001a7b and 0638e6b; its search had never left reset before, a bench fault fixed in e001a7b's parent: docs/design-notes.md); the peak detector's droop follows the slow fall of the clamped envelope; listed with decode_runs' attempts |
| R3-4 PGOOD rises while VREG is 1.1 V | ldo: the error amplifier takes VREFD, VREF through 3.7 Mohm into 1.1 pF, so the POR's VREF leads the LDO's; startup prints VREG at PGOOD's first rise: row `pgood_vreg` | pgood_vreg 1.521 / 1.541 / 1.541 V (1.13 V at ff_hot before) |
| R3-5 the untrimmed index read 0 % | measure/dip.py prints 100 with the reason when the reset code reads data with no dip; test_untrimmed_code_reading_data_decodes_at_no_index; the datasheet shows a row measured at some corners with those figures (tools/datasheet.py, tests/test_datasheet.py) | done: untrimmed_index_pct 100 with its reason where code 8 reads data (trim at tt, 03:06, the decode work's run); the datasheet rows measured at some corners name the corner without a figure |
| R3-6 schematics written by a program | xschem/gen and its rebuilt check retired; the .sch files are edited as schematics, each device's reason as text beside it | done |
| R3-7 long runs: the peak detector droops too fast and recharges too slowly | chain: a 28-bit runs pattern (12 low, 1, 12 high, 1 ...) after the 5% pattern, row `decode_runs` | open: decode_runs 1 / 1 / 5 bits (CI run of 0638e6b, extracted core); attempt 3 (a bleed switched by the peak diode's own current, block decks) held VAVE through the runs but lost bit 4 of the 16-bit pattern at ss_cold, 1 mA, and was not taken; the 25 nA bleed (droop 0.18-0.25 of the dip over 12 bits) decoded the runs at ss_cold but lost bit 4 of the 16-bit pattern there and was not taken; a single high bit still does not restore VAVE (about 5 us) |

## Review of the closed and drawn design (R4-1 to R4-7)

Figures are from the CI run of 38964b0 (clean clone, empty HOME, 2026-12-24 04:09-04:26) unless a run is
named; three figures are tt / ss_cold / ff_hot; demod_core is simulated from its extracted layout.

| finding | covered by | state |
|---|---|---|
| R4-1 one diode-connected device per doubler branch cannot meet the 5.5 V rating | rect: two diode-connected NMOS in series per branch, each in an isolated p-well switched to the lower of its terminals, 3 pF well caps and two balance trims (the split is capacitive at 13.56 MHz); demod_core's envelope diode DENV a p+/n-well junction rated 11 V; the limiter's part 2 from the stacks' middle nodes; limit bench: locked `stress`, project rows `stress_step`, `denv_reverse`, `limit_settle`, `limit_ring`, `ref_off_peak`; the bench prints each stack's largest device (stack_top_v, stack_bot_v, stress_stack_v, stack_split) and rf1_min_v | closed: stress 4.93 / 5.04 / 4.82 V (the limiter's shunt MSH, gate to drain, at field-on; the stacks' larger device at most 4.07 / 4.23 / 3.92 V, split 0.506-0.510), stress_step equal, denv_reverse 9.19 / 9.59 / 8.84 V; limiter 4.72 / 4.86 / 4.61 V, vrect_peak 5.34 / 5.46 / 5.24 V, the loop settled in 0.85 / 0.90 / 0.85 us with no ringing; every row met in the CI run of 78870a7 still met (docs/design-notes.md, "Ratings with the stacked doubler") |
| R4-2 no single linear bleed meets hold, acquisition, one-bit attack and follow | a bleed that follows the peak diode (copy MPDS against a threshold below a keeper, so no latched state) and a hold timer (about 20 us), built and run: block decks v1-v9 and the whole chain with v9 (design notes, "The demodulator's hold, headroom and trip"); rows decode_0ma, decode_runs, decode_strong, decode_load_step, decode_field_step | open, three attempts recorded: the hold decoded the runs, 0 mA at ss_cold and the field step in block decks, but in the whole chain lost the locked bit_errors at ss_cold and ff_hot (1 bit each: a single 1 after 0s at 1 mA rises late without the droop); the drawn linear bleed stays. The found trip's margin lies anywhere in (s, 2s] of the step, and 0 mA's dip is 0.47 of 1 mA's: no step serves both loads at ss_cold; a valley detector (an adaptive slicer) is the next structural step |
| R4-3 the trip lands 1-2 steps from idle; the starved inverter's slow fall | project row trip_of_dip (trim bench, the found code's static trip as a share of the 10% dip, every corner and the ten samples) and index_min_tt (the staircase at tt); the specification's inverter run at DC and the halved step worked out (design notes) | trip_of_dip met: 0.45 / 0.52 / 0.39 at tt / ss_cold / ff_hot, 0.33-0.58 over the samples (the CI run of 9075e35); a halved step would put the found trip at 0.15-0.30 of the dip (the one-code rule leaves it in (s, 2s]), so the step stays; the specification's inverter (sources on the trimmed and a low tap, gate VAVE) flips at 16-23% of ENV and not at all as ENV goes 4-6 V (its NMOS threshold is not cancelled), the kept one at 3.5% at every ENV; inverter delay 249 / 307 / 207 ns (budget 100 at ss_cold): open; index_min_tt 9% (limit 8): open |
| R4-4 no headroom for the peak diode at ss_cold's weakest field | the p+/n-well envelope diode (0.6-0.7 V less drop than MDENV) on the stacked doubler's higher RF1 peak; RT1..RT7 keep M's level; project rows vave_headroom and vave_headroom_0ma (VAVE at READY, at least 0.2 V) | met: VAVE at READY 0.805 / 0.371 / 1.052 V at 1 mA and 0.639 / 0.225 / 0.871 V at 0 mA (the CI run of 9075e35) |
| R4-5 the model's agreement row cannot resolve two points | both staircases bracket their edge 0.5 points apart with a failing copy below (model 12% to 2% in 0.5-point steps; the transistors' copies placed on the model's edge); the bench fails when an edge is not bracketed (measure/stair.py, measure/model_index.py) | closed: transistors 9% (8.5% fails), model 8.5% (8% fails), model_index 0.5 pp (the CI run of 9075e35) |
| R4-6 the untrimmed index is a flip at 0.16 % | the trim bench holds code 8 over six copies of the 16-bit pattern (10%, then 0.5 points apart around twice its flipping dip): the smallest error-free index with a failing copy 0.5 below, or no figure with its reason | closed: 3.5 / 4.5 / 2.0% at tt / ss_cold / ff_hot (the CI run of 9075e35; failing at 3 / 4 / 1.5% in the helper's runs, 05:56-06:13; code 8 also loses a bit at 10%: it decodes only inside a window of index) |
| R4-7 the deepest index is not known | project rows decode_14pct, vreg_14pct, pgood_14pct (the chain's 1 mA run: the 16-bit pattern at 14% after the runs); make index-range (docs/index-range.md) | open at ss_cold: 14% takes VRECT to 1.76 V, VREG to 1.35 V and PGOOD down (2 bits lost); met at tt; the range at 1 mA is 14% at tt, 10% at ss_cold, 16% at ff_hot (make index-range of 673fe8b) |
| Mismatch loses bits (issue 19) | make chain-mc (bit_errors_mc); finer step, M four taps lower in data, flat bleed | open: 6 / 5 / 3 of 6 samples decode (1f49446); ff_hot's misses are the power path's (limiter_knee_mc) |
| Documents mislead (issue 20) | documents alone | closed: the ripple miss at 85 C, VRECT 3.0 V named at ss too; PGOOD's 50 mV withdrawn; how the rows read DATA; reading before the middle loses single 1s at ss_cold |

# Design review table

Each finding of the plan's design review (DR1 to DR9) and of its second review (R2-1 to R2-5, cases found
by reading the plan and the specification), the test or bench figure that covers it, and its state at the
last run. "Last run" is the CI run of `signoff run signoff/suwave.toml` unless a by-hand run is named;
figures are from the schematic (no block is drawn yet). Open items stand in `signoff/pending`.

## First review (DR1 to DR9)

| finding | covered by | state at the last run |
|---|---|---|
| DR1 coil was a 17 kohm source | coil 0.3 uH, Q = 10 (benches/coil.inc); chain prints vrect_min_v, vreg_min_v and pgood_min_v through the 0000 run; row `pgood_held` | see the results table in README.md |
| DR2 drive search loaded with 1 mA alone | chain step 1 measures the IP's own current at VRECT = vdd and loads the drive search with 1 mA plus it; row `drive_vrect` (vrect_err_pct <= 2 %); measure tests for no 1.6 V crossing / no READY | tt: 2.25 % (VRECT 4.090 V), missed, in pending: the whole circuit sits 90 mV above the rect-plus-limiter search |
| DR3 search trimmed against the power-up peak | demod_core holds Cf while PGOOD is low; the search waits 24 clocks (about 5 acquisition time constants); chain prints vave_ready_v, vave_start_v and vave_drift_mv | tt: VAVE moved 0.28 mV between READY and the pattern. The variants with the pattern 150 us after READY and with 1 us / 100 us field ramps are not built (pending) |
| DR4 peak-diode drop outside the trim range | matched cancelling device in the trip path (demod_core); the search saturates (rtl/sar.sv); rows `found_code` (chain, 1..14) and `trim_found_code` (trim, 2..13) | tt chain code 10; Icarus runs with the boundary at every code end at boundary + 1, saturating at 15 (a by-hand run; the logic's self-checking bench is stage 3, pending) |
| DR5 ripple follower dropped out at every low bit | ripple block sized for VRECT - VDH >= ripple/2 + dip + Vdsat; chain prints follower_vds_min_v and vdh_pp_v; row `ripple` | tt: follower Vds min 0.38 V; VDH 232 mV p-p (the 20 mV budget is missed, VREG ripple 27.6 mV meets the row) |
| DR6 rectifier dropped 1.6 to 2.2 V | one diode-connected g5v0d10v5 per branch (rect); row `vrect_peak` | drop 1.29 / 1.37 / 1.20 V at tt / ss_cold / ff_hot (rect bench, by hand); vrect_peak missed (5.53 V at tt), in pending |
| DR7 limiter blind at field-on, stress unbounded | limiter part 1 with its own threshold from VRECT; limit bench field-on in 1 us and a 1.5x step; rows `limiter`, `vrect_peak` | limiter met at all corners; peak over 5.5 V after the step (pending); the run with the main reference held off is not built (pending) |
| DR8 inverter could not switch cold, loaded its taps hot | 5 V devices on a taller ladder, inverter starved from IB; trim prints inv_delay_ns and hl_move_share | inverter delay over the 200 ns budget (see trim figures) |
| DR9 CI time past its aim | carrier benches run the logic event-driven behind kit port cells; CI prints each bench's wall time | chain 455 s at tt on one thread; CI wall time in README |

## Second review (R2-1 to R2-5)

| case | what was held for the plan | covered by | state |
|---|---|---|---|
| R2-1 light load: VRECT cannot fall fast enough | at 0 mA only the core's current discharges the 150 pF of storage, so a dip is slew-limited | demod_core has its own envelope detector on RF1 with a bleed, not VRECT | fixed in the circuit; the 0 mA pattern run is not yet a row (pending `chain_0ma`) |
| R2-2 parasitic bipolars of the rectifier | the top PMOS's well must follow the higher of RF1 and VRECT; the bottom NMOS injects into the substrate | rect: switched n-well; rect bench adds the kit's pnp_05v5 as the vertical PNPs; row `nwell_forward` | top well fixed; the bottom NMOS's isolated well is open (pending) |
| R2-3 limiter loop removes the dip while acting | release must be much slower than a run of low bits | limiter: fast proportional attack, integral path with a 5 nA release (about 50 us) | fixed; 4 us 10 % dip at ff_hot kept whole (by-hand run); not yet a row (pending `limit_dip`) |
| R2-4 search ends with no idle margin; short wait | final code one above the lowest code reading idle, higher codes raise L; wait of 24 clocks, VAVE tau <= 4.8 us | rtl/sar.sv; Icarus run over every boundary; demod tau from the trim bench | fixed |
| R2-5 a load step drops VREG and resets the trim | a 0 to 1 mA step with too little VREG capacitance or a slow loop | ldo: 800 pF on VREG, faster error amplifier; ldo_step bench; rows `load_step_low`, `load_step_high`, `load_step_pgood` | fixed (see results) |

* chain_dr3: design review DR3's power-up variants of the chain, step 3 (benches/dr3.sh runs the chain's
* steps 1 and 2, benches/chain_icore.sp and chain_drive.sp, unchanged, then this deck; not part of CI).
* The chain's whole circuit (benches/chain_whole.inc) at the EMF amplitude of step 2, {iload} on VREG, with
* the field switched on in {tramp} and the 16-bit m = 10% pattern at a fixed time or {tgap} after READY
* (benches/dr3_patterns.inc; the variant's parameters in the run folder's dr3_variant.inc). The run stops
* 18 us into the pattern (as the chain at iload = 0 stops at 78 us for its pattern at 60 us) and writes
* chain_waves.txt and chain_params.txt (only_pat10 = 1) for measure/chain.py, which prints bit_errors,
* search_us and trim_code as for the chain. Printed here: gap_us (READY to the pattern's start),
* vrect_err_pct (settled VRECT before the pattern, against {vdd}), vave_drift_mv (VAVE at the pattern's
* start less VAVE at READY: DR3's drift of the peak that the search trimmed against).
* the tag logic's load on VREG: 1 mA; 0 with --at iload=0. Set before header.spice, whose .param iload
* then wins: ngspice takes the last one
.param iload=1m
.include header.spice
.include cells.spice
.include chain_emf.inc
.include $ROOT/benches/coil.inc
.include $ROOT/spice/suwave_core.spice
.include $ROOT/spice/suwave.spice
.include $ROOT/benches/xspice_options.inc
.param force=0 lon=1
.csparam vdd = {vdd}
.include dr3_variant.inc
.include $ROOT/benches/dr3_patterns.inc
.include $ROOT/benches/chain_whole.inc
* longest run: the ramp, 100 us for PGOOD and the search after it (READY rose 35-37 us after VREG reached
* 1.6 V in the chain at every corner), the gap or the fixed start, and the pattern; the run stops earlier,
* 18 us into the pattern
.csparam tend = {tramp + 100u + max(tgap, tpat) + 20u}

.control
set wr_singlescale
set wr_vecnames
save v(VREG) v(DATA) v(READY) v(TRIM3) v(TRIM2) v(TRIM1) v(TRIM0) v(VRECT) v(PGOOD) v(P10) v(TAU)
+ v(xdut.xcore.xafe.xdem.VAVE)
stop when v(TAU) > 18
tran 2n $&tend 0 2n
meas tran t_ready when v(READY)=0.9 rise=1
* the pattern's start from P10 itself: its first edge crosses 0.5 halfway through its 50 ns
meas tran t_p10 when v(P10)=0.5 rise=1
let t10 = t_p10 - 25n
let t_last = t10 + 16u
let gap_us = (t10 - t_ready) * 1e6
echo "gap_us = $&gap_us"
let t_a = t10 - 3u
let t_b = t10 - 0.5u
meas tran vrect_v avg v(VRECT) from=$&t_a to=$&t_b
let vrect_err_pct = 100 * abs(vrect_v - vdd) / vdd
echo "vrect_err_pct = $&vrect_err_pct"
meas tran vreg_min_v min v(VREG) from=$&t10 to=$&t_last
meas tran vave_ready_v find v(xdut.xcore.xafe.xdem.VAVE) at=$&t_ready
meas tran vave_start_v find v(xdut.xcore.xafe.xdem.VAVE) at=$&t10
let vave_drift_mv = (vave_start_v - vave_ready_v) * 1000
echo "vave_drift_mv = $&vave_drift_mv"
let t_end_us = time[length(time) - 1] * 1e6
echo "t_end_us = $&t_end_us"
wrdata chain_waves.txt v(VREG) v(DATA) v(READY) v(TRIM3) v(TRIM2) v(TRIM1) v(TRIM0) v(VRECT) v(PGOOD)
echo "t_pat10 = $&t10" > chain_params.txt
echo "only_pat10 = 1" >> chain_params.txt
.endc
.end

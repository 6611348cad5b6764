* chain, step 3 of 3 (benches/steps.sh runs it): the whole circuit at the EMF amplitude of step 2
* Coil to DATA at the corner (benches/chain_whole.inc, its patterns in chain_patterns.inc): field on in
* 1 us, the search from PGOOD, then the 16-bit pattern at m = 10% (60 us) and m = 5% (78 us), then a
* 28-bit m = 10% pattern with runs of 12 equal bits and a single bit after each run (96 us; design review
* R3-7; measure/chain.py RUNS), then the 16-bit pattern at m = 14% (126 us; R4-7, row decode_14pct)
* (1 Mbps NRZ-L, {iload} on VREG). Simulated length: 143 us (the last pattern ends at 142 us, and its last
* bit is read up to one bit of latency later; 127 us before the 14% pattern); at iload = 0 (row decode_0ma,
* which reads the 16-bit m = 10% pattern only) it stops at 78 us, after that pattern, and writes
* only_pat10 = 1, so measure/chain.py prints the 5%, runs and 14% figures as not measured; so does a run
* with pat10_only = 1 at any load (the mismatch sweep, sweeps/chain_mc.toml, which reads that pattern alone).
* The search logic runs as event-driven XSPICE gates behind its kit port cells (suwave_evt,
* sar_evt): as transistor gates it costs several times the analog circuit's time at the carrier rate.
* the tag logic's load on VREG: 1 mA for the locked rows; the row decode_0ma runs the bench at 0 (second
* review, case 1: a weak field at light load, where VRECT alone could not follow a dip). Set before
* header.spice, whose .param iload (a row's at = {iload = ...}) then wins: ngspice takes the last one
.param iload=1m
* 1: stop after the 16-bit m = 10% pattern at any load (set as iload is, by a row's at = {pat10_only = 1})
.param pat10_only=0
.include header.spice
.include cells.spice
.include chain_emf.inc
.include $ROOT/benches/coil.inc
.include $ROOT/spice/suwave_core.spice
.include $ROOT/spice/suwave.spice
.include $ROOT/benches/xspice_options.inc
.param force=0 lon=1
.csparam iload = {iload}
.csparam pat10_only = {pat10_only}
.csparam vdd = {vdd}
.include $ROOT/benches/chain_patterns.inc
.include $ROOT/benches/chain_whole.inc
* the pattern starts of benches/chain_patterns.inc, for chain_params.txt (the post script reads them there);
* the measure windows below are set around t10 = 60 us (57-59.5 us before it, 60-76 us during it)
.csparam t10 = {t10}
.csparam t5 = {t5}
.csparam truns = {truns}
.csparam t14 = {t14}

.control
set wr_singlescale
set wr_vecnames
* only what the control section and the post script read: ngspice
* otherwise keeps every node and branch of the whole circuit at every step; 20 us of step 3 took 84 s of
* CPU against 93 s without it (by hand, tt, 2026-12-23 14:36)
save v(VREG) v(DATA) v(READY) v(TRIM3) v(TRIM2) v(TRIM1) v(TRIM0) v(VRECT) v(PGOOD)
+ v(xdut.xcore.xafe.VDH) v(xdut.xcore.xafe.xdem.VAVE)
+ @m.xdut.xlim.xmca0.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xlim.xmcb0.msky130_fd_pr__pfet_g5v0d10v5[id]
* the 16-bit pattern alone at iload = 0 (decode_0ma), all four patterns otherwise; tlast bounds the
* figures of the first three (the locked rows'), measure/chain.py reads the 14% pattern's own
* (control variables: each tran's vectors go with its plot; iload, a .csparam, is in every plot)
set tend = 78u
set tlast = 76u
set allpat = 0
if iload > 0
  if pat10_only = 0
    set tend = 143u
    set tlast = 125u
    set allpat = 1
  end
end
tran 2n $tend 0 2n
meas tran vrect_v avg v(VRECT) from=57u to=59.5u
let vrect_err_pct = 100 * abs(vrect_v - vdd) / vdd
echo "vrect_err_pct = $&vrect_err_pct"
meas tran vrect_min_v min v(VRECT) from=60u to=76u
meas tran vreg_min_v min v(VREG) from=60u to=$tlast
meas tran pgood_min_v min v(PGOOD) from=50u to=$tlast
let vdh_rect = v(VRECT) - v(xdut.xcore.xafe.VDH)
meas tran follower_vds_min_v min vdh_rect from=60u to=76u
meas tran vdh_pp_v pp v(xdut.xcore.xafe.VDH) from=60u to=76u
* the limiter's part 2 (DR7: its two diode chains, from the doubler's middle nodes RFT and RFB to RF2,
* across the coil through MT1 and MB2): mean of the magnitudes of their first devices' currents
let ipart2 = abs(@m.xdut.xlim.xmca0.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xlim.xmcb0.msky130_fd_pr__pfet_g5v0d10v5[id])
meas tran part2_a avg ipart2 from=60u to=76u
let part2_ua = part2_a * 1e6
echo "part2_ua = $&part2_ua"
meas tran t_ready when v(READY)=0.9 rise=1
meas tran vave_ready_v find v(xdut.xcore.xafe.xdem.VAVE) at=$&t_ready
meas tran vave_start_v find v(xdut.xcore.xafe.xdem.VAVE) at=60u
let vave_drift_mv = (vave_start_v - vave_ready_v) * 1000
echo "vave_drift_mv = $&vave_drift_mv"
wrdata chain_waves.txt v(VREG) v(DATA) v(READY) v(TRIM3) v(TRIM2) v(TRIM1) v(TRIM0) v(VRECT) v(PGOOD)
echo "t_pat10 = $&t10" > chain_params.txt
if $allpat = 1
  echo "t_pat5 = $&t5" >> chain_params.txt
  echo "t_runs = $&truns" >> chain_params.txt
  echo "t_pat14 = $&t14" >> chain_params.txt
else
  echo "only_pat10 = 1" >> chain_params.txt
end
.endc
.end

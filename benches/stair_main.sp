* stair, step 3 of 3 (benches/steps.sh runs it after the chain's steps 1 and 2, chain_icore.sp and
* chain_drive.sp, as they are): the chain's whole circuit over an index staircase at typical
* The transistor half of the row model_index: the circuit of benches/chain_whole.inc at the EMF amplitude
* of step 2 (VRECT = vdd at 1 mA), field on in 1 us, the search from PGOOD, then the 16-bit pattern at four
* indices, back to back from 60 us (benches/stair_patterns.inc); measure/stair.py prints each copy's bit
* errors and the minimum error-free index (index_min_pct). Simulated length: 131 us (the last copy ends at
* 130 us; its bits are read up to one bit of latency later). One run at tt (design review DR9: the
* staircase runs once, after one search).
* the tag logic's load on VREG: 1 mA, the locked rows' load (the chain's own default)
.param iload=1m
.include header.spice
.include cells.spice
.include chain_emf.inc
.include $ROOT/benches/coil.inc
.include $ROOT/spice/suwave_core.spice
.include $ROOT/spice/suwave.spice
.include $ROOT/benches/xspice_options.inc
.param force=0 lon=1
.include $ROOT/benches/stair_patterns.inc
.include $ROOT/benches/chain_whole.inc
* the staircase of benches/stair_patterns.inc, for stair_params.txt (the post script reads it there)
.csparam tstair = {tstair}
.csparam tper = {tper}
.csparam m1 = {m1}
.csparam m2 = {m2}
.csparam m3 = {m3}
.csparam m4 = {m4}

.control
set wr_singlescale
set wr_vecnames
* only what the post script reads
save v(VREG) v(DATA) v(READY) v(TRIM3) v(TRIM2) v(TRIM1) v(TRIM0)
* four copies (Vpm's steps): to the last copy's end plus 1 us, the latest a bit may be read (one bit of
* latency at most)
let tstop = tstair + 3 * tper + 17u
tran 2n $&tstop 0 2n
wrdata stair_waves.txt v(VREG) v(DATA) v(READY) v(TRIM3) v(TRIM2) v(TRIM1) v(TRIM0)
echo "t_stair = $&tstair" > stair_params.txt
echo "t_period = $&tper" >> stair_params.txt
echo "n_copies = 4" >> stair_params.txt
echo "m_1 = $&m1" >> stair_params.txt
echo "m_2 = $&m2" >> stair_params.txt
echo "m_3 = $&m3" >> stair_params.txt
echo "m_4 = $&m4" >> stair_params.txt
.endc
.end

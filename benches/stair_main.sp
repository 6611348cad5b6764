* stair, step 3 of 3 (benches/steps.sh runs it after the chain's steps 1 and 2, chain_icore.sp and
* chain_drive.sp, as they are): the chain's whole circuit over an index staircase at typical
* The transistor half of the row model_index: the circuit of benches/chain_whole.inc at the EMF amplitude
* of step 2 (VRECT = vdd at 1 mA), field on in 1 us, the search from PGOOD, then the 16-bit pattern at
* nstair indices (stair_indices.inc in the run folder, placed on the model's edge by benches/model.sh),
* back to back from 60 us (benches/stair_patterns.inc); measure/stair.py prints each copy's bit errors and
* the minimum error-free index (index_min_pct) with the failing copy below it (index_fail_pct), and fails
* where the edge is not bracketed to 0.5 pp. Simulated length: 77 + 18 (nstair - 1) us (the last copy
* ends 1 us before; its bits are read up to one bit of latency later): 167 us for six copies (10 to 7.5%
* on today's model edge of 8.5%), 36 us more than the fixed four of 10 / 9.5 / 9 / 8% (design review R4-5);
* 293 us for the full 13 (about 1.8 s of CPU per us at tt). One run at tt (design review DR9: the staircase
* runs once, after one search).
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
* the staircase's indices m1..m13 and their count nstair (measure/model_index.py place)
.include stair_indices.inc
.include $ROOT/benches/stair_patterns.inc
.include $ROOT/benches/chain_whole.inc
* the staircase of benches/stair_patterns.inc, for stair_params.txt (the post script reads it there)
.csparam tstair = {tstair}
.csparam tper = {tper}
.csparam nstair = {nstair}
.csparam m1 = {m1}
.csparam m2 = {m2}
.csparam m3 = {m3}
.csparam m4 = {m4}
.csparam m5 = {m5}
.csparam m6 = {m6}
.csparam m7 = {m7}
.csparam m8 = {m8}
.csparam m9 = {m9}
.csparam m10 = {m10}
.csparam m11 = {m11}
.csparam m12 = {m12}
.csparam m13 = {m13}
.control
set wr_singlescale
set wr_vecnames
* only what the post script reads
save v(VREG) v(DATA) v(READY) v(TRIM3) v(TRIM2) v(TRIM1) v(TRIM0)
* nstair copies (Vpm's steps): to the last copy's end plus 1 us, the latest a bit may be read (one bit of
* latency at most)
let tstop = tstair + (nstair - 1) * tper + 17u
tran 2n $&tstop 0 2n
wrdata stair_waves.txt v(VREG) v(DATA) v(READY) v(TRIM3) v(TRIM2) v(TRIM1) v(TRIM0)
echo "t_stair = $&tstair" > stair_params.txt
echo "t_period = $&tper" >> stair_params.txt
echo "n_copies = $&nstair" >> stair_params.txt
echo "m_1 = $&m1" >> stair_params.txt
echo "m_2 = $&m2" >> stair_params.txt
echo "m_3 = $&m3" >> stair_params.txt
echo "m_4 = $&m4" >> stair_params.txt
echo "m_5 = $&m5" >> stair_params.txt
echo "m_6 = $&m6" >> stair_params.txt
echo "m_7 = $&m7" >> stair_params.txt
echo "m_8 = $&m8" >> stair_params.txt
echo "m_9 = $&m9" >> stair_params.txt
echo "m_10 = $&m10" >> stair_params.txt
echo "m_11 = $&m11" >> stair_params.txt
echo "m_12 = $&m12" >> stair_params.txt
echo "m_13 = $&m13" >> stair_params.txt
.endc
.end

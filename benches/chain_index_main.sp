* chain_index, step 3 of 3 (benches/steps.sh runs it after the chain's steps 1 and 2, chain_icore.sp and
* chain_drive.sp, as they are): the chain's whole circuit over a rising index staircase (`make index-range`)
* The circuit of benches/chain_whole.inc at the EMF amplitude of step 2 (VRECT = vdd at {iload}), field on in
* 1 us, the search from PGOOD, then the 16-bit pattern at eight rising indices, 10 to 30%, 20 us apart from
* 60 us (benches/chain_index_patterns.inc); measure/index_range.py prints each copy's bit errors and its
* lowest VREG and PGOOD, and the deepest index at which that copy and every shallower one keep VREG >= 1.6 V,
* PGOOD >= 1.4 V and every bit (index_deepest_pct). Simulated length: 217 us (the last copy ends at 216 us,
* its bits read up to one bit of latency later). Not a sign-off bench: sweeps/index_range.toml runs it at
* each corner at 1 mA and at 0 mA (design review R4-7).
* the tag logic's load on VREG: 1 mA (the locked rows'); `make index-range` runs it at 0 too (--at iload=0).
* Set before header.spice, whose .param iload then wins: ngspice takes the last one
.param iload=1m
.include header.spice
.include cells.spice
.include chain_emf.inc
.include $ROOT/benches/coil.inc
.include $ROOT/spice/suwave_core.spice
.include $ROOT/spice/suwave.spice
.include $ROOT/benches/xspice_options.inc
.param force=0 lon=1
.include $ROOT/benches/chain_index_patterns.inc
.include $ROOT/benches/chain_whole.inc
* the staircase and the load, for index_range_params.txt (the post script reads them there)
.csparam tstair = {tstair}
.csparam tper = {tper}
.csparam iload = {iload}
.csparam m1 = {m1}
.csparam m2 = {m2}
.csparam m3 = {m3}
.csparam m4 = {m4}
.csparam m5 = {m5}
.csparam m6 = {m6}
.csparam m7 = {m7}
.csparam m8 = {m8}

.control
set wr_singlescale
set wr_vecnames
* only what the post script reads
save v(VREG) v(DATA) v(READY) v(TRIM3) v(TRIM2) v(TRIM1) v(TRIM0) v(PGOOD) v(VRECT)
* eight copies: to the last copy's end plus 1 us, the latest a bit may be read (one bit of latency at most)
let tstop = tstair + 7 * tper + 17u
tran 2n $&tstop 0 2n
meas tran vrect_v avg v(VRECT) from=57u to=59.5u
wrdata index_range_waves.txt v(VREG) v(DATA) v(READY) v(TRIM3) v(TRIM2) v(TRIM1) v(TRIM0) v(PGOOD)
echo "t_stair = $&tstair" > index_range_params.txt
echo "t_period = $&tper" >> index_range_params.txt
echo "iload = $&iload" >> index_range_params.txt
echo "n_copies = 8" >> index_range_params.txt
echo "m_1 = $&m1" >> index_range_params.txt
echo "m_2 = $&m2" >> index_range_params.txt
echo "m_3 = $&m3" >> index_range_params.txt
echo "m_4 = $&m4" >> index_range_params.txt
echo "m_5 = $&m5" >> index_range_params.txt
echo "m_6 = $&m6" >> index_range_params.txt
echo "m_7 = $&m7" >> index_range_params.txt
echo "m_8 = $&m8" >> index_range_params.txt
.endc
.end

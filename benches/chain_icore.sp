* chain, step 1 of 3 (benches/steps.sh runs it; also part 2 of chain_strong): the IP's own current at VRECT =
* {vdd}, no carrier
* The whole circuit (benches/chain_whole.inc, with chain_patterns.inc at emf = 0: no carrier) with VRECT
* forced to {vdd} through a bench switch and the load off; the current through the switch, averaged over
* 25-30 us, goes to chain_icore.inc for step 2.
* The run folder's header.spice (models, corner, seed, parameters) and cells.spice (the cells, demod_core
* extracted) come from signoff.
* the tag logic's load on VREG: 1 mA for the locked rows; the row decode_0ma runs the bench at 0 (second
* review, case 1: a weak field at light load, where VRECT alone could not follow a dip). Set before
* header.spice, whose .param iload (a row's at = {iload = ...}) then wins: ngspice takes the last one
.param iload=1m
.include header.spice
.include cells.spice
.include $ROOT/benches/coil.inc
.include $ROOT/spice/suwave_core.spice
.include $ROOT/spice/suwave.spice
.include $ROOT/benches/xspice_options.inc
.param emf=0 force=1 lon=0
.include $ROOT/benches/chain_patterns.inc
.include $ROOT/benches/chain_whole.inc

.control
tran 20n 30u
meas tran ivf avg i(Vforce) from=25u to=30u
let icore = -ivf
let icore_ua = icore * 1e6
echo "icore_ua = $&icore_ua"
echo ".param icore = $&icore" > chain_icore.inc
.endc
.end

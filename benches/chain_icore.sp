* chain, step 1 of 3 (benches/steps.sh runs it): the IP's own current at VRECT = {vdd}, no carrier
* The whole circuit (benches/chain_whole.inc) with VRECT forced to {vdd} through a bench switch and the
* load off; the current through the switch, averaged over 25-30 us, goes to chain_icore.inc for step 2.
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
* the transient truncation tolerance: ngspice lowers it from 7 to 1 when XSPICE devices (the search's
* event-driven gates) are present; the gates' events set their own breakpoints, and 7, SPICE's default,
* serves the analog circuit (docs/design-notes.md, "CI time")
.option xtrtol=7
* KLU, ngspice's other sparse solver: the chain's whole circuit ran 20 us in 140 s against 191 s beside it
* with the default one, VRECT equal to 5 digits (by hand, tt, 2026-12-23 09:30)
.options klu
.param emf=0 force=1 lon=0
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

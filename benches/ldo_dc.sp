* ldo_dc: VREG over VRECT 3.0 to 4.5 V at 0 and 1 mA load (suwave_core; the deck sweeps VRECT itself)
* VRECT is held by the bench source with the 150 pF storage capacitance on it; RF1 is tied to VRECT through
* 10 kohm (unmodulated carrier seen by the demodulator's own detector) and CLK held low through 10 kohm.
.include $ROOT/spice/suwave_core.spice
VR VRECT 0 3.0
CS VRECT 0 150p
RRF VRECT RF1 10k
RCK CLK 0 10k
xdut VRECT RF1 CLK VREG PGOOD DATA READY TRIM3 TRIM2 TRIM1 TRIM0 0 suwave_core_evt
IL VREG 0 0
.control
set num_threads=1
* one nested sweep: VRECT 3.0 to 4.5 V (inner), load 0 and 1 mA (outer); one operating point for the logic
dc VR 3.0 4.5 0.1 IL 0 1m 1m
* the curves for the datasheet's plot (tools/plot_datasheet.py): VREG over VRECT, the 0 mA sweep then 1 mA
set wr_singlescale
set wr_vecnames
wrdata ldo_dc_curve.txt v(VREG)
let vreg_min_v = vecmin(v(VREG))
let vreg_max_v = vecmax(v(VREG))
let n = length(v(VREG))
echo "points: $&n"
echo "vreg_min_v = $&vreg_min_v"
echo "vreg_max_v = $&vreg_max_v"
.endc
.end

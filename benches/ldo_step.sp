* ldo_step: VREG through 0 -> 1 mA and 1 -> 0 mA load steps with 10 ns edges (design-review case 5)
* ripple + ref + ldo + por from VRECT = {vdd} through 100 ohm with the 150 pF storage capacitance; the load is
* a current sink stepped after the rail has settled. Prints the lowest and highest VREG through both steps and
* the lowest PGOOD after PGOOD first rose (it must stay high).
VR VSRC 0 {vdd}
RR VSRC VRECT 100
CR VRECT 0 150p
xrip VRECT VDH 0 ripple
xref VDH VREF IB_LDO IB_POR IB_DEM 0 ref
xldo VDH VREF IB_LDO VREG 0 ldo
xpor VREG VREF IB_POR PGOOD 0 por
* demod's bias input: a diode-connected 5 V NMOS, as in demod_core
xdem IB_DEM IB_DEM 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the reset input that PGOOD drives: one kit inverter on VREG
xrst PGOOD 0 0 VREG VREG PGN sky130_fd_sc_hd__inv_1
* load: 0 -> 1 mA at 5 us, 1 -> 0 mA at 25 us, 10 ns edges
IL VREG 0 PWL(0 0 5u 0 5.01u 1m 25u 1m 25.01u 0)
.control
set num_threads=1
tran 2n 45u
meas tran vreg_step_min_v min v(VREG) from=4u to=45u
meas tran vreg_step_max_v max v(VREG) from=4u to=45u
meas tran pgood_min_v min v(PGOOD) from=4u to=45u
echo "vreg_step_min_v = $&vreg_step_min_v"
echo "vreg_step_max_v = $&vreg_step_max_v"
echo "pgood_min_v = $&pgood_min_v"
.endc
.end

* model fit 4 of 4 (benches/model.sh runs it): demod_core, extracted as signed off, on a bench carrier
* RF1 is a 13.56 MHz carrier from a bench source through 100 ohm, swinging from -0.9 V to its peak A, as
* the doubler's RF1 does; A0 = {vdd} + v_d (model_rect.inc, fit 3), RF1's peak at VRECT = vdd. The code
* comes from a bench word (CODE, 10 ns steps, one-hot through B sources at VREG level); VREG, IB and
* PGOOD from bench sources as in benches/trim.sp. Windows:
*   0-1 us    A rises to A0; PGOOD rises at 3 us; code 8; VAVE acquires to 19 us (its diode and bleed)
*   19-24.6   codes 0..15, 0.35 us each (L / ENV per code: the tap ladder)
*   24.6-33   code 10 (near the search's final code); from 26 us A falls by 20% in 1.5 us, held to 28 us,
*             back in 50 ns (the inverter's trip: L - VAVE at DATA's fall, on a ramp as fast as a bit's,
*             so that VAVE's droop does not follow it)
*   33-41     code 14; from 34 us A falls by 30% in 1.5 us, held to 36 us, back in 50 ns (the trip again,
*             at a higher L: the carrier's ripple on L moves it)
*   41-50     code 12; A steps down 20% in 50 ns at 42 us and holds 2 us (VAVE's droop, its diode off);
*             a 15% dip of A for 1 us at 48 us, 50 ns edges (ENV's fall, the inverter's delay)
*   50-56     code 10; an 8% dip of A for 1 us at 52 us (the inverter's delay at a small overdrive, as
*             near the minimum index)
* measure/model_fit.py reads model_demod.txt.
.include header.spice
.include cells.spice
.include model_rect.inc
.param a0={vdd + v_d} vb=0.9
Vshape SHAPE 0 PWL(0 0 1u 1 26u 1 27.5u 0.8 28u 0.8 28.05u 1 34u 1 35.5u 0.7 36u 0.7 36.05u 1 42u 1
+ 42.05u 0.8 44u 0.8 44.05u 1 48u 1 48.05u 0.85 49u 0.85 49.05u 1 52u 1 52.05u 0.92 53u 0.92 53.05u 1)
Brf RFS 0 V = -{vb} + ({a0} * v(SHAPE) + {vb}) * 0.5 * (1 + sin(2 * 3.141592653589793 * 13.56e6 * time))
Rrf RFS RF1 100
Vcode CODE 0 PWL(0 8 18.990u 8 19.000u 0 19.340u 0 19.350u 1 19.690u 1 19.700u 2 20.040u 2 20.050u 3
+ 20.390u 3 20.400u 4 20.740u 4 20.750u 5 21.090u 5 21.100u 6 21.440u 6 21.450u 7 21.790u 7 21.800u
+ 8 22.140u 8 22.150u 9 22.490u 9 22.500u 10 22.840u 10 22.850u 11 23.190u 11 23.200u 12 23.540u 12
+ 23.550u 13 23.890u 13 23.900u 14 24.240u 14 24.250u 15 24.590u 15 24.600u 10 32.990u 10 33u 14
+ 40.990u 14 41u 12 49.990u 12 50u 10)
BT0 TAP0 0 V = {vreg} * 0.5 * (1 + tanh(20 * (0.5 - abs(v(CODE) - 0))))
BT1 TAP1 0 V = {vreg} * 0.5 * (1 + tanh(20 * (0.5 - abs(v(CODE) - 1))))
BT2 TAP2 0 V = {vreg} * 0.5 * (1 + tanh(20 * (0.5 - abs(v(CODE) - 2))))
BT3 TAP3 0 V = {vreg} * 0.5 * (1 + tanh(20 * (0.5 - abs(v(CODE) - 3))))
BT4 TAP4 0 V = {vreg} * 0.5 * (1 + tanh(20 * (0.5 - abs(v(CODE) - 4))))
BT5 TAP5 0 V = {vreg} * 0.5 * (1 + tanh(20 * (0.5 - abs(v(CODE) - 5))))
BT6 TAP6 0 V = {vreg} * 0.5 * (1 + tanh(20 * (0.5 - abs(v(CODE) - 6))))
BT7 TAP7 0 V = {vreg} * 0.5 * (1 + tanh(20 * (0.5 - abs(v(CODE) - 7))))
BT8 TAP8 0 V = {vreg} * 0.5 * (1 + tanh(20 * (0.5 - abs(v(CODE) - 8))))
BT9 TAP9 0 V = {vreg} * 0.5 * (1 + tanh(20 * (0.5 - abs(v(CODE) - 9))))
BT10 TAP10 0 V = {vreg} * 0.5 * (1 + tanh(20 * (0.5 - abs(v(CODE) - 10))))
BT11 TAP11 0 V = {vreg} * 0.5 * (1 + tanh(20 * (0.5 - abs(v(CODE) - 11))))
BT12 TAP12 0 V = {vreg} * 0.5 * (1 + tanh(20 * (0.5 - abs(v(CODE) - 12))))
BT13 TAP13 0 V = {vreg} * 0.5 * (1 + tanh(20 * (0.5 - abs(v(CODE) - 13))))
BT14 TAP14 0 V = {vreg} * 0.5 * (1 + tanh(20 * (0.5 - abs(v(CODE) - 14))))
BT15 TAP15 0 V = {vreg} * 0.5 * (1 + tanh(20 * (0.5 - abs(v(CODE) - 15))))
Xdem RF1 VREG IB PGOOD TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14
+ TAP15 DATA 0 READY demod_core
* READY low: the search's mode (M on N7), whose fractions the model takes; in data M is on N3, f3's tap
Vrdy READY 0 0
* DATA's load: one kit flip-flop's D pin (clock low, reset held)
Xff FCK DATA FRB 0 0 VREG VREG FQ sky130_fd_sc_hd__dfrtp_1
Vfck FCK 0 0
Vfrb FRB 0 0
Vreg VREGS 0 {vreg}
Rreg VREGS VREG 10
Vdh VDH 0 {0.75*vdd}
Iib VDH IB 1u
Vpg PGS 0 PWL(0 0 3u 0 3.02u {vreg})
Rpg PGS PGOOD 1k
.control
set wr_singlescale
set wr_vecnames
save v(RF1) v(DATA) v(PGOOD) v(VREG) v(CODE) v(SHAPE) v(xdem.ENV) v(xdem.L) v(xdem.M) v(xdem.VAVE)
tran 2n 56u 0 2n
wrdata model_demod.txt v(RF1) v(DATA) v(PGOOD) v(VREG) v(CODE) v(SHAPE) v(xdem.ENV) v(xdem.L) v(xdem.M) v(xdem.VAVE)
.endc
.end

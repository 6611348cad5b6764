* noise: the noise at the envelope inverter's input, L - VAVE, of demod_core at its operating point
*
* ngspice has no periodic noise analysis and its devices are silent in a transient, so this is an estimate:
* a small-signal .noise about the DC operating point that the carrier's envelope sets. RF1 is held at a DC
* level {rf1_dc} through 1 kohm (the envelope diode then conducts the string's current, as at a carrier peak),
* VAVE sits where its diode carries the bleed, M is on its data tap (READY high), and the tap of the code
* {code} (the trim bench's found code at tt) is on L. The output is L - VAVE: every device's noise reaches
* it, the string's res_high_po (through the tap and the switches), the envelope diode, the peak detector
* (MPD, the bleed and its reference, CF) and the tap and M switches; the inverter's own input (MPIN and its
* sink) is added by measure/noise.py from its current. measure/noise.py integrates the spectrum over the
* demodulator's band and compares it with the trip's margin at 10% and 5% (the post of sweeps/noise.toml).
* (no KLU: ngspice runs .noise with its default sparse solver only)
.param code=8 rf1_dc={vdd + 1.9}
Vrf RF1S 0 DC {rf1_dc} AC 1
Rrf RF1S RF1 1k
Xdem RF1 VREG IB PGOOD T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 DATA 0 READY demod_core
* READY high: the data mode (M on N3), in which DATA is read
Vrdy READY 0 {vreg}
* DATA's load: one kit flip-flop's D pin (clock low, reset held)
Xff FCK DATA FRB 0 0 VREG VREG FQ sky130_fd_sc_hd__dfrtp_1
Vfck FCK 0 0
Vfrb FRB 0 0
Vreg VREG 0 {vreg}
Vdh VDH 0 {0.75*vdd}
Iib VDH IB 1u
Vpg PGOOD 0 {vreg}
BT0 T0 0 V = {code==0 ? vreg : 0}
BT1 T1 0 V = {code==1 ? vreg : 0}
BT2 T2 0 V = {code==2 ? vreg : 0}
BT3 T3 0 V = {code==3 ? vreg : 0}
BT4 T4 0 V = {code==4 ? vreg : 0}
BT5 T5 0 V = {code==5 ? vreg : 0}
BT6 T6 0 V = {code==6 ? vreg : 0}
BT7 T7 0 V = {code==7 ? vreg : 0}
BT8 T8 0 V = {code==8 ? vreg : 0}
BT9 T9 0 V = {code==9 ? vreg : 0}
BT10 T10 0 V = {code==10 ? vreg : 0}
BT11 T11 0 V = {code==11 ? vreg : 0}
BT12 T12 0 V = {code==12 ? vreg : 0}
BT13 T13 0 V = {code==13 ? vreg : 0}
BT14 T14 0 V = {code==14 ? vreg : 0}
BT15 T15 0 V = {code==15 ? vreg : 0}
.control
set wr_singlescale
set wr_vecnames
op
let l_v = v(xdem.L)
let vave_v = v(xdem.VAVE)
let env_v = v(xdem.ENV)
echo "l_v = $&l_v" > noise_op.txt
echo "vave_v = $&vave_v" >> noise_op.txt
echo "env_v = $&env_v" >> noise_op.txt
noise v(xdem.L, xdem.VAVE) Vrf dec 20 1k 100Meg
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
.endc
.end

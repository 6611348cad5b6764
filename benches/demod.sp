* demod: smallest one-bit envelope dip that flips DATA, for each trim code of demod_core alone (extracted)
*
* Circuit: one demod_core, its RF1 fed by a bench carrier through a real source impedance, in place of the
* coil and rect of benches/trim.sp. The carrier is 13.56 MHz and swings, at idle, as the doubler's input
* does at VRECT = vdd: from one bottom-branch drop below ground to one top-branch drop above vdd. Each
* branch of rect is a stack of two diode-connected nfet_g5v0d10v5 (500/0.5, nf 50), each in an isolated
* p-well switched to the lower of its terminals, so its body sits on its source while it conducts. The
* drops come from replicas of those stacks (XRT1, XRT2 and XRB1, XRB2: two of the devices in series, each
* body on its own source) at 10 mA, the current at which a stack drops what the rect bench reads as its
* peak drop per branch at the 1 mA load (drop_v; signoff sim rect, main's runs of 3add110: 2.30 / 2.46 /
* 2.14 V at tt / ss_cold / ff_hot; the replicas at 10 mA: 2.28 / 2.44 / 2.14 V, by-hand dc sweep
* 2026-12-24 00:32), so the swing follows the corner as the rect's does. During a dip of index m every
* point of the wave is (1 - m) times its idle value, so the envelope (the peak) dips by m. Rsrc = 256 ohm
* is the bench coil's tank at resonance, Q x 2 pi f L = 10 x 25.6 ohm (benches/coil.inc). The block's own
* envelope detector on RF1 does the rest. VREG comes from {vreg} through 10 ohm, IB is 1 uA sourced from a
* VDH-like rail, TAPk and PGOOD come from VREG-level sources through 1 kohm, and DATA loads one
* sky130_fd_sc_hd__dfrtp_1 D pin, as in benches/trim.sp.
*
* Each run: PGOOD rises at 4 us, VAVE acquires until 14 us; then up to 16 windows of 3.6 us, one
* code each (ascending): the code is set at the window start, DATA is read idle at +0.75..0.95 us, and
* the envelope dips by the window's index m for 1 us (one bit, 50 ns edges) from +1.0 us. Bisection, at
* most 7 runs: the first tries m = 10% on every code; then each code reading idle is bisected between its
* largest non-flipping and smallest flipping index. measure/dip.py (the trim bench's measure, run through
* its command line) computes every figure from the waveforms (trim_run_N) and the schedule lines printed
* here; step_of_dip is the largest change between adjacent codes as a share of the m = 10% dip.
* Steps of at most 4 ns (18 a carrier period): at tt the brackets agree with 2 ns steps (by-hand runs of
* both), in half the time. Gear integration: with the trapezoidal rule one ff_hot run stopped on a tap
* change ("timestep too small").
* VRECT here is the level that the idle swing stands for (peak less the top drop), written for dip.py's
* columns.
*
.options method=gear
.param fc=13.56e6 rsrc=256
.param c0=0 c1=1 c2=2 c3=3 c4=4 c5=5 c6=6 c7=7 c8=8 c9=9 c10=10 c11=11 c12=12 c13=13 c14=14 c15=15
.param m0=0.1 m1=0.1 m2=0.1 m3=0.1 m4=0.1 m5=0.1 m6=0.1 m7=0.1 m8=0.1 m9=0.1 m10=0.1 m11=0.1 m12=0.1 m13=0.1 m14=0.1 m15=0.1
* the branch drops: replicas of rect's stacks at 10 mA (VDT = top drop, VDB = minus the bottom drop); each
* device as in rect (W 500 over 50 fingers, ad/as/pd/ps as xschem's symbol computes them), its body on its
* source. Top: 10 mA into VDT, down through XRT1 (VDT to MT) and XRT2 (MT to ground); bottom: out of VDB,
* from ground through XRB1 (ground to MB) and XRB2 (MB to VDB).
XRT1 VDT VDT MT MT sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=500 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.08
XRT2 MT MT 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=500 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.08
Itop 0 VDT 10m
XRB1 0 0 MB MB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=500 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.08
XRB2 MB MB VDB VDB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=500 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.08
Ibot VDB 0 10m
* the carrier: RF1's idle wave (VDB to vdd + VDT) times the envelope factor EMFV, through the tank's resistance
Bsrc RFS 0 V = v(EMFV)*(({vdd} + v(VDT) + v(VDB))/2 + ({vdd} + v(VDT) - v(VDB))/2*sin(2*3.141592653589793*fc*time))
Rsrc RFS RF1 {rsrc}
Bvr VRECT 0 V = v(EMFV)*({vdd} + v(VDT)) - v(VDT)
Xdem RF1 VREG IB PGOOD TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 DATA 0 READY demod_core
* READY low: the search's mode (M on N7) throughout; the data mode's trip is that of the code four
* up (measure/dip.py, data_code)
Vrdy READY 0 0
* DATA's load: one kit flip-flop's D pin (clock low, reset held)
Xff FCK DATA FRB 0 0 VREG VREG FQ sky130_fd_sc_hd__dfrtp_1
Vfck FCK 0 0
Vfrb FRB 0 0
* the regulated rail and the reference's bias current (1 uA sourced from a VDH-like rail)
Vreg VREGS 0 {vreg}
Rreg VREGS VREG 10
Vdh VDH 0 {0.75*vdd}
Iib VDH IB 1u
Vpg PGS 0 PWL(0 0 4u 0 4.02u {vreg})
Rpg PGS PGOOD 1k
* bench references, read in .control
Vsvdd SVDD 0 {vdd}
Vsvreg SVREG 0 {vreg}
* the envelope factor: on in 1 us, then one dip of index m<w> per window
Vemf EMFV 0 PWL(0 0
+ 1u 1 15.000u 1 15.050u {(1-m0)} 16.000u {(1-m0)}
+ 16.050u 1 18.600u 1 18.650u {(1-m1)} 19.600u {(1-m1)}
+ 19.650u 1 22.200u 1 22.250u {(1-m2)} 23.200u {(1-m2)}
+ 23.250u 1 25.800u 1 25.850u {(1-m3)} 26.800u {(1-m3)}
+ 26.850u 1 29.400u 1 29.450u {(1-m4)} 30.400u {(1-m4)}
+ 30.450u 1 33.000u 1 33.050u {(1-m5)} 34.000u {(1-m5)}
+ 34.050u 1 36.600u 1 36.650u {(1-m6)} 37.600u {(1-m6)}
+ 37.650u 1 40.200u 1 40.250u {(1-m7)} 41.200u {(1-m7)}
+ 41.250u 1 43.800u 1 43.850u {(1-m8)} 44.800u {(1-m8)}
+ 44.850u 1 47.400u 1 47.450u {(1-m9)} 48.400u {(1-m9)}
+ 48.450u 1 51.000u 1 51.050u {(1-m10)} 52.000u {(1-m10)}
+ 52.050u 1 54.600u 1 54.650u {(1-m11)} 55.600u {(1-m11)}
+ 55.650u 1 58.200u 1 58.250u {(1-m12)} 59.200u {(1-m12)}
+ 59.250u 1 61.800u 1 61.850u {(1-m13)} 62.800u {(1-m13)}
+ 62.850u 1 65.400u 1 65.450u {(1-m14)} 66.400u {(1-m14)}
+ 66.450u 1 69.000u 1 69.050u {(1-m15)} 70.000u {(1-m15)}
+ 70.050u 1
+ )
* one-hot TAPk: code 8 until the first window, then code c<w> in window w (1 ns edges)
VT0 TS0 0 PWL(0 {vreg*(0==8)}
+ 14.000u {vreg*(0==8)} 14.001u {vreg*(0==c0)} 17.600u {vreg*(0==c0)} 17.601u {vreg*(0==c1)}
+ 21.200u {vreg*(0==c1)} 21.201u {vreg*(0==c2)} 24.800u {vreg*(0==c2)} 24.801u {vreg*(0==c3)}
+ 28.400u {vreg*(0==c3)} 28.401u {vreg*(0==c4)} 32.000u {vreg*(0==c4)} 32.001u {vreg*(0==c5)}
+ 35.600u {vreg*(0==c5)} 35.601u {vreg*(0==c6)} 39.200u {vreg*(0==c6)} 39.201u {vreg*(0==c7)}
+ 42.800u {vreg*(0==c7)} 42.801u {vreg*(0==c8)} 46.400u {vreg*(0==c8)} 46.401u {vreg*(0==c9)}
+ 50.000u {vreg*(0==c9)} 50.001u {vreg*(0==c10)} 53.600u {vreg*(0==c10)} 53.601u {vreg*(0==c11)}
+ 57.200u {vreg*(0==c11)} 57.201u {vreg*(0==c12)} 60.800u {vreg*(0==c12)} 60.801u {vreg*(0==c13)}
+ 64.400u {vreg*(0==c13)} 64.401u {vreg*(0==c14)} 68.000u {vreg*(0==c14)} 68.001u {vreg*(0==c15)}
+ )
RT0 TS0 TAP0 1k
VT1 TS1 0 PWL(0 {vreg*(1==8)}
+ 14.000u {vreg*(1==8)} 14.001u {vreg*(1==c0)} 17.600u {vreg*(1==c0)} 17.601u {vreg*(1==c1)}
+ 21.200u {vreg*(1==c1)} 21.201u {vreg*(1==c2)} 24.800u {vreg*(1==c2)} 24.801u {vreg*(1==c3)}
+ 28.400u {vreg*(1==c3)} 28.401u {vreg*(1==c4)} 32.000u {vreg*(1==c4)} 32.001u {vreg*(1==c5)}
+ 35.600u {vreg*(1==c5)} 35.601u {vreg*(1==c6)} 39.200u {vreg*(1==c6)} 39.201u {vreg*(1==c7)}
+ 42.800u {vreg*(1==c7)} 42.801u {vreg*(1==c8)} 46.400u {vreg*(1==c8)} 46.401u {vreg*(1==c9)}
+ 50.000u {vreg*(1==c9)} 50.001u {vreg*(1==c10)} 53.600u {vreg*(1==c10)} 53.601u {vreg*(1==c11)}
+ 57.200u {vreg*(1==c11)} 57.201u {vreg*(1==c12)} 60.800u {vreg*(1==c12)} 60.801u {vreg*(1==c13)}
+ 64.400u {vreg*(1==c13)} 64.401u {vreg*(1==c14)} 68.000u {vreg*(1==c14)} 68.001u {vreg*(1==c15)}
+ )
RT1 TS1 TAP1 1k
VT2 TS2 0 PWL(0 {vreg*(2==8)}
+ 14.000u {vreg*(2==8)} 14.001u {vreg*(2==c0)} 17.600u {vreg*(2==c0)} 17.601u {vreg*(2==c1)}
+ 21.200u {vreg*(2==c1)} 21.201u {vreg*(2==c2)} 24.800u {vreg*(2==c2)} 24.801u {vreg*(2==c3)}
+ 28.400u {vreg*(2==c3)} 28.401u {vreg*(2==c4)} 32.000u {vreg*(2==c4)} 32.001u {vreg*(2==c5)}
+ 35.600u {vreg*(2==c5)} 35.601u {vreg*(2==c6)} 39.200u {vreg*(2==c6)} 39.201u {vreg*(2==c7)}
+ 42.800u {vreg*(2==c7)} 42.801u {vreg*(2==c8)} 46.400u {vreg*(2==c8)} 46.401u {vreg*(2==c9)}
+ 50.000u {vreg*(2==c9)} 50.001u {vreg*(2==c10)} 53.600u {vreg*(2==c10)} 53.601u {vreg*(2==c11)}
+ 57.200u {vreg*(2==c11)} 57.201u {vreg*(2==c12)} 60.800u {vreg*(2==c12)} 60.801u {vreg*(2==c13)}
+ 64.400u {vreg*(2==c13)} 64.401u {vreg*(2==c14)} 68.000u {vreg*(2==c14)} 68.001u {vreg*(2==c15)}
+ )
RT2 TS2 TAP2 1k
VT3 TS3 0 PWL(0 {vreg*(3==8)}
+ 14.000u {vreg*(3==8)} 14.001u {vreg*(3==c0)} 17.600u {vreg*(3==c0)} 17.601u {vreg*(3==c1)}
+ 21.200u {vreg*(3==c1)} 21.201u {vreg*(3==c2)} 24.800u {vreg*(3==c2)} 24.801u {vreg*(3==c3)}
+ 28.400u {vreg*(3==c3)} 28.401u {vreg*(3==c4)} 32.000u {vreg*(3==c4)} 32.001u {vreg*(3==c5)}
+ 35.600u {vreg*(3==c5)} 35.601u {vreg*(3==c6)} 39.200u {vreg*(3==c6)} 39.201u {vreg*(3==c7)}
+ 42.800u {vreg*(3==c7)} 42.801u {vreg*(3==c8)} 46.400u {vreg*(3==c8)} 46.401u {vreg*(3==c9)}
+ 50.000u {vreg*(3==c9)} 50.001u {vreg*(3==c10)} 53.600u {vreg*(3==c10)} 53.601u {vreg*(3==c11)}
+ 57.200u {vreg*(3==c11)} 57.201u {vreg*(3==c12)} 60.800u {vreg*(3==c12)} 60.801u {vreg*(3==c13)}
+ 64.400u {vreg*(3==c13)} 64.401u {vreg*(3==c14)} 68.000u {vreg*(3==c14)} 68.001u {vreg*(3==c15)}
+ )
RT3 TS3 TAP3 1k
VT4 TS4 0 PWL(0 {vreg*(4==8)}
+ 14.000u {vreg*(4==8)} 14.001u {vreg*(4==c0)} 17.600u {vreg*(4==c0)} 17.601u {vreg*(4==c1)}
+ 21.200u {vreg*(4==c1)} 21.201u {vreg*(4==c2)} 24.800u {vreg*(4==c2)} 24.801u {vreg*(4==c3)}
+ 28.400u {vreg*(4==c3)} 28.401u {vreg*(4==c4)} 32.000u {vreg*(4==c4)} 32.001u {vreg*(4==c5)}
+ 35.600u {vreg*(4==c5)} 35.601u {vreg*(4==c6)} 39.200u {vreg*(4==c6)} 39.201u {vreg*(4==c7)}
+ 42.800u {vreg*(4==c7)} 42.801u {vreg*(4==c8)} 46.400u {vreg*(4==c8)} 46.401u {vreg*(4==c9)}
+ 50.000u {vreg*(4==c9)} 50.001u {vreg*(4==c10)} 53.600u {vreg*(4==c10)} 53.601u {vreg*(4==c11)}
+ 57.200u {vreg*(4==c11)} 57.201u {vreg*(4==c12)} 60.800u {vreg*(4==c12)} 60.801u {vreg*(4==c13)}
+ 64.400u {vreg*(4==c13)} 64.401u {vreg*(4==c14)} 68.000u {vreg*(4==c14)} 68.001u {vreg*(4==c15)}
+ )
RT4 TS4 TAP4 1k
VT5 TS5 0 PWL(0 {vreg*(5==8)}
+ 14.000u {vreg*(5==8)} 14.001u {vreg*(5==c0)} 17.600u {vreg*(5==c0)} 17.601u {vreg*(5==c1)}
+ 21.200u {vreg*(5==c1)} 21.201u {vreg*(5==c2)} 24.800u {vreg*(5==c2)} 24.801u {vreg*(5==c3)}
+ 28.400u {vreg*(5==c3)} 28.401u {vreg*(5==c4)} 32.000u {vreg*(5==c4)} 32.001u {vreg*(5==c5)}
+ 35.600u {vreg*(5==c5)} 35.601u {vreg*(5==c6)} 39.200u {vreg*(5==c6)} 39.201u {vreg*(5==c7)}
+ 42.800u {vreg*(5==c7)} 42.801u {vreg*(5==c8)} 46.400u {vreg*(5==c8)} 46.401u {vreg*(5==c9)}
+ 50.000u {vreg*(5==c9)} 50.001u {vreg*(5==c10)} 53.600u {vreg*(5==c10)} 53.601u {vreg*(5==c11)}
+ 57.200u {vreg*(5==c11)} 57.201u {vreg*(5==c12)} 60.800u {vreg*(5==c12)} 60.801u {vreg*(5==c13)}
+ 64.400u {vreg*(5==c13)} 64.401u {vreg*(5==c14)} 68.000u {vreg*(5==c14)} 68.001u {vreg*(5==c15)}
+ )
RT5 TS5 TAP5 1k
VT6 TS6 0 PWL(0 {vreg*(6==8)}
+ 14.000u {vreg*(6==8)} 14.001u {vreg*(6==c0)} 17.600u {vreg*(6==c0)} 17.601u {vreg*(6==c1)}
+ 21.200u {vreg*(6==c1)} 21.201u {vreg*(6==c2)} 24.800u {vreg*(6==c2)} 24.801u {vreg*(6==c3)}
+ 28.400u {vreg*(6==c3)} 28.401u {vreg*(6==c4)} 32.000u {vreg*(6==c4)} 32.001u {vreg*(6==c5)}
+ 35.600u {vreg*(6==c5)} 35.601u {vreg*(6==c6)} 39.200u {vreg*(6==c6)} 39.201u {vreg*(6==c7)}
+ 42.800u {vreg*(6==c7)} 42.801u {vreg*(6==c8)} 46.400u {vreg*(6==c8)} 46.401u {vreg*(6==c9)}
+ 50.000u {vreg*(6==c9)} 50.001u {vreg*(6==c10)} 53.600u {vreg*(6==c10)} 53.601u {vreg*(6==c11)}
+ 57.200u {vreg*(6==c11)} 57.201u {vreg*(6==c12)} 60.800u {vreg*(6==c12)} 60.801u {vreg*(6==c13)}
+ 64.400u {vreg*(6==c13)} 64.401u {vreg*(6==c14)} 68.000u {vreg*(6==c14)} 68.001u {vreg*(6==c15)}
+ )
RT6 TS6 TAP6 1k
VT7 TS7 0 PWL(0 {vreg*(7==8)}
+ 14.000u {vreg*(7==8)} 14.001u {vreg*(7==c0)} 17.600u {vreg*(7==c0)} 17.601u {vreg*(7==c1)}
+ 21.200u {vreg*(7==c1)} 21.201u {vreg*(7==c2)} 24.800u {vreg*(7==c2)} 24.801u {vreg*(7==c3)}
+ 28.400u {vreg*(7==c3)} 28.401u {vreg*(7==c4)} 32.000u {vreg*(7==c4)} 32.001u {vreg*(7==c5)}
+ 35.600u {vreg*(7==c5)} 35.601u {vreg*(7==c6)} 39.200u {vreg*(7==c6)} 39.201u {vreg*(7==c7)}
+ 42.800u {vreg*(7==c7)} 42.801u {vreg*(7==c8)} 46.400u {vreg*(7==c8)} 46.401u {vreg*(7==c9)}
+ 50.000u {vreg*(7==c9)} 50.001u {vreg*(7==c10)} 53.600u {vreg*(7==c10)} 53.601u {vreg*(7==c11)}
+ 57.200u {vreg*(7==c11)} 57.201u {vreg*(7==c12)} 60.800u {vreg*(7==c12)} 60.801u {vreg*(7==c13)}
+ 64.400u {vreg*(7==c13)} 64.401u {vreg*(7==c14)} 68.000u {vreg*(7==c14)} 68.001u {vreg*(7==c15)}
+ )
RT7 TS7 TAP7 1k
VT8 TS8 0 PWL(0 {vreg*(8==8)}
+ 14.000u {vreg*(8==8)} 14.001u {vreg*(8==c0)} 17.600u {vreg*(8==c0)} 17.601u {vreg*(8==c1)}
+ 21.200u {vreg*(8==c1)} 21.201u {vreg*(8==c2)} 24.800u {vreg*(8==c2)} 24.801u {vreg*(8==c3)}
+ 28.400u {vreg*(8==c3)} 28.401u {vreg*(8==c4)} 32.000u {vreg*(8==c4)} 32.001u {vreg*(8==c5)}
+ 35.600u {vreg*(8==c5)} 35.601u {vreg*(8==c6)} 39.200u {vreg*(8==c6)} 39.201u {vreg*(8==c7)}
+ 42.800u {vreg*(8==c7)} 42.801u {vreg*(8==c8)} 46.400u {vreg*(8==c8)} 46.401u {vreg*(8==c9)}
+ 50.000u {vreg*(8==c9)} 50.001u {vreg*(8==c10)} 53.600u {vreg*(8==c10)} 53.601u {vreg*(8==c11)}
+ 57.200u {vreg*(8==c11)} 57.201u {vreg*(8==c12)} 60.800u {vreg*(8==c12)} 60.801u {vreg*(8==c13)}
+ 64.400u {vreg*(8==c13)} 64.401u {vreg*(8==c14)} 68.000u {vreg*(8==c14)} 68.001u {vreg*(8==c15)}
+ )
RT8 TS8 TAP8 1k
VT9 TS9 0 PWL(0 {vreg*(9==8)}
+ 14.000u {vreg*(9==8)} 14.001u {vreg*(9==c0)} 17.600u {vreg*(9==c0)} 17.601u {vreg*(9==c1)}
+ 21.200u {vreg*(9==c1)} 21.201u {vreg*(9==c2)} 24.800u {vreg*(9==c2)} 24.801u {vreg*(9==c3)}
+ 28.400u {vreg*(9==c3)} 28.401u {vreg*(9==c4)} 32.000u {vreg*(9==c4)} 32.001u {vreg*(9==c5)}
+ 35.600u {vreg*(9==c5)} 35.601u {vreg*(9==c6)} 39.200u {vreg*(9==c6)} 39.201u {vreg*(9==c7)}
+ 42.800u {vreg*(9==c7)} 42.801u {vreg*(9==c8)} 46.400u {vreg*(9==c8)} 46.401u {vreg*(9==c9)}
+ 50.000u {vreg*(9==c9)} 50.001u {vreg*(9==c10)} 53.600u {vreg*(9==c10)} 53.601u {vreg*(9==c11)}
+ 57.200u {vreg*(9==c11)} 57.201u {vreg*(9==c12)} 60.800u {vreg*(9==c12)} 60.801u {vreg*(9==c13)}
+ 64.400u {vreg*(9==c13)} 64.401u {vreg*(9==c14)} 68.000u {vreg*(9==c14)} 68.001u {vreg*(9==c15)}
+ )
RT9 TS9 TAP9 1k
VT10 TS10 0 PWL(0 {vreg*(10==8)}
+ 14.000u {vreg*(10==8)} 14.001u {vreg*(10==c0)} 17.600u {vreg*(10==c0)} 17.601u {vreg*(10==c1)}
+ 21.200u {vreg*(10==c1)} 21.201u {vreg*(10==c2)} 24.800u {vreg*(10==c2)} 24.801u {vreg*(10==c3)}
+ 28.400u {vreg*(10==c3)} 28.401u {vreg*(10==c4)} 32.000u {vreg*(10==c4)} 32.001u {vreg*(10==c5)}
+ 35.600u {vreg*(10==c5)} 35.601u {vreg*(10==c6)} 39.200u {vreg*(10==c6)} 39.201u {vreg*(10==c7)}
+ 42.800u {vreg*(10==c7)} 42.801u {vreg*(10==c8)} 46.400u {vreg*(10==c8)} 46.401u {vreg*(10==c9)}
+ 50.000u {vreg*(10==c9)} 50.001u {vreg*(10==c10)} 53.600u {vreg*(10==c10)} 53.601u {vreg*(10==c11)}
+ 57.200u {vreg*(10==c11)} 57.201u {vreg*(10==c12)} 60.800u {vreg*(10==c12)} 60.801u {vreg*(10==c13)}
+ 64.400u {vreg*(10==c13)} 64.401u {vreg*(10==c14)} 68.000u {vreg*(10==c14)} 68.001u {vreg*(10==c15)}
+ )
RT10 TS10 TAP10 1k
VT11 TS11 0 PWL(0 {vreg*(11==8)}
+ 14.000u {vreg*(11==8)} 14.001u {vreg*(11==c0)} 17.600u {vreg*(11==c0)} 17.601u {vreg*(11==c1)}
+ 21.200u {vreg*(11==c1)} 21.201u {vreg*(11==c2)} 24.800u {vreg*(11==c2)} 24.801u {vreg*(11==c3)}
+ 28.400u {vreg*(11==c3)} 28.401u {vreg*(11==c4)} 32.000u {vreg*(11==c4)} 32.001u {vreg*(11==c5)}
+ 35.600u {vreg*(11==c5)} 35.601u {vreg*(11==c6)} 39.200u {vreg*(11==c6)} 39.201u {vreg*(11==c7)}
+ 42.800u {vreg*(11==c7)} 42.801u {vreg*(11==c8)} 46.400u {vreg*(11==c8)} 46.401u {vreg*(11==c9)}
+ 50.000u {vreg*(11==c9)} 50.001u {vreg*(11==c10)} 53.600u {vreg*(11==c10)} 53.601u {vreg*(11==c11)}
+ 57.200u {vreg*(11==c11)} 57.201u {vreg*(11==c12)} 60.800u {vreg*(11==c12)} 60.801u {vreg*(11==c13)}
+ 64.400u {vreg*(11==c13)} 64.401u {vreg*(11==c14)} 68.000u {vreg*(11==c14)} 68.001u {vreg*(11==c15)}
+ )
RT11 TS11 TAP11 1k
VT12 TS12 0 PWL(0 {vreg*(12==8)}
+ 14.000u {vreg*(12==8)} 14.001u {vreg*(12==c0)} 17.600u {vreg*(12==c0)} 17.601u {vreg*(12==c1)}
+ 21.200u {vreg*(12==c1)} 21.201u {vreg*(12==c2)} 24.800u {vreg*(12==c2)} 24.801u {vreg*(12==c3)}
+ 28.400u {vreg*(12==c3)} 28.401u {vreg*(12==c4)} 32.000u {vreg*(12==c4)} 32.001u {vreg*(12==c5)}
+ 35.600u {vreg*(12==c5)} 35.601u {vreg*(12==c6)} 39.200u {vreg*(12==c6)} 39.201u {vreg*(12==c7)}
+ 42.800u {vreg*(12==c7)} 42.801u {vreg*(12==c8)} 46.400u {vreg*(12==c8)} 46.401u {vreg*(12==c9)}
+ 50.000u {vreg*(12==c9)} 50.001u {vreg*(12==c10)} 53.600u {vreg*(12==c10)} 53.601u {vreg*(12==c11)}
+ 57.200u {vreg*(12==c11)} 57.201u {vreg*(12==c12)} 60.800u {vreg*(12==c12)} 60.801u {vreg*(12==c13)}
+ 64.400u {vreg*(12==c13)} 64.401u {vreg*(12==c14)} 68.000u {vreg*(12==c14)} 68.001u {vreg*(12==c15)}
+ )
RT12 TS12 TAP12 1k
VT13 TS13 0 PWL(0 {vreg*(13==8)}
+ 14.000u {vreg*(13==8)} 14.001u {vreg*(13==c0)} 17.600u {vreg*(13==c0)} 17.601u {vreg*(13==c1)}
+ 21.200u {vreg*(13==c1)} 21.201u {vreg*(13==c2)} 24.800u {vreg*(13==c2)} 24.801u {vreg*(13==c3)}
+ 28.400u {vreg*(13==c3)} 28.401u {vreg*(13==c4)} 32.000u {vreg*(13==c4)} 32.001u {vreg*(13==c5)}
+ 35.600u {vreg*(13==c5)} 35.601u {vreg*(13==c6)} 39.200u {vreg*(13==c6)} 39.201u {vreg*(13==c7)}
+ 42.800u {vreg*(13==c7)} 42.801u {vreg*(13==c8)} 46.400u {vreg*(13==c8)} 46.401u {vreg*(13==c9)}
+ 50.000u {vreg*(13==c9)} 50.001u {vreg*(13==c10)} 53.600u {vreg*(13==c10)} 53.601u {vreg*(13==c11)}
+ 57.200u {vreg*(13==c11)} 57.201u {vreg*(13==c12)} 60.800u {vreg*(13==c12)} 60.801u {vreg*(13==c13)}
+ 64.400u {vreg*(13==c13)} 64.401u {vreg*(13==c14)} 68.000u {vreg*(13==c14)} 68.001u {vreg*(13==c15)}
+ )
RT13 TS13 TAP13 1k
VT14 TS14 0 PWL(0 {vreg*(14==8)}
+ 14.000u {vreg*(14==8)} 14.001u {vreg*(14==c0)} 17.600u {vreg*(14==c0)} 17.601u {vreg*(14==c1)}
+ 21.200u {vreg*(14==c1)} 21.201u {vreg*(14==c2)} 24.800u {vreg*(14==c2)} 24.801u {vreg*(14==c3)}
+ 28.400u {vreg*(14==c3)} 28.401u {vreg*(14==c4)} 32.000u {vreg*(14==c4)} 32.001u {vreg*(14==c5)}
+ 35.600u {vreg*(14==c5)} 35.601u {vreg*(14==c6)} 39.200u {vreg*(14==c6)} 39.201u {vreg*(14==c7)}
+ 42.800u {vreg*(14==c7)} 42.801u {vreg*(14==c8)} 46.400u {vreg*(14==c8)} 46.401u {vreg*(14==c9)}
+ 50.000u {vreg*(14==c9)} 50.001u {vreg*(14==c10)} 53.600u {vreg*(14==c10)} 53.601u {vreg*(14==c11)}
+ 57.200u {vreg*(14==c11)} 57.201u {vreg*(14==c12)} 60.800u {vreg*(14==c12)} 60.801u {vreg*(14==c13)}
+ 64.400u {vreg*(14==c13)} 64.401u {vreg*(14==c14)} 68.000u {vreg*(14==c14)} 68.001u {vreg*(14==c15)}
+ )
RT14 TS14 TAP14 1k
VT15 TS15 0 PWL(0 {vreg*(15==8)}
+ 14.000u {vreg*(15==8)} 14.001u {vreg*(15==c0)} 17.600u {vreg*(15==c0)} 17.601u {vreg*(15==c1)}
+ 21.200u {vreg*(15==c1)} 21.201u {vreg*(15==c2)} 24.800u {vreg*(15==c2)} 24.801u {vreg*(15==c3)}
+ 28.400u {vreg*(15==c3)} 28.401u {vreg*(15==c4)} 32.000u {vreg*(15==c4)} 32.001u {vreg*(15==c5)}
+ 35.600u {vreg*(15==c5)} 35.601u {vreg*(15==c6)} 39.200u {vreg*(15==c6)} 39.201u {vreg*(15==c7)}
+ 42.800u {vreg*(15==c7)} 42.801u {vreg*(15==c8)} 46.400u {vreg*(15==c8)} 46.401u {vreg*(15==c9)}
+ 50.000u {vreg*(15==c9)} 50.001u {vreg*(15==c10)} 53.600u {vreg*(15==c10)} 53.601u {vreg*(15==c11)}
+ 57.200u {vreg*(15==c11)} 57.201u {vreg*(15==c12)} 60.800u {vreg*(15==c12)} 60.801u {vreg*(15==c13)}
+ 64.400u {vreg*(15==c13)} 64.401u {vreg*(15==c14)} 68.000u {vreg*(15==c14)} 68.001u {vreg*(15==c15)}
+ )
RT15 TS15 TAP15 1k
.control
set num_threads=1
* control state lives in its own plot; each transient's results are copied in from its plot
setplot new
set sp = $curplot
* the corner's levels, and the replicas' drops (RF1 peaks at vdd + rf1_top; its trough is rf1_bottom)
tran 10n 1u
set tp = $curplot
meas tran vdd_m avg v(svdd) from=0.2u to=1u
meas tran vreg_m avg v(svreg) from=0.2u to=1u
meas tran rf1_top avg v(vdt) from=0.2u to=1u
meas tran rf1_bottom avg v(vdb) from=0.2u to=1u
setplot $sp
let vdd_v = {$tp}.vdd_m
let vreg_v = {$tp}.vreg_m
echo "sched vdd=$&vdd_v vreg=$&vreg_v"
* ---- bisection: lo = largest non-flipping index, hi = smallest flipping index, per code
let lo = vector(16)*0
let hi = vector(16)*0 + 0.25
let idle0 = vector(16)*0
let lvl = vector(16)*0 + 0.1
let run = 1
while run le 7
  * this run's windows: every code in run 1, then the codes reading idle
  let nw = 0
  let k = 0
  while k lt 16
    let use = (run eq 1) or (idle0[k] eq 0)
    if use
      if run gt 1
        let lvl[k] = (lo[k] + hi[k])/2
      end
      let lv = lvl[k]
      alterparam c$&nw = $&k
      alterparam m$&nw = $&lv
      let nw = nw + 1
    end
    let k = k + 1
  end
  * the unused windows keep the last code and no dip
  let kl = k - 1
  let w = nw
  while w lt 16
    alterparam c$&w = $&kl
    alterparam m$&w = 0
    let w = w + 1
  end
  set runs = "$&run"
  reset
  let tstop = 14.0u + nw*3.6u
  tran 4n $&tstop
  set tp = $curplot
  wrdata trim_run_$runs v(data) v(xdem.L) v(xdem.ENV) v(vrect) v(xdem.VAVE) v(xdem.M) v(pgood)
  setplot $sp
  * read each window and move the brackets
  let w = 0
  let k = 0
  while k lt 16
    let use = (run eq 1) or (idle0[k] eq 0)
    if use
      let tw = 14.0u + w*3.6u
      let ta = tw + 0.75u
      let tb = tw + 0.95u
      let tc = tw + 1.0u
      let td = tw + 2.5u
      set tas = "$&ta"
      set tbs = "$&tb"
      set tcs = "$&tc"
      set tds = "$&td"
      setplot $tp
      meas tran didle avg v(data) from=$tas to=$tbs
      meas tran dmin min v(data) from=$tcs to=$tds
      setplot $sp
      let didle = {$tp}.didle
      let dmin = {$tp}.dmin
      let lv = lvl[k]
      echo "sched run=$&run win=$&w code=$&k m=$&lv tw=$&tw"
      if didle lt vreg_v/2
        let idle0[k] = 1
      else
        if dmin lt vreg_v/2
          let hi[k] = lv
        else
          let lo[k] = lv
        end
      end
      let w = w + 1
    end
    let k = k + 1
  end
  let run = run + 1
end
echo "sched done"
* measure/dip.py reads code 8 over the 16-bit pattern from the trim bench (its untrimmed staircase, coil and
* rect at the corner); this bench holds the core alone on a bench carrier and runs none
echo "sched untrimmed skipped: the demod bench runs no pattern (the trim bench reads the untrimmed index)"
.endc
.end

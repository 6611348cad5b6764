* trim: smallest EMF dip that flips DATA, for each trim code of demod_core, fed by coil and rect
*
* Circuit: the bench coil (benches/coil.inc) and the rect cell drive RF1 of one demod_core, which has
* its own envelope detector on RF1. The coil and rect themselves make the envelope (rather than a bench
* AM source): the dip per index is then the one that the doubler gives at the corner, with its loading,
* clamping and time constant, and the index that flips DATA is read in the same circuit that makes it.
* VRECT carries 1 mA plus 45 uA (the core's quiescent budget less this block's own share, which it
* takes from RF1). The EMF is found for VRECT = vdd (secant, at most 6 short runs). DATA loads one
* sky130_fd_sc_hd__dfrtp_1 D pin. TAPk and PGOOD come from VREG-level sources through 1 kohm.
*
* Each run: PGOOD rises at 4 us, VAVE acquires until 14 us; then up to 16 windows of 3.6 us, one
* code each (ascending): the code is set at the window start, DATA is read idle at +0.75..0.95 us, and
* the EMF dips by the window's index m for 1 us (one bit, 50 ns edges) from +1.0 us. Bisection, at most
* 7 runs: the first tries m = 10% on every code (and gives the found code and the delay); then each
* code reading idle is bisected between its largest non-flipping and smallest flipping index.
* measure/dip.py computes every figure from the waveforms (trim_run_N) and the schedule lines printed here.
*
.include $ROOT/benches/coil.inc
* KLU, ngspice's other sparse solver: 7% less time than its default one (the same run.sp at tt, 2026-12-23
* 08:45: step_of_dip, found_code and untrimmed index equal, the other figures within 4%; this bench runs 13
* times in CI)
.options klu
* bypass: ngspice skips a device whose terminal voltages moved less than its tolerances since the last
* iteration (SPICE3's default; ngspice's is off). Most of the ladder's switches and inverters sit still in a
* window. The run.sp of the CI run of e001a7b at tt, by hand with and without it (2026-12-23 14:19-14:24):
* every bracket of every code equal, so step_of_dip, found_code and untrimmed_index_pct equal; inv_delay_ns
* 229.1 and 231.1, env_dip_pct 14.106 and 14.098; 302 and 231 s of CPU
.option bypass=1
.param emf=0.47 ilo=1.045m
.param c0=0 c1=1 c2=2 c3=3 c4=4 c5=5 c6=6 c7=7 c8=8 c9=9 c10=10 c11=11 c12=12 c13=13 c14=14 c15=15
.param m0=0.1 m1=0.1 m2=0.1 m3=0.1 m4=0.1 m5=0.1 m6=0.1 m7=0.1 m8=0.1 m9=0.1 m10=0.1 m11=0.1 m12=0.1 m13=0.1 m14=0.1 m15=0.1
Xcoil RF1 RF2 EMFV coil
Xrect RF1 RF2 VRECT 0 RFT RFB rect
* the load: a constant current from VRECT, switched on after the field
Iload VRECT 0 PWL(0 0 1u 0 2u {ilo})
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
* the EMF amplitude: field on in 1 us, then one dip of index m<w> per window
Vemf EMFV 0 PWL(0 0
+ 1u {emf} 15.000u {emf} 15.050u {emf*(1-m0)} 16.000u {emf*(1-m0)}
+ 16.050u {emf} 18.600u {emf} 18.650u {emf*(1-m1)} 19.600u {emf*(1-m1)}
+ 19.650u {emf} 22.200u {emf} 22.250u {emf*(1-m2)} 23.200u {emf*(1-m2)}
+ 23.250u {emf} 25.800u {emf} 25.850u {emf*(1-m3)} 26.800u {emf*(1-m3)}
+ 26.850u {emf} 29.400u {emf} 29.450u {emf*(1-m4)} 30.400u {emf*(1-m4)}
+ 30.450u {emf} 33.000u {emf} 33.050u {emf*(1-m5)} 34.000u {emf*(1-m5)}
+ 34.050u {emf} 36.600u {emf} 36.650u {emf*(1-m6)} 37.600u {emf*(1-m6)}
+ 37.650u {emf} 40.200u {emf} 40.250u {emf*(1-m7)} 41.200u {emf*(1-m7)}
+ 41.250u {emf} 43.800u {emf} 43.850u {emf*(1-m8)} 44.800u {emf*(1-m8)}
+ 44.850u {emf} 47.400u {emf} 47.450u {emf*(1-m9)} 48.400u {emf*(1-m9)}
+ 48.450u {emf} 51.000u {emf} 51.050u {emf*(1-m10)} 52.000u {emf*(1-m10)}
+ 52.050u {emf} 54.600u {emf} 54.650u {emf*(1-m11)} 55.600u {emf*(1-m11)}
+ 55.650u {emf} 58.200u {emf} 58.250u {emf*(1-m12)} 59.200u {emf*(1-m12)}
+ 59.250u {emf} 61.800u {emf} 61.850u {emf*(1-m13)} 62.800u {emf*(1-m13)}
+ 62.850u {emf} 65.400u {emf} 65.450u {emf*(1-m14)} 66.400u {emf*(1-m14)}
+ 66.450u {emf} 69.000u {emf} 69.050u {emf*(1-m15)} 70.000u {emf*(1-m15)}
+ 70.050u {emf}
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
* the kit's mismatch switch, 1 in a mismatch sample: the untrimmed staircase below runs at the corners only
.csparam mcmm = {MC_MM_SWITCH}
.control
set num_threads=1
* control state lives in its own plot; each transient's results are copied in from its plot
setplot new
set sp = $curplot
* ---- EMF for VRECT = vdd: secant on the settled VRECT (5.5..7 us), at most 6 runs
let e1 = 0.47
alterparam emf = $&e1
reset
tran 4n 7u
set tp = $curplot
meas tran vdd_m avg v(svdd) from=1u to=2u
meas tran vreg_m avg v(svreg) from=1u to=2u
meas tran vr avg v(vrect) from=5.5u to=7u
setplot $sp
let vdd_v = {$tp}.vdd_m
let vreg_v = {$tp}.vreg_m
let v1 = {$tp}.vr
let e2 = e1*(vdd_v + 4.5)/(v1 + 4.5)
let v2 = v1
let n = 1
let err = abs(v1 - vdd_v)
while (err gt 0.01*vdd_v) and (n lt 6)
  alterparam emf = $&e2
  reset
  tran 4n 7u
  set tp = $curplot
  meas tran vr avg v(vrect) from=5.5u to=7u
  setplot $sp
  let v2 = {$tp}.vr
  let slope = (v2 - v1)/(e2 - e1)
  if slope lt 1
    let slope = 18
  end
  let e1 = e2
  let v1 = v2
  let e2 = e2 + (vdd_v - v2)/slope
  let err = abs(v2 - vdd_v)
  let n = n + 1
end
let emf_v = e1
let vrect_v = v1
echo "sched vdd=$&vdd_v vreg=$&vreg_v"
echo "emf_v = $&emf_v"
echo "vrect_v = $&vrect_v"
alterparam emf = $&emf_v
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
  tran 2n $&tstop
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
* ---- untrimmed: code 8 (the search's reset code) over the 16-bit pattern 0100 1101 0000 1111 at an index
* staircase (measure/dip.py untrimmed_index_pct: the smallest index at which code 8 reads it with no error).
* Six copies, highest first: 10% (the locked rows' index, or 0.5 pp above the rest if that is higher), then
* five 0.5 pp apart from g0 + 1 pp down to g0 - 1 pp, g0 the 0.5-pp grid point nearest twice code 8's
* smallest flipping single dip (hi[8]). Code 8 sits near its trip, so it reads a window of indices: by hand
* (2026-12-24 05:30-05:35, this circuit at code 8 over 10 and 11 copies; 05:38-05:42, signoff sim trim at
* tt) it decoded 3.5-6 / 5-8 / 2-4 % at tt / ss_cold / ff_hot, failing at 3 / 4 / 1.5 % below and at
* 8 / 10 / 5 % above (a lone 1 after a 0 lost): the lower edge lay at 1.6 to 2.3 times the flipping dip
* (1.56 / 2.19 / 0.94 %). Field on as in the search, PGOOD at 4 us, copies from 16 us, 18 us apart (16 bits,
* 2 us of idle carrier), 50 ns edges. Not in a mismatch sample (no samples row reads it): 123 us of this
* circuit at each corner.
if mcmm eq 0
  if idle0[8] eq 0
    let g0 = floor(2*hi[8]/0.005 + 0.5)*0.005
    * the lowest copy at 0.5% at least
    if g0 lt 0.015
      let g0 = 0.015
    end
    let nu = 6
    alterparam c0 = 8
    alterparam c1 = 8
    alterparam c2 = 8
    alterparam c3 = 8
    alterparam c4 = 8
    alterparam c5 = 8
    alterparam c6 = 8
    alterparam c7 = 8
    alterparam c8 = 8
    alterparam c9 = 8
    alterparam c10 = 8
    alterparam c11 = 8
    alterparam c12 = 8
    alterparam c13 = 8
    alterparam c14 = 8
    alterparam c15 = 8
    reset
    * the EMF: field on in 1 us, then each copy's runs of zeros (start bit zs, length zl) dipped by its index
    compose zs values 0 2 6 8
    compose zl values 1 2 1 4
    let upts = vector(2*(2 + 16*nu))
    let upts[2] = 1u
    let upts[3] = emf_v
    let ip = 4
    let j = 0
    while j lt nu
      let mj = g0 + 0.01 - 0.005*(j - 1)
      if j eq 0
        let mj = 0.10
        if g0 + 0.015 gt 0.10
          let mj = g0 + 0.015
        end
      end
      let tj = 16u + j*18u
      echo "sched untrimmed copy=$&j m=$&mj t=$&tj"
      let z = 0
      while z lt 4
        let ta = tj + zs[z]*1u
        let tb = ta + zl[z]*1u
        let upts[ip] = ta
        let upts[ip+1] = emf_v
        let upts[ip+2] = ta + 50n
        let upts[ip+3] = emf_v*(1 - mj)
        let upts[ip+4] = tb
        let upts[ip+5] = emf_v*(1 - mj)
        let upts[ip+6] = tb + 50n
        let upts[ip+7] = emf_v
        let ip = ip + 8
        let z = z + 1
      end
      let j = j + 1
    end
    alter @vemf[pwl] = upts
    let tstop = 16u + (nu - 1)*18u + 17u
    tran 2n $&tstop
    set wr_singlescale
    set wr_vecnames
    wrdata trim_untrimmed v(data) v(vreg)
    setplot $sp
    echo "sched untrimmed done"
  else
    echo "sched untrimmed skipped: code 8 reads DATA = 0 with no dip"
  end
else
  echo "sched untrimmed skipped: a mismatch sample"
end
.endc
.end

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ldo: PMOS-pass regulator, VREG = 1.95 VREF = 1.765 V at tt} 0 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDH}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VREF}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=IB}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=VREG}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=GND}
T {Error amplifier: degenerated native pair MI1, MI2 on tails MT1, MT2, mirror load ML1, ML2} 160 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 64 0 0 {name=MB0 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 220 34 220 14 {lab=IB}
C {devices/lab_pin.sym} 220 14 0 1 {name=l1 sig_type=std_logic lab=IB}
N 180 64 160 64 {lab=IB}
C {devices/lab_pin.sym} 160 64 0 0 {name=l2 sig_type=std_logic lab=IB}
N 220 94 220 114 {lab=GND}
C {devices/lab_pin.sym} 220 114 0 1 {name=l3 sig_type=std_logic lab=GND}
N 220 64 310 64 {lab=GND}
C {devices/lab_pin.sym} 310 64 0 1 {name=l4 sig_type=std_logic lab=GND}
T {MB0 2/4: diode for IB (1 uA)} 160 134 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 64 0 0 {name=MT1 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 580 34 580 14 {lab=S1}
C {devices/lab_pin.sym} 580 14 0 1 {name=l5 sig_type=std_logic lab=S1}
N 540 64 520 64 {lab=IB}
C {devices/lab_pin.sym} 520 64 0 0 {name=l6 sig_type=std_logic lab=IB}
N 580 94 580 114 {lab=GND}
C {devices/lab_pin.sym} 580 114 0 1 {name=l7 sig_type=std_logic lab=GND}
N 580 64 670 64 {lab=GND}
C {devices/lab_pin.sym} 670 64 0 1 {name=l8 sig_type=std_logic lab=GND}
T {MT1, MT2 2/4: 1 uA tail each side} 520 134 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 64 0 0 {name=MT2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 940 34 940 14 {lab=S2}
C {devices/lab_pin.sym} 940 14 0 1 {name=l9 sig_type=std_logic lab=S2}
N 900 64 880 64 {lab=IB}
C {devices/lab_pin.sym} 880 64 0 0 {name=l10 sig_type=std_logic lab=IB}
N 940 94 940 114 {lab=GND}
C {devices/lab_pin.sym} 940 114 0 1 {name=l11 sig_type=std_logic lab=GND}
N 940 64 1030 64 {lab=GND}
C {devices/lab_pin.sym} 1030 64 0 1 {name=l12 sig_type=std_logic lab=GND}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1280 64 0 0 {name=MI1 W=8 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
N 1300 34 1300 14 {lab=VX1}
C {devices/lab_pin.sym} 1300 14 0 1 {name=l13 sig_type=std_logic lab=VX1}
N 1260 64 1240 64 {lab=VREFD}
C {devices/lab_pin.sym} 1240 64 0 0 {name=l14 sig_type=std_logic lab=VREFD}
N 1300 94 1300 114 {lab=S1}
C {devices/lab_pin.sym} 1300 114 0 1 {name=l15 sig_type=std_logic lab=S1}
N 1300 64 1390 64 {lab=GND}
C {devices/lab_pin.sym} 1390 64 0 1 {name=l16 sig_type=std_logic lab=GND}
T {MI1, MI2 8/3 native: input pair, works at VREF 0.9 V (MI1 on VREFD)} 1240 134 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1640 64 0 0 {name=MI2 W=8 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
N 1660 34 1660 14 {lab=X}
C {devices/lab_pin.sym} 1660 14 0 1 {name=l17 sig_type=std_logic lab=X}
N 1620 64 1600 64 {lab=FB}
C {devices/lab_pin.sym} 1600 64 0 0 {name=l18 sig_type=std_logic lab=FB}
N 1660 94 1660 114 {lab=S2}
C {devices/lab_pin.sym} 1660 114 0 1 {name=l19 sig_type=std_logic lab=S2}
N 1660 64 1750 64 {lab=GND}
C {devices/lab_pin.sym} 1750 64 0 1 {name=l20 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2000 64 0 0 {name=RDEG W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
N 2000 34 2000 14 {lab=S1}
C {devices/lab_pin.sym} 2000 14 0 1 {name=l21 sig_type=std_logic lab=S1}
N 2000 94 2000 114 {lab=S2}
C {devices/lab_pin.sym} 2000 114 0 1 {name=l22 sig_type=std_logic lab=S2}
N 1980 64 1960 64 {lab=GND}
C {devices/lab_pin.sym} 1960 64 0 0 {name=l23 sig_type=std_logic lab=GND}
T {RDEG 167k: degeneration, gm1 about 9 uS: HF gain gm1 RZ about 14} 1960 134 0 0 0.15 0.15 {}
T {from FB to PG, set by PM at 1 mA} 1960 143 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2360 64 0 0 {name=ML1 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 2380 34 2380 14 {lab=VDH}
C {devices/lab_pin.sym} 2380 14 0 1 {name=l24 sig_type=std_logic lab=VDH}
N 2340 64 2320 64 {lab=VX1}
C {devices/lab_pin.sym} 2320 64 0 0 {name=l25 sig_type=std_logic lab=VX1}
N 2380 94 2380 114 {lab=VX1}
C {devices/lab_pin.sym} 2380 114 0 1 {name=l26 sig_type=std_logic lab=VX1}
N 2380 64 2470 64 {lab=VDH}
C {devices/lab_pin.sym} 2470 64 0 1 {name=l27 sig_type=std_logic lab=VDH}
T {ML1, ML2 4/4: mirror load} 2320 134 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2720 64 0 0 {name=ML2 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 2740 34 2740 14 {lab=VDH}
C {devices/lab_pin.sym} 2740 14 0 1 {name=l28 sig_type=std_logic lab=VDH}
N 2700 64 2680 64 {lab=VX1}
C {devices/lab_pin.sym} 2680 64 0 0 {name=l29 sig_type=std_logic lab=VX1}
N 2740 94 2740 114 {lab=X}
C {devices/lab_pin.sym} 2740 114 0 1 {name=l30 sig_type=std_logic lab=X}
N 2740 64 2830 64 {lab=VDH}
C {devices/lab_pin.sym} 2830 64 0 1 {name=l31 sig_type=std_logic lab=VDH}
T {Second stage MD with gate load RG and Miller compensation RZ, CC; pass device MPASS} 160 252 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 316 0 0 {name=MD W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 220 286 220 266 {lab=PG}
C {devices/lab_pin.sym} 220 266 0 1 {name=l32 sig_type=std_logic lab=PG}
N 180 316 160 316 {lab=X}
C {devices/lab_pin.sym} 160 316 0 0 {name=l33 sig_type=std_logic lab=X}
N 220 346 220 366 {lab=GND}
C {devices/lab_pin.sym} 220 366 0 1 {name=l34 sig_type=std_logic lab=GND}
N 220 316 310 316 {lab=GND}
C {devices/lab_pin.sym} 310 316 0 1 {name=l35 sig_type=std_logic lab=GND}
T {MD 4/1: second stage, pulls the pass gate to ground at 1 mA} 160 386 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 560 316 0 0 {name=RG W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
N 560 286 560 266 {lab=VDH}
C {devices/lab_pin.sym} 560 266 0 1 {name=l36 sig_type=std_logic lab=VDH}
N 560 346 560 366 {lab=PG}
C {devices/lab_pin.sym} 560 366 0 1 {name=l37 sig_type=std_logic lab=PG}
N 540 316 520 316 {lab=GND}
C {devices/lab_pin.sym} 520 316 0 0 {name=l38 sig_type=std_logic lab=GND}
T {RG 204k: gate load, 4-8 uA; pulls PG up within 0.3 us at a 1 ->} 520 386 0 0 0.15 0.15 {}
T {0 mA step (overshoot < 1.95 V, ff_hot)} 520 395 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 920 316 0 0 {name=RZ W=0.35 L=1700 model=res_high_po spiceprefix=X mult=1}
N 920 286 920 266 {lab=X}
C {devices/lab_pin.sym} 920 266 0 1 {name=l39 sig_type=std_logic lab=X}
N 920 346 920 366 {lab=XZ}
C {devices/lab_pin.sym} 920 366 0 1 {name=l40 sig_type=std_logic lab=XZ}
N 900 316 880 316 {lab=GND}
C {devices/lab_pin.sym} 880 316 0 0 {name=l41 sig_type=std_logic lab=GND}
T {RZ 1.58M: zero with CC at 25 kHz, below the 0 mA crossover} 880 386 0 0 0.15 0.15 {}
T {(about 180 kHz); RZ x Cx pole stays above 5 MHz} 880 395 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 316 0 0 {name=CC model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
N 1280 286 1280 266 {lab=XZ}
C {devices/lab_pin.sym} 1280 266 0 1 {name=l42 sig_type=std_logic lab=XZ}
N 1280 346 1280 366 {lab=PG}
C {devices/lab_pin.sym} 1280 366 0 1 {name=l43 sig_type=std_logic lab=PG}
T {CC 4 pF: Miller integrator around MD; small, so PG slews 0.6 V} 1240 386 0 0 0.15 0.15 {}
T {within 1 us at a load step} 1240 395 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1640 316 0 0 {name=MPASS W=160 L=0.5 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1660 286 1660 266 {lab=VDH}
C {devices/lab_pin.sym} 1660 266 0 1 {name=l44 sig_type=std_logic lab=VDH}
N 1620 316 1600 316 {lab=PG}
C {devices/lab_pin.sym} 1600 316 0 0 {name=l45 sig_type=std_logic lab=PG}
N 1660 346 1660 366 {lab=VREG}
C {devices/lab_pin.sym} 1660 366 0 1 {name=l46 sig_type=std_logic lab=VREG}
N 1660 316 1750 316 {lab=VDH}
C {devices/lab_pin.sym} 1750 316 0 1 {name=l47 sig_type=std_logic lab=VDH}
T {MPASS 160/0.5: 1 mA at Vsd 0.23 V with the gate at 0.5 V,} 1600 386 0 0 0.15 0.15 {}
T {ss_cold (VDH 2.0 V)} 1600 395 0 0 0.15 0.15 {}
T {Feedback divider RF1, RF2 and output capacitor COUT1..8} 160 504 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 568 0 0 {name=RF1 W=0.35 L=92.5 model=res_high_po spiceprefix=X mult=1}
N 200 538 200 518 {lab=VREG}
C {devices/lab_pin.sym} 200 518 0 1 {name=l48 sig_type=std_logic lab=VREG}
N 200 598 200 618 {lab=FB}
C {devices/lab_pin.sym} 200 618 0 1 {name=l49 sig_type=std_logic lab=FB}
N 180 568 160 568 {lab=GND}
C {devices/lab_pin.sym} 160 568 0 0 {name=l50 sig_type=std_logic lab=GND}
T {RF1/RF2 86k/90k: FB = 0.512 VREG, VREG 1.765 V at tt; 10 uA} 160 638 0 0 0.15 0.15 {}
T {bleed keeps the pass gm up at no load} 160 647 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 560 568 0 0 {name=RF2 W=0.35 L=97 model=res_high_po spiceprefix=X mult=1}
N 560 538 560 518 {lab=FB}
C {devices/lab_pin.sym} 560 518 0 1 {name=l51 sig_type=std_logic lab=FB}
N 560 598 560 618 {lab=GND}
C {devices/lab_pin.sym} 560 618 0 1 {name=l52 sig_type=std_logic lab=GND}
N 540 568 520 568 {lab=GND}
C {devices/lab_pin.sym} 520 568 0 0 {name=l53 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 568 0 0 {name=COUT1 model=cap_mim_m3_1 W=224 L=224 MF=1 spiceprefix=X}
N 920 538 920 518 {lab=VREG}
C {devices/lab_pin.sym} 920 518 0 1 {name=l54 sig_type=std_logic lab=VREG}
N 920 598 920 618 {lab=GND}
C {devices/lab_pin.sym} 920 618 0 1 {name=l55 sig_type=std_logic lab=GND}
T {COUT1..8 8 x 100 pF: dominant output pole; a 1 mA step falls} 880 638 0 0 0.15 0.15 {}
T {1.25 mV/ns, VREG stays above 1.60 V until the loop answers} 880 647 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 568 0 0 {name=COUT2 model=cap_mim_m3_1 W=224 L=224 MF=1 spiceprefix=X}
N 1280 538 1280 518 {lab=VREG}
C {devices/lab_pin.sym} 1280 518 0 1 {name=l56 sig_type=std_logic lab=VREG}
N 1280 598 1280 618 {lab=GND}
C {devices/lab_pin.sym} 1280 618 0 1 {name=l57 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 568 0 0 {name=COUT3 model=cap_mim_m3_1 W=224 L=224 MF=1 spiceprefix=X}
N 1640 538 1640 518 {lab=VREG}
C {devices/lab_pin.sym} 1640 518 0 1 {name=l58 sig_type=std_logic lab=VREG}
N 1640 598 1640 618 {lab=GND}
C {devices/lab_pin.sym} 1640 618 0 1 {name=l59 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 568 0 0 {name=COUT4 model=cap_mim_m3_1 W=224 L=224 MF=1 spiceprefix=X}
N 2000 538 2000 518 {lab=VREG}
C {devices/lab_pin.sym} 2000 518 0 1 {name=l60 sig_type=std_logic lab=VREG}
N 2000 598 2000 618 {lab=GND}
C {devices/lab_pin.sym} 2000 618 0 1 {name=l61 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2360 568 0 0 {name=COUT5 model=cap_mim_m3_1 W=224 L=224 MF=1 spiceprefix=X}
N 2360 538 2360 518 {lab=VREG}
C {devices/lab_pin.sym} 2360 518 0 1 {name=l62 sig_type=std_logic lab=VREG}
N 2360 598 2360 618 {lab=GND}
C {devices/lab_pin.sym} 2360 618 0 1 {name=l63 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 568 0 0 {name=COUT6 model=cap_mim_m3_1 W=224 L=224 MF=1 spiceprefix=X}
N 2720 538 2720 518 {lab=VREG}
C {devices/lab_pin.sym} 2720 518 0 1 {name=l64 sig_type=std_logic lab=VREG}
N 2720 598 2720 618 {lab=GND}
C {devices/lab_pin.sym} 2720 618 0 1 {name=l65 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 756 0 0 {name=COUT7 model=cap_mim_m3_1 W=224 L=224 MF=1 spiceprefix=X}
N 200 726 200 706 {lab=VREG}
C {devices/lab_pin.sym} 200 706 0 1 {name=l66 sig_type=std_logic lab=VREG}
N 200 786 200 806 {lab=GND}
C {devices/lab_pin.sym} 200 806 0 1 {name=l67 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 756 0 0 {name=COUT8 model=cap_mim_m3_1 W=224 L=224 MF=1 spiceprefix=X}
N 560 726 560 706 {lab=VREG}
C {devices/lab_pin.sym} 560 706 0 1 {name=l68 sig_type=std_logic lab=VREG}
N 560 786 560 806 {lab=GND}
C {devices/lab_pin.sym} 560 806 0 1 {name=l69 sig_type=std_logic lab=GND}
T {Estimated wire loads (long nets)} 160 926 0 0 0.25 0.25 {}
C {devices/capa.sym} 200 990 0 0 {name=Cw_PG value=20f m=1}
N 200 960 200 940 {lab=PG}
C {devices/lab_pin.sym} 200 940 0 1 {name=l70 sig_type=std_logic lab=PG}
N 200 1020 200 1040 {lab=GND}
C {devices/lab_pin.sym} 200 1040 0 1 {name=l71 sig_type=std_logic lab=GND}
T {Cw_PG: pass gate PG along MPASS's 16 fingers and back to MD,} 160 1060 0 0 0.15 0.15 {}
T {about 130 um} 160 1069 0 0 0.15 0.15 {}
T {Reference lag RREF1, RREF2, CREF: the POR's VREF leads the LDO's VREFD (design review R3-4)} 160 1160 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 1224 0 0 {name=RREF1 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
N 200 1194 200 1174 {lab=VREF}
C {devices/lab_pin.sym} 200 1174 0 1 {name=l80 sig_type=std_logic lab=VREF}
N 200 1254 200 1274 {lab=VRM1}
C {devices/lab_pin.sym} 200 1274 0 1 {name=l81 sig_type=std_logic lab=VRM1}
N 180 1224 160 1224 {lab=GND}
C {devices/lab_pin.sym} 160 1224 0 0 {name=l82 sig_type=std_logic lab=GND}
T {RREF1..4 4 x 0.93M = 3.7M: with CREF, tau 4 us; its charging current loads} 160 1294 0 0 0.15 0.15 {}
T {the reference's 0.2M output by 5 % of VREF - VREFD at most; no DC current (MI1's gate)} 160 1303 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 560 1224 0 0 {name=RREF2 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
N 560 1194 560 1174 {lab=VRM1}
C {devices/lab_pin.sym} 560 1174 0 1 {name=l83 sig_type=std_logic lab=VRM1}
N 560 1254 560 1274 {lab=VRM2}
C {devices/lab_pin.sym} 560 1274 0 1 {name=l84 sig_type=std_logic lab=VRM2}
N 540 1224 520 1224 {lab=GND}
C {devices/lab_pin.sym} 520 1224 0 0 {name=l85 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 920 1224 0 0 {name=RREF3 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
N 920 1194 920 1174 {lab=VRM2}
C {devices/lab_pin.sym} 920 1174 0 1 {name=l86 sig_type=std_logic lab=VRM2}
N 920 1254 920 1274 {lab=VRM3}
C {devices/lab_pin.sym} 920 1274 0 1 {name=l87 sig_type=std_logic lab=VRM3}
N 900 1224 880 1224 {lab=GND}
C {devices/lab_pin.sym} 880 1224 0 0 {name=l88 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1280 1224 0 0 {name=RREF4 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
N 1280 1194 1280 1174 {lab=VRM3}
C {devices/lab_pin.sym} 1280 1174 0 1 {name=l89 sig_type=std_logic lab=VRM3}
N 1280 1254 1280 1274 {lab=VREFD}
C {devices/lab_pin.sym} 1280 1274 0 1 {name=l90 sig_type=std_logic lab=VREFD}
N 1260 1224 1240 1224 {lab=GND}
C {devices/lab_pin.sym} 1240 1224 0 0 {name=l91 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1224 0 0 {name=CREF model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
N 1640 1194 1640 1174 {lab=VREFD}
C {devices/lab_pin.sym} 1640 1174 0 1 {name=l92 sig_type=std_logic lab=VREFD}
N 1640 1254 1640 1274 {lab=GND}
C {devices/lab_pin.sym} 1640 1274 0 1 {name=l93 sig_type=std_logic lab=GND}
T {CREF 1.1 pF: VREFD lags VREF by 4 us, so while VREF rises VREG = 1.95 VREFD stays} 1600 1294 0 0 0.15 0.15 {}
T {under the POR's trip 1.71 VREF: PGOOD waits for VREG (1 us ramp: 1.11 V at PGOOD before)} 1600 1303 0 0 0.15 0.15 {}

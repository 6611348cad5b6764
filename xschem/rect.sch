v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rect: Delon voltage doubler (Cs1 VRECT-RF2, Cs2 RF2-GND, one diode-connected 5 V device per branch)} 0 -152 0 0 0.4 0.4 {}
T {Top branch: RF1 -> VRECT charges Cs1 on the positive half cycle; bottom branch: GND -> RF1 charges Cs2 on the negative one.} 0 -76 0 0 0.2 0.2 {}
T {VRECT = 2 x (coil amplitude - Vd). Each diode blocks VRECT plus the other's drop across its oxide: the gates sit on VGT, VGB (threshold-compensated, below) to cut both drops.} 0 -60 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=RF1}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=RF2}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=VRECT}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=GND}
T {Diodes: MTOP with its well switch MW1, MW2 (top branch), MBOT (bottom branch)} 160 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 64 0 0 {name=MTOP W=400 L=0.5 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 220 34 220 14 {lab=RF1}
C {devices/lab_pin.sym} 220 14 0 1 {name=l1 sig_type=std_logic lab=RF1}
N 180 64 160 64 {lab=VGT}
C {devices/lab_pin.sym} 160 64 0 0 {name=l2 sig_type=std_logic lab=VGT}
N 220 94 220 114 {lab=VRECT}
C {devices/lab_pin.sym} 220 114 0 1 {name=l3 sig_type=std_logic lab=VRECT}
N 220 64 310 64 {lab=NW}
C {devices/lab_pin.sym} 310 64 0 1 {name=l4 sig_type=std_logic lab=NW}
T {MTOP: W = 400u nf = 40: Vd 1.14 V tt, 1.29 V ss_cold at 1 mA DC;} 160 134 0 0 0.15 0.15 {}
T {L = 0.5 for the least drop; body on the switched well NW; gate on VGT = VRECT - Vsg(MREPT), not VRECT} 160 143 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 64 0 0 {name=MW1 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 580 34 580 14 {lab=RF1}
C {devices/lab_pin.sym} 580 14 0 1 {name=l5 sig_type=std_logic lab=RF1}
N 540 64 520 64 {lab=VGT}
C {devices/lab_pin.sym} 520 64 0 0 {name=l6 sig_type=std_logic lab=VGT}
N 580 94 580 114 {lab=NW}
C {devices/lab_pin.sym} 580 114 0 1 {name=l7 sig_type=std_logic lab=NW}
N 580 64 670 64 {lab=NW}
C {devices/lab_pin.sym} 670 64 0 1 {name=l8 sig_type=std_logic lab=NW}
T {MW1: W = 10u: ties the n-well NW to RF1 while RF1 > VRECT} 520 134 0 0 0.15 0.15 {}
T {(conduction); 2u left 0.45 V forward at ss_cold start-up; gate on VGT as MTOP's} 520 143 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 64 0 0 {name=MW2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 940 34 940 14 {lab=VRECT}
C {devices/lab_pin.sym} 940 14 0 1 {name=l9 sig_type=std_logic lab=VRECT}
N 900 64 880 64 {lab=RF1}
C {devices/lab_pin.sym} 880 64 0 0 {name=l10 sig_type=std_logic lab=RF1}
N 940 94 940 114 {lab=NW}
C {devices/lab_pin.sym} 940 114 0 1 {name=l11 sig_type=std_logic lab=NW}
N 940 64 1030 64 {lab=NW}
C {devices/lab_pin.sym} 1030 64 0 1 {name=l12 sig_type=std_logic lab=NW}
T {MW2: W = 2u: ties NW to VRECT while RF1 < VRECT (blocking); no} 880 134 0 0 0.15 0.15 {}
T {source junction of MTOP forward} 880 143 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 64 0 0 {name=MBOT W=200 L=0.5 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1300 34 1300 14 {lab=GND}
C {devices/lab_pin.sym} 1300 14 0 1 {name=l13 sig_type=std_logic lab=GND}
N 1260 64 1240 64 {lab=VGB}
C {devices/lab_pin.sym} 1240 64 0 0 {name=l14 sig_type=std_logic lab=VGB}
N 1300 94 1300 114 {lab=RF1}
C {devices/lab_pin.sym} 1300 114 0 1 {name=l15 sig_type=std_logic lab=RF1}
N 1300 64 1390 64 {lab=GND}
C {devices/lab_pin.sym} 1390 64 0 1 {name=l16 sig_type=std_logic lab=GND}
T {MBOT: W = 200u nf = 20: Vd 0.68 V tt, 0.76 V ss_cold at 1 mA DC;} 1240 134 0 0 0.15 0.15 {}
T {gate on VGB = Vgs(MREPB), not GND: RF1 at -0.62 V, not -0.95 V, settled clamp tt} 1240 143 0 0 0.15 0.15 {}
T {Cs1 = 6 x 50 pF = 300 pF: carrier ripple 1 mA / (13.56 MHz x 300 pF) = 0.25 V p-p at 1 mA (budget 0.26)} 160 252 0 0 0.25 0.25 {}
T {Cs2 = 6 x 50 pF = 300 pF: equal halves, so VRECT follows the envelope with 8QwL x Cs/2 = 0.3 us} 160 266 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 330 0 0 {name=CS1_0 model=cap_mim_m3_1 W=157.8 L=157.8 MF=1 spiceprefix=X}
N 200 300 200 280 {lab=VRECT}
C {devices/lab_pin.sym} 200 280 0 1 {name=l17 sig_type=std_logic lab=VRECT}
N 200 360 200 380 {lab=RF2}
C {devices/lab_pin.sym} 200 380 0 1 {name=l18 sig_type=std_logic lab=RF2}
T {CS1_0: 50 pF unit} 160 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 330 0 0 {name=CS2_0 model=cap_mim_m3_1 W=157.8 L=157.8 MF=1 spiceprefix=X}
N 560 300 560 280 {lab=RF2}
C {devices/lab_pin.sym} 560 280 0 1 {name=l19 sig_type=std_logic lab=RF2}
N 560 360 560 380 {lab=GND}
C {devices/lab_pin.sym} 560 380 0 1 {name=l20 sig_type=std_logic lab=GND}
T {CS2_0: 50 pF unit} 520 400 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 330 0 0 {name=CS1_1 model=cap_mim_m3_1 W=157.8 L=157.8 MF=1 spiceprefix=X}
N 920 300 920 280 {lab=VRECT}
C {devices/lab_pin.sym} 920 280 0 1 {name=l21 sig_type=std_logic lab=VRECT}
N 920 360 920 380 {lab=RF2}
C {devices/lab_pin.sym} 920 380 0 1 {name=l22 sig_type=std_logic lab=RF2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 330 0 0 {name=CS2_1 model=cap_mim_m3_1 W=157.8 L=157.8 MF=1 spiceprefix=X}
N 1280 300 1280 280 {lab=RF2}
C {devices/lab_pin.sym} 1280 280 0 1 {name=l23 sig_type=std_logic lab=RF2}
N 1280 360 1280 380 {lab=GND}
C {devices/lab_pin.sym} 1280 380 0 1 {name=l24 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 330 0 0 {name=CS1_2 model=cap_mim_m3_1 W=157.8 L=157.8 MF=1 spiceprefix=X}
N 1640 300 1640 280 {lab=VRECT}
C {devices/lab_pin.sym} 1640 280 0 1 {name=l25 sig_type=std_logic lab=VRECT}
N 1640 360 1640 380 {lab=RF2}
C {devices/lab_pin.sym} 1640 380 0 1 {name=l26 sig_type=std_logic lab=RF2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 330 0 0 {name=CS2_2 model=cap_mim_m3_1 W=157.8 L=157.8 MF=1 spiceprefix=X}
N 2000 300 2000 280 {lab=RF2}
C {devices/lab_pin.sym} 2000 280 0 1 {name=l27 sig_type=std_logic lab=RF2}
N 2000 360 2000 380 {lab=GND}
C {devices/lab_pin.sym} 2000 380 0 1 {name=l28 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2360 330 0 0 {name=CS1_3 model=cap_mim_m3_1 W=157.8 L=157.8 MF=1 spiceprefix=X}
N 2360 300 2360 280 {lab=VRECT}
C {devices/lab_pin.sym} 2360 280 0 1 {name=l29 sig_type=std_logic lab=VRECT}
N 2360 360 2360 380 {lab=RF2}
C {devices/lab_pin.sym} 2360 380 0 1 {name=l30 sig_type=std_logic lab=RF2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 330 0 0 {name=CS2_3 model=cap_mim_m3_1 W=157.8 L=157.8 MF=1 spiceprefix=X}
N 2720 300 2720 280 {lab=RF2}
C {devices/lab_pin.sym} 2720 280 0 1 {name=l31 sig_type=std_logic lab=RF2}
N 2720 360 2720 380 {lab=GND}
C {devices/lab_pin.sym} 2720 380 0 1 {name=l32 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 509 0 0 {name=CS1_4 model=cap_mim_m3_1 W=157.8 L=157.8 MF=1 spiceprefix=X}
N 200 479 200 459 {lab=VRECT}
C {devices/lab_pin.sym} 200 459 0 1 {name=l33 sig_type=std_logic lab=VRECT}
N 200 539 200 559 {lab=RF2}
C {devices/lab_pin.sym} 200 559 0 1 {name=l34 sig_type=std_logic lab=RF2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 509 0 0 {name=CS2_4 model=cap_mim_m3_1 W=157.8 L=157.8 MF=1 spiceprefix=X}
N 560 479 560 459 {lab=RF2}
C {devices/lab_pin.sym} 560 459 0 1 {name=l35 sig_type=std_logic lab=RF2}
N 560 539 560 559 {lab=GND}
C {devices/lab_pin.sym} 560 559 0 1 {name=l36 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 509 0 0 {name=CS1_5 model=cap_mim_m3_1 W=157.8 L=157.8 MF=1 spiceprefix=X}
N 920 479 920 459 {lab=VRECT}
C {devices/lab_pin.sym} 920 459 0 1 {name=l37 sig_type=std_logic lab=VRECT}
N 920 539 920 559 {lab=RF2}
C {devices/lab_pin.sym} 920 559 0 1 {name=l38 sig_type=std_logic lab=RF2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 509 0 0 {name=CS2_5 model=cap_mim_m3_1 W=157.8 L=157.8 MF=1 spiceprefix=X}
N 1280 479 1280 459 {lab=RF2}
C {devices/lab_pin.sym} 1280 459 0 1 {name=l39 sig_type=std_logic lab=RF2}
N 1280 539 1280 559 {lab=GND}
C {devices/lab_pin.sym} 1280 559 0 1 {name=l40 sig_type=std_logic lab=GND}
T {Threshold compensation (R3-1): the diodes' gates sit a replica's threshold inside the rails, so each conducts at a smaller drop and blocks a smaller voltage} 0 640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 720 0 0 {name=MREPT W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 220 690 220 670 {lab=VRECT}
C {devices/lab_pin.sym} 220 670 0 1 {name=l41 sig_type=std_logic lab=VRECT}
N 180 720 160 720 {lab=VGT}
C {devices/lab_pin.sym} 160 720 0 0 {name=l42 sig_type=std_logic lab=VGT}
N 220 750 220 770 {lab=VGT}
C {devices/lab_pin.sym} 220 770 0 1 {name=l43 sig_type=std_logic lab=VGT}
N 220 720 310 720 {lab=VRECT}
C {devices/lab_pin.sym} 310 720 0 1 {name=l44 sig_type=std_logic lab=VRECT}
T {MREPT: W/L = 20/0.5 (1/20 of MTOP's squares) at about 1 uA: VGT = VRECT - Vsg, about 0.4-0.5 V of MTOP's drop cancelled;} 160 790 0 0 0.15 0.15 {}
T {smaller would cancel more but let MTOP leak back (Vsg(VRECT->RF1) = Vsg(MREPT) when blocking)} 160 799 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 720 0 0 {name=MREPB W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 580 690 580 670 {lab=VGB}
C {devices/lab_pin.sym} 580 670 0 1 {name=l45 sig_type=std_logic lab=VGB}
N 540 720 520 720 {lab=VGB}
C {devices/lab_pin.sym} 520 720 0 0 {name=l46 sig_type=std_logic lab=VGB}
N 580 750 580 770 {lab=GND}
C {devices/lab_pin.sym} 580 770 0 1 {name=l47 sig_type=std_logic lab=GND}
N 580 720 670 720 {lab=GND}
C {devices/lab_pin.sym} 670 720 0 1 {name=l48 sig_type=std_logic lab=GND}
T {MREPB: W/L = 10/0.5 (1/20 of MBOT's squares) at about 1 uA: VGB = Vgs, cancels part of MBOT's drop} 520 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 920 720 0 0 {name=RGT0 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
N 920 690 920 670 {lab=VGT}
C {devices/lab_pin.sym} 920 670 0 1 {name=l49 sig_type=std_logic lab=VGT}
N 920 750 920 770 {lab=GT1}
C {devices/lab_pin.sym} 920 770 0 1 {name=l50 sig_type=std_logic lab=GT1}
N 900 720 880 720 {lab=GND}
C {devices/lab_pin.sym} 880 720 0 0 {name=l51 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1160 720 0 0 {name=RGT1 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
N 1160 690 1160 670 {lab=GT1}
C {devices/lab_pin.sym} 1160 670 0 1 {name=l52 sig_type=std_logic lab=GT1}
N 1160 750 1160 770 {lab=GT2}
C {devices/lab_pin.sym} 1160 770 0 1 {name=l53 sig_type=std_logic lab=GT2}
N 1140 720 1120 720 {lab=GND}
C {devices/lab_pin.sym} 1120 720 0 0 {name=l54 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1400 720 0 0 {name=RGT2 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
N 1400 690 1400 670 {lab=GT2}
C {devices/lab_pin.sym} 1400 670 0 1 {name=l55 sig_type=std_logic lab=GT2}
N 1400 750 1400 770 {lab=GT3}
C {devices/lab_pin.sym} 1400 770 0 1 {name=l56 sig_type=std_logic lab=GT3}
N 1380 720 1360 720 {lab=GND}
C {devices/lab_pin.sym} 1360 720 0 0 {name=l57 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1640 720 0 0 {name=RGT3 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
N 1640 690 1640 670 {lab=GT3}
C {devices/lab_pin.sym} 1640 670 0 1 {name=l58 sig_type=std_logic lab=GT3}
N 1640 750 1640 770 {lab=GND}
C {devices/lab_pin.sym} 1640 770 0 1 {name=l59 sig_type=std_logic lab=GND}
N 1620 720 1600 720 {lab=GND}
C {devices/lab_pin.sym} 1600 720 0 0 {name=l60 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1880 720 0 0 {name=RGB0 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
N 1880 690 1880 670 {lab=VRECT}
C {devices/lab_pin.sym} 1880 670 0 1 {name=l61 sig_type=std_logic lab=VRECT}
N 1880 750 1880 770 {lab=GB1}
C {devices/lab_pin.sym} 1880 770 0 1 {name=l62 sig_type=std_logic lab=GB1}
N 1860 720 1840 720 {lab=GND}
C {devices/lab_pin.sym} 1840 720 0 0 {name=l63 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2120 720 0 0 {name=RGB1 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
N 2120 690 2120 670 {lab=GB1}
C {devices/lab_pin.sym} 2120 670 0 1 {name=l64 sig_type=std_logic lab=GB1}
N 2120 750 2120 770 {lab=GB2}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l65 sig_type=std_logic lab=GB2}
N 2100 720 2080 720 {lab=GND}
C {devices/lab_pin.sym} 2080 720 0 0 {name=l66 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2360 720 0 0 {name=RGB2 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
N 2360 690 2360 670 {lab=GB2}
C {devices/lab_pin.sym} 2360 670 0 1 {name=l67 sig_type=std_logic lab=GB2}
N 2360 750 2360 770 {lab=GB3}
C {devices/lab_pin.sym} 2360 770 0 1 {name=l68 sig_type=std_logic lab=GB3}
N 2340 720 2320 720 {lab=GND}
C {devices/lab_pin.sym} 2320 720 0 0 {name=l69 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2600 720 0 0 {name=RGB3 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
N 2600 690 2600 670 {lab=GB3}
C {devices/lab_pin.sym} 2600 670 0 1 {name=l70 sig_type=std_logic lab=GB3}
N 2600 750 2600 770 {lab=VGB}
C {devices/lab_pin.sym} 2600 770 0 1 {name=l71 sig_type=std_logic lab=VGB}
N 2580 720 2560 720 {lab=GND}
C {devices/lab_pin.sym} 2560 720 0 0 {name=l72 sig_type=std_logic lab=GND}
T {RGT0..3: 4 x 0.93M = 3.7M: MREPT's bias, about 1 uA at 4.7 V; RGB0..3: 3.7M from VRECT, MREPB's bias} 880 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2840 720 0 0 {name=CGT model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
N 2840 690 2840 670 {lab=VGT}
C {devices/lab_pin.sym} 2840 670 0 1 {name=l73 sig_type=std_logic lab=VGT}
N 2840 750 2840 770 {lab=GND}
C {devices/lab_pin.sym} 2840 770 0 1 {name=l74 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3080 720 0 0 {name=CGB model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
N 3080 690 3080 670 {lab=VGB}
C {devices/lab_pin.sym} 3080 670 0 1 {name=l75 sig_type=std_logic lab=VGB}
N 3080 750 3080 770 {lab=GND}
C {devices/lab_pin.sym} 3080 770 0 1 {name=l76 sig_type=std_logic lab=GND}
T {CGT, CGB: 5 pF each, to GND: hold the gates against RF1's swing (MTOP's Cgs about 0.5 pF); to GND, not VRECT, so that} 2840 790 0 0 0.15 0.15 {}
T {VGT follows VRECT - Vsg through MREPT from field-on (on VRECT it took 40 us: no cancelling at field-on)} 2840 799 0 0 0.15 0.15 {}

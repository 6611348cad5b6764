v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rect: Delon voltage doubler, each branch a stack of two diode-connected 5 V NMOS in isolated p-wells (Cs1 VRECT-RF2, Cs2 RF2-GND)} 0 -200 0 0 0.4 0.4 {}
T {Top branch RF1 -> MT1 -> RFT -> MT2 -> VRECT charges Cs1 on the positive half cycle; bottom branch GND -> MB1 -> RFB -> MB2 -> RF1 charges Cs2 on the negative one.} 0 -150 0 0 0.2 0.2 {}
T {RF1 swings from -2 Vd to VRECT + 2 Vd; each stack blocks VRECT + 2 Vd of the other branch, about half on each device (limit bench: stress_stack_v).} 0 -130 0 0 0.2 0.2 {}
T {One device per branch blocked VRECT + Vd across its gate oxide, 5.5-6.1 V at the clamp whatever the knee (design review R4-1): hence two.} 0 -110 0 0 0.2 0.2 {}
T {RFT and RFB, the stacks' middle nodes, are ports: the limiter's part 2 clamps the coil through MT1 and MB2 from them, so no n-well of it sits on RF1.} 0 -70 0 0 0.2 0.2 {}
T {Why NMOS on top too: a PMOS stack's switched n-wells lagged through the switches' dead band, 0.51-0.58 V forward at ss_cold start-up (docs/design-notes.md).} 0 -90 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=RF1}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=RF2}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=VRECT}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=GND}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=RFT}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=RFB}
T {Top stack: MT1 (RF1 -> RFT), MT2 (RFT -> VRECT)} 160 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 100 0 0 {name=MT1 W=500 L=0.5 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 220 70 220 50 {lab=RF1}
C {devices/lab_pin.sym} 220 50 0 1 {name=l1 sig_type=std_logic lab=RF1}
N 180 100 160 100 {lab=RF1}
C {devices/lab_pin.sym} 160 100 0 0 {name=l2 sig_type=std_logic lab=RF1}
N 220 130 220 150 {lab=RFT}
C {devices/lab_pin.sym} 220 150 0 1 {name=l3 sig_type=std_logic lab=RFT}
N 220 100 310 100 {lab=PWT1}
C {devices/lab_pin.sym} 310 100 0 1 {name=l4 sig_type=std_logic lab=PWT1}
T {MT1: W = 500u nf = 50, L = 0.5 (least drop): 2.28 V per branch at 1 mA, tt;} 160 180 0 0 0.15 0.15 {}
T {a 300u pair dropped 0.18 V more. Body: its own p-well PWT1 (deep n-well on RFT)} 160 189 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 100 0 0 {name=MWT1A W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 580 70 580 50 {lab=PWT1}
C {devices/lab_pin.sym} 580 50 0 1 {name=l5 sig_type=std_logic lab=PWT1}
N 540 100 520 100 {lab=RF1}
C {devices/lab_pin.sym} 520 100 0 0 {name=l6 sig_type=std_logic lab=RF1}
N 580 130 580 150 {lab=RFT}
C {devices/lab_pin.sym} 580 150 0 1 {name=l7 sig_type=std_logic lab=RFT}
N 580 100 670 100 {lab=PWT1}
C {devices/lab_pin.sym} 670 100 0 1 {name=l8 sig_type=std_logic lab=PWT1}
T {MWT1A: W = 20u: PWT1 to RFT (MT1's source) while RF1 > RFT (conducting)} 520 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 100 0 0 {name=MWT1B W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 940 70 940 50 {lab=PWT1}
C {devices/lab_pin.sym} 940 50 0 1 {name=l9 sig_type=std_logic lab=PWT1}
N 900 100 880 100 {lab=RFT}
C {devices/lab_pin.sym} 880 100 0 0 {name=l10 sig_type=std_logic lab=RFT}
N 940 130 940 150 {lab=RF1}
C {devices/lab_pin.sym} 940 150 0 1 {name=l11 sig_type=std_logic lab=RF1}
N 940 100 1030 100 {lab=PWT1}
C {devices/lab_pin.sym} 1030 100 0 1 {name=l12 sig_type=std_logic lab=PWT1}
T {MWT1B: W = 20u: PWT1 to RF1 while RF1 < RFT (blocking): the well on the lower terminal} 880 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 100 0 0 {name=MT2 W=500 L=0.5 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1300 70 1300 50 {lab=RFT}
C {devices/lab_pin.sym} 1300 50 0 1 {name=l13 sig_type=std_logic lab=RFT}
N 1260 100 1240 100 {lab=RFT}
C {devices/lab_pin.sym} 1240 100 0 0 {name=l14 sig_type=std_logic lab=RFT}
N 1300 130 1300 150 {lab=VRECT}
C {devices/lab_pin.sym} 1300 150 0 1 {name=l15 sig_type=std_logic lab=VRECT}
N 1300 100 1390 100 {lab=PWT2}
C {devices/lab_pin.sym} 1390 100 0 1 {name=l16 sig_type=std_logic lab=PWT2}
T {MT2: as MT1, matched to it (same size and orientation): equal drops in conduction;} 1240 180 0 0 0.15 0.15 {}
T {body PWT2 (deep n-well on VRECT)} 1240 189 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 100 0 0 {name=MWT2A W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1660 70 1660 50 {lab=PWT2}
C {devices/lab_pin.sym} 1660 50 0 1 {name=l17 sig_type=std_logic lab=PWT2}
N 1620 100 1600 100 {lab=RFT}
C {devices/lab_pin.sym} 1600 100 0 0 {name=l18 sig_type=std_logic lab=RFT}
N 1660 130 1660 150 {lab=VRECT}
C {devices/lab_pin.sym} 1660 150 0 1 {name=l19 sig_type=std_logic lab=VRECT}
N 1660 100 1750 100 {lab=PWT2}
C {devices/lab_pin.sym} 1750 100 0 1 {name=l20 sig_type=std_logic lab=PWT2}
T {MWT2A: W = 20u: PWT2 to VRECT while RFT > VRECT} 1600 180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 100 0 0 {name=MWT2B W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2020 70 2020 50 {lab=PWT2}
C {devices/lab_pin.sym} 2020 50 0 1 {name=l21 sig_type=std_logic lab=PWT2}
N 1980 100 1960 100 {lab=VRECT}
C {devices/lab_pin.sym} 1960 100 0 0 {name=l22 sig_type=std_logic lab=VRECT}
N 2020 130 2020 150 {lab=RFT}
C {devices/lab_pin.sym} 2020 150 0 1 {name=l23 sig_type=std_logic lab=RFT}
N 2020 100 2110 100 {lab=PWT2}
C {devices/lab_pin.sym} 2110 100 0 1 {name=l24 sig_type=std_logic lab=PWT2}
T {MWT2B: W = 20u: PWT2 to RFT while RFT < VRECT} 1960 180 0 0 0.15 0.15 {}
T {Bottom stack: MB1 (GND -> RFB), MB2 (RFB -> RF1)} 160 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 400 0 0 {name=MB1 W=500 L=0.5 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 220 370 220 350 {lab=GND}
C {devices/lab_pin.sym} 220 350 0 1 {name=l25 sig_type=std_logic lab=GND}
N 180 400 160 400 {lab=GND}
C {devices/lab_pin.sym} 160 400 0 0 {name=l26 sig_type=std_logic lab=GND}
N 220 430 220 450 {lab=RFB}
C {devices/lab_pin.sym} 220 450 0 1 {name=l27 sig_type=std_logic lab=RFB}
N 220 400 310 400 {lab=PWB1}
C {devices/lab_pin.sym} 310 400 0 1 {name=l28 sig_type=std_logic lab=PWB1}
T {MB1: as MT1: its p-well PWB1 (deep n-well on GND) follows RFB below ground, so no n+} 160 480 0 0 0.15 0.15 {}
T {on RF1 or RFB is forward on the substrate (second review, case 2: rect_bottom_well)} 160 489 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 400 0 0 {name=MWB1A W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 580 370 580 350 {lab=PWB1}
C {devices/lab_pin.sym} 580 350 0 1 {name=l29 sig_type=std_logic lab=PWB1}
N 540 400 520 400 {lab=GND}
C {devices/lab_pin.sym} 520 400 0 0 {name=l30 sig_type=std_logic lab=GND}
N 580 430 580 450 {lab=RFB}
C {devices/lab_pin.sym} 580 450 0 1 {name=l31 sig_type=std_logic lab=RFB}
N 580 400 670 400 {lab=PWB1}
C {devices/lab_pin.sym} 670 400 0 1 {name=l32 sig_type=std_logic lab=PWB1}
T {MWB1A: W = 20u: PWB1 to RFB while GND > RFB} 520 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 400 0 0 {name=MWB1B W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 940 370 940 350 {lab=PWB1}
C {devices/lab_pin.sym} 940 350 0 1 {name=l33 sig_type=std_logic lab=PWB1}
N 900 400 880 400 {lab=RFB}
C {devices/lab_pin.sym} 880 400 0 0 {name=l34 sig_type=std_logic lab=RFB}
N 940 430 940 450 {lab=GND}
C {devices/lab_pin.sym} 940 450 0 1 {name=l35 sig_type=std_logic lab=GND}
N 940 400 1030 400 {lab=PWB1}
C {devices/lab_pin.sym} 1030 400 0 1 {name=l36 sig_type=std_logic lab=PWB1}
T {MWB1B: W = 20u: PWB1 to GND while RFB > GND} 880 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 400 0 0 {name=MB2 W=500 L=0.5 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1300 370 1300 350 {lab=RFB}
C {devices/lab_pin.sym} 1300 350 0 1 {name=l37 sig_type=std_logic lab=RFB}
N 1260 400 1240 400 {lab=RFB}
C {devices/lab_pin.sym} 1240 400 0 0 {name=l38 sig_type=std_logic lab=RFB}
N 1300 430 1300 450 {lab=RF1}
C {devices/lab_pin.sym} 1300 450 0 1 {name=l39 sig_type=std_logic lab=RF1}
N 1300 400 1390 400 {lab=PWB2}
C {devices/lab_pin.sym} 1390 400 0 1 {name=l40 sig_type=std_logic lab=PWB2}
T {MB2: as MT1; body PWB2 (deep n-well on VRECT)} 1240 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 400 0 0 {name=MWB2A W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1660 370 1660 350 {lab=PWB2}
C {devices/lab_pin.sym} 1660 350 0 1 {name=l41 sig_type=std_logic lab=PWB2}
N 1620 400 1600 400 {lab=RFB}
C {devices/lab_pin.sym} 1600 400 0 0 {name=l42 sig_type=std_logic lab=RFB}
N 1660 430 1660 450 {lab=RF1}
C {devices/lab_pin.sym} 1660 450 0 1 {name=l43 sig_type=std_logic lab=RF1}
N 1660 400 1750 400 {lab=PWB2}
C {devices/lab_pin.sym} 1750 400 0 1 {name=l44 sig_type=std_logic lab=PWB2}
T {MWB2A: W = 20u: PWB2 to RF1 while RFB > RF1} 1600 480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 400 0 0 {name=MWB2B W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2020 370 2020 350 {lab=PWB2}
C {devices/lab_pin.sym} 2020 350 0 1 {name=l45 sig_type=std_logic lab=PWB2}
N 1980 400 1960 400 {lab=RF1}
C {devices/lab_pin.sym} 1960 400 0 0 {name=l46 sig_type=std_logic lab=RF1}
N 2020 430 2020 450 {lab=RFB}
C {devices/lab_pin.sym} 2020 450 0 1 {name=l47 sig_type=std_logic lab=RFB}
N 2020 400 2110 400 {lab=PWB2}
C {devices/lab_pin.sym} 2110 400 0 1 {name=l48 sig_type=std_logic lab=PWB2}
T {MWB2B: W = 20u: PWB2 to RFB while RF1 > RFB} 1960 480 0 0 0.15 0.15 {}
T {Well caps: 3 pF from each p-well to each terminal of its device. In the switches' dead band (|VGS| < Vt, both off) the well then sits between} 160 600 0 0 0.2 0.2 {}
T {the terminals: 0.15-0.19 V forward at most, from 0.53-0.77 V with the well held by its deep n-well alone (block decks). One of each pair is} 160 616 0 0 0.2 0.2 {}
T {shorted by a switch, so 3 pF sits across each device in both states: the capacitive balance of the blocked voltage at 13.56 MHz.} 160 632 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 720 0 0 {name=CWT1A model=cap_mim_m3_1 W=38.73 L=38.73 MF=1 spiceprefix=X}
N 200 690 200 670 {lab=PWT1}
C {devices/lab_pin.sym} 200 670 0 1 {name=l49 sig_type=std_logic lab=PWT1}
N 200 750 200 770 {lab=RF1}
C {devices/lab_pin.sym} 200 770 0 1 {name=l50 sig_type=std_logic lab=RF1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 720 0 0 {name=CWT1K model=cap_mim_m3_1 W=38.73 L=38.73 MF=1 spiceprefix=X}
N 420 690 420 670 {lab=PWT1}
C {devices/lab_pin.sym} 420 670 0 1 {name=l51 sig_type=std_logic lab=PWT1}
N 420 750 420 770 {lab=RFT}
C {devices/lab_pin.sym} 420 770 0 1 {name=l52 sig_type=std_logic lab=RFT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 720 0 0 {name=CWT2A model=cap_mim_m3_1 W=38.73 L=38.73 MF=1 spiceprefix=X}
N 640 690 640 670 {lab=PWT2}
C {devices/lab_pin.sym} 640 670 0 1 {name=l53 sig_type=std_logic lab=PWT2}
N 640 750 640 770 {lab=RFT}
C {devices/lab_pin.sym} 640 770 0 1 {name=l54 sig_type=std_logic lab=RFT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 720 0 0 {name=CWT2K model=cap_mim_m3_1 W=38.73 L=38.73 MF=1 spiceprefix=X}
N 860 690 860 670 {lab=PWT2}
C {devices/lab_pin.sym} 860 670 0 1 {name=l55 sig_type=std_logic lab=PWT2}
N 860 750 860 770 {lab=VRECT}
C {devices/lab_pin.sym} 860 770 0 1 {name=l56 sig_type=std_logic lab=VRECT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 720 0 0 {name=CWB1A model=cap_mim_m3_1 W=38.73 L=38.73 MF=1 spiceprefix=X}
N 1080 690 1080 670 {lab=PWB1}
C {devices/lab_pin.sym} 1080 670 0 1 {name=l57 sig_type=std_logic lab=PWB1}
N 1080 750 1080 770 {lab=GND}
C {devices/lab_pin.sym} 1080 770 0 1 {name=l58 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 720 0 0 {name=CWB1K model=cap_mim_m3_1 W=38.73 L=38.73 MF=1 spiceprefix=X}
N 1300 690 1300 670 {lab=PWB1}
C {devices/lab_pin.sym} 1300 670 0 1 {name=l59 sig_type=std_logic lab=PWB1}
N 1300 750 1300 770 {lab=RFB}
C {devices/lab_pin.sym} 1300 770 0 1 {name=l60 sig_type=std_logic lab=RFB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 720 0 0 {name=CWB2A model=cap_mim_m3_1 W=38.73 L=38.73 MF=1 spiceprefix=X}
N 1520 690 1520 670 {lab=PWB2}
C {devices/lab_pin.sym} 1520 670 0 1 {name=l61 sig_type=std_logic lab=PWB2}
N 1520 750 1520 770 {lab=RFB}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l62 sig_type=std_logic lab=RFB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 720 0 0 {name=CWB2K model=cap_mim_m3_1 W=38.73 L=38.73 MF=1 spiceprefix=X}
N 1740 690 1740 670 {lab=PWB2}
C {devices/lab_pin.sym} 1740 670 0 1 {name=l63 sig_type=std_logic lab=PWB2}
N 1740 750 1740 770 {lab=RF1}
C {devices/lab_pin.sym} 1740 770 0 1 {name=l64 sig_type=std_logic lab=RF1}
T {CW*: 38.73 x 38.73 um = 3.0 pF each (cap_mim_m3_1, 2 fF/um2)} 160 800 0 0 0.15 0.15 {}
T {Balance trims: a deep n-well loads each middle node (RFT: MT1's to the substrate; RFB: MB2's p-well to its deep n-well), so the device} 160 880 0 0 0.2 0.2 {}
T {on the far side takes a trim cap: shares 3.11 / 3.17 V (top) and 3.12 / 3.21 V (bottom) at tt, 1 mA, against 3.32 / 2.97 and 2.83 / 3.50 without.} 160 896 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 980 0 0 {name=CBT1 model=cap_mim_m3_1 W=14.14 L=14.14 MF=1 spiceprefix=X}
N 200 950 200 930 {lab=RF1}
C {devices/lab_pin.sym} 200 930 0 1 {name=l65 sig_type=std_logic lab=RF1}
N 200 1010 200 1030 {lab=RFT}
C {devices/lab_pin.sym} 200 1030 0 1 {name=l66 sig_type=std_logic lab=RFT}
T {CBT1: 0.4 pF across MT1} 160 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 980 0 0 {name=CBB2 model=cap_mim_m3_1 W=15.81 L=15.81 MF=1 spiceprefix=X}
N 420 950 420 930 {lab=RFB}
C {devices/lab_pin.sym} 420 930 0 1 {name=l67 sig_type=std_logic lab=RFB}
N 420 1010 420 1030 {lab=RF1}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l68 sig_type=std_logic lab=RF1}
T {CBB2: 0.5 pF across MB2} 380 1050 0 0 0.15 0.15 {}
T {Estimated well junctions (no layout yet; the kit's pw2dn and ps2dn diode models carry a series resistance of 1e-12 of their intended value with} 160 1130 0 0 0.2 0.2 {}
T {areas in um2, which stalls ngspice: linear estimates stand in). Each p-well about 70 x 16 um: 0.38 fF/um2 + 0.37 fF/um = 0.48 pF to its deep n-well;} 160 1146 0 0 0.2 0.2 {}
T {each deep n-well about 80 x 26 um: 0.077 fF/um2 + 0.82 fF/um = 0.34 pF to the substrate. MB1's deep n-well on GND has none.} 160 1162 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1240 0 0 {name=CJT1 m=1 value=0.48p footprint=1206 device="estimated junction"}
N 200 1210 200 1190 {lab=PWT1}
C {devices/lab_pin.sym} 200 1190 0 1 {name=l69 sig_type=std_logic lab=PWT1}
N 200 1270 200 1290 {lab=RFT}
C {devices/lab_pin.sym} 200 1290 0 1 {name=l70 sig_type=std_logic lab=RFT}
C {devices/capa.sym} 420 1240 0 0 {name=CJT2 m=1 value=0.48p footprint=1206 device="estimated junction"}
N 420 1210 420 1190 {lab=PWT2}
C {devices/lab_pin.sym} 420 1190 0 1 {name=l71 sig_type=std_logic lab=PWT2}
N 420 1270 420 1290 {lab=VRECT}
C {devices/lab_pin.sym} 420 1290 0 1 {name=l72 sig_type=std_logic lab=VRECT}
C {devices/capa.sym} 640 1240 0 0 {name=CJB1 m=1 value=0.48p footprint=1206 device="estimated junction"}
N 640 1210 640 1190 {lab=PWB1}
C {devices/lab_pin.sym} 640 1190 0 1 {name=l73 sig_type=std_logic lab=PWB1}
N 640 1270 640 1290 {lab=GND}
C {devices/lab_pin.sym} 640 1290 0 1 {name=l74 sig_type=std_logic lab=GND}
C {devices/capa.sym} 860 1240 0 0 {name=CJB2 m=1 value=0.48p footprint=1206 device="estimated junction"}
N 860 1210 860 1190 {lab=PWB2}
C {devices/lab_pin.sym} 860 1190 0 1 {name=l75 sig_type=std_logic lab=PWB2}
N 860 1270 860 1290 {lab=VRECT}
C {devices/lab_pin.sym} 860 1290 0 1 {name=l76 sig_type=std_logic lab=VRECT}
C {devices/capa.sym} 1080 1240 0 0 {name=CDT1 m=1 value=0.34p footprint=1206 device="estimated junction"}
N 1080 1210 1080 1190 {lab=RFT}
C {devices/lab_pin.sym} 1080 1190 0 1 {name=l77 sig_type=std_logic lab=RFT}
N 1080 1270 1080 1290 {lab=GND}
C {devices/lab_pin.sym} 1080 1290 0 1 {name=l78 sig_type=std_logic lab=GND}
C {devices/capa.sym} 1300 1240 0 0 {name=CDV m=1 value=0.68p footprint=1206 device="estimated junction"}
N 1300 1210 1300 1190 {lab=VRECT}
C {devices/lab_pin.sym} 1300 1190 0 1 {name=l79 sig_type=std_logic lab=VRECT}
N 1300 1270 1300 1290 {lab=GND}
C {devices/lab_pin.sym} 1300 1290 0 1 {name=l80 sig_type=std_logic lab=GND}
T {CDV: MT2's and MB2's deep n-wells} 1260 1310 0 0 0.15 0.15 {}
T {Cs1 = 6 x 50 pF = 300 pF: carrier ripple 1 mA / (13.56 MHz x 300 pF) = 0.25 V p-p at 1 mA (budget 0.26)} 160 1400 0 0 0.25 0.25 {}
T {Cs2 = 6 x 50 pF = 300 pF: equal halves, so VRECT follows the envelope with 8QwL x Cs/2 = 0.3 us} 160 1414 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1480 0 0 {name=CS1_0 model=cap_mim_m3_1 W=157.8 L=157.8 MF=1 spiceprefix=X}
N 200 1450 200 1430 {lab=VRECT}
C {devices/lab_pin.sym} 200 1430 0 1 {name=l81 sig_type=std_logic lab=VRECT}
N 200 1510 200 1530 {lab=RF2}
C {devices/lab_pin.sym} 200 1530 0 1 {name=l82 sig_type=std_logic lab=RF2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1480 0 0 {name=CS1_1 model=cap_mim_m3_1 W=157.8 L=157.8 MF=1 spiceprefix=X}
N 560 1450 560 1430 {lab=VRECT}
C {devices/lab_pin.sym} 560 1430 0 1 {name=l83 sig_type=std_logic lab=VRECT}
N 560 1510 560 1530 {lab=RF2}
C {devices/lab_pin.sym} 560 1530 0 1 {name=l84 sig_type=std_logic lab=RF2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 1480 0 0 {name=CS1_2 model=cap_mim_m3_1 W=157.8 L=157.8 MF=1 spiceprefix=X}
N 920 1450 920 1430 {lab=VRECT}
C {devices/lab_pin.sym} 920 1430 0 1 {name=l85 sig_type=std_logic lab=VRECT}
N 920 1510 920 1530 {lab=RF2}
C {devices/lab_pin.sym} 920 1530 0 1 {name=l86 sig_type=std_logic lab=RF2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1480 0 0 {name=CS1_3 model=cap_mim_m3_1 W=157.8 L=157.8 MF=1 spiceprefix=X}
N 1280 1450 1280 1430 {lab=VRECT}
C {devices/lab_pin.sym} 1280 1430 0 1 {name=l87 sig_type=std_logic lab=VRECT}
N 1280 1510 1280 1530 {lab=RF2}
C {devices/lab_pin.sym} 1280 1530 0 1 {name=l88 sig_type=std_logic lab=RF2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1480 0 0 {name=CS1_4 model=cap_mim_m3_1 W=157.8 L=157.8 MF=1 spiceprefix=X}
N 1640 1450 1640 1430 {lab=VRECT}
C {devices/lab_pin.sym} 1640 1430 0 1 {name=l89 sig_type=std_logic lab=VRECT}
N 1640 1510 1640 1530 {lab=RF2}
C {devices/lab_pin.sym} 1640 1530 0 1 {name=l90 sig_type=std_logic lab=RF2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1480 0 0 {name=CS1_5 model=cap_mim_m3_1 W=157.8 L=157.8 MF=1 spiceprefix=X}
N 2000 1450 2000 1430 {lab=VRECT}
C {devices/lab_pin.sym} 2000 1430 0 1 {name=l91 sig_type=std_logic lab=VRECT}
N 2000 1510 2000 1530 {lab=RF2}
C {devices/lab_pin.sym} 2000 1530 0 1 {name=l92 sig_type=std_logic lab=RF2}
T {CS1_*, CS2_*: 50 pF units} 160 1550 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1660 0 0 {name=CS2_0 model=cap_mim_m3_1 W=157.8 L=157.8 MF=1 spiceprefix=X}
N 200 1630 200 1610 {lab=RF2}
C {devices/lab_pin.sym} 200 1610 0 1 {name=l93 sig_type=std_logic lab=RF2}
N 200 1690 200 1710 {lab=GND}
C {devices/lab_pin.sym} 200 1710 0 1 {name=l94 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1660 0 0 {name=CS2_1 model=cap_mim_m3_1 W=157.8 L=157.8 MF=1 spiceprefix=X}
N 560 1630 560 1610 {lab=RF2}
C {devices/lab_pin.sym} 560 1610 0 1 {name=l95 sig_type=std_logic lab=RF2}
N 560 1690 560 1710 {lab=GND}
C {devices/lab_pin.sym} 560 1710 0 1 {name=l96 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 1660 0 0 {name=CS2_2 model=cap_mim_m3_1 W=157.8 L=157.8 MF=1 spiceprefix=X}
N 920 1630 920 1610 {lab=RF2}
C {devices/lab_pin.sym} 920 1610 0 1 {name=l97 sig_type=std_logic lab=RF2}
N 920 1690 920 1710 {lab=GND}
C {devices/lab_pin.sym} 920 1710 0 1 {name=l98 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1660 0 0 {name=CS2_3 model=cap_mim_m3_1 W=157.8 L=157.8 MF=1 spiceprefix=X}
N 1280 1630 1280 1610 {lab=RF2}
C {devices/lab_pin.sym} 1280 1610 0 1 {name=l99 sig_type=std_logic lab=RF2}
N 1280 1690 1280 1710 {lab=GND}
C {devices/lab_pin.sym} 1280 1710 0 1 {name=l100 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1660 0 0 {name=CS2_4 model=cap_mim_m3_1 W=157.8 L=157.8 MF=1 spiceprefix=X}
N 1640 1630 1640 1610 {lab=RF2}
C {devices/lab_pin.sym} 1640 1610 0 1 {name=l101 sig_type=std_logic lab=RF2}
N 1640 1690 1640 1710 {lab=GND}
C {devices/lab_pin.sym} 1640 1710 0 1 {name=l102 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1660 0 0 {name=CS2_5 model=cap_mim_m3_1 W=157.8 L=157.8 MF=1 spiceprefix=X}
N 2000 1630 2000 1610 {lab=RF2}
C {devices/lab_pin.sym} 2000 1610 0 1 {name=l103 sig_type=std_logic lab=RF2}
N 2000 1690 2000 1710 {lab=GND}
C {devices/lab_pin.sym} 2000 1710 0 1 {name=l104 sig_type=std_logic lab=GND}

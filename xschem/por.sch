v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {por: VREG against VREF with hysteresis} 0 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VREG}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VREF}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=IB}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=PGOOD}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=GND}
T {Comparator: VS against VREF, pair MI1, MI2 on tail MT, mirror load ML1, ML2, second stage MO} 160 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 64 0 0 {name=MB0 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 34 220 14 {lab=IB}
C {devices/lab_pin.sym} 220 14 0 1 {name=l1 sig_type=std_logic lab=IB}
N 180 64 160 64 {lab=IB}
C {devices/lab_pin.sym} 160 64 0 0 {name=l2 sig_type=std_logic lab=IB}
N 220 94 220 114 {lab=GND}
C {devices/lab_pin.sym} 220 114 0 1 {name=l3 sig_type=std_logic lab=GND}
N 220 64 310 64 {lab=GND}
C {devices/lab_pin.sym} 310 64 0 1 {name=l4 sig_type=std_logic lab=GND}
T {MB0 1/2: diode for IB (1 uA)} 160 134 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 64 0 0 {name=MT W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 580 34 580 14 {lab=PT}
C {devices/lab_pin.sym} 580 14 0 1 {name=l5 sig_type=std_logic lab=PT}
N 540 64 520 64 {lab=IB}
C {devices/lab_pin.sym} 520 64 0 0 {name=l6 sig_type=std_logic lab=IB}
N 580 94 580 114 {lab=GND}
C {devices/lab_pin.sym} 580 114 0 1 {name=l7 sig_type=std_logic lab=GND}
N 580 64 670 64 {lab=GND}
C {devices/lab_pin.sym} 670 64 0 1 {name=l8 sig_type=std_logic lab=GND}
T {MT 1/2: 1 uA tail} 520 134 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 64 0 0 {name=MI1 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 940 34 940 14 {lab=PX1}
C {devices/lab_pin.sym} 940 14 0 1 {name=l9 sig_type=std_logic lab=PX1}
N 900 64 880 64 {lab=VREF}
C {devices/lab_pin.sym} 880 64 0 0 {name=l10 sig_type=std_logic lab=VREF}
N 940 94 940 114 {lab=PT}
C {devices/lab_pin.sym} 940 114 0 1 {name=l11 sig_type=std_logic lab=PT}
N 940 64 1030 64 {lab=GND}
C {devices/lab_pin.sym} 1030 64 0 1 {name=l12 sig_type=std_logic lab=GND}
T {MI1, MI2 4/1: comparator pair} 880 134 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 64 0 0 {name=MI2 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1300 34 1300 14 {lab=PO}
C {devices/lab_pin.sym} 1300 14 0 1 {name=l13 sig_type=std_logic lab=PO}
N 1260 64 1240 64 {lab=VS}
C {devices/lab_pin.sym} 1240 64 0 0 {name=l14 sig_type=std_logic lab=VS}
N 1300 94 1300 114 {lab=PT}
C {devices/lab_pin.sym} 1300 114 0 1 {name=l15 sig_type=std_logic lab=PT}
N 1300 64 1390 64 {lab=GND}
C {devices/lab_pin.sym} 1390 64 0 1 {name=l16 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 1640 64 0 0 {name=ML1 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1660 34 1660 14 {lab=VREG}
C {devices/lab_pin.sym} 1660 14 0 1 {name=l17 sig_type=std_logic lab=VREG}
N 1620 64 1600 64 {lab=PX1}
C {devices/lab_pin.sym} 1600 64 0 0 {name=l18 sig_type=std_logic lab=PX1}
N 1660 94 1660 114 {lab=PX1}
C {devices/lab_pin.sym} 1660 114 0 1 {name=l19 sig_type=std_logic lab=PX1}
N 1660 64 1750 64 {lab=VREG}
C {devices/lab_pin.sym} 1750 64 0 1 {name=l20 sig_type=std_logic lab=VREG}
T {ML1, ML2 2/1: mirror load} 1600 134 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 64 0 0 {name=ML2 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2020 34 2020 14 {lab=VREG}
C {devices/lab_pin.sym} 2020 14 0 1 {name=l21 sig_type=std_logic lab=VREG}
N 1980 64 1960 64 {lab=PX1}
C {devices/lab_pin.sym} 1960 64 0 0 {name=l22 sig_type=std_logic lab=PX1}
N 2020 94 2020 114 {lab=PO}
C {devices/lab_pin.sym} 2020 114 0 1 {name=l23 sig_type=std_logic lab=PO}
N 2020 64 2110 64 {lab=VREG}
C {devices/lab_pin.sym} 2110 64 0 1 {name=l24 sig_type=std_logic lab=VREG}
C {sky130_fd_pr/pfet_01v8.sym} 2360 64 0 0 {name=MO W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2380 34 2380 14 {lab=VREG}
C {devices/lab_pin.sym} 2380 14 0 1 {name=l25 sig_type=std_logic lab=VREG}
N 2340 64 2320 64 {lab=PO}
C {devices/lab_pin.sym} 2320 64 0 0 {name=l26 sig_type=std_logic lab=PO}
N 2380 94 2380 114 {lab=PN}
C {devices/lab_pin.sym} 2380 114 0 1 {name=l27 sig_type=std_logic lab=PN}
N 2380 64 2470 64 {lab=VREG}
C {devices/lab_pin.sym} 2470 64 0 1 {name=l28 sig_type=std_logic lab=VREG}
T {MO 2/1: second stage, PN high once VS > VREF} 2320 134 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 64 0 0 {name=MON W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2740 34 2740 14 {lab=PN}
C {devices/lab_pin.sym} 2740 14 0 1 {name=l29 sig_type=std_logic lab=PN}
N 2700 64 2680 64 {lab=IB}
C {devices/lab_pin.sym} 2680 64 0 0 {name=l30 sig_type=std_logic lab=IB}
N 2740 94 2740 114 {lab=GND}
C {devices/lab_pin.sym} 2740 114 0 1 {name=l31 sig_type=std_logic lab=GND}
N 2740 64 2830 64 {lab=GND}
C {devices/lab_pin.sym} 2830 64 0 1 {name=l32 sig_type=std_logic lab=GND}
T {MON 0.5/2: 0.5 uA sink holds PN low until good} 2680 134 0 0 0.15 0.15 {}
T {Output inverters MIA, MIB on VREG} 160 243 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 307 0 0 {name=MIA_P W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 220 277 220 257 {lab=VREG}
C {devices/lab_pin.sym} 220 257 0 1 {name=l33 sig_type=std_logic lab=VREG}
N 180 307 160 307 {lab=PN}
C {devices/lab_pin.sym} 160 307 0 0 {name=l34 sig_type=std_logic lab=PN}
N 220 337 220 357 {lab=PGOODB}
C {devices/lab_pin.sym} 220 357 0 1 {name=l35 sig_type=std_logic lab=PGOODB}
N 220 307 310 307 {lab=VREG}
C {devices/lab_pin.sym} 310 307 0 1 {name=l36 sig_type=std_logic lab=VREG}
T {MIA_P: MIA 2/0.5 P, 0.42/1 N: PGOODB leans high while VREG is} 160 377 0 0 0.15 0.15 {}
T {below Vth} 160 386 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 307 0 0 {name=MIA_N W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 580 277 580 257 {lab=PGOODB}
C {devices/lab_pin.sym} 580 257 0 1 {name=l37 sig_type=std_logic lab=PGOODB}
N 540 307 520 307 {lab=PN}
C {devices/lab_pin.sym} 520 307 0 0 {name=l38 sig_type=std_logic lab=PN}
N 580 337 580 357 {lab=GND}
C {devices/lab_pin.sym} 580 357 0 1 {name=l39 sig_type=std_logic lab=GND}
N 580 307 670 307 {lab=GND}
C {devices/lab_pin.sym} 670 307 0 1 {name=l40 sig_type=std_logic lab=GND}
C {sky130_fd_pr/pfet_01v8.sym} 920 307 0 0 {name=MIB_P W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 940 277 940 257 {lab=VREG}
C {devices/lab_pin.sym} 940 257 0 1 {name=l41 sig_type=std_logic lab=VREG}
N 900 307 880 307 {lab=PGOODB}
C {devices/lab_pin.sym} 880 307 0 0 {name=l42 sig_type=std_logic lab=PGOODB}
N 940 337 940 357 {lab=PGOOD}
C {devices/lab_pin.sym} 940 357 0 1 {name=l43 sig_type=std_logic lab=PGOOD}
N 940 307 1030 307 {lab=VREG}
C {devices/lab_pin.sym} 1030 307 0 1 {name=l44 sig_type=std_logic lab=VREG}
T {MIB_P: MIB 1/1 P, 2/0.5 N: PGOOD leans low during the ramp from} 880 377 0 0 0.15 0.15 {}
T {0; full swing on VREG} 880 386 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 307 0 0 {name=MIB_N W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1300 277 1300 257 {lab=PGOOD}
C {devices/lab_pin.sym} 1300 257 0 1 {name=l45 sig_type=std_logic lab=PGOOD}
N 1260 307 1240 307 {lab=PGOODB}
C {devices/lab_pin.sym} 1240 307 0 0 {name=l46 sig_type=std_logic lab=PGOODB}
N 1300 337 1300 357 {lab=GND}
C {devices/lab_pin.sym} 1300 357 0 1 {name=l47 sig_type=std_logic lab=GND}
N 1300 307 1390 307 {lab=GND}
C {devices/lab_pin.sym} 1390 307 0 1 {name=l48 sig_type=std_logic lab=GND}
T {Sense divider VREG - RH - HT - RT - VS - RB - GND, hysteresis switch MH} 160 495 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 559 0 0 {name=RH W=0.35 L=70 model=res_high_po spiceprefix=X mult=1}
N 200 529 200 509 {lab=VREG}
C {devices/lab_pin.sym} 200 509 0 1 {name=l49 sig_type=std_logic lab=VREG}
N 200 589 200 609 {lab=HT}
C {devices/lab_pin.sym} 200 609 0 1 {name=l50 sig_type=std_logic lab=HT}
N 180 559 160 559 {lab=GND}
C {devices/lab_pin.sym} 160 559 0 0 {name=l51 sig_type=std_logic lab=GND}
T {RH 65k: 50 mV hysteresis by design (VREF RH/RB at VREF 0.90 V), shorted by MH once PGOOD is high} 160 629 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 559 0 0 {name=MH W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 580 529 580 509 {lab=VREG}
C {devices/lab_pin.sym} 580 509 0 1 {name=l52 sig_type=std_logic lab=VREG}
N 540 559 520 559 {lab=PGOODB}
C {devices/lab_pin.sym} 520 559 0 0 {name=l53 sig_type=std_logic lab=PGOODB}
N 580 589 580 609 {lab=HT}
C {devices/lab_pin.sym} 580 609 0 1 {name=l54 sig_type=std_logic lab=HT}
N 580 559 670 559 {lab=VREG}
C {devices/lab_pin.sym} 670 559 0 1 {name=l55 sig_type=std_logic lab=VREG}
T {MH 1/0.5: hysteresis switch} 520 629 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 920 559 0 0 {name=RT W=0.35 L=822 model=res_high_po spiceprefix=X mult=1}
N 920 529 920 509 {lab=HT}
C {devices/lab_pin.sym} 920 509 0 1 {name=l56 sig_type=std_logic lab=HT}
N 920 589 920 609 {lab=VS}
C {devices/lab_pin.sym} 920 609 0 1 {name=l57 sig_type=std_logic lab=VS}
N 900 559 880 559 {lab=GND}
C {devices/lab_pin.sym} 880 559 0 0 {name=l58 sig_type=std_logic lab=GND}
T {RT/RB 766k/1.17M: VS = VREF at VREG 1.54 V rising} 880 629 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1280 559 0 0 {name=RB W=0.35 L=1260 model=res_high_po spiceprefix=X mult=1}
N 1280 529 1280 509 {lab=VS}
C {devices/lab_pin.sym} 1280 509 0 1 {name=l59 sig_type=std_logic lab=VS}
N 1280 589 1280 609 {lab=GND}
C {devices/lab_pin.sym} 1280 609 0 1 {name=l60 sig_type=std_logic lab=GND}
N 1260 559 1240 559 {lab=GND}
C {devices/lab_pin.sym} 1240 559 0 0 {name=l61 sig_type=std_logic lab=GND}

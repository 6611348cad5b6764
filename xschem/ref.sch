v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref: supply-independent MOS voltage and current reference with start-up} 0 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDH}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VREF}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=IB_LDO}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=IB_POR}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=IB_DEM}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=GND}
T {Beta multiplier: native MN1, MN2 with RS, PMOS mirror MP1..MP6} 160 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 200 64 0 0 {name=MN1 W=4 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
N 220 34 220 14 {lab=VN}
C {devices/lab_pin.sym} 220 14 0 1 {name=l1 sig_type=std_logic lab=VN}
N 180 64 160 64 {lab=VN}
C {devices/lab_pin.sym} 160 64 0 0 {name=l2 sig_type=std_logic lab=VN}
N 220 94 220 114 {lab=GND}
C {devices/lab_pin.sym} 220 114 0 1 {name=l3 sig_type=std_logic lab=GND}
N 220 64 310 64 {lab=GND}
C {devices/lab_pin.sym} 310 64 0 1 {name=l4 sig_type=std_logic lab=GND}
T {MN1 4/5 native: beta-multiplier diode, 1 uA; native Vgs 0.3 V} 160 134 0 0 0.15 0.15 {}
T {leaves the core room at VDH 2.0 V, ss_cold} 160 143 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 560 64 0 0 {name=MN2 W=32 L=5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
N 580 34 580 14 {lab=VP}
C {devices/lab_pin.sym} 580 14 0 1 {name=l5 sig_type=std_logic lab=VP}
N 540 64 520 64 {lab=VN}
C {devices/lab_pin.sym} 520 64 0 0 {name=l6 sig_type=std_logic lab=VN}
N 580 94 580 114 {lab=VS}
C {devices/lab_pin.sym} 580 114 0 1 {name=l7 sig_type=std_logic lab=VS}
N 580 64 670 64 {lab=GND}
C {devices/lab_pin.sym} 670 64 0 1 {name=l8 sig_type=std_logic lab=GND}
T {MN2 32/5 native (K = 8): I = n VT ln K / RS, weak inversion} 520 134 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 920 64 0 0 {name=RS W=0.35 L=75 model=res_high_po spiceprefix=X mult=1}
N 920 34 920 14 {lab=VS}
C {devices/lab_pin.sym} 920 14 0 1 {name=l9 sig_type=std_logic lab=VS}
N 920 94 920 114 {lab=GND}
C {devices/lab_pin.sym} 920 114 0 1 {name=l10 sig_type=std_logic lab=GND}
N 900 64 880 64 {lab=GND}
C {devices/lab_pin.sym} 880 64 0 0 {name=l11 sig_type=std_logic lab=GND}
T {RS 70k: sets 1 uA (n VT ln 8 = 70 mV)} 880 134 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 64 0 0 {name=MP1 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1300 34 1300 14 {lab=VDH}
C {devices/lab_pin.sym} 1300 14 0 1 {name=l12 sig_type=std_logic lab=VDH}
N 1260 64 1240 64 {lab=VP}
C {devices/lab_pin.sym} 1240 64 0 0 {name=l13 sig_type=std_logic lab=VP}
N 1300 94 1300 114 {lab=VP}
C {devices/lab_pin.sym} 1300 114 0 1 {name=l14 sig_type=std_logic lab=VP}
N 1300 64 1390 64 {lab=VDH}
C {devices/lab_pin.sym} 1390 64 0 1 {name=l15 sig_type=std_logic lab=VDH}
T {MP1..MP6 4/4: PMOS mirror, 1 uA each, long L for output} 1240 134 0 0 0.15 0.15 {}
T {resistance} 1240 143 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1640 64 0 0 {name=MP2 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1660 34 1660 14 {lab=VDH}
C {devices/lab_pin.sym} 1660 14 0 1 {name=l16 sig_type=std_logic lab=VDH}
N 1620 64 1600 64 {lab=VP}
C {devices/lab_pin.sym} 1600 64 0 0 {name=l17 sig_type=std_logic lab=VP}
N 1660 94 1660 114 {lab=VN}
C {devices/lab_pin.sym} 1660 114 0 1 {name=l18 sig_type=std_logic lab=VN}
N 1660 64 1750 64 {lab=VDH}
C {devices/lab_pin.sym} 1750 64 0 1 {name=l19 sig_type=std_logic lab=VDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 64 0 0 {name=MP3 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 2020 34 2020 14 {lab=VDH}
C {devices/lab_pin.sym} 2020 14 0 1 {name=l20 sig_type=std_logic lab=VDH}
N 1980 64 1960 64 {lab=VP}
C {devices/lab_pin.sym} 1960 64 0 0 {name=l21 sig_type=std_logic lab=VP}
N 2020 94 2020 114 {lab=IB_LDO}
C {devices/lab_pin.sym} 2020 114 0 1 {name=l22 sig_type=std_logic lab=IB_LDO}
N 2020 64 2110 64 {lab=VDH}
C {devices/lab_pin.sym} 2110 64 0 1 {name=l23 sig_type=std_logic lab=VDH}
T {MP3: IB_LDO 1 uA} 1960 134 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2360 64 0 0 {name=MP4 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 2380 34 2380 14 {lab=VDH}
C {devices/lab_pin.sym} 2380 14 0 1 {name=l24 sig_type=std_logic lab=VDH}
N 2340 64 2320 64 {lab=VP}
C {devices/lab_pin.sym} 2320 64 0 0 {name=l25 sig_type=std_logic lab=VP}
N 2380 94 2380 114 {lab=IB_POR}
C {devices/lab_pin.sym} 2380 114 0 1 {name=l26 sig_type=std_logic lab=IB_POR}
N 2380 64 2470 64 {lab=VDH}
C {devices/lab_pin.sym} 2470 64 0 1 {name=l27 sig_type=std_logic lab=VDH}
T {MP4: IB_POR 1 uA} 2320 134 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2720 64 0 0 {name=MP5 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 2740 34 2740 14 {lab=VDH}
C {devices/lab_pin.sym} 2740 14 0 1 {name=l28 sig_type=std_logic lab=VDH}
N 2700 64 2680 64 {lab=VP}
C {devices/lab_pin.sym} 2680 64 0 0 {name=l29 sig_type=std_logic lab=VP}
N 2740 94 2740 114 {lab=IB_DEM}
C {devices/lab_pin.sym} 2740 114 0 1 {name=l30 sig_type=std_logic lab=IB_DEM}
N 2740 64 2830 64 {lab=VDH}
C {devices/lab_pin.sym} 2830 64 0 1 {name=l31 sig_type=std_logic lab=VDH}
T {MP5: IB_DEM 1 uA} 2680 134 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 252 0 0 {name=MP6 W=4 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 220 222 220 202 {lab=VDH}
C {devices/lab_pin.sym} 220 202 0 1 {name=l32 sig_type=std_logic lab=VDH}
N 180 252 160 252 {lab=VP}
C {devices/lab_pin.sym} 160 252 0 0 {name=l33 sig_type=std_logic lab=VP}
N 220 282 220 302 {lab=VTOP}
C {devices/lab_pin.sym} 220 302 0 1 {name=l34 sig_type=std_logic lab=VTOP}
N 220 252 310 252 {lab=VDH}
C {devices/lab_pin.sym} 310 252 0 1 {name=l35 sig_type=std_logic lab=VDH}
T {MP6: 1 uA into the voltage stack} 160 322 0 0 0.15 0.15 {}
T {Voltage stack: VTOP = PTAT drop on RPT + CTAT Vgs of MD1; VREF from the divider RA, RB} 160 431 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 495 0 0 {name=RPT W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
N 200 465 200 445 {lab=VTOP}
C {devices/lab_pin.sym} 200 445 0 1 {name=l36 sig_type=std_logic lab=VTOP}
N 200 525 200 545 {lab=VX}
C {devices/lab_pin.sym} 200 545 0 1 {name=l37 sig_type=std_logic lab=VX}
N 180 495 160 495 {lab=GND}
C {devices/lab_pin.sym} 160 495 0 0 {name=l38 sig_type=std_logic lab=GND}
T {RPT 93k: PTAT drop (RPT/RS) n VT ln 8 cancels the -0.4 mV/K of} 160 565 0 0 0.15 0.15 {}
T {MD1 at its PTAT current; VTOP 1.01 V flat within 1.5%} 160 574 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 495 0 0 {name=MD1 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 580 465 580 445 {lab=VX}
C {devices/lab_pin.sym} 580 445 0 1 {name=l39 sig_type=std_logic lab=VX}
N 540 495 520 495 {lab=VX}
C {devices/lab_pin.sym} 520 495 0 0 {name=l40 sig_type=std_logic lab=VX}
N 580 525 580 545 {lab=GND}
C {devices/lab_pin.sym} 580 545 0 1 {name=l41 sig_type=std_logic lab=GND}
N 580 495 670 495 {lab=GND}
C {devices/lab_pin.sym} 670 495 0 1 {name=l42 sig_type=std_logic lab=GND}
T {MD1 2/4: CTAT Vgs about 1.0 V at 1 uA} 520 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 920 495 0 0 {name=RA W=0.35 L=239 model=res_high_po spiceprefix=X mult=1}
N 920 465 920 445 {lab=VTOP}
C {devices/lab_pin.sym} 920 445 0 1 {name=l43 sig_type=std_logic lab=VTOP}
N 920 525 920 545 {lab=VREF}
C {devices/lab_pin.sym} 920 545 0 1 {name=l44 sig_type=std_logic lab=VREF}
N 900 495 880 495 {lab=GND}
C {devices/lab_pin.sym} 880 495 0 0 {name=l45 sig_type=std_logic lab=GND}
T {RA/RB 0.22M/1.78M: VREF = 0.889 VTOP = 0.9 V, 0.5 uA} 880 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1280 495 0 0 {name=RB W=0.35 L=1915 model=res_high_po spiceprefix=X mult=1}
N 1280 465 1280 445 {lab=VREF}
C {devices/lab_pin.sym} 1280 445 0 1 {name=l46 sig_type=std_logic lab=VREF}
N 1280 525 1280 545 {lab=GND}
C {devices/lab_pin.sym} 1280 545 0 1 {name=l47 sig_type=std_logic lab=GND}
N 1260 495 1240 495 {lab=GND}
C {devices/lab_pin.sym} 1240 495 0 0 {name=l48 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 495 0 0 {name=CREF model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 1640 465 1640 445 {lab=VREF}
C {devices/lab_pin.sym} 1640 445 0 1 {name=l49 sig_type=std_logic lab=VREF}
N 1640 525 1640 545 {lab=GND}
C {devices/lab_pin.sym} 1640 545 0 1 {name=l50 sig_type=std_logic lab=GND}
T {CREF 1 pF: filters VREF} 1600 565 0 0 0.15 0.15 {}
T {Start-up: SU pulled up weakly, MSU3 pulls VP down until MSU2 sinks SU} 160 683 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 747 0 0 {name=MSU1A W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 220 717 220 697 {lab=VDH}
C {devices/lab_pin.sym} 220 697 0 1 {name=l51 sig_type=std_logic lab=VDH}
N 180 747 160 747 {lab=GND}
C {devices/lab_pin.sym} 160 747 0 0 {name=l52 sig_type=std_logic lab=GND}
N 220 777 220 797 {lab=SUA}
C {devices/lab_pin.sym} 220 797 0 1 {name=l53 sig_type=std_logic lab=SUA}
N 220 747 310 747 {lab=VDH}
C {devices/lab_pin.sym} 310 747 0 1 {name=l54 sig_type=std_logic lab=VDH}
T {MSU1A..C 3 x 0.5/20 in series: weak pull-up, < 1 uA at VDH 4.5 V} 160 817 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 747 0 0 {name=MSU1B W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 580 717 580 697 {lab=SUA}
C {devices/lab_pin.sym} 580 697 0 1 {name=l55 sig_type=std_logic lab=SUA}
N 540 747 520 747 {lab=GND}
C {devices/lab_pin.sym} 520 747 0 0 {name=l56 sig_type=std_logic lab=GND}
N 580 777 580 797 {lab=SUB}
C {devices/lab_pin.sym} 580 797 0 1 {name=l57 sig_type=std_logic lab=SUB}
N 580 747 670 747 {lab=VDH}
C {devices/lab_pin.sym} 670 747 0 1 {name=l58 sig_type=std_logic lab=VDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 747 0 0 {name=MSU1C W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 940 717 940 697 {lab=SUB}
C {devices/lab_pin.sym} 940 697 0 1 {name=l59 sig_type=std_logic lab=SUB}
N 900 747 880 747 {lab=GND}
C {devices/lab_pin.sym} 880 747 0 0 {name=l60 sig_type=std_logic lab=GND}
N 940 777 940 797 {lab=SU}
C {devices/lab_pin.sym} 940 797 0 1 {name=l61 sig_type=std_logic lab=SU}
N 940 747 1030 747 {lab=VDH}
C {devices/lab_pin.sym} 1030 747 0 1 {name=l62 sig_type=std_logic lab=VDH}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1280 747 0 0 {name=MSU2 W=8 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
N 1300 717 1300 697 {lab=SU}
C {devices/lab_pin.sym} 1300 697 0 1 {name=l63 sig_type=std_logic lab=SU}
N 1260 747 1240 747 {lab=VN}
C {devices/lab_pin.sym} 1240 747 0 0 {name=l64 sig_type=std_logic lab=VN}
N 1300 777 1300 797 {lab=GND}
C {devices/lab_pin.sym} 1300 797 0 1 {name=l65 sig_type=std_logic lab=GND}
N 1300 747 1390 747 {lab=GND}
C {devices/lab_pin.sym} 1390 747 0 1 {name=l66 sig_type=std_logic lab=GND}
T {MSU2 8/5 native: 2 uA sink once the core runs, turns MSU3 off} 1240 817 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 747 0 0 {name=MSU3 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1660 717 1660 697 {lab=VP}
C {devices/lab_pin.sym} 1660 697 0 1 {name=l67 sig_type=std_logic lab=VP}
N 1620 747 1600 747 {lab=SU}
C {devices/lab_pin.sym} 1600 747 0 0 {name=l68 sig_type=std_logic lab=SU}
N 1660 777 1660 797 {lab=GND}
C {devices/lab_pin.sym} 1660 797 0 1 {name=l69 sig_type=std_logic lab=GND}
N 1660 747 1750 747 {lab=GND}
C {devices/lab_pin.sym} 1750 747 0 1 {name=l70 sig_type=std_logic lab=GND}
T {MSU3 1/1: start-up, pulls VP down while the core is off} 1600 817 0 0 0.15 0.15 {}

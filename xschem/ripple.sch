v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ripple: native NMOS follower from low-pass filtered, shifted VRECT} 0 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VRECT}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VDH}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=GND}
T {Follower: VDH = VG - Vgs} 160 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 200 64 0 0 {name=MFOL1 W=100 L=1.5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
N 220 34 220 14 {lab=VRECT}
C {devices/lab_pin.sym} 220 14 0 1 {name=l1 sig_type=std_logic lab=VRECT}
N 180 64 160 64 {lab=VG}
C {devices/lab_pin.sym} 160 64 0 0 {name=l2 sig_type=std_logic lab=VG}
N 220 94 220 114 {lab=VDH}
C {devices/lab_pin.sym} 220 114 0 1 {name=l3 sig_type=std_logic lab=VDH}
N 220 64 310 64 {lab=GND}
C {devices/lab_pin.sym} 310 64 0 1 {name=l4 sig_type=std_logic lab=GND}
T {MFOL1, MFOL2 2 x 100u/1.5u (the kit bins W <= 100u): native} 160 134 0 0 0.15 0.15 {}
T {follower, body at GND: Vgs 0.64 V at 30 uA, 0.86 V at 1 mA (tt)} 160 143 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 560 64 0 0 {name=MFOL2 W=100 L=1.5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
N 580 34 580 14 {lab=VRECT}
C {devices/lab_pin.sym} 580 14 0 1 {name=l5 sig_type=std_logic lab=VRECT}
N 540 64 520 64 {lab=VG}
C {devices/lab_pin.sym} 520 64 0 0 {name=l6 sig_type=std_logic lab=VG}
N 580 94 580 114 {lab=VDH}
C {devices/lab_pin.sym} 580 114 0 1 {name=l7 sig_type=std_logic lab=VDH}
N 580 64 670 64 {lab=GND}
C {devices/lab_pin.sym} 670 64 0 1 {name=l8 sig_type=std_logic lab=GND}
T {Shift-down divider and low-pass filter: VRECT - RT - VD - RF1..RF4 - VG, CF} 160 252 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 200 316 0 0 {name=RT W=0.35 L=86 model=res_high_po spiceprefix=X mult=1}
N 200 286 200 266 {lab=VRECT}
C {devices/lab_pin.sym} 200 266 0 1 {name=l9 sig_type=std_logic lab=VRECT}
N 200 346 200 366 {lab=VD}
C {devices/lab_pin.sym} 200 366 0 1 {name=l10 sig_type=std_logic lab=VD}
N 180 316 160 316 {lab=GND}
C {devices/lab_pin.sym} 160 316 0 0 {name=l11 sig_type=std_logic lab=GND}
T {RT 80k: shift-down 5% of VRECT (0.15-0.23 V): VDH 2.07 V at} 160 386 0 0 0.15 0.15 {}
T {ss_cold, LDO headroom 0.30 V; follower Vds >= 0.17 V at the 2.20} 160 395 0 0 0.15 0.15 {}
T {V trough (chain ss_cold)} 160 404 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 560 316 0 0 {name=RB W=0.35 L=1600 model=res_high_po spiceprefix=X mult=1}
N 560 286 560 266 {lab=VD}
C {devices/lab_pin.sym} 560 266 0 1 {name=l12 sig_type=std_logic lab=VD}
N 560 346 560 366 {lab=GND}
C {devices/lab_pin.sym} 560 366 0 1 {name=l13 sig_type=std_logic lab=GND}
N 540 316 520 316 {lab=GND}
C {devices/lab_pin.sym} 520 316 0 0 {name=l14 sig_type=std_logic lab=GND}
T {RB 1.49M: divider bottom; 2.5 uA at VRECT 4.0 V} 520 386 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 920 316 0 0 {name=RF1 W=0.35 L=540 model=res_high_po spiceprefix=X mult=1}
N 920 286 920 266 {lab=VD}
C {devices/lab_pin.sym} 920 266 0 1 {name=l15 sig_type=std_logic lab=VD}
N 920 346 920 366 {lab=VF1}
C {devices/lab_pin.sym} 920 366 0 1 {name=l16 sig_type=std_logic lab=VF1}
N 900 316 880 316 {lab=GND}
C {devices/lab_pin.sym} 880 316 0 0 {name=l17 sig_type=std_logic lab=GND}
T {RF1..RF4 4 x 0.5M: filter resistor, tau = 2.1M x 21p = 44 us (33} 880 386 0 0 0.15 0.15 {}
T {us at ff_hot)} 880 395 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1280 316 0 0 {name=RF2 W=0.35 L=540 model=res_high_po spiceprefix=X mult=1}
N 1280 286 1280 266 {lab=VF1}
C {devices/lab_pin.sym} 1280 266 0 1 {name=l18 sig_type=std_logic lab=VF1}
N 1280 346 1280 366 {lab=VF2}
C {devices/lab_pin.sym} 1280 366 0 1 {name=l19 sig_type=std_logic lab=VF2}
N 1260 316 1240 316 {lab=GND}
C {devices/lab_pin.sym} 1240 316 0 0 {name=l20 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1640 316 0 0 {name=RF3 W=0.35 L=540 model=res_high_po spiceprefix=X mult=1}
N 1640 286 1640 266 {lab=VF2}
C {devices/lab_pin.sym} 1640 266 0 1 {name=l21 sig_type=std_logic lab=VF2}
N 1640 346 1640 366 {lab=VF3}
C {devices/lab_pin.sym} 1640 366 0 1 {name=l22 sig_type=std_logic lab=VF3}
N 1620 316 1600 316 {lab=GND}
C {devices/lab_pin.sym} 1600 316 0 0 {name=l23 sig_type=std_logic lab=GND}
C {sky130_fd_pr/res_high_po.sym} 2000 316 0 0 {name=RF4 W=0.35 L=540 model=res_high_po spiceprefix=X mult=1}
N 2000 286 2000 266 {lab=VF3}
C {devices/lab_pin.sym} 2000 266 0 1 {name=l24 sig_type=std_logic lab=VF3}
N 2000 346 2000 366 {lab=VG}
C {devices/lab_pin.sym} 2000 366 0 1 {name=l25 sig_type=std_logic lab=VG}
N 1980 316 1960 316 {lab=GND}
C {devices/lab_pin.sym} 1960 316 0 0 {name=l26 sig_type=std_logic lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2360 316 0 0 {name=CF model=cap_mim_m3_1 W=102 L=102 MF=1 spiceprefix=X}
N 2360 286 2360 266 {lab=VG}
C {devices/lab_pin.sym} 2360 266 0 1 {name=l27 sig_type=std_logic lab=VG}
N 2360 346 2360 366 {lab=GND}
C {devices/lab_pin.sym} 2360 366 0 1 {name=l28 sig_type=std_logic lab=GND}
T {CF 21 pF: holds VG within 85 mV through the m = 10% pattern at} 2320 386 0 0 0.15 0.15 {}
T {ss_cold (8 low bits in 12 us); VDH 117 mV p-p, VREG 14 mV (chain} 2320 395 0 0 0.15 0.15 {}
T {ss_cold); 7 pF let VG droop 200 mV and the LDO drop out} 2320 404 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 2720 316 0 0 {name=MFAST W=10 L=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
N 2740 286 2740 266 {lab=VRECT}
C {devices/lab_pin.sym} 2740 266 0 1 {name=l29 sig_type=std_logic lab=VRECT}
N 2700 316 2680 316 {lab=VRECT}
C {devices/lab_pin.sym} 2680 316 0 0 {name=l30 sig_type=std_logic lab=VRECT}
N 2740 346 2740 366 {lab=VG}
C {devices/lab_pin.sym} 2740 366 0 1 {name=l31 sig_type=std_logic lab=VG}
N 2740 316 2830 316 {lab=GND}
C {devices/lab_pin.sym} 2830 316 0 1 {name=l32 sig_type=std_logic lab=GND}
T {MFAST 10/1.5 native diode: one-way fast path, charges CF to} 2680 386 0 0 0.15 0.15 {}
T {VRECT - 0.53 V within 2 us at field-on (ss_cold), so the 44 us} 2680 395 0 0 0.15 0.15 {}
T {filter settles VREG in < 100 us; a 5 V NMOS left 1.05 V} 2680 404 0 0 0.15 0.15 {}
T {Estimated wire loads (long nets)} 160 513 0 0 0.25 0.25 {}
C {devices/capa.sym} 200 577 0 0 {name=Cw_VG value=15f m=1}
N 200 547 200 527 {lab=VG}
C {devices/lab_pin.sym} 200 527 0 1 {name=l33 sig_type=std_logic lab=VG}
N 200 607 200 627 {lab=GND}
C {devices/lab_pin.sym} 200 627 0 1 {name=l34 sig_type=std_logic lab=GND}
T {Cw_VG: follower gate VG across the two 100 um followers from CF,} 160 647 0 0 0.15 0.15 {}
T {about 100 um} 160 656 0 0 0.15 0.15 {}

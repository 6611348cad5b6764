* Cells of the stress test case (tests/cases/stress_case.sp); $ inline comments and + continuations
.subckt rect RF1 VRECT GND
XMTOP VRECT VRECT RF1 NW sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=400
+ nf=40 ad=1 as=1 pd=1 ps=1 $ the top diode
XMBOT GND GND RF1 GND sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=200 nf=20
R1 NW VRECT 1e9
.ends rect
.subckt core VRECT RF1 GND
xfol VRECT MID GND fol
* extracted-style flat cell below
xdem RF1 VRECT GND dem
.ends core
.subckt fol D S GND
XMN D D S GND sky130_fd_pr__nfet_05v0_nvt L=1 W=10
.ends fol
.subckt dem RF1 VRECT GND
X0 RF1 RF1 x1_n GND sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=10 l=0.5
X1 x1_n GND GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 x1_n GND 1f
.ends dem

# demod_core layout: the kit's device generators (magic::gencell_makecell with the sky130::*_draw procs)
# placed by this script, every wire drawn here. `make layout` runs it:
#   OUT=build/layout magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/demod_core.tcl
# Units are um. Nets and ports carry the schematic's names (xschem/demod_core.sch).
#
# Floorplan (x right, y up):
#   left    RB3..RB1 (one generator, 3 segments), the unit row (dummy, RU1..RU16 in tap order, dummy; one
#           generator, all the same way up: N(k-1) at the bottom of RUk, Nk at its top), RT7..RT1.
#   bottom  the analog row (bias, reset, the peak diode MPD beside the input MPIN, the inverter's sink and
#           first buffer beside them, then the thin-oxide devices), its nets on metal 3 tracks.
#   middle  the 16 tap switches in tap order, one column each (MSWk, MSNk, MINk, MIPk from the bottom),
#           fed by the taps' metal 3 fan-out from the unit row; then columns 16 and 17, the same four
#           devices, which put N3 (data) or N7 (the search) on M.
#   top     the envelope diode DENV (p+/n-well, the kit's generator); the MIM capacitors CENV (over the
#           resistors), CM, CF, CL.
#   right   the flat bleed and its reference (x from 136.5): the mirror MBP2, MBP1 stacked at the bottom; the
#           block's row MBD MBF MBSD, its nets (GND VREG BX BPD BSU BG1 BB) on metal 3 tracks over it; the
#           string RBL1..RBL11, RBP1..RBP5 (one generator, 16 segments, standing) with CBA over it; beside
#           it MBSU and the column of 13 native units 0.42/24 (MNBL in the middle, MBN1a..h and MBSKa..d
#           about it, all the same way round). GND, VREG and VAVE join the analog row's tracks.
# Layers: metal 1 at the devices, metal 2 vertical, metal 3 horizontal, metal 4 to the MIM plates.
# To change the circuit: a resized device is its line in `row`, or its `mos`/`res`/`cap` line (W, L, nf as
# in the schematic); a new one is a line in `row` with its four nets, and a track in `tracks` for a new net.

set out [expr {[info exists env(OUT)] ? $env(OUT) : "build/layout"}]
file mkdir $out
cd $out
drc off
snap internal
load demod_core -force

# ---- drawing (um) ---------------------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1,$x2)}]] [format %.3fum [expr {min($y1,$y2)}]] \
        [format %.3fum [expr {max($x1,$x2)}]] [format %.3fum [expr {max($y1,$y2)}]]
    paint $layer
}
# a wire of width w from (x1, y1) to (x2, y2): horizontal first, then vertical
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$x1 != $x2} {rect $layer [expr {min($x1,$x2) - $h}] [expr {$y1 - $h}] [expr {max($x1,$x2) + $h}] [expr {$y1 + $h}]}
    if {$y1 != $y2} {rect $layer [expr {$x2 - $h}] [expr {min($y1,$y2) - $h}] [expr {$x2 + $h}] [expr {max($y1,$y2) + $h}]}
}
proc m1 {args} {wire metal1 0.23 {*}$args}
proc m2 {args} {wire metal2 0.3 {*}$args}
proc m3 {args} {wire metal3 0.3 {*}$args}
proc m4 {args} {wire metal4 1.0 {*}$args}
# contacts drawn by the kit's procs, centred on (x, y)
proc cbox {x y s} {
    set h [expr {$s / 2.0}]
    box [format %.3fum [expr {$x - $h}]] [format %.3fum [expr {$y - $h}]] [format %.3fum [expr {$x + $h}]] [format %.3fum [expr {$y + $h}]]
}
proc v1 {x y} {cbox $x $y 0.26; sky130::via1_draw}
proc v2 {x y} {cbox $x $y 0.28; sky130::via2_draw}
proc v3 {x y} {cbox $x $y 0.32; sky130::via3_draw}
proc v12 {x y} {v1 $x $y; v2 $x $y}
# a via 2 under a via 3 lands on a metal 3 pad of the least area (0.24 um2)
proc v23 {x y} {v2 $x $y; v3 $x $y; rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]}
proc v123 {x y} {v1 $x $y; v23 $x $y}
proc lab {name layer x y} {
    cbox $x $y 0.1
    label $name FreeSans 0.3um 0 0 0 c $layer
}

# ---- devices --------------------------------------------------------------------------------------------
# dev NAME GEN X Y PARAMS: one generated device with its centre at (X, Y); rx, ry: its guard ring's
# centre line (the cell's FIXED_BBOX), which the terminals below are found from.
array set D {}
proc dev {name gen x y params} {
    set c [magic::gencell_makecell sky130::$gen {*}$params]
    box 0 0 0 0
    getcell $c child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    set fb [cellname list property $c FIXED_BBOX]
    set ::D($name) [dict create x $x y $y fb [lmap v $fb {expr {$v * 0.005}}]]
}
proc get {name key} {return [dict get $::D($name) $key]}

# MOS, W the schematic's total width over nf fingers. Stripes s = 0..nf at xs (sources on even ones), at a
# pitch of l + 0.29; the gate pads w/2 + 0.275 (n) or 0.32 (p) above the channel's centre; the ring's
# bottom side in metal 1 (viagb). Gate pads top and bottom (the generator's default, which keeps the channel
# at the cell's centre); under L = 0.35 a bottom pad is short of metal 1's least area, so a strip 0.4 um
# wide is drawn over the bottom pads.
proc mos {name gen x y w l {nf 1}} {
    set wf [expr {$w / double($nf)}]
    dev $name $gen $x $y [list w $wf l $l nf $nf viagb 100]
    set fb [get $name fb]
    dict set ::D($name) wf $wf
    dict set ::D($name) l $l
    dict set ::D($name) nf $nf
    dict set ::D($name) rx [lindex $fb 2]
    dict set ::D($name) ry [lindex $fb 3]
    dict set ::D($name) g [expr {[string match *pfet* $gen] ? 0.32 : 0.275}]
    if {$l < 0.35} {
        set yb [expr {$y - $wf / 2.0 - [get $name g]}]
        rect metal1 [expr {[xs $name 0.5] - 0.2}] [expr {$yb - 0.115}] [expr {[xs $name [expr {$nf - 0.5}]] + 0.2}] [expr {$yb + 0.115}]
    }
}
# the ring's half width before placing (for the floorplan): MV and native 0.67, thin oxide 0.57 past the stripes
proc mos_rx {gen l nf} {
    set e [expr {[string match *01v8* $gen] ? 0.57 : 0.67}]
    return [expr {$nf * ($l + 0.29) / 2.0 + $e}]
}
proc xs {name s} {
    return [expr {[get $name x] + ($s - [get $name nf] / 2.0) * ([get $name l] + 0.29)}]
}
proc yg {name} {return [expr {[get $name y] + [get $name wf] / 2.0 + [get $name g]}]}

# A transistor's terminals each end on a via 1: source left of the ring and drain right of it (on metal 1
# from a single finger's stripe, on metal 2 bars across several), gate above the tied gate pads, body at
# the ring's bottom side carried right past the drain. Returns {S G D B} as {x y} pairs.
proc mos_pins {name} {
    set x [get $name x]; set y [get $name y]; set nf [get $name nf]; set wf [get $name wf]
    set rx [get $name rx]; set ry [get $name ry]
    set xS [expr {$x - $rx - 0.45}]; set xD [expr {$x + $rx + 0.45}]; set xB [expr {$x + $rx + 1.2}]
    if {$nf == 1} {
        set yS $y; set yD $y
        m1 [xs $name 0] $y $xS $y
        m1 [xs $name 1] $y $xD $y
    } else {
        set yS [expr {$y - $wf / 4.0}]; set yD [expr {$y + $wf / 4.0}]
        for {set s 0} {$s <= $nf} {incr s} {
            if {$s % 2 == 0} {v1 [xs $name $s] $yS} else {v1 [xs $name $s] $yD}
        }
        m2 $xS $yS [xs $name [expr {$nf - ($nf % 2)}]] $yS
        m2 [xs $name 1] $yD $xD $yD
    }
    v1 $xS $yS; v1 $xD $yD
    set yg [yg $name]
    if {$nf > 1} {m1 [xs $name 0.5] $yg [xs $name [expr {$nf - 0.5}]] $yg}
    set yv [expr {$yg + 0.05}]
    v1 $x $yv
    set yb [expr {$y - $ry}]
    m1 [expr {$x + $rx - 0.2}] $yb $xB $yb; v1 $xB $yb
    return [list [list $xS $yS] [list $x $yv] [list $xD $yD] [list $xB $yb]]
}

# Resistors: nx segments of the kit's 0.69 um res_high_po at a pitch of 1.17 um, vertical; pads 1.0 um
# past each end of the body.
proc res {name x y l nx} {
    dev $name sky130_fd_pr__res_high_po_0p69 $x $y [list w 0.69 l $l nx $nx viagb 100]
    dict set ::D($name) l $l
    dict set ::D($name) nx $nx
}
proc rseg {name i} {return [expr {[get $name x] + ($i - ([get $name nx] - 1) / 2.0) * 1.17}]}
proc rtop {name} {return [expr {[get $name y] + [get $name l] / 2.0 + 1.0}]}
proc rbot {name} {return [expr {[get $name y] - [get $name l] / 2.0 - 1.0}]}
proc rring {name} {return [expr {[get $name y] + [lindex [get $name fb] 1]}]}
# link two adjacent segments' pads on metal 1
proc rlink {name i y} {rect metal1 [expr {[rseg $name $i] - 0.25}] [expr {$y - 0.3}] [expr {[rseg $name [expr {$i + 1}]] + 0.25}] [expr {$y + 0.3}]}

# MIM capacitors: top plate (metal 4) centred in the cell's FIXED_BBOX, bottom plate reached by the
# generator's via 3 strip, 1.2 um right of it. Returns {top bottom} as {x y} pairs.
proc cap {name x y w l} {
    dev $name sky130_fd_pr__cap_mim_m3_1 $x $y [list w $w l $l]
    set fb [get $name fb]
    return [list [list [expr {$x + ([lindex $fb 0] + [lindex $fb 2]) / 2.0}] $y] \
                 [list [expr {$x + [lindex $fb 2] + 1.2}] [expr {$y + [lindex $fb 3] - 0.5}]]]
}

# ---- the resistor string --------------------------------------------------------------------------------
# RB3 RB2 RB1 (segments 0 1 2): 69.9k each, L = 140.4; GND at the top of 0, N0 at the bottom of 2 (the
# bottom where L = 111's was).
res RB 3.2 74.7 140.4 3
# dummy, RU1..RU16, dummy (segments 0..17): 2.39k units, L = 3.3
res RU 17.6 10 3.3 18
# RT7..RT1 (segments 0..6): 55.6k each, L = 111.2; N16 at the bottom of 0, ENV at the top of 6 (an odd
# count, so ENV ends at the top, by DENV and CENV); the bottom where L = 104's was; the left side where
# RT5..RT1's was, the right side 0.77 um short of the analog row's first ring (MNIB).
res RT 34.27 63.6 111.2 7

rlink RB 0 [rbot RB]; rlink RB 1 [rtop RB]
for {set i 0} {$i < 6} {incr i} {rlink RT $i [expr {$i % 2 == 0 ? [rtop RT] : [rbot RT]}]}
set yT [rtop RU]; set yB [rbot RU]
# dummies: both ends shorted, to the guard ring (ground)
foreach i {0 17} {rect metal1 [expr {[rseg RU $i] - 0.2}] [rring RU] [expr {[rseg RU $i] + 0.2}] $yT}
# the taps: Nk (k = 1..15) joins the top of unit k to the bottom of unit k+1 along a metal 2 line in the
# gap between them, which goes on up as the tap's wire. N0 and N16 likewise from the ends.
proc xr {k} {return [expr {[rseg RU $k] + 0.585}]}
set yF0 23.1
proc yf {k} {return [expr {$::yF0 + 0.7 * (15 - $k)}]}
for {set k 1} {$k <= 15} {incr k} {
    v1 [rseg RU $k] $yT; m2 [rseg RU $k] $yT [xr $k] $yT
    v1 [rseg RU [expr {$k + 1}]] $yB; m2 [rseg RU [expr {$k + 1}]] $yB [xr $k] $yB
    m2 [xr $k] $yB [xr $k] [yf $k]
}
# N0: unit 1's bottom to RB1's bottom (segment 2)
v1 [rseg RU 1] $yB; v1 [rseg RB 2] [rbot RB]
m2 [rseg RB 2] [rbot RB] [rseg RB 2] 2.3; m2 [rseg RB 2] 2.3 [xr 0] 2.3; m2 [xr 0] 2.3 [xr 0] [yf 0]
m2 [xr 0] $yB [rseg RU 1] $yB
# N16: unit 16's top to RT5's bottom (segment 0), and on to the switches' well
v1 [rseg RU 16] $yT; m2 [rseg RU 16] $yT [xr 16] $yT
v1 [rseg RT 0] [rbot RT]
m2 [xr 16] 2.3 [xr 16] 22.4; m2 [xr 16] 2.3 [rseg RT 0] 2.3; m2 [rseg RT 0] 2.3 [rseg RT 0] [rbot RT]
# ground: RB3's top, and the three guard rings' bottom sides, on a metal 2 line at y = 0.5
v1 [rseg RB 0] [rtop RB]; m2 [rseg RB 0] [rtop RB] [rseg RB 0] 0.5
foreach r {RB RU RT} {
    set xg [expr {[get $r x] + 0.585}]
    m1 $xg [rring $r] $xg 0.5; v1 $xg 0.5
}
m2 [rseg RB 0] 0.5 38.5 0.5

# ---- the tap switches -----------------------------------------------------------------------------------
# Column k at X = 46 + 4k. Tracks (metal 2) at X-1.6 Nk, X-0.8 TAPk, X+0.8 TBk, X+1.6 L. Columns 16 and 17
# are the peak detector's input switches, the same four devices: below.
set y1 39; set y2 47; set y3 52; set y4 56; set yLbus 43.5; set yTop 59
proc X {k} {return [expr {46.0 + 4.0 * $k}]}
# column K's four tracks: the tap xN, the input xA, the inverted input xB and the output xL
proc xtracks {k} {set x [X $k]; list [expr {$x - 1.6}] [expr {$x - 0.8}] [expr {$x + 0.8}] [expr {$x + 1.6}]}
# column K: the switch pair SW (PMOS) and NAT (native) from the tap on track X-1.6 to the output on X+1.6,
# gated by the inverter NI, PI from the input on X-0.8 (NAT's gate) to X+0.8 (SW's gate); each device's
# terminals on metal 1 to its tracks
proc column {k sw nat ni pi} {
    global y1 y2 y3 y4
    set x [X $k]
    mos $sw sky130_fd_pr__pfet_g5v0d10v5 $x $y1 4 0.5     ;# W = 4u: the tap's on-resistance against the 125k tap
    mos $nat sky130_fd_pr__nfet_05v0_nvt $x $y2 1 1       ;# native NMOS: passes the low taps
    mos $ni sky130_fd_pr__nfet_01v8 $x $y3 0.42 0.15      ;# gate inverter, minimum
    mos $pi sky130_fd_pr__pfet_01v8 $x $y4 0.42 0.15
    lassign [xtracks $k] xN xA xB xL
    # SW: S tap, D output, G inverted input
    m1 [xs $sw 0] $y1 $xN $y1; v1 $xN $y1
    m1 [xs $sw 1] $y1 $xL $y1; v1 $xL $y1
    m1 $x [yg $sw] $xB [yg $sw]; v1 $xB [yg $sw]
    # NAT: S tap, D output, G input
    m1 [xs $nat 0] $y2 $xN $y2; v1 $xN $y2
    m1 [xs $nat 1] $y2 $xL $y2; v1 $xL $y2
    m1 $x [yg $nat] $xA [yg $nat]; v1 $xA [yg $nat]
    # NI: S GND (down to its ring), D inverted input, G input
    m1 [xs $ni 0] $y3 $xN $y3; m1 $xN $y3 $xN [expr {$y3 - [get $ni ry]}]
    m1 [xs $ni 1] $y3 $xB $y3; v1 $xB $y3
    m1 $x [yg $ni] $xA [yg $ni]; v1 $xA [yg $ni]
    # PI: S VREG (down to its ring), D inverted input, G input
    m1 [xs $pi 0] $y4 $xN $y4; m1 $xN $y4 $xN [expr {$y4 - [get $pi ry]}]
    m1 [xs $pi 1] $y4 $xB $y4; v1 $xB $y4
    m1 $x [yg $pi] $xA [yg $pi]; v1 $xA [yg $pi]
}
for {set k 0} {$k < 16} {incr k} {
    column $k MSW$k MSN$k MIN$k MIP$k
    lassign [xtracks $k] xN xA xB xL
    # tracks: Nk, TAPk, TBk, L
    m2 $xN [yf $k] $xN $y2; v2 $xN [yf $k]
    m2 $xA $yTop $xA [yg MSN$k]
    m2 $xB $y4 $xB [yg MSW$k]
    m2 $xL $y1 $xL $y2; v2 $xL $yLbus
    lab TAP$k metal2 $xA $yTop
    # the fan-out: the tap's line from the unit row turns onto metal 3 at its own height
    v2 [xr $k] [yf $k]; m3 [xr $k] [yf $k] $xN [yf $k]
}
# M's switches, as a tap's column: 16 passes N3 to M in data (input READY, its inverter's output RDB),
# 17 passes N7 to M in the search (input RDB, output RD). The tap's line comes on along its fan-out height
# (metal 3) past the columns; the two M tracks join on metal 3 at yM and go down to the analog row's M
# track; RDB crosses from 16's output to 17's input on metal 3 at yR.
set yM 45.2; set yR 57.6
foreach {k tap sw nat ni pi} {16 3 MSMD MSND MINR MIPR 17 7 MSMS MSNS MIND MIPD} {
    column $k $sw $nat $ni $pi
    lassign [xtracks $k] xN xA xB xL
    # the tap: its fan-out line carried on to this column
    m3 [lindex [xtracks $tap] 0] [yf $tap] $xN [yf $tap]; v2 $xN [yf $tap]
    m2 $xN [yf $tap] $xN $y2
    m2 $xA $yTop $xA [yg $nat]
    m2 $xB $yR $xB [yg $sw]
    m2 $xL $y1 $xL $y2; v2 $xL $yM
}
lab READY metal2 [expr {[X 16] - 0.8}] $yTop
v2 [expr {[X 16] + 0.8}] $yR; v2 [expr {[X 17] - 0.8}] $yR
m3 [expr {[X 16] + 0.8}] $yR [expr {[X 17] - 0.8}] $yR
m3 [expr {[X 16] + 1.6}] $yM [expr {[X 17] + 1.6}] $yM
# the switches' bodies: one metal 1 rail per row along the rings' bottom sides; wells filled across
set xa [expr {[X 0] - 2.6}]; set xz [expr {[X 17] + 2.0}]
rect nwell [expr {[X 0] - 2.0}] [expr {$y1 - 3.49}] $xz [expr {$y1 + 3.49}]
rect nwell [expr {[X 0] - 2.0}] [expr {$y4 - 1.31}] $xz [expr {$y4 + 1.31}]
set yRW [expr {$y1 - [get MSW0 ry]}]; set yRN [expr {$y2 - [get MSN0 ry]}]
set yRI [expr {$y3 - [get MIN0 ry]}]; set yRP [expr {$y4 - [get MIP0 ry]}]
# N16 to the MSW wells: from the unit row's N16 line on metal 3, up the left end
v2 [xr 16] 22.4; m3 [xr 16] 22.4 $xa 22.4; v2 $xa 22.4; m2 $xa 22.4 $xa $yRW; v1 $xa $yRW
m1 $xa $yRW $xz $yRW

# ---- the analog row -------------------------------------------------------------------------------------
# name generator W L nf  S G D B  (reason in the schematic)
set row {
    MNIB  sky130_fd_pr__nfet_g5v0d10v5 20   2   4  GND  IB    IB   GND
    MNRS  sky130_fd_pr__nfet_g5v0d10v5 0.42 0.5 1  GND  PGB   VAVE GND
    MPD   sky130_fd_pr__pfet_g5v0d10v5 1    1   1  M    VAVE  VAVE M
    MPIN  sky130_fd_pr__pfet_g5v0d10v5 1.3  1   1  L    VAVE  OUT  L
    MNIS  sky130_fd_pr__nfet_g5v0d10v5 0.5  1   1  GND  IB    OUT  GND
    MB1N  sky130_fd_pr__nfet_g5v0d10v5 0.42 1   1  GND  OUT   OB1  GND
    MB1P  sky130_fd_pr__pfet_g5v0d10v5 0.42 0.5 1  VREG OUT   OB1  VREG
    MPPG  sky130_fd_pr__pfet_01v8      0.42 0.15 1 VREG PGOOD PGB  VREG
    MB2P  sky130_fd_pr__pfet_01v8      0.84 0.15 1 VREG OB1   DATA VREG
    MNPG  sky130_fd_pr__nfet_01v8      0.42 0.15 1 GND  PGOOD PGB  GND
    MB2N  sky130_fd_pr__nfet_01v8      0.42 0.15 1 GND  OB1   DATA GND
}
# metal 3 tracks above the row. OUT, the starved inverter's output (50 nA), is the one net whose
# capacitance sets a delay: its devices sit together (MPIN MNIS MB1N MB1P), and its track runs just over
# them (metal 3 crosses the other nets' metal 2 risers), its risers 1-2 um, away from OB1 (MB1's output,
# whose coupling to OUT counts Miller-fold) and from VAVE.
set tracks {M 21.0 L 20.3 VAVE 19.6 IB 18.9 PGOOD 18.2 PGB 17.5 DATA 16.8 OB1 16.1 VREG 15.4 GND 14.7 OUT 9.0}
array set T $tracks
array set TX {}
# a riser on metal 2 from (x, y) to net's track, and the track's extent widened to x; the track set is
# the analog row's (T, TX) unless another is named (the flat bleed's block: BT, BTX)
proc to_track {net x y {tr T} {ext TX}} {
    upvar #0 $tr trk $ext span
    m2 $x $y $x $trk($net); v2 $x $trk($net)
    if {![info exists span($net)]} {set span($net) [list $x $x]}
    set span($net) [list [expr {min($x, [lindex $span($net) 0])}] [expr {max($x, [lindex $span($net) 1])}]]
}
set ya 7.0
set cur 39.3
set prev ""
foreach {name gen w l nf S G Dn B} $row {
    set rx [mos_rx $gen $l $nf]
    # an extra gap between an MV and a thin-oxide device, and between wells of different nets
    set kind [expr {[string match *01v8* $gen] ? "lv" : "mv"}]
    if {$prev ne "" && $prev ne $kind} {set cur [expr {$cur + 1.5}]}
    if {[string match *pfet* $gen]} {set cur [expr {$cur + 0.8}]}
    set x [expr {$cur + 0.45 + $rx + 0.3}]
    mos $name $gen $x $ya $w $l $nf
    foreach pin [mos_pins $name] net [list $S $G $Dn $B] {to_track $net {*}$pin}
    set cur [expr {$x + [get $name rx] + 1.2 + 0.7}]
    set prev $kind
}
# the nets from above: L from its bus, VREG and GND from the switches' rails, M from its switches (column
# 16's output line carried down) and up to CM (left of the switches), VAVE up to CF; ground also from the
# resistors' line
set xL [expr {max($cur, [X 17] + 2.6) + 0.5}]
set xV [expr {$xL + 0.7}]; set xG [expr {$xL + 1.4}]; set xF [expr {$xL + 2.1}]
m3 [expr {[X 0] + 1.6}] $yLbus $xL $yLbus; v2 $xL $yLbus; to_track L $xL $yLbus
m1 $xa $yRP $xV $yRP; v1 $xV $yRP; to_track VREG $xV $yRP
m1 $xa $yRN $xG $yRN; v1 $xG $yRN; m1 $xa $yRI $xG $yRI; v1 $xG $yRI
m2 $xG $yRN $xG $yRI; to_track GND $xG $yRN
to_track GND 38.5 0.5
to_track M [expr {[X 16] + 1.6}] $y1
set xM 41.0
to_track M $xM 60
to_track VAVE $xF 62

# ---- the flat bleed's reference -------------------------------------------------------------------------
# Right of the rest, from xb (the left edge of CL and its ground line's end, plus a margin). From the bottom:
# MBP2 and MBP1, the mirror, one above the other the same way round (their centroids 9 um apart); the
# block's row (MBD MBF MBSD) with its nets on metal 3 tracks over it, as the analog row's; above those, on
# the left the string RBL1..RBL11, RBP1..RBP5 (one generator standing, CBA over it) and on the right MBSU
# and the native column.
set xb 136.5
set btracks {GND 30.0 VREG 30.7 BX 31.4 BPD 32.1 BSU 32.8 BG1 33.5 BB 34.2}
array set BT $btracks
array set BTX {}
proc to_btrack {net x y} {to_track $net $x $y BT BTX}
# the block's ground: down to GND's track at its left edge
to_track GND $xb $BT(GND); to_btrack GND $xb $T(GND)

# MBP1, MBP2: the 1:1 mirror, 128/1 in 32 fingers each (Vsg 0.98 V at ss_cold, leaving MBF its headroom at
# VREG 1.6 V). Sources and bodies VREG; the gates tied on metal 1 left of the sources' line; MBP1's drain on
# its gates.
set xp [expr {$xb + 23.2}]; set yp2 7.0; set yp1 16.0
mos MBP2 sky130_fd_pr__pfet_01v8 $xp $yp2 128 1 32
mos MBP1 sky130_fd_pr__pfet_01v8 $xp $yp1 128 1 32
rect nwell [expr {$xp - [get MBP1 rx] - 1.5}] $yp2 [expr {$xp + [get MBP1 rx] + 1.5}] $yp1
lassign [mos_pins MBP2] s2 g2 d2 b2
lassign [mos_pins MBP1] s1 g1 d1 b1
set xPG [expr {[lindex $s1 0] - 0.74}]
foreach m {MBP2 MBP1} {m1 [xs $m 0.5] [yg $m] $xPG [yg $m]}
m1 $xPG [yg MBP2] $xPG [yg MBP1]
m1 [xs MBP1 31.5] [yg MBP1] {*}$d1
# VREG: the sources' line to VREG's track (and the block's), the bodies' line to the block's
to_track VREG {*}$s1; to_btrack VREG {*}$s2
to_btrack VREG {*}$b2
# BPD from MBP1's drain to its track; BX from MBP2's drain to the native column's BX line (below)
set xBPD [expr {[lindex $d1 0] + 1.85}]
m1 {*}$d1 $xBPD [lindex $d1 1]; v1 $xBPD [lindex $d1 1]; to_btrack BPD $xBPD [lindex $d1 1]

# the block's row: name generator W L nf  S G D B (reason in the schematic): MBD the native diode under the
# string (BB follows the native threshold), MBF the follower from BX onto BG1 (wide and short), MBSD feeds
# BX while BSU is high
set brow {
    MBD   sky130_fd_pr__nfet_05v0_nvt  4   2   1  GND  BB    BB   GND
    MBF   sky130_fd_pr__nfet_05v0_nvt  10  2   2  BG1  BX    BPD  GND
    MBSD  sky130_fd_pr__nfet_05v0_nvt  1   4   1  BX   BSU   VREG GND
}
set yb 25.5
set cur [expr {$xb + 2.2}]
foreach {name gen w l nf S G Dn B} $brow {
    set x [expr {$cur + 0.45 + [mos_rx $gen $l $nf] + 0.3}]
    mos $name $gen $x $yb $w $l $nf
    set P($name) [mos_pins $name]
    foreach pin $P($name) net [list $S $G $Dn $B] {to_btrack $net {*}$pin}
    set cur [expr {$x + [get $name rx] + 1.9}]
}

# RBL1..RBL11, RBP1..RBP5: 16 segments of L = 100, right to left (RBL1 is segment 15): BG1 at the top of 15,
# BB at the bottom between 5 and 4, GND at the top of 0. The ring to the column's ground line.
res RBL [expr {$xb + 11.2}] 88.5 100 16
for {set i 0} {$i < 15} {incr i} {rlink RBL $i [expr {$i % 2 == 0 ? [rbot RBL] : [rtop RBL]}]}
# BB: from the link straight down to its track, on the line of MBD's drain
set xBB [lindex $P(MBD) 2 0]
v1 $xBB [rbot RBL]; to_btrack BB $xBB [rbot RBL]

# The native column: MBSU, then the 13 native units 0.42/24 (gates vertical, L along x) one above another
# at a pitch of 3.5, all the same way round: MNBL in the middle, MBN1a..h and MBSKa..d about it (each set's
# centroid on MNBL's). Gates on one metal 2 line at the centre (BG1), sources and rings on one left of them
# (GND), drains on three right of them (BX, BSU, VAVE).
set xn [expr {$xb + 36.2}]
set xNG [expr {$xn - 12.815 - 0.45}]
array set XD [list BX [expr {$xn + 13.265}] BSU [expr {$xn + 13.965}] VAVE [expr {$xn + 14.665}]]
set natives {MBN1a BX MBN1b BX MBSKa BSU MBN1c BX MBN1d BX MBSKb BSU MNBL VAVE
             MBSKc BSU MBN1e BX MBN1f BX MBSKd BSU MBN1g BX MBN1h BX}
set yN0 136.0
set i 0
foreach {name dn} $natives {
    set y [expr {$yN0 - 3.5 * $i}]
    mos $name sky130_fd_pr__nfet_05v0_nvt $xn $y 0.42 24   ;# MNBL's unit; L = 24: the native model's longest bin 25
    m1 [xs $name 0] $y $xNG $y; v1 $xNG $y
    set yr [expr {$y - [get $name ry]}]
    m1 [expr {$xn - [get $name rx] + 0.2}] $yr $xNG $yr; v1 $xNG $yr
    v1 $xn [expr {[yg $name] + 0.05}]
    m1 [xs $name 1] $y $XD($dn) $y; v1 $XD($dn) $y
    set yND($dn) $y
    if {![info exists yND0($dn)]} {set yND0($dn) $y}
    incr i
}
# MBSU: the start-up pull-up below them, its gate on the same line
set ysu 37.5
mos MBSU sky130_fd_pr__pfet_g5v0d10v5 $xn $ysu 0.42 20   ;# start-up pull-up, long: 4 nA to 0.2 uA once BG1 is up
lassign [mos_pins MBSU] sS sG sD sB
to_btrack VREG {*}$sS; to_btrack VREG {*}$sB
m1 {*}$sD $XD(BSU) $ysu; v1 $XD(BSU) $ysu
# BG1: the string's top (segment 15) on metal 3 to the gate line, which goes down to BG1's track
set yRT [rtop RBL]
v12 [rseg RBL 15] $yRT; m3 [rseg RBL 15] $yRT $xn $yRT; v2 $xn $yRT
m2 $xn $yRT $xn $BT(BG1); to_btrack BG1 $xn $BT(BG1)
# GND: the string's end (the top of segment 0) over the top on metal 3 to the column's ground line, which goes
# down to GND's track; the string's ring to it
set yGT [expr {$yRT + 3.0}]
v1 [rseg RBL 0] $yRT; m2 [rseg RBL 0] $yRT [rseg RBL 0] $yGT; v2 [rseg RBL 0] $yGT
m3 [rseg RBL 0] $yGT $xNG $yGT; v2 $xNG $yGT
to_btrack GND $xNG $yGT
set xRr [expr {[get RBL x] + [lindex [get RBL fb] 2]}]
m1 [expr {$xRr - 0.2}] [rring RBL] $xNG [rring RBL]; v1 $xNG [rring RBL]
# the drains' lines: BX down past the tracks to MBP2's drain, BSU to its track, VAVE to VAVE's track
m2 $XD(BX) $yND0(BX) $XD(BX) [lindex $d2 1]
m1 {*}$d2 $XD(BX) [lindex $d2 1]; v1 $XD(BX) [lindex $d2 1]
to_btrack BX $XD(BX) [lindex $d2 1]
to_btrack BSU $XD(BSU) $yND0(BSU)
to_track VAVE $XD(VAVE) $yND(VAVE)

# CBA (BX to GND, 20 x 20: the MBN1-MBF loop's dominant pole) over the string, no metal 3 under it: its top
# plate from the BX line on metal 4 below it, its bottom plate to the ground line above it (clear of its via 3
# strip)
lassign [cap CBA [expr {$xb + 11.93}] 105 20 20] aT aB
set yA 91.5
v23 $XD(BX) $yA; m4 $XD(BX) $yA [lindex $aT 0] $yA; m4 [lindex $aT 0] $yA {*}$aT
set yAB [expr {[lindex $aB 1] + 3.0}]
m4 {*}$aB [lindex $aB 0] $yAB; m4 [lindex $aB 0] $yAB $xNG $yAB; v23 $xNG $yAB

# the tracks: the analog row's and the block's
foreach {net y} $tracks {m3 {*}[lindex [list [lindex $TX($net) 0]] 0] $y [lindex $TX($net) 1] $y}
foreach {net y} $btracks {m3 [lindex $BTX($net) 0] $y [lindex $BTX($net) 1] $y}
foreach net {IB PGOOD DATA VREG GND} {lab $net metal3 [lindex $TX($net) 0] $T($net)}

# ---- the envelope detector and the capacitors --------------------------------------------------------------
# DENV: the kit's p+/n-well diode generator (w = l = 5, as the schematic's area 25 and perim 20), its
# n-tap ring (the cathode, ENV) and the substrate guard ring each with metal 1 on their top and bottom
# sides (viagt, viagb); the anode's metal 1 covers the p+. Right of RT's top, left of CF.
set xD 46.3; set yD 100.0
dev DENV sky130_fd_pr__diode_pd2nw_11v0 $xD $yD [list w 5 l 5 viagb 100 viagt 100]
# RF1: a via 1 at the anode's centre, labelled on metal 2
v1 $xD $yD
lab RF1 metal2 $xD $yD
# ENV: RT1's top (segment 6) along metal 2 to the n-tap ring's top side, and up to CENV's top plate
set xe [rseg RT 6]; set ye [rtop RT]
set xDk [expr {$xD + 2.0}]; set yDk [expr {$yD + 3.015}]
v12 $xe $ye; m2 $xe $ye $xDk $ye; m2 $xDk $ye $xDk $yDk; v1 $xDk $yDk
lassign [cap CENV 19 93.5 27 27] cT cB
v23 $xe $ye; m4 $xe $ye [lindex $cT 0] $ye; m4 [lindex $cT 0] $ye {*}$cT
# CM on M: M's riser left of the switches
lassign [cap CM 40 72 10 10] mT mB
v23 $xM 60; m4 $xM 60 [lindex $mT 0] 60; m4 [lindex $mT 0] 60 {*}$mT
# CF on VAVE
lassign [cap CF 70 87 42 42] fT fB
v23 $xF 62; m4 $xF 62 [lindex $fT 0] 62; m4 [lindex $fT 0] 62 {*}$fT
# CL on L: the bus carried on right to it
lassign [cap CL [expr {$xF + 10}] 72 10 10] lT lB
m3 $xL $yLbus [lindex $lT 0] $yLbus; v3 [lindex $lT 0] $yLbus; m4 [lindex $lT 0] $yLbus {*}$lT
# the bottom plates and DENV's guard ring: a metal 4 ground line at y = 111, to GND's rail line
set yg4 111
foreach p [list $cB $mB $fB $lB] {m4 {*}$p [lindex $p 0] $yg4}
# DENV's substrate guard ring (bottom side) to the same line
set xDg [expr {$xD - 3.0}]; set yDg [expr {$yD - 4.115}]
v1 $xDg $yDg; v23 $xDg $yDg; m4 $xDg $yDg $xDg $yg4
m4 [lindex $cB 0] $yg4 [lindex $lB 0] $yg4
m2 $xG $yRI $xG $yg4; v23 $xG $yg4

# ---- labels on the inner nets that benches probe; save ------------------------------------------------------
lab ENV metal2 $xe $ye
lab L metal3 $xL $yLbus
lab M metal2 $xM 60
lab VAVE metal2 $xF 62
select top cell
puts "demod_core bbox (um): [lmap v [box values] {expr {$v * 0.005}}]"
save demod_core
writeall force
# a GDS copy too, for the layout's picture (make layout-png)
gds write demod_core
quit -noprompt

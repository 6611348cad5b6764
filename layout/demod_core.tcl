# demod_core layout: the kit's device generators (magic::gencell_makecell with the sky130::*_draw procs)
# placed by this script, every wire drawn here. `make layout` runs it:
#   OUT=build/layout magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/demod_core.tcl
# Units are um. Nets and ports carry the schematic's names (xschem/demod_core.sch).
#
# Floorplan (x right, y up):
#   left    RB3..RB1 (one generator, 3 segments), the unit row (dummy, RU1..RU16 in tap order, dummy; one
#           generator, all the same way up: N(k-1) at the bottom of RUk, Nk at its top), RT7..RT1.
#   bottom  the analog row (bias, bleed, reset, the peak diode MPD beside the input MPIN, the inverter's
#           sink and first buffer beside them, then the thin-oxide devices), its nets on metal 3 tracks.
#   middle  the 16 tap switches in tap order, one column each (MSWk, MSNk, MINk, MIPk from the bottom),
#           fed by the taps' metal 3 fan-out from the unit row.
#   top     the envelope diode DENV (p+/n-well, the kit's generator); the MIM capacitors CENV (over the
#           resistors), CM, CF, CL.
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
# RB3 RB2 RB1 (segments 0 1 2): 55.3k each, L = 111; GND at the top of 0, N0 at the bottom of 2.
res RB 3.2 60 111 3
# dummy, RU1..RU16, dummy (segments 0..17): 6.68k units, L = 12
res RU 17.6 10 12 18
# RT7..RT1 (segments 0..6): 52.0k each, L = 104; N16 at the bottom of 0, ENV at the top of 6 (an odd
# count, so ENV ends at the top, by DENV and CENV); the left side where RT5..RT1's was, the right side
# 0.77 um short of the analog row's first ring (MNIB).
res RT 34.27 60 104 7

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
# Column k at X = 46 + 4k. Tracks (metal 2) at X-1.6 Nk, X-0.8 TAPk, X+0.8 TBk, X+1.6 L.
set y1 39; set y2 47; set y3 52; set y4 56; set yLbus 43.5; set yTop 59
proc X {k} {return [expr {46.0 + 4.0 * $k}]}
for {set k 0} {$k < 16} {incr k} {
    set x [X $k]
    mos MSW$k sky130_fd_pr__pfet_g5v0d10v5 $x $y1 4 0.5     ;# W = 4u: the tap's on-resistance against the 125k tap
    mos MSN$k sky130_fd_pr__nfet_05v0_nvt $x $y2 1 1       ;# native NMOS: passes the low taps
    mos MIN$k sky130_fd_pr__nfet_01v8 $x $y3 0.42 0.15     ;# gate inverter, minimum
    mos MIP$k sky130_fd_pr__pfet_01v8 $x $y4 0.42 0.15
    set xN [expr {$x - 1.6}]; set xA [expr {$x - 0.8}]; set xB [expr {$x + 0.8}]; set xL [expr {$x + 1.6}]
    # MSW: S Nk, D L, G TBk
    m1 [xs MSW$k 0] $y1 $xN $y1; v1 $xN $y1
    m1 [xs MSW$k 1] $y1 $xL $y1; v1 $xL $y1
    m1 $x [yg MSW$k] $xB [yg MSW$k]; v1 $xB [yg MSW$k]
    # MSN: S Nk, D L, G TAPk
    m1 [xs MSN$k 0] $y2 $xN $y2; v1 $xN $y2
    m1 [xs MSN$k 1] $y2 $xL $y2; v1 $xL $y2
    m1 $x [yg MSN$k] $xA [yg MSN$k]; v1 $xA [yg MSN$k]
    # MIN: S GND (down to its ring), D TBk, G TAPk
    m1 [xs MIN$k 0] $y3 $xN $y3; m1 $xN $y3 $xN [expr {$y3 - [get MIN$k ry]}]
    m1 [xs MIN$k 1] $y3 $xB $y3; v1 $xB $y3
    m1 $x [yg MIN$k] $xA [yg MIN$k]; v1 $xA [yg MIN$k]
    # MIP: S VREG (down to its ring), D TBk, G TAPk
    m1 [xs MIP$k 0] $y4 $xN $y4; m1 $xN $y4 $xN [expr {$y4 - [get MIP$k ry]}]
    m1 [xs MIP$k 1] $y4 $xB $y4; v1 $xB $y4
    m1 $x [yg MIP$k] $xA [yg MIP$k]; v1 $xA [yg MIP$k]
    # tracks
    m2 $xN [yf $k] $xN $y2; v2 $xN [yf $k]
    m2 $xA $yTop $xA [yg MSN$k]
    m2 $xB $y4 $xB [yg MSW$k]
    m2 $xL $y1 $xL $y2; v2 $xL $yLbus
    lab TAP$k metal2 $xA $yTop
    # the fan-out: the tap's line from the unit row turns onto metal 3 at its own height
    v2 [xr $k] [yf $k]; m3 [xr $k] [yf $k] $xN [yf $k]
}
# the switches' bodies: one metal 1 rail per row along the rings' bottom sides; wells filled across
set xa [expr {[X 0] - 2.6}]; set xz [expr {[X 15] + 2.0}]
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
    MNBL  sky130_fd_pr__nfet_g5v0d10v5 4.9  4   4  GND  IB    VAVE GND
    MNRS  sky130_fd_pr__nfet_g5v0d10v5 0.42 0.5 1  GND  PGB   VAVE GND
    MPD   sky130_fd_pr__pfet_g5v0d10v5 1    1   1  N8   VAVE  VAVE N8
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
set tracks {N8 21.0 L 20.3 VAVE 19.6 IB 18.9 PGOOD 18.2 PGB 17.5 DATA 16.8 OB1 16.1 VREG 15.4 GND 14.7 OUT 9.0}
array set T $tracks
array set TX {}
proc to_track {net x y} {
    m2 $x $y $x $::T($net); v2 $x $::T($net)
    if {![info exists ::TX($net)]} {set ::TX($net) [list $x $x]}
    set ::TX($net) [list [expr {min($x, [lindex $::TX($net) 0])}] [expr {max($x, [lindex $::TX($net) 1])}]]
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
# the nets from above: L from its bus, VREG and GND from the switches' rails, N8 from tap 8's line,
# VAVE up to CF; ground also from the resistors' line
set xL [expr {max($cur, [X 15] + 2.6) + 0.5}]
set xV [expr {$xL + 0.7}]; set xG [expr {$xL + 1.4}]; set xF [expr {$xL + 2.1}]
m3 [expr {[X 0] + 1.6}] $yLbus $xL $yLbus; v2 $xL $yLbus; to_track L $xL $yLbus
m1 $xa $yRP $xV $yRP; v1 $xV $yRP; to_track VREG $xV $yRP
m1 $xa $yRN $xG $yRN; v1 $xG $yRN; m1 $xa $yRI $xG $yRI; v1 $xG $yRI
m2 $xG $yRN $xG $yRI; to_track GND $xG $yRN
to_track GND 38.5 0.5
set xN8 [expr {[X 8] - 1.6}]
to_track N8 $xN8 [yf 8]
to_track VAVE $xF 62
foreach {net y} $tracks {m3 {*}[lindex [list [lindex $TX($net) 0]] 0] $y [lindex $TX($net) 1] $y}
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
# CM on N8: tap 8's line carried on up past the switches
lassign [cap CM 40 72 10 10] mT mB
m2 $xN8 $y2 $xN8 60; v23 $xN8 60; m4 $xN8 60 [lindex $mT 0] 60; m4 [lindex $mT 0] 60 {*}$mT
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
lab N8 metal2 $xN8 60
lab VAVE metal2 $xF 62
select top cell
puts "demod_core bbox (um): [lmap v [box values] {expr {$v * 0.005}}]"
save demod_core
writeall force
# a GDS copy too, for the layout's picture (make layout-png)
gds write demod_core
quit -noprompt

* ldo_loop: LDO loop gain and phase margin at 0 and 1 mA, with 0 and 100 pF outside
* Two equal power paths (ripple + ref + ldo + por) from VRECT = {vdd}. Path A regulates (closed loop) and sets
* the operating point. In path B the feedback node FB is held at path A's FB (same bias, same load, so the same
* operating point) plus a 1 V AC test signal: B's loop is open at FB without moving its operating point.
* Loop gain T = -beta v(VREG_B) / v(FB_B), beta = FB/VREG of path A at DC (the divider is unloaded at FB:
* the EA input is a MOS gate).
.param iload=0 cext=0
VRA VRECTA 0 {vdd}
xripa VRECTA VDHA 0 ripple
xrefa VDHA VREFA IBLA IBPA IBDA 0 ref
xldoa VDHA VREFA IBLA VREGA 0 ldo
xpora VREGA VREFA IBPA PGOODA 0 por
* demod's bias input stand-in: a diode-connected 5 V NMOS, as in demod_core
xdema IBDA IBDA 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ILA VREGA 0 {iload}
CXA VREGA 0 {cext}
VRB VRECTB 0 {vdd}
xripb VRECTB VDHB 0 ripple
xrefb VDHB VREFB IBLB IBPB IBDB 0 ref
xldob VDHB VREFB IBLB VREGB 0 ldo
xporb VREGB VREFB IBPB PGOODB 0 por
xdemb IBDB IBDB 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ILB VREGB 0 {iload}
CXB VREGB 0 {cext}
* the test signal: FB of path B follows FB of path A, plus AC
EFB FBX 0 xldoa.FB 0 1
VAC xldob.FB FBX dc 0 ac 1
.control
set num_threads=1
set pm0 = 1000
set pm1 = 1000
set ugfmax = 0
foreach il 0 1m
  foreach cx 0 100p
    alterparam iload=$il
    alterparam cext=$cx
    reset
    op
    let beta = v(xldoa.FB)/v(VREGA)
    set betas = "$&beta"
    echo "case iload=$il cext=$cx: VREG = $&v(VREGA) V, FB/VREG = $betas"
    ac dec 40 100 1g
    let t = -$betas*v(VREGB)/v(xldob.FB)
    let tmag = abs(t)
    let tph = 180/pi*cph(t)
    * the loop gain for the datasheet's plot (tools/plot_datasheet.py), one file per case
    set wr_singlescale
    set wr_vecnames
    wrdata ldo_loop_{$il}_{$cx}.txt tmag tph
    meas ac fu when tmag=1 fall=1
    meas ac phu find tph at=fu
    let pm = 180 + phu
    let ph = pm
    echo "  ugf = $&fu Hz, pm = $&pm deg"
    if $il = 0
      if pm < $pm0
        set pm0 = "$&pm"
      end
    else
      if pm < $pm1
        set pm1 = "$&pm"
      end
    end
    if fu > $ugfmax
      set ugfmax = "$&fu"
    end
  end
end
let ugf_mhz = $ugfmax/1e6
echo "pm_0ma_deg = $pm0"
echo "pm_1ma_deg = $pm1"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end

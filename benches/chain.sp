* chain: coil to DATA at the corner: power-up, trim search, then the 16-bit pattern at m = 10% and m = 5%,
* then a 28-bit m = 10% pattern with runs of 12 equal bits and a single bit after each run (design review
* R3-7; measure/chain.py RUNS) (1 Mbps NRZ-L, 1 mA on VREG, or {iload}). Three steps in one deck
* (architecture, Conditions: Drive):
*   1. the IP's own current at VRECT = {vdd}, forced through a bench switch, no carrier;
*   2. the EMF amplitude that gives VRECT = {vdd} on coil, rect and limiter loaded with {iload} plus that
*      current (a second, small set of instances), by safeguarded regula falsi, at most 8 steps;
*   3. the whole circuit at that EMF: field on in 1 us, the search from PGOOD, the three patterns.
* Simulated length of step 3: 137 us (the patterns end at 134 us); at iload = 0 (row decode_0ma, which reads
* the 16-bit m = 10% pattern only) it stops at 88 us, after that pattern, and writes only_pat10 = 1, so
* measure/chain.py prints the 5% and runs figures as not measured (CI runs this deck at three corners twice).
* The search logic runs as event-driven XSPICE gates behind its kit port cells (suwave_evt, sar_evt): as
* transistor gates it costs several times the analog circuit's time at the carrier rate. measure/chain.py (post) counts bit
* errors, search time, ripple and the code from the waveforms; this deck prints the rest.
.include $ROOT/benches/coil.inc
.include $ROOT/spice/suwave_core.spice
.include $ROOT/spice/suwave.spice
* the transient truncation tolerance: ngspice lowers it from 7 to 1 when XSPICE devices (the search's
* event-driven gates) are present; the gates' events set their own breakpoints, and 7, SPICE's default,
* serves the analog circuit (docs/design-notes.md, "CI time")
.option xtrtol=7
* KLU, ngspice's other sparse solver: the chain's whole circuit ran 20 us in 140 s against 191 s beside it
* with the default one, VRECT equal to 5 digits (by hand, tt, 2026-12-23 09:30)
.options klu

.param emf=0 emf_s=0 force=0 iload_s=1m lon=1
* the tag logic's load on VREG: 1 mA for the locked rows; the row decode_0ma runs the deck at 0 (second
* review, case 1: a weak field at light load, where VRECT alone could not follow a dip)
.param iload=1m
.csparam iload = {iload}
* pattern starts (s); the control section and the post script (chain_params.txt) use the same 70, 88 and
* 106 us
.param t10=70u t5=88u truns=106u
* the corner's VRECT, for the control section
.csparam vdd = {vdd}

* ---- the whole circuit ----
* EMF amplitude: field on in 1 us, dips of m during the 0 bits (P10, P5 are 1 in a 0 bit, 50 ns edges)
Benv ENV 0 V = {emf} * min(time/1u, 1) * (1 - 0.10*v(P10) - 0.05*v(P5) - 0.10*v(PR))
* pattern 0100 1101 0000 1111, first bit first, at t10 and at t5
Vp10 P10 0 PWL(0 0 {t10} 0 {t10+50n} 1 {t10+1u} 1 {t10+1.05u} 0 {t10+2u} 0 {t10+2.05u} 1 {t10+4u} 1
+ {t10+4.05u} 0 {t10+6u} 0 {t10+6.05u} 1 {t10+7u} 1 {t10+7.05u} 0 {t10+8u} 0 {t10+8.05u} 1 {t10+12u} 1
+ {t10+12.05u} 0)
Vp5 P5 0 PWL(0 0 {t5} 0 {t5+50n} 1 {t5+1u} 1 {t5+1.05u} 0 {t5+2u} 0 {t5+2.05u} 1 {t5+4u} 1
+ {t5+4.05u} 0 {t5+6u} 0 {t5+6.05u} 1 {t5+7u} 1 {t5+7.05u} 0 {t5+8u} 0 {t5+8.05u} 1 {t5+12u} 1
+ {t5+12.05u} 0)
* runs pattern at truns: 12 zeros, 1, 0, 12 ones, 0, 1 (PR is 1 in a 0 bit)
Vpr PR 0 PWL(0 0 {truns} 0 {truns+50n} 1 {truns+12u} 1 {truns+12.05u} 0 {truns+13u} 0 {truns+13.05u} 1
+ {truns+14u} 1 {truns+14.05u} 0 {truns+26u} 0 {truns+26.05u} 1 {truns+27u} 1 {truns+27.05u} 0)
xcoil RF1 RF2 ENV coil
xdut RF1 RF2 VRECT CLK VREG PGOOD DATA READY TRIM3 TRIM2 TRIM1 TRIM0 0 suwave_evt
* 1 MHz bench clock, 10 ns edges, through 1 kohm into the IP's clock buffer
Vclk CLKS 0 PULSE(0 {vreg} 0.5u 10n 10n 490n 1u)
Rclk CLKS CLK 1k
* the load sink on VREG (the tag logic), with 0.1 V of compliance so it does not drive VREG below ground;
* off (lon = 0) while step 1 measures the IP's own current
Bload VREG 0 I = {lon} * {iload} * tanh(max(v(VREG), 0) / 0.1)
* DATA drives the search inside the IP; outside it sees one kit flip-flop's D pin
xdload CLK DATA PGOOD 0 0 VREG VREG QD sky130_fd_sc_hd__dfrtp_1
* step 1: VRECT forced to {vdd} through a bench switch (off in steps 2 and 3)
Vforce VF 0 {vdd}
Sforce VF VRECT FCTL 0 sforce
Vfctl FCTL 0 {force}
.model sforce sw vt=0.5 vh=0.1 ron=0.1 roff=1e12

* ---- step 2: coil, rect and limiter with a constant-current load ----
Benvs ENVS 0 V = {emf_s} * min(time/1u, 1)
xcoils RF1S RF2S ENVS coil
xrects RF1S RF2S VRECTS 0 rect
xlims RF1S RF2S VRECTS 0 limiter
Bloads VRECTS 0 I = {iload_s} * tanh(max(v(VRECTS), 0) / 0.1)

.control
set wr_singlescale
set wr_vecnames
* ---- 1. the IP's current at VRECT = vdd, no carrier ----
alterparam force = 1
alterparam lon = 0
reset
tran 20n 30u
meas tran ivf avg i(Vforce) from=25u to=30u
setplot const
let icore = -tran.ivf
let icore_ua = icore * 1e6
echo "icore_ua = $&icore_ua"
* ---- 2. drive search: VRECTS = vdd at the load plus icore ----
let iload_tot = iload + icore
alterparam force = 0
alterparam lon = 1
alterparam iload_s = $&iload_tot
* Regula falsi keeping the bracket (Illinois), with a bisection step wherever the last step did not halve
* the error: VRECTS rises with the EMF but flattens, and at ff_hot even falls, on the limiter's clamp, where
* false-position steps crawl. Bracket 0.15 to 0.65 V of EMF (found at 1 mA: tt 0.44, ss_cold 0.39,
* ff_hot 0.46; at 0 mA: tt 0.29), then at most 8 steps. Each step is an 8 us run (field on in 1 us),
* averaged over its last us, at step 3's 2 ns step: the doubler's VRECT depends on the time step (2%
* lower at 4 ns than at 1 ns), so the drive is found with the numerics that then use it.
let xa = 0.15
let xb = 0.65
alterparam emf_s = $&xa
reset
tran 2n 8u 0 2n
meas tran vra avg v(VRECTS) from=7u to=8u
setplot const
let fa = tran.vra - vdd
alterparam emf_s = $&xb
reset
tran 2n 8u 0 2n
meas tran vrb avg v(VRECTS) from=7u to=8u
setplot const
let fb = tran.vrb - vdd
echo "drive bracket: emf $&xa V to $&xb V"
let k = 0
let side = 0
let bisect = 0
let fold = fb
let xbest = xb
let fbest = fb
if abs(fa) < abs(fb)
  let fold = fa
  let xbest = xa
  let fbest = fa
end
while k < 8
  if bisect > 0
    let xc = (xa + xb) / 2
  else
    let xc = xb - fb * (xb - xa) / (fb - fa)
  end
  alterparam emf_s = $&xc
  reset
  tran 2n 8u 0 2n
  meas tran vrc avg v(VRECTS) from=7u to=8u
  setplot const
  let fc = tran.vrc - vdd
  let k = k + 1
  echo "drive step $&k: emf $&xc V gives VRECT $&tran.vrc V"
  if abs(fc) < abs(fbest)
    let xbest = xc
    let fbest = fc
  end
  if abs(fc) < 0.002 * vdd
    break
  end
  let bisect = 0
  if abs(fc) > 0.5 * abs(fold)
    let bisect = 1
  end
  let fold = fc
  if fc * fb > 0
    let xb = xc
    let fb = fc
    if side = 1
      let fa = fa / 2
    end
    let side = 1
  else
    let xa = xc
    let fa = fc
    if side = -1
      let fb = fb / 2
    end
    let side = -1
  end
end
* the best drive found (the last step need not be the best one)
let xb = xbest
let fb = fbest
let drive_steps = k
echo "drive_steps = $&drive_steps"
echo "emf_v = $&xb"
let drive_err_mv = fb * 1000
echo "drive_err_mv = $&drive_err_mv"
* ---- 3. the whole circuit ----
alterparam emf = $&xb
alterparam emf_s = 0
reset
* the 16-bit pattern alone at iload = 0 (decode_0ma), all three patterns otherwise
* (control variables: each tran's vectors go with its plot; iload, a .csparam, is in every plot)
if iload > 0
  set tend = 137u
  set tlast = 135u
else
  set tend = 88u
  set tlast = 86u
end
tran 2n $tend 0 2n
meas tran vrect_v avg v(VRECT) from=67u to=69.5u
let vrect_err_pct = 100 * abs(vrect_v - vdd) / vdd
echo "vrect_err_pct = $&vrect_err_pct"
meas tran vrect_min_v min v(VRECT) from=70u to=86u
meas tran vreg_min_v min v(VREG) from=70u to=$tlast
meas tran pgood_min_v min v(PGOOD) from=60u to=$tlast
let vdh_rect = v(VRECT) - v(xdut.xcore.xafe.VDH)
meas tran follower_vds_min_v min vdh_rect from=70u to=86u
meas tran vdh_pp_v pp v(xdut.xcore.xafe.VDH) from=70u to=86u
meas tran t_ready when v(READY)=0.9 rise=1
meas tran vave_ready_v find v(xdut.xcore.xafe.xdem.VAVE) at=$&t_ready
meas tran vave_start_v find v(xdut.xcore.xafe.xdem.VAVE) at=70u
let vave_drift_mv = (vave_start_v - vave_ready_v) * 1000
echo "vave_drift_mv = $&vave_drift_mv"
wrdata chain_waves.txt v(VREG) v(DATA) v(READY) v(TRIM3) v(TRIM2) v(TRIM1) v(TRIM0) v(VRECT) v(PGOOD)
echo "t_pat10 = 70e-6" > chain_params.txt
if iload > 0
  echo "t_pat5 = 88e-6" >> chain_params.txt
  echo "t_runs = 106e-6" >> chain_params.txt
else
  echo "only_pat10 = 1" >> chain_params.txt
end
.endc
.end

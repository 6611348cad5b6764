Suwave limit: settled and peak VRECT, no load, at the coil drive that gives 7.0 V with the limiter left out
* Two circuits in one deck (shared/architecture.md, Conditions: Drive):
*   search set  xs_*: coil + rect + suwave_core, no limiter. The EMF amplitude EMF_S (a DC source, altered
*                     between runs) is found by secant iteration on the settled VRECT of short transients,
*                     bounded by an iteration count, for VRECT = 7.0 V.
*   whole set   xdut: coil + suwave (rect, limiter, core), no load. Its EMF is EMF_M x SHAPE: switched on
*                     in 1 us, held, then stepped by 1.5x at 20 us with a 50 ns edge; vrect_v is the mean
*                     over 17-19 us, vrect_step_v over 30-32 us.
* Both sets use the event-driven variants (suwave_evt, suwave_core_evt: the same synthesised search logic as
* XSPICE gates behind its kit port cells); as transistor gates the core costs about 70 s per microsecond.
* Each set is idle (EMF 0) while the other runs. VRECT does not come from {vdd}: the drive is the one that
* gives 7.0 V with the limiter left out, whatever the corner.
* The search clock is held low through 1 kohm: the limiter's figures do not depend on the search logic.
* h_peak_v is the peak of the demodulator's top envelope node ENV (its own peak detector on RF1, the top of
* its divider and its highest rail), for the 5 V devices' ratings; denv_rev_v the largest reverse voltage
* ENV - RF1 of its envelope diode DENV (a p+/n-well diode, which the kit rates at 11 V).
* Ratings (row stress): the nets of the rated devices (benches/limit_save.inc) go to limit_waves.raw in the run folder (ngspice's
* binary rawfile, written straight after the transient); measure/stress.py (the bench's post) reads it with
* the netlist as simulated (run.sp, cells.spice), flattens xdut and prints stress_v (field-on to the step at
* 20 us), stress_step_v (the whole run), the same per block, and the worst device and terminal pair.
* rf1_min_v: lowest RF1 over the whole run. RF1's n+ terminals in rect sit in p-wells switched below it
* (isolated in deep n-wells), so RF1 below ground forward-biases nothing on the substrate there.
* The stacks (rect): each device's reverse voltage over the whole run, stack_top_v and stack_bot_v the larger
* device of each stack, stress_stack_v the larger of the two, stack_split the larger device's share of its
* stack (1/2 is an even split) at the moment that stack blocks most.
.include $ROOT/spice/suwave.spice
.include $ROOT/spice/suwave_core.spice
.include $ROOT/benches/coil.inc
* the nets of every rated device under xdut, for row stress (generated: see its first lines)
.include $ROOT/benches/limit_save.inc
* the transient truncation tolerance: ngspice lowers it from 7 to 1 when XSPICE devices (the search's
* event-driven gates) are present; with 7, SPICE's default, and a 2 ns step the run takes a third of the
* time at the same figures (docs/design-notes.md, "CI time")
.option xtrtol=7
* KLU, ngspice's other sparse solver: the chain's whole circuit ran 20 us in 140 s against 191 s beside it
* with the default one, VRECT equal to 5 digits (by hand, tt, 2026-12-23 09:30); this deck with it: stress
* 6.4215 V at tt in the CI run of e001a7b, 6.4166 V without it (signoff sim 09:08-09:14)
.options klu
* bypass: ngspice skips a device whose terminal voltages moved less than its tolerances since the last
* iteration (SPICE3's default; ngspice's is off): the set that is idle while the other runs then costs
* little. The run.sp of the CI run of e001a7b at tt, by hand with and without it (2026-12-23 14:02-14:07):
* emf_v 0.46837 and 0.46851 V (the secant stops within 10 mV), vrect_v 4.7228 V both, vrect_peak_v 5.3639
* and 5.3601 V, h_peak_v 5.3503 and 5.3498 V, rf1_min_v -1.2193 and -1.2184 V, stress 6.416 and 6.422 V,
* stress_step 6.892 and 6.889 V; 219 and 297 s of CPU. Not in
* the chain, whose VREG ripple it moved from 11.6 to 13.8 mV (a few mV is under its tolerance at 1.8 V)
.option bypass=1

* ---- search set: no limiter ----
VEMFS ENVS 0 dc 0
xs_coil RF1S RF2S ENVS coil
xs_rect RF1S RF2S VRS 0 RFTS RFBS rect
xs_core VRS RF1S CLKS VREGS PGOODS DATAS READYS TS3 TS2 TS1 TS0 0 suwave_core_evt
RCLKS CLKS 0 1k

* ---- whole circuit: field-on in 1 us, 1.5x step at 20 us ----
VEMFM EMFM 0 dc 0
VSHAPE SHAPE 0 pwl(0 0 1u 1 20u 1 20.05u 1.5)
BENV ENVM 0 V = v(EMFM)*v(SHAPE)
xcoil RF1 RF2 ENVM coil
xdut RF1 RF2 VRECT CLK VREG PGOOD DATA READY T3 T2 T1 T0 0 suwave_evt
RCLK CLK 0 1k

.control
set num_threads=1
save v(VRS)
* secant search on the EMF amplitude a: f(a) = settled VRECT(a) - 7.0, settled = mean over 5-6 us.
* Figures pass between runs as control variables ($...): each tran's vectors go with its plot.
setplot const
let target = 7.0
let a0 = 0.44
let a1 = 0.47
alter vemfs dc = $&a0
tran 2n 6u 0 2n
meas tran search_v0 avg v(vrs) from=5u to=6u
set vsv = "$&search_v0"
destroy all
setplot const
let f0 = $vsv - target
let k = 0
let done = 0
while k < 8
  alter vemfs dc = $&a1
  tran 2n 6u 0 2n
  meas tran search_v1 avg v(vrs) from=5u to=6u
  set vsv = "$&search_v1"
  destroy all
  setplot const
  let f1 = $vsv - target
  echo "search k = $&k emf = $&a1 vrect_err = $&f1"
  if abs(f1) < 0.01
    let done = 1
    break
  end
  let a2 = a1 - f1*(a1 - a0)/(f1 - f0)
  let a0 = a1
  let f0 = f1
  let a1 = a2
  let k = k + 1
end
if done = 0
  echo "search did not converge in 8 iterations"
  quit 1
end
let emf = a1
echo "emf_v = $&emf"
* a fresh circuit for the whole set: after the search's transients the XSPICE gates' event state does not
* start again from time 0 (seen in chain_strong, 2026-12-23), so reset, then set both amplitudes and what
* the whole set's run saves
reset
alter vemfs dc = 0
alter vemfm dc = $&emf
save v(VRECT) v(xdut.xcore.xafe.xdem.ENV) v(RF1) v(RF2) v(xdut.rft) v(xdut.rfb)
+ @m.xdut.xlim.xmca0.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xlim.xmcb0.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xlim.xmsh.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 2n 32u 0 2n
write limit_waves.raw
meas tran rf1_min_v min v(rf1) from=0 to=32u
meas tran vrect_v avg v(vrect) from=17u to=19u
meas tran vrect_peak_v max v(vrect) from=0 to=32u
meas tran h_peak_v max v(xdut.xcore.xafe.xdem.ENV) from=0 to=32u
* the demodulator's envelope diode DENV (p+ on RF1, n-well on ENV; the kit rates it 11 V reverse)
let denv_rev = v(xdut.xcore.xafe.xdem.ENV) - v(rf1)
meas tran denv_rev_v max denv_rev from=0 to=32u
meas tran vrect_step_v avg v(vrect) from=30u to=32u
let ichain = abs(@m.xdut.xlim.xmca0.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xlim.xmcb0.msky130_fd_pr__pfet_g5v0d10v5[id])
meas tran chain_a avg ichain from=17u to=19u
meas tran shunt_a avg @m.xdut.xlim.xmsh.msky130_fd_pr__nfet_g5v0d10v5[id] from=17u to=19u
let rt1 = v(xdut.rft) - v(rf1)
let rt2 = v(vrect) - v(xdut.rft)
let rb1 = v(xdut.rfb)
let rb2 = v(rf1) - v(xdut.rfb)
meas tran vt1 max rt1 from=0 to=32u
meas tran vt2 max rt2 from=0 to=32u
meas tran vb1 max rb1 from=0 to=32u
meas tran vb2 max rb2 from=0 to=32u
let stack_top_v = max(vt1, vt2)
let stack_bot_v = max(vb1, vb2)
let stress_stack_v = max(stack_top_v, stack_bot_v)
let stack_split = max(stack_top_v/(vt1 + vt2), stack_bot_v/(vb1 + vb2))
echo "stack_top_v = $&stack_top_v"
echo "stack_bot_v = $&stack_bot_v"
echo "stress_stack_v = $&stress_stack_v"
echo "stack_split = $&stack_split"
let chain_ua = chain_a*1e6
let shunt_ma = shunt_a*1e3
echo "chain_ua = $&chain_ua"
echo "shunt_ma = $&shunt_ma"
.endc
.end

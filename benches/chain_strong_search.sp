* chain_strong, part 1 of 4 (benches/steps.sh runs it): the drive at the strongest field
* The search set: coil + rect + suwave_core, no limiter, no load. The EMF amplitude (a DC source, altered
* between runs) is found by secant iteration on the settled VRECT of short transients, at most 8 steps, for
* VRECT = 7.0 V: the strongest field that the specification names. It writes the amplitude to strong_emf.inc
* for part 4 (benches/chain_strong_main.sp). The run folder's header.spice (models, corner, seed) and
* cells.spice (the cells, demod_core extracted) come from signoff.
.include header.spice
.include cells.spice
.include $ROOT/benches/coil.inc
.include $ROOT/spice/suwave_core.spice
.include $ROOT/benches/xspice_options.inc

VEMFS ENVS 0 dc 0
xs_coil RF1S RF2S ENVS coil
xs_rect RF1S RF2S VRS 0 RFTS RFBS rect
xs_core VRS RF1S CLKS VREGS PGOODS DATAS READYS TS3 TS2 TS1 TS0 0 suwave_core_evt
* the search clock held low through 1 kohm: the drive does not depend on the search logic
RCLKS CLKS 0 1k

.control
set wr_singlescale
set wr_vecnames
save v(vrs)
* ---- secant search on the EMF amplitude a: f(a) = settled VRS(a) - 7.0, settled = mean over 5-6 us ----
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
echo ".param emf_m = $&emf" > strong_emf.inc
.endc
.end

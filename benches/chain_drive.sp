* chain, step 2 of 3 (benches/steps.sh runs it; also part 3 of chain_strong, for its field step): the EMF
* amplitude that gives VRECT = {vdd}
* Coil, rect and limiter loaded with {iload} plus the IP's own current that step 1 wrote (chain_icore.inc);
* the amplitude found goes to chain_emf.inc for step 3 (architecture, Conditions: Drive).
* the tag logic's load on VREG: 1 mA for the locked rows; the row decode_0ma runs the bench at 0 (second
* review, case 1: a weak field at light load, where VRECT alone could not follow a dip). Set before
* header.spice, whose .param iload (a row's at = {iload = ...}) then wins: ngspice takes the last one
.param iload=1m
.include header.spice
.include cells.spice
.include chain_icore.inc
.include $ROOT/benches/coil.inc
* KLU, ngspice's other sparse solver: the chain's whole circuit ran 20 us in 140 s against 191 s beside it
* with the default one, VRECT equal to 5 digits (by hand, tt, 2026-12-23 09:30)
.options klu
.param emf_s=0
.csparam vdd = {vdd}
Benvs ENVS 0 V = {emf_s} * min(time/1u, 1)
xcoils RF1S RF2S ENVS coil
xrects RF1S RF2S VRECTS 0 RFTS RFBS rect
xlims RF1S RF2S VRECTS 0 RFTS RFBS limiter
Bloads VRECTS 0 I = {iload + icore} * tanh(max(v(VRECTS), 0) / 0.1)

.control
* Regula falsi keeping the bracket (Illinois), with a bisection step wherever the last step did not halve
* the error: VRECTS rises with the EMF but flattens, and at ff_hot even falls, on the limiter's clamp, where
* false-position steps crawl. Bracket 0.15 to 0.65 V of EMF (found with the stacked doubler at 1 mA: tt
* 0.54, ss_cold 0.51, ff_hot 0.56; at 0 mA 0.36-0.39), then at most 12 steps (8 left it 46 mV off at
* ff_hot, where VRECTS is flat on the clamp: drive_vrect 1.91%, signoff sim 2026-12-24 01:13-01:23). Each
* step is an 8 us run (field on in 1 us),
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
* no bracket (VRECT on one side of vdd at both ends, e.g. a limiter that clamps below vdd, or a rectifier
* that does not start): the search would extrapolate beyond 0.15-0.65 V (4.19 V in a mismatch sample at
* ff_hot, sweeps/chain_mc.toml, 2026-12-24), so the step fails here instead
if fa * fb > 0
  echo "error: drive: VRECT - vdd is $&fa V at $&xa V and $&fb V at $&xb V of EMF, the same sign: no drive in the bracket gives VRECT = vdd"
end
let k = 0
if fa * fb > 0
  let k = 99
end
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
while k < 12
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
echo ".param emf = $&xb" > chain_emf.inc
.endc
.end

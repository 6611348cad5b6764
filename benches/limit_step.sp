Suwave limit_step: the limiter's release after a 0 to 1 mA load step, and a data dip while it clamps
* Coil (benches/coil.inc) + rect + limiter + a constant-current load from VRECT standing for suwave_core
* (ICORE, 40 uA: the core's current at the clamp, about 4.7 V; iq at 4.0 V is 33 uA). Two sets in one deck:
*   search set  xs_*: coil + rect + ICORE, no limiter; EMF_S found by secant iteration (count-bounded) for a
*                     settled VRECT of 7.0 V, as the limit bench finds it.
*   whole set:        coil + rect + limiter + ICORE + ISTEP at that EMF x SHAPE: field-on in 1 us; a 4 us
*                     m = 10% dip at 25 us (50 ns edges); the load steps 0 -> 1 mA at 40 us (10 ns edge).
* Figures:
*   vrect_on_peak_v  highest VRECT from field-on to 22 us: the limiter with no main reference (DR7), since
*                    the core here is a constant current
*   vrect_clamp_v    mean VRECT over 22-25 us (clamped, no load)
*   dip_v, dip_pct   VRECT's fall inside the dip (mean over 22-25 us less the lowest over 25-29.5 us), in V
*                    and as a share of vrect_clamp_v: the data dip survives in VRECT while the limiter acts
*   vrect_final_v    mean VRECT over 115-120 us (1 mA)
*   vrect_sag_v      lowest VRECT after the step
*   release_us       from the step to the last time VRECT is outside +-5% of vrect_final_v
* VRECT does not come from {vdd}: the drive is the one that gives 7.0 V with the limiter left out.
.include $ROOT/benches/coil.inc

* ---- search set: no limiter ----
VEMFS ENVS 0 dc 0
xs_coil RF1S RF2S ENVS coil
xs_rect RF1S RF2S VRS 0 RFTS RFBS rect
ICORES VRS 0 40u

* ---- whole set ----
VEMFM EMFM 0 dc 0
VSHAPE SHAPE 0 pwl(0 0 1u 1 25u 1 25.05u 0.9 29u 0.9 29.05u 1)
BENV ENVM 0 V = v(EMFM)*v(SHAPE)
xcoil RF1 RF2 ENVM coil
xrect RF1 RF2 VRECT 0 RFT RFB rect
xlim RF1 RF2 VRECT 0 RFT RFB limiter
* the core's current, switched on with the field so that VRECT starts from 0
ICORE VRECT 0 pwl(0 0 1u 40u)
ISTEP VRECT 0 pwl(0 0 40u 0 40.01u 1m)

.control
set num_threads=1
save v(vrs) v(vrect) v(rf1) v(xlim.gsh)
setplot const
let target = 7.0
let a0 = 0.44
let a1 = 0.47
* the search runs at 2 ns steps, as the limit bench's: at 4 ns the settled VRECT of the stacked doubler
* scattered by 20-40 mV between EMFs 1 mV apart (not monotonic), and the secant did not converge in 8
* steps at tt (make test, 2026-12-24 03:17-03:37)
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
alter vemfs dc = 0
alter vemfm dc = $&emf
tran 4n 120u
meas tran vrect_clamp_v avg v(vrect) from=22u to=25u
meas tran vrect_on_peak_v max v(vrect) from=0 to=22u
meas tran vdip_min min v(vrect) from=25u to=29.5u
meas tran vrect_final_v avg v(vrect) from=115u to=120u
meas tran vrect_sag_v min v(vrect) from=40u to=120u
let dip_v = vrect_clamp_v - vdip_min
let dip_pct = 100*dip_v/vrect_clamp_v
echo "dip_v = $&dip_v"
echo "dip_pct = $&dip_pct"
* release: the last time after the step that VRECT is outside +-5% of its final value
let dev = abs(v(vrect) - vrect_final_v) - 0.05*vrect_final_v
let tv = time
let n = length(tv)
let i = n - 1
let tout = 40e-6
while i > 0
  if tv[i] < 40e-6
    break
  end
  if dev[i] > 0
    let tout = tv[i]
    break
  end
  let i = i - 1
end
let release_us = (tout - 40e-6)*1e6
echo "release_us = $&release_us"
.endc
.end

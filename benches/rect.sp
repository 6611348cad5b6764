Suwave rect: drop per branch, carrier ripple and well bias of the doubler at 1 mA, VRECT = vdd
* Coil (benches/coil.inc) + rect + a 1 mA constant-current load from VRECT, no limiter (VRECT <= 4.5 V here).
* The EMF amplitude is found by secant iteration (bounded by an iteration count) for a settled VRECT = {vdd}.
* The parasitic bipolars that ngspice's MOS models leave out are added beside the cell, as kit pnp_05v5
* devices: the top PMOS's p+ source (RF1) and drain (VRECT) as emitters, its n-well NW as base, the
* substrate (GND) as collector. Their collector current is charge that leaves the storage for ground.
* Figures: drop_v = (2 x amplitude(RF1 - RF2) - VRECT)/2, the mean drop of one branch; ripple_vpp = VRECT
* peak-to-peak over the last 1 us; nw_fwd_v = highest forward bias of MTOP's source or drain to its
* n-well over the whole run and over the last 1 us (nw_fwd_settled_v); pnp_ua = mean collector current of the two parasitic PNPs; emf_v.
.include $ROOT/benches/coil.inc
VVDD NVDD 0 {vdd}
VEMF ENV 0 dc 0.3
xcoil RF1 RF2 ENV coil
xdut RF1 RF2 VRECT 0 rect
ILOAD VRECT 0 1m
* parasitic vertical PNPs of MTOP (collector, base, emitter)
XQS QC xdut.NW RF1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
XQD QC xdut.NW VRECT sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
VQC QC 0 0
.control
set num_threads=1
setplot const
let a0 = 0.30
let a1 = 0.36
alter vemf dc = $&a0
tran 2n 6u
meas tran vr0 avg v(vrect) from=5u to=6u
meas tran vt0 avg v(nvdd) from=5u to=6u
set vrv = "$&vr0"
set vtv = "$&vt0"
destroy all
setplot const
let f0 = $vrv - $vtv
let k = 0
let done = 0
while k < 8
  alter vemf dc = $&a1
  tran 2n 6u
  meas tran vr1 avg v(vrect) from=5u to=6u
  set vrv = "$&vr1"
  destroy all
  setplot const
  let f1 = $vrv - $vtv
  echo "search k = $&k emf = $&a1 vrect_err = $&f1"
  if abs(f1) < 0.005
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
echo "emf_v = $&a1"
alter vemf dc = $&a1
tran 1n 8u
let vc = v(rf1) - v(rf2)
meas tran vcmax max vc from=7u to=8u
meas tran vcmin min vc from=7u to=8u
meas tran vrect_v avg v(vrect) from=7u to=8u
meas tran vrmax max v(vrect) from=7u to=8u
meas tran vrmin min v(vrect) from=7u to=8u
let drop_v = ((vcmax - vcmin) - vrect_v)/2
let ripple_vpp = vrmax - vrmin
let fwd = max(v(rf1) - v(xdut.nw), v(vrect) - v(xdut.nw))
meas tran nw_fwd_v max fwd from=0 to=8u
meas tran nw_fwd_settled_v max fwd from=7u to=8u
meas tran pnp_a avg i(vqc) from=7u to=8u
let pnp_ua = pnp_a*1e6
echo "pnp_ua = $&pnp_ua"
echo "drop_v = $&drop_v"
echo "ripple_vpp = $&ripple_vpp"
.endc
.end

Suwave rect: drop per branch, carrier ripple, stack shares and well bias of the doubler at 1 mA, VRECT = vdd
* Coil (benches/coil.inc) + rect + a 1 mA constant-current load from VRECT, no limiter (VRECT <= 4.5 V here).
* The EMF amplitude is found by secant iteration (bounded by an iteration count) for a settled VRECT = {vdd}.
* rect's four diode-connected NMOS sit in isolated p-wells switched to the lower of their terminals. The
* parasitic bipolars that ngspice's MOS models leave out are added beside the cell, as kit npn_05v5 devices,
* one per n+ terminal of each stacked device: that terminal as emitter, its p-well as base, the p-well's deep
* n-well (RFT, VRECT or GND) as collector, the substrate as their fourth terminal. Their collector current is
* charge that the rectifier loses.
* Figures: drop_v = (2 x amplitude(RF1 - RF2) - VRECT)/2, the mean drop of one branch; ripple_vpp = VRECT
* peak-to-peak over the last 1 us; well_fwd_v = highest forward bias of any of the four p-wells on its
* device's n+ terminals over the whole run (field on at t = 0), well_fwd_settled_v the same over the last
* 1 us; stack_share = the larger device's share of each stack's blocked voltage (1/2 is an even split);
* npn_ua = mean collector current of the parasitic NPNs over the last 1 us; emf_v.
.include $ROOT/benches/coil.inc
VVDD NVDD 0 {vdd}
VEMF ENV 0 dc 0.3
xcoil RF1 RF2 ENV coil
xdut RF1 RF2 VRECT 0 RFT RFB rect
ILOAD VRECT 0 1m
* parasitic vertical NPNs of the stacked devices (collector, base, emitter); the collectors reach their
* deep n-wells' nets through 0 V sources that read their current
XQT1A QT1 xdut.PWT1 RF1 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=1
XQT1K QT1 xdut.PWT1 RFT 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=1
VQT1 QT1 RFT 0
XQT2A QT2 xdut.PWT2 RFT 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=1
XQT2K QT2 xdut.PWT2 VRECT 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=1
VQT2 QT2 VRECT 0
XQB1A QB1 xdut.PWB1 0 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=1
XQB1K QB1 xdut.PWB1 RFB 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=1
VQB1 QB1 0 0
XQB2A QB2 xdut.PWB2 RFB 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=1
XQB2K QB2 xdut.PWB2 RF1 0 sky130_fd_pr__npn_05v5_W1p00L1p00 m=1
VQB2 QB2 VRECT 0
.control
set num_threads=1
setplot const
let a0 = 0.42
let a1 = 0.52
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
* each p-well's forward bias on the n+ terminals of its device (A: drain and gate, K: source)
let f1 = max(v(xdut.pwt1) - v(rf1), v(xdut.pwt1) - v(rft))
let f2 = max(v(xdut.pwt2) - v(rft), v(xdut.pwt2) - v(vrect))
let f3 = max(v(xdut.pwb1), v(xdut.pwb1) - v(rfb))
let f4 = max(v(xdut.pwb2) - v(rfb), v(xdut.pwb2) - v(rf1))
let fwd = max(max(f1, f2), max(f3, f4))
meas tran well_fwd_v max fwd from=0 to=8u
meas tran well_fwd_settled_v max fwd from=7u to=8u
* each device's share of its stack's blocked voltage (the largest reverse voltage of each, over the last 1 us)
let rt1 = v(rft) - v(rf1)
let rt2 = v(vrect) - v(rft)
let rb1 = v(rfb)
let rb2 = v(rf1) - v(rfb)
meas tran vt1 max rt1 from=7u to=8u
meas tran vt2 max rt2 from=7u to=8u
meas tran vb1 max rb1 from=7u to=8u
meas tran vb2 max rb2 from=7u to=8u
let stack_share = max(max(vt1, vt2)/(vt1 + vt2), max(vb1, vb2)/(vb1 + vb2))
let inpn = i(vqt1) + i(vqt2) + i(vqb1) + i(vqb2)
meas tran npn_a avg inpn from=7u to=8u
let npn_ua = abs(npn_a)*1e6
echo "npn_ua = $&npn_ua"
echo "stack_share = $&stack_share"
echo "drop_v = $&drop_v"
echo "ripple_vpp = $&ripple_vpp"
.endc
.end

# Design notes: failures met on the way, with cause and fix

Each note names the run that showed it. "tt" is the typical corner (4.0 V, 27 C); runs are
`signoff sim signoff/suwave.toml BENCH --corner C` unless said; block runs are the helpers' own decks in
build/work (not committed).

## Where the design departs from the plan (architecture.md), and why

- demod_core takes its envelope from its own detector on RF1, not from VRECT (second review, case 1):
  ports RF1 VREG IB PGOOD TAP0..TAP15 DATA GND READY (READY from the search moves M, below).
- The peak diode and the inverter's input are 5 V PMOS with wells on their sources, so VAVE - trip = M - L;
  L, the trimmed tap, is the inverter's upper rail and its lower rail is a 50 nA sink. There is no H tap.
- The search's final code is one above the lowest code reading idle (second review, case 4), 2 where no
  trial read data; it waits 24 clocks after PGOOD and reads DATA through a 2-flop synchroniser (READY about
  37 clocks after PGOOD).
- Carrier-rate benches run the search logic as event-driven XSPICE gates (sar_evt) behind its kit port
  cells, not through d_cosim (below).
- The limiter's main shunt drains VRECT; its fast path still discharges Cs2 (RF2): see the peak note below.
- The ripple filter's time constant is 44 us (plan: >= 10 us) and VDH 2.07 V at ss_cold (plan: 2.0 V);
  VDH moves 117 mV p-p during data at ss_cold against the plan's 20 mV budget.
- VREG carries 800 pF on chip, for 0 to 1 mA load steps (second review, case 5).
- The doubler is NMOS in both branches (the plan: PMOS devices in wells switched to the higher terminal):
  a PMOS stack's switched n-wells lagged through the switches' dead band (section "Ratings with the
  stacked doubler"). The limiter's part 2 clamps the coil through the stacks' middle nodes RFT and RFB
  (ports of rect and limiter), not across RF1-RF2, so that no n-well of it sits on RF1.
- The peak detector's bleed MNBL is biased from a Vgs/R reference of its own, not from IB (plan: from IB),
  72 / 72 / 74 nA at ss_cold / tt / ff_hot, the same in search and data: from IB it was 62 / 105 / 139 nA,
  slowest where a single 1 after 0s needs the droop and fastest where four 0s need the hold (section
  "Decoding over device mismatch").
- The trim step is about 0.11 of the 10% dip (plan: about 0.13; the first cut's 0.25-0.30), and once the
  search is done M moves from N7 to N3, so the trip in data sits four steps deeper than the found code's
  (the plan has no such move): the one-code rule alone leaves the trip anywhere in (s, 2s], and at
  ss_cold no step puts that span inside the window that decodes (same section).
- The peak detector has no hold (plan, R4-2: a bleed that follows the diode and a hold timer), its
  inverter no H rail (plan: sources on H and L): each was built and run, and neither kept (section "The
  demodulator's hold, headroom and trip": the hold lost the locked 10% pattern at 1 mA in the whole chain;
  the inverter on two taps does not cancel its NMOS's threshold).

## Search logic and benches (top level)

- **The search's gate netlist is too slow for carrier-rate benches.** A by-hand run of the 100-cell Yosys
  netlist alone (kit cells as BSIM4 transistors, 2 ns steps, 2026-12-22) took 34 s for 4 us: about
  8.5 s per us, where the whole chain is about 110 us. Cause: ~1,300 transistors evaluated at every carrier
  time step. Fix (DR9): carrier-rate benches run the same logic event-driven behind its kit port cells;
  the benches without a carrier (iq, startup, ldo_dc) keep the transistor gates.
- **d_cosim (Icarus) ran once per ngspice process.** The chain deck runs three transients (core current,
  drive search, whole circuit); after the first `reset` the co-simulator reported "mismatched
  XSPICE/co-simulator input counts: 3/0" and the logic was dead (by-hand run, two transients, READY never
  rose in the second). Cause: ivlng loads libvvp once. Fix: the same logic, synthesised by Yosys to
  generic gates (rtl/sar_evt.tcl), runs as XSPICE d_and/d_or/d_dff gates (tools/gl2xspice.py, cell
  `sar_evt`), which restart with each analysis; two transients gave READY at 39.5 us both times and the
  code that the RTL gives.
- **The IP's own current read 1,033 uA.** The chain's step 1 forced VRECT with the 1 mA VREG sink still
  on (chain tt, 2026-12-22). Fix: the sink is off (lon = 0) while step 1 measures; it then read 33.7 uA.
- **The drive search's secant steps diverged.** With VRECT clamped by the limiter above about 4.6 V, two
  guesses on the flat clamp gave a negative slope and jumped to 2.6 V and then 0.05 V of EMF (chain tt).
  Fix: regula falsi with the Illinois halving, on a bracket 0.15 to 0.8 V, at most 8 steps of 4 us runs.
- **A search that never read data ended on the boundary.** With the lowest idle code at 1, trials 8, 4, 2
  and 1 all read idle and the first rule gave code 1, with no margin (Icarus run of rtl/sar.sv over every
  boundary). Cause: code 0 is never tried. Fix: with no data read the final code is 2, one or two codes
  clear of the boundary.
- **The search's gate netlist miscounted in ngspice at 2 ns steps.** In a by-hand run of the gate netlist
  alone (kit cells, 1 MHz clock), the wait counter went 5, 4, 5, 4 instead of 5, 6, 7; at 0.5 ns steps it
  counted right, and the same netlist in Icarus with the kit's functional models counted right. With the
  iq bench (76 us at 5 ns steps) READY never rose. Cause: the time step at the kit flip-flops' clock edges,
  not the logic. Fix for now: iq and ldo_dc run the event-driven logic (`sar_evt`) behind its transistor
  port cells; startup keeps the transistor gates (its clock is held). Open: a gate-level transistor run at
  a step fine enough for the flip-flops, within the bench time (pending `sar_gates`).
- **A bit whose edges are a few ns apart read as two crossings.** With windows aligned on the first falling
  edge, a later falling edge 11 ns earlier than the first fell inside the previous bit, which then had two
  crossings (demodulator's by-hand 16-bit run at tt). Fix: crossings are counted in the bit's interior,
  more than 1/8 bit from its ends (measure/chain.py, with a test for edges 15 ns apart).

## Power path (ripple, ref, ldo, por)

- **Native NMOS model bins.** W = 200 um, or L on a bin edge, gave "could not find a valid modelname"
  (native bins stop at W = 100 um, L edges 1/2/4/8 um). Fix: two 100 um devices side by side, L = 1.5, 5, 3.
- **PMOS length bin.** pfet_g5v0d10v5 at L = 50 um has no bin (20 um at most). Fix: the start-up pull-up is
  three 0.5/20 devices in series.
- **Reference too PTAT.** The first cut rose from 0.80 to 0.87 V over -40..85 C at tt: the PTAT term's slope
  (1.1 mV/K) outweighed the diode's -0.4 mV/K. Fix: PTAT resistor 260k to 93k, divider tap 0.75 to 0.889;
  VTOP flat within +-1.5 %, VREF 0.900 / 0.906 / 0.913 V at tt / ss_cold / ff_hot.
- **Low phase margin at 0 mA.** 48 deg at 0 mA with 100 pF: the crossover (39 kHz) sat on the compensation
  zero (40 kHz). Fix: the zero resistor doubled, later reworked as below.
- **A load step dropped VREG to 1.25 V and PGOOD fell** (second review, case 5; ldo_step at tt, 12 pF Miller
  capacitor, 400 pF on VREG). The light-load loop crossed at about 70 kHz and the Miller capacitor slewed
  at 1 uA. A capacitor from VREG to the pass gate, a common-gate booster and a differentiator booster were
  tried and failed (no effect; took over DC regulation; cut ss_cold PM at 1 mA to 18 deg). Fix: more gain
  from the first stage's gm (degeneration 400k to 167k), Miller capacitor 4 pF, 800 pF on VREG, gate
  pull-up 204k: VREG 1.646 to 1.918 V through 0-1-0 mA steps at all three corners, PGOOD held.
- **Gain through the zero resistor.** Raising it to 2-2.6 Mohm put its pole with the gate node near the
  crossover: PM at 1 mA fell to +12 and then -23 deg. Fix: gain from gm1, zero resistor 1.58 Mohm.
- **Overshoot at ff_hot** reached 1.967 V: an error-amplifier offset of +14 mV and a slow pull-up of the
  gate through 300k. Fix: 204k pull-up and a 1.765 V target (86k feedback resistor): 1.918 V.
- **A startup measure that can fail.** "fall=last" found no crossing at ss_cold and would void the run.
  Fix: the settle time is computed from vectors.
- **PGOOD rose while VREG was 1.1 V** (design review R3-4; by-hand deck of suwave_afe with VRECT stepped in
  1 us, 2026-12-23 01:30: PGOOD through 0.9 V at 1.01 us with VREG 1.13 V at ff_hot, 1.68 us with 1.15 V at
  tt). Cause: the POR compares VREG with the same VREF that the LDO scales (VREG = 1.95 VREF, trip at
  1.71 VREF), so while VREF rises PGOOD is high whenever the LDO regulates. Fix: the POR's reference leads
  the LDO's. The LDO's error amplifier takes VREFD, VREF through 3.7 Mohm into 1.1 pF (tau 4 us), so while
  VREF rises VREG = 1.95 VREFD stays under 1.71 VREF. A first try with 1.86 Mohm and 2.1 pF loaded the
  reference's 0.2 Mohm output while charging and pulled VREF itself down: 1.501 V at tt. With 3.7 Mohm the
  startup bench gives VREG 1.521 / 1.541 / 1.541 V at PGOOD's rise (tt / ss_cold / ff_hot, lower of the two
  ramps; signoff sim, 01:45), and a by-hand deck with 10 us and 30 us ramps 1.514 to 1.545 V. The 1 us-ramp
  settle time at tt grew from 1.8 to 20.5 us (limit 100); ldo_step unchanged (1.657 to 1.918 V, tt and
  ff_hot).
- **PGOOD during the ramp from 0** reached 0.30 V at VREG 0.52 V (both inverters below threshold). Resized
  inverters gave 0.23 V; still open (a pull-down for about 1 uA would end it).

- **VREG ripple 119.5 mV at ss_cold** (sign-off run 2026-12-22 22:48, chain, m = 10 % pattern; 27.5 mV at tt).
  The 14.7 us ripple filter let the follower's gate droop 200 mV over the eight low bits; VDH fell to
  1.85 V and the LDO, with 0.24 V of headroom, dropped out. A doubled pass device did nothing (attempt 1);
  a 28 pF filter held VDH but field-on settled in 146 us and then 118 us (attempts 2, 3). Fix: filter
  capacitor 7 to 21 pF (tau 44 us), a native-diode fast path (10/1.5) that charges it at field-on, and the
  shift-down resistor 112k to 80k for 0.30 V of LDO headroom: 13.6 mV (chain at ss_cold, 23:15), startup
  81.4 us at ss_cold (was 55). VDH still moves 117 mV p-p, over the plan's 20 mV budget; the LDO's
  headroom now keeps it off VREG.

## Rectifier and limiter

- **Limiter overshoot and collapse.** The first part 1 (a high-gain comparator into a follower on the shunt
  gate) drove the gate to 3.35 V at the 1.5x step; with about 0.3 us of loop delay and all-or-nothing
  attack, VRECT collapsed to 2.07 V and stayed there. Fix: a proportional fast shunt plus an integral path
  at about 1 V/us, and a 2 pF gate capacitor (10 pF had let VRECT sag to 3.2 V for 100 us).
- **Divider lag.** The sense divider's own capacitance to the substrate held its node 20 % behind VRECT at
  field-on (VRECT peaked at 6.0 V). Fix: capacitors across the divider large enough to swamp it.
- **Long-channel release device.** nfet_g5v0d10v5 W = 0.5 L = 40 has no bin. Fix: a stack of twenty
  0.42/8 devices, bleeding about 5 nA: a release of about 50 us (second review, case 3).
- **Part-2 chains conducted** 5-7 uA at the 4.75 V clamp with three devices. Fix: four (0.09 uA at tt,
  0.87 uA at ff_hot).
- **Well switch too small.** The top diode's n-well switch at 2 um left 0.45 V of forward bias at ss_cold
  start-up. Fix: 10 um: 0.30 / 0.38 / 0.24 V at tt / ss_cold / ff_hot (rect bench).
- **Overlapping labels** of resistor rows made xschem exit 10. Fix: separate rows.
- **Drive searches in decks.** `meas` results vanished with their plot after `destroy all`, and an 8 ns
  step did not converge. Fix: values pass between runs as control variables; 4 ns steps.
- **Peak VRECT at the 1.5x step was carrier ripple, not comparator delay** (row vrect_peak: 5.525 V at tt,
  5.640 V at ss_cold, sign-off run 22:48). Attempt 1 (a 6 uA comparator tail) gained 0.05 V. The fast shunt
  reached its full current within 70 ns of the step; but with the main shunt's drain on RF2 it was
  refilled only through the bottom diode, once a cycle, and 9 mA of shunt current left 1.1 V p-p of
  ripple on VRECT. Attempt 2: the main shunt's drain on VRECT, so both doubler branches refill it
  (0.75 mA instead of 1.9 mA for the same clamp): 5.354 V at tt. Attempt 3: also CT 0.94 to 1.02 pF, so
  the sense node leads VRECT by 9 % on fast edges: 5.330 / 5.427 / 5.347 V at tt / ss_cold / ff_hot
  (signoff sim, 23:26-23:44), knee at ff_hot unchanged at 4.605 V. Part 1 now discharges Cs2 through its
  fast path (drain on RF2) and both storage capacitors through its main shunt.
- **Open: the top diode's reverse voltage.** VRECT - RF1 is 5.9 V settled at tt and was up to 6.8 V after
  the 1.5x step (6.53 V at ss_cold once the limiter's main shunt moved to VRECT, by-hand run): the reverse voltage is VRECT plus the bottom diode's drop, not VRECT as the plan had it. Under
  5.5 V would need a clamp near 4.2 V, against 4.5 V operation at ff_hot (pending `rect_reverse_voltage`).

## Demodulator (demod_core) and trim bench

- **The peak diode's drop was not cancelled.** With the plan's NMOS peak diode (VAVE = M - Vgs) and an
  NMOS-input inverter (trip = L + Vgs), the two drops add. Fix: a PMOS peak diode and a PMOS inverter input,
  wells on their sources, both L = 1 um: VAVE = M - Vsg and trip = L - Vsg, so VAVE - trip = M - L scales
  with the envelope. L becomes the inverter's upper rail; a higher code still raises the trip.
- **Switch wells forward-biased.** PMOS tap switches with wells on L put up to 1 V forward on the wells of
  the taps above L. Fix: all switch wells on N16, the ladder top.
- **Switches stuck on at ff_hot.** With M at 0.55 ENV (L about 2.9 V), switches gated from VREG (1.95 V)
  stayed on. Fix: M at 0.40 ENV, taps from 0.30 to 0.48 ENV.
- **Low taps stuck off at ss_cold.** The PMOS switches could not pass taps near 1 V, so codes 0-3 never
  reached L and L moved 23-26 % of the dip between DATA states. Fix: a native NMOS beside each PMOS switch.
- **Model bin error.** nfet_g5v0d10v5 with 0.5 um fingers at L = 5 fails parameter checking (Pclm < 0).
  Fix: fingers of 1 um or more at L = 4, or 0.5/1.
- **A single 1 after a 0 was lost at 1 mA.** With the trip at 0.28 of the dip, DATA rose 0.77 us later than
  it fell (the 1 mA envelope recovers slower than it falls) and bit 2 of the pattern was lost. Fix: the
  trip placed by the peak diode's current density at about 0.45 of the dip at tt.
- **Thresholds depended on the window's history.** With 1.6 us between trim windows VAVE did not recover
  after each dip (steps up to 0.32 of the dip). Fix: 3.6 us windows.
- **The L move read 14 % from unsettled levels.** Fix: a least-squares fit of L/ENV over the idle codes.
- **A code at its trip read either way between windows** (ss_cold code 8). Fix: measure/dip.py counts a
  code that reads 0 in any window as low.
- **The acquisition time constant read low** when VAVE had not settled (1 - 1/e to 1 - 1/e^3 timing).
  Fix: a fit of dV/dt against V over the approach.
- **Open:** the inverter's delay is 224 ns at ss_cold (budget 200); the droop over four low bits is about
  0.35 of the dip (budget 0.25); code 8 reads data with no dip at tt and ff_hot, so the untrimmed
  demodulator does not decode there (untrimmed_index_pct reads 0).

## demod_core layout

What is drawn: `layout/demod_core.tcl`, a Magic 8.3 Tcl script that places the kit's device generators
(`magic::gencell_makecell` with the sky130 procs) and draws every wire itself; `make layout` runs it into
build/layout/demod_core.mag (and a GDS copy for the picture, `make layout-png` ->
docs/demod_core_layout.png). Floorplan: the bottom string RB3..RB1 (one generator, 3 segments) on the
left; the 16 unit segments RU1..RU16 in one row in tap order, all the same way up, with a shorted dummy
at each end (one generator, 18 segments); the top string RT5..RT1 beside them; the 16 tap switch columns
(MSWk, MSNk, MINk, MIPk) in tap order, fed by a metal 3 fan-out from the unit row; the analog row below
(bias, bleed, reset, MPD beside MPIN in the same orientation, the starved inverter and the buffers, the
PGOOD inverter), its nets on metal 3 tracks above it; MDENV and the MIM capacitors (CENV, CM, CF, CL) on
top. Bounding box 136.0 x 118.6 um = 16,118 um2 with CF, whose cell is 43.9 x 42.4 um (1,860 um2): about
0.0143 mm2 without it, against the plan's 0.02 mm2.

Configuration: `signoff/demod_core.toml` (kind analog, includes the locked
`signoff/demod_core.limits.toml`), bench `demod` (benches/demod.sp, measured by measure/dip.py through its
command line), and the planted fault `fault_layout` (tests/faults/fault_layout.patch: the port labels of
tap columns 7 and 8 exchanged; LVS fails on it and DRC stays clean, in a by-hand run on a patched copy,
and the sign-off run's faults check passes).

Sign-off: `signoff run signoff/demod_core.toml -j 2`, 2026-12-23 03:09 to 03:15 UTC, at commit dff3a8d
(the layout as at 1601dc4, whose run at 02:59 gave the same figures): SIGNOFF PASS (lock, drc, lvs, pex,
spec and faults pass; lef, rebuilt and goals not applicable). Row core_step (bench demod, extracted):
0.266 at tt, 0.297 at ss_cold, 0.266 at ff_hot, limit 0.333 (the inverter's delay there 129, 196 and
100 ns); demod_core.wiring_fF 756; demod_core.area_um2 16,118. Each corner's bench takes about 3.3
minutes.

Wiring capacitance as extracted (`signoff extract`, Magic, "c"): L 80 fF, ENV 75 fF, VAVE 185 fF (beside
CF's 3.5 pF), N8 44 fF, N16 97 fF, OUT 4.5 fF, OB1 10 fF; the schematic's estimates were 25, 15 and 10 fF
on L, ENV and VAVE.

Failures met, with cause and fix:

- **Metal 1 under its least area (met1.6, 36 places).** The generator puts a gate contact at both ends of a
  device by default; under L = 0.35 um the unused bottom pad is 0.29 x 0.23 um. Turning the bottom
  contact off (botc 0) centres the cell on the whole device, which moves the channel off the cell's
  centre, and the script's wires then hit the gate pad (met1.2, 404 places). Fix: both pads kept, a metal 1
  strip 0.4 um wide drawn over the bottom ones.
- **Metal 3 under its least area at via 3 stacks (met3.6).** Fix: every via 2 under a via 3 lands on a
  0.5 x 0.5 um metal 3 pad.
- **LVS refused the schematic's ideal wire capacitors** (Cw_L, Cw_ENV, Cw_VAVE). Fix: the section
  "Estimated wire loads" dropped from xschem/demod_core.sch; the drawn block carries its own.
- **VAVE never acquired at ss_cold on the bench.** With RF1 from -0.9 V to vdd + 0.9 V, ENV was 2.45 V
  and N8 0.97 V at 3.0 V, under what the peak diode MPD needs at -40 C: VAVE stayed at 1 mV, codes 0..13
  read 0 and measure/dip.py stopped ("VAVE does not acquire"). Cause: the rect's top diode drops more than
  0.9 V; coil + rect + 1.045 mA, run by hand and settled, put RF1 from -0.94 V to VRECT + 1.58 V at tt
  (VRECT 2.4 V) and from -1.04 V to VRECT + 1.70 V at ss_cold (VRECT 2.2 V). Fix: the bench takes its swing from replicas of rect's MTOP and
  MBOT at 8 mA (tt 1.57 / -0.88 V, ss_cold 1.67 / -0.97 V, ff_hot 1.47 / -0.81 V). With N8 at 0.97 V
  at ss_cold the block did not acquire: a margin for the circuit to keep, not tested elsewhere.
- **One ff_hot bisection run stopped at a tap change** ("timestep too small", trapezoidal rule). Fix: the
  bench integrates with gear.
- **core_step 0.344 at ss_cold on the first layout** (0.266 for the schematic on the same bench). The row
  is set by the step from the last code reading 0 to the first reading idle (8 to 9), where the
  inverter's delay adds straight to the threshold: it was 328 ns extracted against 92 ns on the
  schematic. Cause: OUT, the 50 nA inverter's output, had 10.5 fF of wiring, 2.2 fF of it to OB1 (MB1's
  output, so Miller-fold), on a metal 3 track that crossed the whole analog row. Fix: MPIN, MNIS, MB1N and
  MB1P side by side and OUT's track just over them: 4.5 fF; ss_cold 0.297 with a 196 ns delay.
- Steps of 4 ns against 2 ns: the same thresholds at ss_cold (0.34375 both, delays 328.0 and 328.8 ns,
  on the first layout), in 3.4 against 5.7 minutes.

To change the drawn circuit (the script follows xschem/demod_core.sch by name):
- A resized transistor of the analog row is its line in `row` (W total, L, nf as in the schematic); a new
  one is a line there with its four nets, and a new net a track in `tracks` (metal 3 heights above the row;
  keep OUT's low and away from OB1 and VAVE). The row is placed left to right with the spacing each kind
  needs; a device that must sit beside another is put next to it in the list.
- A tap switch or its inverter is its `mos` line in the column loop; the string's segments are the `res`
  lines (L per segment, segment count); a MIM is its `cap` line (W, L); MDENV has its own lines above.
- Then `make layout`, `signoff extract signoff/demod_core.toml demod_core` (seconds: LVS and the
  extracted netlist) and `signoff run signoff/demod_core.toml -j 2`.

## Ratings and the limiter's release (R3-1, R3-2)

Runs: `signoff sim signoff/suwave.toml BENCH --corner C` (named with their time below), and a block deck
in build/work (not committed): coil + rect + limiter + a 40 uA current standing for the core, at the EMF
that gives 7.0 V without the limiter (0.4525 / 0.4629 / 0.4408 V at tt / ss_cold / ff_hot, found with the
old rectifier), field-on in 1 us, 1.5x step at 20 us, 2026-12-23 02:00-03:05. "RF1 peak" is MBOT's |VGS|
and |VBS| (gate and body on GND, source on RF1); "VRECT - RF1 min" is MTOP's |VBS| and MW2's |VGS|.
Figures are field-on / settled / after the step unless said.

### The measure (row stress, project row stress_step)
- measure/stress.py reads the netlist that signoff simulated (run.sp with its cells.spice), flattens the
  instance xdut, lists every nfet/pfet_g5v0d10v5 (|VGS|, |VGD|, |VBS|) and nfet_05v0_nvt (|VDS|) with the
  nets on its terminals, and takes the largest over 0-20 us (stress_v) and 0-32 us (stress_step_v), per
  block (stress_rect_v, stress_limiter_v, stress_core_v and _step_v) and the worst device as text. A
  flat extracted cell (nets x1_n) is read the same way (test). A net with no waveform, a garbled rawfile
  or no rated device fails.
- **Saving every node made the limit run time out** (8 and 12 minutes at tt, 01:44 and 02:10, against
  338 s in CI): the deck now saves only the rated devices' nets, listed in benches/limit_save.inc, which
  stress.py writes (--save-list) from the deck and the cells' netlists; a test fails when it is stale.
  A cell simulated from another netlist (demod_core's extracted layout) must be added to that command,
  or the run fails on its missing nodes (it never skips them).
- First real figure (limit, tt, the old rectifier and limiter with the fast release only, 02:53, run
  by hand from signoff's run folder, 638 s): stress_v 6.46 V (MBOT |VGS| at 2.84 us), stress_step_v
  6.84 V, demodulator's MDENV 5.63 / 6.19 V, limiter 5.04 V (MSH |VGD|).

### Why RF1 goes over, and the arithmetic of the fix
RF1 swings from -Vd(MBOT) to VRECT + Vd(MTOP). A diode-connected device blocks the other's swing across
its oxide, so MBOT sees VRECT + Vd(MTOP) and MTOP (its well on VRECT) VRECT + Vd(MBOT). With the limiter's
shunt on VRECT, both diodes carried its 0.75 mA in short pulses: Vd(MTOP) 1.62 V, RF1 peak 6.35 V settled
at tt (block deck, as the review found). The knee cannot come down by 0.9 V: at ff_hot it must stay
>= 4.55 V for 4.5 V operation, so RF1 <= 5.5 V needs Vd(MTOP) <= 0.95 V at ff_hot, whatever the knee.
Two changes, both needed:
1. The excess current is taken at the coil: the limiter's main shunt MSH and its fast shunt MSH2 drain
   RF1 (they were on VRECT and RF2). The diodes then carry the core's current only, and MTOP's drop is its
   small-current one: 1.07 / 1.21 / 0.93 V settled at tt / ss_cold / ff_hot (attempt 1 below).
2. The diodes are threshold-compensated: MTOP's (and its well switch MW1's) gate sits on VGT = VRECT -
   Vsg(MREPT), a 1/20 replica at about 1 uA, and MBOT's on VGB = Vgs(MREPB), so each conducts at about
   0.5 V less and the other blocks 0.5 V less. The replica tracks the diode over process and temperature
   (larger drop cold, larger compensation cold). Both gates hold on 5 pF to GND, not to VRECT: on VRECT,
   VGT took 40 us (8 M x 5 pF in the block deck) to leave VRECT and field-on had no compensation. The
   cell biases each replica through 3.7 M of res_high_po (4 x 0.93 M).
Cost: about 2.5 uA more quiescent current (two 3.7 M biases), and the compensated diodes leak back while
blocking, most at the 7.0 V of the limit bench's drive search: that drive is now 0.552 / 0.576 V of EMF
at ss_cold / ff_hot (0.45 V with the old rectifier at tt), so the limiter sinks 4.4 / 4.7 mA settled
instead of 0.75 mA, and the 1.5x step is a larger field than before. The rect bench (1 mA at vdd) shows
the cost in ordinary operation (figures below). Less compensation (a larger replica) is the trade to try.

### Attempts (block deck; RF1 peak field-on / settled / step; tt, ss_cold, ff_hot)
| # | change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 0 | as in 6f286b8 | 6.48 / 6.35 / 6.90 | - | - |
| 1 | MSH drain on RF1 | 6.47 / 5.80 / 6.36 | 6.81 / 6.08 / 6.62 | 6.22 / 5.53 / 6.10 |
| 2 | 1 + MSH2 drain on RF1 | 6.32 / 5.81 / 6.27 | 6.59 / 6.10 / 6.48 | 6.03 / 5.55 / 6.04 |
| 3 | 1 + MTOP compensated, hold cap on VRECT | 6.46 / 5.14 / 5.72 | 6.80 / 5.27 / 5.82 | 6.23 / 5.06 / 5.62 |
| 4 | 1 + MTOP, MBOT compensated, hold caps on GND | 5.74 / 5.31 / 5.87 | 5.87 / 5.41 / 5.99 | 5.65 / 5.22 / 5.77 |
| 5 | 2 + 4 (kept) | 5.64 / 5.30 / 5.77 | - | 5.53 / 5.22 / 5.70 |
| 6 | 5 + fast shunt gain x2 (MP7, MSH2) | 5.66 / 5.60 / 5.85 | - | - |
| 7 | 5 + CT 1.02 -> 1.50 pF | 5.17 / 5.09 / 5.79 | 5.50 / 5.07 / 5.84 | 5.12 / 5.11 / 5.62 |

VRECT - RF1 min (MTOP's |VBS|, MW2's |VGS|) in attempt 5: 5.79 / 5.37 / 5.84 V at tt, 5.60 / 5.29 / 5.78 V
at ff_hot; in attempt 7 5.25 / 5.18 / 5.73 (tt), 5.64 / 5.12 / 5.76 (ss_cold), 5.20 / 5.18 / 5.70 (ff_hot).
- Attempt 6 failed: twice the proportional gain left the settled clamp ringing (RF1 peak 5.60 V settled).
- Attempt 7 is not kept: a 1.5 pF speed-up capacitor makes VS lead VRECT by 49 % on fast edges, which cuts
  the field-on peak, but VRECT is still 4.5 V (not its 4.73 V knee) 17 us after field-on, and the recovery
  edge of every data dip would drive the comparator near the ff_hot knee in the chain (not run). A
  field-on-only boost is the next attempt.
- A stronger MBOT replica (3/0.5 on 2 M, 2 pF) raised RF1's low point at ss_cold field-on from -1.00 to
  -0.90 V but charged VRECT faster (peak 5.11 V): RF1 peak 5.61 V (not kept).
What is left over 5.5 V is field-on and the 1.5x step: the comparator and integrator let VRECT overshoot
its knee by 0.3-0.4 V while the diodes still carry the charging current. RF1 stays at about -0.6 V settled
and -0.9 V at field-on (rf1_min_v): the n+ source of MBOT, the demodulator's envelope diode and the chains'
wells on RF1 are forward-biased by that much; the isolated bottom well (pending rect_bottom_well) stays
listed.

### The release after a load step (R3-2)
- **A 1 mA load step sagged VRECT for tens of microseconds** (limit_step, tt, 02:12, the limiter of
  6f286b8): 4.73 V clamped, lowest 3.05 V, 3.78 V at 120 us, not within 5 % of its final value 64 us after
  the step; the 10 % dip while clamped moved VRECT by 0.53 V (11.3 %). Cause: only MNR's 5 nA discharges
  the shunt's 2 pF gate. Fix: a second comparator (MP8, MPC, MPD, MNC, MND, MNE, MP9) on the divider tap
  DT114 (21/135 VRECT) against VREFL drives MNFR, which empties Cg once VRECT falls below 17/21 = 0.81 of
  the knee (3.83 V at tt). The data dip at the clamp leaves VRECT at 0.89 of it (4.19 V), inside the
  window; the 1 mA step crosses it within a microsecond. limit_step, tt, 02:20 (rectifier of 6f286b8):
  release 0.93 us, lowest 3.59 V, final 4.12 V, dip 0.51 V (10.8 %).

### Sign-off figures of the kept design (limit, 2026-12-23 03:05-03:24, `signoff sim ... limit --corner
ss_cold,ff_hot -j 2`, 18.6 min for both in parallel on the shared machine)
| figure | ss_cold | ff_hot |
|---|---|---|
| stress_v (locked row, <= 5.5 V) | 5.94 (MW2 VGS, 2.73 us) | 5.81 (MBOT VBS, 1.73 us) |
| stress_step_v (<= 5.5 V) | 6.05 (MW2 VGS, 20.13 us) | 6.01 (MW2 VGS, 20.13 us) |
| stress_rect_v / stress_limiter_v / stress_core_v | 5.94 / 5.83 / 5.06 | 5.81 / 5.77 / 4.98 |
| vrect_v (row limiter, <= 5.0 V) | 4.843 | 4.580 |
| vrect_peak_v (<= 5.5 V) | 5.490 | 5.458 |
| rf1_min_v | -1.07 | -0.91 |
| emf_v | 0.552 | 0.576 |
- **The shunt at the coil moved the stress into the limiter.** MSH, drain on RF1, sees RF1's peak less its
  gate across its gate-drain oxide: 5.83 V (ss_cold, at field-on). The shunt needs a cascode (a second
  5 V device with its gate on VRECT) or its drain back on VRECT with the diodes' drop compensated; not
  done.
- The worst is now MW2 (the well switch gated by RF1): VRECT - RF1 min at field-on and the step, where
  RF1 falls to -1.07 V while MBOT's compensation is still charging (VGB from 3.7 M into 5 pF).
- Before these changes (02:53, tt, fast release only): stress_v 6.46 V, stress_step_v 6.84 V (MBOT).
- tt was not rerun on the kept design (the run takes about 11 minutes alone); the block deck gives RF1's
  peak 5.65 / 5.30 / 5.77 V there.

### Rectifier and release figures of the kept design (`signoff sim ... rect limit_step -j 2`, 03:26-03:28)
| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| rect drop_v at 1 mA (was 1.14 / 1.29 V DC per device) | 0.781 | 0.883 | 0.840 |
| rect nw_fwd_v (row nwell_forward, <= 0.4 V) | 0.304 | 0.324 | 0.271 |
| rect ripple_vpp | 0.211 | 0.204 | 0.199 |
| limit_step emf_v | 0.516 | 0.530 | 0.532 |
| limit_step release_us (row limit_release, <= 10 us) | 41.8 | 6.3 | 22.8 |
| limit_step vrect_sag_v / vrect_final_v | 3.04 / 4.73 | 3.29 / 4.87 | 3.17 / 4.61 |
| limit_step dip_pct (row limit_dip, >= 5 %) | 15.5 | 15.6 | 16.0 |
- **The release row met with the old rectifier and misses with the new one.** With the leakier rectifier
  the 7.0 V drive is stronger (EMF 0.516 V, was 0.452 V at tt), so after the 1 mA step the limiter still
  clamps (final 4.73 V, the knee) instead of letting go (final 4.12 V before): the fast release empties
  the shunt's gate at the sag (3.04 V) and VRECT must then come back to the clamp through the slow attack
  loop, 41.8 us at tt. Not debugged (no waveform run); with the old rectifier the same limiter gave 0.93 us
  (limit_step, tt, 02:20). A release that stops short of empty (a floor on GSH, or MNFR limited to the
  excess) is the next attempt.
- The data dip at the clamp is now 15.5-16 % of VRECT (10.8 % before): the larger shunt current makes VRECT
  follow the field more.

### What the project took of this work (merge of 2026-12-23 03:37)
- Taken: the measure (measure/stress.py, rows stress and stress_step), the limit bench's rf1_min_v, the
  fast release (MP8, MPC, MPD, MNC, MND, MNE, MP9, MNFR on tap DT114) and the bench limit_step with its
  rows limit_release and limit_dip.
- Not taken: the threshold-compensated rectifier (MREPT, MREPB, VGT, VGB) and the shunts' drains on RF1.
  Together they brought the rated devices' worst from 6.46 to 5.94 V but did not reach 5.5 V; they made
  the 7.0 V drive stronger (EMF 0.45 to 0.55-0.58 V), so the limiter sinks 4.4-4.7 mA instead of
  0.75 mA, broke the release (0.93 to 41.8 us at tt), moved the stress into MSH (5.83 V across its
  gate-drain oxide, needing a cascode) and were never run in the chain, whose rows are met with the
  rectifier of 6f286b8. The rectifier and the shunts are as in 6f286b8; `stress` stays on the open list
  with the figures of this design and the attempts above (attempts 1-7; the next ones named there: a
  cascoded shunt at the coil, a field-on-only boost of the sense divider, less compensation).

## Decode wherever a tag lives (R3-2, R3-3, R3-5, R3-7)

What was run: short block decks by hand (build/work, not committed: coil + rect + limiter + demod_core,
VREG from a 1.8 V source through 10 ohm, IB 1 uA, a fixed trim code, the 16-bit pattern at 30 us and the
41-bit runs pattern (12 zeros, 1, 0, 12 ones, 0, 1, 12 zeros, 1) at 50 us, m = 10 %), 2026-12-23 01:37-02:01; then the chain bench by
`signoff sim` (figures below name their runs). Figures of the short decks are not sign-off figures.

- **The MOS envelope diode over its rating (R3-1 for MDENV).** A diode-connected 5 V NMOS on RF1 blocks
  ENV - min RF1 across its gate oxide (7.8 V at field-on) and its body on GND sees VBS = -ENV.
  Attempt 1: two diode-connected nfet_g5v0d10v5 in series, each body on its own source (isolated p-wells):
  at ss_cold, 1 mA, ENV fell to 1.36 V with VRECT 2.73 V and VAVE sat at 0 V (short deck, 01:41): the
  lower device's body diode (p-well on ENV to its n+ on the middle node) conducts whenever the middle node
  swings below ENV, and the two drops add. Attempt 2: the same at W = 40 um each: ENV 1.43 V (01:44).
  Fix: DENV, a p+/n-well diode (diode_pd2nw_11v0, 5 x 5 um, n-well on ENV, rated 11 V reverse); no MOS
  gate sees RF1 any more. Its drop is smaller, so ENV rose from 2.95 to 3.37 V at ss_cold and from 3.99 to
  4.47 V at tt (same drive, 01:45-01:49), and VAVE at ss_cold rose from 0.07 V (the bleed in triode) to
  0.2 V. Left for the layout and not in the diode model: the vertical PNP (p+ / n-well / substrate) takes
  part of the diode's forward current to the substrate at each carrier peak; its share and a guard ring
  are not simulated (no by-hand run with the kit's pnp_05v5 was made). By-hand run at the strongest field
  (build/work/stress_tt.sp, 2026-12-23 03:34, tt: coil + rect + limiter + demod_core, EMF 0.450 V as
  chain_strong's search found it, field on in 1 us, no load but a 30 uA sink for the core): DENV's reverse
  ENV - RF1 is 6.29 V at most from field-on (6.06 V settled), inside its 11 V; RF1 swings -1.10 to 6.33 V.
  The highest nodes on 5 V MOS terminals are N16 2.55 V (tap switch wells; gates 0 to VREG), L 2.17 V,
  M 2.05 V, VAVE 1.16 V: every |VGS|, |VGD|, |VBS| of demod_core's 5 V devices stays under 2.6 V. Not run:
  ss_cold, ff_hot, the 1.5x step.
- **VAVE drooped 19 mV/us (R3-7).** Attempt 1: CF 3.5 to 21 pF at the same 70 nA: 3.3 mV/us, but VAVE's
  approach from below after PGOOD slowed to tens of us (0.68 V at 10 us after PGOOD, 0.82 V at 42 us, tt,
  short deck 01:49), against the search's 24 us wait (DR3). Fix: CF kept at 3.5 pF, the bleed MNBL from
  70 to 25 nA (W 2.8 nf 2 to W 1 nf 1, L 4): 7 mV/us. Short deck at tt, 1 mA, code 11: droop 66 mV over
  12 low bits against a 309 mV dip of M (0.21 of it), 0 errors in the 16-bit and the runs patterns; at
  ss_cold, 0 mA (VRECT 3.09 V), code 11: droop 48 mV against a 189 mV dip (0.25), 16-bit pattern 0 errors,
  runs pattern 1 error (02:01).
- **Open: the single 0 after a long low run and a single 1** (runs bit 13 at ss_cold, 0 mA, short deck):
  DATA falls 0.31 us late and is low for 0.45 us, two crossings inside the bit. The diode's attack from a
  48 mV deficit has a time constant C nVt / I of about 5 us, so one high bit restores little; a constant
  bleed cannot give both a droop under a quarter of the dip over 12 bits and a one-bit attack (their
  product is nVt x 12 us). Not fixed in this cut: a bleed switched off while DATA is 0 (hysteresis that
  moves VAVE during the search's wait when code 8 reads 0) or a timer that bleeds hard after a long 0
  (fires in the trim bench's low codes) were weighed and not built.
- **A lasting fall of the envelope.** At 25 nA VAVE follows a lasting fall at 7 mV/us, 350 mV in 50 us;
  the load step at the strongest field with today's limiter lowers M by more than that at first (VRECT
  4.7 to 3.1 V), so decode_load_step rests on the limiter's fast release (other work).
- **Untrimmed index read 0 % (R3-5).** A code 8 that reads 0 with no dip got threshold 0. Fix:
  measure/dip.py prints untrimmed_index_pct = 100 (no index decodes) with the reason on its own line;
  test_untrimmed_code_reading_data_decodes_at_no_index.
- **Trim bench time under load.** The trim bench at tt with its 10 mismatch samples (signoff sim, 01:33)
  ran 11 ngspice processes beside three other chain runs and timed out at its 5 minutes; its own limit is
  now 8 minutes. Run `signoff sim` with `-j 2 --samples 0` while designing. After the change the trim
  bench at tt alone (signoff sim, 03:06-03:12, machine loaded) took 6 min 11 s: step_of_dip 0.203,
  found_code 10, untrimmed_index_pct 100 (code 8 reads data), inv_delay_ns 138, vave_tau_us 2.21.
- **The chain benches passed 30 minutes on a loaded machine.** chain at ss_cold, 1 mA (153 us, signoff sim
  02:32-03:02) and chain_strong at tt (158 us, 03:03-03:33) were stopped at their 30 minutes with no
  figure; chain at ss_cold, 0 mA finished (decode_0ma 0 bits, bit_errors_runs 0, search_us 35.2,
  trim_code 11, ripple 5.35 mV). Their limit is now 45 minutes, and the decks were shortened after those
  runs: the runs pattern is 28 bits from 106 us (chain 137 us; at iload = 0 only the 10 % pattern, 88 us),
  chain_strong 146 us. No run of the shortened decks has finished yet.

### What the project took of this work (merge of 2026-12-23 04:00)
- Taken: the runs pattern in the chain (row decode_runs), the deck chain_strong (rows decode_strong and
  decode_load_step), measure/chain.py's new figures and tests, and the honest untrimmed index in
  measure/dip.py with its test, and the mismatch row trim_found_code_mc.
- Not taken: DENV and the 25 nA bleed. The bleed lost bit 4 of the 16-bit pattern at ss_cold, 1 mA (the
  row bit_errors, met since the first cut), and the drawn demod_core (signed off with MDENV and the 70 nA
  bleed) would have had to follow an unverified circuit. demod_core stays as drawn; decode_0ma and
  decode_runs stay on the open list with these attempts. MDENV's voltages are in the stress row.
- DENV was also drawn in a branch of the layout (2026-12-23 03:22-03:34: DRC and LVS clean, 15,610 um2),
  where the demod bench met a simulator failure: with RF1 driven from the bench's stiff source, ngspice's
  steps fell to about 1 ps where DENV first conducts (160 ns) and no corner finished within 6 minutes, on the
  schematic as well. Cause: the series resistance of the kit's diode_pd2nw_11v0 model (rs = rs_int); with
  rs_int = 0 the same microsecond ran in 2 s, but that instance parameter does not reach the extracted
  netlist. The trim bench (RF1 from coil and rect) ran, 7-9 minutes a corner. Another reason DENV waits.

### Attempt 3: a bleed that does not run VAVE down through runs (2026-12-23 08:36-10:18)

What was run: short block decks by hand in /tmp/bleed_work (not committed): the bench coil, rect, limiter
and demod_core (its schematic netlist, edited by hand for each variant), with the search logic as in the
chain (sar_evt behind the kit inverter for the clock, DATA to the search and one flip-flop D pin), VREG
from a {vreg} source through 10 ohm, IB 1 uA, VRECT loaded with iload plus the rest of the core's current
as the chain measured it (35 / 26.5 / 44 uA at tt / ss_cold / ff_hot), the chain's drives (EMF 0.4375 /
0.3935 / 0.458 V at 1 mA, 0.291 / 0.248 / 0.311 V at 0 mA), PGOOD at 8 us, the search from there (READY
at 46 us), the 16-bit pattern at 50 us and the 28-bit runs pattern at 68 us, m = 10 %, 4 ns steps, one
ngspice each (8-13 minutes a run). Bits were counted by measure/chain.py's bit_wrong. "droop" is VAVE's
fall over the runs pattern's 12 low bits; "M dip" is N8's idle level less its level at the end of those
12 bits. Figures of these decks are not sign-off figures. The project benches were not run (they wait for a
variant that decodes both patterns in every block deck), nor was the layout changed.

The arithmetic. With a constant bleed I on CF, the droop over n low bits is n Tb I / CF and the one-bit
attack from that deficit needs I exp(dV / nVt) Tb >= CF dV: their product is fixed (the note above). A
bleed that stops while the envelope is in a dip holds VAVE through any run; the trap is what turns it off.

| # | bleed | tt 1 mA | ss_cold 1 mA | tt 0 mA | ff_hot 1 mA | ff_hot 0 mA | ss_cold 0 mA |
|---|---|---|---|---|---|---|---|
| 0 | as drawn: MNBL 70 nA | code 10; 0 / 1 (bit 13); droop 184 mV of a 285 mV dip (*) | code 10; 0 / 1 (bit 13); droop 110 of 252 mV | - | - | - | VAVE 9 mV, code 11; 4 (1, 4, 7, 12) / 3 (12, 14, 27) |
| 3a | MNBL through a switch MNBS gated by DATA; MNBK 12 nA always | code 10; 0 / 0; droop 37 of 276 mV (*) | latched: code 9, DATA low from 37.1 to 65.5 us; runs 3 (12, 14, 27) (*) | code 10; 1 (bit 6) / 0; droop 27 of 181 mV (*) | code 10; 0 / 0; droop 45 of 281 mV (*) | code 10; 0 / 0; droop 29 of 191 mV | VAVE 9 mV, code 12; 3 / 2 (*) |
| 3b | MNBS gated by NS: MPDS (a copy of MPD) against MNTH 25 nA; MNBK 12 nA | code 10; 0 / 0; droop 38 of 274 mV | code 9; 4 (1, 4, 7, 12) / 3 (12, 14, 27); droop 27 of 248 mV | code 10; 0 / 0; droop 28 of 179 mV | - | - | VAVE 35 mV, code 12; 4 (1, 4, 7, 12) / 1 (12) |
| 3c | 3b with 0.2 pF on NS | stopped | code 9; 1 (1) / 1 (27); droop 69 of 248 mV | code 10; 2 (6, 8) / 7; droop 155 of 195 mV | - | - | - |
| 3d | 3b with MNBL 58 nA (W 2.32 nf 2): MNBL + MNBK = 70 nA in a 1 bit, as drawn | code 10; 0 / 0; droop 37 of 276 mV | code 10; 1 (bit 4) / 0; droop 26 of 249 mV | code 10; 0 / 0; droop 28 of 180 mV | code 10; 0 / 0; droop 47 of 280 mV | - | VAVE 35 mV, code 12; 4 (1, 4, 7, 12) / 1 (12) |

Errors are "16-bit pattern / runs pattern" (bit numbers from 0). (*) decks that loaded VRECT with 40 uA
beside iload, before the load was set to the chain's figures: VRECT 3.99 / 2.97 / 4.55 V at tt / ss_cold /
ff_hot, 1 mA, and 3.94 / 2.91 V at tt / ss_cold, 0 mA (the others 3.96-4.00, 2.98-3.00 and 4.50 V).

- **3a latched (the trap named above).** With DATA 0 and no dip the diode conducts while only MNBK bleeds,
  so VAVE rises toward M - Vsg(12 nA), nVt ln(82/12) or about 70 mV at tt above its 1-bit level, at
  I/CF = 20 mV/us at first (63 mV in 13 us at ss_cold, 1 mA, below). The search leaves 1 to 2
  steps (35-41 mV) between idle and the trip, less than that rise, so a 0 read with no dip holds itself:
  at ss_cold, 1 mA the trial at code 4 read 0 at 37.1 us, VAVE rose from 128 to 191 mV by 50 us, trials 6
  and 7 read 0, the search ended at code 9, and DATA stayed 0 with no dip until the pattern's last 1111
  (65.5 us). A switched bleed keeps clear of this only if nVt ln((I0 + I1)/I0) stays under a step, that is
  I0 > 1.4 I1: a constant bleed again. Not kept.
- **3b: the bleed follows the diode, not DATA.** MPDS, a PMOS equal to MPD (gate VAVE, source and well on
  N8), copies the diode's current into NS against MNTH's 25 nA (W 1, L 4 from IB); NS gates the switch
  MNBS (W 2, L 0.5). While the envelope is within nVt ln(82/25), about 43 mV, of the level VAVE holds, the
  copy exceeds 25 nA, NS sits near N8 and MNBL bleeds; in a dip the copy falls, NS falls to ground (at tt,
  0 mA, 0.4-1.0 us into the dip, after 7 mV of droop) and VAVE holds on MNBK's 12 nA (W 1, L 8). DATA is not in the loop, so the search reads with the
  same bleed as before, and a lasting fall is followed at 12 nA / 3.5 pF = 3.6 mV/us (the drawn bleed:
  20 mV/us). It held through the runs (droop 27-38 mV, was 110-184 mV) and decoded both patterns at tt,
  1 mA and tt, 0 mA, where bit 6 of the 16-bit pattern (the single 0 after 11, lost in CI at 0 mA and in
  3a) read right: VAVE no longer droops in the 1 bits after a dip, where at 0 mA M has not come back to
  its peak. At ss_cold, 1 mA it lost the single 1s after 0s: the search ended at code 9 (code 10 with the
  drawn bleed in the same deck): MNBK's 12 nA on top of 70 nA lowers VAVE's 1-bit level by nVt ln(82/70),
  about 5 mV (139 against 146 mV at READY), enough to move the boundary one code there, and idle L - VAVE
  then sat one step (35 mV, 0.14 of the dip) over the trip.
- **3c: a droop of one bit in each dip, then hold** (0.2 pF on NS, for about 1 us before MNBS turns off).
  At 0 mA, where a dip falls slowly, MNBS never turned off: its source is VAVE, which falls with NS, and a
  drooping VAVE brings MPDS back into conduction, so VAVE tracked the dip (droop 155 mV over 12 bits at tt,
  0 mA; 7 errors in the runs). Not kept.
- **3d: 3b with the drawn 1-bit bleed.** The search found the drawn bleed's codes (10 at tt and ss_cold,
  VAVE at READY 660 and 146 mV); both patterns decoded at tt, 1 mA, tt, 0 mA and ff_hot, 1 mA. At ss_cold, 1 mA the runs pattern decoded (the drawn bleed lost bit 13
  there) but bit 4 of the 16-bit pattern (the 1 after 00, the row bit_errors) was lost by 11 ns: DATA
  rose at 54.992 us against the bit's sampling instant 54.981 us. With the drawn bleed VAVE fell from 124
  to 96 mV over the two low bits before it and DATA rose at 54.735 us; held (142 to 137 mV), L - VAVE
  reaches the trip 0.26 us later, because at 1 mA L comes back to within a step of idle only about 1 us after a dip
  ends. The single 1 after 0s at 1 mA leans on the droop in the dips before it; the runs lean on its
  absence. A held VAVE needs the trip nearer the middle of a single bit's dip at ss_cold, 1 mA (the
  search's final code, or a smaller step), which is the search's and the ladder's, not the peak
  detector's; together with 3b's 0 mA result it is the next attempt.
- **ss_cold, 0 mA in these decks.** VAVE acquired to only 9-35 mV whatever the bleed: the drawn bleed too
  (9 mV, code 11, 4 / 3 errors; 10:11-10:18), 3b and 3d 35 mV (code 12, 4 / 1). So the deck's drive
  (VRECT 2.98 V; the chain's EMF of 0.248 V found with the whole core) leaves the peak diode without the
  headroom it needs there, as the layout note above found with N8 near 0.97 V; these figures say nothing
  for or against the bleeds, and decode_0ma at ss_cold was not judged by these decks.
- Not run: ff_hot, 0 mA for 3b-3d, ff_hot, 1 mA for 3b and 3c, the trim, demod and chain benches, mismatch, the
  crossings, the strongest field and the load step; the schematic and the layout are unchanged. Device
  count of 3b/3d: four (MPDS, MNTH, MNBS, MNBK).

## Bench times after the drawn core and the new patterns (2026-12-23)
- **The CI run timed out on a shared machine.** `bash .ci/run` on a clean clone of 34a0060 (03:57-05:34)
  ran beside the crossings and three helpers' runs (a load of 10-13 on 8 cores): make test took 5,810 s of
  wall time and 22,685 s of CPU (user); the chain at 1 mA (137 us of carrier, the extracted demod_core's
  414 capacitors) passed its 45 minutes, limit its 20 and trim its 8, so those rows had no figure. On its
  own a chain run at 1 mA took about 40 minutes of wall time with six runs sharing the machine (signoff
  sim 04:51-05:32). Fix for now: time-outs of 90 (chain, chain_strong), 40 (limit), 15 (trim) and 12
  (demod) minutes. Open: the CPU time is over the 180 minutes that a two-core machine needs; the
  chain-type decks' 2 ns step (a 4 ns step was started at 03:43 and not compared: its run was stopped)
  and the extracted core's coupling capacitors are where to look.

## CI time, and two bench faults found while cutting it (2026-12-23, second session)
- **The landing CI of 79ba706 failed after 6,645 s** (what `issues ci` prints of it: make test 6,640 s of
  wall time, 33,926 s of CPU (user), exit 2; only the tail of its output is on record, so which rows failed
  is not known). The chain-type decks were most of it.
- **Cause: ngspice drops the truncation tolerance beside XSPICE devices.** With the search's event-driven
  gates in the deck, ngspice sets trtol from 7 to 1 ("Reducing trtol to 1 for xspice 'A' devices"), so the
  analog circuit takes two to three times the time points. By-hand runs (the chain deck's whole circuit at
  tt, fixed EMF 0.44 V, 20 us from field-on; ngspice's own counts; 2026-12-23 08:00-08:12):
  | step, trtol | time points (rejected) | VRECT, mean 18-20 us |
  |---|---|---|
  | 1 ns, 1 | 27,434 (4,263) | 4.072 V |
  | 1 ns, 7 | 20,262 (13) | 4.072 V |
  | 2 ns, 1 | 26,302 (7,695) | 4.061 V |
  | 2 ns, 7 | 11,987 (1,100) | 4.055 V |
  | 3 ns, 7 | 9,799 (1,655) | 4.026 V |
  | 4 ns, 7 | 9,226 (2,144) | 3.986 V |
  | 4 ns, 1 | 27,729 (9,171) | 4.059 V |
  The doubler's VRECT depends on the step: at 2 ns and trtol 7 it is 0.4% under the 1 ns figure, at 4 ns
  2%. Fix: `.option xtrtol=7` in chain, chain_strong and limit, and every drive search at its runs' 2 ns
  step (it was 4 ns): a first chain run with the search left at 4 ns found a drive 2% high (drive_vrect
  2.66%, missed; signoff sim chain tt 1 mA, 08:13-08:30). After the fix (signoff sim, tt, 1 mA, 08:31-08:46,
  14.8 minutes of wall time beside four other runs): drive_vrect 0.88%, bit_errors 0, search 35.5 us,
  ripple 11.55 mV, code 10, bit_errors_runs 1, as with trtol 1. limit at tt: 1,063 s of CPU with trtol 1
  and a 4 ns step (signoff sim 08:14-08:32), 360 s with trtol 7 and a 2 ns step (signoff sim 09:08-09:14,
  extraction included): stress 6.4268 and 6.4166 V, stress_step 6.9033 and 6.8887 V, vrect 4.7228 and
  4.7228 V, vrect_peak 5.3651 and 5.3626 V. trim takes KLU, ngspice's other sparse solver: 323 s against
  349 s at tt with equal step_of_dip (0.266), found code (10) and untrimmed index (by hand, 08:45); the chain's
  20 us deck above took 140 s with KLU against 191 s beside it without, VRECT equal to 5 digits (09:30),
  so chain, chain_strong and limit take it too. The same deck without KLU took 84 s at 08:10 and 191 s at
  09:30 at a load of 3 on 8 cores: CPU seconds on this machine vary by 2x from hour to hour, so times
  are compared only between runs made side by side. Not taken: trim at a 3 or 4 ns step (302 and 285 s
  against 323 s, by hand 09:20-09:27; at 4 ns two codes' thresholds moved by one bisection step): the
  trim deck's steps are set by its truncation error, not by its largest step.
- **chain_strong's search never left reset.** Its first finished run (signoff sim, tt, 08:13-08:48) had
  TRIM at 0000 and READY low to the end (measure/chain.py: "READY never rises"). Cause: the search set's
  transients ran before the whole set's without a `reset`, and the XSPICE gates' event state does not start
  again from time 0. Three 40 us decks showed it (08:52-09:00): the whole set alone, and after a search
  transient with a reset, set TRIM3 at 35 us; after a search transient without one, nothing moved. Fix: a
  `reset` before the whole set's run, the amplitudes and the saves set after it (chain_strong, and limit,
  whose search logic is held but whose gates had the same stale state; limit's figures did not move).
- **chain_strong's first figures** (signoff sim, tt, 08:56-09:20, 1,187 s of CPU with extraction): search
  36.3 us, code 10; decode_load_step 0 bits, 2 us from the step to the first good bit (VRECT's lowest
  3.59 V after the step, VREG's 1.670 V); decode_strong 3 bits (missed): bits 6, 10 and 11. DATA falls
  0.2-0.44 us late on each zero and rises 1.8 us early in the run of four zeros (latency 615 ns against
  504 ns at 1 mA). At the clamp the envelope falls slowly through a dip (the limiter gives way over
  microseconds), and VAVE's 70 nA bleed follows that slow fall, so the trip's margin is gone within two
  bits: the peak detector's droop of R3-3 and R3-7 again, here at no load and the strongest field.
- **The 5% pattern read as not measured when DATA ignored it** (chain tt, 1 mA, 08:31-08:46: DATA did not
  fall in the m = 5% pattern at all). Fix: measure/chain.py reads it as the runs pattern is read, with the
  16-bit pattern's latency, so such a DATA counts its eight zeros as errors
  (test_5pct_pattern_data_ignores_counts_its_zeros).

## CI time, attempt 4: one circuit per ngspice run (2026-12-23, third session)
What was timed: by-hand runs of the CI run of e001a7b's own run.sp files (signoff's start-up file, one
thread), two to four side by side on an otherwise idle machine, 13:33-15:36; CPU seconds (user).
- **An idle circuit costs nearly what a busy one does.** ngspice evaluates every instance at every
  Newton iteration of every time step, whatever its state. The chain deck carried its drive-search set
  (coil, rect and a second limiter, whose divider is 145 res_high_po segments) through the 137 us of the
  whole circuit, and chain_strong carried a second suwave_core through its 146 us. The chain's tt run at
  1 mA: 880 s as in CI, 786 s with the patterns from 60 us and only the read nodes saved, and 454 s for the
  same step 3 with the search set taken out of the deck (side by side, 15:20-15:36). Fix: the chain
  bench is three ngspice runs (benches/chain_icore.sp, chain_drive.sp, chain_main.sp) and chain_strong two
  (chain_strong_search.sp, chain_strong_main.sp), each with its own circuit, run in order by
  benches/steps.sh, which passes the IP's current and the drive on in small .param files and then runs
  measure/chain.py. Both are now command benches that read signoff's header.spice and cells.spice.
  Figures of `signoff sim` at tt (15:41-15:49; 463 s of wall time for the chain at 1 mA, 268 s at 0 mA,
  two runs side by side): bit_errors 0, ripple 11.55 mV, search 35.48 us, drive_vrect 0.85%, code 10,
  decode_runs 1 bit, decode_0ma 1 bit, as in the CI run of e001a7b; the drive found 0.43738 V against
  0.43743 V. chain_strong at tt (15:03-15:14, 651 s of wall time beside the chain, against 1,073 s for
  the one deck): decode_strong 3 bits, decode_load_step 0, 2 us from the step to the first good bit, as
  before.
- **The chain's patterns start at 60 us** (70 us before): READY rose by 54 us in every corner and
  crossing run so far, and measure/chain.py fails a run whose READY rises after the pattern's start.
- **Only the read nodes are saved** in the chain's and chain_strong's whole-circuit runs: 84 s against
  93 s for 20 us of the chain's step 3 (14:36).
- **bypass** (SPICE3's default, off in ngspice: a device whose terminal voltages moved less than its
  tolerances is not evaluated again) in trim and limit. trim at tt: every bracket of every code equal,
  231 s against 302 s. limit at tt: stress 6.416 against 6.422 V, vrect_peak 5.364 against 5.360 V,
  219 s against 297 s. Not taken where it moved a figure: in the chain it moved the VREG ripple from
  11.55 to 13.80 mV (a few mV is under its tolerance at 1.8 V), and in chain_strong decode_strong from 3
  to 2 bits; in startup it saved 5%.
- Not taken: a trim search that keeps one transient going between bisection steps (ngspice's `stop when
  time > T` fired at every later step, so `resume` could not carry the search on).
- **The CI run of 0638e6b** (bash .ci/run on a clean clone with an empty HOME, 15:51-16:21, nothing else
  running): exit 0; make test 1,773 s of wall time and 10,447 s of CPU (user), under the 10,800 s that a
  two-core machine needs, by 3% (it was 18,242 s in the CI run of e001a7b, beside a helper's two runs).
  Run-folder times: chain 2,560 s for 6 runs (7,741 s before), chain_strong 1,790 s (3,425 s), trim
  3,668 s (6,763 s), limit 793 s (1,657 s). Every row has the figures of the CI run of e001a7b within a
  few mV or 1%, except two that moved by one bisection step of the trim bench's search (1/64 of its
  bracket, 0.016 of the dip): trim_step 0.250 at ss_cold (0.266 before) and 0.250 at ff_hot (0.234 before),
  beside bypass and equal at tt; the limit is 0.333. tools/bench_times.py now counts the command benches'
  run folders (cells.spice to command.log). The margin is thin: another bench of the size of limit would
  take it over, so issue 7's model bench must fit in what the chain and trim leave.
- **The CI run of 42a55f5** (the same benches with their transient options in one include and
  chain_params.txt written from the decks' own pattern parameters; clean clone, empty HOME, 16:38-17:06,
  nothing else running): exit 0, make test 1,647 s of wall time and 9,978 s of CPU (user); every figure
  in both configurations' spec/values.csv equal to the CI run of 0638e6b. Not done yet: limit.sp's drive
  search is the same secant as benches/chain_strong_search.sp; limit stays one deck because
  measure/stress.py reads its run.sp to flatten the circuit it judges.

## The search logic through the stock flow (flow/, 2026-12-23)

- **The tie cell's padding stopped detailed placement.** flow/pad_conb.tcl first gave
  `set_placement_padding -masters` the Liberty cell of conb_1 (`get_lib_cells`): the placer wants master
  names and stopped with DPL-0039 at 3_5_place_dp, and flow/run.sh exited 1 with the flow's error (`make
  flow`). Fix: `-masters sky130_fd_sc_hd__conb_1`. The routed block then has one free site on the
  right of the only conb_1 (rsync[0]'s constant) and no cell within 1 um on its left (read in
  5_2_route.odb by hand).
- Kept for what it tells: the post-CTS repair (HOLD_SLACK_MARGIN 0.1 ns at both corners) found no hold
  miss, and the routed worst hold at ff_n40C_1v95 is 0.086 ns, the removal check of rsync[1] into
  seen_data's reset: routing took 14 ps of the margin. `signoff sim signoff/suwave.toml flow --corner tt`
  (18:42-18:43, commit 8b1af1f): slack_slow_ns 0.2318, slack_fast_ns 0.0858, violations 0; the flow 86 s
  of wall time and 107 s of CPU on two threads.

## Logic bench and reset test in Icarus (issue 7, 2026-12-23)

Runs: `bash benches/logic.sh` and `signoff sim signoff/suwave.toml logic --corner tt` (18:39, failures 0,
unknown_outputs 0). No fault was found in rtl/sar.sv; these were the bench's own, with Icarus 13:
- **A case began with DATA left by the last one.** b08_typ ended at code 10 (expected 9): b07 ended at
  code 8, the reset code, so the reset did not change the code, the trip model (driven by code changes)
  did not run, and DATA kept the level that the data after READY left. Fix: each case sets DATA for the
  present code at its start (`trip_update`).
- **`$isunknown` of a concatenation is 1 for known bits** (`$isunknown({trim, tap, ready})` with all
  21 bits known): every case reported an unknown output. Fix: unknowns are tested as `(^v) === 1'bx` in
  sar_tb and bit by bit in sar_reset_tb.
- **`c ? $sformatf(..) : $sformatf(..)` gives an empty string**, and two string literals of unequal
  length under `?:` come out padded: failure lines were blank. Fix: messages chosen by `if`.
- The reset test's power-up-in-reset instance takes rst_n low at 1 ns, not 0: at time 0 whether the flops
  already wait on `negedge rst_n` rests on the order in which processes start (in Icarus 13 they did: 0
  unknown bits counted from t = 0, in a by-hand run of a copy of the bench).
- The DR4 words: "CMP stuck at 1 and at 0 end at 15 and 0". With cmp = 1 idle, stuck at 1 (no data) ends at
  2 by the RTL's rule (code 0 is never tried) and stuck at 0 ends at 15, saturated; neither wraps
  (tests/cases/sar_cases.txt, header). architecture.md's "saturating at 0 and 15" is the same difference.
- **sar_gates (pending): the gate netlist miscounts on the bench clock's slow edge, not only at 2 ns
  steps.** benches/sar_gates.sp (the gate netlist alone, build/sar/sar.spice, signoff's start-up lines
  with ngbehavior=hsa; 46 us) against tb/sar_gates_tb.sv (the RTL on the same stimulus: READY at
  40.005 us, codes 8, 4, 6, 5, 7), by hand 18:46-20:00. With the clock of iq and suwave_core (10 ns edges
  through 1 kohm into the kit inv_1; CLKI rises in 1.68 ns, 10-90%, at a 0.05 ns step) it miscounts at
  largest steps of 2 ns (the WAIT counter 0, 1, 0, 1: count[1] missed), 1 ns and 0.5 ns (a trial took six
  clocks; READY at 42.0 us, code 5); trtol=1, chgtol=1e-16, reltol=1e-4 at 2 ns and a buf_1 after the
  inverter did not mend it; at 0.2 ns it equals the RTL (READY 40.007 us, 1,910 s for 46 us). count[0]'s
  Q crosses mid-rail at 5.00719 us, before CLKI reaches 90% (5.00750 us), so the next flops' capture
  rests on how finely the step resolves the slow edge (that the silicon would race was not shown). With
  1 ns edges into the same inverter (CLKI 0.50 ns) or a 100 ps ideal CLKI it equals the RTL at 2 ns (277 s
  and 289 s) and, ideal clock, at 5 ns (148 s). Fix proposed, not made: sharp clock edges (1 ns) in the
  benches that run the transistor gates, or a stronger clock buffer in suwave_core.
- **sar_gates: the miscount came from the time step at a clock edge that falls between breakpoints, not
  from CLKI's slew.** Runs by hand of benches/sar_gates.sp at tt (signoff's start-up lines, one thread,
  2026-12-24; build/work of the dr3 worktree), each diffed with tb/sar_gates_tb.sv:
  10 ns edges into the kit inv_1 followed by a kit clkbuf_4, which makes CLKI sharp, still miscounted:
  READY at 42.006 us with final code 9 (the RTL: 40.0 us, code 7) at a 2 ns largest step (05:31-05:36,
  329 s), and at 5 ns the wait never ended (code 8 to the end; 05:31-05:35, 249 s). 1 ns edges into
  inv_1 alone (CLKI 0.5 ns) equal the RTL at a 5 ns step (READY 39.992 us, 13 ns earlier with the
  earlier edge; 05:37-05:40, 214 s), as they did at 2 ns. Cause: on a 10 ns ramp the inverter switches
  mid-ramp, about 5 ns from the source's breakpoints, and the step control lets the flip-flops' clock
  transitions and the first flops' new outputs fall into one coarse step; at 0.2 ns it counted right, so
  no race in the netlist itself was shown. A 1 ns edge puts breakpoints on each clock edge. The 10 ns edge
  is also outside what the kit characterises (the Liberty's max_transition is 1.5 ns: the inverter's
  input had 10 ns and its output 1.68 ns). Fix: 1 ns edges in a bench that runs the transistor gates on a
  running clock (sar_gates.sp takes the edge as EDGE; its header has the commands). The same at ss, -40 C
  and ff, 85 C (the deck's .lib and .temp changed, VREG 1.8 V; 06:51-06:54, 159 s and 139 s): equal to the
  RTL, READY 39.992 us. Not changed: the chain decks' own clocks, which keep 10 ns edges into the
  event-driven logic, where XSPICE's bridges read CLKI.
- **The transistor gates cost more than CI has, in iq and ldo_dc.** `signoff sim signoff/suwave.toml iq
  --corner tt` with suwave_core (gates) and 1 ns clock edges (05:42-05:50): 446 s of wall time (426 s of
  CPU) against 31 s with sar_evt (05:30); iq_ua 33.28 against 33.07 uA, READY 47.99 against 48.01 us, so
  the gates counted there. About 1,200 s more for the three corners at this hour's pace, 2,200 s at the
  slowest, against about 600 s that CI has left. ldo_dc with the gates (CLK held): one mismatch sample took
  315 s (dynamic gmin stepping at each of its 32 points; 05:48-05:54, stopped there) against 4.4 s with
  sar_evt (`--samples 0`, 05:54); ldo_dc runs 30 samples and the three corners. Both benches keep sar_evt
  behind its transistor port cells; startup keeps the gates (its clock is held); the gates' count at the
  benches' step is shown by sar_gates.sp.

## The envelope model and its fits (issue 7, 2026-12-23)

Runs: `signoff sim signoff/suwave.toml model --corner tt` and `model_records` (18:45-20:49, several), and
the model's decks again by hand in those run folders after each change. The transistor half of row
model_index (benches/stair_main.sp) read index_min_pct 9.5 at tt (10 / 9.5 / 9 / 8%: 0 / 0 / 1 / 1 bits);
the model's figure moved as below. Each failure and its fix:
- **A tap and a trim bit shared a node name.** The first d_cosim deck named the trim bits t0..t3 and the
  model's taps T0..T15; ngspice's names are case-blind, so the bridges drove one node twice (singular
  matrix). Fix: TRIM3..TRIM0.
- **The limiter is a knee and a conductance, not an exponential.** Its DC current goes from 9 nA at 4.7 V
  to 1.2 mA at 4.8 V and then 25 mA/V: an exponential law with a cap could not fit (v_sl 4.9 mV, outside
  its range). Fix: g_lim x softplus(VRECT - v_k, v_sl), fitted from the straight part and the 10 uA point.
- **The rect fit started the tank from the wrong state** (AOC at its loaded value, not k_a x EMF): the fit
  drove the tank's time constant to its 1 ns bound (VRECT 69 mV RMS off). Fix: AOC starts at k_a x EMF;
  the time constant is fitted on VRECT and RF1's peak together (43 mV RMS).
- **The doubler's drop grows with its current**, 1.454 V at 0.5 mA and 1.625 V at 1 mA; with one drop the
  model's VRECT fell 0.84 V in a 1 us zero bit at tt, the chain's 0.59 V. Fix: v_d0 + r_d x irect.
- **ENV sat 0.21 V low**: a linear diode needs ENV x tau_env_up / tau_env of overdrive to hold ENV against
  the string. Fix: that much is taken off the drop, so ENV settles at the fitted drop.
- **The detector's drop falls with ENV** (the body effect of MDENV, an NMOS on RF1): in the chain ENV fell
  by 0.60 V in a 10% zero bit, in the model by 0.67 V (RF1's peak equal within 15 mV). Fix: v_env + k_env
  x ENV, fitted at A0 and 0.8 A0. The model's minimum index then moved from 7.5 to 9.0% (gap 0.5 pp; the same in the CI run of 322ab91:
  model 9.0%, transistors 9.5%).
- **The trip read on slow ramps moved the search's code.** A trip read where DATA fell on 4-5 us ramps,
  less the ramp's move through a fixed delay, put the model's search one code high or low depending on the
  ramp. Fix: the inverter's trip, slew and slope are fitted by its own equation, driven by the deck's L and
  VAVE, to DATA's fall at four events (two 1.5 us ramps, a 15% and an 8% dip); the search then lands on
  code 10 as the transistors do.
- **Under fault_circuit_model the fit could not run**: with an eight times stronger bleed VAVE follows any
  ramp and DATA never falls in the deck, so the fit stopped (a crash is no catch). Fix: an event where the
  deck's DATA stays idle requires the model's to stay idle too (inv_events_falling says how many fell);
  the fitted model then misses the 16-bit pattern at 10% (4 bits), row model_decode, by hand in a patched
  copy (signoff sim model_records, 20:44-20:45).
- **ngspice lower-cases d_cosim's sim_args.** In the CI run of a847813 (clone in /tmp/ciF, 21:04-21:34)
  Icarus could not open /tmp/cif/build/model/sar.vvp ("Unable to open input file"; "mismatched
  XSPICE/co-simulator input counts: 3/0"): the logic was dead, READY never rose (bench model failed) and
  bench model_records ran past its 20 minutes. By-hand runs in /work/main had no capital letter in the
  path. Fix: benches/model.sh copies the .osdi and the .vvp into the run folder and the decks name them
  there; a log with either message fails the run. Checked in a clone at /tmp/CaseT (signoff sim
  model_records, 21:41-21:43) and in the CI run of 322ab91.
- **The follower's rise was the limiter's attack**: the model had no tau_fup and ngspice ignored the fitted
  one ("unrecognized parameter - ignored"). Fix: its own parameter; the model's search then took 35.42 us
  (the transistors' 35.48 us) and its minimum index stayed at 9.0%.
- Kept for what it tells: in the CI run of 322ab91 the model reads 4 bit errors at 10% at tt on its 207-bit
  frames (the runs of 12 zeros) and 1 at 12%, as the transistors miss a bit of the runs pattern at tt
  (row decode_runs, pending).

## Envelope diode rated (R4-1)

demod_core took its envelope through MDENV, a diode-connected nfet_g5v0d10v5 on RF1, whose gate oxide
blocks ENV - RF1: 5.5-7.8 V against the kit's 5.5 V (row stress), and more once rect's branches became
two-NMOS stacks (3add110: RF1 from about -2.3 V to VRECT + 2.3 V at tt). Now DENV, the kit's p+/n-well
diode sky130_fd_pr__diode_pd2nw_11v0 (5 x 5 um, anode RF1, n-well ENV, rated 11 V reverse), and the top
of the string longer (RT1..RT7, 52.0k each, for RT1..RT5, 55.8k) so that M and the taps keep their levels.

What was run (2026-12-24, UTC; all on the extracted netlist unless said):
- Block decks by hand in build/work (not committed; headers of main's rect run folders), 00:32-01:03: the
  idle levels of the schematic with RF1 driven as the demod bench drives it, at three corners, for MDENV
  with the old bench replicas, DENV with nine and with seven top segments, and DENV at 9, 25 and 100 um2;
  the replica stacks' drop against current (dc sweep).
- `signoff sim signoff/demod_core.toml demod --corner C` (tt, ss_cold, ff_hot): 00:36-00:44 with nine top
  segments, 01:03-01:11 with seven (kept).
- `signoff sim signoff/suwave.toml trim --corner C --samples 0`: nine segments 00:36-00:49, seven
  01:03-01:11; main at 3add110 (MDENV on the new rect, a `git archive` copy in build/work) 00:49-00:55.
- `signoff sim signoff/suwave.toml limit --corner C`: nine segments 00:55-01:03, seven 01:11-01:30.
- `signoff run signoff/demod_core.toml -j 2`, 01:32-01:37, at a1027aa with this note's changes uncommitted
  (docs and the fault patch's line number only): SIGNOFF PASS (lock, drc, lvs, pex, spec and faults pass;
  lef, rebuilt and goals not applicable). DRC clean in KLayout and Magic; LVS match; row core_step 0.297 /
  0.297 / 0.281 at tt / ss_cold / ff_hot (limit 0.333; the CI run of 322ab91 read 0.266 / 0.297 / 0.266
  with MDENV and the old rect's replicas); demod_core.area_um2 16,050, wiring_fF 765; fault_layout caught
  by LVS ("nets wired differently ... n8, n7"), its patch then applying at an offset of -2 lines, since
  refreshed. The spec runs' cells.spice is the project's netlist (rs_int=600 on DENV).

Figures of the kept design (seven top segments):

| corner | trim step_of_dip | found code | inverter delay | M (N8) | VAVE | core_step (demod) | DENV reverse, field-on / with the 1.5x step |
|---|---|---|---|---|---|---|---|
| tt | 0.266 (main 0.281) | 10 (10) | 253 ns (262) | 1.79 V (1.84) | 0.855 V (0.903) | 0.297 | 8.09 / 9.08 V |
| ss_cold | 0.250 (0.266) | 9 (9) | 350 ns (340) | 1.51 V (1.52) | 0.407 V (0.417) | 0.297 | 8.58 / 9.52 V |
| ff_hot | 0.250 (0.266) | 10 (10) | 216 ns (213) | 1.93 V (1.96) | 1.149 V (1.175) | 0.281 | 7.70 / 8.71 V |

Trim figures from the trim runs of 01:03-01:11 (main's, in brackets, 00:49-00:55); M and VAVE are the
idle means over 13.5-14 us of trim_run_1 (code 8, VAVE acquired, before the first window). core_step from
the demod runs of 01:03-01:11. DENV's reverse voltage is the largest ENV - RF1 in limit_waves.raw of the
limit runs (01:11-01:30), from field-on to the step at 20 us and over the whole 32 us, read by a few lines
of Python on measure/stress.py's rawfile reader (build/work, not committed); the deck's own h_peak_v /
rf1_min_v were 6.72 / -2.97, 6.94 / -3.11 and 6.52 / -2.80 V, whose difference (at most 10.05 V) bounds
it. So DENV keeps 1.5 V (ss_cold, over the step) to 2.9 V (ff_hot, field-on) inside its 11 V. The same
runs read row stress met at every corner, 4.93 / 5.05 / 4.77 V at tt / ss_cold / ff_hot (stress_step
equal), the worst device the limiter's shunt MSH (VGD); the core's (xcore, demod_core with it) at most
3.65 V (stress_core_step_v). The trim bench's ENV is 5.26 / 4.43 / 5.68 V
against MDENV's 4.68 / 3.86 / 4.99 V: DENV drops 0.6-0.7 V less.

Failures met, with cause and fix:
- **The simulator trap: the kit's diode stalls ngspice.** The kit's pd2nw_11v0 (libs.tech/combined) sets rs
  = rs_int = 600e-12, an ohm m2 figure, but the instance's area comes in um2 from xschem and Magic (Magic's
  netlist: area=25 perim=20), and ngspice divides rs by it: 2.4e-11 ohm. By hand (build/work, 01:14-01:30):
  the kept schematic in the idle deck at tt, 0.4 us of carrier, ran in 0.06 s (111 time points) with
  rs_int=600 on the instance; without it ngspice had reached 0.17 us after 15 minutes, its steps a
  picosecond or less once DENV conducted (from 0.16 us), and was stopped (by its pid). rs_int = 600 (ohm
  um2) over 25 um2 is 24 ohm, the model's evident intent (its cj and js are per um2 too). The way through:
  the schematic's DENV carries rs_int=600 (xschem's diode symbol takes an instance `format` that adds it),
  and sign-off simulates the project's own extracted netlist, Magic's with rs_int=600 added to each
  pd2nw_11v0 (tools/extracted_rsint.py, run by `make layout` and `make extracted`;
  tests/test_extracted_rsint.py), through the `extracted` key of demod_core's [[cell]] in
  signoff/demod_core.toml and signoff/suwave.toml. The script runs `signoff extract -D rsint_copy=
  signoff/demod_core.toml demod_core`: with the key set, `signoff extract` looks for the copy itself ("there
  is no file build/extracted_rsint/demod_core.spice", a first failure of the Makefile rule), so the key
  names the copy through a [vars] entry that the script empties. The kept runs' cells.spice start
  "demod_core, extracted by the project" and holds `X56 RF1 env sky130_fd_pr__diode_pd2nw_11v0 perim=20
  area=25 rs_int=600`.
- **The layout fault would have stopped the build.** `signoff extract` refuses a layout that does not
  match (tried on a copy with tests/faults/fault_layout.patch applied, /tmp, 00:55: "nets wired
  differently ... n8, n7", exit 1, nothing written), so `make layout`, which now goes on to the copy, fails
  on that fault, and a build that fails catches nothing. Fix: fault_layout's build is `make
  build/layout/demod_core.mag` (the .mag alone); signoff's own LVS then judges it. The copy is part of
  `make layout` so that fault_circuit_model's build (`make netlists layout`, suwave.toml) remakes what the
  model benches simulate; tests/faults/fault_circuit_model.patch still applies (patch --dry-run, offsets
  3 and 19 lines), so it is left as it was.
- **Nine top segments put M at the old rect's levels, not today's.** The first cut aimed M at the levels
  that the design notes' string was set for with the old rect (1.56 / 1.22 / 1.72 V): RT1..RT9, 49.7k each
  (M at 0.305 ENV); the trim bench read M 1.59 / 1.34 / 1.72 V and VAVE 0.66 / 0.24 / 0.93 V, where main
  (MDENV on the new rect) reads 1.84 / 1.52 / 1.96 V and 0.90 / 0.42 / 1.18 V: VAVE's headroom at ss_cold
  (R4-4) would have fallen by 0.18 V. Main's trim run at ff_hot (N16 at 0.495 x 4.99 = 2.47 V) shows the
  switches still turning off there (monotonic, step 0.266). Fix: seven segments (M at 0.344 ENV), within 50
  mV of main's M at every corner. The nine-segment figures: trim 0.266 / 0.250 / 0.250, codes 10 / 9 / 10,
  delays 241 / 352 / 218 ns; core_step 0.313 / 0.313 / 0.313 (00:36-00:46).
- **The demod bench's swing came from the old diodes.** Its replicas (MTOP, a PMOS, and MBOT, an NMOS,
  at 8 mA) gave RF1 from -0.79 to 5.56 V at tt. Fix: replicas of the new stacks, two 500/0.5 nf 50 NMOS
  in series, each body on its own source, at 10 mA, where a stack drops 2.28 / 2.44 / 2.14 V (dc sweep,
  00:32) against the rect bench's drop_v 2.30 / 2.46 / 2.14 V (main's rect runs of 3add110). The bench
  reads rf1_top 2.28 / 2.43 / 2.13 V.
- **DENV's size.** ENV in the idle deck (nine segments, 00:33): 9 um2 5.205 / 4.306 V, 25 um2 5.196 /
  4.320 V, 100 um2 5.116 / 4.255 V at tt / ss_cold; the 100 um2 diode's reverse capacitance between RF1
  and ENV loses 65-80 mV and widens ENV's carrier ripple from 0.31 to 0.45 V at tt. Kept: 5 x 5 um.
- Layout: DENV from the kit's generator (sky130_fd_pr__diode_pd2nw_11v0_draw, w = l = 5, with metal 1 on
  the top and bottom sides of its n-tap ring and its substrate guard ring), right of RT's top; ENV by
  metal 2 from RT1's top to the ring's top side; RF1 a via at the anode; the guard ring to the metal 4
  ground line. RT7..RT1 as one generator (7 segments of L = 104), where RT5..RT1 were, 0.77 um short of
  MNIB's ring; a nine-segment cut overlapped the analog row's left end and had to be raised above it.
  Bounding box 136.0 x 118.1 um.

Not done here: the vertical PNP of a p+/n-well diode (p+ / n-well / substrate) takes part of DENV's
forward current to the substrate at each carrier peak; the kit's diode model leaves it out and no run
here includes it. The envelope model (model/, benches/model*.sp) was fitted for MDENV's body effect
("The detector's drop falls with ENV"); its benches were not run on DENV. The chain, chain_strong, the
crossings and the mismatch samples of the trim bench were not run. signoff/pending's row stress still
names MDENV (5.63 V); the limit runs above read the row met at every corner.

## Ratings with the stacked doubler (R4-1; 2026-12-24)

What was run: block decks by hand in build/work (not committed: coil + a SPICE copy of each candidate
doubler + a 1 mA sink, the EMF found by secant for VRECT = vdd, then a run from a field step at t = 0;
model headers copied from signoff run folders), 2026-12-23 23:55 to 2026-12-24 00:20; then `signoff sim`
runs named below. Block-deck figures are not sign-off figures.

- **Why two devices.** A diode-connected device blocks the other branch's swing across its gate oxide:
  VRECT + Vd of the other branch, 5.53 / 5.80 / 6.08 V at ff_hot / tt / ss_cold at the clamp with the core's
  current alone (design review R4-1), so one device per branch cannot meet 5.5 V whatever the knee. With
  two in series each blocks about (VRECT + 2 Vd)/2: 3.1-3.5 V at the 1 mA operating point (rect bench),
  3.9-4.3 V at the clamp and through the 1.5x step (limit bench), against 5.5 V.
- **Attempt 1: PMOS stack on top, NMOS stack below** (top: two pfet_g5v0d10v5 with wells switched to the
  higher terminal, as MTOP's was). The drop was 2.9 V per top branch at tt (600/0.5 devices), and the
  switched n-wells lagged RF1 through the switches' dead band (|VGS| < |Vt| of the switch: both off, the
  p+/n-well junction does the switching): 0.51-0.58 V forward at ss_cold at the first cycle after a field
  step (the row nwell_forward allows 0.4 V), for switch widths 10 / 40 / 100 / 300 / 1000 um: 0.58 / 0.55 /
  0.51 / 0.47 / 0.41 V. A switch gated from VRECT (as MTOP's was) would see VRECT + 2 Vd (7 V) across its
  oxide. Not kept.
- **Attempt 2: four NMOS in isolated p-wells**, each p-well switched to the lower of its device's terminals
  (its source while it conducts) by two small NMOS; the deep n-wells on RFT (MT1), VRECT (MT2, MB2) and GND
  (MB1), each at or above its p-well whatever the state. NMOS has the lower threshold and the stronger
  channel: p-well forward 0.22-0.34 V. But with the wells' junction capacitance in the model (0.48 pF
  p-well to deep n-well, 0.34 pF deep n-well to substrate, linear estimates: the kit's pw2dn and ps2dn
  diode models carry the same sub-ohm series resistance as pd2nw below and stalled ngspice), a well held by
  its deep n-well stays put through the dead band and its junction does the switching: 0.53 / 0.65 /
  0.77 V forward at ff_hot / tt / ss_cold.
- **Fix: well caps.** 3 pF (MIM) from each p-well to each terminal of its device: in the dead band the well
  then sits between the terminals. Forward bias 0.41 V with 1 pF, 0.15-0.19 V with 3 pF (block decks;
  rect bench below). One cap of each pair is shorted by a switch, so 3 pF sits across each device in both
  states: that is also the capacitive balance.
- **Balance, the arithmetic.** The split of the blocked voltage is capacitive at 13.56 MHz: the middle node
  moves by k = C1 / (C1 + C2 + Cp) of the swing, C1 across the device on the RF1 side, C2 across the other,
  Cp the middle node's capacitance to an AC ground. Each device carries about 3 pF (well caps) plus its
  own 0.1-0.2 pF; Cp is MT1's deep n-well on RFT (0.34 pF) and MB2's p-well on RFB (0.48 pF, to its deep
  n-well on VRECT). Without trims: k = 0.47 and 0.45, shares 3.32 / 2.97 V (top) and 2.83 / 3.50 V (bottom)
  at tt, 1 mA. Trims CBT1 = 0.4 pF across MT1 and CBB2 = 0.5 pF across MB2 bring them to 3.11 / 3.17 and
  3.12 / 3.21 V; rect bench stack_share 0.506-0.513 (the larger device's share; signoff sim rect,
  2026-12-24 00:43). A bleed was not used: each carrier cycle's conduction resets the middle node, and a
  bleed of tens of Mohm across 10 V would have cost more area than the caps.
- **The doubler's cost.** Drop per branch at 1 mA 2.30 / 2.46 / 2.14 V (was 1.29 / 1.37 / 1.21 V), the EMF
  for VRECT = vdd up 20-30 % (tt 0.538 against 0.432 V), the 7.0 V drive 0.573 / 0.595 / 0.549 V (was
  0.468 / 0.463 / 0.441 V), and a deeper data dip: m (VRECT + 4 Vd + 8QwL I), VRECT's trough in the 10 %
  pattern 2.91 V at tt, 1.99 V at ss_cold (the chain, runs named in README).
- **RF1's trough clamped by a junction.** The first chain run on the stacked doubler (signoff sim chain tt,
  2026-12-24 00:22-00:37) settled VRECT at 4.73 V against the drive deck's 4.00 V (drive_vrect 18.3 %):
  RF1 now swings 2.3 V below ground, and MDENV's drain n+ on RF1 (body on the substrate) forward-biased,
  a single junction across the bottom stack. The envelope diode DENV (p+ in an n-well on ENV) replaced it
  (section below); with it the same run gives drive_vrect 0.14 % (signoff sim chain --schematic tt,
  00:58-01:05, DENV in a copy of the netlist).
- **The limiter's part 2 had an n-well on RF1.** MCA0 (chain A's first PMOS) had its well and source on
  RF1: in silicon that n-well would forward-bias on the substrate at RF1's trough (-3.2 V at field-on,
  limit bench), clamp RF1 like MDENV and inject; the kit's MOS models have no well-to-substrate junction, so
  no run showed it. Fix: part 2 clamps the coil from the stacks' middle nodes: chain A from RFT (through
  MT1), chain B into RFB (through MB2). RFT - RF2 and RF2 - RFB swing as RF1 - RF2 did with one device per
  branch, so the chains' four-PMOS thresholds stand; RFT stays above 0.8 V. Chain B's last step into RFB
  (down to -1.2 V) sits in an isolated p-well: a p+/n-well or n+/p-well junction diode there (pd2nw or
  pw2nd_11v0) stalled ngspice at start-up (limit tt and ff_hot, 00:47-00:54: "timestep too small" at
  0.29 us, at the diode's internal node with rs_int = 981 ohm um2, at chain B's node with rs_int = 0);
  MCB4, a diode-connected NMOS with its body on its drain and gate, ran. Part 2's current at the clamp
  0.095 / 0.002 / 0.87 uA (limit, by hand with DENV, 01:02-01:06), in the chain 7.6 nA at tt and 0.43 uA
  at ff_hot, 1 mA (row limiter_part2 <= 1 uA; DR7).
- **The limiter on the stronger drive.** The shunt sinks 0.80-0.87 mA at the clamp (0.75-0.89 mA before):
  the stacks' larger drop at the shunt's current offsets the stronger field. Limiter 4.72 / 4.86 /
  4.61 V, peak 5.34 / 5.46 / 5.25 V, worst rated device MSH's gate-drain at field-on, 4.94 / 5.05 /
  4.82 V; no change to part 1 was needed. Its loop (rows limit_settle, limit_ring; measure/clamp.py, VRECT's
  carrier-period mean): overshoot 0.29-0.36 V after the 1.5x step, no crossing, settled within +-1 % in
  0.82-0.84 us (limit, by hand 00:31 and 01:06). limit_step: release 0.93 / 1.00 / 0.30 us, dip 11.8 /
  12.1 / 10.5 % of VRECT, field-on peak with no main reference (row ref_off_peak, DR7) 4.83-5.08 V
  (signoff sim limit_step, 00:37-00:44).
- **The drive search at ff_hot** stopped 46 mV off after its 8 steps on the flat clamp (drive_vrect
  1.91 %, chain ff_hot, 01:13-01:23); it now takes up to 12.
- **Bits lost at ss_cold, 1 mA, on the stacked doubler** (the locked row bit_errors, met since the first
  cut). The first chain runs with DENV (signoff sim chain, 2026-12-24 01:31-01:41) lost bits 1, 4 and 7
  of the 16-bit pattern at ss_cold: every single 1 after 0s. Cause: VRECT's trough in the 10 % pattern is
  1.99 V at ss_cold (2.21 V with one device per branch, the same run of 78870a7's tree, 01:49-01:59), and
  RF1's peak, so ENV, recovers with it: in a 1 us bit after a 0, L - VAVE came back to 1.06 V against a trip
  near 1.09 V (idle 1.14 V). The search ended at code 9 there, whose static flip (trim bench) is 3.1 % of
  index, 0.31 of the 10 % dip from idle; code 10 (5.3 %) decoded the pattern in a block deck (coil + rect +
  limiter + the extracted core, VREG and IB from bench sources, fixed code; build/work/pat, not committed,
  02:00-02:40). At tt and ff_hot code 9 lost the same bits and code 10 passed: the pattern needs the
  found code's trip at about 0.4 of the dip or deeper, and the search's rule (one code above the lowest
  reading idle, step about 0.25 of the dip) lands it between 0.25 and 0.5, wherever the corner falls in
  the step. What did not help, in that deck: wider doubler devices (1000/0.5: the same two bits), CL and CM
  removed, a smaller CENV, the inverter four and two times stronger (MPIN and MNIS together, or MPIN alone:
  the same or more bits lost). What helped: a faster droop of VAVE in the zeros, so that the trip walks
  down into the dip before a single 1: MNBL 70 -> 105 nA decoded the pattern at every corner in the deck,
  but in the chain (signoff sim chain, 02:42-02:52) still lost bit 1 at ss_cold (DATA up at 563 ns into
  the bit against its sample at 500 ns); 140 nA (02:57-03:06) decoded ss_cold (332 ns) but lost the fourth
  zero at ff_hot (bit 11) and moved trim_step to 0.297 at tt; 123 nA (kept; 03:06-03:16) decoded at every
  corner: DATA up at 462 ns in bit 1 at ss_cold, bit 6 at ff_hot down at 192 ns. The margins are thin, and
  the faster droop costs the long runs and the strongest field (decode_runs 1 / 1 / 8, decode_strong
  2-6 bits in the same runs, both open): the trip at half the dip (R4-3) and a bleed that follows the peak
  diode (R4-2) are the next issue's; this change only keeps the locked row.
- **VREG at ss_cold** in the same runs: the follower's drain falls with VRECT to 1.99 V in the dips and its
  Vds to 0.09 V, VDH moves 0.25 V p-p, VREG's lowest is 1.64 V and its ripple 45 mV p-p (row ripple, limit
  50; 13 mV with one device per branch): the deeper dip of m (VRECT + 4 Vd + 8QwL I) leaves the follower no
  headroom at ss_cold's 3.0 V (design review R4-7: the index range is the next issue's).
- **limit_step's 7.0 V search did not converge at tt** (make test in /work/main, 2026-12-24 03:17-03:37:
  rows limit_release, limit_dip and ref_off_peak without a figure): at its 4 ns steps the stacked doubler's
  settled VRECT scattered by 20-40 mV between EMFs 1 mV apart, so the secant wandered for 8 steps. Fix:
  the search at 2 ns steps, as the limit bench's; it then converged in 2 steps at every corner (signoff sim
  limit_step, 03:40-03:43: release 0.85 / 0.17-0.85 us, dip 11.3-13.7 %, ref_off_peak 4.85-5.07 V).

## CI time on the stacked doubler (issue of the ratings, 2026-12-24)
- The first whole run of the tests and both sign-offs on the stacked doubler (make test in /work/main,
  03:17-03:37, nothing else running) took 1,168 s of wall time and 6,716 s of CPU (user). The stacks add no
  bench; the bleed and the doubler change no bench length; the trim bench (13 runs, 2,544 s) and the
  chain (6 runs, 1,435 s) were most of it.
- **The extracted core's smallest capacitors cost a third of the chain's time.** Magic's netlist of
  demod_core holds 421 wiring capacitors from 1e-18 to 1.7e-13 F (median 0.34 fF). The chain's whole
  circuit over its first 12 us at tt (the run folder's main.sp, side by side, 04:05): 39.0 s of CPU with
  them all, 27.2 s without the 177 under 0.2 fF, which hold 1.1 % of the capacitance (8.9 of 775 fF); a
  135-segment limiter divider merged into 8 segments changed nothing (35.7 against 36.8 s). Fix:
  tools/extracted_rsint.py --cmin 0.2e-15 leaves those out of the copy that sign-off simulates (an
  extraction's capacitance threshold, as Magic's cthresh; at most 5 % may go, or the copy fails), and
  the copy's header says how many and how much. Checked at the three corners (signoff sim chain and trim,
  03:47-03:55): every row's figure as with all of them (ripple 45.07 against 45.05 mV at ss_cold, the trim
  brackets equal, bit 1 at ss_cold rising 468 against 462 ns into its window); chain 1,160 s for 6 runs
  (1,435 s), trim about 150 s a corner (196 s).

The CI run of 38964b0 (bash .ci/run on a clean clone with an empty HOME, 2026-12-24 04:09-04:26, nothing
else running): exit 0, make test 991 s of wall time and 5,561 s of CPU (user), SIGNOFF OPEN for suwave
(decode_0ma, decode_runs and decode_strong open) and SIGNOFF PASS for demod_core. Figures of this issue's
rows, tt / ss_cold / ff_hot: stress 4.93 / 5.04 / 4.82 V, stress_step the same, denv_reverse 9.19 / 9.59 /
8.84 V, limit_settle 0.85 / 0.90 / 0.85 us, limit_ring 0 / 0 / 0, ref_off_peak 4.96 / 5.07 / 4.85 V,
limiter_part2 0.008 / 0.000 / 0.38 uA, nwell_forward 0.18 / 0.16 / 0.19 V; bit_errors 0 / 0 / 0, ripple
15.6 / 45.1 / 18.1 mV, drive_vrect 0.05 / 0.30 / 0.32 %, found code 9 / 9 / 9 (10 at every corner before, docs/review.md DR4:
the stacks and the bleed moved it one code down), trim_step 0.297 at each corner (0.266 / 0.250 / 0.250 in
the CI run of 0638e6b), core_step 0.328 / 0.313 / 0.328 (0.266 / 0.297 / 0.266 in that of 322ab91; limit 0.333: the faster bleed
moved the trim's brackets, a thin margin). Bench wall times: trim 1,992 s for 13 runs, chain 1,165 s for 6,
chain_strong 780 s, startup 338 s, limit 317 s, model 289 s.
- **make chain-tt flagged the stretch row.** Its first run on the final design (make chain-tt in
  /work/main at 38964b0's tree with the docs changed, 2026-12-24 04:37-04:41) exited 1 because
  bit_errors_5pct (a stretch row, 7 bits) missed and was not on the open list: signoff's row lines do not
  say that a row is a stretch one. Fix: tools/sim_rows.py reads the stretch rows from the configuration
  (--config); the same log, judged again, gives "every missed row is on the open list" (exit 0). The
  target was not run again after the fix.

## Honest index figures from the staircases (R4-5, R4-6; 2026-12-24)
Runs (UTC, this worktree, up to two at a time beside other sessions' runs): `signoff sim signoff/suwave.toml
model --corner tt -j 1` (05:41-05:51 on a fixed staircase, 05:56-06:03 on the placed one), `signoff sim
... trim --samples 0` at tt (05:24 before the change; 05:56-06:00 after), ss_cold (06:05-06:09), ff_hot
(06:10-06:13); by hand, the trim circuit at code 8 over 10 or 11 copies (build/work, 05:30-05:35) and the
placed staircase's main.sp under `time` (06:06-06:11).
- **The model's agreement row could not resolve its gap** (R4-5): the transistors' 10 / 9.5 / 9 / 8% left
  the edge 1 pp wide when 9% failed, and a staircase that decodes to its bottom gave only an upper bound.
  Fix: measure/stair.py and `model_index.py gap` give no figure (exit 1, with the reason) unless each edge
  has a failing copy at most 0.5 pp below its lowest passing one; the model's staircase is 12% to 2% by
  0.5 pp. New project row index_min_tt (model.tr_index_min_pct, at most 8%).
- **Every 0.5 pp from 10 to 4% cost 162 us of the whole chain.** That staircase (13 copies, 293 us) ran 545
  s of wall time (05:42-05:51; transistors 0 / 0 / 0 / 1 / 1 / 1 / 2 / 2 / 4 / 6 / 7 / 8 / 8 bits from 10%
  down, index_min_pct 9, index_fail_pct 8.5), about 340 s of CPU more than the four copies (2.1 s a us,
  below): more than CI's margin. Fix: measure/model_index.py place puts the transistor staircase on the model's bracketed
  edge e, which runs first and costs seconds: 10%, copies 2 pp apart below it, then every 0.5 pp from
  e + 1.5 down to e - 1.0 pp (the transistors' edge has lain 0.5 pp above the model's); where the model's
  edge is not bracketed, the full 10-4%. Today (e = 8.5%): 10 / 9.5 / 9 / 8.5 / 8 / 7.5%, 0 / 0 / 0 / 1 /
  1 / 1 bits, index_min_pct 9, index_fail_pct 8.5, the same as on the full staircase; the model 8.5 / 8;
  gap 0.5 pp; index_min_tt 9% misses its 8%. 167 us (36 us more than before); its main.sp by hand: 262 s
  of CPU (user), 275 s of wall time, against 187 s and 196 s for the old four copies on the same run
  folder (06:14-06:17; measure/stair.py now fails that one: "the edge is not resolved: it lies in (8%, 9%]"),
  so 75 s of CPU more at tt; the bench 390 s of wall time beside the trim bench. An edge moved to
  5% by the redesign takes 8 copies (203 us). A transistor edge more than 1.5 pp above or 1 pp below the
  model's is not bracketed, and the bench fails with the reason.
- **The untrimmed figure was a static flip** (R4-6: 1.56 / 2.19 / 0.94% at tt / ss_cold / ff_hot). Code 8
  sits near its trip: by hand it decoded the 16-bit pattern only in a window (4-6 / 5-8 / 2-4%), failing
  below it and again above it (8 / 10 / 5%: a lone 1 after a 0 lost), so a flip is no decode figure.
  Fix: the trim deck's last run (at the corners, not in mismatch samples: no samples row reads it) holds
  code 8 over six copies of the pattern, 10% and five 0.5 pp apart around twice code 8's flipping dip
  (the window's lower edge lay at 1.6 to 2.3 times it), the EMF rewritten with `alter @vemf[pwl]` (the
  circuit unchanged); measure/dip.py untrimmed_index_pct is the smallest index read with no error, with a
  failing copy 0.5 pp below, else no figure and the reason. Figures: 3.5 / 4.5 / 2.0% (failing at 3 / 4 /
  1.5%; 10% reads 1 / 2 / 1 bits), every other trim figure as before. Cost: 123 us of the trim circuit a
  corner, the run 60 / 72 / 51 s of wall time (its files' times), about 52 s of CPU a corner at the by-hand
  code-8 deck's 0.42 s a us (196 us in 83 s, tt, 05:30). In two mismatch samples (`--samples 2`,
  06:15-06:24) the run is left out and the post says why; trim_step_mc and trim_found_code_mc as before.
- What the two add to CI, at this machine's pace: 75 s (staircase) and about 160 s (three trim corners) of
  CPU.
- **The post died on its own return.** The first cut of dip.py returned analyse's figures before adding
  the untrimmed ones (ValueError in the tt run of 05:38-05:42). Fix: one dictionary, then the untrimmed
  figures; the post run again by hand on that run folder.

## The demodulator's hold, headroom and trip: nine variants, the chain, and why the circuit stays (R4-2 to R4-7; 2026-12-24)

What was run: block decks by hand in build/work/d13 (not committed), 05:17-06:37: the bench coil, rect,
limiter and a demod_core variant (its schematic netlist, edited per variant), the search as in the chain
(sar_evt behind the kit clock inverter, DATA to the search and one flip-flop D pin), VREG from a 1.75 V source
through 10 ohm, IB 1 uA, VRECT loaded with iload plus the core's current (35 / 26.5 / 44 uA at tt / ss_cold
/ ff_hot), the drives of the CI run of 38964b0 (chain at 1 mA and 0 mA, chain_strong), PGOOD at 8 us, READY
at 46 us, the 16-bit m = 10% pattern at 50 us and the 28-bit runs pattern at 68 us; "st" is the strongest
field with a 0 -> 1 mA step at 68 us and the pattern at 118 us, "fs" the strongest field at 1 mA falling to
the nominal drive at 68 us with the pattern at 118 us. 4-6 minutes a run, up to eight at once. Bits are
measure/chain.py's bit_wrong. "Delta" is the found code's margin: idle L - VAVE less L - VAVE where DATA
first falls (averaged over a carrier period), the trip's depth below idle in mV. Figures of these decks
are not sign-off figures.

| # | change (each on the one before unless said) | 16-bit / runs errors, tt 1 mA; ss_cold 1 mA; ff_hot 1 mA | tt 0 mA; ss_cold 0 mA; ff_hot 0 mA |
|---|---|---|---|
| base | as drawn (123 nA linear bleed) | - ; 0 / 1; - | - ; 1 / 4 (droop 157 mV); - |
| v1 | the bleed follows the diode (R4-2, the notes' 3b): copy MPDS against a 25 nA MNTH switches MNBL; keeper 12.5 nA; hold timer | 0 / 0; 0 / 0; 1 / 1 | 1 / 0; 1 / 0; 0 / 0 |
| v2 | MPD and its copy 2/2, threshold 80 nA | - | 2 / 1 (latched: VAVE rose 67 mV with the bleed off); 1 / 2 |
| v3 | MPD 4/1, CF 7 pF, keeper 36 nA (above the 25 nA threshold: no latch), MNBL 105 nA | 2 / 0 (Delta 80); -; - | 0 / 0; -; 1 / 1 |
| v4 | MNBL 123 nA, unit segments 1.25x, inverter 2x (100 nA) | 0 / 0 (Delta 88); 0 / 0 (Delta 100); 0 / 1 | 1 / 1; 1 / 1; 4 / 3 |
| v5 | from v4: the string at 2x current (W 1.41), unit 1x, inverter 4x (200 nA) | 2 / 1 (Delta 69); 2 / 1; 0 / 1 | 0 / 0; 0 / 0 (VAVE 0.15 V); 3 / 1 |
| v6 | v5, CM and CL 1 pF; v6b MPD 8/1, M +2%; v6c unit 1.12x | v6 2 / 1; v6b 0 / 0 (Delta 105); v6c ss 4 / 1 (Delta 70) | v6b ss 1 / 0; v6b ff 0 / 1 |
| v7 | the first string, unit 1.3x, M on N10 (so that the top tap stays at 0.427 ENV), MPD 8/1, inverter 4x | 0 / 0 (Delta 136); 2 / 0 (Delta 79); 0 / 1 | 4 / 3 (Delta 117 of a 135 mV dip); 0 / 0; 1 / 3 |
| v8 | v7, CENV 2x and 3x | 0 / 0; 2 / 0 and 1 / 0 (Delta 81) | 4 / 3; 0 / 0 |
| v9 | v7, DATA's fall delayed by MB1S (25 nA under MB1P) | 0 / 0 (Delta 137); 0 / 0 (Delta 80); 0 / 1 | no fall within a bit (Delta 117); 0 / 0; 4 / 2 |

- **The hold (R4-2).** The bleed follows the peak diode: MPDS, a copy of MPD, carries the diode's current
  into NS against MNTH; NS through two inverters on VREG (BON) switches the full bleed MNBL on through MNBS
  while the diode conducts and off in a dip, where only the keeper MNBK bleeds. v2 showed the trap of a
  threshold above the keeper: with the bleed off the diode need only carry the keeper, so a VAVE that has
  floated up nVt ln(I_full / I_keep) is a second stable state (VAVE rose 67 mV at tt, 0 mA, and the bits
  were lost). With the keeper (36 nA) above the threshold (25 nA) no such state exists: the bleed is off
  only while the diode carries less than the keeper, that is while VAVE falls. The cost is the lag: the
  bleed turns off once M has fallen nVt ln(159/25), about 65 mV, below its level, so a slow dip (0 mA) loses
  10-15 mV of VAVE before the hold. The hold timer (MTS, MTD, MTC into CT, reset by MTR while BON is high)
  brings the full bleed back through MNBT after about 20 us of diode-off, above a 12-bit run: droop over 12
  low bits 43-78 mV (was 157-272 mV), and a lasting fall of M is followed at 23 mV/us after the timer
  (v3-v9 "fs": the pattern 50 us after the field's fall decoded at tt).
- **Headroom (R4-4).** MPD at 8/1 (20 nA/um at the full bleed) and M one step higher in a ladder whose top
  tap stays at 0.427 ENV: VAVE at READY 0.235 V at ss_cold, 0 mA (block deck; 0.251 V in the chain at
  ss_cold, 0 mA, on the schematic, 06:27), was 0.20 V.
- **Why the margin decides, and why no step serves both loads at ss_cold.** The search leaves the trip one
  code to the idle side of the boundary, so the found code's margin Delta lies anywhere in (s, 2s] for a
  step s, by where idle falls between codes. At 1 mA the envelope comes back from a dip more slowly than it
  falls (the doubler recharges Cs through the coil: L recovered from 250 to 52 mV below idle in 1 us at tt,
  an effective 0.64 us), so a single 1 after 0s rises late; over v1-v8 it was read only with Delta above
  about 85 mV (v4 88 and 100, v6b 105, v7 136 read; v3 80, v5 69, v6 70, v6c 70, v7 79, v8 81 lost bits 1 and
  4), at every corner. At 0 mA the dip of L is only 0.47 of the 1 mA dip (RF1's peak follows the tank's
  amplitude, not a sagging VRECT: 101-146 mV against 216-262 mV) and falls with the tank's time constant, so
  a Delta above about 0.75 of it (75 mV at ss_cold, 100 at tt) leaves no fall within a bit (v7 and v9 at
  tt, 0 mA). At ss_cold the window is therefore [85, 75] mV: empty, whatever s. And the locked trim_step
  (at most 0.333 of the 10% dip) caps s at about 70 mV at ss_cold, 1 mA (dip 216 mV), so Delta as low as 70
  mV cannot be excluded either: the 1 mA row alone needs more than the step allows.
- **A delayed fall of DATA (v9).** The sampling instant of every bit is set by the latency
  of the pattern's first fall. MB1S, 25 nA from the timer's mirror under the buffer's first PMOS, lets OB1
  rise (DATA fall) about 110 ns after OUT falls, and DATA rises at once: the late rise of a single 1 after
  0s at 1 mA then lands inside its bit. With it the 1 mA patterns decoded at all three corners in the
  block decks, Delta 80 at ss_cold included (rise 0.90 us after the bit's start against a sampling instant
  at 1.01 us). At 0 mA the delay does not help a Delta that is too deep. This costs the inverter-delay
  budget (at most 100 ns at ss_cold): the trim bench's inv_delay_ns counts DATA's fall, about 280 ns with it.
- **The specification's inverter (sources on H and L, gate VAVE) was run and does not serve.** A DC block
  run (build/work/specinv, 06:12, tt): the string from an ideal ENV, VAVE from a peak diode at its bleed
  current then held, and the flipping dip of ENV for the kept inverter (PMOS on the trimmed tap over a sink)
  and for the specification's (the same PMOS, and a native NMOS from a low tap, 0.13 ENV, both gates on
  VAVE), at ENV 4.0 to 6.0 V: the kept one flips at a dip of 3.53, 3.53, 3.52, 3.50, 3.49% (ratiometric),
  the specification's at 20.9, 16.2, 23.1% and not at all at 5.5 V, and it reads 0 with no dip at 6.0 V:
  the NMOS's threshold is not cancelled by the PMOS peak diode, so its trip moves with ENV by hundreds of
  mV. The kept inverter's fall is driven harder instead (200 nA, four times the first cut's).
- **The trim step (R4-3).** The issue asked for about half the step with the trip at 0.3-0.7 of the dip.
  With the one-code rule the found trip lies in (s, 2s]: 0.3-0.7 for every boundary position needs s in
  [0.30, 0.35] of the dip, and a halved step would put it at 0.15-0.30. The step is 1.3x the first cut's
  instead (unit segment 7.8k, 1.25% of ENV; trim bench 0.3125 of the dip at tt and ss_cold on the
  schematic, 06:23-06:27) and the found trip lies at 0.39 (ss_cold) and 0.59 (tt) of the dip.
- **CENV** (v8): three times CENV slowed the 1 mA fall by 30 ns only; the fall is not ENV's decay.
- **The whole chain (v9, attempt 3 of the hold).** v9 as the schematic (commits 77a17ed and 5e6c702; the
  trim bench on it: step_of_dip 0.3125 at tt and ss_cold, found code 12 and 11, trip_of_dip 0.594 and
  0.391, inv_delay_ns 169 and 190 before MB1S; 06:23-06:30), `signoff sim` of chain on the schematic at the
  three corners, 06:38-06:48: bit_errors 0 / 1 / 1 at tt / ss_cold / ff_hot (the locked row, met in every
  CI run so far), bit_errors_runs 1 / 0 / 1, decode_0ma 0 at ss_cold (was 1), vave_ready 0.848 / 0.403 /
  1.102 V at 1 mA and 0.677 / 0.251 / 0.916 V at 0 mA. At ss_cold the whole chain's VRECT falls to 1.99 V in
  the 10% pattern (the block decks' constant-current load does not pull it so far) and DATA rose 0.44 to
  1.1 us late after every low bit (bits 1, 4, 7 lost); at ff_hot a single 0 after 11 lasted 0.64 us (two
  crossings in its window). The linear bleed's droop, 35 mV/us on 3.5 pF, is what lets the drawn circuit
  read the single 1s there: VAVE falls with the dips and the rise comes early.
- **Kept: the circuit of 1cb5180 (commit d0b3d0d).** The locked bit_errors is met by it at every corner
  (the CI run of 38964b0) and is not by any hold variant in the whole chain; the model, the fit deck and
  the layout stay as they are. decode_0ma, decode_runs and decode_strong stay on the open list with these
  three attempts of the hold (v1-v3 the bleed that follows the diode; v4-v8 its step, string, inverter and
  capacitors; v9 the delayed fall and the whole chain) and the arithmetic above. The structure that would
  meet both loads needs a trip that moves with the dip's depth, a valley detector beside the peak detector
  (an adaptive slicer: the trip at the mean of the held peak and the held trough), which the
  specification's one-tap trim does not describe; that is the next structural step, not taken here.
## DR3's power-up variants (make dr3, 2026-12-24)

`make dr3` (sweeps/dr3.toml, benches/dr3.sh and chain_dr3.sp: the chain's steps 1 and 2, then its whole
circuit with the field ramp and the 16-bit m = 10% pattern at 60 us or a set gap after READY, read by
measure/chain.py) ran once on branch dr3 at 33335d0's circuit and benches (2026-12-24 05:54-06:48, two runs
at a time beside other sessions' runs): 54 min of wall time, 92 min of CPU (user), 16 runs of 136-563 s
(docs/dr3.md). Every variant decoded as dr3_base, the chain's own first pattern: at 1 mA 0 bit errors and
code 9 at tt, ss_cold and ff_hot with the pattern 150 us after READY and with 100 us ramps; at 0 mA at
ss_cold 1 bit in every variant, as dr3_base and the chain's decode_0ma there. VAVE moved -1 to -12 mV
from READY to the pattern's start, 150 us after READY included. Kept for what it tells:
- The chain's own gap from READY to its pattern is 7 us at ss_cold (READY at 53 us), 11 at tt and 14 at
  ff_hot, shorter than the 20 us that benches/dr3.sh first said of it.
- The pattern's start follows READY through a bench timer (a 1 pF capacitor charged at 1 uA while READY
  is low) and a behavioural P10 of 50 ns ramps; ngspice's `stop when v(TAU) > 18` ends each run 18 us into
  the pattern, whatever READY's time, so a 100 us ramp costs only the time it adds.
- docs/dr3.md was written again by tools/dr3.py from the same run folders after the Makefile's line was
  mended (it put spaces in the run's name) and a summary line was added; no run was repeated.
- **The hold variant drawn (not merged).** A helper redrew demod_core for v7 (branch layout13, 06:10-06:57,
  not merged with the circuit's return): DRC (KLayout and Magic) and LVS clean, 18,885 um2 (0.0154 mm2
  without CF), the hold's nets NS 9.0 fF and CT 34.6 fF of wiring. Its demod bench (`signoff run
  signoff/demod_core.toml`, 06:38-06:54, dip.py by hand on the run folders) read step_of_dip 0.391 / 0.438
  / 0.391 at tt / ss_cold / ff_hot drawn and 0.359 / 0.406 at tt / ss_cold on the schematic: the 1.3x unit
  segment also misses the locked core_step (at most 0.333) on the bench carrier, a further reason the step
  could not grow. The same run found that measure/dip.py (the untrimmed staircase of R4-6) stopped the
  demod bench, which runs no pattern: benches/demod.sp now says so ("sched untrimmed skipped").

### Bench faults met in this issue (2026-12-24)
- **`.noise` refused under KLU.** benches/noise.sp first included xspice_options.inc: ngspice stopped
  with "Noise simulation is not (yet) supported with 'option KLU'" (`signoff sim` of the noise bench at tt
  on the schematic, 06:42). Fix: the noise deck keeps ngspice's default sparse solver (comment in the deck).
- **A current in pA read as a missing unit.** `signoff sim` of chain at ss_cold (06:27) printed limiter_part2
  as "not measured": part2_ua is 8e-6 uA there (the backstop is off), which signoff takes for a figure
  printed without its unit prefix. Fix: the chain bench declares `as_printed = ["part2_ua"]`; the row's
  limit (at most 1 uA) is unchanged.
- **Two measures read the same copies two ways.** measure/index_range.py's copy_figures and
  measure/stair.py's copy_errors both read a staircase's copies; they differ on purpose in the latency a
  copy without a fall borrows (the shallowest copy with one, against the highest index) and index_range
  adds VREG and PGOOD, so they stay apart (read in the review of this change; not merged).

## Decoding over device mismatch (issue 19; 2026-12-24/25)

**The fault.** The chain's 16-bit m = 10% pattern at 1 mA, read from the found code, over six fixed-seed
mismatch samples at tt, ss_cold and ff_hot (`make chain-mc`, sweeps/chain_mc.toml, row bit_errors_mc; not
in CI). On the circuit of 7df1e30 (by hand, 2026-12-24 18:20-18:55, build/chain_mc_base, not committed):
5 / 5 / 1 of 6 samples decoded at tt / ss_cold / ff_hot. tt sample 2 lost bit 6 (a single 0) and ff_hot
samples 2 and 4 bits 6 and 11 (the fourth 0), all with a deep trip; ss_cold sample 6 lost bit 1 (a single 1
after a 0) with a shallow one. The other three ff_hot samples are the limiter's, not the demodulator's
(below).

**Why no step could do it (the arithmetic, at each corner).** With Delta the found trip's depth below idle
(L - VAVE less its value at DATA's fall) and s the step, the search leaves Delta anywhere in (s, 2s]. A
behavioural model of the envelope, inverter and peak detector, checked against chain runs with an ideal
offset on MPIN's gate, put the Delta that decodes the pattern at about [55, 105] mV at ss_cold, [40, 95] at tt
and [20-35, 80] at ff_hot, against s = 45 / 55 / 59 mV. At ss_cold the window (about 50 mV wide) is no wider
than s: (s, 2s] fits only if s >= 55 and 2s <= 105, which no s does. Worse, the windows' centres fall (80,
67, 55 mV) as s rises with ENV, and the bleed from IB (62 / 105 / 139 nA, 16 / 30 / 44 mV/us on CF) is
slowest at ss_cold, where a single 1 after 0s needs VAVE to have drooped, and fastest at ff_hot, where it
runs VAVE down through the four 0s. So the structure had to change: a bleed that does not follow IB, and a
trip placed in the window by more than the found code's one-step rule.

**Attempts** (by-hand chain runs over seeds 1-6: attempts 1 and 2 in the evening session of 2026-12-24,
after the baseline, their folders lost with that machine; attempt 3 in build/x, 23:09 to 00:30, not committed:
chain_mc's run folders, made by `signoff sim`, with demod_core's netlist swapped per variant. A mismatch
sample is a seed of the netlist it runs, so samples of different netlists are different draws):
1. A flat bleed alone (an ideal 78 / 71 / 62 nA source for MNBL, about 20 mV/us at every corner), the old
   step: 6 / 4 / 5 of 6 decoded (tt / ss_cold / ff_hot). The ss_cold window is still no wider than s.
2. A finer step (unit L 12 -> 3.3 um: 2.39k, 0.36 of the old) with an ideal offset of about 1.1 old steps
   (50 / 60 / 65 mV) on MPIN's gate once the search is done, and the flat bleed: the eight samples that
   finished (ss_cold 1-3, tt 1-2, ff_hot 1-3) all decoded; the other ten were lost when the machine
   stopped. The finer step puts Delta in a window s' = 16-21 mV wide, which the offset moves into the middle
   of the decoding one.
3. The same as a circuit: the peak detector's input M switched by READY between two taps (two switch
   columns like the taps', M on N6 in the search and N3 in data, three units down), the unit L = 3.3 um, RT
   111.2 and RB 140.4 um (the string's current unchanged). (a) With MNBL still from IB, schematic: 6 / 4 /
   0 decoded (of 6, 6 and the three ff_hot samples off the clamp; ss_cold: bit 1; ff_hot: bit 11); drawn:
   6 / 3 / 2 (ss_cold bits 1 and 4, ff_hot bit 11). (b) With the flat bleed as a circuit (below) and three units,
   drawn: 6 / 0 / 3: every ss_cold sample lost bit 1, the trip still too shallow there. (c) Four units (N2
   in data): 6 / 6 / 3, every sample off the clamp. (d) The same four units drawn, with M on N7 in the
   search and N3 in data (one unit higher than (c), so that VAVE in data sits at 0.341 of ENV, near the
   old M's 0.344: R4-4's headroom; the found codes rise by one), `make chain-mc` of 1f49446 (docs/chain-mc.md):
   6 / 5 / 3: ss_cold sample 3 (found code 5) lost bit 1. (e) Five units (N2 in data, by hand on (d)'s
   netlist): ss_cold sample 3 decoded, but ss_cold sample 2 and tt sample 6 lost bit 6, a single 0: the trip
   too deep. So at ss_cold the window that decodes, in units of the data tap's offset, is narrower than
   the samples' spread plus the found code's one step: four units leave one sample shallow, five one deep.
   The kept design is (d); the row stays open with its figure (signoff/pending bit_errors_mc).

**The flat bleed.** MNBL is now a native unit (0.42/24) on BG1, the gate of a Vgs/R reference of its own on
VREG (a helper's first cut, its notes taken here): the string RBL (11 x 47.7k) from BG1 to BB carries
(BG1 - BB)/RBL, BG1 being the Vgs of eight MNBL units MBN1a..h at that current (the follower MBF and the
1:1 mirror MBP1, MBP2 close the loop), so MNBL carries an eighth. A plain Vgs/R gave 77 / 71 / 62 nA: the
natives' Vgs falls 1.58 times from ss_cold to ff_hot and the resistors only 1.25 times. BB sits on a native
diode MBD, which follows the native threshold, shunted by RBP (5 x 47.7k), which sets how much of it
reaches the string: 72 / 72 / 74 nA (the helper's block deck of its SPICE netlist, schematic, nominal; 69-75 nA
over six mismatch seeds), flat to 2.5%
over VAVE 0.3-1.4 V, 1.2-1.4 uA from VREG, started within 2.7 us of a 1 us VREG ramp. Its own failures on
the way: a thin-oxide kill of the start-up (gated from BG1, 0.45 V at ss_cold) never turned off, so the
start-up kept pouring current into BX (155 / 210 / 224 nA); the mirror at W = 8 um needed 1.16 V of Vsg at
ss_cold and starved the loop (W = 128 um, L = 1: 0.98 V); the native model has no bin above L = 25 um.

**What the data tap costs and keeps.** The trim bench runs in the search's mode: its found code and step
are the search's; trip_of_dip, inv_delay_ns, hl_move_share and env_dip_pct are read at the data code, four codes up
(measure/dip.py, data_code), since M four units down moves VAVE as far as four codes move L up. The trim
range is now 16 x 0.375% of ENV (was 16 x 1.05%): the found codes in `make chain-mc` of 1f49446 lay at 7-11
/ 5-9 / 9-13 (tt / ss_cold / ff_hot), inside the ladder but with less room to its ends than before, and
the trim bench reads a found code above 11 as a failure (its data trip would be past code 15). VAVE at
READY (rows vave_headroom*) is read with M on N7, 0.356 of ENV against the old 0.344; in data M sits at
0.341 of ENV, 1% below the old M.

**The limiter's samples at ff_hot.** In two of the six ff_hot samples the limiter's knee lies at or below
VRECT = 4.5 V, so the drive that gives the corner's VRECT is on the clamp: sample 1's secant ends at its
bracket (0.65 V of EMF, VRECT 4.496 V), sample 3's reaches 4.56 V on the clamp, where the shunt takes the
10% dip and DATA never falls. In sample 6 VRECT is about 0 V at both ends of the bracket (its cause not
looked into). That is the limiter and the power path over mismatch (architecture: the limiter's knee at
10 uA at or above 4.55 V at ff_hot), not the demodulator; it stays on the open list (limiter_knee_mc).

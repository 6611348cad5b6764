# Suwave

Suwave is the power and downlink front end of a passive 13.56 MHz tag, transistor-level IP in SKY130. It
takes a shunt-tuned coil to a regulated 1.8 V rail (VREG, up to 1 mA for the tag logic) and to a 1 Mbps ASK
bit stream (DATA) at a 10 % modulation index, at every corner from -40 to 85 C. Its demodulator is an
envelope amplifier with no comparator, after the RF front end for power and data telemetry of M. Lotfi
Navaii et al. (Microelectronics Journal 43, 2012, 848-856; section 3.3), made to trim itself at power-up:
a search (rtl/sar.sv) moves the envelope inverter's L rail by 16 matched taps until the inverter's trip sits
just above the peak-detected average; once it is done (READY) the peak detector's input moves four taps
down, which puts the trip four steps into the dip. The peak diode's drop is cancelled by a matched device,
the peak detector is bled by a current of its own that hardly moves over the corners, and its capacitor is
held empty until power is good.

The rectifier is a Delon doubler whose branches are each two diode-connected 5 V NMOS in series, in
isolated p-wells switched to the lower of their terminals, so that every 5 V device stays inside its
5.5 V rating up to the limiter's clamp and through a 1.5x step of the field (design review R4-1: with one
device per branch the reverse voltage across a gate oxide is VRECT plus the other branch's drop); the
demodulator takes its envelope from RF1 through a p+/n-well diode rated 11 V. The limiter clamps VRECT
from a threshold of its own and backs it with diode chains that clamp the coil through the stacks'
middle nodes.

Every block is transistors simulated from its xschem schematic, except demod_core, which is drawn
(`layout/demod_core.tcl`, Magic) and simulated from its extracted layout in every bench (the project's
copy of Magic's netlist, `tools/extracted_rsint.py`: the kit's diode model needs its series resistance
given, and wiring capacitors under 0.2 fF, 1.1 % of the capacitance, are left out); its own
configuration `signoff/demod_core.toml` holds its DRC, LVS and the row core_step. An envelope model
(`model/suwave_env.va`, Verilog-A for OpenVAF), fitted at each run from block decks at the same corner, runs
with the search logic in Icarus through ngspice's d_cosim and agrees with the transistor chain on the
minimum error-free index at typical (bench `model`); it also carries the records too long for the
transistors (bench `model_records`). The search logic has a self-checking bench and a reset test in
Icarus (bench `logic`) and goes through the kit's stock OpenROAD flow on sky130hd (bench `flow`, `flow/`).
What is not met yet (decoding at no load, through long runs, at the strongest field, over device mismatch
at ss_cold and ff_hot, the 14% index at ss_cold, the minimum index at tt, the inverter's delay) stands in
`signoff/pending` with its figures, reasons and attempts; the peak detector's hold was built and run (nine
block variants and the whole chain) and not kept, because it lost the locked 10% pattern at 1 mA
(docs/design-notes.md, "The demodulator's hold, headroom and trip").

```
            coil (bench): EMF, L = 0.3 uH, Q = 10, shunt C
   RF1 o-----------+-----------------+----------------------------------o RF2 (doubler mid node)
                   |                 |                                  |
             +-----v------+    +-----v-------+ part 2: diode chains     |
             | rect       |    | limiter     | RFT, RFB <-> RF2         |
             | doubler    |<---+ part 1:     | (stacks' middle nodes)   |
             +-----+------+    | shunts VRECT|                          |
                   | VRECT     +-------------+                          |
     +-------------+-----------------------------------+                |
+----v-----+ VDH +------+ VREF +-----+                 |                |
| ripple   +---->| ref  +----->| ldo +--VREG--+        |  RF1 ----------+
| native   |     | V, I +--IB->|     |        |   +----v------------------------+
| follower |     +--+---+      +-----+        |   | demod_core: own envelope    |
+----------+        | IB   +-----+            +-->| detector on RF1, divider,   |
                    +----->| por +--PGOOD---------> peak detector (active R),   |
                    +-----------------------IB--->| envelope inverter, buffer   +--> DATA
                           +-----+                +------^----------------------+
                                                         | TAP[15:0]   | DATA
                                          CLK --->+------+-------------v--+
                                                  | sar (search logic)    +--> READY, TRIM[3:0]
                                                  +-----------------------+
```

## Results

Each figure names its run and says whether it is from the schematic or an extracted layout. The table is
written by `tools/datasheet.py` from signoff's `spec/table.md` of that run. A row 'not measured' whose
bench does not exist is a part not built yet; it and every missed row stand in `signoff/pending` with
their reasons. Worst is over the three corners (tt, ss_cold, ff_hot) unless the row names fewer.

<!-- results: begin -->
`signoff/suwave.toml`: figures from the CI run of c3037df (clean clone, empty HOME, 2026-12-25 01:01-01:30) (signoff 1.6c, verdict OPEN). The status says whether a figure comes from the schematic or from the extracted layout (demod_core is simulated from its extracted layout in every bench; every other block from its schematic); 'from' says whether from the transistors, the envelope model, the RTL or the routed logic.

| row | limit | worst | unit | where | from | status |
|---|---|---|---|---|---|---|
| `decode_tt` | at most 0 | 0 | bits | tt | transistors | met on the schematic |
| `bit_errors` | at most 0 | 0 | bits | tt | transistors | met on the schematic |
| `bit_errors_5pct` | at most 0 | 8 | bits | tt | transistors | missed on the schematic (stretch) |
| `search_time` | at most 60 | 36.513 | us | ff_hot | transistors | met on the schematic |
| `trim_step` | at most 0.333 | 0.125 | of the dip | ss_cold | transistors | met on the schematic |
| `trim_step_mc` | at most 0.333 | 0.125 | of the dip | tt sample 1 | transistors | met on the schematic |
| `untrimmed_index` | no limit | - | % | - | transistors | not measured (stretch) |
| `vreg_low` | at least 1.6 | 1.7439 | V | tt | transistors | met on the schematic |
| `vreg_high` | at most 1.95 | 1.8066 | V | ff_hot | transistors | met on the schematic |
| `vreg_low_mc` | at least 1.6 | 1.6922 | V | tt sample 11 | transistors | met on the schematic |
| `vreg_high_mc` | at most 1.95 | 1.8548 | V | tt sample 7 | transistors | met on the schematic |
| `ldo_pm_0ma` | at least 45 | 80.362 | deg | ff_hot | transistors | met on the schematic |
| `ldo_pm_1ma` | at least 45 | 72.018 | deg | tt | transistors | met on the schematic |
| `ripple` | at most 50 | 44.96 | mV | ss_cold | transistors | met on the schematic |
| `limiter` | at most 5 | 4.8555 | V | ss_cold | transistors | met on the schematic |
| `stress` | at most 5.5 | 5.0422 | V | ss_cold | transistors | met on the schematic |
| `iq` | at most 80 | 34.277 | uA | tt | transistors | met on the schematic |
| `startup` | at most 100 | 81.528 | us | ss_cold | transistors | met on the schematic |
| `model_index` | at most 2 | 0 | pp | tt | model vs transistors | met on the schematic |
| `logic_bench` | at most 0 | 0 |  | tt | RTL (Icarus) | met |
| `logic_reset` | at most 0 | 0 |  | tt | RTL (Icarus) | met |
| `flow_slack_slow` | at least 0 | 0.2318 | ns | tt | routed logic (ORFS) | met |
| `flow_slack_fast` | at least 0 | 0.0858 | ns | tt | routed logic (ORFS) | met |
| `flow_violations` | at most 0 | 0 |  | tt | routed logic (ORFS) | met |
| `drive_vrect` | at most 2 | 0.32211 | % | ff_hot | transistors | met on the schematic |
| `found_code` | at least 1, at most 14 | 11 |  | ff_hot | transistors | met on the schematic |
| `pgood_held` | at least 1.4 | 1.6424 | V | ss_cold | transistors | met on the schematic |
| `vrect_peak` | at most 5.5 | 5.4556 | V | ss_cold | transistors | met on the schematic |
| `stress_step` | at most 5.5 | 5.0422 | V | ss_cold | transistors | met on the schematic |
| `trim_found_code` | at least 2, at most 13 | 9 |  | ff_hot | transistors | met on the schematic |
| `load_step_low` | at least 1.6 | 1.6567 | V | tt | transistors | met on the schematic |
| `load_step_high` | at most 1.95 | 1.9181 | V | ff_hot | transistors | met on the schematic |
| `load_step_pgood` | at least 1.4 | 1.6567 | V | tt | transistors | met on the schematic |
| `nwell_forward` | at most 0.4 | 0.18827 | V | ff_hot | transistors | met on the schematic |
| `decode_0ma` | at most 0 | 2 | bits | tt iload=0 | transistors | missed on the schematic |
| `pgood_vreg` | at least 1.5 | 1.5212 | V | tt | transistors | met on the schematic |
| `limit_release` | at most 10 | 0.85192 | us | tt | transistors | met on the schematic |
| `limit_dip` | at least 5 | 11.321 | % | ff_hot | transistors | met on the schematic |
| `decode_runs` | at most 0 | 1 | bits | tt | transistors | missed on the schematic |
| `decode_strong` | at most 0 | 5 | bits | ss_cold | transistors | missed on the schematic |
| `decode_load_step` | at most 0 | 0 | bits | tt | transistors | met on the schematic |
| `trim_found_code_mc` | at least 2, at most 13 | 5 |  | tt sample 5 | transistors | met on the schematic |
| `model_decode` | at most 0 | 0 |  | tt | model | met on the schematic |
| `limit_settle` | at most 5 | 0.9071 | us | ss_cold | transistors | met on the schematic |
| `limit_ring` | at most 1 | 0 |  | tt | transistors | met on the schematic |
| `ref_off_peak` | at most 5.5 | 5.0686 | V | ss_cold | transistors | met on the schematic |
| `limiter_part2` | at most 1 | 0.37679 | uA | ff_hot | transistors | met on the schematic |
| `denv_reverse` | at most 11 | 9.5994 | V | ss_cold | transistors | met on the schematic |
| `index_min_tt` | at most 8 | 10 | % | tt | model vs transistors | missed on the schematic |
| `decode_14pct` | at most 0 | 2 | bits | ss_cold | transistors | missed on the schematic |
| `vreg_14pct` | at least 1.6 | 1.3497 | V | ss_cold | transistors | missed on the schematic |
| `pgood_14pct` | at least 1.4 | -0.0545 | V | ss_cold | transistors | missed on the schematic |
| `decode_field_step` | at most 0 | 0 | bits | tt | transistors | met on the schematic |
| `vave_headroom` | at least 0.2 | 0.41653 | V | ss_cold | transistors | met on the schematic |
| `vave_headroom_0ma` | at least 0.2 | 0.26525 | V | ss_cold iload=0 | transistors | met on the schematic |
| `trip_of_dip` | at least 0.3, at most 0.7 | 0.51562 |  | tt | transistors | met on the schematic |
| `trip_of_dip_mc` | at least 0.3, at most 0.7 | 0.54688 |  | tt sample 1 | transistors | met on the schematic |

`signoff/demod_core.toml`: figures from the CI run of c3037df (clean clone, empty HOME, 2026-12-25 01:01-01:30) (signoff 1.6c, verdict PASS). The status says whether a figure comes from the schematic or from the extracted layout (demod_core is simulated from its extracted layout in every bench; every other block from its schematic); 'from' says whether from the transistors, the envelope model, the RTL or the routed logic.

| row | limit | worst | unit | where | from | status |
|---|---|---|---|---|---|---|
| `core_step` | at most 0.333 | 0.14062 | of the dip | ss_cold | transistors | met |
<!-- results: end -->

Every row with a bench has a figure in the CI run above (`bash .ci/run` on a clean clone of c3037df with an
empty HOME, nothing else running: make test 1,731 s of wall time on 8 cores, 9,383 s of CPU (user), 101 s
(sys); CI's whole wall time 1,734 s). CPU time at the slowest pace this machine has shown, an estimate: the
CI run of 42a55f5 ran the same chain decks as that of 322ab91 in 2,398 s against 1,050 s, 2.28 times as
slow; this run's flow bench (rtl/sar.sv and flow/ unchanged since 322ab91) took 89.7 s against 74 s there,
so this hour ran 1.21 times as slow as 322ab91's, and at 42a55f5's pace the run would take
9,383 x 2.28 / 1.21 = about 17,700 s, over the 10,800 s that a two-core machine allows (open list,
ci_cpu_time: the flat bleed's reference added 36 devices to demod_core, and its mirror extracts as 64
fingers; trim took 3,532 s of wall time against 2,164 before). Per corner, tt / ss_cold / ff_hot, from the
same run's `spec/values.csv`: stress 4.93 / 5.04 / 4.82 V, stress_step the same, denv_reverse 9.19 / 9.60 /
8.85 V (of 11), bit_errors 0 / 0 / 0, ripple 15.6 / 45.0 / 17.9 mV, search_time 35.3 / 35.8 / 36.5 us,
limit_settle 0.86 / 0.91 / 0.85 us, decode_load_step 0 / 0 / 0, decode_field_step 0 / 0 / 0, vave_headroom
0.90 / 0.42 / 1.19 V at 1 mA and 0.73 / 0.27 / 1.00 V at 0 mA, trim_step 0.11 / 0.125 / 0.11 of the dip,
trip_of_dip (at the data code) 0.52 / 0.52 / 0.52 (0.45-0.55 over the ten samples), decode_14pct 0 / 2 / 0
bits (VREG 1.73 / 1.35 / 1.76 V over it), decode_0ma 2 / 1 / 1, decode_runs 1 / 1 / 1, decode_strong
2 / 5 / 5, bit_errors_5pct 8 / 8 / 8 (stretch), untrimmed_index 2.5% at tt and ff_hot (stretch: code 8 over
the pattern; not bracketed at ss_cold). The transistors' minimum error-free index at tt is 10% (9.5% fails),
the envelope model's 10% (9.5% fails): model_index 0 pp, index_min_tt missed (limit 8%). Over device
mismatch (make chain-mc of 1f49446 (the circuit of e5188a1), outside CI, docs/chain-mc.md) the 16-bit 10% pattern decodes in 6 / 5 /
3 of six samples: bit_errors_mc missed. Other runs named in the docs:
- demod_core alone passes its own sign-off in the same CI run (SIGNOFF PASS: DRC clean in KLayout and Magic,
  LVS match, core_step above, area 27,518 um2 with CF and the flat bleed's reference).
- The noise estimate: the datasheet (make noise of d693034, 2026-12-25 01:32). Of the demodulator before
  the mismatch change, not run again: the power-up variants (DR3), docs/dr3.md (make dr3, 2026-12-24
  05:54-06:48); the index range, docs/index-range.md (make index-range of 673fe8b, 06:02-06:22).
- The crossings (before the mismatch change): docs/crossings.md (make crossings of 58d177e, 2026-12-24 03:56-04:05; two LDO misses at
  ff, 85 C, resistors and capacitors high, and VREG's ripple at 85 C, VRECT 3.0 V (at ff; at ss too, as
  issue 20 reports, not run here), listed in signoff/pending).
- The attempts on the stacked doubler, the limiter's part 2, the envelope diode and the peak detector's
  bleed (block decks and by-hand runs, not sign-off figures): docs/design-notes.md.

The main curves (VRECT, VREG and DATA through power-up, search and both patterns at tt) are in
`docs/chain_tt.png`, from the chain's tt run in the CI run of c3037df (`make chain-tt` makes it anew); the
full datasheet is `docs/datasheet.md`.

## Use on a fresh machine

The project needs `signoff`, the project's sign-off command (installed on the machine, `signoff help`),
ngspice 45 with XSPICE and d_cosim's Icarus interface (ivlng), OpenVAF, Icarus Verilog, xschem, Yosys
with read_slang, OpenROAD-flow-scripts (`$FLOW_HOME`, with OpenROAD), Python 3 with numpy, scipy, pytest
and matplotlib (`.ci/run` installs these four) and the SKY130 kit under `$PDK_ROOT`. Only `signoff run`'s last line SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that
failed is on the open list `signoff/pending`.

    make chain-tt        # the main job: the whole chain at typical, and docs/chain_tt.png of VRECT, VREG, DATA
    bash .ci/run         # installs what it uses, builds from source, runs `make test` (pytest, signoff run)

`make chain-tt` writes the PNG whenever the run left its waveforms, prints each row, and exits 0 when every
row it missed stands on `signoff/pending` (as SIGNOFF OPEN does), non-zero when the run failed or a missed
row is not on the list; a stretch row's miss gates nothing, as in `signoff run` (`tools/sim_rows.py` reads
signoff's row lines).

Other targets: `make` (xschem netlists, the search logic's netlists, demod_core's layout, the envelope
model and the logic for Icarus), `make logic` (the logic's bench and reset test), `make flow` and `make
flow-png` (the stock OpenROAD flow and docs/sar_layout.png), `make sim
BENCH=limit CORNER=ss_cold` (one bench at one corner), `make crossings` (each block's shortest bench at the
crossings, and docs/crossings.md), `make dr3` (design review DR3's power-up variants of the chain: the
pattern 150 us after READY, 1 us and 100 us field ramps, outside CI; docs/dr3.md), `make index-range` (the
chain over a rising index staircase at each corner at 1 mA and 0 mA, outside CI; docs/index-range.md),
`make noise` (the `.noise` estimate at the inverter's input, outside CI; the datasheet's noise section),
`make layout-png`, `make test` (the tests and the sign-off, as CI runs
them). The project also needs Magic, Netgen and KLayout (the layout and its checks).

## Files

`xschem/` leaf cells (rect, limiter, ripple, ref, ldo, por, demod_core) with symbols, edited as
schematics · `spice/` the levels above them, hand-written · `layout/` demod_core's Magic script · `rtl/`
the search logic and its synthesis scripts · `tb/` the logic's Icarus benches · `model/` the envelope model
· `flow/` the OpenROAD flow's configuration, SDC and script · `tools/` netlist writers for the logic, the
datasheet, its plots and the CI's bench times · `benches/` one plain ngspice deck per bench ·
`measure/` bit errors, search time, ripple, dip thresholds and the model's fits in Python · `tests/` pytest, with own cases in
`tests/cases/`, planted faults in `tests/faults/` · `signoff/` the two configurations (suwave, demod_core),
the locked limits' copies and the open list · `sweeps/` the configurations of the runs outside CI: the
crossings' corners (`make crossings`), DR3's variants (`make dr3`), the index range (`make index-range`)
and the noise estimate (`make noise`) · `docs/` datasheet, review table, design notes, crossings, DR3's
variants, the index range, plots.

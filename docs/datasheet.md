# Suwave datasheet

Power and downlink front end of a passive 13.56 MHz tag, SKY130: coil to a regulated 1.8 V rail and a
1 Mbps ASK bit stream at 10% index. Every figure below is from one sign-off run, named above the table;
demod_core is simulated from its drawn and extracted layout (capacitance only) in every bench, every other
block from its schematic (xschem netlists with junction areas and estimated wire loads). Rows that are not
met stand in `signoff/pending` with their figures and recorded attempts.
Runs named with a commit before e5188a1 (make index-range, make dr3, make crossings) are of the demodulator
before its mismatch change (a 6.68k step, M on N8, the bleed from IB) and were not run again on it.

## Pins

| pin | direction | domain | what |
|---|---|---|---|
| RF1, RF2 | analog | coil | coil terminals; RF2 is the doubler's mid node |
| VRECT | output | 3.0-5.0 V | rectified supply (storage 2 x 300 pF on chip) |
| VREG | output | 1.60-1.95 V | regulated rail, 0 to 1 mA for the tag logic, 800 pF on chip |
| CLK | input | VREG | 1 MHz search clock |
| PGOOD | output | VREG | power good (VREG through about 1.55 V, with hysteresis) |
| DATA | output | VREG | downlink bits, 1 on full carrier; read each bit at its middle, timed from DATA's first fall in a frame (below) |
| READY | output | VREG | trim search done, about 37 clocks after PGOOD |
| TRIM3..TRIM0 | output | VREG | the trim code the search found |
| GND | | | ground |

How the bit-error rows read DATA (measure/chain.py): a frame's bit windows are timed from DATA's first
fall in it, which comes after the field's first 1 to 0 by the chain's latency (532 / 626 / 458 ns at tt /
ss_cold / ff_hot with 1 mA, 692 / 766 / 585 ns at 0 mA, in the CI run of c3037df; 460-723 ns over the
mismatch samples that ran in make chain-mc of 1f49446), and each bit is read at its window's middle.
DATA's rise after a 0 lags its fall, so a single 1 after a 0 is narrower than a bit: in the pattern's bit
1, DATA rises 261 / 382 / 211 ns into the window (the same CI run), and at ss_cold up to 451 ns in over the
samples (in sample 3 not at all: `bit_errors_mc`). A receiver that reads earlier than the middle (before
382 ns at ss_cold, 451 ns in one sample) loses those single 1s at ss_cold.

## Conditions

Corners (the locked limits): tt (VRECT 4.0 V, 27 C), ss_cold (3.0 V, -40 C, resistors and capacitors
high), ff_hot (4.5 V, 85 C, low). Bench coil 0.3 uH at Q = 10 with a shunt tuning capacitor; index
m = (a - b)/a of the EMF; pattern 0100 1101 0000 1111 at 1 Mbps NRZ-L; 1 mA on VREG unless said.
Block budgets and the plan are in the architecture; the design review table is `docs/review.md`.

## Operating range as signed off

What the rows below hold at every corner (tt, ss_cold, ff_hot), and what they do not hold yet:

| | signed off | not yet (signoff/pending) |
|---|---|---|
| field | the weakest, VRECT = 3.0 V at ss_cold with 1 mA, to VRECT 4.5 V at ff_hot; at the strongest field (the drive that gives 7.0 V with the limiter left out) VRECT stays clamped (`limiter`, `vrect_peak`, `limit_release`, `limit_dip`, `limit_settle`, `limit_ring`), and every 5 V device stays inside its 5.5 V rating from field-on through a 1.5x step (`stress`, `stress_step`; the envelope diode's 11 V, `denv_reverse`); decode 50 us after the field falls from the strongest to the nominal drive (`decode_field_step`); power-up with 1 us and 100 us field ramps and a pattern 150 us after READY decodes as the chain does (`make dr3`, docs/dr3.md) | decode at the strongest field (`decode_strong`); VREG's ripple at 85 C, VRECT 3.0 V (57.7 mV at ff, a crossing; it also fails at ss with resistors and capacitors high, as issue 20 reports: a crossing not among make crossings' corners, not run here) |
| load | 1 mA on VREG at every corner (`bit_errors`, `ripple`); the 0 to 1 mA step (`decode_load_step`, `load_step_*`); the peak diode's headroom at both loads (`vave_headroom`, `vave_headroom_0ma`) | decode at 0 mA (`decode_0ma`) |
| index | 10% decodes with no error; the data trip (four steps deeper than the found code's, once READY is high) lies at 0.52 of the 10% dip at every corner and 0.45-0.55 over the ten samples (`trip_of_dip`, the CI run of c3037df); 14% decodes at tt and ff_hot with VREG and PGOOD held; the index range at 1 mA is 14% at tt, 10% at ss_cold and 16% at ff_hot (make index-range, docs/index-range.md) | 14% at ss_cold (`decode_14pct`, `vreg_14pct`, `pgood_14pct`: VRECT falls to 1.76 V); the transistors' minimum index at tt is 10% (9.5% fails; `index_min_tt`, limit 8%); 5% (`bit_errors_5pct`, a stretch row) |
| runs of equal bits | the 16-bit pattern's run of four | runs of 12 with a single bit after each (`decode_runs`) |
| device mismatch | the 16-bit m = 10% pattern at 1 mA decodes in six of six fixed-seed samples at tt (make chain-mc of 1f49446 (the circuit of e5188a1), docs/chain-mc.md) | decoding fails under mismatch at ss_cold and ff_hot: at ss_cold one sample of six loses a single 1 after a 0; at ff_hot three of six do not run at VRECT 4.5 V (two on the limiter's clamp, one with VRECT at 0 V; `bit_errors_mc`, `limiter_knee_mc`) |

The untrimmed demodulator (code 8, the search's reset code, in the search's mode) reads the 16-bit
pattern with no error from 2.5% of index at tt and ff_hot (2% fails); at ss_cold the staircase's lowest copy,
4.5%, already decodes, so no edge is bracketed there; at 10% it loses 3 / 2 / 3 bits at tt / ss_cold /
ff_hot, so it needs the search (the trim bench's code-8 staircase, row `untrimmed_index`, CI run of
c3037df).

## Ratings (the limit bench, no load, the drive that gives 7.0 V with the limiter left out)

The doubler's branches are each two diode-connected nfet_g5v0d10v5 in series in isolated p-wells, so each
blocks about half of VRECT plus the other branch's drop; the envelope diode is a p+/n-well junction. From
field-on in 1 us through a 1.5x step of the field, in the CI run of 38964b0 (tt / ss_cold / ff_hot;
transistors: every block from its schematic, demod_core from its extracted layout; the p-wells' row from the
rect bench, schematic):

| figure | tt | ss_cold | ff_hot | rating |
|---|---|---|---|---|
| largest gate-oxide or body voltage of any 5 V device (row `stress`, the limiter's shunt MSH at field-on) | 4.93 V | 5.04 V | 4.82 V | 5.5 V |
| the stacks' larger device (stack_top_v, stack_bot_v) | 4.07, 3.87 V | 4.23, 3.99 V | 3.92, 3.75 V | 5.5 V |
| the larger device's share of its stack (stack_split) | 0.506 | 0.509 | 0.510 | (0.5 even) |
| the envelope diode's reverse ENV - RF1 (row `denv_reverse`) | 9.19 V | 9.59 V | 8.84 V | 11 V |
| RF1's lowest point (rf1_min_v) | -3.04 V | -3.17 V | -2.89 V | (no n-well or substrate junction on RF1) |
| the p-wells' forward bias on their n+ (row `nwell_forward`, rect bench, 1 mA) | 0.18 V | 0.16 V | 0.19 V | 0.4 V |

The cost of the stacks: a drop of 2.1-2.5 V per branch at 1 mA (1.2-1.4 V with one device), so a 20-30 %
stronger field for the same VRECT, and a deeper data dip in VRECT (to 1.99 V at ss_cold, VREG ripple
45.1 mV p-p, limit 50 mV).

## The envelope model

`model/suwave_env.va` (OpenVAF) works on the EMF's envelope, with no events: coil and doubler as a source
of VRECT (drop growing with current, a tank time constant), the limiter's knee, attack and release, the
ripple follower, LDO and POR at the level that power-up needs, and demod_core's envelope detector, tap
ladder, peak detector with its bleed, and the starved inverter's trip and slew. Its parameters are fitted
at each run from four block decks at the same corner (`benches/model_fit_*.sp`, `measure/model_fit.py`);
it runs with the search logic (`rtl/sar.sv` in Icarus through d_cosim) from field-on through the search to
the patterns (`benches/model_cosim.sp`). Bench `model` compares its minimum error-free index with the
transistor chain's at tt (row `model_index`); bench `model_records` runs it over 207-bit frames (the
16-bit pattern, runs of 12, PRBS7, runs of 10) and at the found code forced one step either side.

## Noise

An estimate, not a sign-off figure: ngspice's devices are silent in a transient and it has no periodic noise
analysis, so `make noise` (benches/noise.sp, measure/noise.py, outside CI) runs a small-signal `.noise` of the
envelope inverter's input, L - VAVE, about demod_core's operating point (extracted, RF1 held at VRECT + 1.9 V
through 1 kohm, code 8 on L, M on its data tap (READY high), VAVE where its diode carries the bleed). Every
device of the network reaches it: the string's res_high_po, the envelope diode, the peak detector (MPD, the
bleed and its reference, CF) and the tap and M switches. The
inverter's own input (MPIN over its 50 nA sink, both in weak inversion) is added as two shot noises referred
by gm = I / (n Ut). The band is 10 kHz to 5 MHz: below it the noise moves slower than a 16-bit frame and is an
offset that the search trims; above it L's RC (125 kohm, 0.2 pF) and the inverter filter it. The margins are
those of the row trip_of_dip's band: the dip of L at m = 10% (L x 14.1%, the ENV dip of the trim bench at tt),
0.3 of it at 10% and 0.2 of it at 5% (a trip at 0.3 of the 10% dip; at half of it or deeper 5% is not decoded
at all).

| make noise on the tree of d693034, 2026-12-25 01:32 UTC | tt | ss_cold | ff_hot |
|---|---|---|---|
| RMS at L - VAVE, 10 kHz-5 MHz (uV) | 301 | 236 | 359 |
| of which the network / the inverter's input (uV) | 84 / 290 | 70 / 225 | 97 / 346 |
| network density at 1 MHz (nV/rtHz) | 44 | 38 | 48 |
| dip of L at 10% (mV) | 253 | 198 | 284 |
| margin at 10% / 5% (mV) | 76 / 51 | 59 / 40 | 85 / 57 |
| margin / RMS at 10% / 5% | 252 / 168 | 252 / 168 | 237 / 158 |

The trip's noise is some 150 to 250 times smaller than its margin at both indices: the bit errors and the 5%
stretch row are set by the envelope's dynamics (the peak detector's droop and the trip's place, design notes),
not by noise.

## Results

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

## Plots

- `docs/chain_tt.png`: VRECT, VREG, DATA and READY of the whole chain at tt, from the CI run of commit
  c3037df (`make chain-tt` makes it anew).
- `docs/vreg_dc.png`: VREG against VRECT at 0 and 1 mA (bench ldo_dc), `docs/ldo_loop.png`: the LDO's
  loop gain and phase at tt, 0 / 1 mA and 0 / 100 pF outside (bench ldo_loop), `docs/trip_code.png`: the
  smallest EMF index that flips DATA per trim code (bench trim), `docs/model_index.png`: bit errors over
  index, the model's beside the transistors' (bench model); all four from the run named in their captions
  (`python3 tools/plot_datasheet.py build/signoff/suwave/spec "RUN"`).
- `docs/demod_core_layout.png`: demod_core's layout (`make layout-png`); `docs/sar_layout.png`: the search
  logic placed and routed by the stock OpenROAD flow (`make flow-png`).

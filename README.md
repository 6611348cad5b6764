# Suwave

Suwave is the power and downlink front end of a passive 13.56 MHz tag, transistor-level IP in SKY130. It
takes a shunt-tuned coil to a regulated 1.8 V rail (VREG, up to 1 mA for the tag logic) and to a 1 Mbps ASK
bit stream (DATA) at a 10 % modulation index, at every corner from -40 to 85 C. Its demodulator is an
envelope amplifier with no comparator, after the RF front end for power and data telemetry of M. Lotfi
Navaii et al. (Microelectronics Journal 43, 2012, 848-856; section 3.3), made to trim itself at power-up:
a search (rtl/sar.sv) moves the envelope inverter's L rail by 16 matched taps until the inverter's trip sits
just above the peak-detected average, with the peak diode's drop cancelled by a matched device and the
peak-detector capacitor held empty until power is good.

This is a first cut: every block is first-cut transistors simulated from its schematic; corners,
mismatch, layout, the envelope model and the logic's flow come next (see `signoff/pending`).

```
            coil (bench): EMF, L = 0.3 uH, Q = 10, shunt C
   RF1 o-----------+-----------------+----------------------------------o RF2 (doubler mid node)
                   |                 |                                  |
             +-----v------+    +-----v-------+ part 2: diode chains     |
             | rect       |    | limiter     | RF1 <-> RF2              |
             | doubler    |<---+ part 1: Cs2 |                          |
             +-----+------+    | discharge   |                          |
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
written by `tools/datasheet.py` from signoff's `spec/table.md` of that run.

<!-- results: begin -->
<!-- results: end -->

The main curves (VRECT, VREG and DATA through power-up, search and both patterns at tt) are in
`docs/chain_tt.png`, from `make chain-tt`; the full datasheet is `docs/datasheet.md`.

## Use on a fresh machine

The project needs `signoff`, the project's sign-off command (installed on the machine, `signoff help`),
ngspice 45 with XSPICE, xschem, Yosys with read_slang, Icarus Verilog and the SKY130 kit under
`$PDK_ROOT`. Only `signoff run`'s last line SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that
failed is on the open list `signoff/pending`.

    make chain-tt        # the main job: the whole chain at typical, and docs/chain_tt.png of VRECT, VREG, DATA
    bash .ci/run         # installs what it uses, builds from source, runs `make test` (pytest, signoff run)

Other targets: `make` (xschem netlists and the search logic's netlists), `make sim BENCH=limit
CORNER=ss_cold` (one bench at one corner), `make test` (the tests and the sign-off, as CI runs them).

## Files

`xschem/` leaf cells (rect, limiter, ripple, ref, ldo, por, demod_core) with symbols · `spice/` the levels
above them, hand-written · `rtl/` the search logic and its synthesis scripts · `tools/` netlist writers
for the logic, the datasheet and the CI's bench times · `benches/` one plain ngspice deck per bench ·
`measure/` bit errors, search time, ripple and dip thresholds in Python · `tests/` pytest, with own cases in
`tests/cases/` · `signoff/` the configuration, the locked limits' copy and the open list · `docs/`
datasheet, review table, design notes, plots.

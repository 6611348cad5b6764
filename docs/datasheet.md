# Suwave datasheet (first cut, schematic)

Power and downlink front end of a passive 13.56 MHz tag, SKY130. Every figure is from a simulation of the
schematic (xschem netlists with junction areas; no layout is drawn yet); the run that made the table is
named above it.

## Pins

| pin | direction | domain | what |
|---|---|---|---|
| RF1, RF2 | analog | coil | coil terminals; RF2 is the doubler's mid node |
| VRECT | output | 3.0-5.0 V | rectified supply (storage 2 x 300 pF on chip) |
| VREG | output | 1.60-1.95 V | regulated rail, 0 to 1 mA for the tag logic, 800 pF on chip |
| CLK | input | VREG | 1 MHz search clock |
| PGOOD | output | VREG | power good (VREG through about 1.55 V, 50 mV hysteresis) |
| DATA | output | VREG | downlink bits, 1 on full carrier |
| READY | output | VREG | trim search done, about 37 clocks after PGOOD |
| TRIM3..TRIM0 | output | VREG | the trim code the search found |
| GND | | | ground |

## Conditions

Corners (the locked limits): tt (VRECT 4.0 V, 27 C), ss_cold (3.0 V, -40 C, resistors and capacitors
high), ff_hot (4.5 V, 85 C, low). Bench coil 0.3 uH at Q = 10 with a shunt tuning capacitor; index
m = (a - b)/a of the EMF; pattern 0100 1101 0000 1111 at 1 Mbps NRZ-L; 1 mA on VREG unless said.
Block budgets and the plan are in the architecture; the design review table is `docs/review.md`.

## Results

<!-- results: begin -->
<!-- results: end -->

## Plots

- `docs/chain_tt.png`: VRECT, VREG, DATA and READY of the whole chain at tt (`make chain-tt`).

* The chain bench's whole circuit (benches/steps.sh): coil + suwave at the EMF amplitude {emf}, the three
* patterns, the bench clock, the load on VREG and DATA's load; and the bench switch that forces VRECT to
* {vdd} in step 1 (force = 1, lon = 0: the load off). Included by benches/chain_icore.sp (step 1) and
* benches/chain_main.sp (step 3), after header.spice, cells.spice, benches/coil.inc and spice/suwave*.spice.
* pattern starts (s); the control section and the post script (chain_params.txt) use the same 60, 78 and
* 96 us. READY rose by 54 us at every corner and crossing run so far (the CI run of e001a7b, make crossings),
* and measure/chain.py fails a run whose READY rises after the first pattern's start
.param t10=60u t5=78u truns=96u
* EMF amplitude: field on in 1 us, dips of m during the 0 bits (P10, P5 are 1 in a 0 bit, 50 ns edges)
Benv ENV 0 V = {emf} * min(time/1u, 1) * (1 - 0.10*v(P10) - 0.05*v(P5) - 0.10*v(PR))
* pattern 0100 1101 0000 1111, first bit first, at t10 and at t5
Vp10 P10 0 PWL(0 0 {t10} 0 {t10+50n} 1 {t10+1u} 1 {t10+1.05u} 0 {t10+2u} 0 {t10+2.05u} 1 {t10+4u} 1
+ {t10+4.05u} 0 {t10+6u} 0 {t10+6.05u} 1 {t10+7u} 1 {t10+7.05u} 0 {t10+8u} 0 {t10+8.05u} 1 {t10+12u} 1
+ {t10+12.05u} 0)
Vp5 P5 0 PWL(0 0 {t5} 0 {t5+50n} 1 {t5+1u} 1 {t5+1.05u} 0 {t5+2u} 0 {t5+2.05u} 1 {t5+4u} 1
+ {t5+4.05u} 0 {t5+6u} 0 {t5+6.05u} 1 {t5+7u} 1 {t5+7.05u} 0 {t5+8u} 0 {t5+8.05u} 1 {t5+12u} 1
+ {t5+12.05u} 0)
* runs pattern at truns: 12 zeros, 1, 0, 12 ones, 0, 1 (PR is 1 in a 0 bit)
Vpr PR 0 PWL(0 0 {truns} 0 {truns+50n} 1 {truns+12u} 1 {truns+12.05u} 0 {truns+13u} 0 {truns+13.05u} 1
+ {truns+14u} 1 {truns+14.05u} 0 {truns+26u} 0 {truns+26.05u} 1 {truns+27u} 1 {truns+27.05u} 0)
xcoil RF1 RF2 ENV coil
xdut RF1 RF2 VRECT CLK VREG PGOOD DATA READY TRIM3 TRIM2 TRIM1 TRIM0 0 suwave_evt
* 1 MHz bench clock, 10 ns edges, through 1 kohm into the IP's clock buffer
Vclk CLKS 0 PULSE(0 {vreg} 0.5u 10n 10n 490n 1u)
Rclk CLKS CLK 1k
* the load sink on VREG (the tag logic), with 0.1 V of compliance so it does not drive VREG below ground;
* off (lon = 0) while step 1 measures the IP's own current
Bload VREG 0 I = {lon} * {iload} * tanh(max(v(VREG), 0) / 0.1)
* DATA drives the search inside the IP; outside it sees one kit flip-flop's D pin
xdload CLK DATA PGOOD 0 0 VREG VREG QD sky130_fd_sc_hd__dfrtp_1
* step 1: VRECT forced to {vdd} through a bench switch (off in steps 2 and 3)
Vforce VF 0 {vdd}
Sforce VF VRECT FCTL 0 sforce
Vfctl FCTL 0 {force}
.model sforce sw vt=0.5 vh=0.1 ron=0.1 roff=1e12

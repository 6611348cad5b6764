* The chain bench's whole circuit (benches/steps.sh): coil + suwave at the EMF amplitude that the node ENV
* gives, the bench clock, the load on VREG and DATA's load; and the bench switch that forces VRECT to {vdd}
* in step 1 (force = 1, lon = 0: the load off). The EMF source ENV and its patterns are in an include of
* their own, included just before this one: benches/chain_patterns.inc (chain_icore.sp, chain_main.sp) or
* benches/stair_patterns.inc (stair_main.sp). Included after header.spice, cells.spice, benches/coil.inc and
* spice/suwave*.spice.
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

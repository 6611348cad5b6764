* suwave: the whole front end (hand-written level above the leaf cells): rectifier, limiter and the core.
*   RF1 RF2  coil terminals (RF2 is the doubler's mid node)     VRECT  rectified supply
*   the other ports are suwave_core's (spice/suwave_core.spice, which the deck includes too)
* suwave_evt is the same with suwave_core_evt (the search logic as event-driven XSPICE gates, sar_evt).
.subckt suwave RF1 RF2 VRECT CLK VREG PGOOD DATA READY TRIM3 TRIM2 TRIM1 TRIM0 GND
* Delon doubler with its two storage capacitors
xrect RF1 RF2 VRECT GND RFT RFB rect
* two-part limiter: discharges Cs2 from its own threshold, and clamps the coil with diode chains
xlim RF1 RF2 VRECT GND RFT RFB limiter
xcore VRECT RF1 CLK VREG PGOOD DATA READY TRIM3 TRIM2 TRIM1 TRIM0 GND suwave_core
.ends suwave

.subckt suwave_evt RF1 RF2 VRECT CLK VREG PGOOD DATA READY TRIM3 TRIM2 TRIM1 TRIM0 GND
xrect RF1 RF2 VRECT GND RFT RFB rect
xlim RF1 RF2 VRECT GND RFT RFB limiter
xcore VRECT RF1 CLK VREG PGOOD DATA READY TRIM3 TRIM2 TRIM1 TRIM0 GND suwave_core_evt
.ends suwave_evt

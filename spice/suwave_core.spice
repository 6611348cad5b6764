* suwave_core: everything behind VRECT (hand-written level above the xschem leaf cells).
*   VRECT  rectified supply (from rect)          RF1   coil terminal, for the demodulator's own envelope
*   CLK    1 MHz search clock from outside        VREG  regulated 1.8 V rail (output)
*   PGOOD  power good (por)                       DATA  downlink bits, 1 on full carrier
*   READY  trim search done                       TRIM3..TRIM0  the trim code the search found
* suwave_core runs the search logic as its gate netlist `sar` (Yosys, sky130_fd_sc_hd; build/sar/sar.spice).
* suwave_core_evt is the same circuit with the same synthesised logic as event-driven XSPICE gates behind its
* kit port cells (`sar_evt`, build/sar/sar_evt.spice), for the carrier-rate benches, where the transistor
* gates would cost several times the analog circuit's time (docs/design-notes.md).

* The analog front end: ripple follower, reference, LDO, power-on reset and demodulator.
.subckt suwave_afe VRECT RF1 VREG PGOOD DATA TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11
+ TAP12 TAP13 TAP14 TAP15 READY GND
* ripple follower: VDH is VRECT less the follower's drop, without the carrier ripple and data dips
xrip VRECT VDH GND ripple
* supply-independent reference: VREF and three bias currents sourced from VDH
xref VDH VREF IB_LDO IB_POR IB_DEM GND ref
* PMOS-pass LDO: VREG = 1.75-1.80 V
xldo VDH VREF IB_LDO VREG GND ldo
* power-on reset: PGOOD high once VREG is in range; releases the search
xpor VREG VREF IB_POR PGOOD GND por
* envelope amplifier demodulator, trimmed by the one-hot TAP word; READY moves its peak detector's tap
* from the search's to the data's
xdem RF1 VREG IB_DEM PGOOD TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13
+ TAP14 TAP15 DATA GND READY demod_core
* estimated wire loads of the nets between blocks (about 0.15 fF/um of metal; no layout yet): the bias
* and reference lines run across the core (about 200 um), the trim word and DATA between the logic and the
* demodulator (about 130 um), READY and PGOOD to the demodulator and the logic (about 200 um)
Cw_VDH VDH GND 40f
Cw_VREF VREF GND 30f
Cw_IB_LDO IB_LDO GND 30f
Cw_IB_POR IB_POR GND 30f
Cw_IB_DEM IB_DEM GND 30f
Cw_PGOOD PGOOD GND 30f
Cw_READY READY GND 30f
Cw_DATA DATA GND 20f
Cw_TAP0 TAP0 GND 20f
Cw_TAP1 TAP1 GND 20f
Cw_TAP2 TAP2 GND 20f
Cw_TAP3 TAP3 GND 20f
Cw_TAP4 TAP4 GND 20f
Cw_TAP5 TAP5 GND 20f
Cw_TAP6 TAP6 GND 20f
Cw_TAP7 TAP7 GND 20f
Cw_TAP8 TAP8 GND 20f
Cw_TAP9 TAP9 GND 20f
Cw_TAP10 TAP10 GND 20f
Cw_TAP11 TAP11 GND 20f
Cw_TAP12 TAP12 GND 20f
Cw_TAP13 TAP13 GND 20f
Cw_TAP14 TAP14 GND 20f
Cw_TAP15 TAP15 GND 20f
.ends suwave_afe

.subckt suwave_core VRECT RF1 CLK VREG PGOOD DATA READY TRIM3 TRIM2 TRIM1 TRIM0 GND
xafe VRECT RF1 VREG PGOOD DATA TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13
+ TAP14 TAP15 READY GND suwave_afe
* clock input buffer on VREG (a kit inverter): the search clocks on CLKI
xclkbuf CLK GND GND VREG VREG CLKI sky130_fd_sc_hd__inv_1
* search logic: resets while PGOOD is low, CMP is DATA
xsar CLKI PGOOD DATA TRIM3 TRIM2 TRIM1 TRIM0 TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10
+ TAP11 TAP12 TAP13 TAP14 TAP15 READY VREG GND sar
.ends suwave_core

.subckt suwave_core_evt VRECT RF1 CLK VREG PGOOD DATA READY TRIM3 TRIM2 TRIM1 TRIM0 GND
xafe VRECT RF1 VREG PGOOD DATA TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13
+ TAP14 TAP15 READY GND suwave_afe
xclkbuf CLK GND GND VREG VREG CLKI sky130_fd_sc_hd__inv_1
xsar CLKI PGOOD DATA TRIM3 TRIM2 TRIM1 TRIM0 TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10
+ TAP11 TAP12 TAP13 TAP14 TAP15 READY VREG GND sar_evt
.ends suwave_core_evt

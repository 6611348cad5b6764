* sar_gates: the search's transistor gate netlist alone (build/sar/sar.spice from `make sar`, the kit's
* sky130_fd_sc_hd cell SPICE) at a chosen largest time step, for pending item sar_gates. Clock and loads as
* in suwave_core and iq: a 1 MHz bench clock with 1 ns edges through 1 kohm into the kit inverter (CLKI
* rises about 0.992 + k us, in 0.5 ns), 20 fF on DATA and each TAP. With the 10 ns edges that the benches
* had, the gates miscounted at largest steps of 5, 2, 1 and 0.5 ns, with the kit inverter alone (CLKI in
* 1.68 ns, past the Liberty's 1.5 ns max_transition) and with a clkbuf_4 after it (a sharp CLKI), and
* counted right at 0.2 ns; with 1 ns edges they count right at 2 and 5 ns (docs/design-notes.md,
* "sar_gates"). EDGE below is the bench clock's edge (1n; 10n gives the old clock).
* rst_n (PGOOD) is released at 2.3 us; cmp (DATA) is a fixed pattern whose edges lie 0.3 us or more from
* CLKI's rising edges. tb/sar_gates_tb.sv gives the RTL's sequence on the same stimulus.
*   The rule (rtl/sar.sv): READY at the 38th rising edge after the release (about 40 us); the trials read
*   DATA one clock after each code change (29.0, 32.0, 35.0, 38.0 us): 1, 0, 1, 0, so codes 8, 4, 6, 5
*   and final code 5 + 2 = 7.
* Prints, at k + 0.5 us (k = 0..45, mid-way between CLKI's rising edges), "sample k trim C ready R".
* Not a signoff bench: run by hand from the project's root after `make sar`, with $ROOT, $PDK_ROOT, the
* largest step and the edge substituted, and a start-up file like signoff's (set ngbehavior=hsa,
* num_threads=1, ng_nomodcheck, norefvalue, numdgt=10) in INIT/.spiceinit:
*   sed "s|\$ROOT|$PWD|g; s|\$PDK_ROOT|$PDK_ROOT|g; s|TMAX|5n|; s|EDGE|1n|g" benches/sar_gates.sp > RUN/run.sp
*   cd RUN && SPICE_USERINIT_DIR=INIT ngspice -b run.sp
* then diff its "sample" lines with tb/sar_gates_tb.sv's. The last measure fails when READY never rises.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/build/sar/sar.spice
.temp 27
.csparam tmax=TMAX

Vvreg VREG 0 1.8
* 1 MHz bench clock, EDGE edges, through 1 kohm, into the kit inverter as in suwave_core
Vclk CLKS 0 PULSE(0 1.8 0.5u EDGE EDGE 490n 1u)
Rclk CLKS CLK 1k
xclkbuf CLK 0 0 VREG VREG CLKI sky130_fd_sc_hd__inv_1
* PGOOD low, released at 2.3 us (1 ns edge)
Vrst RST_N 0 PWL(0 0 2.3u 0 2.301u 1.8)
* DATA: 1 (idle), then edges at 6.3, 13.1, 29.6, 32.6, 35.4, 41.3, 43.7 us (1 ns each)
Vcmp CMP 0 PWL(0 1.8 6.3u 1.8 6.301u 0 13.1u 0 13.101u 1.8 29.6u 1.8 29.601u 0 32.6u 0 32.601u 1.8
+ 35.4u 1.8 35.401u 0 41.3u 0 41.301u 1.8 43.7u 1.8 43.701u 0)
xsar CLKI RST_N CMP TRIM3 TRIM2 TRIM1 TRIM0 TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10
+ TAP11 TAP12 TAP13 TAP14 TAP15 READY VREG 0 sar
* the wire loads of suwave_core on DATA and the trim word
Cw_DATA CMP 0 20f
Cw_TAP0 TAP0 0 20f
Cw_TAP1 TAP1 0 20f
Cw_TAP2 TAP2 0 20f
Cw_TAP3 TAP3 0 20f
Cw_TAP4 TAP4 0 20f
Cw_TAP5 TAP5 0 20f
Cw_TAP6 TAP6 0 20f
Cw_TAP7 TAP7 0 20f
Cw_TAP8 TAP8 0 20f
Cw_TAP9 TAP9 0 20f
Cw_TAP10 TAP10 0 20f
Cw_TAP11 TAP11 0 20f
Cw_TAP12 TAP12 0 20f
Cw_TAP13 TAP13 0 20f
Cw_TAP14 TAP14 0 20f
Cw_TAP15 TAP15 0 20f

.control
set num_threads=1
save TRIM3 TRIM2 TRIM1 TRIM0 READY CLKI
tran 1n 46u 0 $&tmax
let k = 0
while k < 46
  let ts = k * 1u + 0.5u
  meas tran t3 find v(TRIM3) at=$&ts
  meas tran t2 find v(TRIM2) at=$&ts
  meas tran t1 find v(TRIM1) at=$&ts
  meas tran t0 find v(TRIM0) at=$&ts
  meas tran rd find v(READY) at=$&ts
  * (gt, not >: ngspice's control language takes > for a redirection)
  let code = 8 * (t3 gt 0.9) + 4 * (t2 gt 0.9) + 2 * (t1 gt 0.9) + (t0 gt 0.9)
  let r = rd gt 0.9
  let ki = k
  echo "sample $&ki trim $&code ready $&r"
  let k = k + 1
end
meas tran t_ready when v(READY)=0.9 rise=1
let ready_us = t_ready * 1e6
echo "ready at $&ready_us us"
.endc
.end

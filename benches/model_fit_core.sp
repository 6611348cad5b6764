* model fit 1 of 4 (benches/model.sh runs it): suwave_core's power-up, follower, LDO and POR, no carrier
* suwave_core_evt fed at VRECT from a bench source through 10 ohm: 0 to {vdd} in 1 us (as at field-on),
* then 10% down in 1 us from 30 us (the core's capacitance on VRECT, from the source's displacement
* current; the follower's slow filter), with 1 mA on VREG. RF1 sits at VRECT through
* 100 kohm (the demodulator's detector needs a level, not a carrier, here). measure/model_fit.py reads
* model_core.txt: the core's own current, VRECT - VDH, VREG, PGOOD's threshold and delay, the follower's
* rise at field-on and its filter.
.include header.spice
.include cells.spice
.include $ROOT/spice/suwave_core.spice
.include $ROOT/benches/xspice_options.inc
.param iload=1m
Vsrc VS 0 PWL(0 0 1u {vdd} 30u {vdd} 31u {0.9*vdd})
Rsrc VS VRECT 10
Rrf1 VRECT RF1 100k
xdut VRECT RF1 CLK VREG PGOOD DATA READY TRIM3 TRIM2 TRIM1 TRIM0 0 suwave_core_evt
Vclk CLKS 0 PULSE(0 {vreg} 0.5u 10n 10n 490n 1u)
Rclk CLKS CLK 1k
* the tag logic's load, with 0.1 V of compliance
Bload VREG 0 I = {iload} * tanh(max(v(VREG), 0) / 0.1)
.csparam iload = {iload}
.control
set wr_singlescale
set wr_vecnames
save v(VRECT) v(VREG) v(PGOOD) v(xdut.xafe.VDH) i(Vsrc)
tran 20n 40u
let isrc = -i(Vsrc)
wrdata model_core.txt v(VRECT) v(VREG) v(PGOOD) v(xdut.xafe.VDH) isrc
echo "iload = $&iload" > model_core_params.txt
.endc
.end

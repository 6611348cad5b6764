* iq: quiescent current of everything behind the rectifier (suwave_core, the search logic as transistor
* gates) at VRECT = {vdd}, no load on VREG, the 1 MHz clock running, after the search is done (READY).
* VRECT comes from a stiff bench source through 1 ohm with the storage capacitance (150 pF) on it, ramped
* from 0 in 1 us so that the core powers up and the search runs as in use; RF1 sits at VRECT through
* 10 kohm (no carrier). The figure is the mean current over 10 clock cycles, from 66 us,
* and is printed only if READY rose before then.
.include $ROOT/spice/suwave_core.spice
Vrect VR 0 PWL(0 0 1u {vdd})
Rrect VR VRECT 1
Cs VRECT 0 150p
Rrf VRECT RF1 10k
xdut VRECT RF1 CLK VREG PGOOD DATA READY TRIM3 TRIM2 TRIM1 TRIM0 0 suwave_core_evt
* 1 MHz bench clock, 10 ns edges, through 1 kohm
Vclk CLKS 0 PULSE(0 {vreg} 0.5u 10n 10n 490n 1u)
Rclk CLKS CLK 1k
.control
tran 5n 76u
meas tran t_ready when v(READY)=0.9 rise=1
meas tran irect avg i(Vrect) from=66u to=76u
meas tran vreg_v avg v(VREG) from=66u to=76u
let ready_us = t_ready * 1e6
echo "ready_us = $&ready_us"
if t_ready < 66u
  let iq_ua = -irect * 1e6
  echo "iq_ua = $&iq_ua"
else
  echo "iq not measured: READY rose at $&ready_us us, after the window's start"
end
.endc
.end

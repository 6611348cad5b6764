* startup: VRECT ramped 0 to {vdd} in 1 us and in 100 us; time for VREG to settle within 2%, PGOOD's rise and
* VREG at that rise (design review R3-4: PGOOD must not rise before VREG does; pgood_vreg_v, the lower of the two)
* suwave_core with VRECT from the bench source through 100 ohm and the 150 pF storage capacitance; the 1 mA
* load is a 1.8 kohm resistor on VREG (1 mA at 1.8 V, and no negative rail while VREG is still at 0);
* RF1 tied to VRECT through 10 kohm, CLK held low through 10 kohm. The reference and the ripple filter start
* themselves: every node begins at 0 V (uic).
.include $ROOT/spice/suwave_core.spice
.param tramp=1u
VS VSRC 0 PWL(0 0 {tramp} {vdd})
RS VSRC VRECT 100
CS VRECT 0 150p
RRF VRECT RF1 10k
RCK CLK 0 10k
xdut VRECT RF1 CLK VREG PGOOD DATA READY TRIM3 TRIM2 TRIM1 TRIM0 0 suwave_core
RL VREG 0 1.8k
.control
set num_threads=1
set worst = 0
set pgv = 10
foreach tr 1u 100u
  alterparam tramp=$tr
  reset
  if $tr = 1u
    tran 20n 120u uic
  else
    tran 50n 250u uic
  end
  let vfin = v(VREG)[length(v(VREG))-1]
  let v90 = 0.9*v(VSRC)[length(v(VSRC))-1]
  meas tran t90 when v(VRECT)=v90 rise=1
  * last time VREG is outside +-2% of its final value
  let outside = abs(v(VREG) - vfin) gt 0.02*vfin
  let tset = vecmax(time*outside)
  let settle = (tset - t90)*1e6
  let vpg = 0.5*vfin
  meas tran tpg when v(PGOOD)=vpg rise=1
  let pg_us = tpg*1e6
  meas tran vreg_pg find v(VREG) at=tpg
  if vreg_pg < $pgv
    set pgv = "$&vreg_pg"
  end
  echo "ramp $tr: VREG final $&vfin V, settle $&settle us after VRECT 90%, PGOOD rises at $&pg_us us with VREG $&vreg_pg V"
  if settle > $worst
    set worst = "$&settle"
  end
  if $tr = 1u
    echo "pgood_1us_ramp_us = $&pg_us"
  else
    echo "pgood_100us_ramp_us = $&pg_us"
  end
end
echo "settle_us = $worst"
echo "pgood_vreg_v = $pgv"
.endc
.end

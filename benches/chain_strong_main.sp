* chain_strong, part 4 of 4 (benches/steps.sh runs it): the whole circuit at the strongest field
* The whole set: coil + suwave (rect, limiter, core) at the EMF amplitude that part 1 found
* (strong_emf.inc), field on in 1 us, no load on VREG: power-up, the search from PGOOD, the 16-bit m = 10%
* pattern at t_strong (the limiter acting: row decode_strong); then the VREG load steps from 0 to 1 mA at
* t_step (10 ns edge) and the same pattern runs back to back from t_stream, 4 copies; the copy that starts
* 50 us after the step is row decode_load_step, and measure/chain.py prints the time from the step to the
* first bit from which DATA decodes for good (step_to_bit_us). Then, still at 1 mA, the field moves in 1 us
* from t_fall to the corner's nominal drive (the EMF that gives VRECT = vdd at 1 mA, found by the chain's
* own steps 1 and 2, chain_icore.sp and chain_drive.sp, run as parts 2 and 3: chain_emf.inc), and the
* 16-bit m = 10% pattern starts at t_field, 50 us after the field began to fall (design review R4-2, row
* decode_field_step).
* Simulated length: 212 us (the field's pattern ends at 211 us, its last bit read up to one bit of latency
* later; 146 us before that pattern); READY must rise before t_strong (measure/chain.py fails the run
* otherwise). The search logic runs as event-driven XSPICE gates behind its kit port cells (suwave_evt), as
* in the chain bench.
.include header.spice
.include cells.spice
.include strong_emf.inc
.include chain_emf.inc
.include $ROOT/benches/coil.inc
.include $ROOT/spice/suwave_core.spice
.include $ROOT/spice/suwave.spice
.include $ROOT/benches/xspice_options.inc

* schedule (s); the post script reads the same values from chain_params.txt. t_fall = 145 us: the stream's
* last bit ends at 144 us and is read up to one bit of latency later, before the field moves; t_field =
* t_fall + 50 us
.param t_strong=60u t_step=78u t_stream=80u t_fall=145u t_field=195u
.csparam t_strong = {t_strong}
.csparam t_step = {t_step}
.csparam t_stream = {t_stream}
.csparam t_fall = {t_fall}
.csparam t_field = {t_field}
* the load after the step: 1 mA on VREG
.param istep=1m

* ---- whole circuit ----
* EMF amplitude: field on in 1 us, dips of m = 10% during the 0 bits (P10 is 1 in a 0 bit, 50 ns edges);
* the strongest field's amplitude emf_m until t_fall, then the nominal drive emf from t_fall + 1 us (at
* ff_hot the nominal drive lies about 1% above emf_m: there the field rises by that much)
VEMFM EMFM 0 PWL(0 {emf_m} {t_fall} {emf_m} {t_fall+1u} {emf})
BENV ENV 0 V = v(EMFM) * min(time/1u, 1) * (1 - 0.10*v(P10))
* pattern 0100 1101 0000 1111 (first bit first) at t_strong, then back to back from t_stream, 4 copies,
* then once at t_field
Vp10 P10 0 PWL(0 0
+ {t_strong} 0 {t_strong+50n} 1 {t_strong+1u} 1 {t_strong+1.05u} 0 {t_strong+2u} 0 {t_strong+2.05u} 1
+ {t_strong+4u} 1 {t_strong+4.05u} 0 {t_strong+6u} 0 {t_strong+6.05u} 1 {t_strong+7u} 1 {t_strong+7.05u} 0
+ {t_strong+8u} 0 {t_strong+8.05u} 1 {t_strong+12u} 1 {t_strong+12.05u} 0
+ {t_stream} 0 {t_stream+50n} 1 {t_stream+1u} 1 {t_stream+1.05u} 0 {t_stream+2u} 0 {t_stream+2.05u} 1
+ {t_stream+4u} 1 {t_stream+4.05u} 0 {t_stream+6u} 0 {t_stream+6.05u} 1 {t_stream+7u} 1 {t_stream+7.05u} 0
+ {t_stream+8u} 0 {t_stream+8.05u} 1 {t_stream+12u} 1 {t_stream+12.05u} 0
+ {t_stream+16u} 0 {t_stream+16.05u} 1 {t_stream+17u} 1 {t_stream+17.05u} 0 {t_stream+18u} 0 {t_stream+18.05u} 1
+ {t_stream+20u} 1 {t_stream+20.05u} 0 {t_stream+22u} 0 {t_stream+22.05u} 1 {t_stream+23u} 1 {t_stream+23.05u} 0
+ {t_stream+24u} 0 {t_stream+24.05u} 1 {t_stream+28u} 1 {t_stream+28.05u} 0
+ {t_stream+32u} 0 {t_stream+32.05u} 1 {t_stream+33u} 1 {t_stream+33.05u} 0 {t_stream+34u} 0 {t_stream+34.05u} 1
+ {t_stream+36u} 1 {t_stream+36.05u} 0 {t_stream+38u} 0 {t_stream+38.05u} 1 {t_stream+39u} 1 {t_stream+39.05u} 0
+ {t_stream+40u} 0 {t_stream+40.05u} 1 {t_stream+44u} 1 {t_stream+44.05u} 0
+ {t_stream+48u} 0 {t_stream+48.05u} 1 {t_stream+49u} 1 {t_stream+49.05u} 0 {t_stream+50u} 0 {t_stream+50.05u} 1
+ {t_stream+52u} 1 {t_stream+52.05u} 0 {t_stream+54u} 0 {t_stream+54.05u} 1 {t_stream+55u} 1 {t_stream+55.05u} 0
+ {t_stream+56u} 0 {t_stream+56.05u} 1 {t_stream+60u} 1 {t_stream+60.05u} 0
+ {t_field} 0 {t_field+50n} 1 {t_field+1u} 1 {t_field+1.05u} 0 {t_field+2u} 0 {t_field+2.05u} 1
+ {t_field+4u} 1 {t_field+4.05u} 0 {t_field+6u} 0 {t_field+6.05u} 1 {t_field+7u} 1 {t_field+7.05u} 0
+ {t_field+8u} 0 {t_field+8.05u} 1 {t_field+12u} 1 {t_field+12.05u} 0)
xcoil RF1 RF2 ENV coil
xdut RF1 RF2 VRECT CLK VREG PGOOD DATA READY TRIM3 TRIM2 TRIM1 TRIM0 0 suwave_evt
* 1 MHz bench clock, 10 ns edges, through 1 kohm into the IP's clock buffer
Vclk CLKS 0 PULSE(0 {vreg} 0.5u 10n 10n 490n 1u)
Rclk CLKS CLK 1k
* the load sink on VREG (the tag logic): 0 until t_step, then 1 mA (10 ns edge), with 0.1 V of compliance
Vlstep LSTEP 0 PWL(0 0 {t_step} 0 {t_step+10n} 1)
Bload VREG 0 I = {istep} * v(LSTEP) * tanh(max(v(VREG), 0) / 0.1)
* DATA drives the search inside the IP; outside it sees one kit flip-flop's D pin
xdload CLK DATA PGOOD 0 0 VREG VREG QD sky130_fd_sc_hd__dfrtp_1

.control
set wr_singlescale
set wr_vecnames
echo "the m = 5% pattern is skipped in this bench (it stays on the chain bench)"
save v(VREG) v(DATA) v(READY) v(TRIM3) v(TRIM2) v(TRIM1) v(TRIM0) v(VRECT) v(PGOOD)
+ v(xdut.xcore.xafe.xdem.VAVE) v(xdut.xcore.xafe.xdem.M) v(xdut.xcore.xafe.xdem.ENV)
tran 2n 212u 0 2n
* VRECT settled on the clamp before the pattern, its lowest after the step, and 50 us after the step
meas tran vrect_strong_v avg v(VRECT) from=56u to=59.5u
meas tran vrect_step_min_v min v(VRECT) from=78u to=146u
meas tran vrect_after_v avg v(VRECT) from=126.5u to=128u
meas tran vreg_min_v min v(VREG) from=60u to=146u
meas tran pgood_min_v min v(PGOOD) from=56u to=146u
* VAVE and M (the divider tap it peak-detects) before the step and 50 us after it: VAVE follows M's lasting
* fall if both fall alike
meas tran vave_before_v avg v(xdut.xcore.xafe.xdem.VAVE) from=76u to=77.5u
meas tran vave_after_v avg v(xdut.xcore.xafe.xdem.VAVE) from=126.5u to=128u
meas tran m_before_v avg v(xdut.xcore.xafe.xdem.M) from=76u to=77.5u
meas tran m_after_v avg v(xdut.xcore.xafe.xdem.M) from=126.5u to=128u
* after the field's move to the nominal drive: VRECT settled before the pattern, the lowest VREG and PGOOD
meas tran vrect_field_v avg v(VRECT) from=191u to=194.5u
meas tran vreg_field_min_v min v(VREG) from=145u to=212u
meas tran pgood_field_min_v min v(PGOOD) from=145u to=212u
let vave_fall_mv = (vave_before_v - vave_after_v) * 1000
let m_fall_mv = (m_before_v - m_after_v) * 1000
echo "vave_fall_mv = $&vave_fall_mv"
echo "m_fall_mv = $&m_fall_mv"
wrdata chain_waves.txt v(VREG) v(DATA) v(READY) v(TRIM3) v(TRIM2) v(TRIM1) v(TRIM0) v(VRECT) v(PGOOD)
echo "t_strong = $&t_strong" > chain_params.txt
echo "t_step = $&t_step" >> chain_params.txt
echo "t_stream = $&t_stream" >> chain_params.txt
echo "n_copies = 4" >> chain_params.txt
echo "t_fall = $&t_fall" >> chain_params.txt
echo "t_field = $&t_field" >> chain_params.txt
.endc
.end

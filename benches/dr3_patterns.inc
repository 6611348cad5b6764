* DR3's power-up variants (benches/chain_dr3.sp): the EMF source ENV that benches/chain_whole.inc's coil
* takes, with the field switched on in a ramp of {tramp} and the chain's 16-bit m = 10% pattern
* (0100 1101 0000 1111, first bit first, 50 ns edges, as in benches/chain_patterns.inc) either at a fixed
* time {tpat} (fixed = 1: the chain's own first pattern, at 60 us) or {tgap} after READY rises (fixed = 0).
* The run folder's dr3_variant.inc (benches/dr3.sh) sets tramp, fixed, tpat and tgap before this include.
*
* Bench timer, not part of the IP: TMR rises at 1 V/us from t = 0 while READY is below mid-rail (0.9 V,
* the chain deck's READY threshold) and then holds READY's rise time in us; 1 pF and 1 uA, with 1 Tohm
* for the operating point (a 1 s time constant: 10 ns late at 100 us, which the deck's t_pat10, read from
* P10 itself, does not depend on). The current is off at t = 0, so the operating point holds TMR at 0.
Btmr 0 TMR I = (time > 0) * (v(READY) < 0.9 ? 1u : 0)
Ctmr TMR 0 1p
Rtmr TMR 0 1e12
* TAU: time into the pattern, us (negative before it)
.param tpat_us = {tpat * 1e6} tgap_us = {tgap * 1e6}
Btau TAU 0 V = time * 1e6 - ({fixed} > 0.5 ? {tpat_us} : v(TMR) + {tgap_us})
* P10 is 1 in a 0 bit: bits 0, 2-3, 6 and 8-11; each edge a 50 ns linear ramp, as the chain's PWL
Bp10 P10 0 V = min(max(v(TAU) / 0.05, 0), 1) - min(max((v(TAU) - 1) / 0.05, 0), 1)
+ + min(max((v(TAU) - 2) / 0.05, 0), 1) - min(max((v(TAU) - 4) / 0.05, 0), 1)
+ + min(max((v(TAU) - 6) / 0.05, 0), 1) - min(max((v(TAU) - 7) / 0.05, 0), 1)
+ + min(max((v(TAU) - 8) / 0.05, 0), 1) - min(max((v(TAU) - 12) / 0.05, 0), 1)
* EMF amplitude: field on in a linear ramp of {tramp}, dips of 10% in the 0 bits
Benv ENV 0 V = {emf} * min(time / {tramp}, 1) * (1 - 0.10 * v(P10))

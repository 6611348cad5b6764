* The chain bench's patterns (benches/steps.sh): the EMF source ENV that benches/chain_whole.inc's coil
* takes, with the three patterns of the chain. Included by benches/chain_icore.sp (step 1, emf = 0: no
* carrier) and benches/chain_main.sp (step 3) just before chain_whole.inc; the staircases (stair_main.sp,
* chain_index.sp) take the same circuit with their own patterns in its place.
* pattern starts (s); the control section and the post script (chain_params.txt) use the same 60, 78 and
* 96 us. READY rose by 54 us at every corner and crossing run so far (the CI run of e001a7b, make crossings),
* and measure/chain.py fails a run whose READY rises after the first pattern's start.
* t14 = 126 us: the 16-bit pattern at m = 14% (ISO/IEC 14443 type B's upper bound; design review R4-7,
* row decode_14pct) after the runs pattern, whose last 0 ends at 123 us: 3 us of full carrier before it,
* one more than between the other patterns, for VREG after the runs' last dip
.param t10=60u t5=78u truns=96u t14=126u
* EMF amplitude: field on in 1 us, dips of m during the 0 bits (P10, P5 are 1 in a 0 bit, 50 ns edges)
Benv ENV 0 V = {emf} * min(time/1u, 1) * (1 - 0.10*v(P10) - 0.05*v(P5) - 0.10*v(PR) - 0.14*v(P14))
* pattern 0100 1101 0000 1111, first bit first, at t10, t5 and t14
Vp10 P10 0 PWL(0 0 {t10} 0 {t10+50n} 1 {t10+1u} 1 {t10+1.05u} 0 {t10+2u} 0 {t10+2.05u} 1 {t10+4u} 1
+ {t10+4.05u} 0 {t10+6u} 0 {t10+6.05u} 1 {t10+7u} 1 {t10+7.05u} 0 {t10+8u} 0 {t10+8.05u} 1 {t10+12u} 1
+ {t10+12.05u} 0)
Vp5 P5 0 PWL(0 0 {t5} 0 {t5+50n} 1 {t5+1u} 1 {t5+1.05u} 0 {t5+2u} 0 {t5+2.05u} 1 {t5+4u} 1
+ {t5+4.05u} 0 {t5+6u} 0 {t5+6.05u} 1 {t5+7u} 1 {t5+7.05u} 0 {t5+8u} 0 {t5+8.05u} 1 {t5+12u} 1
+ {t5+12.05u} 0)
* runs pattern at truns: 12 zeros, 1, 0, 12 ones, 0, 1 (PR is 1 in a 0 bit)
Vpr PR 0 PWL(0 0 {truns} 0 {truns+50n} 1 {truns+12u} 1 {truns+12.05u} 0 {truns+13u} 0 {truns+13.05u} 1
+ {truns+14u} 1 {truns+14.05u} 0 {truns+26u} 0 {truns+26.05u} 1 {truns+27u} 1 {truns+27.05u} 0)
* the 16-bit pattern again at m = 14% from t14 (P14 is 1 in a 0 bit)
Vp14 P14 0 PWL(0 0 {t14} 0 {t14+50n} 1 {t14+1u} 1 {t14+1.05u} 0 {t14+2u} 0 {t14+2.05u} 1 {t14+4u} 1
+ {t14+4.05u} 0 {t14+6u} 0 {t14+6.05u} 1 {t14+7u} 1 {t14+7.05u} 0 {t14+8u} 0 {t14+8.05u} 1 {t14+12u} 1
+ {t14+12.05u} 0)

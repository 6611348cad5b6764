* The chain bench's patterns (benches/steps.sh): the EMF source ENV that benches/chain_whole.inc's coil
* takes, with the three patterns of the chain. Included by benches/chain_icore.sp (step 1, emf = 0: no
* carrier) and benches/chain_main.sp (step 3) just before chain_whole.inc; the staircase (stair_main.sp)
* takes the same circuit with benches/stair_patterns.inc in its place.
* pattern starts (s); the control section and the post script (chain_params.txt) use the same 60, 78 and
* 96 us. READY rose by 54 us at every corner and crossing run so far (the CI run of e001a7b, make crossings),
* and measure/chain.py fails a run whose READY rises after the first pattern's start
.param t10=60u t5=78u truns=96u
* EMF amplitude: field on in 1 us, dips of m during the 0 bits (P10, P5 are 1 in a 0 bit, 50 ns edges)
Benv ENV 0 V = {emf} * min(time/1u, 1) * (1 - 0.10*v(P10) - 0.05*v(P5) - 0.10*v(PR))
* pattern 0100 1101 0000 1111, first bit first, at t10 and at t5
Vp10 P10 0 PWL(0 0 {t10} 0 {t10+50n} 1 {t10+1u} 1 {t10+1.05u} 0 {t10+2u} 0 {t10+2.05u} 1 {t10+4u} 1
+ {t10+4.05u} 0 {t10+6u} 0 {t10+6.05u} 1 {t10+7u} 1 {t10+7.05u} 0 {t10+8u} 0 {t10+8.05u} 1 {t10+12u} 1
+ {t10+12.05u} 0)
Vp5 P5 0 PWL(0 0 {t5} 0 {t5+50n} 1 {t5+1u} 1 {t5+1.05u} 0 {t5+2u} 0 {t5+2.05u} 1 {t5+4u} 1
+ {t5+4.05u} 0 {t5+6u} 0 {t5+6.05u} 1 {t5+7u} 1 {t5+7.05u} 0 {t5+8u} 0 {t5+8.05u} 1 {t5+12u} 1
+ {t5+12.05u} 0)
* runs pattern at truns: 12 zeros, 1, 0, 12 ones, 0, 1 (PR is 1 in a 0 bit)
Vpr PR 0 PWL(0 0 {truns} 0 {truns+50n} 1 {truns+12u} 1 {truns+12.05u} 0 {truns+13u} 0 {truns+13.05u} 1
+ {truns+14u} 1 {truns+14.05u} 0 {truns+26u} 0 {truns+26.05u} 1 {truns+27u} 1 {truns+27.05u} 0)

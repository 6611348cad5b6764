* The staircase's patterns (benches/stair_main.sp): the EMF source ENV that benches/chain_whole.inc's coil
* takes, in the place of the chain's benches/chain_patterns.inc. The 16-bit pattern 0100 1101 0000 1111
* (first bit first, 1 Mbps NRZ-L, 1 = full carrier, 50 ns edges, as the chain's) up to 13 times back to back
* from tstair, copy k from tstair + (k-1)*tper, each at its own index mk, 2 us of idle carrier between copies.
* tstair = 60 us, the chain's own start: READY rose by 54 us at every corner and crossing run so far (49.0 us
* here at tt), measure/stair.py fails a run whose READY rises after it, and the first copy is then the
* chain's m = 10% pattern, the same waveform at the same time (a cross-check of the two benches). tper =
* 18 us: 16 bits and 2 us of idle carrier, as between the chain's 10% and 5% patterns (60 and 78 us); each
* copy ends on four 1 bits, so the next one's first 0 comes after 6 us of full carrier.
.param tstair=60u tper=18u
* indices, high to low, as the chain runs its 10% and then its 5% pattern: m1..m13 and their count nstair
* come from stair_indices.inc in the run folder (stair_main.sp includes it), which benches/model.sh writes
* with measure/model_index.py place after the model's own staircase: 10%, then every 0.5 pp from 1.5 pp
* above the model's minimum error-free index down to 1.0 pp below it (2 pp apart between), or the full
* 10% to 4% by 0.5 pp where the model's edge is not bracketed (design review R4-5). Unused steps are 0 (no
* dip). History: a first run at 10, 9, 8, 7, 6 and 5% (tt, 2026-12-23 18:29) read 0, 1, 1, 2, 4 and 7
* errors; the fixed 10 / 9.5 / 9 / 8% that followed left the edge 1 pp wide when 9% failed (R4-5).
* EMF amplitude: field on in 1 us, a dip of the copy's index PM during the 0 bits (PS is 1 in a 0 bit);
* at m1 = 0.10 the first copy is the chain's m = 10% pattern at 60 us, the same waveform
Benv ENV 0 V = {emf} * min(time/1u, 1) * (1 - v(PM) * v(PS))
* the pattern and its 2 us of idle carrier, repeated from tstair (r=0: the whole list again every tper)
Vps PS 0 PWL(0 0 50n 1 1u 1 1.05u 0 2u 0 2.05u 1 4u 1 4.05u 0 6u 0 6.05u 1 7u 1 7.05u 0 8u 0 8.05u 1
+ 12u 1 12.05u 0 {tper} 0) r=0 td={tstair}
* the index of the copy under way, stepped 1 us into each idle gap (PS is 0 there), 0 after copy 13
Vpm PM 0 PWL(0 {m1} {tstair+tper-1u} {m1} {tstair+tper-0.99u} {m2}
+ {tstair+2*tper-1u} {m2} {tstair+2*tper-0.99u} {m3} {tstair+3*tper-1u} {m3} {tstair+3*tper-0.99u} {m4}
+ {tstair+4*tper-1u} {m4} {tstair+4*tper-0.99u} {m5} {tstair+5*tper-1u} {m5} {tstair+5*tper-0.99u} {m6}
+ {tstair+6*tper-1u} {m6} {tstair+6*tper-0.99u} {m7} {tstair+7*tper-1u} {m7} {tstair+7*tper-0.99u} {m8}
+ {tstair+8*tper-1u} {m8} {tstair+8*tper-0.99u} {m9} {tstair+9*tper-1u} {m9} {tstair+9*tper-0.99u} {m10}
+ {tstair+10*tper-1u} {m10} {tstair+10*tper-0.99u} {m11}
+ {tstair+11*tper-1u} {m11} {tstair+11*tper-0.99u} {m12}
+ {tstair+12*tper-1u} {m12} {tstair+12*tper-0.99u} {m13}
+ {tstair+13*tper-1u} {m13} {tstair+13*tper-0.99u} 0)

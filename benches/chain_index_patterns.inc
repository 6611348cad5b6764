* The index range's patterns (benches/chain_index_main.sp, `make index-range`): the EMF source ENV that
* benches/chain_whole.inc's coil takes, in the place of the chain's benches/chain_patterns.inc. The 16-bit
* pattern 0100 1101 0000 1111 (first bit first, 1 Mbps NRZ-L, 1 = full carrier, 50 ns edges, as the chain's)
* eight times from tstair, copy k from tstair + (k-1)*tper at its own index mk, rising (design review R4-7:
* the deepest index). tstair = 60 us, the chain's own start (READY rose by 54 us at every corner and crossing
* run so far; measure/index_range.py fails a run whose READY rises after it), so the first copy is the
* chain's m = 10% pattern, the same waveform at the same time. tper = 20 us: 16 bits and 4 us of full
* carrier, so with the copy's last four 1 bits VREG, VRECT and VAVE have 8 us to recover before the next
* copy's first 0 (the chain leaves 2 us between its patterns at 5-10%; the deeper dips here take VRECT
* further down).
.param tstair=60u tper=20u
* indices, low to high: 10% (the locked rows'), 2 pp steps to 20% (14%: ISO/IEC 14443 type B's upper bound),
* then 25 and 30%
.param m1=0.10 m2=0.12 m3=0.14 m4=0.16 m5=0.18 m6=0.20 m7=0.25 m8=0.30
* EMF amplitude: field on in 1 us, a dip of the copy's index PM during the 0 bits (PS is 1 in a 0 bit)
Benv ENV 0 V = {emf} * min(time/1u, 1) * (1 - v(PM) * v(PS))
* the pattern and its 4 us of idle carrier, repeated from tstair (r=0: the whole list again every tper)
Vps PS 0 PWL(0 0 50n 1 1u 1 1.05u 0 2u 0 2.05u 1 4u 1 4.05u 0 6u 0 6.05u 1 7u 1 7.05u 0 8u 0 8.05u 1
+ 12u 1 12.05u 0 {tper} 0) r=0 td={tstair}
* the index of the copy under way, stepped 2 us into each idle gap (PS is 0 there), 0 after the last copy
Vpm PM 0 PWL(0 {m1} {tstair+tper-2u} {m1} {tstair+tper-1.99u} {m2} {tstair+2*tper-2u} {m2}
+ {tstair+2*tper-1.99u} {m3} {tstair+3*tper-2u} {m3} {tstair+3*tper-1.99u} {m4} {tstair+4*tper-2u} {m4}
+ {tstair+4*tper-1.99u} {m5} {tstair+5*tper-2u} {m5} {tstair+5*tper-1.99u} {m6} {tstair+6*tper-2u} {m6}
+ {tstair+6*tper-1.99u} {m7} {tstair+7*tper-2u} {m7} {tstair+7*tper-1.99u} {m8} {tstair+8*tper-2u} {m8}
+ {tstair+8*tper-1.99u} 0)

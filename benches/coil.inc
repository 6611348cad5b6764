* Bench coil (not part of the IP): the reader's field as an EMF in series with the coil's L and R, and the
* shunt tuning capacitor across RF1-RF2. L = 0.3 uH, Q = 10 at 13.56 MHz: R = 2*pi*f*L/10 = 2.56 ohm.
* Ctune = 459 pF (resonance with 0.3 uH at 13.56 MHz) less the IP's input capacitance at the typical corner:
* rect + limiter + suwave_afe measured 0.257 pF across RF1-RF2 (AC at 13.56 MHz, VRECT 4.0 V, RF1 = RF2 = 2.0 V,
* tt), so 458.7 pF; the drive searches absorb the rest of the large-signal detuning.
* ENV is the EMF amplitude in volts, drawn by the bench (a PWL source): m = (a - b)/a is set there, with
* 50 ns edges. RF2 is the doubler's mid node (the coil's return).
.subckt coil RF1 RF2 ENV
.param fc=13.56e6 lcoil=0.3u rcoil=2.556 ctune=458.7p
Bemf e1 RF2 V = v(ENV)*sin(2*3.141592653589793*fc*time)
Rs e1 e2 {rcoil}
Ls e2 RF1 {lcoil}
Ct RF1 RF2 {ctune}
.ends coil

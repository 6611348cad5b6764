* model fit 2 of 4 (benches/model.sh runs it): the limiter's knee, attack and release
* The limiter alone, VRECT from a bench source; RF1, RF2 and the rect's middle nodes RFT and RFB at half
* VRECT from one source (its part 2, from RFT and RFB to RF2, then carries nothing; part 1 discharges RF2). The shunt current is the RF2 source's.
* DC: VRECT from 3 to 6.5 V (the knee at 10 uA and the slope). Transient: vdd, up to vdd + 0.9 V at 5 us
* (attack), back to vdd at 15 us (release, watched to 95 us). measure/model_fit.py reads both files.
.include header.spice
.include cells.spice
Vr VRECT 0 dc 4 PWL(0 {vdd} 5u {vdd} 5.05u {vdd+0.9} 15u {vdd+0.9} 15.05u {vdd})
Bh RFH 0 V = v(VRECT) / 2
Vh RFH RF2 0
Rrf RF2 RF1 1
Rrft RF2 RFT 1
Rrfb RF2 RFB 1
xlim RF1 RF2 VRECT 0 RFT RFB limiter
.control
set wr_singlescale
set wr_vecnames
dc Vr 3 6.5 0.01
let ish = i(Vh)
wrdata model_lim_dc.txt ish
tran 20n 95u
let ish = i(Vh)
wrdata model_lim_tran.txt v(VRECT) ish
.endc
.end

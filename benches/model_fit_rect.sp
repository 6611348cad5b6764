* model fit 3 of 4 (benches/model.sh runs it): the coil and doubler as a source of VRECT
* The bench coil (benches/coil.inc) and rect, loaded from VRECT by a current sink of {iload} plus the
* core's own current (model_core.inc, from fit 1). The EMF amplitude steps through 0.9 e1 (0-8 us), e1
* (8-14 us), e1 with {iload} halved (14-20 us; VRECT's rise gives its time constant), e1 with the load
* back (20-26 us), then a 10% dip for 1 us at 26 us (the tank's time constant, from VRECT's fall).
* e1 = 0.44 V lies within 15% of the drives that give VRECT = vdd at 1 mA at the three corners (0.39-0.46
* V, benches/chain_drive.sp); measure/model_fit.py fits a straight line through these points, so they stay
* near that drive and load. At the chain's 2 ns step: VRECT depends on the time step.
.include header.spice
.include cells.spice
.include model_core.inc
.include $ROOT/benches/coil.inc
.options klu
.param iload=1m emf_fit=0.44
Vemf ENV 0 PWL(0 0 1u {0.9*emf_fit} 8u {0.9*emf_fit} 8.05u {emf_fit} 26u {emf_fit} 26.05u {0.9*emf_fit}
+ 27u {0.9*emf_fit} 27.05u {emf_fit})
xcoil RF1 RF2 ENV coil
xrect RF1 RF2 VRECT 0 RFT RFB rect
Vlsh LSH 0 PWL(0 1 14u 1 14.05u 0.5 20u 0.5 20.05u 1)
Bload VRECT 0 I = ({iload} * v(LSH) + {icore}) * tanh(max(v(VRECT), 0) / 0.1)
.control
set wr_singlescale
set wr_vecnames
save v(VRECT) v(RF1) v(ENV) v(LSH)
tran 2n 30u 0 2n
wrdata model_rect.txt v(VRECT) v(RF1) v(ENV) v(LSH)
.endc
.end

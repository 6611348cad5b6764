* model run with the trim code forced (benches/model.sh runs it): model/suwave_env.va at the corner's fitted
* parameters with TAP{code} held at VREG level from the start and no logic, from field-on to the stimulus's
* patterns (model_stim.inc, measure/model_index.py), for the minimum error-free index at that code.
.include model_params.inc
.include model_run.inc
.include model_stim.inc
.include $ROOT/benches/model_env.inc
VT0 TAP0 0 {vreg*(code==0)}
VT1 TAP1 0 {vreg*(code==1)}
VT2 TAP2 0 {vreg*(code==2)}
VT3 TAP3 0 {vreg*(code==3)}
VT4 TAP4 0 {vreg*(code==4)}
VT5 TAP5 0 {vreg*(code==5)}
VT6 TAP6 0 {vreg*(code==6)}
VT7 TAP7 0 {vreg*(code==7)}
VT8 TAP8 0 {vreg*(code==8)}
VT9 TAP9 0 {vreg*(code==9)}
VT10 TAP10 0 {vreg*(code==10)}
VT11 TAP11 0 {vreg*(code==11)}
VT12 TAP12 0 {vreg*(code==12)}
VT13 TAP13 0 {vreg*(code==13)}
VT14 TAP14 0 {vreg*(code==14)}
VT15 TAP15 0 {vreg*(code==15)}
* the search done: the data mode's M (READY high) from the start
VRDY READY 0 {vreg}
.control
pre_osdi suwave_env.osdi
set wr_singlescale
set wr_vecnames
* 12 digits: a run of 1.8 ms can take steps finer than 8 digits of its time tell apart
set numdgt=12
save v(VREG) v(DATA) v(VRECT) v(PGOOD)
tran 10n $&tstop 0 20n
wrdata model_waves.txt v(VREG) v(DATA) v(VRECT) v(PGOOD)
.endc
.end

* model run with the search logic (benches/model.sh runs it, once per stimulus, each in its own ngspice
* process: d_cosim's Icarus runs once per process, tool notes): model/suwave_env.va at the corner's fitted
* parameters, rtl/sar.sv in Icarus through d_cosim (build/model/sar.vvp, copied into the run folder by
* benches/model.sh), from field-on through the search to the stimulus's patterns (model_stim.inc, written
* by measure/model_index.py with its schedule).
.include model_params.inc
.include model_run.inc
.include model_stim.inc
.include $ROOT/benches/model_env.inc
* the search logic: inputs clk, rst_n (PGOOD), cmp (DATA); outputs trim[3:0], tap[15:0], ready
adut [dclk drst dcmp] [dt3 dt2 dt1 dt0 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 drdy] sar_cosim
.model sar_cosim d_cosim simulation="ivlng" sim_args=["sar.vvp"]
adac [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 dt3 dt2 dt1 dt0 drdy]
+ [TAP15 TAP14 TAP13 TAP12 TAP11 TAP10 TAP9 TAP8 TAP7 TAP6 TAP5 TAP4 TAP3 TAP2 TAP1 TAP0 TRIM3 TRIM2 TRIM1
+ TRIM0 READY] model_dac
.model model_dac dac_bridge out_low=0 out_high={vreg} t_rise=1n t_fall=1n
.control
pre_osdi suwave_env.osdi
set wr_singlescale
set wr_vecnames
* 12 digits: a run of 1.8 ms can take steps finer than 8 digits of its time tell apart
set numdgt=12
save v(VREG) v(DATA) v(READY) v(TRIM3) v(TRIM2) v(TRIM1) v(TRIM0) v(VRECT) v(PGOOD)
tran 10n $&tstop 0 20n
wrdata model_waves.txt v(VREG) v(DATA) v(READY) v(TRIM3) v(TRIM2) v(TRIM1) v(TRIM0) v(VRECT) v(PGOOD)
.endc
.end

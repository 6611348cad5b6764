* The envelope model's bench circuit (benches/model_cosim.sp, benches/model_forced.sp): model/suwave_env.va
* with the parameters that measure/model_fit.py wrote for this corner (model_params.inc, m_*), fed by the
* EMF envelope ENV of the run's stimulus (model_stim.inc, measure/model_index.py), loaded with {iload} on
* VREG as the chain is, with the chain's 1 MHz clock and DATA read by the logic through a bridge at half
* of VREG. The model's own parameters not listed here keep their design values (model/suwave_env.va).
.model suwave_m suwave_env k_a={m_k_a} tau_t={m_tau_t} v_d0={m_v_d0} r_d={m_r_d} r_s={m_r_s} c_r={m_c_r} c_core={m_c_core}
+ v_k={m_v_k} v_sl={m_v_sl} g_lim={m_g_lim} tau_att={m_tau_att} tau_rel={m_tau_rel} v_fol={m_v_fol}
+ tau_rip={m_tau_rip} tau_fup={m_tau_fup} v_reg={m_v_reg} tau_ldo={m_tau_ldo} i_q={m_i_q}
+ v_pg={m_v_pg} v_env={m_v_env} k_env={m_k_env} tau_env={m_tau_env} tau_env_up={m_tau_env_up} f_m={m_f_m} f0={m_f0}
+ f1={m_f1} f2={m_f2} f3={m_f3} f4={m_f4} f5={m_f5} f6={m_f6} f7={m_f7} f8={m_f8} f9={m_f9}
+ f10={m_f10} f11={m_f11} f12={m_f12} f13={m_f13} f14={m_f14} f15={m_f15} v_pd={m_v_pd}
+ droop={m_droop} n_vt={m_n_vt} tau_m={m_tau_m} v_in={m_v_in} c_in={m_c_in} n_in={m_n_in}
+ slew_inv={m_slew_inv}
Nenv ENV VRECT VREG PGOOD DATA TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13
+ TAP14 TAP15 0 READY suwave_m
* the tag logic's load on VREG, with 0.1 V of compliance (as benches/chain_whole.inc)
Bload VREG 0 I = {iload} * tanh(max(v(VREG), 0) / 0.1)
* 1 MHz clock, 10 ns edges, as the chain's
Vclk CLK 0 PULSE(0 {vreg} 0.5u 10n 10n 490n 1u)
* the logic's inputs: clock, PGOOD (its reset) and DATA (its comparator), each at half of VREG
aadc [CLK PGOOD DATA] [dclk drst dcmp] model_adc
.model model_adc adc_bridge in_low={vreg/2} in_high={vreg/2}

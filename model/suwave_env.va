// suwave_env: Suwave's envelope model, coil EMF to DATA, for the search logic and long records.
//
// Continuous time and no events (OpenVAF): every state is a node with a ddt() and every switch a smooth
// function, so ngspice steps it at the envelope's pace, not the carrier's. Voltages are the carrier's
// envelope: EMF is the coil's EMF amplitude, RF1 the peak of the coil terminal RF1. The parameters come
// from block simulations of the transistors at the same corner (measure/model_fit.py); their defaults are the
// typical corner's round figures, for a first run only.
//
// Ports:  EMF    EMF amplitude of the bench coil (input, V)
//         VRECT  rectified supply (an inout node: a bench may load it)
//         VREG   regulated rail (the tag logic's load is a current sink outside)
//         PGOOD  power good, 0 or VREG
//         DATA   downlink bits, 1 (VREG) on full carrier
//         TAP0..TAP15  the one-hot trim word from the logic (a tap is on above half of VREG)
//         GND
//         READY  the search is done (input, 0 or VREG): the peak detector's input M moves from tap N7 to N3
`include "constants.vams"
`include "disciplines.vams"

module suwave_env(EMF, VRECT, VREG, PGOOD, DATA,
                  TAP0, TAP1, TAP2, TAP3, TAP4, TAP5, TAP6, TAP7,
                  TAP8, TAP9, TAP10, TAP11, TAP12, TAP13, TAP14, TAP15, GND, READY);
  input EMF, READY; inout VRECT, VREG; output PGOOD, DATA;
  input TAP0, TAP1, TAP2, TAP3, TAP4, TAP5, TAP6, TAP7, TAP8, TAP9, TAP10, TAP11, TAP12, TAP13, TAP14, TAP15;
  inout GND;
  electrical EMF, VRECT, VREG, PGOOD, DATA, GND, READY;
  electrical TAP0, TAP1, TAP2, TAP3, TAP4, TAP5, TAP6, TAP7, TAP8, TAP9, TAP10, TAP11, TAP12, TAP13, TAP14, TAP15;
  // states: tank envelope, limiter sense, follower filter, LDO output stage, POR, ENV, VAVE, inverter OUT
  electrical AOC, SLIM, FRIP, LDOT, PG, ENV, VAVE, OUT;

  // ---- coil and doubler: RF1's open-circuit peak AOC follows the EMF with the tank's time constant; the
  // doubler charges VRECT through r_s + r_d once AOC exceeds VRECT by its drop v_d0; RF1's peak is AOC less
  // r_s's drop
  parameter real k_a = 10.4;          // RF1 peak per volt of EMF, no rectifier current
  parameter real tau_t = 0.25e-6;     // tank envelope time constant (2Q/w = 0.23 us for Q 10)
  parameter real v_d0 = 1.3;          // RF1 peak above VRECT while the doubler conducts: v_d0 + r_d irect
  parameter real r_d = 300;           // (the diodes' drop grows with their current)
  parameter real r_s = 2.0e3;         // source resistance behind the doubler (8QwL)
  parameter real c_r = 150e-12;       // VRECT's capacitance in the doubler (Cs1, Cs2)
  parameter real c_core = 100e-12;    // the core's own capacitance on VRECT
  parameter real v_sd = 0.02;         // the diodes' smoothing voltage
  // ---- limiter: a shunt from VRECT whose sense SLIM follows VRECT fast up (attack) and slowly down
  // (release); above its knee v_k the shunt is a conductance g_lim, and the knee is v_sl wide
  parameter real v_k = 5.0;           // where the shunt's straight line meets zero current
  parameter real v_sl = 0.02;         // the knee's width
  parameter real g_lim = 25e-3;       // the shunt's conductance above the knee
  parameter real tau_att = 0.3e-6;
  parameter real tau_rel = 40e-6;
  // ---- ripple follower, LDO and POR, at the level that power-up needs
  parameter real v_fol = 1.0;         // VRECT less VDH, settled
  parameter real tau_rip = 10e-6;     // follower filter, falling
  parameter real tau_fup = 1e-6;      // follower filter, rising (its fast path at field-on)
  parameter real v_reg = 1.78;        // VREG, settled
  parameter real v_do = 0.15;         // LDO dropout: VREG <= VDH - v_do
  parameter real r_o = 20;            // LDO output resistance (load regulation)
  parameter real c_o = 100e-12;       // VREG capacitance; with r_o, the LDO's settling
  parameter real tau_ldo = 2e-6;      // LDO start-up: VREG's rise time constant
  parameter real i_q = 45e-6;         // the core's quiescent current from VRECT
  parameter real v_pg = 1.52;         // VREG at which PGOOD rises
  parameter real v_hys = 0.05;        // PGOOD hysteresis: the POR's design value, not fitted
  // ---- demodulator: ENV is a peak detector on RF1 (drop v_env) discharged by the string (tau_env); the
  // string puts L = f_code ENV on the inverter's source and M = f_m ENV on the peak detector, whose diode
  // (drop v_pd at the bleed current i_bl, slope n_vt) charges CF; the starved inverter pulls OUT towards L
  // while L - VAVE exceeds v_in and towards 0 otherwise, at slew_inv at most; DATA is OUT through the buffer
  parameter real v_env = 1.45;        // the detector's drop, RF1 - ENV: v_env + k_env ENV (the body effect)
  parameter real k_env = 0.0;
  parameter real tau_env = 0.8e-6;    // ENV's fall, R_string x CENV
  parameter real tau_env_up = 20e-9;  // ENV's rise through the diode
  parameter real f_m = 0.356;         // M / ENV in the search (M on N7); in data M is on N3: f_m - (f7 - f3)
  parameter real f0 = 0.3294, f1 = 0.3331, f2 = 0.3369, f3 = 0.3406, f4 = 0.3444, f5 = 0.3481;
  parameter real f6 = 0.3519, f7 = 0.3556, f8 = 0.3594, f9 = 0.3631, f10 = 0.3669, f11 = 0.3706;
  parameter real f12 = 0.3744, f13 = 0.3781, f14 = 0.3819, f15 = 0.3856;
  parameter real v_pd = 0.60;         // peak diode's drop at the bleed current: VAVE = M - v_pd, settled
  parameter real droop = 20e3;        // i_bl / CF (V/s): VAVE's fall with the diode off
  parameter real n_vt = 0.036;        // diode's subthreshold slope (V per e-fold)
  parameter real tau_m = 0.4e-6;      // CF charged through M's string resistance, far from settled
  parameter real v_in = 0.58;         // the inverter trips where L - VAVE = v_in + c_in L
  parameter real c_in = 0.0;          // (the carrier's ripple on L, which grows with L, moves the trip)
  parameter real n_in = 0.036;        // inverter input's subthreshold slope
  parameter real slew_inv = 6e6;      // OUT's fall at the starving current (V/s)
  parameter real v_buf = 0.8;         // the buffer's input threshold
  parameter real t_rst = 20e-9;       // VAVE's reset time constant while PGOOD is low

  real aoc, vr, irect, rf1, ilim, sl, tau_s, frip, vdh, vtgt, pg, vreg, ireg, env, m, l, vave, out;
  real fsum, wsum, w, x, ichg, iout, vt;

  analog function real softplus;      // smooth max(x, 0), of width s
    input x, s; real x, s;
    softplus = (x > 30 * s) ? x : s * ln(1 + exp(x / s));
  endfunction
  analog function real sigm;          // smooth step from 0 to 1, of width s
    input x, s; real x, s;
    sigm = 0.5 * (1 + tanh(x / s));
  endfunction

  analog begin
    aoc = V(AOC, GND); vr = V(VRECT, GND); sl = V(SLIM, GND); frip = V(FRIP, GND);
    pg = V(PG, GND); vreg = V(VREG, GND); env = V(ENV, GND); vave = V(VAVE, GND); out = V(OUT, GND);

    // coil and doubler
    I(AOC, GND) <+ (aoc - k_a * V(EMF, GND)) + tau_t * ddt(aoc);
    irect = softplus(aoc - v_d0 - vr, v_sd) / (r_s + r_d);
    rf1 = aoc - r_s * irect;

    // limiter
    tau_s = tau_rel + (tau_att - tau_rel) * sigm(vr - sl, 0.01);
    I(SLIM, GND) <+ (sl - vr) + tau_s * ddt(sl);
    ilim = g_lim * softplus(sl - v_k, v_sl);

    // ripple follower: VDH follows VRECT's filtered level FRIP less the follower's drop
    I(FRIP, GND) <+ (frip - vr) + (tau_rip + (tau_fup - tau_rip) * sigm(vr - frip, 0.01)) * ddt(frip);
    vdh = softplus(frip - v_fol, 0.02);
    // LDO: VREG's target is v_reg, or VDH less the dropout; the output stage only sources current
    // (the reference and the loop start with tau_ldo: LDOT is the target as the loop sees it)
    vtgt = v_reg - softplus(v_reg - (vdh - v_do), 0.02);
    I(LDOT, GND) <+ (V(LDOT, GND) - vtgt) + tau_ldo * ddt(V(LDOT, GND));
    ireg = softplus(V(LDOT, GND) - vreg, 0.005) / r_o;
    I(VREG, GND) <+ -ireg + c_o * ddt(vreg);
    // POR: PG is PGOOD's state (0..1): it rises at v_pg and falls at v_pg - v_hys, moving in 50 ns
    I(PG, GND) <+ (pg - sigm(vreg - v_pg + v_hys * pg, 0.005)) + 50e-9 * ddt(pg);
    V(PGOOD, GND) <+ vreg * pg;

    // VRECT: the doubler's current in, the core's own, the limiter's and the LDO's current out
    I(VRECT, GND) <+ (c_r + c_core) * ddt(vr) - irect + ilim + ireg + i_q * sigm(vr - 1.0, 0.1);

    // demodulator
    // (the diode's conduction needs env tau_env_up / tau_env of overdrive to hold ENV up against the string:
    // that much is taken off the drop, so that ENV settles at RF1 - v_env - k_env ENV, as the fit measured)
    I(ENV, GND) <+ (env - (tau_env / tau_env_up) * softplus(rf1 - v_env - k_env * env - env * (1 - tau_env_up / tau_env), 0.005))
                   + tau_env * ddt(env);
    vt = 0.5 * (vreg + 0.01);           // a logic input is high above half of VREG
    m = (f_m - (f7 - f3) * sigm(V(READY, GND) - vt, 0.05)) * env;
    wsum = 0; fsum = 0;
    w = sigm(V(TAP0, GND) - vt, 0.05);  wsum = wsum + w; fsum = fsum + w * f0;
    w = sigm(V(TAP1, GND) - vt, 0.05);  wsum = wsum + w; fsum = fsum + w * f1;
    w = sigm(V(TAP2, GND) - vt, 0.05);  wsum = wsum + w; fsum = fsum + w * f2;
    w = sigm(V(TAP3, GND) - vt, 0.05);  wsum = wsum + w; fsum = fsum + w * f3;
    w = sigm(V(TAP4, GND) - vt, 0.05);  wsum = wsum + w; fsum = fsum + w * f4;
    w = sigm(V(TAP5, GND) - vt, 0.05);  wsum = wsum + w; fsum = fsum + w * f5;
    w = sigm(V(TAP6, GND) - vt, 0.05);  wsum = wsum + w; fsum = fsum + w * f6;
    w = sigm(V(TAP7, GND) - vt, 0.05);  wsum = wsum + w; fsum = fsum + w * f7;
    w = sigm(V(TAP8, GND) - vt, 0.05);  wsum = wsum + w; fsum = fsum + w * f8;
    w = sigm(V(TAP9, GND) - vt, 0.05);  wsum = wsum + w; fsum = fsum + w * f9;
    w = sigm(V(TAP10, GND) - vt, 0.05); wsum = wsum + w; fsum = fsum + w * f10;
    w = sigm(V(TAP11, GND) - vt, 0.05); wsum = wsum + w; fsum = fsum + w * f11;
    w = sigm(V(TAP12, GND) - vt, 0.05); wsum = wsum + w; fsum = fsum + w * f12;
    w = sigm(V(TAP13, GND) - vt, 0.05); wsum = wsum + w; fsum = fsum + w * f13;
    w = sigm(V(TAP14, GND) - vt, 0.05); wsum = wsum + w; fsum = fsum + w * f14;
    w = sigm(V(TAP15, GND) - vt, 0.05); wsum = wsum + w; fsum = fsum + w * f15;
    // no tap on (the logic unpowered): L rests at M's fraction
    l = env * (fsum + f_m * 1e-3) / (wsum + 1e-3);
    // peak detector: the diode's current is the bleed's times exp(overdrive / n_vt); reset while PGOOD is low
    // and, far below, through M's string resistance (tau_m = R_M CF)
    x = m - v_pd - vave;
    ichg = 1 / (1 / (droop * limexp(x / n_vt)) + tau_m / (softplus(x, 0.005) + 1e-6)) - droop;
    I(VAVE, GND) <+ ddt(vave) - pg * ichg + (1 - pg) * vave / t_rst;
    // starved inverter: OUT moves at slew_inv x (exp((L - VAVE - v_in - c_in L) / n_in) - 1), between 0 and L
    x = (l - vave - v_in - c_in * l) / n_in;
    iout = slew_inv * (limexp(x) - 1);
    iout = (iout > 0) ? iout * sigm(l - out, 0.01) : iout * sigm(out, 0.01);
    I(OUT, GND) <+ ddt(out) - iout;
    // buffer on VREG
    V(DATA, GND) <+ vreg * sigm(out - v_buf, 0.02);
  end
endmodule

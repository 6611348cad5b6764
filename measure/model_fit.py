"""The envelope model's parameters (model/suwave_env.va), fitted from block decks at the same corner.

    python3 measure/model_fit.py STAGE RUN_DIR        STAGE: core, limiter, rect, demod (in this order)

Each stage reads the waveforms that its deck (benches/model_fit_STAGE.sp) wrote in RUN_DIR, prints each
parameter as "model_NAME = value" and writes it as a .param line to RUN_DIR/model_params.inc (a stage
replaces its own lines). The decks that come after read two of them: model_core.inc (icore, for the rect
deck's load) and model_rect.inc (v_d, for the demodulator deck's carrier). Definitions, each in the
model's own terms (its equations are in model/suwave_env.va):

core (suwave_core from a VRECT source, 1 mA on VREG; model_core.txt)
    i_q       source current less the load, 25-30 us           v_fol   VRECT - VDH, 25-30 us
    v_reg     VREG, 25-30 us (at the deck's load)              v_pg    VREG where PGOOD first rises through half VREG
    tau_ldo   from PGOOD's time: VREG = v_reg (1 - exp(-(t - t0)/tau)) reaches v_pg then; t0 is VRECT's 90%
    tau_fup   VDH's 63% time at field-on, from 0 towards vdd - v_fol
    tau_rip   the follower's filter: VRECT's 10% fall at 30-31 us changes VDH's slope by 0.1 vdd / tau
              (straight lines through VDH over 25-30 us and 32-40 us)
    c_core    the core's capacitance on VRECT: the charge the source takes back over 29.9-32 us, beyond the
              core's current (a straight line from its mean over 29-30 us to that over 32-33 us), / 0.1 vdd
limiter (the limiter from a VRECT source; model_lim_dc.txt, model_lim_tran.txt)
    g_lim, v_k  the shunt current's straight line over 5.0-6.0 V (DC): its slope, and where it meets zero
    v_sl      the knee's width, from VRECT where the shunt carries i_k = 10 uA (v10):
              g_lim v_sl ln(1 + exp((v10 - v_k) / v_sl)) = i_k
    tau_att   the sense rises as 1 - exp(-t/tau) from vdd to vdd + 0.9 V; the current reaches 1/e of its
              final value g_lim (vdd + 0.9 - v_k) when the sense is at v_k + (vdd + 0.9 - v_k) / e
    tau_rel   after the step back to vdd, the current falls to i_k when the sense is at v10:
              tau = t / ln(0.9 / (v10 - vdd))
rect (coil and rect; model_rect.txt)
    v_d       RF1's peak less VRECT at e1 and 1 mA; with the same at half the load, v_d = v_d0 + r_d I
    k_a, r_s  least squares of VRECT = k_a e - v_d0 - (r_s + r_d) I
    c_r       VRECT's 63% rise time after the load is halved at 14 us, over r_s + r_d
    tau_t     the tank's time constant that best gives VRECT and RF1's peak (over each carrier period)
              through the 10% dip at 26 us (the model's own equations integrated on the deck's time grid,
              RMS of both over 25.5-29 us); the rectifier loads the
              tank so heavily that it may lie far below the unloaded tank's 0.23 us
demod (demod_core on a bench carrier; model_demod.txt) - L, M, ENV are averages over one carrier period
    v_env, k_env  RF1's peak less ENV = v_env + k_env ENV, from 18-19 us (A0) and 43.5-43.9 us (0.8 A0)
    f_m, f0..f15  M / ENV, L / ENV per code
    droop     VAVE's fall rate, 42.3-43.8 us (its diode off after A's 20% step down at 42 us)
    v_pd, n_vt, tau_m   least squares of VAVE's acquisition from PGOOD (3-19 us) with the model's diode law
    tau_env   ENV's free fall at the 15% dip at 48 us: ENV = E0 exp(-t/tau) until it meets the new level
    tau_env_up    ENV's 63% rise after the dip
    v_in, c_in, slew_inv  the inverter's trip, where L - VAVE = v_in + c_in L (the carrier's ripple on L
              moves it), its slew and its subthreshold slope n_in: least squares of the model's inverter
              equation, driven by the deck's own L and VAVE, so that DATA falls when the deck's does on the
              1.5 us ramps at codes 10 and 14, at the 15% dip at code 12 and at the 8% dip at code 10
              (within 20 ns each, or the fit fails); where the deck's DATA stays idle through one of them,
              the model's must too (to its window's end); n_in starts from 1.4 kT/q at SIGNOFF_TEMP;
              inv_events_falling counts the events at which the deck's DATA fell
Not fitted, design values (said in model/suwave_env.va): v_do 0.15 V (dropout), v_hys 0.05 V,
v_buf 0.8 V (the buffer's first stage), r_o and c_o (the LDO's output), t_rst, v_sd.
Anything that can't be read or fitted fails (exit 1): a missing file or vector, a crossing that does not
happen, a window with no points, a fit that does not converge, a parameter outside its physical range.
"""
import math
import os
import re
import sys

import numpy as np
from scipy.optimize import brentq, least_squares, minimize_scalar

try:
    from measure.waves import WaveError, crossings, read_wrdata, value_at
except ImportError:  # run as a script from the project's root
    sys.path.insert(0, __file__.rsplit("/measure/", 1)[0])
    from measure.waves import WaveError, crossings, read_wrdata, value_at

_trapz = getattr(np, "trapezoid", None) or np.trapz  # numpy 2 renamed it

F_CARRIER = 13.56e6
I_K = 10e-6          # the limiter's knee current
V_BUF = 0.8          # the demodulator's buffer threshold (design value)
K_Q = 8.617333e-5    # Boltzmann's constant over q, V/K


class FitError(Exception):
    """A block deck's waveforms can't give the parameter."""


def window(w, name, t0, t1):
    t = w["time"]
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 2:
        raise FitError(f"no time points of {name} in {t0:.3e}-{t1:.3e} s")
    return w[name][sel]


def mean_in(w, name, t0, t1):
    """Time-weighted mean of a vector over [t0, t1]."""
    t = w["time"]
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 2:
        raise FitError(f"no time points of {name} in {t0:.3e}-{t1:.3e} s")
    return float(_trapz(w[name][sel], t[sel]) / (t[sel][-1] - t[sel][0]))


def first_cross(t, v, level, direction, after, what):
    c = crossings(t, v, level, direction)
    c = c[c >= after]
    if c.size == 0:
        raise FitError(f"{what}: no {'rising' if direction > 0 else 'falling'} crossing of {level:.4g} after {after:.3e} s")
    return float(c[0])


def t63(t, v, t_step, v0, v1, what):
    """Time from t_step for v to go 63% of the way from v0 to v1."""
    level = v0 + (1 - math.exp(-1)) * (v1 - v0)
    return first_cross(t, v, level, +1 if v1 > v0 else -1, t_step, what) - t_step


def period_mean(t, v, period=1 / F_CARRIER, dt=1e-9):
    """v averaged over one carrier period, on a uniform grid of dt (returns the grid and the average)."""
    tg = np.arange(t[0], t[-1], dt)
    vg = np.interp(tg, t, v)
    n = max(int(round(period / dt)), 1)
    c = np.concatenate([[0.0], np.cumsum(vg)])
    avg = (c[n:] - c[:-n]) / n
    return tg[n - 1:] - period / 2, avg


def period_peak(t, v, period=1 / F_CARRIER, dt=1e-9):
    """v's maximum over the carrier period that ends at each point of a uniform grid of dt."""
    tg = np.arange(t[0], t[-1], dt)
    vg = np.interp(tg, t, v)
    n = max(int(round(period / dt)), 1)
    from numpy.lib.stride_tricks import sliding_window_view
    return tg[n - 1:], sliding_window_view(vg, n).max(axis=1)


def check_range(params, ranges):
    for name, (lo, hi) in ranges.items():
        v = params[name]
        if not (lo <= v <= hi) or not math.isfinite(v):
            raise FitError(f"{name} = {v:.4g} lies outside {lo:.3g}..{hi:.3g}: the fit or the deck is wrong")


# ---- stages ----------------------------------------------------------------------------------------------

def fit_core(run_dir, iload):
    w = read_wrdata(os.path.join(run_dir, "model_core.txt"), ["v(vrect)", "v(vreg)", "v(pgood)", "v(xdut.xafe.vdh)", "isrc"])
    t = w["time"]
    vrect = w["v(vrect)"]
    vdd = mean_in(w, "v(vrect)", 25e-6, 30e-6)
    p = {}
    p["i_q"] = mean_in(w, "isrc", 25e-6, 30e-6) - iload
    w["fol"] = vrect - w["v(xdut.xafe.vdh)"]
    p["v_fol"] = mean_in(w, "fol", 25e-6, 30e-6)
    p["v_reg"] = mean_in(w, "v(vreg)", 25e-6, 30e-6)
    w["pg_half"] = w["v(pgood)"] - w["v(vreg)"] / 2
    t_1v = first_cross(t, w["v(vreg)"], 1.0, +1, 0.0, "VREG at 1.0 V")
    t_pg = first_cross(t, w["pg_half"], 0.0, +1, t_1v, "PGOOD")
    p["v_pg"] = value_at(t, w["v(vreg)"], t_pg)
    t0 = first_cross(t, vrect, 0.9 * vdd, +1, 0.0, "VRECT at field-on")
    p["tau_ldo"] = (t_pg - t0) / -math.log(1 - p["v_pg"] / p["v_reg"])
    vdh = w["v(xdut.xafe.vdh)"]
    p["tau_fup"] = t63(t, vdh, 0.0, 0.0, vdd - p["v_fol"], "VDH at field-on")
    before = (t >= 25e-6) & (t <= 30e-6)
    after = (t >= 32e-6) & (t <= 40e-6)
    # the core's capacitance on VRECT: the charge that the source takes back while VRECT falls by 10% in
    # 1 us (30-31 us), over and above the core's own current before and after
    i0, i1 = mean_in(w, "isrc", 29e-6, 30e-6), mean_in(w, "isrc", 32e-6, 33e-6)
    sel = (t >= 29.9e-6) & (t <= 32e-6)
    base = np.interp(t[sel], [29.9e-6, 32e-6], [i0, i1])
    p["c_core"] = -float(_trapz(w["isrc"][sel] - base, t[sel])) / (0.1 * vdd)
    slope_change = np.polyfit(t[before], vdh[before], 1)[0] - np.polyfit(t[after], vdh[after], 1)[0]
    if slope_change <= 0:
        raise FitError("VDH's slope did not fall after VRECT's step down")
    p["tau_rip"] = 0.1 * vdd / slope_change
    check_range(p, {"i_q": (1e-6, 200e-6), "v_fol": (0.2, 2.5), "v_reg": (1.5, 2.0), "c_core": (1e-12, 5e-9),
                    "v_pg": (1.3, 1.8), "tau_ldo": (0.1e-6, 50e-6), "tau_rip": (1e-6, 200e-6), "tau_fup": (1e-9, 10e-6)})
    return p


def fit_limiter(run_dir, vdd):
    d = read_wrdata(os.path.join(run_dir, "model_lim_dc.txt"), ["ish"], scale="v-sweep")
    v, i = d["v-sweep"], d["ish"]
    p = {}
    sel = (v >= 5.0) & (v <= 6.0)
    if np.count_nonzero(sel) < 3:
        raise FitError("the DC sweep has no points over 5.0-6.0 V")
    slope, icpt = np.polyfit(v[sel], i[sel], 1)
    if slope <= 0:
        raise FitError(f"the shunt current does not rise with VRECT over 5.0-6.0 V ({slope:.3g} S)")
    p["g_lim"] = float(slope)
    p["v_k"] = float(-icpt / slope)
    v10 = first_cross(v, i, I_K, +1, v[0], "shunt current at the knee")
    p["v_lim_10ua"] = v10
    if v10 >= p["v_k"]:
        raise FitError(f"the shunt reaches 10 uA at {v10:.3f} V, above its line's zero {p['v_k']:.3f} V")
    p["v_sl"] = brentq(lambda s_: p["g_lim"] * s_ * math.log1p(math.exp((v10 - p["v_k"]) / s_)) - I_K,
                       1e-4, 1.0)
    w = read_wrdata(os.path.join(run_dir, "model_lim_tran.txt"), ["v(vrect)", "ish"])
    t = w["time"]
    i_hi = mean_in(w, "ish", 14e-6, 15e-6)
    if i_hi <= I_K:
        raise FitError(f"the shunt carries {i_hi:.3g} A at vdd + 0.9 V: the step does not reach the knee")
    t_att = first_cross(t, w["ish"], i_hi / math.e, +1, 5.05e-6, "shunt current after the step up") - 5.05e-6
    reach = (p["v_k"] - vdd + (vdd + 0.9 - p["v_k"]) / math.e) / 0.9
    if not 0 < reach < 1:
        raise FitError(f"the knee {p['v_k']:.3f} V lies outside vdd..vdd + 0.9 V")
    p["tau_att"] = -t_att / math.log(1 - reach)
    if v10 <= vdd:
        raise FitError(f"the shunt carries 10 uA at {v10:.3f} V, at or below vdd {vdd:.3f} V: no release can be read")
    t_rel = first_cross(t, w["ish"], I_K, -1, 15.05e-6, "shunt current after the step down") - 15.05e-6
    p["tau_rel"] = t_rel / math.log(0.9 / (v10 - vdd))
    check_range(p, {"v_k": (vdd, 6.5), "v_sl": (1e-4, 0.5), "g_lim": (1e-4, 10.0),
                    "tau_att": (1e-9, 20e-6), "tau_rel": (1e-9, 1e-3)})
    return p


def rect_response(t, emf, load, k_a, v_d0, r_d, r_s, c_r, tau_t, a0, v0, v_sd=0.02):
    """The model's coil and doubler (model/suwave_env.va) integrated on the grid t (explicit Euler, sub-
    stepped): returns VRECT and RF1's peak."""
    a, vr = a0, v0
    out = np.empty_like(t)
    rf1 = np.empty_like(t)
    out[0] = vr
    rf1[0] = a0 - r_s * max(a0 - v_d0 - v0, 0) / (r_s + r_d)
    for k in range(1, len(t)):
        h = (t[k] - t[k - 1]) / 4
        for _ in range(4):
            x = a - v_d0 - vr
            irect = (x if x > 30 * v_sd else v_sd * math.log1p(math.exp(x / v_sd))) / (r_s + r_d)
            a += h * (k_a * emf[k] - a) / tau_t
            vr += h * (irect - load[k]) / c_r
        out[k] = vr
        rf1[k] = a - r_s * irect
    return out, rf1


def fit_rect(run_dir, iload, icore, e1=0.44):
    w = read_wrdata(os.path.join(run_dir, "model_rect.txt"), ["v(vrect)", "v(rf1)", "v(env)", "v(lsh)"])
    t = w["time"]
    pts = []  # (e, I, VRECT, RF1 peak)
    for (a, b, e, i) in ((7e-6, 8e-6, 0.9 * e1, iload + icore), (13e-6, 14e-6, e1, iload + icore),
                         (19e-6, 20e-6, e1, 0.5 * iload + icore), (25e-6, 26e-6, e1, iload + icore)):
        vr = mean_in(w, "v(vrect)", a, b)
        rf = float(np.max(window(w, "v(rf1)", a + 0.5e-6, b)))
        pts.append((e, i, vr, rf))
    # the drop at the two loads at e1: v_d = v_d0 + r_d I
    p = {"v_d": pts[1][3] - pts[1][2]}
    p["r_d"] = (p["v_d"] - (pts[2][3] - pts[2][2])) / (pts[1][1] - pts[2][1])
    p["v_d0"] = p["v_d"] - p["r_d"] * pts[1][1]
    a_mat = np.array([[e, -i] for (e, i, _, _) in pts[:3]])
    rhs = np.array([vr + p["v_d0"] for (_, _, vr, _) in pts[:3]])
    (k_a, r_tot), *_ = np.linalg.lstsq(a_mat, rhs, rcond=None)
    p["k_a"], p["r_s"] = float(k_a), float(r_tot) - p["r_d"]
    rise = t63(t, w["v(vrect)"], 14.05e-6, pts[1][2], pts[2][2], "VRECT after the load step down")
    p["c_r"] = rise / float(r_tot)
    # the tank's time constant, from the dip: RF1's peak (what the demodulator's detector sees) and VRECT
    tp, rf1_pk = period_peak(t, w["v(rf1)"])
    sel = (t >= 25.5e-6) & (t <= 29e-6)
    ts, emf, vr_deck = t[sel], w["v(env)"][sel], w["v(vrect)"][sel]
    rf_deck = np.interp(ts, tp, rf1_pk)
    load = np.full_like(ts, iload + icore)
    a0 = p["k_a"] * emf[0]

    def err(log_tau):
        v, rf = rect_response(ts, emf, load, p["k_a"], p["v_d0"], p["r_d"], p["r_s"], p["c_r"], math.exp(log_tau),
                              a0, vr_deck[0])
        return float(np.sqrt(np.mean((v - vr_deck) ** 2 + (rf - rf_deck) ** 2) / 2))

    res = minimize_scalar(err, bounds=(math.log(1e-9), math.log(3e-6)), method="bounded",
                          options={"xatol": 1e-3})
    if not res.success:
        raise FitError(f"the tank's time constant did not converge: {res.message}")
    p["tau_t"] = math.exp(res.x)
    p["rect_fit_rms_mv"] = res.fun * 1e3
    check_range(p, {"v_d": (0.2, 2.5), "v_d0": (0.1, 2.5), "r_d": (0.0, 5e3), "k_a": (2.0, 50.0), "r_s": (100.0, 2e4),
                    "c_r": (10e-12, 5e-9),
                    "tau_t": (1e-9, 2.9e-6)})
    return p


def vave_response(t, m, v_pd, droop, n_vt, tau_m, v0):
    """The model's peak detector (model/suwave_env.va) integrated on the grid t (explicit, sub-stepped, never
    past the diode's settled point in one step): returns VAVE."""
    v = v0
    out = np.empty_like(t)
    out[0] = v
    for k in range(1, len(t)):
        n = 8
        h = (t[k] - t[k - 1]) / n
        for _ in range(n):
            x = m[k] - v_pd - v
            sp = x if x > 0.15 else 0.005 * math.log1p(math.exp(x / 0.005))
            i_exp = droop * math.exp(min(x / n_vt, 80))
            step = h * (1 / (1 / i_exp + tau_m / (sp + 1e-6)) - droop)
            v += min(step, x) if x > 0 else step
        out[k] = v
    return out


def inverter_fall(t, l, vave, v_in, c_in, slew, n_in):
    """The model's starved inverter (model/suwave_env.va) driven by L and VAVE on the grid t, from OUT = L:
    the first time OUT falls through the buffer's threshold V_BUF (inf if it does not)."""
    out = l[0]
    for k in range(1, len(t)):
        n = 4
        h = (t[k] - t[k - 1]) / n
        before = out
        for _ in range(n):
            x = (l[k] - vave[k] - v_in - c_in * l[k]) / n_in
            i = slew * (math.exp(min(x, 60)) - 1)
            out = min(max(out + h * i, 0.0), l[k])
        if out < V_BUF:  # the crossing, interpolated within the step
            return t[k - 1] + (t[k] - t[k - 1]) * (before - V_BUF) / (before - out)
    return t[-1] + 1e-6


def fit_demod(run_dir, temp_c):
    names = ["v(rf1)", "v(data)", "v(pgood)", "v(vreg)", "v(code)", "v(shape)", "v(xdem.env)", "v(xdem.l)",
             "v(xdem.m)", "v(xdem.vave)"]
    w = read_wrdata(os.path.join(run_dir, "model_demod.txt"), names)
    t = w["time"]
    tg, env = period_mean(t, w["v(xdem.env)"])
    _, lm = period_mean(t, w["v(xdem.l)"])
    _, mm = period_mean(t, w["v(xdem.m)"])
    vave = np.interp(tg, t, w["v(xdem.vave)"])
    data = np.interp(tg, t, w["v(data)"])
    vreg = float(np.mean(w["v(vreg)"]))
    g = {"time": tg, "env": env, "l": lm, "m": mm, "vave": vave, "data": data}
    p = {}
    a0 = float(np.max(window(w, "v(rf1)", 18e-6, 19e-6)))
    e0 = mean_in(g, "env", 18e-6, 19e-6)
    a1 = float(np.max(window(w, "v(rf1)", 43.5e-6, 43.9e-6)))
    e1 = mean_in(g, "env", 43.5e-6, 43.9e-6)
    p["k_env"] = ((a0 - e0) - (a1 - e1)) / (e0 - e1)
    p["v_env"] = (a0 - e0) - p["k_env"] * e0
    p["f_m"] = mean_in(g, "m", 18e-6, 19e-6) / e0
    for k in range(16):
        te = 19e-6 + 0.35e-6 * (k + 1) - 0.02e-6
        p[f"f{k}"] = mean_in(g, "l", te - 0.15e-6, te) / mean_in(g, "env", te - 0.15e-6, te)
    sel = (tg >= 42.3e-6) & (tg <= 43.8e-6)
    p["droop"] = -float(np.polyfit(tg[sel], vave[sel], 1)[0])
    # acquisition from PGOOD's release: the diode's drop, slope and series time constant together
    t_pg = first_cross(t, w["v(pgood)"], vreg / 2, +1, 0.0, "PGOOD")
    sel = (tg >= t_pg) & (tg <= 19e-6)
    ts, ms, vs = tg[sel][::20], mm[sel][::20], vave[sel][::20]

    def resid(x):
        v = vave_response(ts, ms, x[0], p["droop"], math.exp(x[1]), math.exp(x[2]), vs[0])
        return v - vs

    v_pd0 = mean_in(g, "m", 18e-6, 19e-6) - mean_in(g, "vave", 18e-6, 19e-6)
    res = least_squares(resid, x0=[v_pd0, math.log(0.05), math.log(0.3e-6)],
                        bounds=([0.05, math.log(0.005), math.log(1e-9)], [1.5, math.log(0.3), math.log(20e-6)]))
    if not res.success:
        raise FitError(f"VAVE's acquisition fit did not converge: {res.message}")
    p["v_pd"], p["n_vt"], p["tau_m"] = float(res.x[0]), math.exp(res.x[1]), math.exp(res.x[2])
    p["vave_fit_rms_mv"] = float(np.sqrt(np.mean(res.fun ** 2))) * 1e3
    # ENV at the fast dip (A0 -> 0.85 A0 at 48 us)
    e_hi = mean_in(g, "env", 47.5e-6, 48e-6)
    e_lo = mean_in(g, "env", 48.8e-6, 49e-6)
    t_half = first_cross(tg, env, e_hi - 0.5 * (e_hi - e_lo), -1, 48e-6, "ENV at the dip") - 48.05e-6
    p["tau_env"] = t_half / math.log(e_hi / (e_hi - 0.5 * (e_hi - e_lo)))
    p["tau_env_up"] = t63(tg, env, 49.05e-6, e_lo, e_hi, "ENV after the dip")
    # the inverter: v_in, c_in and slew_inv such that the model's inverter, driven by the deck's own L and
    # VAVE, lets DATA fall when the deck's does, on the ramps at codes 10 (26 us) and 14 (34 us) and at the
    # fast dip at code 12 (48 us)
    events = []
    for (t_start, t_end, what) in ((26e-6, 28e-6, "the ramp at code 10"), (34e-6, 36e-6, "the ramp at code 14"),
                                   (48e-6, 49e-6, "the fast dip at code 12"), (52e-6, 53e-6, "the small dip at code 10")):
        if value_at(tg, data, t_start) < vreg / 2:
            raise FitError(f"DATA is not idle at the start of {what}")
        falls = crossings(tg, data, vreg / 2, -1)
        falls = falls[(falls >= t_start) & (falls <= t_end)]
        t_fall = float(falls[0]) if falls.size else None  # None: DATA stayed idle through it
        sel = (tg >= t_start - 0.3e-6) & (tg <= t_end + 0.3e-6)
        events.append((tg[sel][::5], lm[sel][::5], vave[sel][::5], t_fall, t_end, what))

    def resid(x):
        v_in, c_in, slew, n = x[0], x[1], math.exp(x[2]), math.exp(x[3])
        out = []
        for ts, ls, vs, t_fall, t_end, _ in events:
            t_model = inverter_fall(ts, ls, vs, v_in, c_in, slew, n)
            if t_fall is not None:
                out.append((t_model - t_fall) * 1e9)
            else:  # the deck's DATA stayed idle: so must the model's, to the window's end
                out.append(max(t_end - t_model, 0.0) * 1e9)
        return np.array(out)

    falling = [e for e in events if e[3] is not None]
    v0 = (float(np.interp(falling[0][3], falling[0][0], falling[0][1] - falling[0][2])) if falling
          else p["v_pd"])
    n0 = 1.4 * K_Q * (temp_c + 273.15)
    res = least_squares(resid, x0=[v0, 0.0, math.log(8e6), math.log(n0)],
                        bounds=([-1.0, -0.5, math.log(1e4), math.log(0.005)], [1.5, 0.5, math.log(1e9), math.log(0.3)]),
                        diff_step=1e-3)
    if not res.success or np.max(np.abs(res.fun)) > 20:
        raise FitError(f"the inverter's fit misses DATA's falls by {np.max(np.abs(res.fun)):.0f} ns: {res.message}")
    p["v_in"], p["c_in"], p["slew_inv"] = float(res.x[0]), float(res.x[1]), math.exp(res.x[2])
    n_in = p["n_in"] = math.exp(res.x[3])
    p["inv_events_falling"] = len(falling)
    p["inv_fit_ns"] = float(np.max(np.abs(res.fun)))
    ts, ls, vs, t_fall, _, _ = events[2]
    if t_fall is not None:
        x_trip = ls - vs - (p["v_in"] + p["c_in"] * ls)
        p["inv_delay_ns"] = (t_fall - first_cross(ts, x_trip, 0.0, -1, ts[0], "the trip at the fast dip")) * 1e9
    check_range(p, {"v_env": (-1.0, 2.5), "k_env": (-0.5, 0.5), "f_m": (0.2, 0.6), "v_pd": (0.1, 1.5), "droop": (1e2, 1e6),
                    "n_vt": (0.006, 0.29), "tau_m": (1.1e-9, 19e-6), "tau_env": (0.05e-6, 10e-6),
                    "tau_env_up": (1e-10, 1e-6), "v_in": (-1.0, 1.5), "c_in": (-0.5, 0.5), "slew_inv": (1e4, 1e9)})
    for k in range(16):
        check_range(p, {f"f{k}": (0.1, 0.9)})
    if not all(p[f"f{k + 1}"] > p[f"f{k}"] for k in range(15)):
        raise FitError("L / ENV does not rise with the code")
    return p


# ---- files -----------------------------------------------------------------------------------------------

def read_params(path):
    """name = value lines (or .param name = value) of a file that a deck or a stage wrote."""
    out = {}
    try:
        text = open(path).read()
    except OSError as e:
        raise FitError(f"{path}: can't read: {e}") from e
    for ln in text.splitlines():
        ln = ln.strip()
        if not ln or ln.startswith("*"):
            continue
        m = re.fullmatch(r"(?:\.param\s+)?(\w+)\s*=\s*(\S+)", ln)
        if not m:
            raise FitError(f"{path}: can't read the line {ln!r}")
        try:
            out[m.group(1).lower()] = float(m.group(2))
        except ValueError as e:
            raise FitError(f"{path}: not a number in {ln!r}") from e
    return out


MODEL_PARAMS = {"i_q", "c_core", "v_fol", "v_reg", "v_pg", "tau_ldo", "tau_rip", "tau_fup", "v_k", "v_sl", "g_lim",
                "tau_att", "tau_rel", "v_d0", "r_d", "k_a", "r_s", "c_r", "tau_t", "v_env", "k_env", "f_m", "v_pd", "droop",
                "n_vt", "tau_m", "tau_env", "tau_env_up", "v_in", "c_in", "slew_inv", "n_in"} | {f"f{k}" for k in range(16)}


def write_params(run_dir, stage, p):
    """Print the stage's figures and put its model parameters in model_params.inc, under a '* stage NAME'
    line, replacing that stage's block if an earlier run wrote one."""
    path = os.path.join(run_dir, "model_params.inc")
    blocks, order, cur = {}, [], None
    if os.path.exists(path):
        for ln in open(path).read().splitlines():
            m = re.fullmatch(r"\* stage (\w+)", ln)
            if m:
                cur = m.group(1)
                order.append(cur)
                blocks[cur] = []
            elif ln.strip() and not ln.startswith("*"):
                if cur is None:
                    raise FitError(f"{path}: a line before any stage: {ln!r}")
                blocks[cur].append(ln)
    if stage not in blocks:
        order.append(stage)
    blocks[stage] = []
    for name, v in p.items():
        print(f"model_{name} = {v:.6g}")
        if name in MODEL_PARAMS:
            blocks[stage].append(f".param m_{name} = {v:.6g}")
    with open(path, "w") as f:
        f.write("* the envelope model's parameters, written by measure/model_fit.py from the block decks\n")
        for st in order:
            f.write(f"* stage {st}\n" + "".join(ln + "\n" for ln in blocks[st]))


def main(argv):
    if len(argv) != 3 or argv[1] not in ("core", "limiter", "rect", "demod"):
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    stage, run_dir = argv[1], argv[2]
    try:
        if stage == "core":
            iload = read_params(os.path.join(run_dir, "model_core_params.txt"))["iload"]
            p = fit_core(run_dir, iload)
            with open(os.path.join(run_dir, "model_core.inc"), "w") as f:
                f.write(f".param icore = {p['i_q']:.6g}\n")
        elif stage == "limiter":
            p = fit_limiter(run_dir, float(os.environ["SIGNOFF_VDD"]))
        elif stage == "rect":
            iload = read_params(os.path.join(run_dir, "model_core_params.txt"))["iload"]
            icore = read_params(os.path.join(run_dir, "model_core.inc"))["icore"]
            p = fit_rect(run_dir, iload, icore)
            with open(os.path.join(run_dir, "model_rect.inc"), "w") as f:
                f.write(f".param v_d = {p['v_d']:.6g}\n")
        else:
            p = fit_demod(run_dir, float(os.environ["SIGNOFF_TEMP"]))
        write_params(run_dir, stage, p)
    except (FitError, WaveError, KeyError) as e:
        print(f"model_fit {stage}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Synthetic output of the trim bench (benches/trim.sp), with known answers, for tests/test_dip.py.

write_case(folder, ...) writes run.log (the deck's schedule lines) and trim_run_N (wrdata columns: time and
value pairs of DATA, L, ENV, VRECT, VAVE, M, PGOOD) as the deck would, from a plain envelope model:
  ENV   E0 at idle; in a dip of index m it ramps over RAMP down to E0 (1 - G m), and back after the bit;
  L     ENV (R0 + UNIT k - DELTA [DATA = 1]): one unit per code, less the inverter's load when DATA = 1;
  DATA  1 for a code reading idle, 0 for the others; it falls DELAY after L crosses the code's trip
        level (which lies between its settled levels at the bracketing indices) when m >= threshold;
  VAVE  an exponential approach with time constant TAU from PGOOD's rise.
Schedule: run 1 tries every code at m = 10%; run 2 each idle code at its threshold - 0.2%; run 3 at its
threshold + 0.2%. So the smallest flipping index of an idle code is its threshold + 0.2%.
The untrimmed run (code 8 over the 16-bit pattern): write_case logs it as left out (`untrimmed`, a mismatch
sample by default); write_untrimmed(folder, copies) logs copies and writes trim_untrimmed (wrdata with
vector names: time, v(data), v(vreg)), DATA showing each copy's pattern with the given bits wrong.
"""
import os

import numpy as np

T0, TW = 14e-6, 2.6e-6
DIP0, DIP1 = 1.0e-6, 2.0e-6
RAMP = 0.5e-6
DT = 10e-9
E0, G = 4.0, 1.4
R0, UNIT = 0.30, 0.0104
VREG = 1.8
PG = 4e-6
VF = 0.7
EPS = 0.002


def _env(t, windows, e0=E0):
    """ENV over time for a list of (tw, m)."""
    e = np.full_like(t, e0)
    for tw, m in windows:
        a, b = tw + DIP0, tw + DIP1
        lo = e0 * (1 - G * m)
        down = np.clip((t - a) / RAMP, 0, 1)
        up = np.clip((t - b) / RAMP, 0, 1)
        e -= (e0 - lo) * (down - up)
    return e


def write_case(folder, thr, idle_from, delay=150e-9, tau=1.5e-6, delta=0.002, settle=(100e-9, 300e-9),
               finish=True, drop_run=None, runs=3, untrimmed="skipped: a mismatch sample"):
    """thr: threshold index per idle code (dict code -> m); codes below idle_from read 0 at idle."""
    os.makedirs(folder, exist_ok=True)
    idle = [k >= idle_from for k in range(16)]
    sched = {1: [(k, 0.10) for k in range(16)]}
    if runs >= 2:
        sched[2] = [(k, thr[k] - EPS) for k in range(16) if idle[k]]
    if runs >= 3:
        sched[3] = [(k, thr[k] + EPS) for k in range(16) if idle[k]]
    log = ["* synthetic trim bench output", f"sched vdd=4 vreg={VREG}", "emf_v = 0.44", "vrect_v = 4.0"]
    for r, wins in sched.items():
        n = len(wins)
        t = np.arange(0, T0 + n * TW + 1e-12, DT)
        tws = [T0 + w * TW for w in range(n)]
        env = _env(t, [(tws[w], m) for w, (k, m) in enumerate(wins)])
        data = np.zeros_like(t)
        code = np.full(len(t), 8)
        for w, (k, m) in enumerate(wins):
            code[t >= tws[w]] = k
            log.append(f"sched run={r} win={w} code={k} m={m:.6g} tw={tws[w]:.6g}")
        # DATA: idle level per code, settling `settle` after the code change; low in flipped dips
        state = np.array([1.0 if idle[c] else 0.0 for c in code])
        # before the first window: code 8
        data[:] = state
        prev = 1.0 if idle[8] else 0.0
        for w, (k, m) in enumerate(wins):
            cur = 1.0 if idle[k] else 0.0
            if cur != prev:
                s = settle[1] if k == idle_from else settle[0]
                i = (t >= tws[w]) & (t < tws[w] + s)
                data[i] = prev
            prev = cur
        lrat = R0 + UNIT * code - delta * state
        lv = env * lrat
        for w, (k, m) in enumerate(wins):
            if not idle[k] or m < thr[k]:
                continue
            # the trip level: midway between the settled L at thr - EPS (DATA 1) and thr + EPS (DATA 0)
            l_hi = E0 * (1 - G * (thr[k] - EPS)) * (R0 + UNIT * k - delta)
            l_lo = E0 * (1 - G * (thr[k] + EPS)) * (R0 + UNIT * k)
            l_trip = (l_hi + l_lo) / 2
            l_idle = E0 * (R0 + UNIT * k - delta)
            l_end = E0 * (1 - G * m) * (R0 + UNIT * k - delta)
            t_cross = tws[w] + DIP0 + RAMP * (l_idle - l_trip) / (l_idle - l_end)
            t_fall = t_cross + delay
            i = (t >= t_fall - 5e-9) & (t < tws[w] + DIP1 + 0.3e-6)
            ramp = np.clip((t[i] - (t_fall - 5e-9)) / 10e-9, 0, 1)
            data[i] = np.minimum(data[i], 1 - ramp)
            # with DATA = 0 the inverter does not load L
            j = (t >= t_fall) & (t < tws[w] + DIP1 + 0.3e-6)
            lv[j] = env[j] * (R0 + UNIT * k)
        vave = np.where(t > PG, VF * (1 - np.exp(-(t - PG) / tau)), 0.0)
        pg = np.where(t > PG, VREG, 0.0)
        cols = [data * VREG, lv, env, env - 0.1, vave, 0.4 * env, pg]
        if drop_run == r:
            continue
        out = np.empty((len(t), 14))
        for i, c in enumerate(cols):
            out[:, 2 * i] = t
            out[:, 2 * i + 1] = c
        np.savetxt(os.path.join(folder, f"trim_run_{r}"), out, fmt="%.9e")
    if finish:
        log.append("sched done")
        if untrimmed is not None:
            log.append(f"sched untrimmed {untrimmed}")
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write("\n".join(log) + "\n")
    return sched


def expected_threshold(thr, idle_from):
    return {k: (thr[k] + EPS if k >= idle_from else 0.0) for k in range(16)}


PATTERN = "0100110100001111"
U_T0, U_PER, U_LAT = 16e-6, 18e-6, 400e-9


def write_untrimmed(folder, copies, finish=True, write_waves=True):
    """copies: (index, wrong bit positions) in the deck's order, copy j from U_T0 + j * U_PER; DATA shows
    the pattern U_LAT late with those bits inverted (each one bit error). Replaces the log's untrimmed lines."""
    path = os.path.join(folder, "run.log")
    with open(path) as f:
        log = [ln for ln in f.read().splitlines() if not ln.startswith("sched untrimmed")]
    t = np.arange(0, U_T0 + len(copies) * U_PER + 1e-6, 5e-9)
    level = np.ones_like(t)
    for j, (m, bad) in enumerate(copies):
        t0 = U_T0 + j * U_PER
        log.append(f"sched untrimmed copy={j} m={m:g} t={t0:g}")
        for k, b in enumerate(PATTERN):
            v = float(b) if k not in bad else 1.0 - float(b)
            level[(t >= t0 + k * 1e-6 + U_LAT) & (t < t0 + (k + 1) * 1e-6 + U_LAT)] = v
    if finish:
        log.append("sched untrimmed done")
    with open(path, "w") as f:
        f.write("\n".join(log) + "\n")
    if write_waves:
        data = np.convolve(level, np.ones(4) / 4, mode="same") * VREG
        with open(os.path.join(folder, "trim_untrimmed"), "w") as f:
            f.write("time v(data) v(vreg)\n")
            for row in zip(t, data, np.full_like(t, VREG)):
                f.write(" ".join(f"{x:.9e}" for x in row) + "\n")

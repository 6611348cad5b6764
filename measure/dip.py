#!/usr/bin/env python3
"""Dip thresholds of the trim bench (benches/trim.sp), from what the deck wrote.

The deck runs the coil, the rect and one demod_core several times. Each run is a row of windows, one
trim code each: the code is set at the window's start tw, DATA is read idle over tw + 0.75..0.95 us,
and the coil's EMF dips by the window's index m for one bit (1 us) from tw + 1.0 us. The deck prints a
line `sched run=R win=W code=K m=M tw=T` per window and writes each run's waveforms with wrdata to
trim_run_R (columns in pairs of time and value: DATA, L, ENV, VRECT, VAVE, M, PGOOD).

For every code this reads every window again and takes:
  idle      DATA above VREG/2 over the idle read, in every window of that code (DATA = 1);
  flipped   DATA below VREG/2 somewhere in tw + 1.0..2.5 us (the dip and its latency);
  threshold the smallest flipping index; 0 for a code that reads 0 with no dip (it is low already).
A code that reads idle and never flips is a failure, as is a non-flipping index above a flipping one.

Figures (name = number):
  step_of_dip          largest change of the threshold between adjacent codes, as a share of m = 10%
  untrimmed_index_pct  the smallest index at which the search's reset code 8 (the untrimmed demodulator)
                       reads the 16-bit pattern with no error, in %: the deck's last run holds code 8 over
                       copies of the pattern 0.5 pp apart (see untrimmed() below); untrimmed_fail_pct is
                       the failing copy just below it. No figure, with the reason, where code 8 reads
                       DATA = 0 with no dip (it decodes at no index), in a mismatch sample (the run is left
                       out there), or where no copy decodes or the lowest one does (not bracketed)
  found_code           one above the lowest code reading idle (the search's rule), at most 15
  data_code            the found code plus DATA_OFFSET: the code whose trip the demodulator has once the
                       search is done. The bench runs the search's mode (READY low: the peak detector's
                       input M on tap N7); in the data mode (READY high) M sits on N3, four unit
                       resistors lower, which moves VAVE down as far as four codes move L up. A found
                       code above 15 - DATA_OFFSET has no code here to read its data trip from: a failure
  inv_delay_ns         at the data code and m = 10%: DATA's fall through VREG/2 after L falls through
                       the level at which that code flips (from its bracketing windows)
  hl_move_share        how far L moves between DATA = 1 and DATA = 0 (a fit of L/ENV at idle over
                       the codes: one slope, a step between the codes reading 0 and 1), as a share
                       of L's dip at the data code and m = 10%
  env_dip_pct          ENV's dip at the data code and m = 10%, in % of its idle level
  vave_tau_us          VAVE's acquisition time constant after PGOOD: dV/dt against V over its approach
                       (from 80% of its level at the first window) is a line of slope -1/tau
  tap_settle_ns        latest DATA crossing after a code change, over all windows (the search reads
                       DATA through two flip-flops, so it must settle within 1 us)
  monotonic            1 if the threshold never falls as the code rises, else 0
  thr_res_pct          widest bracket (smallest flip less largest non-flip) of a code that flips
  trip_of_dip          the data code's smallest flipping index as a share of m = 10% (design review R4-3:
                       the trip near half the dip); a data code that reads 0 with no dip fails
"""
import math
import os
import re
import sys

import numpy as np

try:
    from measure.stair import copy_errors
    from measure.waves import WaveError, read_wrdata
except ImportError:  # run as a script (python3 measure/dip.py) or with measure/ on the path (tests)
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    from measure.stair import copy_errors
    from measure.waves import WaveError, read_wrdata

NAMES = ["DATA", "L", "ENV", "VRECT", "VAVE", "M", "PGOOD"]
M_REF = 0.10                        # the m = 10% dip that shares are taken of
IDLE = (0.75e-6, 0.95e-6)           # idle read, after the window's start
DIP = (1.0e-6, 2.0e-6)              # the EMF dip (one bit)
FLIP_END = 2.5e-6                   # DATA may fall this late and still count for this window
SETTLED = (1.80e-6, 2.0e-6)         # end of the dip: L and ENV settled in the low bit
CARRIER = 1 / 13.56e6
RESET_CODE = 8                      # the search's reset code: the untrimmed demodulator
DATA_OFFSET = 4                     # the data mode's trip is the search mode's of this many codes up
UNTRIMMED_STEP = 0.005              # the untrimmed staircase's spacing, and the widest bracket of its edge

UNTRIMMED_COPY = re.compile(r"^sched untrimmed copy=(\d+) m=(\S+) t=(\S+)\s*$")
UNTRIMMED_END = re.compile(r"^sched untrimmed (done|skipped: .*\S)\s*$")
SCHED = re.compile(r"^sched run=(\d+) win=(\d+) code=(\d+) m=(\S+) tw=(\S+)\s*$")
LEVELS = re.compile(r"^sched vdd=(\S+) vreg=(\S+)\s*$")


class DipError(Exception):
    """The bench's output is missing, garbled or shows a failed code."""


def read_schedule(log_path):
    """Windows (run, win, code, m, tw) and VREG from the deck's log."""
    if not os.path.isfile(log_path):
        raise DipError(f"no log: {log_path}")
    windows, vreg, done = [], None, False
    with open(log_path, errors="replace") as f:
        for line in f:
            line = line.strip()
            mt = SCHED.match(line)
            if mt:
                r, w, k = int(mt.group(1)), int(mt.group(2)), int(mt.group(3))
                m, tw = float(mt.group(4)), float(mt.group(5))
                if not (0 <= k <= 15) or not (0.0 <= m < 1.0) or not (tw > 0):
                    raise DipError(f"bad schedule line: {line}")
                windows.append((r, w, k, m, tw))
                continue
            ml = LEVELS.match(line)
            if ml:
                vreg = float(ml.group(2))
                continue
            if line == "sched done":
                done = True
    if not done:
        raise DipError("the deck did not finish its search (no 'sched done')")
    if vreg is None or not (1.0 < vreg < 2.5):
        raise DipError("no VREG level in the log")
    if not windows:
        raise DipError("no windows in the log")
    return windows, vreg


def read_run(path):
    """One wrdata file: a dict of (time, value) arrays by name."""
    if not os.path.isfile(path):
        raise DipError(f"no waveform file: {path}")
    try:
        d = np.loadtxt(path)
    except ValueError as e:
        raise DipError(f"garbled waveform file {path}: {e}") from e
    if d.ndim != 2 or d.shape[1] != 2 * len(NAMES) or d.shape[0] < 100:
        raise DipError(f"waveform file {path} has shape {d.shape}, not N x {2 * len(NAMES)}")
    if not np.all(np.isfinite(d)):
        raise DipError(f"waveform file {path} holds non-numbers")
    t = d[:, 0]
    if np.any(np.diff(t) < 0):
        raise DipError(f"time runs backwards in {path}")
    return {n: (d[:, 2 * i], d[:, 2 * i + 1]) for i, n in enumerate(NAMES)}


def _span(wave, t0, t1):
    t, v = wave
    i = (t >= t0) & (t <= t1)
    if np.count_nonzero(i) < 2:
        raise DipError(f"no samples between {t0:.3e} and {t1:.3e} s")
    return t[i], v[i]


def mean_over(wave, t0, t1):
    """Time-weighted mean over [t0, t1]."""
    t, v = _span(wave, t0, t1)
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def first_below(wave, level, t0, t1, smooth=0.0):
    """First time in [t0, t1] that the wave (optionally averaged over `smooth` s) is below level."""
    t, v = _span(wave, t0 - smooth, t1)
    if smooth > 0:
        tu = np.arange(t[0], t[-1], smooth / 20)
        vu = np.interp(tu, t, v)
        n = 20
        vu = np.convolve(vu, np.ones(n) / n, mode="valid")
        t, v = tu[n - 1:] - smooth / 2, vu      # the average over `smooth` s, stamped at its middle
    i = np.nonzero((v < level) & (t >= t0))[0]
    if len(i) == 0:
        return None
    j = i[0]
    if j == 0 or t[j] <= t0:
        return float(t0) if v[j] < level else None
    # linear interpolation of the crossing
    return float(t[j - 1] + (level - v[j - 1]) * (t[j] - t[j - 1]) / (v[j] - v[j - 1]))


def crossings(wave, level, t0, t1):
    t, v = _span(wave, t0, t1)
    s = np.sign(v - level)
    i = np.nonzero(s[1:] * s[:-1] < 0)[0]
    return t[i + 1]


def data_code(found, offset=DATA_OFFSET):
    """The code whose search-mode trip the data mode has: found + offset, within the ladder."""
    if found + offset > 15:
        raise DipError(f"found code {found}: its data trip is that of code {found + offset}, past the ladder")
    return found + offset


def trip_of_dip(thr, code):
    """The code's threshold (its smallest flipping index) as a share of the M_REF dip."""
    if code not in thr:
        raise DipError(f"no threshold for the data code {code}")
    if not thr[code] > 0:
        raise DipError(f"the data code {code} reads DATA = 0 with no dip: it has no trip within the dip")
    return thr[code] / M_REF


def analyse(folder):
    windows, vreg = read_schedule(os.path.join(folder, "run.log"))
    half = vreg / 2
    runs = {}
    for r in sorted({w[0] for w in windows}):
        runs[r] = read_run(os.path.join(folder, f"trim_run_{r}"))

    idle = {}               # code -> reads idle (DATA = 1), from every window of that code
    flips = {k: [] for k in range(16)}
    nonflips = {k: [] for k in range(16)}
    settle = 0.0
    wins = {}
    for (r, w, k, m, tw) in windows:
        wv = runs[r]
        if wv["DATA"][0][-1] < tw + FLIP_END - 1e-9:
            raise DipError(f"run {r} ends before window {w} does")
        d_idle = mean_over(wv["DATA"], tw + IDLE[0], tw + IDLE[1])
        is_idle = d_idle > half
        # a code that reads 0 in any window is low without a dip (a code at the trip may read either)
        idle[k] = idle.get(k, True) and is_idle
        _, dv = _span(wv["DATA"], tw + DIP[0], tw + FLIP_END)
        flipped = bool(np.min(dv) < half)
        if is_idle:
            (flips if flipped else nonflips)[k].append(m)
        # DATA's last crossing after the code change and before the idle read
        c = crossings(wv["DATA"], half, tw, tw + IDLE[1])
        if len(c):
            settle = max(settle, float(c[-1] - tw))
        wins[(r, k)] = (m, tw, flipped, is_idle)

    missing = [k for k in range(16) if k not in idle]
    if missing:
        raise DipError(f"codes never tried: {missing}")

    thr = {}
    bracket = {}
    res = 0.0
    for k in range(16):
        if not idle[k]:
            thr[k] = 0.0
            continue
        if not flips[k]:
            raise DipError(f"code {k} reads idle and no tried index flips it (largest tried "
                           f"{max(nonflips[k]) if nonflips[k] else 'none'})")
        lo = max(nonflips[k]) if nonflips[k] else 0.0
        hi = min(flips[k])
        if lo >= hi:
            raise DipError(f"code {k}: index {lo} does not flip DATA but {hi} does")
        thr[k] = hi
        bracket[k] = (lo, hi)
        res = max(res, hi - lo)

    step = max(abs(thr[k + 1] - thr[k]) for k in range(15)) / M_REF
    mono = int(all(thr[k + 1] >= thr[k] for k in range(15)))
    idle_codes = [k for k in range(16) if idle[k]]
    found = min(min(idle_codes) + 1, 15) if idle_codes else 15
    dcode = data_code(found)

    # the data code's window at m = 10%
    at10 = [(r, w) for (r, w) in wins.items() if r[1] == dcode and abs(w[0] - M_REF) < 1e-9]
    if not at10:
        raise DipError(f"no window tried the data code {dcode} at m = 10%")
    (r10, _), (m10, tw10, fl10, id10) = at10[0]
    if not id10 or not fl10:
        raise DipError(f"data code {dcode} does not read idle and flip at m = 10%")
    wv = runs[r10]
    # L at the flip: the mean of its settled levels at the bracketing indices of the data code
    def settled_l(m):
        for (r, k), (mm, tw, _, _) in wins.items():
            if k == dcode and mm == m:
                return mean_over(runs[r]["L"], tw + SETTLED[0], tw + SETTLED[1])
        raise DipError(f"no window of code {dcode} at m = {m}")
    lo_m = max(nonflips[dcode]) if nonflips[dcode] else None
    hi_m = min(flips[dcode])
    l_hi = settled_l(hi_m)
    l_trip = (settled_l(lo_m) + l_hi) / 2 if lo_m is not None else \
        mean_over(wv["L"], tw10 + IDLE[0], tw10 + IDLE[1])
    t_l = first_below(wv["L"], l_trip, tw10 + DIP[0], tw10 + FLIP_END, smooth=CARRIER)
    t_d = first_below(wv["DATA"], half, tw10 + DIP[0], tw10 + FLIP_END)
    if t_l is None or t_d is None:
        raise DipError("L or DATA does not cross at the data code and m = 10%")
    delay = t_d - t_l

    l_idle = mean_over(wv["L"], tw10 + IDLE[0], tw10 + IDLE[1])
    e_idle = mean_over(wv["ENV"], tw10 + IDLE[0], tw10 + IDLE[1])
    l_dip = mean_over(wv["L"], tw10 + SETTLED[0], tw10 + SETTLED[1])
    e_dip = mean_over(wv["ENV"], tw10 + SETTLED[0], tw10 + SETTLED[1])
    if not (l_idle > l_dip > 0 and e_idle > e_dip > 0):
        raise DipError("L or ENV does not dip at the data code and m = 10%")
    # L's move between DATA states: at idle, L/ENV rises one unit per code; the codes reading 1 load L
    # with the inverter's current and the codes reading 0 do not. A least-squares fit of L/ENV over the
    # codes, with one slope and a step between the two sets (the lowest idle code itself left out,
    # since its inverter sits at its trip), gives that step: the move.
    c0 = min(idle_codes)
    ratio = {}
    for (r, k), (mm, tw, _, _) in wins.items():
        if r == min(runs) and k not in ratio:
            ratio[k] = mean_over(runs[r]["L"], tw + IDLE[0], tw + IDLE[1]) / \
                mean_over(runs[r]["ENV"], tw + IDLE[0], tw + IDLE[1])
    ks = [k for k in range(16) if k != c0]
    if not any(not idle[k] for k in ks) or not any(idle[k] for k in ks):
        raise DipError("L's move needs codes reading 0 and codes reading 1 besides the lowest idle one")
    A = np.array([[1.0, k, 1.0 if idle[k] else 0.0] for k in ks])
    y = np.array([ratio[k] for k in ks])
    coef, *_ = np.linalg.lstsq(A, y, rcond=None)
    move = abs(coef[2]) * e_idle
    hl_move = move / (l_idle - l_dip)
    env_dip = (e_idle - e_dip) / e_idle * 100

    # VAVE's acquisition from PGOOD, in the first run
    r1 = runs[min(runs)]
    t_pg = first_below((r1["PGOOD"][0], -r1["PGOOD"][1]), -half, 0.0, r1["PGOOD"][0][-1])
    tw_first = min(w[4] for w in windows if w[0] == min(runs))
    if t_pg is None or t_pg > tw_first - 4e-6:
        raise DipError("PGOOD does not rise well before the first window")
    v_f = mean_over(r1["VAVE"], tw_first - 0.5e-6, tw_first)
    if not v_f > 0.05:
        raise DipError("VAVE does not acquire")
    # the time constant of VAVE's final approach: dV/dt against V is a line of slope -1/tau for an
    # exponential approach, whatever its final value; fitted from 80% of VAVE's level at the first window
    tv, vv = _span(r1["VAVE"], t_pg, tw_first)
    tu = np.arange(tv[0], tv[-1], 20e-9)
    vu = np.interp(tu, tv, vv)
    n = 10                                       # 200 ns average against carrier ripple
    vs = np.convolve(vu, np.ones(n) / n, mode="valid")
    ts = tu[n - 1:] - (n - 1) * 10e-9
    dv = np.gradient(vs, ts)
    sel = vs >= 0.8 * v_f
    if np.count_nonzero(sel) < 20:
        raise DipError("VAVE does not reach 80% of its level before the first window")
    b_, a_ = np.polyfit(vs[sel], dv[sel], 1)
    if not b_ < 0:
        raise DipError("VAVE does not approach a final level")
    tau = -1.0 / b_

    figs = {
        "step_of_dip": step,
        "found_code": found,
        "data_code": dcode,
        "inv_delay_ns": delay * 1e9,
        "hl_move_share": hl_move,
        "env_dip_pct": env_dip,
        "vave_tau_us": tau * 1e6,
        "tap_settle_ns": settle * 1e9,
        "monotonic": mono,
        "thr_res_pct": res * 100,
    }
    ufigs, unotes = untrimmed(folder)
    figs.update(ufigs)
    return figs, thr, bracket, unotes


def untrimmed_result(results, step=UNTRIMMED_STEP):
    """From (index, errors) pairs of code 8's copies: (index_min, index_fail) or (None, reason).
    index_min is the smallest index reading no error; index_fail the copy just below it, which must fail
    and lie at most `step` below. Code 8 sits near its trip, so it may fail above a window of indices too
    (a lone 1 after a 0 is lost): only the window's lower edge is the figure."""
    ordered = sorted(results)
    ok = [m for m, e in ordered if e == 0]
    if not ok:
        return None, (f"no copy of code {RESET_CODE}'s staircase ({ordered[0][0] * 100:g}% to "
                      f"{ordered[-1][0] * 100:g}%) reads the pattern with no error")
    lo = ok[0]
    below = [m for m, _ in ordered if m < lo]
    if not below:
        return None, (f"not bracketed: the lowest copy of code {RESET_CODE}'s staircase, {lo * 100:g}%, "
                      "reads the pattern with no error, so its smallest error-free index lies at or below it")
    fail = below[-1]
    if lo - fail > step + 1e-9:
        return None, (f"not resolved: code {RESET_CODE}'s smallest error-free index lies in "
                      f"({fail * 100:g}%, {lo * 100:g}%], wider than {step * 100:g} pp")
    return (lo, fail), None


def untrimmed(folder):
    """Code 8 over the 16-bit pattern (the deck's last run, trim_untrimmed): ({figure: value}, notes).
    A log without the run's lines, a missing or garbled record, or copies the record does not hold fail
    (DipError); a run the deck left out, or an edge it did not bracket, gives no figure and the reason."""
    copies, end = [], None
    with open(os.path.join(folder, "run.log"), errors="replace") as f:
        for line in f:
            line = line.strip()
            mc = UNTRIMMED_COPY.match(line)
            if mc:
                m, t0 = float(mc.group(2)), float(mc.group(3))
                if not (0.0 < m < 1.0) or not t0 > 0:
                    raise DipError(f"bad untrimmed schedule line: {line}")
                copies.append((t0, m))
                continue
            me = UNTRIMMED_END.match(line)
            if me:
                end = me.group(1)
    if end is None:
        raise DipError("the deck did not run the untrimmed staircase (no 'sched untrimmed done' or skipped)")
    if end != "done":
        why = end.split(": ", 1)[1]
        return {}, [f"untrimmed_index_pct not measured: {why}" +
                    (" (the staircase runs at the corners only; no samples row reads it)"
                     if "mismatch" in why else " (it decodes at no index)")]
    if len(copies) < 2:
        raise DipError(f"the untrimmed staircase has {len(copies)} copies; a bracket needs two or more")
    try:
        w = read_wrdata(os.path.join(folder, "trim_untrimmed"), ["v(data)", "v(vreg)"])
        res = copy_errors(w["time"], w["v(data)"], w["v(vreg)"], copies)
    except WaveError as e:
        raise DipError(f"untrimmed staircase: {e}") from e
    notes = [f"code {RESET_CODE} over the 16-bit pattern, bit errors per index: " +
             ", ".join(f"{m * 100:g}%: {e}" for m, e, _, _ in res)]
    got, why = untrimmed_result([(m, e) for m, e, _, _ in res])
    if got is None:
        return {}, notes + [f"untrimmed_index_pct not measured: {why}"]
    lo, fail = got
    top = max(m for m, _, _, _ in res)
    above = [m for m, e, _, _ in res if m > lo and e > 0]
    if above:
        notes.append(f"code {RESET_CODE} fails again above its window, at " +
                     ", ".join(f"{m * 100:g}%" for m in above))
    elif dict((m, e) for m, e, _, _ in res)[top] == 0:
        notes.append(f"code {RESET_CODE} decodes up to the staircase's top, {top * 100:g}%")
    return {"untrimmed_index_pct": lo * 100, "untrimmed_fail_pct": fail * 100}, notes


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("usage: dip.py RUN_FOLDER (or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        figs, thr, bracket, notes = analyse(folder)
        figs["trip_of_dip"] = trip_of_dip(thr, figs["data_code"])
    except DipError as e:
        print(f"dip.py: {e}", file=sys.stderr)
        return 1
    print("# smallest flipping index per code (%): " + " ".join(f"{k}:{thr[k]*100:.2f}" for k in range(16)))
    print("# crossings either side, largest non-flipping..smallest flipping index (%): " +
          " ".join(f"{k}:{lo*100:.2f}..{hi*100:.2f}" for k, (lo, hi) in sorted(bracket.items())))
    for n in notes:
        print(f"# {n}")
    for n, v in figs.items():
        print(f"{n} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

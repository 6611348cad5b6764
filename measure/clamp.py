"""The limiter's regulation loop after the 1.5x step: overshoot and ringing of the settled clamp.

    python3 measure/clamp.py RUN_DIR [--raw limit_waves.raw] [--step-us 20] [--end-us 32] [--band 0.01]

RUN_DIR is the limit bench's run folder, whose deck wrote VRECT to the binary rawfile --raw (ngspice
`write`). The limiter is a feedback loop (VRECT -> sense divider -> comparator -> shunt -> VRECT); a loop
short of phase margin overshoots and rings after a step of its input. VRECT carries the 13.56 MHz ripple of
the doubler, so the loop's own response is VRECT's mean over each carrier period (a moving average one
period long, on a uniform grid of 16 points a period). From the step at --step-us to the end of the run:

    clamp_final_v      the period mean over the last 2 us (the settled clamp after the step)
    clamp_overshoot_v  the period mean's highest point after the step, less clamp_final_v
    clamp_ring_n       how often the period mean crosses clamp_final_v after that peak, counting only
                       excursions beyond half the band (a damped response: 0 or 1; a ringing loop: more)
    clamp_settle_us    from the step to the last time the period mean is outside +-band x clamp_final_v
                       (a loop that still rings at the end of the run settles at the end: a failure)

A missing file or VRECT, a run that ends less than 4 us after the step, or a step before 2 us fails (exit 1).
"""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.stress import StressError, read_raw  # noqa: E402

F_CARRIER = 13.56e6


class ClampError(Exception):
    """The inputs can't serve the measurement."""


def period_mean(t, v, f=F_CARRIER, per=16):
    """VRECT's mean over one carrier period, on a uniform grid (time, mean) from one period after t[0]."""
    T = 1.0 / f
    dt = T / per
    grid = np.arange(t[0], t[-1], dt)
    vi = np.interp(grid, t, v)
    kernel = np.ones(per) / per
    m = np.convolve(vi, kernel, mode="valid")
    tm = grid[per - 1:] - T / 2  # each mean stands at the middle of its period
    return tm, m


def settle(t, v, step_s, end_s, band=0.01):
    """Figures of the response after a step at step_s, from VRECT samples (t, v) up to end_s."""
    if end_s - step_s < 4e-6:
        raise ClampError(f"the run ends {1e6 * (end_s - step_s):.2f} us after the step: 4 us are needed")
    if step_s < 2e-6 or t[0] > step_s - 1e-6 or t[-1] < end_s - 1.0 / F_CARRIER:
        raise ClampError("the waveform does not cover 1 us before the step to the end of the run")
    tm, m = period_mean(t, v)
    after = (tm >= step_s) & (tm <= end_s)
    ta, ma = tm[after], m[after]
    last = ta >= end_s - 2e-6
    if ta.size < 32 or not np.any(last):
        raise ClampError("too few points after the step")
    final = float(np.mean(ma[last]))
    ipk = int(np.argmax(ma))
    overshoot = float(ma[ipk] - final)
    # crossings of the final value after the peak, counted between excursions beyond half the band
    half = 0.5 * band * final
    state, ring = 0, 0
    for x in ma[ipk:] - final:
        s = 1 if x > half else (-1 if x < -half else 0)
        if s != 0 and state != 0 and s != state:
            ring += 1
        if s != 0:
            state = s
    outside = np.abs(ma - final) > band * final
    if np.any(outside):
        t_last = float(ta[np.nonzero(outside)[0][-1]])
    else:
        t_last = step_s
    return {
        "clamp_final_v": final,
        "clamp_overshoot_v": overshoot,
        "clamp_ring_n": float(ring),
        "clamp_settle_us": (t_last - step_s) * 1e6,
    }


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run_dir")
    ap.add_argument("--raw", default="limit_waves.raw")
    ap.add_argument("--step-us", type=float, default=20.0)
    ap.add_argument("--end-us", type=float, default=32.0)
    ap.add_argument("--band", type=float, default=0.01)
    a = ap.parse_args(argv)
    try:
        w = read_raw(os.path.join(a.run_dir, a.raw))
        if "vrect" not in w:
            raise ClampError(f"{a.raw} holds no VRECT")
        figs = settle(w["time"], w["vrect"], a.step_us * 1e-6, a.end_us * 1e-6, a.band)
    except (StressError, ClampError, ValueError) as e:
        print(f"clamp: FAILED: {e}")
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

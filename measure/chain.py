"""Figures of the chain bench from its waveforms: bit errors, search time, ripple and the found code.

Definitions (architecture, Conditions):
- A bit is in error if DATA sampled at its centre, plus the latency measured on the pattern's first falling
  edge, is wrong (mid-rail = VREG/2 at that instant), or if DATA crosses mid-rail more than once inside
  the bit (its window shifted by the same latency). DATA = 1 on full carrier. The bit's own edges lie on
  its window's ends, where a few ns between rising and falling delays would put a correct edge on either
  side: crossings are counted in the bit's interior, more than 1/8 bit from its ends.
- Search time: from VREG's first rise through 1.6 V to READY's first rise through mid-rail.
- Ripple: VREG peak to peak over the pattern.
A missing vector, a missing 1.6 V crossing, READY or DATA edge fails the measurement; it is never a zero.

Command line (the chain deck's post script):  python3 measure/chain.py WAVEFILE PARAMFILE
PARAMFILE holds `name = value` lines that the deck wrote: t_pat10, t_pat5 (pattern starts, s).
"""
import sys

import numpy as np

try:
    from measure.waves import WaveError, crossings, read_wrdata, value_at
except ImportError:  # run as a script from the project's root
    sys.path.insert(0, __file__.rsplit("/measure/", 1)[0])
    from measure.waves import WaveError, crossings, read_wrdata, value_at

PATTERN = "0100110100001111"  # first bit first; 1 = full carrier
BIT_TIME = 1e-6
VREG_GOOD = 1.6
GUARD = 1 / 8  # of a bit, at each end of its window, left to the bit's own edges


def latency(t, data, vreg, t0, pattern=PATTERN, bit_time=BIT_TIME):
    """Delay from the pattern's first falling edge (first 1->0, or a leading 0) to DATA falling through
    mid-rail. It must lie within one bit time of that edge."""
    first_zero = pattern.index("0")
    t_edge = t0 + first_zero * bit_time
    falls = crossings(t, data, vreg / 2, -1)
    falls = falls[(falls >= t_edge) & (falls <= t_edge + bit_time)]
    if falls.size == 0:
        raise WaveError(f"DATA has no falling edge within one bit of the pattern's first zero ({t_edge:.3e} s)")
    return float(falls[0] - t_edge)


def bit_errors(t, data, vreg, t0, pattern=PATTERN, bit_time=BIT_TIME):
    """Count of bits in error, and the latency used."""
    lat = latency(t, data, vreg, t0, pattern, bit_time)
    level = vreg / 2
    rises = crossings(t, data, level, +1)
    falls = crossings(t, data, level, -1)
    edges = np.sort(np.concatenate([rises, falls]))
    errors = 0
    for k, bit in enumerate(pattern):
        start = t0 + k * bit_time + lat
        centre = start + bit_time / 2
        d = value_at(t, data, centre)
        mid = value_at(t, level, centre)
        wrong = (d > mid) != (bit == "1")
        g = GUARD * bit_time
        inside = np.count_nonzero((edges > start + g) & (edges < start + bit_time - g))
        if wrong or inside > 1:
            errors += 1
    return errors, lat


def search_time(t, vreg, ready):
    """From VREG's first rise through 1.6 V to READY's first rise through VREG/2 (seconds)."""
    up = crossings(t, vreg, VREG_GOOD, +1)
    if up.size == 0:
        raise WaveError("VREG never rises through 1.6 V")
    rdy = crossings(t, ready, vreg / 2, +1)
    rdy = rdy[rdy > up[0]]
    if rdy.size == 0:
        raise WaveError("READY never rises after VREG reached 1.6 V")
    return float(rdy[0] - up[0])


def ripple(t, vreg, start, stop):
    """VREG peak to peak within [start, stop] (volts)."""
    sel = (t >= start) & (t <= stop)
    if np.count_nonzero(sel) < 2 or t[0] > start or t[-1] < stop:
        raise WaveError(f"the record does not cover {start:.3e} to {stop:.3e} s")
    w = vreg[sel]
    return float(w.max() - w.min())


def trim_code(t, bits_msb_first, vreg, when):
    """The code on TRIM3..TRIM0 at time when."""
    code = 0
    for b in bits_msb_first:
        code = 2 * code + (1 if value_at(t, b, when) > value_at(t, vreg, when) / 2 else 0)
    return code


def read_params(path):
    out = {}
    try:
        with open(path) as f:
            for line in f:
                if "=" in line:
                    k, v = line.split("=", 1)
                    out[k.strip()] = float(v)
    except (OSError, ValueError) as e:
        raise WaveError(f"{path}: {e}") from e
    return out


def main(argv):
    if len(argv) != 3:
        print("usage: chain.py WAVEFILE PARAMFILE", file=sys.stderr)
        return 2
    try:
        w = read_wrdata(argv[1], ["v(vreg)", "v(data)", "v(ready)", "v(trim3)", "v(trim2)", "v(trim1)",
                                  "v(trim0)"])
        p = read_params(argv[2])
        t, vreg, data = w["time"], w["v(vreg)"], w["v(data)"]
        t10, t5 = p["t_pat10"], p["t_pat5"]
        n = len(PATTERN) * BIT_TIME
        print(f"search_us = {search_time(t, vreg, w['v(ready)']) * 1e6:.3f}")
        code = trim_code(t, [w[f"v(trim{i})"] for i in (3, 2, 1, 0)], vreg, t10)
        print(f"trim_code = {code}")
        print(f"ripple_mv = {ripple(t, vreg, t10, t10 + n) * 1e3:.2f}")
        errs, lat = bit_errors(t, data, vreg, t10)
        print(f"bit_errors = {errs}")
        print(f"latency_ns = {lat * 1e9:.1f}")
    except (WaveError, KeyError) as e:
        print(f"chain.py: measurement failed: {e}", file=sys.stderr)
        return 1
    # the 5% pattern is the stretch row: a missing DATA edge leaves it unmeasured, said plainly
    try:
        errs5, lat5 = bit_errors(t, data, vreg, t5)
        print(f"bit_errors_5pct = {errs5}")
        print(f"latency_5pct_ns = {lat5 * 1e9:.1f}")
    except WaveError as e:
        print(f"bit_errors_5pct not measured: {e}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Figures of the chain bench from its waveforms: bit errors, search time, ripple and the found code.

Definitions (architecture, Conditions):
- A bit is in error if DATA sampled at its centre, plus the latency measured on the pattern's first falling
  edge, is wrong (mid-rail = VREG/2 at that instant), or if DATA crosses mid-rail more than once inside
  the bit (its window shifted by the same latency). DATA = 1 on full carrier. The bit's own edges lie on
  its window's ends, where a few ns between rising and falling delays would put a correct edge on either
  side: crossings are counted in the bit's interior, more than 1/8 bit from its ends.
- Search time: from VREG's first rise through 1.6 V to READY's first rise through mid-rail.
- Ripple: VREG peak to peak over the pattern.
- Runs (chain): RUNS, at m = 10% after the 5% pattern, has runs of 12 low and 12 high bits with a single
  bit right after each run; its errors are bit_errors_runs, its latency taken on its own first fall.
  The runs and the 5% pattern alike: where DATA does not fall on the pattern's first zero, its bits are
  read with the 16-bit m = 10% pattern's latency, so a DATA that ignores the pattern counts its zeros.
  A deck that ran only the 16-bit m = 10% pattern (chain at iload = 0, to save CI time) writes
  only_pat10 = 1: the 5%, runs and 14% figures are then printed as not measured, with that reason.
- 14% (chain, design review R4-7): the 16-bit pattern at m = 14% after the runs pattern, its errors
  bit_errors_14pct (read as the 5% pattern is), and the lowest VREG and PGOOD from its start to its end
  plus the latency its bits were read with (vreg_min_14pct_v, pgood_min_14pct_v).
- Strong field (chain_strong): the 16-bit pattern at no load (bit_errors_strong); after a 0 -> 1 mA step
  of the VREG load, the pattern repeated back to back from t_stream; bit_errors_step counts the errors of
  the copy that starts 50 us after the step (its latency on its own first fall, or, if DATA does not fall
  there, that of the no-load pattern); step_to_bit_us is the time from the step to the start of the first
  stream bit from which every later bit decodes right (none: printed as not measured, with the reason).
  Then the field moves in 1 us from t_fall to the corner's nominal drive and the 16-bit pattern starts at
  t_field (design review R4-2): bit_errors_field, read with its own latency, or where DATA does not fall on
  its first zero with the load-step copy's. t_fall must come one bit after the stream's end (its last bit
  is read before the field moves) and t_field at least 1 us after t_fall.
A missing vector, a missing 1.6 V crossing, READY or DATA edge fails the measurement; it is never a zero.

Command line (the decks' post script):  python3 measure/chain.py WAVEFILE PARAMFILE
PARAMFILE holds `name = value` lines that the deck wrote: for chain t_pat10, t_pat5, t_runs, t_pat14
(pattern starts, s; or only_pat10 = 1 with t_pat10 alone); for chain_strong t_strong, t_step, t_stream,
n_copies, t_fall, t_field (its keys select this mode).
"""
import sys

import numpy as np

try:
    from measure.waves import WaveError, crossings, read_wrdata, value_at
except ImportError:  # run as a script from the project's root
    sys.path.insert(0, __file__.rsplit("/measure/", 1)[0])
    from measure.waves import WaveError, crossings, read_wrdata, value_at

PATTERN = "0100110100001111"  # first bit first; 1 = full carrier
# runs of 12 equal bits with a single bit right after each (design review R3-7): 12 zeros, a single 1, a
# single 0, 12 ones, a single 0, a 1 back to the idle carrier
RUNS = "0" * 12 + "10" + "1" * 12 + "01"
STEP_COPY_DELAY = 50e-6  # the load-step row reads the stream's copy that starts this long after the step
FIELD_DELAY = 50e-6  # the field-step row reads the pattern that starts this long after the field moves
BIT_TIME = 1e-6
VREG_GOOD = 1.6
GUARD = 1 / 8  # of a bit, at each end of its window, left to the bit's own edges
# the comment line that names the 16-bit m = 10% pattern's wrong bits (tools/chain_mc.py reads it)
BITS_WRONG = "bits in error in the 16-bit m = 10% pattern, first bit 0"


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


def bit_errors(t, data, vreg, t0, pattern=PATTERN, bit_time=BIT_TIME, lat=None):
    """Count of bits in error, and the latency used (measured on the pattern unless given)."""
    wrong, lat = bit_wrong(t, data, vreg, t0, pattern, bit_time, lat)
    return sum(wrong), lat


def bit_wrong(t, data, vreg, t0, pattern=PATTERN, bit_time=BIT_TIME, lat=None):
    """Per bit, whether it is in error (a list of bools), and the latency used."""
    if lat is None:
        lat = latency(t, data, vreg, t0, pattern, bit_time)
    level = vreg / 2
    rises = crossings(t, data, level, +1)
    falls = crossings(t, data, level, -1)
    edges = np.sort(np.concatenate([rises, falls]))
    wrong_bits = []
    for k, bit in enumerate(pattern):
        start = t0 + k * bit_time + lat
        centre = start + bit_time / 2
        d = value_at(t, data, centre)
        mid = value_at(t, level, centre)
        wrong = (d > mid) != (bit == "1")
        g = GUARD * bit_time
        inside = np.count_nonzero((edges > start + g) & (edges < start + bit_time - g))
        wrong_bits.append(bool(wrong or inside > 1))
    return wrong_bits, lat


def pattern_errors(t, data, vreg, t0, pattern, lat_fallback, label, fallback="the 16-bit pattern's"):
    """Bit errors of a later pattern and the latency used: its own, measured on its first fall, or, where
    DATA does not fall there, lat_fallback (said on a comment line, naming whose latency it is)."""
    try:
        lat = latency(t, data, vreg, t0, pattern)
    except WaveError as e:
        print(f"# {label}: {e}; its bits are read with {fallback} latency")
        lat = lat_fallback
    errs, _ = bit_errors(t, data, vreg, t0, pattern, lat=lat)
    return errs, lat


def step_figures(t, data, vreg, t_step, t_stream, n_copies, lat_fallback, pattern=PATTERN,
                 bit_time=BIT_TIME):
    """After a load step: errors of the copy starting STEP_COPY_DELAY after the step, the latency used for
    it, and the time from the step to the first stream bit from which every later bit decodes (None if
    the last bit is wrong)."""
    n = len(pattern)
    k = int(round((t_step + STEP_COPY_DELAY - t_stream) / (n * bit_time)))
    t_copy = t_stream + k * n * bit_time
    if not (0 <= k < n_copies) or abs(t_copy - (t_step + STEP_COPY_DELAY)) > bit_time / 2:
        raise WaveError(f"no copy of the pattern starts {STEP_COPY_DELAY * 1e6:g} us after the step "
                        f"(stream at {t_stream:.3e} s, step at {t_step:.3e} s, {n_copies} copies)")
    try:
        lat = latency(t, data, vreg, t_copy, pattern, bit_time)
    except WaveError:
        lat = lat_fallback
    wrong, _ = bit_wrong(t, data, vreg, t_copy, pattern, bit_time, lat)
    stream = pattern * n_copies
    all_wrong, _ = bit_wrong(t, data, vreg, t_stream, stream, bit_time, lat)
    first_good = None
    for j in range(len(stream) - 1, -1, -1):
        if all_wrong[j]:
            break
        first_good = j
    to_bit = None if first_good is None else t_stream + first_good * bit_time - t_step
    return sum(wrong), lat, to_bit


def read_to_end(t, t0, lat, label, pattern=PATTERN, bit_time=BIT_TIME):
    """Fail unless the record reaches the last bit window of a pattern at t0 read with latency lat (to its
    last counted instant, GUARD before the window's end): a pattern at a record's end is never cut short."""
    end = t0 + (len(pattern) - GUARD) * bit_time + lat
    if t[-1] < end:
        raise WaveError(f"the record ends at {t[-1] * 1e6:.3f} us, before the last bit of the {label} can be "
                        f"read (to {end * 1e6:.3f} us)")


def lowest(t, v, start, stop, label):
    """The lowest value of v within [start, stop]; the record must cover the window."""
    sel = (t >= start) & (t <= stop)
    if t[0] > start or t[-1] < stop or np.count_nonzero(sel) < 2:
        raise WaveError(f"the record ({t[0]:.3e} to {t[-1]:.3e} s) does not cover {label} "
                        f"({start:.3e} to {stop:.3e} s)")
    return float(v[sel].min())


def search_time(t, vreg, ready, before=None):
    """From VREG's first rise through 1.6 V to READY's first rise through VREG/2 (seconds). With `before`
    (a pattern's start, s), READY must have risen by then: a pattern sent during the search fails."""
    up = crossings(t, vreg, VREG_GOOD, +1)
    if up.size == 0:
        raise WaveError("VREG never rises through 1.6 V")
    rdy = crossings(t, ready, vreg / 2, +1)
    rdy = rdy[rdy > up[0]]
    if rdy.size == 0:
        raise WaveError("READY never rises after VREG reached 1.6 V")
    if before is not None and rdy[0] > before:
        raise WaveError(f"READY rises at {rdy[0] * 1e6:.2f} us, after the pattern's start at {before * 1e6:.2f} us")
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
        p = read_params(argv[2])
        strong = "t_strong" in p
        only10 = p.get("only_pat10", 0) == 1
        # PGOOD is read over the 14% pattern only
        extra = [] if strong or only10 else ["v(pgood)"]
        w = read_wrdata(argv[1], ["v(vreg)", "v(data)", "v(ready)", "v(trim3)", "v(trim2)", "v(trim1)",
                                  "v(trim0)"] + extra)
        t, vreg, data = w["time"], w["v(vreg)"], w["v(data)"]
        if strong:
            return main_strong(t, vreg, data, w, p)
        t10 = p["t_pat10"]
        if not only10:
            t5, truns, t14 = p["t_pat5"], p["t_runs"], p["t_pat14"]
        n = len(PATTERN) * BIT_TIME
        print(f"search_us = {search_time(t, vreg, w['v(ready)'], before=t10) * 1e6:.3f}")
        code = trim_code(t, [w[f"v(trim{i})"] for i in (3, 2, 1, 0)], vreg, t10)
        print(f"trim_code = {code}")
        print(f"ripple_mv = {ripple(t, vreg, t10, t10 + n) * 1e3:.2f}")
        wrong, lat = bit_wrong(t, data, vreg, t10)
        print(f"bit_errors = {sum(wrong)}")
        print(f"latency_ns = {lat * 1e9:.1f}")
        print(f"# {BITS_WRONG}: {', '.join(str(i) for i, x in enumerate(wrong) if x) or 'none'}")
        if only10:
            print("# bit_errors_runs, bit_errors_5pct and the 14% figures not measured: the deck ran only the "
                  "16-bit m = 10% pattern (only_pat10 = 1)")
            return 0
        # the runs pattern, then the 5% pattern (the stretch row): each read with its own latency, or with
        # the 16-bit pattern's where DATA does not fall on its first zero (every 0 then reads as a 1)
        for label, t0, pattern, key in (("runs pattern", truns, RUNS, "runs"), ("5% pattern", t5, PATTERN, "5pct")):
            errs_p, lat_p = pattern_errors(t, data, vreg, t0, pattern, lat, label)
            print(f"bit_errors_{key} = {errs_p}")
            print(f"latency_{key}_ns = {lat_p * 1e9:.1f}")
        # the 14% pattern at the record's end (R4-7): its bits, and the lowest VREG and PGOOD over it
        errs14, lat14 = pattern_errors(t, data, vreg, t14, PATTERN, lat, "14% pattern")
        read_to_end(t, t14, lat14, "14% pattern")
        n14 = len(PATTERN) * BIT_TIME + lat14
        print(f"bit_errors_14pct = {errs14}")
        print(f"latency_14pct_ns = {lat14 * 1e9:.1f}")
        print(f"vreg_min_14pct_v = {lowest(t, vreg, t14, t14 + n14, 'the 14% pattern'):.4f}")
        print(f"pgood_min_14pct_v = {lowest(t, w['v(pgood)'], t14, t14 + n14, 'the 14% pattern'):.4f}")
    except (WaveError, KeyError) as e:
        print(f"chain.py: measurement failed: {e}", file=sys.stderr)
        return 1
    return 0


def main_strong(t, vreg, data, w, p):
    """chain_strong: the no-load pattern at the strongest field, then the stream after the load step."""
    ts, t_step, t_stream = p["t_strong"], p["t_step"], p["t_stream"]
    n_copies = int(p["n_copies"])
    t_fall, t_field = p["t_fall"], p["t_field"]
    stream_end = t_stream + n_copies * len(PATTERN) * BIT_TIME
    if not (ts + len(PATTERN) * BIT_TIME <= t_step < t_stream) or n_copies < 1:
        raise WaveError(f"the strong-field schedule is out of order: {p}")
    if t_fall < stream_end + BIT_TIME - 1e-12 or t_field < t_fall + BIT_TIME - 1e-12:
        raise WaveError(f"the field step's schedule is out of order: the field moves at {t_fall:.3e} s, "
                        f"the stream ends at {stream_end:.3e} s, the pattern starts at {t_field:.3e} s")
    if abs(t_field - t_fall - FIELD_DELAY) > BIT_TIME / 2:
        raise WaveError(f"the field step's pattern starts {(t_field - t_fall) * 1e6:g} us after the field moves, "
                        f"not {FIELD_DELAY * 1e6:g} us")
    print(f"search_us = {search_time(t, vreg, w['v(ready)'], before=ts) * 1e6:.3f}")
    print(f"trim_code = {trim_code(t, [w[f'v(trim{i})'] for i in (3, 2, 1, 0)], vreg, ts)}")
    errs, lat = bit_errors(t, data, vreg, ts)
    print(f"bit_errors_strong = {errs}")
    print(f"latency_strong_ns = {lat * 1e9:.1f}")
    errs_s, lat_s, to_bit = step_figures(t, data, vreg, t_step, t_stream, n_copies, lat)
    print(f"bit_errors_step = {errs_s}")
    print(f"latency_step_ns = {lat_s * 1e9:.1f}")
    if to_bit is None:
        print("step_to_bit_us not measured: the stream's last bit is wrong, so DATA never decodes for good "
              "after the step")
    else:
        print(f"step_to_bit_us = {to_bit * 1e6:.3f}")
    errs_f, lat_f = pattern_errors(t, data, vreg, t_field, PATTERN, lat_s, "field step's pattern",
                                  fallback="the load-step copy's")
    read_to_end(t, t_field, lat_f, "field step's pattern")
    print(f"bit_errors_field = {errs_f}")
    print(f"latency_field_ns = {lat_f * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

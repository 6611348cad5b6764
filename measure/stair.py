"""Figures of the stair bench: the transistor chain's bit errors over an index staircase, and its minimum
error-free index (the transistor half of the row model_index).

The deck (benches/stair_main.sp) sends the 16-bit pattern (measure/chain.py PATTERN) n_copies times back
to back from t_stair, copy k (1..n) from t_stair + (k-1) * t_period at the index m_k.

Definitions:
- A copy's bit errors are measure/chain.py's (DATA at each bit's centre plus the latency, and glitches
  inside a bit), read with the copy's own latency, measured on its first falling edge; where DATA does not
  fall there, with the latency of the copy at the highest index, so a DATA that ignores a copy counts its
  eight zeros. The copy at the highest index must have its own falling edge, or the measurement fails.
- index_min_pct: the lowest index of the staircase such that it and every higher index of the staircase
  read 0 errors, in percent. A copy that decodes below a higher one that fails does not count (it is
  printed on a comment line). If the highest index reads errors, no index qualifies: the per-index errors
  are printed and the measurement fails (exit 1), with the reason; it prints no index_min_pct.
- index_fail_pct: the highest index that read errors, so the minimum error-free index of the circuit lies
  above it and at or below index_min_pct (the resolution is their difference).
- The edge must be bracketed (design review R4-5): a failing copy below the lowest passing one, at most
  EDGE_STEP (0.5 pp) below it. If every index decodes, or the bracket is wider, the per-index errors are
  printed and the measurement fails (exit 1) with the reason; it prints neither index figure.
- Per index, bit_errors_mNN and latency_mNN_ns, NN the index in percent with 'p' for a decimal point
  (m = 0.055: bit_errors_m5p5). search_us and trim_code as measure/chain.py's, before the first copy; a
  READY that rises after t_stair fails the run.
A missing vector, a missing or garbled parameter, copies that overlap, two copies at one index or a record
that ends before a copy's last bit window (with its latency) fails the measurement; it is never a zero.

Command line (the deck's post script, benches/steps.sh --post stair):
    python3 measure/stair.py WAVEFILE PARAMFILE
PARAMFILE holds `name = value` lines that the deck wrote: t_stair, t_period (s), n_copies, m_1..m_n.
"""
import sys

try:
    from measure.chain import (BIT_TIME, GUARD, PATTERN, bit_errors, latency, read_params, search_time,
                               trim_code)
    from measure.waves import WaveError, read_wrdata
except ImportError:  # run as a script from the project's root
    sys.path.insert(0, __file__.rsplit("/measure/", 1)[0])
    from measure.chain import (BIT_TIME, GUARD, PATTERN, bit_errors, latency, read_params, search_time,
                               trim_code)
    from measure.waves import WaveError, read_wrdata


def staircase(p, pattern=PATTERN, bit_time=BIT_TIME):
    """The copies as (start s, index as a fraction) from the deck's parameters, in the deck's order."""
    try:
        t0, period, n = p["t_stair"], p["t_period"], p["n_copies"]
        if n != int(n) or n < 1:
            raise WaveError(f"n_copies = {n} is not a count of copies")
        indices = [p[f"m_{k}"] for k in range(1, int(n) + 1)]
    except KeyError as e:
        raise WaveError(f"the staircase's parameters have no {e}") from e
    if period < len(pattern) * bit_time:
        raise WaveError(f"copies {period * 1e6:g} us apart overlap: the pattern is {len(pattern)} bits")
    for m in indices:
        if not 0 < m < 1:
            raise WaveError(f"index {m} is not a fraction between 0 and 1")
    pcts = [pct(m) for m in indices]
    if len(set(pcts)) != len(pcts):
        raise WaveError(f"two copies at one index: {pcts}")
    return [(t0 + k * period, m) for k, m in enumerate(indices)]


def pct(m):
    """An index in percent, rounded off the float noise of 100 * m (0.07 -> 7.0)."""
    return round(100 * m, 6)


def name(m):
    """The figure suffix of an index: m = 0.1 -> 'm10', m = 0.055 -> 'm5p5'."""
    return "m" + f"{pct(m):g}".replace(".", "p")


def copy_errors(t, data, vreg, copies, pattern=PATTERN, bit_time=BIT_TIME):
    """Per copy, in the deck's order: (index, bit errors, latency used, whether it was the copy's own)."""
    top_start, top_m = max(copies, key=lambda c: c[1])
    try:
        lat_top = latency(t, data, vreg, top_start, pattern, bit_time)
    except WaveError as e:
        raise WaveError(f"the copy at the highest index ({pct(top_m):g}%): {e}") from e
    out = []
    for start, m in copies:
        try:
            lat, own = latency(t, data, vreg, start, pattern, bit_time), True
        except WaveError:
            lat, own = lat_top, False
        # the last bit's window, shifted by the latency, to its last counted instant (GUARD before its end)
        end = start + (len(pattern) - GUARD) * bit_time + lat
        if t[-1] < end:
            raise WaveError(f"the record ends at {t[-1] * 1e6:.3f} us, before the bits of the copy at "
                            f"{pct(m):g}% can be read (to {end * 1e6:.3f} us)")
        errs, _ = bit_errors(t, data, vreg, start, pattern, bit_time, lat=lat)
        out.append((m, errs, lat, own))
    return out


def index_min(results):
    """From (index, errors) pairs in any order: (index_min, index_fail, indices that decode below
    index_fail). index_min is None if the highest index reads errors, index_fail None if none does."""
    ordered = sorted(results, key=lambda r: r[0], reverse=True)
    fails = [m for m, e in ordered if e > 0]
    fail = fails[0] if fails else None
    above = [m for m, e in ordered if fail is None or m > fail]
    below_ok = [m for m, e in ordered if fail is not None and m < fail and e == 0]
    return (min(above) if above else None), fail, below_ok


EDGE_STEP = 0.005   # the widest bracket (index_min - index_fail) that gives a figure: 0.5 pp


def edge(results, step=EDGE_STEP):
    """From (index, errors) pairs: (index_min, index_fail, indices decoding below index_fail), the edge
    bracketed to `step` by a failing copy below it; else WaveError with the reason."""
    lo, fail, below_ok = index_min(results)
    errs = dict(results)
    if lo is None:
        raise WaveError(f"no index of the staircase decodes: the highest, {pct(fail):g}%, reads "
                        f"{errs[fail]} bit errors, so the minimum error-free index lies above the staircase")
    if fail is None:
        raise WaveError(f"the edge is not bracketed: every index of the staircase decodes, down to "
                        f"{pct(lo):g}%, so the minimum error-free index lies at or below it (no failing copy)")
    if pct(lo) - pct(fail) > pct(step) + 1e-6:
        raise WaveError(f"the edge is not resolved: it lies in ({pct(fail):g}%, {pct(lo):g}%], wider than "
                        f"{pct(step):g} pp (no copy between them)")
    return lo, fail, below_ok


def main(argv):
    if len(argv) != 3:
        print("usage: stair.py WAVEFILE PARAMFILE", file=sys.stderr)
        return 2
    try:
        w = read_wrdata(argv[1], ["v(vreg)", "v(data)", "v(ready)", "v(trim3)", "v(trim2)", "v(trim1)",
                                  "v(trim0)"])
        copies = staircase(read_params(argv[2]))
        t, vreg, data = w["time"], w["v(vreg)"], w["v(data)"]
        first = min(s for s, _ in copies)
        print(f"search_us = {search_time(t, vreg, w['v(ready)'], before=first) * 1e6:.3f}")
        print(f"trim_code = {trim_code(t, [w[f'v(trim{i})'] for i in (3, 2, 1, 0)], vreg, first)}")
        results = copy_errors(t, data, vreg, copies)
        for m, errs, lat, own in results:
            print(f"bit_errors_{name(m)} = {errs}")
            print(f"latency_{name(m)}_ns = {lat * 1e9:.1f}")
            if not own:
                print(f"# m = {pct(m):g}%: DATA has no falling edge within one bit of the copy's first zero; "
                      f"its bits are read with the highest index's latency")
        lo, fail, below_ok = edge([(m, e) for m, e, _, _ in results])
        print(f"index_min_pct = {pct(lo):g}")
        print(f"index_fail_pct = {pct(fail):g}")
        if below_ok:
            print(f"# decoding below {pct(fail):g}% but not counted (a higher index failed): "
                  + ", ".join(f"{pct(m):g}%" for m in below_ok))
    except WaveError as e:
        print(f"stair.py: measurement failed: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

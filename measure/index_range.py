"""Figures of the index range (benches/chain_index_main.sp, `make index-range`; design review R4-7): the
transistor chain over a rising index staircase, each copy's bits, lowest VREG and lowest PGOOD, and the
deepest index that the chain holds.

The deck sends the 16-bit pattern (measure/chain.py PATTERN) n_copies times from t_stair, copy k (1..n) from
t_stair + (k-1) * t_period at the index m_k, the indices rising.

Definitions:
- A copy's bit errors are measure/chain.py's (DATA at each bit's centre plus the latency, and glitches
  inside a bit), read with the copy's own latency, measured on its first falling edge; where DATA does not
  fall there, with the latency of the shallowest copy that has its own (said on a comment line). If no copy
  has one, the measurement fails.
- vreg_min_mNN_v, pgood_min_mNN_v: the lowest VREG and PGOOD from the copy's start to its end plus the
  latency its bits were read with (as measure/chain.py's 14% figures).
- A copy holds if it reads 0 bit errors, VREG >= 1.6 V and PGOOD >= 1.4 V over it (the rows bit_errors,
  vreg_14pct and pgood_14pct's limits): ok_mNN = 1, else 0.
- index_deepest_pct: the deepest index such that its copy and every shallower copy hold. If the shallowest
  copy fails, no index holds: that is printed on a comment line with the reason, and no index_deepest_pct
  (never a zero). index_first_fail_pct: the shallowest index whose copy fails (not printed if every copy
  holds: index_deepest_pct is then only a lower bound of the deepest index).
- search_us and trim_code as measure/chain.py's, before the first copy; a READY that rises after t_stair
  fails the run. iload_ma: the deck's load on VREG.
A missing vector, a missing or garbled parameter, copies that overlap or do not rise, two copies at one index
or a record that ends before a copy's last bit window fails the measurement (exit 1); it is never a zero.

Command line (the deck's post script, benches/steps.sh --post index_range):
    python3 measure/index_range.py WAVEFILE PARAMFILE
PARAMFILE holds `name = value` lines that the deck wrote: t_stair, t_period (s), iload (A), n_copies,
m_1..m_n.
"""
import sys

try:
    from measure.chain import (BIT_TIME, PATTERN, VREG_GOOD, bit_errors, latency, lowest, read_params,
                               read_to_end, search_time, trim_code)
    from measure.stair import name, pct, staircase
    from measure.waves import WaveError, read_wrdata
except ImportError:  # run as a script from the project's root
    sys.path.insert(0, __file__.rsplit("/measure/", 1)[0])
    from measure.chain import (BIT_TIME, PATTERN, VREG_GOOD, bit_errors, latency, lowest, read_params,
                               read_to_end, search_time, trim_code)
    from measure.stair import name, pct, staircase
    from measure.waves import WaveError, read_wrdata

PGOOD_HELD = 1.4  # V: the rows pgood_held and pgood_14pct


def copy_figures(t, data, vreg, pgood, copies, pattern=PATTERN, bit_time=BIT_TIME):
    """Per copy, in the deck's order: dict(m, errors, lat, own, vreg_min, pgood_min, ok)."""
    lats = {}
    for start, m in copies:
        try:
            lats[start] = latency(t, data, vreg, start, pattern, bit_time)
        except WaveError:
            pass
    if not lats:
        raise WaveError("DATA falls on no copy's first zero: no latency to read the copies with")
    ref_start = min(((s, m) for s, m in copies if s in lats), key=lambda c: c[1])[0]
    out = []
    for start, m in copies:
        own = start in lats
        lat = lats[start] if own else lats[ref_start]
        label = f"copy at {pct(m):g}%"
        read_to_end(t, start, lat, label, pattern, bit_time)
        errs, _ = bit_errors(t, data, vreg, start, pattern, bit_time, lat=lat)
        stop = start + len(pattern) * bit_time + lat
        v_lo = lowest(t, vreg, start, stop, label)
        p_lo = lowest(t, pgood, start, stop, label)
        ok = errs == 0 and v_lo >= VREG_GOOD and p_lo >= PGOOD_HELD
        out.append(dict(m=m, errors=errs, lat=lat, own=own, vreg_min=v_lo, pgood_min=p_lo, ok=ok))
    return out


def deepest(results):
    """(deepest index held from the shallowest up or None, shallowest failing index or None)."""
    held, first_fail = None, None
    for r in sorted(results, key=lambda r: r["m"]):
        if not r["ok"]:
            first_fail = r["m"]
            break
        held = r["m"]
    return held, first_fail


def main(argv):
    if len(argv) != 3:
        print("usage: index_range.py WAVEFILE PARAMFILE", file=sys.stderr)
        return 2
    try:
        p = read_params(argv[2])
        if "iload" not in p:
            raise WaveError("the parameters have no iload")
        copies = staircase(p)
        ms = [m for _, m in copies]
        if ms != sorted(ms):
            raise WaveError(f"the indices do not rise copy by copy: {[pct(m) for m in ms]}")
        w = read_wrdata(argv[1], ["v(vreg)", "v(data)", "v(ready)", "v(trim3)", "v(trim2)", "v(trim1)",
                                  "v(trim0)", "v(pgood)"])
        t, vreg, data = w["time"], w["v(vreg)"], w["v(data)"]
        first = min(s for s, _ in copies)
        print(f"iload_ma = {p['iload'] * 1e3:g}")
        print(f"search_us = {search_time(t, vreg, w['v(ready)'], before=first) * 1e6:.3f}")
        print(f"trim_code = {trim_code(t, [w[f'v(trim{i})'] for i in (3, 2, 1, 0)], vreg, first)}")
        results = copy_figures(t, data, vreg, w["v(pgood)"], copies)
        for r in results:
            n = name(r["m"])
            print(f"bit_errors_{n} = {r['errors']}")
            print(f"latency_{n}_ns = {r['lat'] * 1e9:.1f}")
            print(f"vreg_min_{n}_v = {r['vreg_min']:.4f}")
            print(f"pgood_min_{n}_v = {r['pgood_min']:.4f}")
            print(f"ok_{n} = {int(r['ok'])}")
            if not r["own"]:
                print(f"# m = {pct(r['m']):g}%: DATA has no falling edge within one bit of the copy's first "
                      f"zero; its bits are read with the shallowest such copy's latency")
        held, fail = deepest(results)
        if held is None:
            print(f"# index_deepest_pct not measured: the shallowest copy, {pct(fail):g}%, does not hold "
                  f"(bits, VREG >= {VREG_GOOD} V or PGOOD >= {PGOOD_HELD} V), so no index of the staircase holds")
        else:
            print(f"index_deepest_pct = {pct(held):g}")
        if fail is None:
            print(f"# index_first_fail_pct not measured: every copy holds, so the deepest index is at or above "
                  f"{pct(held):g}% (a lower bound)")
        else:
            print(f"index_first_fail_pct = {pct(fail):g}")
    except WaveError as e:
        print(f"index_range.py: measurement failed: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""The envelope model's runs and figures (row model_index): stimuli, bit errors over index, and the gap.

    python3 measure/model_index.py stim KIND RUN_DIR       writes model_run.inc, model_stim.inc and the
                                                           schedule model_KIND_params.txt for one run
    python3 measure/model_index.py read KIND RUN_DIR       reads model_KIND_waves.txt, prints the figures
    python3 measure/model_index.py place RUN_DIR           stair_indices.inc: the transistor staircase's
                                                           indices, placed on the model's edge
    python3 measure/model_index.py gap RUN_DIR             index_gap_pp from both staircases' figures

KIND:
  stair   the 16-bit pattern 0100 1101 0000 1111 (measure/chain.py PATTERN) from 60 us after field-on, a
          copy every 18 us, at STAIR indices high to low (12% to 2% by 0.5 pp): the transistor staircase's
          pattern, timing, grid and reading (benches/stair_patterns.inc, measure/stair.py) on a wider
          range, so that the model's minimum error-free index is bracketed to 0.5 pp wherever it falls
          in (2%, 12%].
  frames  after the search, one FRAME of 207 bits per index (FRAME_INDICES, 12% to 5% by 1 pp), 3 us of
          idle carrier between them: the 16-bit pattern, the runs of 12 equal bits of measure/chain.py RUNS,
          the 127 bits of PRBS7 (x^7 + x^6 + 1 from all ones), 10 zeros and 10 ones, the 16-bit pattern.
  forced_N  the frames with the trim code forced to N (no logic: benches/model_forced.sp).
The drive: the EMF amplitude at which the model's own equations give VRECT = vdd with {iload} on VREG
(the doubler conducting, the limiter's current at vdd included): k_a e = vdd + v_d0 + (r_s + r_d) (iload +
i_q + i_lim(vdd)). The corner's vdd and vreg come from SIGNOFF_VDD and SIGNOFF_VREG; iload is 1 mA, the locked
rows' load.

place: the transistor staircase (benches/stair_main.sp, one chain run of about 1.8 s of CPU per us) is
placed on the model's bracketed edge e (model_index_min_pct), so that it costs a few copies wherever the
edge falls (design review R4-5, and CI's time): 10% (the locked rows' index, the top: it must decode),
copies 2 pp apart below it down to 1 pp above the window, and the window: every 0.5 pp from e + 1.5 down
to e - 1.0 pp (below 10%). The transistors' edge has lain 0.5 pp above the model's (9.5 / 9.0 and 9.0 /
8.5 %), so the window holds it for any gap from -1.0 to +1.5 pp; outside it, measure/stair.py finds it
unbracketed or unresolved and the bench fails, with the reason. Where the model's edge is not bracketed,
the staircase is FULL_STAIR, 10% to 4% by 0.5 pp (13 copies), and a comment line says so. At most
MAX_COPIES (13) copies: benches/stair_patterns.inc has that many steps.

Figures (read), named model_NAME for stair and model_KIND_NAME otherwise: per index bit_errors_mNN;
index_min_pct; index_fail_pct (stair); search_us and trim_code (runs with the logic); with measure/stair.py's
definitions: a copy's errors are measure/chain.py's, read with its own latency; the minimum error-free index
is the lowest index at and above which every copy decodes; search_us and trim_code are read before the
first copy. gap: index_gap_pp = |model_index_min_pct - tr_index_min_pct| from
model_stair_figures.txt and tr_stair_figures.txt (the transistors', benches/model.sh), each edge bracketed
(design review R4-5): both staircases' index_min_pct and index_fail_pct, at most 0.5 pp apart (the
transistors' measure/stair.py fails without them, so its file then lacks them too). A figure that a run
can't give is printed as not measured, with the reason, on a comment line: index_min_pct where no index
decodes, index_fail_pct where every index does; gap then fails (exit 1), printing the reason and no
index_gap_pp. Where DATA does not fall at a run's highest index, every copy is read with no latency (a
DATA that ignores the copies counts their zeros whatever the latency), and a comment line says so. A
missing or garbled record fails (exit 1).
"""
import math
import os
import re
import sys

try:
    from measure.chain import PATTERN, RUNS, bit_errors, read_params, search_time, trim_code
    from measure.model_fit import FitError, read_params as read_inc
    from measure.stair import EDGE_STEP, copy_errors, index_min, name, pct
    from measure.waves import WaveError, read_wrdata
except ImportError:  # run as a script from the project's root
    sys.path.insert(0, __file__.rsplit("/measure/", 1)[0])
    from measure.chain import PATTERN, RUNS, bit_errors, read_params, search_time, trim_code
    from measure.model_fit import FitError, read_params as read_inc
    from measure.stair import EDGE_STEP, copy_errors, index_min, name, pct
    from measure.waves import WaveError, read_wrdata

BIT = 1e-6
EDGE = 50e-9
T_FIRST = 60e-6          # the first copy's start, as the transistor staircase's (READY by 54 us)
STAIR_PERIOD = 18e-6
STAIR = [round(0.12 - 0.005 * k, 4) for k in range(21)]   # 12% .. 2% by 0.5 pp
FULL_STAIR = [round(0.10 - 0.005 * k, 4) for k in range(13)]   # 10% .. 4% by 0.5 pp
MAX_COPIES = 13
TOP = 0.10
WINDOW = (0.015, -0.010)   # the transistor window, from e + 1.5 pp down to e - 1.0 pp
COARSE = 0.02              # between the top and the window
FRAME_GAP = 3e-6
FRAME_INDICES = [round(0.12 - 0.01 * k, 4) for k in range(8)]   # 12% .. 5% by 1 pp
ILOAD = 1e-3


def prbs7():
    """127 bits of x^7 + x^6 + 1 from the all-ones state, first bit first, as '0'/'1'."""
    state = 0x7F
    out = []
    for _ in range(127):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out.append(str(bit))
    return "".join(out)


FRAME = PATTERN + RUNS + prbs7() + "0" * 10 + "1" * 10 + PATTERN


def longest_run(bits):
    return max(len(m.group(0)) for m in re.finditer(r"0+|1+", bits))


def copies_of(kind):
    """(start s, index, pattern) of each copy, in the run's order, and the run's stop time."""
    if kind == "stair":
        copies = [(T_FIRST + k * STAIR_PERIOD, m, PATTERN) for k, m in enumerate(STAIR)]
        stop = copies[-1][0] + len(PATTERN) * BIT + 2e-6
    elif kind == "frames" or kind.startswith("forced_"):
        period = len(FRAME) * BIT + FRAME_GAP
        copies = [(T_FIRST + k * period, m, FRAME) for k, m in enumerate(FRAME_INDICES)]
        stop = copies[-1][0] + len(FRAME) * BIT + 2e-6
    else:
        raise ValueError(f"no stimulus kind {kind!r}")
    return copies, stop


def depth_pwl(copies):
    """PWL points (t, dip) of the EMF's fractional dip: the index during each 0 bit, 50 ns edges."""
    pts = [(0.0, 0.0)]
    for start, m, bits in copies:
        for k, b in enumerate(bits):
            t0 = start + k * BIT
            low = b == "0"
            prev_low = k > 0 and bits[k - 1] == "0"
            if low and not prev_low:
                pts += [(t0, 0.0), (t0 + EDGE, m)]
            elif not low and prev_low:
                pts += [(t0, m), (t0 + EDGE, 0.0)]
        if bits[-1] == "0":
            t_end = start + len(bits) * BIT
            pts += [(t_end, m), (t_end + EDGE, 0.0)]
    return pts


def drive(p, vdd, iload):
    """The EMF amplitude that gives VRECT = vdd in the model's DC equations."""
    x = (vdd - p["m_v_k"]) / p["m_v_sl"]
    i_lim = p["m_g_lim"] * p["m_v_sl"] * (x if x > 30 else math.log1p(math.exp(x)))
    return (vdd + p["m_v_d0"] + (p["m_r_s"] + p["m_r_d"]) * (iload + p["m_i_q"] + i_lim)) / p["m_k_a"]


def write_stim(kind, run_dir):
    p = read_inc(os.path.join(run_dir, "model_params.inc"))
    vdd, vreg = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREG"])
    copies, stop = copies_of(kind)
    emf = drive(p, vdd, ILOAD)
    code = ""
    if kind.startswith("forced_"):
        n = int(kind.split("_", 1)[1])
        if not 0 <= n <= 15:
            raise ValueError(f"no trim code {n}")
        code = f" code={n}"
    with open(os.path.join(run_dir, "model_run.inc"), "w") as f:
        f.write(f"* written by measure/model_index.py stim {kind}\n")
        f.write(f".param vdd={vdd:g} vreg={vreg:g} iload={ILOAD:g} emf={emf:.6g} tstop={stop:.6g}{code}\n")
        f.write(".csparam tstop = {tstop}\n")
    lines = [f"* written by measure/model_index.py stim {kind}: the EMF envelope, field on in 1 us, and each"
             " copy's dips", "Benv ENV 0 V = {emf} * min(time / 1u, 1) * (1 - v(DIP))"]
    pts = depth_pwl(copies)
    words = " ".join(f"{t:.9g} {d:.6g}" for t, d in pts)
    body, cur = [], "Vdip DIP 0 PWL("
    for w in words.split(" "):
        if len(cur) + len(w) > 98:
            body.append(cur)
            cur = "+ "
        cur += w + " "
    body.append(cur + ")")
    with open(os.path.join(run_dir, "model_stim.inc"), "w") as f:
        f.write("\n".join(lines + body) + "\n")
    with open(os.path.join(run_dir, f"model_{kind}_params.txt"), "w") as f:
        f.write(f"emf_v = {emf:.6g}\n")
    print(f"model_{kind}_emf_v = {emf:.6g}")


def read_run(kind, run_dir):
    copies, _ = copies_of(kind)
    w = read_wrdata(os.path.join(run_dir, f"model_{kind}_waves.txt"),
                    ["v(vreg)", "v(data)"] + ([] if kind.startswith("forced_") else
                                              ["v(ready)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)"]))
    t, vreg, data = w["time"], w["v(vreg)"], w["v(data)"]
    out = []
    first = copies[0][0]
    if not kind.startswith("forced_"):
        out.append(("search_us", f"{search_time(t, vreg, w['v(ready)'], before=first) * 1e6:.3f}"))
        out.append(("trim_code", f"{trim_code(t, [w[f'v(trim{i})'] for i in (3, 2, 1, 0)], vreg, first)}"))
    pattern = copies[0][2]
    zero_lat = False
    try:
        results = copy_errors(t, data, vreg, [(s, m) for s, m, _ in copies], pattern=pattern)
    except WaveError as e:
        if "no falling edge" not in str(e):
            raise
        # DATA does not fall at the highest index: a DATA that ignores the copies counts their zeros
        # whatever the latency, so each copy is read with none
        results = [(m, bit_errors(t, data, vreg, s, pattern, lat=0.0)[0], 0.0, False) for s, m, _ in copies]
        zero_lat = True
    for m, errs, lat, own in results:
        out.append((f"bit_errors_{name(m)}", f"{errs}"))
    lo, fail, _ = index_min([(m, e) for m, e, _, _ in results])
    notes = []
    if zero_lat:
        notes.append("bits read with no latency: DATA has no falling edge at the run's highest index")
    if lo is None:
        notes.append(f"index_min_pct not measured: no index of the run decodes (the highest, {pct(fail):g}%, "
                     "reads errors)")
    else:
        out.append(("index_min_pct", f"{pct(lo):g}"))
    if fail is None:
        notes.append(f"index_fail_pct not measured: every index down to {pct(lo):g}% decodes (index_min_pct "
                     "is an upper bound)")
    else:
        out.append(("index_fail_pct", f"{pct(fail):g}"))
    prefix = "model_" if kind == "stair" else f"model_{kind}_"
    with open(os.path.join(run_dir, f"model_{kind}_figures.txt"), "w") as f:
        for k, v in out:
            print(f"{prefix}{k} = {v}")
            f.write(f"{k} = {v}\n")
    for n in notes:
        print(f"# {prefix}{n}")


def placed(figures):
    """The transistor staircase's indices, high to low, from the model's stair figures (a dict), and a
    comment saying where they came from."""
    e, fail = figures.get("index_min_pct"), figures.get("index_fail_pct")
    if e is None or fail is None or e - fail > pct(EDGE_STEP) + 1e-6:
        return list(FULL_STAIR), ("the model's edge is not bracketed, so the transistor staircase is the full "
                                  f"{pct(FULL_STAIR[0]):g}% to {pct(FULL_STAIR[-1]):g}% by 0.5 pp")
    e = round(e / 100, 4)
    hi, lo = e + WINDOW[0], e + WINDOW[1]
    n_win = int(round((hi - lo) / EDGE_STEP)) + 1
    window = [round(hi - EDGE_STEP * k, 4) for k in range(n_win)]
    window = [m for m in window if 0 < m < TOP - 1e-9]
    coarse, m = [], round(TOP - COARSE, 4)
    while window and m > window[0] + 0.01 - 1e-9:
        coarse.append(m)
        m = round(m - COARSE, 4)
    out = [TOP] + coarse + window
    return out, (f"the transistor staircase is placed on the model's edge, {pct(e):g}%: "
                 + ", ".join(f"{pct(m):g}" for m in out) + " %")


def place(run_dir):
    model = read_params(os.path.join(run_dir, "model_stair_figures.txt"))
    indices, why = placed(model)
    if len(indices) > MAX_COPIES:
        raise ValueError(f"{len(indices)} copies: benches/stair_patterns.inc has {MAX_COPIES} steps")
    params = [f"m{k + 1}={indices[k] if k < len(indices) else 0:g}" for k in range(MAX_COPIES)]
    with open(os.path.join(run_dir, "stair_indices.inc"), "w") as f:
        f.write(f"* written by measure/model_index.py place: {why}\n")
        f.write(f".param nstair={len(indices)}\n.param " + " ".join(params[:7]) + "\n.param "
                + " ".join(params[7:]) + "\n")
    print(f"# {why}")


def gap(run_dir):
    model = read_params(os.path.join(run_dir, "model_stair_figures.txt"))
    tr = read_params(os.path.join(run_dir, "tr_stair_figures.txt"))
    for what, d in (("the model's", model), ("the transistors'", tr)):
        if "index_min_pct" not in d:
            raise WaveError(f"{what} staircase gave no index_min_pct (no copy decodes at its top)")
        if "index_fail_pct" not in d:
            raise WaveError(f"{what} edge is not bracketed: every copy down to {d['index_min_pct']:g}% decodes "
                            "(no failing copy below it)")
        if d["index_min_pct"] - d["index_fail_pct"] > pct(EDGE_STEP) + 1e-6:
            raise WaveError(f"{what} edge is not resolved: it lies in ({d['index_fail_pct']:g}%, "
                            f"{d['index_min_pct']:g}%], wider than {pct(EDGE_STEP):g} pp")
    g = abs(model["index_min_pct"] - tr["index_min_pct"])
    print(f"index_gap_pp = {g:g}")


def main(argv):
    try:
        if len(argv) == 4 and argv[1] == "stim":
            write_stim(argv[2], argv[3])
        elif len(argv) == 4 and argv[1] == "read":
            read_run(argv[2], argv[3])
        elif len(argv) == 3 and argv[1] == "gap":
            gap(argv[2])
        elif len(argv) == 3 and argv[1] == "place":
            place(argv[2])
        else:
            print(__doc__.split("\n\n")[0], file=sys.stderr)
            return 2
    except (WaveError, FitError, ValueError, KeyError, OSError) as e:
        print(f"model_index: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Known answers for measure/chain.py: bit errors, latency, search time, ripple and code."""
import numpy as np
import pytest

from measure import chain
from measure.waves import WaveError, read_wrdata

T = 1e-6
T0 = 60e-6


def data_wave(pattern=chain.PATTERN, lat=300e-9, bit_time=T, edge=20e-9, t0=T0, glitch_at=None):
    """DATA for the pattern after idle carrier (1), delayed by lat, with linear edges of `edge`."""
    t = np.arange(t0 - 5e-6, t0 + 20e-6, 2e-9)
    levels = np.ones_like(t)
    for k, b in enumerate(pattern):
        sel = (t >= t0 + k * bit_time + lat) & (t < t0 + (k + 1) * bit_time + lat)
        levels[sel] = float(b)
    # soften the edges so crossings are interpolated, not stepped
    n = max(1, int(edge / 2e-9))
    d = np.convolve(levels, np.ones(n) / n, mode="same") * 1.8
    if glitch_at is not None:
        sel = (t > glitch_at) & (t < glitch_at + 40e-9)
        d[sel] = 1.8 - d[sel]
    return t, d, np.full_like(t, 1.8)


def test_clean_pattern_has_no_errors_and_its_latency():
    t, d, v = data_wave(lat=300e-9)
    errs, lat = chain.bit_errors(t, d, v, T0)
    assert errs == 0
    assert lat == pytest.approx(300e-9, abs=15e-9)


def test_one_wrong_bit_is_one_error():
    p = list(chain.PATTERN)
    p[9] = "1" if p[9] == "0" else "0"
    t, d, v = data_wave(pattern="".join(p))
    assert chain.bit_errors(t, d, v, T0)[0] == 1


def test_half_rate_data_is_many_errors():
    # a factor of 2 in the bit time must not pass
    t, d, v = data_wave(bit_time=2 * T)
    assert chain.bit_errors(t, d, v, T0)[0] >= 5


def test_inverted_data_fails_on_its_missing_first_edge():
    t, d, v = data_wave()
    with pytest.raises(WaveError):
        chain.bit_errors(t, 1.8 - d, v, T0)


def test_extra_crossings_inside_a_bit_are_an_error():
    # a 40 ns glitch in bit 12 (a 1 bit, away from its centre) crosses mid-rail twice
    t, d, v = data_wave(glitch_at=T0 + 12 * T + 300e-9 + 150e-9)
    assert chain.bit_errors(t, d, v, T0)[0] == 1


def test_edges_a_few_ns_off_the_bit_ends_are_not_errors():
    # rising edges 15 ns later than falling ones: a 1 bit then has both its edges inside its window
    t, d, v = data_wave(lat=300e-9)
    d_late_rise = np.interp(t - 15e-9 * (np.gradient(d) > 0), t, d)
    assert chain.bit_errors(t, d_late_rise, v, T0)[0] == 0


def test_late_data_is_errors_not_latency():
    # DATA that comes 1.2 bits late has no falling edge within a bit of the first zero
    t, d, v = data_wave(lat=1.2e-6)
    with pytest.raises(WaveError):
        chain.bit_errors(t, d, v, T0)


def ramp_record(vreg_final=1.78, t_ready=49e-6):
    t = np.arange(0, 80e-6, 10e-9)
    vreg = np.clip(t / 12e-6, 0, 1) * vreg_final  # through 1.6 V at 1.6/1.78*12 us
    ready = np.where(t > t_ready, vreg, 0.0)
    return t, vreg, ready


def test_search_time_known_answer():
    t, vreg, ready = ramp_record()
    t16 = 1.6 / 1.78 * 12e-6
    assert chain.search_time(t, vreg, ready) == pytest.approx(49e-6 - t16, abs=20e-9)


def test_no_vreg_crossing_fails():
    t, vreg, ready = ramp_record(vreg_final=1.55)
    with pytest.raises(WaveError):
        chain.search_time(t, vreg, ready)


def test_no_ready_fails():
    t, vreg, _ = ramp_record()
    with pytest.raises(WaveError):
        chain.search_time(t, vreg, np.zeros_like(t))


@pytest.mark.parametrize("order", ["dip_first", "peak_first"])
def test_ripple_is_peak_to_peak_in_either_order(order):
    t = np.arange(0, 20e-6, 5e-9)
    v = np.full_like(t, 1.78)
    a, b = (5e-6, 12e-6) if order == "dip_first" else (12e-6, 5e-6)
    v[(t > a) & (t < a + 0.2e-6)] = 1.78 - 0.030  # dip
    v[(t > b) & (t < b + 0.2e-6)] = 1.78 + 0.012  # peak
    assert chain.ripple(t, v, 1e-6, 19e-6) == pytest.approx(0.042, abs=1e-6)
    # outside the window, a larger excursion does not count
    v[t > 19.5e-6] = 1.0
    assert chain.ripple(t, v, 1e-6, 19e-6) == pytest.approx(0.042, abs=1e-6)


def test_ripple_window_outside_record_fails():
    t = np.arange(0, 20e-6, 5e-9)
    with pytest.raises(WaveError):
        chain.ripple(t, np.ones_like(t), 1e-6, 25e-6)


def test_trim_code_msb_first():
    t = np.linspace(0, 1e-6, 11)
    hi, lo = np.full_like(t, 1.8), np.zeros_like(t)
    vreg = np.full_like(t, 1.8)
    assert chain.trim_code(t, [lo, hi, lo, hi], vreg, 0.5e-6) == 5
    assert chain.trim_code(t, [hi, lo, hi, lo], vreg, 0.5e-6) == 10


def write_record(path, cols):
    names = list(cols)
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for row in zip(*cols.values()):
            f.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def test_missing_trace_fails(tmp_path):
    t = np.linspace(0, 1e-6, 5)
    write_record(tmp_path / "w.txt", {"time": t, "v(vreg)": t})
    with pytest.raises(WaveError, match="v\\(data\\)"):
        read_wrdata(tmp_path / "w.txt", ["v(vreg)", "v(data)"])


def test_garbled_file_fails():
    with pytest.raises(WaveError):
        read_wrdata("tests/cases/chain_garbled.txt", ["v(vreg)", "v(data)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError):
        read_wrdata(tmp_path / "none.txt", ["v(vreg)"])


def test_command_line_fails_on_garbled_input(tmp_path, capsys):
    (tmp_path / "p.txt").write_text("t_pat10 = 6e-05\nt_pat5 = 8e-05\n")
    assert chain.main(["chain.py", "tests/cases/chain_garbled.txt", str(tmp_path / "p.txt")]) == 1
    assert "bit_errors =" not in capsys.readouterr().out


def bits_wave(bits, t0, lat=300e-9, t_end=None, edge=20e-9, vreg=1.8):
    """DATA for a bit string from t0 (1 = idle carrier elsewhere), delayed by lat, soft edges."""
    t_end = t0 + len(bits) * T + 5e-6 if t_end is None else t_end
    t = np.arange(t0 - 5e-6, t_end, 2e-9)
    levels = np.ones_like(t)
    for k, b in enumerate(bits):
        levels[(t >= t0 + k * T + lat) & (t < t0 + (k + 1) * T + lat)] = float(b)
    n = max(1, int(edge / 2e-9))
    return t, np.convolve(levels, np.ones(n) / n, mode="same") * vreg, np.full_like(t, vreg)


def test_runs_pattern_has_its_runs_and_single_bits():
    r = chain.RUNS
    assert r.startswith("0" * 12 + "1" + "0") and "1" * 12 + "0" + "1" in r
    assert len(r) == 28 and r.count("0" * 12) == 1 and r.count("1" * 12) == 1


def test_runs_clean_is_zero_and_a_lost_single_zero_is_one_error():
    t, d, v = bits_wave(chain.RUNS, T0)
    assert chain.bit_errors(t, d, v, T0, chain.RUNS)[0] == 0
    # the single 0 right after the first 12-zero run and its single 1 (bit 13) read as 1
    wrong = chain.RUNS[:13] + "1" + chain.RUNS[14:]
    t, d, v = bits_wave(wrong, T0)
    assert chain.bit_errors(t, d, v, T0, chain.RUNS)[0] == 1


def test_runs_data_rising_inside_a_long_low_run_is_an_error():
    # DATA rises for 0.3 us in the middle of bit 8 of the first 12-zero run
    t, d, v = bits_wave(chain.RUNS, T0)
    sel = (t > T0 + 8 * T + 300e-9 + 350e-9) & (t < T0 + 8 * T + 300e-9 + 650e-9)
    d[sel] = 1.8
    w, _ = chain.bit_wrong(t, d, v, T0, chain.RUNS)
    assert [k for k, x in enumerate(w) if x] == [8]


def test_given_latency_is_used_not_measured():
    # read with a latency one bit late, each bit is read as the one after it: 7 of 16 differ
    t, d, v = bits_wave(chain.PATTERN, T0, lat=300e-9)
    assert chain.bit_errors(t, d, v, T0, lat=300e-9)[0] == 0
    assert chain.bit_errors(t, d, v, T0, lat=1300e-9)[0] == 7


def stream_wave(n_copies, bad_bits, t_stream=92e-6, lat=300e-9):
    """The 16-bit pattern back to back, n_copies, with the stream bits in bad_bits inverted."""
    s = list(chain.PATTERN * n_copies)
    for k in bad_bits:
        s[k] = "1" if s[k] == "0" else "0"
    return bits_wave("".join(s), t_stream, lat=lat)


def test_step_figures_known_answer():
    # step at 90 us, stream from 92 us, 4 copies: the copy 50 us after the step is copy 3 (140 us).
    # Bits 0..20 of the stream wrong here and there, the last wrong at 20: every later bit decodes,
    # so step_to_bit = 92 + 21 - 90 = 23 us; copy 3 has no error
    t, d, v = stream_wave(4, [3, 9, 20])
    errs, lat, to_bit = chain.step_figures(t, d, v, 90e-6, 92e-6, 4, 300e-9)
    assert errs == 0 and lat == pytest.approx(300e-9, abs=15e-9)
    assert to_bit == pytest.approx(23e-6, abs=1e-9)
    # an error in copy 3 (stream bit 48 + 5) counts there, and moves step_to_bit past it
    t, d, v = stream_wave(4, [3, 53])
    errs, _, to_bit = chain.step_figures(t, d, v, 90e-6, 92e-6, 4, 300e-9)
    assert errs == 1 and to_bit == pytest.approx((92 + 54 - 90) * 1e-6, abs=1e-9)


def test_step_last_bit_wrong_gives_no_step_to_bit():
    t, d, v = stream_wave(4, [63])
    errs, _, to_bit = chain.step_figures(t, d, v, 90e-6, 92e-6, 4, 300e-9)
    assert errs == 1 and to_bit is None


def test_step_schedule_without_a_copy_50us_later_fails():
    t, d, v = stream_wave(4, [])
    with pytest.raises(WaveError):
        chain.step_figures(t, d, v, 80e-6, 92e-6, 4, 300e-9)   # 130 us: no copy starts there
    with pytest.raises(WaveError):
        chain.step_figures(t, d, v, 90e-6, 92e-6, 3, 300e-9)   # copy 3 is not in a 3-copy stream


STRONG_PARAMS = ("t_strong = 70e-6\nt_step = 90e-6\nt_stream = 92e-6\nn_copies = 4\n"
                 "t_fall = 157e-6\nt_field = 207e-6\n")


def stream_bits(n_copies, bad_bits):
    """The 16-bit pattern n_copies times back to back, the stream bits in bad_bits inverted."""
    s = list(chain.PATTERN * n_copies)
    for k in bad_bits:
        s[k] = "1" if s[k] == "0" else "0"
    return "".join(s)


def multi_data(t, patterns, lat=300e-9, edge=20e-9, vreg=1.8, bit_time=T):
    """DATA on grid t (2 ns) for several (start, bits) patterns, idle (1) elsewhere, delayed by lat."""
    levels = np.ones_like(t)
    for t0, bits in patterns:
        for k, b in enumerate(bits):
            levels[(t >= t0 + k * bit_time + lat) & (t < t0 + (k + 1) * bit_time + lat)] = float(b)
    n = max(1, int(edge / 2e-9))
    return np.convolve(levels, np.ones(n) / n, mode="same") * vreg


def test_strong_command_line_prints_its_figures(tmp_path, capsys):
    # power-up ramp, READY, the no-load pattern at 70 us, and the stream from 92 us (copy 0 wrong at bit 2)
    # and the field step's pattern at 207 us (the field moves at 157 us, one bit after the stream's end)
    t = np.arange(0, 225e-6, 2e-9)
    d = multi_data(t, [(70e-6, chain.PATTERN), (92e-6, stream_bits(4, [2])), (207e-6, chain.PATTERN)])
    vreg = np.clip(t / 12e-6, 0, 1) * 1.8
    ready = np.where(t > 50e-6, vreg, 0.0)
    cols = {"time": t, "v(vreg)": vreg, "v(data)": d, "v(ready)": ready}
    for i in range(4):
        cols[f"v(trim{i})"] = vreg if i == 1 else 0 * t
    write_record(tmp_path / "w.txt", cols)
    (tmp_path / "p.txt").write_text(STRONG_PARAMS)
    assert chain.main(["chain.py", str(tmp_path / "w.txt"), str(tmp_path / "p.txt")]) == 0
    out = capsys.readouterr().out
    assert "bit_errors_strong = 0" in out and "bit_errors_step = 0" in out
    assert "step_to_bit_us = 5.000" in out and "trim_code = 2" in out
    assert "bit_errors_field = 0" in out and "latency_field_ns = 300.0" in out
    (tmp_path / "p.txt").write_text(STRONG_PARAMS.replace("t_step = 90e-6", "t_step = 60e-6"))
    assert chain.main(["chain.py", str(tmp_path / "w.txt"), str(tmp_path / "p.txt")]) == 1


def main_record(tmp_path, params):
    """A power-up ramp, READY, and the 16-bit pattern at 70 us; params written as given."""
    t, d, _ = bits_wave(chain.PATTERN, 70e-6, t_end=140e-6)
    t = np.concatenate([np.arange(0, t[0], 10e-9), t])
    d = np.concatenate([np.full(len(t) - len(d), 1.8), d])
    return chain_record(tmp_path, t, d, params, trim_bit=3)


def chain_record(tmp_path, t, d, params, trim_bit, vreg=None, pgood=None):
    """A chain record of DATA d on t: VREG ramping to 1.8 V in 12 us (or as given), READY from 50 us,
    TRIM<trim_bit> high; PGOOD (VREG unless given) is written unless pgood is False."""
    vreg = np.clip(t / 12e-6, 0, 1) * 1.8 if vreg is None else vreg
    cols = {"time": t, "v(vreg)": vreg, "v(data)": d, "v(ready)": np.where(t > 50e-6, vreg, 0.0)}
    if pgood is not False:
        cols["v(pgood)"] = vreg if pgood is None else pgood
    for i in range(4):
        cols[f"v(trim{i})"] = vreg if i == trim_bit else 0 * t
    write_record(tmp_path / "w.txt", cols)
    (tmp_path / "p.txt").write_text(params)
    return ["chain.py", str(tmp_path / "w.txt"), str(tmp_path / "p.txt")]


def test_only_pat10_says_why_runs_are_not_measured(tmp_path, capsys):
    argv = main_record(tmp_path, "t_pat10 = 70e-6\nonly_pat10 = 1\n")
    assert chain.main(argv) == 0
    out = capsys.readouterr().out
    assert "bit_errors = 0" in out and "trim_code = 8" in out
    assert "bit_errors_runs =" not in out and "not measured" in out


def test_a_full_deck_without_its_runs_start_fails(tmp_path, capsys):
    argv = main_record(tmp_path, "t_pat10 = 70e-6\nt_pat5 = 90e-6\n")
    assert chain.main(argv) == 1
    assert "bit_errors =" not in capsys.readouterr().out


def test_ready_after_the_pattern_start_fails():
    t, vreg, ready = ramp_record(t_ready=49e-6)
    assert chain.search_time(t, vreg, ready, before=50e-6) > 0
    with pytest.raises(WaveError, match="after the pattern"):
        chain.search_time(t, vreg, ready, before=48e-6)


FULL_PARAMS = "t_pat10 = 70e-6\nt_pat5 = 88e-6\nt_runs = 106e-6\nt_pat14 = 137e-6\n"


def test_5pct_pattern_data_ignores_counts_its_zeros(tmp_path, capsys):
    # 10% pattern right at 70 us, the 5% pattern at 88 us where DATA stays high (8 zeros lost), the runs
    # pattern at 106 us with its single 0 after the 12 ones lost (1 error), the 14% pattern right at 137 us
    runs = list(chain.RUNS)
    runs[26] = "1"
    t = np.arange(0, 155e-6, 2e-9)
    d = multi_data(t, [(70e-6, chain.PATTERN), (106e-6, "".join(runs)), (137e-6, chain.PATTERN)])
    argv = chain_record(tmp_path, t, d, FULL_PARAMS, trim_bit=0)
    assert chain.main(argv) == 0
    out = capsys.readouterr().out
    assert chain.PATTERN.count("0") == 8
    assert "bit_errors = 0" in out and "bit_errors_5pct = 8" in out and "bit_errors_runs = 1" in out
    assert "latency_5pct_ns = 300.0" in out and "5% pattern: DATA has no falling edge" in out
    assert "bit_errors_14pct = 0" in out and "latency_14pct_ns = 300.0" in out


# ---- the 14% pattern (design review R4-7, row decode_14pct, vreg_14pct, pgood_14pct) ----

def record_14pct(tmp_path, bits14=chain.PATTERN, lat14=300e-9, bit14=T, t_end=155e-6, vreg=None,
                 pgood=None, params=FULL_PARAMS):
    """A full chain record: 10% pattern at 70 us, runs at 106 us, and bits14 at 137 us (with its own
    latency and bit time), the 5% pattern ignored by DATA."""
    t = np.arange(0, t_end, 2e-9)
    d = np.minimum(multi_data(t, [(70e-6, chain.PATTERN), (106e-6, chain.RUNS)]),
                   multi_data(t, [(137e-6, bits14)], lat=lat14, bit_time=bit14))
    return chain_record(tmp_path, t, d, params, trim_bit=0, vreg=vreg, pgood=pgood)


def dips(t, base, at):
    """A level with rectangular dips (start, length, depth) on a 1.8 V ramp-up."""
    v = np.clip(t / 12e-6, 0, 1) * base
    for start, length, depth in at:
        v[(t >= start) & (t < start + length)] -= depth
    return v


def figures(out):
    return dict((k.strip(), float(v)) for k, v in (ln.split("=", 1) for ln in out.splitlines()
                                                    if "=" in ln and not ln.startswith("#")))


def test_14pct_known_answer(tmp_path, capsys):
    # bits 3 and 10 of the 14% pattern wrong; VREG 1.55 V for 0.3 us at 146 us (inside the pattern), and
    # lower (1.2 V) at 125 us and 153.6 us (outside it: the runs pattern, and after its end plus its
    # latency, 153.45 us);
    # PGOOD 1.3 V at 140 us and 0.5 V at 130 us (outside)
    bits = list(chain.PATTERN)
    bits[3], bits[10] = "1" if bits[3] == "0" else "0", "1" if bits[10] == "0" else "0"
    t = np.arange(0, 155e-6, 2e-9)
    vreg = dips(t, 1.8, [(146e-6, 0.3e-6, 0.25), (125e-6, 0.3e-6, 0.6), (153.6e-6, 0.3e-6, 0.6)])
    pgood = dips(t, 1.8, [(140e-6, 0.2e-6, 0.5), (130e-6, 0.2e-6, 1.3)])
    argv = record_14pct(tmp_path, bits14="".join(bits), lat14=450e-9, vreg=vreg, pgood=pgood)
    assert chain.main(argv) == 0
    f = figures(capsys.readouterr().out)
    assert f["bit_errors_14pct"] == 2 and f["latency_14pct_ns"] == pytest.approx(450, abs=15)
    assert f["vreg_min_14pct_v"] == pytest.approx(1.55, abs=1e-3)
    assert f["pgood_min_14pct_v"] == pytest.approx(1.30, abs=1e-3)
    # the 10% pattern keeps its own latency
    assert f["bit_errors"] == 0 and f["latency_ns"] == pytest.approx(300, abs=15)


def test_14pct_at_half_rate_is_many_errors(tmp_path, capsys):
    argv = record_14pct(tmp_path, bit14=2 * T, t_end=175e-6)
    assert chain.main(argv) == 0
    assert figures(capsys.readouterr().out)["bit_errors_14pct"] >= 5


def test_14pct_swapped_edges_count_every_bit(tmp_path, capsys):
    # DATA inverted over the 14% pattern (it rises where the carrier dips): no fall on its first zero, so
    # its bits are read with the 16-bit pattern's latency, and all 16 are wrong
    inverted = "".join("1" if b == "0" else "0" for b in chain.PATTERN)
    t = np.arange(0, 155e-6, 2e-9)
    d = multi_data(t, [(70e-6, chain.PATTERN), (106e-6, chain.RUNS), (137e-6, inverted)])
    argv = chain_record(tmp_path, t, d, FULL_PARAMS, trim_bit=0)
    assert chain.main(argv) == 0
    out = capsys.readouterr().out
    assert len(inverted) == 16 and "bit_errors_14pct = 16" in out
    assert "14% pattern: DATA has no falling edge" in out


def test_14pct_missing_start_fails(tmp_path, capsys):
    argv = record_14pct(tmp_path, params=FULL_PARAMS.replace("t_pat14 = 137e-6\n", ""))
    assert chain.main(argv) == 1
    assert "bit_errors =" not in capsys.readouterr().out


def test_14pct_garbled_start_fails(tmp_path, capsys):
    argv = record_14pct(tmp_path, params=FULL_PARAMS.replace("t_pat14 = 137e-6", "t_pat14 = 1.37e-4us"))
    assert chain.main(argv) == 1


def test_14pct_without_pgood_fails(tmp_path, capsys):
    argv = record_14pct(tmp_path, pgood=False)
    assert chain.main(argv) == 1
    err = capsys.readouterr().err
    assert "v(pgood)" in err


def test_14pct_record_cut_short_fails(tmp_path, capsys):
    # the record ends 0.5 us into the pattern's last bit window: neither its bits nor VREG over it are read
    argv = record_14pct(tmp_path, t_end=152.8e-6)
    assert chain.main(argv) == 1
    assert "bit_errors_14pct" not in capsys.readouterr().out


# ---- the field step (design review R4-2, row decode_field_step) ----

def strong_record(tmp_path, field_bits=chain.PATTERN, field_lat=300e-9, t_field=207e-6, t_end=225e-6,
                  params=STRONG_PARAMS):
    t = np.arange(0, t_end, 2e-9)
    d = np.minimum(multi_data(t, [(70e-6, chain.PATTERN), (92e-6, stream_bits(4, []))]),
                   multi_data(t, [(t_field, field_bits)], lat=field_lat))
    vreg = np.clip(t / 12e-6, 0, 1) * 1.8
    cols = {"time": t, "v(vreg)": vreg, "v(data)": d, "v(ready)": np.where(t > 50e-6, vreg, 0.0)}
    for i in range(4):
        cols[f"v(trim{i})"] = vreg if i == 1 else 0 * t
    write_record(tmp_path / "w.txt", cols)
    (tmp_path / "p.txt").write_text(params)
    return ["chain.py", str(tmp_path / "w.txt"), str(tmp_path / "p.txt")]


def test_field_step_known_answer(tmp_path, capsys):
    bits = list(chain.PATTERN)
    for k in (4, 5, 13):
        bits[k] = "1" if bits[k] == "0" else "0"
    assert chain.main(strong_record(tmp_path, field_bits="".join(bits), field_lat=520e-9)) == 0
    f = figures(capsys.readouterr().out)
    assert f["bit_errors_field"] == 3 and f["latency_field_ns"] == pytest.approx(520, abs=15)
    assert f["bit_errors_step"] == 0


def test_field_step_read_one_bit_off_is_errors(tmp_path, capsys):
    # the deck says the pattern starts a bit later than it does: read one bit late, 7 of 16 differ (its
    # first fall then lies outside a bit of the first zero, so the load-step copy's latency is used)
    params = STRONG_PARAMS.replace("t_fall = 157e-6", "t_fall = 158e-6").replace("t_field = 207e-6",
                                                                                 "t_field = 208e-6")
    assert chain.main(strong_record(tmp_path, params=params, t_end=226e-6)) == 0
    out = capsys.readouterr().out
    assert figures(out)["bit_errors_field"] >= 5 and "the load-step copy's latency" in out


@pytest.mark.parametrize("change", [
    ("t_field = 207e-6", "t_field = 197e-6"),        # 40 us after the field moves, not 50
    ("t_fall = 157e-6", "t_fall = 155e-6"),          # the field moves during the stream's last copy
    ("t_field = 207e-6\n", ""),                       # no pattern start
    ("t_fall = 157e-6\n", ""),                        # no field move
])
def test_field_step_bad_schedule_fails(tmp_path, capsys, change):
    params = STRONG_PARAMS.replace(*change)
    t_field = 197e-6 if "197" in change[1] else 207e-6
    assert chain.main(strong_record(tmp_path, params=params, t_field=t_field)) == 1
    assert "bit_errors_field" not in capsys.readouterr().out


def test_field_step_record_cut_short_fails(tmp_path, capsys):
    assert chain.main(strong_record(tmp_path, t_end=222.5e-6)) == 1
    assert "bit_errors_field" not in capsys.readouterr().out


def test_the_wrong_bits_are_named_by_number(tmp_path, capsys):
    # bits 6 (a single 0 after 11) and 11 (the last of four 0s) read as 1: named in the comment line that
    # tools/chain_mc.py reads, and counted; the clean record names none
    bits = list(chain.PATTERN)
    bits[6], bits[11] = "1", "1"
    t, d, _ = bits_wave("".join(bits), 70e-6, t_end=140e-6)
    t = np.concatenate([np.arange(0, t[0], 10e-9), t])
    d = np.concatenate([np.full(len(t) - len(d), 1.8), d])
    assert chain.main(chain_record(tmp_path, t, d, "t_pat10 = 70e-6\nonly_pat10 = 1\n", trim_bit=3)) == 0
    out = capsys.readouterr().out
    assert "bit_errors = 2" in out and f"# {chain.BITS_WRONG}: 6, 11\n" in out
    assert chain.main(main_record(tmp_path, "t_pat10 = 70e-6\nonly_pat10 = 1\n")) == 0
    assert f"# {chain.BITS_WRONG}: none\n" in capsys.readouterr().out

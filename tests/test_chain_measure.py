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

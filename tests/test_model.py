"""Tests of the envelope model's fits (measure/model_fit.py) and runs (measure/model_index.py): known-answer
waveforms written here, worst-or-best picks in both orders, and missing or garbled inputs that must fail."""
import math
import os

import numpy as np
import pytest

from measure import model_fit as mf
from measure import model_index as mi
from measure.chain import PATTERN
from measure.waves import WaveError


def write(path, names, cols):
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for row in zip(*cols):
            f.write(" ".join(f"{v:.9e}" for v in row) + "\n")


# ---- model_fit ---------------------------------------------------------------------------------------------

def test_period_mean_removes_the_carrier():
    t = np.arange(0, 2e-6, 1e-9)
    v = 1.5 + 0.4 * np.sin(2 * math.pi * 13.56e6 * t)
    tg, avg = mf.period_mean(t, v)
    assert np.all(np.abs(avg[100:-100] - 1.5) < 0.01)


def test_t63_of_an_exponential_both_ways():
    t = np.arange(0, 10e-6, 1e-9)
    up = 2.0 * (1 - np.exp(-np.maximum(t - 1e-6, 0) / 0.5e-6))
    assert mf.t63(t, up, 1e-6, 0.0, 2.0, "up") == pytest.approx(0.5e-6, rel=0.01)
    down = 2.0 - up
    assert mf.t63(t, down, 1e-6, 2.0, 0.0, "down") == pytest.approx(0.5e-6, rel=0.01)
    with pytest.raises(mf.FitError):  # the wrong direction has no such crossing
        mf.t63(t, up, 1e-6, 2.0, 0.0, "swapped")


def limiter_files(tmp_path, g=25e-3, vk=4.8, s=0.015, vdd=4.0, tau_att=0.1e-6, tau_rel=5e-6):
    v = np.arange(3.0, 6.5001, 0.01)
    i = g * s * np.log1p(np.exp((v - vk) / s))
    write(tmp_path / "model_lim_dc.txt", ["v-sweep", "ish"], [v, i])
    t = np.arange(0, 95e-6, 5e-9)
    sense = np.full_like(t, vdd)
    for k in range(1, len(t)):
        vr = vdd + 0.9 if 5.05e-6 <= t[k] < 15.05e-6 else vdd
        tau = tau_att if vr > sense[k - 1] else tau_rel
        sense[k] = sense[k - 1] + (vr - sense[k - 1]) * (1 - math.exp(-(t[k] - t[k - 1]) / tau))
    ish = g * s * np.log1p(np.exp((sense - vk) / s))
    write(tmp_path / "model_lim_tran.txt", ["time", "v(vrect)", "ish"], [t, sense, ish])


def test_limiter_fit_gives_back_its_parameters(tmp_path):
    limiter_files(tmp_path)
    p = mf.fit_limiter(str(tmp_path), 4.0)
    assert p["g_lim"] == pytest.approx(25e-3, rel=0.02)
    assert p["v_k"] == pytest.approx(4.8, abs=0.01)
    assert p["v_sl"] == pytest.approx(0.015, rel=0.1)
    assert p["tau_att"] == pytest.approx(0.1e-6, rel=0.15)
    assert p["tau_rel"] == pytest.approx(5e-6, rel=0.15)


def test_limiter_fit_tells_attack_from_release(tmp_path):
    limiter_files(tmp_path, tau_att=2e-6, tau_rel=0.2e-6)  # swapped: slow attack, fast release
    p = mf.fit_limiter(str(tmp_path), 4.0)
    assert p["tau_att"] > 5 * p["tau_rel"]


def test_limiter_fit_fails_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(WaveError):
        mf.fit_limiter(str(tmp_path), 4.0)
    limiter_files(tmp_path)
    (tmp_path / "model_lim_tran.txt").write_text("time v(vrect) ish\n0 4 1e-9\n1e-9 4 x\n")
    with pytest.raises(WaveError):
        mf.fit_limiter(str(tmp_path), 4.0)


def test_rect_response_settles_at_the_thevenin_point():
    t = np.arange(0, 5e-6, 2e-9)
    emf = np.full_like(t, 0.44)
    load = np.full_like(t, 1e-3)
    v, rf1 = mf.rect_response(t, emf, load, k_a=19.0, v_d0=1.3, r_d=300.0, r_s=2200.0, c_r=150e-12,
                              tau_t=20e-9, a0=19.0 * 0.44, v0=3.0)
    assert v[-1] == pytest.approx(19.0 * 0.44 - 1.3 - 2500.0 * 1e-3, abs=0.03)
    assert rf1[-1] - v[-1] == pytest.approx(1.3 + 0.3, abs=0.03)  # RF1's peak: v_d0 + r_d I above VRECT


def test_vave_response_settles_and_droops():
    t = np.arange(0, 20e-6, 10e-9)
    m = np.where(t < 10e-6, 1.6, 1.0)  # M falls at 10 us: the diode goes off
    v = mf.vave_response(t, m, v_pd=0.9, droop=20e3, n_vt=0.05, tau_m=0.5e-6, v0=0.0)
    # the diode's exponential law approaches M - v_pd slowly from below and never passes it
    assert 0.66 < v[int(9.9e-6 / 10e-9)] <= 0.7 + 1e-9
    slope = (v[int(19e-6 / 10e-9)] - v[int(12e-6 / 10e-9)]) / 7e-6
    assert slope == pytest.approx(-20e3, rel=0.05)


def test_params_file_keeps_other_stages_and_replaces_its_own(tmp_path, capsys):
    mf.write_params(str(tmp_path), "core", {"i_q": 35e-6, "v_reg": 1.75})
    mf.write_params(str(tmp_path), "demod", {"v_in": 0.86, "inv_delay_ns": 117.0})
    mf.write_params(str(tmp_path), "core", {"i_q": 40e-6, "v_reg": 1.76})
    p = mf.read_params(str(tmp_path / "model_params.inc"))
    assert p == {"m_i_q": 40e-6, "m_v_reg": 1.76, "m_v_in": 0.86}
    assert "model_inv_delay_ns = 117" in capsys.readouterr().out


def test_params_file_fails_on_a_garbled_line(tmp_path):
    (tmp_path / "model_params.inc").write_text("* stage core\n.param m_i_q = 3e-5 junk\n")
    with pytest.raises(mf.FitError):
        mf.read_params(str(tmp_path / "model_params.inc"))


# ---- model_index -------------------------------------------------------------------------------------------

def test_prbs7_is_maximal_and_the_frame_has_long_runs():
    bits = mi.prbs7()
    assert len(bits) == 127 and bits.count("1") == 64
    assert mi.longest_run(bits) == 7
    assert len(mi.FRAME) >= 200 and mi.longest_run(mi.FRAME) >= 10
    assert mi.FRAME.startswith(PATTERN) and mi.FRAME.endswith("1111")


def test_depth_pwl_dips_in_the_zero_bits():
    pts = mi.depth_pwl([(10e-6, 0.1, "0110")])
    # the first bit dips from 10 us (50 ns edge), the last from 13 us, back at 14 us
    got = np.array(pts[1:])
    want = np.array([(10e-6, 0.0), (10.05e-6, 0.1), (11e-6, 0.1), (11.05e-6, 0.0), (13e-6, 0.0),
                     (13.05e-6, 0.1), (14e-6, 0.1), (14.05e-6, 0.0)])
    assert got.shape == want.shape and np.allclose(got, want, rtol=0, atol=1e-12)


def test_drive_inverts_the_model_dc_equation():
    p = {"m_v_k": 4.8, "m_v_sl": 0.015, "m_g_lim": 25e-3, "m_v_d0": 1.3, "m_r_d": 300.0, "m_r_s": 2200.0,
         "m_i_q": 35e-6, "m_k_a": 19.0}
    e = mi.drive(p, 4.0, 1e-3)
    assert 19.0 * e == pytest.approx(4.0 + 1.3 + 2500.0 * 1.035e-3, rel=1e-3)
    # at vdd above the knee the limiter's current adds to the drive
    assert mi.drive(p, 5.0, 1e-3) > mi.drive(p, 4.0, 1e-3) + 1.0 / 19.0


def data_for(copies, bad_indices, vreg=1.8, lat=0.5e-6, t_end=None):
    """DATA that decodes each copy (DATA = the bit, delayed by lat), with the copies at bad_indices inverted
    in one single bit (bit 6 held high)."""
    t_end = t_end or copies[-1][0] + len(copies[-1][2]) * 1e-6 + 3e-6
    t = np.arange(0, t_end, 5e-9)
    d = np.full_like(t, vreg)
    for start, m, bits in copies:
        for k, b in enumerate(bits):
            if b == "0" and not (m in bad_indices and k == 6):
                sel = (t >= start + k * 1e-6 + lat) & (t < start + (k + 1) * 1e-6 + lat)
                d[sel] = 0.0
    return t, d


def write_run(tmp_path, kind, bad):
    copies, _ = mi.copies_of(kind)
    t, d = data_for(copies, bad)
    vreg = np.full_like(t, 1.8)
    vreg[t < 5e-6] = np.linspace(0, 1.8, np.count_nonzero(t < 5e-6))
    ready = np.where(t > 40e-6, 1.8, 0.0)
    trim = [np.full_like(t, 1.8 * b) for b in (1, 0, 1, 0)]  # code 10
    write(tmp_path / f"model_{kind}_waves.txt", ["time", "v(vreg)", "v(data)", "v(ready)", "v(trim3)", "v(trim2)",
                                                 "v(trim1)", "v(trim0)"], [t, vreg, d, ready] + trim)


def test_stair_reading_known_answer(tmp_path, capsys):
    write_run(tmp_path, "stair", bad={0.08, 0.06})
    mi.read_run("stair", str(tmp_path))
    out = capsys.readouterr().out
    assert "model_bit_errors_m8 = 1" in out and "model_bit_errors_m8p5 = 0" in out
    assert "model_index_min_pct = 8.5" in out and "model_index_fail_pct = 8" in out
    assert "model_trim_code = 10" in out


def test_gap_both_orders(tmp_path, capsys):
    for model, tr, want in ((8.0, 9.5, 1.5), (9.5, 8.0, 1.5), (9.0, 9.0, 0.0)):
        (tmp_path / "model_stair_figures.txt").write_text(f"index_min_pct = {model}\nindex_fail_pct = {model - 0.5}\n")
        (tmp_path / "tr_stair_figures.txt").write_text(f"index_min_pct = {tr}\nindex_fail_pct = {tr - 0.5}\n")
        mi.gap(str(tmp_path))
        assert f"index_gap_pp = {want:g}" in capsys.readouterr().out


@pytest.mark.parametrize("model, tr, why", [
    ("index_fail_pct = 12\n", "index_min_pct = 9.5\nindex_fail_pct = 9\n", "the model's staircase gave no index_min_pct"),
    ("index_min_pct = 3\n", "index_min_pct = 9.5\nindex_fail_pct = 9\n", "the model's edge is not bracketed"),
    ("index_min_pct = 9\nindex_fail_pct = 8.5\n", "index_min_pct = 9.5\n", "the transistors' edge is not bracketed"),
    ("index_min_pct = 9\nindex_fail_pct = 8.5\n", "index_min_pct = 9.5\nindex_fail_pct = 8\n",
     "the transistors' edge is not resolved"),
])
def test_gap_fails_without_a_bracketed_edge(tmp_path, capsys, model, tr, why):
    """R4-5: no gap unless both edges are bracketed to 0.5 pp by a failing copy below."""
    (tmp_path / "model_stair_figures.txt").write_text(model)
    (tmp_path / "tr_stair_figures.txt").write_text(tr)
    with pytest.raises(WaveError, match=why):
        mi.gap(str(tmp_path))
    assert mi.main(["model_index.py", "gap", str(tmp_path)]) == 1
    cap = capsys.readouterr()
    assert "index_gap_pp" not in cap.out and why in cap.err


def test_model_staircase_holds_both_demodulators_edges():
    """R4-5: the model's staircase is 0.5 pp apart from 12% down to 2%, wider than the transistors' 10-4%."""
    steps = [round(a - b, 6) for a, b in zip(mi.STAIR, mi.STAIR[1:])]
    assert mi.STAIR[0] == 0.12 and mi.STAIR[-1] == 0.02 and set(steps) == {0.005}


def test_read_fails_on_a_missing_record(tmp_path):
    with pytest.raises(WaveError):
        mi.read_run("frames", str(tmp_path))


@pytest.mark.parametrize("figs, want", [
    ({"index_min_pct": 8.5, "index_fail_pct": 8}, [10, 9.5, 9, 8.5, 8, 7.5]),
    ({"index_min_pct": 5, "index_fail_pct": 4.5}, [10, 8, 6.5, 6, 5.5, 5, 4.5, 4]),
    ({"index_min_pct": 9.5, "index_fail_pct": 9}, [10, 9.5, 9, 8.5]),
    ({"index_min_pct": 3, "index_fail_pct": 2.5}, [10, 8, 6, 4.5, 4, 3.5, 3, 2.5, 2]),
])
def test_transistor_staircase_is_placed_on_the_models_edge(figs, want):
    """R4-5: 10%, then every 0.5 pp from the model's edge + 1.5 down to - 1.0 pp, 2 pp apart between."""
    got, why = mi.placed(figs)
    assert [round(100 * m, 6) for m in got] == want and "placed on the model's edge" in why
    steps = [round(100 * (a - b), 6) for a, b in zip(got, got[1:])]
    assert max(steps) <= 2 and len(got) <= mi.MAX_COPIES


@pytest.mark.parametrize("figs", [{"index_min_pct": 8.5}, {"index_fail_pct": 8}, {},
                                  {"index_min_pct": 8.5, "index_fail_pct": 7.5}])
def test_unbracketed_model_edge_gives_the_full_staircase(figs):
    got, why = mi.placed(figs)
    assert got == mi.FULL_STAIR and len(got) == 13 and got[0] == 0.10 and got[-1] == 0.04
    assert "not bracketed" in why


def test_place_writes_the_decks_parameters(tmp_path, capsys):
    (tmp_path / "model_stair_figures.txt").write_text("index_min_pct = 8.5\nindex_fail_pct = 8\n")
    assert mi.main(["model_index.py", "place", str(tmp_path)]) == 0
    inc = (tmp_path / "stair_indices.inc").read_text()
    assert ".param nstair=6" in inc and "m1=0.1 " in inc and "m6=0.075" in inc and "m13=0" in inc
    assert "placed on the model's edge, 8.5%" in capsys.readouterr().out
    assert mi.main(["model_index.py", "place", str(tmp_path / "none")]) == 1

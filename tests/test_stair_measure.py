"""Known answers for measure/stair.py: per-index bit errors and the minimum error-free index."""
import numpy as np
import pytest

from measure import chain, stair
from measure.waves import WaveError

T = 1e-6
T_STAIR = 60e-6
PERIOD = 18e-6
INDICES = [0.10, 0.09, 0.08, 0.07, 0.06, 0.05]


def wrong_bits(pattern, bad):
    """The pattern with the bits at the positions in bad inverted."""
    p = list(pattern)
    for k in bad:
        p[k] = "1" if p[k] == "0" else "0"
    return "".join(p)


def staircase_record(tmp_path, copies, period=PERIOD, t_stair=T_STAIR, t_ready=50e-6, t_end=None,
                     params=None):
    """A stair record: VREG ramping to 1.8 V in 12 us, READY from t_ready, TRIM = 1010, and DATA idle high
    but for the copies, each (index, bits DATA shows, latency s; bits None: DATA stays high), copy k from
    t_stair + k * period. Writes the waves and the parameters (or params as given); returns argv."""
    n = len(copies)
    t_end = t_stair + n * period + 2e-6 if t_end is None else t_end
    t = np.arange(0, t_end, 2e-9)
    levels = np.ones_like(t)
    for k, (_, bits, lat) in enumerate(copies):
        if bits is None:
            continue
        t0 = t_stair + k * period
        for j, b in enumerate(bits):
            levels[(t >= t0 + j * T + lat) & (t < t0 + (j + 1) * T + lat)] = float(b)
    edge = 10  # points of 2 ns: 20 ns edges, so crossings are interpolated
    data = np.convolve(levels, np.ones(edge) / edge, mode="same") * 1.8
    vreg = np.clip(t / 12e-6, 0, 1) * 1.8
    cols = {"time": t, "v(vreg)": vreg, "v(data)": data, "v(ready)": np.where(t > t_ready, vreg, 0.0)}
    for i in range(4):
        cols[f"v(trim{i})"] = vreg if i in (3, 1) else 0 * t
    with open(tmp_path / "w.txt", "w") as f:
        f.write(" ".join(cols) + "\n")
        for row in zip(*cols.values()):
            f.write(" ".join(f"{x:.9e}" for x in row) + "\n")
    if params is None:
        params = f"t_stair = {t_stair}\nt_period = {period}\nn_copies = {n}\n" + "".join(
            f"m_{k + 1} = {m}\n" for k, (m, _, _) in enumerate(copies))
    (tmp_path / "p.txt").write_text(params)
    return ["stair.py", str(tmp_path / "w.txt"), str(tmp_path / "p.txt")]


def figures(out):
    """The `name = number` lines of the output."""
    got = {}
    for ln in out.splitlines():
        if "=" in ln and not ln.startswith("#"):
            k, v = ln.split("=", 1)
            got[k.strip()] = float(v)
    return got


P = chain.PATTERN


def test_staircase_known_answer(tmp_path, capsys):
    # 10..8.5 % clean (latencies 300, 320, 340, 360 ns), 8 % with two wrong bits (3 and 9), 7.5 % ignored by
    # DATA: the edge lies in (8%, 8.5%], bracketed to 0.5 pp
    copies = [(0.10, P, 300e-9), (0.095, P, 320e-9), (0.09, P, 340e-9), (0.085, P, 360e-9),
              (0.08, wrong_bits(P, [3, 9]), 380e-9), (0.075, None, 0.0)]
    assert stair.main(staircase_record(tmp_path, copies)) == 0
    out = capsys.readouterr().out
    f = figures(out)
    assert [f[f"bit_errors_{stair.name(m)}"] for m, _, _ in copies] == [0, 0, 0, 0, 2, 8]
    assert f["index_min_pct"] == 8.5 and f["index_fail_pct"] == 8
    # each copy's own latency; the 7.5% copy, with no fall, is read with the 10% copy's
    assert f["latency_m10_ns"] == pytest.approx(300, abs=12) and f["latency_m8p5_ns"] == pytest.approx(360, abs=12)
    assert f["latency_m7p5_ns"] == f["latency_m10_ns"] and "m = 7.5%: DATA has no falling edge" in out
    assert f["search_us"] == pytest.approx(50 - 1.6 / 1.8 * 12, abs=0.02) and f["trim_code"] == 10


def test_order_of_the_copies_does_not_move_the_figure(tmp_path, capsys):
    # the same indices and results, low to high in the deck: 6 and 6.5 % fail, 7 % and up decode
    results = {0.06: wrong_bits(P, [1]), 0.065: wrong_bits(P, [0, 5, 12]), 0.07: P, 0.075: P, 0.08: P, 0.10: P}
    for order in (sorted(results), sorted(results, reverse=True)):
        copies = [(m, results[m], 300e-9) for m in order]
        assert stair.main(staircase_record(tmp_path, copies)) == 0
        f = figures(capsys.readouterr().out)
        assert f["index_min_pct"] == 7 and f["index_fail_pct"] == 6.5
        assert f["bit_errors_m6"] == 1 and f["bit_errors_m6p5"] == 3


@pytest.mark.parametrize("results, lo, fail, below", [
    ([(0.10, 0), (0.09, 0), (0.08, 1), (0.07, 0), (0.06, 8)], 0.09, 0.08, [0.07]),  # a lower copy decodes
    ([(0.06, 8), (0.07, 0), (0.08, 1), (0.09, 0), (0.10, 0)], 0.09, 0.08, [0.07]),  # the same, reversed
    ([(0.10, 0), (0.08, 0), (0.06, 0)], 0.06, None, []),                            # every index decodes
    ([(0.10, 3), (0.08, 0)], None, 0.10, [0.08]),                                   # the highest fails
])
def test_index_min_definition(results, lo, fail, below):
    assert stair.index_min(results) == (lo, fail, below)


def test_a_lower_copy_that_decodes_is_said_not_counted(tmp_path, capsys):
    copies = [(0.10, P, 300e-9), (0.095, wrong_bits(P, [4]), 300e-9), (0.09, P, 300e-9)]
    assert stair.main(staircase_record(tmp_path, copies)) == 0
    out = capsys.readouterr().out
    f = figures(out)
    assert f["index_min_pct"] == 10 and f["index_fail_pct"] == 9.5
    assert "not counted (a higher index failed): 9%" in out


def test_every_index_decoding_is_not_bracketed_and_fails(tmp_path, capsys):
    """R4-5: with no failing copy below the lowest passing one the edge is only an upper bound: no figure."""
    copies = [(0.10, P, 300e-9), (0.095, P, 300e-9), (0.055, P, 300e-9)]
    assert stair.main(staircase_record(tmp_path, copies)) == 1
    cap = capsys.readouterr()
    f = figures(cap.out)
    assert f["bit_errors_m5p5"] == 0 and "index_min_pct" not in f and "index_fail_pct" not in f
    assert "not bracketed" in cap.err and "5.5%" in cap.err


@pytest.mark.parametrize("fail_at, ok", [(0.09, False), (0.0949, False), (0.095, True)])
def test_a_bracket_wider_than_half_a_point_fails(tmp_path, capsys, fail_at, ok):
    """R4-5: the failing copy must lie at most 0.5 pp below the lowest passing one."""
    copies = [(0.10, P, 300e-9), (fail_at, wrong_bits(P, [6]), 300e-9)]
    assert stair.main(staircase_record(tmp_path, copies)) == (0 if ok else 1)
    cap = capsys.readouterr()
    if ok:
        assert figures(cap.out)["index_fail_pct"] == 9.5
    else:
        assert "index_min_pct" not in cap.out and "not resolved" in cap.err


@pytest.mark.parametrize("results, why", [
    ([(0.10, 0), (0.095, 0)], "not bracketed"),
    ([(0.10, 0), (0.09, 2)], "not resolved"),
    ([(0.10, 1), (0.095, 0)], "no index of the staircase decodes"),
])
def test_edge_reasons(results, why):
    with pytest.raises(WaveError, match=why):
        stair.edge(results)
    assert stair.edge([(0.10, 0), (0.095, 0), (0.09, 1)]) == (0.095, 0.09, [])


def test_the_highest_index_failing_fails(tmp_path, capsys):
    copies = [(0.10, wrong_bits(P, [2]), 300e-9), (0.095, P, 300e-9)]
    assert stair.main(staircase_record(tmp_path, copies)) == 1
    cap = capsys.readouterr()
    assert "bit_errors_m10 = 1" in cap.out and "index_min_pct" not in cap.out
    assert "no index of the staircase decodes" in cap.err


def test_no_fall_in_the_highest_copy_fails(tmp_path, capsys):
    copies = [(0.10, None, 0.0), (0.09, P, 300e-9)]
    assert stair.main(staircase_record(tmp_path, copies)) == 1
    assert "highest index (10%)" in capsys.readouterr().err


def test_a_copy_read_one_period_off_is_errors(tmp_path, capsys):
    # DATA sent at twice the deck's period: copy 2 is then read where DATA idles at 1 (8 zeros lost)
    copies = [(0.10, P, 300e-9), (0.095, P, 300e-9)]
    argv = staircase_record(tmp_path, copies, period=2 * PERIOD,
                            params=f"t_stair = {T_STAIR}\nt_period = {PERIOD}\nn_copies = 2\nm_1 = 0.1\nm_2 = 0.095\n")
    assert stair.main(argv) == 0
    f = figures(capsys.readouterr().out)
    assert f["bit_errors_m9p5"] == 8 and f["index_min_pct"] == 10


def test_ready_after_the_first_copy_fails(tmp_path, capsys):
    argv = staircase_record(tmp_path, [(0.10, P, 300e-9)], t_ready=61e-6)
    assert stair.main(argv) == 1
    assert "after the pattern" in capsys.readouterr().err


@pytest.mark.parametrize("params, says", [
    ("t_stair = 6e-05\nt_period = 1.8e-05\nn_copies = 2\nm_1 = 0.1\n", "m_2"),
    ("t_period = 1.8e-05\nn_copies = 1\nm_1 = 0.1\n", "t_stair"),
    ("t_stair = 6e-05\nt_period = 1.8e-05\nn_copies = 1.5\nm_1 = 0.1\n", "not a count"),
    ("t_stair = 6e-05\nt_period = 1.5e-05\nn_copies = 1\nm_1 = 0.1\n", "overlap"),
    ("t_stair = 6e-05\nt_period = 1.8e-05\nn_copies = 2\nm_1 = 0.1\nm_2 = 0.1\n", "two copies"),
    ("t_stair = 6e-05\nt_period = 1.8e-05\nn_copies = 1\nm_1 = 10\n", "fraction"),
    ("t_stair = 6e-05\nt_period = 1.8e-05\nn_copies = 1\nm_1 = ten\n", "p.txt"),
])
def test_missing_or_garbled_parameters_fail(tmp_path, capsys, params, says):
    argv = staircase_record(tmp_path, [(0.10, P, 300e-9), (0.09, P, 300e-9)], params=params)
    assert stair.main(argv) == 1
    cap = capsys.readouterr()
    assert says in cap.err and "index_min_pct" not in cap.out


def test_record_ending_inside_the_last_copy_fails(tmp_path, capsys):
    # the last bit's window at 300 ns of latency is read to 16.3 - 0.125 us after the copy's start
    argv = staircase_record(tmp_path, [(0.10, P, 300e-9), (0.09, P, 300e-9)], t_end=T_STAIR + PERIOD + 16.1e-6)
    assert stair.main(argv) == 1
    assert "before the bits of the copy at 9%" in capsys.readouterr().err


def test_record_ending_1us_after_the_last_copy_is_read(tmp_path, capsys):
    # the deck stops 1 us after the last copy's end (stair_main.sp), on a time grid that need not hit it
    # (the last copy's last bit wrong: it is read, and it brackets the edge)
    argv = staircase_record(tmp_path, [(0.10, P, 500e-9), (0.095, wrong_bits(P, [15]), 500e-9)],
                            t_end=T_STAIR + PERIOD + 17e-6)
    assert stair.main(argv) == 0
    assert figures(capsys.readouterr().out)["bit_errors_m9p5"] == 1


def test_garbled_waves_fail(capsys, tmp_path):
    (tmp_path / "p.txt").write_text("t_stair = 6e-05\nt_period = 1.8e-05\nn_copies = 1\nm_1 = 0.1\n")
    assert stair.main(["stair.py", "tests/cases/chain_garbled.txt", str(tmp_path / "p.txt")]) == 1
    assert stair.main(["stair.py", str(tmp_path / "none.txt"), str(tmp_path / "p.txt")]) == 1
    assert "index_min_pct" not in capsys.readouterr().out


def test_index_names():
    assert [stair.name(m) for m in (0.10, 0.07, 0.055, 0.05)] == ["m10", "m7", "m5p5", "m5"]
    assert stair.pct(0.07) == 7.0

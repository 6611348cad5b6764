"""Tests of measure/dip.py against synthetic trim-bench output with known answers (tests/cases/trim_case.py)."""
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "measure"))
sys.path.insert(0, os.path.join(HERE, "cases"))

import dip  # noqa: E402
import trim_case  # noqa: E402


def ramp_thr(idle_from, base, per_code, bump_at=None, bump=0.0):
    """Thresholds rising by per_code from base at idle_from, with one larger gap before code bump_at."""
    thr = {}
    for k in range(16):
        thr[k] = base + per_code * (k - idle_from) + (bump if bump_at is not None and k >= bump_at else 0.0)
    return thr


def run(tmp_path, **kw):
    trim_case.write_case(str(tmp_path), **kw)
    figs, thr, _, _ = dip.analyse(str(tmp_path))
    return figs, thr


def test_known_answer(tmp_path):
    thr = ramp_thr(6, 0.02, 0.015)
    figs, got = run(tmp_path, thr=thr, idle_from=6, delay=150e-9, tau=1.5e-6, delta=0.002)
    want = trim_case.expected_threshold(thr, 6)
    for k in range(16):
        assert got[k] == pytest.approx(want[k], abs=1e-6)
    # adjacent thresholds differ by 1.5% of index, 0.15 of the 10% dip; from code 5 (0) to 6 by 2.2%
    assert figs["step_of_dip"] == pytest.approx(0.22, abs=1e-6)
    assert figs["found_code"] == 7
    assert figs["monotonic"] == 1
    assert figs["inv_delay_ns"] == pytest.approx(150, abs=6)
    assert figs["vave_tau_us"] == pytest.approx(1.5, rel=0.02)
    assert figs["env_dip_pct"] == pytest.approx(trim_case.G * 10, rel=0.02)
    # the data code: the found code plus four (the data mode's M four taps down)
    assert figs["data_code"] == 11
    # L's move: delta x E0, over L's dip at the data code and m = 10%
    k = 11
    l_idle = trim_case.E0 * (trim_case.R0 + trim_case.UNIT * k - 0.002)
    l_dip = trim_case.E0 * (1 - trim_case.G * 0.1) * (trim_case.R0 + trim_case.UNIT * k)
    assert figs["hl_move_share"] == pytest.approx(0.002 * trim_case.E0 / (l_idle - l_dip), rel=0.05)
    assert figs["tap_settle_ns"] == pytest.approx(300, abs=12)
    assert figs["thr_res_pct"] == pytest.approx(2 * trim_case.EPS * 100, abs=1e-6)


def test_factor_two(tmp_path):
    """A twice longer delay and time constant, and a step twice the interior one (0.15), read twice as
    large (the step above the data code 11, whose trip must stay within the 10% dip)."""
    thr = ramp_thr(6, 0.02, 0.015, bump_at=12, bump=0.015)
    figs, _ = run(tmp_path, thr=thr, idle_from=6, delay=300e-9, tau=3.0e-6)
    assert figs["step_of_dip"] == pytest.approx(0.3, abs=1e-6)
    assert figs["inv_delay_ns"] == pytest.approx(300, abs=6)
    assert figs["vave_tau_us"] == pytest.approx(3.0, rel=0.02)


@pytest.mark.parametrize("bump_at", [8, 14])
def test_largest_step_anywhere(tmp_path, bump_at):
    """The largest adjacent change is found wherever it lies, low codes or high."""
    thr = ramp_thr(4, 0.013, 0.01, bump_at=bump_at, bump=0.02)
    figs, _ = run(tmp_path, thr=thr, idle_from=4)
    assert figs["step_of_dip"] == pytest.approx(0.3, abs=1e-6)
    assert figs["monotonic"] == 1


def test_falling_threshold_is_caught(tmp_path):
    """A threshold that falls with code is a step as large as a rise, and not monotonic."""
    thr = ramp_thr(4, 0.01, 0.01, bump_at=11, bump=-0.03)
    thr = {k: max(v, 0.004) for k, v in thr.items()}
    figs, got = run(tmp_path, thr=thr, idle_from=4)
    assert figs["monotonic"] == 0
    assert figs["step_of_dip"] == pytest.approx(0.2, abs=1e-6)     # 0.02 drop from code 10 to 11
    assert got[11] < got[10]


def test_settle_picks_the_slowest(tmp_path):
    thr = ramp_thr(5, 0.02, 0.015)
    figs, _ = run(tmp_path, thr=thr, idle_from=5, settle=(450e-9, 120e-9))
    assert figs["tap_settle_ns"] == pytest.approx(450, abs=12)
    figs, _ = run(tmp_path, thr=thr, idle_from=5, settle=(120e-9, 450e-9))
    assert figs["tap_settle_ns"] == pytest.approx(450, abs=12)


def test_rising_edge_is_not_a_flip(tmp_path):
    """DATA that rises (a swapped edge) never counts as the fall of a flip: that code has no flip."""
    thr = ramp_thr(6, 0.02, 0.015)
    trim_case.write_case(str(tmp_path), thr=thr, idle_from=6)
    # turn code 15's flips into DATA that stays high with a rising glitch above VREG
    path = tmp_path / "trim_run_3"
    d = np.loadtxt(path)
    d[:, 1] = np.where(d[:, 1] < 0.9, 1.8, d[:, 1])
    np.savetxt(path, d, fmt="%.9e")
    with pytest.raises(dip.DipError, match="no tried index flips"):
        dip.analyse(str(tmp_path))


def test_code_without_flip_fails(tmp_path):
    thr = ramp_thr(6, 0.02, 0.015)
    thr[15] = 0.5                       # beyond every tried index
    trim_case.write_case(str(tmp_path), thr=thr, idle_from=6, runs=1)
    with pytest.raises(dip.DipError, match="code 1[0-5] reads idle and no tried index flips"):
        dip.analyse(str(tmp_path))


def test_missing_run_fails(tmp_path):
    thr = ramp_thr(6, 0.02, 0.015)
    trim_case.write_case(str(tmp_path), thr=thr, idle_from=6, drop_run=2)
    with pytest.raises(dip.DipError, match="no waveform file"):
        dip.analyse(str(tmp_path))


def test_unfinished_log_fails(tmp_path):
    thr = ramp_thr(6, 0.02, 0.015)
    trim_case.write_case(str(tmp_path), thr=thr, idle_from=6, finish=False)
    with pytest.raises(dip.DipError, match="did not finish"):
        dip.analyse(str(tmp_path))


def test_missing_log_fails(tmp_path):
    with pytest.raises(dip.DipError, match="no log"):
        dip.analyse(str(tmp_path))


def test_garbled_waveform_fails(tmp_path):
    thr = ramp_thr(6, 0.02, 0.015)
    trim_case.write_case(str(tmp_path), thr=thr, idle_from=6)
    path = tmp_path / "trim_run_1"
    lines = path.read_text().splitlines()
    lines[500] = "1.0e-6 nan garbage"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(dip.DipError, match="garbled|non-numbers|shape"):
        dip.analyse(str(tmp_path))


def test_truncated_waveform_fails(tmp_path):
    thr = ramp_thr(6, 0.02, 0.015)
    trim_case.write_case(str(tmp_path), thr=thr, idle_from=6)
    path = tmp_path / "trim_run_1"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(dip.DipError, match="ends before"):
        dip.analyse(str(tmp_path))


def test_main_prints_figures_or_fails(tmp_path, capsys):
    thr = ramp_thr(6, 0.02, 0.015)
    trim_case.write_case(str(tmp_path / "ok"), thr=thr, idle_from=6)
    assert dip.main(["dip.py", str(tmp_path / "ok")]) == 0
    out = capsys.readouterr().out
    assert "step_of_dip = 0.22" in out and "found_code = 7" in out
    assert dip.main(["dip.py", str(tmp_path / "none")]) == 1
    assert "step_of_dip" not in capsys.readouterr().out


def test_untrimmed_known_answer(tmp_path, capsys):
    """Code 8 over the pattern (R4-6): the smallest index reading it with no error, the failing copy 0.5 pp
    below, and a window that fails again above (10% loses a bit) said on a comment line."""
    thr = ramp_thr(8, 0.02, 0.015)
    trim_case.write_case(str(tmp_path), thr=thr, idle_from=8)
    trim_case.write_untrimmed(str(tmp_path), [(0.10, [1]), (0.05, []), (0.045, []), (0.04, []), (0.035, [6]),
                                              (0.03, [6, 11]), (0.025, [3, 6, 8])])
    figs, _, _, notes = dip.analyse(str(tmp_path))
    assert figs["untrimmed_index_pct"] == pytest.approx(4.0) and figs["untrimmed_fail_pct"] == pytest.approx(3.5)
    assert any("10%: 1, 5%: 0" in n and "2.5%: 3" in n for n in notes)
    assert any("fails again above its window, at 10%" in n for n in notes)
    assert dip.main(["dip.py", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "untrimmed_index_pct = 4" in out and "step_of_dip = " in out


@pytest.mark.parametrize("copies, why", [
    ([(0.10, [1]), (0.05, [6]), (0.045, [6])], "no copy of code 8's staircase"),
    ([(0.10, [1]), (0.05, []), (0.045, [])], "not bracketed: the lowest copy"),
    ([(0.10, [1]), (0.05, []), (0.04, [6])], "not resolved"),
])
def test_untrimmed_without_a_bracketed_edge_gives_no_figure(tmp_path, capsys, copies, why):
    thr = ramp_thr(8, 0.02, 0.015)
    trim_case.write_case(str(tmp_path), thr=thr, idle_from=8)
    trim_case.write_untrimmed(str(tmp_path), copies)
    assert dip.main(["dip.py", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "untrimmed_index_pct =" not in out and "untrimmed_index_pct not measured" in out and why in out
    assert "step_of_dip = " in out


@pytest.mark.parametrize("line, says", [
    ("skipped: a mismatch sample", "corners only"),
    ("skipped: code 8 reads DATA = 0 with no dip", "decodes at no index"),
])
def test_untrimmed_left_out_gives_no_figure_and_the_reason(tmp_path, capsys, line, says):
    thr = ramp_thr(9, 0.02, 0.015)
    trim_case.write_case(str(tmp_path), thr=thr, idle_from=9, untrimmed=line)
    assert dip.main(["dip.py", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "untrimmed_index_pct =" not in out and "untrimmed_index_pct not measured" in out and says in out
    assert "found_code = 10" in out


def test_untrimmed_run_missing_or_garbled_fails(tmp_path):
    thr = ramp_thr(8, 0.02, 0.015)
    trim_case.write_case(str(tmp_path / "none"), thr=thr, idle_from=8, untrimmed=None)
    with pytest.raises(dip.DipError, match="did not run the untrimmed staircase"):
        dip.analyse(str(tmp_path / "none"))
    trim_case.write_case(str(tmp_path / "nowave"), thr=thr, idle_from=8)
    trim_case.write_untrimmed(str(tmp_path / "nowave"), [(0.05, []), (0.045, [6])], write_waves=False)
    with pytest.raises(dip.DipError, match="trim_untrimmed"):
        dip.analyse(str(tmp_path / "nowave"))
    trim_case.write_case(str(tmp_path / "short"), thr=thr, idle_from=8)
    trim_case.write_untrimmed(str(tmp_path / "short"), [(0.05, []), (0.045, [6])])
    path = tmp_path / "short" / "trim_untrimmed"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) * 3 // 4]) + "\n")
    with pytest.raises(dip.DipError, match="record ends"):
        dip.analyse(str(tmp_path / "short"))
    assert dip.main(["dip.py", str(tmp_path / "short")]) == 1

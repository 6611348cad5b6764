"""Known answers for measure/dip.py's trip_of_dip (design review R4-3, rows trip_of_dip and trip_of_dip_mc):
the data code's (the found code plus four) smallest flipping index as a share of the 10% dip, on synthetic
trim-bench output (tests/cases/trim_case.py, where a code's smallest flipping index is its threshold + EPS)."""
import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "measure"))
sys.path.insert(0, os.path.join(HERE, "cases"))

import dip  # noqa: E402
import trim_case  # noqa: E402


def ramp(idle_from, base, per_code):
    return {k: base + per_code * (k - idle_from) for k in range(16)}


def printed(out, name):
    for line in out.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=", 1)[1])
    raise AssertionError(f"{name} not printed:\n{out}")


def test_trip_is_the_data_codes_threshold_not_a_neighbours(tmp_path, capsys):
    # idle from code 6, so the found code is 7 and the data code 11: threshold 0.095 + EPS = 9.7% of index,
    # 0.97 of the 10% dip; the found code 7 would give 0.37, code 10 0.82 and code 12 1.12
    trim_case.write_case(str(tmp_path), thr=ramp(6, 0.02, 0.015), idle_from=6)
    assert dip.main(["dip.py", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert printed(out, "found_code") == 7
    assert printed(out, "data_code") == 11
    assert printed(out, "trip_of_dip") == pytest.approx((0.095 + trim_case.EPS) / 0.10, abs=1e-5)


def test_trip_follows_the_found_code_when_it_moves(tmp_path, capsys):
    # the same thresholds with idle from code 5: the found code is 6, the data code 10, trip 0.82
    trim_case.write_case(str(tmp_path), thr=ramp(6, 0.02, 0.015), idle_from=5)
    assert dip.main(["dip.py", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert printed(out, "found_code") == 6
    assert printed(out, "data_code") == 10
    assert printed(out, "trip_of_dip") == pytest.approx((0.08 + trim_case.EPS) / 0.10, abs=1e-5)


def test_twice_the_threshold_reads_twice_the_trip(tmp_path, capsys):
    # code 11's threshold 0.04 + 0.05 + EPS against 0.02 + 0.025 + EPS: a factor of 2 in index shows
    trim_case.write_case(str(tmp_path / "a"), thr=ramp(6, 0.02, 0.005), idle_from=6)
    trim_case.write_case(str(tmp_path / "b"), thr=ramp(6, 0.04, 0.01), idle_from=6)
    assert dip.main(["dip.py", str(tmp_path / "a")]) == 0
    assert printed(capsys.readouterr().out, "trip_of_dip") == pytest.approx(0.47, abs=1e-5)
    assert dip.main(["dip.py", str(tmp_path / "b")]) == 0
    assert printed(capsys.readouterr().out, "trip_of_dip") == pytest.approx(0.92, abs=1e-5)


def test_data_code_without_a_trip_or_past_the_ladder_fails(tmp_path, capsys):
    thr = {k: (0.0 if k < 8 else 0.01 * k) for k in range(16)}
    with pytest.raises(dip.DipError, match="data code 7 reads DATA = 0"):
        dip.trip_of_dip(thr, 7)
    with pytest.raises(dip.DipError, match="no threshold"):
        dip.trip_of_dip({k: 0.05 for k in range(15)}, 15)
    assert dip.trip_of_dip(thr, 9) == pytest.approx(0.9)
    assert dip.data_code(11) == 15
    with pytest.raises(dip.DipError, match="past the ladder"):
        dip.data_code(12)
    # idle from 11: found 12, whose data trip would be code 16's
    trim_case.write_case(str(tmp_path), thr=ramp(11, 0.02, 0.015), idle_from=11)
    assert dip.main(["dip.py", str(tmp_path)]) == 1
    assert "trip_of_dip" not in capsys.readouterr().out


def test_missing_or_garbled_input_prints_no_trip(tmp_path, capsys):
    assert dip.main(["dip.py", str(tmp_path / "none")]) == 1
    assert "trip_of_dip" not in capsys.readouterr().out
    trim_case.write_case(str(tmp_path / "bad"), thr=ramp(6, 0.02, 0.015), idle_from=6)
    path = tmp_path / "bad" / "trim_run_3"
    lines = path.read_text().splitlines()
    lines[200] = "garbage"
    path.write_text("\n".join(lines) + "\n")
    assert dip.main(["dip.py", str(tmp_path / "bad")]) == 1
    assert "trip_of_dip" not in capsys.readouterr().out

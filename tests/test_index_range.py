"""Known answers for measure/index_range.py (make index-range) and tools/index_range.py (its doc)."""
import os
import subprocess
import sys

import numpy as np
import pytest

from measure import chain, index_range

T = 1e-6
M = [0.10, 0.12, 0.14, 0.16, 0.18, 0.20, 0.25, 0.30]
T0, TPER = 60e-6, 20e-6


def params(ms=M, iload=1e-3, t_per=TPER):
    lines = [f"t_stair = {T0}", f"t_period = {t_per}", f"iload = {iload}", f"n_copies = {len(ms)}"]
    lines += [f"m_{k + 1} = {m}" for k, m in enumerate(ms)]
    return "\n".join(lines) + "\n"


def record(tmp_path, bad=(), vreg_dip=None, pgood_dip=None, t_end=T0 + 7 * TPER + 17e-6, p=None,
           pgood=True, lat=300e-9):
    """Eight copies; bad = (copy, bit) pairs read wrong; vreg_dip / pgood_dip = (copy, level) held for
    0.3 us at the copy's bit 9."""
    t = np.arange(0, t_end, 2e-9)
    levels = np.ones_like(t)
    for c in range(len(M)):
        bits = list(chain.PATTERN)
        for cc, b in bad:
            if cc == c:
                bits[b] = "1" if bits[b] == "0" else "0"
        s = T0 + c * TPER
        for k, b in enumerate(bits):
            levels[(t >= s + k * T + lat) & (t < s + (k + 1) * T + lat)] = float(b)
    d = np.convolve(levels, np.ones(10) / 10, mode="same") * 1.8
    vreg = np.clip(t / 12e-6, 0, 1) * 1.8
    pg = vreg.copy()
    for dip, wave in ((vreg_dip, vreg), (pgood_dip, pg)):
        if dip is not None:
            c, level = dip
            sel = (t >= T0 + c * TPER + 9 * T) & (t < T0 + c * TPER + 9.3 * T)
            wave[sel] = level
    cols = {"time": t, "v(vreg)": vreg, "v(data)": d, "v(ready)": np.where(t > 50e-6, vreg, 0.0)}
    for i in range(4):
        cols[f"v(trim{i})"] = vreg if i == 0 else 0 * t
    if pgood:
        cols["v(pgood)"] = pg
    with open(tmp_path / "w.txt", "w") as f:
        f.write(" ".join(cols) + "\n")
        for row in zip(*cols.values()):
            f.write(" ".join(f"{x:.9e}" for x in row) + "\n")
    (tmp_path / "p.txt").write_text(params() if p is None else p)
    return ["index_range.py", str(tmp_path / "w.txt"), str(tmp_path / "p.txt")]


def figs(out):
    return dict((k.strip(), float(v)) for k, v in (ln.split("=", 1) for ln in out.splitlines()
                                                    if "=" in ln and not ln.startswith("#")))


def test_deepest_index_known_answer(tmp_path, capsys):
    # 18% loses a bit, 20% and 30% lose more: deepest held 16%, first failing 18%; VREG and PGOOD held
    argv = record(tmp_path, bad=[(4, 6), (5, 1), (5, 9), (7, 3)])
    assert index_range.main(argv) == 0
    f = figs(capsys.readouterr().out)
    assert f["index_deepest_pct"] == 16 and f["index_first_fail_pct"] == 18
    assert f["bit_errors_m18"] == 1 and f["bit_errors_m20"] == 2 and f["bit_errors_m25"] == 0
    assert f["ok_m25"] == 1 and f["ok_m18"] == 0 and f["iload_ma"] == 1
    assert f["latency_m10_ns"] == pytest.approx(300, abs=15)


def test_a_vreg_or_pgood_dip_fails_its_copy(tmp_path, capsys):
    argv = record(tmp_path, vreg_dip=(2, 1.55))
    assert index_range.main(argv) == 0
    f = figs(capsys.readouterr().out)
    assert f["vreg_min_m14_v"] == pytest.approx(1.55, abs=1e-3) and f["ok_m14"] == 0
    assert f["index_deepest_pct"] == 12 and f["index_first_fail_pct"] == 14
    argv = record(tmp_path, pgood_dip=(1, 1.35))
    assert index_range.main(argv) == 0
    f = figs(capsys.readouterr().out)
    assert f["pgood_min_m12_v"] == pytest.approx(1.35, abs=1e-3)
    assert f["index_deepest_pct"] == 10


def test_shallowest_copy_failing_prints_no_index(tmp_path, capsys):
    argv = record(tmp_path, bad=[(0, 2)])
    assert index_range.main(argv) == 0
    out = capsys.readouterr().out
    assert "index_deepest_pct =" not in out and "no index of the staircase holds" in out
    assert figs(out)["index_first_fail_pct"] == 10


def test_every_copy_holding_is_a_lower_bound(tmp_path, capsys):
    assert index_range.main(record(tmp_path)) == 0
    out = capsys.readouterr().out
    assert figs(out)["index_deepest_pct"] == 30 and "a lower bound" in out


@pytest.mark.parametrize("kw", [
    dict(pgood=False),                                              # no PGOOD vector
    dict(t_end=T0 + 7 * TPER + 15.5e-6),                            # record ends inside the last copy
    dict(p=params().replace("iload = 0.001\n", "")),                # no load
    dict(p=params(ms=[0.10, 0.12, 0.14, 0.16, 0.18, 0.20, 0.30, 0.25])),   # indices not rising
    dict(p=params().replace("m_3 = 0.14", "m_3 = fourteen")),       # garbled
])
def test_missing_or_garbled_input_fails(tmp_path, capsys, kw):
    assert index_range.main(record(tmp_path, **kw)) == 1
    assert "index_deepest_pct" not in capsys.readouterr().out


def test_doc_lists_every_run_failures_too(tmp_path):
    base = tmp_path / "spec" / "chain_index"
    (base / "tt").mkdir(parents=True)
    (base / "tt" / "cells.spice").write_text("")
    (base / "tt" / "command.log").write_text(
        "emf_v = 0.5434\nvrect_v             =  3.999e+00 from=  5.7e-05 to=  5.95e-05\niload_ma = 1\n"
        "trim_code = 9\nbit_errors_m10 = 0\nlatency_m10_ns = 500.0\nvreg_min_m10_v = 1.75\n"
        "pgood_min_m10_v = 1.75\nok_m10 = 1\nbit_errors_m12 = 2\nlatency_m12_ns = 510.0\n"
        "vreg_min_m12_v = 1.74\npgood_min_m12_v = 1.74\nok_m12 = 0\nindex_deepest_pct = 10\n"
        "index_first_fail_pct = 12\n")
    (base / "ss_cold_iload_0").mkdir()
    (base / "ss_cold_iload_0" / "command.log").write_text("ngspice exited with 1 on main.sp\n")
    root = os.path.join(os.path.dirname(__file__), "..")
    out = subprocess.run([sys.executable, os.path.join(root, "tools", "index_range.py"), "test run",
                          str(tmp_path)], capture_output=True, text=True, check=True).stdout
    assert "| tt | 1 mA | 0.5434 | 3.999 | 9 | 10% | 12% | 10 |" in out
    assert "| ss_cold | 0 mA | - | - | - | run failed | - | - |" in out and "ngspice exited with 1" in out
    assert "| 12% | 2 | 510 | 1.740 | 1.740 | no |" in out
    empty = subprocess.run([sys.executable, os.path.join(root, "tools", "index_range.py"), "x",
                            str(tmp_path / "none")], capture_output=True, text=True)
    assert empty.returncode == 1

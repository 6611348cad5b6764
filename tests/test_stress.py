"""Tests of measure/stress.py on a small deck (tests/cases/stress_case.sp, stress_cells.spice) and rawfiles
with known waveforms written here.

Known answer, with VRECT = 4.2 V and RF1 = 2 + 3 sin(wt) before the step at 20 us, 2 + 4 sin(wt) after:
    xmtop (pfet, s = RF1, g = VRECT): |VGS| max 5.2 V before, 6.2 V after
    xmbot (nfet, g = GND, s = RF1):   |VGS| = |VBS| max 5.0 V before, 6.0 V after
    xmn   (native, d = VRECT, s = MID): |VDS| 0.5 V, 5.3 V for 1 us at 5 us
    x0    (extracted-style nfet, g = RF1, s = x1_n = 3 V): |VGS| 4.0 V before, 5.0 V after
so stress_v = 5.3 (the native device, block xcore), stress_step_v = 6.2 (xmtop, block xrect).
"""
import os
import shutil
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "measure"))

import stress  # noqa: E402

CASES = os.path.join(HERE, "cases")


def waves(t, step=20e-6):
    w = 2 * np.pi * 1e6
    amp = np.where(t < step, 3.0, 4.0)
    rf1 = 2.0 + amp * np.sin(w * t)
    vrect = np.full_like(t, 4.2)
    mid = np.where((t >= 5e-6) & (t <= 6e-6), 4.2 - 5.3, 4.2 - 0.5)
    return {
        "v(rf1)": rf1,
        "v(vrect)": vrect,
        "v(xdut.xrect.nw)": np.maximum(rf1, vrect),
        "v(xdut.xcore.mid)": mid,
        "v(xdut.xcore.xdem.x1_n)": np.full_like(t, 3.0),
        "i(vin)": np.zeros_like(t),
    }


def write_raw(path, t, vecs, truncate=0):
    names = ["time"] + list(vecs)
    head = ["Title: stress test case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(t)}", "Variables:"]
    for i, n in enumerate(names):
        kind = "time" if n == "time" else ("current" if n.startswith("i(") else "voltage")
        head.append(f"\t{i}\t{n}\t{kind}")
    data = np.column_stack([t] + [vecs[n] for n in names[1:]]).astype("<f8").tobytes()
    if truncate:
        data = data[:-truncate]
    with open(path, "wb") as f:
        f.write(("\n".join(head) + "\nBinary:\n").encode())
        f.write(data)


def make_run(tmp_path, cells="stress_cells.spice", drop=None, edit=None, truncate=0):
    shutil.copy(os.path.join(CASES, "stress_case.sp"), tmp_path / "run.sp")
    text = open(os.path.join(CASES, cells)).read()
    if edit:
        text = edit(text)
    (tmp_path / "cells.spice").write_text(text)
    t = np.arange(0, 40e-6 + 0.5e-9, 1e-9)
    vecs = waves(t)
    if drop:
        del vecs[drop]
    write_raw(tmp_path / "limit_waves.raw", t, vecs, truncate)
    return str(tmp_path)


def test_known_answer(tmp_path):
    figs, texts, n = stress.analyse(make_run(tmp_path))
    assert n == 4
    assert figs["stress_v"] == pytest.approx(5.3, abs=1e-6)
    assert figs["stress_step_v"] == pytest.approx(6.2, abs=1e-6)
    assert figs["stress_rect_v"] == pytest.approx(5.2, abs=1e-6)
    assert figs["stress_rect_step_v"] == pytest.approx(6.2, abs=1e-6)
    assert figs["stress_core_v"] == pytest.approx(5.3, abs=1e-6)
    assert figs["stress_core_step_v"] == pytest.approx(5.3, abs=1e-6)
    assert any("xdut.xcore.xfol.xmn" in s and "VDS" in s for s in texts if s.startswith("stress: "))
    assert any("xdut.xrect.xmtop" in s and "VGS" in s for s in texts if s.startswith("stress_step: "))


def test_extracted_flat_cell(tmp_path):
    """The flat cell's device x0 (nets x1_n) is read; with the others made harmless it is the worst."""
    def calm(text):
        text = text.replace("XMTOP VRECT VRECT RF1 NW", "XMTOP VRECT VRECT VRECT VRECT")
        text = text.replace("XMBOT GND GND RF1 GND", "XMBOT GND GND GND GND")
        return text.replace("XMN D D S GND", "XMN D D D GND")
    figs, texts, _ = stress.analyse(make_run(tmp_path, edit=calm))
    assert figs["stress_v"] == pytest.approx(4.0, abs=1e-6)
    assert figs["stress_step_v"] == pytest.approx(5.0, abs=1e-6)
    assert any("xdut.xcore.xdem.x0" in s and "VGS" in s for s in texts if s.startswith("stress_step: "))


@pytest.mark.parametrize("order", ["as_written", "swapped"])
def test_worst_in_both_orders(tmp_path, order):
    """xmtop (5.2 / 6.2 V) beats xmbot (5.0 / 6.0 V) in the rect block whichever comes first."""
    def swap(text):
        if order == "as_written":
            return text
        lines = text.splitlines()
        i = next(k for k, ln in enumerate(lines) if ln.startswith("XMTOP"))
        top = lines[i:i + 2]
        del lines[i:i + 2]
        j = next(k for k, ln in enumerate(lines) if ln.startswith("XMBOT"))
        lines[j + 1:j + 1] = top
        return "\n".join(lines) + "\n"
    figs, texts, _ = stress.analyse(make_run(tmp_path, edit=swap))
    assert figs["stress_rect_v"] == pytest.approx(5.2, abs=1e-6)
    assert figs["stress_rect_step_v"] == pytest.approx(6.2, abs=1e-6)
    assert any("xdut.xrect.xmtop" in s for s in texts if s.startswith("stress in xrect"))


def test_worst_in_both_orders_across_blocks(tmp_path):
    """With the native spike at 5.1 V the rect block (5.2 V) is the worst before the step."""
    def lower(text):
        return text
    run = make_run(tmp_path, edit=lower)
    t = np.arange(0, 40e-6 + 0.5e-9, 1e-9)
    vecs = waves(t)
    vecs["v(xdut.xcore.mid)"] = np.where((t >= 5e-6) & (t <= 6e-6), 4.2 - 5.1, 4.2 - 0.5)
    write_raw(tmp_path / "limit_waves.raw", t, vecs)
    figs, texts, _ = stress.analyse(run)
    assert figs["stress_v"] == pytest.approx(5.2, abs=1e-6)
    assert figs["stress_core_v"] == pytest.approx(5.1, abs=1e-6)


def test_missing_node_fails(tmp_path):
    with pytest.raises(stress.StressError, match="x1_n"):
        stress.analyse(make_run(tmp_path, drop="v(xdut.xcore.xdem.x1_n)"))


def test_garbled_raw_fails(tmp_path):
    with pytest.raises(stress.StressError, match="bytes"):
        stress.analyse(make_run(tmp_path, truncate=8))


def test_missing_raw_fails(tmp_path):
    run = make_run(tmp_path)
    os.remove(os.path.join(run, "limit_waves.raw"))
    with pytest.raises(stress.StressError, match="can't read"):
        stress.analyse(run)


def test_missing_cell_fails(tmp_path):
    def drop_fol(text):
        return text.replace(".subckt fol D S GND", ".subckt folx D S GND")
    with pytest.raises(stress.StressError, match="subcircuit fol"):
        stress.analyse(make_run(tmp_path, edit=drop_fol))


def test_no_rated_device_fails(tmp_path):
    def none(text):
        return text.replace("g5v0d10v5", "01v8").replace("05v0_nvt", "01v8")
    with pytest.raises(stress.StressError, match="no 5 V or native device"):
        stress.analyse(make_run(tmp_path, edit=none))


def test_main_exit_codes(tmp_path, capsys):
    run = make_run(tmp_path)
    assert stress.main([run]) == 0
    out = capsys.readouterr().out
    assert "stress_v = 5.3000" in out
    os.remove(os.path.join(run, "run.sp"))
    assert stress.main([run]) == 1
    assert "FAILED" in capsys.readouterr().out


def test_save_list_is_current(tmp_path):
    """benches/limit_save.inc (generated) lists the nets of today's cells; run `make` first."""
    root = os.path.join(HERE, "..")
    nets = [os.path.join(root, "build", "netlist", f"{c}.spice")
            for c in ("rect", "limiter", "ripple", "ref", "ldo", "por", "demod_core")]
    nets.append(os.path.join(root, "build", "sar", "sar_evt.spice"))
    for n in nets:
        assert os.path.exists(n), f"{n} missing: run make before the tests"
    out = tmp_path / "save.inc"
    stress.save_list(str(out), os.path.join(root, "benches", "limit.sp"), nets)
    want = [ln for ln in out.read_text().splitlines() if ln.startswith(".save")]
    have = [ln for ln in open(os.path.join(root, "benches", "limit_save.inc")).read().splitlines()
            if ln.startswith(".save")]
    assert have == want, "benches/limit_save.inc is stale: regenerate it (see its first lines)"

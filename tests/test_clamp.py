"""measure/clamp.py: the limiter loop's overshoot, ringing and settling after the step (known answers)."""
import os
import struct
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from measure import clamp  # noqa: E402

FC = 13.56e6


def wave(response, t_end=32e-6, ripple=0.2):
    """VRECT: 4.7 V, a response after a step at 20 us, and a peaky carrier ripple (three harmonics) that
    averages to zero over each period."""
    t = np.arange(0.0, t_end, 1.0 / FC / 64)
    ph = (t * FC) % 1.0
    rip = ripple * (np.cos(2 * np.pi * ph) + 0.6 * np.cos(4 * np.pi * ph) + 0.3 * np.cos(6 * np.pi * ph))
    v = 4.7 + rip + np.where(t >= 20e-6, response(t - 20e-6), 0.0)
    return t, v


def damped(a=0.3, tau=0.5e-6):
    return lambda s: a * np.exp(-s / tau)


def ringing(a=0.3, tau=3e-6, f=0.5e6):
    return lambda s: a * np.exp(-s / tau) * np.cos(2 * np.pi * f * s)


def test_damped_response_settles_when_its_excess_falls_inside_the_band():
    t, v = wave(damped(0.3, 0.5e-6))
    f = clamp.settle(t, v, 20e-6, 32e-6, 0.01)
    assert f["clamp_final_v"] == pytest.approx(4.7, abs=2e-3)
    assert f["clamp_overshoot_v"] == pytest.approx(0.3, abs=0.03)
    # 0.3 exp(-s/tau) = 0.047 V at s = tau ln(0.3/0.047) = 0.93 us
    assert f["clamp_settle_us"] == pytest.approx(0.93, abs=0.1)
    assert f["clamp_ring_n"] == 0


def test_a_twice_slower_decay_settles_twice_later():
    t, v = wave(damped(0.3, 1.0e-6))
    f = clamp.settle(t, v, 20e-6, 32e-6, 0.01)
    assert f["clamp_settle_us"] == pytest.approx(1.86, abs=0.15)


def test_ringing_response_counts_its_crossings_and_settles_late():
    t, v = wave(ringing())
    f = clamp.settle(t, v, 20e-6, 32e-6, 0.01)
    assert f["clamp_ring_n"] >= 5
    assert f["clamp_settle_us"] > 5


def test_undershoot_is_not_read_as_overshoot():
    t, v = wave(lambda s: -0.3 * np.exp(-s / 0.5e-6))
    f = clamp.settle(t, v, 20e-6, 32e-6, 0.01)
    assert f["clamp_overshoot_v"] < 0.02
    assert f["clamp_settle_us"] == pytest.approx(0.93, abs=0.1)


def test_run_too_short_after_the_step_fails():
    t, v = wave(damped(), t_end=22e-6)
    with pytest.raises(clamp.ClampError):
        clamp.settle(t, v, 20e-6, 22e-6, 0.01)


def write_raw(path, names, cols):
    n = len(cols[0])
    head = ["Title: test", "Date: now", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    head += [f"\t{i}\t{nm}\tvoltage" for i, nm in enumerate(names)]
    data = np.column_stack(cols).astype("<f8").tobytes()
    with open(path, "wb") as f:
        f.write(("\n".join(head) + "\nBinary:\n").encode())
        f.write(data)


def test_command_line_reads_a_rawfile_and_fails_without_vrect(tmp_path):
    t, v = wave(damped())
    write_raw(tmp_path / "limit_waves.raw", ["time", "v(vrect)"], [t, v])
    r = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "clamp.py"), str(tmp_path)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout
    assert "clamp_settle_us = " in r.stdout
    write_raw(tmp_path / "limit_waves.raw", ["time", "v(rf1)"], [t, v])
    r = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "clamp.py"), str(tmp_path)],
                       capture_output=True, text=True)
    assert r.returncode == 1 and "FAILED" in r.stdout
    (tmp_path / "limit_waves.raw").write_bytes(b"garbage")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "clamp.py"), str(tmp_path)],
                       capture_output=True, text=True)
    assert r.returncode == 1

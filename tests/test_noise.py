"""measure/noise.py: the band's RMS of a known spectrum, the inverter's term, and inputs that must fail."""
import math
import os

import numpy as np
import pytest

from measure import noise


def write_case(folder, f, d, l_v=1.8):
    with open(os.path.join(folder, "noise_spectrum.txt"), "w") as fh:
        fh.write(" frequency       onoise_spectrum\n")
        for a, b in zip(f, d):
            fh.write(f" {a:.6e} {b:.6e}\n")
    with open(os.path.join(folder, "noise_op.txt"), "w") as fh:
        fh.write(f"l_v = {l_v}\nvave_v = 0.8\nenv_v = 5.0\n")


def test_flat_spectrum_integrates_to_density_times_root_bandwidth():
    f = np.logspace(3, 8, 101)
    d = np.full_like(f, 100e-9)
    rms = noise.integrate(f, d, 10e3, 5e6)
    assert rms == pytest.approx(100e-9 * math.sqrt(5e6 - 10e3), rel=2e-3)   # 223.4 uV


def test_one_over_f_spectrum_weights_the_low_end():
    # density^2 = k / f: power = k ln(f_hi / f_lo)
    f = np.logspace(3, 8, 101)
    d = np.sqrt(1e-12 / f)
    rms = noise.integrate(f, d, 10e3, 5e6)
    assert rms == pytest.approx(math.sqrt(1e-12 * math.log(500)), rel=2e-3)


def test_inverter_density_falls_with_current():
    a = noise.inverter_density(i=200e-9, n=1.4, temp_c=27.0)
    b = noise.inverter_density(i=50e-9, n=1.4, temp_c=27.0)
    # 4 q (n Ut)^2 / I: 63.7 nV/rtHz at 200 nA, twice that at a quarter of the current
    assert a == pytest.approx(63.7e-9, rel=0.02)   # at 200 nA: the formula, not the design value
    assert b == pytest.approx(2 * a, rel=1e-6)


def test_analyse_adds_both_terms_and_margins(tmp_path):
    f = np.logspace(3, 8, 101)
    write_case(tmp_path, f, np.full_like(f, 100e-9), l_v=2.0)
    figs = noise.analyse(str(tmp_path))
    net = 100e-9 * math.sqrt(5e6 - 10e3)
    inv = noise.inverter_density() * math.sqrt(5e6 - 10e3)
    assert figs["noise_uv"] == pytest.approx(math.hypot(net, inv) * 1e6, rel=3e-3)
    assert figs["dip10_mv"] == pytest.approx(2.0 * noise.ENV_DIP_10 * 1e3)
    assert figs["margin10_mv"] == pytest.approx(0.3 * figs["dip10_mv"])
    assert figs["margin5_mv"] == pytest.approx(0.2 * figs["dip10_mv"])


def test_band_outside_the_spectrum_fails():
    f = np.logspace(5, 8, 31)
    with pytest.raises(noise.NoiseError):
        noise.integrate(f, np.full_like(f, 1e-8), 10e3, 5e6)


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.analyse(str(tmp_path))
    (tmp_path / "noise_spectrum.txt").write_text(" frequency onoise_spectrum\n 1e3 abc\n 2e3 1e-9\n")
    (tmp_path / "noise_op.txt").write_text("l_v = 1.8\n")
    with pytest.raises(noise.NoiseError):
        noise.analyse(str(tmp_path))
    f = np.logspace(3, 8, 11)
    write_case(tmp_path, f, np.full_like(f, 1e-8))
    (tmp_path / "noise_op.txt").write_text("vave_v = 0.8\n")
    with pytest.raises(noise.NoiseError):
        noise.analyse(str(tmp_path))

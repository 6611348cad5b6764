#!/usr/bin/env python3
"""The noise at the envelope inverter's input (benches/noise.sp), integrated over the demodulator's band.

An estimate, and said so: ngspice has no periodic noise analysis and its devices are silent in a transient,
so benches/noise.sp runs a small-signal .noise of L - VAVE about demod_core's DC operating point. This adds
the inverter's own input noise (MPIN and its sink MNIS, both in weak inversion at I_INV: two shot noises
2 q I referred to the input by gm = I / (n Ut)), integrates the total over F_LO..F_HI and compares its RMS
with the trip's margin at m = 10% and 5%.

Band: below F_LO the noise moves slower than a 16-bit frame (16 us, 60 kHz) and acts as an offset that the
search trims and the hold follows; above F_HI it is filtered by L's RC (the tap's 125 kohm on CL 0.2 pF,
6 MHz) and the inverter's own response.

Margins: the dip of L at m = 10% is L x ENV_DIP_10 (the ENV dip of the trim bench at tt, 1 mA); the found
code's trip lies at 0.3-0.7 of it (row trip_of_dip), so the margin at 10% is at least 0.3 of the dip; at 5%
the dip is half, and a trip at 0.3 of the 10% dip leaves 0.2 of it (a trip at half the 10% dip or deeper
leaves none: 5% is not decoded then, by construction).

Figures (name = number): noise_uv (RMS over the band, uV), noise_density_1mhz_nv (nV/rtHz at 1 MHz, the
network's alone), dip10_mv, margin10_mv, margin5_mv, margin10_sigma, margin5_sigma (margin / RMS).
"""
import math
import os
import sys

import numpy as np

Q = 1.602176634e-19
F_LO, F_HI = 10e3, 5e6
I_INV = 50e-9           # the inverter's current at its trip (MNIS, xschem/demod_core.sch)
N_INV = 1.4             # its weak-inversion slope (design value)
ENV_DIP_10 = 0.141      # ENV's dip at m = 10%, 1 mA, tt: the trim bench's env_dip_pct on the schematic, 2026-12-24


class NoiseError(Exception):
    """A missing, garbled or short input."""


def read_spectrum(path):
    """(frequency, density) arrays from ngspice's wrdata of onoise_spectrum (header line, then two columns)."""
    try:
        lines = [ln for ln in open(path).read().splitlines() if ln.strip()]
    except OSError as e:
        raise NoiseError(f"{path}: can't read: {e}") from e
    if len(lines) < 3 or "onoise_spectrum" not in lines[0]:
        raise NoiseError(f"{path}: no onoise_spectrum header and two points")
    rows = []
    for i, ln in enumerate(lines[1:], start=2):
        w = ln.split()
        try:
            rows.append([float(w[0]), float(w[1])])
        except (ValueError, IndexError) as e:
            raise NoiseError(f"{path}:{i}: can't read {ln[:60]!r}") from e
    a = np.array(rows)
    f, d = a[:, 0], a[:, 1]
    if np.any(np.diff(f) <= 0) or np.any(d < 0) or not np.all(np.isfinite(d)):
        raise NoiseError(f"{path}: frequencies not rising or densities not finite and positive")
    return f, d


def read_op(path):
    out = {}
    try:
        text = open(path).read()
    except OSError as e:
        raise NoiseError(f"{path}: can't read: {e}") from e
    for ln in text.splitlines():
        if not ln.strip():
            continue
        name, _, val = ln.partition("=")
        try:
            out[name.strip()] = float(val)
        except ValueError as e:
            raise NoiseError(f"{path}: can't read {ln!r}") from e
    if "l_v" not in out:
        raise NoiseError(f"{path}: no l_v")
    return out


def integrate(f, d, f_lo, f_hi):
    """RMS of a density d (per rtHz) over f_lo..f_hi: the power density interpolated log-log, integrated by
    the trapezoid rule on a fine log grid."""
    if f_lo < f[0] or f_hi > f[-1] or f_lo >= f_hi:
        raise NoiseError(f"the band {f_lo:g}-{f_hi:g} Hz is not inside the spectrum's {f[0]:g}-{f[-1]:g} Hz")
    g = np.logspace(math.log10(f_lo), math.log10(f_hi), 2000)
    p = np.exp(np.interp(np.log(g), np.log(f), np.log(np.maximum(d, 1e-30) ** 2)))
    return float(math.sqrt(np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(g))))


def inverter_density(i=I_INV, n=N_INV, temp_c=27.0):
    """Input-referred white density of a weak-inversion input pair's two shot noises, V/rtHz."""
    ut = 8.617333e-5 * (temp_c + 273.15)
    gm = i / (n * ut)
    return math.sqrt(2 * 2 * Q * i) / gm


def analyse(folder, temp_c=27.0):
    f, d = read_spectrum(os.path.join(folder, "noise_spectrum.txt"))
    op = read_op(os.path.join(folder, "noise_op.txt"))
    net = integrate(f, d, F_LO, F_HI)
    inv = inverter_density(temp_c=temp_c) * math.sqrt(F_HI - F_LO)
    rms = math.hypot(net, inv)
    dip10 = op["l_v"] * ENV_DIP_10
    m10, m5 = 0.3 * dip10, 0.2 * dip10
    return {"noise_uv": rms * 1e6, "noise_network_uv": net * 1e6, "noise_inverter_uv": inv * 1e6,
            "noise_density_1mhz_nv": float(np.interp(1e6, f, d)) * 1e9, "dip10_mv": dip10 * 1e3,
            "margin10_mv": m10 * 1e3, "margin5_mv": m5 * 1e3, "margin10_sigma": m10 / rms, "margin5_sigma": m5 / rms}


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("usage: noise.py RUN_FOLDER (or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        figs = analyse(folder, float(os.environ.get("SIGNOFF_TEMP", "27")))
    except NoiseError as e:
        print(f"noise.py: {e}", file=sys.stderr)
        return 1
    print(f"# an estimate from .noise about the DC operating point (no periodic noise analysis in ngspice), "
          f"{F_LO / 1e3:g} kHz-{F_HI / 1e6:g} MHz")
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
"""The datasheet's curves (docs/*.png) from one signoff run's folders.

    plot_datasheet.py SPEC_DIR "RUN_NAME"

SPEC_DIR is a run's spec folder (build/signoff/suwave/spec after `signoff run`, or a `signoff sim` one's);
each plot reads the bench folders below it at the corners tt, ss_cold and ff_hot (mismatch samples are not
plotted) and is captioned with RUN_NAME:
  docs/vreg_dc.png     VREG over VRECT at 0 and 1 mA (bench ldo_dc, ldo_dc_curve.txt)
  docs/ldo_loop.png    the LDO's loop gain and phase, 0/1 mA and 0/100 pF outside (bench ldo_loop)
  docs/trip_code.png   the smallest EMF index that flips DATA, per trim code (bench trim, its post's line
                       '# smallest flipping index per code')
  docs/model_index.png bit errors of the 16-bit pattern over index: the envelope model's and the
                       transistor chain's (bench model, its command.log), at tt
A missing folder, file or line fails (exit 1): a datasheet curve is never drawn from part of its data.
"""
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


class PlotError(Exception):
    pass


def table(path):
    try:
        lines = [ln.split() for ln in open(path).read().splitlines() if ln.strip()]
    except OSError as e:
        raise PlotError(f"{path}: {e}") from e
    try:
        data = np.array([[float(x) for x in ln] for ln in lines[1:]])
    except ValueError as e:
        raise PlotError(f"{path}: not a number: {e}") from e
    if data.ndim != 2 or len(data) < 2:
        raise PlotError(f"{path}: no data")
    return lines[0], data


def bench_dir(spec, bench, corner):
    d = os.path.join(spec, bench, corner)
    if not os.path.isdir(d):
        raise PlotError(f"no run folder {d}")
    return d


def finish(fig, run, out):
    """Caption the figure with the run that made its data, and write it."""
    fig.text(0.01, 0.005, run, fontsize=7, color="0.3")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out, dpi=90)


def vreg_dc(spec, run, out):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        _, d = table(os.path.join(bench_dir(spec, "ldo_dc", corner), "ldo_dc_curve.txt"))
        # the nested sweep: VRECT 3.0..4.5 V at 0 mA, then again at 1 mA
        cut = np.nonzero(np.diff(d[:, 0]) < 0)[0]
        if cut.size != 1:
            raise PlotError(f"ldo_dc {corner}: {cut.size + 1} sweeps, not 2")
        k = cut[0] + 1
        for part, load, style in ((d[:k], "0 mA", "-"), (d[k:], "1 mA", "--")):
            ax.plot(part[:, 0], part[:, 1], style, label=f"{corner}, {load}")
    ax.set_xlabel("VRECT (V)")
    ax.set_ylabel("VREG (V)")
    ax.axhspan(1.66, 1.90, color="0.9", zorder=0, label="design window")
    ax.legend(fontsize=7, ncol=2)
    ax.grid(alpha=0.3)
    ax.set_title("VREG against VRECT and load (schematic)", fontsize=9)
    finish(fig, run, out)


def ldo_loop(spec, run, out):
    fig, (ag, ap) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in ("tt",):
        d = bench_dir(spec, "ldo_loop", corner)
        files = sorted(glob.glob(os.path.join(d, "ldo_loop_*.txt")))
        if len(files) != 4:
            raise PlotError(f"ldo_loop {corner}: {len(files)} cases, not 4")
        for f in files:
            _, t = table(f)
            label = os.path.basename(f)[9:-4].replace("_", " mA, ").replace("1m", "1") + " F outside"
            ag.semilogx(t[:, 0], 20 * np.log10(t[:, 1]), label=label)
            ap.semilogx(t[:, 0], t[:, 2], label=label)
    ag.axhline(0, color="0.5", lw=0.8)
    ag.set_ylabel("loop gain (dB)")
    ap.set_ylabel("phase (deg)")
    ap.set_xlabel("frequency (Hz)")
    ag.legend(fontsize=7)
    ag.grid(alpha=0.3)
    ap.grid(alpha=0.3)
    ag.set_title("LDO loop gain and phase at tt (schematic)", fontsize=9)
    finish(fig, run, out)


def trip_code(spec, run, out):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        d = bench_dir(spec, "trim", corner)
        line = None
        for f in glob.glob(os.path.join(d, "*.log")):
            for ln in open(f).read().splitlines():
                if ln.startswith("# smallest flipping index per code (%):"):
                    line = ln
        if line is None:
            raise PlotError(f"trim {corner}: no line of the smallest flipping index per code")
        pairs = re.findall(r"(\d+):([0-9.]+)", line.split(":", 1)[1])
        if len(pairs) != 16:
            raise PlotError(f"trim {corner}: {len(pairs)} codes, not 16")
        codes = [int(k) for k, _ in pairs]
        idx = [float(v) for _, v in pairs]
        ax.plot(codes, idx, "o-", label=corner)
    ax.set_xlabel("trim code")
    ax.set_ylabel("smallest flipping index (%)\n(0: reads data with no dip)")
    ax.set_title("Trip per trim code: the EMF dip that flips DATA (extracted demod_core)", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    finish(fig, run, out)


def model_index(spec, run, out):
    log = os.path.join(bench_dir(spec, "model", "tt"), "command.log")
    try:
        text = open(log).read()
    except OSError as e:
        raise PlotError(f"{log}: {e}") from e
    series = {}
    for who in ("model", "tr"):
        pts = [(float(m.group(1).replace("p", ".")), int(m.group(2)))
               for m in re.finditer(rf"^{who}_bit_errors_m([0-9p]+) = (\d+)$", text, re.M)]
        if len(pts) < 2:
            raise PlotError(f"{log}: {len(pts)} {who} bit-error figures")
        series[who] = sorted(pts)
    fig, ax = plt.subplots(figsize=(6, 3.6))
    x, y = zip(*series["model"])
    ax.plot(x, y, "o-", label="envelope model with the RTL (d_cosim)")
    x, y = zip(*series["tr"])
    ax.plot(x, y, "s--", ms=8, label="transistor chain (extracted demod_core)")
    ax.set_xlabel("index m (%)")
    ax.set_ylabel("bit errors of 16")
    ax.set_title("16-bit pattern at 1 Mbps, 1 mA, tt: bit errors over index", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    finish(fig, run, out)


def main(argv):
    if len(argv) != 3:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    spec, run = argv[1], argv[2]
    try:
        for fn, name in ((vreg_dc, "vreg_dc"), (ldo_loop, "ldo_loop"), (trip_code, "trip_code"),
                         (model_index, "model_index")):
            fn(spec, run, os.path.join("docs", f"{name}.png"))
    except PlotError as e:
        print(f"plot_datasheet: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
"""Plot VRECT, VREG and DATA of a chain run (the main job's PNG).

    plot_chain.py build/signoff/suwave.sim.chain/spec/chain/tt/chain_waves.txt docs/chain_tt.png [RUN]

RUN names the run in the plot's title (default: make chain-tt).
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, __file__.rsplit("/tools/", 1)[0])
from measure.chain import read_params  # noqa: E402
from measure.waves import read_wrdata  # noqa: E402


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: plot_chain.py WAVEFILE OUT.png [RUN]", file=sys.stderr)
        return 2
    w = read_wrdata(argv[1], ["v(vrect)", "v(vreg)", "v(data)", "v(ready)"])
    t = w["time"] * 1e6
    fig, ax = plt.subplots(3, 1, figsize=(7, 5), sharex=True, dpi=90)
    ax[0].plot(t, w["v(vrect)"], lw=0.6)
    ax[0].set_ylabel("VRECT (V)")
    ax[1].plot(t, w["v(vreg)"], lw=0.8)
    ax[1].set_ylabel("VREG (V)")
    ax[2].plot(t, w["v(data)"], lw=0.8, label="DATA")
    ax[2].plot(t, w["v(ready)"], lw=0.8, ls="--", label="READY")
    ax[2].set_ylabel("V")
    ax[2].legend(loc="lower left", fontsize=7)
    # the pattern starts that the deck wrote beside the waves (chain_params.txt)
    params = read_params(os.path.join(os.path.dirname(argv[1]), "chain_params.txt"))
    starts = "; ".join(f"{label} at {params[key] * 1e6:.0f} us" for key, label in
                       (("t_pat10", "m = 10%"), ("t_pat5", "m = 5%"), ("t_runs", "runs"), ("t_pat14", "m = 14%")) if key in params)
    ax[2].set_xlabel(f"time (us): field on at 0\npatterns: {starts}")
    run = argv[3] if len(argv) == 4 else "make chain-tt"
    fig.suptitle(f"Suwave chain, schematic, tt corner ({run})", fontsize=9)
    fig.tight_layout()
    fig.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""ripple: the device table that xschem/gen/schgen.py places as xschem/ripple.sch and .sym."""
from schgen import N5, NVT, mos, res, cap, section, wire

TITLE = "ripple: native NMOS follower from low-pass filtered, shifted VRECT"
NOTES = []
PORTS = [("VRECT", "io"), ("VDH", "io"), ("GND", "io")]

DEVICES = [
    section("Follower: VDH = VG - Vgs"),
    mos(NVT, "MFOL1", "VRECT", "VG", "VDH", "GND", W=100, L=1.5, nf=5,
        why="MFOL1, MFOL2 2 x 100u/1.5u (the kit bins W <= 100u): native follower, body at GND: "
            "Vgs 0.64 V at 30 uA, 0.86 V at 1 mA (tt)"),
    mos(NVT, "MFOL2", "VRECT", "VG", "VDH", "GND", W=100, L=1.5, nf=5),
    section("Shift-down divider and low-pass filter: VRECT - RT - VD - RF1..RF4 - VG, CF"),
    res("RT", "VRECT", "VD", W=0.35, L=120,
        why="RT 112k: shift-down 7% of VRECT (0.2-0.3 V) so VDH sits a dip + ripple/2 + Vdsat below VRECT"),
    res("RB", "VD", "GND", W=0.35, L=1600, why="RB 1.49M: divider bottom; 2.5 uA at VRECT 4.0 V"),
    res("RF1", "VD", "VF1", W=0.35, L=540,
        why="RF1..RF4 4 x 0.5M: filter resistor, tau = 2.1M x 7p = 14 us (>= 10 us at ff_hot)"),
    res("RF2", "VF1", "VF2", W=0.35, L=540),
    res("RF3", "VF2", "VF3", W=0.35, L=540),
    res("RF4", "VF3", "VG", W=0.35, L=540),
    cap("CF", "VG", "GND", W=59, L=59, why="CF 7 pF: filter capacitor, holds VG through data dips"),
    mos(N5, "MFAST", "VRECT", "VRECT", "VG", "GND", W=2, L=1,
        why="MFAST W = 2u L = 1u: one-way fast path, charges CF at field-on; "
            "off at VRECT - VG <= 0.45 V (shift + ripple/2)"),
]

DEVICES += [
    section("Estimated wire loads (long nets)"),
    wire("VG", 15, why="follower gate VG across the two 100 um followers from CF, about 100 um"),
]

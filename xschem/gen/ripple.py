"""ripple: the device table that xschem/gen/schgen.py places as xschem/ripple.sch and .sym."""
from schgen import NVT, mos, res, cap, section, wire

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
    res("RT", "VRECT", "VD", W=0.35, L=86,
        why="RT 80k: shift-down 5% of VRECT (0.15-0.23 V): VDH 2.07 V at ss_cold, LDO headroom 0.30 V; "
            "follower Vds >= 0.17 V at the 2.20 V trough (chain ss_cold)"),
    res("RB", "VD", "GND", W=0.35, L=1600, why="RB 1.49M: divider bottom; 2.5 uA at VRECT 4.0 V"),
    res("RF1", "VD", "VF1", W=0.35, L=540,
        why="RF1..RF4 4 x 0.5M: filter resistor, tau = 2.1M x 21p = 44 us (33 us at ff_hot)"),
    res("RF2", "VF1", "VF2", W=0.35, L=540),
    res("RF3", "VF2", "VF3", W=0.35, L=540),
    res("RF4", "VF3", "VG", W=0.35, L=540),
    cap("CF", "VG", "GND", W=102, L=102,
        why="CF 21 pF: holds VG within 85 mV through the m = 10% pattern at ss_cold (8 low bits in 12 us); "
            "VDH 117 mV p-p, VREG 14 mV (chain ss_cold); 7 pF let VG droop 200 mV and the LDO drop out"),
    mos(NVT, "MFAST", "VRECT", "VRECT", "VG", "GND", W=10, L=1.5,
        why="MFAST 10/1.5 native diode: one-way fast path, charges CF to VRECT - 0.53 V within 2 us "
            "at field-on (ss_cold), so the 44 us filter settles VREG in < 100 us; a 5 V NMOS left 1.05 V"),
]

DEVICES += [
    section("Estimated wire loads (long nets)"),
    wire("VG", 15, why="follower gate VG across the two 100 um followers from CF, about 100 um"),
]

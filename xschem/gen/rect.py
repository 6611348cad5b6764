"""rect: the device table that xschem/gen/schgen.py places as xschem/rect.sch and .sym."""
from schgen import N5, P5, mos, cap, section

TITLE = ("rect: Delon voltage doubler (Cs1 VRECT-RF2, Cs2 RF2-GND, one diode-connected 5 V device per branch)")
NOTES = [
    "Top branch: RF1 -> VRECT charges Cs1 on the positive half cycle; "
    "bottom branch: GND -> RF1 charges Cs2 on the negative one.",
    "VRECT = 2 x (coil amplitude - Vd). The limiter keeps VRECT, the reverse voltage of each diode, "
    "under the 5 V rating.",
]
PORTS = [("RF1", "io"), ("RF2", "io"), ("VRECT", "io"), ("GND", "io")]

DEVICES = [
    section("Diodes: MTOP with its well switch MW1, MW2 (top branch), MBOT (bottom branch)"),
    mos(P5, "MTOP", "VRECT", "VRECT", "RF1", "NW", W=400, L=0.5, nf=40,
        why="W = 400u nf = 40: Vd 1.14 V tt, 1.29 V ss_cold at 1 mA DC; L = 0.5 for the least drop; "
            "body on the switched well NW"),
    mos(P5, "MW1", "NW", "VRECT", "RF1", "NW", W=10, L=0.5,
        why="W = 10u: ties the n-well NW to RF1 while RF1 > VRECT (conduction); "
            "2u left 0.45 V forward at ss_cold start-up"),
    mos(P5, "MW2", "NW", "RF1", "VRECT", "NW", W=2, L=0.5,
        why="W = 2u: ties NW to VRECT while RF1 < VRECT (blocking); no source junction of MTOP forward"),
    mos(N5, "MBOT", "GND", "GND", "RF1", "GND", W=200, L=0.5, nf=20,
        why="W = 200u nf = 20: Vd 0.68 V tt, 0.76 V ss_cold at 1 mA DC; "
            "also carries the limiter's Cs2 discharge (<= 10 mA)"),
    section("Cs1 = 6 x 50 pF = 300 pF: carrier ripple 1 mA / (13.56 MHz x 300 pF) = 0.25 V p-p at 1 mA (budget 0.26)",
            "Cs2 = 6 x 50 pF = 300 pF: equal halves, so VRECT follows the envelope with 8QwL x Cs/2 = 0.3 us"),
]
for i in range(6):   # CS1_i, CS2_i in pairs, as netlisted
    DEVICES += [cap(f"CS1_{i}", "VRECT", "RF2", W=157.8, L=157.8, why="50 pF unit" if i == 0 else ""),
                cap(f"CS2_{i}", "RF2", "GND", W=157.8, L=157.8, why="50 pF unit" if i == 0 else "")]

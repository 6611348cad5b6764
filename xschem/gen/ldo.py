"""ldo: the device table that xschem/gen/schgen.py places as xschem/ldo.sch and .sym."""
from schgen import N5, P5, NVT, mos, res, cap, section, wire

TITLE = "ldo: PMOS-pass regulator, VREG = 1.95 VREF = 1.765 V at tt"
NOTES = []
PORTS = [("VDH", "io"), ("VREF", "io"), ("IB", "io"), ("VREG", "io"), ("GND", "io")]

DEVICES = [
    section("Error amplifier: degenerated native pair MI1, MI2 on tails MT1, MT2, mirror load ML1, ML2"),
    mos(N5, "MB0", "IB", "IB", "GND", "GND", W=2, L=4, why="MB0 2/4: diode for IB (1 uA)"),
    mos(N5, "MT1", "S1", "IB", "GND", "GND", W=2, L=4, why="MT1, MT2 2/4: 1 uA tail each side"),
    mos(N5, "MT2", "S2", "IB", "GND", "GND", W=2, L=4),
    mos(NVT, "MI1", "VX1", "VREF", "S1", "GND", W=8, L=3,
        why="MI1, MI2 8/3 native: input pair, works at VREF 0.9 V"),
    mos(NVT, "MI2", "X", "FB", "S2", "GND", W=8, L=3),
    res("RDEG", "S1", "S2", W=0.35, L=180,
        why="RDEG 167k: degeneration, gm1 about 9 uS: HF gain gm1 RZ about 14 from FB to PG, set by PM at 1 mA"),
    mos(P5, "ML1", "VX1", "VX1", "VDH", "VDH", W=4, L=4, why="ML1, ML2 4/4: mirror load"),
    mos(P5, "ML2", "X", "VX1", "VDH", "VDH", W=4, L=4),
    section("Second stage MD with gate load RG and Miller compensation RZ, CC; pass device MPASS"),
    mos(N5, "MD", "PG", "X", "GND", "GND", W=4, L=1,
        why="MD 4/1: second stage, pulls the pass gate to ground at 1 mA"),
    res("RG", "VDH", "PG", W=0.35, L=220,
        why="RG 204k: gate load, 4-8 uA; pulls PG up within 0.3 us at a 1 -> 0 mA step (overshoot < 1.95 V, ff_hot)"),
    res("RZ", "X", "XZ", W=0.35, L=1700,
        why="RZ 1.58M: zero with CC at 25 kHz, below the 0 mA crossover (about 180 kHz); "
            "RZ x Cx pole stays above 5 MHz"),
    cap("CC", "XZ", "PG", W=45, L=45,
        why="CC 4 pF: Miller integrator around MD; small, so PG slews 0.6 V within 1 us at a load step"),
    mos(P5, "MPASS", "VREG", "PG", "VDH", "VDH", W=160, L=0.5, nf=16,
        why="MPASS 160/0.5: 1 mA at Vsd 0.23 V with the gate at 0.5 V, ss_cold (VDH 2.0 V)"),
    section("Feedback divider RF1, RF2 and output capacitor COUT1..8"),
    res("RF1", "VREG", "FB", W=0.35, L=92.5,
        why="RF1/RF2 86k/90k: FB = 0.512 VREG, VREG 1.765 V at tt; 10 uA bleed keeps the pass gm up at no load"),
    res("RF2", "FB", "GND", W=0.35, L=97),
    cap("COUT1", "VREG", "GND", W=224, L=224,
        why="COUT1..8 8 x 100 pF: dominant output pole; a 1 mA step falls 1.25 mV/ns, "
            "VREG stays above 1.60 V until the loop answers"),
] + [cap(f"COUT{k}", "VREG", "GND", W=224, L=224) for k in range(2, 9)]

DEVICES += [
    section("Estimated wire loads (long nets)"),
    wire("PG", 20, why="pass gate PG along MPASS's 16 fingers and back to MD, about 130 um"),
]

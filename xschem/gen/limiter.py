"""limiter: the device table that xschem/gen/schgen.py places as xschem/limiter.sch and .sym."""
from schgen import N5, P5, NVT, mos, res, cap, section, wire

NT_DIV, NB_DIV = 118, 17   # divider units above and below VS: VS = 17/135 VRECT

TITLE = ("limiter: part 1 shunts VRECT (integral path) and RF2 (fast path) to GND above its own threshold; "
         "part 2 clamps RF1-RF2 with diode chains")
NOTES = [
    "Threshold: VS = VRECT x Rbot/(Rbot+Rtop) against VREFL = Vgs(MN0) - Vgs(MNAT) at the same current: the regular and",
    "native thresholds move together over process and temperature (0.589-0.619 V over the corners). "
    "Powered from VRECT alone,",
    "so it acts from the first microsecond of field-on. Trip (10 uA knee) at VRECT = 4.73 V tt, 4.87 V ss_cold, "
    "4.60 V ff_hot.",
    "Attack: the overdrive current max(0, I(MPB) - I(MP5)) drives a proportional shunt MSH2 "
    "(fast, gone once settled) and",
    "charges Cg through MP6 (integral path, about 1 V/us). Release: only MNR's 5 nA bleeds Cg (2.5 mV/us), "
    "so a 4 us data",
    "dip keeps the shunt current within 8% and survives in VRECT.",
]
PORTS = [("RF1", "io"), ("RF2", "io"), ("VRECT", "io"), ("GND", "io")]


def string(prefix, n, top, bot, node, L, why):
    """n units of W = 0.35u in series, prefix0..prefix(n-1), from top through node1..node(n-1) to bot."""
    nets = [top] + [f"{node}{i}" for i in range(1, n)] + [bot]
    return [res(f"{prefix}{i}", nets[i], nets[i + 1], W=0.35, L=L, why=why if i == 0 else "") for i in range(n)]


DEVICES = (
    [section(f"Divider VRECT - RT0..RT{NT_DIV - 1} - VS - RB0..RB{NB_DIV - 1} - GND")]
    + string("RT", NT_DIV, "VRECT", "VS", "DT", 50, f"unit 46k (W = 0.35u L = 50u); top {NT_DIV} units")
    + string("RB", NB_DIV, "VS", "GND", "DB", 50,
             f"bottom {NB_DIV} units: VS = {NB_DIV}/{NB_DIV + NT_DIV} VRECT, 0.75 uA at 4.75 V")
    + [section("Bias: RBIAS0..9 into MN0; VREFL from the native follower MNAT")]
    + string("RBIAS", 10, "VRECT", "NB", "RBB", 400,
             "10 x 371k = 3.7M: bias 1 uA at VRECT 4.75 V (the threshold moves 10 mV for +-15% R)")
    + [
        mos(N5, "MN0", "NB", "NB", "GND", "GND", W=2, L=4,
            why="W/L = 2/4: Vgs 0.99 V at 1 uA; long L for matching with MN1, MN2"),
        mos(N5, "MN1", "VREFL", "NB", "GND", "GND", W=2, L=4, why="W/L = 2/4: 1 uA tail of the native follower"),
        mos(NVT, "MNAT", "VRECT", "NB", "VREFL", "GND", W=2, L=4,
            why="native, W/L = 2/4 as MN0: VREFL = Vgs(MN0) - Vgs(MNAT) = 0.60 V tt"),
        mos(N5, "MN2", "PB", "NB", "GND", "GND", W=2, L=4, why="W/L = 2/4: 1 uA into the PMOS bias diode"),
        mos(P5, "MP0", "PB", "PB", "VRECT", "VRECT", W=2, L=4, why="W/L = 2/4: PMOS bias diode"),
        mos(P5, "MP1", "TAIL", "PB", "VRECT", "VRECT", W=8, L=4,
            why="W/L = 8/4: 4 uA tail of the comparator (4 x MP0), for speed at field-on and steps"),
        mos(P5, "MP5", "Z", "PB", "VRECT", "VRECT", W=4, L=4,
            why="W/L = 4/4: 2 uA, half the tail: the attack starts when MPB carries more than half"),
        section("Comparator: VS against VREFL; the overdrive current to Z"),
        mos(P5, "MPA", "DA", "VS", "TAIL", "TAIL", W=8, L=1,
            why="W/L = 8/1: weak inversion at 1 uA, fully switched by 0.1 V; input pair, wells on TAIL (no body effect)"),
        mos(P5, "MPB", "DB", "VREFL", "TAIL", "TAIL", W=8, L=1,
            why="matched to MPA; carries more than half the tail when VS > VREFL"),
        mos(N5, "MNA", "DA", "DA", "GND", "GND", W=2, L=2,
            why="W/L = 2/2: diode load, low gain so the attack is proportional to the overdrive"),
        mos(N5, "MNB", "DB", "DB", "GND", "GND", W=2, L=2, why="W/L = 2/2: diode load, matched to MNA"),
        mos(N5, "MN3", "Z", "DB", "GND", "GND", W=2, L=2, why="W/L = 2/2: copies MPB's current to Z"),
        mos(P5, "MP4", "Z", "Z", "VRECT", "VRECT", W=1, L=1,
            why="W/L = 1/1: carries max(0, I(MPB) - 1 uA), the overdrive's share"),
        section("Attack: integral path MP6 into Cg (GSH), proportional path MP7 - MNG - MSH2; "
                "speed-up divider CT, CB; release MNR0..19"),
        mos(P5, "MP6", "GSH", "Z", "VRECT", "VRECT", W=10, L=1,
            why="W/L = 10/1: integral path, about 4 x the overdrive current of MP4 into Cg (about 1 V/us)"),
        mos(P5, "MP7", "GF", "Z", "VRECT", "VRECT", W=40, L=1,
            why="W/L = 40/1: proportional path, 16 x the overdrive current into MNG"),
        mos(N5, "MNG", "GF", "GF", "GND", "GND", W=0.42, L=2,
            why="W/L = 0.42/2: diode; MSH2 mirrors it x 760 (up to about 10 mA): "
                "a fast shunt that lasts only while VRECT is over the threshold"),
        mos(N5, "MSH2", "RF2", "GF", "GND", "GND", W=80, L=0.5, nf=8,
            why="W = 80u nf = 8: the proportional shunt; catches field-on and steps while GSH integrates, "
                "~0 when settled"),
        cap("CT", "VRECT", "VS", W=22.6, L=22.6,
            why="1.02 pF: CT/CB = 1.09 x Rbot/Rtop, VS leads VRECT by 9 % on fast edges (field-on peak "
                "5.46 -> 5.19 V ss_cold); swamps the resistors' own capacitance to the substrate "
                "(1.6/0.24 pF left VS 20% behind)"),
        cap("CB", "VS", "GND", W=57, L=57, why="6.53 pF"),
    ]
    + [mos(N5, f"MNR{i}", "GSH" if i == 0 else f"NR{i}", "NB", "GND" if i == 19 else f"NR{i + 1}", "GND",
           W=0.42, L=8,
           why="20 in series, W/L = 0.42/8 each (0.42/160 in all): slow release, about 5 nA from GSH "
               "(2.5 mV/us on Cg)" if i == 0 else "") for i in range(20)]
    + [cap(f"CG{i}", "GSH", "GND", W=22.2, L=22.2,
           why="Cg = 2 x 1 pF = 2 pF: release slew = Irel/Cg; a 4 us dip moves GSH about 10 mV" if i == 0 else "")
       for i in range(2)]
    + [mos(N5, "MSH", "VRECT", "GSH", "GND", "GND", W=80, L=0.5, nf=8,
           why="W = 80u nf = 8: sinks >= 10 mA at Vgs 2.5 V (ss_cold); drain on VRECT, not RF2: both doubler "
               "branches refill it, so the clamp takes 0.75 mA, not 1.9 mA (tt), with less carrier ripple; "
               "step peak 5.64 -> 5.47 V ss_cold"),
       section("Part 2: diode chains RF1 - CA1..CA3 - RF2 (MCA0..3) and RF2 - CB1..CB3 - RF1 (MCB0..3)")]
)
CHAIN_A = ["RF1", "CA1", "CA2", "CA3", "RF2"]
CHAIN_B = ["RF2", "CB1", "CB2", "CB3", "RF1"]
for i in range(4):   # diode-connected, each in its own well on its source; MCAi, MCBi in pairs, as netlisted
    DEVICES += [
        mos(P5, f"MCA{i}", CHAIN_A[i + 1], CHAIN_A[i + 1], CHAIN_A[i], CHAIN_A[i], W=10, L=0.5,
            why="part 2, RF1 > RF2: 4 diode-connected PMOS in own wells, W/L = 10/0.5; "
                "3 conducted 7 uA at the 4.75 V clamp, tt" if i == 0 else ""),
        mos(P5, f"MCB{i}", CHAIN_B[i + 1], CHAIN_B[i + 1], CHAIN_B[i], CHAIN_B[i], W=10, L=0.5,
            why="part 2, RF2 > RF1: the opposite chain" if i == 0 else ""),
    ]

DEVICES += [
    section("Estimated wire loads (long nets)"),
    wire("GSH", 15, why="shunt gate GSH along MSH's 8 fingers from the integrator, about 100 um"),
]

"""por: the device table that xschem/gen/schgen.py places as xschem/por.sch and .sym."""
from schgen import N18, P18, mos, res, section

TITLE = "por: VREG against VREF with hysteresis"
NOTES = []
PORTS = [("VREG", "io"), ("VREF", "io"), ("IB", "io"), ("PGOOD", "io"), ("GND", "io")]

DEVICES = [
    section("Comparator: VS against VREF, pair MI1, MI2 on tail MT, mirror load ML1, ML2, second stage MO"),
    mos(N18, "MB0", "IB", "IB", "GND", "GND", W=1, L=2, why="MB0 1/2: diode for IB (1 uA)"),
    mos(N18, "MT", "PT", "IB", "GND", "GND", W=1, L=2, why="MT 1/2: 1 uA tail"),
    mos(N18, "MI1", "PX1", "VREF", "PT", "GND", W=4, L=1, why="MI1, MI2 4/1: comparator pair"),
    mos(N18, "MI2", "PO", "VS", "PT", "GND", W=4, L=1),
    mos(P18, "ML1", "PX1", "PX1", "VREG", "VREG", W=2, L=1, why="ML1, ML2 2/1: mirror load"),
    mos(P18, "ML2", "PO", "PX1", "VREG", "VREG", W=2, L=1),
    mos(P18, "MO", "PN", "PO", "VREG", "VREG", W=2, L=1, why="MO 2/1: second stage, PN high once VS > VREF"),
    mos(N18, "MON", "PN", "IB", "GND", "GND", W=0.5, L=2,
        why="MON 0.5/2: 0.5 uA sink holds PN low until good"),
    section("Output inverters MIA, MIB on VREG"),
    mos(P18, "MIA_P", "PGOODB", "PN", "VREG", "VREG", W=2, L=0.5,
        why="MIA 2/0.5 P, 0.42/1 N: PGOODB leans high while VREG is below Vth"),
    mos(N18, "MIA_N", "PGOODB", "PN", "GND", "GND", W=0.42, L=1),
    mos(P18, "MIB_P", "PGOOD", "PGOODB", "VREG", "VREG", W=1, L=1,
        why="MIB 1/1 P, 2/0.5 N: PGOOD leans low during the ramp from 0; full swing on VREG"),
    mos(N18, "MIB_N", "PGOOD", "PGOODB", "GND", "GND", W=2, L=0.5),
    section("Sense divider VREG - RH - HT - RT - VS - RB - GND, hysteresis switch MH"),
    res("RH", "VREG", "HT", W=0.35, L=70, why="RH 65k: 50 mV hysteresis, shorted by MH once PGOOD is high"),
    mos(P18, "MH", "HT", "PGOODB", "VREG", "VREG", W=1, L=0.5, why="MH 1/0.5: hysteresis switch"),
    res("RT", "HT", "VS", W=0.35, L=822, why="RT/RB 766k/1.17M: VS = VREF at VREG 1.54 V rising"),
    res("RB", "VS", "GND", W=0.35, L=1260),
]

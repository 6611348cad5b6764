"""ref: the device table that xschem/gen/schgen.py places as xschem/ref.sch and .sym."""
from schgen import N5, P5, NVT, mos, res, cap, section

TITLE = "ref: supply-independent MOS voltage and current reference with start-up"
NOTES = []
PORTS = [("VDH", "io"), ("VREF", "io"), ("IB_LDO", "io"), ("IB_POR", "io"), ("IB_DEM", "io"), ("GND", "io")]

DEVICES = [
    section("Beta multiplier: native MN1, MN2 with RS, PMOS mirror MP1..MP6"),
    mos(NVT, "MN1", "VN", "VN", "GND", "GND", W=4, L=5,
        why="MN1 4/5 native: beta-multiplier diode, 1 uA; native Vgs 0.3 V leaves the core room at VDH 2.0 V, ss_cold"),
    mos(NVT, "MN2", "VP", "VN", "VS", "GND", W=32, L=5, nf=4,
        why="MN2 32/5 native (K = 8): I = n VT ln K / RS, weak inversion"),
    res("RS", "VS", "GND", W=0.35, L=75, why="RS 70k: sets 1 uA (n VT ln 8 = 70 mV)"),
    mos(P5, "MP1", "VP", "VP", "VDH", "VDH", W=4, L=4,
        why="MP1..MP6 4/4: PMOS mirror, 1 uA each, long L for output resistance"),
    mos(P5, "MP2", "VN", "VP", "VDH", "VDH", W=4, L=4),
    mos(P5, "MP3", "IB_LDO", "VP", "VDH", "VDH", W=4, L=4, why="MP3: IB_LDO 1 uA"),
    mos(P5, "MP4", "IB_POR", "VP", "VDH", "VDH", W=4, L=4, why="MP4: IB_POR 1 uA"),
    mos(P5, "MP5", "IB_DEM", "VP", "VDH", "VDH", W=4, L=4, why="MP5: IB_DEM 1 uA"),
    mos(P5, "MP6", "VTOP", "VP", "VDH", "VDH", W=4, L=4, why="MP6: 1 uA into the voltage stack"),
    section("Voltage stack: VTOP = PTAT drop on RPT + CTAT Vgs of MD1; VREF from the divider RA, RB"),
    res("RPT", "VTOP", "VX", W=0.35, L=100,
        why="RPT 93k: PTAT drop (RPT/RS) n VT ln 8 cancels the -0.4 mV/K of MD1 at its PTAT current; "
            "VTOP 1.01 V flat within 1.5%"),
    mos(N5, "MD1", "VX", "VX", "GND", "GND", W=2, L=4, why="MD1 2/4: CTAT Vgs about 1.0 V at 1 uA"),
    res("RA", "VTOP", "VREF", W=0.35, L=239, why="RA/RB 0.22M/1.78M: VREF = 0.889 VTOP = 0.9 V, 0.5 uA"),
    res("RB", "VREF", "GND", W=0.35, L=1915),
    cap("CREF", "VREF", "GND", W=22, L=22, why="CREF 1 pF: filters VREF"),
    section("Start-up: SU pulled up weakly, MSU3 pulls VP down until MSU2 sinks SU"),
    mos(P5, "MSU1A", "SUA", "GND", "VDH", "VDH", W=0.5, L=20,
        why="MSU1A..C 3 x 0.5/20 in series: weak pull-up, < 1 uA at VDH 4.5 V"),
    mos(P5, "MSU1B", "SUB", "GND", "SUA", "VDH", W=0.5, L=20),
    mos(P5, "MSU1C", "SU", "GND", "SUB", "VDH", W=0.5, L=20),
    mos(NVT, "MSU2", "SU", "VN", "GND", "GND", W=8, L=5,
        why="MSU2 8/5 native: 2 uA sink once the core runs, turns MSU3 off"),
    mos(N5, "MSU3", "VP", "SU", "GND", "GND", W=1, L=1,
        why="MSU3 1/1: start-up, pulls VP down while the core is off"),
]

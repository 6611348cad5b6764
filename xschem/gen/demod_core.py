"""demod_core: the device table that xschem/gen/schgen.py places as xschem/demod_core.sch and .sym."""
from schgen import N5, P5, N18, P18, NVT, mos, res, cap, section, wire

TITLE = ("demod_core: envelope amplifier ASK demodulator with its own envelope detector on RF1, "
         "after 'RF front end with envelope amplifier' (2012), section 3.3")
NOTES = [
    "ENV: diode-connected NMOS peak detector on RF1. String ENV - RT - N16..N0 (16 unit segments) - RB - GND; "
    "M = N8 feeds the peak detector MPD-CF, bled by MNBL (Rhigh, from IB); CF held at 0 while PGOOD is low.",
    "TAPk selects Nk onto L (higher codes raise L). Envelope inverter: PMOS MPIN from L, gate VAVE, starved by MNIS; "
    "OUT = L at idle, falls when a dip takes L - VAVE below Vsg.",
    "The peak diode and the input are both PMOS with their wells on their sources, so the drops cancel. "
    "Buffer MB1 (5 V) and MB2 (thin oxide) on VREG drive DATA.",
]
PORTS = ([("RF1", "io"), ("VREG", "io"), ("IB", "io"), ("PGOOD", "i")]
         + [(f"TAP{k}", "i") for k in range(16)] + [("DATA", "o"), ("GND", "io")])

LU, LTOP, LBOT = 12, 112, 111   # res_high_po lengths (um) at W = 0.69 um: unit, top and bottom segments

DEVICES = [
    section("Envelope detector on RF1"),
    mos(N5, "MDENV", "RF1", "RF1", "ENV", "GND", W=10, L=0.5, nf=2,
        why="W = 10u: the string's 7 uA in carrier-peak pulses, 1.3-1.6 V drop (body effect); "
            "reverse Vds = ENV - min RF1 reaches 5.5 V at VRECT 4.6 V (open)"),
    cap("CENV", "ENV", "GND", W=27, L=27,
        why="1.46 pF: tau = 552k x 1.46p = 0.8 us, so ENV falls 20% within 0.2 us; 8% p-p carrier ripple"),
    section("String: ENV - RT1..RT5 - N16 - RU16..RU1 - N0 - RB1..RB3 - GND"),
]
TOP = ["ENV", "NT1", "NT2", "NT3", "NT4", "N16"]
DEVICES += [res(f"RT{i + 1}", TOP[i], TOP[i + 1], W=0.69, L=LTOP,
                why="55.8k each: string 552k, 7 uA at tt; M = N8 at 0.40 ENV" if i == 0 else "") for i in range(5)]
DEVICES += [res(f"RU{k}", f"N{k}", f"N{k - 1}", W=0.69, L=LU,
                why="unit 6.68k = 1.21% of ENV: step about 0.25 of the dip; "
                    "the search lands 1 to 2 steps from the trip" if k == 16 else "") for k in range(16, 0, -1)]
BOT = ["N0", "NB1", "NB2", "GND"]
DEVICES += [res(f"RB{i + 1}", BOT[i], BOT[i + 1], W=0.69, L=LBOT,
                why="55.3k each: N0 at 0.30 ENV" if i == 0 else "") for i in range(3)]
DEVICES += [
    cap("CM", "N8", "GND", W=10, L=10,
        why="0.2 pF on M: tau 25 ns with the tap's 125k, against carrier ripple (as L)"),
    cap("CL", "L", "GND", W=10, L=10, why="0.2 pF on L: same RC as M, so both see the same ripple filtering"),
    section("One-hot tap switches onto L: PMOS MSWk (wells at N16, the ladder top, so no tap forward-biases a well), "
            "native MSNk, gate inverter MIPk, MINk"),
]
for k in range(16):
    DEVICES += [
        mos(P5, f"MSW{k}", "L", f"TB{k}", f"N{k}", "N16", W=4, L=0.5,
            why="W = 4u: passes the high taps, on with its gate at 0 (Vsg = tap), off at VREG "
                "(taps < VREG + |Vtp| at ff hot); well on N16, above every tap" if k == 0 else ""),
        mos(NVT, f"MSN{k}", "L", f"TAP{k}", f"N{k}", "GND", W=1, L=1,
            why="native NMOS beside the PMOS: passes the low taps (about 1 V) that the PMOS cannot at ss cold; "
                "off with its gate at 0" if k == 0 else ""),
        mos(P18, f"MIP{k}", f"TB{k}", f"TAP{k}", "VREG", "VREG", W=0.42, L=0.15,
            why="TAPk inverter on VREG: switch gate low = on" if k == 0 else ""),
        mos(N18, f"MIN{k}", f"TB{k}", f"TAP{k}", "GND", "GND", W=0.42, L=0.15),
    ]
DEVICES += [
    section("Bias, peak detector MPD-CF with the active-resistor bleed MNBL, reset while PGOOD is low"),
    mos(N5, "MNIB", "IB", "IB", "GND", "GND", W=20, L=2, nf=4,
        why="IB 1 uA in; W/L = 10 = 40 x the unit W/L 0.25 of MNBL, MNIS"),
    mos(P5, "MPD", "VAVE", "VAVE", "N8", "N8", W=1, L=1,
        why="peak diode, well on M, L = 1u as MPIN: 70 nA at 1.8x MPIN's density puts VAVE lower, "
            "so the found code sits near two steps from the trip at tt"),
    cap("CF", "VAVE", "GND", W=42, L=42,
        why="3.5 pF: acquisition tau 1.6-2.2 us (search waits 24 us); droop Ib/Cf = 20 mV/us, 80 mV in 4 us"),
    mos(N5, "MNBL", "VAVE", "IB", "GND", "GND", W=2.8, L=4, nf=2,
        why="Rhigh: active MOS resistor biased from IB, 70 nA (W/L 0.7 = IB/14), the same in search and data"),
    mos(N5, "MNRS", "VAVE", "PGB", "GND", "GND", W=0.42, L=0.5, why="holds Cf discharged while PGOOD is low"),
    mos(P18, "MPPG", "PGB", "PGOOD", "VREG", "VREG", W=0.42, L=0.15, why="PGOOD inverter on VREG"),
    mos(N18, "MNPG", "PGB", "PGOOD", "GND", "GND", W=0.42, L=0.15),
    section("Envelope inverter: PMOS input MPIN on L, current-starved by MNIS; buffer MB1, MB2 on VREG"),
    mos(P5, "MPIN", "OUT", "VAVE", "L", "L", W=1.3, L=1,
        why="envelope inverter input, well on L: L = 1u as MPD, so trip = L - Vsg cancels VAVE = M - Vsg "
            "(VAVE - trip scales with ENV); W = 1.3u keeps OUT small"),
    mos(N5, "MNIS", "OUT", "IB", "GND", "GND", W=0.5, L=1,
        why="starving sink 50 nA (W/L 0.5 = IB/20); minimum drain, since OUT slews at 50 nA"),
    mos(P5, "MB1P", "OB1", "OUT", "VREG", "VREG", W=0.42, L=0.5,
        why="5 V first stage, minimum size: OUT slews at 50 nA, so its load is kept small; "
            "input swings 0 to L (up to 2.2 V)"),
    mos(N5, "MB1N", "OB1", "OUT", "GND", "GND", W=0.42, L=1, why="L = 1u: trip near 0.8 V with the minimum PMOS"),
    mos(P18, "MB2P", "DATA", "OB1", "VREG", "VREG", W=0.84, L=0.15,
        why="thin-oxide stage drives DATA (one flip-flop D pin)"),
    mos(N18, "MB2N", "DATA", "OB1", "GND", "GND", W=0.42, L=0.15),
]

DEVICES += [
    section("Estimated wire loads (long nets; dropped once the block is drawn and extracted)"),
    wire("L", 25, why="L rail past the 16 tap switches to MPIN, about 150 um of metal 1 at 0.15 fF/um"),
    wire("ENV", 15, why="ENV from the envelope detector along the top of the string, about 100 um"),
    wire("VAVE", 10, why="VAVE from CF to the inverter input, about 60 um"),
]

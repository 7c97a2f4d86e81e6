from writer import PumpSheet

JUNCTION = "MOS junction areas: as, ad, ps, pd left at 0, so the kit's model computes them from w and ng"
WIRES = "Wire loads: cparasitic estimates of 1 to 5 fF by route length"


# PFD

def pfd():
    s = PumpSheet("pfd", [("REF", "in"), ("DIV", "in"), ("HOLD", "in"), ("UP", "out"), ("UPB", "out"),
                          ("DN", "out"), ("DNB", "out"), ("VDD", "inout"), ("VSS", "inout")])
    s.remark(JUNCTION)
    s.remark(WIRES)

    loads = {"UP": "UP drives the reset NAND and the 32 um UP dummy",
             "UPB": "UPB drives a 64 um pump switch gate",
             "DN": "DN drives the reset NAND and the 32 um DN switch",
             "DNB": "DNB drives the 16 um DN dummy"}
    for side, clock, out, outb in (("U", "REF", "UP", "UPB"), ("D", "DIV", "DN", "DNB")):
        a, b, c = f"A{side}", f"B{side}", f"Q{side}"
        s.pmos(f"MP{side}1", f"{a}_P", "RST", "VDD", "VDD", 1, 0.13,
               note="A charges only with RST and the clock both low")
        s.pmos(f"MP{side}2", a, clock, f"{a}_P", "VDD", 1, 0.13)
        s.nmos(f"MN{side}1", a, "RST", "VSS", "VSS", 1, 0.13)
        s.nand(f"{side}B", a, clock, b, 2, 2, note="B = NAND(A, clock), falls on the clock edge")
        s.pmos(f"MP{side}3", c, b, "VDD", "VDD", 2, 0.13, note="C sets when B falls and holds after the clock falls")
        s.nmos(f"MN{side}3", c, clock, f"{c}_S", "VSS", 2, 0.13)
        s.nmos(f"MN{side}4", f"{c}_S", b, "VSS", "VSS", 2, 0.13)
        s.nmos(f"MN{side}5", c, "RST", "VSS", "VSS", 1, 0.13,
               note="RST clears C directly, because a 0.4 ns divider pulse has ended before the reference edge")
        s.pmos(f"MP{side}K", c, outb, "VDD", "VDD", 0.3, 0.5, note="weak keeper over the 10 ns clock-low hold")
        s.nmos(f"MN{side}K", c, outb, "VSS", "VSS", 0.3, 0.5)
        s.inverter(f"{side}OB", c, outb, 3, 6, note=loads[outb])
        s.inverter(f"{side}O", outb, out, 4, 8, note=loads[out])
        s.wire_loads((a, 2), (f"{a}_P", 1), (b, 2), (c, 2), (out, 5), (outb, 5))

    s.nand("RN", "UP", "DN", "RX", 1, 1, note="reset when UP and DN are both high")
    s.inverter("HB", "HOLD", "HOLDB", 0.5, 1)
    s.nand("RS", "RX", "HOLDB", "RST", 2, 2,
           note="HOLD keeps both flops in reset. The gates from DN back to DN give about 300 ps of reset at tt, "
                "with no separate delay")
    s.wire_loads(("RX", 2), ("HOLDB", 2), ("RST", 3))
    s.write(__file__)


# CHARGE PUMP

def cp():
    s = PumpSheet("cp", [("UP", "in"), ("UPB", "in"), ("DN", "in"), ("DNB", "in"), ("GATE", "in"),
                         ("OFFEN", "in"), ("T0", "in"), ("T1", "in"), ("T2", "in"), ("T3", "in"), ("PRESET", "in"),
                         ("VMID", "inout"), ("OUT", "inout"), ("IB", "in"), ("VDD", "inout"), ("VSS", "inout")])
    s.remark(JUNCTION)
    s.remark(WIRES)
    s.remark("Icp = 20 uA x (12 + T3..T0): 400 uA at code 8, 20 uA (5 %) per LSB")

    # trim DAC
    s.nmos("MNIB", "IB", "IB", "VSS", "VSS", 1, 1, m=22,
           note="IB diode: 22 units, because the legs sit 0.2 V higher and carry 10 % more")
    s.nmos("MNDB", "VBP", "IB", "VSS", "VSS", 1, 1, m=12, note="base leg: 30 uA, 240 uA of Icp")
    for bit, units in ((0, 1), (1, 2), (2, 4), (3, 8)):
        s.nmos(f"MNDT{bit}", "VBP", "IB", f"ST{bit}", "VSS", 1, 1, m=units,
               note=f"T{bit}: {units} unit{'s' if units > 1 else ''}, {units * 20} uA of Icp")
        s.nmos(f"MNST{bit}", f"ST{bit}", f"T{bit}", "VSS", "VSS", 2, 0.13, m=units)

    # PMOS reference and mirror legs
    s.pmos("MPRS", "SPR", "VSS", "VDD", "VDD", 8, 0.13, note="replica of one UP switch unit, always on")
    s.pmos("MPREF", "VBP", "VBP", "SPR", "VDD", 8, 0.25, note="PMOS reference: Iref 50 uA at code 8")
    for leg, drain in (("2", "VBN"), ("3", "VBNC")):
        s.pmos(f"MPRS{leg}", f"SPR{leg}", "VSS", "VDD", "VDD", 8, 0.13)
        s.pmos(f"MPM{leg}", drain, "VBP", f"SPR{leg}", "VDD", 8, 0.25, note="Iref copy for the NMOS side")

    # NMOS reference and cascode bias
    s.nmos("MNRC", "VBN", "VBNC", "NRC", "VSS", 4, 0.25, note="reference stack copies the DN stack at VBN")
    s.nmos("MNREF", "NRC", "VBN", "SNR", "VSS", 4, 0.25)
    s.nmos("MNRS", "SNR", "VDD", "VSS", "VSS", 4, 0.13, note="replica of one DN switch unit, always on")
    s.nmos("MNBC", "VBNC", "VBNC", "VSS", "VSS", 1, 0.25, note="cascode bias: quarter width gives about 2 Vov")

    # bias decoupling
    s.pmos("MPCP", "VDD", "VBP", "VDD", "VDD", 10, 10, m=4,
           note="5 pF MOS cap: small bounce from the source steps, yet a 5 ns recovery")
    s.nmos("MNCN", "VSS", "VBN", "VSS", "VSS", 10, 10, m=4, note="MOS cap on VBN")
    s.nmos("MNCC", "VSS", "VBNC", "VSS", "VSS", 10, 10, m=4, note="MOS cap on VBNC")

    # UP source
    s.pmos("MPSW", "SU", "UPB", "VDD", "VDD", 8, 0.13, m=8, note="UP switch in the source, 64 um")
    s.pmos("MPDU", "SU", "UP", "SU", "VDD", 4, 0.13, m=8, note="half-size dummy cancels the switch feedthrough")
    s.pmos("MPUP", "OUT", "VBP", "SU", "VDD", 8, 0.25, m=8,
           note="UP source: 8 x Iref, short L to cut the gate coupling, no cascode for headroom")

    # DN sink
    s.nmos("MNCD", "OUT", "VBNC", "NCD", "VSS", 4, 0.25, m=8, note="DN cascode")
    s.nmos("MNDN", "NCD", "VBN", "SD", "VSS", 4, 0.25, m=8, note="DN sink: 8 x Iref")
    s.nmos("MNSW", "SD", "DN", "VSS", "VSS", 4, 0.13, m=8, note="DN switch in the source, 32 um")
    s.nmos("MNDD", "SD", "DNB", "SD", "VSS", 2, 0.13, m=8, note="half-size dummy")

    # gated offset sink
    s.nand("GA", "GATE", "OFFEN", "GOFFB", 1, 1)
    s.inverter("GO", "GOFFB", "GOFF", 1, 2)
    s.nmos("MNCO", "OUT", "VBNC", "NCO", "VSS", 4, 0.25, m=2, note="offset cascode")
    s.nmos("MNOF", "NCO", "VBN", "SO", "VSS", 4, 0.25, m=2, note="offset sink: 2 x Iref = 0.25 Icp")
    s.nmos("MNSO", "SO", "GOFF", "VSS", "VSS", 4, 0.13, m=2, note="offset switch in the source")

    # preset
    s.inverter("PB", "PRESET", "PRESETB", 0.5, 1)
    s.nmos("MNPR", "OUT", "PRESET", "VMID", "VSS", 4, 0.13, note="preset switch to VMID")
    s.pmos("MPPR", "OUT", "PRESETB", "VMID", "VDD", 4, 0.13)

    s.wire_loads(("VBP", 5), ("VBN", 3), ("VBNC", 3), ("SU", 5), ("SD", 5), ("SO", 2), ("NCD", 3),
                 ("NCO", 2), ("GOFF", 2), ("GOFFB", 1), ("PRESETB", 1), ("OUT", 5))
    s.write(__file__)


# LOOP FILTER

def lpf():
    s = PumpSheet("lpf", [("CP", "inout"), ("VCTRL", "inout"), ("VSS", "inout")], columns=4)
    s.resistor("R1", "CP", "NZ", 1, 19.08, note="R1 5.0 kohm: 260 ohm/sq x 19 sq + 70 ohm heads")
    s.capacitor("C1", "NZ", "VSS", 30, 30, m=93, note="C1 126 pF: 93 units of 1.355 pF")
    s.capacitor("C2", "CP", "VSS", 28.8, 28.8, m=4, note="C2 5.0 pF: 4 units of 1.25 pF")
    s.resistor("R3", "CP", "VCTRL", 1, 30.68, note="R3 8.0 kohm")
    s.capacitor("C3", "VCTRL", "VSS", 27, 27, m=2, note="C3 2.2 pF: 2 units of 1.10 pF")
    s.wire_load("NZ", 5)
    s.remark("Wire load on NZ: cparasitic estimate")
    s.write(__file__)


if __name__ == "__main__":
    pfd()
    cp()
    lpf()

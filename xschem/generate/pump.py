from writer import PumpSheet

JUNCTION = "MOS junction areas: as, ad, ps, pd left at 0, so the kit's model computes them from w and ng"
WIRES = "Wire loads: cparasitic estimates of 1 to 5 fF by route length"


# PFD

def pfd():
    s = PumpSheet("pfd", [("REF", "in"), ("DIV", "in"), ("HOLD", "in"), ("UP", "out"), ("UPB", "out"),
                          ("DN", "out"), ("DNB", "out"), ("VDD", "inout"), ("VSS", "inout")])
    s.remark(JUNCTION)
    s.remark(WIRES)

    loads = {"UP": "UP drives the reset NAND, the pump's 32 um dummy and its leakage drain (hv, L 0.4 um)",
             "UPB": "UPB drives the pump's 64 um hv switch gate (L 0.4 um)",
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
                         ("OFFEN", "in"), ("T0", "in"), ("T1", "in"), ("T2", "in"), ("T3", "in"), ("PLO", "in"),
                         ("PMID", "in"), ("PHI", "in"), ("VLO", "in"), ("VMID", "in"), ("VHI", "in"),
                         ("OUT", "inout"), ("IB", "in"), ("VCC", "inout"), ("VDD", "inout"), ("VSS", "inout")])
    s.remark(JUNCTION)
    s.remark(WIRES)
    s.remark("Icp = 20 uA x (12 + T3..T0): 400 uA at code 8, 20 uA (5 %) per LSB")
    s.remark("Largest stress on a 1.2 V device at ff_cold (vcc 1.575 V, OUT 0.30 to 0.90 V): 1.07 V on MPUC, "
             "1.29 V on the logic while it switches")

    # trim DAC
    s.nmos("MNIB", "IB", "IB", "VSS", "VSS", 0.5, 4, m=21,
           note="IB diode: 21 units of 0.5/4 um in strong inversion, so the legs at VBP, 0.3 V higher, carry only 3 % more")
    s.nmos("MNDB", "VBP", "IB", "VSS", "VSS", 0.5, 4, m=12, note="base leg: 30 uA, 240 uA of Icp")
    for bit, units in ((0, 1), (1, 2), (2, 4), (3, 8)):
        s.nmos(f"MNDT{bit}", "VBP", "IB", f"ST{bit}", "VSS", 0.5, 4, m=units,
               note=f"T{bit}: {units} unit{'s' if units > 1 else ''}, {units * 20} uA of Icp")
        s.nmos(f"MNST{bit}", f"ST{bit}", f"T{bit}", "VSS", "VSS", 2, 0.13, m=units)

    # PMOS reference from VCC
    s.hv_pmos("MHR", "SPR", "VSS", "VCC", "VCC", 8, 0.4, note="replica of one UP switch unit, always on")
    s.pmos("MPREF", "RC", "VBP", "SPR", "VCC", 8, 0.25, note="PMOS reference: Iref 50 uA at code 8")
    s.pmos("MPRC", "VBP", "VBPC", "RC", "RC", 8, 0.25,
           note="reference cascode, diode taken at its drain, so RC copies UC of the UP stack")
    for leg, drain in (("2", "VBN"), ("3", "VBNC")):
        s.hv_pmos(f"MHR{leg}", f"SPR{leg}", "VSS", "VCC", "VCC", 8, 0.4)
        s.pmos(f"MPM{leg}", f"RC{leg}", "VBP", f"SPR{leg}", "VCC", 8, 0.25, note="Iref copy for the NMOS side")
        s.pmos(f"MPC{leg}", drain, "VBPC", f"RC{leg}", f"RC{leg}", 8, 0.25)

    # PMOS cascode bias
    s.hv_pmos("MHR4", "SPR4", "VSS", "VCC", "VCC", 8, 0.4)
    s.pmos("MPBC", "VBPC", "VBPC", "SPR4", "SPR4", 2, 0.25,
           note="quarter width: MPREF keeps about 0.2 V across it at every corner")
    s.nmos("MNC4", "VBPC", "VBNC", "N4", "VSS", 16, 0.25, note="Iref sink for the PMOS cascode bias")
    s.nmos("MNB4", "N4", "VBN", "S4", "VSS", 8, 0.5)
    s.nmos("MNS4", "S4", "VDD", "VSS", "VSS", 4, 0.13)

    # NMOS reference and cascode bias
    s.nmos("MNRC", "VBN", "VBNC", "NRC", "VSS", 16, 0.25, note="reference stack copies the DN stack at VBN")
    s.nmos("MNREF", "NRC", "VBN", "SNR", "VSS", 8, 0.5)
    s.nmos("MNRS", "SNR", "VDD", "VSS", "VSS", 4, 0.13, note="replica of one DN switch unit, always on")
    s.nmos("MNBC", "VBNC", "VBNC", "VSS", "VSS", 2, 0.25,
           note="cascode bias: NCD sits near 0.2 V, so the DN stack holds to OUT = 0.30 V at ss_hot")

    # bias decoupling
    s.pmos("MPCP", "VCC", "VBP", "VCC", "VCC", 10, 10, m=4,
           note="5 pF MOS cap: small bounce from the source steps, yet a 5 ns recovery")
    s.pmos("MPCC", "VCC", "VBPC", "VCC", "VCC", 10, 10, m=2, note="MOS cap on VBPC, to VCC, the rail it follows")
    s.nmos("MNCN", "VSS", "VBN", "VSS", "VSS", 10, 10, m=4, note="MOS cap on VBN")
    s.nmos("MNCC", "VSS", "VBNC", "VSS", "VSS", 10, 10, m=4, note="MOS cap on VBNC")

    # UP source
    s.hv_pmos("MHSW", "SU", "UPB", "VCC", "VCC", 8, 0.4, m=8,
              note="UP switch from VCC, 64 um: UPB at vdd leaves 0.3 V of gate drive, which is off")
    s.hv_pmos("MHDU", "SU", "UP", "SU", "VCC", 4, 0.4, m=8, note="half-size dummy cancels the switch feedthrough")
    s.hv_pmos("MHDV", "VSS", "UP", "SU", "VCC", 2, 0.4,
              note="drains the switch's off leakage (about 100 nA at ss_hot) to VSS instead of OUT")
    s.pmos("MPUP", "UC", "VBP", "SU", "VCC", 8, 0.25, m=8, note="UP source: 8 x Iref, short L to cut the gate coupling")
    s.pmos("MPUC", "OUT", "VBPC", "UC", "UC", 8, 0.25, m=8,
           note="UP cascode in its own well, so that its drain-bulk stays at 1.07 V or less")

    # DN sink
    s.nmos("MNCD", "OUT", "VBNC", "NCD", "VSS", 16, 0.25, m=8, note="DN cascode, wide for headroom at 0.30 V")
    s.nmos("MNDN", "NCD", "VBN", "SD", "VSS", 8, 0.5, m=8, note="DN sink: 8 x Iref, long L for output resistance")
    s.nmos("MNSW", "SD", "DN", "VSS", "VSS", 4, 0.13, m=8, note="DN switch in the source, 32 um")
    s.nmos("MNDD", "SD", "DNB", "SD", "VSS", 2, 0.13, m=8, note="half-size dummy")

    # offset gating
    s.pmos("MPNL", "NP_1", "PLO", "VDD", "VDD", 1, 0.13, note="NP high while no preset is closed")
    s.pmos("MPNM", "NP_2", "PMID", "NP_1", "VDD", 1, 0.13)
    s.pmos("MPNH", "NP", "PHI", "NP_2", "VDD", 1, 0.13)
    for name, pin in (("L", "PLO"), ("M", "PMID"), ("H", "PHI")):
        s.nmos(f"MNN{name}", "NP", pin, "VSS", "VSS", 0.5, 0.13)
    for name, pin in (("G", "GATE"), ("O", "OFFEN"), ("N", "NP")):
        s.pmos(f"MPA{name}", "GOFFB", pin, "VDD", "VDD", 1, 0.13)
    s.nmos("MNAG", "GOFFB", "GATE", "GOFFB_1", "VSS", 1.5, 0.13, note="GATE nearest the output, as it switches")
    s.nmos("MNAO", "GOFFB_1", "OFFEN", "GOFFB_2", "VSS", 1.5, 0.13)
    s.nmos("MNAN", "GOFFB_2", "NP", "VSS", "VSS", 1.5, 0.13)
    s.inverter("GO", "GOFFB", "GOFF", 1, 2)

    # offset sink
    s.nmos("MNCO", "OUT", "VBNC", "NCO", "VSS", 16, 0.25, m=2, note="offset cascode")
    s.nmos("MNOF", "NCO", "VBN", "SO", "VSS", 8, 0.5, m=2, note="offset sink: 2 x Iref = 0.25 Icp")
    s.nmos("MNSO", "SO", "GOFF", "VSS", "VSS", 4, 0.13, m=2, note="offset switch in the source")

    # presets
    for pin, level in (("PLO", "VLO"), ("PMID", "VMID"), ("PHI", "VHI")):
        s.inverter(f"I{pin}", pin, f"{pin}B", 0.5, 1)
        s.nmos(f"MNS{pin}", "OUT", pin, level, "VSS", 2, 0.25,
               note="presets: 1.4 to 3.2 kohm at tt, up to 5.5 kohm at ss_hot, long L for low leakage"
               if pin == "PLO" else None)
        s.pmos(f"MPS{pin}", "OUT", f"{pin}B", level, "VDD", 2, 0.25)

    s.wire_loads(("VBP", 5), ("VBPC", 5), ("VBN", 3), ("VBNC", 3), ("SU", 5), ("UC", 5), ("SD", 5), ("SO", 2),
                 ("NCD", 3), ("NCO", 2), ("GOFF", 2), ("GOFFB", 1), ("OUT", 5))
    s.write(__file__)


# LOOP FILTER

def lpf():
    s = PumpSheet("lpf", [("CP", "inout"), ("VCTRL", "inout"), ("VSS", "inout")], columns=4)
    s.resistor("R1", "CP", "NZ", 1, 18.69,
               note="R1 4.9 kohm (260 ohm/sq x 18.6 sq + 70 ohm heads): 2.0 MHz at 400 uA and 100 MHz/V")
    s.capacitor("C1", "NZ", "VSS", 30, 30, m=108,
                note="C1 146 pF, 108 units of 1.355 pF: zero at 222 kHz keeps peaking under 2 dB with the port")
    s.capacitor("C2", "CP", "VSS", 29.4, 29.4, m=5,
                note="C2 6.5 pF, 5 units of 1.30 pF: pole near 3 MHz holds the modulator's jitter")
    s.resistor("R3", "CP", "VCTRL", 1, 9.40,
               note="R3 2.5 kohm (9.1 sq): with C3 and the port's 2.7 pF behind 2.7 kohm, pole at 18 MHz")
    s.capacitor("C3", "VCTRL", "VSS", 25.8, 25.8, m=1,
                note="C3 1.0 pF: a larger R3 C3 would stack on the port's pole and cost phase margin")
    s.wire_load("NZ", 5)
    s.remark("Wire load on NZ: cparasitic estimate")
    s.write(__file__)


if __name__ == "__main__":
    pfd()
    cp()
    lpf()

from writer import ReferenceSheet


def refdiv2():
    s = ReferenceSheet("refdiv2", [("REFIN", "in"), ("EN", "in"), ("PS0", "in"), ("PS1", "in"),
                                   ("PH0", "out"), ("PH90", "out"), ("PH180", "out"), ("PH270", "out"),
                                   ("GATE", "out"), ("VDD", "inout"), ("VSS", "inout")])

    s.remark("Junction areas are left at 0, so the kit MOS model computes as, ad, ps and pd from w and ng "
             "(pre-layout).")
    s.remark("Wire loads are cparasitic estimates, 1 to 5 fF by route length.")

    s.section("RECEIVER", "XR is biased at the trip point of a replica inverter, not by feedback from YR, "
                          "so a sine is squared at its mean for any vdd/2 offset of the trip point.")
    s.capacitor("REFIN", "XR", "15e-6", "15e-6", note="coupling: 0.34 pF")
    s.capacitor("XR", "VSS", "15e-6", "15e-6", note="halves the swing, so XR stays inside the rails")
    s.resistor("VM", "XR", "0.5e-6", "38e-6", note="bias: 20 k, settles in 14 ns")
    s.nmos("VM", "VM", "VSS", "4u", note="replica: same as the receiver")
    s.pmos("VM", "VM", "VDD", "8u")
    s.capacitor("VM", "VSS", "10e-6", "10e-6", note="replica decoupling")
    s.inv("XR", "YR", "4u", "8u", note="receiver")
    s.pmos("ZP", "YR", "VDD", "3.8u", note="Schmitt: about 0.1 V each side, holds ZR when REFIN is idle")
    s.pmos("ZR", "YR", "ZP", "3.8u")
    s.nmos("ZR", "YR", "ZN", "2.2u")
    s.nmos("ZN", "YR", "VSS", "2.2u")
    s.pmos("VSS", "ZR", "ZP", "1u")
    s.nmos("VDD", "ZR", "ZN", "1u")
    s.nand2("ZR", "EN", "RB", "6u", "6u", note="stops the divider while EN low")
    s.inv("RB", "R", "8u", "10u", note="R and RB each drive four transmission gates")
    s.wire_loads(("XR", "2f"), ("VM", "2f"), ("YR", "1f"), ("ZR", "1f"), ("RB", "3f"), ("R", "3f"))

    s.section("MASTER LATCH", "Open while R is low. Both nodes are driven at once, so MA and MB switch "
                              "together.")
    s.tgate("DA", "MA", "RB", "R", "1u", "2u", note="data path: 4x the keeper")
    s.tgate("DB", "MB", "RB", "R", "1u", "2u")
    s.inv("MA", "MB", "0.3u", "0.5u", note="keeper pair")
    s.inv("MB", "MA", "0.3u", "0.5u")
    s.wire_loads(("MA", "2f"), ("MB", "2f"))

    s.section("SLAVE LATCH", "Open while R is high. The toggle feedback is crossed: SA takes MB and the "
                             "master takes SA.")
    s.inv("MA", "EA", "1u", "2u", note="buffers keep the latch nodes equally loaded")
    s.inv("MB", "EB", "1u", "2u")
    s.tgate("EA", "SA", "R", "RB", "1u", "2u")
    s.tgate("EB", "SB", "R", "RB", "1u", "2u")
    s.inv("SA", "SB", "0.3u", "0.5u")
    s.inv("SB", "SA", "0.3u", "0.5u")
    s.inv("SA", "DB", "1u", "2u")
    s.inv("SB", "DA", "1u", "2u")
    s.wire_loads(("EA", "1f"), ("EB", "1f"), ("SA", "2f"), ("SB", "2f"), ("DA", "2f"), ("DB", "2f"))

    s.section("PHASE OUTPUTS", "Every phase has the same gates and load, so the four delays match. EN low "
                               "holds every output low.")
    for node, phase in [("SA", "PH0"), ("MA", "PH90"), ("SB", "PH180"), ("MB", "PH270")]:
        first = phase == "PH0"
        s.nand2(node, "EN", f"{phase}B", "1u", "1.5u")
        s.inv(f"{phase}B", f"{phase}C", "1u", "2u", note="feeds the mux, two stages to the port" if first else None)
        s.inv(f"{phase}C", f"{phase}D", "0.5u", "1u", note="small on purpose, matches the mux delay" if first else None)
        s.inv(f"{phase}D", phase, "2u", "4u", note="PH0: 15 fF, the others 10 fF" if first else None)
        for net in (f"{phase}B", f"{phase}C", f"{phase}D"):
            s.wire_load(net, "1f")
        s.wire_load(phase, "3f")

    s.section("PHASE SELECT", "An AND-OR mux from the PHxC nodes. With PS0 and PS1 static only one branch "
                              "moves, so GATE has no glitch. GATE is two stages after PHxC like every "
                              "phase port, so its edges line up with the selected phase.")
    s.inv("PS0", "PS0B", "0.5u", "1u")
    s.inv("PS1", "PS1B", "0.5u", "1u")
    s.nor2("PS1", "PS0", "SEL0", "0.5u", "1u")
    s.nor2("PS1", "PS0B", "SEL90", "0.5u", "1u")
    s.nor2("PS1B", "PS0", "SEL180", "0.5u", "1u")
    s.nor2("PS1B", "PS0B", "SEL270", "0.5u", "1u")
    for phase in ["0", "90", "180", "270"]:
        s.nand2(f"PH{phase}C", f"SEL{phase}", f"N{phase}", "2u", "2u")
        s.wire_load(f"N{phase}", "1f")
    s.nand4(["N0", "N90", "N180", "N270"], "GATE", "4u", "3u", note="GATE: offset switch, about 10 fF")
    s.wire_load("GATE", "3f")
    for net in ["PS0B", "PS1B", "SEL0", "SEL90", "SEL180", "SEL270"]:
        s.wire_load(net, "2f")

    s.write(__file__)


if __name__ == "__main__":
    refdiv2()

from writer import ReferenceSheet


def keeper(s, a, y, rail, note=None):
    s.nmos(y, a, "VSS", "1u", note)
    s.pmos(y, a, rail, "4u")


def refdiv2():
    s = ReferenceSheet("refdiv2", [("REFIN", "in"), ("EN", "in"), ("PS0", "in"), ("PS1", "in"),
                                   ("PH0", "out"), ("PH90", "out"), ("PH180", "out"), ("PH270", "out"),
                                   ("GATE", "out"), ("STB", "out"), ("VDD", "inout"), ("VSS", "inout")])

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
    s.pmos("ZP", "YR", "VDD", "3.8u", note="Schmitt: about 0.1 V each side, holds R when REFIN is idle")
    s.pmos("R", "YR", "ZP", "3.8u")
    s.nmos("R", "YR", "ZN", "2.2u")
    s.nmos("ZN", "YR", "VSS", "2.2u")
    s.pmos("VSS", "R", "ZP", "1u")
    s.nmos("VDD", "R", "ZN", "1u")
    s.inv("R", "RB", "4u", "8u", note="master clock")
    s.inv("EN", "ENB", "1u", "2u")
    s.wire_loads(("XR", "2f"), ("VM", "2f"), ("YR", "1f"), ("R", "3f"), ("RB", "3f"), ("ENB", "3f"))

    s.section("MASTER LATCH", "Cross-coupled pair set through an nmos stack while RB is high. The master "
                              "copies the slave and the slave takes the inverse of the master. The latch "
                              "nodes are the phase ports.")
    s.nmos("PH90", "PH180", "MC", "8u", note="data: overpowers the 4 um keeper pmos")
    s.nmos("PH270", "PH0", "MC", "8u")
    s.nmos("MC", "RB", "VSS", "16u")
    keeper(s, "PH270", "PH90", "MH", note="keeper: the pmos sets the rise of each phase")
    keeper(s, "PH90", "PH270", "MH")
    s.pmos("MH", "ENB", "VDD", "16u", note="EN low: pair unpowered, both sides pulled low")
    s.nmos("PH90", "ENB", "VSS", "0.5u")
    s.nmos("PH270", "ENB", "VSS", "0.5u")
    s.wire_loads(("MC", "1f"), ("MH", "1f"), ("PH90", "3f"), ("PH270", "3f"))

    s.section("SLAVE LATCH", "Same as the master, set while R is high.")
    s.nmos("PH0", "PH90", "SC", "8u")
    s.nmos("PH180", "PH270", "SC", "8u")
    s.nmos("SC", "R", "VSS", "8u", note="narrow: delays the slave by the RB inverter")
    keeper(s, "PH180", "PH0", "SH")
    keeper(s, "PH0", "PH180", "SH")
    s.pmos("SH", "ENB", "VDD", "16u")
    s.nmos("PH0", "ENB", "VSS", "0.5u")
    s.nmos("PH180", "ENB", "VSS", "0.5u")
    s.wire_loads(("SC", "1f"), ("SH", "1f"), ("PH0", "3f"), ("PH180", "3f"))

    s.section("PHASE SELECT", "Transmission-gate tree on the latch nodes. PS0 picks the master or the "
                              "slave and PS1 the polarity.")
    s.inv("PS0", "PS0B", "0.5u", "1u")
    s.inv("PS1", "PS1B", "0.5u", "1u")
    s.tgate("PH0", "LO", "PS0B", "PS0", "2u", "4u", note="drives only the delay resistor")
    s.tgate("PH90", "LO", "PS0", "PS0B", "2u", "4u")
    s.tgate("PH180", "HI", "PS0B", "PS0", "2u", "4u")
    s.tgate("PH270", "HI", "PS0", "PS0B", "2u", "4u")
    s.tgate("LO", "SEL", "PS1B", "PS1", "2u", "4u")
    s.tgate("HI", "SEL", "PS1", "PS1B", "2u", "4u")
    s.wire_loads(("PS0B", "2f"), ("PS1B", "2f"), ("LO", "1f"), ("HI", "1f"), ("SEL", "1f"))

    s.section("GATE DELAY AND BUFFER", "The window is delayed by about 0.85 ns at tt, so that the centre "
                                       "of the offset current meets that of the mean pump pulse, which "
                                       "the PFD starts about 0.3 ns after PH0. An RC of kit passives "
                                       "sets the delay, because it spreads less over the corners than "
                                       "a gate chain (1.6 against 2.0 from ff_cold to ss_hot) and "
                                       "delays both edges alike.")
    s.resistor("SEL", "GD", "0.5e-6", "38e-6", note="delay: 20 k")
    s.capacitor("GD", "VSS", "4.2e-6", "4.2e-6", note="delay: 27 fF, beside the resistor's and the "
                                                       "inverter's own")
    s.inv("GD", "GDB", "1u", "1u", note="trip point a little under vdd/2, which widens the window "
                                        "back to half a period")
    s.inv("GDB", "GATE", "4u", "8u", note="buffer: pump offset logic and 20 fF of wire")
    s.wire_loads(("GD", "1f"), ("GDB", "1f"), ("GATE", "3f"))

    s.section("STROBE", "PH90 through an RC and two inverters. STB rises about 1.1 ns after PH90, 3.6 ns "
                        "after PH0, so the lock detector samples after the longest legal UP pulse at "
                        "ss_hot and before 4 ns at every corner.")
    s.resistor("PH90", "SD", "0.5e-6", "38e-6", note="delay: 20 k")
    s.capacitor("SD", "VSS", "5.5e-6", "5.5e-6", note="delay: 46 fF")
    s.inv("SD", "SDB", "0.5u", "1.2u")
    s.inv("SDB", "STB", "1u", "2u", note="lock detector clock")
    s.wire_loads(("SD", "1f"), ("SDB", "1f"), ("STB", "3f"))

    s.write(__file__)


if __name__ == "__main__":
    refdiv2()

from writer import ReferenceSheet


def latch(s, data, node, out, keep, on, off, passing, driver, notes=()):
    """Transmission-gate latch, open while on is high, held by a small inverter and gate."""
    notes = tuple(notes) + (None,) * (3 - len(notes))
    s.tgate(data, node, on, off, *passing, note=notes[0])
    s.inv(node, out, *driver, note=notes[1])
    s.inv(out, keep, "0.5u", "1u", note=notes[2])
    s.tgate(keep, node, off, on, "0.5u", "1u")


def outbuf():
    s = ReferenceSheet("outbuf", [("INP", "in"), ("INN", "in"), ("EN", "in"), ("CLKOUT", "out"),
                                  ("VDD", "inout"), ("VSS", "inout")])

    s.remark("Junction areas are left at 0, so the kit MOS model computes as, ad, ps and pd from w and ng "
             "(pre-layout).")
    s.remark("Wire loads are cparasitic estimates, 1 to 5 fF by route length.")

    s.section("INPUT STAGE, MAIN SIDE")
    s.capacitor("INP", "XP", "12e-6", "12e-6",
                note="coupling: 0.22 pF, 6x the inverter input")
    s.resistor("XP", "YP", "0.5e-6", "30e-6",
                note="self bias: 15.6 k")
    s.inv("XP", "YP", "6u", "12u", note="self-biased: trip point near vdd/2")
    s.inv("YP", "YA", "2u", "4u", note="light load, gain for the small swing")
    s.inv("YA", "CKB", "4u", "8u")
    s.inv("CKB", "CK", "8u", "16u")
    s.wire_loads(("XP", "2f"), ("YP", "2f"), ("YA", "1f"), ("CKB", "3f"), ("CK", "3f"))

    s.section("INPUT STAGE, ENABLE CLOCK SIDE", "INN clocks the enable logic only, so the main chain "
                                                "carries no extra load.")
    s.capacitor("INN", "XN", "12e-6", "12e-6", note="same as main side, keeps INP and INN loads equal")
    s.resistor("XN", "YN", "0.5e-6", "30e-6")
    s.inv("XN", "YN", "6u", "12u")
    s.inv("YN", "YB", "2u", "4u")
    s.inv("YB", "SCKB", "3u", "6u")
    s.inv("SCKB", "SCK", "2u", "4u")
    s.wire_loads(("XN", "2f"), ("YN", "2f"), ("YB", "1f"), ("SCK", "2f"), ("SCKB", "2f"))

    s.section("ENABLE SYNCHRONIZER", "EN is asynchronous. It is cleared into both latches while low and "
                                     "taken on the fall of SCK (near the rise of CK).")
    latch(s, "EN", "M1", "M2", "M3", "SCK", "SCKB", ("0.5u", "1u"), ("1u", "2u"),
          notes=("master, open while SCK high", None, "keeper, a quarter of the data path"))
    latch(s, "M2", "S1", "S2", "S3", "SCKB", "SCK", ("2u", "4u"), ("2u", "4u"), notes=("slave, open while SCK low",))
    s.inv("EN", "ENB", "0.5u", "1u")
    s.nmos("M1", "ENB", "VSS", "0.5u", note="clear while EN low")
    s.pmos("S1", "EN", "VDD", "2u")
    s.wire_loads(("M1", "1f"), ("M2", "1f"), ("M3", "1f"), ("S3", "1f"), ("ENB", "1f"), ("S1", "1f"),
                 ("S2", "2f"))

    s.section("GATING FLOP", "S2 moves while CK is high. The flop passes it on the fall of CK, so G2 only "
                             "changes while CK is low and no runt pulse reaches CLKOUT.")
    latch(s, "S2", "P1", "P2", "P3", "CK", "CKB", ("2u", "4u"), ("2u", "4u"), notes=("master, open while CK high",))
    latch(s, "P2", "G1", "G2", "G3", "CKB", "CK", ("2u", "4u"), ("4u", "8u"),
          notes=("slave, open while CK low", "drives the gate input"))
    s.wire_loads(("P1", "1f"), ("P2", "1f"), ("P3", "1f"), ("G3", "1f"), ("G1", "1f"), ("G2", "2f"))

    s.section("OUTPUT CHAIN", "NAND and D1 sizes set the duty cycle (49 to 50 % at every corner). Retune "
                              "them together after any change in the chain.")
    s.nand2("CK", "G2", "NB", "8u", "9u", note="gate: series nmos doubled")
    s.inv("NB", "D1", "4.5u", "10u", note="taper about 3")
    s.inv("D1", "D2", "12u", "30u")
    s.inv("D2", "CLKOUT", "44u", "90u", note="final: about 18 mA peak into 0.5 pF")
    s.wire_loads(("NB", "2f"), ("D1", "3f"), ("D2", "4f"), ("CLKOUT", "5f"))

    s.write(__file__)


if __name__ == "__main__":
    outbuf()

from writer import ReferenceSheet


def latch(s, data, node, out, on, off, passing, driver, notes=()):
    notes = tuple(notes) + (None,) * (3 - len(notes))
    s.tgate(data, node, on, off, *passing, note=notes[0])
    s.inv(node, out, *driver, note=notes[1])
    s.inv(out, node, "0.3u", "0.3u", note=notes[2], l="0.5u")


def outbuf():
    s = ReferenceSheet("outbuf", [("INP", "in"), ("INN", "in"), ("EN", "in"), ("CLKOUT", "out"),
                                  ("VDD", "inout"), ("VSS", "inout")])

    s.remark("Junction areas are left at 0, so the kit MOS model computes as, ad, ps and pd from w and ng "
             "(pre-layout).")
    s.remark("Wire loads are cparasitic estimates, 1 to 5 fF by route length.")

    s.section("INPUT STAGE")
    s.capacitor("INP", "XP", "12e-6", "12e-6",
                note="coupling: 0.22 pF, 6x the inverter input")
    s.resistor("XP", "YP", "0.5e-6", "30e-6",
                note="self bias: 15.6 k")
    s.inv("XP", "YP", "6u", "12u", note="self-biased: trip point near vdd/2")
    s.inv("YP", "YA", "2u", "4u", note="light load, gain for the small swing")
    s.inv("YA", "CKB", "4u", "8u")
    s.inv("CKB", "CK", "8u", "16u")
    s.capacitor("INN", "VSS", "5e-6", "5e-6", note="dummy: 38 fF, the INP load at 2.52 GHz")
    s.wire_loads(("XP", "2f"), ("YP", "2f"), ("YA", "1f"), ("CKB", "3f"), ("CK", "3f"))

    s.section("GATING FLOP", "EN is taken on the fall of CK, so G only changes while CK is low and no "
                             "runt pulse reaches CLKOUT. The master has half a period to settle an "
                             "asynchronous EN.")
    latch(s, "EN", "M1", "M2", "CK", "CKB", ("2u", "4u"), ("2u", "4u"),
          notes=("master, open while CK high", None, "keeper: long and weak, the gate overrides it"))
    latch(s, "M2", "S1", "G", "CKB", "CK", ("2u", "4u"), ("4u", "8u"),
          notes=("slave, open while CK low", "drives the gate input"))
    s.wire_loads(("M1", "1f"), ("M2", "1f"), ("S1", "1f"), ("G", "2f"))

    s.section("OUTPUT CHAIN", "NAND and D1 sizes set the duty cycle. Retune them together after any "
                              "change in the chain.")
    s.nand2("G", "CK", "NB", "8u", "9u",
            note="gate: series nmos doubled, CK next to VSS so the first pulse is full")
    s.inv("NB", "D1", "4.5u", "10u", note="taper about 3")
    s.inv("D1", "D2", "12u", "30u")
    s.inv("D2", "CLKOUT", "44u", "90u", note="final: about 18 mA peak into 0.5 pF")
    s.wire_loads(("NB", "2f"), ("D1", "3f"), ("D2", "4f"), ("CLKOUT", "5f"))

    s.write(__file__)


if __name__ == "__main__":
    outbuf()

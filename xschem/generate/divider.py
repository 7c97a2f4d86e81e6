from writer import DividerSheet

JUNCTION = "MOS junction areas (as, ad, ps, pd) are left at 0, so the kit's model computes them from w and ng"
DATA_W = "10u"
LOAD = "rppd 1u x 3.6u, about 1 kohm: 0.4 V swing at 0.4 mA"


# BUILDING BLOCKS

def inverter(cell, name, a, y, wp="1u", wn="0.5u", note=None):
    cell.pmos(f"MP{name}", y, a, "VDD", wp, note=note)
    cell.nmos(f"MN{name}", y, a, "VSS", wn)


def cml_latch(cell, tag, sample, hold, dp, dn, outp, outn, bias, steal=(), steal_width=2, stack_width="40u",
              share=None, pairs=1):
    tail, smp, hld = f"{tag}_TAIL", f"{tag}_SAMPLE", f"{tag}_HOLD"
    if share:
        smp, hld = f"{share}_SAMPLE", f"{share}_HOLD"
    else:
        cell.nmos(f"M{tag}T", tail, bias, "VSS", "4u", l="0.5u", m=8 * pairs,
                  note=f"tail: {8 * pairs} x the diode, 0.4 mA a latch")
        cell.nmos(f"M{tag}CS", smp, sample, tail, f"{12 * pairs}u",
                  note="clock pair: wide, so the tail keeps about 0.2 V")
        cell.nmos(f"M{tag}CH", hld, hold, tail, f"{12 * pairs}u")
    cell.nmos(f"M{tag}DP", outn, dp, smp, DATA_W, note="wide: switches fully on a 0.4 V input")
    cell.nmos(f"M{tag}DN", outp, dn, smp, DATA_W)
    above = outp
    for index, gate in enumerate(steal):
        below = smp if index == len(steal) - 1 else f"{tag}_STEAL{index + 1}"
        if index == 0:
            cell.nmos(f"M{tag}S1", above, gate, below, f"{10 * steal_width}u",
                      note=f"{steal_width} x the data device: forces a low")
        else:
            cell.nmos(f"M{tag}S{index + 1}", above, gate, below, stack_width,
                      note="static gate in the stack: wide, so it adds little drop")
        if below != smp:
            cell.wire_load(below, "1f")
        above = below
    cell.nmos(f"M{tag}HP", outn, outp, hld, "8u", note="hold pair: loop gain above 1 at ss_hot")
    cell.nmos(f"M{tag}HN", outp, outn, hld, "8u")
    cell.resistor(f"R{tag}P", "VDD", outp, "1e-6", "3.6e-6", note=LOAD)
    cell.resistor(f"R{tag}N", "VDD", outn, "1e-6", "3.6e-6")
    if not share:
        for net in (tail, smp, hld):
            cell.wire_load(net, "1f" if pairs == 1 else "2f")


def clock_input(cell, port, cap_size):
    cell.nmos("MBIAS", port, port, "VSS", "4u", l="0.5u", note="bias diode, about 0.47 V at 50 uA")
    cell.resistor("RBIASTOP", "VDD", "CKBIAS", "0.5e-6", "38.2e-6",
                  note="20 kohm over 40 kohm: clock bias at 2/3 of VDD")
    cell.resistor("RBIASBOTTOM", "CKBIAS", "VSS", "0.5e-6", "76.7e-6")
    for side in ("P", "N"):
        first = side == "P"
        cell.capacitor(f"CCK{side}", f"CK{side}", f"CK{side}_GATE", cap_size,
                       note="keeps the clock pair saturated: a DC-coupled clock left the on device in triode"
                       if first else None)
        cell.resistor(f"RCK{side}", "CKBIAS", f"CK{side}_GATE", "0.5e-6", "19e-6",
                      note="10 kohm: corner well below the divider output rate" if first else None)
        cell.wire_load(f"CK{side}_GATE", "3f")
    cell.wire_load("CKBIAS", "2f")


def c2mos_latch(cell, tag, data, enable_low, enable_high, out, width=1):
    cell.pmos(f"MP{tag}D", f"{tag}_UP", data, "VDD", f"{width}u", note="open while the enable is low")
    cell.pmos(f"MP{tag}E", out, enable_low, f"{tag}_UP", f"{width}u")
    cell.nmos(f"MN{tag}E", out, enable_high, f"{tag}_DOWN", f"{width / 2:g}u")
    cell.nmos(f"MN{tag}D", f"{tag}_DOWN", data, "VSS", f"{width / 2:g}u")
    cell.wire_load(out, "1f")


def tspc(cell, tag, data, clock, outb):
    cell.pmos(f"MP{tag}1", f"{tag}_N1", data, "VDD", "2u", note="9T TSPC flip-flop, inverting")
    cell.pmos(f"MP{tag}2", f"{tag}_X", clock, f"{tag}_N1", "2u")
    cell.nmos(f"MN{tag}1", f"{tag}_X", data, "VSS", "1u")
    cell.pmos(f"MP{tag}3", f"{tag}_Y", clock, "VDD", "1.5u")
    cell.nmos(f"MN{tag}2", f"{tag}_Y", f"{tag}_X", f"{tag}_N2", "1.5u")
    cell.nmos(f"MN{tag}3", f"{tag}_N2", clock, "VSS", "1.5u")
    cell.pmos(f"MP{tag}4", outb, f"{tag}_Y", "VDD", "2u")
    cell.nmos(f"MN{tag}4", outb, clock, f"{tag}_N3", "1.5u")
    cell.nmos(f"MN{tag}5", f"{tag}_N3", f"{tag}_Y", "VSS", "1.5u")
    for net in (f"{tag}_X", f"{tag}_Y", f"{tag}_N1", f"{tag}_N2", f"{tag}_N3"):
        cell.wire_load(net, "0.5f")


# FIRST 2/3 CELL, CML

def div23_cml():
    cell = DividerSheet("div23_cml", [("CKP", "in"), ("CKN", "in"), ("P", "in"), ("MODIN", "in"),
                                      ("OUTP", "out"), ("OUTN", "out"), ("MODOUTP", "out"), ("MODOUTN", "out"),
                                      ("IB_DIV", "inout"), ("VDD", "inout"), ("VSS", "inout")],
                        notes=[JUNCTION, "P is latched while MODIN is high, so it holds from before the last "
                                         "count until after the swallow"])
    clock_input(cell, "IB_DIV", "20e-6")
    inverter(cell, "MODIN", "MODIN", "MODINB", "4u", "2u",
             note="drives the 20 um steal gate of L3 fast, so a late MODIN still clears before L3 opens")
    cell.nmos("MNPLATCH", "PLATCH", "MODINB", "P", "1u", note="P latch, open while MODIN is low")
    cell.pmos("MPPLATCH", "PLATCH", "MODIN", "P", "2u")
    cell.heading("L1 and L2: state, next state is not (state or swallow)")
    cml_latch(cell, "L1", "CKN_GATE", "CKP_GATE", "OUTN", "OUTP", "NEXTP", "NEXTN", "IB_DIV",
              steal=("SWALLOWP", "PLATCH"), steal_width=3)
    cml_latch(cell, "L2", "CKP_GATE", "CKN_GATE", "NEXTP", "NEXTN", "OUTP", "OUTN", "IB_DIV", pairs=2)
    cell.heading("L3: modulus output, MODIN and state")
    cml_latch(cell, "L3", "CKN_GATE", "CKP_GATE", "OUTP", "OUTN", "MODOUTP", "MODOUTN", "IB_DIV", steal=("MODINB",))
    cell.heading("L4: modulus output delayed, gated by P in L1")
    cml_latch(cell, "L4", "CKP_GATE", "CKN_GATE", "MODOUTP", "MODOUTN", "SWALLOWP", "SWALLOWN", "IB_DIV",
              share="L2")
    for net in ("NEXTP", "NEXTN", "OUTP", "OUTN", "MODOUTP", "MODOUTN", "SWALLOWP", "SWALLOWN"):
        cell.wire_load(net, "2f")
    cell.wire_loads(("MODINB", "1f"), ("PLATCH", "1f"))
    cell.write(__file__)


# RETIMING FLIP-FLOP

def retime_cml():
    cell = DividerSheet("retime_cml", [("CKP", "in"), ("CKN", "in"), ("DP", "in"), ("DN", "in"),
                                       ("QP", "out"), ("QN", "out"), ("IB_RET", "inout"),
                                       ("VDD", "inout"), ("VSS", "inout")], notes=[JUNCTION])
    clock_input(cell, "IB_RET", "14e-6")
    cml_latch(cell, "MASTER", "CKN_GATE", "CKP_GATE", "DP", "DN", "MIDP", "MIDN", "IB_RET")
    cml_latch(cell, "SLAVE", "CKP_GATE", "CKN_GATE", "MIDP", "MIDN", "QP", "QN", "IB_RET")
    for net in ("MIDP", "MIDN", "QP", "QN"):
        cell.wire_load(net, "2f")
    cell.write(__file__)


# CML TO CMOS

def cml2cmos():
    cell = DividerSheet("cml2cmos", [("INP", "in"), ("INN", "in"), ("OUT", "out"), ("VDD", "inout"),
                                     ("VSS", "inout")], notes=[JUNCTION])
    cell.resistor("RTAIL", "TAIL", "VSS", "1e-6", "5.1e-6",
                  note="tail about 1.4 kohm: 0.35 mA with the sources near 0.5 V")
    cell.nmos("MINN", "MIRROR", "INN", "TAIL", "6u")
    cell.nmos("MINP", "SUM", "INP", "TAIL", "6u")
    cell.pmos("MMIRROR", "MIRROR", "MIRROR", "VDD", "3u", note="one mirror only: a single slow pole")
    cell.pmos("MUP", "SUM", "MIRROR", "VDD", "3u")
    inverter(cell, "OUT", "SUM", "OUT", "5u", "4u",
             note="one stage after the mirror, sized for the TSPC clock or the PFD")
    for net in ("TAIL", "MIRROR", "SUM"):
        cell.wire_load(net, "1f")
    cell.write(__file__)


# TSPC 2/3 CELL

def div23_tspc():
    cell = DividerSheet("div23_tspc", [("CK", "in"), ("P", "in"), ("MODIN", "in"), ("OUT", "out"),
                                       ("MODOUT", "out"), ("VDD", "inout"), ("VSS", "inout")],
                        notes=[JUNCTION,
                               "OUT rises when the state falls, so the next cell counts on that edge",
                               "P is latched while MODOUT is high, so it holds through the swallow decision",
                               "Both flip-flops share the clocked device of the first stage and the foot of the "
                               "second. A first-stage node can only fall while CK is high, which is harmless "
                               "after the second stage has evaluated"])
    cell.heading("Shared clock devices")
    cell.pmos("MPCKTOP", "CK_TOP", "CK", "VDD", "4u", note="carries both first stages")
    cell.nmos("MNCKFOOT", "CK_FOOT", "CK", "VSS", "3u", note="carries both second stages")

    cell.heading("Modulus flip-flop: MODIN and state, inverting")
    cell.pmos("MPMODA", "FMOD_X", "MODIN", "CK_TOP", "2u")
    cell.pmos("MPMODB", "FMOD_X", "STATE", "CK_TOP", "2u")
    cell.nmos("MNMODA", "FMOD_X", "MODIN", "FMOD_N1", "1.5u", note="stacked pair, 1.5 um each")
    cell.nmos("MNMODB", "FMOD_N1", "STATE", "VSS", "1.5u")
    cell.pmos("MPMODPRE", "FMOD_Y", "CK", "VDD", "1.5u")
    cell.nmos("MNMODEVAL", "FMOD_Y", "FMOD_X", "CK_FOOT", "1.5u")
    cell.pmos("MPMODQ", "MODOUTB", "FMOD_Y", "VDD", "2u")
    cell.nmos("MNMODCK", "MODOUTB", "CK", "FMOD_N3", "1.5u")
    cell.nmos("MNMODQ", "FMOD_N3", "FMOD_Y", "VSS", "1.5u")
    inverter(cell, "MODOUT", "MODOUTB", "MODOUT", "3u", "1.5u", note="previous cell, own gate and latch")

    cell.heading("P latch, open while MODOUT is low")
    cell.nmos("MNPLATCH", "PLATCH", "MODOUTB", "P", "0.5u")
    cell.pmos("MPPLATCH", "PLATCH", "MODOUT", "P", "1u")

    cell.heading("State flip-flop: not (state or (MODOUT and P))")
    cell.pmos("MPSTATEA", "FSTATE_P", "STATE", "CK_TOP", "3u", note="three in series: wide")
    cell.pmos("MPSTATEB", "FSTATE_X", "MODOUT", "FSTATE_P", "3u")
    cell.pmos("MPSTATEC", "FSTATE_X", "PLATCH", "FSTATE_P", "3u")
    cell.nmos("MNSTATEA", "FSTATE_X", "STATE", "VSS", "1u")
    cell.nmos("MNSTATEB", "FSTATE_X", "MODOUT", "FSTATE_N1", "1.5u")
    cell.nmos("MNSTATEC", "FSTATE_N1", "PLATCH", "VSS", "1.5u")
    cell.pmos("MPSTATEPRE", "FSTATE_Y", "CK", "VDD", "1.5u")
    cell.nmos("MNSTATEEVAL", "FSTATE_Y", "FSTATE_X", "CK_FOOT", "1.5u")
    cell.pmos("MPSTATEQ", "STATE", "FSTATE_Y", "VDD", "3u", note="drives both first stages and OUT")
    cell.nmos("MNSTATECK", "STATE", "CK", "FSTATE_N3", "2u")
    cell.nmos("MNSTATEQ", "FSTATE_N3", "FSTATE_Y", "VSS", "2u")
    inverter(cell, "OUT", "STATE", "OUT", "3u", "1.5u", note="drives the next cell's clock")

    for net in ("CK_TOP", "CK_FOOT", "FMOD_X", "FMOD_Y", "FMOD_N1", "FMOD_N3", "FSTATE_P", "FSTATE_X",
                "FSTATE_Y", "FSTATE_N1", "FSTATE_N3"):
        cell.wire_load(net, "0.5f")
    for net in ("MODOUTB", "MODOUT", "PLATCH", "STATE"):
        cell.wire_load(net, "1f")
    cell.write(__file__)


if __name__ == "__main__":
    div23_cml()
    retime_cml()
    cml2cmos()
    div23_tspc()

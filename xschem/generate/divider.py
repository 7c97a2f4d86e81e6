from writer import DividerSheet

JUNCTION = "MOS junction areas (as, ad, ps, pd) are left at 0, so the kit's model computes them from w and ng"
LOAD = "rppd 1u x 4.5u, about 1.25 kohm: 0.5 V swing at 0.4 mA, which the first cell needs at ss_hot"
RETIME_STAGES = 4


# BUILDING BLOCKS

def inverter(cell, name, a, y, wp="1u", wn="0.5u", note=None):
    cell.pmos(f"MP{name}", y, a, "VDD", wp, note=note)
    cell.nmos(f"MN{name}", y, a, "VSS", wn)


def cml_latch(cell, tag, sample, hold, dp, dn, outp, outn, bias, steal=None, steal_width=2, half=False):
    tail, smp, hld = f"{tag}_TAIL", f"{tag}_SAMPLE", f"{tag}_HOLD"
    share = 0.5 if half else 1.0

    def width(microns):
        return f"{microns * share:g}u"

    cell.nmos(f"M{tag}T", tail, bias, "VSS", "4u", l="0.5u", m=int(8 * share),
              note=f"tail: {8 * share:g} x the diode, {0.4 * share:g} mA")
    cell.nmos(f"M{tag}CS", smp, sample, tail, width(12),
              note="clock pair: half the first cell's, a light load on the last clock buffer" if half
              else "clock pair: wide, so the tail keeps about 0.2 V")
    cell.nmos(f"M{tag}CH", hld, hold, tail, width(12))
    cell.nmos(f"M{tag}DP", outn, dp, smp, width(10),
              note="half the first cell's, a light load on the modulus output" if half
              else "wide: switches fully on a 0.4 V input")
    cell.nmos(f"M{tag}DN", outp, dn, smp, width(10))
    if steal:
        cell.nmos(f"M{tag}S", outp, steal, smp, width(10 * steal_width),
                  note=f"{steal_width} x the data device: forces a low")
        cell.nmos(f"M{tag}SD", outn, steal, outn, width(5 * steal_width),
                  note="dummy, half width with drain and source on the other output: the steal gate's "
                       "overlap and junction load land on both sides alike")
    cell.nmos(f"M{tag}HP", outn, outp, hld, width(8), note="hold pair: loop gain above 1 at ss_hot")
    cell.nmos(f"M{tag}HN", outp, outn, hld, width(8))
    load = "4.5e-6" if not half else "7.2e-6"
    cell.resistor(f"R{tag}P", "VDD", outp, "1e-6", load,
                  note=LOAD if not half else "rppd 1u x 7.2u, about 2 kohm: 0.4 V swing at 0.2 mA")
    cell.resistor(f"R{tag}N", "VDD", outn, "1e-6", load)
    for net in (tail, smp, hld):
        cell.wire_load(net, "1f")


def clock_buffer(cell, tag, inp, inn, outp, outn, bias):
    tail = f"{tag}_TAIL"
    cell.nmos(f"M{tag}T", tail, bias, "VSS", "4u", l="0.5u", m=4, note="tail: 4 x the diode, 0.2 mA")
    cell.nmos(f"M{tag}P", outn, inp, tail, "6u", note="switches fully on the weak clock from vcobuf")
    cell.nmos(f"M{tag}N", outp, inn, tail, "6u")
    cell.resistor(f"R{tag}P", "VDD", outp, "1e-6", "7.2e-6", note="about 2 kohm: 0.4 V swing at 0.2 mA")
    cell.resistor(f"R{tag}N", "VDD", outn, "1e-6", "7.2e-6")
    cell.wire_load(tail, "1f")
    cell.wire_loads((outp, "2f"), (outn, "2f"))


def clock_bias(cell, port):
    cell.nmos("MBIAS", port, port, "VSS", "4u", l="0.5u", note="bias diode, about 0.47 V at 50 uA")
    cell.resistor("RBIASTOP", "VDD", "CKBIAS", "0.5e-6", "38.2e-6",
                  note="20 kohm over 40 kohm: clock bias at 2/3 of VDD")
    cell.resistor("RBIASBOTTOM", "CKBIAS", "VSS", "0.5e-6", "76.7e-6")
    cell.wire_load("CKBIAS", "2f")


def clock_coupling(cell, inputs, outputs, cap_size, note):
    for index, (source, gate) in enumerate(zip(inputs, outputs)):
        cell.capacitor(f"CAC_{gate}", source, gate, cap_size, note=note if index == 0 else None)
        cell.resistor(f"R{gate}", "CKBIAS", gate, "0.5e-6", "19e-6",
                      note="10 kohm: corner well below the divider output rate" if index == 0 else None)
        cell.wire_load(gate, "3f")


def clock_input(cell, port, cap_size):
    clock_bias(cell, port)
    clock_coupling(cell, ("CKP", "CKN"), ("CKP_GATE", "CKN_GATE"), cap_size,
                   "keeps the clock pair saturated: a DC-coupled clock left the on device in triode")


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
                                         "count until after the swallow",
                               "IB_DIV is a voltage over an rppd resistor in the bias cell, so the tails' "
                               "I R on the rppd loads holds over temperature and the resistor corner"])
    clock_input(cell, "IB_DIV", "20e-6")
    inverter(cell, "MODIN", "MODIN", "MODINB", "4u", "2u",
             note="drives the 20 um steal gate of L3 fast, so a late MODIN still clears before L3 opens")
    c2mos_latch(cell, "PLATCH", "P", "MODIN", "MODINB", "PLATCHB", width=2)
    cell.heading("L1 and L2: state, next state is not (state or swallow)")
    cml_latch(cell, "L1", "CKN_GATE", "CKP_GATE", "OUTN", "OUTP", "NEXTP", "NEXTN", "IB_DIV",
              steal="SWALLOWP", steal_width=3)
    cml_latch(cell, "L2", "CKP_GATE", "CKN_GATE", "NEXTP", "NEXTN", "OUTP", "OUTN", "IB_DIV")
    cell.heading("L3: modulus output, MODIN and state")
    cml_latch(cell, "L3", "CKN_GATE", "CKP_GATE", "OUTP", "OUTN", "MODOUTP", "MODOUTN", "IB_DIV", steal="MODINB")
    cell.heading("L4: swallow, modulus output and P")
    cml_latch(cell, "L4", "CKP_GATE", "CKN_GATE", "MODOUTP", "MODOUTN", "SWALLOWP", "SWALLOWN", "IB_DIV",
              steal="PLATCHB")
    for net in ("NEXTP", "NEXTN", "OUTP", "OUTN", "MODOUTP", "MODOUTN", "SWALLOWP", "SWALLOWN"):
        cell.wire_load(net, "2f")
    cell.wire_load("MODINB", "1f")
    cell.write(__file__)


# RETIMING FLIP-FLOP

def retime_cml(stages=RETIME_STAGES):
    cell = DividerSheet("retime_cml", [("CKP", "in"), ("CKN", "in"), ("DP", "in"), ("DN", "in"),
                                       ("QP", "out"), ("QN", "out"), ("IB_RET", "inout"),
                                       ("VDD", "inout"), ("VSS", "inout")],
                        notes=[JUNCTION, "Four clock buffers delay the sampling edge by about 130 ps at tt, so "
                                         "that the modulus output, which changes one latch delay after the "
                                         "clock's falling edge, lands midway between setup and hold"])
    clock_bias(cell, "IB_RET")
    clock_coupling(cell, ("CKP", "CKN"), ("CKP_IN", "CKN_IN"), "8e-6", "clock buffer input, AC-coupled")
    cell.heading("clock buffers")
    nets = ("CKP_IN", "CKN_IN")
    for stage in range(1, stages + 1):
        outputs = (f"CKP_B{stage}", f"CKN_B{stage}")
        clock_buffer(cell, f"B{stage}", *nets, *outputs, "IB_RET")
        nets = outputs
    clock_coupling(cell, nets, ("CKP_GATE", "CKN_GATE"), "10e-6",
                   "keeps the clock pair saturated: a DC-coupled clock left the on device in triode")
    cell.heading("master and slave, half the first cell's latch: a light load on the modulus output and the buffer")
    cml_latch(cell, "MASTER", "CKN_GATE", "CKP_GATE", "DP", "DN", "MIDP", "MIDN", "IB_RET", half=True)
    cml_latch(cell, "SLAVE", "CKP_GATE", "CKN_GATE", "MIDP", "MIDN", "QP", "QN", "IB_RET", half=True)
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
                               "P is latched while MODOUT is high, so it holds through the swallow decision"])
    inverter(cell, "MODIN", "MODIN", "MODINB")
    cell.pmos("MPNOR1", "NOR_MID", "MODINB", "VDD", "2u", note="MODIN and state")
    cell.pmos("MPNOR2", "DMOD", "STATEB", "NOR_MID", "2u")
    cell.nmos("MNNOR1", "DMOD", "MODINB", "VSS", "0.5u")
    cell.nmos("MNNOR2", "DMOD", "STATEB", "VSS", "0.5u")
    tspc(cell, "FMOD", "DMOD", "CK", "MODOUTB")
    inverter(cell, "MODOUT", "MODOUTB", "MODOUT", "3u", "1.5u")
    c2mos_latch(cell, "PLATCH", "P", "MODOUT", "MODOUTB", "PLATCHB")
    inverter(cell, "PLATCH", "PLATCHB", "PLATCH")
    cell.nmos("MNAOI1", "DSTATE", "STATE", "VSS", "1u", note="next state: not (state or (MODOUT and P))")
    cell.nmos("MNAOI2", "DSTATE", "MODOUT", "AOI_MID", "1u")
    cell.nmos("MNAOI3", "AOI_MID", "PLATCH", "VSS", "1u")
    cell.pmos("MPAOI1", "AOI_TOP", "STATE", "VDD", "3u")
    cell.pmos("MPAOI2", "DSTATE", "MODOUT", "AOI_TOP", "3u")
    cell.pmos("MPAOI3", "DSTATE", "PLATCH", "AOI_TOP", "3u")
    tspc(cell, "FSTATE", "DSTATE", "CK", "STATEB")
    inverter(cell, "STATE", "STATEB", "STATE")
    inverter(cell, "OUT", "STATE", "OUT", "3u", "1.5u", note="drives the next cell's clock")
    for net in ("MODINB", "NOR_MID", "DMOD", "MODOUTB", "MODOUT", "PLATCH", "DSTATE", "AOI_MID", "AOI_TOP",
                "STATEB", "STATE"):
        cell.wire_load(net, "1f")
    cell.write(__file__)


if __name__ == "__main__":
    div23_cml()
    retime_cml()
    cml2cmos()
    div23_tspc()

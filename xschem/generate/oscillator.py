import writer
from writer import OscillatorSheet

JUNCTION = "MOS junction areas are left at 0, so the PDK subcircuit computes them from w and ng."

VCO = dict(
    nx=4, cbase="10u", rbase_l="3.6u", rt_l="5.5u", re_l="7.5u",
    tail_w="10u", tail_m=60, rd_l="15u", rl_l="29u", chold="10u", ctg="20u",
    cvar_c="26u", var_w="10u", var_l="1u", var_m=3, rvar_l="3.8u",
    cfix="51u", cfix_m=1, cunit="10u", sw_w="40u", sw_ng=8, rbank_l="100u",
)
BIAS = dict(core_m=2, core_k=8, rcore_l="46.28u", ctat_m=4, follower_m=8, rctat_l="57.61u", ptat_m=3,
            p_w="8u", p_l="2u", out_m=2, vco_w="8.2u", vco_m=15, replica_m=30, offset_m=2, rvar_l="8.7u",
            seg=[("LT", "LM", "4.5u"), ("LM", "VHI", "5.98u"), ("VHI", "VMID", "3.48u"),
                 ("VMID", "VLO", "3.48u"), ("VLO", "VSS", "10.98u")])
BUFFER = dict(cc="8u", vgb_l="38u", div_w="16u", div_m=36, div_rl_l="2.4u", out_w="8u", out_m=12, out_rl_l="4.8u")


# DEVICE ENTRIES

def nmos(name, w, l, d, g, s, b="VSS", ng=1, m=1, note="", rf=False):
    return writer.mos("nmos", name, w, l, ng, m, rf), {"D": d, "G": g, "S": s, "B": b}, note


def pmos(name, w, l, d, g, s, b="VDD", ng=1, m=1, note=""):
    return writer.mos("pmos", name, w, l, ng, m), {"D": d, "G": g, "S": s, "B": b}, note


def npn(name, nx, c, b, e, s="VSS", note=""):
    return writer.npn(name, nx), {"C": c, "B": b, "E": e, "S": s}, note


def rppd(name, w, l, p, m, note="", mult=1):
    return writer.rppd(name, w, l, mult), {"P": p, "M": m}, note


def cmim(name, w, l, a, b, note="", mult=1):
    return writer.cmim(name, w, l, mult), {"c0": a, "c1": b}, note


def cpara(name, c, a, b="VSS", note=""):
    return writer.cpara(name, c), {"c0": a, "c1": b}, note


def inverter(prefix, a, y, wn="1u", wp="2u"):
    return [nmos(prefix + "N", wn, "0.13u", y, a, "VSS"),
            pmos(prefix + "P", wp, "0.13u", y, a, "VDD")]


def wire_loads(first, loads):
    return [cpara(f"C{first + index}", c, net, note="wire loads" if index == 0 else "")
            for index, (net, c) in enumerate(loads)]


def write(name, ports, devices, texts, columns=6):
    sheet = OscillatorSheet(name, ports, columns)
    for entry in devices:
        sheet.add(*entry)
    sheet.remarks(texts)
    sheet.write(__file__)


# COIL

def coil(lh="0.8n", rh="1.08", cox="60f", rsub="400", cct="40f"):
    def r(name, value, a, b, note=""):
        return writer.lumped("res.sym", name, value), {"P": a, "M": b}, note

    def l(name, value, a, b, note=""):
        return writer.lumped("ind.sym", name, value), {"p": a, "m": b}, note

    def c(name, value, a, b, note=""):
        return writer.lumped("capa.sym", name, value), {"p": a, "m": b}, note

    copper = rh + " tc1=3.9e-3"
    devices = [
        l("L1", lh, "P", "np", "half winding, 1.6 nH across"),
        r("R1", copper, "np", "CT", "copper loss, Q 11 at 2.46 GHz"),
        l("L2", lh, "N", "nn", "half winding"),
        r("R2", copper, "nn", "CT", "copper loss"),
        c("C1", cox, "P", "sp", "oxide under the turns"),
        r("R3", rsub, "sp", "VSS", "substrate"),
        c("C2", cox, "N", "sn", "oxide under the turns"),
        r("R4", rsub, "sn", "VSS", "substrate"),
        c("C3", cct, "CT", "sc", "oxide at the tap"),
        r("R5", rsub, "sc", "VSS", "substrate"),
    ]
    texts = ["The PDK has no inductor model, so this cell alone is built of plain L, R and C elements.",
             "Series resistance carries copper's temperature coefficient (tc1 3.9e-3 per K)."]
    write("coil", [("P", "inout"), ("N", "inout"), ("CT", "inout"), ("VSS", "inout")], devices, texts, columns=4)


# VCO

def vco(p=VCO):
    d = []

    # cross-coupled pair
    d += [npn("Q1", p["nx"], "TP", "BP", "EM", note="pair: Nx 4, ikf 9 mA above the tail peak"),
          npn("Q2", p["nx"], "TN", "BN", "EM"),
          cmim("C1", p["cbase"], p["cbase"], "TN", "BP", note="base coupling 150 fF, swing about 0.8 of the tank"),
          cmim("C2", p["cbase"], p["cbase"], "TP", "BN"),
          rppd("R1", "0.5u", p["rbase_l"], "VB", "BP", note="base feed 2 kohm"),
          rppd("R2", "0.5u", p["rbase_l"], "VB", "BN")]

    # base bias replica
    d += [rppd("R3", "1u", p["rt_l"], "VCC", "VB", note="replica feed about 0.2 mA"),
          npn("Q3", 4, "VB", "VB", "ER", note="VB tracks the pair's VBE"),
          rppd("R4", "1u", p["re_l"], "ER", "VSS", note="ER sets the tail headroom, about 0.4 V"),
          cmim("C3", "40u", "40u", "VB", "VSS", note="VB decoupling 2.4 pF")]

    # tail
    d += [nmos("M1", "10u", "1u", "IB_VCO", "IB_VCO", "VSS", note="IB_VCO diode, 100 uA"),
          nmos("M2", p["tail_w"], "0.5u", "EM", "TG", "VSS", m=p["tail_m"], note="tail: 60 x the AGC output"),
          nmos("M3", p["tail_w"], "0.5u", "TG", "TG", "VSS", note="tail diode"),
          nmos("M4", "1u", "0.13u", "TG", "ENB", "VSS", note="holds the tail off"),
          cmim("C4", p["ctg"], p["ctg"], "TG", "VSS", note="tail gate filter")]
    d += inverter("M5", "EN", "ENB")

    # amplitude control
    d += [npn("Q4", 1, "VCC", "BP", "PK", note="peak detector on the bases"),
          npn("Q5", 1, "VCC", "BN", "PK"),
          cmim("C40", p["chold"], p["chold"], "PK", "VSS", note="peak hold"),
          rppd("R40", "0.5u", p["rd_l"], "PK", "PKL", note="PKL = 0.66 PK, also the detector load"),
          rppd("R41", "0.5u", p["rl_l"], "PKL", "VSS"),
          rppd("R42", "0.5u", "38u", "BP", "BCM", note="base common mode, after the feed drop"),
          rppd("R43", "0.5u", "38u", "BN", "BCM"),
          cmim("C41", "20u", "20u", "BCM", "VSS"),
          npn("Q6", 1, "VCC", "BCM", "ERB", note="reference VBE at the detector's current"),
          rppd("R44", "0.5u", "38u", "ERB", "VSS"),
          nmos("M41", "22u", "1u", "NS", "IB_VCO", "VSS", note="AGC pair tail 2.2 x IB_VCO"),
          nmos("M42", "20u", "0.5u", "TG", "PKL", "NS", note="AGC pair, large swing steals tail current"),
          nmos("M43", "20u", "0.5u", "VDD", "ERB", "NS"),
          nmos("M46", "2u", "1u", "PH", "IB_VCO", "VSS"),
          pmos("M47", "8u", "1u", "PH", "PH", "VDD"),
          pmos("M45", "8u", "1u", "TG", "PH", "VDD", m=10, note="tail diode fed 2 x IB_VCO")]

    # varactors
    d += [cmim("C5", p["cvar_c"], p["cvar_c"], "TP", "VP", note="varactor coupling 1 pF"),
          cmim("C6", p["cvar_c"], p["cvar_c"], "TN", "VN"),
          nmos("M7", p["var_w"], p["var_l"], "VP", "VG", "VP", ng=2, m=p["var_m"], rf=True,
               note="varactor: gate at VBVAR, channel at VCTRL"),
          nmos("M8", p["var_w"], p["var_l"], "VN", "VG", "VN", ng=2, m=p["var_m"], rf=True),
          rppd("R5", "0.5u", p["rvar_l"], "VCTRL", "VP",
               note="2 kohm feed: the channel bias settles in 4 ns after a start or band change"),
          rppd("R6", "0.5u", p["rvar_l"], "VCTRL", "VN"),
          rppd("R7", "0.5u", "1u", "VBVAR", "VG", note="VBVAR feed 500 ohm: the port stays close to a series R and C"),
          cmim("C7", "30u", "30u", "VG", "VSS", note="VG decoupling, a virtual ground")]

    # fixed tank capacitance
    d += [cmim("C8", p["cfix"], p["cfix"], "TP", "VSS", mult=p["cfix_m"], note="fixed tank capacitance 3.9 pF"),
          cmim("C9", p["cfix"], p["cfix"], "TN", "VSS", mult=p["cfix_m"])]

    # binary bank
    for bit in range(4):
        k = 2 ** bit
        b, bb, yp, yn = f"B{bit}", f"B{bit}B", f"Y{bit}P", f"Y{bit}N"
        first = bit == 0
        d += [cmim(f"C{10 + 2 * bit}", p["cunit"], p["cunit"], "TP", yp, mult=k,
                   note="bank: 150 fF units, 2^k a bit, B high takes them out" if first else ""),
              cmim(f"C{11 + 2 * bit}", p["cunit"], p["cunit"], "TN", yn, mult=k),
              nmos(f"M{10 + 4 * bit}", p["sw_w"], "0.13u", yp, bb, yn, ng=p["sw_ng"], m=k,
                   note="switch: Coff about 0.17 of the unit" if first else ""),
              rppd(f"R{10 + 4 * bit}", "0.5u", p["rbank_l"], b, yp,
                   note="off bias VDD/2, reverse biased and within 1.32 V" if first else ""),
              rppd(f"R{11 + 4 * bit}", "0.5u", p["rbank_l"], yp, "VSS"),
              rppd(f"R{12 + 4 * bit}", "0.5u", p["rbank_l"], b, yn),
              rppd(f"R{13 + 4 * bit}", "0.5u", p["rbank_l"], yn, "VSS")]
        d += inverter(f"M{11 + 4 * bit}", b, bb)

    d += wire_loads(50, [("TP", "5f"), ("TN", "5f"), ("BP", "2f"), ("BN", "2f"), ("EM", "3f"), ("PK", "1f"),
                         ("PKL", "1f"), ("NS", "1f"), ("PH", "1f"), ("BCM", "1f"), ("ERB", "1f"),
                         ("VP", "2f"), ("VN", "2f"), ("TG", "2f")])
    ports = [("VCTRL", "in"), ("B3", "in"), ("B2", "in"), ("B1", "in"), ("B0", "in"), ("EN", "in"),
             ("IB_VCO", "in"), ("VBVAR", "in"), ("TP", "inout"), ("TN", "inout"),
             ("VCC", "inout"), ("VDD", "inout"), ("VSS", "inout")]
    texts = ["The coil is placed outside this cell (cell coil, tap at VCC).", JUNCTION]
    write("vco", ports, d, texts)


# BIAS

def bias(b=BIAS):
    d = []
    unit = dict(w="10u", l="1u")

    # PTAT core
    d += [nmos("M1", unit["w"], unit["l"], "NG", "NG", "VSS", m=b["core_m"],
               note="PTAT core diode, weak to moderate inversion"),
          nmos("M2", unit["w"], unit["l"], "PG", "NG", "RS", m=b["core_m"] * b["core_k"],
               note="K = 8: R1 carries the gate-source difference, about 80 mV at 25 C"),
          rppd("R1", "1u", b["rcore_l"], "RS", "VSS", note="12 kohm, Ip about 6.5 uA, proportional to T / R"),
          pmos("M3", b["p_w"], b["p_l"], "NG", "PG", "VDD"),
          pmos("M4", b["p_w"], b["p_l"], "PG", "PG", "VDD", note="PMOS diode, L 2 um for mirror accuracy"),
          cmim("C1", "10u", "10u", "PG", "VDD", note="mirror gate filter")]

    # CTAT part: VGS of M6 across R7
    d += [pmos("M5", b["p_w"], b["p_l"], "B", "PG", "VDD", note="Ip into M6"),
          nmos("M6", unit["w"], unit["l"], "B", "A", "VSS", m=b["ctat_m"],
               note="its VGS at Ip falls by about 0.7 mV/K"),
          nmos("M7", unit["w"], unit["l"], "SG", "B", "A", m=b["follower_m"],
               note="follower closes the loop, B stays 0.7 V below VDD at tt -40 C"),
          rppd("R7", "1u", b["rctat_l"], "A", "VSS", note="15 kohm, the CTAT half of the sum")]

    # sum: CTAT + PTAT, each over an rppd resistor
    d += [nmos("M8", unit["w"], unit["l"], "SG", "NG", "VSS", m=b["ptat_m"],
               note="PTAT half, 1.5 Ip: the sum times R is flat over temperature"),
          pmos("M9", b["p_w"], b["p_l"], "SG", "SG", "VDD", note="sum diode, 25 uA")]

    # outputs
    d += [pmos("M10", b["vco_w"], b["p_l"], "IB_VCO", "PG", "VDD", m=b["vco_m"],
               note="100 uA from the core, PTAT: the coil loses Q when hot"),
          pmos("M11", b["p_w"], b["p_l"], "IB_BUF", "SG", "VDD", m=b["out_m"],
               note="50 uA each, I R of rppd flat"),
          pmos("M12", b["p_w"], b["p_l"], "IB_DIV", "SG", "VDD", m=b["out_m"]),
          pmos("M13", b["p_w"], b["p_l"], "IB_RET", "SG", "VDD", m=b["out_m"]),
          pmos("M14", b["p_w"], b["p_l"], "IB_CP", "SG", "VDD", m=b["out_m"])]

    # start-up and enable
    d += [pmos("M20", "0.5u", "8u", "SX", "ENB", "VDD", note="weak pull-up, start-up sense"),
          nmos("M21", unit["w"], unit["l"], "SX", "NG", "VSS", note="half of Ip pulls SX low once running"),
          nmos("M22", "1u", "0.13u", "SX", "ENB", "VSS"),
          nmos("M23", "1u", "0.5u", "PG", "SX", "VSS", note="start-up kick into the PMOS diode"),
          pmos("M24", "1u", "0.13u", "PG", "EN", "VDD", note="off: mirrors held off"),
          pmos("M25", "1u", "0.13u", "SG", "EN", "VDD"),
          nmos("M26", "1u", "0.13u", "NG", "ENB", "VSS"),
          nmos("M27", "1u", "0.13u", "B", "ENB", "VSS"),
          nmos("M28N", "1u", "0.13u", "ENB", "EN", "VSS"),
          pmos("M28P", "2u", "0.13u", "ENB", "EN", "VDD")]

    # varactor bias: VMID + VGS(M30) + offset
    d += [nmos("M30", unit["w"], unit["l"], "VBVAR", "VMID", "VS", m=b["replica_m"],
               note="threshold replica at the varactor's L, weak inversion: about -0.56 mV/K"),
          rppd("R30", "1u", b["rvar_l"], "VDD", "VBVAR",
               note="2.3 kohm like R36, so VBVAR = VMID + VGS + R30 I(M15), 0.97 V at tt 25 C"),
          rppd("R36", "1u", b["rvar_l"], "VS", "VSS"),
          pmos("M15", b["p_w"], b["p_l"], "VS", "SG", "VDD", m=b["offset_m"],
               note="50 uA of the sum: a flat 0.12 V offset")]

    # reference ladder
    d += [pmos("M31", "20u", "0.13u", "LT", "ENB", "VDD", note="ladder switch")]
    for index, (top, bottom, length) in enumerate(b["seg"]):
        d.append(rppd(f"R{31 + index}", "0.5u", length, top, bottom,
                      note="ladder 24 units of 650 ohm: VLO 9, VMID 12, VHI 15" if index == 0 else ""))

    d += wire_loads(40, [("NG", "2f"), ("PG", "3f"), ("RS", "1f"), ("SX", "1f"), ("A", "1f"), ("B", "1f"),
                         ("SG", "3f"), ("VS", "1f")])
    ports = [("EN", "in"), ("IB_VCO", "out"), ("IB_BUF", "out"), ("IB_DIV", "out"), ("IB_RET", "out"),
             ("IB_CP", "out"), ("VMID", "out"), ("VLO", "out"), ("VHI", "out"), ("VBVAR", "out"),
             ("VDD", "inout"), ("VSS", "inout")]
    write("bias", ports, d, [JUNCTION])


# VCO BUFFER

def vcobuf(u=BUFFER):
    d = []

    # input coupling and bias
    d += [cmim("C1", u["cc"], u["cc"], "TP", "GP", note="tank coupling 100 fF"),
          cmim("C2", u["cc"], u["cc"], "TN", "GN"),
          rppd("R1", "0.5u", "38u", "VGB", "GP", note="gate feed 20 kohm"),
          rppd("R2", "0.5u", "38u", "VGB", "GN"),
          rppd("R3", "0.5u", u["vgb_l"], "VDD", "VGB", note="VGB 0.86 V, so the tails keep their headroom at ss_hot"),
          rppd("R4", "0.5u", "96u", "VGB", "VSS"),
          cmim("C3", "20u", "20u", "VGB", "VSS"),
          nmos("M1", "2u", "0.5u", "IB_BUF", "IB_BUF", "VSS", note="IB_BUF diode, 50 uA")]

    # divider branch
    d += [nmos("M2", u["div_w"], "0.13u", "DIVN", "GP", "SD",
               note="divider branch 1.8 mA, wide pair for the small ss_hot tank swing"),
          nmos("M3", u["div_w"], "0.13u", "DIVP", "GN", "SD"),
          nmos("M4", "2u", "0.5u", "SD", "IB_BUF", "VSS", m=u["div_m"]),
          rppd("R5", "2u", u["div_rl_l"], "VDD", "DIVN", note="load 350 ohm, drives the divider's coupling caps"),
          rppd("R6", "2u", u["div_rl_l"], "VDD", "DIVP")]

    # output branch
    d += [nmos("M5", u["out_w"], "0.13u", "OUTN", "GP", "SO", note="output branch 0.6 mA into the light outbuf input"),
          nmos("M6", u["out_w"], "0.13u", "OUTP", "GN", "SO"),
          nmos("M7", "2u", "0.5u", "SO", "IB_BUF", "VSS", m=u["out_m"]),
          rppd("R7", "2u", u["out_rl_l"], "VDD", "OUTN", note="load 700 ohm, 0.4 V swing"),
          rppd("R8", "2u", u["out_rl_l"], "VDD", "OUTP")]

    d += wire_loads(10, [("GP", "2f"), ("GN", "2f"), ("SD", "2f"), ("SO", "2f"),
                         ("DIVP", "3f"), ("DIVN", "3f"), ("OUTP", "3f"), ("OUTN", "3f")])
    ports = [("TP", "in"), ("TN", "in"), ("IB_BUF", "in"), ("DIVP", "out"), ("DIVN", "out"),
             ("OUTP", "out"), ("OUTN", "out"), ("VDD", "inout"), ("VSS", "inout")]
    write("vcobuf", ports, d, [JUNCTION])


if __name__ == "__main__":
    coil()
    vco()
    bias()
    vcobuf()

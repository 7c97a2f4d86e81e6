import math
import re

import pytest

from bench import spice

DECK = spice.ROOT / "bench" / "startup.sp"
BIAS_PORTS = "EN IB_VCO IB_BUF IB_DIV IB_RET IB_CP VMID VLO VHI VBVAR VDD VSS"
CP_PORTS = "UP UPB DN DNB GATE OFFEN T0 T1 T2 T3 PLO PMID PHI VLO VMID VHI OUT IB VCC VDD VSS"


def stand_ins(tau, pump):
    """A bias whose IB_CP follows EN through an RC of tau, and a pump given as its body."""
    return "\n".join([
        f".subckt bias {BIAS_PORTS}",
        "Rb EN IB_CP 10k",
        f"Cb IB_CP VSS {tau / 10e3}",
        "Rmid VDD VMID 10k", "Rlo VMID VLO 10k", "Rhi VLO VHI 10k", "Rend VHI VSS 10k",
        "Rvar VDD VBVAR 10k",
        ".ends bias",
        f".subckt cp {CP_PORTS}",
        pump,
        ".ends cp",
    ])


def run_bench(tmp_path, tau, pump="Gup VCC OUT IB VSS 1m"):
    title, rest = DECK.read_text().split("\n", 1)
    rest = rest.replace("$ROOT", str(spice.ROOT))
    deck = "\n".join([title, spice.header_for_hand_runs("tt"), stand_ins(tau, pump), rest])
    return spice.run(deck, tmp_path, "startup")


def figures(log):
    return {name: float(value) for name, value in re.findall(r"^(startup_ns|pump_current_ua)\s*=\s*(\S+)", log, re.M)}


def test_rc_bias_reaches_half_at_tau_ln2(tmp_path):
    # The pump current is 1 mA/V times IB, so half of its 1.2 mA comes 100 ns ln 2 after the
    # middle of the 1 ns en ramp.
    values = figures(run_bench(tmp_path, 100e-9))
    assert values["pump_current_ua"] == pytest.approx(1200, rel=0.01)
    assert values["startup_ns"] == pytest.approx(0.5 + 100 * math.log(2), rel=0.02)


def test_slow_bias_takes_the_long_run(tmp_path):
    log = run_bench(tmp_path, 10e-6)
    assert "running to 2 ms" in log
    assert figures(log)["startup_ns"] == pytest.approx(10e3 * math.log(2), rel=0.02)


@pytest.mark.parametrize("pump", ["Gup OUT VSS IB VSS 1m", "Gup VCC UP IB VSS 1m"],
                         ids=["pump sinking", "output not connected"])
def test_no_current_into_out_gives_no_figure(tmp_path, pump):
    try:
        log = run_bench(tmp_path, 100e-9, pump)
    except spice.SimulationError:
        return
    assert "startup_ns" not in figures(log)

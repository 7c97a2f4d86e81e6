import re

import pytest

from bench import spice

DECK = spice.ROOT / "bench" / "cp.sp"
PORTS = "UP UPB DN DNB GATE OFFEN T0 T1 T2 T3 PLO PMID PHI VLO VMID VHI OUT IB VCC VDD VSS"


def stand_in(body):
    """A cp with the bench's ports and the given body; IB gets a path so the bias source has a load."""
    return "\n".join([f".subckt cp {PORTS}", "Rib IB VSS 5k", body, ".ends cp"])


def run_bench(tmp_path, body):
    title, rest = DECK.read_text().split("\n", 1)
    rest = rest.replace("$PDK_ROOT", str(spice.PDK_ROOT))
    deck = "\n".join([title, spice.header_for_hand_runs("tt"), stand_in(body), rest])
    return spice.run(deck, tmp_path, "cp")


def figures(log):
    return {name: float(value) for name, value in re.findall(r"^(slope\w*)\s*=\s*(\S+)", log, re.M)}


def test_resistor_from_up_gives_vdd_over_r(tmp_path):
    # Charge into OUT is (vdd w - level T) / R a period, so every slope is vdd / R = 120 uA.
    values = figures(run_bench(tmp_path, "Rup UP OUT 10k"))
    for tag in ("030", "060", "090"):
        assert values[f"slope_{tag}_ua"] == pytest.approx(120.0, rel=0.02)
        assert values[f"slope_var_{tag}_pct"] < 0.5
    assert values["slope_var_pct"] == max(values[f"slope_var_{tag}_pct"] for tag in ("030", "060", "090"))


def test_worst_of_three_unequal_levels(tmp_path):
    # A diode beside the resistor conducts more as OUT falls, so each level has its own slope
    # and spread, and the worst is picked from three unequal values.
    body = "\n".join(["Rup UP OUT 20k", "Dup UP mid dstand", "Rmid mid OUT 20k",
                      ".model dstand d is=1e-14 n=1"])
    values = figures(run_bench(tmp_path, body))
    levels = [values[f"slope_var_{tag}_pct"] for tag in ("030", "060", "090")]
    assert len(set(levels)) == 3
    assert values["slope_var_pct"] == max(levels)
    assert values["slope_030_ua"] > values["slope_090_ua"]


def test_output_not_connected_gives_no_figure(tmp_path):
    try:
        log = run_bench(tmp_path, "Rup UP UPB 10k")
    except spice.SimulationError:
        return
    assert "slope_var_pct" not in figures(log)

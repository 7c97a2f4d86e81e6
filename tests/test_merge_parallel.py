import re
import subprocess
import sys
from pathlib import Path

import pytest

from layout import merge_parallel

ROOT = Path(__file__).resolve().parent.parent

CASE = ROOT / "tests" / "cases" / "extract" / "fingers.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("XM"):
            fields = line.split()
            values = {name: float(value) for name, value in (item.split("=") for item in fields[6:])}
            found[tuple(fields[1:6]) + (round(values["l"] * 1e9),)] = values
    return found


def test_fingers_merge_with_their_own_orientation():
    text, fingers, count, dropped = merge_parallel.merge(CASE.read_text())
    found = devices(text)
    assert (fingers, count, dropped) == (8, 4, 1)

    # Three 2 um fingers, one of them drawn source first: m = 3, and the drain side keeps
    # 0.2 pF of area a finger.
    nmos = found[("Y", "A", "n1", "VSS", "sg13_lv_nmos", 130)]
    assert nmos["m"] == 3 and nmos["w"] == pytest.approx(2e-6)
    assert nmos["ad"] == pytest.approx(0.2e-12) and nmos["as"] == pytest.approx(0.4e-12)
    assert nmos["pd"] == pytest.approx(1e-6) and nmos["ps"] == pytest.approx(2e-6)

    # Unequal fingers add their widths and areas into one device.
    pmos = found[("VDD", "B", "Y", "VDD", "sg13_lv_pmos", 130)]
    assert pmos["m"] == 1 and pmos["w"] == pytest.approx(4e-6)
    assert pmos["ad"] == pytest.approx(0.9e-12) and pmos["ps"] == pytest.approx(4.5e-6)


def test_dummy_on_one_net_keeps_its_own_junction():
    # Magic gave the first finger the net's Metal1 area (40.6 pF and 321 um) on one side.
    found = devices(merge_parallel.merge(CASE.read_text())[0])
    dummy = found[("n1", "B", "n1", "VSS", "sg13_lv_nmos", 130)]
    assert dummy["m"] == 2
    assert dummy["ad"] == pytest.approx(0.64e-12) and dummy["as"] == pytest.approx(0.64e-12)
    assert dummy["pd"] == pytest.approx(4.34e-6) and dummy["ps"] == pytest.approx(4.34e-6)


def test_other_length_stays_apart():
    found = devices(merge_parallel.merge(CASE.read_text())[0])
    long = [sizes for key, sizes in found.items() if sizes["l"] == pytest.approx(0.5e-6)]
    assert len(long) == 1 and long[0]["m"] == 1


def test_shorted_dummy_and_zero_coupling_go():
    text = merge_parallel.merge(CASE.read_text())[0]
    assert "VSS VSS VSS VSS" not in text
    assert re.search(r"^C0 Y VSS 1.5f$", text, re.M)
    assert not re.search(r"^C1 ", text, re.M)


def test_missing_ends_fails():
    text = CASE.read_text().replace(".ends", "")
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(text)


def test_unread_device_fails():
    text = CASE.read_text().replace("X6 Y A n1 VSS sg13_lv_nmos", "X6 Y A n1 VSS sg13_lv_xmos")
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(text)


def test_garbled_size_fails():
    text = CASE.read_text().replace("w=3u", "w=three")
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(text)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "layout.merge_parallel",
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0 and "none.spice" in result.stderr
    assert not (tmp_path / "out.spice").exists()

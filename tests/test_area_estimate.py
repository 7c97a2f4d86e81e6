import pathlib

import pytest

from layout import area_estimate

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "area"


def write(folder, text, name="block.spice"):
    path = folder / name
    path.write_text(".subckt block A B VSS\n" + text + "\n.ends\n")
    return path


# KNOWN AREAS

def test_tiny_block_by_kind():
    areas = area_estimate.block_area(CASES / "tiny.spice")

    # M1: 2 x (1.5 + 0.5) x 2 copies, M2: two 2 um fingers, 2 x (2 x 1.0 + 0.5)
    assert areas["mos"] == pytest.approx(8.0 + 5.0)
    assert areas["rppd"] == pytest.approx(1 * (8 + 2))
    assert areas["mim"] == pytest.approx(300.0)
    assert areas["hbt"] == pytest.approx(40 + 2 * 10)
    assert areas["coil"] == 0.0

    expected = 83 * area_estimate.DEVICE_ALLOWANCE + 300 * area_estimate.CAPACITOR_ALLOWANCE
    assert areas["total"] == pytest.approx(expected)


def test_numbers_with_suffixes():
    assert area_estimate.value("0.8n") == pytest.approx(0.8e-9)
    assert area_estimate.value("29.4e-6") == pytest.approx(29.4e-6)
    assert area_estimate.value("2u") == pytest.approx(2e-6)
    assert area_estimate.value("1meg") == pytest.approx(1e6)
    assert area_estimate.value("60f") == pytest.approx(60e-15)


def test_continuation_line_is_joined(tmp_path):
    path = write(tmp_path, "XM1 A B VSS VSS sg13_lv_nmos\n+ w=2u l=1u m=2")
    assert area_estimate.block_area(path)["mos"] == pytest.approx(8.0)


def test_coil_inductance_by_hand():
    # 200 um across, two 10 um turns 2.1 um apart: inner 155.8 um, fill 0.1242
    assert area_estimate.coil_inductance(200.0) == pytest.approx(1.3956e-9, rel=1e-3)


def test_coil_diameter_inverts_the_inductance():
    diameter = area_estimate.coil_diameter(1.6e-9)
    assert 210 < diameter < 230
    assert area_estimate.coil_inductance(diameter) == pytest.approx(1.6e-9, rel=1e-4)
    assert area_estimate.coil_diameter(3.2e-9) > 1.5 * diameter


def test_coil_netlist_sums_both_halves():
    areas = area_estimate.block_area(CASES / "winding.spice")
    assert areas["inductance"] == pytest.approx(1.6e-9)
    assert areas["mos"] == areas["mim"] == 0.0
    assert areas["total"] == pytest.approx((areas["diameter"] + 2 * area_estimate.COIL_KEEPOUT) ** 2)


def test_copies_and_drawn_area(monkeypatch):
    monkeypatch.setitem(area_estimate.COPIES, "tiny", 3)
    rows = {row["cell"]: row for row in area_estimate.estimate(CASES, {"winding": 5000.0})}
    tiny = area_estimate.block_area(CASES / "tiny.spice")["total"]

    assert rows["tiny"]["block"] == pytest.approx(3 * tiny)
    assert rows["winding"]["block"] == 5000.0
    assert rows["winding"]["source"] == "drawn"
    assert rows["winding"]["estimate"] > 5000.0


def test_table_total(capsys):
    assert area_estimate.main(["--netlists", str(CASES)]) == 0
    printed = capsys.readouterr().out
    rows = area_estimate.estimate(CASES)
    total = printed.splitlines()[len(rows) + 3]
    assert total.split() == ["total", f"{sum(row['block'] for row in rows):.0f}"]
    assert "1.60 nH" in printed


# MISSING AND GARBLED INPUT

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(area_estimate.AreaError, match="no netlist"):
        area_estimate.block_area(tmp_path / "absent.spice")


def test_empty_folder_fails(tmp_path, capsys):
    with pytest.raises(area_estimate.AreaError, match="no netlist"):
        area_estimate.estimate(tmp_path)
    assert area_estimate.main(["--netlists", str(tmp_path)]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_drawn_cell_without_netlist_fails():
    with pytest.raises(area_estimate.AreaError, match="without a netlist"):
        area_estimate.estimate(CASES, {"cp": 8425.0})


@pytest.mark.parametrize("line, message", [
    ("XM1 A B VSS VSS sg13_lv_nmos w=abc l=1u", "not a number"),
    ("XM1 A B VSS VSS sg13_lv_nmos l=1u", "has no w"),
    ("XR1 A B VSS rppd w=-1u l=8u", "not positive"),
    ("XU1 A B VDD VSS sg13g2_inv_1", "no footprint rule"),
])
def test_garbled_device_fails(tmp_path, line, message):
    with pytest.raises(area_estimate.AreaError, match=message):
        area_estimate.block_area(write(tmp_path, line))


def test_netlist_without_subcircuit_fails(tmp_path):
    path = tmp_path / "loose.spice"
    path.write_text("XM1 A B VSS VSS sg13_lv_nmos w=1u l=1u\n")
    with pytest.raises(area_estimate.AreaError, match="no .subckt"):
        area_estimate.block_area(path)


def test_bad_drawn_option_fails():
    with pytest.raises(SystemExit):
        area_estimate.main(["--netlists", str(CASES), "--drawn", "winding"])

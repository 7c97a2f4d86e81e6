import numpy as np
import pytest

from bench import spice


def write_raw(path, names, rows, flags="real"):
    header = [
        "Title: known answer",
        "Date: none",
        "Plotname: Transient Analysis",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows)}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    data = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\n").encode() + data)


def test_raw_reader_keeps_columns_apart(tmp_path):
    path = tmp_path / "known.raw"
    write_raw(path, ["time", "v(a)", "v(b)"], [[0.0, 1.0, -1.0], [1e-9, 2.0, -2.0]])
    vectors = spice.read_raw(path)
    assert vectors["time"] == pytest.approx([0.0, 1e-9])
    assert vectors["a"] == pytest.approx([1.0, 2.0])
    assert vectors["v(b)"] == pytest.approx([-1.0, -2.0])


def test_raw_reader_refuses_a_cut_file(tmp_path):
    path = tmp_path / "cut.raw"
    write_raw(path, ["time", "v(a)"], [[0.0, 1.0], [1e-9, 2.0]])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(ValueError):
        spice.read_raw(path)


def test_raw_reader_refuses_text(tmp_path):
    path = tmp_path / "text.raw"
    path.write_text("not a raw file\n")
    with pytest.raises(ValueError):
        spice.read_raw(path)


def test_ngspice_divider_gives_known_voltage(tmp_path):
    deck = "\n".join([
        "resistive divider",
        "v1 a 0 1.2",
        "r1 a b 1k",
        "r2 b 0 3k",
        ".control",
        "set filetype=binary",
        "op",
        "write divider.raw v(b)",
        ".endc",
        ".end",
    ])
    spice.run(deck, tmp_path, "divider")
    assert spice.read_raw(tmp_path / "divider.raw")["b"][0] == pytest.approx(0.9)


def test_ngspice_error_raises(tmp_path):
    deck = "broken deck\nr1 a 0 nosuchvalue\n.tran 1n 1u\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "broken")


@pytest.mark.simulator
def test_a_logic_library_that_does_not_load_fails(tmp_path):
    deck = "\n".join([
        "logic library missing",
        "vclk clk 0 pulse(0 1.2 1n 50p 50p 5n 10n)",
        "abridge [clk] [d_clk] level",
        ".model level adc_bridge in_low=0.6 in_high=0.6",
        "alogic [d_clk] [d_out] missing",
        '.model missing d_cosim simulation="ivlng" sim_args=["' + str(tmp_path / "Lib/none.vvp") + '"]',
        "adac [d_out] [out] level_out",
        ".model level_out dac_bridge out_low=0 out_high=1.2",
        ".tran 100p 20n",
        ".end",
    ])
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "missing")

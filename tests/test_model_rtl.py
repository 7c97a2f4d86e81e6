import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from model import loop, mash, search
from model.checks import ModelError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CLOCKS = 3000
WORDS = (1365, 1, 4095, 2048, 819, 0)

BENCH = """\
`timescale 1ps/1ps
module tb;
  logic clk = 1'b0, rst_n = 1'b0, en = 1'b1;
  logic [11:0] frac;
  logic signed [3:0] y;
  int word, clocks;
  sikor_mash dut (.clk(clk), .rst_n(rst_n), .en(en), .frac(frac), .y(y));
  always #5000 clk = ~clk;
  initial begin
    if (!$value$plusargs("frac=%d", word)) $fatal(1, "no frac");
    if (!$value$plusargs("clocks=%d", clocks)) $fatal(1, "no clocks");
    frac = word[11:0];
    #12000 rst_n = 1'b1;
    repeat (clocks) begin
      @(posedge clk);
      #1 $display("y %0d", y);
    end
    $finish;
  end
endmodule
"""


TRIM_BENCH = """\
`timescale 1ps/1ps
module tb;
  logic [14:0] lo, mid, hi;
  logic [3:0] code;
  int a, b, c, handle;
  sikor_trim dut (.count_lo(lo), .count_mid(mid), .count_hi(hi), .code(code));
  initial begin
    handle = $fopen("counts.txt", "r");
    while ($fscanf(handle, "%d %d %d", a, b, c) == 3) begin
      lo = a[14:0]; mid = b[14:0]; hi = c[14:0];
      #1 $display("code %0d", code);
    end
    $finish;
  end
endmodule
"""


def compile_bench(folder, text, source):
    (folder / "tb.sv").write_text(text)
    image = folder / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tb", "-o", str(image), str(folder / "tb.sv"),
                    str(ROOT / source)], check=True, capture_output=True, text=True)
    return image


def need_icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")


@pytest.fixture(scope="module")
def rtl_mash(tmp_path_factory):
    need_icarus()
    image = compile_bench(tmp_path_factory.mktemp("mash"), BENCH, "rtl/sikor_mash.sv")

    def run(word, clocks=CLOCKS):
        result = subprocess.run(["vvp", "-n", str(image), f"+frac={word}", f"+clocks={clocks}"],
                                check=True, capture_output=True, text=True)
        values = [int(line.split()[1]) for line in result.stdout.splitlines() if line.startswith("y ")]
        assert len(values) == clocks, result.stdout[-500:]
        return np.array(values)

    return run


@pytest.mark.simulator
@pytest.mark.parametrize("word", WORDS)
def test_model_matches_rtl_cycle_by_cycle(rtl_mash, word):
    expected = rtl_mash(word)
    assert np.array_equal(mash.sequence(word, CLOCKS), expected)


@pytest.mark.simulator
def test_a_first_order_accumulator_differs_from_rtl(rtl_mash):
    expected = rtl_mash(1365)
    carries = np.diff(np.floor(np.arange(CLOCKS + 1) * 1365 / 4096)).astype(int)
    assert not np.array_equal(carries, expected)


@pytest.mark.simulator
def test_trim_table_matches_rtl(tmp_path):
    need_icarus()
    image = compile_bench(tmp_path, TRIM_BENCH, "rtl/sikor_trim.sv")

    # counts of a parabola about the window count, gains 30 to 110 counts a step
    cases = []
    for gain in np.arange(30.0, 110.0, 0.37):
        for bend, offset in ((0.0, 0.0), (-3.0, 20.0), (2.0, -35.0)):
            mid = search.CALIBRATION_WINDOW + offset
            cases.append((int(round(mid - gain + bend)), int(round(mid)), int(round(mid + gain + bend))))
    cases.append((8200, 8190, 8150))
    (tmp_path / "counts.txt").write_text("".join(f"{a} {b} {c}\n" for a, b, c in cases))
    result = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, check=True,
                            capture_output=True, text=True)
    codes = [int(line.split()[1]) for line in result.stdout.splitlines() if line.startswith("code ")]
    assert len(codes) == len(cases)
    model_codes = [loop.trim_for_counts(search.calibration_slope(*case)) for case in cases]
    assert model_codes == codes
    assert codes[-1] == 15 and min(codes) == 0


def test_mean_and_range():
    for word in (1365, 7, 4093, 2049):
        y = mash.sequence(word, 4 * 4096)
        assert y.min() >= -3 and y.max() <= 4
        assert y.sum() == pytest.approx(4 * word, abs=4)


def test_accumulated_phase_is_bounded_third_order():
    y = mash.sequence(1365, 20000)
    phase = np.cumsum(y - 1365 / 4096)
    assert np.ptp(phase) < 6
    # second sum of a MASH 1-1-1 stays bounded, a MASH 1-1 would not
    assert np.ptp(np.cumsum(phase - phase.mean())) < 4096


def test_ratios_follow_int25():
    assert np.array_equal(mash.ratios(819, 1, 50), 25 + mash.sequence(819, 50))


@pytest.mark.parametrize("word", [-1, 4096, 1.5, "1365", None, True])
def test_garbled_word_fails(word):
    with pytest.raises(ModelError):
        mash.Mash(word)

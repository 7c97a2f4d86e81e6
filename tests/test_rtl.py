import pathlib
import re
import subprocess

import numpy as np
import pytest

from bench import spice, waves

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "tests/cases/cosim_mash.sp"
MODEL = ROOT / "build/cosim/sikor_cosim.vvp"
RUN = ROOT / "build/cosim/run"
LEVEL = 0.6
CYCLES = 200
TARGET = 24 + 1365 / 4096

# Over any run of consecutive cycles, the ratio's sum differs from its ideal by the
# first accumulator's change over 4096 (under 1 count), the change of the second
# stage's carry (at most 1) and the change of the third stage's first difference
# (at most 2), so by less than 4 counts.
SUM_BOUND = 4.0

SUMMARY = re.compile(r"^(\w+): (\d+) passed, (\d+) failed$", re.MULTILINE)
FAILURES = re.compile(r"^failures = (\d+)$", re.MULTILINE)


# MEASUREMENTS
def sampled_ratios(vectors, level=LEVEL):
    """Ratio 16 + P of every whole divider cycle after en rises.

    P is read halfway between the rising edge that set it and the next rising edge.
    """
    try:
        time = vectors["time"]
        div = vectors["div"]
        enable = vectors["en"]
        bits = [np.asarray(vectors[f"p{index}"], dtype=float) for index in range(4)]
    except KeyError as error:
        raise waves.MeasurementError(f"vector {error} missing") from error
    starts = waves.crossings(time, enable, level, "rise")
    if starts.size == 0:
        raise waves.MeasurementError("en never rises")
    edges = waves.crossings(time, div, level, "rise")
    edges = edges[edges > starts[0]]
    if edges.size < 2:
        raise waves.MeasurementError("fewer than two divider edges after enable")
    samples = 0.5 * (edges[:-1] + edges[1:])
    modulus = np.zeros(samples.size, dtype=int)
    for index, bit in enumerate(bits):
        if bit.shape != np.shape(time) or not np.all(np.isfinite(bit)):
            raise waves.MeasurementError(f"p{index} does not match the time vector")
        value = np.interp(samples, time, bit)
        if np.any(np.abs(value - level) < 0.4):
            raise waves.MeasurementError(f"p{index} is between levels at a sampling point")
        modulus += (value > level).astype(int) << index
    return 16 + modulus


def worst_window_error(values, target):
    """Largest |sum - count * target| over every run of consecutive values."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise waves.MeasurementError("need a non-empty 1-D sequence of finite values")
    running = np.concatenate(([0.0], np.cumsum(values - target)))
    return float(running.max() - running.min())


def bench_summary(text):
    """Passed and failed counts of each bench from the lines that make rtl prints."""
    found = SUMMARY.findall(text)
    if not found:
        raise ValueError("no 'bench: N passed, N failed' line in the output")
    counts = {}
    for bench, passed, failed in found:
        if bench in counts:
            raise ValueError(f"bench {bench} reported twice")
        counts[bench] = (int(passed), int(failed))
    return counts


# MEASUREMENT TESTS
def synthetic(sequence, enable_at=3e-9, period=10e-9, step=0.05e-9, setup=0.1e-9):
    cycles = len(sequence) + 2
    time = np.arange(0, cycles * period, step)
    first = 5e-9
    phase = np.mod(time - first, period)
    div = np.where((time >= first) & (phase < period / 2), 1.2, 0.0)
    enable = np.where(time >= enable_at, 1.2, 0.0)
    vectors = {"time": time, "div": div, "en": enable}
    index = np.floor((time - first - setup) / period).astype(int)
    codes = np.where(index >= 0, np.array(list(sequence) + [0] * 3)[np.clip(index, 0, None)], 0)
    for bit in range(4):
        vectors[f"p{bit}"] = np.where((codes >> bit) & 1, 1.2, 0.0)
    return vectors


def test_sampled_ratios_reads_the_code_set_by_each_edge():
    sequence = [5, 13, 8, 6, 12]
    ratios = sampled_ratios(synthetic(sequence))
    assert list(ratios[:len(sequence)]) == [21, 29, 24, 22, 28]


def test_sampled_ratios_skips_cycles_before_enable():
    ratios = sampled_ratios(synthetic([5, 13, 8, 6, 12], enable_at=21e-9))
    assert list(ratios[:3]) == [24, 22, 28]


def test_sampled_ratios_rejects_garbled_input():
    vectors = synthetic([5, 13, 8])
    missing = dict(vectors)
    del missing["p2"]
    with pytest.raises(waves.MeasurementError):
        sampled_ratios(missing)
    middle = dict(vectors, p1=np.full_like(vectors["time"], 0.6))
    with pytest.raises(waves.MeasurementError):
        sampled_ratios(middle)
    never = dict(vectors, en=np.zeros_like(vectors["time"]))
    with pytest.raises(waves.MeasurementError):
        sampled_ratios(never)
    for name in ("div", "p3"):
        broken = dict(vectors, **{name: vectors[name][:-1]})
        with pytest.raises(waves.MeasurementError):
            sampled_ratios(broken)


def test_worst_window_error_known_values():
    assert worst_window_error([24, 26, 26, 24], 25) == pytest.approx(2.0)
    assert worst_window_error([24, 24, 26, 26], 25) == pytest.approx(2.0)
    assert worst_window_error([26, 26, 24, 24], 25) == pytest.approx(2.0)
    assert worst_window_error([25, 25, 25], 24) == pytest.approx(3.0)
    assert worst_window_error([25, 25, 25], 26) == pytest.approx(3.0)


def test_worst_window_error_rejects_garbled_input():
    for values in ([], [24.0, np.nan], [[24, 25]]):
        with pytest.raises(waves.MeasurementError):
            worst_window_error(values, 24)


def test_bench_summary_reads_every_bench():
    text = "FAIL something\ntb_mash: 3 passed, 1 failed\ntb_reset: 56 passed, 0 failed\n"
    assert bench_summary(text) == {"tb_mash": (3, 1), "tb_reset": (56, 0)}
    with pytest.raises(ValueError):
        bench_summary("tb_mash: 71 passed\n")
    with pytest.raises(ValueError):
        bench_summary("")
    with pytest.raises(ValueError):
        bench_summary("tb_mash: 1 passed, 0 failed\ntb_mash: 2 passed, 0 failed\n")


# SIMULATIONS
def make(target):
    return subprocess.run(["make", "--no-print-directory", target], cwd=ROOT,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, timeout=120)


@pytest.mark.simulator
def test_cosim_ratio_averages_the_channel():
    built = make("cosim")
    assert built.returncode == 0, built.stdout
    assert MODEL.is_file()

    # A missing model makes ngspice wait forever, so the run has a time limit.
    raw = RUN / "cosim_mash.raw"
    raw.unlink(missing_ok=True)
    log = spice.run(DECK.read_text(), RUN, "cosim_mash", timeout=30)
    assert "mismatched" not in log, "vector widths of the deck and the model differ"
    ratios = sampled_ratios(spice.read_raw(raw))

    assert ratios.size == CYCLES
    assert ratios.min() >= 21 and ratios.max() <= 29
    assert worst_window_error(ratios, TARGET) < SUM_BOUND
    assert abs(ratios.mean() - TARGET) < SUM_BOUND / CYCLES


@pytest.mark.simulator
def test_rtl_bench_passes():
    done = make("rtl")
    counts = bench_summary(done.stdout)
    assert done.returncode == 0, done.stdout
    assert set(counts) == {"tb_mash", "tb_reset"}
    for passed, failed in counts.values():
        assert failed == 0 and passed > 0


# LOGIC BENCH RECIPE
# The recipe of make logic-bench runs on small benches in tests/cases: one with two failed
# checks, one that stops on a fatal error, one that prints no count and one with no check.
def recipe(*benches):
    command = ["make", "-s", "--no-print-directory", "logic-bench", "BENCH_FOLDER=tests/cases",
               "BENCH_BUILD=build/rtl/recipe", "LOGIC_BENCHES=" + " ".join(benches)]
    return subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, timeout=120)


@pytest.mark.simulator
def test_logic_bench_sums_the_failed_checks():
    done = recipe("tb_two_failed", "tb_two_failed")
    assert done.returncode == 0, done.stdout
    assert FAILURES.findall(done.stdout) == ["4"]


@pytest.mark.simulator
@pytest.mark.parametrize("broken", ["tb_crash", "tb_silent", "tb_nothing", "tb_absent"])
def test_logic_bench_fails_when_a_bench_does_not_finish(broken):
    done = recipe("tb_two_failed", broken)
    assert done.returncode != 0, done.stdout
    assert not FAILURES.findall(done.stdout)


def hold_release(vectors, start, level=LEVEL):
    """Time at which hold_pfd falls after start; it must be high at start and fall once."""
    time = vectors["time"]
    if np.interp(start, time, vectors["hold"]) < level:
        raise waves.MeasurementError("hold_pfd is low at enable")
    falls = waves.crossings(time, vectors["hold"], level, "fall")
    rises = waves.crossings(time, vectors["hold"], level, "rise")
    falls, rises = falls[falls > start], rises[rises > start]
    if falls.size != 1 or rises.size != 0:
        raise waves.MeasurementError("hold_pfd must fall once and never rise")
    return falls[0]


def test_hold_release_rejects_a_hold_that_never_falls():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(waves.MeasurementError):
        hold_release({"time": time, "hold": np.full(time.size, 1.2)}, 10e-9)
    with pytest.raises(waves.MeasurementError):
        hold_release({"time": time, "hold": np.zeros(time.size)}, 10e-9)
    pulse = np.where((time > 20e-9) & (time < 40e-9), 0.0, 1.2)
    with pytest.raises(waves.MeasurementError):
        hold_release({"time": time, "hold": pulse}, 10e-9)
    step = np.where(time > 40e-9, 0.0, 1.2)
    assert hold_release({"time": time, "hold": step}, 10e-9) == pytest.approx(40e-9, abs=0.2e-9)


@pytest.mark.simulator
def test_manual_mode_releases_on_a_falling_ph0_edge_after_settling():
    built = make("cosim")
    assert built.returncode == 0, built.stdout
    raw = RUN / "cosim_mash.raw"
    raw.unlink(missing_ok=True)
    log = spice.run(DECK.read_text(), RUN, "cosim_mash", timeout=30)
    assert "mismatched" not in log, "vector widths of the deck and the model differ"
    vectors = spice.read_raw(raw)
    time = vectors["time"]
    enable = waves.crossings(time, vectors["en"], LEVEL, "rise")[0]
    release = hold_release(vectors, enable)
    ph0_rises = waves.crossings(time, vectors["ph0"], LEVEL, "rise")
    ph0_falls = waves.crossings(time, vectors["ph0"], LEVEL, "fall")
    eighth = ph0_rises[ph0_rises > enable][7]
    expected = ph0_falls[ph0_falls > eighth][0]
    assert 0 < release - expected < 0.5e-9

    # offset and clk_out open with the release, the oscillator runs from enable, no preset
    for name in ("off_en", "out_en"):
        rises = waves.crossings(time, vectors[name], LEVEL, "rise")
        assert rises.size == 1 and abs(rises[0] - release) < 0.2e-9, name
    after = time > enable + 1e-9
    assert np.all(vectors["osc_en"][after] > LEVEL)
    assert np.all(vectors["preset_mid"][time > enable] < LEVEL)

    # band 0111 and trim 1000 from the pins
    assert np.all(vectors["band2"][after] > LEVEL)
    assert np.all(vectors["trim3"][after] > LEVEL)

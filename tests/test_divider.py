import re

import numpy as np
import pytest

from bench import divider, spice
from bench.divider import DividerError

PERIOD = 0.4e-9
VDD = 1.2


def clock(count, start=0.0):
    return start + PERIOD * np.arange(count)


def divider_edges(lengths, first=3):
    steps = np.concatenate(([0], np.cumsum(lengths)))
    return PERIOD * (first + steps) + 0.08e-9


def steps(points, stop, step=1e-12):
    """Piecewise-constant waveform from (time, level) points, sampled every step."""
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for start, level in points:
        value[time >= start] = level
    return time, value


def ramps(points, stop, step=1e-12):
    """Linear interpolation through (time, level) points."""
    time = np.arange(0.0, stop, step)
    times, levels = zip(*points)
    return time, np.interp(time, times, levels)


# CYCLE COUNTS

def test_counts_match_ratios():
    lengths = [24, 21, 29, 22]
    counts = divider.cycle_counts(clock(200), divider_edges(lengths))
    assert counts.tolist() == lengths
    assert not np.any(divider.count_errors(counts, np.array(lengths)))


def test_wrong_cycle_is_found():
    expected = np.array([24, 21, 29, 22])
    measured = [24, 21, 28, 23]
    counts = divider.cycle_counts(clock(200), divider_edges(measured))
    assert divider.count_errors(counts, expected).tolist() == [0, 0, -1, 1]


def test_edge_on_a_clock_edge_counts_once():
    edges = np.array([3, 27, 48]) * PERIOD
    assert divider.cycle_counts(clock(100), edges).tolist() == [24, 21]


@pytest.mark.parametrize("clock_edges, div_edges", [
    (clock(100), [1e-9]),
    (clock(100), [2e-9, 1e-9]),
    (clock(100), [1e-9, np.nan]),
    (clock(10), [1e-9, 8e-9]),
    ([], [1e-9, 2e-9]),
])
def test_garbled_edges_raise(clock_edges, div_edges):
    with pytest.raises(DividerError):
        divider.cycle_counts(clock_edges, div_edges)


def test_count_errors_need_matching_lengths():
    with pytest.raises(DividerError):
        divider.count_errors(np.array([24, 21]), np.array([24, 21, 29]))
    with pytest.raises(DividerError):
        divider.count_errors(np.array([], dtype=int), np.array([], dtype=int))
    with pytest.raises(DividerError):
        divider.count_errors(np.array([24.2]), np.array([24]))


# MODULUS BITS

def bit_waves(changes, stop=40e-9):
    """P[3:0] for ratios that take effect at the given times."""
    waves_ = []
    for bit in range(4):
        points = [(time, VDD * ((ratio - 16) >> bit & 1)) for time, ratio in changes]
        waves_.append(steps(points, stop, 10e-12)[1])
    return np.arange(0.0, stop, 10e-12), waves_


def test_ratios_are_read_bit_by_bit():
    time, bits = bit_waves([(0.0, 21), (10e-9, 29), (20e-9, 16), (30e-9, 31)])
    ratios = divider.sampled_ratios(time, bits, [5e-9, 15e-9, 25e-9, 35e-9], VDD)
    assert ratios.tolist() == [21, 29, 16, 31]


def test_expected_lengths_take_p_before_each_starting_edge():
    time, bits = bit_waves([(0.0, 21), (2.3e-9, 29), (10.3e-9, 22), (20.3e-9, 25)])
    edges = [2e-9, 10e-9, 20e-9, 30e-9]
    assert divider.expected_lengths(edges, time, bits, VDD).tolist() == [21, 29, 22]


def test_bit_between_levels_or_outside_the_record_raises():
    time, bits = bit_waves([(0.0, 21)])
    bits[2] = np.full_like(bits[2], VDD / 2)
    with pytest.raises(DividerError):
        divider.sampled_ratios(time, bits, [5e-9], VDD)
    time, bits = bit_waves([(0.0, 21)])
    bits[0] = np.full_like(bits[0], np.nan)
    with pytest.raises(DividerError):
        divider.sampled_ratios(time, bits, [5e-9], VDD)
    time, bits = bit_waves([(0.0, 21)])
    with pytest.raises(DividerError):
        divider.sampled_ratios(time, bits, [50e-9], VDD)
    with pytest.raises(DividerError):
        divider.sampled_ratios(time, bits[:3], [5e-9], VDD)


def test_state_table_steps_through_the_sequence():
    table = divider.state_table((21, 29), lead=24).splitlines()
    assert table == ["0 1s 0s 1s 0s 0 -> 1", "1 1s 0s 1s 1s 0 -> 2", "2 0s 0s 0s 1s 0 -> 2"]


# RUNTS

def test_clean_cmos_clock_has_no_runt():
    time, value = ramps([(0, 0), (1e-9, 0), (1.05e-9, VDD), (2e-9, VDD), (2.05e-9, 0), (3e-9, 0)], 3e-9)
    assert divider.cmos_runts(time, value, VDD).size == 0


def test_cmos_runts_high_and_low_in_either_order():
    high_runt = [(0, 0), (1e-9, 0), (1.05e-9, 0.6), (1.1e-9, 0), (2e-9, 0), (2.05e-9, VDD), (3e-9, VDD)]
    low_runt = [(3.5e-9, VDD), (3.55e-9, 0.6), (3.6e-9, VDD), (4e-9, VDD)]
    time, value = ramps(high_runt + low_runt, 4e-9)
    runts = divider.cmos_runts(time, value, VDD)
    assert runts == pytest.approx([1.05e-9 * 0.3 / 0.5 + 1e-9 * 0.2 / 0.5, 3.5e-9 + 0.05e-9 * 0.6], abs=2e-12)
    time, value = ramps([(0, VDD), (1e-9, VDD), (1.05e-9, 0.6), (1.1e-9, VDD), (2e-9, VDD)], 2e-9)
    assert divider.cmos_runts(time, value, VDD) == pytest.approx([1.0e-9 + 0.05e-9 * 0.6], abs=2e-12)


def test_cmos_pulse_past_both_thresholds_is_no_runt():
    time, value = ramps([(0, 0), (1e-9, 0), (1.05e-9, 0.75 * VDD), (1.1e-9, 0), (2e-9, 0)], 2e-9)
    assert divider.cmos_runts(time, value, VDD).size == 0
    time, value = ramps([(0, 0), (1e-9, 0), (1.05e-9, 0.65 * VDD), (1.1e-9, 0), (2e-9, 0)], 2e-9)
    assert divider.cmos_runts(time, value, VDD).size == 1


def test_cmos_runts_refuse_garbled_input():
    with pytest.raises(DividerError):
        divider.cmos_runts([0, 1e-9], [0, np.nan], VDD)
    with pytest.raises(DividerError):
        divider.cmos_runts([0, 1e-9, 2e-9], [0, 1], VDD)
    with pytest.raises(DividerError):
        divider.cmos_runts([0, 1e-9], [0, 1], 0.0)


def cml(levels, width=0.4e-9, edge=0.04e-9):
    """Differential pulses of the given peaks, each width long, crossing zero between them."""
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels):
        points += [(index * width + edge, level), ((index + 1) * width, level)]
    return ramps(points, len(levels) * width)


def test_cml_runt_under_half_the_swing_is_found():
    time, value = cml([-0.4, 0.4, -0.4, 0.15, -0.4, 0.4, -0.4])
    runts = divider.cml_runts(time, value)
    assert runts.size == 1
    assert 1.2e-9 < runts[0] < 1.25e-9
    time, value = cml([-0.4, 0.4, -0.4, 0.25, -0.4, 0.4, -0.4])
    assert divider.cml_runts(time, value).size == 0


def test_cml_low_runt_is_found_as_well():
    time, value = cml([0.4, -0.4, 0.4, -0.1, 0.4, -0.4, 0.4])
    assert divider.cml_runts(time, value).size == 1


def test_cml_runts_refuse_a_signal_without_pulses():
    time, value = cml([-0.4, -0.4, -0.4])
    with pytest.raises(DividerError):
        divider.cml_runts(time, value)


# DELAY AND P WINDOW

def test_divider_delay_is_taken_from_the_retiming_edge():
    edges = clock(50)
    rises = [10 * PERIOD + 0.25e-9, 30 * PERIOD + 0.25e-9]
    div = [11 * PERIOD + 0.17e-9, 31 * PERIOD + 0.19e-9]
    assert divider.divider_delays(edges, rises, div) == pytest.approx([0.17e-9, 0.19e-9])


def test_divider_edge_before_its_retiming_edge_raises():
    edges = clock(50)
    with pytest.raises(DividerError):
        divider.divider_delays(edges, [10 * PERIOD + 0.25e-9], [10 * PERIOD + 0.3e-9])
    with pytest.raises(DividerError):
        divider.divider_delays(edges, [10 * PERIOD], [5 * PERIOD])


def test_first_latch_after_each_divider_edge():
    div = [0.0, 10e-9, 20e-9]
    latches = [8e-9, 3e-9, 6e-9, 14e-9, 12.5e-9]
    assert divider.first_latch(div, latches) == pytest.approx([3e-9, 2.5e-9])
    with pytest.raises(DividerError):
        divider.first_latch(div, [3e-9])


def test_write_delays_from_the_last_divider_edge():
    assert divider.write_delays([0.0, 10e-9], [10.3e-9, 0.1e-9]) == pytest.approx([0.1e-9, 0.3e-9])
    with pytest.raises(DividerError):
        divider.write_delays([1e-9], [0.5e-9])
    with pytest.raises(DividerError):
        divider.write_delays([1e-9], [])


# RETIMING MARGIN

def test_pulse_slacks_take_the_worse_edge_of_each_pulse():
    edges = clock(40)
    rises = [10 * PERIOD + 0.28e-9, 20 * PERIOD + 0.05e-9]
    falls = [11 * PERIOD + 0.30e-9, 21 * PERIOD + 0.25e-9]
    setup, hold = divider.pulse_slacks(edges, rises, falls)
    assert setup == pytest.approx([0.10e-9, 0.15e-9])
    assert hold == pytest.approx([0.28e-9, 0.05e-9])


def test_pulse_slacks_refuse_unpaired_edges():
    edges = clock(40)
    with pytest.raises(DividerError):
        divider.pulse_slacks(edges, [4e-9, 6e-9], [5e-9])
    with pytest.raises(DividerError):
        divider.pulse_slacks(edges, [4e-9], [3.9e-9])


def q_pulse(up, down, stop=3e-9, edge=20e-12, low=-0.4, high=0.4):
    return ramps([(0, low), (up - edge / 2, low), (up + edge / 2, high), (down - edge / 2, high),
                  (down + edge / 2, low), (stop, low)], stop)


def test_clock_to_q_of_a_known_pulse():
    time, q = q_pulse(1.25e-9, 1.66e-9)
    rise, fall = divider.clock_to_q(time, q, 1.2e-9, 1.6e-9, 0.5e-9, PERIOD)
    assert rise == pytest.approx(50e-12, abs=1e-12)
    assert fall == pytest.approx(60e-12, abs=1e-12)


def test_clock_to_q_of_a_pulse_taken_at_another_edge_is_infinite():
    time, q = q_pulse(0.85e-9, 1.26e-9)
    assert divider.clock_to_q(time, q, 1.2e-9, 1.6e-9, 0.5e-9, PERIOD) == (np.inf, np.inf)
    time, q = q_pulse(1.25e-9, 2.1e-9)
    assert divider.clock_to_q(time, q, 1.2e-9, 1.6e-9, 0.5e-9, PERIOD) == (np.inf, np.inf)


def test_clock_to_q_of_a_runt_is_infinite():
    time, q = q_pulse(1.25e-9, 1.66e-9, high=0.15)
    assert divider.clock_to_q(time, q, 1.2e-9, 1.6e-9, 0.5e-9, PERIOD) == (np.inf, np.inf)


def test_clock_to_q_refuses_bad_input():
    time, q = q_pulse(1.25e-9, 1.66e-9)
    with pytest.raises(DividerError):
        divider.clock_to_q(time, q, 1.6e-9, 1.2e-9, 0.5e-9, PERIOD)
    with pytest.raises(DividerError):
        divider.clock_to_q(time, -q, 1.2e-9, 1.6e-9, 0.5e-9, PERIOD)
    with pytest.raises(DividerError):
        divider.clock_to_q(time, q[:-1], 1.2e-9, 1.6e-9, 0.5e-9, PERIOD)


def test_reference_is_the_clean_delay_in_the_middle():
    delays = [-300e-12, -200e-12, -100e-12, 0.0, 100e-12, 200e-12]
    rise = [np.inf, 70e-12, 55e-12, 56e-12, 80e-12, np.inf]
    fall = [np.inf, 65e-12, 57e-12, 58e-12, 90e-12, np.inf]
    assert divider.reference_clock_to_q(delays, rise, fall) == pytest.approx((55e-12, 57e-12))
    with pytest.raises(DividerError):
        divider.reference_clock_to_q(delays, [np.inf] * 6, fall)


def test_pushout_keeps_rise_and_fall_apart():
    rise = np.array([50e-12, 60e-12])
    fall = np.array([100e-12, 100e-12])
    assert divider.pushouts(rise, fall, (50e-12, 100e-12)) == pytest.approx([0.0, 0.2])
    assert divider.pushouts(rise, fall, (100e-12, 50e-12)) == pytest.approx([1.0, 1.0])
    with pytest.raises(DividerError):
        divider.pushouts(rise, fall[:1], (50e-12, 100e-12))
    with pytest.raises(DividerError):
        divider.pushouts(rise, fall, (np.inf, 100e-12))
    with pytest.raises(DividerError):
        divider.pushouts(np.array([np.nan, 1e-12]), fall, (50e-12, 100e-12))


def test_boundaries_interpolate_both_sides():
    delays = np.array([-200, -150, -100, 0, 50, 100]) * 1e-12
    pushout = np.array([np.inf, 0.20, 0.05, 0.0, 0.04, 0.16])
    early, late, early_bracket, late_bracket = divider.boundaries(delays, pushout)
    assert early == pytest.approx(-100e-12 - 50e-12 * (0.10 - 0.05) / (0.20 - 0.05))
    assert late == pytest.approx(50e-12 + 50e-12 * (0.10 - 0.04) / (0.16 - 0.04))
    assert early_bracket == pytest.approx((-100e-12, -150e-12))
    assert late_bracket == pytest.approx((50e-12, 100e-12))
    shuffled = np.array([3, 0, 5, 1, 4, 2])
    assert divider.boundaries(delays[shuffled], pushout[shuffled])[:2] == pytest.approx((early, late))


def test_boundary_next_to_a_failed_capture_is_the_last_clean_delay():
    delays = np.array([-100, 0, 60, 120]) * 1e-12
    pushout = np.array([np.inf, 0.0, 0.02, np.inf])
    early, late, _, _ = divider.boundaries(delays, pushout)
    assert early == pytest.approx(0.0)
    assert late == pytest.approx(60e-12)


@pytest.mark.parametrize("delays, pushout", [
    ([0.0, 1e-12, 2e-12], [0.3, 0.0, 0.01]),
    ([0.0, 1e-12, 2e-12], [0.2, 0.15, 0.3]),
    ([0.0, 0.0, 2e-12], [0.2, 0.0, 0.3]),
    ([0.0, 1e-12, 2e-12], [0.2, np.nan, 0.3]),
    ([0.0, 1e-12], [0.2, 0.0]),
])
def test_boundaries_refuse_an_open_or_garbled_sweep(delays, pushout):
    with pytest.raises(DividerError):
        divider.boundaries(delays, pushout)


def test_sweep_lands_on_whole_steps_without_repeats():
    values = divider.sweep(-10e-12, 10e-12, 8, 4e-12)
    assert values / 4e-12 == pytest.approx(np.round(values / 4e-12))
    assert np.unique(values).size == values.size


def test_replayed_source_is_delayed_by_the_shift():
    time = np.array([0.0, 1e-9, 2e-9])
    value = np.array([0.0, 1.0, 1.0])
    grid = np.array([0.0, 0.5e-9, 1.0e-9, 1.5e-9])
    words = divider.pwl(grid, time, value, 0.5e-9).split(",")
    assert [float(word) for word in words[0::2]] == pytest.approx(grid)
    assert [float(word) for word in words[1::2]] == pytest.approx([0.0, 0.0, 0.5, 1.0])


# DECK

def test_bias_ports_are_joined_by_name():
    text = ".subckt bias EN IB_CP IB_RET IB_DIV VMID IB_BUF VDD VSS\n.ends\n"
    lines = divider.bias_lines(text)
    assert lines[0] == "xbias vdd ib_cp ib_ret_source ib_div bias_vmid ib_buf vdd 0 bias"
    assert "Rib_cp ib_cp 0 10000" in lines
    assert "Vib_ret ib_ret_source ib_ret 0" in lines


def test_missing_cell_is_an_error():
    with pytest.raises(DividerError):
        divider.bias_lines(".subckt vcobuf TP TN\n.ends\n")


def test_divider_netlist_states_the_window_that_the_bench_writes():
    text = (spice.ROOT / "spice/divider.sp").read_text()
    found = re.search(r"P may change from ([0-9.]+) ns to ([0-9.]+) ns after DIV rises", text)
    assert found
    assert float(found.group(1)) * 1e-9 == pytest.approx(divider.P_EARLY)
    assert float(found.group(2)) * 1e-9 == pytest.approx(divider.P_LIMIT)


def test_replay_sources_are_b_sources_on_the_shared_grid():
    period = 0.4e-9
    time = np.linspace(-period, 3 * period, 200)
    record = {"time": time, "ckp": np.sin(time), "ckn": -np.sin(time), "dp": np.cos(time), "dn": -np.cos(time),
              "stop": 2 * period, "period": period}
    text = divider.replay_deck("header.spice", "cells.spice", VDD, {"setup": record}, [("setup", 0.0)], 40e-6,
                               None, "replay")
    sources = [line for line in text.splitlines() if line.split()[:1] and line[0] in "BV"]
    assert [line.split()[0] for line in sources] == ["VSUB", "VDD", "BCKP_setup", "BCKN_setup", "BDP0", "BDN0"]
    times = [float(word) for word in sources[2].split("pwl(time, ")[1].rstrip(")").split(",")[0::2]]
    assert np.diff(times) == pytest.approx(period / divider.REPLAY_STEPS * divider.REPLAY_GRID)


def _fake_run(errors, runts=0, window=2.5e-9):
    def run(header, netlist, vdd, vcc, frequency, write_delay, folder, temperature, counts_only=False):
        assert counts_only and write_delay == divider.P_LIMIT
        return {"errors": np.array(errors), "runts": {"div": np.zeros(runts)}, "window": np.array([window, 3e-9])}
    return run


def test_counts_at_passes_clean_counts(monkeypatch, capsys):
    monkeypatch.setattr(divider, "one_frequency", _fake_run([0, 0, 0]))
    divider.counts_at("h", "n", 1.2, 1.5, "f", None, [2.8e9])
    printed = capsys.readouterr().out
    assert "count_error_2800 = 0" in printed and "runts_2800 = 0" in printed


def test_counts_at_fails_on_a_miscount_a_runt_or_a_late_latch(monkeypatch):
    for run in (_fake_run([0, -1, 0]), _fake_run([0, 0, 0], runts=1), _fake_run([0, 0, 0], window=1.5e-9)):
        monkeypatch.setattr(divider, "one_frequency", run)
        with pytest.raises(SystemExit):
            divider.counts_at("h", "n", 1.2, 1.5, "f", None, [2.8e9, 2.9e9])

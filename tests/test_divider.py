import numpy as np
import pytest

from bench import divider
from bench.divider import DividerError

PERIOD = 0.4e-9


def clock(count, start=0.0):
    return start + PERIOD * np.arange(count)


def divider_edges(lengths, first=3):
    steps = np.concatenate(([0], np.cumsum(lengths)))
    return PERIOD * (first + steps) + 0.08e-9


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


# RETIMING MARGIN

def test_margin_is_the_setup_side():
    edges = clock(20)
    data = np.array([5 * PERIOD + 0.25e-9, 6 * PERIOD + 0.25e-9])
    assert divider.retime_margin(edges, data) == pytest.approx(0.15e-9)


def test_margin_is_the_hold_side():
    edges = clock(20)
    data = np.array([5 * PERIOD + 0.07e-9, 6 * PERIOD + 0.25e-9])
    assert divider.retime_margin(edges, data) == pytest.approx(0.07e-9)


def test_margin_picks_the_worst_crossing_in_either_order():
    edges = clock(20)
    setup_first = [7 * PERIOD - 0.09e-9, 9 * PERIOD + 0.11e-9]
    hold_first = [7 * PERIOD + 0.09e-9, 9 * PERIOD - 0.11e-9]
    assert divider.retime_margin(edges, setup_first) == pytest.approx(0.09e-9)
    assert divider.retime_margin(edges, hold_first) == pytest.approx(0.09e-9)
    later_worst = [7 * PERIOD + 0.15e-9, 9 * PERIOD - 0.05e-9]
    assert divider.retime_margin(edges, later_worst) == pytest.approx(0.05e-9)


@pytest.mark.parametrize("data", [[], [-1e-9], [100e-9], [2e-9, 1e-9], [np.inf]])
def test_margin_rejects_bad_crossings(data):
    with pytest.raises(DividerError):
        divider.retime_margin(clock(20), data)


# LEAD RUN AND PLAN

def test_steady_edge_skips_the_start_up():
    edges = divider_edges([2, 7, 12, 24, 24, 24], first=1)
    assert divider.steady_edge(edges, PERIOD) == pytest.approx(edges[5])


def test_steady_edge_raises_without_a_steady_run():
    with pytest.raises(DividerError):
        divider.steady_edge(divider_edges([2, 7, 24, 12, 24], first=1), PERIOD)
    with pytest.raises(DividerError):
        divider.steady_edge([1e-9], PERIOD)


def test_plan_steps_after_each_predicted_edge():
    changes, lengths, edges = divider.modulus_plan(10e-9, PERIOD, sequence=(21, 29), lead=24, delay=0.3e-9)
    assert lengths == [24, 21, 29]
    assert edges == pytest.approx(10e-9 + PERIOD * np.array([0, 24, 45, 74]))
    assert [ratio for _, ratio in changes] == [21, 29]
    assert changes[1][0] == pytest.approx(10e-9 + 24 * PERIOD + 0.3e-9)


def test_bit_sources_follow_the_ratio():
    bits = divider.bit_sources(1.2, [(5e-9, 21), (15e-9, 29)], lead=24, edge=50e-12)
    final = [float(words.split()[-1]) for words in bits]
    assert final == [1.2, 0.0, 1.2, 1.2]  # 29 - 16 = 13 = 0b1101
    first = [float(words.split()[1]) for words in bits]
    assert first == [0.0, 0.0, 0.0, 1.2]  # 24 - 16 = 8


def test_plan_rejects_bad_input():
    with pytest.raises(DividerError):
        divider.modulus_plan(10e-9, 0.0)
    with pytest.raises(DividerError):
        divider.modulus_plan(10e-9, PERIOD, sequence=())

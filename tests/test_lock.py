import numpy as np
import pytest

from bench import lock, loop
from bench.waves import MeasurementError

PERIOD = loop.COMPARE
RATIO = loop.RATIO
OPERATING = 1.25e-9
PRESET = loop.PHASE_ERROR


def mash(word, count):
    """MASH 1-1-1 output sequence for a 12-bit word, from cleared accumulators."""
    first = second = third = 0
    carry2 = carry3 = carry3_old = 0
    out = []
    for _ in range(count):
        first += word
        c1, first = first >> 12, first & 4095
        second += first
        c2, second = second >> 12, second & 4095
        third += second
        c3, third = third >> 12, third & 4095
        out.append(c1 + c2 - carry2 + c3 - 2 * carry3 + carry3_old)
        carry2, carry3_old, carry3 = c2, carry3, c3
    return np.array(out)


def run(error_of_time, length=3.5e-6, start=100e-9, shift_words=0):
    """Reference edges, divider edges and the modulus record of a run with a given loop error."""
    count = int(length / PERIOD)
    ratios = 24 + loop.INT25 + mash(loop.FRAC, count + 2)
    reference = start + PERIOD * np.arange(count)
    accumulated = np.concatenate(([0.0], np.cumsum(ratios[:count - 1] - RATIO))) * PERIOD / RATIO
    divider = reference + OPERATING + accumulated + error_of_time(reference - start)
    # word written after divider edge k is the ratio of period k + 1
    words = ratios[1:count + 1] - 16
    if shift_words:
        words = np.roll(words, shift_words)
    times = np.concatenate([[edge + 0.2e-9, edge + PERIOD - 0.5e-9] for edge in divider])
    values = np.repeat(words, 2)
    return reference, divider, ratios[:count], times, values


def errors(reference, divider, times, values):
    ratios = lock.ratios_from_modulus(divider, times, values)
    paired_reference, paired_divider, _ = lock.compared_edges(reference, divider, PERIOD)
    usable = slice(1, None)
    return (paired_reference[usable],) + lock.loop_error(paired_reference[usable], paired_divider[usable],
                                                         ratios[usable], RATIO, PERIOD)


def settle(tau):
    return lambda t: PRESET * np.exp(-t / tau)


def test_modulus_pairing_gives_the_ratios_that_were_set():
    reference, divider, ratios, times, values = run(settle(0.3e-6))
    measured = lock.ratios_from_modulus(divider, times, values)
    assert np.isnan(measured[0])
    assert np.array_equal(measured[1:], ratios[1:divider.size - 1])


def test_known_settle_gives_its_lock_time():
    tau = 0.3e-6
    reference, divider, _, times, values = run(settle(tau))
    edges, error, _ = errors(reference, divider, times, values)
    lock_us, _ = lock.lock_time(edges, error, PRESET, start=reference[0])
    expected = tau * np.log(PRESET / lock.TOLERANCE)
    assert lock_us == pytest.approx(expected, abs=PERIOD)


def settle_time(tau):
    reference, divider, _, times, values = run(settle(tau))
    edges, error, _ = errors(reference, divider, times, values)
    return lock.lock_time(edges, error, PRESET, start=reference[0])[0]


def test_a_slower_settle_is_not_half_as_long():
    assert settle_time(0.4e-6) / settle_time(0.2e-6) == pytest.approx(2.0, rel=0.05)


def test_a_negative_step_settles_in_the_same_time():
    late = run(settle(0.3e-6))
    early = run(lambda t: -PRESET * np.exp(-t / 0.3e-6))
    times = []
    for reference, divider, _, sample, values in (late, early):
        edges, error, _ = errors(reference, divider, sample, values)
        times.append(lock.lock_time(edges, error, np.sign(error[0]) * PRESET, start=reference[0])[0])
    assert times[0] == pytest.approx(times[1], abs=PERIOD)


def test_an_open_loop_with_a_standing_error_has_no_lock_time():
    reference, divider, _, times, values = run(lambda t: PRESET + 0 * t)
    edges, error, _ = errors(reference, divider, times, values)
    with pytest.raises(MeasurementError, match="did not settle"):
        lock.lock_time(edges, error, PRESET, start=reference[0])


def test_an_open_loop_drifting_25_ppm_has_no_lock_time():
    reference, divider, _, times, values = run(lambda t: PRESET - 25e-6 * t)
    edges, error, _ = errors(reference, divider, times, values)
    with pytest.raises(MeasurementError):
        lock.lock_time(edges, error, PRESET, start=reference[0])


def test_a_settle_into_a_25_ppm_drift_has_no_lock_time():
    reference, divider, _, times, values = run(lambda t: PRESET * np.exp(-t / 0.1e-6) - 25e-6 * t)
    edges, error, _ = errors(reference, divider, times, values)
    with pytest.raises(MeasurementError, match="before the end"):
        lock.lock_time(edges, error, PRESET, start=reference[0])


def test_a_pairing_one_period_off_has_no_lock_time():
    for shift in (1, -1):
        reference, divider, _, times, values = run(settle(0.3e-6), shift_words=shift)
        edges, error, _ = errors(reference, divider, times, values)
        with pytest.raises(MeasurementError):
            lock.lock_time(edges, error, PRESET, start=reference[0])


def test_frequency_error_has_sign_and_size():
    for ppm in (12.0, -5.0, 24.0):
        reference, divider, _, times, values = run(lambda t, ppm=ppm: -ppm * 1e-6 * t)
        edges, error, _ = errors(reference, divider, times, values)
        measured = lock.frequency_error_ppm(edges, error, edges[0], edges[-1])
        assert measured == pytest.approx(ppm, abs=0.05)


def test_frequency_window_needs_comparisons():
    reference, divider, _, times, values = run(settle(0.3e-6))
    edges, error, _ = errors(reference, divider, times, values)
    with pytest.raises(MeasurementError):
        lock.frequency_error_ppm(edges, error, edges[-1] - 0.1e-6, edges[-1])


def test_operating_point_check_uses_the_raw_delay():
    reference, divider, _, times, values = run(settle(0.3e-6))
    edges, _, delays = errors(reference, divider, times, values)
    assert lock.check_operating_point(edges, delays, OPERATING) == pytest.approx(OPERATING, abs=0.1e-9)
    with pytest.raises(MeasurementError):
        lock.check_operating_point(edges, delays, OPERATING + 0.2e-9)
    with pytest.raises(MeasurementError):
        lock.check_operating_point(edges, delays, OPERATING - 0.2e-9)


def test_operating_point_of_a_known_curve():
    delays = np.linspace(-3e-9, 3e-9, 13)
    charges = 400e-6 * delays - 100e-6 * 5e-9
    assert lock.operating_point(delays, charges) == pytest.approx(1.25e-9, rel=1e-9)
    assert lock.operating_point(delays[::-1], charges[::-1]) == pytest.approx(1.25e-9, rel=1e-9)
    with pytest.raises(MeasurementError):
        lock.operating_point(delays, -charges)
    with pytest.raises(MeasurementError):
        lock.operating_point(delays, np.abs(charges))


def test_compared_edges_stop_at_a_missing_divider_edge():
    reference = np.arange(10) * PERIOD
    divider = reference + 1.25e-9
    divider = np.delete(divider, 6)
    paired, _, indices = lock.compared_edges(reference, divider, PERIOD)
    assert paired.size == 6
    assert list(indices) == list(range(6))


def test_garbled_inputs_fail():
    with pytest.raises(MeasurementError):
        lock.compared_edges([0.0, 1e-9], [0.5e-9], PERIOD)
    with pytest.raises(MeasurementError):
        lock.compared_edges([0.0, np.nan, 2e-8], [1e-9, 1.1e-8, 2.1e-8], PERIOD)
    with pytest.raises(MeasurementError):
        lock.loop_error([0.0, 1e-8], [1e-9, 1.1e-8], [np.nan], RATIO, PERIOD)
    with pytest.raises(MeasurementError):
        lock.lock_time(np.arange(20) * PERIOD, np.zeros(20), 0.0, 0.0)
    with pytest.raises(MeasurementError):
        lock.ratios_from_modulus([0.0, 1e-8, 2e-8], [0.0, 2e-8], [8.5, 8.5])


def test_count_errors_find_a_long_period():
    clock = np.arange(200) / 2.4e9
    divider = np.array([1, 25, 49, 74, 98]) / 2.4e9 + 0.1e-9
    ratios = np.array([24, 24, 24, 24])
    assert list(lock.count_errors(clock, divider, ratios)) == [0, 0, 1, 0]
    assert list(lock.count_errors(clock, divider, [np.nan, 24, 25, 24])) == [0, 0, 0]
    with pytest.raises(MeasurementError):
        lock.count_errors(clock, divider, [24, 24])


def test_supply_power_adds_both_supplies():
    time = np.linspace(0, 1e-6, 101)
    vdd = (1.2, np.full(time.size, -10e-3))
    vcc = (1.5, np.full(time.size, -6e-3))
    assert lock.supply_power(time, [vdd, vcc], 0, 1e-6) == pytest.approx(0.021)
    with pytest.raises(MeasurementError):
        lock.supply_power(time, [(1.2, np.full(time.size, 1e-3))], 0, 1e-6)

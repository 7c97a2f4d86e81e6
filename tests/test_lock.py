import numpy as np
import pytest

from bench import lock
from bench.waves import MeasurementError

CHANNEL = 2.4e9 + 1365 / 4096 * 100e6
PERIOD = 10e-9


def settling_edges(step, tau, settle_from=0.0, length=4e-6, drift_hz=0.0):
    """Clock edges whose phase error decays from step with time constant tau."""
    count = int(length * CHANNEL)
    ideal = np.arange(count) / CHANNEL
    error = step * np.exp(-np.maximum(ideal - settle_from, 0) / tau)
    return ideal + error - ideal * drift_hz / CHANNEL


def test_lock_time_of_an_exponential_settling():
    edges = settling_edges(1e-9, 0.3e-6)
    expected = 0.3e-6 * np.log(1e-9 / 10e-12)
    assert lock.lock_time(edges, CHANNEL, PERIOD, 0.0) == pytest.approx(expected, abs=2 * PERIOD)


def test_lock_time_sign_of_the_step_does_not_matter():
    early = lock.lock_time(settling_edges(1e-9, 0.2e-6), CHANNEL, PERIOD, 0.0)
    late = lock.lock_time(settling_edges(-1e-9, 0.2e-6), CHANNEL, PERIOD, 0.0)
    assert early == pytest.approx(late, abs=PERIOD)


def test_lock_time_counts_from_release():
    edges = settling_edges(1e-9, 0.2e-6, settle_from=0.5e-6)
    from_zero = lock.lock_time(edges, CHANNEL, PERIOD, 0.0)
    from_release = lock.lock_time(edges, CHANNEL, PERIOD, 0.5e-6)
    assert from_zero - from_release == pytest.approx(0.5e-6, abs=PERIOD)


def test_slow_settling_is_not_half_as_long():
    fast = lock.lock_time(settling_edges(1e-9, 0.1e-6), CHANNEL, PERIOD, 0.0)
    slow = lock.lock_time(settling_edges(1e-9, 0.2e-6), CHANNEL, PERIOD, 0.0)
    assert slow / fast == pytest.approx(2.0, rel=0.05)


def test_a_drifting_clock_never_locks():
    edges = settling_edges(1e-9, 0.1e-6, drift_hz=CHANNEL * 20e-6)
    with pytest.raises(MeasurementError):
        lock.lock_time(edges, CHANNEL, PERIOD, 0.0)


def test_frequency_error_has_sign_and_size():
    fast = settling_edges(0.0, 1.0, drift_hz=CHANNEL * 12e-6)
    assert lock.frequency_error_ppm(fast, CHANNEL, 3e-6, 4e-6) == pytest.approx(12.0, abs=0.05)
    slow = settling_edges(0.0, 1.0, drift_hz=-CHANNEL * 5e-6)
    assert lock.frequency_error_ppm(slow, CHANNEL, 3e-6, 4e-6) == pytest.approx(-5.0, abs=0.05)


def test_supply_power_adds_both_supplies():
    time = np.linspace(0, 1e-6, 101)
    vdd = (1.2, np.full(time.size, -10e-3))
    vcc = (1.5, np.full(time.size, -6e-3))
    assert lock.supply_power(time, [vdd, vcc], 0, 1e-6) == pytest.approx(0.021)
    assert lock.supply_power(time, [vcc, vdd], 0, 1e-6) == pytest.approx(0.021)


def test_reversed_supply_raises():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError):
        lock.supply_power(time, [(1.2, np.full(time.size, 10e-3))], 0, 1e-6)


def test_garbled_input_raises():
    with pytest.raises(MeasurementError):
        lock.edge_error([1e-9, 2e-9], CHANNEL)
    edges = settling_edges(0.0, 1.0)
    with pytest.raises(MeasurementError):
        lock.edge_error(edges[::-1], CHANNEL)
    with pytest.raises(MeasurementError):
        lock.supply_power(np.linspace(0, 1e-6, 11), [], 0, 1e-6)
    with pytest.raises(MeasurementError):
        lock.frequency_error_ppm(edges, CHANNEL, 5e-6, 6e-6)


def test_final_drift_of_a_settled_and_a_drifting_clock():
    settled = settling_edges(1e-9, 0.1e-6)
    assert lock.final_drift(settled, CHANNEL, PERIOD, 0.0, 0.5e-6) < 1e-12
    drifting = settling_edges(0.0, 1.0, drift_hz=CHANNEL * 20e-6)
    # 20 ppm over a 0.5 us window is 10 ps end to end, so 5 ps either side of the mean
    assert lock.final_drift(drifting, CHANNEL, PERIOD, 0.0, 0.5e-6) == pytest.approx(5e-12, rel=0.1)

import numpy as np
import pytest

from bench import waves


def square(frequency, duty, periods=20, points=200, low=0.0, high=1.2, delay=0.0):
    time = np.linspace(0, periods / frequency, periods * points + 1)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < duty, high, low)


def test_crossings_of_a_ramp_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert waves.crossings(time, value, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert waves.crossings(time, value, 0.25, "fall") == pytest.approx([1.75])
    assert waves.crossings(time, value, 0.25, "both") == pytest.approx([0.25, 1.75, 2.25])


def test_frequency_of_a_sine():
    time = np.linspace(0, 10e-9, 20001)
    value = 0.6 + 0.3 * np.sin(2 * np.pi * 2.46e9 * time)
    assert waves.frequency(time, value, 0.6) == pytest.approx(2.46e9, rel=1e-5)


def test_frequency_is_not_off_by_two():
    time, value = square(1.0e9, 0.5)
    assert waves.frequency(time, value, 0.6) == pytest.approx(1.0e9, rel=1e-3)


def test_duty_cycle_tells_high_from_low():
    time, value = square(1.0e8, 0.3, delay=1e-9)
    assert waves.duty_cycle(time, value, 0.6) == pytest.approx(0.3, abs=2e-3)
    assert waves.duty_cycle(time, 1.2 - value, 0.6) == pytest.approx(0.7, abs=2e-3)


def test_average_and_swing():
    time = np.linspace(0, 1.0, 1001)
    value = 2.0 * time
    assert waves.average(time, value, 0.0, 1.0) == pytest.approx(1.0)
    assert waves.average(time, value, 0.5, 1.0) == pytest.approx(1.5)
    assert waves.swing(time, value, 0.25, 0.75) == pytest.approx(1.0, abs=3e-3)


def test_garbled_waveforms_raise():
    with pytest.raises(waves.MeasurementError):
        waves.crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(waves.MeasurementError):
        waves.crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5)
    with pytest.raises(waves.MeasurementError):
        waves.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(waves.MeasurementError):
        waves.frequency([0.0, 1.0, 2.0], [0.0, 0.0, 0.0], 0.5)
    with pytest.raises(waves.MeasurementError):
        waves.average([0.0, 1.0], [0.0, 1.0], 0.5, 2.0)
    with pytest.raises(waves.MeasurementError):
        waves.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")

import numpy as np
import pytest

from bench import outbuf, waves

PERIOD = 1 / outbuf.FREQUENCY


def square(high_share, vdd=1.2, low=0.0, periods=30, points=400, rise=20e-12, fall=20e-12):
    """A clock with linear edges whose mid-points are high_share of a period apart."""
    time = np.linspace(0, periods * PERIOD, periods * points + 1)
    phase = (time / PERIOD) % 1
    rise_share, fall_share = rise / PERIOD, fall / PERIOD
    rising = np.clip(phase / rise_share, 0, 1)
    falling = np.clip((high_share + rise_share / 2 + fall_share / 2 - phase) / fall_share, 0, 1)
    return time, low + (vdd - low) * np.minimum(rising, falling)


# DUTY CYCLE

@pytest.mark.parametrize("share", [0.3, 0.5, 0.7])
def test_duty_of_known_clock(share):
    time, value = square(share)
    assert outbuf.duty_pct(time, value, 1.2, start=2e-9) == pytest.approx(100 * share, abs=0.1)


def test_duty_tells_short_high_from_short_low():
    time, narrow = square(0.3)
    _, wide = square(0.7)
    assert outbuf.duty_pct(time, narrow, 1.2, 2e-9) < 40
    assert outbuf.duty_pct(time, wide, 1.2, 2e-9) > 60


def test_duty_caught_on_inverted_clock():
    time, value = square(0.3)
    inverted = 1.2 - value
    assert outbuf.duty_pct(time, inverted, 1.2, 2e-9) == pytest.approx(
        100 - outbuf.duty_pct(time, value, 1.2, 2e-9), abs=0.2)


def test_duty_uses_half_of_the_corner_supply():
    # Slow rise, fast fall: a threshold away from vdd/2 moves the reading
    time, value = square(0.5, vdd=1.26, rise=100e-12)
    assert outbuf.duty_pct(time, value, 1.26, 2e-9) == pytest.approx(50, abs=0.1)
    assert outbuf.duty_pct(time, value, 1.14, 2e-9) == pytest.approx(
        50 + 100 * (100e-12 + 20e-12) * (0.63 - 0.57) / 1.26 / PERIOD, abs=0.05)


def test_duty_needs_periods_after_settling():
    time, value = square(0.5, periods=30)
    with pytest.raises(waves.MeasurementError):
        outbuf.duty_pct(time, value, 1.2, start=time[-1] - 2 * PERIOD)


def test_duty_fails_on_stuck_output():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(waves.MeasurementError):
        outbuf.duty_pct(time, np.full(time.shape, 1.2), 1.2, 2e-9)


# SWING

def test_swing_of_full_and_short_clock():
    time, full = square(0.5)
    _, short = square(0.5, vdd=1.0, low=0.1)
    assert outbuf.swing_pct(time, full, 1.2, 2e-9) == pytest.approx(100, abs=0.01)
    assert outbuf.swing_pct(time, short, 1.2, 2e-9) == pytest.approx(75, abs=0.01)


def test_swing_ignores_start_up():
    time, value = square(0.5)
    value = np.where(time < 1e-9, 3.0, value)
    assert outbuf.swing_pct(time, value, 1.2, 2e-9) == pytest.approx(100, abs=0.01)


def test_swing_leaves_out_overshoot():
    time, value = square(0.5)
    phase = (time / PERIOD) % 1
    spikes = 0.15 * ((phase > 0.02) & (phase < 0.06)) - 0.15 * ((phase > 0.52) & (phase < 0.56))
    assert outbuf.swing_pct(time, value + spikes, 1.2, 2e-9) == pytest.approx(100, abs=0.01)
    assert outbuf.swing_pct(time, value + spikes, 1.2, 2e-9) < waves.swing(time, value + spikes, 2e-9) / 1.2 * 100


@pytest.mark.parametrize("cycle", [8, 25])
def test_swing_takes_the_worst_cycle(cycle):
    time, value = square(0.5)
    short = (time >= cycle * PERIOD) & (time < (cycle + 0.5) * PERIOD)
    value = np.where(short, np.minimum(value, 0.9), value)
    assert outbuf.swing_pct(time, value, 1.2, 2e-9) == pytest.approx(75, abs=0.01)


def test_swing_of_unsettled_sine_is_below_its_peaks():
    time = np.linspace(0, 30 * PERIOD, 30 * 400 + 1)
    value = 0.6 - 0.6 * np.cos(2 * np.pi * time / PERIOD)
    assert outbuf.swing_pct(time, value, 1.2, 2e-9) == pytest.approx(100 * np.sin(3 * np.pi / 8), abs=0.2)


def test_swing_needs_periods_after_settling():
    time, value = square(0.5)
    with pytest.raises(waves.MeasurementError):
        outbuf.swing_pct(time, value, 1.2, start=time[-1] - 2 * PERIOD)


def test_swing_fails_on_stuck_output():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(waves.MeasurementError):
        outbuf.swing_pct(time, np.full(time.shape, 1.2), 1.2, 2e-9)


def test_swing_against_corner_supply():
    time, value = square(0.5, vdd=1.14)
    assert outbuf.swing_pct(time, value, 1.14, 2e-9) == pytest.approx(100, abs=0.01)
    assert outbuf.swing_pct(time, value, 1.26, 2e-9) == pytest.approx(100 * 1.14 / 1.26, abs=0.01)


@pytest.mark.parametrize("vdd", [0, -1.2, float("nan")])
def test_bad_supply_raises(vdd):
    time, value = square(0.5)
    with pytest.raises(waves.MeasurementError):
        outbuf.swing_pct(time, value, vdd, 2e-9)
    with pytest.raises(waves.MeasurementError):
        outbuf.duty_pct(time, value, vdd, 2e-9)


# FIGURES FROM A RUN

def test_figures_of_a_run():
    time, value = square(0.45)
    result = outbuf.figures({"time": time, "clkout": value}, 1.2)
    assert result["swing_pct"] == pytest.approx(100, abs=0.01)
    assert result["duty_pct"] == pytest.approx(45, abs=0.1)


def test_missing_vector_raises():
    time, value = square(0.5)
    with pytest.raises(waves.MeasurementError):
        outbuf.figures({"time": time}, 1.2)
    with pytest.raises(waves.MeasurementError):
        outbuf.figures({"clkout": value}, 1.2)


def test_short_run_raises():
    time, value = square(0.5, periods=10)
    with pytest.raises(waves.MeasurementError):
        outbuf.figures({"time": time, "clkout": value}, 1.2)


def test_garbled_waveform_raises():
    time, value = square(0.5)
    value = value.copy()
    value[5000] = np.nan
    with pytest.raises(waves.MeasurementError):
        outbuf.figures({"time": time, "clkout": value}, 1.2)
    with pytest.raises(waves.MeasurementError):
        outbuf.figures({"time": time[::-1], "clkout": value}, 1.2)
    with pytest.raises(waves.MeasurementError):
        outbuf.figures({"time": time, "clkout": value[:-10]}, 1.2)

import numpy as np
import pytest

from bench import pump, waves

OFFSETS = np.linspace(0.42e-9, 2.08e-9, 9)


# SLOPE VARIATION

def test_straight_line_has_no_variation():
    charges = 400e-6 * OFFSETS - 500e-15
    variation, slopes = pump.slope_variation(OFFSETS, charges)
    assert variation == pytest.approx(0, abs=1e-9)
    assert np.allclose(slopes, 400e-6)


def test_known_curve():
    # Slope 400 uA rising to 440 uA: variation 40 / 420 = 9.52 %.
    gain = 40e-6 / (OFFSETS[-1] - OFFSETS[0])
    charges = 400e-6 * (OFFSETS - OFFSETS[0]) + gain / 2 * (OFFSETS - OFFSETS[0]) ** 2
    variation, slopes = pump.slope_variation(OFFSETS, charges)
    assert slopes[0] == pytest.approx(402.5e-6, rel=1e-6)
    assert slopes[-1] == pytest.approx(437.5e-6, rel=1e-6)
    assert variation == pytest.approx(100 * 35 / 420, rel=1e-6)


@pytest.mark.parametrize("position", [1, 6])
@pytest.mark.parametrize("kind", ["high", "low"])
def test_worst_slope_found_anywhere(position, kind):
    slopes = np.full(8, 400e-6)
    slopes[position] = 460e-6 if kind == "high" else 340e-6
    charges = np.concatenate(([0.0], np.cumsum(slopes * np.diff(OFFSETS))))
    variation, found = pump.slope_variation(OFFSETS, charges)
    assert np.allclose(found, slopes)
    assert variation == pytest.approx(100 * 60e-6 / slopes.mean(), rel=1e-9)


def test_order_of_points_does_not_matter():
    slopes = np.array([400, 410, 420, 430, 400, 380, 390, 400]) * 1e-6
    charges = np.concatenate(([0.0], np.cumsum(slopes * np.diff(OFFSETS))))
    order = [0, 8, 1, 7, 2, 6, 3, 5, 4]
    forward, _ = pump.slope_variation(OFFSETS, charges)
    shuffled, _ = pump.slope_variation(OFFSETS[order], charges[order])
    assert shuffled == pytest.approx(forward)
    assert forward == pytest.approx(100 * 50 / 403.75, rel=1e-9)


def test_falling_charge_is_a_sign_error():
    with pytest.raises(pump.PumpError):
        pump.slope_variation(OFFSETS, -400e-6 * OFFSETS)


@pytest.mark.parametrize("offsets, charges", [
    (OFFSETS[:2], OFFSETS[:2]),
    (OFFSETS, OFFSETS[:8]),
    (OFFSETS, np.where(OFFSETS > 1e-9, np.nan, OFFSETS)),
    (np.where(OFFSETS > 1e-9, OFFSETS[0], OFFSETS), OFFSETS),
    (OFFSETS.reshape(3, 3), OFFSETS.reshape(3, 3)),
])
def test_garbled_input_raises(offsets, charges):
    with pytest.raises(pump.PumpError):
        pump.slope_variation(offsets, charges)


# CHARGE AND DELAY

def pulse_train(widths, level=400e-6, period=10e-9, step=5e-12):
    time = np.arange(0, len(widths) * period + step / 2, step)
    current = np.zeros_like(time)
    for count, width in enumerate(widths):
        start = count * period + 2e-9
        current[(time >= start) & (time < start + width)] = level
    return time, current


def test_mean_charge_of_pulses():
    time, current = pulse_train([1e-9, 2e-9, 1e-9, 2e-9])
    assert pump.mean_charge(time, current, [0.0, 20e-9]) == pytest.approx(400e-15, rel=0.01)
    assert pump.mean_charge(time, current, [10e-9, 30e-9]) == pytest.approx(800e-15, rel=0.01)


def test_mean_charge_outside_the_wave_raises():
    time, current = pulse_train([1e-9, 2e-9])
    with pytest.raises(waves.MeasurementError):
        pump.mean_charge(time, current, [15e-9])
    with pytest.raises(pump.PumpError):
        pump.mean_charge(time, current, [])


def test_mean_delay_is_divider_after_reference():
    ref = np.array([5e-9, 15e-9, 25e-9])
    div = ref + np.array([0.5e-9, 1.5e-9, 1.0e-9])
    assert pump.mean_delay(ref, div, [0.0, 10e-9]) == pytest.approx(1.0e-9)


def test_mean_delay_without_divider_edge_raises():
    ref = np.array([5e-9, 15e-9])
    with pytest.raises(pump.PumpError):
        pump.mean_delay(ref, np.array([5.5e-9]), [10e-9])
    with pytest.raises(pump.PumpError):
        pump.mean_delay(ref, ref + 1e-9, [20e-9])


def test_offset_current_is_a_positive_sink():
    time = np.arange(0, 20e-9, 5e-12)
    current = np.where((time % 10e-9) < 5e-9, -100e-6, 0.0)
    assert pump.offset_current(time, current, [7e-9, 17e-9], before=2e-9, after=0.5e-9) == pytest.approx(0, abs=1e-6)
    assert pump.offset_current(time, current, [4e-9, 14e-9], before=2e-9, after=0.5e-9) \
        == pytest.approx(100e-6, rel=1e-6)
    with pytest.raises(pump.PumpError):
        pump.offset_current(time, current, [])


# STIMULUS

def test_schedule_measures_every_offset():
    delays, starts = pump.schedule()
    assert len(starts) == 9
    assert all(len(group) >= pump.MEASURE_PERIODS // 2 for group in starts)
    for index, group in enumerate(starts):
        for start in group:
            count = round((start - pump.FIRST_EDGE + pump.PERIOD / 2) / pump.PERIOD)
            assert delays[count] == pytest.approx(pump.OFFSETS_NS[index] * 1e-9)


def test_raw_without_the_sense_current_raises():
    time = np.linspace(0, 1e-6, 1000)
    with pytest.raises(KeyError):
        pump.measure({"time": time, "v(ref)": time, "v(div)": time, "v(out)": time}, 1.2)

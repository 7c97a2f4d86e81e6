import numpy as np
import pytest

from bench import vco
from bench.waves import MeasurementError

GHZ = 1e9


def band_table(centres, gain=0.1 * GHZ):
    """Linear bands: f(v) = centre + gain * (v - vmid)."""
    table = {}
    for band, centre in enumerate(centres):
        for vctrl in (vco.VLOW, vco.VMID, vco.VHIGH):
            table[(band, vctrl)] = centre + gain * (vctrl - vco.VMID)
    return table


def test_overlap_of_even_bands():
    # steps of 30 MHz against a 60 MHz window: (30 - 0) / 30 = 100 %
    table = band_table([2.40 * GHZ, 2.43 * GHZ, 2.46 * GHZ])
    overlap, band = vco.overlap_min_pct(table)
    assert overlap == pytest.approx(100.0)


def test_overlap_picks_the_wider_step_in_both_orders():
    # a 40 MHz step gives (60 - 40) / 40 = 50 %, the 30 MHz step 100 %
    wide_first = band_table([2.40 * GHZ, 2.44 * GHZ, 2.47 * GHZ])
    wide_last = band_table([2.40 * GHZ, 2.43 * GHZ, 2.47 * GHZ])
    assert vco.overlap_min_pct(wide_first) == (pytest.approx(50.0), 0)
    assert vco.overlap_min_pct(wide_last) == (pytest.approx(50.0), 1)


def test_overlap_negative_for_a_gap():
    # an 80 MHz step leaves a 20 MHz hole: (60 - 80) / 80 = -25 %
    overlap, _ = vco.overlap_min_pct(band_table([2.40 * GHZ, 2.48 * GHZ]))
    assert overlap == pytest.approx(-25.0)


def test_overlap_rejects_missing_point():
    table = band_table([2.40 * GHZ, 2.43 * GHZ])
    del table[(1, vco.VLOW)]
    with pytest.raises(MeasurementError):
        vco.overlap_min_pct(table)


def test_overlap_rejects_bands_out_of_order():
    with pytest.raises(MeasurementError):
        vco.overlap_min_pct(band_table([2.43 * GHZ, 2.40 * GHZ]))


def test_overlap_rejects_nan():
    table = band_table([2.40 * GHZ, 2.43 * GHZ])
    table[(0, vco.VHIGH)] = float("nan")
    with pytest.raises(MeasurementError):
        vco.overlap_min_pct(table)


def test_gain_value_and_sign():
    assert vco.gain_hz_per_v(2.45 * GHZ, 2.47 * GHZ, 0.5, 0.7) == pytest.approx(100e6)
    assert vco.gain_hz_per_v(2.47 * GHZ, 2.45 * GHZ, 0.5, 0.7) == pytest.approx(-100e6)


def test_gain_rejects_bad_input():
    with pytest.raises(MeasurementError):
        vco.gain_hz_per_v(2.45 * GHZ, 2.47 * GHZ, 0.7, 0.5)
    with pytest.raises(MeasurementError):
        vco.gain_hz_per_v(float("nan"), 2.47 * GHZ, 0.5, 0.7)
    with pytest.raises((MeasurementError, ValueError)):
        vco.gain_hz_per_v("fast", 2.47 * GHZ, 0.5, 0.7)


def test_drift():
    # 2.46 GHz falling 16.5 MHz over 165 K is about -40.7 ppm/K
    drift = vco.drift_ppm_per_k(2.46825 * GHZ, -40, 2.45175 * GHZ, 125)
    assert drift == pytest.approx(-16.5e6 / 2.46e9 / 165 * 1e6, rel=1e-6)
    with pytest.raises(MeasurementError):
        vco.drift_ppm_per_k(2.45 * GHZ, 125, 2.46 * GHZ, -40)
    with pytest.raises(MeasurementError):
        vco.drift_ppm_per_k(0.0, -40, 2.46 * GHZ, 125)


def test_nearest_band_both_orders():
    table = band_table([2.40 * GHZ, 2.45 * GHZ, 2.48 * GHZ])
    assert vco.nearest_band(table, 2.46 * GHZ) == 1
    assert vco.nearest_band(table, 2.47 * GHZ) == 2
    with pytest.raises(MeasurementError):
        vco.nearest_band(table, 2.46 * GHZ, vctrl=0.75)


def tone(frequency, amplitude=0.2, cycles=120, steps=50):
    time = np.arange(cycles * steps) / (steps * frequency)
    phase = 2 * np.pi * frequency * time
    return {
        "time": time,
        "divp": 1.0 + amplitude * np.sin(phase),
        "divn": 1.0 - amplitude * np.sin(phase),
        "tp": 1.5 + 0.4 * np.sin(phase),
        "tn": 1.5 - 0.3 * np.sin(phase),
        "xvco.bp": 1.1 - 0.25 * np.sin(phase),
        "xvco.bn": 1.1 + 0.25 * np.sin(phase),
        "xvco.em": np.full(time.shape, 0.4),
    }


def test_measure_known_tone():
    result = vco.measure(tone(2.4 * GHZ), start=20e-9)
    assert result["frequency"] == pytest.approx(2.4 * GHZ, rel=1e-4)
    assert result["amplitude"] == pytest.approx(0.3, rel=5e-3)
    assert result["vce"] == pytest.approx(1.5, rel=1e-3)
    assert result["vbc"] == pytest.approx(1.1 + 0.25 - 1.5 + 0.4, abs=5e-3)


def test_measure_rejects_silence_and_missing_vector():
    with pytest.raises(MeasurementError):
        vco.measure(tone(2.4 * GHZ, amplitude=0.01), start=20e-9)
    vectors = tone(2.4 * GHZ)
    del vectors["divn"]
    with pytest.raises(MeasurementError):
        vco.measure(vectors, start=20e-9)


def test_deck_sets_band_bits_and_rejects_bad_band():
    text = vco.deck("header.spice", "cells.spice", 5, 0.6, temp=125)
    assert "vb2 b2 0 {1*vdd}" in text and "vb1 b1 0 {0*vdd}" in text and "vb0 b0 0 {1*vdd}" in text
    assert text.index(".temp 125") > text.index(".include header.spice")
    with pytest.raises(ValueError):
        vco.deck("header.spice", "cells.spice", 16, 0.6)

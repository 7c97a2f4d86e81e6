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


# CONTROL PORT

def series_port(frequency, resistance=2.7e3, capacitance=2.7e-12):
    return resistance + 1 / (2j * np.pi * frequency * capacitance)


def test_series_rc_known_port():
    frequency = np.logspace(6, np.log10(20e6), 16)
    resistance, capacitance, miss = vco.series_rc(frequency, series_port(frequency))
    assert resistance == pytest.approx(2.7e3, rel=1e-9)
    assert capacitance == pytest.approx(2.7e-12, rel=1e-9)
    assert miss < 1e-9


def test_series_rc_tells_the_two_values_apart():
    frequency = np.logspace(6, np.log10(30e6), 16)
    resistance, capacitance, _ = vco.series_rc(frequency, series_port(frequency, 5.4e3, 1.35e-12))
    assert resistance == pytest.approx(5.4e3, rel=1e-9)
    assert capacitance == pytest.approx(1.35e-12, rel=1e-9)


def test_series_rc_flags_a_parallel_port():
    # 2.7 kohm across 2.7 pF looks nothing like a series pair over 1 to 30 MHz
    frequency = np.logspace(6, np.log10(30e6), 16)
    parallel = 1 / (1 / 2.7e3 + 2j * np.pi * frequency * 2.7e-12)
    _, _, miss = vco.series_rc(frequency, parallel)
    assert miss > vco.PORT_MISS


def test_series_rc_rejects_bad_input():
    frequency = np.logspace(6, np.log10(30e6), 16)
    with pytest.raises(MeasurementError):
        vco.series_rc(frequency, -series_port(frequency))
    impedance = series_port(frequency)
    impedance[3] = np.nan
    with pytest.raises(MeasurementError):
        vco.series_rc(frequency, impedance)
    with pytest.raises(MeasurementError):
        vco.series_rc(frequency[:1], series_port(frequency[:1]))


def port_run(frequency, impedance):
    # the source's own current runs from its + node through it, against the port's
    return {"frequency": frequency, "i(vctrl)": -1 / impedance}


def test_port_impedance_sign_and_band():
    frequency = np.logspace(5, 8, 31)
    measured, impedance = vco.port_impedance(port_run(frequency, series_port(frequency)))
    assert measured.min() == pytest.approx(1e6) and 15e6 < measured.max() <= 20e6
    assert np.all(impedance.real > 0) and np.all(impedance.imag < 0)
    resistance, capacitance, _ = vco.series_rc(measured, impedance)
    assert (resistance, capacitance) == (pytest.approx(2.7e3), pytest.approx(2.7e-12))


def test_port_impedance_rejects_missing_or_silent_run():
    frequency = np.logspace(5, 8, 31)
    with pytest.raises(MeasurementError):
        vco.port_impedance({"frequency": frequency})
    with pytest.raises(MeasurementError):
        vco.port_impedance({"frequency": frequency, "i(vctrl)": np.zeros(frequency.shape, dtype=complex)})
    with pytest.raises(MeasurementError):
        vco.port_impedance(port_run(np.logspace(3, 5, 5), series_port(np.logspace(3, 5, 5))))


def test_port_deck_drives_vctrl_with_ac():
    text = vco.port_deck("header.spice", "cells.spice", 5, 0.6)
    assert "vctrl vctrl 0 dc 0.6000 ac 1" in text
    assert sum(line.startswith("vctrl ") for line in text.splitlines()) == 1
    assert "ac dec 10 1e+06 2e+07" in text and ".tran" not in text


# BIAS

def test_spread_both_orders_and_bad_input():
    assert vco.spread_pct([0.9, 1.0, 1.1]) == pytest.approx(20.0)
    assert vco.spread_pct([1.1, 1.0, 0.9]) == pytest.approx(20.0)
    with pytest.raises(MeasurementError):
        vco.spread_pct([1.0, -1.0])
    with pytest.raises(MeasurementError):
        vco.spread_pct([1.0, np.nan])
    with pytest.raises(MeasurementError):
        vco.spread_pct([1.0])


def test_slope_value_and_sign():
    temps = np.arange(-40.0, 126.0, 5.0)
    assert vco.slope_per_k(temps, 1.0 - 0.5e-3 * temps) == pytest.approx(-0.5e-3)
    assert vco.slope_per_k(temps[::-1], (1.0 + 0.5e-3 * temps)[::-1]) == pytest.approx(0.5e-3)
    with pytest.raises(MeasurementError):
        vco.slope_per_k([25.0, 25.0], [1.0, 1.1])


def bias_run(icp, temps=np.arange(-40.0, 126.0, 5.0), r1=5e3):
    flat = np.ones(temps.shape)
    return {
        "temp-sweep": temps,
        "i(vmcp)": icp, "i(vmdiv)": 50e-6 * flat, "i(vmret)": 50e-6 * flat, "i(vmbuf)": 49e-6 * flat,
        "i(vmvco)": 100e-6 * (temps + 273.15) / 298.15,
        "i(vr1)": -flat / r1,
        "vmid": 0.6 * flat, "vlo": 0.45 * flat, "vhi": 0.75 * flat, "vbvar": 1.02 - 0.5e-3 * (temps - 25),
    }


def test_bias_figures_known_run():
    temps = np.arange(-40.0, 126.0, 5.0)
    # Icp rising linearly from 40 to 60 uA: Icp R1 0.2 to 0.3 V, 40 % of its 0.25 V mean
    icp = 40e-6 + 20e-6 * (temps + 40) / 165
    figures = vco.bias_figures(bias_run(icp), 125.0)
    assert figures["icp_r1_v"] == pytest.approx(0.3)
    assert figures["icp_r1_spread_pct"] == pytest.approx(40.0)
    assert figures["cml_r_spread_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["ib_vco_ua"] == pytest.approx(100 * 398.15 / 298.15)
    assert figures["vbvar_slope_mv_per_k"] == pytest.approx(-0.5)
    assert figures["vbvar_v"] == pytest.approx(1.02 - 0.05)
    cold = vco.bias_figures(bias_run(icp), -40.0)
    assert cold["icp_r1_v"] == pytest.approx(0.2)


def test_bias_figures_reject_missing_vector_and_outside_temperature():
    temps = np.arange(-40.0, 126.0, 5.0)
    run = bias_run(50e-6 * np.ones(temps.shape))
    with pytest.raises(MeasurementError):
        vco.bias_figures(run, 150.0)
    del run["vbvar"]
    with pytest.raises(MeasurementError):
        vco.bias_figures(run, 25.0)


def test_corner_temp(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models mos_ss\n.temp 125\n.param vdd=1.14\n")
    assert vco.corner_temp(header) == 125.0
    header.write_text(".lib models mos_ss\n.param vdd=1.14\n")
    with pytest.raises(MeasurementError):
        vco.corner_temp(header)


def test_bias_deck_sweeps_temperature_and_meters_every_output():
    text = vco.bias_deck("header.spice", "cells.spice")
    assert "dc temp -40 125 5" in text
    for name in ("mcp", "mdiv", "mret", "mbuf", "mvco"):
        assert f"i(v{name})" in text
    assert "xbias en ibvco ibbuf ibdiv ibret ibcp vmid vlo vhi vbvar vdd 0 bias" in text


# BIAS STAND-IN

def test_standin_values_known_point():
    vectors = {"i(vmvco)": np.array([99.9e-6]), "i(vmbuf)": np.array([49.7e-6]), "vbvar": np.array([1.0475])}
    assert vco.standin_values(vectors) == {"ib_vco": pytest.approx(99.9e-6), "ib_buf": pytest.approx(49.7e-6),
                                           "vbvar": pytest.approx(1.0475)}


def test_standin_values_reject_missing_reversed_or_swept():
    good = {"i(vmvco)": np.array([99.9e-6]), "i(vmbuf)": np.array([49.7e-6]), "vbvar": np.array([1.0475])}
    for key, value in (("i(vmvco)", None), ("i(vmbuf)", np.array([-49.7e-6])), ("vbvar", np.array([1.0, 1.1]))):
        vectors = dict(good)
        if value is None:
            del vectors[key]
        else:
            vectors[key] = value
        with pytest.raises(MeasurementError):
            vco.standin_values(vectors)


def test_deck_with_and_without_the_bias_cell():
    real = vco.deck("header.spice", "cells.spice", 5, 0.6)
    assert "xbias en ibvco_bias ibbuf_bias" in real and "vmvco ibvco_bias ibvco 0" in real
    standin = vco.deck("header.spice", "cells.spice", 5, 0.6,
                       bias={"ib_vco": 99.9e-6, "ib_buf": 49.7e-6, "vbvar": 1.0475})
    assert "xbias" not in standin
    assert "ivco vdd ibvco 9.990000e-05" in standin and "vbias vbvar 0 1.047500" in standin
    with pytest.raises(ValueError):
        vco.deck("header.spice", "cells.spice", 5, 0.6, bias={"ib_vco": 99.9e-6, "vbvar": 1.0})


def test_operating_deck_meters_the_bias_outputs():
    text = vco.operating_deck("header.spice", "cells.spice", temp=-40)
    assert ".temp -40" in text and "\nop\n" in text
    assert "write op.raw i(vmvco) i(vmbuf) v(vbvar)" in text


def test_measure_needs_enough_edges_after_the_start():
    # 120 cycles at 2.4 GHz end at 50 ns; from 48 ns only about five rising edges remain
    with pytest.raises(MeasurementError):
        vco.measure(tone(2.4 * GHZ), start=48e-9)
    assert vco.measure(tone(2.4 * GHZ), start=45e-9)["frequency"] == pytest.approx(2.4 * GHZ, rel=1e-4)


# BATCHES

def test_batch_deck_alters_each_point_and_writes_its_own_raw():
    text = vco.batch_deck("header.spice", "cells.spice", [(5, 0.3), (10, 0.9)], 1.2, temp=125)
    lines = text.splitlines()
    first = lines.index("alter vctrl dc = 0.3000")
    second = lines.index("alter vctrl dc = 0.9000")
    assert lines[first + 1:first + 5] == ["alter vb3 dc = 0", "alter vb2 dc = 1.2", "alter vb1 dc = 0",
                                          "alter vb0 dc = 1.2"]
    assert lines[second + 1:second + 5] == ["alter vb3 dc = 1.2", "alter vb2 dc = 0", "alter vb1 dc = 1.2",
                                            "alter vb0 dc = 0"]
    assert "write b05_v0300_t125/b05_v0300_t125.raw" in text and "write b10_v0900_t125/b10_v0900_t125.raw" in text
    assert text.count("\ntran ") == 2 and ".tran" not in text
    with pytest.raises(ValueError):
        vco.batch_deck("header.spice", "cells.spice", [(16, 0.6)], 1.2)
    with pytest.raises(ValueError):
        vco.batch_deck("header.spice", "cells.spice", [], 1.2)


def test_corner_param(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 125\n.param vdd=1.14\n.param vcc = 1.425\n")
    assert vco.corner_param(header, "vdd") == pytest.approx(1.14)
    assert vco.corner_param(header, "vcc") == pytest.approx(1.425)
    with pytest.raises(MeasurementError):
        vco.corner_param(header, "vbb")

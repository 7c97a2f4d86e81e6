import pathlib
import re

import numpy as np
import pytest

from model import loop, noise, search, spur, sweep, synthetic
from model.checks import ModelError

NEW = {"R1": 4.9e3, "C1": 146.3e-12, "C2": 6.5e-12, "R3": 2.5e3, "C3": 1.0e-12, "RP": 2.7e3, "CP": 2.7e-12}


# SPUR REDUCTION
def test_spur_reduction_figures():
    assert round(spur.reduction_db(1.0, 0.1, 0.2, 0.5, 0.0), 2) == 9.05
    assert round(spur.reduction_db(1.0, 0.125, 0.25, 0.5, 0.0), 1) == 9.2
    assert round(spur.reduction_db(1.0, 0.125, 0.25, 0.5, 0.0625), 1) == 6.6
    assert spur.reduction_db(1.0, 0.125, 0.25, 0.5, -0.0625) == pytest.approx(
        spur.reduction_db(1.0, 0.125, 0.25, 0.5, 0.0625))
    assert spur.reduction_db(400e-6, 0.125, 100e-6, 0.5, 0.0) == pytest.approx(
        spur.reduction_db(1.0, 0.125, 0.25, 0.5, 0.0))


@pytest.mark.parametrize("args", [
    (1.0, 0.5, 0.25, 0.125, 0.0),           # duty cycles swapped
    (1.0, 0.5, 0.25, 0.5, 0.0),             # pulse as wide as the window
    (1.0, float("nan"), 0.25, 0.5, 0.0),
    (1.0, 0.125, float("nan"), 0.5, 0.0),
    (1.0, 0.125, 0.25, 0.5, float("inf")),
    (-1.0, 0.125, 0.25, 0.5, 0.0),
    (1.0, 0.125, -0.25, 0.5, 0.0),
    (1.0, -0.1, 0.25, 0.5, 0.0),
    (1.0, 0.125, 0.25, 1.5, 0.0),
    (1.0, 0.125, 0.25, 0.5, 0.7),
    ("1.0", 0.125, 0.25, 0.5, 0.0),
    (1.0, None, 0.25, 0.5, 0.0),
    (1.0, 0.125, 0.25, 0.5, 1j),
    (True, 0.125, 0.25, 0.5, 0.0),
    (1.0, [0.125], 0.25, 0.5, 0.0),
])
def test_spur_reduction_rejects_garbled_input(args):
    with pytest.raises(ModelError):
        spur.reduction_db(*args)


def test_pulse_and_window_of_the_operating_point():
    d1, d2, delta = spur.pulse_and_window(400e-6, 100e-6, 5e-9, 0.0, 0.0, 10e-9)
    assert (d1, d2, delta) == pytest.approx((0.125, 0.5, -0.0625))
    _, _, late = spur.pulse_and_window(400e-6, 100e-6, 5e-9, 0.0, 0.3e-9, 10e-9)
    assert late == pytest.approx(-0.0925)


# LINEAR LOOP
def second_order(zeta, natural_hz, icp=400e-6, kvco=100e6, ratio=24.0):
    """R1 C1 alone, sized for a given damping and natural frequency, with the closed forms."""
    wn = 2 * np.pi * natural_hz
    c1 = icp * kvco / (ratio * wn ** 2)
    r1 = 2 * zeta / (wn * c1)
    f = loop.grid(1e3, 1e9, 20000)
    z = r1 + 1 / (2j * np.pi * f * c1)
    a = 1 + 2 * zeta ** 2
    bandwidth = natural_hz * np.sqrt(a + np.sqrt(a ** 2 + 1))
    peak_w2 = wn ** 2 * (np.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    h2 = (wn ** 4 + 4 * zeta ** 2 * wn ** 2 * peak_w2) / ((wn ** 2 - peak_w2) ** 2 + 4 * zeta ** 2 * wn ** 2 * peak_w2)
    return f, z, icp, kvco, ratio, bandwidth, 10 * np.log10(h2)


@pytest.mark.parametrize("zeta, natural_hz", [(0.5, 1.0e6), (1.0, 0.7e6), (0.707, 1.3e6)])
def test_second_order_loop_closed_form(zeta, natural_hz):
    f, z, icp, kvco, ratio, bandwidth, peak = second_order(zeta, natural_hz)
    bw, peaking, _ = loop.figures(f, z, icp, kvco, ratio)
    assert bw == pytest.approx(bandwidth, rel=2e-3)
    assert peaking == pytest.approx(peak, abs=0.01)


def test_gain_error_of_two_is_seen():
    f, z, icp, kvco, ratio, bandwidth, _ = second_order(0.707, 1.0e6)
    assert loop.figures(f, z, 2 * icp, kvco, ratio)[0] > 1.5 * bandwidth
    assert loop.figures(f, z, icp, kvco, 2 * ratio)[0] < 0.7 * bandwidth


def nodal_transimpedance(values, f):
    """Independent nodal solution of the filter and port for a unit current into the pump node."""
    out = []
    for fk in f:
        s = 2j * np.pi * fk
        g1, g3, gp = 1 / values["R1"], 1 / values["R3"], 1 / values["RP"]
        y = np.array([
            [g1 + s * values["C1"], -g1, 0, 0],
            [-g1, g1 + g3 + s * values["C2"], -g3, 0],
            [0, -g3, g3 + gp + s * values["C3"], -gp],
            [0, 0, -gp, gp + s * values["CP"]],
        ])
        out.append(np.linalg.solve(y, [0, 1, 0, 0])[3])
    return np.array(out)


def test_transimpedance_and_state_space_agree_with_nodal_solution():
    f = np.array([1e3, 1e5, 1e6, 1e7, 1e8])
    z = loop.transimpedance(NEW, f)
    assert np.allclose(z, nodal_transimpedance(NEW, f), rtol=1e-9)
    a, b, c = loop.state_space(NEW)
    direct = [c @ np.linalg.solve(2j * np.pi * fk * np.eye(4) - a, b) for fk in f]
    assert np.allclose(z, direct, rtol=1e-9)
    total = sum(NEW[key] for key in ("C1", "C2", "C3", "CP"))
    assert abs(z[0]) == pytest.approx(1 / (2 * np.pi * 1e3 * total), rel=0.01)


def test_first_cut_with_port_reproduces_the_review():
    f = loop.grid(1e4, 1e9, 4000)
    with_port = loop.figures(f, loop.transimpedance(synthetic.FIRST_CUT, f), 400e-6, 100e6, 24 + 1365 / 4096)
    assert 42 < with_port[2] < 46 and 2.5 < with_port[1] < 3.0
    bare = dict(synthetic.FIRST_CUT, RP=1e-3, CP=1e-18)
    without = loop.figures(f, loop.transimpedance(bare, f), 400e-6, 100e6, 24 + 1365 / 4096)
    assert 55 < without[2] < 58 and without[1] < 1.7


def test_fit_recovers_the_transimpedance():
    f = np.logspace(3, 9, 121)
    z = loop.transimpedance(NEW, f)
    guess = {key: value * (1.25 if index % 2 else 0.8) for index, (key, value) in enumerate(NEW.items())}
    fitted = loop.fit_values(f, z, guess)
    assert loop.fit_error(fitted, f, z) < 1e-3
    assert loop.fit_error(guess, f, z) > 0.1


def test_measured_impedance_interpolates_and_refuses_to_extrapolate():
    f = np.logspace(3, 9, 61)
    z = loop.transimpedance(NEW, f)
    fine = np.logspace(4, 8, 301)
    assert np.allclose(loop.measured_impedance(f, z, fine), loop.transimpedance(NEW, fine), rtol=0.01)
    with pytest.raises(ModelError):
        loop.measured_impedance(f[12:], z[12:], fine)
    with pytest.raises(ModelError):
        loop.measured_impedance(f[::-1], z, fine)
    with pytest.raises(ModelError):
        loop.measured_impedance(f, np.where(f > 1e6, np.nan, z), fine)


@pytest.mark.parametrize("values", [
    dict(NEW, R1=float("nan")), dict(NEW, C2=-1e-12), dict(NEW, C3=0.0), dict(NEW, R3="2.5k"),
    {key: NEW[key] for key in ("R1", "C1", "C2", "R3", "C3")}, [1, 2, 3],
])
def test_garbled_filter_values_fail(values):
    with pytest.raises(ModelError):
        loop.transimpedance(values, [1e6])


def test_rppd_temperature_ratio():
    assert loop.rppd_ratio(27.0, 27.0) == 1.0
    assert loop.rppd_ratio(125.0, 27.0) == pytest.approx(1 + 170e-6 * 98 + 0.4e-6 * 98 ** 2)
    assert loop.rppd_ratio(-40.0, 125.0) < 1 < loop.rppd_ratio(125.0, -40.0)


# TRIM TABLE
def test_trim_table_keeps_the_gain_product():
    assert loop.trim_for_gain(100e6, 24.3) == 8
    assert loop.trim_for_gain(80e6, 24.3) == 13
    assert loop.trim_for_gain(125e6, 24.3) == 4
    assert loop.trim_for_gain(50e6, 24.3) == 15 and loop.trim_for_gain(300e6, 24.3) == 0
    codes = [loop.trim_for_gain(k * 1e6, 24.3) for k in range(60, 200, 5)]
    assert codes == sorted(codes, reverse=True)
    assert loop.trim_for_counts(0.0) == 15
    assert loop.trim_current(400e-6, 8, 13) == pytest.approx(500e-6)
    with pytest.raises(ModelError):
        loop.trim_for_gain(-100e6, 24.3)


def test_calibration_reads_the_local_gain():
    for curve in (30e6, -30e6):
        channel = 2.43e9

        def tuning(v):
            return channel + 100e6 * (v - 0.62) + curve * (v - 0.62) ** 2

        gain, slope = search.calibrated_gain(tuning, channel, 100e6)
        assert gain == pytest.approx(100e6, rel=0.02)
        assert slope == pytest.approx(100e6 * 0.15 * 8192 / (24.3 * 100e6), rel=0.02)
    assert search.calibration_slope(8250, 8192, 8150) == 0.0


def test_calibration_counts_at_the_presets_of_the_supply():
    levels = []

    def tuning(v):
        levels.append(v)
        return 2.43e9 + 100e6 * (v - 0.63)

    low, middle, high = search.presets(1.26)
    assert (low, middle, high) == pytest.approx((0.4725, 0.63, 0.7875))
    gain, slope = search.calibrated_gain(tuning, 2.43e9, 100e6, levels=(low, middle, high))
    assert levels == pytest.approx([0.4725, 0.63, 0.7875])
    assert gain == pytest.approx(100e6, rel=0.01)
    assert slope == pytest.approx(100e6 * 0.1575 * 8192 / (24.3 * 100e6), abs=1)
    assert search.presets(1.2) == pytest.approx((0.45, 0.6, 0.75))


@pytest.mark.parametrize("levels", [(0.75, 0.6, 0.45), (0.45, 0.6, 0.8), (0.45, float("nan"), 0.75)])
def test_calibration_rejects_swapped_or_uneven_presets(levels):
    with pytest.raises(ModelError):
        search.calibrated_gain(lambda v: 2.43e9 + 1e8 * (v - 0.6), 2.43e9, 100e6, levels=levels)
    with pytest.raises(ModelError):
        search.presets(-1.2)


# BAND SEARCH AND RAMP
def table(step=27e6, low=2.238e9):
    return lambda band: low + step * band


@pytest.mark.parametrize("lower, share, expected", [(7, 0.3, 7), (7, 0.7, 8), (8, 0.3, 8), (8, 0.7, 9)])
def test_search_keeps_the_nearer_band(lower, share, expected):
    # between bands 7 and 8 the fourth count (band 7) is slow, between 8 and 9 it (band 9) is fast
    frequency = table()
    channel = frequency(lower) + share * 27e6
    assert search.band_search(frequency, channel, 100e6) == (expected, True)


def test_search_lands_within_half_a_step_everywhere():
    frequency = table()
    for channel in np.arange(2.24e9, 2.64e9, 1.3e6):
        for phase in (0.0, 0.5, 0.999):
            band, bracketed = search.band_search(frequency, channel, 100e6, phase)
            assert bracketed
            assert abs(frequency(band) - channel) <= 13.5e6 + 4.8e6


def test_search_fails_beyond_the_bands():
    frequency = table()
    assert search.band_search(frequency, frequency(15) + 40e6, 100e6) == (15, False)
    assert search.band_search(frequency, frequency(0) - 40e6, 100e6)[1] is False


def test_ramp_headroom_without_drift_is_the_search_residue():
    tuning = synthetic.tuning_at(drift_ppm_per_k=0.0, curvature_hz_per_v2=0.0)
    channel = tuning(7, 0.6, 25) + 0.3 * 27e6
    result = search.ramp(tuning, 7, channel, 1.2, -40.0, 125.0)
    assert result["headroom_v"] == pytest.approx(0.3 - 0.3 * 27e6 / 100e6, abs=1e-4)


def test_ramp_headroom_goes_negative_with_drift():
    tuning = synthetic.tuning_at(drift_ppm_per_k=-60.0, curvature_hz_per_v2=0.0)
    channel = tuning(7, 0.6, -40) + 0.45 * 27e6
    result = search.ramp(tuning, 7, channel, 1.2, -40.0, 125.0)
    scale = 1 - 60e-6 * (125 - 25)
    expected = 0.9 - (0.6 + (channel / scale - tuning(7, 0.6, 25)) / 100e6)
    assert result["headroom_v"] == pytest.approx(expected, abs=1e-4)
    assert result["headroom_v"] < 0 and result["worst_temp_c"] == 125.0
    assert search.vctrl_for(tuning, 0, 2.6e9, 25.0, 1.2) > 1.2


def test_ramp_cases_take_the_worst_in_both_orders():
    mild = synthetic.tuning_at(drift_ppm_per_k=-5.0)
    harsh = synthetic.tuning_at(drift_ppm_per_k=-40.0)
    ends = (2.40e9, 2.52e9)
    mild_cases = search.ramp_cases(mild, 100e6, 1.2, ends, span_step_hz=5e6, phases=(0.5,))
    harsh_cases = search.ramp_cases(harsh, 100e6, 1.2, ends, span_step_hz=5e6, phases=(0.5,))
    assert harsh_cases["between"]["headroom_v"] < mild_cases["between"]["headroom_v"]
    worst = min(harsh_cases["ends"]["headroom_v"], harsh_cases["between"]["headroom_v"])
    assert worst < 0 < min(mild_cases["ends"]["headroom_v"], mild_cases["between"]["headroom_v"])


@pytest.mark.parametrize("vdd, vmid", [(1.14, 0.57), (1.26, 0.63)])
def test_ramp_searches_at_the_vmid_of_the_supply(vdd, vmid):
    tuning = synthetic.tuning_at()
    seen = set()

    def spy(band, vctrl, temp_c):
        seen.add(round(vctrl, 6))
        return tuning(band, vctrl, temp_c)

    search.ramp_cases(spy, 100e6, vdd, (2.40e9, 2.52e9), span_step_hz=40e6, phases=(0.5,))
    assert vmid in seen and 0.6 not in seen
    middles = search.decision_channels(tuning, 25.0, vmid)
    assert middles[3] == pytest.approx(0.5 * (tuning(3, vmid, 25.0) + tuning(4, vmid, 25.0)))


# NOISE
def test_white_and_falling_noise_integrals():
    f = np.logspace(3, 9, 50)
    assert noise.integrate(f, np.full(f.size, 3e-30), 1e4, 5e7) == pytest.approx(3e-30 * (5e7 - 1e4), rel=1e-4)
    falling = 1e-20 * (1e4 / f) ** 2
    assert noise.integrate(f, falling, 1e4, 5e7) == pytest.approx(1e-20 * 1e8 * (1 / 1e4 - 1 / 5e7), rel=1e-3)
    with pytest.raises(ModelError):
        noise.integrate(f[f > 2e4], np.full((f > 2e4).sum(), 1.0), 1e4, 5e7)
    with pytest.raises(ModelError):
        noise.integrate(f, -np.ones(f.size))


def test_sampled_rms_keeps_the_band():
    rate, count = 100e6, 32768
    time = np.arange(count) / rate
    inside = 2e-12 * np.sin(2 * np.pi * 1.0e6 * time)
    outside = 5e-12 * np.sin(2 * np.pi * 2e3 * time)
    assert noise.sampled_rms(inside, rate) == pytest.approx(2e-12 / np.sqrt(2), rel=0.02)
    assert noise.sampled_rms(inside + outside, rate) == pytest.approx(2e-12 / np.sqrt(2), rel=0.05)
    rows = noise.sampled_rms(np.vstack([inside, 2 * inside]), rate)
    assert rows[1] == pytest.approx(2 * rows[0])


def test_tones_give_the_amplitude():
    rate, count = 100e6, 32768
    time = np.arange(count) / rate
    f, amplitude = noise.tones(3e-12 * np.sin(2 * np.pi * 1.2345e6 * time), rate)
    peak = np.argmax(amplitude)
    assert f[peak] == pytest.approx(1.2345e6, abs=rate / count)
    assert amplitude[peak] == pytest.approx(3e-12, rel=0.005)


def linear_loop(values=NEW, **changes):
    inputs = synthetic.first_cut(values)
    for name, value in changes.items():
        setattr(inputs, name, value)
    return noise.LinearLoop(inputs, 400e-6, 100e6)


def test_oscillator_noise_follows_the_isf_formula():
    linear = linear_loop()
    psd = linear.oscillator()
    k = np.argmin(np.abs(linear.f - 40e6))
    f = linear.f[k]
    ssb = 0.5 * 1e-23 / (2 * 1e-24 * (2 * np.pi * f) ** 2)
    expected = 2 * ssb / (2 * np.pi * linear.f0) ** 2 * linear.high_pass[k]
    assert psd[k] == pytest.approx(expected, rel=1e-6)
    doubled = linear_loop(vco_qmax_c=2e-12).oscillator()
    assert doubled[k] == pytest.approx(psd[k] / 4, rel=1e-6)


def test_quantization_shape_and_reference_transfer():
    linear = linear_loop()
    k = np.argmin(np.abs(linear.f - 100e6 / 6))
    f = linear.f[k]
    shaped = (2 * np.sin(np.pi * f / 100e6)) ** 4
    expected = 2 * shaped / (12 * 100e6 * linear.f0 ** 2) * linear.low_pass[k]
    assert linear.quantization()[k] == pytest.approx(expected, rel=1e-9)
    low = np.argmin(np.abs(linear.f - 2e4))
    assert linear.reference()[low] == pytest.approx(2e-33, rel=0.01)
    assert linear.pump()[low] == pytest.approx(0.6 * 4e-23 / (400e-6 * 100e6) ** 2, rel=0.01)


def test_resistor_transfer_of_r3():
    f = np.array([1e5, 3e6, 3e7])
    s = 2j * np.pi * f
    node = 1 / (s * NEW["C2"] + 1 / (NEW["R1"] + 1 / (s * NEW["C1"])))
    far = 1 / (s * NEW["C3"] + 1 / (NEW["RP"] + 1 / (s * NEW["CP"])))
    vctrl = far / (node + NEW["R3"] + far)
    expected = vctrl / (1 + s * NEW["RP"] * NEW["CP"])
    assert np.allclose(np.abs(noise.resistor_transfer(NEW, f)["R3"]), np.abs(expected), rtol=1e-9)


def test_missing_sources_are_left_out_and_garbled_ones_fail():
    linear = linear_loop(divider_noise_s2_hz=None)
    assert "divider" not in noise.source_psds(linear) and "pump" in noise.source_psds(linear)
    assert set(noise.source_psds(linear_loop(noise_f_hz=None))) == {"resistors"}
    grid = np.logspace(3, 8.5, 111)
    for name, value in (("pump_noise_a2_hz", -np.ones(grid.size)), ("ref_noise_s2_hz", np.ones(5)),
                        ("pump_noise_duty", 1.5), ("vco_qmax_c", float("nan")),
                        ("noise_f_hz", np.logspace(5, 8.5, 111))):
        with pytest.raises(ModelError):
            noise.source_psds(linear_loop(**{name: value}))


# FILTER AS DRAWN
def drawn_values():
    """R and C of every device in xschem/lpf.sch from the PDK's rppd and cap_cmim figures."""
    text = (pathlib.Path(__file__).resolve().parent.parent / "xschem/lpf.sch").read_text()
    values = {}
    for name, w, l, m in re.findall(r"name=(R1|R3) w=(\S+) l=(\S+) .*? m=(\d+)", text):
        values[name] = 260 * float(l) / (float(w) + 0.006e-6) + 70
    for name, w, l, m in re.findall(r"name=(C1|C2|C3) model=cap_cmim w=(\S+) l=(\S+) m=(\d+)", text):
        w_um, l_um = float(w) * 1e6, float(l) * 1e6
        values[name] = int(m) * (1.5e-15 * w_um * l_um + 40e-18 * 2 * (w_um + l_um))
    return values


def test_sweep_values_are_the_drawn_filter():
    drawn = drawn_values()
    assert set(drawn) == {"R1", "C1", "C2", "R3", "C3"}
    for name, value in drawn.items():
        assert value == pytest.approx(sweep.FILTERS["lpf"][name], rel=0.01), name


def test_drawn_filter_holds_peaking_and_the_first_cut_does_not():
    for name, passes in (("lpf", True), ("first cut", False)):
        rows = sweep.sweep(sweep.FILTERS[name])
        worst = max(row[4] for row in rows)
        assert (worst <= 2.0) is passes, name
        assert all(1.5e6 <= row[3] <= 2.5e6 for row in rows)


def test_ramp_cases_count_failed_searches():
    short = synthetic.tuning_at(band_step_hz=12e6)
    cases = search.ramp_cases(short, 100e6, 1.2, (2.40e9, 2.52e9), span_step_hz=10e6, phases=(0.5,))
    assert cases["failed"] > 0 and cases["ends"]["headroom_v"] < 0
    full = search.ramp_cases(synthetic.tuning_at(), 100e6, 1.2, (2.40e9, 2.52e9), span_step_hz=10e6,
                             phases=(0.5,))
    assert full["failed"] == 0

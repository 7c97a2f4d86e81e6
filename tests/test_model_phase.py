import numpy as np
import pytest
from scipy import signal

import model
from model import loop, mash, noise, phase, synthetic, top
from model.checks import ModelError

NEW = {"R1": 4.9e3, "C1": 146.3e-12, "C2": 6.5e-12, "R3": 2.5e3, "C3": 1.0e-12, "RP": 2.7e3, "CP": 2.7e-12}
PERIOD = 10e-9


def continuous_step(values, step, periods, icp=400e-6, kvco=100e6, ratio=24 + 1365 / 4096):
    """Phase error of the continuous-time loop after a step, sampled once a period."""
    a, b, c = loop.state_space(values)
    f0 = ratio * 100e6
    full = np.zeros((5, 5))
    full[:4, :4] = a
    full[:4, 4] = -b * icp * 100e6
    full[4, 3] = kvco / f0
    system = signal.StateSpace(full, np.append(b * icp * 100e6, 0)[:, None],
                               np.array([[0, 0, 0, 0, -1.0]]), np.array([[1.0]]))
    time = np.arange(periods) * PERIOD
    _, error, _ = signal.lsim(system, np.full(periods, step), time)
    return error


# STEP RESPONSE
@pytest.mark.parametrize("values", [synthetic.FIRST_CUT, NEW])
def test_step_response_matches_the_continuous_loop(values):
    inputs = synthetic.first_cut(values)
    sampled = model.step_response(inputs, 1e-9, 400)
    assert sampled[0] == pytest.approx(1e-9, abs=1e-18)
    assert np.max(np.abs(sampled - continuous_step(values, 1e-9, 400))) < 0.03e-9


def test_first_cut_step_has_the_reviewed_undershoot_and_tail():
    error = model.step_response(synthetic.first_cut(), 1e-9, 500)
    assert -360e-12 < error.min() < -300e-12
    assert 0.3e-6 < np.argmin(error) * PERIOD < 0.5e-6
    last = np.flatnonzero(np.abs(error) > 10e-12)[-1]
    assert 1.6e-6 < last * PERIOD < 2.0e-6


def test_step_sign_and_trim():
    inputs = synthetic.first_cut(NEW)
    late = model.step_response(inputs, 1e-9, 30)
    early = model.step_response(inputs, -1e-9, 30)
    assert late[10] < late[0] and early[10] > early[0]
    stronger = model.step_response(inputs, 1e-9, 30, trim_code=15)
    assert stronger[10] < late[10]


def test_ratios_of_an_integer_channel_change_nothing():
    inputs = synthetic.first_cut(NEW, frac=0)
    plain = model.step_response(inputs, 1e-9, 200)
    counted = model.step_response(inputs, 1e-9, 200, ratios=np.full(200, 24))
    assert np.allclose(plain, counted, atol=1e-15)


def test_loop_settles_where_the_modulator_phase_averages_out():
    inputs = synthetic.first_cut(NEW)
    ratios = mash.ratios(1365, 0, 3000)
    error = model.step_response(inputs, 1e-9, 3000, ratios=ratios)
    accumulated = phase.accumulated_phase(ratios, inputs.ratio, inputs.ratio * 100e6, 3000)
    assert np.mean(error[-1000:]) == pytest.approx(-np.mean(accumulated[-1000:]), abs=2e-12)
    shifted = model.step_response(inputs, 1e-9, 3000, ratios=np.roll(ratios, 1))
    assert np.max(np.abs(shifted - error)) > 1e-12


@pytest.mark.parametrize("ratios", [np.full(100, 24.5), np.full(100, 40), np.full(10, 24),
                                    np.full(100, np.nan), "24"])
def test_garbled_ratios_fail(ratios):
    with pytest.raises(ModelError):
        model.step_response(synthetic.first_cut(NEW), 1e-9, 100, ratios=ratios)


# PUMP CURVE AND INPUTS
def test_pump_curve_lock_point_and_extension():
    curve = phase.PumpCurve(np.linspace(-3e-9, 3e-9, 61), 400e-6 * np.linspace(-3e-9, 3e-9, 61) - 0.5e-12,
                            PERIOD)
    assert curve.lock_delay() == pytest.approx(1.25e-9, rel=1e-6)
    assert float(curve(5e-9)) == pytest.approx(400e-6 * 5e-9 - 0.5e-12, rel=1e-6)
    assert float(curve(-5e-9)) == pytest.approx(-400e-6 * 5e-9 - 0.5e-12, rel=1e-6)
    assert float(curve(20e-9)) == float(curve(PERIOD))


@pytest.mark.parametrize("change", [
    {"pump_charge_c": None},
    {"icp_a": 800e-6},
    {"icp_a": float("nan")},
    {"tuning_hz": None},
    {"ratio": 24.5},
    {"frac": 5000},
    {"int25": 2},
    {"band": 16},
    {"corner": 3},
    {"temp_c": "25"},
    {"filter_values": dict(NEW, R1=9.8e3)},
    {"filter_z_ohm": np.ones(121)},
    {"trim_code": 16},
    {"vctrl_v": 0.75},
    {"kvco_hz_per_v": 50e6},
])
def test_garbled_inputs_fail(change):
    inputs = synthetic.first_cut(NEW)
    for name, value in change.items():
        setattr(inputs, name, value)
    with pytest.raises(ModelError):
        top.run(inputs)


def test_pump_curves_that_cannot_lock_fail():
    inputs = synthetic.first_cut(NEW)
    inputs.pump_charge_c = -inputs.pump_charge_c
    with pytest.raises(ModelError):
        phase.PhaseModel(inputs)
    inputs = synthetic.first_cut(NEW)
    inputs.pump_charge_c = inputs.pump_charge_c + 2e-12
    with pytest.raises(ModelError):
        phase.PhaseModel(inputs)
    inputs = synthetic.first_cut(NEW)
    inputs.pump_charge_c = 2 * inputs.pump_charge_c
    with pytest.raises(ModelError):
        phase.PhaseModel(inputs)


def test_tuning_must_rise_and_reach_the_channel():
    inputs = synthetic.first_cut(NEW)
    inputs.tuning_hz = inputs.tuning_hz[::-1]
    with pytest.raises(ModelError):
        phase.PhaseModel(inputs)
    inputs = synthetic.first_cut(NEW)
    inputs.tuning_hz = inputs.tuning_hz + 200e6
    with pytest.raises(ModelError):
        phase.PhaseModel(inputs)


# STANDBY AND RELOCK
def test_standby_droop_takes_the_leak_from_the_capacitors():
    inputs = synthetic.first_cut(NEW)
    held = phase.PhaseModel(inputs).hold(np.zeros(4), 100e-6, -1e-9)
    charge = sum(NEW[key] * held[index] for index, key in enumerate(("C1", "C2", "C3", "CP")))
    assert charge == pytest.approx(-1e-9 * 100e-6, rel=1e-6)
    assert held[1] - held[0] == pytest.approx(-1e-9 * NEW["C1"] / 156.5e-12 * NEW["R1"], rel=0.01)


def test_relock_is_the_last_period_off_by_a_ppm():
    inputs = synthetic.first_cut(NEW)
    inputs.leak_a = 0.0
    m = phase.PhaseModel(inputs)
    starts = top.relock_phases(PERIOD) - m.lock_delay
    error = m.simulate(1500, starts)["error"]
    ppm = np.abs(np.diff(error, axis=1)) / PERIOD * 1e6
    worst = max(np.flatnonzero(np.r_[True, row > 1])[-1] for row in ppm)
    assert top.relock_us(m, inputs, 20e-9) == pytest.approx((32 + worst) * PERIOD * 1e6)
    assert top.relock_us(m, inputs, 1e-6) == pytest.approx((100 + worst) * PERIOD * 1e6)
    with pytest.raises(ModelError):
        top.relock_us(m, inputs, float("nan"))


def test_relock_phases_cover_the_whole_period_both_ways():
    phases = top.relock_phases(PERIOD)
    assert phases[0] == pytest.approx(-PERIOD) and phases[-1] == pytest.approx(PERIOD)
    assert np.diff(phases) == pytest.approx(np.full(2 * top.RELOCK_PHASES, PERIOD / top.RELOCK_PHASES))
    assert 0.0 in phases


def test_relock_takes_longest_from_a_divider_edge_a_period_early():
    inputs = synthetic.first_cut(NEW)
    inputs.leak_a = 0.0
    m = phase.PhaseModel(inputs)
    shares = np.array([-1.0, -0.95, 0.0, 0.95, 1.0])
    ppm = np.abs(np.diff(m.simulate(2000, shares * PERIOD - m.lock_delay)["error"], axis=1)) / PERIOD * 1e6
    last = [np.flatnonzero(row > 1)[-1] + 1 for row in ppm]
    assert last[0] > last[1] > last[2] and last[4] > last[3] > last[2]
    assert top.relock_us(m, inputs, 20e-9) == pytest.approx((32 + max(last)) * PERIOD * 1e6)


# NOISE RUNS
def test_time_domain_quantization_matches_the_linear_estimate():
    inputs = synthetic.first_cut(NEW)
    m = phase.PhaseModel(inputs)
    advance, _ = top.quantization_runs(m, 0, fracs=(1365,), settle=1500, length=16384)
    simulated = noise.sampled_rms(advance, 100e6)[0]
    linear = noise.LinearLoop(inputs, 400e-6, 100e6)
    estimate = np.sqrt(noise.integrate(linear.f, linear.quantization()))
    assert simulated == pytest.approx(estimate, rel=0.15)


def test_pump_bend_raises_jitter_and_fractional_spurs():
    fracs = (2047, 5)
    results = []
    for bend in (0.0, 0.08):
        m = phase.PhaseModel(synthetic.first_cut(NEW, bend=bend))
        advance, f0 = top.quantization_runs(m, 0, fracs=fracs, settle=1500, length=16384)
        results.append((noise.sampled_rms(advance, 100e6).max(), top.spur_dbc(advance, f0, 100e6, 2e6)))
    assert results[1][0] > results[0][0]
    assert results[1][1] > results[0][1] + 6


# TOP
@pytest.fixture(scope="module")
def figures():
    return model.run(synthetic.first_cut(NEW))


def test_run_gives_every_figure(figures):
    for name in ("bw_mhz", "peaking_db", "jitter_ps", "jitter_quantization_estimate_ps",
                 "jitter_pump_estimate_ps", "jitter_reference_estimate_ps", "jitter_divider_estimate_ps",
                 "jitter_resistors_estimate_ps", "jitter_oscillator_estimate_ps", "ramp_headroom_mv",
                 "relock_us", "frac_spur_dbc", "trim_code"):
        assert np.isfinite(figures[name]), name
    assert figures["trim_code"] == 8
    assert 1.9 < figures["bw_corner_mhz"] < 2.1 and figures["peaking_corner_db"] < 2
    parts = [figures[f"jitter_{name}_estimate_ps"] for name in
             ("quantization", "pump", "reference", "divider", "resistors", "oscillator")]
    assert figures["jitter_ps"] == pytest.approx(np.sqrt(np.sum(np.square(parts))), rel=1e-9)


def test_run_leaves_out_what_it_cannot_compute():
    inputs = synthetic.first_cut(NEW, noise=False)
    inputs.tuning_at = None
    inputs.vco_start_s = None
    inputs.icp_at = None
    figures = model.run(inputs)
    for name in ("jitter_ps", "ramp_headroom_mv", "relock_us", "bw_cold_mhz", "jitter_pump_estimate_ps"):
        assert name not in figures
    assert "bw_mhz" in figures and "jitter_quantization_estimate_ps" in figures


def test_resistor_at_half_value_fails_bandwidth_and_peaking(figures):
    faulty = model.run(synthetic.first_cut(dict(NEW, R1=NEW["R1"] / 2)))
    assert faulty["bw_mhz"] < 1.5 and faulty["peaking_db"] > 2.0
    assert 1.5 <= figures["bw_mhz"] <= 2.5 and figures["peaking_db"] <= 2.0


def test_noise_plot(tmp_path):
    path = tmp_path / "noise.png"
    top.plot_noise(synthetic.first_cut(NEW), path)
    assert path.stat().st_size > 5000

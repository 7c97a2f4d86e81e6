import math

import numpy as np
import pytest

from bench import spur

PERIOD = spur.PERIOD
GAIN = 100e6


def uneven_time(periods=12, points=300, seed=3):
    """Sample times like a simulator's: uneven, rising, from 0 to periods comparison periods."""
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, periods * points)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * periods * PERIOD / time[-1]


def ripple(time, amplitude, phase=0.7, offset=0.6, drift=2e3, harmonics=(0.4, 0.2)):
    """A tuning-node ripple: fundamental, two harmonics and a slow drift of the filter."""
    angle = 2 * np.pi * time / PERIOD
    value = offset + drift * time * 1e-6 + amplitude * np.sin(angle + phase)
    for order, share in enumerate(harmonics, start=2):
        value += share * amplitude * np.cos(order * angle + 0.3)
    return value


# FUNDAMENTAL AND SPUR

@pytest.mark.parametrize("amplitude", [50e-6, 700e-6, 5e-3])
def test_known_sine_gives_its_dbc(amplitude):
    time = uneven_time()
    found = spur.fundamental(time, ripple(time, amplitude), 1 / PERIOD, 3 * PERIOD, 6)
    expected = 20 * math.log10(GAIN * amplitude / (2 / PERIOD))
    assert spur.spur_dbc(found, GAIN) == pytest.approx(expected, abs=0.1)
    assert found == pytest.approx(amplitude, rel=0.003)


def test_double_ripple_is_six_db_up():
    time = uneven_time()
    small = spur.fundamental(time, ripple(time, 300e-6), 1 / PERIOD, 2 * PERIOD, 8)
    large = spur.fundamental(time, ripple(time, 600e-6), 1 / PERIOD, 2 * PERIOD, 8)
    assert spur.spur_dbc(large, GAIN) - spur.spur_dbc(small, GAIN) == pytest.approx(6.02, abs=0.01)


def test_spur_rises_with_gain():
    assert spur.spur_dbc(1e-3, 2 * GAIN) - spur.spur_dbc(1e-3, GAIN) == pytest.approx(6.02, abs=0.01)
    assert spur.spur_dbc(1e-3, GAIN) == pytest.approx(20 * math.log10(1e-3 * GAIN / 2e8), abs=1e-9)


def test_harmonics_and_drift_stay_out_of_the_fundamental():
    time = uneven_time()
    clean = spur.fundamental(time, ripple(time, 400e-6, drift=0, harmonics=()), 1 / PERIOD, 2 * PERIOD, 8)
    dirty = spur.fundamental(time, ripple(time, 400e-6, drift=5e4, harmonics=(2.0, 1.5)), 1 / PERIOD,
                             2 * PERIOD, 8)
    assert dirty == pytest.approx(clean, rel=0.003)


@pytest.mark.parametrize("amplitude, gain, reference", [
    (-1e-3, GAIN, 1e8), (0.0, GAIN, 1e8), (1e-3, -GAIN, 1e8), (1e-3, 0.0, 1e8), (1e-3, GAIN, -1e8),
    (float("nan"), GAIN, 1e8), (1e-3, float("inf"), 1e8),
])
def test_wrong_sign_or_garbled_spur_input_raises(amplitude, gain, reference):
    with pytest.raises(spur.SpurError):
        spur.spur_dbc(amplitude, gain, reference)


def test_garbled_ripple_raises():
    time = uneven_time()
    value = ripple(time, 1e-3)
    broken = value.copy()
    broken[500] = np.nan
    cases = [(time, broken, 1 / PERIOD, 2 * PERIOD, 6),
             (time[::-1], value, 1 / PERIOD, 2 * PERIOD, 6),
             (time, value[:-5], 1 / PERIOD, 2 * PERIOD, 6),
             (time, value, 1 / PERIOD, 8 * PERIOD, 6),
             (time, value, 1 / PERIOD, 2 * PERIOD, 2.5),
             (time, value, 1 / PERIOD, 2 * PERIOD, 1),
             (time, value, -1 / PERIOD, 2 * PERIOD, 6),
             (time[::50], value[::50], 1 / PERIOD, 2 * PERIOD, 6)]
    for case in cases:
        with pytest.raises(spur.SpurError):
            spur.fundamental(*case)


def test_gating_gain_in_both_orders():
    assert spur.gating_gain_db(-60.0, -68.5) == pytest.approx(8.5)
    assert spur.gating_gain_db(-68.5, -60.0) == pytest.approx(-8.5)
    with pytest.raises(spur.SpurError):
        spur.gating_gain_db(float("nan"), -60.0)


# BALANCE

def test_balance_of_a_straight_line():
    delays = np.array([1.1e-9, 1.4e-9])
    charges = 380e-6 * (delays - 1.47e-9)
    zero, slope = spur.balance_delay(delays, charges)
    assert zero == pytest.approx(1.47e-9, abs=1e-15)
    assert slope == pytest.approx(380e-6, rel=1e-9)
    assert spur.balance_delay(delays[::-1], charges[::-1])[0] == pytest.approx(zero, abs=1e-15)


def test_balance_with_falling_charge_is_a_sign_error():
    delays = np.array([1.1e-9, 1.4e-9])
    with pytest.raises(spur.SpurError):
        spur.balance_delay(delays, -380e-6 * (delays - 1.3e-9))


@pytest.mark.parametrize("delays, charges", [
    ([1.1e-9, 1.4e-9], [-500e-15, -400e-15]),
    ([1.1e-9, 1.1e-9], [-10e-15, 10e-15]),
    ([1.1e-9], [0.0]),
    ([1.1e-9, np.nan], [-10e-15, 10e-15]),
    ([1.1e-9, 1.4e-9], [-10e-15]),
])
def test_balance_rejects_bad_trials(delays, charges):
    with pytest.raises(spur.SpurError):
        spur.balance_delay(delays, charges)


def test_charge_per_period_of_a_known_pulse():
    time = np.linspace(0, 4 * PERIOD, 40001)
    current = np.where((time % PERIOD) < 1.25e-9, 400e-6, 0.0) - 50e-6
    charge = spur.charge_per_period(time, current, [0.0, PERIOD, 2 * PERIOD])
    assert charge == pytest.approx(400e-6 * 1.25e-9 - 50e-6 * PERIOD, abs=0.2e-15)


# PULSES AND TIMING

def square_pulse(time, start, width, vdd=1.2, edge=50e-12):
    phase = (time - start) % PERIOD
    rising = np.clip(phase / edge + 0.5, 0, 1)
    falling = np.clip((width - phase) / edge + 0.5, 0, 1)
    return vdd * np.minimum(rising, falling)


def test_pulse_centre_width_and_start():
    time = np.linspace(0, 6 * PERIOD, 60001)
    edges = PERIOD * np.arange(1, 4) + 0.35e-9
    gate = square_pulse(time, -1.6e-9 + 0.35e-9, 4.95e-9)
    centres = spur.pulse_centres(time, gate, 0.6, edges)
    assert np.allclose(centres[:, 0], -1.6e-9 + 4.95e-9 / 2, atol=2e-12)
    assert np.allclose(centres[:, 1], 4.95e-9, atol=2e-12)
    assert np.allclose(centres[:, 2], -1.6e-9, atol=2e-12)


def test_refdiv2_timing_of_known_waves():
    time = np.linspace(0, 6 * PERIOD, 60001)
    edges = PERIOD * np.arange(1, 4) + 0.35e-9
    gate = square_pulse(time, -1.6e-9 + 0.35e-9, 4.95e-9)
    strobe = square_pulse(time, 3.6e-9 + 0.35e-9, PERIOD / 2)
    timing = spur.refdiv2_timing(time, gate, strobe, edges, 1.2)
    assert timing["gate_width_pct"] == pytest.approx(49.5, abs=0.05)
    assert timing["gate_centre_ns"] == pytest.approx(0.875, abs=0.005)
    assert timing["stb_delay_ns"] == pytest.approx(3.6, abs=0.005)
    with pytest.raises(spur.SpurError):
        spur.refdiv2_timing(time, gate, np.zeros_like(time), edges, 1.2)


def test_centroid_of_offset_pulses():
    grid = np.linspace(-PERIOD / 2, PERIOD / 2, 2001)
    early = np.where((grid > 0.3e-9) & (grid < 1.8e-9), 400e-6, 0.0)
    late = np.where((grid > -1.6e-9) & (grid < 3.4e-9), 100e-6, 0.0)
    assert spur.centroid(grid, early) == pytest.approx(1.05e-9, abs=10e-12)
    assert spur.centroid(grid, late) - spur.centroid(grid, early) == pytest.approx(-0.15e-9, abs=10e-12)
    with pytest.raises(spur.SpurError):
        spur.centroid(grid, np.zeros_like(grid))


# FILTER RUN

def filter_raw(growth=0.0, balance=1.48e-9, periods=8):
    time = uneven_time(periods=periods + 2, points=2000)
    compared = PERIOD * np.arange(1, periods + 1) + 0.35e-9
    amplitude = 700e-6 * (1 + growth * time / time[-1])
    return {"time": time,
            "v(ref)": square_pulse(time, 0.35e-9, PERIOD / 2),
            "v(div)": square_pulse(time, 0.35e-9 + balance, PERIOD / 2),
            "v(tune)": 0.6 + amplitude * np.sin(2 * np.pi * time / PERIOD),
            "i(vsense)": np.zeros_like(time)}, compared


def test_filter_ripple_of_a_settled_run():
    raw, compared = filter_raw()
    amplitude, early, charge = spur.measure_filter(raw, 1.2, compared, 1.48e-9)
    assert amplitude == pytest.approx(700e-6, rel=0.003)
    assert early == pytest.approx(700e-6, rel=0.003)
    assert charge == pytest.approx(0, abs=1e-18)


def test_filter_run_still_settling_raises():
    raw, compared = filter_raw(growth=1.0)
    with pytest.raises(spur.SpurError):
        spur.measure_filter(raw, 1.2, compared, 1.48e-9)


def test_filter_run_off_its_balance_delay_raises():
    raw, compared = filter_raw(balance=1.50e-9)
    with pytest.raises(spur.SpurError):
        spur.measure_filter(raw, 1.2, compared, 1.48e-9)


# NETLISTS AND THE CONTROL PORT

OLD_CP = ".subckt cp UP UPB DN DNB GATE OFFEN T0 T1 T2 T3 PRESET VMID OUT IB VDD VSS\nXM1 OUT UP VDD VDD p\n.ends\n"
NEW_CP = (".subckt cp UP UPB DN DNB GATE OFFEN T0 T1 T2 T3 PLO PMID PHI VLO VMID VHI OUT IB VCC VDD\n"
          "+ VSS\nXM1 OUT UP SU VCC p\n.ends\n")


@pytest.mark.parametrize("text", [OLD_CP, NEW_CP])
def test_pump_instance_follows_its_port_list(text):
    line = spur.instance(text, "cp", "cp", spur.cell_nets()["cp"])
    words = line.split()
    ports = spur.subckt_ports(text, "cp")
    assert words[0] == "Xcp" and words[-1] == "cp"
    assert words[1 + ports.index("OUT")] == "cp_out"
    assert words[1 + ports.index("GATE")] == "gate"
    for preset in {"PRESET", "PLO", "PMID", "PHI"} & set(ports):
        assert words[1 + ports.index(preset)] == "0"


def test_unknown_port_or_cell_raises():
    with pytest.raises(spur.SpurError):
        spur.instance(NEW_CP.replace("VCC", "VPP"), "cp", "cp", spur.cell_nets()["cp"])
    with pytest.raises(spur.SpurError):
        spur.subckt_ports(NEW_CP, "lpf")


def test_internal_nodes_of_a_filter():
    text = (".subckt lpf CP VCTRL VSS\nXR1 CP NZ VSS rppd w=1e-6 l=19e-6\nXC1 NZ VSS cap_cmim w=30e-6 l=30e-6\n"
            "XR3 CP VCTRL VSS rppd w=1e-6 l=9e-6\n.ends\n")
    assert spur.internal_nodes(text, "lpf") == ["NZ"]


def test_port_sizes_from_trial_devices():
    heads, per_length = 70.0, 258e-0 / 1.006e-6
    resistances = [heads + per_length * length for length in spur.TRIAL_LENGTHS]
    area, perimeter = 1.65e-3, 4 * 40e-12
    capacitances = [area * side ** 2 + perimeter * side for side in spur.TRIAL_SIDES]
    length, side = spur.port_sizes(resistances, capacitances, 2.7e3, 2.7e-12)
    assert heads + per_length * length == pytest.approx(2.7e3, rel=1e-9)
    assert area * side ** 2 + perimeter * side == pytest.approx(2.7e-12, rel=1e-9)
    with pytest.raises(spur.SpurError):
        spur.port_sizes(resistances, capacitances, 50.0, 2.7e-12)
    with pytest.raises(spur.SpurError):
        spur.port_sizes(resistances[::-1], capacitances, 2.7e3, 2.7e-12)
    with pytest.raises(spur.SpurError):
        spur.port_sizes(resistances, [np.nan, 1e-12], 2.7e3, 2.7e-12)

import numpy as np
import pytest

from bench import model, noise, waves
from bench.model import ModelBenchError

NETLIST = """\
.subckt cp UP UPB DN DNB GATE OFFEN T0 T1 T2 T3 PLO PMID PHI
+ VLO VMID VHI OUT IB VCC VDD VSS
XM1 OUT UP VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends
.subckt lpf CP VCTRL VSS
XR1 CP NZ VSS rppd w=1e-6 l=19.08e-6 m=1 b=0
XC1 NZ VSS cap_cmim w=30e-6 l=30e-6 m=93
.ends
"""


# CELLS AND PORTS

def test_ports_read_across_continuation_lines():
    ports = model.subckt_ports(NETLIST, "cp")
    assert ports[:4] == ["UP", "UPB", "DN", "DNB"]
    assert ports[-4:] == ["IB", "VCC", "VDD", "VSS"]
    assert len(ports) == 21


def test_instance_wires_ports_by_name():
    line = model.instance(NETLIST, "lpf", "xlpf", {"vctrl": "tune", "CP": "out", "VSS": "0"})
    assert line == "xlpf out tune 0 lpf"


def test_new_pump_ports_take_presets_low_and_vcc():
    line = model.cp_instance(NETLIST).split()
    ports = model.subckt_ports(NETLIST, "cp")
    nets = dict(zip(ports, line[1:-1]))
    assert nets["PLO"] == nets["PMID"] == nets["PHI"] == "0"
    assert nets["VCC"] == "vcc" and nets["OUT"] == "cp_out"


def test_unwired_port_or_missing_cell_fails():
    with pytest.raises(ModelBenchError):
        model.instance(NETLIST, "lpf", "xlpf", {"CP": "out", "VSS": "0"})
    with pytest.raises(ModelBenchError):
        model.subckt_ports(NETLIST, "pfd")
    assert model.has_cell(NETLIST, "lpf") and not model.has_cell(NETLIST, "vco")


def test_cell_body_and_unfinished_cell():
    assert model.cell_body(NETLIST, "lpf")[1].startswith("XC1 NZ")
    with pytest.raises(ModelBenchError):
        model.cell_body(".subckt lpf CP VCTRL VSS\nR1 CP VSS 1k\n", "lpf")


def test_read_prints_takes_plot_prefixes():
    log = "op1.op1.r0 = 2.5e+03\nac1.c0 = 1.5e-13\n"
    assert model.read_prints(log, ["r0", "c0"]) == {"r0": 2500.0, "c0": 1.5e-13}
    with pytest.raises(ModelBenchError):
        model.read_prints(log, ["r1"])
    with pytest.raises(ModelBenchError):
        model.read_prints(log + "r0 = 1\n", ["r0"])


def test_header_values(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib x mos_ss\n.temp 125\n.param vdd=1.14\n.param vcc=1.425\n")
    assert model.header_values(header) == (125.0, 1.14, 1.425)
    header.write_text(".temp 125\n.param vdd=1.14\n")
    with pytest.raises(ModelBenchError):
        model.header_values(header)


# PORT DEVICES

CALIBRATION = {"r0": 2600.0, "r1": 10400.0, "c0": 0.15e-12 + 4 * 10e-6 * 0.1e-9,
               "c1": 9 * 0.15e-12 + 4 * 30e-6 * 0.1e-9}


def test_port_sized_from_calibration():
    # 260 ohm/um, 1.5 fF/um^2 and 0.1 fF/um of perimeter
    sized = model.size_port(2700.0, 2.7e-12, CALIBRATION)
    assert sized["rppd_l"] == pytest.approx(10.385e-6, rel=1e-3)
    side, count = sized["cmim_side"], sized["cmim_m"]
    assert side <= model.CMIM_MAX_SIDE
    unit = 1.5e-3 * side ** 2 + 4 * side * 0.1e-9
    assert count * unit == pytest.approx(2.7e-12, rel=1e-6)


@pytest.mark.parametrize("change", [{"r1": 2000.0}, {"c1": 0.1e-12}, {"r0": -1.0}])
def test_port_sizing_rejects_garbled_calibration(change):
    with pytest.raises(ModelBenchError):
        model.size_port(2700.0, 2.7e-12, {**CALIBRATION, **change})


# PUMP AND DETECTOR

def test_schedule_leads_in_at_the_operating_point():
    per_period, groups = model.delay_schedule(20e-9)
    assert per_period[:2] == [model.OPERATING_POINT] * 2
    assert per_period[2] == model.DELAYS[0]
    assert len(groups) == model.DELAYS.size
    assert groups[0] == [pytest.approx(20e-9 + 3 * model.PERIOD)]
    assert per_period[3:] == list(model.DELAYS)


def test_divider_source_rises_at_each_delay():
    text = model.divider_pwl([1e-9, -2e-9], 20e-9, 1.2)
    values = np.array(text.split(), dtype=float).reshape(-1, 2)
    rises = values[1::4, 0] + model.EDGE / 2
    assert rises == pytest.approx([21e-9, 28e-9])


def test_first_compared_edge_projects_past_the_settling():
    time = np.linspace(0, 12e-9, 1201)
    value = np.where((time % 10e-9) > 3e-9, 1.2, 0.0)
    assert model.first_compared_edge({"time": time, "ref": value}, 1.2) == pytest.approx(13e-9, abs=2e-11)
    with pytest.raises(ModelBenchError):
        model.first_compared_edge({"time": time, "ref": np.zeros_like(time)}, 1.2)


def test_divider_delay_signed_both_ways():
    edges = np.array([10e-9 - 2e-9, 20e-9 + 1e-9])
    assert model.divider_delay(10e-9, edges) == pytest.approx(-2e-9)
    assert model.divider_delay(20e-9, edges) == pytest.approx(1e-9)
    with pytest.raises(ModelBenchError):
        model.divider_delay(40e-9, edges)


def pump_current_wave(delays, up=400e-6, down=380e-6, offset=100e-6, reset=0.3e-9, step=5e-12):
    """Ideal pump current for reference edges at 10, 20, ... ns with given divider delays."""
    period = model.PERIOD
    time = np.arange(0, (len(delays) + 2) * period, step)
    current = np.zeros_like(time)
    refs = period * (1 + np.arange(len(delays)))
    for ref, delay in zip(refs, delays):
        first, last = min(ref, ref + delay), max(ref, ref + delay)
        up_end = last + reset
        current += np.where((time >= ref) & (time < up_end), up, 0.0)
        current -= np.where((time >= ref + delay) & (time < up_end), down, 0.0)
        current -= np.where((time >= ref - 2.5e-9) & (time < ref + 2.5e-9), offset, 0.0)
    return time, current, refs


def test_transfer_curve_of_an_ideal_pump():
    delays = [-2e-9, -1e-9, 0.5e-9, 1.5e-9, 2.5e-9]
    time, current, refs = pump_current_wave(delays)
    curve_delays, charges = model.transfer_curve(time, current, refs, refs + np.array(delays),
                                                 [[edge] for edge in refs])
    assert curve_delays == pytest.approx(delays)
    expected = [400e-6 * (max(0, d) + 0.3e-9) - 380e-6 * (max(0, -d) + 0.3e-9) - 100e-6 * 5e-9 for d in delays]
    assert charges == pytest.approx(expected, abs=5e-15)
    assert model.pump_current(curve_delays, charges, (0.4e-9, 2.6e-9)) == pytest.approx(400e-6, rel=0.01)
    assert model.zero_charge_delay(curve_delays, charges) == pytest.approx(1.235e-9, abs=0.01e-9)


def test_transfer_curve_rejects_a_missing_reference_edge():
    time, current, refs = pump_current_wave([1e-9, 1e-9])
    with pytest.raises(ModelBenchError):
        model.transfer_curve(time, current, refs[:1], refs + 1e-9, [[refs[0]], [refs[1]]])


def test_pump_current_sign_and_garbled_input():
    delays = np.linspace(0.42e-9, 2.08e-9, 5)
    with pytest.raises(ModelBenchError):
        model.pump_current(delays, -400e-6 * delays)
    with pytest.raises(ModelBenchError):
        model.pump_current(delays, np.full(5, np.nan))
    with pytest.raises(ModelBenchError):
        model.pump_current(delays[:2], 400e-6 * delays[:2])


def test_zero_charge_delay_needs_a_crossing():
    with pytest.raises(ModelBenchError):
        model.zero_charge_delay([0.0, 1e-9], [1e-15, 2e-15])
    with pytest.raises(ModelBenchError):
        model.zero_charge_delay([0.0, 1e-9, 2e-9], [-1e-15, 2e-15, 1e-15])


def detector_waves(latency=0.3e-9, reset=0.35e-9, gate=(-2.4e-9, 2.6e-9), offset=100e-6, delay=1.2e-9):
    period = model.PERIOD
    time = np.arange(0, 5 * period, 2e-12)
    refs = period * np.arange(1, 4)
    up = np.zeros_like(time)
    dn = np.zeros_like(time)
    gate_wave = np.zeros_like(time)
    current = np.zeros_like(time)
    for ref in refs:
        up_rise = ref + latency
        dn_rise = ref + delay + latency
        up += 1.2 * ((time >= up_rise) & (time < dn_rise + reset))
        dn += 1.2 * ((time >= dn_rise) & (time < dn_rise + reset))
        gate_wave += 1.2 * ((time >= ref + gate[0]) & (time < ref + gate[1]))
        current -= offset * ((time >= ref + gate[0]) & (time < ref + gate[1]))
    vectors = {"time": time, "up": up, "dn": dn, "gate": gate_wave, "i(vsense)": current}
    return vectors, refs


def test_detector_timing_known_answer():
    vectors, refs = detector_waves()
    found = model.detector_timing(vectors, 1.2, refs, [1.2e-9] * 3)
    assert found["latency"] == pytest.approx(0.3e-9, abs=3e-12)
    assert found["reset"] == pytest.approx(0.35e-9, abs=3e-12)
    assert found["gate_width"] == pytest.approx(5.0e-9, abs=3e-12)
    assert found["gate_centre"] == pytest.approx(0.1e-9, abs=3e-12)
    assert found["offset"] == pytest.approx(100e-6, rel=1e-3)


def test_detector_timing_skips_early_divider_edges_and_fails_without_any():
    vectors, refs = detector_waves()
    with pytest.raises(ModelBenchError):
        model.detector_timing(vectors, 1.2, refs, [-1e-9] * 3)


def test_detector_timing_reads_the_offset_after_the_reset_too():
    vectors, refs = detector_waves(gate=(-0.3e-9, 4.7e-9))
    found = model.detector_timing(vectors, 1.2, refs, [1.2e-9] * 3)
    assert found["offset"] == pytest.approx(100e-6, rel=1e-3)
    assert found["gate_centre"] == pytest.approx(2.2e-9, abs=3e-12)


def test_detector_timing_needs_an_idle_part_of_the_window():
    vectors, refs = detector_waves(gate=(-0.3e-9, 2.0e-9))
    with pytest.raises(ModelBenchError):
        model.detector_timing(vectors, 1.2, refs, [1.2e-9] * 3)


# BAND SEARCH AND TUNING

def tank(band, vctrl, a=0.19, step=-0.0016, gain=-0.012):
    return 1e9 / np.sqrt(a + step * band + gain * (vctrl - 0.6) + 0.004 * (vctrl - 0.6) ** 2)


def test_search_asks_for_the_ends_then_the_pair():
    target = 0.5 * (tank(6, 0.6) + tank(7, 0.6))
    assert model.bands_to_search({}, target) == [0, 15]
    at_vmid = {0: tank(0, 0.6), 15: tank(15, 0.6)}
    wanted = model.bands_to_search(at_vmid, target)
    assert wanted == [6, 7]
    at_vmid.update({band: tank(band, 0.6) for band in wanted})
    assert model.bands_to_search(at_vmid, target) == []


@pytest.mark.parametrize("share, expected", [(0.3, 6), (0.7, 7)])
def test_search_keeps_the_nearer_band_either_way(share, expected):
    target = tank(6, 0.6) + share * (tank(7, 0.6) - tank(6, 0.6))
    at_vmid = {band: tank(band, 0.6) for band in (0, 6, 7, 15)}
    assert model.searched_band(at_vmid, target) == expected


def test_search_at_the_ends_and_on_garbled_tables():
    at_vmid = {band: tank(band, 0.6) for band in (0, 15)}
    assert model.searched_band(at_vmid, 1.0e9) == 0
    assert model.searched_band(at_vmid, 5.0e9) == 15
    with pytest.raises(ModelBenchError):
        model.searched_band(at_vmid, tank(7, 0.6))
    with pytest.raises(ModelBenchError):
        model.searched_band({0: tank(15, 0.6), 15: tank(0, 0.6)}, tank(7, 0.6))


def test_band_slope_of_a_known_bank():
    at_vmid = {band: tank(band, 0.6) for band in (0, 7, 8, 15)}
    assert model.band_slope(at_vmid) == pytest.approx(-0.0016, rel=1e-9)


def test_band_slope_rejects_a_bank_off_its_line_and_garbled_input():
    at_vmid = {band: tank(band, 0.6) for band in (0, 7, 8, 15)}
    with pytest.raises(ModelBenchError):
        model.band_slope({**at_vmid, 7: at_vmid[7] * 1.01})
    with pytest.raises(ModelBenchError):
        model.band_slope({0: at_vmid[0]})
    with pytest.raises(ModelBenchError):
        model.band_slope({0: at_vmid[15], 15: at_vmid[0]})


VOLTS = [0.3, 0.45, 0.6, 0.9]


def tuning_model(cold_a=0.185, hot_a=0.195):
    curves = {-40.0: (VOLTS, [tank(8, v, a=cold_a) for v in VOLTS]),
              125.0: (VOLTS, [tank(8, v, a=hot_a) for v in VOLTS])}
    return model.TankTuning(8, -0.0016, curves)


def test_tuning_on_its_points_and_on_other_bands():
    tuning = tuning_model()
    assert tuning(8, 0.45, -40.0) == pytest.approx(tank(8, 0.45, a=0.185), rel=1e-12)
    assert tuning(3, 0.9, 125.0) == pytest.approx(tank(3, 0.9, a=0.195), rel=1e-12)
    # between the points the monotone cubic stays within a part in 10^4 of this tank
    assert tuning(8, 0.75, -40.0) == pytest.approx(tank(8, 0.75, a=0.185), rel=1e-4)


def test_tuning_interpolates_in_temperature():
    tuning = tuning_model()
    middle = -40 + 165 / 2
    assert tuning(5, 0.6, middle) == pytest.approx(tank(5, 0.6, a=0.19), rel=1e-12)
    assert tuning(5, 0.6, 150.0) < tuning(5, 0.6, 125.0)
    with pytest.raises(ValueError):
        tuning(16, 0.5, 25.0)


def test_tuning_goes_on_straight_outside_the_window():
    tuning = tuning_model()
    edge = [tuning(5, v, -40.0) ** -2.0 for v in (0.6, 0.9, 1.0, 1.2)]
    assert (edge[3] - edge[2]) / 0.2 == pytest.approx((edge[1] - edge[0]) / 0.3, rel=1e-9)
    assert tuning(5, 0.0, 25.0) < tuning(5, 0.3, 25.0) < tuning(5, 1.2, 25.0)


def test_tuning_stays_monotone_on_a_flat_start():
    # flat below 0.45 V and steep above it, as at ff_cold
    hertz = [2.4322e9, 2.4349e9, 2.4447e9, 2.4771e9]
    tuning = model.TankTuning(4, -0.004, {-40.0: (VOLTS, hertz), 125.0: (VOLTS, hertz)})
    grid = np.linspace(0.0, 1.2, 121)
    values = np.array([tuning(4, v, -40.0) for v in grid])
    assert np.all(np.diff(values) > 0)


def test_tuning_rejects_a_falling_curve():
    with pytest.raises(ModelBenchError):
        model.TankTuning(8, -0.0016, {-40.0: (VOLTS, [2.5e9, 2.4e9, 2.45e9, 2.5e9]),
                                      125.0: (VOLTS, [2.4e9, 2.45e9, 2.5e9, 2.55e9])})


def test_channel_voltage_and_gain_on_a_line():
    volts = [0.3, 0.45, 0.6, 0.9]
    hertz = [2.40e9 + 1e8 * (v - 0.6) for v in volts]
    vctrl, gain = model.channel_voltage(volts, hertz, 2.4133e9)
    assert vctrl == pytest.approx(0.733, abs=1e-6)
    assert gain == pytest.approx(1e8, rel=1e-9)


def bent(v):
    """A varactor-like tuning: flat at the bottom of the window and steep above 0.6 V."""
    return 2.43e9 + 20e6 * (v - 0.3) + 8e6 * np.log1p(np.exp((v - 0.6) / 0.08))


def bent_gain(v):
    return 20e6 + 8e6 / 0.08 / (1 + np.exp(-(v - 0.6) / 0.08))


def test_channel_voltage_takes_the_local_gain_from_the_pair():
    target = bent(0.46)
    volts = [0.3, 0.45, 0.6, 0.9]
    centre = model.pair_centre(volts, bent(np.array(volts)), target)
    assert centre == pytest.approx(0.46, abs=0.01)
    pair = model.pair_volts(centre)
    assert pair[1] - pair[0] == pytest.approx(2 * model.PAIR_V, abs=1e-9)
    assert all(round(v, 3) == v for v in pair)
    measured = volts + list(pair)
    vctrl, gain = model.channel_voltage(measured[::-1], bent(np.array(measured[::-1])), target)
    assert vctrl == pytest.approx(0.46, abs=1e-3)
    assert gain == pytest.approx(bent_gain(0.46), rel=0.03)
    # without the pair the three nearest points straddle the bend and read the gain over 10 % high
    _, rough = model.channel_voltage(volts, bent(np.array(volts)), target)
    assert rough > 1.1 * bent_gain(0.46)


def test_channel_voltage_counts_close_points_once():
    volts = [0.3, 0.57, 0.712, 0.715, 0.775, 0.9]
    hertz = bent(np.array(volts))
    hertz[3] *= 1 + 5e-6
    target = bent(0.742)
    vctrl, gain = model.channel_voltage(volts, hertz, target)
    assert vctrl == pytest.approx(0.742, abs=1e-3)
    assert gain == pytest.approx(bent_gain(0.742), rel=0.03)
    with pytest.raises(ModelBenchError):
        model.channel_voltage([0.3, 0.31, 0.9], [2.40e9, 2.401e9, 2.46e9], 2.43e9)


def test_pair_centre_at_the_window_edge_when_out_of_reach():
    volts = [0.3, 0.6, 0.9]
    hertz = [2.40e9, 2.43e9, 2.46e9]
    assert model.pair_centre(volts, hertz, 2.39e9) == 0.3
    assert model.pair_centre(volts, hertz, 2.47e9) == 0.9
    assert model.pair_centre(volts[::-1], hertz[::-1], 2.415e9) == pytest.approx(0.45, abs=1e-3)
    with pytest.raises(ModelBenchError):
        model.pair_centre(volts, [2.46e9, 2.43e9, 2.40e9], 2.43e9)


def test_presets_checked_against_the_ladder():
    model.check_presets([0.4725, 0.63, 0.7875], 1.26)
    model.check_presets([0.4275, 0.5702, 0.712], 1.14)
    with pytest.raises(ModelBenchError):
        model.check_presets([0.45, 0.60, 0.75], 1.26)
    with pytest.raises(ModelBenchError):
        model.check_presets([0.7875, 0.63, 0.4725], 1.26)
    with pytest.raises(ModelBenchError):
        model.check_presets([0.4725, np.nan, 0.7875], 1.26)
    with pytest.raises(ModelBenchError):
        model.check_presets([0.4725, 0.63], 1.26)


def test_corner_takes_both_presets_and_the_ends_one():
    corner, end = model.tuning_volts((0.4725, 0.63, 0.7875), 0.4725)
    assert corner == [0.3, 0.4725, 0.7875, 0.9]
    assert end == [0.3, 0.4725, 0.63, 0.9]
    corner, end = model.tuning_volts((0.45, 0.6, 0.75), 0.75)
    assert corner == [0.3, 0.45, 0.75, 0.9]
    assert end == [0.3, 0.6, 0.75, 0.9]


@pytest.mark.parametrize("presets, side", [((0.75, 0.6, 0.45), 0.45), ((0.45, 0.6, 0.75), 0.6),
                                           ((0.25, 0.6, 0.75), 0.75), ((0.45, np.nan, 0.75), 0.45)])
def test_tuning_volts_rejects_garbled_presets(presets, side):
    with pytest.raises(ModelBenchError):
        model.tuning_volts(presets, side)


def test_channel_voltage_out_of_reach_or_falling():
    volts = [0.3, 0.6, 0.9]
    with pytest.raises(ModelBenchError):
        model.channel_voltage(volts, [2.40e9, 2.43e9, 2.46e9], 2.50e9)
    with pytest.raises(ModelBenchError):
        model.channel_voltage(volts, [2.46e9, 2.43e9, 2.40e9], 2.43e9)
    with pytest.raises(ModelBenchError):
        model.channel_voltage(volts, [2.40e9, np.nan, 2.46e9], 2.43e9)


# FILTER

LPF = """\
.subckt lpf CP VCTRL VSS
XR1 CP NZ VSS rppd w=1e-6 l=20e-6 m=1 b=0
XC1 NZ VSS cap_cmim w=30e-6 l=30e-6 m=100
XC2 CP VSS cap_cmim w=20e-6 l=20e-6 m=4
XR3 CP VCTRL VSS rppd w=1e-6 l=30e-6 m=1 b=0
XC3 VCTRL VSS cap_cmim w=20e-6 l=20e-6 m=1
XCNZ VCTRL VSS cparasitic C=5f
.ends
"""


def test_filter_read_from_its_devices():
    read = model.read_filter(LPF, CALIBRATION)
    unit = 1.5e-3 * 20e-6 ** 2 + 8 * 20e-6 * 0.1e-9
    assert read["R1"] == pytest.approx(2600 + 10e-6 * 260e6, rel=1e-6)
    assert read["R3"] == pytest.approx(2600 + 20e-6 * 260e6, rel=1e-6)
    assert read["C1"] == pytest.approx(100 * (1.5e-3 * 30e-6 ** 2 + 120e-6 * 0.1e-9), rel=1e-6)
    assert read["C2"] == pytest.approx(4 * unit, rel=1e-6)
    assert read["C3"] == pytest.approx(unit + 5e-15, rel=1e-6)


def test_filter_read_rejects_another_network():
    with pytest.raises(ModelBenchError):
        model.read_filter(LPF.replace("XR3 CP VCTRL", "XR3 NZ VCTRL"), CALIBRATION)
    with pytest.raises(ModelBenchError):
        model.read_filter(LPF.replace("XC2 CP VSS", "XC2 CP NZ"), CALIBRATION)
    with pytest.raises(ModelBenchError):
        model.read_filter(LPF.replace("l=20e-6 m=1", "m=1"), CALIBRATION)


@pytest.mark.parametrize("text, value", [("5f", 5e-15), ("30e-6", 30e-6), ("1.5u", 1.5e-6), ("2meg", 2e6),
                                         ("10k", 1e4), ("3", 3.0)])
def test_spice_numbers(text, value):
    assert model.spice_number(text) == pytest.approx(value)


def test_garbled_spice_number():
    with pytest.raises(ModelBenchError):
        model.spice_number("x5")


FILTER = {"R1": 5e3, "C1": 126e-12, "C2": 5e-12, "R3": 8e3, "C3": 2.2e-12, "RP": 2.7e3, "CP": 2.7e-12}


def test_filter_model_limits():
    low = model.filter_model(FILTER, [10.0])[0]
    total = FILTER["C1"] + FILTER["C2"] + FILTER["C3"] + FILTER["CP"]
    assert abs(low) == pytest.approx(1 / (2 * np.pi * 10.0 * total), rel=1e-3)
    # the zero: between the poles the impedance is nearly R1
    middle = model.filter_model(FILTER, [2e6])[0]
    assert 0.5 * FILTER["R1"] < abs(middle) < 1.2 * FILTER["R1"]


def test_filter_fit_recovers_known_values():
    frequency = np.logspace(3, 9, 121)
    truth = {**FILTER, "R1": 4.5e3, "C1": 113e-12, "R3": 8.8e3}
    impedance = model.filter_model(truth, frequency)
    values, miss = model.fit_filter(frequency, impedance, truth["RP"], truth["CP"])
    assert miss < 1e-4
    for name in ("R1", "C1", "C2", "R3", "C3"):
        assert values[name] == pytest.approx(truth[name], rel=1e-3)


def test_filter_fit_takes_the_set_near_its_start():
    # a low R3 and a small C3 have a twin set of values with the same response
    frequency = np.logspace(3, 9, 121)
    truth = {**FILTER, "R1": 4.87e3, "C1": 146e-12, "C2": 6.5e-12, "R3": 2.48e3, "C3": 1.0e-12, "RP": 2.8e3,
             "CP": 2.82e-12}
    impedance = model.filter_model(truth, frequency)
    start = {name: truth[name] * 1.1 for name in model.FIRST_CUT}
    values, _ = model.fit_filter(frequency, impedance, truth["RP"], truth["CP"], start)
    assert values["R3"] == pytest.approx(truth["R3"], rel=1e-3)
    assert values["C3"] == pytest.approx(truth["C3"], rel=1e-3)


def test_filter_fit_rejects_garbled_response():
    frequency = np.logspace(3, 9, 121)
    impedance = model.filter_model(FILTER, frequency)
    with pytest.raises(ModelBenchError):
        model.fit_filter(frequency, np.where(frequency > 1e6, np.nan, impedance), 2.7e3, 2.7e-12)
    with pytest.raises(ModelBenchError):
        model.fit_filter(frequency, impedance, 0.0, 2.7e-12)
    with pytest.raises(ModelBenchError):
        model.fit_filter(frequency, impedance * (1 + 0.5 * (frequency > 1e7)), 2.7e3, 2.7e-12)


# OSCILLATOR IMPULSE SENSITIVITY

def test_phase_steps_of_known_kicks():
    period = 1 / 2.4e9
    quiet = np.arange(400) * period
    times = noise.kick_times(50 * period, period)
    expected = 1e-3 * np.cos(2 * np.pi * np.arange(noise.KICKS) / noise.KICKS)
    shift = np.zeros_like(quiet)
    for time, step in zip(times, expected):
        shift[quiet > time] += -step * period / (2 * np.pi)
    phases, steps, found = noise.phase_steps(quiet, quiet + shift, times)
    assert found == pytest.approx(period)
    assert steps == pytest.approx(expected, abs=1e-9)
    assert phases == pytest.approx((np.arange(noise.KICKS) / noise.KICKS + 1.5 * noise.KICK_EDGE / period) % 1)


def test_phase_steps_reject_unequal_runs_and_large_shifts():
    period = 1 / 2.4e9
    quiet = np.arange(400) * period
    times = noise.kick_times(50 * period, period)
    with pytest.raises(ModelBenchError):
        noise.phase_steps(quiet, quiet[:-1], times)
    with pytest.raises(ModelBenchError):
        noise.phase_steps(quiet, quiet + period / 3, times)


def test_isf_scaled_to_a_peak_of_one():
    phases = np.arange(24) / 24
    steps = 2e-3 * np.sin(2 * np.pi * phases) + 1e-4
    grid, isf, qmax = noise.impulse_sensitivity(phases, steps, 20e-15)
    assert np.max(np.abs(isf)) == pytest.approx(1.0)
    assert qmax == pytest.approx(20e-15 / 2.1e-3, rel=1e-3)
    assert np.mean(isf) == pytest.approx(1e-4 / 2.1e-3, rel=1e-3)
    with pytest.raises(ModelBenchError):
        noise.impulse_sensitivity(phases, np.zeros(24), 20e-15)
    with pytest.raises(ModelBenchError):
        noise.impulse_sensitivity(phases[:5], steps[:5], 20e-15)


def test_cyclostationary_weighting():
    grid = np.arange(64) / 64
    isf = np.sin(2 * np.pi * grid)
    phases = (np.arange(8) + 0.5) / 8
    flat = np.ones((8, noise.NOISE_F_HZ.size)) * 1e-22
    weighted, psd = noise.cyclostationary(grid, isf, phases, flat, 2.4e9)
    assert weighted == pytest.approx(isf)
    assert psd == pytest.approx(2e-22)
    # noise only in the second half of the cycle doubles the weight there
    half = flat * np.where(phases >= 0.5, 2.0, 0.0)[:, None]
    weighted, _ = noise.cyclostationary(grid, isf, phases, half, 2.4e9)
    assert weighted[np.argmin(np.abs(grid - 0.75))] == pytest.approx(isf[48] * np.sqrt(2), rel=1e-6)
    assert weighted[np.argmin(np.abs(grid - 0.25))] == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(ModelBenchError):
        noise.cyclostationary(grid, isf, phases, flat[:, :10], 2.4e9)


def test_bias_points_spread_over_one_cycle():
    time = np.linspace(0, 10e-9, 20001)
    swing = np.sin(2 * np.pi * 1e9 * time)
    vectors = {"time": time, "tp": 1.5 + swing / 2, "tn": 1.5 - swing / 2, "xvco.bp": 1.0 + 0 * time,
               "xvco.bn": 1.0 + 0 * time}
    phases, values = noise.bias_points(vectors, 2.1e-9)
    assert phases == pytest.approx((np.arange(8) + 0.5) / 8)
    assert values["tp"] - values["tn"] == pytest.approx(np.sin(2 * np.pi * phases), abs=1e-3)


# PUMP AND EDGE NOISE

def test_pump_noise_adds_white_noise_for_each_share():
    off = np.full(noise.NOISE_F_HZ.size, 1e-26)
    spectra = {"off": off, "up": off + 4e-23, "dn": off + 2e-23, "offset": off + 1e-23}
    mean, duty = noise.pump_noise(spectra, 1.5e-9, 0.3e-9, 5e-9, 10e-9)
    assert duty == pytest.approx(0.5)
    expected = 1e-26 + 4e-23 * 0.15 + 2e-23 * 0.03 + 1e-23 * 0.5
    assert mean * duty == pytest.approx(np.full(off.size, expected))


def test_pump_noise_takes_slow_noise_with_the_square_of_the_share():
    off = np.zeros(noise.NOISE_F_HZ.size)
    slow = np.where(noise.NOISE_F_HZ < 1e6, 1e-19, 0.0)
    spectra = {"off": off, "up": 4e-23 + slow, "dn": off, "offset": off}
    mean, duty = noise.pump_noise(spectra, 2e-9, 0.3e-9, 5e-9, 10e-9)
    assert mean[0] * duty == pytest.approx(4e-23 * 0.2 + 1e-19 * 0.04)
    assert mean[-1] * duty == pytest.approx(4e-23 * 0.2)


def test_pump_noise_rejects_missing_state_and_bad_widths():
    off = np.full(noise.NOISE_F_HZ.size, 1e-26)
    with pytest.raises(ModelBenchError):
        noise.pump_noise({"off": off, "up": off}, 1.5e-9, 0.3e-9, 5e-9, 10e-9)
    spectra = {state: off for state in noise.PUMP_STATES}
    with pytest.raises(ModelBenchError):
        noise.pump_noise(spectra, 1.5e-9, 0.3e-9, 12e-9, 10e-9)


def test_timing_noise_known_answer():
    # 1e-22 A^2/Hz into 10 fF slewing at 20 V/ns over a 1.2 V swing
    psd, sigma = noise.timing_noise(np.full(noise.NOISE_F_HZ.size, 1e-22), 10e-15, 20e9, 1.2, 100e6)
    drive = 10e-15 * 20e9
    duration = 0.6 / 20e9
    assert sigma == pytest.approx(np.sqrt(0.5 * 1e-22 * duration) / drive)
    assert psd == pytest.approx(2 * sigma ** 2 / 100e6)
    # integrated over half the sample rate the white part gives back the variance
    assert psd[0] * 50e6 == pytest.approx(sigma ** 2)


def test_timing_noise_keeps_the_slow_part():
    current = np.where(noise.NOISE_F_HZ < 1e5, 1e-20, 1e-22)
    psd, _ = noise.timing_noise(current, 10e-15, 20e9, 1.2, 100e6)
    assert psd[0] > psd[-1]
    with pytest.raises(ModelBenchError):
        noise.timing_noise(current, 10e-15, -1.0, 1.2, 100e6)


def test_path_edges_walk_back_from_up():
    time = np.linspace(0, 20e-9, 20001)
    ramp = lambda start, slew, falling=False: np.clip((time - start) * slew, 0, 1.2)[:, None].ravel() \
        if not falling else 1.2 - np.clip((time - start) * slew, 0, 1.2)
    vectors = {"time": time, "a": ramp(10.0e-9, 10e9), "b": ramp(10.2e-9, 20e9, True), "up": ramp(10.4e-9, 40e9)}
    levels = {"a": 0.6, "b": 0.6, "up": 0.6}
    slews = noise.path_edges(vectors, levels, [10e-9], [10.4e-9 + 0.6 / 40e9], path=["a", "b", "up"])
    assert slews["a"] == pytest.approx(10e9, rel=1e-3)
    assert slews["b"] == pytest.approx(20e9, rel=1e-3)
    assert slews["up"] == pytest.approx(40e9, rel=1e-3)
    with pytest.raises(ModelBenchError):
        noise.path_edges(vectors, {**levels, "a": 2.0}, [10e-9], [10.4e-9 + 0.6 / 40e9], path=["a", "b", "up"])


def test_path_edges_need_up_rise_at_its_own_level():
    # UP overshoots to 1.3 V, so the middle of its swing lies above vdd / 2
    time = np.linspace(0, 20e-9, 20001)
    up = np.clip((time - 10.4e-9) * 40e9, 0, 1.3)
    vectors = {"time": time, "b": 1.2 - np.clip((time - 10.2e-9) * 20e9, 0, 1.2), "up": up}
    levels, _ = noise.node_levels(vectors, 0, 20e-9, path=["b", "up"])
    at_half = waves.crossings(time, up, 0.6, "rise")[0]
    at_middle = waves.crossings(time, up, levels["up"], "rise")[0]
    with pytest.raises(ModelBenchError):
        noise.path_edges(vectors, levels, [10e-9], [at_half], path=["b", "up"])
    slews = noise.path_edges(vectors, levels, [10e-9], [at_middle], path=["b", "up"])
    assert slews["up"] == pytest.approx(40e9, rel=1e-3)


def test_copy_lines_renames_local_nets_only():
    lines = ["* a comment", "xbias en ib vmid vdd 0 bias", "vsense out 0 dc 0.6 ac 1", "hsense n 0 vsense 1",
             "xm1 d g 0 0 sg13_lv_nmos w=1u l=1u"]
    copied = noise.copy_lines(lines, "_2")
    assert copied[0] == "* a comment"
    assert copied[1] == "xbias_2 en_2 ib_2 vmid_2 vdd 0 bias"
    assert copied[2] == "vsense_2 out_2 0 dc 0.6 ac 1"
    assert copied[3] == "hsense_2 n_2 0 vsense_2 1"
    assert copied[4] == "xm1_2 d_2 g_2 0 0 sg13_lv_nmos w=1u l=1u"
    with pytest.raises(ModelBenchError):
        noise.copy_lines(["ebad a 0 b 0 1"], "_1")


def test_spectrum_squares_and_checks_its_grid():
    vectors = {"frequency": noise.NOISE_F_HZ, "onoise_spectrum": np.full(noise.NOISE_F_HZ.size, 2e-11)}
    assert noise.spectrum(vectors) == pytest.approx(4e-22)
    with pytest.raises(ModelBenchError):
        noise.spectrum({"frequency": noise.NOISE_F_HZ[:-1], "onoise_spectrum": np.ones(70)})
    with pytest.raises(ModelBenchError):
        noise.spectrum({**vectors, "onoise_spectrum": -vectors["onoise_spectrum"]})
    assert noise.points_per_decade(noise.NOISE_F_HZ) == 10


def test_admittance_capacitance():
    vectors = {"i(vpin)": np.array([1e-6 + 2j * np.pi * 1e9 * 8e-15])}
    assert noise.admittance_capacitance(vectors) == pytest.approx(8e-15)
    with pytest.raises(ModelBenchError):
        noise.admittance_capacitance({"i(vpin_0)": vectors["i(vpin)"]})
    with pytest.raises(ModelBenchError):
        noise.admittance_capacitance({"i(vpin)": np.array([1e-6 + 0j])})


def test_current_over_temperature():
    temps = np.arange(-40.0, 126.0, 5.0)
    currents = 400e-6 * (1 + 1e-3 * (temps - 25))
    scaled = noise.CurrentOverTemperature(temps, currents, 380e-6, 25.0)
    assert scaled(25.0) == pytest.approx(380e-6)
    assert scaled(125.0) == pytest.approx(380e-6 * 1.1)
    assert scaled(-40.0) == pytest.approx(380e-6 * 0.935)
    with pytest.raises(ValueError):
        scaled(150.0)
    with pytest.raises(ModelBenchError):
        noise.CurrentOverTemperature(temps, -currents, 380e-6, 25.0)
    with pytest.raises(ModelBenchError):
        noise.CurrentOverTemperature(temps[::-1], currents, 380e-6, 25.0)


def startup_wave(start=3e-9, grow=2e-9, settled=0.4, stop=30e-9):
    time = np.arange(0, stop, 2e-12)
    envelope = settled * np.clip(np.exp((time - start - 8e-9) / grow), 0, 1) * (time > start)
    return time, envelope * np.sin(2 * np.pi * 2.4e9 * time)


def test_restart_time_known_envelope():
    time, swing = startup_wave()
    # the envelope reaches half its final value ln(2) time constants before 1 + 3 + 8 ns
    found = noise.restart_time(time, swing, 28e-9)
    assert found == pytest.approx(3e-9 + 8e-9 - 2e-9 * np.log(2) - 1e-9, abs=0.25e-9)


def test_restart_time_needs_a_settled_swing():
    time, swing = startup_wave()
    beating = swing * (1 + 0.3 * np.sin(2 * np.pi * 0.4e9 * time))
    with pytest.raises(ModelBenchError):
        noise.restart_time(time, beating, 28e-9)
    time, swing = startup_wave(start=40e-9)
    with pytest.raises(ModelBenchError):
        noise.restart_time(time, swing, 28e-9)


# DECKS

VCO_NETLIST = ".subckt vco VCTRL B3 B2 B1 B0 EN IB_VCO VBVAR TP TN VCC VDD VSS\n.ends\n"
CIRCUIT = ["* oscillator", ".include header", "ven en 0 {vdd}",
           "xvco vctrl b3 b2 b1 b0 en ibvco vbvar tp tn vcc vdd 0 vco"]


def test_trim_code_eight_sets_the_top_bit():
    lines = model.trim_lines(1.2)
    assert lines == ["vt0 t0 0 0.0", "vt1 t1 0 0.0", "vt2 t2 0 0.0", "vt3 t3 0 1.2"]


def test_refdiv2_strobe_gets_a_load_only_where_it_exists():
    old = ".subckt refdiv2 REFIN EN PS0 PS1 PH0 PH90 PH180 PH270 GATE VDD VSS\n.ends\n"
    new = ".subckt refdiv2 REFIN EN PS0 PS1 PH0 PH90 PH180 PH270 GATE STB VDD VSS\n.ends\n"
    assert len(model.refdiv2_instance(old)) == 1
    lines = model.refdiv2_instance(new)
    assert lines[0].split()[10] == "stb" and lines[1] == "cstb stb 0 5f"


def test_isf_deck_steps_the_oscillator_enable_alone():
    deck = noise.isf_deck(CIRCUIT, VCO_NETLIST, 1.2, [30e-9], 0.0, 40e-9, 8e-12, "quiet")
    lines = deck.splitlines()
    assert "xvco vctrl b3 b2 b1 b0 envco ibvco vbvar tp tn vcc vdd 0 vco" in lines
    assert "ven en 0 {vdd}" in lines
    assert any(line.startswith("venvco envco 0 pwl(0 0 1.0000e-09 0") for line in lines)
    with pytest.raises(ModelBenchError):
        noise.isf_deck(CIRCUIT[:-1], VCO_NETLIST, 1.2, [30e-9], 0.0, 40e-9, 8e-12, "quiet")


def test_kick_source_carries_the_kick_charge():
    text = noise.kick_source([1e-9, 2e-9], 1e-3)
    values = np.array(text[text.index("(") + 1:-1].split(), dtype=float).reshape(-1, 2)
    charge = np.trapezoid(values[:, 1], values[:, 0])
    assert charge == pytest.approx(2 * 2 * noise.KICK_EDGE * 1e-3)
    assert noise.KICK_CHARGE == pytest.approx(2 * noise.KICK_EDGE * noise.KICK_CURRENT)


def test_pump_noise_deck_needs_the_off_and_up_states():
    with pytest.raises(ModelBenchError):
        noise.pump_noise_deck("h", "n", 1.2, 1.5, 0.6, lambda: [], states=("up",))
    deck = noise.pump_noise_deck("h", "n", 1.2, 1.5, 0.6, lambda: ["xcp up dn cp_out vdd 0 cp"],
                                 states=("up", "off"), noise=False)
    assert "noise " not in deck and "dc temp -40 125 5" in deck
    assert "xcp_off up_off dn_off cp_out_off vdd 0 cp" in deck


PATH_NETLIST = """\
.subckt refdiv2 REFIN EN PS0 PS1 PH0 PH90 PH180 PH270 GATE VDD VSS
XM3 YR XR VSS VSS sg13_lv_nmos w=4u l=0.13u
XM5 R YR VDD VDD sg13_lv_pmos w=4u l=0.13u
.ends
.subckt pfd REF DIV HOLD UP UPB DN DNB VDD VSS
XMU QU REF VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
"""


def test_path_nodes_must_be_inner_nodes():
    noise.path_nodes_present(PATH_NETLIST)
    with pytest.raises(ModelBenchError):
        noise.path_nodes_present(PATH_NETLIST.replace("XMU QU", "XMU QX"))
    with pytest.raises(ModelBenchError):
        noise.path_nodes_present(PATH_NETLIST, path=["xpfd.upb"])


def test_node_levels_are_mid_swing():
    time = np.linspace(0, 10e-9, 1001)
    vectors = {"time": time, "a": 0.3 + 0.2 * np.sin(2 * np.pi * 1e9 * time)}
    levels, swings = noise.node_levels(vectors, 1e-9, 9e-9, path=["a"])
    assert levels["a"] == pytest.approx(0.3, abs=1e-3)
    assert swings["a"] == pytest.approx(0.4, abs=2e-3)
    with pytest.raises(ModelBenchError):
        noise.node_levels(vectors, 1e-9, 9e-9, path=["b"])


def test_cyclostationary_upconverts_slow_noise_through_the_mean():
    grid = np.arange(64) / 64
    isf = 0.1 + np.sin(2 * np.pi * grid)
    phases = (np.arange(8) + 0.5) / 8
    slow = np.where(noise.NOISE_F_HZ < 1e5, 1e-18, 0.0)
    spectra = np.ones((8, noise.NOISE_F_HZ.size)) * 1e-22 + slow
    weighted, psd = noise.cyclostationary(grid, isf, phases, spectra, 2.4e9)
    share = np.mean(isf) ** 2 / np.mean(isf ** 2)
    assert psd[0] == pytest.approx(2 * (1e-22 + share * 1e-18))
    assert psd[-1] == pytest.approx(2e-22)

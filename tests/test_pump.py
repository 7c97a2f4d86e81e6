import numpy as np
import pytest

from bench import pump, waves

OFFSETS = np.linspace(0.42e-9, 2.08e-9, 9)
SHUFFLE = [0, 8, 1, 7, 2, 6, 3, 5, 4]


# SLOPE VARIATION

def test_straight_line_has_no_variation():
    charges = 400e-6 * OFFSETS - 500e-15
    variation, slopes = pump.slope_variation(OFFSETS, charges)
    assert variation == pytest.approx(0, abs=1e-9)
    assert np.allclose(slopes, 400e-6)


def test_known_curve():
    # Slope 400 uA rising to 440 uA: variation 35 / 420 = 8.33 %.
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
    forward, _ = pump.slope_variation(OFFSETS, charges)
    shuffled, _ = pump.slope_variation(OFFSETS[SHUFFLE], charges[SHUFFLE])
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


# OPERATING POINT, SPREAD AND WORST

def test_operating_point_of_a_line():
    charges = 400e-6 * (OFFSETS - 1.25e-9)
    assert pump.operating_point(OFFSETS, charges) == pytest.approx(1.25e-9, rel=1e-9)
    assert pump.operating_point(OFFSETS[SHUFFLE], charges[SHUFFLE]) == pytest.approx(1.25e-9, rel=1e-9)
    assert pump.operating_point(OFFSETS, charges + 40e-15) == pytest.approx(1.15e-9, rel=1e-9)


@pytest.mark.parametrize("charges", [
    400e-6 * (OFFSETS - 3e-9),
    400e-6 * (OFFSETS + 1e-9),
    -400e-6 * (OFFSETS - 1.25e-9),
    np.where(OFFSETS > 1.5e-9, np.nan, OFFSETS - 1.25e-9),
    (OFFSETS - 1.25e-9)[:5],
])
def test_operating_point_without_a_clean_crossing_raises(charges):
    with pytest.raises(pump.PumpError):
        pump.operating_point(OFFSETS, charges)


LEVELS = np.array([0.3, 0.6, 0.9])


@pytest.mark.parametrize("currents", [[390e-6, 400e-6, 410e-6], [410e-6, 400e-6, 390e-6]])
def test_spread_in_both_directions(currents):
    assert pump.spread_pct(LEVELS, currents) == pytest.approx(5.0, rel=1e-9)


def test_spread_refers_to_the_nominal_level():
    assert pump.spread_pct(LEVELS, [400e-6, 500e-6, 450e-6]) == pytest.approx(20.0, rel=1e-9)


@pytest.mark.parametrize("levels, currents", [
    (LEVELS, [400e-6, 400e-6]),
    (np.array([0.3, 0.5, 0.9]), [400e-6] * 3),
    (LEVELS, [400e-6, -400e-6, 400e-6]),
    (LEVELS, [400e-6, np.nan, 400e-6]),
    (LEVELS[:1], [400e-6]),
])
def test_spread_of_garbled_input_raises(levels, currents):
    with pytest.raises(pump.PumpError):
        pump.spread_pct(levels, currents)


def test_largest_keeps_its_sign():
    assert pump.largest([1e-9, -31e-9, 2e-9]) == -31e-9
    assert pump.largest([-1e-9, 31e-9, -2e-9]) == 31e-9
    for bad in ([], [1.0, np.inf]):
        with pytest.raises(pump.PumpError):
            pump.largest(bad)


def test_worst_in_both_orders():
    assert pump.worst([2.0, 7.5, 3.0]) == (7.5, 1)
    assert pump.worst([7.5, 2.0, 3.0]) == (7.5, 0)
    assert pump.worst([2.0, 3.0, 7.5]) == (7.5, 2)
    for bad in ([], [1.0, np.nan]):
        with pytest.raises(pump.PumpError):
            pump.worst(bad)


# CHARGE, EDGES AND PULSES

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


def test_single_edge_in_a_window():
    edges = np.array([5e-9, 15e-9, 25e-9])
    assert pump.edge_in(edges, 10e-9, 20e-9, "test") == 15e-9
    for start, stop in ((16e-9, 24e-9), (4e-9, 16e-9)):
        with pytest.raises(pump.PumpError):
            pump.edge_in(edges, start, stop, "test")


def test_delays_after_reference_edges():
    ref = np.array([5e-9, 15e-9, 25e-9])
    later = ref + np.array([0.5e-9, 1.5e-9, 1.0e-9])
    assert np.allclose(pump.delays_after(ref, later, "divider"), [0.5e-9, 1.5e-9, 1.0e-9])
    with pytest.raises(pump.PumpError):
        pump.delays_after(ref, later[:2], "divider")
    with pytest.raises(pump.PumpError):
        pump.delays_after(ref, ref - 1e-9, "divider")
    with pytest.raises(pump.PumpError):
        pump.delays_after(np.array([]), later, "divider")


def test_pulse_widths():
    rises = np.array([1e-9, 11e-9])
    falls = np.array([1.3e-9, 11.5e-9])
    assert np.allclose(pump.pulse_widths(rises, falls, [0.0, 10e-9]), [0.3e-9, 0.5e-9])
    with pytest.raises(pump.PumpError):
        pump.pulse_widths(rises, falls[:1], [10e-9])
    with pytest.raises(pump.PumpError):
        pump.pulse_widths(rises, falls, [20e-9])
    with pytest.raises(pump.PumpError):
        pump.pulse_widths(rises, falls, [])


def test_gate_window_about_the_reference_edge():
    rises = np.array([2.5e-9, 12.5e-9])
    falls = np.array([7.5e-9, 17.5e-9])
    width, centre = pump.gate_window(15e-9, rises, falls)
    assert width == pytest.approx(5e-9)
    assert centre == pytest.approx(0.0, abs=1e-15)
    width, centre = pump.gate_window(15e-9, rises + 0.9e-9, falls + 0.9e-9)
    assert centre == pytest.approx(0.9e-9)
    width, centre = pump.gate_window(15e-9, rises, falls + 0.2e-9)
    assert (width, centre) == (pytest.approx(5.2e-9), pytest.approx(0.1e-9))


def test_gate_window_without_its_edges_raises():
    with pytest.raises(pump.PumpError):
        pump.gate_window(15e-9, np.array([2.5e-9]), np.array([7.5e-9]))
    with pytest.raises(pump.PumpError):
        pump.gate_window(15e-9, np.array([12.5e-9]), np.array([7.5e-9]))


def test_offset_current_is_a_positive_sink():
    time = np.arange(0, 20e-9, 5e-12)
    current = np.where((time % 10e-9) < 5e-9, -100e-6, 0.0)
    assert pump.offset_current(time, current, [(1e-9, 4e-9), (11e-9, 14e-9)]) == pytest.approx(100e-6, rel=1e-6)
    assert pump.offset_current(time, current, [(6e-9, 9e-9)]) == pytest.approx(0, abs=1e-9)
    with pytest.raises(pump.PumpError):
        pump.offset_current(time, current, [])
    with pytest.raises(pump.PumpError):
        pump.offset_current(time, current, [(1e-9, 1.1e-9)])


# PORTS

NETLIST = """** sch_path: x
.subckt refdiv2 REFIN EN PS0 PS1 PH0 PH90 PH180 PH270 GATE STB VDD VSS
.ends
.subckt cp UP UPB DN DNB GATE OFFEN T0 T1 T2 T3 PLO PMID PHI VLO VMID VHI OUT IB VCC VDD VSS
.ends
"""


def test_ports_and_instance_by_name():
    assert pump.ports(NETLIST, "cp") == pump.CP_PORTS
    nets = {pin: pin.lower() for pin in pump.ports(NETLIST, "refdiv2")}
    nets["REFIN"] = "a"
    line = pump.instance("Xref", "refdiv2", NETLIST, dict(nets, EXTRA="x"))
    assert line.split() == ["Xref", "a", "en", "ps0", "ps1", "ph0", "ph90", "ph180", "ph270", "gate", "stb", "vdd",
                            "vss", "refdiv2"]
    del nets["STB"]
    with pytest.raises(pump.PumpError):
        pump.instance("Xref", "refdiv2", NETLIST, nets)
    with pytest.raises(pump.PumpError):
        pump.ports(NETLIST, "pfd")


def test_refdiv2_with_and_without_the_strobe():
    with_strobe = pump.reference_lines(NETLIST, 1.2, 50e-9)
    assert any(line.startswith("Xref refin en vdd vdd ref ph90 ph180 ph270 gate stb vdd 0") for line in with_strobe)
    old = NETLIST.replace(" STB ", " ")
    assert any(line.startswith("Xref refin en vdd vdd ref ph90 ph180 ph270 gate vdd 0")
               for line in pump.reference_lines(old, 1.2, 50e-9))
    with pytest.raises(pump.PumpError):
        pump.reference_lines(NETLIST.replace(" GATE STB", " STB GATE"), 1.2, 50e-9)


def test_old_pump_ports_raise():
    old = NETLIST.replace("PLO PMID PHI VLO VMID VHI OUT IB VCC", "PRESET VMID OUT IB")
    with pytest.raises(pump.PumpError):
        pump.pump_line(old, {})


# STIMULUS

def test_schedule_measures_every_offset_at_every_level():
    delays, levels, measured = pump.schedule(5e-9)
    assert len(measured) == len(pump.LEVELS) * len(pump.OFFSETS_NS)
    for (level, index), counts in measured.items():
        assert len(counts) == pump.REPEATS
        for count in counts:
            assert delays[count] == pytest.approx(pump.OFFSETS_NS[index] * 1e-9)
            assert levels[count] == level
            assert levels[count - 1] == level


def test_level_source_steps_between_periods():
    levels = [0.3, 0.3, 0.6, 0.6, 0.9]
    points = np.array(pump.level_source(levels, 5e-9).split(), dtype=float).reshape(-1, 2)
    steps = points[1:][np.diff(points[:, 1]) != 0]
    assert np.allclose(steps[:, 0], [5e-9 + 2 * pump.PERIOD - pump.LEVEL_STEP_LEAD + 1e-9,
                                     5e-9 + 4 * pump.PERIOD - pump.LEVEL_STEP_LEAD + 1e-9])
    assert np.allclose(steps[:, 1], [0.6, 0.9])


# WHOLE MEASUREMENT ON A KNOWN WAVEFORM

def synthetic_run(first_edge=11e-9, latency=0.3e-9, reset=0.3e-9, up=400e-6, dn=400e-6, offset=100e-6,
                  gate_lag=0.1e-9, vdd=1.2, step=5e-12):
    delays, levels, _ = pump.schedule(first_edge)
    # Each edge gets a point either side of it, so the trapezoid rule and the crossings are exact.
    edges = []
    for count, delay in enumerate(delays):
        edge = first_edge + count * pump.PERIOD
        edges += [edge, edge + pump.PERIOD / 2, edge + delay, edge + delay + pump.PERIOD / 2,
                  edge - 2.5e-9 + gate_lag, edge + 2.5e-9 + gate_lag, edge + latency, edge + delay + latency,
                  edge + delay + latency + reset, edge - pump.PERIOD / 2]
    edges = np.array(edges)
    time = np.unique(np.concatenate((np.arange(0, first_edge + len(delays) * pump.PERIOD, step),
                                     edges - 1e-15, edges + 1e-15)))
    ref = np.zeros_like(time)
    div = np.zeros_like(time)
    gate = np.zeros_like(time)
    upv = np.zeros_like(time)
    dnv = np.zeros_like(time)
    held = np.full_like(time, levels[0])
    current = np.zeros_like(time)
    for count, delay in enumerate(delays):
        edge = first_edge + count * pump.PERIOD
        ref[(time >= edge) & (time < edge + pump.PERIOD / 2)] = vdd
        div[(time >= edge + delay) & (time < edge + delay + pump.PERIOD / 2)] = vdd
        window = (time >= edge - 2.5e-9 + gate_lag) & (time < edge + 2.5e-9 + gate_lag)
        gate[window] = vdd
        up_on = (time >= edge + latency) & (time < edge + delay + latency + reset)
        dn_on = (time >= edge + delay + latency) & (time < edge + delay + latency + reset)
        upv[up_on] = vdd
        dnv[dn_on] = vdd
        current += up * up_on - dn * dn_on - offset * window
        held[time >= edge - pump.PERIOD / 2] = levels[count]
    return {"time": time, "v(ref)": ref, "v(div)": div, "v(gate)": gate, "v(up)": upv, "v(dn)": dnv,
            "v(held)": held, "i(vsense)": current}, first_edge


def test_measure_a_known_pump():
    raw, first_edge = synthetic_run()
    found = pump.measure(raw, 1.2, first_edge)
    for level in pump.LEVELS:
        result = found["levels"][level]
        assert result["variation"] == pytest.approx(0, abs=0.5)
        assert np.allclose(result["slopes"], 400e-6, rtol=0.01)
        # Zero net charge where 400 uA over (t + 0.3 ns) meets 400 uA over 0.3 ns and 100 uA over 5 ns.
        assert result["operating"] == pytest.approx(1.25e-9, abs=0.01e-9)
    assert found["latency"] == pytest.approx(0.3e-9, abs=0.01e-9)
    assert found["reset"] == pytest.approx(0.3e-9, abs=0.01e-9)
    assert found["up_end"] == pytest.approx(2.08e-9 + 0.6e-9, abs=0.01e-9)
    assert found["gate_width"] == pytest.approx(5e-9, abs=0.01e-9)
    assert found["gate_centre"] == pytest.approx(0.1e-9, abs=0.01e-9)
    assert found["offset"] == pytest.approx(100e-6, rel=0.01)


def test_measure_sees_a_slow_up_current():
    raw, first_edge = synthetic_run()
    time = raw["time"]
    # UP current that ramps up over its first 0.5 ns loses up to 100 fC on each pulse.
    up = raw["v(up)"] > 0.6
    starts = pump.waves.crossings(time, raw["v(up)"], 0.6, "rise")
    lag = np.zeros_like(time)
    for start in starts:
        inside = up & (time >= start) & (time < start + 0.5e-9)
        lag[inside] = 400e-6 * (1 - (time[inside] - start) / 0.5e-9)
    raw["i(vsense)"] = raw["i(vsense)"] - lag
    found = pump.measure(raw, 1.2, first_edge)
    assert found["levels"][0.6]["variation"] == pytest.approx(0, abs=0.5)
    raw["i(vsense)"] = raw["i(vsense)"] - 100e-6 * (up & (time % pump.PERIOD > 2.8e-9))
    found = pump.measure(raw, 1.2, first_edge)
    assert found["levels"][0.6]["variation"] > 20


def test_measure_with_the_reference_in_the_other_phase_raises():
    raw, first_edge = synthetic_run()
    with pytest.raises(pump.PumpError):
        pump.measure(raw, 1.2, first_edge + pump.PERIOD / 2)


def test_measure_with_a_missing_vector_raises():
    raw, first_edge = synthetic_run()
    del raw["v(gate)"]
    with pytest.raises(KeyError):
        pump.measure(raw, 1.2, first_edge)


def test_measure_with_out_off_its_level_raises():
    raw, first_edge = synthetic_run()
    raw["v(held)"] = np.full_like(raw["time"], 0.6)
    with pytest.raises(pump.PumpError):
        pump.measure(raw, 1.2, first_edge)


# DECK

DECK_NETLIST = NETLIST + """.subckt pfd REF DIV HOLD UP UPB DN DNB VDD VSS
.ends
.subckt bias EN IB_VCO IB_BUF IB_DIV IB_RET IB_CP VMID VLO VHI VBVAR VDD VSS
.ends
"""


def flat_replays():
    times = np.linspace(0, pump.PERIOD, 11)
    return {net: (times, np.zeros_like(times)) for net in pump.REPLAYED}


def test_deck_keeps_exactly_what_the_measurement_reads():
    lines = pump.deck("header.lib", ["cells.spice"], DECK_NETLIST, 1.2, 1.5, 11e-9, flat_replays()).splitlines()
    saved = next(line for line in lines if line.startswith(".save")).split()[1:]
    written = next(line for line in lines if line.startswith("write pump.raw")).split()[2:]
    raw, _ = synthetic_run()
    assert sorted(saved) == sorted(written) == sorted(set(raw) - {"time"})


def test_pump_deck_replays_the_reference_instead_of_refdiv2():
    text = pump.deck("header.lib", ["cells.spice"], DECK_NETLIST, 1.2, 1.5, 11e-9, flat_replays())
    assert not [line for line in text.splitlines() if line.rstrip().endswith(" refdiv2")]
    assert "Rref_drive ref_drive ref 640" in text
    assert "Rgate_drive gate_drive gate 250" in text
    assert "Cwire_ref ref 0 10f" in text and "Cwire_gate gate 0 20f" in text
    grid = next(line for line in text.splitlines() if line.startswith("Vgrid grid 0 PWL("))
    assert grid == f"Vgrid grid 0 PWL({pump.reference_source(1.2, 11e-9 + 34.5 * pump.PERIOD + 0.1e-9)})"


def test_phase_deck_probes_what_the_replay_reads():
    text = pump.phase_deck("header.lib", ["cells.spice"], DECK_NETLIST, 1.2, 1.5)
    written = next(line for line in text.splitlines() if line.startswith("write phase.raw")).split()[2:]
    assert sorted(written) == ["i(vprobe_gate)", "i(vprobe_ref)", "v(gate)", "v(ref)"]
    assert "Xref refin en vdd vdd ref_drive ph90 ph180 ph270 gate_drive stb vdd 0 refdiv2" in text
    assert "Xpfd ref div hold" in text
    assert "Vprobe_ref ref_drive ref 0" in text


# REPLAY

def recorded_period(step=2e-12, stop=40e-9):
    """A trapezoid PH0 with 40 ps edges at 11 ns plus whole periods and its load current into 30 fF."""
    time = np.arange(0, stop + step / 2, step)
    phase = np.mod(time - 11e-9, pump.PERIOD)
    rise = np.clip(phase / 40e-12, 0, 1)
    fall = np.clip((phase - pump.PERIOD / 2) / 40e-12, 0, 1)
    voltage = 1.2 * (rise - fall)
    current = 30e-15 * np.gradient(voltage, time)
    return time, voltage, current


def test_replay_adds_the_drop_across_the_drive_resistor():
    time, voltage, current = recorded_period()
    times, source = pump.replay_period(time, voltage, current, 640.0, 31e-9)
    assert times[0] == 0 and times[-1] == pytest.approx(pump.PERIOD, abs=1e-18)
    # The rise sits REPLAY_LEAD into the period. 30 fF at 30 V/ns is 0.9 mA, 0.576 V across 640 ohm.
    middle = np.argmin(np.abs(times - pump.REPLAY_LEAD - 20e-12))
    assert source[middle] == pytest.approx(0.6 + 0.576, abs=0.01)
    falling = np.argmin(np.abs(times - pump.REPLAY_LEAD - pump.PERIOD / 2 - 20e-12))
    assert source[falling] == pytest.approx(0.6 - 0.576, abs=0.01)
    flat = np.argmin(np.abs(times - pump.REPLAY_LEAD - 2e-9))
    assert source[flat] == pytest.approx(1.2, abs=1e-6)


def test_replay_joins_its_ends():
    time, voltage, current = recorded_period()
    voltage = voltage + 1e-3 * time / 40e-9
    times, source = pump.replay_period(time, voltage, current, 250.0, 31e-9)
    assert source[0] == pytest.approx(source[-1], abs=1e-12)
    assert np.all(np.diff(times) > 0)


@pytest.mark.parametrize("edge", [2e-9, 38e-9])
def test_replay_outside_the_record_raises(edge):
    time, voltage, current = recorded_period()
    with pytest.raises(pump.PumpError):
        pump.replay_period(time, voltage, current, 640.0, edge)


def test_replay_of_a_garbled_record_raises():
    time, voltage, current = recorded_period()
    with pytest.raises(pump.PumpError):
        pump.replay_period(time, voltage, current[:-1], 640.0, 31e-9)
    with pytest.raises(pump.PumpError):
        pump.replay_period(time, voltage, np.where(time > 30e-9, np.nan, current), 640.0, 31e-9)
    with pytest.raises(pump.PumpError):
        pump.replay_period(time[::-1], voltage, current, 640.0, 31e-9)


def test_settled_edge_is_the_last_that_fits():
    edges = np.array([11e-9, 21e-9, 31e-9, 41e-9])
    assert pump.settled_edge(edges, 40e-9) == 31e-9
    assert pump.settled_edge(edges, 50e-9) == 41e-9
    with pytest.raises(pump.PumpError):
        pump.settled_edge(edges, 25e-9)
    with pytest.raises(pump.PumpError):
        pump.settled_edge(np.array([11e-9, 21.02e-9, 31e-9]), 30e-9)


def test_replay_source_repeats_from_its_origin():
    times = np.array([0.0, 1e-9, pump.PERIOD])
    lines = pump.replay_source("ref", (times, np.array([0.0, 1.2, 0.0])), 7.5e-9)
    assert lines[0].startswith("Bref ref_drive 0 V=pwl(time - 7.500000000e-09 - 1.0000e-08 * floor((time - 7.5")
    assert lines[0].endswith("0.000000e+00, 0.000000, 1.000000e-09, 1.200000, 1.000000e-08, 0.000000)")
    assert lines[1] == "Rref_drive ref_drive ref 640"
    with pytest.raises(pump.PumpError):
        pump.replay_source("ref", (times[:2], np.array([0.0, 1.2])), 7.5e-9)


def test_reference_replays_from_a_phase_record():
    time, voltage, current = recorded_period(stop=30e-9)
    gate = np.roll(voltage, -int(round(1.6e-9 / 2e-12)))
    raw = {"time": time, "v(ref)": voltage, "v(gate)": gate, "i(vprobe_ref)": current,
           "i(vprobe_gate)": np.zeros_like(time)}
    first, replays = pump.reference_replays(raw, 1.2)
    assert first == pytest.approx(11e-9 + 20e-12, abs=1e-12)
    ref_times, ref_source = replays["ref"]
    # The replay puts the PH0 crossing, mid-rise, exactly REPLAY_LEAD into its period.
    assert np.interp(pump.REPLAY_LEAD, ref_times, ref_source) == pytest.approx(0.6 + 0.576, abs=0.01)
    assert np.interp(pump.REPLAY_LEAD + 1e-9, ref_times, ref_source) == pytest.approx(1.2, abs=1e-6)
    gate_times, gate_source = replays["gate"]
    assert np.interp(pump.REPLAY_LEAD - 1.6e-9, gate_times, gate_source) == pytest.approx(0.6, abs=0.01)
    del raw["i(vprobe_gate)"]
    with pytest.raises(KeyError):
        pump.reference_replays(raw, 1.2)


# STATIC SWEEPS

def test_pump_currents_from_sweeps():
    sweep = np.round(np.arange(0.30, 0.91, 0.05), 2)
    sweeps = {"up": (sweep, 400e-6 + 0 * sweep), "dn": (sweep, -410e-6 + 0 * sweep),
              "offset": (sweep, -100e-6 * (1 + 0.1 * (sweep - 0.6))), "off": (sweep, 2e-9 + 0 * sweep)}
    levels, currents, leaks, nominal = pump.pump_currents(sweeps)
    assert np.allclose(currents["up"], 400e-6)
    assert np.allclose(currents["dn"], 410e-6)
    assert pump.spread_pct(levels, currents["offset"]) == pytest.approx(6.0, rel=1e-6)
    assert levels[nominal] == pytest.approx(0.6)
    assert np.allclose(leaks, -2e-9)


def test_pump_currents_without_a_state_or_point_raise():
    sweep = np.array([0.3, 0.9])
    sweeps = {"up": (sweep, sweep), "dn": (sweep, sweep), "offset": (sweep, sweep), "off": (sweep, sweep)}
    with pytest.raises(pump.PumpError):
        pump.pump_currents(sweeps)
    full = np.array([0.3, 0.6, 0.9])
    short = {"up": (full, full), "dn": (full, full), "offset": (full, full), "off": (full, full[:2])}
    with pytest.raises(pump.PumpError):
        pump.pump_currents(short)
    del sweeps["off"]
    with pytest.raises(KeyError):
        pump.pump_currents(sweeps)

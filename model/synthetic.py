import numpy as np

from model import loop
from model.inputs import CornerInputs

FIRST_CUT = {"R1": 5.0e3, "C1": 126e-12, "C2": 5.0e-12, "R3": 8.0e3, "C3": 2.2e-12,
             "RP": 2.7e3, "CP": 2.7e-12}


def tuning_at(band_step_hz=27e6, gain_hz_per_v=100e6, drift_ppm_per_k=-10.0, band0_hz=2.238e9,
              curvature_hz_per_v2=-30e6):
    """A sixteen-band oscillator: even steps, a gentle curve and a linear drift from 25 C."""
    def frequency(band, vctrl, temp_c):
        dv = vctrl - 0.6
        nominal = band0_hz + band_step_hz * band + gain_hz_per_v * dv + curvature_hz_per_v2 * dv ** 2
        return nominal * (1 + drift_ppm_per_k * 1e-6 * (temp_c - 25.0))
    return frequency


def first_cut(values=None, frac=1365, int25=0, icp_a=400e-6, kvco_hz_per_v=100e6, bend=0.0,
              noise=True, temp_c=25.0, corner="tt"):
    """Inputs from the first cut's figures: 400 uA, 100 MHz/V, the first-cut filter and port.

    bend adds a quadratic term to the pump curve, as a share of the charge at 1 ns from lock.
    """
    values = dict(FIRST_CUT if values is None else values)
    f_compare = 100e6
    ratio = 24 + int25 + frac / 4096
    channel = ratio * f_compare
    offset = icp_a / 4
    gate = 5e-9

    # pump: UP pulse from the reference edge, gated offset charge taken off
    delay = np.linspace(-3e-9, 3e-9, 121)
    lock = offset * gate / icp_a
    charge = icp_a * delay - offset * gate + bend * icp_a * 1e-9 * ((delay - lock) / 1e-9) ** 2

    # oscillator: the channel at 0.6 V on the chosen band
    volts = np.linspace(0.2, 1.0, 17)
    curvature = -30e6
    hertz = channel + kvco_hz_per_v * (volts - 0.6) + curvature * (volts - 0.6) ** 2

    f = np.logspace(3, 9, 121)
    inputs = CornerInputs(
        corner=corner, temp_c=temp_c, vdd=1.2, f_compare_hz=f_compare, ratio=ratio, frac=frac,
        int25=int25, icp_a=icp_a, offset_a=offset, pump_delay_s=delay, pump_charge_c=charge,
        pfd_latency_s=0.3e-9, reset_width_s=0.35e-9, gate_width_s=gate, gate_centre_s=0.0,
        band=8, vctrl_v=0.6, kvco_hz_per_v=kvco_hz_per_v, tuning_v=volts, tuning_hz=hertz,
        port_r_ohm=values["RP"], port_c_f=values["CP"], filter_f_hz=f,
        filter_z_ohm=loop.transimpedance(values, f), filter_values=values, leak_a=1e-9,
        tuning_at=tuning_at(), vco_start_s=20e-9, icp_at=lambda temp: icp_a)
    if noise:
        grid = np.logspace(3, 8.5, 111)
        inputs.noise_f_hz = grid
        inputs.pump_noise_a2_hz = np.full(grid.size, 4e-23)
        inputs.pump_noise_duty = 0.6
        inputs.ref_noise_s2_hz = np.full(grid.size, 2e-33)
        inputs.divider_noise_s2_hz = np.full(grid.size, 5e-34)
        inputs.vco_isf = np.cos(2 * np.pi * np.arange(64) / 64)
        inputs.vco_noise_a2_hz = np.full(grid.size, 1e-23)
        inputs.vco_qmax_c = 1e-12
        inputs.vco_hz = channel
    return inputs

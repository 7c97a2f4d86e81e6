from dataclasses import dataclass

import numpy as np


@dataclass
class CornerInputs:
    corner: str                 # "tt", "ss_hot", "ff_cold"
    temp_c: float
    vdd: float
    f_compare_hz: float         # 100e6 (reference 200 MHz halved)
    ratio: float                # channel's mean divide ratio N = 24 + int25 + frac/4096
    frac: int                   # 12-bit word used for the quantization sequence
    int25: int
    # pump and detector, offset gated, at the post-search control voltage
    icp_a: float                # pump current (slope of charge against pulse width)
    offset_a: float             # gated offset sink current while the window is open
    pump_delay_s: np.ndarray    # divider-edge delay after the compared reference edge, -3 to +3 ns
    pump_charge_c: np.ndarray   # net charge into the filter per comparison period at that delay (positive = UP)
    pfd_latency_s: float        # UP rise after the reference edge
    reset_width_s: float
    gate_width_s: float         # gating window width and centre, relative to the compared reference edge
    gate_centre_s: float
    # oscillator on the chosen band at this corner's temperature
    band: int
    vctrl_v: float              # post-search control voltage (where the channel is met on that band)
    kvco_hz_per_v: float        # local gain at vctrl_v
    tuning_v: np.ndarray        # tuning on the chosen band
    tuning_hz: np.ndarray
    port_r_ohm: float           # oscillator control port, series R and C
    port_c_f: float
    # filter with the port, from .ac at the corner: transimpedance from pump current to the
    # oscillator's tuning node (behind the port), and the topology's values fitted to it
    filter_f_hz: np.ndarray
    filter_z_ohm: np.ndarray    # complex
    filter_values: dict         # {"R1":..,"C1":..,"C2":..,"R3":..,"C3":..,"RP":..,"CP":..}
    leak_a: float               # OUT leakage with the pump off, at vctrl_v (positive = out of the filter)
    # tuning for the temperature ramp: frequency at (band, vctrl, temp) from fitted tank models
    # at -40 and 125 C (measured at this corner's process and supply), None when not measured
    tuning_at: object = None    # callable(band: int, vctrl: float, temp_c: float) -> Hz
    # noise sources, on the grid noise_f_hz; None when not measured (then jitter is not computed)
    noise_f_hz: np.ndarray = None
    pump_noise_a2_hz: np.ndarray = None     # pump, offset source and bias, output current noise while on
    pump_noise_duty: float = None           # share of the period that the pump noise flows
    ref_noise_s2_hz: np.ndarray = None      # reference receiver, /2 and PFD: edge-timing noise
    divider_noise_s2_hz: np.ndarray = None  # divider and retiming: edge-timing noise (may be None)
    vco_isf: np.ndarray = None              # impulse sensitivity over one cycle (rad per unit charge / q_max)
    vco_noise_a2_hz: np.ndarray = None      # tank noise current PSD at the ISF's node
    vco_qmax_c: float = None
    vco_hz: float = None
    # added fields
    trim_code: int = 8                      # icp_trim at which icp_a, offset_a and the pump curve were measured
    icp_at: object = None                   # callable(temp_c) -> icp_a at that temperature, same process, supply and trim
    vco_start_s: float = None               # oscillator restart after standby exit until its edges are whole

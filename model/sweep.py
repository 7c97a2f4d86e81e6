import sys

import numpy as np

from model import loop, noise, phase, synthetic

# lpf as drawn, and the first cut, each behind the first cut's port
FILTERS = {
    "lpf": {"R1": 4.9e3, "C1": 146.3e-12, "C2": 6.5e-12, "R3": 2.5e3, "C3": 1.0e-12, "RP": 2.7e3, "CP": 2.7e-12},
    "first cut": synthetic.FIRST_CUT,
}

# rppd sheet resistance 234, 260 and 286 ohm/sq and cap_cmim at 0.9, 1 and 1.1 in the PDK's corners
CORNERS = {
    "tt": (1.0, 1.0, 25.0),
    "ss_hot": (286 / 260, 1.1, 125.0),
    "ff_cold": (234 / 260, 0.9, -40.0),
}
GAINS = (0.94, 1.0, 1.06)       # trim step and calibration error on Icp Kvco
PORTS = (0.83, 1.0, 1.2)        # port capacitance over the control window
ICP_A = 400e-6
KVCO_HZ_PER_V = 100e6
RATIO = 24 + 1365 / 4096


def corner_values(values, corner):
    sheet, cap, temp = CORNERS[corner]
    resistor = sheet * loop.rppd_ratio(temp, 25.0)
    return loop.scaled_values(values, resistor, cap), resistor


def sweep(values):
    """Bandwidth, peaking, margin and linear quantization jitter over corners, gain and port."""
    f = loop.grid(1e4, 1e8, 3000)
    rows = []
    for corner in CORNERS:
        scaled, resistor = corner_values(values, corner)
        for port in PORTS:
            case = dict(scaled, CP=scaled["CP"] * port)
            z = loop.transimpedance(case, f)
            for gain in GAINS:
                # Icp R1 is held by the bias, so Icp follows 1 / rppd
                icp = gain * ICP_A / resistor
                bw, peak, margin = loop.figures(f, z, icp, KVCO_HZ_PER_V, RATIO)
                shaped = (2 * np.sin(np.pi * f / 100e6)) ** 4
                low_pass = np.abs(loop.closed_loop(loop.open_loop(f, z, icp, KVCO_HZ_PER_V, RATIO))) ** 2
                psd = low_pass * 2 * shaped / (12 * 100e6 * (RATIO * 100e6) ** 2)
                jitter = np.sqrt(noise.integrate(f, psd))
                rows.append((corner, gain, port, bw, peak, margin, jitter))
    return rows


def lock_time(values, corner, step=1e-9, tolerance=10e-12, periods=800):
    """Settling of a phase step to tolerance in the time-domain model at nominal gain and port."""
    scaled, resistor = corner_values(values, corner)
    inputs = synthetic.first_cut(scaled, icp_a=ICP_A / resistor, noise=False)
    error = phase.step_response(inputs, step, periods)
    outside = np.flatnonzero(np.abs(error) > tolerance)
    return (outside[-1] + 1) / inputs.f_compare_hz, float(error.min())


def main():
    for name, values in FILTERS.items():
        rows = sweep(values)
        print(f"{name}: poles {', '.join(f'{p / 1e6:.2f}' for p in loop.poles_hz(values))} MHz, "
              f"|Z| at 100 MHz {abs(loop.transimpedance(values, [100e6])[0]):.1f} ohm")
        for corner in CORNERS:
            mine = [row for row in rows if row[0] == corner]
            nominal = next(row for row in mine if row[1] == 1.0 and row[2] == 1.0)
            settle, undershoot = lock_time(values, corner)
            print(f"  {corner:8s} nominal bw {nominal[3] / 1e6:.2f} MHz, peaking {nominal[4]:.2f} dB, "
                  f"margin {nominal[5]:.1f} deg | over gain and port: bw {min(r[3] for r in mine) / 1e6:.2f} "
                  f"to {max(r[3] for r in mine) / 1e6:.2f} MHz, peaking up to {max(r[4] for r in mine):.2f} dB, "
                  f"quantization up to {max(r[6] for r in mine) * 1e12:.2f} ps (linear estimate) | "
                  f"1 ns step: {undershoot * 1e12:.0f} ps undershoot, within 10 ps after {settle * 1e6:.2f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main())

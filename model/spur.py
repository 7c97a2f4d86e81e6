import numbers

import numpy as np

from model.checks import ModelError


def _real(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ModelError(f"{name} must be a real number, not {type(value).__name__}")
    value = float(value)
    if not np.isfinite(value):
        raise ModelError(f"{name} is not finite")
    return value


def reduction_db(i1, d1, i2, d2, delta):
    """Reference spur of the gated offset against a fixed offset of equal average current.

    i1 and d1 are the pump pulse's current and duty cycle, i2 and d2 the gated offset's,
    and delta the offset of the window's centre from the pulse's over the comparison
    period. The pulse must be narrower than the window.
    """
    i1, d1, i2, d2, delta = (_real(value, name) for value, name in
                             ((i1, "i1"), (d1, "d1"), (i2, "i2"), (d2, "d2"), (delta, "delta")))
    if i1 <= 0 or i2 <= 0:
        raise ModelError("the pump and offset currents must be positive")
    for duty, name in ((d1, "d1"), (d2, "d2")):
        if not 0 < duty < 1:
            raise ModelError(f"{name} {duty} is outside 0 to 1")
    if d1 >= d2:
        raise ModelError(f"the pulse (d1 {d1}) is not narrower than the window (d2 {d2})")
    if abs(delta) > 0.5:
        raise ModelError(f"delta {delta} is more than half a period")

    pulse = i1 * np.sin(np.pi * d1)
    residue = abs(pulse - i2 * np.sin(np.pi * d2) * np.exp(2j * np.pi * delta))
    if residue == 0:
        raise ModelError("the window cancels the pulse exactly, so the reduction is unbounded")
    return float(20 * np.log10(pulse / residue))


def pulse_and_window(icp_a, offset_a, gate_width_s, gate_centre_s, pfd_latency_s, period_s):
    """Duty cycles and centre offset of the locked pulse and the gating window."""
    width = offset_a * gate_width_s / icp_a
    centre = pfd_latency_s + width / 2
    return width / period_s, gate_width_s / period_s, (gate_centre_s - centre) / period_s

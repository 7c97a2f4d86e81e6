import numpy as np
from scipy import interpolate, linalg, optimize

from model import loop
from model.checks import ModelError, array, integer, number

EXTENSION_SPAN_S = 1e-9         # end of the pump curve used for its linear extension
SLOPE_TOLERANCE = 0.3           # pump curve slope against icp_a at the lock point
FREEZE_PERIODS = 32


# PUMP CURVE
class PumpCurve:
    """Net charge per comparison period against the divider edge's delay, linear past the table."""

    def __init__(self, delay_s, charge_c, period_s, scale=1.0):
        self.delay = array(delay_s, "pump_delay_s", increasing=True, minimum=4)
        self.charge = array(charge_c, "pump_charge_c", size=self.delay.size) * scale
        self.period = period_s
        low = self.delay <= self.delay[0] + EXTENSION_SPAN_S
        high = self.delay >= self.delay[-1] - EXTENSION_SPAN_S
        if low.sum() < 2 or high.sum() < 2:
            raise ModelError("the pump curve needs two points in its last nanosecond at each end")
        self.slope_low = np.polyfit(self.delay[low], self.charge[low], 1)[0]
        self.slope_high = np.polyfit(self.delay[high], self.charge[high], 1)[0]
        if self.slope_low <= 0 or self.slope_high <= 0:
            raise ModelError("the pump curve's charge does not rise with the divider edge's delay")

    def __call__(self, delay):
        d = np.clip(delay, -self.period, self.period)
        q = np.interp(d, self.delay, self.charge)
        q = np.where(d > self.delay[-1], self.charge[-1] + self.slope_high * (d - self.delay[-1]), q)
        return np.where(d < self.delay[0], self.charge[0] + self.slope_low * (d - self.delay[0]), q)

    def lock_delay(self):
        """Delay at which the net charge is zero, on the rising crossing."""
        rising = np.flatnonzero((self.charge[:-1] < 0) & (self.charge[1:] >= 0))
        if rising.size != 1:
            raise ModelError(f"the pump curve crosses zero {rising.size} times on the way up, expected once")
        i = rising[0]
        return float(optimize.brentq(lambda d: float(self(d)), self.delay[i], self.delay[i + 1]))

    def slope(self, delay, step=50e-12):
        return float((self(delay + step) - self(delay - step)) / (2 * step))


# TUNING
class Tuning:
    """Oscillator frequency against the tuning node's voltage on the chosen band."""

    def __init__(self, volts, hertz, resolution_v=2e-4):
        volts = array(volts, "tuning_v", increasing=True, minimum=3)
        hertz = array(hertz, "tuning_hz", size=volts.size, positive=True)
        if np.any(np.diff(hertz) <= 0):
            raise ModelError("tuning_hz must rise with tuning_v")
        self.curve = interpolate.PchipInterpolator(volts, hertz, extrapolate=False)
        self.low, self.high = volts[0], volts[-1]
        self.slope_low = float(self.curve.derivative()(self.low))
        self.slope_high = float(self.curve.derivative()(self.high))
        self.grid = np.arange(self.low - 0.5, self.high + 0.5, resolution_v)
        self.table = self.exact(self.grid)

    def exact(self, v):
        v = np.asarray(v, dtype=float)
        inside = np.clip(v, self.low, self.high)
        f = self.curve(inside)
        f = np.where(v < self.low, f + self.slope_low * (v - self.low), f)
        return np.where(v > self.high, f + self.slope_high * (v - self.high), f)

    def __call__(self, v):
        return np.interp(v, self.grid, self.table)

    def gain(self, v, step=1e-3):
        return float((self.exact(v + step) - self.exact(v - step)) / (2 * step))

    def solve(self, hertz):
        if not self.exact(self.low - 0.4) < hertz < self.exact(self.high + 0.4):
            raise ModelError(f"the band does not reach {hertz / 1e9:.5f} GHz")
        return float(optimize.brentq(lambda v: float(self.exact(v)) - hertz,
                                     self.low - 0.4, self.high + 0.4, xtol=1e-7))


# STATE SPACE
def integrals(a, t):
    """exp(a t), its integral from 0 to t, and the integral of that integral."""
    n = a.shape[0]
    block = np.zeros((3 * n, 3 * n))
    block[:n, :n] = a
    block[:n, n:2 * n] = np.eye(n)
    block[n:2 * n, 2 * n:] = np.eye(n)
    e = linalg.expm(block * t)
    return e[:n, :n], e[:n, n:2 * n], e[:n, 2 * n:]


class PhaseModel:
    """One update per comparison period: delay, charge from the pump curve, filter, frequency."""

    def __init__(self, inputs, trim_code=None):
        self.inputs = inputs
        self.period = 1 / number(inputs.f_compare_hz, "f_compare_hz", positive=True, allow_zero=False)
        self.ratio = number(inputs.ratio, "ratio", positive=True, allow_zero=False)
        self.f0 = self.ratio / self.period
        measured = integer(getattr(inputs, "trim_code", 8), "trim_code", 0, loop.TRIM_CODES - 1)
        self.measured_code = measured
        self.trim_code = measured if trim_code is None else integer(trim_code, "trim code", 0,
                                                                    loop.TRIM_CODES - 1)
        scale = loop.trim_current(1.0, measured, self.trim_code)
        self.icp = scale * number(inputs.icp_a, "icp_a", positive=True, allow_zero=False)

        # PUMP
        self.pump = PumpCurve(inputs.pump_delay_s, inputs.pump_charge_c, self.period, scale)
        self.lock_delay = self.pump.lock_delay()
        slope = self.pump.slope(self.lock_delay)
        if abs(slope / self.icp - 1) > SLOPE_TOLERANCE:
            raise ModelError(f"the pump curve's slope at lock ({slope * 1e6:.1f} uA) disagrees with "
                             f"icp_a ({self.icp * 1e6:.1f} uA)")

        # OSCILLATOR
        self.tuning = Tuning(inputs.tuning_v, inputs.tuning_hz)
        self.vlock = self.tuning.solve(self.f0)
        self.flock = float(self.tuning(self.vlock))

        # FILTER OVER ONE PERIOD, CHARGE AT THE LOCK DELAY
        a, b, c = loop.state_space(inputs.filter_values)
        self.a, self.b, self.c = a, b, c
        delay = float(np.clip(self.lock_delay, 0.0, self.period))
        e_full, i1_full, i2_full = integrals(a, self.period)
        e_rest, i1_rest, _ = integrals(a, self.period - delay)
        self.phi = e_full
        self.charge_in = e_rest @ b
        self.mean_state = c @ i1_full / self.period
        self.mean_charge = float(c @ i1_rest @ b) / self.period
        self.current_in = i1_full @ b
        self.mean_current = float(c @ i2_full @ b) / self.period

    def hold(self, state, duration_s, current_a):
        """Filter state after duration_s with a constant current into the pump node and no pump."""
        e, i1, _ = integrals(self.a, duration_s)
        return state @ e.T + current_a * (i1 @ self.b)

    def simulate(self, periods, start_error_s=0.0, offsets_s=None, pump_on=None, leak_a=0.0,
                 state=None, f0_hz=None):
        """Run a batch of loops for periods comparisons.

        start_error_s: loop phase error at the first comparison, one a row.
        offsets_s: the modulator's accumulated phase in seconds, rows by periods, or None.
        pump_on: booleans a period; while off, leak_a flows out of the filter.
        state: filter node voltages against the lock voltage, rows by four.
        f0_hz: channel frequency of each row (the oscillator's curve is shifted to meet it
        at the same control voltage).
        """
        start = np.atleast_1d(np.asarray(start_error_s, dtype=float))
        rows = start.size
        if offsets_s is None:
            offsets_s = np.zeros((rows, periods))
        offsets_s = np.asarray(offsets_s, dtype=float).reshape(rows, -1)
        if offsets_s.shape[1] < periods:
            raise ModelError(f"{offsets_s.shape[1]} modulator phases for {periods} periods")
        pump_on = np.ones(periods, dtype=bool) if pump_on is None else np.asarray(pump_on, dtype=bool)
        if pump_on.shape != (periods,):
            raise ModelError(f"pump_on must hold one flag for each of the {periods} periods")
        x = np.zeros((rows, 4)) if state is None else np.array(state, dtype=float).reshape(rows, 4)
        f0 = np.full(rows, self.f0) if f0_hz is None else np.asarray(f0_hz, dtype=float)

        base = self.lock_delay + start
        advance = np.zeros(rows)
        delays = np.empty((rows, periods))
        errors = np.empty((rows, periods))
        advances = np.empty((rows, periods))
        deviations = np.empty((rows, periods))
        for k in range(periods):
            errors[:, k] = base - self.lock_delay - advance
            advances[:, k] = advance
            d = base - advance + offsets_s[:, k]

            # A divider edge more than a period late or early slips one reference edge.
            late, early = d > self.period, d < -self.period
            base = base - self.period * late + self.period * early
            delays[:, k] = d

            if pump_on[k]:
                q = self.pump(d)
                vbar = x @ self.mean_state + q * self.mean_charge
                x = x @ self.phi.T + np.outer(q, self.charge_in)
            else:
                vbar = x @ self.mean_state - leak_a * self.mean_current
                x = x @ self.phi.T - leak_a * self.current_in
            deviation = self.tuning(self.vlock + vbar) - self.flock
            deviations[:, k] = deviation
            advance = advance + self.period * deviation / f0
        return {"delay": delays, "error": errors, "advance": advances, "deviation": deviations, "state": x}


# STEP RESPONSE
def accumulated_phase(ratios, mean_ratio, f0_hz, periods):
    """Modulator phase at each compared edge, in seconds, zero at the first.

    ratios[k] is the ratio set at compared edge k, so the divider period from edge k to
    edge k + 1 lasts ratios[k] oscillator periods.
    """
    ratios = array(ratios, "ratios", minimum=max(periods - 1, 1))
    if np.any(ratios < 16) or np.any(ratios > 31) or np.any(ratios != np.round(ratios)):
        raise ModelError("ratios must be whole divide ratios of the 16 to 31 divider")
    steps = ratios[:periods - 1] - mean_ratio
    return np.concatenate([[0.0], np.cumsum(steps)]) / f0_hz


def step_response(inputs, step_s, periods, ratios=None, trim_code=None):
    """Loop phase error (s) at each comparison after a phase step of step_s from lock.

    The error is the divider edge's delay after its reference edge, less the lock delay
    and less the modulator's accumulated phase. Without ratios the divider is ideal
    (no modulator). The pump runs at the trim code the pump curve was measured at
    unless trim_code is given.
    """
    step_s = number(step_s, "step_s")
    periods = integer(periods, "periods", 2, 10_000_000)
    model = PhaseModel(inputs, trim_code)
    offsets = None
    if ratios is not None:
        offsets = accumulated_phase(ratios, model.ratio, model.f0, periods)[None, :]
    return model.simulate(periods, step_s, offsets)["error"][0]

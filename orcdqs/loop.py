"""Sampled model of the charge-pump loop, stepped once a reference cycle."""

import bisect
import math
import numbers
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

NODES, WEIGHTS = np.polynomial.legendre.leggauss(10)


class ModelError(ValueError):
    pass


def _real(name, value, low=-math.inf, inclusive=True, finite=True):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or math.isnan(value):
        raise ModelError(f"{name} must be a number, not {value!r}")
    if finite and math.isinf(value):
        raise ModelError(f"{name} must be finite")
    if value < low or (value == low and not inclusive):
        raise ModelError(f"{name} = {value!r} is out of range")
    return float(value)


class TuningCurve:
    """Ring frequency against vreg: a cubic fitted over the measured points, continued at the end slopes."""

    def __init__(self, vreg, frequency):
        try:
            vreg = np.asarray(vreg, float)
            frequency = np.asarray(frequency, float)
        except (TypeError, ValueError):
            raise ModelError("tuning points must be numbers") from None
        if vreg.ndim != 1 or vreg.shape != frequency.shape or vreg.size < 4:
            raise ModelError("a tuning curve needs four or more points, one frequency for each vreg")
        if not (np.all(np.isfinite(vreg)) and np.all(np.isfinite(frequency))) or np.any(frequency <= 0):
            raise ModelError("tuning points must be finite with positive frequencies")
        if np.any(np.diff(vreg) <= 0) or np.any(np.diff(frequency) <= 0):
            raise ModelError("the ring must speed up with vreg at every measured point, in order of vreg")
        self.points = (vreg, frequency)
        self.low, self.high = float(vreg[0]), float(vreg[-1])
        self.centre = (self.low + self.high) / 2
        self.coefficients = np.polyfit(vreg - self.centre, frequency, 3)
        self.slope_coefficients = np.polyder(self.coefficients)
        if np.any(np.polyval(self.slope_coefficients, np.linspace(self.low, self.high, 201) - self.centre) <= 0):
            raise ModelError("the fitted tuning curve turns over inside the measured window")
        self.low_frequency, self.high_frequency = np.polyval(self.coefficients, [self.low - self.centre, self.high - self.centre])
        self.low_gain, self.high_gain = np.polyval(self.slope_coefficients, [self.low - self.centre, self.high - self.centre])

    def frequency(self, vreg):
        """Frequency (Hz) at vreg (V)."""
        vreg = np.asarray(vreg, float)
        inside = np.polyval(self.coefficients, np.clip(vreg, self.low, self.high) - self.centre)
        return np.where(vreg < self.low, self.low_frequency + self.low_gain * (vreg - self.low),
                        np.where(vreg > self.high, self.high_frequency + self.high_gain * (vreg - self.high), inside))

    def gain(self, vreg):
        """Kvco (Hz/V) at vreg."""
        vreg = np.asarray(vreg, float)
        inside = np.polyval(self.slope_coefficients, np.clip(vreg, self.low, self.high) - self.centre)
        return np.where(vreg < self.low, self.low_gain, np.where(vreg > self.high, self.high_gain, inside))

    def vreg(self, frequency):
        """vreg (V) at which the curve gives frequency; beyond the measured points it follows the end slopes."""
        target = _real("frequency", frequency, 0.0, inclusive=False)
        if target < self.low_frequency:
            return self.low + (target - self.low_frequency) / self.low_gain
        if target > self.high_frequency:
            return self.high + (target - self.high_frequency) / self.high_gain
        return brentq(lambda v: float(self.frequency(v)) - target, self.low, self.high, xtol=1e-15, rtol=1e-15)


@dataclass
class Parameters:
    icp_up: float  # A
    icp_down: float  # A
    r: float  # ohm
    c1: float  # F
    c2: float  # F
    tuning_vreg: tuple  # V
    tuning_frequency: tuple  # Hz
    w_reg: float  # rad/s, inf for none
    tau_div: float  # s
    n: int
    fref: float = 250e6
    overlap: float = 0.0  # s, up and down both on at reset
    leakage: float = 0.0  # A drawn from the C1 node
    charge: float = 0.0  # C into vctrl as each comparison ends, beyond the pump currents over the pulse widths

    def __post_init__(self):
        for name in ("icp_up", "icp_down", "r", "c1", "c2", "fref"):
            _real(name, getattr(self, name), 0.0, inclusive=False)
        _real("w_reg", self.w_reg, 0.0, inclusive=False, finite=False)
        _real("tau_div", self.tau_div, 0.0)
        _real("overlap", self.overlap, 0.0)
        _real("leakage", self.leakage)
        _real("charge", self.charge)
        if isinstance(self.n, bool) or not isinstance(self.n, numbers.Integral) or self.n < 1:
            raise ModelError(f"n must be a positive integer, not {self.n!r}")
        if self.tau_div >= 1 / self.fref or self.overlap >= 0.5 / self.fref:
            raise ModelError("the divider delay must be under a reference period and the overlap under half of one")
        curve = TuningCurve(self.tuning_vreg, self.tuning_frequency)
        self.tuning_vreg = tuple(curve.points[0].tolist())
        self.tuning_frequency = tuple(curve.points[1].tolist())


@dataclass
class State:
    vctrl: float  # V on C2
    vc1: float  # V on C1
    phase_error: float = 0.0  # s, first divider edge minus first reference edge
    frequency_error: float | None = None  # Hz, ring frequency at the start less N fref; None takes the curve at vctrl

    def __post_init__(self):
        _real("vctrl", self.vctrl)
        _real("vc1", self.vc1)
        _real("phase_error", self.phase_error)
        if self.frequency_error is not None:
            _real("frequency_error", self.frequency_error)


@dataclass
class Run:
    phase_error: np.ndarray  # s, at each reference cycle
    vctrl: np.ndarray  # V, at each reference edge
    frequency: np.ndarray  # Hz, ring frequency at each reference edge


def lock_vctrl(parameters):
    """vctrl at which the ring runs at N fref; it must lie within the measured points."""
    curve = TuningCurve(parameters.tuning_vreg, parameters.tuning_frequency)
    target = parameters.n * parameters.fref
    if not curve.frequency(curve.low) <= target <= curve.frequency(curve.high):
        raise ModelError(f"N fref = {target / 1e9:.4f} GHz lies outside the band's measured points")
    return curve.vreg(target)


# FILTER AND REGULATOR
def _coefficients(parameters, v1, v2, current):
    """v2(t) = a + b t + c exp(-rate t) under a constant pump current."""
    p = parameters
    total = p.c1 + p.c2
    rate = total / (p.r * p.c1 * p.c2)
    settled = (current / p.c2 + p.leakage / p.c1) / rate
    charge = p.c1 * v1 + p.c2 * v2
    return (charge + p.c1 * settled) / total, (current - p.leakage) / total, p.c1 * (v2 - v1 - settled) / total, rate, settled


def _phi(x):
    small = np.abs(x) < 1e-9
    return np.where(small, 1 + x / 2, np.expm1(x) / np.where(small, 1.0, x))


def _trajectory(parameters, state, current, time):
    """C1, C2 and regulator voltages after time (s, scalar or array) at a constant pump current, solved exactly."""
    p = parameters
    v1, v2, vreg = state
    a, b, c, rate, settled = _coefficients(p, v1, v2, current)
    time = np.asarray(time, float)
    decay = np.exp(-rate * time)
    new_v2 = a + b * time + c * decay
    difference = settled + (v2 - v1 - settled) * decay
    new_v1 = new_v2 - difference
    if math.isinf(p.w_reg):
        return new_v1, new_v2, new_v2
    w = p.w_reg
    follow = -np.expm1(-w * time)
    lag = time * _phi(-(w - rate) * time) * decay
    new_vreg = vreg * (1 - follow) + a * follow + b * (time - follow / w) + c * w * lag
    return new_v1, new_v2, new_vreg


def network_step(parameters, vc1, vctrl, vreg, current, duration):
    """C1, C2 (vctrl) and vreg voltages after duration (s) with a constant pump current (A) into vctrl."""
    _real("duration", duration, 0.0)
    _real("current", current)
    return tuple(float(v) for v in _trajectory(parameters, (vc1, vctrl, vreg), current, duration))


def _cycles_gained(parameters, frequency, state, current, duration):
    if duration <= 0:
        return 0.0
    time = duration * (NODES + 1) / 2
    vreg = _trajectory(parameters, state, current, time)[2]
    return duration / 2 * float(np.dot(WEIGHTS, frequency(vreg)))


def _kick(parameters, analog):
    """The switching charge of one comparison, landing on C2 (and on vreg when the regulator has no pole)."""
    step = parameters.charge / parameters.c2
    v1, v2, vreg = analog
    return v1, v2 + step, vreg + step * math.isinf(parameters.w_reg)


# SIMULATION
def simulate(parameters, state, cycles):
    """Run the loop for cycles reference cycles from state."""
    p = parameters
    if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral) or cycles < 1:
        raise ModelError(f"cycles must be a positive integer, not {cycles!r}")
    if not isinstance(p, Parameters) or not isinstance(state, State):
        raise ModelError("simulate takes Parameters and a State")
    period = 1 / p.fref
    if abs(state.phase_error) >= period / 2:
        raise ModelError("the initial phase error must be under half a reference period")

    curve = TuningCurve(p.tuning_vreg, p.tuning_frequency)
    offset = 0.0
    if state.frequency_error is not None:
        offset = p.n * p.fref + state.frequency_error - float(curve.frequency(state.vctrl))

    def frequency(vreg):
        return curve.frequency(vreg) + offset

    start_frequency = float(frequency(state.vctrl))
    if start_frequency <= 0:
        raise ModelError("the ring would start at a frequency of zero or less")

    # The ring ran at its start frequency since the count behind the first divider edge.
    start = min(0.0, state.phase_error)
    phase = (start - state.phase_error + p.tau_div) * start_frequency
    pending = [state.phase_error]
    while phase >= p.n:
        phase -= p.n
        bisect.insort(pending, start - phase / start_frequency + p.tau_div)

    analog = (state.vc1, state.vctrl, state.vctrl)
    time, up, down, reset_at, reference = start, False, False, math.inf, 0
    divider_edges, vctrl, ring_frequency = [], np.empty(cycles), np.empty(cycles)
    horizon = (cycles + 64) * period
    while reference < cycles or len(divider_edges) < cycles:
        if time > horizon:
            raise ModelError("the divider fell more than 64 reference cycles behind")
        current = p.icp_up * up - p.icp_down * down
        following = min(reference * period, pending[0] if pending else math.inf, reset_at)

        # VCO count within the segment
        duration = following - time
        gained = _cycles_gained(p, frequency, analog, current, duration)
        if phase + gained >= p.n:
            counted = brentq(lambda s: phase + _cycles_gained(p, frequency, analog, current, s) - p.n, 0.0, duration,
                             xtol=1e-19, rtol=4 * np.finfo(float).eps)
            analog = tuple(float(v) for v in _trajectory(p, analog, current, counted))
            time += counted
            phase = 0.0
            bisect.insort(pending, time + p.tau_div)
            continue
        analog = tuple(float(v) for v in _trajectory(p, analog, current, duration))
        phase += gained
        time = following
        if float(frequency(analog[2])) <= 0:
            raise ModelError("the ring frequency fell to zero")

        # PFD events, reset first
        if reset_at == time:
            up, down, reset_at = False, False, math.inf
            analog = _kick(p, analog)
        if reference * period == time:
            if reference < cycles:
                vctrl[reference] = analog[1]
                ring_frequency[reference] = float(frequency(analog[2]))
            up = up or math.isinf(reset_at)
            reference += 1
        if pending and pending[0] == time:
            divider_edges.append(pending.pop(0))
            down = down or math.isinf(reset_at)
        if up and down and math.isinf(reset_at):
            reset_at = time + p.overlap
            if p.overlap == 0:
                up, down, reset_at = False, False, math.inf
                analog = _kick(p, analog)

    errors = np.array(divider_edges[:cycles]) - np.arange(cycles) * period
    return Run(phase_error=errors, vctrl=vctrl, frequency=ring_frequency)

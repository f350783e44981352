"""Linear loop gain of the charge-pump PLL, continuous and sampled at the reference."""

import math
import numbers
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, minimize_scalar

GRID_POINTS = 4000


class LinearError(ValueError):
    pass


def impedance(s, r, c1, c2):
    """Filter impedance seen by the pump: R in series with C1, C2 shunt."""
    s = np.asarray(s, complex)
    total = c1 + c2
    series = c1 * c2 / total
    return (1 + s * r * c1) / (s * total * (1 + s * r * series))


@dataclass(frozen=True)
class LinearLoop:
    icp: float  # A
    r: float  # ohm
    c1: float  # F
    c2: float  # F
    kvco: float  # Hz/V
    n: float
    fref: float = 250e6
    tau: float = 0.0  # s, loop delay
    w_reg: float = math.inf  # rad/s, regulator pole

    def __post_init__(self):
        for name in ("icp", "r", "c1", "c2", "kvco", "n", "fref", "w_reg"):
            value = getattr(self, name)
            if not isinstance(value, numbers.Real) or math.isnan(value) or value <= 0:
                raise LinearError(f"{name} must be a positive number, not {value!r}")
        for name in ("icp", "r", "c1", "c2", "kvco", "n", "fref"):
            if math.isinf(getattr(self, name)):
                raise LinearError(f"{name} must be finite")
        if not isinstance(self.tau, numbers.Real) or not math.isfinite(self.tau) or self.tau < 0:
            raise LinearError(f"tau must be a finite delay of zero or more, not {self.tau!r}")

    # POLES AND RESIDUES
    @property
    def w_zero(self):
        return 1 / (self.r * self.c1)

    @property
    def w_pole(self):
        return (self.c1 + self.c2) / (self.r * self.c1 * self.c2)

    def _poles(self):
        poles = [self.w_pole]
        if math.isfinite(self.w_reg):
            # A regulator pole on top of the third pole is moved by one part in 1e7, so that every pole
            # stays simple. The response moves by about 1e-7 relative.
            poles.append(self.w_reg * (1 + 1e-7) if abs(self.w_reg / self.w_pole - 1) < 1e-7 else self.w_reg)
        return poles

    def _residues(self):
        """G(s) without delay as A/s^2 + B/s + sum C/(s + a)."""
        gain = self.icp * self.kvco / (self.n * (self.c1 + self.c2))
        poles = self._poles()
        step = gain / self.w_zero - gain * sum(1 / a for a in poles)
        terms = []
        for i, a in enumerate(poles):
            others = np.prod([1 - a / b for j, b in enumerate(poles) if j != i])
            terms.append((gain * (1 - a / self.w_zero) / (a * others), a))
        return gain, step, terms

    # RESPONSES
    def gain(self, frequency, sampled=False):
        """Open-loop gain at frequency (Hz); sampled gives the reference-rate loop on the unit circle."""
        frequency = _frequencies(frequency)
        if not sampled:
            s = 2j * np.pi * frequency
            delay = np.exp(-s * self.tau)
            regulator = 1 / (1 + s / self.w_reg) if math.isfinite(self.w_reg) else 1.0
            return (self.icp / (2 * np.pi)) * impedance(s, self.r, self.c1, self.c2) * (2 * np.pi * self.kvco / s) \
                * delay * regulator / self.n
        if np.any(frequency >= self.fref / 2):
            raise LinearError("the sampled response ends below half the reference frequency")
        period = 1 / self.fref
        first = math.ceil(self.tau / period - 1e-12)
        offset = first * period - self.tau
        zinv = np.exp(-2j * np.pi * frequency * period)
        ramp, step, terms = self._residues()
        total = ramp * (period * zinv / (1 - zinv) ** 2 + offset / (1 - zinv)) + step / (1 - zinv)
        for residue, a in terms:
            total = total + residue * math.exp(-a * offset) / (1 - math.exp(-a * period) * zinv)
        return period * zinv ** first * total

    def closed(self, frequency, sampled=False):
        """Closed-loop response G/(1+G)."""
        loop = self.gain(frequency, sampled)
        return loop / (1 + loop)

    def _top(self, sampled):
        return self.fref / 2 * (1 - 1e-6) if sampled else 1e4 * self.w_pole / (2 * np.pi)

    def crossover(self, sampled=False):
        """Unity-gain frequency of the open loop (Hz)."""
        top = self._top(sampled)
        bottom = self.w_zero / (2 * np.pi) / 1e3

        def magnitude(f):
            return math.log(abs(self.gain(f, sampled)[0]))

        if magnitude(top) > 0:
            raise LinearError("the open-loop gain stays above one up to the top of the range")
        return brentq(magnitude, bottom, top, xtol=1e-9, rtol=1e-12)

    def phase_margin(self, sampled=False):
        """180 degrees plus the open-loop phase at crossover."""
        crossing = self.crossover(sampled)
        if not sampled:
            f = crossing
            phase = -180 + math.degrees(math.atan(2 * np.pi * f / self.w_zero) - math.atan(2 * np.pi * f / self.w_pole)) \
                - 360 * f * self.tau
            if math.isfinite(self.w_reg):
                phase -= math.degrees(math.atan(2 * np.pi * f / self.w_reg))
            return 180 + phase
        grid = np.geomspace(self.w_zero / (2 * np.pi) / 1e3, crossing, GRID_POINTS)
        phase = np.degrees(np.unwrap(np.angle(self.gain(grid, sampled))))
        phase -= 360 * math.floor((phase[0] + 270) / 360)
        return 180 + phase[-1]

    def _grid(self, sampled):
        return np.geomspace(self.crossover(sampled) / 1e3, self._top(sampled), GRID_POINTS)

    def peaking(self, sampled=False):
        """Largest closed-loop gain above unity (dB)."""
        grid = self._grid(sampled)
        level = 20 * np.log10(np.abs(self.closed(grid, sampled)))
        best = int(np.argmax(level))
        if best == 0:
            return max(0.0, float(level[0]))
        low, high = grid[best - 1], grid[min(best + 1, grid.size - 1)]
        found = minimize_scalar(lambda f: -20 * math.log10(abs(self.closed(f, sampled)[0])), bounds=(low, high),
                                method="bounded", options={"xatol": low * 1e-9})
        return max(0.0, float(level[best]), -float(found.fun))

    def bandwidth(self, sampled=False):
        """Lowest frequency at which the closed loop falls 3 dB below its low-frequency gain (Hz)."""
        grid = self._grid(sampled)
        level = 20 * np.log10(np.abs(self.closed(grid, sampled))) + 3
        below = np.nonzero(level < 0)[0]
        if below.size == 0:
            raise LinearError("the closed loop stays within 3 dB up to the top of the range")
        if below[0] == 0:
            raise LinearError("the closed loop is already 3 dB down at the bottom of the range")
        edge = below[0]
        return brentq(lambda f: 20 * math.log10(abs(self.closed(f, sampled)[0])) + 3, grid[edge - 1], grid[edge],
                      xtol=1e-9, rtol=1e-12)

    def phase_step(self, error, cycles):
        """Phase error at the PFD (s) on each reference cycle of the sampled model, from error (s) on the first."""
        if not isinstance(cycles, numbers.Integral) or cycles < 1:
            raise LinearError(f"cycles must be a positive integer, not {cycles!r}")
        if not isinstance(error, numbers.Real) or not math.isfinite(error):
            raise LinearError("the initial error must be a finite number")
        period = 1 / self.fref
        ramp, step, terms = self._residues()
        time = np.arange(cycles + 1) * period - self.tau
        impulse = ramp * time + step + sum(residue * np.exp(-a * np.maximum(time, 0)) for residue, a in terms)
        impulse = np.where(time > 0, period * impulse, 0.0)
        errors = np.zeros(cycles)
        for k in range(cycles):
            errors[k] = error - np.dot(errors[:k][::-1], impulse[1:k + 1])
        return errors


def _frequencies(frequency):
    frequency = np.atleast_1d(np.asarray(frequency, float))
    if frequency.size == 0 or not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise LinearError("frequencies must be finite and positive")
    return frequency


def from_parameters(parameters, vctrl=None):
    """The linear loop of a sampled model's parameters, with Kvco read from its tuning curve at vctrl (default: at lock)."""
    from orcdqs import loop

    curve = loop.TuningCurve(parameters.tuning_vreg, parameters.tuning_frequency)
    if vctrl is None:
        vctrl = loop.lock_vctrl(parameters)
    return LinearLoop(icp=(parameters.icp_up + parameters.icp_down) / 2, r=parameters.r, c1=parameters.c1,
                      c2=parameters.c2, kvco=float(curve.gain(vctrl)), n=parameters.n, fref=parameters.fref,
                      tau=parameters.tau_div, w_reg=parameters.w_reg)

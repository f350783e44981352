"""Linear loop gain of the charge-pump PLL, continuous and sampled at the reference."""

import functools
import math
import numbers
from dataclasses import dataclass

import control
import numpy as np
import scipy.linalg
from scipy.optimize import brentq, minimize_scalar

GRID_POINTS = 4000


class LinearError(ValueError):
    pass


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

    # POLES
    @property
    def w_zero(self):
        return 1 / (self.r * self.c1)

    @property
    def w_pole(self):
        return (self.c1 + self.c2) / (self.r * self.c1 * self.c2)

    # TRANSFER FUNCTIONS
    def _continuous(self, unit):
        """G(s) without the delay, with time counted in units of unit (s)."""
        denominator = np.polymul([1 / (self.w_pole * unit), 1], [1, 0, 0])
        if math.isfinite(self.w_reg):
            denominator = np.polymul(denominator, [1 / (self.w_reg * unit), 1])
        gain = self.icp * self.kvco * unit ** 2 / (self.n * (self.c1 + self.c2))
        return control.tf([gain / (self.w_zero * unit), gain], denominator)

    @functools.cached_property
    def _sampled(self):
        # Time runs in reference periods until the end, which keeps the state matrices near unity.
        plant = control.ss(self._continuous(1 / self.fref))
        first = math.ceil(self.tau * self.fref - 1e-12)
        offset = first - self.tau * self.fref
        # Each comparison lands one charge, with no hold, so the loop samples its impulse response (impulse
        # invariance, which python-control hands to scipy). The delay puts the samples offset past the reference
        # edges, a modified z-transform that python-control lacks, so the advance is folded into B here.
        advanced = control.ss(plant.A, scipy.linalg.expm(plant.A * offset) @ plant.B, plant.C, 0)
        sampled = advanced.sample(1, method="impulse")
        sampled = control.tf(control.ss(sampled.A, sampled.B, sampled.C, sampled.D, 1 / self.fref))
        return sampled * control.tf([1], [1] + [0] * first, 1 / self.fref)

    def open_loop(self, sampled=False):
        """G as a python-control transfer function: in s (rad/s) without the delay, or in z at the reference rate
        with it."""
        return self._sampled if sampled else self._continuous(1.0)

    @functools.cached_property
    def closed_loop(self):
        """G/(1+G) of the sampled loop as a python-control transfer function."""
        return control.feedback(self._sampled, 1)

    # RESPONSES
    def _circle(self, frequency):
        frequency = _frequencies(frequency)
        if np.any(frequency >= self.fref / 2):
            raise LinearError("the sampled response ends below half the reference frequency")
        return np.exp(2j * np.pi * frequency / self.fref)

    def gain(self, frequency, sampled=False):
        """Open-loop gain at frequency (Hz); sampled gives the reference-rate loop on the unit circle."""
        if sampled:
            return np.atleast_1d(self._sampled(self._circle(frequency)))
        # delay by hand: python-control has it only as a Pade approximant
        s = 2j * np.pi * _frequencies(frequency)
        return np.atleast_1d(self.open_loop()(s)) * np.exp(-s * self.tau)

    def closed(self, frequency, sampled=False):
        """Closed-loop response G/(1+G)."""
        if sampled:
            return np.atleast_1d(self.closed_loop(self._circle(frequency)))
        loop = self.gain(frequency)
        return loop / (1 + loop)

    def _top(self, sampled):
        return self.fref / 2 * (1 - 1e-6) if sampled else 1e4 * self.w_pole / (2 * np.pi)

    # MARGINS
    def crossover(self, sampled=False):
        """Unity-gain frequency of the open loop (Hz)."""
        if not sampled:
            return self._margins()[0]
        # Bisection by hand: python-control's polynomial crossing of a sampled loop loses digits to the fourfold root
        # at z = 1 (0.6% off at a fourteenth of the tt pump current), and its fallback reads a spline through a grid.
        top = self._top(sampled)
        bottom = self.w_zero / (2 * np.pi) / 1e3

        def magnitude(f):
            return math.log(abs(self.gain(f, sampled)[0]))

        if magnitude(top) > 0:
            raise LinearError("the open-loop gain stays above one up to the top of the range")
        return brentq(magnitude, bottom, top, xtol=1e-9, rtol=1e-12)

    def phase_margin(self, sampled=False):
        """180 degrees plus the open-loop phase at crossover."""
        if not sampled:
            crossing, margin = self._margins()
            return margin - 360 * crossing * self.tau
        crossing = self.crossover(sampled)
        grid = np.geomspace(self.w_zero / (2 * np.pi) / 1e3, crossing, GRID_POINTS)
        phase = np.degrees(np.unwrap(np.angle(self.gain(grid, sampled))))
        phase -= 360 * math.floor((phase[0] + 270) / 360)
        return 180 + phase[-1]

    def _margins(self):
        """Unity-gain frequency (Hz) and phase margin (degrees) of the continuous loop without its delay, which
        leaves the gain unchanged."""
        _, margin, _, _, crossing, _ = control.stability_margins(self._continuous(1 / self.fref))
        crossing = crossing * self.fref / (2 * np.pi)
        if not (math.isfinite(crossing) and 0 < crossing < self._top(False)):
            raise LinearError("the open-loop gain stays above one up to the top of the range")
        return crossing, float(margin)

    # BANDWIDTH AND PEAKING
    # Both are read by hand from the closed-loop response. python-control's bandwidth bisects on sys(j w), which
    # for a sampled loop is a point off the unit circle, and its H-infinity norm needs Slycot for a sampled loop
    # with a pole at z = 0, which the divider delay gives.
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

    # STEP
    def phase_step(self, error, cycles):
        """Phase error at the PFD (s) on each reference cycle of the sampled model, from error (s) on the first."""
        if not isinstance(cycles, numbers.Integral) or cycles < 1:
            raise LinearError(f"cycles must be a positive integer, not {cycles!r}")
        if not isinstance(error, numbers.Real) or not math.isfinite(error):
            raise LinearError("the initial error must be a finite number")
        sensitivity = control.feedback(1, self._sampled)
        return error * np.asarray(control.step_response(sensitivity, np.arange(cycles) / self.fref).outputs, float)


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

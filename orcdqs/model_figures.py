"""Band search, bandwidth and peaking over N and bands, standby droop and relock, from the loop model."""

import dataclasses
import math
import numbers

import numpy as np

from orcdqs import linear, loop


class ModelFigureError(ValueError):
    pass


def _number(name, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ModelFigureError(f"{name} must be a finite number, not {value!r}")
    if positive and value <= 0:
        raise ModelFigureError(f"{name} must be above zero, not {value!r}")
    return float(value)


def _count(name, value, least=1):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < least:
        raise ModelFigureError(f"{name} must be a whole number of {least} or more, not {value!r}")
    return int(value)


# BAND SEARCH
def candidate_bands(curves, target, chosen, window):
    """The chosen band and each neighbour whose lock vctrl lies within window (low, high), in V.

    curves holds a loop.TuningCurve per band code, of ring frequency against vctrl."""
    low, high = (_number("window end", value) for value in window)
    if not low < high:
        raise ModelFigureError("the control window must run from low to high")
    target = _number("target", target, positive=True)
    if chosen not in curves:
        raise ModelFigureError(f"band {chosen!r} has no tuning curve")
    bands = [chosen]
    for band in (chosen - 1, chosen + 1):
        if band in curves and curves[band].frequency(low) <= target <= curves[band].frequency(high):
            bands.append(band)
    return sorted(bands)


# BANDWIDTH AND PEAKING
def loop_figures(parameters):
    """Closed-loop -3 dB bandwidth (Hz) and peaking (dB) of the sampled linear loop, with Kvco at lock."""
    if not isinstance(parameters, loop.Parameters):
        raise ModelFigureError("loop figures take loop.Parameters")
    closed = linear.from_parameters(parameters)
    return closed.bandwidth(sampled=True), closed.peaking(sampled=True)


def extremes(figures):
    """From {(n, band): (bandwidth, peaking)}, the least bandwidth, the greatest bandwidth and the greatest peaking,
    each as (value, (n, band))."""
    if not figures:
        raise ModelFigureError("no loop figures to judge")
    for key, pair in figures.items():
        if len(pair) != 2:
            raise ModelFigureError(f"{key} holds {pair!r}, not a bandwidth and a peaking")
        _number("bandwidth", pair[0], positive=True)
        _number("peaking", pair[1])
    least = min(figures, key=lambda key: figures[key][0])
    most = max(figures, key=lambda key: figures[key][0])
    peak = max(figures, key=lambda key: figures[key][1])
    return (figures[least][0], least), (figures[most][0], most), (figures[peak][1], peak)


# STANDBY
def droop(current, capacitance, duration):
    """Fall of a node's voltage (V) while current (A) leaves it for duration (s)."""
    return _number("current", current) * _number("duration", duration) / _number("capacitance", capacitance, True)


def shared_voltage(v1, c1, v2, c2):
    """The voltage of C1 and C2 once hold has closed and they hold one charge."""
    c1, c2 = _number("C1", c1, True), _number("C2", c2, True)
    return (c1 * _number("v1", v1) + c2 * _number("v2", v2)) / (c1 + c2)


def long_standby_cycles(leak_c1, leak_vctrl, c1, c2, preset_error, fref):
    """Reference cycles of standby after which the held control, shared between C1 and C2, has drooped further than
    preset_error (V). The currents leave C1 and the vctrl node (A); the droop is taken as linear in time."""
    rate = abs(shared_voltage(droop(leak_c1, c1, 1.0), c1, droop(leak_vctrl, c2, 1.0), c2))
    preset_error = abs(_number("preset error", preset_error))
    fref = _number("fref", fref, True)
    if rate == 0:
        raise ModelFigureError("no droop: the standby currents cancel")
    # the ceiling of a whole answer must not step up on rounding
    return math.ceil(preset_error / rate * fref * (1 - 1e-12))


# WAKE AND RESTART
def wake_time(edges, enable, tolerance, final=4):
    """Time from enable to the first rising edge after which every period through the end is within tolerance
    (relative) of the final period, the mean of the last `final` periods."""
    edges = np.asarray(edges, float)
    enable = _number("enable", enable)
    tolerance = _number("tolerance", tolerance, True)
    final = _count("final", final)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ModelFigureError("edges must be finite times")
    edges = edges[edges > enable]
    if edges.size < 2 * final + 1:
        raise ModelFigureError(f"{edges.size} edges after enable, {2 * final + 1} needed")
    periods = np.diff(edges)
    settled = np.mean(periods[-final:])
    outside = np.nonzero(np.abs(periods / settled - 1) > tolerance)[0]
    first = int(outside[-1] + 1 if outside.size else 0)
    if first > periods.size - final:
        raise ModelFigureError("the ring's period is still moving at the end of the run")
    return float(edges[first] - enable), float(1 / settled)


def restart_error(reference_edges, divider_edges, release):
    """The first divider edge after release less the next reference edge: the first reference edge more than half a
    reference period after release (s). A positive error means that the divider lags."""
    reference_edges = np.asarray(reference_edges, float)
    divider_edges = np.asarray(divider_edges, float)
    release = _number("release", release)
    if reference_edges.size < 2 or divider_edges.size < 1:
        raise ModelFigureError("a restart needs two reference edges and a divider edge")
    period = float(np.median(np.diff(reference_edges)))
    following = reference_edges[reference_edges > release + period / 2]
    first = divider_edges[divider_edges > release]
    if following.size == 0 or first.size == 0:
        raise ModelFigureError("no reference or divider edge after the release")
    error = float(first[0] - following[0])
    if abs(error) >= period / 2:
        raise ModelFigureError(f"the first divider edge is {error * 1e9:.3f} ns from the next reference edge")
    return error


# RELOCK
def lock_start(errors, threshold, cycles):
    """Index of the first comparison of the first run of `cycles` consecutive comparisons with |error| within
    threshold, or None if the run never holds that many."""
    errors = np.asarray(errors, float)
    threshold = _number("threshold", threshold, True)
    cycles = _count("cycles", cycles)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise ModelFigureError("phase errors must be finite")
    run = 0
    for index, inside in enumerate(np.abs(errors) <= threshold):
        run = run + 1 if inside else 0
        if run == cycles:
            return index + 1 - cycles
    return None


@dataclasses.dataclass
class Relock:
    hold: float            # s, hold closed, pump off
    start: float           # s, regulator and ring starting
    release: float         # s, divider release to the first comparison
    settle: float          # s, first comparison to the first of the lock count's comparisons
    lock_count: float      # s
    synchroniser: float    # s, in_window through the logic's reference flops to its lock counters
    vc1: float             # V at the first comparison
    vctrl: float           # V at the first comparison
    first_error: float     # s, at the first comparison
    locked: bool

    @property
    def total(self):
        return self.hold + self.start + self.release + self.settle + self.lock_count + self.synchroniser


def relock(parameters, vlock, counts, droop_c1, droop_vctrl, restart, threshold, cycles=400):
    """Relock from standby. C1 and the vctrl node start drooped from vlock; hold closes and C2 shares its charge with
    C1 while the pump stays off through the logic's hold and start counts; the divider is released on a reference
    edge and the first comparison comes one reference period later, with the measured restart error moved by the
    drooped ring's frequency over the N cycles that the divider counts. Lock is the first run of LOCK_CYCLES
    comparisons within threshold, declared WINDOW_SYNC_CYCLES later, when the last of them has come through the
    logic's synchroniser.

    counts holds HOLD_CLOSE_CYCLES, REG_START_CYCLES, LOCK_CYCLES and WINDOW_SYNC_CYCLES. A run that never locks
    within cycles is returned with locked False and the whole run as its settling time."""
    if not isinstance(parameters, loop.Parameters):
        raise ModelFigureError("relock takes loop.Parameters")
    try:
        hold, start, lock_cycles, sync = (_count(name, counts[name]) for name in
                                          ("HOLD_CLOSE_CYCLES", "REG_START_CYCLES", "LOCK_CYCLES",
                                           "WINDOW_SYNC_CYCLES"))
    except (KeyError, TypeError):
        raise ModelFigureError("counts must hold HOLD_CLOSE_CYCLES, REG_START_CYCLES, LOCK_CYCLES and "
                               "WINDOW_SYNC_CYCLES") from None
    vlock, restart = _number("vlock", vlock), _number("restart error", restart)
    cycles = _count("cycles", cycles, lock_cycles)
    period = 1 / parameters.fref
    v1, v2 = vlock - _number("C1 droop", droop_c1), vlock - _number("vctrl droop", droop_vctrl)

    # hold closes, then the regulator and ring start; the pump is off throughout
    vc1, vctrl, _ = loop.network_step(parameters, v1, v2, v2, 0.0, (hold + start) * period)
    curve = loop.TuningCurve(parameters.tuning_vreg, parameters.tuning_frequency)
    f_lock, f_start = parameters.n * parameters.fref, float(curve.frequency(vctrl))
    if f_start <= 0:
        raise ModelFigureError("the drooped ring would not run")
    first_error = restart + parameters.n * (1 / f_start - 1 / f_lock)
    vc1, vctrl, _ = loop.network_step(parameters, vc1, vctrl, vctrl, 0.0, period)

    run = loop.simulate(parameters, loop.State(vctrl=vctrl, vc1=vc1, phase_error=first_error), cycles)
    begin = lock_start(run.phase_error, threshold, lock_cycles)
    locked = begin is not None
    settle = (begin if locked else cycles) * period
    return Relock(hold=hold * period, start=start * period, release=period, settle=settle,
                  lock_count=lock_cycles * period, synchroniser=sync * period, vc1=vc1, vctrl=vctrl,
                  first_error=first_error, locked=locked)


def droop_limit(parameters, vlock, counts, restart, threshold, limit, step=0.25e-3, largest=30e-3):
    """The largest droop (V), applied alike to C1 and the vctrl node and taken in both directions, up to which every
    step of `step` still relocks within limit (s); 0 when the first step already misses."""
    limit = _number("limit", limit, True)
    step = _number("step", step, True)
    cycles = math.ceil(limit * parameters.fref) + 1
    met = 0.0
    for index in range(int(round(_number("largest", largest, True) / step)) + 1):
        size = index * step
        for sign in (1, -1):
            result = relock(parameters, vlock, counts, sign * size, sign * size, restart, threshold, cycles)
            if not result.locked or result.total > limit:
                return met
        met = size
    return met


# RULE OF THE POINT
def relock_point(corner_name, temperature):
    """True at the relock row's point, the fast corner at 105 C, where the bench measures relock beside bandwidth and
    peaking."""
    return corner_name == "ff" and float(temperature) == 105.0

"""Lock figures of a loop run from its per-cycle phase errors, edge counts and control voltage."""

import numbers

import numpy as np

LOCK_WINDOW = 50e-12
LOCK_CYCLES = 16
MEAN_CYCLES = 10


class LockFigureError(ValueError):
    pass


def _series(values, name, longest=None):
    if values is None:
        raise LockFigureError(f"{name} is missing")
    try:
        values = np.asarray(values, float)
    except (TypeError, ValueError):
        raise LockFigureError(f"{name} holds something that is not a number") from None
    if values.ndim != 1 or values.size == 0:
        raise LockFigureError(f"{name} must be a non-empty list of per-cycle values")
    if not np.all(np.isfinite(values)):
        raise LockFigureError(f"{name} holds NaN or infinite values")
    if longest is not None and np.any(np.abs(values) >= longest):
        raise LockFigureError(f"{name} holds values of {longest:g} or more, so they are not in seconds")
    return values


def _errors(errors, name="phase errors"):
    # A phase error of a microsecond or more is 250 reference periods: the values must be in other units.
    return _series(errors, name, longest=1e-6)


def locked(errors, window=LOCK_WINDOW, cycles=LOCK_CYCLES):
    """1 when the last cycles or more phase errors (s), through the end, are all within window."""
    errors = _errors(errors)
    outside = np.nonzero(np.abs(errors) > window)[0]
    run = errors.size - (outside[-1] + 1 if outside.size else 0)
    return int(run >= cycles)


def phase_error_ps(errors, cycles=MEAN_CYCLES):
    """Signed mean of the last cycles phase errors, in ps."""
    errors = _errors(errors)
    if errors.size < cycles:
        raise LockFigureError(f"{errors.size} cycles given, the mean needs the last {cycles}")
    return float(np.mean(errors[-cycles:]) * 1e12)


def settled_cycles(errors, tolerance, tail=0.25):
    """Cycles before the phase error (s) stays within tolerance (s) of its last value through the end.

    The last `tail` of the run must already be settled, or the run was too short to say where it settles."""
    errors = _errors(errors)
    tolerance = float(_errors([tolerance], "tolerance")[0])
    if tolerance <= 0:
        raise LockFigureError("the tolerance must be above zero")
    outside = np.nonzero(np.abs(errors - errors[-1]) > tolerance)[0]
    settled = int(outside[-1] + 1 if outside.size else 0)
    if settled > (1 - tail) * errors.size:
        raise LockFigureError(f"the phase error settles only at cycle {settled} of {errors.size}")
    return settled


def model_error_pct(transistor, model):
    """100 max|e_transistor - e_model| / max|e_transistor|, cycle by cycle over the transistor run."""
    transistor = _errors(transistor, "transistor phase errors")
    model = _errors(model, "model phase errors")
    if model.size < transistor.size:
        raise LockFigureError(f"the model covers {model.size} cycles of the transistor run's {transistor.size}")
    scale = np.max(np.abs(transistor))
    if scale == 0:
        raise LockFigureError("the transistor run has no phase error to compare with")
    return float(100 * np.max(np.abs(transistor - model[:transistor.size])) / scale)


def count_errors(counts, n):
    """Number of reference cycles whose VCO edge count differs from n."""
    if isinstance(n, bool) or not isinstance(n, numbers.Integral) or n < 1:
        raise LockFigureError(f"n must be a positive integer, not {n!r}")
    counts = _series(counts, "edge counts")
    if np.any(counts != np.round(counts)) or np.any(counts < 0):
        raise LockFigureError("edge counts must be whole numbers of zero or more")
    return int(np.count_nonzero(counts != n))


def correction_ok(vctrl, initial_error, cycles=4, gain_sign=1):
    """1 when vctrl moves over the first cycles in the direction that cancels initial_error (s, divider lag positive).

    gain_sign is +1 for a ring that speeds up with vctrl."""
    vctrl = _series(vctrl, "vctrl")
    initial_error = float(_errors([initial_error], "initial phase error")[0])
    if initial_error == 0:
        raise LockFigureError("a zero initial phase error has no sign to correct")
    if gain_sign not in (1, -1):
        raise LockFigureError(f"gain_sign must be +1 or -1, not {gain_sign!r}")
    if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral) or cycles < 1 or vctrl.size <= cycles:
        raise LockFigureError(f"vctrl needs more than {cycles!r} cycles")
    change = vctrl[cycles] - vctrl[0]
    return int(change * initial_error * gain_sign > 0)


def restart(clocks, release, first_divided):
    """The divider's restart counted in ring periods: clk0 edges from the release through the one that makes the
    first div edge, the first clk0 edge after the release, and the delay from the making edge to the div edge.

    The making edge is the last clk0 edge before the div edge, since the divider's delay is under one ring period."""
    clocks = _series(clocks, "clk0 edges")
    release = float(_series([release], "release")[0])
    first_divided = float(_series([first_divided], "first div edge")[0])
    if np.any(np.diff(clocks) <= 0):
        raise LockFigureError("clk0 edges must rise in time")
    counted = clocks[(clocks > release) & (clocks < first_divided)]
    if counted.size < 2:
        raise LockFigureError(f"{counted.size} clk0 edges between the release and the first div edge")
    return int(counted.size), float(counted[0]), float(first_divided - counted[-1])


def placed_restart(started, release, first_clock, periods, delay, frequency, new_frequency):
    """The release and the first div edge of a run whose ring runs at new_frequency from its start, from a run at
    frequency: the release moves with the ring's edges, so the divider counts the same periods after it."""
    values = [float(value) for value in (started, release, first_clock, delay, frequency, new_frequency)]
    if not all(np.isfinite(values)) or frequency <= 0 or new_frequency <= 0:
        raise LockFigureError(f"the placement needs finite times and frequencies above zero: {values}")
    if not started <= release < first_clock:
        raise LockFigureError("the ring must start before the release, and its first edge after it come later")
    if isinstance(periods, bool) or not isinstance(periods, numbers.Integral) or periods < 1:
        raise LockFigureError(f"periods must be a positive whole number, not {periods!r}")
    ratio = frequency / new_frequency
    moved_release = started + (release - started) * ratio
    moved_first = started + (first_clock - started) * ratio
    return moved_release, moved_first + (periods - 1) / new_frequency + delay


def start_error_ps(errors):
    """Distance from lock at the first comparison, |e| in ps."""
    return float(abs(_errors(errors)[0]) * 1e12)

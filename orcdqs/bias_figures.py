"""Figures of the bias and the loop filter from simulated currents and voltages."""

import math

import numpy as np


class FigureError(ValueError):
    pass


def _finite(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise FigureError(f"{name} is not a finite number")
    return value


def window_means(time, value, windows):
    """Time average of value over each (start, end) window, by the trapezoidal rule on the samples."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise FigureError("a waveform needs two or more samples with one time each")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise FigureError("the waveform holds a value that is not finite")
    means = []
    slack = 1e-9 * (time[-1] - time[0])
    for start, end in windows:
        if start < end and time[0] - slack <= start and end <= time[-1] + slack:
            start, end = max(start, time[0]), min(end, time[-1])
        if not time[0] <= start < end <= time[-1]:
            raise FigureError(f"the window {start:g} to {end:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
        inside = (time > start) & (time < end)
        if inside.sum() < 2:
            raise FigureError(f"the window {start:g} to {end:g} s holds fewer than two samples")
        t = np.concatenate([[start], time[inside], [end]])
        v = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(end, time, value)]])
        means.append(float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (end - start)))
    return means


def icode_error(current_by_code, reference=14):
    """Worst |Icp(n)/Icp(14) - n/14| over the codes given, in percent of Icp(14)."""
    if reference not in current_by_code or len(current_by_code) < 2:
        raise FigureError(f"the code ratio needs code {reference} and at least one other code")
    base = _finite(f"Icp at code {reference}", current_by_code[reference])
    if base <= 0:
        raise FigureError(f"Icp at code {reference} must be positive")
    worst = 0.0
    for code, current in current_by_code.items():
        if not 1 <= code <= 31:
            raise FigureError(f"code {code} is outside 1 to 31")
        worst = max(worst, abs(_finite(f"Icp at code {code}", current) / base - code / reference))
    return 100 * worst


def settle_time(time, value, target, start, tolerance):
    """Time from start until value stays within tolerance of target through the end of the samples."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2 or not np.all(np.isfinite(value)):
        raise FigureError("a waveform needs two or more finite samples with one time each")
    after = time >= start
    if after.sum() < 2:
        raise FigureError(f"no samples after {start:g} s")
    t, v = time[after], value[after]
    outside = np.nonzero(np.abs(v - target) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        raise FigureError(f"the node is still {v[-1] - target:+.4g} V from its target at {t[-1]:g} s")
    return float(t[last + 1] - start)


def started(current, settled, tolerance=0.01):
    """1 when a start-up current lies within tolerance (relative) of the settled current, else 0."""
    current, settled = _finite("the start-up current", current), _finite("the settled current", settled)
    if settled <= 0:
        raise FigureError("the settled current must be positive")
    return int(abs(current / settled - 1) <= tolerance)


def resistance_exponent(current, current_scaled, scale):
    """Exponent a of I = k R^-a from the currents at R and at scale x R."""
    current = _finite("the current", current)
    current_scaled = _finite("the current at the scaled resistor", current_scaled)
    scale = _finite("the scale", scale)
    if current <= 0 or current_scaled <= 0 or scale <= 0 or scale == 1:
        raise FigureError("the exponent needs two positive currents and a scale other than 1")
    return math.log(current / current_scaled) / math.log(scale)


def switch_percent(step, current, resistance):
    """Series switch resistance in percent of R, from a voltage step across R and the switch and its current."""
    step, current, resistance = (_finite(name, value) for name, value in
                                 (("the step", step), ("the current", current), ("R", resistance)))
    if current == 0 or resistance <= 0 or step / current <= 0:
        raise FigureError("the switch needs a current in the direction of the step and a positive R")
    return 100 * (step / current - resistance) / resistance


def probe_capacitor(netlist, subcircuit, capacitor, source):
    """The netlist with one capacitor of a subcircuit replaced by a DC voltage source {source} on the same nodes.

    The held node is then pinned, so that the source's current is the leakage into it."""
    lines = netlist.splitlines()
    inside, found = False, None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == subcircuit.lower():
            inside = True
        elif head == ".ends" and inside:
            inside = False
        elif inside and head == capacitor.lower():
            if found is not None:
                raise FigureError(f"{subcircuit} holds {capacitor} twice")
            if len(words) < 4:
                raise FigureError(f"{subcircuit}.{capacitor} is not a capacitor line: {line!r}")
            found = index
            lines[index] = f"V{source} {words[1]} {words[2]} DC {{{source}}}"
    if found is None:
        raise FigureError(f"no {capacitor} in a subcircuit {subcircuit}")
    return "\n".join(lines) + "\n"

"""Pulse widths of the phase detector and currents of the charge pump, from sampled waveforms."""

import numpy as np

from orcdqs import waves


class FigureError(ValueError):
    pass


def rises_between(time, value, level, start, stop):
    """Rising crossings of level from start up to stop."""
    rises = waves.crossings(time, value, level, rising=True)
    return rises[(rises >= start) & (rises < stop)]


def pulse_width(time, value, level, start, stop):
    """Width of the first high pulse that rises between start and stop, measured at level."""
    rises = rises_between(time, value, level, start, stop)
    if rises.size == 0:
        raise FigureError(f"no pulse rises between {start:g} and {stop:g} s")
    falls = waves.crossings(time, value, level, rising=False)
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise FigureError(f"the pulse that rises at {rises[0]:g} s never falls")
    return float(falls[0] - rises[0])


def single_edge(time, value, level, start, stop):
    """Time of the one rising crossing of level between start and stop."""
    rises = rises_between(time, value, level, start, stop)
    if rises.size != 1:
        raise FigureError(f"{rises.size} rising edges between {start:g} and {stop:g} s, one expected")
    return float(rises[0])


def pulse_count(time, value, level, start, stop):
    """Number of pulses that rise between start and stop."""
    return int(rises_between(time, value, level, start, stop).size)


def overlap(up_widths, down_widths):
    """Mean and worst of the up and down pulse widths at zero phase error."""
    widths = np.concatenate([np.ravel(up_widths), np.ravel(down_widths)]).astype(float)
    if widths.size < 2 or np.size(up_widths) == 0 or np.size(down_widths) == 0:
        raise FigureError("the overlap needs up and down widths")
    if not np.all(np.isfinite(widths)) or np.any(widths <= 0):
        raise FigureError(f"pulse widths must be positive and finite: {widths}")
    return float(np.mean(widths)), float(np.max(widths))


def net_pulse(up_width, down_width):
    """Up width minus down width, positive when the pump adds charge to the control node."""
    if not (np.isfinite(up_width) and np.isfinite(down_width)) or up_width <= 0 or down_width <= 0:
        raise FigureError(f"pulse widths must be positive and finite: up {up_width}, down {down_width}")
    return float(up_width - down_width)


def mean_between(time, value, start, stop):
    """Time average of value from start to stop, by the trapezoid rule with the ends interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2 or not np.all(np.isfinite(value)):
        raise FigureError("an average needs finite samples with one time each")
    if stop <= start or time[0] > start or time[-1] < stop:
        raise FigureError(f"the samples do not cover {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def charge(time, current, start, stop):
    """Charge (C) that current (A) carries from start to stop."""
    return mean_between(time, current, start, stop) * (stop - start)


def charge_at_zero_error(cycle_charge, error, icp_up, icp_down, widest=200e-12):
    """Charge of one comparison taken back to zero phase error (s, divider lag positive).

    A lagging divider widens the up pulse by the error, a leading one the down pulse, so the pump's current for that
    side times the error is taken off. widest bounds the error within which both pulses still fire."""
    values = [float(value) for value in (cycle_charge, error, icp_up, icp_down)]
    if not all(np.isfinite(values)):
        raise FigureError(f"charge, error and currents must be finite: {values}")
    if icp_up <= 0 or icp_down <= 0:
        raise FigureError(f"pump currents must be above zero: up {icp_up}, down {icp_down}")
    if abs(error) > widest:
        raise FigureError(f"a phase error of {error:.3g} s is outside the {widest:.3g} s in which both pulses fire")
    return float(cycle_charge - (icp_up if error > 0 else icp_down) * error)


def mismatch_pct(up_current, down_current):
    """100 |Iup - Idn| / mean, from the currents into the control node: up sources (> 0), down sinks (< 0)."""
    up, down = float(up_current), float(down_current)
    if not (np.isfinite(up) and np.isfinite(down)) or up <= 0 or down >= 0:
        raise FigureError(f"up must source and down must sink: up {up_current}, down {down_current}")
    return 100 * abs(up + down) / ((up - down) / 2)


def worst_magnitude(values):
    """Largest magnitude among values."""
    values = np.ravel(np.asarray(values, float))
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise FigureError(f"the worst of {values} can't be taken")
    return float(np.max(np.abs(values)))


def complement_skew(time, true, complement, level, start, stop, widest=50e-12):
    """Skew of an output against its complement over one pulse, as (rising, falling) in s: the true output's rising
    edge less the complement's falling edge, and its falling edge less the complement's rising edge. Positive when
    the true output lags. The one pulse of the true output that rises between start and stop is taken, with the one
    low pulse of the complement that falls there; both must end before stop. A skew over widest means the edges are
    not of one transition."""
    rise = single_edge(time, true, level, start, stop)
    falls = waves.crossings(time, complement, level, rising=False)
    falls = falls[(falls >= start) & (falls < stop)]
    if falls.size != 1:
        raise FigureError(f"{falls.size} falling edges of the complement between {start:g} and {stop:g} s, one expected")
    ends = []
    for edges, after in ((waves.crossings(time, true, level, rising=False), rise),
                         (waves.crossings(time, complement, level, rising=True), falls[0])):
        edges = edges[(edges > after) & (edges < stop)]
        if edges.size != 1:
            raise FigureError(f"{edges.size} ends of the pulse from {after:g} s before {stop:g} s, one expected")
        ends.append(edges[0])
    skews = (float(rise - falls[0]), float(ends[0] - ends[1]))
    if max(abs(skew) for skew in skews) > widest:
        raise FigureError(f"skews of {skews[0]:.3g} and {skews[1]:.3g} s are not of one transition")
    return skews

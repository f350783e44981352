"""Band overlap, band ratio, tuning gain and start-up figures of the ring oscillator."""

import numpy as np

from orcdqs import waves


class FigureError(ValueError):
    pass


def _frequencies(values, name, count=None):
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < 1 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise FigureError(f"{name} must be positive finite frequencies")
    if count is not None and values.size != count:
        raise FigureError(f"{name} holds {values.size} bands, {count} expected")
    return values


def band_overlaps(f_vlow, f_vhigh):
    """Overlap of bands b and b+1 in percent: 100 (f_vhigh(b+1) - f_vlow(b)) / f_vlow(b), band 0 the fastest."""
    f_vlow = _frequencies(f_vlow, "f_vlow")
    f_vhigh = _frequencies(f_vhigh, "f_vhigh", f_vlow.size)
    if f_vlow.size < 2:
        raise FigureError("overlap needs two bands or more")
    return 100 * (f_vhigh[1:] - f_vlow[:-1]) / f_vlow[:-1]


def overlap_min(f_vlow, f_vhigh):
    """Least overlap of two adjacent bands, in percent."""
    return float(np.min(band_overlaps(f_vlow, f_vhigh)))


def band_ratios(f_band):
    """f(0) / f(b) - 1 for every band b, which the band factor of the pump current expects to be b/8."""
    f_band = _frequencies(f_band, "f_band")
    return f_band[0] / f_band - 1


def kvco_over_f(f_minus, f_plus, v_minus, v_plus):
    """dlnF/dV in 1/V between two control voltages."""
    f_minus, f_plus = _frequencies(f_minus, "f_minus"), _frequencies(f_plus, "f_plus", np.size(f_minus))
    if not v_plus > v_minus:
        raise FigureError("the second control voltage must be above the first")
    return np.log(f_plus / f_minus) / (v_plus - v_minus)


def window_edges(time, value, level, start, stop, low, high, rising=True):
    """Rising (or falling) edges between start and stop; the wave must swing below low and above high there."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise FigureError(f"no samples between {start:g} s and {stop:g} s")
    if value[inside].min() > low or value[inside].max() < high:
        raise FigureError(f"the wave swings {value[inside].min():.3f} to {value[inside].max():.3f}, "
                          f"not past {low:.3f} and {high:.3f}, between {start:g} s and {stop:g} s")
    return waves.crossings(time[inside], value[inside], level, rising)


def window_frequency(time, value, level, start, stop, low, high, periods=1):
    """Mean frequency of the rising edges between start and stop; the wave must swing below low and above high."""
    edges = window_edges(time, value, level, start, stop, low, high)
    if edges.size < periods + 1:
        raise FigureError(f"{edges.size} rising edges between {start:g} s and {stop:g} s, {periods + 1} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_periods(time, phases, level, start, stop, low, high):
    """Start and end of the first whole period of every phase and edge, rising to rising and falling to falling,
    that lies between start and stop, earliest first. Every phase must swing below low and above high there.

    With eight phases the earliest whole period begins within an eighth of a period of start, so a window needs
    little more than one period, and the periods that fit average the time step's error on each edge."""
    if len(phases) < 1:
        raise FigureError("periods need one phase or more")
    found = []
    for value in phases:
        for rising in (True, False):
            edges = window_edges(time, value, level, start, stop, low, high, rising)
            if edges.size >= 2:
                found.append((float(edges[0]), float(edges[1])))
    if not found:
        raise FigureError(f"no phase holds a whole period between {start:g} s and {stop:g} s")
    return sorted(found)


def period_mean(time, value, start, stop):
    """Mean of a sampled value from start to stop, with the ends interpolated, so that a whole period of a pulsed
    current averages to its mean whatever the time step."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2 or not np.all(np.isfinite(value)):
        raise FigureError("a mean needs finite samples with one time each")
    if not time[0] <= start < stop <= time[-1]:
        raise FigureError(f"{start:g} s to {stop:g} s is not inside the samples")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def start_time(edges, enable, period, count=10, tolerance=0.02):
    """Time from enable to the first of count consecutive periods that are each within tolerance of period."""
    edges = np.asarray(edges, float)
    if not period > 0 or edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise FigureError("start time needs finite edges and a positive period")
    edges = edges[edges > enable]
    good = np.abs(np.diff(edges) / period - 1) <= tolerance
    run = 0
    for index, within in enumerate(good):
        run = run + 1 if within else 0
        if run == count:
            return edges[index + 1 - count] - enable
    raise FigureError(f"no {count} consecutive periods within {100 * tolerance:g}% of {period:g} s after enable")


def final_period(edges, count=10):
    """Mean of the last count periods of a run's edges."""
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size < count + 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise FigureError(f"a final period needs {count + 1} rising, finite edges")
    return float(np.mean(np.diff(edges[-count - 1:])))


def step_pole(time, value, step_time, before, after):
    """Pole in Hz of a first-order step response: 1 / (2 pi t63), t63 the time to 63% of the way from before to after."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2 or not np.all(np.isfinite(value)):
        raise FigureError("a step response needs finite samples with one time each")
    if after == before:
        raise FigureError("a step response needs a step")
    target = before + (1 - np.exp(-1)) * (after - before)
    later = time >= step_time
    crossed = waves.crossings(time[later], value[later], target, rising=after > before)
    if crossed.size == 0:
        raise FigureError("the step response never reaches 63% of its step")
    return 1 / (2 * np.pi * (crossed[0] - step_time))


def tuning_shift(found, vreg, key, target):
    """ln f(target) - ln f(vreg[key]) for the window key = (band, level), along the slope of ln f over vreg from
    that window to the same band at the nearest other level; found[band, level] starts with the frequency."""
    band, level = key
    others = [other for other_band, other in found if other_band == band and other != level]
    if not others:
        raise FigureError(f"band {band} has no second level to give a tuning slope")
    other = (band, min(others, key=lambda value: abs(value - level)))
    rise = vreg[other] - vreg[key]
    if not rise or found[key][0] <= 0 or found[other][0] <= 0:
        raise FigureError(f"no tuning slope between {key} and {other}")
    return float(np.log(found[other][0] / found[key][0]) / rise * (target - vreg[key]))

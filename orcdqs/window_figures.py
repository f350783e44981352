"""Lock window threshold from swept phase errors, and a band's vreg at a target frequency."""

import math

import numpy as np


class FigureError(ValueError):
    pass


def threshold(errors, inside):
    """The widest error magnitude counted in lock, from (error, in_window) results of one sign.

    The errors are magnitudes in any order. The sweep must start inside the window, end outside it and cross once,
    or there is no threshold to read."""
    errors, inside = np.asarray(errors, float), np.asarray(inside)
    if errors.size == 0 or errors.shape != inside.shape:
        raise FigureError(f"{errors.size} errors and {inside.size} in_window results")
    if not np.all(np.isfinite(errors)) or np.any(errors < 0):
        raise FigureError(f"errors must be finite magnitudes: {errors}")
    if not np.all(np.isin(inside, (0, 1))):
        raise FigureError(f"in_window results must be 0 or 1: {inside}")
    order = np.argsort(errors)
    errors, inside = errors[order], inside[order].astype(int)
    if np.any(np.diff(errors) == 0):
        raise FigureError(f"an error is swept twice: {errors}")
    if not inside[0]:
        raise FigureError(f"the smallest error, {errors[0]:.4g}, is already outside the window")
    if inside[-1]:
        raise FigureError(f"the largest error, {errors[-1]:.4g}, is still inside the window")
    if np.any(np.diff(inside) > 0):
        raise FigureError(f"in_window returns after it fell: {list(zip(errors.tolist(), inside.tolist()))}")
    return float(errors[inside == 1][-1])


def widest(thresholds):
    """The widest threshold and its key, from {key: threshold}."""
    if not thresholds:
        raise FigureError("no thresholds")
    values = list(thresholds.values())
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise FigureError(f"thresholds must be positive and finite: {thresholds}")
    key = max(thresholds, key=thresholds.get)
    return thresholds[key], key


def band_vreg(levels, frequencies, points, target, low, high):
    """vreg within low to high at which a band runs at target: band 0's log frequency at three or more levels, as the
    polynomial through them (cubic at most), moved by the line through the band's own (vreg, frequency) points, or by
    a constant with one, or not at all with none. None when the band does not reach target within low to high."""
    levels, frequencies = np.asarray(levels, float), np.asarray(frequencies, float)
    if levels.size < 3 or levels.shape != frequencies.shape or np.unique(levels).size != levels.size:
        raise FigureError(f"{levels.size} levels and {frequencies.size} frequencies; three or more distinct pairs needed")
    values = np.array([frequency for _, frequency in points] + list(frequencies), float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0) or not np.all(np.isfinite(levels)):
        raise FigureError(f"frequencies must be positive and finite: {frequencies}, {points}")
    curve = np.polyfit(levels, np.log(frequencies), min(3, levels.size - 1))
    vregs = np.array(sorted({vreg for vreg, _ in points}), float)
    if vregs.size:
        offsets = [np.mean([math.log(frequency) for vreg, frequency in points if vreg == value]) - np.polyval(curve, value)
                   for value in vregs]
        curve = np.polyadd(curve, np.polyfit(vregs, offsets, min(1, vregs.size - 1)))
    grid = np.linspace(low, high, 2501)
    logs = np.polyval(curve, grid)
    if np.any(np.diff(logs) <= 0):
        raise FigureError(f"the band's frequency does not rise with vreg over {low:g} to {high:g} V")
    if not logs[0] <= math.log(target) <= logs[-1]:
        return None
    return float(np.interp(math.log(target), logs, grid))

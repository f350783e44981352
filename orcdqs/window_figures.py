"""Lock window threshold from swept phase errors, and the ring's vreg at a target frequency."""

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


def vreg_at(levels, frequencies, target):
    """vreg at which a band runs at target, from its frequencies at three or more vreg levels: the quadratic in
    log frequency through them. None when target lies outside the band's range at those levels."""
    levels, frequencies = np.asarray(levels, float), np.asarray(frequencies, float)
    if levels.size < 3 or levels.shape != frequencies.shape:
        raise FigureError(f"{levels.size} levels and {frequencies.size} frequencies; three or more pairs needed")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise FigureError(f"frequencies must be positive and finite: {frequencies}")
    order = np.argsort(levels)
    levels, frequencies = levels[order], frequencies[order]
    if np.any(np.diff(frequencies) <= 0):
        raise FigureError(f"the frequency does not rise with vreg: {frequencies}")
    if not frequencies[0] <= target <= frequencies[-1]:
        return None
    fit = np.polyfit(np.log(frequencies), levels, 2)
    vreg = float(np.polyval(fit, math.log(target)))
    if not levels[0] <= vreg <= levels[-1]:
        raise FigureError(f"the fit puts {target:.4g} Hz at {vreg:.4f} V, outside {levels[0]:g} to {levels[-1]:g} V")
    return vreg

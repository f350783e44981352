"""False loss-of-lock alarms from the sampled phase error's spectrum and the lock window's thresholds."""

import functools
import math

import numpy as np
from scipy import optimize
from scipy.special import log_ndtr, ndtr, ndtri_exp

from orcdqs import jitter_figures

SECONDS_A_YEAR = 365.25 * 86400
SIGNS = ("up", "dn")

# Rare events are estimated by sequential conditional sampling: each variable in turn is drawn from its normal
# given the ones before, cut to its side of the bound, and the sample weighs the product of the masses it kept.
# Plain conditional sampling loses its precision once a run is longer than the error's correlation, because the
# weights then spread over many decades, so every draw is shifted by the minimax exponential tilting of Botev (J. R.
# Stat. Soc. B 79, 2017), which keeps the relative error bounded however rare the region. A fixed seed makes the
# figure repeat.
SAMPLES = 2 ** 17
SEED = 1
# an estimate whose standard error is above this part of it is refused
MAX_SPREAD = 0.05
# a conditional variance under this part of the variable's own counts as zero, as for fully correlated samples
SINGULAR = 1e-12


class AlarmFigureError(ValueError):
    pass


_array = functools.partial(jitter_figures.checked_array, error=AlarmFigureError)


# CORRELATION
def autocorrelation(offsets, density, period, lags):
    """Variance (s^2) and correlations at lags (whole periods) of a process sampled every period (s), from its
    one-sided density (s^2/Hz) at offsets (Hz).

    R(tau) is the integral of S(f) cos(2 pi f tau) over the offsets, with S log-linear between the points as
    jitter_figures.rms_jitter integrates it, so R(0) is the square of that rms."""
    offsets, density = _array("offsets", offsets, positive=True), _array("density", density)
    period = float(_array("period", period, positive=True))
    lags = _array("lags", lags, positive=True)
    if offsets.ndim != 1 or offsets.shape != density.shape or offsets.size < 2 or np.any(np.diff(offsets) <= 0):
        raise AlarmFigureError("the spectrum needs two or more rising offsets, one density each")
    if np.any(density < 0) or not np.any(density > 0):
        raise AlarmFigureError("densities must be zero or more, and not all zero")
    if np.any(lags != np.round(lags)):
        raise AlarmFigureError(f"lags must be whole periods: {lags}")
    # the cosine turns slowly against this grid up to a few periods of lag
    grid = np.geomspace(offsets[0], offsets[-1], 8001)
    level = np.exp(np.interp(np.log(grid), np.log(offsets), np.log(np.maximum(density, 1e-300))))
    covariance = lambda lag: np.trapezoid(level * grid * np.cos(2 * np.pi * grid * lag * period), np.log(grid))
    variance = covariance(0)
    return float(variance), np.array([covariance(lag) / variance for lag in lags])


def _covariance(correlations, count):
    """count x count correlation matrix of a stationary sequence from its correlations at lags 1, 2, ..."""
    correlations = _array("correlations", correlations)
    if correlations.ndim != 1 or correlations.size < count - 1:
        raise AlarmFigureError(f"{count} samples need correlations at lags 1 to {count - 1}")
    if np.any(np.abs(correlations) > 1):
        raise AlarmFigureError(f"correlations must lie in [-1, 1]: {correlations}")
    by_lag = np.concatenate([[1.0], correlations])
    return by_lag[np.abs(np.subtract.outer(np.arange(count), np.arange(count)))]


# RARE EVENTS
def _cholesky(covariance):
    """Lower factor L with L L^T = covariance, a zero column where a variable follows from those before."""
    size = covariance.shape[0]
    factor = np.zeros_like(covariance)
    for row in range(size):
        for column in range(row + 1):
            rest = covariance[row, column] - factor[row, :column] @ factor[column, :column]
            if row == column:
                if rest < -SINGULAR * covariance[row, row]:
                    raise AlarmFigureError("the correlations are not those of any sequence (covariance not positive)")
                factor[row, row] = math.sqrt(rest) if rest > SINGULAR * covariance[row, row] else 0.0
            elif factor[column, column] > 0:
                factor[row, column] = rest / factor[column, column]
    return factor


def _log_mass(low, high):
    """log(Phi(high) - Phi(low)) elementwise, without cancellation in either tail."""
    low, high = np.broadcast_arrays(np.asarray(low, float), np.asarray(high, float))
    found = np.empty(low.shape)
    upper, lower = low > 0, high < 0
    middle = ~(upper | lower)
    near, far = log_ndtr(-low[upper]), log_ndtr(-high[upper])
    found[upper] = near + np.log1p(-np.exp(far - near))
    near, far = log_ndtr(high[lower]), log_ndtr(low[lower])
    found[lower] = near + np.log1p(-np.exp(far - near))
    found[middle] = np.log1p(-ndtr(low[middle]) - ndtr(-high[middle]))
    return found


def _tilt_equations(point, lower_factor, low, high):
    """Gradient and Jacobian of Botev's psi in (x, mu), the last x and mu left out, for a unit lower factor less its
    diagonal and bounds low, high in whitened units."""
    size = low.size
    x, mu = np.zeros(size), np.zeros(size)
    x[:-1], mu[:-1] = point[:size - 1], point[size - 1:]
    shifted = lower_factor @ x + mu
    low_cut, high_cut = low - shifted, high - shifted
    log_mass = _log_mass(low_cut, high_cut)
    with np.errstate(invalid="ignore"):
        at_low = np.exp(-0.5 * low_cut ** 2 - log_mass) / math.sqrt(2 * math.pi)
        at_high = np.exp(-0.5 * high_cut ** 2 - log_mass) / math.sqrt(2 * math.pi)
    slope = at_low - at_high
    gradient = np.concatenate([(-mu + lower_factor.T @ slope)[:-1], (mu - x + slope)[:-1]])
    curvature = -slope ** 2 + np.where(np.isinf(low_cut), 0, low_cut) * at_low \
        - np.where(np.isinf(high_cut), 0, high_cut) * at_high
    scaled = curvature[:, None] * lower_factor
    cross = (-np.eye(size) + scaled)[:-1, :-1]
    own = (lower_factor.T @ scaled)[:-1, :-1]
    jacobian = np.block([[own, cross.T], [cross, np.diag(1 + curvature[:-1])]])
    return gradient, jacobian


def _tilt(lower_factor, low, high):
    """Botev's minimax shifts mu of the whitened draws, the last one zero."""
    size = low.size
    if size == 1:
        return np.zeros(1)
    solved = optimize.root(_tilt_equations, np.zeros(2 * (size - 1)), args=(lower_factor, low, high), jac=True,
                           method="hybr")
    if not solved.success or not np.all(np.isfinite(solved.x)):
        raise AlarmFigureError(f"the tilting equations did not converge: {solved.message}")
    return np.append(solved.x[size - 1:], 0.0)


def box_probability(covariance, bounds, above, samples=SAMPLES, seed=SEED):
    """P(X_i > bounds_i where above_i, X_i < bounds_i elsewhere) for X normal with mean 0 and covariance.

    The variables are taken in the order given, so the rarest conditions go first. A variable that follows from
    those before it (a zero pivot) is a hard condition on the sample, and takes no part in the tilting."""
    covariance, bounds = _array("covariance", covariance), _array("bounds", bounds)
    above = np.asarray(above, bool)
    size = bounds.size
    if covariance.shape != (size, size) or above.shape != (size,) or not np.allclose(covariance, covariance.T):
        raise AlarmFigureError("a box needs a symmetric covariance and one bound and side per variable")
    if np.any(np.diag(covariance) <= 0):
        raise AlarmFigureError("every variable needs a variance above zero")
    factor = _cholesky(covariance)
    pivots = np.diag(factor)
    free = np.flatnonzero(pivots > 0)

    # whitened bounds and shifts of the free variables
    unit = factor[np.ix_(free, free)] / pivots[free, None]
    low = np.where(above[free], bounds[free] / pivots[free], -np.inf)
    high = np.where(above[free], np.inf, bounds[free] / pivots[free])
    shifts = _tilt(unit - np.eye(free.size), low, high)

    uniform = 1 - np.random.default_rng(seed).random((samples, size))
    normals = np.zeros((samples, size))
    log_weight = np.zeros(samples)
    for index in range(size):
        mean = normals[:, :index] @ factor[index, :index]
        if pivots[index] == 0:
            kept = mean > bounds[index] if above[index] else mean < bounds[index]
            log_weight = np.where(kept, log_weight, -np.inf)
            continue
        shift = shifts[np.searchsorted(free, index)]
        cut = (bounds[index] - mean) / pivots[index] - shift
        log_mass = log_ndtr(-cut) if above[index] else log_ndtr(cut)
        drawn = ndtri_exp(np.log(uniform[:, index]) + log_mass)
        drawn = shift + (-drawn if above[index] else drawn)
        log_weight += log_mass + shift ** 2 / 2 - shift * drawn
        normals[:, index] = drawn
    top = float(np.max(log_weight))
    if top == -np.inf:
        return 0.0
    weights = np.exp(log_weight - top)
    spread = float(np.std(weights) / np.mean(weights) / math.sqrt(samples))
    if spread > MAX_SPREAD:
        raise AlarmFigureError(f"the estimate's standard error is {100 * spread:.1f}% of it")
    return float(np.mean(weights) * math.exp(top))


def miss_run_probability(threshold, sigma, correlations, count):
    """Probability that count consecutive samples all lie beyond threshold on one side, for samples of rms sigma
    with correlations at lags 1 to count - 1."""
    threshold = float(_array("threshold", threshold, positive=True))
    sigma = float(_array("sigma", sigma, positive=True))
    covariance = _covariance(correlations, count)
    return box_probability(covariance, np.full(count, threshold / sigma), np.ones(count, bool))


def run_start_probability(threshold, sigma, correlations, count):
    """Probability that a sample lies within threshold and the count after it beyond, on one side: how often a run
    of misses reaches count. Correlations at lags 1 to count are needed; the misses are drawn first, being rare."""
    threshold = float(_array("threshold", threshold, positive=True))
    sigma = float(_array("sigma", sigma, positive=True))
    covariance = _covariance(correlations, count + 1)
    order = [*range(1, count + 1), 0]
    return box_probability(covariance[np.ix_(order, order)], np.full(count + 1, threshold / sigma),
                           np.arange(count + 1) < count)


def false_alarm_years(thresholds, sigma, correlations, misses, rate):
    """Mean interval (years) between runs of misses that reach misses, for a zero-mean error of rms sigma compared
    rate times a second against a window of thresholds {"up": s, "dn": s}, each sign on its own side.

    A run that changes side would need the error to cross the whole window between two comparisons, which at the
    loop's correlations is far rarer than a run on one side, so the two sides add."""
    if not isinstance(thresholds, dict) or set(thresholds) != set(SIGNS):
        raise AlarmFigureError(f"thresholds need one value for each of {SIGNS}: {thresholds}")
    rate = float(_array("rate", rate, positive=True))
    per_comparison = sum(run_start_probability(thresholds[sign], sigma, correlations, misses) for sign in SIGNS)
    if per_comparison == 0:
        return math.inf
    return 1 / (per_comparison * rate) / SECONDS_A_YEAR

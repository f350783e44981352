"""False loss-of-lock alarms from the sampled phase error's spectrum and the lock window's thresholds."""

import functools
import math

import numpy as np
from scipy.special import log_ndtr, ndtri_exp

from orcdqs import jitter_figures

SECONDS_A_YEAR = 365.25 * 86400
SIGNS = ("up", "dn")

# Rare events are estimated by sequential conditional sampling: each variable in turn is drawn from its normal
# given the ones before, cut to its side of the bound, and the sample weighs the product of the masses it kept.
# A region of 1e-20 costs no more samples than one of 1e-2, and a fixed seed makes the figure repeat.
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


def box_probability(covariance, bounds, above, samples=SAMPLES, seed=SEED):
    """P(X_i > bounds_i where above_i, X_i < bounds_i elsewhere) for X normal with mean 0 and covariance.

    The variables are taken in the order given, so the rarest conditions go first."""
    covariance, bounds = _array("covariance", covariance), _array("bounds", bounds)
    above = np.asarray(above, bool)
    size = bounds.size
    if covariance.shape != (size, size) or above.shape != (size,) or not np.allclose(covariance, covariance.T):
        raise AlarmFigureError("a box needs a symmetric covariance and one bound and side per variable")
    if np.any(np.diag(covariance) <= 0):
        raise AlarmFigureError("every variable needs a variance above zero")
    factor = _cholesky(covariance)
    uniform = 1 - np.random.default_rng(seed).random((samples, size))
    normals = np.zeros((samples, size))
    log_weight = np.zeros(samples)
    for index in range(size):
        mean = normals[:, :index] @ factor[index, :index]
        if factor[index, index] == 0:
            kept = mean > bounds[index] if above[index] else mean < bounds[index]
            log_weight = np.where(kept, log_weight, -np.inf)
            continue
        cut = (bounds[index] - mean) / factor[index, index]
        log_mass = log_ndtr(-cut) if above[index] else log_ndtr(cut)
        log_weight += log_mass
        drawn = ndtri_exp(np.log(uniform[:, index]) + log_mass)
        normals[:, index] = -drawn if above[index] else drawn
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

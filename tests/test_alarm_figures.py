import math

import numpy as np
import pytest
from scipy.special import log_ndtr, ndtr, ndtri
from scipy.stats import multivariate_normal

from orcdqs import alarm_figures as af
from orcdqs import jitter_figures

PERIOD = 4e-9


def lorentzian(offsets, sigma, tau):
    """One-sided density whose autocorrelation is sigma^2 exp(-|t| / tau)."""
    return 4 * sigma ** 2 * tau / (1 + (2 * np.pi * offsets * tau) ** 2)


def markov_run(threshold, r, count, step=1e-3, span=4.0):
    """P(count samples of a unit first-order autoregression of correlation r all above threshold), by quadrature of
    the transition density on a grid, each density scaled by exp(threshold^2 / 2)."""
    spread = math.sqrt(1 - r * r)
    x = threshold + np.arange(0, span, step)
    weights = np.full(x.size, step)
    weights[[0, -1]] = step / 2
    density = np.exp(-(x ** 2 - threshold ** 2) / 2) / math.sqrt(2 * math.pi)
    kernel = np.exp(-((x[:, None] - r * x[None, :]) / spread) ** 2 / 2) / (spread * math.sqrt(2 * math.pi))
    for _ in range(count - 1):
        density = kernel @ (density * weights)
    return float(np.sum(density * weights)) * math.exp(-threshold ** 2 / 2)


# CORRELATION
def test_autocorrelation_of_a_lorentzian():
    sigma, tau = 3e-12, 5e-9
    corner = 1 / (2 * np.pi * tau)
    offsets = np.geomspace(corner / 1e4, corner * 1e4, 81)
    variance, correlations = af.autocorrelation(offsets, lorentzian(offsets, sigma, tau), PERIOD, [1, 2, 3])
    assert math.sqrt(variance) == pytest.approx(sigma, rel=2e-3)
    assert correlations == pytest.approx(np.exp(-np.arange(1, 4) * PERIOD / tau), abs=3e-3)


def test_variance_is_the_square_of_the_rms_jitter():
    offsets = np.geomspace(1e4, 1e8, 41)
    frequency = 4e9
    phase_noise = 1e-9 / (1 + (offsets / 5e6) ** 2) + 1e-13
    density = phase_noise / (2 * np.pi * frequency) ** 2
    variance, _ = af.autocorrelation(offsets, density, PERIOD, [1])
    rms = jitter_figures.rms_jitter(offsets, phase_noise, frequency, offsets[0], offsets[-1])
    assert math.sqrt(variance) == pytest.approx(rms, rel=1e-3)


@pytest.mark.parametrize("offsets, density", [
    (None, None),
    ([], []),
    ([1e4, 1e5, 1e6], [1e-30, 1e-31]),
    ([1e4, 1e6, 1e5], [1e-30, 1e-31, 1e-32]),
    ([1e4, 1e5, 1e6], [1e-30, float("nan"), 1e-32]),
    ([1e4, 1e5, 1e6], [1e-30, -1e-31, 1e-32]),
    ([1e4, 1e5, 1e6], [0.0, 0.0, 0.0]),
    ([1e4, 1e5, 1e6], ["a", "b", "c"]),
    ([0.0, 1e5, 1e6], [1e-30, 1e-31, 1e-32]),
])
def test_autocorrelation_refuses_a_missing_empty_or_garbled_spectrum(offsets, density):
    with pytest.raises(af.AlarmFigureError):
        af.autocorrelation(offsets, density, PERIOD, [1, 2, 3])


@pytest.mark.parametrize("lags", [[0, 1], [1.5], []])
def test_autocorrelation_refuses_lags_that_are_not_whole_periods(lags):
    offsets = np.geomspace(1e4, 1e8, 5)
    with pytest.raises(af.AlarmFigureError):
        af.autocorrelation(offsets, 1e-30 * np.ones(5), PERIOD, lags)


# RUNS OF MISSES
@pytest.mark.parametrize("threshold, count", [(3.0, 4), (5.0, 4), (5.8, 16)])
def test_uncorrelated_samples_give_p_to_the_count(threshold, count):
    p = ndtr(-threshold)
    found = af.miss_run_probability(threshold * 2e-12, 2e-12, [0.0] * (count - 1), count)
    assert found == pytest.approx(p ** count, rel=1e-9)
    start = af.run_start_probability(threshold * 2e-12, 2e-12, [0.0] * count, count)
    assert start == pytest.approx(p ** count * (1 - p), rel=1e-9)


@pytest.mark.parametrize("count", [4, 16])
def test_fully_correlated_samples_give_p(count):
    p = ndtr(-4.0)
    assert af.miss_run_probability(8e-12, 2e-12, [1.0] * (count - 1), count) == pytest.approx(p, rel=1e-9)
    # an error that never moves never starts a run
    assert af.run_start_probability(8e-12, 2e-12, [1.0] * count, count) == 0.0


@pytest.mark.parametrize("threshold, r, count", [(5.0, 0.9, 4), (8.0, 0.9, 4), (9.5, 0.95, 4), (5.8, 0.95, 16),
                                                 (8.0, 0.9, 16), (5.8, 0.6, 16)])
def test_correlated_runs_against_quadrature(threshold, r, count):
    # a first-order autoregression, correlation r^k at lag k: from 6.6e-9 (5.0, 0.9, 4) to 2.1e-45 (5.8, 0.6, 16);
    # untilted conditional sampling misses the limit on its spread at a run of 16
    found = af.miss_run_probability(threshold, 1.0, r ** np.arange(1, count), count)
    assert found == pytest.approx(markov_run(threshold, r, count), rel=0.01)


@pytest.mark.parametrize("above", [[True, False, True], [False, True, True]])
def test_box_against_the_normal_distribution(above):
    covariance = np.array([[1.0, 0.6, -0.3], [0.6, 1.0, 0.2], [-0.3, 0.2, 1.0]])
    bounds = np.array([0.5, -0.2, 1.0])
    signs = np.where(above, -1.0, 1.0)
    flipped = covariance * np.outer(signs, signs)
    expected = multivariate_normal(np.zeros(3), flipped).cdf(signs * bounds)
    found = af.box_probability(covariance, bounds, above)
    assert found == pytest.approx(expected, rel=0.01)


def test_log_mass_known_answers():
    found = af._log_mass([-np.inf, 10.0, -np.inf, -1.0], [0.0, np.inf, -12.0, 1.0])
    expected = [math.log(0.5), float(log_ndtr(-10.0)), float(log_ndtr(-12.0)), math.log(ndtr(1.0) - ndtr(-1.0))]
    assert found == pytest.approx(expected, rel=1e-12)


def test_run_start_is_four_misses_less_five():
    correlations = [0.95, 0.85, 0.76, 0.66]
    four = af.miss_run_probability(5.0, 1.0, correlations[:3], 4)
    five = af.miss_run_probability(5.0, 1.0, correlations, 5)
    assert af.run_start_probability(5.0, 1.0, correlations, 4) == pytest.approx(four - five, rel=0.03)


def test_run_start_of_sixteen_against_runs_of_sixteen_and_seventeen():
    # a second-order low-pass spectrum at 8 MHz, whose correlation falls slowly at first as the loop's error does
    offsets = np.geomspace(1e4, 1e9, 101)
    _, correlations = af.autocorrelation(offsets, 1e-30 / (1 + (offsets / 8e6) ** 4), PERIOD, np.arange(1, 18))
    assert 0.9 < correlations[0] < 0.99 and abs(correlations[15]) < 0.2
    threshold = 27.0 / 4.65
    sixteen = af.miss_run_probability(threshold, 1.0, correlations[:15], 16)
    seventeen = af.miss_run_probability(threshold, 1.0, correlations, 17)
    start = af.run_start_probability(threshold, 1.0, correlations[:16], 16)
    assert start == pytest.approx(sixteen - seventeen, rel=0.03)
    # far rarer than the four misses that made one excursion
    assert start < 1e-6 * af.run_start_probability(threshold, 1.0, correlations[:4], 4)


@pytest.mark.parametrize("correlations", [[0.9, 0.8], [1.2, 0.9, 0.8], [0.99, -0.9, 0.5], None, ["x", 0.1, 0.1]])
def test_runs_refuse_correlations_that_cannot_be(correlations):
    with pytest.raises(af.AlarmFigureError):
        af.miss_run_probability(5.0, 1.0, correlations, 4)


def test_runs_refuse_a_threshold_or_sigma_of_zero():
    with pytest.raises(af.AlarmFigureError):
        af.miss_run_probability(0.0, 1.0, [0.5] * 3, 4)
    with pytest.raises(af.AlarmFigureError):
        af.miss_run_probability(5.0, 0.0, [0.5] * 3, 4)


# FALSE ALARMS
def test_false_alarm_years_of_uncorrelated_comparisons():
    # misses of 1e-3 a side: a run of four starts 2 (1e-3)^4 (1 - 1e-3) times a comparison
    threshold = -float(ndtri(1e-3))
    years = af.false_alarm_years({"up": threshold, "dn": threshold}, 1.0, [0.0] * 4, 4, 250e6)
    expected = 1 / (2 * 1e-12 * (1 - 1e-3) * 250e6) / af.SECONDS_A_YEAR
    assert years == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("up, dn", [(24e-12, 36e-12), (36e-12, 24e-12)])
def test_false_alarm_years_take_each_sign_on_its_own_side(up, dn):
    sigma, correlations = 4.65e-12, [0.95, 0.85, 0.76, 0.66]
    years = af.false_alarm_years({"up": up, "dn": dn}, sigma, correlations, 4, 250e6)
    starts = {threshold: af.run_start_probability(threshold, sigma, correlations, 4) for threshold in (up, dn)}
    assert years == pytest.approx(1 / (sum(starts.values()) * 250e6) / af.SECONDS_A_YEAR, rel=1e-9)
    # the narrow side sets the rate: within 1% of its own, far from the wide side's
    narrow = 1 / (starts[min(up, dn)] * 250e6) / af.SECONDS_A_YEAR
    assert years == pytest.approx(narrow, rel=0.01)
    assert years < 1e-3 * 1 / (2 * starts[max(up, dn)] * 250e6) / af.SECONDS_A_YEAR


def test_false_alarm_years_refuse_a_missing_sign():
    with pytest.raises(af.AlarmFigureError):
        af.false_alarm_years({"up": 30e-12}, 4e-12, [0.9] * 4, 4, 250e6)
    with pytest.raises(af.AlarmFigureError):
        af.false_alarm_years({"up": 30e-12, "dn": -30e-12}, 4e-12, [0.9] * 4, 4, 250e6)

"""Spacing and duty errors of the eight clock phases, and the rows' statistic over mismatch samples.

For one sample, phase k rises at rise[k] and falls at fall[k] within one period T of clk0's rising edge. Its
spacing error is the interval from clk k to clk k+1 (clk 7 to clk0 one period later) less T/8, and its duty error
is its high time less T/2, in percent of T. A row takes, for each of the eight figures, |mean| + 3 sigma over the
samples (sigma with one degree of freedom taken off), and then the worst of the eight.
"""

import numpy as np

PHASES = 8


class FigureError(ValueError):
    pass


def _edges(values, name):
    values = np.asarray(values, float)
    if values.shape != (PHASES,) or not np.all(np.isfinite(values)):
        raise FigureError(f"{name} must be {PHASES} finite edge times")
    return values


def _period(period):
    if not np.isfinite(period) or period <= 0:
        raise FigureError("the period must be positive and finite")
    return float(period)


def spacing_errors(rise, period):
    """Intervals from each clk's rising edge to the next one's, less T/8 (s); clk 7 closes on clk0 a period later."""
    rise, period = _edges(rise, "rise"), _period(period)
    intervals = np.diff(np.append(rise, rise[0] + period))
    if np.any(intervals <= 0) or np.any(intervals >= period / 2):
        raise FigureError("the rising edges are not in phase order within one period")
    return intervals - period / PHASES


def duty_errors_pct(rise, fall, period):
    """High time of each clk less T/2, in percent of T. A fall before its rise belongs to the next period."""
    rise, fall, period = _edges(rise, "rise"), _edges(fall, "fall"), _period(period)
    high = np.mod(fall - rise, period)
    if np.any(high <= 0) or np.any(high >= period):
        raise FigureError("a clk has no high time within one period")
    return 100 * (high / period - 0.5)


def worst_3sigma(samples):
    """(worst |mean| + 3 sigma over the phases, its phase, that phase's mean) of samples[sample, phase]."""
    samples = np.asarray(samples, float)
    if samples.ndim != 2 or samples.shape[1] != PHASES or samples.shape[0] < 2:
        raise FigureError(f"the statistic needs two samples or more of {PHASES} figures, not shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise FigureError("a sample holds a missing or non-finite figure")
    mean = samples.mean(axis=0)
    figure = np.abs(mean) + 3 * samples.std(axis=0, ddof=1)
    worst = int(np.argmax(figure))
    return float(figure[worst]), worst, float(mean[worst])

import math

import numpy as np
import pytest

from orcdqs import window_figures

PS = 1e-12


# THRESHOLD
def test_threshold_is_the_last_error_inside():
    errors = [20 * PS, 25 * PS, 30 * PS, 31 * PS, 32 * PS, 35 * PS]
    inside = [1, 1, 1, 1, 0, 0]
    assert window_figures.threshold(errors, inside) == pytest.approx(31 * PS)


def test_threshold_takes_the_sweep_in_any_order():
    errors = [35 * PS, 20 * PS, 32 * PS, 30 * PS, 31 * PS]
    inside = [0, 1, 0, 1, 1]
    assert window_figures.threshold(errors, inside) == pytest.approx(31 * PS)


def test_threshold_refuses_a_return_into_the_window():
    with pytest.raises(window_figures.FigureError, match="returns"):
        window_figures.threshold([20 * PS, 30 * PS, 40 * PS, 50 * PS], [1, 0, 1, 0])


def test_threshold_refuses_a_sweep_that_never_leaves_or_enters():
    with pytest.raises(window_figures.FigureError, match="still inside"):
        window_figures.threshold([20 * PS, 40 * PS, 60 * PS], [1, 1, 1])
    with pytest.raises(window_figures.FigureError, match="already outside"):
        window_figures.threshold([20 * PS, 40 * PS, 60 * PS], [0, 0, 0])


@pytest.mark.parametrize("errors, inside", [([], []), ([20 * PS, 30 * PS], [1]), ([20 * PS, math.nan], [1, 0]),
                                            ([-20 * PS, 30 * PS], [1, 0]), ([20 * PS, 30 * PS], [1, 0.5]),
                                            ([20 * PS, 20 * PS, 30 * PS], [1, 1, 0])])
def test_threshold_refuses_a_missing_or_garbled_sweep(errors, inside):
    with pytest.raises(window_figures.FigureError):
        window_figures.threshold(errors, inside)


# WORST
def test_widest_picks_the_largest_in_either_order():
    first = {(0, 3e9, "up"): 30 * PS, (7, 4e9, "dn"): 41 * PS}
    second = {(7, 4e9, "dn"): 30 * PS, (0, 3e9, "up"): 41 * PS}
    assert window_figures.widest(first) == (pytest.approx(41 * PS), (7, 4e9, "dn"))
    assert window_figures.widest(second) == (pytest.approx(41 * PS), (0, 3e9, "up"))


@pytest.mark.parametrize("thresholds", [{}, {(0, 3e9, "up"): math.nan}, {(0, 3e9, "up"): -30 * PS}])
def test_widest_refuses_missing_or_garbled_thresholds(thresholds):
    with pytest.raises(window_figures.FigureError):
        window_figures.widest(thresholds)


# VREG AT A FREQUENCY
LEVELS = [0.30, 0.41, 0.43, 0.55]


def band0(vreg):
    return 2e9 * np.exp(4.0 * (np.asarray(vreg) - 0.30) - 2.0 * (np.asarray(vreg) - 0.30) ** 2)


def band5(vreg):
    return band0(vreg) / 1.6 * np.exp(0.3 * (np.asarray(vreg) - 0.40))


def test_band_vreg_carries_the_band_points_along_band_0():
    points = [(0.40, float(band5(0.40))), (0.48, float(band5(0.48)))]
    target = float(band5(0.452))
    assert window_figures.band_vreg(LEVELS, band0(LEVELS), points, target, 0.30, 0.55) == pytest.approx(0.452, abs=2e-4)
    assert window_figures.band_vreg(LEVELS[::-1], band0(LEVELS)[::-1], points[::-1], target, 0.30, 0.55) == \
        pytest.approx(0.452, abs=2e-4)
    # one point moves band 0's curve by a constant, no point leaves it as it is
    one = window_figures.band_vreg(LEVELS, band0(LEVELS), points[1:], target, 0.30, 0.55)
    assert one == pytest.approx(0.452, abs=3e-3) and abs(one - 0.452) > 2e-4
    assert window_figures.band_vreg(LEVELS, band0(LEVELS), [], float(band0(0.35)), 0.30, 0.55) == \
        pytest.approx(0.35, abs=2e-4)


def test_band_vreg_is_none_outside_the_band():
    points = [(0.40, float(band5(0.40))), (0.55, float(band5(0.55)))]
    assert window_figures.band_vreg(LEVELS, band0(LEVELS), points, float(band5(0.56)), 0.30, 0.55) is None
    assert window_figures.band_vreg(LEVELS, band0(LEVELS), points, float(band5(0.29)), 0.30, 0.55) is None


@pytest.mark.parametrize("levels, frequencies, points", [
    ([0.30, 0.55], [2e9, 4e9], []), ([0.30, 0.42, 0.55], [2e9, 3e9], []), ([0.30, 0.30, 0.55], [2e9, 3e9, 4e9], []),
    ([0.30, 0.42, 0.55], [4e9, 3e9, 2e9], []), ([0.30, 0.42, 0.55], [2e9, math.nan, 4e9], []),
    ([0.30, 0.42, 0.55], [2e9, 3e9, 4e9], [(0.4, -1e9)])])
def test_band_vreg_refuses_missing_or_garbled_tuning(levels, frequencies, points):
    with pytest.raises(window_figures.FigureError):
        window_figures.band_vreg(levels, frequencies, points, 3e9, 0.30, 0.55)

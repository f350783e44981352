import numpy as np
import pytest

from orcdqs import phase_figures as figures

PERIOD = 250e-12
EVEN = np.arange(8) * PERIOD / 8


def test_even_phases_have_no_spacing_error():
    assert np.allclose(figures.spacing_errors(EVEN, PERIOD), 0, atol=1e-18)


def test_one_late_phase_lengthens_the_interval_before_it_and_shortens_the_one_after():
    rise = EVEN.copy()
    rise[3] += 2e-12
    errors = figures.spacing_errors(rise, PERIOD)
    assert errors[2] == pytest.approx(2e-12) and errors[3] == pytest.approx(-2e-12)
    assert np.allclose(np.delete(errors, [2, 3]), 0, atol=1e-18)
    # clk 7 closes on clk0 one period later
    rise = EVEN.copy()
    rise[0] += 1e-12
    errors = figures.spacing_errors(rise, PERIOD)
    assert errors[0] == pytest.approx(-1e-12) and errors[7] == pytest.approx(1e-12)


def test_spacing_refuses_edges_out_of_order_or_missing():
    with pytest.raises(figures.FigureError):
        figures.spacing_errors(EVEN[::-1], PERIOD)
    with pytest.raises(figures.FigureError):
        figures.spacing_errors(EVEN[:7], PERIOD)
    with pytest.raises(figures.FigureError):
        figures.spacing_errors(np.where(np.arange(8) == 5, np.nan, EVEN), PERIOD)
    with pytest.raises(figures.FigureError):
        figures.spacing_errors(EVEN, 0.0)


def test_duty_error_in_percent_of_the_period_with_falls_past_the_period():
    fall = EVEN + PERIOD / 2
    fall[1] += 5e-12                      # 2% of 250 ps high
    fall = np.mod(fall, PERIOD)           # the last phases fall in the next period
    errors = figures.duty_errors_pct(EVEN, fall, PERIOD)
    assert errors[1] == pytest.approx(2.0)
    assert np.allclose(np.delete(errors, 1), 0, atol=1e-9)
    fall[6] -= 10e-12                     # 4% low
    assert figures.duty_errors_pct(EVEN, fall, PERIOD)[6] == pytest.approx(-4.0)


def test_duty_refuses_a_clock_that_never_goes_high():
    with pytest.raises(figures.FigureError):
        figures.duty_errors_pct(EVEN, EVEN, PERIOD)
    with pytest.raises(figures.FigureError):
        figures.duty_errors_pct(EVEN, EVEN[:6], PERIOD)


def test_thirty_samples_of_unit_sigma_read_about_three_point_seven():
    # The worst of eight |mean| + 3 sigma over 30 samples reads above the true 3 sigma (design review R10).
    reads = [figures.worst_3sigma(np.random.default_rng(seed).normal(0.0, 1.0, (30, 8)))[0] for seed in range(200)]
    assert 3.5 < np.median(reads) < 3.9
    assert min(reads) > 2.5


def test_a_known_skew_is_found_at_its_phase_and_sign_in_either_order():
    rng = np.random.default_rng(7)
    samples = rng.normal(0.0, 0.2, (30, 8))
    samples[:, 5] -= 1.5
    value, phase, mean = figures.worst_3sigma(samples)
    assert phase == 5 and mean == pytest.approx(-1.5, abs=0.1)
    assert value == pytest.approx(1.5 + 3 * samples[:, 5].std(ddof=1), rel=0.05)
    samples[:, 5] += 1.5
    samples[:, 2] += 1.0
    value, phase, mean = figures.worst_3sigma(samples)
    assert phase == 2 and mean > 0
    assert figures.worst_3sigma(samples[:, ::-1])[1] == 5


def test_statistic_refuses_missing_or_garbled_samples():
    samples = np.zeros((30, 8))
    samples[4, 3] = np.nan
    with pytest.raises(figures.FigureError):
        figures.worst_3sigma(samples)
    with pytest.raises(figures.FigureError):
        figures.worst_3sigma(np.zeros((30, 7)))
    with pytest.raises(figures.FigureError):
        figures.worst_3sigma(np.zeros((1, 8)))
    with pytest.raises(figures.FigureError):
        figures.worst_3sigma(np.zeros(8))

import numpy as np
import pytest

from orcdqs import lock_figures as figures

PS = 1e-12


# LOCK
def test_locked_needs_sixteen_cycles_through_the_end():
    settling = [300 * PS, -120 * PS, 60 * PS]
    assert figures.locked(settling + [10 * PS] * 16) == 1
    assert figures.locked(settling + [10 * PS] * 15) == 0
    assert figures.locked([10 * PS] * 20 + [60 * PS]) == 0
    assert figures.locked([-49 * PS] * 16) == 1
    assert figures.locked([-51 * PS] + [0.0] * 16) == 1
    assert figures.locked([0.0] * 16 + [-51 * PS]) == 0


def test_phase_error_is_the_signed_mean_of_the_last_ten():
    assert figures.phase_error_ps([400 * PS] * 5 + [3 * PS] * 10) == pytest.approx(3.0)
    assert figures.phase_error_ps([-400 * PS] * 5 + [-2 * PS, -4 * PS] * 5) == pytest.approx(-3.0)
    with pytest.raises(figures.LockFigureError):
        figures.phase_error_ps([1 * PS] * 9)


def test_settled_cycles_counts_to_the_last_cycle_outside():
    tail = [-5 * PS] * 12
    assert figures.settled_cycles([100 * PS, -40 * PS, -8 * PS, -5.5 * PS] + tail, 1 * PS) == 3
    assert figures.settled_cycles([100 * PS, -40 * PS, -8 * PS, -5.5 * PS] + tail, 5 * PS) == 2
    assert figures.settled_cycles([-40 * PS, 100 * PS, -8 * PS, -5.5 * PS] + tail, 5 * PS) == 2
    assert figures.settled_cycles([-5.5 * PS, -2 * PS, -5 * PS] + tail, 1 * PS) == 2
    assert figures.settled_cycles([-4.9 * PS] + tail, 1 * PS) == 0
    # settled about a static offset, not about zero
    assert figures.settled_cycles([30 * PS] + [7 * PS] * 20, 1 * PS) == 1
    with pytest.raises(figures.LockFigureError):
        figures.settled_cycles([100 * PS] * 10 + [3 * PS] * 2, 1 * PS)
    with pytest.raises(figures.LockFigureError):
        figures.settled_cycles([100 * PS] + tail, 0.0)
    with pytest.raises(figures.LockFigureError):
        figures.settled_cycles([], 1 * PS)


# MODEL AGREEMENT
def test_model_error_takes_the_worst_cycle_in_either_order():
    transistor = np.array([100, 60, 20, -10, 0]) * PS
    early = np.array([90, 60, 20, -10, 0]) * PS
    late = np.array([100, 60, 20, -10, -30]) * PS
    assert figures.model_error_pct(transistor, early) == pytest.approx(10.0)
    assert figures.model_error_pct(transistor, late) == pytest.approx(30.0)
    assert figures.model_error_pct(transistor[::-1], late[::-1]) == pytest.approx(30.0)
    assert figures.model_error_pct(-transistor, -late) == pytest.approx(30.0)


def test_model_error_scales_by_the_transistor_run():
    transistor = np.array([50, -100, 0]) * PS
    model = np.array([50, -100, 20, 7]) * PS
    assert figures.model_error_pct(transistor, model) == pytest.approx(20.0)
    with pytest.raises(figures.LockFigureError):
        figures.model_error_pct(transistor, model[:2])
    with pytest.raises(figures.LockFigureError):
        figures.model_error_pct([0.0, 0.0], [0.0, 1 * PS])


# TRANSISTOR-ALONE RUN
def test_count_errors():
    assert figures.count_errors([14, 14, 15, 14, 13, 14], 14) == 2
    assert figures.count_errors([13, 14, 14], 14) == 1
    assert figures.count_errors([14] * 10, 14) == 0
    with pytest.raises(figures.LockFigureError):
        figures.count_errors([14, 14.5], 14)
    with pytest.raises(figures.LockFigureError):
        figures.count_errors([14, -1], 14)
    with pytest.raises(figures.LockFigureError):
        figures.count_errors([14, 14], 0)


def test_correction_sign():
    rising = [0.420, 0.421, 0.4215, 0.4216, 0.4217, 0.4217]
    falling = rising[::-1]
    assert figures.correction_ok(rising, 30 * PS) == 1
    assert figures.correction_ok(falling, 30 * PS) == 0
    assert figures.correction_ok(falling, -30 * PS) == 1
    assert figures.correction_ok(rising, -30 * PS) == 0
    assert figures.correction_ok(rising, -30 * PS, gain_sign=-1) == 1
    assert figures.correction_ok([0.42] * 6, 30 * PS) == 0
    with pytest.raises(figures.LockFigureError):
        figures.correction_ok(rising, 0.0)
    with pytest.raises(figures.LockFigureError):
        figures.correction_ok(rising[:4], 30 * PS)
    with pytest.raises(figures.LockFigureError):
        figures.correction_ok(rising, 30 * PS, gain_sign=0)


# GARBLED INPUT
@pytest.mark.parametrize("errors", [None, [], [1 * PS, float("nan")], ["a", "b"], [[1 * PS, 2 * PS]], [5.0] * 20])
def test_garbled_errors_fail(errors):
    for figure in (figures.locked, figures.phase_error_ps):
        with pytest.raises(figures.LockFigureError):
            figure(errors)
    with pytest.raises(figures.LockFigureError):
        figures.model_error_pct(errors, [1 * PS] * 20)
    with pytest.raises(figures.LockFigureError):
        figures.model_error_pct([1 * PS] * 2, errors)


@pytest.mark.parametrize("values", [None, [], [14, float("nan")], ["x"]])
def test_garbled_counts_and_vctrl_fail(values):
    with pytest.raises(figures.LockFigureError):
        figures.count_errors(values, 14)
    with pytest.raises(figures.LockFigureError):
        figures.correction_ok(values, 30 * PS)


# RESTART OF THE DIVIDER
def test_restart_counts_ring_periods_from_the_release():
    period = 285 * PS
    clocks = 0.4e-9 + period * np.arange(40)
    release = 3e-9
    first_after = clocks[clocks > release][0]
    making = first_after + 13 * period
    assert figures.restart(clocks, release, making + 80 * PS) == (14, pytest.approx(first_after), pytest.approx(80 * PS))
    # a release just past an edge leaves that edge out of the count
    assert figures.restart(clocks, first_after + 1 * PS, making + 80 * PS)[0] == 13
    assert figures.restart(clocks, release, making + period + 80 * PS)[0] == 15


def test_restart_garbled_input_fails():
    clocks = 285 * PS * np.arange(40)
    with pytest.raises(figures.LockFigureError):
        figures.restart(clocks, 3e-9, 3.1e-9)
    with pytest.raises(figures.LockFigureError):
        figures.restart(clocks[::-1], 3e-9, 8e-9)
    with pytest.raises(figures.LockFigureError):
        figures.restart(clocks, np.nan, 8e-9)
    with pytest.raises(figures.LockFigureError):
        figures.restart(None, 3e-9, 8e-9)


def test_placed_restart_at_the_same_frequency_is_the_measured_one():
    period = 285 * PS
    release, first = figures.placed_restart(0.0, 3e-9, 3.1e-9, 14, 80 * PS, 1 / period, 1 / period)
    assert release == pytest.approx(3e-9)
    assert first == pytest.approx(3.1e-9 + 13 * period + 80 * PS)


def test_placed_restart_moves_the_release_with_the_ring():
    # a ring 1% slower in the probe runs at its new frequency from the start: both its edges and the release come
    # earlier, by 1% of the time since the ring started
    f_probe, f_new = 3.465e9, 3.5e9
    release, first = figures.placed_restart(0.1e-9, 3.1e-9, 3.2e-9, 14, 70 * PS, f_probe, f_new)
    assert release == pytest.approx(0.1e-9 + 3e-9 * 0.99)
    assert first == pytest.approx(0.1e-9 + 3.1e-9 * 0.99 + 13 / f_new + 70 * PS)
    # the other way, a faster probe moves them later
    release, _ = figures.placed_restart(0.1e-9, 3.1e-9, 3.2e-9, 14, 70 * PS, f_new, f_probe)
    assert release > 3.1e-9


@pytest.mark.parametrize("case", [dict(periods=0), dict(periods=14.0), dict(frequency=0.0), dict(new_frequency=np.nan),
                                  dict(release=3.3e-9), dict(started=3.2e-9)])
def test_placed_restart_garbled_input_fails(case):
    values = dict(started=0.1e-9, release=3.1e-9, first_clock=3.2e-9, periods=14, delay=70 * PS, frequency=3.5e9,
                  new_frequency=3.5e9) | case
    with pytest.raises(figures.LockFigureError):
        figures.placed_restart(**values)


def test_start_error_is_the_first_distance_in_ps():
    assert figures.start_error_ps([-42 * PS, 10 * PS]) == pytest.approx(42)
    assert figures.start_error_ps([42 * PS, -10 * PS]) == pytest.approx(42)
    with pytest.raises(figures.LockFigureError):
        figures.start_error_ps([])
    with pytest.raises(figures.LockFigureError):
        figures.start_error_ps([42.0])

import numpy as np
import pytest

from orcdqs import power_figures as figures

PERIOD = 4e-9


def square(high, low, duty, cycles=5, step=1e-12):
    """A current of high for duty of each reference period and low for the rest, with one-step edges."""
    time = np.arange(0, cycles * PERIOD + step / 2, step)
    current = np.where((time % PERIOD) < duty * PERIOD, high, low)
    return time, current


# MEAN OVER WHOLE CYCLES
def test_square_wave_mean_known_answer():
    time, current = square(3e-3, 1e-3, 0.25)
    edges = figures.window(np.arange(6) * PERIOD, 1)
    assert figures.mean_current(time, current, edges) == pytest.approx(1.5e-3, rel=1e-3)


def test_window_between_samples_is_interpolated():
    time = np.array([0.0, 10e-9])
    current = np.array([0.0, 10e-3])
    assert figures.mean_current(time, current, [1e-9, 3e-9, 5e-9]) == pytest.approx(3e-3, rel=1e-9)


def test_window_shorter_than_two_cycles_fails():
    time, current = square(3e-3, 1e-3, 0.25)
    with pytest.raises(figures.PowerFigureError):
        figures.mean_current(time, current, [PERIOD, 2 * PERIOD])
    with pytest.raises(figures.PowerFigureError):
        figures.window(np.arange(6) * PERIOD, 0, cycles=1)
    with pytest.raises(figures.PowerFigureError):
        figures.window(np.arange(4) * PERIOD, 2)


def test_window_outside_the_run_fails():
    time, current = square(3e-3, 1e-3, 0.25, cycles=2)
    with pytest.raises(figures.PowerFigureError):
        figures.mean_current(time, current, [PERIOD, 2 * PERIOD, 3 * PERIOD])


def test_garbled_current_fails():
    time, current = square(3e-3, 1e-3, 0.25)
    current[100] = np.nan
    with pytest.raises(figures.PowerFigureError):
        figures.mean_current(time, current, [0, PERIOD, 2 * PERIOD])
    with pytest.raises(figures.PowerFigureError):
        figures.mean_current(time, current[:-1], [0, PERIOD, 2 * PERIOD])


# SHARES
def test_shares_sum_their_branches_in_milliwatts():
    time, ring = square(3e-3, 1e-3, 0.25)
    table = {"time": time, "i(a)": ring, "i(b)": np.full(time.size, 0.5e-3), "i(c)": np.full(time.size, 2e-3)}
    found = figures.shares(table, {"ring": ["i(a)"], "rest": ["i(b)", "i(c)"]}, [PERIOD, 2 * PERIOD, 3 * PERIOD], 0.7)
    assert found["ring"] == pytest.approx(0.7 * 1.5, rel=1e-3)
    assert found["rest"] == pytest.approx(0.7 * 2.5, rel=1e-9)


def test_missing_branch_column_fails():
    time, ring = square(3e-3, 1e-3, 0.25)
    table = {"time": time, "i(a)": ring}
    with pytest.raises(figures.PowerFigureError, match="i\\(b\\)"):
        figures.shares(table, {"ring": ["i(a)", "i(b)"]}, [0, PERIOD, 2 * PERIOD], 0.7)
    with pytest.raises(figures.PowerFigureError):
        figures.shares({"i(a)": ring}, {"ring": ["i(a)"]}, [0, PERIOD, 2 * PERIOD], 0.7)
    with pytest.raises(figures.PowerFigureError):
        figures.shares(table, {"ring": []}, [0, PERIOD, 2 * PERIOD], 0.7)


# LOCK
def test_phase_errors_keep_every_reference_edge_and_their_sign():
    reference = np.array([1e-9, 5e-9, 9e-9])
    errors = figures.phase_errors(reference, reference + [20e-12, -30e-12, 1.5e-9])
    assert errors == pytest.approx([20e-12, -30e-12, 1.5e-9])


@pytest.mark.parametrize("sign", [1, -1])
def test_lock_check_takes_the_worst_either_way(sign):
    assert figures.check_lock(sign * np.array([10e-12, -40e-12])) == pytest.approx(sign * -40e-12)
    assert figures.check_lock(sign * np.array([-40e-12, 10e-12])) == pytest.approx(sign * -40e-12)
    with pytest.raises(figures.PowerFigureError):
        figures.check_lock(sign * np.array([10e-12, 60e-12]))
    with pytest.raises(figures.PowerFigureError):
        figures.check_lock(sign * np.array([60e-12, 10e-12]))


def test_lock_check_without_errors_fails():
    with pytest.raises(figures.PowerFigureError):
        figures.check_lock([])
    with pytest.raises(figures.PowerFigureError):
        figures.check_lock([10e-12, np.nan])


def test_edge_counts_and_frequency():
    clocks = np.arange(1, 50) * 0.25e-9
    assert figures.edge_counts(clocks, [1.1e-9, 5.1e-9, 9.1e-9]) == [16, 16]
    assert figures.edge_counts(clocks, [1.1e-9, 4.6e-9]) == [14]
    assert figures.frequency(clocks, 1e-9, 9e-9) == pytest.approx(4e9, rel=1e-9)
    with pytest.raises(figures.PowerFigureError):
        figures.edge_counts(clocks, [1.1e-9])
    with pytest.raises(figures.PowerFigureError):
        figures.frequency(clocks, 20e-9, 30e-9)


# SETTLING
def test_cycle_means_keep_each_cycle_in_order():
    time = np.arange(0, 3 * PERIOD + 2e-12, 1e-12)
    current = np.where(time < PERIOD, -2e-3, -1e-3)
    table = {"time": time, "i(vdd)": current}
    found = figures.cycle_means(table, ["i(vdd)"], [0, PERIOD, 2 * PERIOD, 3 * PERIOD], 0.7)
    assert found == pytest.approx([-1.4, -0.7, -0.7], rel=1e-3)
    with pytest.raises(figures.PowerFigureError):
        figures.cycle_means(table, ["i(vss)"], [0, PERIOD, 2 * PERIOD], 0.7)
    with pytest.raises(figures.PowerFigureError):
        figures.cycle_means(table, ["i(vdd)"], [0, PERIOD], 0.7)


@pytest.mark.parametrize("order", [1, -1])
def test_settled_keeps_the_sign_and_fails_either_way(order):
    cycles = [1.0, 1.0 + order * 0.004]
    assert figures.settled(cycles) == pytest.approx(order * 0.004 / (1 + order * 0.002), rel=1e-9)
    with pytest.raises(figures.PowerFigureError, match="not settled"):
        figures.settled([1.0, 1.0 + order * 0.03])


def test_settled_without_two_cycles_fails():
    with pytest.raises(figures.PowerFigureError):
        figures.settled([1.0])
    with pytest.raises(figures.PowerFigureError):
        figures.settled([1.0, np.nan])
    with pytest.raises(figures.PowerFigureError):
        figures.settled([-1.0, -1.0])

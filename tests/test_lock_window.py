import pytest

from benches import lock_window
from orcdqs import window_figures

PS = 1e-12


def in_ps(errors):
    return [round(error / PS) for error in errors]


# SEARCH
def test_candidates_test_the_guess_and_a_step_either_side():
    assert in_ps(lock_window.candidates([], 31.4 * PS)) == [30, 31, 32]
    assert in_ps(lock_window.candidates([], 2 * PS)) == [10, 11, 12]


def test_candidates_widen_toward_the_side_that_missed():
    assert in_ps(lock_window.candidates([(31 * PS, 1), (32 * PS, 1)], 31 * PS)) == [33, 34, 35, 36]
    assert in_ps(lock_window.candidates([(31 * PS, 0), (32 * PS, 0)], 31 * PS)) == [27, 28, 29, 30]


def test_candidates_fill_the_bracket_and_stop_once_resolved():
    assert in_ps(lock_window.candidates([(30 * PS, 1), (35 * PS, 0)], None)) == [31, 32, 33, 34]
    assert lock_window.candidates([(33 * PS, 1), (34.1 * PS, 0)], None) == []


def test_candidates_stay_within_the_sweep():
    assert in_ps(lock_window.candidates([(11 * PS, 0)], None)) == [10]
    assert in_ps(lock_window.candidates([(58 * PS, 1)], None)) == [59, 60]


@pytest.mark.parametrize("found", [[(30 * PS, 0), (35 * PS, 1)], [(10 * PS, 0)], [(60 * PS, 1)]])
def test_candidates_refuse_a_window_that_cannot_be_resolved(found):
    with pytest.raises(window_figures.FigureError):
        lock_window.candidates(found, None)


def test_order_alternates_signs_after_a_zero_error():
    assert in_ps(lock_window.order([30 * PS, 31 * PS], [40 * PS])) == [0, 30, -40, 31]


def test_order_puts_a_zero_error_between_two_of_one_sign():
    assert in_ps(lock_window.order([], [40 * PS, 41 * PS])) == [0, -40, 0, -41]
    assert in_ps(lock_window.order([30 * PS, 31 * PS, 32 * PS], [40 * PS])) == [0, 30, -40, 31, 0, 32]

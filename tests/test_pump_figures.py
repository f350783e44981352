import numpy as np
import pytest

from orcdqs import pump_figures as figures


def pulse(rise, fall, edge=10e-12, stop=4e-9, step=0.5e-12):
    """A 0 to 0.7 V trapezoid whose 50% points are at rise and fall."""
    time = np.arange(0, stop, step)
    value = np.interp(time, [0, rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2, stop],
                      [0, 0, 0.7, 0.7, 0, 0])
    return time, value


def test_pulse_width_known_answer():
    time, value = pulse(1.0e-9, 1.1e-9)
    assert figures.pulse_width(time, value, 0.35, 0.5e-9, 2e-9) == pytest.approx(100e-12, abs=0.01e-12)


def test_pulse_width_takes_the_pulse_in_its_window():
    time, early = pulse(0.5e-9, 0.6e-9)
    _, late = pulse(2.0e-9, 2.3e-9)
    value = early + late
    assert figures.pulse_width(time, value, 0.35, 1e-9, 3e-9) == pytest.approx(300e-12, abs=0.01e-12)
    assert figures.pulse_count(time, value, 0.35, 0, 4e-9) == 2
    assert figures.pulse_count(time, value, 0.35, 1e-9, 4e-9) == 1


def test_missing_or_unfinished_pulse_fails():
    time, value = pulse(1.0e-9, 1.1e-9)
    with pytest.raises(figures.FigureError):
        figures.pulse_width(time, value, 0.35, 2e-9, 3e-9)
    with pytest.raises(figures.FigureError):
        figures.pulse_width(time, np.where(time > 1e-9, 0.7, 0.0), 0.35, 0.5e-9, 2e-9)
    with pytest.raises(ValueError):
        figures.pulse_width(time, np.where(time > 2e-9, np.nan, value), 0.35, 0.5e-9, 2e-9)


def test_overlap_worst_in_both_orders():
    assert figures.overlap([100e-12], [120e-12]) == pytest.approx((110e-12, 120e-12))
    assert figures.overlap([120e-12], [100e-12]) == pytest.approx((110e-12, 120e-12))


def test_overlap_rejects_garbled_widths():
    with pytest.raises(figures.FigureError):
        figures.overlap([], [100e-12])
    with pytest.raises(figures.FigureError):
        figures.overlap([100e-12], [np.nan])
    with pytest.raises(figures.FigureError):
        figures.overlap([100e-12], [-5e-12])


def test_net_pulse_sign():
    assert figures.net_pulse(125e-12, 105e-12) == pytest.approx(20e-12)
    assert figures.net_pulse(105e-12, 125e-12) == pytest.approx(-20e-12)
    with pytest.raises(figures.FigureError):
        figures.net_pulse(0.0, 100e-12)


def test_mean_between_known_answer():
    time = np.linspace(0, 1e-6, 1001)
    assert figures.mean_between(time, np.full_like(time, 8e-6), 0.5e-6, 0.7e-6) == pytest.approx(8e-6)
    assert figures.mean_between(time, time * 2, 0.2e-6, 0.4e-6) == pytest.approx(0.6e-6)


def test_mean_between_rejects_bad_windows():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(figures.FigureError):
        figures.mean_between(time, np.ones_like(time), 0.9e-6, 1.2e-6)
    with pytest.raises(figures.FigureError):
        figures.mean_between(time, np.ones_like(time), 0.5e-6, 0.4e-6)
    with pytest.raises(figures.FigureError):
        figures.mean_between(time, np.full_like(time, np.nan), 0.1e-6, 0.2e-6)


def test_mismatch_known_answer_in_both_orders():
    assert figures.mismatch_pct(8.0e-6, -7.9e-6) == pytest.approx(100 * 0.1 / 7.95)
    assert figures.mismatch_pct(7.9e-6, -8.0e-6) == pytest.approx(100 * 0.1 / 7.95)
    assert figures.mismatch_pct(8.0e-6, -4.0e-6) == pytest.approx(100 * 4 / 6)


def test_mismatch_rejects_swapped_or_missing_currents():
    with pytest.raises(figures.FigureError):
        figures.mismatch_pct(-8.0e-6, 7.9e-6)
    with pytest.raises(figures.FigureError):
        figures.mismatch_pct(8.0e-6, 7.9e-6)
    with pytest.raises(figures.FigureError):
        figures.mismatch_pct(0.0, -7.9e-6)
    with pytest.raises(figures.FigureError):
        figures.mismatch_pct(np.nan, -7.9e-6)


def test_worst_magnitude_in_both_orders():
    assert figures.worst_magnitude([-3e-10, 2e-10]) == pytest.approx(3e-10)
    assert figures.worst_magnitude([2e-10, -3e-10]) == pytest.approx(3e-10)
    with pytest.raises(figures.FigureError):
        figures.worst_magnitude([])
    with pytest.raises(figures.FigureError):
        figures.worst_magnitude([1e-10, np.inf])


def test_single_edge_known_answer_and_count():
    time, value = pulse(1.0e-9, 1.1e-9)
    assert figures.single_edge(time, value, 0.35, 0.5e-9, 2e-9) == pytest.approx(1.0e-9, abs=0.01e-12)
    with pytest.raises(figures.FigureError):
        figures.single_edge(time, value, 0.35, 2e-9, 3e-9)
    _, late = pulse(1.5e-9, 1.6e-9)
    with pytest.raises(figures.FigureError):
        figures.single_edge(time, value + late, 0.35, 0.5e-9, 2e-9)


# CHARGE OF ONE COMPARISON
def pulses(up_width, down_width, up=7e-6, down=7e-6, extra=0.0):
    """An up and a down pulse from 1 ns, sampled every 0.1 ps, with an extra charge spread over 10 ps after them."""
    time = np.arange(0, 4e-9, 0.1e-12)
    current = up * ((time >= 1e-9) & (time < 1e-9 + up_width)) - down * ((time >= 1e-9) & (time < 1e-9 + down_width))
    current += extra / 10e-12 * ((time >= 2e-9) & (time < 2.01e-9))
    return time, current


def test_charge_known_answer():
    time, current = pulses(150e-12, 100e-12, extra=30e-18)
    assert figures.charge(time, current, 0.5e-9, 3e-9) == pytest.approx(7e-6 * 50e-12 + 30e-18, rel=2e-3)


@pytest.mark.parametrize("error", [40e-12, -40e-12])
def test_charge_at_zero_error_takes_the_widened_side_off(error):
    # up 8 uA and down 6 uA differ, so taking the wrong side off would miss by 80 aC
    up, down, extra, overlap = 8e-6, 6e-6, 25e-18, 100e-12
    time, current = pulses(overlap + max(error, 0), overlap + max(-error, 0), up, down, extra)
    cycle = figures.charge(time, current, 0.5e-9, 3e-9)
    expected = (up - down) * overlap + extra
    assert figures.charge_at_zero_error(cycle, error, up, down) == pytest.approx(expected, rel=1e-2)


def test_charge_at_zero_error_rejects_garbled_input():
    with pytest.raises(figures.FigureError):
        figures.charge_at_zero_error(1e-16, 300e-12, 7e-6, 7e-6)
    with pytest.raises(figures.FigureError):
        figures.charge_at_zero_error(float("nan"), 10e-12, 7e-6, 7e-6)
    with pytest.raises(figures.FigureError):
        figures.charge_at_zero_error(1e-16, 10e-12, -7e-6, 7e-6)
    with pytest.raises(figures.FigureError):
        figures.charge(np.array([0.0, 1e-9]), np.array([1.0, 1.0]), 0.0, 2e-9)


def complement(rise, fall, edge=10e-12, stop=4e-9, step=0.5e-12):
    """The low pulse of a complement: 0.7 V but for a dip whose 50% points are at rise (its fall) and fall."""
    time, value = pulse(rise, fall, edge, stop, step)
    return time, 0.7 - value


def test_complement_skew_known_answer_in_both_orders():
    time, up = pulse(1.000e-9, 1.120e-9)
    _, late = complement(1.003e-9, 1.118e-9)
    _, early = complement(0.996e-9, 1.125e-9)
    assert figures.complement_skew(time, up, late, 0.35, 0.5e-9, 2e-9) == pytest.approx((-3e-12, 2e-12), abs=0.01e-12)
    assert figures.complement_skew(time, up, early, 0.35, 0.5e-9, 2e-9) == pytest.approx((4e-12, -5e-12), abs=0.01e-12)


def test_complement_skew_rejects_missing_or_garbled_edges():
    time, up = pulse(1.0e-9, 1.12e-9)
    _, down = complement(1.0e-9, 1.12e-9)
    with pytest.raises(figures.FigureError):
        figures.complement_skew(time, up, np.full_like(time, 0.7), 0.35, 0.5e-9, 2e-9)
    with pytest.raises(figures.FigureError):
        figures.complement_skew(time, up, down, 0.35, 0.5e-9, 1.05e-9)
    with pytest.raises(figures.FigureError):
        figures.complement_skew(time, up, 0.7 - up, 0.35, 1.5e-9, 3e-9)
    _, far = complement(1.2e-9, 1.3e-9)
    with pytest.raises(figures.FigureError):
        figures.complement_skew(time, up, far, 0.35, 0.5e-9, 2e-9)
    with pytest.raises(ValueError):
        figures.complement_skew(time, up, np.where(time > 1.1e-9, np.nan, down), 0.35, 0.5e-9, 2e-9)

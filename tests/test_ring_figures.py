import numpy as np
import pytest

from orcdqs import ring_figures as figures


def square(time, frequency, start=0.0, high=0.7):
    return np.where(np.sin(2 * np.pi * frequency * (time - start)) > 0, high, 0.0)


# BAND OVERLAP
def test_overlap_known_answer():
    f_vlow = [3.0e9, 2.7e9, 2.5e9]
    f_vhigh = [5.0e9, 3.3e9, 2.9e9]
    assert figures.band_overlaps(f_vlow, f_vhigh) == pytest.approx([10.0, 100 * 0.2 / 2.7])
    assert figures.overlap_min(f_vlow, f_vhigh) == pytest.approx(100 * 0.2 / 2.7)


def test_overlap_takes_the_worst_in_either_order():
    assert figures.overlap_min([3.0e9, 2.0e9, 1.0e9], [4.0e9, 3.3e9, 2.04e9]) == pytest.approx(2.0)
    assert figures.overlap_min([3.0e9, 2.0e9, 1.0e9], [4.0e9, 3.06e9, 2.2e9]) == pytest.approx(2.0)


def test_gap_between_bands_is_negative():
    assert figures.overlap_min([3.0e9, 2.0e9], [4.0e9, 2.7e9]) == pytest.approx(-10.0)


def test_overlap_rejects_bad_input():
    with pytest.raises(figures.FigureError):
        figures.overlap_min([3.0e9, 2.0e9], [4.0e9])
    with pytest.raises(figures.FigureError):
        figures.overlap_min([3.0e9, np.nan], [4.0e9, 3.0e9])
    with pytest.raises(figures.FigureError):
        figures.overlap_min([3.0e9], [4.0e9])
    with pytest.raises(figures.FigureError):
        figures.overlap_min([], [])


# BAND RATIO AND GAIN
def test_band_ratio_known_answer():
    f0 = 4.0e9
    bands = np.arange(8)
    assert figures.band_ratios(f0 / (1 + bands / 8)) == pytest.approx(bands / 8)


def test_band_ratio_rejects_zero():
    with pytest.raises(figures.FigureError):
        figures.band_ratios([4.0e9, 0.0])


def test_kvco_over_f_known_answer_and_sign():
    f_minus = np.array([3.5e9, 2.0e9])
    f_plus = f_minus * np.exp(4.0 * 0.01)
    assert figures.kvco_over_f(f_minus, f_plus, 0.42, 0.43) == pytest.approx([4.0, 4.0])
    assert figures.kvco_over_f(f_plus, f_minus, 0.42, 0.43) == pytest.approx([-4.0, -4.0])


def test_kvco_over_f_rejects_bad_input():
    with pytest.raises(figures.FigureError):
        figures.kvco_over_f([3.5e9], [3.6e9], 0.43, 0.42)
    with pytest.raises(figures.FigureError):
        figures.kvco_over_f([3.5e9, 3.0e9], [3.6e9], 0.42, 0.43)


# WINDOWED FREQUENCY
def test_window_frequency_known_answer():
    time = np.arange(0, 10e-9, 1e-12)
    value = np.where(time < 5e-9, square(time, 2e9), square(time, 4e9))
    assert figures.window_frequency(time, value, 0.35, 0.1e-9, 4.9e-9, 0.07, 0.63) == pytest.approx(2e9, rel=1e-3)
    assert figures.window_frequency(time, value, 0.35, 5.1e-9, 9.9e-9, 0.07, 0.63) == pytest.approx(4e9, rel=1e-3)


def test_window_frequency_fails_without_swing_or_edges():
    time = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(figures.FigureError):
        figures.window_frequency(time, 0.3 + 0.1 * square(time, 4e9), 0.35, 0, 4e-9, 0.07, 0.63)
    with pytest.raises(figures.FigureError):
        figures.window_frequency(time, square(time, 4e9), 0.35, 0.05e-9, 0.3e-9, 0.07, 0.63)
    with pytest.raises(figures.FigureError):
        figures.window_frequency(time, square(time, 4e9), 0.35, 5e-9, 6e-9, 0.07, 0.63)


# START-UP
def test_start_time_known_answer():
    period = 250e-12
    early = np.array([1.0e-9, 1.4e-9, 1.7e-9])
    steady = 1.9e-9 + period * np.arange(20)
    edges = np.concatenate([early, steady])
    assert figures.start_time(edges, 0.2e-9, period) == pytest.approx(1.7e-9)


def test_start_time_ignores_edges_before_enable():
    period = 250e-12
    edges = period * np.arange(40)
    assert figures.start_time(edges, 1.05e-9, period) == pytest.approx(1.25e-9 - 1.05e-9)


def test_start_time_fails_when_the_ring_does_not_settle():
    edges = 1e-9 + np.cumsum(np.full(30, 300e-12))
    with pytest.raises(figures.FigureError):
        figures.start_time(edges, 0.2e-9, 250e-12)
    with pytest.raises(figures.FigureError):
        figures.start_time([], 0.2e-9, 250e-12)


# REGULATOR STEP
def test_final_period_takes_the_last_periods():
    edges = np.concatenate([np.cumsum(np.full(20, 300e-12)), 6e-9 + np.cumsum(np.full(12, 250e-12))])
    assert figures.final_period(edges) == pytest.approx(250e-12)
    assert figures.final_period(edges, count=15) == pytest.approx((3 * 300e-12 + 12 * 250e-12) / 15)


def test_final_period_fails_on_short_or_garbled_edges():
    with pytest.raises(figures.FigureError):
        figures.final_period(np.arange(5) * 250e-12)
    with pytest.raises(figures.FigureError):
        figures.final_period(np.append(np.arange(12) * 250e-12, np.nan))
    with pytest.raises(figures.FigureError):
        figures.final_period(np.arange(12)[::-1] * 250e-12)


def test_step_pole_known_answer_both_directions():
    time = np.arange(0, 20e-9, 1e-12)
    tau = 1 / (2 * np.pi * 150e6)
    rising = 0.42 + 0.01 * (1 - np.exp(-np.clip(time - 2e-9, 0, None) / tau))
    falling = 0.43 - 0.01 * (1 - np.exp(-np.clip(time - 2e-9, 0, None) / tau))
    assert figures.step_pole(time, rising, 2e-9, 0.42, 0.43) == pytest.approx(150e6, rel=1e-2)
    assert figures.step_pole(time, falling, 2e-9, 0.43, 0.42) == pytest.approx(150e6, rel=1e-2)


def test_step_pole_fails_without_a_response():
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(figures.FigureError):
        figures.step_pole(time, np.full(time.size, 0.42), 1e-9, 0.42, 0.43)
    with pytest.raises(figures.FigureError):
        figures.step_pole(time, np.full(time.size, 0.42), 1e-9, 0.42, 0.42)


# PERIODS OF EIGHT PHASES
def phases(time, frequency, count=8):
    return [square(time, frequency, start=k / (count * frequency)) for k in range(count)]


def test_window_edges_falling():
    time = np.arange(0, 4e-9, 1e-12)
    rising = figures.window_edges(time, square(time, 1e9), 0.35, 0.1e-9, 3.9e-9, 0.07, 0.63)
    falling = figures.window_edges(time, square(time, 1e9), 0.35, 0.1e-9, 3.9e-9, 0.07, 0.63, rising=False)
    assert rising == pytest.approx([1e-9, 2e-9, 3e-9], abs=2e-12)
    assert falling == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9], abs=2e-12)


def test_phase_periods_known_answer():
    time = np.arange(0, 3e-9, 1e-12)
    found = figures.phase_periods(time, phases(time, 4e9), 0.35, 1.01e-9, 1.35e-9, 0.07, 0.63)
    # a phase falls as the opposite one rises, so each start comes twice
    assert [start for start, _ in found] == pytest.approx(np.repeat([1.03125e-9, 1.0625e-9, 1.09375e-9], 2), abs=2e-12)
    assert [end - start for start, end in found] == pytest.approx(np.full(6, 0.25e-9), rel=1e-2)


def test_phase_periods_earliest_first_in_either_order():
    time = np.arange(0, 3e-9, 1e-12)
    waves = phases(time, 4e9)
    forward = figures.phase_periods(time, waves, 0.35, 1.01e-9, 1.5e-9, 0.07, 0.63)
    backward = figures.phase_periods(time, waves[::-1], 0.35, 1.01e-9, 1.5e-9, 0.07, 0.63)
    assert forward == backward
    assert [start for start, _ in forward] == sorted(start for start, _ in forward)


def test_phase_periods_fail_without_a_period_or_swing():
    time = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(figures.FigureError):
        figures.phase_periods(time, phases(time, 4e9), 0.35, 1.01e-9, 1.2e-9, 0.07, 0.63)
    with pytest.raises(figures.FigureError):
        figures.phase_periods(time, phases(time, 4e9) + [np.full(time.size, 0.3)], 0.35, 1.01e-9, 1.5e-9, 0.07, 0.63)
    with pytest.raises(figures.FigureError):
        figures.phase_periods(time, [], 0.35, 1.01e-9, 1.5e-9, 0.07, 0.63)


# MEAN OVER A PERIOD
def test_period_mean_of_a_pulse_whatever_the_step():
    time = np.arange(0, 4e-9, 7e-12)
    pulse = np.where((time % 1e-9) < 0.25e-9, 2e-3, 0.0)
    assert figures.period_mean(time, pulse, 1.1e-9, 2.1e-9) == pytest.approx(0.5e-3, rel=2e-2)
    assert figures.period_mean(time, 0.42 + 0.01 * time / 4e-9, 0.0, 2e-9) == pytest.approx(0.4225)


def test_period_mean_rejects_bad_input():
    time = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(figures.FigureError):
        figures.period_mean(time, np.ones(time.size), 3e-9, 5e-9)
    with pytest.raises(figures.FigureError):
        figures.period_mean(time, np.ones(time.size), 2e-9, 1e-9)
    with pytest.raises(figures.FigureError):
        figures.period_mean(time, np.full(time.size, np.nan), 1e-9, 2e-9)


# RING BENCH SCHEDULE AND DECK
def test_oscillator_without_its_regulator():
    from benches import ring
    text = (ring.spice.ROOT / "spice" / "oscillator.sp").read_text()
    clocks = ring.without_regulator(text)
    assert "xldo" not in clocks.lower()
    assert ".subckt ring_clocks vctrl en " in clocks and ".ends ring_clocks" in clocks
    assert len(clocks.splitlines()) == len(text.splitlines()) - 1
    with pytest.raises(ring.spice.SimulationError):
        ring.without_regulator(clocks)
    with pytest.raises(ring.spice.SimulationError):
        ring.without_regulator(text.replace("xldo vctrl", "xldo vctrl en vreg vdd vss ldo\nxldo vctrl"))


def test_schedule_windows_hold_a_period_and_follow_each_other():
    from benches import ring
    period = {ring.VLOW: 0.5e-9, ring.VHIGH: 0.15e-9}
    windows = ring.schedule(ring.sweep_pairs(ring.EDGE_LEVELS), lambda band, level: period[level] * (1 + band / 8))
    assert [band for band, *_ in windows] == list(range(8)) + list(range(7, -1, -1))
    assert [level for _, level, *_ in windows] == [ring.VLOW] * 8 + [ring.VHIGH] * 8
    for previous, window in zip(windows, windows[1:]):
        assert window[2] == pytest.approx(previous[4])
    for band, level, begin, measure_from, stop in windows:
        assert stop - measure_from >= (1 + 1 / 8) * period[level] * (1 + band / 8)
    assert windows[0][3] - windows[0][2] == pytest.approx(ring.START_SETTLE * 0.5e-9)
    assert windows[8][3] - windows[8][2] > period[ring.VHIGH] * (1 + 7 / 8)


def test_sweep_runs_the_bands_up_and_down_and_the_edge_levels_first():
    from benches import ring
    every = ring.sweep_pairs(ring.ALL_LEVELS)
    edges = ring.sweep_pairs(ring.EDGE_LEVELS)
    assert len(every) == 32 and len(edges) == 16
    assert every[:16] == edges
    assert [band for band, _ in every] == (list(range(8)) + list(range(7, -1, -1))) * 2
    assert {level for _, level in every} == {ring.VLOW, ring.VMID - ring.STEP, ring.VMID + ring.STEP, ring.VHIGH}
    # a level change keeps the band, so the code changes by one band at most from window to window
    assert all(abs(a[0] - b[0]) <= 1 for a, b in zip(every, every[1:]))


def test_split_ends_both_runs_together():
    from benches import ring
    pairs = [(0, ring.VLOW)] * 16
    periods = lambda band, level: 0.3e-9
    first, second = ring.split(pairs, periods, 0.0)
    assert (len(first), len(second)) == (8, 8)
    window = ring.schedule(pairs[:2], periods)[1][4] - ring.schedule(pairs[:1], periods)[0][4]
    first, second = ring.split(pairs, periods, 4 * window)
    assert (len(first), len(second)) == (10, 6)
    first, second = ring.split(pairs, periods, -4 * window)
    assert (len(first), len(second)) == (6, 10)
    assert ring.split(pairs[:2], periods, 0.0) == (pairs[:1], pairs[1:2])


# TUNING SHIFT TO THE REGULATOR'S OUTPUT
def tuning(levels, slope=4.0, f0=3e9):
    vreg = {(0, level): level + 0.004 for level in levels}
    found = {key: (f0 * np.exp(slope * (value - 0.41)), 1e-4) for key, value in vreg.items()}
    return found, vreg


def test_tuning_shift_known_answer_and_sign():
    found, vreg = tuning([0.30, 0.41, 0.43, 0.55])
    assert figures.tuning_shift(found, vreg, (0, 0.41), vreg[0, 0.41] + 1e-3) == pytest.approx(0.004)
    assert figures.tuning_shift(found, vreg, (0, 0.55), vreg[0, 0.55] - 2e-3) == pytest.approx(-0.008)


def test_tuning_shift_takes_the_nearest_level_in_either_order():
    levels = [0.30, 0.41, 0.43, 0.55]
    found, vreg = tuning(levels)
    found[0, 0.30] = (found[0, 0.30][0] * 0.5, 1e-4)
    for order in (levels, levels[::-1]):
        ordered = {(0, level): found[0, level] for level in order}
        assert figures.tuning_shift(ordered, vreg, (0, 0.43), vreg[0, 0.43] + 1e-3) == pytest.approx(0.004)
        assert figures.tuning_shift(ordered, vreg, (0, 0.41), vreg[0, 0.41] + 1e-3) == pytest.approx(0.004)


def test_tuning_shift_needs_a_second_level():
    found, vreg = tuning([0.41])
    with pytest.raises(figures.FigureError):
        figures.tuning_shift(found, vreg, (0, 0.41), 0.415)

import numpy as np
import pytest

from orcdqs import divider_figures as figures

CLOCK = np.arange(400) * 1.0


def outputs(*periods, start=10.4):
    return start + np.concatenate([[0.0], np.cumsum(periods)])


def test_counts_of_known_periods():
    assert list(figures.cycle_counts(CLOCK, outputs(12, 13, 16))) == [12, 13, 16]


def test_an_edge_on_a_clock_edge_belongs_to_the_period_that_it_ends():
    assert list(figures.cycle_counts(CLOCK, [10.0, 22.0, 34.0])) == [12, 12]
    assert list(figures.cycle_counts(CLOCK, [9.999, 22.0, 34.001])) == [13, 12]


def test_counts_reject_garbled_edges():
    with pytest.raises(figures.FigureError):
        figures.cycle_counts(CLOCK, [10.4])
    with pytest.raises(figures.FigureError):
        figures.cycle_counts(CLOCK, [22.4, 10.4])
    with pytest.raises(figures.FigureError):
        figures.cycle_counts(CLOCK, [10.4, np.nan])
    with pytest.raises(figures.FigureError):
        figures.cycle_counts(CLOCK[:20], [10.4, 22.4, 34.4])


def test_edges_while_high_samples_before_the_edge_moves_it():
    time = np.array([0.0, 1.0, 1.1, 3.0, 3.1, 9.0])
    load = np.array([0.0, 0.0, 0.7, 0.7, 0.0, 0.0])
    assert list(figures.edges_while_high([0.5, 2.0, 4.0], time, load, 0.35)) == [2.0]
    with pytest.raises(figures.FigureError):
        figures.edges_while_high([0.5, 2.0], time, load[:-1], 0.35)


def test_in_force_takes_the_last_change_before():
    changes = [(10.0, 16), (20.0, 13)]
    assert [figures.in_force(changes, 12, when) for when in (5.0, 10.0, 15.0, 25.0)] == [12, 16, 16, 13]


def run_of(periods):
    """Edges, counts and reloads of a run whose reload comes 4 cycles before each period."""
    edges = outputs(*periods)
    return edges, figures.cycle_counts(CLOCK, edges), edges - 4.2


def test_a_clean_run_has_no_errors():
    edges, counts, reloads = run_of([12, 12, 12])
    assert figures.check_periods(edges, counts, reloads, [], 12, 0.03) == (0, 0, 3)


def test_a_wrong_period_far_from_a_change_is_a_ratio_error():
    edges, counts, reloads = run_of([12, 13, 12, 12, 16, 16])
    change = [(edges[3] + 1.0, 16)]
    assert figures.check_periods(edges, counts, reloads, change, 12, 0.03) == (1, 0, 6)


def test_the_change_must_land_at_the_next_reload():
    edges, counts, reloads = run_of([12, 12, 16, 16])
    change = [(reloads[2] - 0.5, 16)]
    assert figures.check_periods(edges, counts, reloads, change, 12, 0.03) == (0, 0, 4)
    late = [(reloads[1] - 0.5, 16)]
    assert figures.check_periods(edges, counts, reloads, late, 12, 0.03) == (0, 1, 4)
    early = [(reloads[3] - 0.5, 16)]
    assert figures.check_periods(edges, counts, reloads, early, 12, 0.03) == (0, 1, 4)


def test_a_long_last_period_of_the_old_n_is_a_switch_error():
    edges, counts, reloads = run_of([16, 16, 17, 13, 13])
    change = [(edges[2] + 2.0, 13)]
    assert figures.check_periods(edges, counts, reloads, change, 16, 0.03) == (0, 1, 5)


def test_a_change_at_the_reload_may_land_there_or_at_the_next():
    change_time = outputs(12, 12)[2] - 4.2
    for periods in ([12, 12, 16, 16], [12, 12, 12, 16]):
        edges, counts, reloads = run_of(periods)
        assert figures.check_periods(edges, counts, reloads, [(change_time, 16)], 12, 0.03) == (0, 0, 4)
    edges, counts, reloads = run_of([12, 12, 20, 16])
    assert figures.check_periods(edges, counts, reloads, [(change_time, 16)], 12, 0.03) == (0, 1, 4)


def test_check_rejects_missing_or_garbled_input():
    edges, counts, reloads = run_of([12, 12])
    with pytest.raises(figures.FigureError):
        figures.check_periods(edges, counts[:1], reloads, [], 12, 0.03)
    with pytest.raises(figures.FigureError):
        figures.check_periods(edges, counts, reloads + 5.0, [], 12, 0.03)
    with pytest.raises(figures.FigureError):
        figures.check_periods(edges, counts, reloads, [(30.0, 16), (20.0, 13)], 12, 0.03)
    with pytest.raises(figures.FigureError):
        figures.check_periods(edges, counts, reloads, [], 12, -1.0)


def test_restart_count_of_the_right_edge():
    assert figures.restart_counts(CLOCK, [9.6, 40.6], [21.06, 33.06, 54.06], [38.0, 70.0]) == [12, 14]


def test_restart_count_of_an_early_or_late_edge():
    assert figures.restart_counts(CLOCK, [9.6], [20.06], [38.0]) == [11]
    assert figures.restart_counts(CLOCK, [9.6], [22.06], [38.0]) == [13]


def test_restart_counts_an_edge_on_a_clock_edge_with_it():
    assert figures.restart_counts(CLOCK, [9.6], [22.0], [38.0]) == [13]
    assert figures.restart_counts(CLOCK, [9.999], [22.0], [38.0]) == [13]


def test_restart_fails_without_an_edge_before_the_end():
    with pytest.raises(figures.FigureError):
        figures.restart_counts(CLOCK, [9.6, 40.6], [21.06, 33.06], [38.0, 70.0])
    with pytest.raises(figures.FigureError):
        figures.restart_counts(CLOCK, [9.6], [40.06], [38.0])


def test_restart_rejects_garbled_input():
    with pytest.raises(figures.FigureError):
        figures.restart_counts(CLOCK, [9.6, 40.6], [21.06, 54.06], [38.0])
    with pytest.raises(figures.FigureError):
        figures.restart_counts(CLOCK, [9.6], [21.06], [5.0])
    with pytest.raises(figures.FigureError):
        figures.restart_counts(CLOCK[15:], [9.6], [21.06], [38.0])
    with pytest.raises(figures.FigureError):
        figures.restart_counts(CLOCK, [np.nan], [21.06], [38.0])


def test_restart_errors_name_each_n_once():
    restarts = [(12, 12), (13, 13), (14, 13), (14, 14), (15, 16), (16, 16), (12, 12)]
    assert figures.restart_errors(restarts, (12, 13, 14, 15, 16)) == [14, 15]
    assert figures.restart_errors(restarts[::-1], (12, 13, 14, 15, 16)) == [14, 15]


def test_restart_errors_need_every_n():
    with pytest.raises(figures.FigureError):
        figures.restart_errors([(12, 12), (13, 13), (14, 14), (15, 15)], (12, 13, 14, 15, 16))


def test_worst_restart_is_the_count_furthest_from_n():
    assert figures.worst_restart([(14, 14), (14, 16), (14, 13)], 14) == 16
    assert figures.worst_restart([(14, 13), (14, 14), (14, 16)], 14) == 16
    assert figures.worst_restart([(14, 15), (14, 13)], 14) == 13
    assert figures.worst_restart([(14, 14), (13, 6)], 14) == 14
    with pytest.raises(figures.FigureError):
        figures.worst_restart([(13, 13)], 14)


# THE DIVIDER BENCHES' PLANS
def test_divider_plan_counts_every_n_at_both_frequencies():
    from benches import divider

    runs = divider.plan()
    assert sum(divider.Stimulus(run).periods for run in runs) >= 100
    fast = [run for run in runs if run.frequency == divider.FAST]
    assert sorted(segment.n for run in fast for segment in run.segments) == sorted(divider.N_VALUES)
    assert all(not segment.changes for run in fast for segment in run.segments)
    slow = [run for run in runs if run.frequency == divider.SLOW]
    visited = {n for run in slow for segment in run.segments for n in (segment.n, *(c[0] for c in segment.changes))}
    assert visited == set(divider.N_VALUES)
    stops = [divider.Stimulus(run).stop for run in fast]
    assert stops == sorted(stops, reverse=True)


def test_switch_plan_moves_s_to_and_from_zero_with_and_without_p():
    from benches import divider, divider_switch

    runs = divider_switch.plan()
    assert all(run.frequency == divider.FAST for run in runs)
    pairs = []
    for segment in (segment for run in runs for segment in run.segments):
        old = segment.n
        for new, _, _ in segment.changes:
            pairs.append((old, new))
            old = new
    assert {new for _, new in pairs} == set(divider.N_VALUES)
    to_zero = [(old, new) for old, new in pairs if old % 4 and new % 4 == 0]
    from_zero = [(old, new) for old, new in pairs if old % 4 == 0 and new % 4]
    for moves in (to_zero, from_zero):
        assert any(old // 4 == new // 4 for old, new in moves)
        assert any(old // 4 != new // 4 for old, new in moves)
    assert (15, 16) in pairs and (16, 15) in pairs


def test_switch_changes_reach_separate_periods_on_both_sides_of_the_reload():
    from benches import divider, divider_switch

    for run in divider_switch.plan():
        stimulus = divider.Stimulus(run)
        for segment in run.segments:
            reloads = [reload for _, reload, _ in segment.changes]
            assert min(reloads) >= 3 and min(b - a for a, b in zip(reloads, reloads[1:])) >= 2
            cycles = [offset * run.frequency for _, _, offset in segment.changes]
            window = divider.WINDOW * run.frequency
            assert any(0 < cycle <= window for cycle in cycles) and any(-window <= cycle < 0 for cycle in cycles)
            assert any(cycle > window for cycle in cycles) and any(cycle < -window for cycle in cycles)
        times = [when for *_, planned in stimulus.segments for when, _ in planned]
        assert times == sorted(times)

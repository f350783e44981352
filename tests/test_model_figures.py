import math

import numpy as np
import pytest

from orcdqs import loop, model_figures as mf

VCTRL = np.linspace(0.30, 0.55, 5)
COUNTS = {"HOLD_CLOSE_CYCLES": 2, "REG_START_CYCLES": 6, "LOCK_CYCLES": 16, "WINDOW_SYNC_CYCLES": 2}


LADDER = [4.6, 4.3, 4.0, 3.7, 3.45, 3.2, 3.0, 2.8]


def parameters(**changes):
    values = dict(icp_up=8e-6, icp_down=8e-6, r=4.05e3, c1=69.8e-12, c2=1.79e-12, tuning_vreg=VCTRL,
                  tuning_frequency=3.5e9 + 15e9 * (VCTRL - 0.42), w_reg=2 * math.pi * 500e6, tau_div=70e-12, n=14)
    values.update(changes)
    return loop.Parameters(**values)


# BAND SEARCH
def test_candidates_keep_neighbours_that_lock_in_the_window():
    curves = {band: loop.TuningCurve(VCTRL, f * (0.6 + 0.8 * (VCTRL - 0.30) / 0.25))
              for band, f in enumerate(np.array(LADDER) * 1e9)}
    assert mf.candidate_bands(curves, 3.5e9, 4, (0.30, 0.55)) == [3, 4, 5]
    # band 1 spans 2.58 to 6.02 GHz, band 0 2.76 to 6.44 GHz
    assert mf.candidate_bands(curves, 2.6e9, 7, (0.30, 0.55)) == [6, 7]
    assert mf.candidate_bands(curves, 6.0e9, 0, (0.30, 0.55)) == [0, 1]
    assert mf.candidate_bands(curves, 6.3e9, 0, (0.30, 0.55)) == [0]
    with pytest.raises(mf.ModelFigureError):
        mf.candidate_bands(curves, 3.5e9, 9, (0.30, 0.55))


# BANDWIDTH AND PEAKING
def test_extremes_pick_the_worst_in_both_orders():
    figures = {(12, 5): (5.5e6, 1.19), (14, 4): (7.0e6, 0.9), (16, 2): (7.8e6, 0.7)}
    for ordered in (figures, dict(reversed(list(figures.items())))):
        (least, at_least), (most, at_most), (peak, at_peak) = mf.extremes(ordered)
        assert (least, at_least) == (5.5e6, (12, 5))
        assert (most, at_most) == (7.8e6, (16, 2))
        assert (peak, at_peak) == (1.19, (12, 5))


def test_extremes_of_nothing_or_garbage_fail():
    with pytest.raises(mf.ModelFigureError):
        mf.extremes({})
    with pytest.raises(mf.ModelFigureError):
        mf.extremes({(14, 3): (float("nan"), 1.0)})
    with pytest.raises(mf.ModelFigureError):
        mf.extremes({(14, 3): (-7e6, 1.0)})


def test_loop_figures_grow_with_pump_current():
    narrow = mf.loop_figures(parameters())
    wide = mf.loop_figures(parameters(icp_up=16e-6, icp_down=16e-6))
    assert 3e6 < narrow[0] < wide[0]
    # one unit of current in place of fourteen: the icode fault's N = 16 case
    assert mf.loop_figures(parameters(icp_up=8e-6 / 14, icp_down=8e-6 / 14))[0] < narrow[0] / 5
    with pytest.raises(mf.ModelFigureError):
        mf.loop_figures({"icp_up": 8e-6})


# STANDBY
def test_droop_known_answer_and_sign():
    assert mf.droop(1e-9, 10e-12, 10e-6) == pytest.approx(1e-3, rel=1e-12)
    assert mf.droop(-1e-9, 10e-12, 10e-6) == pytest.approx(-1e-3, rel=1e-12)
    with pytest.raises(mf.ModelFigureError):
        mf.droop(1e-9, 0.0, 10e-6)
    with pytest.raises(mf.ModelFigureError):
        mf.droop(None, 10e-12, 10e-6)


def test_shared_voltage_known_answer():
    # 70 pF at 0.410 V and 2 pF at 0.390 V hold 29.48 pC over 72 pF
    assert mf.shared_voltage(0.410, 70e-12, 0.390, 2e-12) == pytest.approx(29.48e-12 / 72e-12, abs=1e-12)
    assert mf.shared_voltage(0.390, 2e-12, 0.410, 70e-12) == pytest.approx(0.390 + 0.020 * 70 / 72, abs=1e-12)


def test_long_standby_cycles_known_answer():
    # 1.4 nA out of C1 and 0.04 nA out of vctrl over 72 pF droop 20 mV/ms, so 10 mV takes 0.5 ms
    assert mf.long_standby_cycles(1.4e-9, 0.04e-9, 70e-12, 2e-12, 10e-3, 250e6) == 125000
    assert mf.long_standby_cycles(-1.4e-9, -0.04e-9, 70e-12, 2e-12, -10e-3, 250e6) == 125000
    # currents in opposite directions cancel in part
    assert mf.long_standby_cycles(1.44e-9, -0.72e-9, 70e-12, 2e-12, 10e-3, 250e6) == 250000
    with pytest.raises(mf.ModelFigureError):
        mf.long_standby_cycles(0.0, 0.0, 70e-12, 2e-12, 10e-3, 250e6)


# WAKE AND RESTART
def test_wake_time_known_answer():
    periods = [400e-12, 330e-12, 300e-12, 290e-12, 286.5e-12] + [285.7e-12] * 12
    edges = 2e-9 + 0.5e-9 + np.concatenate([[0.0], np.cumsum(periods)])
    wake, frequency = mf.wake_time(edges, 2e-9, 0.005)
    # the period of 286.5 ps is within 0.5% of 285.7 ps, the one of 290 ps is not
    assert wake == pytest.approx(0.5e-9 + sum(periods[:4]), abs=1e-15)
    assert frequency == pytest.approx(1 / 285.7e-12, rel=1e-9)


def test_wake_time_of_a_ring_still_moving_fails():
    edges = np.cumsum(np.linspace(400e-12, 280e-12, 20))
    with pytest.raises(mf.ModelFigureError):
        mf.wake_time(edges, 0.0, 0.005)
    with pytest.raises(mf.ModelFigureError):
        mf.wake_time([1e-9, 2e-9], 0.0, 0.005)


def test_restart_error_known_answer_and_sign():
    references = 2.03e-9 + 4e-9 * np.arange(8)
    release = 2e-9 + 6 * 4e-9
    assert mf.restart_error(references, [release + 4.0e-9 + 0.12e-9], release) == pytest.approx(90e-12, abs=1e-18)
    assert mf.restart_error(references, [release + 4.0e-9 - 0.05e-9], release) == pytest.approx(-80e-12, abs=1e-18)
    # an edge before the release is ignored
    assert mf.restart_error(references, [release - 1e-9, release + 4.1e-9], release) == pytest.approx(70e-12, abs=1e-18)
    with pytest.raises(mf.ModelFigureError):
        mf.restart_error(references, [release + 6.5e-9], release)
    with pytest.raises(mf.ModelFigureError):
        mf.restart_error(references, [], release)


# RELOCK
def test_lock_start():
    errors = [200e-12, 50e-12, 40e-12] + [10e-12] * 15 + [-40e-12] + [5e-12] * 16
    assert mf.lock_start(errors, 35.7e-12, 16) == 19
    assert mf.lock_start(errors[:3] + [30e-12] + errors[3:], 35.7e-12, 16) == 3
    assert mf.lock_start([10e-12] * 16, 35.7e-12, 16) == 0
    assert mf.lock_start([10e-12] * 15, 35.7e-12, 16) is None
    assert mf.lock_start([-10e-12] * 16, 35.7e-12, 16) == 0
    with pytest.raises(mf.ModelFigureError):
        mf.lock_start([np.nan] * 16, 35.7e-12, 16)


def test_relock_timeline_sum_without_error():
    result = mf.relock(parameters(), 0.42, COUNTS, 0.0, 0.0, 0.0, 35.7e-12, cycles=40)
    assert result.locked and result.settle == 0.0
    assert (result.hold, result.start, result.release, result.lock_count, result.synchroniser) == pytest.approx(
        (8e-9, 24e-9, 4e-9, 64e-9, 8e-9))
    assert result.total == pytest.approx(108e-9, rel=1e-12)


def test_relock_droop_moves_the_first_error():
    p = parameters()
    dropped = mf.relock(p, 0.42, COUNTS, 1e-3, 1e-3, 50e-12, 35.7e-12)
    # 1 mV less at 15 GHz/V: 14 cycles at 3.485 GHz in place of 3.5 GHz come 17.2 ps later
    assert dropped.vctrl == pytest.approx(0.419, abs=1e-6)
    assert dropped.first_error == pytest.approx(50e-12 + 14 / 3.485e9 - 14 / 3.5e9, abs=1e-15)
    raised = mf.relock(p, 0.42, COUNTS, -1e-3, -1e-3, 50e-12, 35.7e-12)
    assert raised.first_error < 50e-12 < dropped.first_error


def test_relock_shares_c2_with_c1_before_the_first_comparison():
    p = parameters()
    result = mf.relock(p, 0.42, COUNTS, 0.0, 10e-3, 0.0, 35.7e-12, cycles=60)
    shared = mf.shared_voltage(0.42, p.c1, 0.41, p.c2)
    # the difference of the two decays with R C1 C2 / (C1 + C2) over the 9 cycles to the first comparison
    left = math.exp(-36e-9 * (p.c1 + p.c2) / (p.r * p.c1 * p.c2)) * 10e-3
    assert result.vctrl == pytest.approx(shared - left * p.c1 / (p.c1 + p.c2), abs=1e-9)
    assert result.vc1 == pytest.approx(shared + left * p.c2 / (p.c1 + p.c2), abs=1e-9)


def test_relock_that_never_locks():
    result = mf.relock(parameters(), 0.42, COUNTS, 0.0, 0.0, 1.5e-9, 35.7e-12, cycles=20)
    assert not result.locked
    assert result.settle == pytest.approx(20 * 4e-9)


@pytest.mark.parametrize("counts", [{}, {"HOLD_CLOSE_CYCLES": 2, "REG_START_CYCLES": 6},
                                    {"HOLD_CLOSE_CYCLES": 2, "REG_START_CYCLES": 6, "LOCK_CYCLES": 0},
                                    {"HOLD_CLOSE_CYCLES": 2.5, "REG_START_CYCLES": 6, "LOCK_CYCLES": 16},
                                    {"HOLD_CLOSE_CYCLES": 2, "REG_START_CYCLES": 6, "LOCK_CYCLES": 16}, None])
def test_relock_garbled_counts_fail(counts):
    with pytest.raises(mf.ModelFigureError):
        mf.relock(parameters(), 0.42, counts, 0.0, 0.0, 0.0, 35.7e-12)


def test_droop_limit_falls_with_the_restart_error():
    p = parameters()
    clean = mf.droop_limit(p, 0.42, COUNTS, 0.0, 35.7e-12, 300e-9, step=0.1e-3, largest=3e-3)
    late = mf.droop_limit(p, 0.42, COUNTS, 200e-12, 35.7e-12, 300e-9, step=0.1e-3, largest=3e-3)
    assert clean == pytest.approx(0.4e-3) and late == pytest.approx(0.2e-3)
    assert mf.droop_limit(p, 0.42, COUNTS, 0.0, 35.7e-12, 90e-9, step=0.1e-3, largest=3e-3) == 0.0


# POINT
def test_relock_point_rule():
    assert mf.relock_point("ff", 105)
    assert mf.relock_point("ff", "105.0")
    assert not mf.relock_point("ff", 0)
    assert not mf.relock_point("tt", 105)
    assert not mf.relock_point("ss", 105)

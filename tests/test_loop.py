import dataclasses
import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from orcdqs import linear, loop

PERIOD = 4e-9
VREG = np.linspace(0.30, 0.55, 5)


def parameters(**changes):
    values = dict(icp_up=8e-6, icp_down=8e-6, r=3.427e3, c1=82.56e-12, c2=2.117e-12, tuning_vreg=VREG,
                  tuning_frequency=3.5e9 + 15e9 * (VREG - 0.42), w_reg=2 * math.pi * 100e6, tau_div=0.3e-9, n=14)
    values.update(changes)
    return loop.Parameters(**values)


def start(p, **changes):
    lock = loop.lock_vctrl(p)
    return loop.State(**dict(dict(vctrl=lock, vc1=lock), **changes))


# FILTER AND REGULATOR
@pytest.mark.parametrize("w_reg", [2 * math.pi * 100e6, 1 / (3.427e3 * 82.56e-12 * 2.117e-12 / 84.677e-12), math.inf])
def test_network_step_matches_integration(w_reg):
    p = parameters(w_reg=w_reg, leakage=3e-9)
    current, duration = 8e-6, 3e-9

    def slope(t, x):
        v1, v2, vreg = x
        through = (v2 - v1) / p.r
        follow = p.w_reg * (v2 - vreg) if math.isfinite(p.w_reg) else 0.0
        return [(through - p.leakage) / p.c1, (current - through) / p.c2, follow]

    x0 = [0.40, 0.43, 0.41]
    exact = solve_ivp(slope, (0, duration), x0, rtol=1e-12, atol=1e-15).y[:, -1]
    v1, v2, vreg = loop.network_step(p, *x0, current, duration)
    assert v1 == pytest.approx(exact[0], abs=1e-9)
    assert v2 == pytest.approx(exact[1], abs=1e-9)
    if math.isfinite(w_reg):
        assert vreg == pytest.approx(exact[2], abs=1e-9)
    else:
        assert vreg == v2


def test_pulse_charge_lands_on_both_capacitors():
    p = parameters()
    v1, v2, _ = loop.network_step(p, 0.42, 0.42, 0.42, 8e-6, 100e-12)
    assert p.c1 * (v1 - 0.42) + p.c2 * (v2 - 0.42) == pytest.approx(8e-6 * 100e-12, rel=1e-9)
    assert v2 - 0.42 == pytest.approx(8e-6 * 100e-12 / p.c2, rel=0.02)


# TUNING CURVE
def test_tuning_curve_of_a_straight_line():
    curve = loop.TuningCurve(VREG, 3.5e9 + 15e9 * (VREG - 0.42))
    assert curve.gain(0.42) == pytest.approx(15e9, rel=1e-9)
    assert curve.vreg(3.5e9) == pytest.approx(0.42, abs=1e-9)
    assert curve.frequency(0.60) == pytest.approx(3.5e9 + 15e9 * 0.18, rel=1e-9)
    assert loop.lock_vctrl(parameters(n=13)) == pytest.approx(0.42 - 250e6 / 15e9, abs=1e-9)


@pytest.mark.parametrize("n", [13, 16])
def test_lock_outside_the_measured_points_fails(n):
    narrow = parameters(n=n, tuning_frequency=3.3e9 + 2e9 * (VREG - 0.30))
    with pytest.raises(loop.ModelError):
        loop.lock_vctrl(narrow)
    assert loop.lock_vctrl(dataclasses.replace(narrow, n=14)) == pytest.approx(0.40, abs=1e-9)


# CLOSED LOOP
def test_lock_is_held():
    p = parameters()
    run = loop.simulate(p, start(p), 200)
    assert np.max(np.abs(run.phase_error)) < 1e-18
    assert np.ptp(run.vctrl) < 1e-12
    assert run.frequency == pytest.approx(np.full(200, 3.5e9), rel=1e-12)


def test_phase_step_matches_the_sampled_linear_loop():
    p = parameters()
    run = loop.simulate(p, start(p, phase_error=10e-12), 600)
    sampled = linear.from_parameters(p).phase_step(10e-12, 600)
    assert np.max(np.abs(run.phase_error - sampled)) < 0.005 * 10e-12
    assert np.min(run.phase_error) < -0.5e-12


@pytest.mark.parametrize("up, down, expected", [(8.2e-6, 7.8e-6, -0.4 / 7.8 * 100e-12), (7.8e-6, 8.2e-6, 0.4 / 7.8 * 100e-12)])
def test_static_error_from_pump_mismatch(up, down, expected):
    p = parameters(icp_up=up, icp_down=down, overlap=100e-12)
    run = loop.simulate(p, start(p), 2500)
    assert np.mean(run.phase_error[-10:]) == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("charge", [40e-18, -40e-18])
def test_static_error_from_switching_charge(charge):
    # charge into vctrl at each comparison is cancelled by a pulse of charge / Icp on the other side
    p = parameters(charge=charge, overlap=100e-12)
    run = loop.simulate(p, start(p), 2500)
    assert np.mean(run.phase_error[-10:]) == pytest.approx(-charge / 8e-6, rel=0.02)


def test_static_error_from_leakage():
    p = parameters(leakage=20e-9)
    run = loop.simulate(p, start(p), 2500)
    assert np.mean(run.phase_error[-10:]) == pytest.approx(20e-9 * PERIOD / 8e-6, rel=0.02)


@pytest.mark.parametrize("error", [100e-12, -100e-12])
def test_correction_has_the_right_sign(error):
    p = parameters()
    run = loop.simulate(p, start(p, phase_error=error), 6)
    assert np.sign(run.vctrl[5] - run.vctrl[0]) == np.sign(error)
    assert abs(run.phase_error[5]) < abs(error)


def test_frequency_error_moves_the_divider():
    p = parameters()
    run = loop.simulate(p, start(p, frequency_error=1e6), 2)
    assert run.phase_error[1] - run.phase_error[0] == pytest.approx(14 / 3.501e9 - PERIOD, rel=1e-6)
    assert run.frequency[0] == pytest.approx(3.501e9, rel=1e-12)


def test_relock_from_a_control_step():
    p = parameters()
    lock = loop.lock_vctrl(p)
    run = loop.simulate(p, loop.State(vctrl=lock - 0.01, vc1=lock - 0.01), 1500)
    assert np.max(np.abs(run.phase_error[-16:])) < 1e-12
    assert run.vctrl[-1] == pytest.approx(lock, abs=1e-4)
    assert np.max(run.phase_error) > 50e-12


# GARBLED INPUT
@pytest.mark.parametrize("changes", [dict(r=-1.0), dict(c2=float("nan")), dict(n=14.5), dict(n=0), dict(tau_div=5e-9),
                                     dict(tuning_frequency=[3e9, 3.2e9, float("nan"), 3.6e9, 3.8e9]),
                                     dict(tuning_frequency=[3e9, 3.4e9, 3.2e9, 3.6e9, 3.8e9]),
                                     dict(tuning_vreg=[0.3, 0.4, 0.5]), dict(tuning_frequency=["a"] * 5),
                                     dict(icp_up="8u"), dict(leakage=math.inf)])
def test_garbled_parameters_fail(changes):
    with pytest.raises(loop.ModelError):
        parameters(**changes)


def test_missing_parameter_fails():
    values = dataclasses.asdict(parameters())
    del values["w_reg"]
    with pytest.raises(TypeError):
        loop.Parameters(**values)


def test_garbled_state_or_length_fails():
    p = parameters()
    with pytest.raises(loop.ModelError):
        loop.State(vctrl=float("nan"), vc1=0.4)
    with pytest.raises(loop.ModelError):
        loop.simulate(p, start(p, phase_error=2.5e-9), 10)
    with pytest.raises(loop.ModelError):
        loop.simulate(p, start(p), 0)


def _load_at(expression, vreg):
    return eval(expression.replace("v(vreg)", repr(vreg)), {"max": max, "min": min})


def test_ring_load_through_zero_agrees_inside_the_points_and_falls_to_zero_below():
    from types import SimpleNamespace

    from benches import loop as bench
    measured = SimpleNamespace(vreg_points=[0.30, 0.36, 0.42, 0.48, 0.55],
                               i_by_vreg=[0.20e-3, 0.26e-3, 0.33e-3, 0.41e-3, 0.50e-3])
    held, through = bench.ring_load(measured), bench.ring_load(measured, through_zero=True)
    for vreg in (0.30, 0.40, 0.47, 0.55):
        assert _load_at(through, vreg) == pytest.approx(_load_at(held, vreg), rel=1e-9)
    assert _load_at(held, 0.40) == pytest.approx(0.293e-3, rel=0.05)
    assert _load_at(held, 0.0) == pytest.approx(_load_at(held, 0.30))
    assert _load_at(through, 0.0) == 0.0
    assert _load_at(through, 0.15) == pytest.approx(0.5 * _load_at(held, 0.30))
    assert _load_at(through, -0.1) < 0

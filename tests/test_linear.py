import math

import numpy as np
import pytest

from orcdqs import linear, loop

FC = 4.5e6


def shaped(zero_ratio, pole_ratio, **changes):
    """A loop that crosses over at FC with its zero at FC / zero_ratio and its third pole at pole_ratio FC."""
    r = 3.4e3
    c1 = 1 / (2 * math.pi * FC / zero_ratio * r)
    c2 = c1 / (pole_ratio * zero_ratio - 1)
    unit = linear.LinearLoop(icp=1.0, r=r, c1=c1, c2=c2, kvco=15e9, n=14, **changes)
    return linear.LinearLoop(icp=1 / abs(unit.gain(FC)[0]), r=r, c1=c1, c2=c2, kvco=15e9, n=14, **changes)


def test_known_peaking_and_bandwidth():
    known = shaped(4, 4)
    assert known.crossover() == pytest.approx(FC, rel=1e-9)
    assert known.peaking() == pytest.approx(1.57, abs=0.03)
    assert known.bandwidth() / FC == pytest.approx(1.53, abs=0.02)


def test_wider_zero_spacing_peaks_less():
    planned = shaped(8, 5)
    assert planned.peaking() == pytest.approx(0.80, abs=0.03)
    assert planned.bandwidth() / FC == pytest.approx(1.38, abs=0.02)
    assert planned.phase_margin() == pytest.approx(math.degrees(math.atan(8) - math.atan(0.2)), abs=1e-6)


def test_delay_and_regulator_cost_phase():
    bare = shaped(8, 5)
    delayed = shaped(8, 5, tau=1e-9)
    regulated = shaped(8, 5, w_reg=2 * math.pi * 100e6)
    assert delayed.phase_margin() == pytest.approx(bare.phase_margin() - 360 * FC * 1e-9, abs=1e-6)
    assert regulated.phase_margin() < bare.phase_margin()
    assert delayed.peaking() > bare.peaking()
    assert regulated.peaking() > bare.peaking()


def test_sampled_meets_continuous_well_below_the_reference():
    planned = shaped(8, 5, tau=0.3e-9, w_reg=2 * math.pi * 100e6)
    low = np.array([5e3, 50e3])
    assert np.all(np.abs(planned.gain(low, sampled=True) / planned.gain(low) - 1) < [1e-4, 1e-3])
    assert planned.crossover(sampled=True) == pytest.approx(planned.crossover(), rel=0.01)
    assert planned.peaking(sampled=True) == pytest.approx(planned.peaking(), abs=0.05)
    assert planned.bandwidth(sampled=True) == pytest.approx(planned.bandwidth(), rel=0.02)
    assert planned.phase_margin(sampled=True) == pytest.approx(planned.phase_margin(), abs=0.5)


@pytest.mark.parametrize("tau", [0.0, 0.3e-9, 4e-9, 5.1e-9])
def test_sampled_gain_matches_the_step_response(tau):
    planned = shaped(8, 5, tau=tau, w_reg=2 * math.pi * 100e6)
    errors = planned.phase_step(1e-12, 4000)
    assert abs(errors[-1]) < 1e-9 * 1e-12
    frequency = np.array([0.5e6, 5e6, 40e6])
    zinv = np.exp(-2j * np.pi * frequency / planned.fref)
    transform = np.array([np.sum(errors * z ** np.arange(errors.size)) for z in zinv])
    expected = 1e-12 / ((1 - zinv) * (1 + planned.gain(frequency, sampled=True)))
    assert np.all(np.abs(transform / expected - 1) < 1e-6)


def test_phase_step_first_cycles():
    planned = shaped(8, 5, tau=5.1e-9)
    errors = planned.phase_step(10e-12, 4)
    assert errors[:2] == pytest.approx([10e-12, 10e-12], abs=1e-30)
    assert 0 < errors[2] < errors[1]


def test_regulator_on_the_third_pole():
    on = shaped(8, 5, w_reg=2 * math.pi * 22.5e6)
    near = shaped(8, 5, w_reg=2 * math.pi * 22.5e6 * (1 + 1e-4))
    assert on.peaking(sampled=True) == pytest.approx(near.peaking(sampled=True), abs=1e-3)
    assert np.all(np.isfinite(on.phase_step(1e-12, 50)))


def test_from_parameters_reads_the_tuning_curve():
    vreg = np.linspace(0.30, 0.55, 5)
    p = loop.Parameters(icp_up=7.9e-6, icp_down=8.1e-6, r=3.4e3, c1=80e-12, c2=2e-12, tuning_vreg=vreg,
                        tuning_frequency=3.5e9 + 15e9 * (vreg - 0.42), w_reg=2 * math.pi * 100e6, tau_div=0.3e-9, n=14)
    built = linear.from_parameters(p)
    assert built.kvco == pytest.approx(15e9, rel=1e-9)
    assert built.icp == pytest.approx(8e-6, rel=1e-12)
    assert (built.tau, built.w_reg, built.n) == (0.3e-9, p.w_reg, 14)


@pytest.mark.parametrize("changes", [dict(r=-1.0), dict(icp=float("nan")), dict(c2=0.0), dict(kvco=math.inf),
                                     dict(tau=-1e-9), dict(n="14")])
def test_garbled_loop_fails(changes):
    values = dict(icp=8e-6, r=3.4e3, c1=80e-12, c2=2e-12, kvco=15e9, n=14)
    values.update(changes)
    with pytest.raises(linear.LinearError):
        linear.LinearLoop(**values)


def test_out_of_range_requests_fail():
    planned = shaped(8, 5)
    with pytest.raises(linear.LinearError):
        planned.gain(125e6, sampled=True)
    with pytest.raises(linear.LinearError):
        planned.gain([1e6, float("nan")])
    with pytest.raises(linear.LinearError):
        planned.gain([])
    with pytest.raises(linear.LinearError):
        planned.phase_step(1e-12, 0)
    with pytest.raises(linear.LinearError):
        planned.phase_step(float("nan"), 10)

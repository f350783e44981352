import math
from pathlib import Path

import control
import numpy as np
import pytest
from scipy.optimize import brentq

from orcdqs import linear, loop, plant

FC = 4.5e6
CASES = Path(__file__).parent / "cases"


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


# SECOND-ORDER LIMIT
def second_order(zeta, fn, fref):
    """G = wn^2 (1 + 2 zeta s / wn) / s^2, with the third pole 5e4 fn / zeta up and no delay or regulator."""
    wn = 2 * math.pi * fn
    c1, n, kvco = 100e-12, 14, 15e9
    return linear.LinearLoop(icp=wn ** 2 * n * c1 / kvco, r=2 * zeta / (wn * c1), c1=c1, c2=c1 * 1e-5, kvco=kvco,
                             n=n, fref=fref)


def closed_forms(zeta):
    """Crossover and bandwidth over fn, phase margin (degrees) and peaking (dB) of the second-order loop, where
    |H|^2 = (1 + a x) / ((1 - x)^2 + a x) with x = (f / fn)^2 and a = 4 zeta^2."""
    a = 4 * zeta ** 2
    crossing = math.sqrt(a / 2 + math.sqrt(a ** 2 / 4 + 1))
    level = 10 ** (-3 / 10)
    middle = 2 * level + a * (1 - level)
    bandwidth = math.sqrt((middle + math.sqrt(middle ** 2 + 4 * level * (1 - level))) / (2 * level))
    peak = (math.sqrt(1 + 2 * a) - 1) / a
    peaking = 10 * math.log10((1 + a * peak) / ((1 - peak) ** 2 + a * peak))
    return crossing, math.degrees(math.atan(2 * zeta * crossing)), bandwidth, peaking


def test_closed_forms_known_answer():
    assert closed_forms(0.8) == pytest.approx((1.7042, 69.860, 2.1811, 1.7487), abs=1e-4)
    # Half power gives sqrt(2 + sqrt(5)) at zeta = 1/sqrt(2). A drop of exactly 3 dB is a little less than half
    # power, so its edge falls a little lower.
    assert closed_forms(1 / math.sqrt(2))[2] == pytest.approx(math.sqrt(2 + math.sqrt(5)), rel=2e-3)


@pytest.mark.parametrize("sampled", [False, True])
@pytest.mark.parametrize("zeta", [0.5, 0.8, 1.2])
def test_second_order_limit_meets_the_closed_forms(zeta, sampled):
    fn = 1e6
    model = second_order(zeta, fn, fref=1e4 * fn)
    crossing, margin, bandwidth, peaking = closed_forms(zeta)
    assert model.crossover(sampled) / fn == pytest.approx(crossing, rel=0.01)
    assert model.phase_margin(sampled) == pytest.approx(margin, rel=0.01)
    assert model.bandwidth(sampled) / fn == pytest.approx(bandwidth, rel=0.01)
    assert model.peaking(sampled) == pytest.approx(peaking, rel=0.01)


def test_transfer_functions_are_python_control_systems():
    model = second_order(0.8, 1e6, fref=250e6)
    sampled = model.open_loop(sampled=True)
    assert sampled.dt == pytest.approx(4e-9, rel=1e-12)
    assert sorted(np.abs(model.open_loop().poles()))[:2] == pytest.approx([0, 0], abs=1e-6)
    assert control.dcgain(model.closed_loop) == pytest.approx(1.0, rel=1e-9)
    s = 2j * math.pi * np.array([0.3e6, 3e6])
    assert model.open_loop()(s) == pytest.approx((2 * math.pi * 1e6) ** 2 * (1 + 1.6 * s / (2 * math.pi * 1e6)) / s ** 2,
                                                 rel=1e-3)


# TT LOOP
def aliased(model, frequency, images=2000):
    """The sampled loop gain by hand: G(s) of the architecture's model section summed over its images at m fref."""
    f = np.asarray(frequency, float)[:, None] + model.fref * np.arange(-images, images + 1)
    s = 2j * np.pi * f
    total = model.c1 + model.c2
    impedance = (1 + s * model.r * model.c1) / (s * total * (1 + s * model.r * model.c1 * model.c2 / total))
    gain = (model.icp / (2 * np.pi)) * impedance * (2 * np.pi * model.kvco / s) * np.exp(-s * model.tau) \
        / (model.n * (1 + s / model.w_reg))
    return gain.sum(axis=1)


def aliased_figures(model, start):
    """Crossover, phase margin, bandwidth and peaking of the aliased gain, searched from start (Hz)."""
    def closed(f):
        gain = aliased(model, np.atleast_1d(f))
        return gain / (1 + gain)

    crossing = brentq(lambda f: abs(aliased(model, [f])[0]) - 1, start / 10, start * 10, rtol=1e-10)
    margin = 180 + math.degrees(np.angle(aliased(model, [crossing])[0]))
    bandwidth = brentq(lambda f: abs(closed(f)[0]) - 10 ** (-3 / 20), crossing, crossing * 10, rtol=1e-10)
    peaking = 20 * np.log10(np.max(np.abs(closed(np.geomspace(crossing / 5, crossing * 5, 600)))))
    return crossing, margin, bandwidth, peaking


@pytest.fixture(scope="module")
def tt():
    measured = plant.load(CASES / "model_tt.json")
    return {n: linear.from_parameters(measured.parameters(n, band)) for n, band in measured.bands_chosen.items()}


def test_tt_sampled_gain_is_the_aliased_continuous_gain(tt):
    frequency = np.array([10e3, 1e6, 5e6, 40e6, 120e6])
    for model in tt.values():
        assert model.tau > 0 and math.isfinite(model.w_reg)
        assert np.all(np.abs(model.gain(frequency, sampled=True) / aliased(model, frequency) - 1) < 1e-5)


def test_tt_figures_meet_the_aliased_reading(tt):
    assert sorted(tt) == [12, 13, 14, 15, 16]
    for n, model in tt.items():
        crossing, margin, bandwidth, peaking = aliased_figures(model, 5e6)
        assert model.crossover(sampled=True) == pytest.approx(crossing, rel=0.01)
        assert model.phase_margin(sampled=True) == pytest.approx(margin, rel=0.01)
        assert model.bandwidth(sampled=True) == pytest.approx(bandwidth, rel=0.01)
        assert model.peaking(sampled=True) == pytest.approx(peaking, rel=0.01)
        assert 4e6 < bandwidth < 8e6 and 0.5 < peaking < 1.0, n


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
    assert errors[:2] == pytest.approx([10e-12, 10e-12], rel=1e-12)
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

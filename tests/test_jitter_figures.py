import math

import numpy as np
import pytest

from orcdqs import jitter_figures as jf
from orcdqs.linear import LinearLoop

PERIOD = 250e-12


def edges(shifts_at):
    """Rising edges every period from 0 to 40 periods, shifted by shifts_at(time)."""
    times = np.arange(41) * PERIOD
    return times + np.array([shifts_at(time) for time in times])


# SENSITIVITY
def test_kick_shifts_reads_each_step():
    kicks = np.array([5.3, 12.6, 20.2]) * PERIOD
    steps = np.array([0.4e-12, -0.25e-12, 0.1e-12])
    shifted = lambda time: float(np.sum(steps[kicks < time]))
    found, spread = jf.kick_shifts([edges(lambda time: 0.0)], [edges(shifted)], kicks, PERIOD)
    assert found == pytest.approx(steps, abs=1e-18)
    assert np.all(spread < 1e-18)


def test_kick_shifts_reads_a_part_of_a_period():
    # four nodes a quarter period apart, so each window of 0.4 periods holds an edge
    kicks = (5.2 + np.arange(3) * (1 + 1 / 24)) * PERIOD
    steps = np.array([-0.3e-12, 0.5e-12, 0.2e-12])
    shifted = lambda time: float(np.sum(steps[kicks < time]))
    delays = np.arange(4) * PERIOD / 4
    nodes = lambda shifts_at: [edges(lambda time: shifts_at(time + delay)) + delay for delay in delays]
    reference = nodes(lambda time: 0.0)
    found, spread = jf.kick_shifts(reference, nodes(shifted), kicks, PERIOD, window=0.4)
    assert found == pytest.approx(steps, abs=1e-18)
    assert np.all(spread < 1e-18)
    with pytest.raises(jf.JitterFigureError):
        jf.kick_shifts(reference, nodes(shifted), kicks, PERIOD, window=1.5)
    late = kicks + 34 * PERIOD
    with pytest.raises(jf.JitterFigureError):
        jf.kick_shifts(reference, nodes(lambda time: float(np.sum(steps[late < time]))), late, PERIOD, window=0.4)


def test_kick_shifts_fails_on_a_short_or_garbled_run():
    kicks = np.array([5.3, 12.6]) * PERIOD
    reference = [edges(lambda time: 0.0)]
    with pytest.raises(jf.JitterFigureError):
        jf.kick_shifts(reference, [reference[0][:14]], kicks, PERIOD)
    with pytest.raises(jf.JitterFigureError):
        jf.kick_shifts(reference, [reference[0] + PERIOD / 2], kicks, PERIOD)
    with pytest.raises(jf.JitterFigureError):
        jf.kick_shifts(reference, [reference[0]], kicks[::-1], PERIOD)
    with pytest.raises(jf.JitterFigureError):
        jf.kick_shifts(reference, [], kicks, PERIOD)


def test_cycle_phase_and_mean():
    rising = np.arange(10) * PERIOD
    assert jf.cycle_phase([2.25 * PERIOD, 5.75 * PERIOD], rising) == pytest.approx([0.25, 0.75])
    with pytest.raises(jf.JitterFigureError):
        jf.cycle_phase([20 * PERIOD], rising)
    phases = np.linspace(0, 1, 32, endpoint=False)
    # the mean of sin^2 over a cycle is 1/2, in any order of the points
    values = np.sin(2 * np.pi * phases) ** 2
    assert jf.cycle_mean(phases[::-1], values[::-1]) == pytest.approx(0.5, rel=1e-9)
    with pytest.raises(jf.JitterFigureError):
        jf.cycle_mean([0.1, 1.2], [1.0, 2.0])
    with pytest.raises(jf.JitterFigureError):
        jf.cycle_mean([0.1, 0.1], [1.0, 2.0])
    with pytest.raises(jf.JitterFigureError):
        jf.cycle_mean([0.1, 0.2], [1.0, float("nan")])


def test_cycle_interpolate_follows_a_cycle_across_the_wrap():
    phases = (np.arange(16) / 16 + 0.03) % 1
    values = np.sin(2 * np.pi * phases) + 0.5 * np.cos(4 * np.pi * phases)
    at = np.array([0.0, 0.01, 0.33, 0.99])
    expected = np.sin(2 * np.pi * at) + 0.5 * np.cos(4 * np.pi * at)
    # a straight line between the points misses by about 4e-2 here
    assert jf.cycle_interpolate(phases[::-1], values[::-1], at) == pytest.approx(expected, abs=2e-3)
    assert jf.cycle_interpolate(phases, values, phases) == pytest.approx(values, abs=1e-12)
    for bad in (([0.1, 0.2], [1.0, 2.0], [0.1]), ([0.1, 0.2, 0.2], [1.0, 2.0, 3.0], [0.1]),
                ([0.1, 0.2, 0.3], [1.0, 2.0, 3.0], [1.2]), ([0.1, 0.2, 0.3], [1.0, float("nan"), 3.0], [0.1]),
                (None, [1.0], [0.1])):
        with pytest.raises(jf.JitterFigureError):
            jf.cycle_interpolate(*bad)


def test_white_noise_into_a_constant_sensitivity():
    # h = 1e4 s/C, S = 1e-22 A^2/Hz: c = h^2 S / 2 = 5e-15 s, and S_phi = f0^2 h^2 S / f^2, so L = f0^2 c / f^2
    phases = np.linspace(0, 1, 16, endpoint=False)
    sensitivity = np.full(16, 1e4)
    white = np.full((1, 16), 1e-22)
    offsets = np.array([1e5, 1e6])
    found = jf.ring_phase_noise(offsets, 4e9, phases, sensitivity, white, np.zeros((1, 16, 2)))
    assert found == pytest.approx(16e18 * 1e8 * 1e-22 / offsets ** 2, rel=1e-12)
    assert jf.diffusion(phases, sensitivity, white[0]) == pytest.approx(5e-15, rel=1e-12)
    assert found / 2 == pytest.approx(16e18 * 5e-15 / offsets ** 2, rel=1e-12)
    # two devices add, and a sensitivity that changes sign gives the same white noise
    two = jf.ring_phase_noise(offsets, 4e9, phases, np.where(phases < 0.5, 1e4, -1e4), np.vstack([white, white]),
                              np.zeros((2, 16, 2)))
    assert two == pytest.approx(2 * found, rel=1e-12)


def test_flicker_noise_needs_the_sensitivity_mean():
    phases = np.linspace(0, 1, 16, endpoint=False)
    flicker = np.full((1, 16, 1), 4e-22)
    zero = np.zeros((1, 16))
    balanced = jf.ring_phase_noise([1e6], 1e9, phases, np.where(phases < 0.5, 1e4, -1e4), zero, flicker)
    assert balanced == pytest.approx([0.0], abs=1e-30)
    one_sided = jf.ring_phase_noise([1e6], 1e9, phases, np.where(phases < 0.5, 1e4, 0.0), zero, flicker)
    # <h sqrt(S)> = 0.5e4 x 2e-11 = 1e-7 s/s per sqrt(Hz); S_phi = f0^2 1e-14 / f^2
    assert one_sided == pytest.approx([1e18 * 1e-14 / 1e12], rel=0.05)


def test_ring_phase_noise_rejects_bad_shapes():
    phases = np.linspace(0, 1, 4, endpoint=False)
    with pytest.raises(jf.JitterFigureError):
        jf.ring_phase_noise([1e6], 4e9, phases, np.ones(4), np.ones((1, 3)), np.zeros((1, 3, 1)))
    with pytest.raises(jf.JitterFigureError):
        jf.ring_phase_noise([1e6], 4e9, phases, np.ones(4), np.ones((1, 4)), np.zeros((1, 4, 2)))
    with pytest.raises(jf.JitterFigureError):
        jf.ring_phase_noise([1e6], 4e9, phases, np.ones(4), -np.ones((1, 4)), np.zeros((1, 4, 1)))


# TRANSFERS
def test_shaping_of_a_known_gain():
    # G = 1: |1 - H|^2 = 1/4 and |H|^2 = 1/4; G = j: both 1/2; G = 3: 1/16 and 9/16
    assert jf.vco_shaping([1.0, 1j, 3.0]) == pytest.approx([0.25, 0.5, 1 / 16])
    assert jf.reference_shaping([1.0, 1j, 3.0]) == pytest.approx([0.25, 0.5, 9 / 16])
    with pytest.raises(jf.JitterFigureError):
        jf.vco_shaping([complex("nan")])


def test_shaping_of_the_linear_loop_sums_to_one_at_large_and_small_gain():
    model = LinearLoop(icp=8e-6, r=4e3, c1=70e-12, c2=1.8e-12, kvco=17e9, n=16)
    gain = model.gain(np.array([1e4, 1e9]))
    assert jf.vco_shaping(gain)[0] < 1e-4 and jf.vco_shaping(gain)[1] == pytest.approx(1, rel=1e-2)
    assert jf.reference_shaping(gain)[0] == pytest.approx(1, rel=1e-3)


def test_supply_and_resistor_transfers():
    # 1 nV/sqrt(Hz) through 10 GHz/V at 1 MHz: (1e4)^2 x 1e-18 = 1e-10 rad^2/Hz
    assert jf.supply_phase_noise([1e6], [1e-18], 10e9) == pytest.approx([1e-10])
    # well below the pole the resistor reaches vctrl by C1/(C1 + C2); far above it falls as 1/f^2
    low = jf.resistor_to_vctrl([1.0], 4e3, 70e-12, 30e-12)
    assert low == pytest.approx([0.49], rel=1e-6)
    pole = (70e-12 + 30e-12) / (2 * np.pi * 4e3 * 70e-12 * 30e-12)
    assert jf.resistor_to_vctrl([pole], 4e3, 70e-12, 30e-12) == pytest.approx([0.49 / 2], rel=1e-6)
    assert jf.resistor_noise(1e3, 26.85) == pytest.approx(4 * 1.380649e-23 * 300 * 1e3, rel=1e-9)
    with pytest.raises(jf.JitterFigureError):
        jf.resistor_noise(-1e3, 25)
    with pytest.raises(jf.JitterFigureError):
        jf.supply_phase_noise([1e6, 2e6], [1e-18], 10e9)


def test_pump_noise_scales_with_duty_and_n_over_icp():
    # 1 pA/sqrt(Hz) on for 2.5% of the cycle, N = 16, Icp = 8 uA: (2 pi 2e6)^2 x 0.025 x 1e-24
    expected = (2 * np.pi * 2e6) ** 2 * 0.025 * 1e-24
    assert jf.pump_phase_noise([1e-24], 8e-6, 16, 0.025) == pytest.approx([expected], rel=1e-12)
    with pytest.raises(jf.JitterFigureError):
        jf.pump_phase_noise([1e-24], 8e-6, 16, 1.5)
    with pytest.raises(jf.JitterFigureError):
        jf.pump_phase_noise([1e-24], 0.0, 16, 0.02)


# INTEGRATION
def test_flat_phase_noise_integrates_to_a_known_rms():
    # S_phi = 1e-12 rad^2/Hz over 1e4 to 1e8 Hz: sigma_phi^2 = 1e-12 (1e8 - 1e4), sigma_t = sigma_phi / (2 pi f0)
    offsets = np.geomspace(1e4, 1e8, 41)
    expected = math.sqrt(1e-12 * (1e8 - 1e4)) / (2 * np.pi * 4e9)
    assert jf.rms_jitter(offsets, np.full(41, 1e-12), 4e9, 1e4, 1e8) == pytest.approx(expected, rel=1e-6)


def test_one_over_f_squared_integrates_to_a_known_rms():
    # S_phi = A / f^2 from f1 to f2: A (1/f1 - 1/f2)
    offsets = np.geomspace(1e4, 1e8, 41)
    found = jf.rms_jitter(offsets, 1e2 / offsets ** 2, 1e9, 1e4, 1e8)
    assert found == pytest.approx(math.sqrt(1e2 * (1e-4 - 1e-8)) / (2 * np.pi * 1e9), rel=1e-4)


def test_rms_jitter_rejects_bad_input():
    offsets = np.geomspace(1e4, 1e8, 5)
    with pytest.raises(jf.JitterFigureError):
        jf.rms_jitter(offsets, np.ones(4), 4e9, 1e4, 1e8)
    with pytest.raises(jf.JitterFigureError):
        jf.rms_jitter(offsets, np.ones(5), 4e9, 1e3, 1e8)
    with pytest.raises(jf.JitterFigureError):
        jf.rms_jitter(offsets[::-1], np.ones(5), 4e9, 1e4, 1e8)
    with pytest.raises(jf.JitterFigureError):
        jf.rms_jitter(offsets, -np.ones(5), 4e9, 1e4, 1e8)


def test_dbc_is_half_of_s_phi():
    assert jf.dbc([2e-10]) == pytest.approx([-100.0])


# NGSPICE NOISE
def raw(values, extra=""):
    names = ["frequency", "inoise_spectrum", "onoise_r1", "onoise_r1_thermal", "onoise_n.xcp.nm6",
             "onoise_n.xcp.nm6_id", "onoise_spectrum"] + ([extra] if extra else [])
    head = "Title: x\nPlotname: Noise Spectral Density Curves\nNo. Variables: 7\nNo. Points: 2\nVariables:\n"
    head += "".join(f"\t{index}\t{name}\tvoltage-density\n" for index, name in enumerate(names))
    body = "".join(f" {row}\t" + "\n\t".join(f"{value:.15e}" for value in values[row]) + "\n" for row in range(2))
    return head + "Values:\n" + body


def test_noise_raw_gives_each_instance():
    rows = [[1e4, 1.0, 3e-12, 3e-12, 4e-12, 4e-12, 5e-12], [1e8, 1.0, 3e-12, 3e-12, 0.0, 0.0, 3e-12]]
    frequency, output, instances = jf.read_noise_raw(raw(rows))
    assert frequency == pytest.approx([1e4, 1e8])
    assert output == pytest.approx([5e-12, 3e-12])
    assert sorted(instances) == ["n.xcp.nm6", "r1"]
    assert instances["n.xcp.nm6"] == pytest.approx([4e-12, 0.0])


def test_noise_raw_fails_on_a_garbled_file():
    rows = [[1e4, 1.0, 3e-12, 3e-12, 4e-12, 4e-12, 5e-12], [1e8, 1.0, 3e-12, 3e-12, 0.0, 0.0, 3e-12]]
    with pytest.raises(jf.JitterFigureError):
        jf.read_noise_raw(raw(rows).replace("Values:\n", ""))
    with pytest.raises(jf.JitterFigureError):
        jf.read_noise_raw(raw(rows)[:-30])
    # contributions that do not add up to the output
    rows[0][6] = 9e-12
    with pytest.raises(jf.JitterFigureError):
        jf.read_noise_raw(raw(rows))

import copy
import json
import math

import numpy as np
import pytest

from orcdqs import loop, plant
from tools import model_cases

VCTRL = [0.25, 0.30, 0.36, 0.42, 0.48, 0.55, 0.60]
PERIOD = 4e-9


def model(**changes):
    """A model.json dictionary: band b runs at 4.2 GHz / (1 + b/10) at vmid on a straight line through 0.2 V."""
    frequency = {str(b): [4.2e9 / (1 + b / 10) * (v - 0.2) / 0.22 for v in VCTRL] for b in range(8)}
    icp = {str(n): 6.75e-6 * n / 14 for n in range(12, 17)}
    data = {"run": "test", "corner": "tt", "fref_hz": 250e6, "taps_v": {"vlow": 0.30, "vmid": 0.42, "vhigh": 0.55},
            "tuning": {"vctrl_v": VCTRL, "frequency_hz": frequency}, "icp_up_a": icp, "icp_dn_a": dict(icp),
            "filter": {"r_ohm": 4.05e3, "c1_f": 69.8e-12, "c2_f": 1.79e-12}, "reg_pole_hz": 669e6,
            "div_delay_s": 74e-12, "overlap_s": 100e-12}
    data.update(changes)
    return data


def parameters(**changes):
    return plant.parameter_set(model(**changes))


def running(band=2, n=14, **changes):
    return plant.Controls(**dict(dict(en=1, reg_en=1, cp_en=1, pump_on=1, hold=0, preset=0, band=band, icode=n,
                                      p=n // 4, s=n % 4, div_rst=0), **changes))


def powered(p, controls, cycles):
    """A plant stepped from reset with controls held for cycles; the results."""
    subject = plant.Plant(p)
    return subject, [subject.step(controls) for _ in range(cycles)]


# FAST FORMS AGAINST THE LOOP MODEL
@pytest.mark.parametrize("w_reg, leakage, current", [(2 * math.pi * 669e6, 0.0, 7e-6), (math.inf, 2e-9, -5e-6),
                                                      (2 * math.pi * 187e6, 1e-9, 0.0)])
def test_network_matches_loop_model(w_reg, leakage, current):
    p = loop.Parameters(icp_up=7e-6, icp_down=7e-6, r=4.05e3, c1=69.8e-12, c2=1.79e-12, tuning_vreg=VCTRL,
                        tuning_frequency=[1e9 * (1 + v) for v in VCTRL], w_reg=w_reg, tau_div=74e-12, n=14,
                        leakage=leakage)
    for duration in (0.0, 37e-12, 3.9e-9):
        expected = loop.network_step(p, 0.41, 0.43, 0.40, current, duration)
        got = plant.network(p.r, p.c1, p.c2, w_reg, 0.41, 0.43, 0.40, current, leakage, duration)
        assert got == pytest.approx(expected, abs=1e-12)


def test_curve_evaluator_matches_tuning_curve():
    curve = loop.TuningCurve(VCTRL, [3e9 * (v - 0.2) ** 1.3 / 0.22 ** 1.3 for v in VCTRL])
    fast = plant._curve_evaluator(curve)
    for v in (0.1, 0.25, 0.333, 0.42, 0.59, 0.7):
        assert fast(v) == pytest.approx(max(0.0, float(curve.frequency(v))), rel=1e-12)
    assert fast(-5.0) == 0.0


@pytest.mark.parametrize("start_error", [100e-12, -60e-12])
def test_closed_loop_matches_simulate(start_error):
    p = parameters()
    model_parameters = p.parameters(14, 2)
    lock = loop.lock_vctrl(model_parameters)
    expected = loop.simulate(model_parameters, loop.State(vctrl=lock, vc1=lock, phase_error=start_error), 120)
    subject = plant.Plant(p)
    subject.start_locked(running(), lock, lock, start_error)
    cycles = [subject.step(running()) for _ in range(120)]
    assert all(c.compared for c in cycles)
    got = np.array([c.phase_error for c in cycles])
    assert np.max(np.abs(got - expected.phase_error)) < 1e-15
    assert got[0] == pytest.approx(start_error, abs=1e-15)


# LOCK WINDOW
def test_window_reads_high_without_comparisons_and_low_beyond_an_eighth():
    p = parameters()
    lock = loop.lock_vctrl(p.parameters(14, 2))
    for error, inside in ((10e-12, True), (-10e-12, True), (60e-12, False), (-60e-12, False)):
        subject = plant.Plant(p)
        subject.start_locked(running(), lock, lock, error)
        assert subject.step(running()).in_window is inside
    subject = plant.Plant(p)
    subject.start_locked(running(pump_on=0), lock, lock, 500e-12)
    cycle = subject.step(running(pump_on=0))
    assert cycle.in_window and not cycle.compared


def test_missing_divider_is_a_miss_every_cycle():
    p = parameters()
    subject = plant.Plant(p)
    subject.start_locked(running(), 0.42, 0.42, 10e-12)
    subject.step(running())
    results = [subject.step(running(div_rst=1)) for _ in range(3)]
    assert [c.in_window for c in results[1:]] == [False, False]


def test_cycle_slips_read_a_miss_every_cycle():
    p = parameters()
    lock = loop.lock_vctrl(p.parameters(14, 2))
    subject = plant.Plant(p)
    subject.start_locked(running(), lock, lock, 5e-12)
    subject.step(running())

    # a reference 50% faster than the loop can follow at once slips cycles, and the window's flops hold their last miss
    subject.period /= 1.5
    cycles = [subject.step(running()) for _ in range(40)][1:]
    assert sum(not c.compared for c in cycles) >= 5
    assert not any(c.in_window for c in cycles)


# DIVIDER, RING AND FILTER
def test_synchroniser_delays_what_the_counters_see_by_two_cycles():
    p = parameters()
    lock = loop.lock_vctrl(p.parameters(14, 2))
    subject = plant.Plant(p)
    subject.start_locked(running(), lock, lock, 10e-12)
    good = [subject.step(running()) for _ in range(3)]
    missed = [subject.step(running(div_rst=1)) for _ in range(4)]
    assert plant.WINDOW_SYNC_CYCLES == 2
    assert [c.in_window for c in good] == [True] * 3 and all(c.compared for c in good)
    assert [c.seen_good for c in good] == [False, False, True]
    assert [c.in_window for c in missed] == [False] * 4
    assert [c.seen_in_window for c in missed] == [True, True, False, False]
    assert [c.seen_good for c in missed] == [True, True, False, False]


def test_synchroniser_takes_no_comparison_with_the_pump_off():
    p = parameters()
    lock = loop.lock_vctrl(p.parameters(14, 2))
    subject = plant.Plant(p)
    subject.start_locked(running(), lock, lock, 10e-12)
    cycles = [subject.step(running(pump_on=0)) for _ in range(4)]
    assert all(c.seen_in_window and not c.seen_good for c in cycles)


def test_release_puts_the_first_edge_n_ring_periods_later():
    p = parameters(wake_s=10e-9)
    lock = loop.lock_vctrl(p.parameters(14, 2))
    subject = plant.Plant(p)
    subject.v1 = subject.v2 = subject.vreg = lock
    held = running(pump_on=0, div_rst=1)
    for _ in range(60):
        assert subject.step(held).div == []
    released = running(pump_on=0)
    first = subject.step(released)
    second = subject.step(released)
    assert first.div == [] and first.violations == []
    assert second.div[0][1] == 1
    assert second.div[0][0] == pytest.approx(74e-12, abs=1e-15)


def test_release_before_the_ring_starts_is_a_violation():
    p = parameters(wake_s=20e-9)
    subject = plant.Plant(p)
    subject.step(running(pump_on=0, div_rst=1, reg_en=0))
    subject.step(running(pump_on=0, div_rst=1))
    cycle = subject.step(running(pump_on=0))
    assert any("before the ring started" in v for v in cycle.violations)


def test_regulator_off_stops_the_divider():
    p = parameters()
    subject, cycles = powered(p, running(pump_on=0, preset=2), 40)
    assert any(c.div for c in cycles)
    cycles = [subject.step(running(pump_on=0, preset=2, reg_en=0)) for _ in range(5)]
    assert all(c.div == [] for c in cycles[1:])


def test_preset_ties_vctrl_and_charges_c1_through_r():
    p = parameters()
    tau = p.r * p.c1
    steps = round(tau / PERIOD)
    subject, cycles = powered(p, running(pump_on=0, div_rst=1, preset=3), steps + 13)
    assert cycles[-1].vctrl == 0.55
    # taps come up 50 ns after en, so C1 charges from 0 V for the cycles after that
    charged = (steps + 13 - 13) * PERIOD
    assert cycles[-1].vc1 == pytest.approx(0.55 * (1 - math.exp(-charged / tau)), rel=1e-9)


def test_hold_freezes_c1_with_its_leakage():
    p = parameters(leak_c1_a=1.4e-9, leak_vctrl_a=0.0)
    subject = plant.Plant(p)
    subject.v1 = subject.v2 = 0.42
    cycles = [subject.step(running(pump_on=0, div_rst=1, reg_en=0, hold=1)) for _ in range(2500)]
    assert cycles[-1].vc1 == pytest.approx(0.42 - 1.4e-9 * 10e-6 / p.c1, abs=1e-9)
    assert cycles[-1].vctrl == pytest.approx(0.42, abs=1e-12)


@pytest.mark.parametrize("changes, text", [(dict(preset=2), "preset"), (dict(hold=1), "hold open"),
                                           (dict(div_rst=1), "divider in reset"), (dict(p=4), "divider P")])
def test_unsafe_controls_are_violations(changes, text):
    subject = plant.Plant(parameters())
    cycles = [subject.step(running(**changes)) for _ in range(60)]
    assert any(text in v for v in cycles[-1].violations)


def test_pump_before_its_amplifier_settles_is_a_violation():
    subject = plant.Plant(parameters())
    cycle = subject.step(running())
    assert any("amplifier" in v for v in cycle.violations)


# SEARCH RULE
def test_search_rule_known_answers():
    p = parameters()
    # vmid: band 0 4.2 GHz, band 1 3.818, band 2 3.5, band 3 3.231, band 4 3.0
    assert plant.search_rule(p, 14) == 2
    assert plant.search_rule(p, 15) == 1
    assert plant.search_rule(p, 12) == 4


def test_search_rule_keeps_the_nearer_of_two_bands_in_both_orders():
    p = parameters()
    # 3.93 GHz sits nearer band 1 (3.818), 4.1 GHz nearer band 0 (4.2)
    assert plant.search_rule(p, 15.72) == 1
    assert plant.search_rule(p, 16.4) == 0


def test_search_rule_end_bands():
    slow = parameters()
    for band in slow.frequency:
        slow.frequency[band] = tuple(0.55 * f for f in slow.frequency[band])
    slow.__post_init__()
    assert plant.search_rule(slow, 12) == 0
    assert plant.search_rule(slow, 16) is None
    fast = parameters()
    for band in fast.frequency:
        fast.frequency[band] = tuple(3.0 * f for f in fast.frequency[band])
    fast.__post_init__()
    assert plant.search_rule(fast, 16) == 7
    assert plant.search_rule(fast, 12) is None


# PARAMETER SETS
def test_missing_or_garbled_fields_fail(tmp_path):
    data = model()
    del data["icp_up_a"]["15"]
    with pytest.raises(plant.PlantError):
        plant.parameter_set(data)
    data = model()
    data["filter"]["c1_f"] = "70p"
    with pytest.raises(plant.PlantError):
        plant.parameter_set(data)
    data = model()
    data["tuning"]["frequency_hz"]["3"] = data["tuning"]["frequency_hz"]["3"][::-1]
    with pytest.raises(plant.PlantError):
        plant.parameter_set(data)
    path = tmp_path / "model.json"
    path.write_text("{")
    with pytest.raises(plant.PlantError):
        plant.load(path)


def test_provisional_sets_and_the_slow_set():
    for corner in model_cases.CORNERS:
        data = model_cases.provisional(corner)
        assert all(band is not None for band in data["bands_chosen"].values())
        plant.parameter_set(data)
    slowed, factor = model_cases.slow(model_cases.provisional("tt"))
    assert 0.5 < factor <= 0.6
    assert plant.search_rule(plant.parameter_set(slowed), 16) is None
    fastest = plant.parameter_set(slowed).band_frequency(0, 0.55)
    assert fastest <= 0.97 * 4e9 * (1 + 1e-9)


def test_runs_pick_each_corner_and_fail_on_a_missing_one(tmp_path):
    for corner in ("tt", "ss", "ff"):
        folder = tmp_path / corner
        folder.mkdir()
        (folder / "model.json").write_text(json.dumps(model(corner=corner)))
    relock = copy.deepcopy(model(corner="ff", wake_s=18e-9, leak_c1_a=1.3e-9))
    (tmp_path / "relock").mkdir()
    (tmp_path / "relock" / "model.json").write_text(json.dumps(relock))
    found, relocked = model_cases.runs(tmp_path)
    assert sorted(found) == ["ff", "ss", "tt"] and "wake_s" not in found["ff"][1]
    assert relocked[1]["wake_s"] == 18e-9
    (tmp_path / "ss" / "model.json").unlink()
    with pytest.raises(model_cases.CaseError, match="ss"):
        model_cases.runs(tmp_path)

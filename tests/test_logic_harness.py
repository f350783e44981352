import json
from pathlib import Path

import pytest

from orcdqs import loop, plant

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 4e-9
RISE = 0.33e3


def disabled(en):
    return plant.Controls(en=en, cp_en=en, div_rst=1, icode=14, p=3, s=2)


def stepped(en, rise, cycles=10):
    bench_plant = plant.Plant(plant.load(CASES / "model_tt.json"), rise)
    bench_plant.v1 = bench_plant.v2 = 0.4
    for _ in range(cycles):
        result = bench_plant.step(disabled(en))
    return result


def test_off_rise_lifts_c1_and_vctrl_while_disabled():
    result = stepped(0, RISE)
    assert result.vc1 - 0.4 == pytest.approx(RISE * 10 * PERIOD, rel=1e-9)
    assert result.vctrl - 0.4 == pytest.approx(RISE * 10 * PERIOD, rel=1e-9)


def test_off_rise_stops_once_enabled():
    result = stepped(1, RISE)
    assert result.vc1 == pytest.approx(0.4, abs=1e-12)
    assert result.vctrl == pytest.approx(0.4, abs=1e-12)


def test_no_off_rise_by_default():
    result = stepped(0, 0.0)
    assert result.vc1 == pytest.approx(0.4, abs=1e-12)


# MEASURED RISE WHILE DISABLED
def test_plant_takes_the_standby_benchs_rise_at_its_point():
    relock = plant.Plant(plant.load(CASES / "model_relock.json"))
    assert relock.off_rise == pytest.approx(0.3309e-3 / 1e-6)
    assert plant.Plant(plant.load(CASES / "model_tt.json")).off_rise == pytest.approx(0.00116e-3 / 1e-6)


def test_disable_at_a_point_without_a_measured_rise_is_a_violation():
    subject = plant.Plant(plant.load(CASES / "model_ss.json"))
    assert subject.off_rise is None
    subject.step(disabled(1))
    assert any("rise while off" in text for text in subject.step(disabled(0)).violations)


# LOCK WINDOW
POINTS = {None: {3.0e9: (38e-12, 36e-12), 4.0e9: (26e-12, 27e-12)}}


def test_window_threshold_known_answers():
    assert plant.window_threshold(POINTS, 3, 3.0e9, "up") == pytest.approx(38e-12)
    assert plant.window_threshold(POINTS, 3, 4.0e9, "dn") == pytest.approx(27e-12)
    # 0.912 and 0.832 of T/8 meet halfway at 3.5 GHz
    assert plant.window_threshold(POINTS, 3, 3.5e9, "up") == pytest.approx(0.872 / (8 * 3.5e9))
    assert plant.window_threshold(POINTS, 3, 2.8e9, "up") == pytest.approx(0.912 / (8 * 2.8e9))


def test_window_threshold_takes_the_leading_side_in_both_orders():
    assert plant.window_threshold(POINTS, 0, 3.0e9, "up") > plant.window_threshold(POINTS, 0, 3.0e9, "dn")
    assert plant.window_threshold(POINTS, 0, 4.0e9, "up") < plant.window_threshold(POINTS, 0, 4.0e9, "dn")


def test_window_threshold_band_choice():
    points = {2: {3.5e9: (30e-12, 30e-12)}, 6: {3.5e9: (34e-12, 34e-12)}}
    assert plant.window_threshold(points, 2, 3.5e9, "up") == pytest.approx(30e-12)
    assert plant.window_threshold(points, 3, 3.5e9, "up") == pytest.approx(30e-12)
    assert plant.window_threshold(points, 5, 3.5e9, "dn") == pytest.approx(34e-12)
    assert plant.window_threshold({**points, None: {3.5e9: (20e-12, 20e-12)}}, 4, 3.5e9, "up") == \
        pytest.approx(20e-12)


def test_window_threshold_refuses_a_garbled_side():
    with pytest.raises(plant.PlantError):
        plant.window_threshold(POINTS, 0, 3.5e9, "both")


def test_project_sets_take_the_lock_window_benchs_figures():
    tt = plant.Plant(plant.load(CASES / "model_tt.json"))
    assert plant.window_threshold(tt.window, 1, 16 * 250e6, "up") == pytest.approx(27.1e-12)
    assert plant.window_threshold(tt.window, 5, 16 * 250e6, "dn") == pytest.approx(25.0e-12)
    assert plant.window_threshold(tt.window, 4, 12 * 250e6, "dn") == pytest.approx(36.0e-12)
    # band 7 reaches 3 GHz alone, so it keeps that fraction of T/8
    assert plant.window_threshold(tt.window, 7, 14 * 250e6, "up") == pytest.approx(36.0e-12 * 3 / 3.5)
    ss = plant.Plant(plant.load(CASES / "model_ss.json"))
    assert plant.window_threshold(ss.window, 0, 16 * 250e6, "dn") == pytest.approx(24.0e-12)
    assert plant.window_threshold(ss.window, 6, 12 * 250e6, "dn") == pytest.approx(32.0e-12)
    relock = plant.Plant(plant.load(CASES / "model_relock.json"))
    assert plant.window_threshold(relock.window, 7, 14 * 250e6, "dn") == pytest.approx(31.0e-12)


def test_a_point_without_a_window_fails():
    data = json.loads((CASES / "model_tt.json").read_text())
    data["corner"], data["temp"] = "ss", 0.0
    data.pop("lock_threshold_s", None)
    with pytest.raises(plant.PlantError, match="lock window"):
        plant.Plant(plant.parameter_set(data))
    data["lock_threshold_s"] = 29e-12
    subject = plant.Plant(plant.parameter_set(data))
    assert plant.window_threshold(subject.window, 3, 3.5e9, "up") == pytest.approx(29e-12)
    assert plant.window_threshold(subject.window, 3, 3.2e9, "dn") == pytest.approx(29e-12 * 3.5 / 3.2)


@pytest.mark.parametrize("error, inside", [(24e-12, True), (28e-12, False), (-24e-12, True), (-28e-12, False)])
def test_plant_counts_lock_against_the_measured_window(error, inside):
    parameters = plant.load(CASES / "model_tt.json")
    controls = plant.Controls(en=1, reg_en=1, cp_en=1, pump_on=1, band=1, icode=16, p=4, s=0, div_rst=0)
    lock = loop.lock_vctrl(parameters.parameters(16, 1))
    subject = plant.Plant(parameters)
    subject.start_locked(controls, lock, lock, error)
    assert subject.step(controls).in_window is inside

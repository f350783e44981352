from pathlib import Path

import pytest

from orcdqs import plant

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

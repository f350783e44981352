import math

import numpy as np
import pytest
from scipy.optimize import brentq

from orcdqs import regulator_figures as figures

FREQUENCY = np.logspace(3, 11, 401)


def two_poles(gain, first, second, frequency=FREQUENCY):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def known(gain, first, second):
    """Margin and unity-gain frequency of a two-pole loop, solved directly."""
    magnitude = lambda f: gain / math.sqrt((1 + (f / first) ** 2) * (1 + (f / second) ** 2)) - 1
    unity = brentq(magnitude, first, 1e12)
    return 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second)), unity


# PHASE MARGIN
def test_two_pole_known_answer():
    margin, unity = figures.phase_margin(FREQUENCY, two_poles(100.0, 5e6, 500e6))
    expected_margin, expected_unity = known(100.0, 5e6, 500e6)
    assert margin == pytest.approx(expected_margin, abs=0.2)
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert 45 < margin < 60


def test_second_pole_at_half_frequency_moves_the_margin():
    wide, _ = figures.phase_margin(FREQUENCY, two_poles(100.0, 5e6, 500e6))
    narrow, _ = figures.phase_margin(FREQUENCY, two_poles(100.0, 5e6, 250e6))
    assert narrow == pytest.approx(known(100.0, 5e6, 250e6)[0], abs=0.2)
    assert wide - narrow > 10


def test_loop_read_with_its_sign_wrong_fails():
    with pytest.raises(figures.RegulatorFigureError, match="negative feedback"):
        figures.phase_margin(FREQUENCY, -two_poles(100.0, 5e6, 500e6))


def test_loop_gain_sign_from_injected_and_returned():
    gain = two_poles(100.0, 5e6, 500e6)
    assert figures.loop_gain(np.ones(FREQUENCY.size), -gain) == pytest.approx(gain)
    with pytest.raises(figures.RegulatorFigureError):
        figures.loop_gain(np.zeros(3), np.ones(3))


def test_no_crossing_fails():
    with pytest.raises(figures.RegulatorFigureError, match="never falls"):
        figures.phase_margin(FREQUENCY[:100], two_poles(100.0, 5e6, 500e6, FREQUENCY[:100]))
    with pytest.raises(figures.RegulatorFigureError, match="not above 1"):
        figures.phase_margin(FREQUENCY, two_poles(0.5, 5e6, 500e6))


def sampled(magnitude, phase):
    return np.array(magnitude) * np.exp(1j * np.radians(phase))


def test_second_fall_through_unity_takes_the_least_margin_in_either_order():
    frequency = [1e6, 1e7, 1e8, 1e9, 1e10]
    # falls through 1 halfway (in log) between 1e7 and 1e8, and again between 1e9 and 1e10
    late = sampled([10, 10, 0.1, 10, 0.1], [0, -100, -120, -140, -160])
    early = sampled([10, 10, 0.1, 10, 0.1], [0, -150, -170, -100, -120])
    assert figures.phase_margin(frequency, late) == pytest.approx((30.0, math.sqrt(1e19)))
    assert figures.phase_margin(frequency, early) == pytest.approx((20.0, math.sqrt(1e15)))


def test_garbled_sweep_fails():
    gain = two_poles(100.0, 5e6, 500e6)
    with pytest.raises(figures.RegulatorFigureError):
        figures.phase_margin(FREQUENCY[::-1], gain)
    with pytest.raises(figures.RegulatorFigureError):
        figures.phase_margin(FREQUENCY[:-1], gain)
    broken = gain.copy()
    broken[10] = np.nan
    with pytest.raises(figures.RegulatorFigureError):
        figures.phase_margin(FREQUENCY, broken)
    with pytest.raises(figures.RegulatorFigureError):
        figures.phase_margin(["a", "b", "c"], [1, 2, 3])
    with pytest.raises(figures.RegulatorFigureError):
        figures.phase_margin([], [])


def test_worst_in_either_order():
    assert figures.worst({16: (44.0, 5e8), 12: (52.0, 4e8)}) == 16
    assert figures.worst({16: (52.0, 5e8), 12: (44.0, 4e8)}) == 12
    with pytest.raises(figures.RegulatorFigureError):
        figures.worst({})
    with pytest.raises(figures.RegulatorFigureError):
        figures.worst({16: (float("nan"), 5e8)})


# CLOSED LOOP
def test_one_pole_closed_loop():
    s = 2j * np.pi * FREQUENCY
    pole, peaking = figures.closed_loop(FREQUENCY, 0.98 / (1 + s / (2 * np.pi * 300e6)))
    assert pole == pytest.approx(300e6, rel=0.01)
    assert peaking == pytest.approx(0.0, abs=1e-6)


def test_closed_loop_peaking_known_answer():
    s = 2j * np.pi * FREQUENCY
    damping = 0.3
    response = 1 / (1 + 2 * damping * s / (2 * np.pi * 1e9) + (s / (2 * np.pi * 1e9)) ** 2)
    _, peaking = figures.closed_loop(FREQUENCY, response)
    assert peaking == pytest.approx(-20 * math.log10(2 * damping * math.sqrt(1 - damping ** 2)), abs=0.05)


def test_closed_loop_without_a_fall_fails():
    with pytest.raises(figures.RegulatorFigureError):
        figures.closed_loop(FREQUENCY, np.ones(FREQUENCY.size))


# RING LOAD
def test_conductance_known_answer_and_order():
    assert figures.conductance(0.41, 1.0e-3, 0.43, 1.2e-3) == pytest.approx(0.01)
    with pytest.raises(figures.RegulatorFigureError):
        figures.conductance(0.43, 1.2e-3, 0.41, 1.0e-3)
    with pytest.raises(figures.RegulatorFigureError):
        figures.conductance(0.41, 1.2e-3, 0.43, 1.0e-3)
    with pytest.raises(figures.RegulatorFigureError):
        figures.conductance(0.41, float("nan"), 0.43, 1.0e-3)


def test_level_for_known_answer():
    level = figures.level_for(0.40, 3.8e9, 0.42, 3.8e9 * math.exp(0.08), 4.0e9)
    assert level == pytest.approx(0.40 + math.log(4.0 / 3.8) / 4.0)
    with pytest.raises(figures.RegulatorFigureError):
        figures.level_for(0.40, 4.1e9, 0.42, 3.9e9, 4.0e9)


# OPENED REGULATOR
CELL = """.subckt ldo vctrl en vreg vdd vss
NM1 g vctrl tail vss nmos_slvt nfin=16 l=21n
NM2 d2 vreg tail vss nmos_slvt nfin=16 l=21n
NMP vreg g vdd vdd pmos_slvt nfin=512 l=21n
CO vreg vss {40p*cap_scale}
.ends ldo"""


def test_opened_moves_the_one_gate():
    text = figures.opened(CELL, "ldo", "feedback", "vreg", "ldo_open")
    lines = text.splitlines()
    assert lines[0] == ".subckt ldo_open vctrl en vreg vdd vss feedback"
    assert lines[2] == "NM2 d2 feedback tail vss nmos_slvt nfin=16 l=21n"
    assert lines[3].startswith("NMP vreg g vdd")
    assert lines[-1] == ".ends ldo_open"


def test_opened_needs_one_gate_and_one_cell():
    with pytest.raises(figures.RegulatorFigureError):
        figures.opened(CELL.replace("NM1 g vctrl", "NM1 g vreg"), "ldo", "feedback", "vreg", "ldo_open")
    with pytest.raises(figures.RegulatorFigureError):
        figures.opened(CELL.replace("NM2 d2 vreg", "NM2 d2 vctrl"), "ldo", "feedback", "vreg", "ldo_open")
    with pytest.raises(figures.RegulatorFigureError):
        figures.opened(CELL.replace(".ends ldo", ""), "ldo", "feedback", "vreg", "ldo_open")
    with pytest.raises(figures.RegulatorFigureError):
        figures.opened(CELL, "ldo", "tail", "vreg", "ldo_open")


# RANDOM OFFSET
def test_offset_known_answer():
    sigma, mean = figures.offset(0.4, [0.401, 0.402, 0.403, 0.404])
    assert sigma == pytest.approx(math.sqrt(5 / 3) * 1e-3)
    assert mean == pytest.approx(2.5e-3)
    sigma, mean = figures.offset(0.41, [0.408, 0.406])
    assert sigma == pytest.approx(math.sqrt(2) * 1e-3)
    assert mean == pytest.approx(-3e-3)


def test_offset_sample_that_did_not_converge_fails():
    with pytest.raises(figures.RegulatorFigureError, match="sample 2"):
        figures.offset(0.4, [0.401, 0.402, None, 0.404])
    with pytest.raises(figures.RegulatorFigureError):
        figures.offset(0.4, [0.401, float("nan"), 0.404])
    with pytest.raises(figures.RegulatorFigureError):
        figures.offset(0.4, [0.401])
    with pytest.raises(figures.RegulatorFigureError):
        figures.offset(None, [0.401, 0.402])


LOG = """Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
vreg_0 = 4.010000e-01
Note: Starting dynamic gmin stepping
vreg_1 = 3.990000e-01
vreg_2 = 4.020000e-01
"""


def test_printed_samples_in_order():
    assert figures.printed_samples(LOG, "vreg", 3) == [0.401, 0.399, 0.402]


def test_printed_sample_missing_garbled_or_twice_fails():
    with pytest.raises(figures.RegulatorFigureError, match=r"\[1\]"):
        figures.printed_samples(LOG.replace("vreg_1 = 3.990000e-01\n", ""), "vreg", 3)
    with pytest.raises(figures.RegulatorFigureError):
        figures.printed_samples(LOG, "vreg", 4)
    with pytest.raises(figures.RegulatorFigureError):
        figures.printed_samples(LOG.replace("3.990000e-01", "3.99e-01x"), "vreg", 3)
    with pytest.raises(figures.RegulatorFigureError, match="twice"):
        figures.printed_samples(LOG + "vreg_2 = 4.0e-01\n", "vreg", 3)
    with pytest.raises(figures.RegulatorFigureError):
        figures.printed_samples("", "vreg", 3)


def test_worst_offset_in_either_order():
    assert figures.worst_offset({16: (6.1e-3, 1e-3), 12: (5.4e-3, -2e-3)}) == 16
    assert figures.worst_offset({16: (5.4e-3, 1e-3), 12: (6.1e-3, -2e-3)}) == 12
    with pytest.raises(figures.RegulatorFigureError):
        figures.worst_offset({})
    with pytest.raises(figures.RegulatorFigureError):
        figures.worst_offset({16: (float("nan"), 0.0)})
    with pytest.raises(figures.RegulatorFigureError):
        figures.worst_offset({16: (-1e-3, 0.0)})


# OFFSET DECK
def test_offset_devices_follow_the_netlist():
    from benches import ldo
    assert ldo.devices(CELL) == [("NM1", 16), ("NM2", 16), ("NMP", 512)]
    resized = CELL.replace("NMP vreg", "NM5 d2 d2 vdd vdd pmos_slvt nfin=192 l=21n\nNMP vreg")
    assert [name for name, _ in ldo.devices(resized)] == ["NM1", "NM2", "NM5", "NMP"]
    with pytest.raises(Exception, match="without transistors"):
        ldo.devices(".subckt ldo vctrl en vreg vdd vss\nCO vreg vss 40p\n.ends ldo")


def test_offset_draw_scales_with_fins():
    from benches import ldo
    samples = ldo.draw([1, 4, 400])
    assert len(samples) == 30
    unit = np.random.default_rng(ldo.SEEDS[0]).standard_normal(3)
    assert samples[0] == pytest.approx(15e-3 * unit / np.sqrt([1, 4, 400]))
    spread = np.std(samples, axis=0)
    assert spread[0] / spread[2] > 10


def test_offset_deck_alters_every_device_of_each_regulator():
    from benches import ldo
    corner = {"header": "header.spice", "netlist": "cells.spice"}
    points = {16: (0.42, "1e-3*v(vreg)"), 12: (0.38, "2e-3*v(vreg)")}
    deck = ldo.offset_deck(corner, CELL, [np.array([1e-3, 3e-3, -2e-3])], points)
    assert "bring_n12 vreg_n12 0 I = 2e-3*v(vreg_n12)" in deck
    assert "alter @n.xreg_n16.nmp[delvtrand] = -2.000000e-03" in deck
    assert deck.count("alter @n.xreg_n12.nm2[delvtrand] = 0.000000e+00") == 1
    assert deck.count("alter @") == 12
    assert deck.count("\nop\n") == 2 and deck.count("destroy all") == 2
    assert "print vreg_n12_1" in deck and "print vreg_check_0" in deck
    # the check copy carries the first sample in its lines, at the first point
    assert "NM2 d2 vreg tail vss nmos_slvt nfin=16 l=21n delvtrand=3.000000e-03" in deck
    assert "xcheck vctrl_n16 en vreg_check vdd 0 ldo_check" in deck
    assert "bring_check vreg_check 0 I = 1e-3*v(vreg_check)" in deck


def offset_log(check):
    lines = [f"vreg_n{n}_{index} = {0.4 + index * 1e-4:.7e}" for n in (16, 12) for index in range(31)]
    return "\n".join(lines + [f"vreg_check_0 = {check:.7e}"]) + "\n"


def test_random_offset_from_the_log_and_its_check(monkeypatch, tmp_path):
    from benches import ldo
    corner = {"header": "header.spice", "netlist": "cells.spice", "dir": tmp_path}
    points = {16: (0.42, "1e-3*v(vreg)"), 12: (0.38, "2e-3*v(vreg)")}
    monkeypatch.setattr(ldo.spice, "run", lambda *arguments, **options: offset_log(0.4001))
    found, count = ldo.random_offset(corner, CELL, points)
    assert count == 3
    assert found[16] == pytest.approx((1e-4 * math.sqrt(30 * 31 / 12), 15.5e-4))
    monkeypatch.setattr(ldo.spice, "run", lambda *arguments, **options: offset_log(0.4))
    with pytest.raises(figures.RegulatorFigureError, match="did not reach"):
        ldo.random_offset(corner, CELL, points)
    monkeypatch.setattr(ldo.spice, "run", lambda *arguments, **options: offset_log(0.4001).replace("vreg_n12_7 ", "x "))
    with pytest.raises(figures.RegulatorFigureError, match=r"\[7\]"):
        ldo.random_offset(corner, CELL, points)

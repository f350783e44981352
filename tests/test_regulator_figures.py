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

import math

import numpy as np
import pytest

from orcdqs import bias_figures as figures


# WINDOW MEANS
def test_mean_of_a_ramp_on_uneven_samples():
    time = np.array([0.0, 0.1, 0.15, 0.5, 0.55, 0.9, 1.0])
    assert figures.window_means(time, time, [(0.2, 0.6), (0.0, 1.0)]) == pytest.approx([0.4, 0.5])


def test_mean_sees_a_step_inside_the_window():
    time = np.array([0.0, 0.5, 0.5000001, 1.0])
    value = np.array([0.0, 0.0, 2.0, 2.0])
    assert figures.window_means(time, value, [(0.0, 1.0)])[0] == pytest.approx(1.0, rel=1e-5)


def test_window_may_end_at_the_last_sample_within_rounding():
    time = np.linspace(0, 3.2e-6, 321)
    time[-1] = 3.2e-6 * (1 - 1e-12)
    assert figures.window_means(time, time, [(3.1e-6, 3.2e-6)])[0] == pytest.approx(3.15e-6)


def test_window_outside_the_run_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(figures.FigureError):
        figures.window_means(time, time, [(0.5, 1.5)])
    with pytest.raises(figures.FigureError):
        figures.window_means(time, time, [(0.6, 0.4)])


def test_garbled_waveform_fails():
    with pytest.raises(figures.FigureError):
        figures.window_means([0, 1, 2], [0, np.nan, 1], [(0, 2)])
    with pytest.raises(figures.FigureError):
        figures.window_means([0, 1], [0, 1, 2], [(0, 1)])


# RATIO ERRORS
def test_icode_error_against_code_14():
    current = {n: 0.4e-6 * n for n in range(12, 17)}
    assert figures.icode_error(current) == pytest.approx(0, abs=1e-9)
    current[16] += 0.4e-6 * 14 * 0.005
    assert figures.icode_error(current) == pytest.approx(0.5)
    current[12] -= 0.4e-6 * 14 * 0.01
    assert figures.icode_error(current) == pytest.approx(1.0)
    assert figures.icode_error(dict(reversed(list(current.items())))) == pytest.approx(1.0)


def test_icode_error_needs_code_14():
    with pytest.raises(figures.FigureError):
        figures.icode_error({12: 1.2, 16: 1.6})
    with pytest.raises(figures.FigureError):
        figures.icode_error({14: -1.4, 16: 1.6})
    with pytest.raises(figures.FigureError):
        figures.icode_error({14: 1.4, 16: float("inf")})


# SETTLING AND START
def test_settle_time_of_an_exponential():
    tau = 100e-9
    time = np.linspace(0, 2e-6, 200001)
    value = np.where(time < 0.5e-6, 0.55, 0.30 + 0.25 * np.exp(-(time - 0.5e-6) / tau))
    expected = tau * math.log(0.25 / 1e-3)
    assert figures.settle_time(time, value, 0.30, 0.5e-6, 1e-3) == pytest.approx(expected, abs=2e-11)
    rising = 0.85 - value
    assert figures.settle_time(time, rising, 0.55, 0.5e-6, 1e-3) == pytest.approx(expected, abs=2e-11)


def test_a_node_that_never_settles_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(figures.FigureError):
        figures.settle_time(time, 0.3 + 0.01 * time / 1e-6, 0.30, 0.0, 1e-3)
    with pytest.raises(figures.FigureError):
        figures.settle_time(time, np.full_like(time, 0.3), 0.30, 2e-6, 1e-3)


def test_started_compares_with_the_settled_current():
    assert figures.started(7.85e-6, 7.86e-6) == 1
    assert figures.started(7.0e-6, 7.86e-6) == 0
    assert figures.started(0.0, 7.86e-6) == 0
    with pytest.raises(figures.FigureError):
        figures.started(7.85e-6, 0.0)
    with pytest.raises(figures.FigureError):
        figures.started(math.nan, 7.86e-6)


def test_resistance_exponent_of_a_square_law():
    assert figures.resistance_exponent(1.0, 1.1 ** -2, 1.1) == pytest.approx(2.0)
    assert figures.resistance_exponent(1.1 ** -2, 1.0, 1.1) == pytest.approx(-2.0)
    with pytest.raises(figures.FigureError):
        figures.resistance_exponent(1.0, 0.0, 1.1)
    with pytest.raises(figures.FigureError):
        figures.resistance_exponent(1.0, 0.9, 1.0)


# HOLD SWITCH
def test_switch_percent_from_a_step():
    step, resistance = 10e-3, 3300.0
    assert figures.switch_percent(step, step / (resistance + 66.0), resistance) == pytest.approx(2.0)
    assert figures.switch_percent(-step, -step / (resistance + 33.0), resistance) == pytest.approx(1.0)
    with pytest.raises(figures.FigureError):
        figures.switch_percent(step, -step / resistance, resistance)
    with pytest.raises(figures.FigureError):
        figures.switch_percent(step, 0.0, resistance)


NETLIST = """* cells
.subckt other a vss
C1 a vss {1p*cap_scale}
.ends other
.subckt filter vctrl hold vdd vss
R1 vctrl vr {3.3k*res_scale}
C1 vc1 vss {86p*cap_scale}
C2 vctrl vss {2p*cap_scale}
Cwire_vc1 vc1 vss {0.15f*wire_scale}
.ends filter
"""


def test_probe_replaces_only_the_named_capacitor_of_the_subcircuit():
    probed = figures.probe_capacitor(NETLIST, "filter", "C1", "vheld").splitlines()
    assert "Vvheld vc1 vss DC {vheld}" in probed
    assert "C1 a vss {1p*cap_scale}" in probed
    assert "C2 vctrl vss {2p*cap_scale}" in probed
    assert "Cwire_vc1 vc1 vss {0.15f*wire_scale}" in probed
    assert not any(line.startswith("C1 vc1") for line in probed)


def test_probe_fails_without_the_capacitor():
    with pytest.raises(figures.FigureError):
        figures.probe_capacitor(NETLIST, "filter", "C3", "vheld")
    with pytest.raises(figures.FigureError):
        figures.probe_capacitor(NETLIST, "ring", "C1", "vheld")
    with pytest.raises(figures.FigureError):
        figures.probe_capacitor(NETLIST.replace("C2 vctrl", "C1 vctrl"), "filter", "C1", "vheld")
    with pytest.raises(figures.FigureError):
        figures.probe_capacitor(NETLIST.replace("C1 vc1 vss {86p*cap_scale}", "C1 vc1"), "filter", "C1", "vheld")

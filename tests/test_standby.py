import re

import numpy as np
import pytest

from benches import power, standby
from orcdqs import spice

VDD = 0.7


def ramp(rate, end=20e-6, points=201, start=0.41):
    """A node moving at rate (V/s) from start."""
    time = np.linspace(0, end, points)
    return {"time": time, "v(vctrl)": start + rate * time}


# NODE CHANGE
def test_falling_node_known_answer():
    # 100 V/s is 1 mV in 10 us
    assert standby.node_change(ramp(-100.0), "v(vctrl)", 10e-6) == pytest.approx(-1e-3, rel=1e-9)


def test_rising_node_keeps_its_sign():
    assert standby.node_change(ramp(330.0), "v(vctrl)", 10e-6) == pytest.approx(3.3e-3, rel=1e-9)


def test_change_is_read_at_the_duration_not_at_the_end():
    assert standby.node_change(ramp(-100.0, end=40e-6), "v(vctrl)", 10e-6) == pytest.approx(-1e-3, rel=1e-9)


def test_run_short_of_the_duration_fails():
    with pytest.raises(standby.StandbyError):
        standby.node_change(ramp(-100.0, end=9e-6), "v(vctrl)", 10e-6)


def test_missing_column_fails():
    with pytest.raises(standby.StandbyError):
        standby.node_change(ramp(-100.0), "v(xfilter.vc1)", 10e-6)


def test_garbled_values_fail():
    table = ramp(-100.0)
    table["v(vctrl)"][50] = np.nan
    with pytest.raises(standby.StandbyError):
        standby.node_change(table, "v(vctrl)", 10e-6)


def test_time_not_from_zero_fails():
    table = ramp(-100.0)
    table["time"] = table["time"] + 1e-9
    with pytest.raises(standby.StandbyError):
        standby.node_change(table, "v(vctrl)", 10e-6)


# CROSS-CHECK
def test_run_and_estimate_that_agree_pass_with_their_difference():
    assert standby.cross_check(-1.82e-3, -1.85e-3) == pytest.approx(-0.03 / 1.85, rel=1e-6)


def test_run_at_twice_the_estimate_fails():
    with pytest.raises(standby.StandbyError):
        standby.cross_check(-3.7e-3, -1.85e-3)
    with pytest.raises(standby.StandbyError):
        standby.cross_check(-1.85e-3, -3.7e-3)


def test_run_against_the_estimate_fails():
    with pytest.raises(standby.StandbyError):
        standby.cross_check(1.85e-3, -1.85e-3)


def test_changes_within_the_floor_pass_whatever_their_sign():
    assert standby.cross_check(0.5e-6, -0.5e-6) == pytest.approx(-2.0)


# SUPPLY
def test_settled_mean_known_answer_in_both_orders():
    rising = [1e-6, 1e-6, 2e-6, 2e-6, 4e-6, 4e-6]
    assert standby.settled_mean(rising, 2) == pytest.approx((4e-6, 0.5))
    falling = rising[::-1]
    assert standby.settled_mean(falling, 2) == pytest.approx((1e-6, -1.0))


def test_settled_mean_needs_twice_the_measured_cycles():
    with pytest.raises(standby.StandbyError):
        standby.settled_mean([1e-6, 1e-6, 1e-6], 2)


def test_settled_mean_refuses_garbled_or_negative_currents():
    with pytest.raises(standby.StandbyError):
        standby.settled_mean([1e-6, np.nan, 1e-6, 1e-6], 2)
    with pytest.raises(standby.StandbyError):
        standby.settled_mean([-1e-6] * 4, 2)


def test_largest_change_known_answer_in_both_orders():
    assert standby.largest_change({"standby": 0.017, "disabled": -0.124}) == pytest.approx(12.4)
    assert standby.largest_change({"standby": -0.124, "disabled": 0.017}) == pytest.approx(12.4)
    assert standby.largest_change({"standby": 0.0003, "disabled": 0.002}) == pytest.approx(0.2)


def test_largest_change_refuses_missing_or_garbled_changes():
    with pytest.raises(standby.StandbyError):
        standby.largest_change({})
    with pytest.raises(standby.StandbyError):
        standby.largest_change({"standby": 0.001, "disabled": np.nan})


def reference_table(currents, cycles=12, period=4e-9, step=10e-12):
    """A run with the reference's square wave and constant branch currents (A into each block)."""
    time = np.arange(0, cycles * period + step / 2, step)
    table = {"time": time, "v(xtop.ref)": np.where((time % period) < period / 2, VDD, 0.0)}
    table |= {column: np.full(time.size, value) for column, value in currents.items()}
    return table


def test_cycle_currents_leave_the_phy_buffers_out():
    columns = {"bias": ["@r.xtop.rbias[i]"], "divider": ["@r.xtop.rdivider[i]", "@r.xtop.xosc.rdivider[i]"],
               power.OUTSIDE[0]: ["@r.xtop.xosc.rphy_loads[i]"]}
    table = reference_table({"@r.xtop.rbias[i]": 200e-6, "@r.xtop.rdivider[i]": 30e-6,
                             "@r.xtop.xosc.rdivider[i]": 10e-6, "@r.xtop.xosc.rphy_loads[i]": 1e-3})
    cycles, shares = standby.cycle_currents(table, columns, VDD)
    assert len(cycles) >= 2 * standby.MEASURED
    assert cycles == pytest.approx([240e-6] * len(cycles), rel=1e-6)
    assert shares["bias"] == pytest.approx((200e-6, 200e-6), rel=1e-6)
    assert shares["divider"] == pytest.approx((40e-6, 40e-6), rel=1e-6)
    assert set(shares) == {"bias", "divider"}


def test_block_shares_are_the_last_cycles_then_the_ones_before():
    table = reference_table({"@r.xtop.rbias[i]": 200e-6})
    # 1 uA more each cycle, so the last two cycles' mean lies 2 uA above the two before
    table["@r.xtop.rdivider[i]"] = 10e-6 + 1e-6 * table["time"] / 4e-9
    cycles, shares = standby.cycle_currents(table, {"bias": ["@r.xtop.rbias[i]"], "divider": ["@r.xtop.rdivider[i]"]},
                                            VDD)
    last, before = shares["divider"]
    assert last - before == pytest.approx(2e-6, rel=1e-3)
    assert cycles[-1] > cycles[0]


def test_cycle_currents_need_enough_reference_cycles():
    table = reference_table({"@r.xtop.rbias[i]": 200e-6}, cycles=4)
    with pytest.raises(standby.StandbyError):
        standby.cycle_currents(table, {"bias": ["@r.xtop.rbias[i]"]}, VDD)


# NAMES IN THE TOP
def test_held_nodes_take_their_names_in_the_top():
    assert standby.top_node("xldo.g") == "xtop.xosc.xldo.g"
    assert standby.top_node("xfilter.vc1") == "xtop.xfilter.vc1"
    assert standby.top_node("upb") == "xtop.upb"
    assert standby.top_node("vreg") == "vreg"


def test_a_node_of_no_held_block_fails():
    with pytest.raises(standby.StandbyError):
        standby.top_node("xring.ph0")


# CONTROLS
def logic_outputs():
    """The output flops' next-state expressions of the logic, by output."""
    text = (spice.ROOT / "rtl" / "orcdqs_logic.sv").read_text()
    block = text[text.index("// OUTPUTS"):text.index("// LOCK DETECTION")]
    block = block[block.index("end else begin"):]
    return {name: " ".join(expression.split()) for name, expression in re.findall(r"(?s)\b(\w+)\s*<=\s*(.*?);", block)}


def evaluate(expression, state):
    """A logic output's expression at a state of the sequencer, outside a search."""
    python = re.sub(r"!(?!=)", " not ", expression.replace("||", " or ").replace("&&", " and "))
    names = {"state": state, "recount": False, **{name: name for name in
             ("OFF", "BIAS", "SEARCH", "SETTLE", "RUN", "STANDBY", "CLOSE", "WAKE_PRESET", "START", "FAILED")}}
    return int(bool(eval(python, {}, names)))


@pytest.mark.parametrize("state, logic_state", [("standby", "STANDBY"), ("disabled", "OFF")])
def test_controls_are_the_logics(state, logic_state):
    outputs = logic_outputs()
    for name, level in standby.STATES[state].items():
        assert evaluate(outputs[name], logic_state) == level, name


def test_sources_set_each_control_at_its_level():
    text = standby.sources("disabled", ("en", "hold", "div_rst"))
    assert text == "Ven en 0 0\nVhold hold 0 0\nVdiv_rst div_rst 0 {vdd}\n"

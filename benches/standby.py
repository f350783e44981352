"""Standby bench: supply current of the analog top, droop of the held control in standby and while disabled, and the
wake time of the regulator and ring."""

import concurrent.futures
import re
import sys

import numpy as np

from benches import blocks, model, power
from benches.loop import filter_values
from orcdqs import model_figures, power_figures, spice

N = model.RELOCK_N
FREF = blocks.FREF
PERIOD = 1 / FREF
STANDBY = model.STANDBY
WORKERS = 2


class StandbyError(RuntimeError):
    pass


def note(text):
    print(f"# {text}", file=sys.stderr)


# CONTROLS
# The levels that orcdqs_logic drives in STANDBY and in OFF, the PLL disabled. Both hold the PFD in reset through
# pump_on, turn the regulator off and hold the divider in reset. Standby keeps the bias and the pump's amplifier on
# and opens hold; a disable turns both off and leaves hold closed, with no preset.
STATES = {"standby": {"en": 1, "cp_en": 1, "hold": 1, "pump_on": 0, "reg_en": 0, "div_rst": 1},
          "disabled": {"en": 0, "cp_en": 0, "hold": 0, "pump_on": 0, "reg_en": 0, "div_rst": 1}}
HELD_CONTROLS = ("en", "cp_en", "hold", "pump_on", "reg_en")
PRESET = ("preset0", "preset1")


def sources(state, names):
    """DC sources for the named controls at their level in state."""
    levels = STATES[state]
    return "".join(f"V{name} {name} 0 {'{vdd}' if levels[name] else 0}\n" for name in names)


# HELD CONTROL
# The analog top's wire loads on the nets of the held deck, and the oscillator level's own on vctrl
HELD_WIRES = ("ref", "div", "up", "upb", "dn", "dnb", "iref", "vctrl", "vlow", "vmid", "vhigh")
# A voltage tolerance far below the droop of C1, a few microvolts at ff, which ngspice's default of 1 uV would swamp.
# A reltol of 1e-5 as well left the deck without an operating point. At 1e-9 and 1e-8 the first step at tt stops on
# the bias's vbn; 1e-7 ends within 0.02 uV of the default's 10 us droop.
HELD_TOLERANCE = ".option vntol=1e-7\n"
HELD_STEP = "10n"
C1_NODE = "xfilter.vc1"


def held_deck(corner, n, state, title):
    """The blocks on the held control as the analog top holds them in state: bias, PFD, pump, filter and regulator.
    The PFD's outputs carry the lock window's input inverters on the grounded vreg, since its ring stages find no
    operating point on a standing vreg. ref and div stand still, since the PFD holds up and dn low whatever they do."""
    deck = blocks.head(corner, title, (blocks.WINDOW_FILE,))
    deck += "Vdd vdd 0 {vdd}\n" + sources(state, HELD_CONTROLS) + "Vref ref 0 0\nVdiv div 0 0\n"
    deck += blocks.logic(PRESET, 0) + blocks.logic(blocks.ICODE, n)
    deck += "xbias en icode0 icode1 icode2 icode3 icode4 iref vlow vmid vhigh vdd 0 bias\n"
    deck += "xpfd ref div pump_on up upb dn dnb vdd 0 pfd\nxcp up upb dn dnb cp_en iref vctrl vdd 0 cp\n"
    deck += "xfilter vctrl hold preset0 preset1 vlow vmid vhigh vdd 0 filter\nxldo vctrl reg_en vreg vdd 0 ldo\n"
    deck += blocks.window_inputs()
    deck += "".join(f"Cw_{net} {net} 0 {{0.15f*wire_scale}}\n" for net in HELD_WIRES)
    return deck + "Cw_vctrl_oscillator vctrl 0 {0.15f*wire_scale}\n"


# Nodes of the held deck that the analog top's run starts from, and their names inside the top
HELD_NODE = re.compile(r"(?m)^((?:xbias|xcp|xfilter|xpfd|xldo)\.[\w.]+|up|upb|dn|dnb|iref|vlow|vmid|vhigh|vreg|vctrl)"
                       r"\s*=\s*(\S+)\s*$")
TOP_NAMES = {"xbias.": "xtop.xbias.", "xcp.": "xtop.xcp.", "xfilter.": "xtop.xfilter.", "xpfd.": "xtop.xpfd.",
             "xldo.": "xtop.xosc.xldo.", "up": "xtop.up", "upb": "xtop.upb", "dn": "xtop.dn", "dnb": "xtop.dnb",
             "iref": "xtop.iref", "vlow": "xtop.vlow", "vmid": "xtop.vmid", "vhigh": "xtop.vhigh", "vreg": "vreg",
             "vctrl": "vctrl"}


def top_node(node):
    """A held deck's node by its name in the analog top's run."""
    if node in TOP_NAMES:
        return TOP_NAMES[node]
    for prefix, top in TOP_NAMES.items():
        if prefix.endswith(".") and node.startswith(prefix):
            return top + node[len(prefix):]
    raise StandbyError(f"{node} is no node of the held deck's blocks")


# With hold open, C1 and vctrl are held apart. With hold closed they are one node through R, so vctrl alone is held
# and its source takes the current of both; neither solver found an operating point with both held at tt.
HELD_SOURCES = {"standby": {"c1": C1_NODE, "vctrl": "vctrl"}, "disabled": {"joined": "vctrl"}}


def held_state(corner, n, vlock, state, name):
    """Currents (A) that leave the held nodes of state (HELD_SOURCES) held at vlock by sources, by name, and the
    voltage of every node of the held deck there."""
    held = HELD_SOURCES[state]
    deck = held_deck(corner, n, state, f"held control in {state}, held by sources")
    deck += "".join(f"Vheld_{label} {node} 0 {vlock:.6f}\n" for label, node in held.items())
    deck += ".control\nop\n" + "".join(f"let leak_{label} = -i(Vheld_{label})\nprint leak_{label}\n" for label in held)
    deck += "print all\n.endc\n.end\n"
    log, _ = blocks.run_any_solver(corner, deck, name)
    leaks = {label: re.findall(rf"(?m)^leak_{label}\s*=\s*(\S+)\s*$", log) for label in held}
    nodes = {node: float(value) for node, value in HELD_NODE.findall(log)}
    if any(not found for found in leaks.values()) or not {"vctrl", C1_NODE, "iref", "vreg"} <= set(nodes):
        raise spice.SimulationError(f"{name}: the held currents or the node voltages were not printed")
    return {label: float(found[0]) for label, found in leaks.items()}, nodes


# The held nodes start at vlock through 1 S that fades to nothing over the first nanosecond. With .ic in its place the
# disabled deck at tt found no first time point with either solver.
PIN_RELEASE = "1n"


def held_run(corner, n, vlock, state, name):
    """The held deck in state over STANDBY, from its held nodes (HELD_SOURCES) pinned at vlock and let go."""
    deck = held_deck(corner, n, state, f"held control in {state}, let go") + HELD_TOLERANCE
    deck += "".join(f"Bpin_{label} {node} 0 I = (v({node}) - {vlock:.6f}) * max(0, 1 - time / {PIN_RELEASE})\n"
                    for label, node in HELD_SOURCES[state].items())
    deck += blocks.tran_control(HELD_STEP, STANDBY, ["v(vctrl)", f"v({C1_NODE})"], name)
    _, ran = blocks.run_any_solver(corner, deck, name, STANDBY)
    return spice.read_table(corner["dir"] / f"{ran}.txt")


def node_change(table, column, duration):
    """A node's voltage at duration less its voltage at the start of the run (V), from a table with a time column."""
    if "time" not in table or column not in table:
        raise StandbyError(f"the run has no time or no {column} column")
    time, value = np.asarray(table["time"], float), np.asarray(table[column], float)
    if time.ndim != 1 or time.size < 2 or time.shape != value.shape or not np.all(np.isfinite(value)):
        raise StandbyError(f"{column} needs two or more finite samples with one time each")
    if np.any(np.diff(time) <= 0) or time[0] != 0:
        raise StandbyError("the run's time must start at zero and rise")
    if duration <= 0 or time[-1] < duration * (1 - 1e-9):
        raise StandbyError(f"the run ends at {time[-1]:g} s, before {duration:g} s")
    return float(np.interp(duration, time, value) - value[0])


def direction(change):
    """How a node moved, for the log."""
    return "falls" if change < 0 else "rises" if change > 0 else "stands still"


def cross_check(measured, estimated, tolerance=0.25, floor=2e-6):
    """The transient's change of a node against the change that its held currents give (V). Beyond floor apart, they
    must agree in sign and within tolerance of the estimate, since the currents are taken at the start and the node
    moves away from it. Returns the difference over the estimate."""
    gap = abs(measured - estimated)
    if gap > floor and (measured * estimated <= 0 or gap > tolerance * abs(estimated)):
        raise StandbyError(f"the run moves the node by {measured * 1e3:.4f} mV and its held currents by "
                           f"{estimated * 1e3:.4f} mV")
    return (measured - estimated) / estimated if estimated else 0.0


# ANALOG TOP
# The TSPC divider and the lock window's ring stages find no operating point, so the top runs from initial
# conditions. The held deck's blocks start where its operating point leaves them, with vctrl and C1 at the lock's
# vctrl, and the rest from zero. Nothing but the reference moves, so a 10 ps step is enough.
TOP_FILES = blocks.RING_FILES + ("divider.sp", blocks.WINDOW_FILE, "orcdqs_analog.sp")
TOP_STEP = "10p"
# The lock window's floating nodes, started from zero, take about 60 ns to settle at tt, where the run of 30 cycles
# read the supply within 0.003% of the cycles before over its last 16 ns. A 25 ps step stopped at a reference edge.
REF_START = 1e-9
TOP_CYCLES = 30
SKIP = 4e-9                  # the start from zero of the nodes without initial conditions
MEASURED = 2                 # reference cycles in the figure, and in the ones before it that the drift reads
PARKED = ("clk0", "xtop.divclk")


def top_deck(corner, n, band, state, nodes, name):
    """The analog top in state with the reference running, its supply split by block (power.power_deck)."""
    vdd = corner["vdd"]
    p, s = blocks.divider_code(n)
    stop = REF_START + TOP_CYCLES * PERIOD + 0.2e-9
    deck = blocks.head(corner, f"analog top in {state}", TOP_FILES)
    deck += "Vdd vdd 0 {vdd}\n" + sources(state, STATES[state]) + blocks.logic(PRESET, 0)
    deck += blocks.logic(blocks.BAND, band) + blocks.logic(blocks.ICODE, n)
    deck += blocks.logic(("p0", "p1", "p2"), p) + blocks.logic(("s0", "s1"), s)
    deck += blocks.clock_source("ref", "ref_in", PERIOD, REF_START, vdd)
    deck += f"xtop ref_in {blocks.CLOCKS} en reg_en cp_en pump_on hold preset0 preset1 band0 band1 band2 "
    deck += "icode0 icode1 icode2 icode3 icode4 p0 p1 p2 s0 s1 div_rst div in_window vctrl vreg vdd 0 orcdqs_analog\n"
    # Under uic a node without an initial condition starts at 0 V whatever drives it, so the supply and the controls
    # are given theirs.
    initial = {"vdd": vdd, **{control: vdd * level for control, level in STATES[state].items()},
               **{bit: vdd * (value >> index & 1) for bits, value in
                  ((blocks.BAND, band), (blocks.ICODE, n), (("p0", "p1", "p2"), p), (("s0", "s1"), s))
                  for index, bit in enumerate(bits)}}
    initial |= {top_node(node): value for node, value in nodes.items()}
    deck += ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in initial.items()) + "\n"
    deck += blocks.tran_control(TOP_STEP, stop, ["v(xtop.ref)"] + [f"v({node})" for node in PARKED], name, uic=True)
    deck, columns = power.power_deck(deck, vdd)
    return deck, columns, stop


def cycle_currents(table, columns, vdd):
    """The IP's supply current (A) over each whole reference cycle after SKIP, and each block's over the last MEASURED
    cycles and over the MEASURED before them. The PHY's clock buffers draw from its own supply and are left out, as
    in the power bench."""
    inside = {branch: names for branch, names in columns.items() if branch not in power.OUTSIDE}
    edges = power_figures.edges(table, "v(xtop.ref)", vdd / 2, SKIP)
    every = [name for names in inside.values() for name in names]
    cycles = [value / vdd * 1e-3 for value in power_figures.cycle_means(table, every, edges, vdd)]
    if len(cycles) < 2 * MEASURED:
        raise StandbyError(f"{len(cycles)} whole reference cycles after {SKIP * 1e9:g} ns, {2 * MEASURED} needed")
    spans = (edges[-MEASURED - 1:], edges[-2 * MEASURED - 1:-MEASURED])
    last, before = ({branch: value / vdd * 1e-3 for branch, value in
                     power_figures.shares(table, inside, span, vdd).items()} for span in spans)
    return cycles, {branch: (last[branch], before[branch]) for branch in last}


def settled_mean(cycles, measured=MEASURED):
    """Mean of the last `measured` cycle currents, and its change from the mean of the `measured` before, over it."""
    cycles = np.asarray(cycles, float)
    if cycles.ndim != 1 or cycles.size < 2 * measured or measured < 1 or not np.all(np.isfinite(cycles)):
        raise StandbyError(f"{cycles.size} cycle currents given, {2 * measured} or more finite ones needed")
    last, before = float(np.mean(cycles[-measured:])), float(np.mean(cycles[-2 * measured:-measured]))
    if last <= 0:
        raise StandbyError(f"a mean supply current of {last:g} A")
    return last, (last - before) / last


def largest_change(changes):
    """The largest magnitude (%) among the states' supply changes over the last cycles (fractions, by state)."""
    values = np.asarray(list(changes.values()), float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise StandbyError(f"supply changes {changes} hold no value or a garbled one")
    return float(np.max(np.abs(values))) * 100


def top_run(corner, n, band, state, nodes, name):
    """The IP's supply current (A) in state, its change over the last cycles, each block's share (A) over the last
    cycles and the ones before, and the level (V) at which the stopped ring leaves each clock of PARKED."""
    deck, columns, stop = top_deck(corner, n, band, state, nodes, name)
    _, table = blocks.table_run(corner, deck, name, stop)
    cycles, shares = cycle_currents(table, columns, corner["vdd"])
    current, change = settled_mean(cycles)
    return current, change, shares, {node: float(table[f"v({node})"][-1]) for node in PARKED}


# LOCK POINT
def lock_point(corner, pool):
    """The band that the logic's search picks for N and the vctrl at which it runs at N fref, from the model bench's
    tuning at this corner."""
    first = pool.submit(model.first_period, corner)
    taps_run = pool.submit(model.pump_and_taps, corner, (N,), "pump")
    period0, current0 = first.result()
    levels, runs = model.start_tuning(corner, pool, period0, current0)
    _, _, _, curves = model.finish_tuning(corner, pool, levels, runs)
    taps = taps_run.result()[2]
    band = model.search_band(lambda band, tap: float(curves[band].frequency(taps[tap])), N)
    vlock = float(curves[band].vreg(N * FREF))
    if not model.WINDOW[0] <= vlock <= model.WINDOW[1]:
        raise StandbyError(f"band {band} runs at N fref at {vlock:.4f} V, outside the control window")
    return band, vlock


# MAIN
def main():
    corner = spice.corner()
    _, c1, c2 = filter_values(corner)
    figures = {}

    with concurrent.futures.ThreadPoolExecutor(spice.workers(WORKERS)) as pool:
        band, vlock = lock_point(corner, pool)
        note(f"band {band}, vctrl {vlock:.4f} V at N = {N}")
        held = {state: held_state(corner, N, vlock, state, f"held_{state}") for state in STATES}
        tops = {state: pool.submit(top_run, corner, N, band, state, held[state][1], f"top_{state}") for state in STATES}
        wake_run = pool.submit(model.wake, corner, band, vlock, "wake")
        leak_run = pool.submit(model.standby_currents, corner, N, vlock, "standby")
        runs = {state: pool.submit(held_run, corner, N, vlock, state, f"run_{state}") for state in STATES}
        wake_time, wake_frequency, _ = wake_run.result()
        leak_c1, leak_vctrl = leak_run.result()
        changes = {state: tuple(node_change(run.result(), column, STANDBY) for column in (f"v({C1_NODE})", "v(vctrl)"))
                   for state, run in runs.items()}
        supplies = {state: top.result() for state, top in tops.items()}

    # STANDBY
    # hold is open, so each node keeps its own charge. The held deck's currents must be the model bench's.
    own = (held["standby"][0]["c1"], held["standby"][0]["vctrl"])
    if not np.allclose(own, (leak_c1, leak_vctrl), rtol=0.01, atol=1e-13):
        raise StandbyError(f"the held deck's standby currents {own} A are not the model bench's "
                           f"{(leak_c1, leak_vctrl)} A")
    c1_change, vctrl_change = changes["standby"]
    estimates = (-model_figures.droop(leak_c1, c1, STANDBY), -model_figures.droop(leak_vctrl, c2, STANDBY))
    for label, change, estimate in (("C1", c1_change, estimates[0]), ("vctrl", vctrl_change, estimates[1])):
        difference = cross_check(change, estimate)
        note(f"standby: {label} {direction(change)} by {abs(change) * 1e3:.4f} mV in {STANDBY * 1e6:g} us; its held "
             f"currents give {estimate * 1e3:+.4f} mV ({difference * 100:+.1f}%)")
    shared = model_figures.shared_voltage(c1_change, c1, vctrl_change, c2)
    note(f"standby: once hold closes, the shared control {direction(shared)} by {abs(shared) * 1e3:.4f} mV")

    # DISABLED
    # hold is closed, so C1, R and C2 hold one charge, and the estimate spreads the joined current over C1 and C2
    c1_disabled, vctrl_disabled = changes["disabled"]
    joined = -model_figures.droop(held["disabled"][0]["joined"], c1 + c2, STANDBY)
    for label, change in (("C1", c1_disabled), ("vctrl", vctrl_disabled)):
        difference = cross_check(change, joined)
        note(f"disabled: {label} {direction(change)} by {abs(change) * 1e3:.4f} mV in {STANDBY * 1e6:g} us; the held "
             f"currents give {joined * 1e3:+.4f} mV ({difference * 100:+.1f}%)")

    # SUPPLY
    for state, (current, change, shares, parked) in supplies.items():
        note(f"{state}: supply over the last {MEASURED} reference cycles moved {change * 100:+.2f}% from the "
             f"{MEASURED} before; by block in uA, last and before: " +
             ", ".join(f"{branch} {last * 1e6:.3f} and {before * 1e6:.3f}"
                       for branch, (last, before) in shares.items()))
        if abs(change) > power_figures.SETTLED:
            note(f"{state}: the supply has not settled to {power_figures.SETTLED * 100:g}% by the end of the run, so its "
                 f"figure holds the blocks still moving from their start")
        note(f"{state}: the stopped ring leaves " +
             ", ".join(f"{node} at {level:.3f} V" for node, level in parked.items()))
        figures |= {f"{state}_{branch}_ua": last * 1e6 for branch, (last, _) in shares.items()}
        figures[f"{state}_current_change_pct"] = change * 100

    figures["supply_change_max_pct"] = largest_change({state: supply[1] for state, supply in supplies.items()})
    figures |= {"standby_current_ua": supplies["standby"][0] * 1e6,
                "disabled_current_ua": supplies["disabled"][0] * 1e6,
                "c1_droop_mv": abs(c1_change) * 1e3, "vctrl_droop_mv": abs(vctrl_change) * 1e3,
                "held_droop_mv": abs(shared) * 1e3,
                "c1_droop_disabled_mv": abs(c1_disabled) * 1e3, "vctrl_droop_disabled_mv": abs(vctrl_disabled) * 1e3,
                "wake_ns": wake_time * 1e9, "wake_frequency_ghz": wake_frequency / 1e9,
                "band": band, "vlock_v": vlock, "leak_c1_pa": leak_c1 * 1e12, "leak_vctrl_pa": leak_vctrl * 1e12,
                "leak_disabled_pa": held["disabled"][0]["joined"] * 1e12}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")


if __name__ == "__main__":
    main()

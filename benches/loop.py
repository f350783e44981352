"""Loop bench at N = 14: block measurements, the fitted model, the settling run and the transistor run."""

import argparse
import concurrent.futures
import dataclasses
import sys
import time

import numpy as np

from benches import blocks
from orcdqs import lock_figures, loop, pump_figures, spice, waves

N = 14
FREF = blocks.FREF
START_ERROR = 100e-12          # div lags ref at the first edge
OFFSET_ERROR = 30e-12          # transistor run, started in lock: half the loop_start limit, for a miss either way
STOP_MARGIN = 0.4e-9           # past the last reference edge, for its div edge
WORKERS = spice.workers(3)     # ngspice processes at once
NO_OPERATING_POINT = "The operating point could not be simulated"
SPARSE = ".option chgtol=1e-17\n"
# The transistor runs take chgtol 1e-16, about half the time of the settling run's 1e-17. At 1e-16 the step collapses
# now and then on a kit buffer's node that holds still, at a time that moves with the step sequence (the ff run
# stopped at 1.9 ns on the reference driver, and ran through with the probe's edges 0.4 ps apart), so a run that
# stops is tried once more at a 1.8 ps step, and then at 1e-17 (see transistor_table).
TRANSISTOR_TOLERANCE = ".option chgtol=1e-16 klu\n"
TRANSISTOR_TRIES = ((TRANSISTOR_TOLERANCE, "tran 2p "), (TRANSISTOR_TOLERANCE, "tran 1.8p "),
                    (blocks.CHARGE_TOLERANCE, "tran 2p "))
FILTER_C1 = ("xfilter.vr", "xfilter.vc1")   # both sides of the hold switch
# 50 steps a reference period, the settling run's fastest clock. The edges set most of its steps: against 20 ps at
# tt it took 40% fewer timepoints and moved no cycle's phase error by more than 0.3 ps. A 200 ps step let the
# behavioural divider's edge fall inside one step; 80 ps ran through at tt and ff.
SETTLING_STEP = "80p"


def note(text):
    print(f"# {text}", file=sys.stderr)


# SETTLING RUN (ring and divider behavioural)
def ring_load(measured, through_zero=False):
    """The ring's supply current as an expression in v(vreg), from the measured points (blocks.ring_load)."""
    return blocks.ring_load(measured.vreg_points, measured.i_by_vreg, through_zero=through_zero)


def settling_deck(corner, measured, vlock, vreg_lock, cycles, theta0):
    vdd = corner["vdd"]
    tuning = blocks.expression(blocks.polynomial(measured.vreg_points, measured.f_by_vreg, 3), "v(vreg)")
    load = ring_load(measured)
    stop = (cycles + 1) / FREF
    deck = blocks.head(corner, "loop settling run with a behavioural ring and divider", (blocks.WINDOW_FILE,))
    deck += f"Vdd vdd 0 {{vdd}}\nVen en 0 {{vdd}}\nVcpen cp_en 0 {{vdd}}\nVhold hold 0 0\n"
    deck += blocks.logic(("preset0", "preset1"), 0) + blocks.logic(blocks.ICODE, N)
    deck += blocks.clock_source("ref", "ref_in", 1 / FREF, 1e-9, vdd)
    deck += "xrefbuf ref_in ref vdd 0 refbuf\n"
    deck += "xpfd ref div cp_en up upb dn dnb vdd 0 pfd\n"
    deck += "xcp up upb dn dnb cp_en iref vctrl vdd 0 cp\n"
    deck += "* the lock window's input on up and dn, matched on upb and dnb as in the analog top\n" + blocks.window_inputs()
    deck += "xbias en icode0 icode1 icode2 icode3 icode4 iref vlow vmid vhigh vdd 0 bias\n"
    deck += "xfilter vctrl hold preset0 preset1 vlow vmid vhigh vdd 0 filter\n"
    deck += "xldo vctrl en vreg vdd 0 ldo\n"
    deck += "* behavioural ring and divider, fitted at this corner\n"
    deck += f"Bring vreg 0 I = {load}\n"
    deck += f"Cphase phase 0 1\nBphase 0 phase I = (({tuning}) - {N * FREF:.12g})/{N}\n"
    # The divider's edge reaches the PFD through a kit buffer, as the divider's own output stage drives it, so the
    # PFD's flop sees a real edge and not the 35 ps tanh ramp.
    deck += (f"Bdiv div_ramp 0 V = {vdd / 2}*(1+tanh(40*sin(6.283185307179586*({FREF:.12g}*time + v(phase)"
             f" - {FREF * measured.div_delay:.12g}))))\n")
    deck += "xdiv_drive 0 vdd div_ramp div BUFx4_ASAP7_75t_R\n"
    for net in ("ref", "div", "up", "upb", "dn", "dnb", "iref", "vctrl", "vreg", "vlow", "vmid", "vhigh"):
        deck += f"Cw_{net} {net} 0 {{0.15f*wire_scale}}\n"
    deck += f".ic v(vctrl)={vlock} {' '.join(f'v({node})={vlock}' for node in FILTER_C1)} v(vreg)={vreg_lock} v(phase)={theta0}\n"
    deck += blocks.tran_control(SETTLING_STEP, stop, ["v(ref)", "v(div)", "v(vctrl)", "v(vreg)", f"v({FILTER_C1[1]})"], "settle")
    return deck, stop


def cycle_errors(table, vdd, column):
    """The phase error of each compared reference edge, and column at that edge."""
    ref = waves.crossings(table["time"], table["v(ref)"], vdd / 2)
    div = waves.crossings(table["time"], table["v(div)"], vdd / 2)
    errors = waves.phase_errors(ref, div)
    compared = [edge for edge in ref if np.min(np.abs(div - edge)) < np.median(np.diff(ref)) / 2]
    if len(compared) != errors.size:
        raise spice.SimulationError(f"{errors.size} phase errors for {len(compared)} compared reference edges")
    return errors, np.interp(compared, table["time"], table[column])


# TRANSISTOR RUN (every block as transistors)
ENABLE_AT = 1e-12              # en and reg_en rise at once: the bias, held at its operating point, restarts slowly
RELEASE = 3e-9                 # divider reset and pump_on fall and rise once the regulator and ring have settled
PROBE_REF = 1e-9               # the probe's one reference pulse, while pump_on still holds the PFD in reset
PROBE_EXTRA = 2                # the probe runs N and this many ring periods at N fref past the release
EDGE = 20e-12                  # of the reference source; its mid-point comes half of it after the start of the edge
KICK_BEFORE = (-1.0e-9, -0.1e-9)   # vctrl averaged over this window about the first reference edge
KICK_AFTER = (0.4e-9, 1.3e-9)      # and over this one, past the pump pulse and the reset overlap
# the specification's count; the phase buffer's pull-up node holds their step to 2 ps
TRANSISTOR_CYCLES = 10


# Nodes of the operating point by their name inside the analog top
TOP_NAMES = {"xbias.": "xtop.xbias.", "xcp.": "xtop.xcp.", "xldo.": "xtop.xosc.xldo.", "iref": "xtop.iref",
             "vlow": "xtop.vlow", "vmid": "xtop.vmid", "vhigh": "xtop.vhigh", "vreg": "vreg"}


def top_node(node):
    for prefix, top in TOP_NAMES.items():
        if node.startswith(prefix):
            return top + node[len(prefix):]
    raise ValueError(f"{node} is no node of the bias, pump or regulator")


def transistor_deck(corner, band, vctrl, vc1, state, ref_start, stop, name, release=RELEASE, n=N):
    """The whole analog top with the filter preset and the bias, pump and regulator at their operating point (state),
    everything else from zero. ref_start None gives the reference one pulse at PROBE_REF, before the release."""
    vdd = corner["vdd"]
    p, s = blocks.divider_code(n)
    # With the ring doubled for mismatch and the lock window in the top, the run at ff stopped at 3.5 ns on a kit
    # buffer's node at the default charge tolerance, so it takes the settling run's.
    deck = blocks.head(corner, "loop on transistors", ("ring.sp", "oscillator.sp", "divider.sp", blocks.WINDOW_FILE,
                                                           "orcdqs_analog.sp"))
    # The TSPC divider has no operating point, so the run starts from the initial conditions (uic): the filter, bias,
    # pump and regulator where they stand in lock, the ring, divider and PFD from zero but for two ring phases set
    # apart. en and reg_en rise at once, so the bias is never gated.
    # en is a static level in this run, like the code bits. Through a kit buffer it stopped the run at ff with a
    # timestep too small at the buffer's input gate, at 0.6 to 14 ns, at charge tolerances of 1e-14 to 1e-16, and
    # at 1e-17 the run crawled for 40 minutes near 4.8 ns; from a source it ran at 1e-16.
    deck += f"Vdd vdd 0 {{vdd}}\nVhold hold 0 0\nVcpen cp_en 0 {{vdd}}\n"
    deck += f"Ven en 0 pwl(0 0 {ENABLE_AT} 0 {ENABLE_AT + EDGE} {vdd})\n"
    deck += blocks.logic(("preset0", "preset1"), 0) + blocks.logic(blocks.BAND, band) + blocks.logic(blocks.ICODE, n)
    deck += blocks.logic(("p0", "p1", "p2"), p) + blocks.logic(("s0", "s1"), s)
    # As on a wake, pump_on holds the PFD's flops in reset from power-up and rises with the divider's release, while
    # cp_en stays high, so the pump's replica amplifier keeps its operating point.
    deck += f"Vrst div_rst 0 pwl(0 {vdd} {release:.6e} {vdd} {release + EDGE:.6e} 0)\n"
    deck += f"Vpump pump_on 0 pwl(0 0 {release:.6e} 0 {release + EDGE:.6e} {vdd})\n"
    if ref_start is None:
        deck += (f"Vref ref_src 0 pulse(0 {vdd} {PROBE_REF} {EDGE} {EDGE} {PROBE_REF - EDGE} 1)\n"
                 "xref_drive 0 vdd ref_src ref_in BUFx4_ASAP7_75t_R\n")
    else:
        deck += blocks.clock_source("ref", "ref_in", 1 / FREF, ref_start, vdd, edge=EDGE)
    deck += f"xtop ref_in {blocks.CLOCKS} en en cp_en pump_on hold preset0 preset1 band0 band1 band2 icode0 icode1 icode2 icode3 icode4 "
    deck += "p0 p1 p2 s0 s1 div_rst div in_window vctrl vreg vdd 0 orcdqs_analog\n"
    # Under uic a node without an initial condition starts at 0 V whatever drives it, so the supply and the code bits
    # are given theirs, or the bias's and pump's capacitors to vdd would start 0.7 V off.
    initial = {"vdd": vdd, "cp_en": vdd, **{bit: vdd * (value >> index & 1) for bits, value in
                                            ((blocks.BAND, band), (blocks.ICODE, n), (("p0", "p1", "p2"), p), (("s0", "s1"), s))
                                            for index, bit in enumerate(bits)}}
    # The ring's first phases start apart, as the start input would leave them, since vreg is up before en.
    initial |= {"xtop.xosc.ph0": state["vreg"], "xtop.xosc.ph4": 0.0}
    initial |= {"vctrl": vctrl, FILTER_C1[0].replace("xfilter", "xtop.xfilter"): vc1,
               FILTER_C1[1].replace("xfilter", "xtop.xfilter"): vc1}
    # vreg follows a moved preset; the held vctrl of the operating point is replaced by the preset above
    initial |= {top_node(node): value + (vctrl - state["vctrl"]) * (node == "vreg")
                for node, value in state.items() if node != "vctrl"}
    deck += ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in initial.items()) + "\n"
    deck += blocks.tran_control("2p", stop, ["v(xtop.ref)", "v(div)", "v(clk0)", "v(vctrl)", "v(vreg)"], name, uic=True)
    return deck


@dataclasses.dataclass
class Probe:
    frequency: float      # Hz at clk0, from the first edge after the release to the one that makes the first div edge
    started: float        # s, first clk0 edge
    first_clock: float    # s, first clk0 edge after the release
    periods: int          # clk0 edges from the release through the one that makes the first div edge
    div_delay: float      # s, from that edge to the div edge
    ref_delay: float      # s, from the reference source's mid-edge to the PFD's ref input


def probe_run(corner, band, vctrl, vc1, state, name, n=N, edit=None, release=RELEASE):
    """The transistor deck with the reference idle but for one pulse before the release: the ring's frequency, the
    divider's restart in ring periods, and the delay of the reference path."""
    vdd = corner["vdd"]
    stop = release + (n + PROBE_EXTRA) / (n * FREF)
    deck = transistor_deck(corner, band, vctrl, vc1, state, None, stop, name, release=release, n=n)
    table = transistor_table(corner, edit(deck) if edit else deck, name, stop)
    clocks = waves.crossings(table["time"], table["v(clk0)"], vdd / 2)
    divided = waves.crossings(table["time"], table["v(div)"], vdd / 2)
    divided = divided[divided > release]
    reference = waves.crossings(table["time"], table["v(xtop.ref)"], vdd / 2)
    reference = reference[(reference > PROBE_REF) & (reference < release)]
    if divided.size < 1 or reference.size != 1 or clocks.size < 2:
        raise spice.SimulationError(f"{name}: {divided.size} div edges after the release, {reference.size} reference "
                                    f"edges before it and {clocks.size} clk0 edges")
    periods, first_clock, div_delay = lock_figures.restart(clocks, release, divided[0])
    frequency = (periods - 1) / (divided[0] - div_delay - first_clock)
    return Probe(frequency, float(clocks[0]), first_clock, periods, div_delay, float(reference[0] - PROBE_REF - EDGE / 2))


def transistor_run(corner, measured, vctrl, vc1, kvco, offset, cycles, name, n=N, edit=None, release=RELEASE):
    """A probe finds the ring's frequency and the divider's restart in ring periods. The filter preset is then moved
    by the frequency error over Kvco, the release moves with the ring's edges, and the reference reaches the PFD
    offset ahead of the first div edge. measured needs the band and the ring's supply points and currents. edit, if
    given, turns each deck's text into the one that runs; release is the probe's, which the run's follows."""
    band = measured.band
    state = blocks.operating_point(corner, n, band, vctrl, ring_load(measured, through_zero=True), f"{name}_op")
    probe = probe_run(corner, band, vctrl, vc1, state, f"{name}_probe", n=n, edit=edit, release=release)
    shift = (n * FREF - probe.frequency) / kvco
    release, first = lock_figures.placed_restart(probe.started, release, probe.first_clock, probe.periods,
                                                 probe.div_delay, probe.frequency, n * FREF)
    ref_start = first - offset - probe.ref_delay - EDGE / 2
    note(f"{name}: probe ran at {probe.frequency / 1e9:.4f} GHz, the divider restarted in {probe.periods} ring periods "
         f"and {probe.div_delay * 1e12:.1f} ps, the reference path takes {probe.ref_delay * 1e12:.1f} ps; preset moved "
         f"by {shift * 1e3:.2f} mV, release at {release * 1e9:.4f} ns, first div edge expected at {first * 1e9:.4f} ns")
    stop = ref_start + cycles / FREF + STOP_MARGIN
    deck = transistor_deck(corner, band, vctrl + shift, vc1 + shift, state, ref_start, stop, name, release=release, n=n)
    deck = edit(deck) if edit else deck
    began = time.time()
    table = transistor_table(corner, deck, name, stop)
    note(f"{name}: {stop * 1e9:.1f} ns of every block on transistors in {(time.time() - began) / 60:.1f} minutes")
    return table, probe


def transistor_table(corner, deck, name, stop):
    """A transistor deck at each of TRANSISTOR_TRIES in turn while its step collapses. A deck whose tolerance a
    caller has already replaced runs once as it is."""
    if deck.count(blocks.CHARGE_TOLERANCE) != 1 or deck.count("tran 2p ") != 1:
        return blocks.table_run(corner, deck, name, stop)[1]
    for index, (tolerance, step) in enumerate(TRANSISTOR_TRIES):
        text = deck.replace(blocks.CHARGE_TOLERANCE, tolerance).replace("tran 2p ", step)
        try:
            return blocks.table_run(corner, text, name, stop)[1]
        except spice.SimulationError:
            if index == len(TRANSISTOR_TRIES) - 1 or "Timestep too small" not in (corner["dir"] / f"{name}.log").read_text():
                raise
        note(f"{name}: the step collapsed at {tolerance.split()[1]}, {step.split()[1]}; run again")


def transistor_figures(table, vdd):
    """Per-cycle phase errors, clk0 edges per divider period, vctrl at each reference edge, and vctrl just before the
    first reference edge and just after the pump pulse that it starts."""
    # Nodes start from zero with the supply up, so the buffers may cross once at the start: only edges after the
    # divider's release count.
    ref = waves.crossings(table["time"], table["v(xtop.ref)"], vdd / 2)
    ref = ref[ref > RELEASE]
    divided = waves.crossings(table["time"], table["v(div)"], vdd / 2)
    divided = divided[divided > RELEASE]
    clocks = waves.crossings(table["time"], table["v(clk0)"], vdd / 2)
    errors = waves.phase_errors(ref, divided)
    divided = divided[divided > ref[0] - 0.5 / FREF]
    counts = [np.count_nonzero((clocks > start) & (clocks <= end)) for start, end in zip(divided[:-1], divided[1:])]
    at_ref = np.interp(ref, table["time"], table["v(vctrl)"])
    # vctrl carries the ring's ripple through the regulator's input, so each side is a mean over a few ring periods
    kick = [pump_figures.mean_between(table["time"], table["v(vctrl)"], ref[0] + begin, ref[0] + end)
            for begin, end in (KICK_BEFORE, KICK_AFTER)]
    return errors, counts, at_ref, kick


# MODEL
def model_parameters(measured, corner):
    """The loop model at this corner, with the filter values read from the netlist and scaled."""
    r, c1, c2 = filter_values(corner)
    return loop.Parameters(icp_up=measured.icp_up, icp_down=measured.icp_dn, r=r, c1=c1, c2=c2,
                           tuning_vreg=tuple(measured.vctrl_points), tuning_frequency=tuple(measured.f_by_vctrl),
                           w_reg=2 * np.pi * measured.reg_pole_hz, tau_div=measured.div_delay, n=N, fref=FREF,
                           overlap=measured.overlap,
                           charge=measured.charge - (measured.icp_up - measured.icp_dn) * measured.overlap)


def filter_values(corner):
    """R, C1 and C2 of the filter subcircuit in the bench's netlist, times the corner's scales."""
    text = open(corner["netlist"]).read()
    body = text[text.lower().index(".subckt filter "):]
    body = body[:body.lower().index(".ends")]
    found = {}
    for name, value, scale in blocks.re.findall(r"(?im)^(r1|c1|c2)\s+\S+\s+\S+\s+\{\s*([\d.]+[a-z]*)\s*\*\s*(res_scale|cap_scale)\s*\}", body):
        found[name.lower()] = blocks.number(value) * corner[scale]
    if len(found) != 3:
        raise spice.SimulationError(f"the filter netlist gives {sorted(found)}, not R1, C1 and C2")
    return found["r1"], found["c1"], found["c2"]


def preset_vctrl(measured, n=N):
    """vctrl at which the settling run's own ring model, through the measured regulator, runs at N fref, and vreg there.

    The preset comes from the same polynomial that the deck uses, so the run starts with no frequency error."""
    tuning = blocks.polynomial(measured.vreg_points, measured.f_by_vreg, 3)
    roots = np.roots(np.polysub(tuning, [0, 0, 0, n * FREF]))
    low, high = measured.vreg_points[0], measured.vreg_points[-1]
    inside = [root.real for root in roots if abs(root.imag) < 1e-9 and low <= root.real <= high]
    if len(inside) != 1:
        raise spice.SimulationError(f"N fref is reached at {len(inside)} supply voltages of the band's fitted curve")
    return float(np.interp(inside[0], measured.vreg_points, measured.vctrl_points)), float(inside[0])


# MAIN
SETTLED = 1e-12               # the settling run lasts until the model's phase error stays within this


def lock_preset(corner, measured, vlock, vreg_lock, step=2e-3):
    """vctrl at which the settling deck's own regulator, loaded by the deck's behavioural ring, holds vreg at the
    fitted curve's lock point. The regulator map of the block measurements has a resistive load and points 60 mV
    apart, which leaves a few tenths of a millivolt, a 0.1% frequency error at the start of the settling run."""
    load = ring_load(measured)
    below, above = blocks.regulator_output(corner, [vlock - step, vlock + step], load, "regulator_lock")
    return vlock - step + (vreg_lock - below) / (above - below) * 2 * step


def settling_cycles(parameters, vlock):
    """Cycles until the model, started as the settling run starts, stays within SETTLED, then a lock count and the
    mean's window: the length of the settling run."""
    state = loop.State(vctrl=vlock, vc1=vlock, phase_error=START_ERROR, frequency_error=0.0)
    preview = loop.simulate(parameters, state, 2000)
    return lock_figures.settled_cycles(preview.phase_error, SETTLED) + lock_figures.LOCK_CYCLES + lock_figures.MEAN_CYCLES


def settling(corner, measured, parameters, vlock, vreg_lock, cycles):
    """The settling run and the model started from its first reference edge.

    Both start with vctrl, C1 and vreg where the deck's own ring model runs at N fref, so with no frequency error."""
    first_ref = 1e-9 + 30e-12
    theta0 = 1 - FREF * (first_ref + START_ERROR) + FREF * measured.div_delay
    deck, stop = settling_deck(corner, measured, vlock, vreg_lock, cycles, theta0)
    began = time.time()
    try:
        _, table = blocks.table_run(corner, deck, "settle", stop)
    except spice.SimulationError:
        # KLU finds no operating point for this deck at ff, and the sparse solver none for others, so a failed
        # operating point is tried once more with the sparse solver.
        if NO_OPERATING_POINT not in (corner["dir"] / "settle.log").read_text():
            raise
        note("settling run: no operating point with KLU, run again with the sparse solver")
        sparse = deck.replace(blocks.CHARGE_TOLERANCE, SPARSE, 1).replace("wrdata settle.txt", "wrdata settle_sparse.txt", 1)
        if "wrdata settle_sparse.txt" not in sparse or SPARSE not in sparse:
            raise
        _, table = blocks.table_run(corner, sparse, "settle_sparse", stop)
    note(f"settling run: {stop * 1e9:.0f} ns in {(time.time() - began) / 60:.1f} minutes")
    errors, vctrl = cycle_errors(table, corner["vdd"], "v(vctrl)")
    errors, vctrl = errors[:cycles], vctrl[:cycles]
    state = loop.State(vctrl=vlock, vc1=vlock, phase_error=float(errors[0]), frequency_error=0.0)
    return errors, loop.simulate(parameters, state, errors.size), vctrl


def lock_start(corner, band, vreg_at, points, n=N):
    """The lock preset from the ring's points alone (futures of blocks.ring_points), vreg there and Kvco, so that the
    transistor run waits for no other block."""
    ring = blocks.tuning(band, vreg_at, points)
    vlock, vreg_lock = preset_vctrl(ring, n)
    vlock = lock_preset(corner, ring, vlock, vreg_lock)
    return vlock, vreg_lock, float(loop.TuningCurve(tuple(ring.vctrl_points), tuple(ring.f_by_vctrl)).gain(vlock))


def lock_state(corner, n, pool, workers=WORKERS):
    """The band search at N, then the ring's points on pool and the lock preset from them, from which the transistor
    run starts: the band, the bands run, the ring's load, vreg at the tuning points, the points (futures) and the
    preset (a future of lock_start)."""
    band, runs, load, vreg_at = blocks.search(corner, n, log=note, workers=workers)
    points = blocks.ring_points(pool, corner, band, vreg_at)
    start = pool.submit(lock_start, corner, band, vreg_at, points, n)
    return band, runs, load, vreg_at, points, start


def started_run(corner, band, vreg_at, points, start):
    """The short transistor run from the lock preset of lock_start (a future)."""
    vlock, _, kvco = start.result()
    return transistor_run(corner, blocks.tuning(band, vreg_at, points), vlock, vlock, kvco, OFFSET_ERROR,
                          TRANSISTOR_CYCLES, "transistors")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--settling", action="store_true", help="the block measurements and the settling run alone")
    args = parser.parse_args()
    spice.NICENESS = 0
    corner = spice.corner()
    began = time.time()

    # Once the ring's points are in, the lock preset and the transistor run (the longest part) start while the other
    # blocks are measured; the settling run follows those measurements.
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        band, runs, load, vreg_at, points, start = lock_state(corner, N, pool)
        futures = blocks.submit(pool, corner, N, band, load, vreg_at, ring=points)
        if not args.settling:
            transistors = pool.submit(started_run, corner, band, vreg_at, points, start)
        measured = blocks.collect(futures, band, runs, vreg_at, log=note)
        blocks.save(measured, corner["dir"] / "blocks.json")
        parameters = model_parameters(measured, corner)
        vlock, vreg_lock, kvco = start.result()
        cycles = settling_cycles(parameters, vlock)
        note(f"lock vctrl {vlock:.4f} V, settling run of {cycles} cycles, {(time.time() - began) / 60:.1f} minutes in")
        errors, model, vctrl = pool.submit(settling, corner, measured, parameters, vlock, vreg_lock, cycles).result()
        if not args.settling:
            run, probe = transistors.result()
    note(f"loop bench: {(time.time() - began) / 60:.1f} minutes")

    figures = {
        "locked": lock_figures.locked(errors),
        "phase_error_ps": lock_figures.phase_error_ps(errors),
        "model_error_pct": lock_figures.model_error_pct(errors, model.phase_error),
        "band": measured.band,
        "vlock_v": vlock,
        "charge_ac": measured.charge * 1e18,
        "icp_up_ua": measured.icp_up * 1e6,
        "icp_dn_ua": measured.icp_dn * 1e6,
        "kvco_ghz_per_v": kvco / 1e9,
        "reg_pole_mhz": measured.reg_pole_hz / 1e6,
        "div_delay_ps": measured.div_delay * 1e12,
        "overlap_ps": measured.overlap * 1e12,
        "settle_cycles": errors.size,
    }
    np.savetxt(corner["dir"] / "settle_errors.txt", np.column_stack([errors, model.phase_error[:errors.size]]),
               header="transistor_s model_s")
    np.savetxt(corner["dir"] / "settle_transient.txt", np.column_stack([errors, vctrl]), header="phase_error_s vctrl_v")
    if not args.settling:
        figures |= transistor_summary(run, probe, corner["vdd"])
    figures["cpu_minutes"] = spice.cpu_minutes()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def transistor_summary(run, probe, vdd):
    """The figures of the short transistor run."""
    figures = {}
    run_errors, counts, vctrl_at_ref, kick = transistor_figures(run, vdd)
    figures["count_errors"] = lock_figures.count_errors(counts, N)
    # the pump's kick on vctrl across the first comparison; the integral path moves microvolts in a few cycles
    figures["correction_ok"] = lock_figures.correction_ok(kick, run_errors[0], cycles=1)
    figures["correction_kick_mv"] = (kick[1] - kick[0]) * 1e3
    figures["start_error_ps"] = lock_figures.start_error_ps(run_errors)
    figures["transistor_start_error_ps"] = run_errors[0] * 1e12
    figures["transistor_restart_periods"] = probe.periods
    figures["transistor_probe_ghz"] = probe.frequency / 1e9
    figures["transistor_cycles"] = len(counts)
    return figures


if __name__ == "__main__":
    main()

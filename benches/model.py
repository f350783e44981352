"""Model bench: block measurements at one point, then bandwidth and peaking over N and bands, and at the relock point
relock after standby."""

import concurrent.futures
import json
import math
import re
import sys

import numpy as np

from benches import blocks, lock_window, ring
from benches.loop import filter_values
from orcdqs import band_search, loop, model_figures, pump_figures, rtl, spice, waves

FREF = blocks.FREF
PERIOD = 1 / FREF
N_VALUES = (12, 13, 14, 15, 16)
RELOCK_N = 14
BANDS = blocks.BANDS
VCTRL_POINTS = blocks.TUNING_POINTS
VMID = blocks.VMID
WINDOW = blocks.VWINDOW
# Band 7 switches in every capacitor and is the slowest; the search steps from it toward band 0.
SEARCH_ORDER = tuple(range(BANDS - 1, -1, -1))
STANDBY = 10e-6
RELOCK_LIMIT = 300e-9
# wake ends once every later period of the ring is within 0.5% of its final one
WAKE_TOLERANCE = 0.005
EDGE = 20e-12
WORKERS = 2


def note(text):
    print(f"# {text}", file=sys.stderr)


def ps(time):
    return f"{time * 1e12:.3f}p"


def at_relock_point(corner):
    return model_figures.relock_point(corner["name"], corner["temp"])


# BAND SEARCH
def search_band(frequency, n):
    """The band that the logic's search picks for N, frequency(band, tap) giving a band's frequency (Hz) with vctrl at
    the bias tap "vlow", "vmid" or "vhigh". The phases bench chooses its band here too."""
    return band_search.search_band(frequency, n * FREF, SEARCH_ORDER)


# TUNING
# The ring runs on a driven vreg in the ring bench's decks: the oscillator level less its regulator, so the phase
# buffers, clock loads and wire loads are the top's, started from a snapshot of its phases with the band bits from
# ideal sources. One run takes band 0 at vmid, then one run per group of bands steps vreg through the regulator's DC
# outputs at the control points, from the highest down. The bands run down at one point and up at the next, so that
# only the band changes between windows at a point. Each window's period is guessed from band 0 at vmid by a low
# estimate of the ring's frequency at each control point, a band factor above the capacitor ratio and the ring
# bench's margin.
PERIOD_GUESS = {0.30: 2.3, 0.36: 1.4, 0.42: 1.05, 0.48: 0.85, 0.55: 0.72}
BAND_FACTOR = 6.5


def tuning_pairs(bands, points):
    """(band, point) in run order: the points from the highest, where the periods are shortest, down; the bands
    down at the first point, up at the next, and so on."""
    pairs = []
    for index, point in enumerate(range(points - 1, -1, -1)):
        order = reversed(bands) if index % 2 == 0 else bands
        pairs += [(band, point) for band in order]
    return pairs


def tuning_run(corner, bands, levels, period0, name):
    """{band: (frequencies, ring currents)} with vreg at each of levels, from ring.run_part."""
    pairs = tuning_pairs(list(bands), len(levels))
    guess = lambda band, point: (ring.MARGIN * period0 * PERIOD_GUESS[round(float(VCTRL_POINTS[point]), 2)]
                                 * (1 + band / BAND_FACTOR))
    vreg = {(band, point): float(levels[point]) for band, point in pairs}
    found = ring.run_part(corner, name, lambda stretch: ring.schedule(pairs, guess, stretch), vreg)
    return {band: (np.array([found[band, point][0] for point in range(len(levels))]),
                   np.array([found[band, point][1] for point in range(len(levels))])) for band in bands}


def first_period(corner):
    """Period and ring current of band 0 with vreg at vmid, as the tuning windows' scale. The ring bench's probe
    bound for band 0 at vmid less 10 mV sets the window."""
    bound = ring.PROBE_PERIOD[ring.VMID - ring.STEP]
    windows_of = lambda stretch: ring.schedule([(0, VMID)], lambda band, level: bound, stretch)
    frequency, current, _ = ring.run_part(corner, "estimate", windows_of, {(0, VMID): VMID})[0, VMID]
    return 1 / frequency, current


def regulator_maps(corner, loads, name):
    """vreg at every control point for each band, one regulator per band loaded by that band's ring current.

    A DC sweep of vctrl carries each point from the last, since operating points of the eight regulators found one
    by one fail at some control points at ff and 0 C."""
    deck = blocks.head(corner, "regulator transfer per band")
    deck += f"Vdd vdd 0 {{vdd}}\nVvctrl vctrl 0 {VMID}\nVen en 0 {{vdd}}\n"
    for band, load in loads.items():
        deck += f"xldo{band} vctrl en vreg{band} vdd 0 ldo\nBload{band} vreg{band} 0 I = {load}\n"
    vectors = " ".join(f"v(vreg{band})" for band in loads)
    deck += (f".control\nset wr_singlescale\nset wr_vecnames\ndc Vvctrl {VCTRL_POINTS[0]} {VCTRL_POINTS[-1]} 0.01\n"
             f"wrdata {name}.txt {vectors}\n.endc\n.end\n")
    spice.run(deck, corner["dir"], name)
    table = spice.read_table(corner["dir"] / f"{name}.txt")
    rows = [int(np.argmin(np.abs(table["v-sweep"] - vctrl))) for vctrl in VCTRL_POINTS]
    if any(abs(table["v-sweep"][row] - vctrl) > 1e-6 for row, vctrl in zip(rows, VCTRL_POINTS)):
        raise spice.SimulationError(f"{name}: the sweep misses a control point")
    return {band: table[f"v(vreg{band})"][rows] for band in loads}


def ring_load(levels, currents):
    """The ring's supply current as an expression in its vreg{band}, falling to zero with it below the measured ends
    (blocks.ring_load), so that the regulators' operating points converge at every corner."""
    return blocks.ring_load(levels, currents, "vreg{band}", through_zero=True)


def start_tuning(corner, pool, period0, current0):
    """The regulator's DC outputs at the control points under a resistive load, and the tuning runs started on them."""
    resistive = {0: f"v(vreg0)/{VMID / current0:.6g}"}
    levels = pool.submit(regulator_maps, corner, resistive, "regulator_dc").result()[0]
    groups = [list(range(0, BANDS, 2)), list(range(1, BANDS, 2))]
    return levels, [pool.submit(tuning_run, corner, group, levels, period0, f"tuning{index}")
                    for index, group in enumerate(groups)]


def finish_tuning(corner, pool, levels, runs):
    """Every band's frequency at the control points, through the regulator's DC transfer under that band's load."""
    measured = {}
    for run in runs:
        measured |= run.result()
    loads = {band: ring_load(levels, measured[band][1]).replace("{band}", str(band)) for band in range(BANDS)}
    outputs = pool.submit(regulator_maps, corner, loads, "regulator_bands").result()
    curves, frequencies = {}, {}
    for band in range(BANDS):
        driven = loop.TuningCurve(levels, measured[band][0])
        frequencies[band] = np.asarray(driven.frequency(outputs[band]), float)
        curves[band] = loop.TuningCurve(VCTRL_POINTS, frequencies[band])
    currents = {band: np.interp(outputs[band], levels, measured[band][1]) for band in range(BANDS)}
    return outputs, frequencies, currents, curves


# PUMP AND TAPS
PUMP_SWEEP = (0.55, 0.30, -0.01)


def pump_and_taps(corner, ns, name):
    """Up and down currents (A) against vctrl for each N, as (vctrl, current) pairs, and the bias taps (V), from the bias
    and pump. The band does not enter the pump current.

    Each side is a DC sweep of vctrl down from the top of the window, since an operating point found alone fails at
    some codes with the sink on at 0.30 V, where the sweep's continuation does not."""
    vdd = corner["vdd"]
    deck = blocks.head(corner, "bias taps and pump currents")
    # At ff the bias has no operating point unless every node has a path to ground: 1 TOhm moves the currents by
    # under 0.001%.
    deck += ".option rshunt=1e12\n"
    deck += f"Vdd vdd 0 {{vdd}}\nVen en 0 {{vdd}}\nVcpen cp_en 0 {{vdd}}\n" + blocks.logic(blocks.ICODE, ns[0])
    deck += "xbias en icode0 icode1 icode2 icode3 icode4 iref vlow vmid vhigh vdd 0 bias\n"
    deck += "xcp up upb dn dnb cp_en iref vctrl vdd 0 cp\n"
    deck += f"Vvctrl vctrl 0 {VMID}\nVup up 0 0\nVupb upb 0 {vdd}\nVdn dn 0 0\nVdnb dnb 0 {vdd}\n"
    deck += ".control\nset wr_singlescale\nset wr_vecnames\n" + blocks.TAPS_PRINT
    sides = {"up": (vdd, 0, 0, vdd), "dn": (0, vdd, vdd, 0)}
    for n in ns:
        deck += "".join(f"alter Vicode{bit} dc={vdd * (n >> bit & 1)}\n" for bit in range(5))
        for side, (up, upb, dn, dnb) in sides.items():
            deck += f"alter Vup dc={up}\nalter Vupb dc={upb}\nalter Vdn dc={dn}\nalter Vdnb dc={dnb}\n"
            deck += f"dc Vvctrl {' '.join(str(value) for value in PUMP_SWEEP)}\nwrdata {name}_{side}_{n}.txt i(Vvctrl)\n"
    deck += ".endc\n.end\n"
    taps = blocks.printed_taps(blocks.run_any_solver(corner, deck, name)[0], name)
    points = round((PUMP_SWEEP[1] - PUMP_SWEEP[0]) / PUMP_SWEEP[2]) + 1
    currents = {}
    for n in ns:
        for side in sides:
            table = spice.read_table(corner["dir"] / f"{name}_{side}_{n}.txt")
            vctrl, current = table["v-sweep"][::-1], table["i(vvctrl)"][::-1]
            if vctrl.size != points or np.any(np.diff(vctrl) <= 0):
                raise spice.SimulationError(f"{name}: the {side} sweep at N = {n} holds {vctrl.size} of {points} points")
            # A source's current is positive from its + node through it, so the up current enters Vvctrl
            currents[side, n] = (vctrl, current if side == "up" else -current)
            if np.any(currents[side, n][1] <= 0):
                raise spice.SimulationError(f"{name}: the {side} current at N = {n} has the wrong sign")
    return {n: currents["up", n] for n in ns}, {n: currents["dn", n] for n in ns}, taps


def current_at(sweep, vctrl):
    """A pump current (A) at vctrl from its sweep."""
    points, current = sweep
    if not points[0] <= vctrl <= points[-1]:
        raise model_figures.ModelFigureError(f"vctrl {vctrl:.4f} V lies outside the pump sweep")
    return float(np.interp(vctrl, points, current))


# STANDBY AND WAKE
def standby_currents(corner, n, vlock, name):
    """Currents (A) that leave the C1 node and the vctrl node with both held at vlock, hold open, the pump enabled and
    tri-stated by its phase detector held off, the regulator off and the bias on."""
    deck = blocks.head(corner, "standby currents of the held control", (blocks.WINDOW_FILE,))
    deck += f"Vdd vdd 0 {{vdd}}\nVen en 0 {{vdd}}\nVcpen cp_en 0 {{vdd}}\nVpumpon pump_on 0 0\nVregen reg_en 0 0\n"
    deck += "Vhold hold 0 {vdd}\nVref ref 0 0\nVdiv div 0 0\n" + blocks.logic(("preset0", "preset1"), 0) + blocks.logic(blocks.ICODE, n)
    deck += "xbias en icode0 icode1 icode2 icode3 icode4 iref vlow vmid vhigh vdd 0 bias\n"
    deck += "xpfd ref div pump_on up upb dn dnb vdd 0 pfd\nxcp up upb dn dnb cp_en iref vctrl vdd 0 cp\n"
    deck += "xfilter vctrl hold preset0 preset1 vlow vmid vhigh vdd 0 filter\nxldo vctrl reg_en vreg vdd 0 ldo\n"
    # the lock window's inputs on the PFD's outputs, on the grounded vreg as in standby
    deck += blocks.window_inputs()
    # C1 sits inside the filter, so its node is held through its hierarchical name
    deck += f"Vvctrl vctrl 0 {vlock:.6f}\nVc1 xfilter.vc1 0 {vlock:.6f}\n"
    deck += ".control\nop\nlet leak_vctrl = -i(Vvctrl)\nlet leak_c1 = -i(Vc1)\nprint leak_vctrl leak_c1\nprint v(up) v(dn)\n.endc\n.end\n"
    log = spice.run(deck, corner["dir"], name)
    found = {key: float(value) for key, value in re.findall(r"(?m)^(leak_vctrl|leak_c1)\s*=\s*(\S+)", log)}
    levels = [float(value) for value in re.findall(r"(?m)^v\((?:up|dn)\)\s*=\s*(\S+)", log)]
    if len(found) != 2 or len(levels) != 2:
        raise spice.SimulationError(f"{name}: the standby currents or the pump's inputs were not printed")
    if max(levels) > 0.1 * corner["vdd"]:
        raise spice.SimulationError(f"{name}: up and dn stand at {levels} V, not low, with pump_on low")
    return found["leak_c1"], found["leak_vctrl"]


WAKE_ENABLE = 0.2e-9
# At ff and 105 C the ring is within 0.5% of its final period 1.9 ns after reg_en, and the wake time and final
# frequency read from 4.8 ns agree with those of a 7 ns run within 1 fs and 0.002%.
WAKE_RUN = 4.8e-9
RESTART_AT = 2.5e-9
DRIVER_DELAY = 15e-12


def wake(corner, band, vlock, name):
    """Wake time (s), final frequency (Hz) and clk0 rising edges (s) of the regulator and ring from the gated state,
    reg_en rising at WAKE_ENABLE with vctrl held at vlock."""
    vdd = corner["vdd"]
    stop = WAKE_ENABLE + WAKE_RUN
    deck = blocks.head(corner, "wake of the regulator and ring", blocks.RING_FILES)
    deck += f"Vdd vdd 0 {{vdd}}\nVvctrl vctrl_src 0 {vlock:.6f}\nRvctrl vctrl_src vctrl 1k\n"
    # reg_en comes from a flop of the logic; here it leaves a kit buffer
    deck += (f"Vregen reg_en_src 0 pwl(0 0 {ps(WAKE_ENABLE)} 0 {ps(WAKE_ENABLE + EDGE)} {vdd})\n"
             "xregen 0 vdd reg_en_src reg_en BUFx4_ASAP7_75t_R\n") + blocks.logic(blocks.BAND, band)
    deck += f"xosc vctrl reg_en band0 band1 band2 {blocks.CLOCKS} divclk vreg vdd 0 oscillator\n"
    deck += "Cdivclk divclk 0 {5f*wire_scale}\n"
    deck += blocks.tran_control("2p", stop, ["v(clk0)", "v(vreg)"], name)
    _, table = blocks.table_run(corner, deck, name, stop)
    clocks = waves.crossings(table["time"], table["v(clk0)"], vdd / 2)
    started, frequency = model_figures.wake_time(clocks, WAKE_ENABLE, WAKE_TOLERANCE)
    return started, frequency, clocks[clocks > WAKE_ENABLE]


def restart(corner, n, band, counts, clocks, frequency, name):
    """The divider's restart error (s) and its delay from clk0 (s) at the first div edge, released on the reference
    edge REG_START_CYCLES after reg_en rose in the wake run, with the PFD held by pump_on and loaded as in the analog
    top.

    The ring runs at its final frequency long before the release, so its clk0 edges are the wake run's last edge plus
    whole periods. This run starts RESTART_AT before the release and drives clk0 from a source behind a kit buffer on
    those edges; what is left of the buffer's delay is measured and taken off the divider's edge."""
    vdd = corner["vdd"]
    p, s = blocks.divider_code(n)
    release = WAKE_ENABLE + counts["REG_START_CYCLES"] * PERIOD
    shift = release - RESTART_AT
    period = 1 / frequency
    first = clocks[-1] + math.ceil((shift + 1e-9 - clocks[-1]) * frequency) * period - shift
    stop = RESTART_AT + PERIOD + 0.6e-9
    deck = blocks.head(corner, "restart of the divider on a reference edge", ("divider.sp", blocks.WINDOW_FILE),
                       short_steps=True)
    # The TSPC divider has no operating point, so the run starts from zero with the supply ramped.
    deck += f"Vdd vdd 0 pwl(0 0 0.2n {vdd})\n"
    deck += blocks.clock_source("clk", "clk0", period, first - EDGE / 2 - DRIVER_DELAY, vdd)
    deck += "xninth 0 vdd clk0 divclk BUFx4_ASAP7_75t_R\n"
    # div_rst comes from a flop of the logic on the reference edge; here it leaves a kit buffer, as ref_in does
    deck += (f"Vrst rst_src 0 pwl(0 {vdd} {ps(RESTART_AT)} {vdd} {ps(RESTART_AT + EDGE)} 0)\n"
             "xrst 0 vdd rst_src div_rst BUFx4_ASAP7_75t_R\n")
    deck += blocks.clock_source("ref", "ref_in", PERIOD, RESTART_AT, vdd) + "xrefbuf ref_in ref vdd 0 refbuf\n"
    deck += blocks.logic(("p0", "p1", "p2"), p) + blocks.logic(("s0", "s1"), s)
    deck += "xdiv divclk p0 p1 p2 s0 s1 div_rst div vdd 0 divider\n"
    deck += "Vpumpon pump_on 0 0\nVen en 0 {vdd}\nxpfd ref div pump_on up upb dn dnb vdd 0 pfd\n"
    deck += blocks.pfd_loads(n, band)
    deck += blocks.tran_control("2p", stop, ["v(clk0)", "v(ref)", "v(div)"], name, uic=True)
    _, table = blocks.table_run(corner, deck, name, stop)
    level = vdd / 2
    driven = waves.crossings(table["time"], table["v(clk0)"], level)
    driven = driven[driven > first - period / 2]
    if driven.size < 2:
        raise spice.SimulationError(f"{name}: the clock source made {driven.size} edges")
    offset = float(np.median(driven - (first + period * np.round((driven - first) / period))))
    references = waves.crossings(table["time"], table["v(ref)"], level)
    divided = waves.crossings(table["time"], table["v(div)"], level)
    divided = divided[divided > RESTART_AT]
    if divided.size == 0:
        raise spice.SimulationError(f"{name}: the divider made no edge after its release")
    error = model_figures.restart_error(references, divided, RESTART_AT) - offset
    delay = float(divided[0] - driven[driven < divided[0]][-1])
    return error, delay, offset


# DIVIDER
def divider_delay(corner, n, frequency, name, band=0):
    """Time from a clk0 edge to the div edge that it makes, through the ninth buffer and the divider, at the first div
    edge after the divider's release, with the PFD held by pump_on and loaded as in the analog top."""
    p, s = blocks.divider_code(n)
    period = 1 / frequency
    release = 0.8e-9
    stop = release + (n + 2) * period + 0.3e-9
    deck = blocks.head(corner, f"divider delay at N = {n}", ("divider.sp", blocks.WINDOW_FILE), short_steps=True)
    # The TSPC divider has no operating point, so the run starts from zero with the supply ramped.
    deck += f"Vdd vdd 0 pwl(0 0 0.2n {corner['vdd']})\n" + blocks.clock_source("clk", "clk0", period, 0.3e-9, corner["vdd"])
    deck += "xninth 0 vdd clk0 divclk BUFx4_ASAP7_75t_R\n"
    deck += f"Vrst rst_src 0 pwl(0 {corner['vdd']} {ps(release)} {corner['vdd']} {ps(release + EDGE)} 0)\n"
    deck += "xrst 0 vdd rst_src rst BUFx4_ASAP7_75t_R\n"
    deck += blocks.logic(("p0", "p1", "p2"), p) + blocks.logic(("s0", "s1"), s)
    deck += "xdiv divclk p0 p1 p2 s0 s1 rst div vdd 0 divider\n"
    deck += "xpfd ref div pump_on up upb dn dnb vdd 0 pfd\nVref ref 0 0\nVpumpon pump_on 0 0\nVen en 0 {vdd}\n"
    deck += blocks.pfd_loads(n, band)
    deck += blocks.tran_control("2p", stop, ["v(clk0)", "v(div)"], name, uic=True)
    _, table = blocks.table_run(corner, deck, name, stop)
    level = corner["vdd"] / 2
    clocks = waves.crossings(table["time"], table["v(clk0)"], level)
    divided = waves.crossings(table["time"], table["v(div)"], level)
    divided = divided[divided > release]
    if divided.size < 1:
        raise spice.SimulationError(f"{name}: the divider made no edge after its release")
    return float(divided[0] - clocks[clocks < divided[0]][-1])


# LOCK WINDOW
# The search starts from the thresholds that it resolved at the relock point before (32 ps with up leading, 31 ps
# with dn leading), where one round of the guess and a step either side resolves both signs. A threshold that has
# moved costs more rounds, not resolution.
THRESHOLD_GUESS = 32e-12


def window_threshold(corner, band, vreg):
    """The lock window leaf's threshold in this band and at this vreg, the narrower of its two signs."""
    found = lock_window.resolve(corner, band, vreg, "lock_window", dict.fromkeys(lock_window.SIGNS, THRESHOLD_GUESS))
    return min(found.values())


# MODEL
def parameters_for(n, band, frequencies, up, down, filter_rc, pole, delay, overlap=0.0, charge=0.0):
    r, c1, c2 = filter_rc
    return loop.Parameters(icp_up=up, icp_down=down, r=r, c1=c1, c2=c2, tuning_vreg=tuple(VCTRL_POINTS),
                           tuning_frequency=tuple(frequencies[band]), w_reg=2 * math.pi * pole, tau_div=delay, n=n,
                           fref=FREF, overlap=overlap, charge=charge - (up - down) * overlap)


def write_model(corner, path, **values):
    """model.json in the shared schema."""
    run = f"signoff sim signoff/orcdqs.toml model --corner {corner['name']}"
    if at_relock_point(corner):
        run += f" --at temp={corner['temp']:g}"
    table = {"run": run, "corner": corner["name"], "process": corner["process"], "vdd": corner["vdd"],
             "temp": corner["temp"], "fref_hz": FREF}
    table.update(values)
    path.write_text(json.dumps(table, indent=1))


def main():
    corner = spice.corner()
    relock_point = at_relock_point(corner)
    ns = N_VALUES
    counts = rtl.parameters() if relock_point else None
    filter_rc = filter_values(corner)
    figures = {}

    with concurrent.futures.ThreadPoolExecutor(spice.workers(WORKERS)) as pool:
        # BLOCKS
        first = pool.submit(first_period, corner)
        pumps = pool.submit(pump_and_taps, corner, ns, "pump")
        period0, current0 = first.result()
        note(f"band 0 at vmid: {1 / period0 / 1e9:.3f} GHz, {current0 * 1e3:.3f} mA")
        levels, runs = start_tuning(corner, pool, period0, current0)
        if not relock_point:
            # The band reaches the overlap and the divider's load only through the window copies' stage capacitors,
            # so band 0 stands in.
            delay_run = pool.submit(divider_delay, corner, RELOCK_N, RELOCK_N * FREF, "divider")
            overlap_run = pool.submit(blocks.reset_overlap, corner, RELOCK_N, 0, "overlap")
        outputs, frequencies, currents, curves = finish_tuning(corner, pool, levels, runs)
        up, down, taps = pumps.result()

        # BAND SEARCH
        f_mid = [float(curves[band].frequency(taps["vmid"])) for band in range(BANDS)]
        chosen = {n: search_band(lambda band, tap: float(curves[band].frequency(taps[tap])), n) for n in ns}
        modelled = {n: model_figures.candidate_bands(curves, n * FREF, chosen[n], WINDOW) for n in ns}
        locks = {(n, band): curves[band].vreg(n * FREF) for n in modelled for band in modelled[n]}
        vlock = locks[RELOCK_N, chosen[RELOCK_N]]
        ring_current = float(np.interp(vlock, VCTRL_POINTS, currents[chosen[RELOCK_N]]))
        # The wake run is the longest, so at the relock point it starts first and the rest runs beside it
        if relock_point:
            wake_run = pool.submit(wake, corner, chosen[RELOCK_N], vlock, "wake")
            leak_run = pool.submit(standby_currents, corner, RELOCK_N, vlock, "standby")
            overlap_run = pool.submit(blocks.reset_overlap, corner, RELOCK_N, chosen[RELOCK_N], "overlap")
            window_run = pool.submit(window_threshold, corner, chosen[RELOCK_N],
                                     float(np.interp(vlock, VCTRL_POINTS, outputs[chosen[RELOCK_N]])))
        pole_run = pool.submit(blocks.regulator_pole, corner, vlock, vlock / ring_current, "regulator_ac")
        if relock_point:
            # The restart run's clk0 to div time is the divider delay that divider_delay measures, on the same first
            # div edge after a release, so the relock point runs no divider deck of its own.
            wake_time, wake_frequency, wake_clocks = wake_run.result()
            restart_error, delay, restart_offset = pool.submit(restart, corner, RELOCK_N, chosen[RELOCK_N], counts,
                                                               wake_clocks, wake_frequency, "restart").result()
            leak_c1, leak_vctrl = leak_run.result()
            threshold = window_run.result()
        else:
            delay = delay_run.result()
        pole = pole_run.result()
        overlap, cycle_charge, overlap_error = overlap_run.result()

    # BANDWIDTH AND PEAKING
    pumps_at = {key: (current_at(up[key[0]], vctrl), current_at(down[key[0]], vctrl)) for key, vctrl in locks.items()}
    results = {}
    for (n, band), (icp_up, icp_down) in pumps_at.items():
        parameters = parameters_for(n, band, frequencies, icp_up, icp_down, filter_rc, pole, delay)
        results[n, band] = model_figures.loop_figures(parameters)
        figures[f"bandwidth_mhz_n{n}_b{band}"] = results[n, band][0] / 1e6
        figures[f"peaking_db_n{n}_b{band}"] = results[n, band][1]
        figures[f"kvco_ghz_per_v_n{n}_b{band}"] = float(curves[band].gain(locks[n, band])) / 1e9
        figures[f"vlock_v_n{n}_b{band}"] = locks[n, band]
    chosen_up, chosen_down = {}, {}
    for n in ns:
        vctrl = float(np.clip(curves[chosen[n]].vreg(n * FREF), *WINDOW))
        chosen_up[n], chosen_down[n] = current_at(up[n], vctrl), current_at(down[n], vctrl)
        figures[f"band_n{n}"] = chosen[n]
        figures[f"icp_ua_n{n}"] = chosen_up[n] * 1e6
        figures[f"icp_dn_ua_n{n}"] = chosen_down[n] * 1e6
    (least, least_at), (most, most_at), (peak, peak_at) = model_figures.extremes(results)
    figures["bandwidth_min_mhz"] = least / 1e6
    figures["bandwidth_max_mhz"] = most / 1e6
    figures["peaking_max_db"] = peak
    note(f"least bandwidth at N = {least_at[0]}, band {least_at[1]}; greatest at N = {most_at[0]}, band {most_at[1]}; "
         f"greatest peaking at N = {peak_at[0]}, band {peak_at[1]}")
    figures |= {"vlow_v": taps["vlow"], "vmid_v": taps["vmid"], "vhigh_v": taps["vhigh"], "reg_pole_mhz": pole / 1e6,
                "div_delay_ps": delay * 1e12, "overlap_ps": overlap * 1e12, "r_kohm": filter_rc[0] / 1e3,
                "c1_pf": filter_rc[1] * 1e12, "c2_pf": filter_rc[2] * 1e12}
    for band in range(BANDS):
        figures[f"f_mid_ghz_b{band}"] = f_mid[band] / 1e9

    icp_up, icp_down = pumps_at[RELOCK_N, chosen[RELOCK_N]]
    vmid_up, vmid_down = current_at(up[RELOCK_N], VMID), current_at(down[RELOCK_N], VMID)
    charge = pump_figures.charge_at_zero_error(cycle_charge, overlap_error, vmid_up, vmid_down)
    model = dict(taps_v=taps, tuning={"vctrl_v": VCTRL_POINTS.tolist(),
                                      "frequency_hz": {str(band): frequencies[band].tolist() for band in range(BANDS)}},
                 icp_up_a={str(n): chosen_up[n] for n in ns}, icp_dn_a={str(n): chosen_down[n] for n in ns},
                 filter={"r_ohm": filter_rc[0], "c1_f": filter_rc[1], "c2_f": filter_rc[2]},
                 reg_pole_hz=pole, div_delay_s=delay, overlap_s=overlap, bands_chosen={str(n): chosen[n] for n in ns})

    # RELOCK
    if relock_point:
        parameters = parameters_for(RELOCK_N, chosen[RELOCK_N], frequencies, icp_up, icp_down, filter_rc, pole, delay,
                                    overlap, charge)
        r, c1, c2 = filter_rc
        droop_c1 = model_figures.droop(leak_c1, c1, STANDBY)
        droop_vctrl = model_figures.droop(leak_vctrl, c2, STANDBY)
        result = model_figures.relock(parameters, vlock, counts, droop_c1, droop_vctrl, restart_error, threshold,
                                      cycles=1000)
        limit = model_figures.droop_limit(parameters, vlock, counts, restart_error, threshold, RELOCK_LIMIT)
        preset_error = abs(taps["vmid"] - vlock)
        long_standby = model_figures.long_standby_cycles(leak_c1, leak_vctrl, c1, c2, preset_error, FREF)
        if not result.locked:
            note("the model did not lock within 1000 reference cycles; relock_ns is that run's length")
        figures |= {"relock_ns": result.total * 1e9, "relock_locked": int(result.locked),
                    "hold_ns": result.hold * 1e9, "reg_start_ns": result.start * 1e9, "release_ns": result.release * 1e9,
                    "wake_ns": wake_time * 1e9, "wake_margin_ns": (result.start - wake_time) * 1e9,
                    "wake_frequency_ghz": wake_frequency / 1e9,
                    "wake_frequency_error_pct": 100 * (wake_frequency / (RELOCK_N * FREF) - 1),
                    "droop_c1_mv": droop_c1 * 1e3, "droop_vctrl_mv": droop_vctrl * 1e3,
                    "shared_droop_mv": (vlock - model_figures.shared_voltage(vlock - droop_c1, c1, vlock - droop_vctrl, c2)) * 1e3,
                    "leak_c1_pa": leak_c1 * 1e12, "leak_vctrl_pa": leak_vctrl * 1e12,
                    "restart_error_ps": restart_error * 1e12, "first_error_ps": result.first_error * 1e12,
                    "restart_clock_offset_ps": restart_offset * 1e12,
                    "settle_ns": result.settle * 1e9, "lock_count_ns": result.lock_count * 1e9,
                    "lock_threshold_ps": threshold * 1e12, "lock_threshold_ratio": threshold * 8 * RELOCK_N * FREF,
                    "relock_droop_max_mv": limit * 1e3,
                    "preset_error_mv": preset_error * 1e3, "long_standby_cycles": long_standby}
        model |= dict(wake_s=wake_time, leak_c1_a=leak_c1, leak_vctrl_a=leak_vctrl, restart_error_s=restart_error,
                      lock_threshold_s=threshold)

    write_model(corner, corner["dir"] / "model.json", **model)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")


if __name__ == "__main__":
    main()

"""Block measurements at one corner, for the loop model and the behavioural ring and divider."""

import concurrent.futures
import dataclasses
import json
import re
import sys
import types

import numpy as np

from orcdqs import pump_figures, spice, waves

FREF = 250e6
# The kit cells' parasitic nodes hold attofarads. A transient whose step may grow to tens of picoseconds (the
# settling run) needs the charge tolerance far below ngspice's default of 10 fC, or long steps ring on those nodes
# and the run stops with a timestep too small, and so does an operating point that falls back on ngspice's
# transient op (the bias, pump and regulator at ff). Most transients held to a 2 ps step ride those nodes at the
# default (short_steps), where the tight tolerance cuts the step to about 1.2 ps for 1.5 times the run time. With the
# ring doubled for mismatch, the ring's short runs from their operating point and the transistor loop run stopped at
# ff with a timestep too small at the default, so they keep the tight tolerance.
# At ff the operating point of a deck with kit buffers and the bias fails with the default sparse solver and is
# found with KLU.
SOLVER = ".option klu\n"
CHARGE_TOLERANCE = ".option chgtol=1e-17 klu\n"
VWINDOW = (0.30, 0.55)
TUNING_POINTS = np.array([0.30, 0.36, 0.42, 0.48, 0.55])
VMID = 0.42
BANDS = 8
RING_FILES = ("ring.sp", "oscillator.sp")
WINDOW_FILE = "window_load.sp"
PFD_OUTPUTS = ("up", "upb", "dn", "dnb")


@dataclasses.dataclass
class Blocks:
    band: int
    f_mid_by_band: list           # [band, Hz at vmid] of the bands that the search ran
    vctrl_points: np.ndarray      # V, oscillator with its regulator
    f_by_vctrl: np.ndarray        # Hz at clk0
    vreg_points: np.ndarray       # V, ring alone on a forced supply
    f_by_vreg: np.ndarray         # Hz
    i_by_vreg: np.ndarray         # A drawn by the ring from vreg
    icp_up: float                 # A into vctrl
    icp_dn: float                 # A out of vctrl
    reg_pole_hz: float
    div_delay: float              # s, input edge to div edge
    overlap: float                # s, up and dn both on at zero error
    charge: float                 # C into vctrl in one comparison at zero error at the PFD inputs


# DECK PIECES
def head(corner, title, files=(), short_steps=False):
    """Title, corner, cells and SPICE levels, with the KLU solver that the kit cells need, and the tight charge
    tolerance unless the deck's transient holds its step to 2 ps or less (short_steps)."""
    lines = [f"* {title}", f".include {corner['header']}", f".include {corner['netlist']}"]
    lines += [f".include {spice.ROOT / 'spice' / name}" for name in files]
    return "\n".join(lines) + "\n" + (SOLVER if short_steps else CHARGE_TOLERANCE)


def logic(names, value):
    """DC sources for a bus of vdd-level bits, least significant first."""
    return "".join(f"V{name} {name} 0 {{{'vdd' if value >> index & 1 else 0}}}\n" for index, name in enumerate(names))


BAND = ("band0", "band1", "band2")
ICODE = ("icode0", "icode1", "icode2", "icode3", "icode4")
CLOCKS = " ".join(f"clk{k}" for k in range(8))


def divider_code(n):
    """P and S of N = 4P + S with S <= P."""
    p, s = divmod(n, 4)
    if not 12 <= n <= 16 or s > p:
        raise ValueError(f"N = {n} has no P and S with S <= P")
    return p, s


def control(values, name):
    return f"let {name} = {values}\n"


def table_run(corner, deck, name, end):
    log = spice.run(deck, corner["dir"], name, end=end)
    return log, spice.read_table(corner["dir"] / f"{name}.txt")


# SOLVER FALLBACK
# KLU finds no operating point for some decks at some corners and crossings where the sparse solver does, so a failed
# operating point is tried once more with the sparse solver.
NO_OPERATING_POINT = ("DC solution failed", "The operating point could not be simulated")
SPARSE_FORMS = {CHARGE_TOLERANCE: ".option chgtol=1e-17\n", SOLVER: ""}


def run_any_solver(corner, deck, name, end=None):
    """spice.run, then once more with the sparse solver if KLU found no operating point; the log and the name of the run
    that went through, whose table (wrdata NAME.txt) carries that name too."""
    try:
        return spice.run(deck, corner["dir"], name, end=end), name
    except spice.SimulationError:
        log = corner["dir"] / f"{name}.log"
        if not log.exists() or not any(text in log.read_text() for text in NO_OPERATING_POINT):
            raise
    option = next((option for option in SPARSE_FORMS if option in deck), None)
    if option is None:
        raise spice.SimulationError(f"{name}: the deck has no solver option to replace")
    sparse = deck.replace(option, SPARSE_FORMS[option], 1).replace(f"wrdata {name}.txt", f"wrdata {name}_sparse.txt")
    print(f"# {name}: no operating point with KLU, run again with the sparse solver", file=sys.stderr)
    return spice.run(sparse, corner["dir"], f"{name}_sparse", end=end), f"{name}_sparse"


def table_run_any_solver(corner, deck, name, end):
    log, ran = run_any_solver(corner, deck, name, end)
    return log, spice.read_table(corner["dir"] / f"{ran}.txt")


def tran_control(step, stop, vectors, name, extra="", uic=False):
    """A transient that keeps only the vectors that it writes, so long runs hold little in memory."""
    return (f".control\nset wr_singlescale\nset wr_vecnames\nsave {' '.join(vectors)}\ntran {step} {stop}{' uic' * uic}\n"
            f"{spice.end_marker()}\nwrdata {name}.txt {' '.join(vectors)}\n{extra}.endc\n.end\n")


# RING AND REGULATOR
def ring_on_supply(corner, band, vreg, name, stop=4e-9, step="1p"):
    """Frequency and current of the ring and its phase buffers on a forced vreg, the regulator's load."""
    deck = head(corner, f"ring band {band} on {vreg} V", RING_FILES)
    deck += f"Vdd vdd 0 {{vdd}}\nVreg vreg 0 pwl(0 0 0.1n {vreg})\nVstart start 0 pwl(0 0 0.2n 0 0.22n {{vdd}})\n" + logic(BAND, band)
    deck += f"xring band0 band1 band2 start vreg {' '.join(f'ph{k}' for k in range(8))} 0 ring\n"
    deck += "".join(f"xbuf{k} ph{k} ph{(k + 4) % 8} clk{k} vdd 0 phase_buffer\n" for k in range(8))
    deck += "".join(f"xload{k} 0 vdd clk{k} phy{k} BUFx4_ASAP7_75t_R\nCphy{k} phy{k} 0 5f\n" for k in range(8))
    deck += "".join(f"xpair{k} 0 vdd clk{k} pair{k} BUFx4_ASAP7_75t_R\nCpair{k} pair{k} 0 5f\n" for k in range(8))
    deck += tran_control(step, stop, ["v(clk0)", "i(Vreg)"], name)
    _, table = table_run(corner, deck, name, stop)
    edges = waves.crossings(table["time"], table["v(clk0)"], corner["vdd"] / 2)
    edges = edges[edges >= 1.2e-9]
    if edges.size < 4:
        raise spice.SimulationError(f"{name}: {edges.size} clk0 edges after 1.2 ns")
    # mean current over whole periods only
    late = (table["time"] >= edges[0]) & (table["time"] <= edges[-1])
    current = -np.trapezoid(table["i(vreg)"][late], table["time"][late]) / (edges[-1] - edges[0])
    return (edges.size - 1) / (edges[-1] - edges[0]), float(current)


def regulator_pole(corner, vctrl, load_ohm, name):
    """-3 dB frequency of vreg over vctrl, with the ring's mean current as a resistive load."""
    deck = head(corner, "regulator response")
    deck += f"Vdd vdd 0 {{vdd}}\nVvctrl vctrl 0 dc {vctrl} ac 1\nVen en 0 {{vdd}}\nRload vreg 0 {load_ohm}\n"
    deck += "xldo vctrl en vreg vdd 0 ldo\n"
    deck += (f".control\nset wr_singlescale\nset wr_vecnames\nac dec 40 1e5 1e11\n"
             f"let gain = mag(v(vreg))\nwrdata {name}.txt gain\n.endc\n.end\n")
    spice.run(deck, corner["dir"], name)
    table = spice.read_table(corner["dir"] / f"{name}.txt")
    gain = table["gain"]
    low = gain[0]
    below = np.nonzero(gain < low / np.sqrt(2))[0]
    if low <= 0.5 or below.size == 0:
        raise spice.SimulationError(f"{name}: the regulator's gain is {low:.3g} at low frequency or never falls 3 dB")
    first = below[0]
    frequency = table["frequency"] if "frequency" in table else table["time"]
    return float(np.interp(low / np.sqrt(2), gain[first - 1:first + 1][::-1], frequency[first - 1:first + 1][::-1]))


# BIAS TAPS
TAPS = ("vlow", "vmid", "vhigh")
TAPS_PRINT = "op\nprint v(vlow) v(vmid) v(vhigh)\n"


def printed_taps(log, name):
    """vlow, vmid and vhigh (V) of the bias from a log of a deck whose control block holds TAPS_PRINT once."""
    taps = {}
    for tap in TAPS:
        found = re.findall(rf"(?m)^v\({tap}\)\s*=\s*(\S+)\s*$", log)
        if len(found) != 1:
            raise spice.SimulationError(f"{name}: the tap {tap} was printed {len(found)} times")
        taps[tap] = float(found[0])
    return taps


# PUMP
def pump_currents(corner, n, band, vctrl, name):
    """Up and down currents at vctrl, from the bias's current for N. The band no longer enters the bias; the argument
    stays for callers that pass it."""
    deck = head(corner, f"pump at {vctrl} V")
    # At ff the sinking state has no operating point with KLU, fresh or from the sourcing one, unless every node has a
    # path to ground: 1 TOhm moves the currents by under 0.001%.
    deck += ".option rshunt=1e12\n"
    deck += f"Vdd vdd 0 {{vdd}}\nVen en 0 {{vdd}}\nVcpen cp_en 0 {{vdd}}\n" + logic(ICODE, n)
    deck += "xbias en icode0 icode1 icode2 icode3 icode4 iref vlow vmid vhigh vdd 0 bias\n"
    deck += "xcp up upb dn dnb cp_en iref vctrl vdd 0 cp\n"
    deck += f"Vvctrl vctrl 0 {vctrl}\nVup up 0 {{vdd}}\nVupb upb 0 0\nVdn dn 0 0\nVdnb dnb 0 {{vdd}}\n"
    vdd = corner["vdd"]
    deck += (f".control\nop\nprint i(Vvctrl)\nalter Vup dc=0\nalter Vupb dc={vdd}\nalter Vdn dc={vdd}\nalter Vdnb dc=0\n"
             "op\nprint i(Vvctrl)\n.endc\n.end\n")
    # With the 11:6 pump mirror KLU finds no operating point at ff even with the shunts (the bias's vbn)
    log, _ = run_any_solver(corner, deck, name)
    currents = [float(value) for value in re.findall(r"(?m)^i\(vvctrl\)\s*=\s*(\S+)", log)]
    if len(currents) != 2:
        raise spice.SimulationError(f"{name}: expected two pump currents in the log, found {len(currents)}")
    # A source's current is positive from its + node through it, so the up current enters Vvctrl
    up, down = currents[0], -currents[1]
    if up <= 0 or down <= 0:
        raise spice.SimulationError(f"{name}: pump currents up {up:.3g} A and down {down:.3g} A have the wrong sign")
    return up, down


# DIVIDER AND PHASE DETECTOR
def window_loads(nets=PFD_OUTPUTS, vreg="vreg", vss=0):
    """The lock window's input on each of nets, on vreg and the band bits, as the analog top loads the PFD."""
    return "".join(f"xwindow_{net} {net} band0 band1 band2 {vreg} vdd {vss} window_load\n" for net in nets)


def window_inputs(nets=PFD_OUTPUTS, vreg="vreg", vss=0):
    """The window's input inverters alone on each of nets, for a deck that starts from an operating point on a
    standing vreg, where the ring stages of window_load find none."""
    return "".join(f"xwindow_{net} {net} {vreg} {vss} window_input\n" for net in nets)


def pfd_loads(n, band, enable="en"):
    """What the analog top hangs on the PFD's outputs: the pump on the bias at this N, on {enable}, into vctrl held at
    vmid, and the lock window's input on each output on vreg at vmid (the regulator copies vctrl) and on band; with
    the wire loads of the PFD's inputs and outputs and of iref. The deck gives the supply and {enable}."""
    deck = logic(ICODE, n) + logic(BAND, band)
    deck += f"xbias {enable} icode0 icode1 icode2 icode3 icode4 iref vlow vmid vhigh vdd 0 bias\n"
    deck += f"xcp up upb dn dnb {enable} iref vctrl vdd 0 cp\nVvctrl vctrl 0 {VMID}\n"
    # The window's ring stages find no operating point on a standing vreg, so vreg rises once the run has started.
    deck += f"Vvreg vreg 0 pwl(0 0 0.2n {VMID})\n" + window_loads()
    return deck + "".join(f"Cw_{net} {net} 0 {{0.15f*wire_scale}}\n" for net in ("ref", "div") + PFD_OUTPUTS + ("iref",))


def driven_pfd(enable, pump_enable):
    """ref_source, div_source and {enable}_source through kit buffers, ref through refbuf into the PFD, and the pump
    that the analog top hangs on the PFD's outputs, at 8 uA into vctrl held at vmid. The window's loads are the deck's."""
    return ("xref_driver 0 vdd ref_source ref_in BUFx4_ASAP7_75t_R\n"
            "xdiv_driver 0 vdd div_source div BUFx4_ASAP7_75t_R\n"
            f"xen_driver 0 vdd {enable}_source {enable} BUFx4_ASAP7_75t_R\n"
            "xrefbuf ref_in ref vdd 0 refbuf\n"
            f"xpfd ref div {enable} up upb dn dnb vdd 0 pfd\n"
            f"xcp up upb dn dnb {pump_enable} iref vctrl vdd 0 cp\n"
            "ibias vdd iref dc 8u\n"
            f"vctrl vctrl 0 dc {VMID}\n")


def clock_source(name, node, period, delay, vdd, edge=20e-12):
    """A pulse source behind a kit BUFx4, so the block sees a real edge."""
    high = period / 2 - edge
    return (f"V{name} {name}_src 0 pulse(0 {vdd} {delay} {edge} {edge} {high} {period})\n"
            f"x{name}_drive 0 vdd {name}_src {node} BUFx4_ASAP7_75t_R\n")


def divider_delay(corner, n, band, frequency, name):
    """Time from a clk0 edge to the div edge that it makes, through the ninth buffer and the divider, with the PFD and
    its loads on div as in the analog top."""
    p, s = divider_code(n)
    period = 1 / frequency
    stop = 1e-9 + 3.2 * n * period
    deck = head(corner, f"divider delay at N = {n}", ("divider.sp", WINDOW_FILE), short_steps=True)
    # The TSPC divider has no operating point, so the run starts from zero with the supply ramped.
    deck += f"Vdd vdd 0 pwl(0 0 0.2n {corner['vdd']})\n" + clock_source("clk", "clk0", period, 0.3e-9, corner["vdd"])
    deck += "xninth 0 vdd clk0 divclk BUFx4_ASAP7_75t_R\n"
    deck += f"Vrst rst 0 pwl(0 {corner['vdd']} 0.8n {corner['vdd']} 0.82n 0)\n" + logic(("p0", "p1", "p2"), p) + logic(("s0", "s1"), s)
    deck += "xdiv divclk p0 p1 p2 s0 s1 rst div vdd 0 divider\n"
    deck += "xpfd ref div en up upb dn dnb vdd 0 pfd\nVref ref 0 0\nVen en 0 {vdd}\n" + pfd_loads(n, band)
    deck += tran_control("2p", stop, ["v(clk0)", "v(div)"], name, uic=True)
    _, table = table_run(corner, deck, name, stop)
    level = corner["vdd"] / 2
    clocks = waves.crossings(table["time"], table["v(clk0)"], level)
    divided = waves.crossings(table["time"], table["v(div)"], level)
    divided = divided[divided > 1e-9]
    if divided.size < 2:
        raise spice.SimulationError(f"{name}: the divider made {divided.size} edges")
    delays = [edge - clocks[clocks < edge][-1] for edge in divided]
    return float(np.mean(delays))


def reset_overlap(corner, n, band, name):
    """The PFD's reset overlap, and the pump's charge in one comparison with its phase error at the PFD inputs, when
    ref and div are sent together. The pump runs on the bias at this N into vctrl held at vmid, and each output
    carries the lock window's input on vreg at vmid (the regulator copies vctrl) and on band.

    The overlap is the width of the shorter of up and dn; the charge is taken over the last period."""
    period = 1 / FREF
    stop = 3 * period
    vdd = corner["vdd"]
    deck = head(corner, "phase detector overlap and switching charge", (WINDOW_FILE,), short_steps=True)
    deck += f"Vdd vdd 0 {{vdd}}\nVen en 0 {{vdd}}\n"
    deck += clock_source("ref", "ref_in", period, 0.5e-9, vdd) + clock_source("div", "div", period, 0.5e-9, vdd)
    # The run starts as at power-up, with pump_on low and the PFD's flops held in reset, and pump_on rises before the
    # first edges; the nodeset starts the solver on the outputs of that state. KLU found no operating point (timestep
    # too small after gmin stepping) with pump_on high from the start at ff and 0 C with the resistors at 1.2, and with
    # pump_on low but no nodeset at ss and at ff at 0 C.
    deck += f"Vpumpon pump_on 0 pwl(0 0 0.3n 0 0.32n {vdd})\n.nodeset v(up)=0 v(upb)={vdd} v(dn)=0 v(dnb)={vdd}\n"
    deck += "xrefbuf ref_in ref vdd 0 refbuf\nxpfd ref div pump_on up upb dn dnb vdd 0 pfd\n" + pfd_loads(n, band)
    # Steps of 2 ps give the same charge as 1 ps within 0.03 aC and the overlap within 0.04 ps at tt in half the
    # time; 3 ps moves the charge by 1.1 aC.
    deck += tran_control("2p", stop, ["v(up)", "v(dn)", "v(ref)", "v(div)", "i(Vvctrl)"], name)
    _, table = table_run_any_solver(corner, deck, name, stop)
    level = corner["vdd"] / 2
    widths = []
    for signal in ("v(up)", "v(dn)"):
        rises = waves.crossings(table["time"], table[signal], level)
        falls = waves.crossings(table["time"], table[signal], level, rising=False)
        pulses = [fall - rises[rises < fall][-1] for fall in falls if np.any(rises < fall)]
        if not pulses:
            raise spice.SimulationError(f"{name}: no {signal} pulse")
        widths.append(np.median(pulses))
    # the last comparison, from a quarter period before its edges to the end of the run less a step
    start, end = 2 * period + 0.25e-9, stop - 10e-12
    ref = pump_figures.single_edge(table["time"], table["v(ref)"], level, start, end)
    div = pump_figures.single_edge(table["time"], table["v(div)"], level, start, end)
    # A source's current is positive from its + node through it, so charge into vctrl is positive
    cycle_charge = pump_figures.charge(table["time"], table["i(vvctrl)"], start, end)
    return float(min(widths)), cycle_charge, div - ref


# ALL OF THEM
def regulator_output(corner, vctrl_points, load, name):
    """vreg at each vctrl, the regulator loaded by the ring's mean current: a resistance (Ohm), or the current of a
    behavioural ring as an expression in v(vreg)."""
    deck = head(corner, "regulator transfer")
    deck += f"Vdd vdd 0 {{vdd}}\nVvctrl vctrl 0 0.42\nVen en 0 {{vdd}}\n"
    deck += f"Bload vreg 0 I = {load}\n" if isinstance(load, str) else f"Rload vreg 0 {load}\n"
    deck += "xldo vctrl en vreg vdd 0 ldo\n.control\n"
    for index, vctrl in enumerate(vctrl_points):
        deck += f"alter Vvctrl dc={vctrl}\nop\nlet vreg_{index} = v(vreg)\nprint vreg_{index}\n"
    deck += ".endc\n.end\n"
    log = spice.run(deck, corner["dir"], name)
    found = re.findall(r"(?m)^vreg_(\d+)\s*=\s*(\S+)", log)
    if len(found) != len(vctrl_points):
        raise spice.SimulationError(f"{name}: {len(found)} regulator outputs printed for {len(vctrl_points)} inputs")
    return np.array([float(value) for _, value in sorted(found, key=lambda pair: int(pair[0]))])


def operating_point(corner, n, band, vctrl, load, name):
    """Node voltages of the bias, pump and regulator at their operating point with vctrl held, the pump idle and enabled,
    and the regulator loaded by the ring's current (an expression in v(vreg)), by instance: {"xbias.node": volts},
    with the held vctrl under "vctrl". band is not used: the bias no longer takes it.

    The bias starts up in tens of nanoseconds and the pump's replica amplifier slews its 2 pF for some 200 ns after
    enable, so a short run on every block starts these nodes here."""
    deck = head(corner, "bias, pump and regulator at the preset")
    deck += f"Vdd vdd 0 {{vdd}}\nVen en 0 {{vdd}}\n" + logic(ICODE, n)
    deck += "xbias en icode0 icode1 icode2 icode3 icode4 iref vlow vmid vhigh vdd 0 bias\n"
    deck += f"xcp 0 vdd 0 vdd en iref vctrl vdd 0 cp\nVvctrl vctrl 0 {vctrl}\n"
    deck += f"xldo vctrl en vreg vdd 0 ldo\nBload vreg 0 I = {load}\n"
    deck += ".control\nop\nprint all\n.endc\n.end\n"
    log = spice.run(deck, corner["dir"], name)
    found = {}
    for node, value in re.findall(r"(?m)^((?:xbias|xcp|xldo)\.[\w.]+|iref|vlow|vmid|vhigh|vreg|vctrl)\s*=\s*(\S+)\s*$", log):
        found[node] = float(value)
    if not {"iref", "vreg", "vctrl"} <= set(found) or not any(node.startswith("xcp.") for node in found):
        raise spice.SimulationError(f"{name}: the operating point printed {len(found)} of the bias, pump and regulator nodes")
    return found


def choose_band(corner, target, step, workers=1):
    """The band whose ring at vmid is nearest target, and {band: (frequency, current)} of the bands run.

    The ring slows as the band code rises. Each round runs up to `workers` bands spread over those still undecided,
    until the first band below target is known; the nearer of it and the band before it is chosen. Three workers
    settle the eight bands in two rounds, one worker bisects in four runs or fewer."""
    runs = {}

    def run(bands):
        with concurrent.futures.ThreadPoolExecutor(max(1, min(workers, len(bands)))) as pool:
            found = list(pool.map(lambda band: ring_on_supply(corner, band, VMID, f"band{band}", step=step), bands))
        runs.update(zip(bands, found))

    # the first band below target lies in low..high, high = BANDS when none is
    low, high = 0, BANDS
    while low < high:
        undecided = high - low
        count = min(workers, undecided)
        picks = sorted({low - 1 + -(-(index + 1) * (undecided + 1) // (count + 1)) for index in range(count)})
        run([band for band in picks if band not in runs])
        for band in picks:
            if runs[band][0] < target:
                high = min(high, band)
            else:
                low = max(low, band + 1)
    candidates = [band for band in (low - 1, low) if 0 <= band < BANDS]
    run([band for band in candidates if band not in runs])
    return min(candidates, key=lambda band: abs(runs[band][0] - target)), runs


def search(corner, n, log=print, step="2p", workers=3):
    """The band nearest N x fref at vmid, the bands run, the ring's load on the regulator there, and vreg at each
    tuning point."""
    target = n * FREF
    band, runs = choose_band(corner, target, step, workers)
    log(f"bands at vmid (GHz): {' '.join(f'{b}: {runs[b][0] / 1e9:.3f}' for b in sorted(runs))}; band {band} chosen")
    load = VMID / runs[band][1]
    return band, runs, load, regulator_output(corner, TUNING_POINTS, load, "regulator_dc")


def ring_points(pool, corner, band, vreg_at, step="2p"):
    """The ring on a forced supply at vreg of each tuning point, on pool."""
    return [pool.submit(ring_on_supply, corner, band, v, f"ring{index}", step=step) for index, v in enumerate(vreg_at)]


def submit(pool, corner, n, band, load, vreg_at, step="2p", ring=None):
    """The ring points first (unless given as futures), then the pump, the regulator's pole, the divider and the
    phase detector, on pool."""
    return {"ring": ring if ring is not None else ring_points(pool, corner, band, vreg_at, step),
            "pump": pool.submit(pump_currents, corner, n, band, VMID, "pump"),
            "pole": pool.submit(regulator_pole, corner, VMID, load, "regulator_ac"),
            "delay": pool.submit(divider_delay, corner, n, band, n * FREF, "divider"),
            "overlap": pool.submit(reset_overlap, corner, n, band, "overlap")}


def tuning(band, vreg_at, ring):
    """The ring's part of the measurements, from its finished points: what the lock preset and the ring's load need."""
    f_vreg = np.array([future.result()[0] for future in ring])
    i_vreg = np.array([future.result()[1] for future in ring])
    return types.SimpleNamespace(band=band, vctrl_points=TUNING_POINTS.copy(), f_by_vctrl=f_vreg.copy(),
                                 vreg_points=np.asarray(vreg_at), f_by_vreg=f_vreg, i_by_vreg=i_vreg)


def collect(futures, band, runs, vreg_at, log=print):
    """The Blocks of the loop from the finished runs of submit."""
    ring = tuning(band, vreg_at, futures["ring"])
    up, down = futures["pump"].result()
    pole, delay = futures["pole"].result(), futures["delay"].result()
    overlap, cycle_charge, error = futures["overlap"].result()
    charge = pump_figures.charge_at_zero_error(cycle_charge, error, up, down)
    log(f"pump: up {up * 1e6:.3f} uA, down {down * 1e6:.3f} uA; one comparison gives {cycle_charge * 1e18:.1f} aC at "
        f"{error * 1e12:.1f} ps, {charge * 1e18:.1f} aC at zero error")
    f_mid = [[b, runs[b][0]] for b in sorted(runs)]
    return Blocks(band, f_mid, ring.vctrl_points, ring.f_by_vctrl, ring.vreg_points, ring.f_by_vreg, ring.i_by_vreg,
                  up, down, pole, delay, overlap, charge)


def measure(corner, n, log=print, step="2p", workers=3):
    """The blocks that the loop at this N uses, at this corner. The band is the one nearest N x fref at vmid.

    After the band search, the ring points, the pump, the regulator's pole, the divider and the phase detector run
    side by side on `workers` ngspice processes."""
    band, runs, load, vreg_at = search(corner, n, log, step, workers)
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = submit(pool, corner, n, band, load, vreg_at, step)
        return collect(futures, band, runs, vreg_at, log)


def polynomial(x, y, degree):
    """Least-squares polynomial, highest power first, as numpy.polyfit gives it."""
    return np.polyfit(np.asarray(x, float), np.asarray(y, float), degree)


def ring_load(points, currents, node="vreg", through_zero=False):
    """The ring's supply current as an expression in v(node): the quadratic fitted to currents at points, held at its
    value at the ends beyond them, so that no operating point is found on the fit's far side at a negative vreg.

    through_zero scales that current by v(node) over the held v(node), the same within the points but falling to zero
    with the node below them. An operating point that starts from 0 V needs it: a current held at the low end pulls
    the node negative, and the regulators' operating points then fail at some corners (the model bench's per-band
    regulator maps; the bias, pump and regulator at ff, for one vctrl 2 uV from another that converged)."""
    low, high = min(points), max(points)
    held = f"max(min(v({node}),{high:.6g}),{low:.6g})"
    current = expression(polynomial(points, currents, 2), held)
    return f"v({node})*({current})/{held}" if through_zero else current


def expression(coefficients, variable):
    """A polynomial as an ngspice expression in Horner form."""
    text = f"{coefficients[0]:.12g}"
    for coefficient in coefficients[1:]:
        text = f"({text})*{variable}+({coefficient:.12g})"
    return text


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "": 1.0}


def number(text):
    """A SPICE number such as 3.3k or 82p."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SCALES[match[2]]


def save(measured, path):
    """The measurements as JSON, for the datasheet's plots."""
    table = {key: np.asarray(value).tolist() for key, value in dataclasses.asdict(measured).items()}
    path.write_text(json.dumps(table, indent=1))

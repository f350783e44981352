"""Jitter bench at N = 16: an estimate of random jitter from the ring's impulse sensitivity and device noise, and the
interval between false lost_lock events that it sets against the lock window."""

import concurrent.futures
import dataclasses
import math
import re
import sys

import numpy as np

from benches import blocks, lock_window, ring
from benches.loop import filter_values, model_parameters
from benches.model import PERIOD_GUESS, divider_delay
from orcdqs import alarm_figures, jitter_figures, linear, loop, pump_figures, rtl, spice, waves

N = 16
FREF = blocks.FREF
TARGET = N * FREF
PHASES = 8

# KICKS
# Each kick is a trapezoid of current into ph0, 1 ps up, 1 ps flat, 1 ps down, so its charge is the flat current
# times 2 ps. Kicks come KICK_PERIODS periods apart plus 1/KICKS of a period, so that they walk once through the
# cycle. The shift of each is read over READ_WINDOW of a period that ends a tenth of a period before the next kick,
# by which the ring's swing has recovered: the edges settle to within 3 fs of their shift 0.6 periods after a kick.
# Against kicks 2 periods apart, each read over the whole period before the next, the ring's share of the jitter
# moved by 0.6%, the sensitivity's peak by 0.9% and the false lost_lock interval by 2.4%, in half the run time.
# LINEAR_KICKS more of twice the charge follow at the phases of the first ones, as the check of linearity.
# Sixteen kicks and two of twice the charge, against 24 and 4, moved the ring's share of the jitter by 0.1% and the
# sensitivity's peak by 0.3%, and shortened the kicked runs by 30%.
# The kicked runs share every breakpoint with the unkicked one, so their time steps differ only after a kick.
KICKS = 16
KICK_PERIODS = 1
READ_WINDOW = 0.4
KICK_CHARGE = 0.1e-15
LINEAR_KICKS = 2
KICK_START = 1.0e-9
KICK_EDGE = 1e-12
# 200 steps a period at 4 GHz, as the kit's notes ask for jitter
MAX_STEP = 1.25e-12
STAGE_FILE = "ring.sp"

# NOISE
# offsets in points a decade; a device's white level is read at WHITE_AT, far above its flicker corner
OFFSETS = (1e4, 1e8)
OFFSET_POINTS = 10
WHITE_AT = 1e10

# WINDOW
# The search starts from the thresholds that it found at this band and vreg at tt, so that it ends in one round; a
# window that has moved costs more rounds, not a wrong figure.
WINDOW_GUESS = {"up": 28e-12, "dn": 27e-12}


def note(text):
    print(f"# {text}", file=sys.stderr)


def ps(time):
    return f"{time * 1e12:.4f}p"


# RING KICKS
def kick_deck(corner, name, band, vreg, kicks, charges, stop):
    """The ring with its phase buffers and clock loads on a fixed vreg, kicks of charges (C) into ph0 centred at
    kicks."""
    oscillator = (spice.ROOT / "spice" / "oscillator.sp").read_text()
    lines = [f"* jitter bench: {name}", f".include {corner['header']}", f".include {corner['netlist']}",
             f".include {spice.ROOT}/spice/{STAGE_FILE}", "", ring.without_regulator(oscillator),
             "* SUPPLIES AND CONTROLS", "vvdd vdd 0 {vdd}", "vlogic logic 0 {vdd}", f"vvreg vreg 0 {vreg:.6f}",
             "ven en_in 0 {vdd}", "xen 0 logic en_in en BUFx4_ASAP7_75t_R"]
    lines += ring.band_sources([(0.0, band)])
    lines += ["", "* RING, PHASE BUFFERS AND CLOCK LOADS",
              f"xosc 0 en band0 band1 band2 {blocks.CLOCKS} divclk vreg vdd 0 ring_clocks",
              "cdivclk divclk 0 {5f*wire_scale}",
              ".ic " + " ".join(f"v(xosc.ph{phase})={0 if phase < 4 else vreg:.6f}" for phase in range(PHASES))]
    points = ["0 0"]
    for time, charge in zip(kicks, charges):
        current = charge / (2 * KICK_EDGE)
        points += [f"{ps(time - 1.5 * KICK_EDGE)} 0", f"{ps(time - 0.5 * KICK_EDGE)} {current:.6g}",
                   f"{ps(time + 0.5 * KICK_EDGE)} {current:.6g}", f"{ps(time + 1.5 * KICK_EDGE)} 0"]
    lines += ["", "* KICKS", f"ikick 0 xosc.ph0 pwl({' '.join(points)})"]
    vectors = [f"v(xosc.ph{phase})" for phase in range(PHASES)]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames"] + ring.OPTIONS
    lines += [f"tran 1p {ps(stop)} 0 {ps(MAX_STEP)} uic", spice.end_marker(),
              f"wrdata {name}.txt {' '.join(vectors)}", ".endc", ".end", ""]
    return "\n".join(lines)


def kick_times(period, count):
    """count kick centres that walk through the cycle in KICKS steps, and the run's stop a quarter period past the
    place of the next one, so that the last kick is read as the others."""
    spacing = (KICK_PERIODS + 1 / KICKS) * period
    kicks = KICK_START + spacing * np.arange(count)
    return kicks, float(kicks[-1] + spacing + period / 4)


def kick_run(corner, name, band, vreg, kicks, charges, stop):
    spice.run(kick_deck(corner, name, band, vreg, kicks, charges, stop), corner["dir"], name, end=stop)
    return spice.read_table(corner["dir"] / f"{name}.txt")


# RING DEVICE NOISE
@dataclasses.dataclass
class Device:
    name: str
    terminals: tuple      # drain, gate, source, bulk as ring nodes
    model: str
    sizes: str


def node_devices(netlist, node="ph0"):
    """The devices of the ring stage whose drain or source is on node, their terminals named as ring nodes (ph0 to
    ph7, vreg, vss, band0 to band2), from the stage netlist and the ring's stage instances."""
    stages = re.findall(r"(?im)^(x\S+)\s+(.*?)\s+ring_stage\s*$", (spice.ROOT / "spice" / STAGE_FILE).read_text())
    text = open(netlist).read()
    body = re.search(r"(?ims)^\.subckt\s+ring_stage\s+(.*?)$(.*?)^\.ends", text)
    if body is None:
        raise spice.SimulationError("the netlist holds no ring_stage")
    ports = body.group(1).split()
    driving = [dict(zip(ports, nodes.split())) for _, nodes in stages if node in nodes.split()[2:4]]
    if len(driving) != 1 or len(driving[0]) != len(ports):
        raise spice.SimulationError(f"{len(driving)} ring stages drive {node}; one expected")
    ports = driving[0]
    out = next(port for port, net in ports.items() if net == node and port.startswith("out"))
    devices = []
    for line in body.group(2).splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("N") or out not in (fields[1], fields[3]):
            continue
        terminals = fields[1:5]
        if any(terminal not in ports for terminal in terminals):
            raise spice.SimulationError(f"{fields[0]} on {node} has a terminal inside the stage: {' '.join(terminals)}")
        devices.append(Device(fields[0], tuple(ports[terminal] for terminal in terminals), fields[5], " ".join(fields[6:])))
    if not devices:
        raise spice.SimulationError(f"no ring device has its drain on {node}")
    return devices


def noise_head(corner, name):
    """Title, corner and cells, without KLU, which breaks .noise."""
    return [f"* jitter bench: {name}", f".include {corner['header']}", f".include {corner['netlist']}", ""]


def noise_lines(output, source, name, count):
    """The count-th .noise of a deck (from 0), over the offsets with each instance's part, written as an ascii raw
    file name.raw. Each .noise makes two plots, its spectra first."""
    return [f"noise v({output}) {source} dec {OFFSET_POINTS} {OFFSETS[0]:g} {OFFSETS[1]:g} 1",
            f"setplot noise{2 * count + 1}", f"write {name}.raw", "setplot const"]


def noise_run(corner, deck, name, names):
    """Run deck; {name: (frequencies, output density, instance densities)} of its raw files."""
    spice.run(deck, corner["dir"], name)
    found = {}
    for raw in names:
        path = corner["dir"] / f"{raw}.raw"
        if not path.exists():
            raise spice.SimulationError(f"{path} was not written")
        found[raw] = jitter_figures.read_noise_raw(path.read_text())
    return found


def device_noise(corner, devices, points):
    """Drain current noise (A^2/Hz) of each device at each point's terminal voltages ({node: volts}): devices x points
    x frequencies, from .noise of the device held by sources, its current read through a 0 V source by a CCVS of 1 Ohm.
    The frequencies run from the lowest offset to WHITE_AT."""
    lines = noise_head(corner, "ring device noise")
    runs = []
    for index, voltages in enumerate(points):
        for device in devices:
            tag = f"{device.name.lower()}{index}"
            for role, net in zip("dgsb", device.terminals):
                lines.append(f"v{role}_{tag} {role}_{tag} 0 dc {voltages[net]:.6f}{' ac 1' * (role == 'g')}")
            lines += [f"vsense_{tag} x_{tag} d_{tag} 0", f"n{tag} x_{tag} g_{tag} s_{tag} b_{tag} {device.model} {device.sizes}",
                      f"hout_{tag} out_{tag} 0 vsense_{tag} 1"]
            runs.append(tag)
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for count, tag in enumerate(runs):
        lines += [f"noise v(out_{tag}) vg_{tag} dec {OFFSET_POINTS} {OFFSETS[0]:g} {WHITE_AT:g}",
                  f"setplot noise{2 * count + 1}", f"wrdata ring_{tag}.txt onoise_spectrum", "setplot const"]
    lines += [".endc", ".end", ""]
    spice.run("\n".join(lines), corner["dir"], "ring_noise")
    tables = [spice.read_table(corner["dir"] / f"ring_{tag}.txt") for tag in runs]
    frequencies = tables[0]["frequency"]
    if any(table["frequency"].shape != frequencies.shape for table in tables):
        raise spice.SimulationError("ring_noise: the device spectra differ in length")
    spectra = np.array([table["onoise_spectrum"] ** 2 for table in tables]).reshape(len(points), len(devices), -1)
    return frequencies, spectra.transpose(1, 0, 2)


def gamma_check(corner, device, vreg):
    """White drain noise of a ring device at vgs = vds = vreg over 4 k T gm, with gm from the model's operating point."""
    kind = -1 if device.model.lower().startswith("p") else 1
    lines = noise_head(corner, "device noise check")
    lines += [f"vd d 0 {kind * vreg:.6f}", "vsense x d 0", f"vg g 0 dc {kind * vreg:.6f} ac 1",
              f"ncheck x g 0 0 {device.model} {device.sizes}", "hout out 0 vsense 1", ".control", "op",
              "let gm_check = @ncheck[gm]", "print gm_check", f"noise v(out) vg lin 1 {WHITE_AT:g} {WHITE_AT:g}",
              "let white_check = onoise_spectrum", "print white_check", ".endc", ".end", ""]
    found = spice.values(spice.run("\n".join(lines), corner["dir"], "device_check"))
    if not {"gm_check", "white_check"} <= set(found) or found["gm_check"] <= 0:
        raise spice.SimulationError("device_check: gm or the drain noise was not printed")
    return found["white_check"] ** 2 / (4 * jitter_figures.BOLTZMANN * (corner["temp"] + 273.15) * found["gm_check"])


# REGULATOR, PUMP AND BIAS NOISE
def regulator_noise(corner, vlock, load):
    """vreg noise (V/sqrt(Hz)) with vctrl held at vlock and the ring's current drawn by a noiseless source."""
    lines = noise_head(corner, "regulator noise")
    lines += ["vdd vdd 0 {vdd}", f"vvctrl vctrl 0 dc {vlock:.6f} ac 1", "ven en 0 {vdd}", f"bload vreg 0 I = {load}",
              "xldo vctrl en vreg vdd 0 ldo", ".control", "set filetype=ascii"]
    lines += noise_lines("vreg", "vvctrl", "regulator", 0) + [".endc", ".end", ""]
    return noise_run(corner, "\n".join(lines), "regulator_noise", ["regulator"])["regulator"]


PUMP_STATES = {"both": (1, 0, 1, 0), "up": (1, 0, 0, 1), "down": (0, 1, 1, 0)}


def pump_noise(corner, vlock):
    """Output current noise of the bias and pump at N into vctrl held at vlock, with both switches on as in the reset
    overlap, and with the up or the down switch alone: {state: (frequencies, A/sqrt(Hz), instances)}."""
    vdd = corner["vdd"]
    lines = noise_head(corner, "pump noise")
    # every node needs a path to ground for the bias's operating point (blocks.pump_currents)
    lines += [".option rshunt=1e12", "vdd vdd 0 {vdd}", "ven en 0 {vdd}", "vcpen cp_en 0 {vdd}"]
    lines += blocks.logic(blocks.ICODE, N).splitlines()
    lines += ["xbias en icode0 icode1 icode2 icode3 icode4 iref vlow vmid vhigh vdd 0 bias",
              "xcp up upb dn dnb cp_en iref vctrl vdd 0 cp", f"vfix fix 0 dc {vlock:.6f} ac 1", "vsense vctrl fix 0",
              "hout out 0 vsense 1", "vup up 0 0", "vupb upb 0 0", "vdn dn 0 0", "vdnb dnb 0 0", ".control",
              "set filetype=ascii"]
    for count, (state, levels) in enumerate(PUMP_STATES.items()):
        lines += [f"alter v{name} dc={vdd * level}" for name, level in zip(("up", "upb", "dn", "dnb"), levels)]
        lines += noise_lines("out", "vfix", f"pump_{state}", count)
    lines += [".endc", ".end", ""]
    found = noise_run(corner, "\n".join(lines), "pump_noise", [f"pump_{state}" for state in PUMP_STATES])
    return {state: found[f"pump_{state}"] for state in PUMP_STATES}


def split_bias(instances):
    """Noise power (A^2/Hz) of the bias's instances and of the rest."""
    bias = sum(value ** 2 for name, value in instances.items() if "xbias." in name)
    rest = sum(value ** 2 for name, value in instances.items() if "xbias." not in name)
    if np.isscalar(bias) or np.isscalar(rest):
        raise spice.SimulationError("the pump noise holds no bias or no pump instance")
    return bias, rest


# BLOCKS AT N = 16
BANDS_A_RUN = 4


def band_sweep(corner):
    """The bands' frequency on vreg driven at vmid, BANDS_A_RUN bands a run from band 0 until a band runs below the
    target: {band: (frequency, ring current)}. The ring slows as the code rises, so the band nearest the target is
    among them."""
    # Periods are guessed from the target, which band 0 at vmid exceeds at tt and ss; a short window reruns longer.
    periods = lambda band, level: ring.MARGIN * (1 + band / blocks.BANDS) / TARGET
    found = {}
    for first in range(0, blocks.BANDS, BANDS_A_RUN):
        pairs = [(band, blocks.VMID) for band in range(first, min(first + BANDS_A_RUN, blocks.BANDS))]
        windows = lambda stretch, pairs=pairs: ring.schedule(pairs, periods, stretch)
        run = ring.run_part(corner, f"bands{first}", windows, {pair: blocks.VMID for pair in pairs})
        found |= {band: run[band, level][:2] for band, level in pairs}
        if min(frequency for frequency, _ in found.values()) < TARGET:
            break
    return found


def chosen_band(bands):
    """The band nearest the target of band_sweep's, noted with each band's frequency."""
    band = min(bands, key=lambda code: abs(bands[code][0] - TARGET))
    note("bands at vmid (GHz): " + " ".join(f"{code}: {bands[code][0] / 1e9:.3f}" for code in sorted(bands)) +
         f"; band {band} chosen")
    return band


def tuning_points(corner, band, frequency, vreg_at):
    """Frequency and ring current of band at the regulator's outputs vreg_at for the tuning points, in one run."""
    pairs = [(band, float(vctrl)) for vctrl in blocks.TUNING_POINTS]
    periods = lambda band, level: ring.MARGIN * PERIOD_GUESS[round(level, 2)] / frequency
    drive = {pair: float(vreg) for pair, vreg in zip(pairs, vreg_at)}
    found = ring.run_part(corner, "tuning", lambda stretch: ring.schedule(pairs, periods, stretch), drive)
    return np.array([found[pair][0] for pair in pairs]), np.array([found[pair][1] for pair in pairs])


# KICK FIGURES
def ring_edges(table, vreg):
    """Crossings of the eight ring nodes at half of vreg, rising and falling."""
    return [waves.crossings(table["time"], table[f"v(xosc.ph{phase})"], vreg / 2, rising)
            for phase in range(PHASES) for rising in (True, False)]


def symmetry_error(table, period, start):
    """Largest difference (V) of each node from ph0 moved by its place in the ring, k T / 8 later for ph k."""
    time = table["time"]
    late = time >= start
    worst = 0.0
    for phase in range(1, PHASES):
        moved = np.interp(time[late] - phase * period / PHASES, time, table["v(xosc.ph0)"])
        worst = max(worst, float(np.max(np.abs(table[f"v(xosc.ph{phase})"][late] - moved))))
    return worst


def sensitivity(reference, kicked, kicks, vreg):
    """Phases (0 to 1 from ph0's rising edge), sensitivities (s/C) and settling spreads (s) of the kicks."""
    rising = waves.crossings(reference["time"], reference["v(xosc.ph0)"], vreg / 2)
    period = float(np.median(np.diff(rising[rising > KICK_START])))
    shifts, spread = jitter_figures.kick_shifts(ring_edges(reference, vreg), ring_edges(kicked, vreg), kicks, period,
                                                READ_WINDOW)
    return jitter_figures.cycle_phase(kicks, rising), shifts, spread, period


def bias_points(table, kicks, vreg, vdd, band):
    """Ring node voltages at each kick in the unkicked run, with the supply, ground and band bits."""
    fixed = {"vreg": vreg, "vss": 0.0, **{f"band{bit}": vdd * (band >> bit & 1) for bit in range(3)}}
    return [fixed | {f"ph{phase}": float(np.interp(kick, table["time"], table[f"v(xosc.ph{phase})"]))
                     for phase in range(PHASES)} for kick in kicks]


def table_text(offsets, curves):
    """The phase-noise curves as L (dBc/Hz) by offset, one column per source."""
    header = "offset_hz " + " ".join(f"{name}_dbc" for name in curves)
    rows = [f"{offset:.6g} " + " ".join(f"{jitter_figures.dbc([curve[index]])[0]:.3f}" for curve in curves.values())
            for index, offset in enumerate(offsets)]
    return "# " + header + "\n" + "\n".join(rows) + "\n"


# MAIN
def queue(pool, queued, name, function, *args):
    queued[name] = (pool.submit(function, *args), function, args)


def collect(queued):
    """The results of the runs queued on the background; a run that has not started by now runs here, the last
    queued first, while the background finishes the one it holds."""
    found = {}
    for name in reversed(list(queued)):
        future, function, args = queued[name]
        if future.cancel():
            found[name] = function(*args)
    return found | {name: future.result() for name, (future, _, _) in queued.items() if name not in found}


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    # One run goes on in the background while the bench runs another, two ngspice processes at most.
    with concurrent.futures.ThreadPoolExecutor(1) as background:
        # BAND AND TUNING
        # the band reaches the overlap only through the window copies' stage capacitors, so band 0 stands in
        queued = {}
        queue(background, queued, "overlap", blocks.reset_overlap, corner, N, 0, "overlap")
        queue(background, queued, "divider", divider_delay, corner, N, TARGET, "divider")
        bands = band_sweep(corner)
        band = chosen_band(bands)
        vreg_at = blocks.regulator_output(corner, blocks.TUNING_POINTS, blocks.VMID / bands[band][1], "regulator_dc")
        f_by_vreg, i_by_vreg = tuning_points(corner, band, bands[band][0], vreg_at)
        by_vreg = loop.TuningCurve(vreg_at, f_by_vreg)
        vreg_lock = float(by_vreg.vreg(TARGET))
        vlock = float(loop.TuningCurve(blocks.TUNING_POINTS, f_by_vreg).vreg(TARGET))
        note(f"lock at vctrl {vlock:.4f} V, vreg {vreg_lock:.4f} V")

        # KICKS, WITH THE SHORT RUNS BESIDE THE UNKICKED ONE AND THE WINDOW'S
        kicks, stop = kick_times(1 / TARGET, KICKS + LINEAR_KICKS)
        charges = np.where(np.arange(kicks.size) < KICKS, KICK_CHARGE, 2 * KICK_CHARGE)
        queue(background, queued, "unkicked", kick_run, corner, "unkicked", band, vreg_lock, kicks, 0.0 * charges, stop)
        queue(background, queued, "window", lock_window.resolve, corner, band, vreg_lock, "window", WINDOW_GUESS)
        load = blocks.ring_load(vreg_at, i_by_vreg)
        current = float(np.interp(vreg_lock, vreg_at, i_by_vreg))
        pump_up, pump_down = blocks.pump_currents(corner, N, band, vlock, "pump")
        pole = blocks.regulator_pole(corner, vlock, vreg_lock / current, "regulator_ac")
        regulator = regulator_noise(corner, vlock, load)
        pumps = pump_noise(corner, vlock)
        devices = node_devices(corner["netlist"])
        gamma = gamma_check(corner, next(d for d in devices if not d.model.lower().startswith("p")), vreg_lock)
        if gamma < 0.1:
            raise jitter_figures.JitterFigureError(f"the kit's model gives a drain noise of gamma = {gamma:.3g} only")
        run = kick_run(corner, "kicked", band, vreg_lock, kicks, charges, stop)
        found = collect(queued)
    reference, delay, thresholds = found["unkicked"], found["divider"], found["window"]
    overlap, cycle_charge, error = found["overlap"]
    phases, shifts, spread, period = sensitivity(reference, run, kicks, vreg_lock)
    frequencies, spectra = device_noise(corner, devices, bias_points(reference, kicks[:KICKS], vreg_lock, vdd, band))

    # LOOP AT N = 16
    charge = pump_figures.charge_at_zero_error(cycle_charge, error, pump_up, pump_down)
    measured = blocks.Blocks(band, [[code, bands[code][0]] for code in sorted(bands)], blocks.TUNING_POINTS.copy(),
                             f_by_vreg, np.asarray(vreg_at), f_by_vreg, i_by_vreg, pump_up, pump_down, pole, delay,
                             overlap, charge)
    parameters = dataclasses.replace(model_parameters(measured, corner), n=N)
    model = linear.from_parameters(parameters)
    r, c1, c2 = filter_values(corner)
    offsets = np.geomspace(*OFFSETS, round(math.log10(OFFSETS[1] / OFFSETS[0])) * OFFSET_POINTS + 1)
    for name, spectrum in (("regulator", regulator), *pumps.items()):
        if spectrum[0].shape != offsets.shape or not np.allclose(spectrum[0], offsets, rtol=1e-6):
            raise jitter_figures.JitterFigureError(f"the {name} noise misses the offsets")
    # the loop sampled at the reference, which holds to fref/2, above the top offset
    gain = model.gain(offsets, sampled=True)
    vco, reference_path = jitter_figures.vco_shaping(gain), jitter_figures.reference_shaping(gain)

    # SENSITIVITY
    h = shifts[:KICKS] / KICK_CHARGE
    order = np.argsort(phases[:KICKS])
    # The kicks of twice the charge land a little off the phases of the first ones, where the sensitivity is
    # interpolated; its slope is steep there, so the difference is taken in parts of the peak. A periodic cubic
    # follows the curvature between kicks, where straight lines read 3.7% of the peak against the cubic's 1.3% in
    # the run with 24 kicks.
    doubled = shifts[KICKS:] / (2 * KICK_CHARGE)
    interpolated = jitter_figures.cycle_interpolate(phases[:KICKS], h, phases[KICKS:])
    linear_error = float(np.max(np.abs(doubled - interpolated)) / np.max(np.abs(h)))
    if np.max(spread) > 0.1 * np.max(np.abs(shifts)):
        raise jitter_figures.JitterFigureError("the ring's edges had not settled between kicks")
    np.savetxt(corner["dir"] / "sensitivity.txt", np.column_stack([phases[:KICKS], h])[order],
               header="phase (0 to 1 from the rising edge of ph0) sensitivity_s_per_c (timing shift per charge into ph0)")

    # RING
    # Node ph k runs k T/8 behind ph0 (ring_symmetry_mv), its complement ph(k+4) half a period behind it with the
    # same sign of charge, so every node's devices meet the same sensitivity at the same bias: eight times ph0's.
    on_grid = [int(np.argmin(np.abs(frequencies - offset))) for offset in offsets]
    if not np.allclose(frequencies[on_grid], offsets, rtol=1e-6):
        raise jitter_figures.JitterFigureError("the device spectra miss the offsets")
    white = spectra[:, :, -1]
    flicker = np.maximum(spectra[:, :, on_grid] - white[:, :, None], 0.0)
    ring_free = PHASES * jitter_figures.ring_phase_noise(offsets, TARGET, phases[:KICKS], h, white, flicker)
    ring_white = PHASES * jitter_figures.ring_phase_noise(offsets, TARGET, phases[:KICKS], h, white, 0 * flicker)

    # OTHER SOURCES
    k_vreg = float(by_vreg.gain(vreg_lock))
    through_regulator = 1 / (1 + (offsets / pole) ** 2)
    sources = {"ring": ring_free * vco,
               "regulator": jitter_figures.supply_phase_noise(offsets, regulator[1] ** 2, k_vreg) * vco}
    resistor_vctrl = jitter_figures.resistor_noise(r, corner["temp"]) * jitter_figures.resistor_to_vctrl(offsets, r, c1, c2)
    sources["resistor"] = jitter_figures.supply_phase_noise(offsets, resistor_vctrl * through_regulator, model.kvco) * vco
    duty = overlap * FREF
    bias_both, pump_both = split_bias(pumps["both"][2])
    bias_alone = split_bias(pumps["up"][2])[0] + split_bias(pumps["down"][2])[0]
    sources["pump"] = jitter_figures.pump_phase_noise(pump_both, model.icp, N, duty) * reference_path
    sources["bias"] = jitter_figures.pump_phase_noise(bias_both, model.icp, N, duty) * reference_path
    total = sum(sources.values())

    # FALSE LOST_LOCK
    # The window compares the div edge with a clean reference edge, so the phase error at the PFD is the divided
    # output's timing, and its spectrum in s^2/Hz is total over (2 pi f0)^2. total already holds each source through
    # its own transfer (ring and regulator through the error transfer 1/|1 + G|^2, pump and bias through H); the
    # error transfer taken once more on it would count the loop's high-pass twice.
    misses = rtl.parameters()["LOST_CYCLES"]
    variance, correlations = alarm_figures.autocorrelation(offsets, total / (2 * np.pi * TARGET) ** 2, 1 / FREF,
                                                           np.arange(1, misses + 1))
    years = alarm_figures.false_alarm_years(thresholds, math.sqrt(variance), correlations, misses, FREF)

    # FIGURES
    at_1mhz = int(np.argmin(np.abs(offsets - 1e6)))
    figures = {f"rj_{name}_ps": jitter_figures.rms_jitter(offsets, curve, TARGET, *OFFSETS) * 1e12
               for name, curve in sources.items()}
    figures = {"rj_rms_ps": math.sqrt(sum(value ** 2 for value in figures.values())), **figures}
    figures |= {"ring_free_dbc_1mhz": float(jitter_figures.dbc(ring_free[at_1mhz : at_1mhz + 1])[0]),
                "ring_white_dbc_1mhz": float(jitter_figures.dbc(ring_white[at_1mhz : at_1mhz + 1])[0]),
                "bandwidth_mhz": model.bandwidth(sampled=True) / 1e6,
                "kvco_ghz_per_v": model.kvco / 1e9, "kvreg_ghz_per_v": k_vreg / 1e9, "icp_ua": model.icp * 1e6,
                "reg_pole_mhz": pole / 1e6, "overlap_ps": overlap * 1e12, "band": band, "vlock_v": vlock,
                "vreg_lock_v": vreg_lock, "ring_ghz": 1 / period / 1e9,
                "kicks": KICKS, "kick_charge_fc": KICK_CHARGE * 1e15,
                "kick_swing_pct": 100 * KICK_CHARGE / (current / (TARGET * PHASES)),
                "kick_linearity_pct_of_peak": 100 * linear_error,
                "kick_settle_fs": float(np.max(spread)) * 1e15,
                "isf_peak_fs_per_fc": float(np.max(np.abs(h))),
                "isf_mean_fs_per_fc": jitter_figures.cycle_mean(phases[:KICKS], h),
                "ring_symmetry_mv": symmetry_error(reference, period, KICK_START) * 1e3,
                "device_gamma": gamma,
                "vreg_noise_nv_1mhz": float(regulator[1][at_1mhz]) * 1e9,
                "pump_noise_pa_1mhz": math.sqrt(pump_both[at_1mhz]) * 1e12,
                "bias_cancelled_pct_1mhz": 100 * (1 - bias_both[at_1mhz] / bias_alone[at_1mhz])}
    figures |= {f"window_{sign}_ps": thresholds[sign] * 1e12 for sign in alarm_figures.SIGNS}
    figures |= {f"error_correlation_{lag}": value for lag, value in enumerate(correlations, 1)}
    figures["false_lost_lock_years"] = years
    figures["cpu_minutes"] = spice.cpu_minutes()

    curves = {"ring_free": ring_free, **sources, "total": total}
    (corner["dir"] / "phase_noise.txt").write_text(table_text(offsets, curves))
    print("# random jitter is an estimate: the ring's impulse sensitivity from charge kicks in a noiseless transient, "
          "device noise from .noise at the kicks' bias points, other sources through the linear loop at N = 16")
    print("# device noise is the kit's BSIM-CMG .noise; device_gamma is a ring NMOS's white drain noise over 4 k T gm")
    print("# the bias's noise reaches up and down alike, so in the reset overlap bias_cancelled_pct_1mhz of the power "
          "that up and down carry alone cancels")
    print(f"# false_lost_lock_years: runs of {misses} comparisons outside the window on one side, of a zero-mean error "
          "with the phase error's rms and correlations, against the window at this band and vreg; each threshold is "
          "the widest error read inside, so errors up to the next step count as misses")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

"""Ring bench: band frequencies over the control window, tuning gain at vmid and start-up, on transistors."""

import concurrent.futures
import re
import sys

import numpy as np

from orcdqs import ring_figures, spice, waves

VLOW, VMID, VHIGH = 0.30, 0.42, 0.55
STEP = 0.01
LEVELS = [VLOW, VMID - STEP, VMID + STEP, VHIGH]
BANDS = 8
PHASES = 8
ENABLE = 0.2e-9
EDGE = 20e-12
# A 2 ps step moves the period by 0.02% against 1 ps and halves the run time.
MAX_STEP = 2e-12
# The start takes 9 to 10 periods of band 0 at vmid at every corner and wire load, the row's ten periods follow,
# and the run's last ten periods give the final one. The start run ends START_PERIODS periods of band 0 at vmid less
# 10 mV, from the probe, after en: 7 ns at ss and 0 C, where the start is slowest, and 3.6 ns at ff.
START_PERIODS = 22
# Two ngspice processes at once on eight cores, one on fewer, since CI runs twelve of these benches side by side
WORKERS = spice.workers(2)
# Every wire load runs the start test. At the drawn load the bench also sweeps the two levels across vmid, for Kvco,
# the regulator's pole and the supply current, which the datasheet gives; the runs at other wire loads serve the
# range and start rows alone, so they sweep vlow and vhigh and print no Kvco or supply.
DRAWN_WIRE_SCALE = 1.0

# SWEEP SCHEDULE
# The ring runs on a driven vreg, so no window waits for the regulator's 40 pF. A run starts from a snapshot
# of the phases and is steady after one period. After a change of band the periods that start within 0.6 of a
# period are up to 0.4% off when all three bits flip, and later ones agree within the 0.05% of the time step.
# A window then holds one whole period from the earliest edge of the eight phases, rising or falling, and
# the periods of all the edges that fit are averaged. Periods are guessed from the band 0 frequency that a probe run
# measures at each level, with b/8 more for band b and a margin of 10%. A run whose windows still come up
# short is run once more with every window longer.
# The bands run up at one level and down at the next, so that the code changes by one band at a level change.
# The sweep is cut in two runs that end together, one beside the start test and one after it, both after the probe.
# Levels in sweep order: the window's edges alone, or those and the two levels across vmid.
EDGE_LEVELS = (VLOW, VHIGH)
ALL_LEVELS = (VLOW, VHIGH, VMID - STEP, VMID + STEP)
# The probe's levels: the swept ones and vmid less 10 mV, the start run's scale.
START_LEVEL = VMID - STEP


def sweep_pairs(levels):
    """(band, level) in sweep order: the bands up at the first level, down at the next, and so on."""
    pairs = []
    for index, level in enumerate(levels):
        order = range(BANDS) if index % 2 == 0 else reversed(range(BANDS))
        pairs += [(band, level) for band in order]
    return pairs


START_SETTLE = 2.0
LEVEL_SETTLE = 1.0
BAND_SETTLE = 0.6
MARGIN = 1.1
LONGER = 1.6
RAMP = 50e-12

# The probe knows no frequency yet, so its periods are bounds on band 0 over the corners and wire loads. It
# starts at vmid, where the ring settles sooner than at vlow, and runs only the levels that the sweep or the start
# test needs.
PROBE_PERIOD = {VLOW: 0.9e-9, VMID - STEP: 0.4e-9, VMID + STEP: 0.38e-9, VHIGH: 0.27e-9}
PROBE = [(0, VMID - STEP), (0, VMID + STEP), (0, VHIGH), (0, VLOW)]


def probe_pairs(levels):
    return [pair for pair in PROBE if pair[1] in levels or pair[1] == START_LEVEL]


# REGULATOR POINTS
# vreg of every window is the regulator's DC output with the ring's current as its load. The probe's band 0
# current sets it before the sweep, and the sweep's own currents check it after. The bands draw up to 4% more
# current than band 0 as their code rises, which moves the regulator's output by up to 0.3 mV at vhigh, so each
# frequency is carried to the checked vreg along the band's own tuning slope to the nearest level. A window whose
# step would move its frequency by more than 0.1% is run once more at the checked vreg instead, with the other
# such windows of its level.
SHIFT_TOLERANCE = 1e-3
POLE_STEP_AT = 1e-9
STEP_EDGE = 0.1e-9
POLE_STOP = 31e-9

SHUNT_OPTION = "option method=trap abstol=1e-10 rshunt=1e9"
OPTIONS = ["* A kit buffer whose output rests at 0 V makes Newton chatter on picoamps at the default abstol,",
           "* which costs ten iterations a step, so currents converge to 100 pA. The band capacitors' plates",
           "* float while their switch is off, and a band change then stops the transient unless every node",
           "* has a shunt to ground. With the ring doubled for mismatch, at ff and 0 C the start test found no",
           "* operating point of the gated ring at 1 TOhm and does at 1 GOhm (under 1 nA a node), and a run",
           "* behind kit buffers on en and the band bits (the probe, at 0.18 ns) stopped unless the charge",
           "* tolerance was as tight as the settling run's.",
           SHUNT_OPTION + " chgtol=1e-17"]
# The ring bench's own decks drive en and the band bits from ideal sources: they are static logic levels, or a
# band change between windows, and at ff and 0 C the probe stopped at 1.07 ns inside the en buffer (xen.n_m0_g) at
# the default charge tolerance. Without those buffers the runs on a driven vreg still stop at a ring node at the
# default (1e-14) and at 1e-15, and run at 1e-16 in 0.6 of the time at 1e-17. The start test, whose vctrl node
# stopped at 1e-16, keeps 1e-17.
SWEEP_OPTIONS = [SHUNT_OPTION + " chgtol=1e-16"]


def ps(time):
    return f"{time * 1e12:.2f}p"


def bits(band):
    return [(band >> bit) & 1 for bit in range(3)]


# DECK PIECES
def without_regulator(text):
    """The oscillator subcircuit less its regulator instance, renamed ring_clocks: the ring, its phase buffers and
    their clock loads, with vreg a port for the bench to drive."""
    lines = text.splitlines()
    found = {key: [index for index, line in enumerate(lines) if re.match(pattern, line, re.IGNORECASE)]
             for key, pattern in (("regulator", r"xldo\s"), ("header", r"\.subckt\s+oscillator\s"),
                                  ("end", r"\.ends\s+oscillator\s*$"))}
    if any(len(indices) != 1 for indices in found.values()):
        counts = ", ".join(f"{len(indices)} {key}" for key, indices in found.items())
        raise spice.SimulationError(f"the oscillator holds {counts}; one of each expected")
    lines[found["header"][0]] = re.sub(r"(?i)oscillator", "ring_clocks", lines[found["header"][0]], count=1)
    lines[found["end"][0]] = ".ends ring_clocks"
    del lines[found["regulator"][0]]
    return "\n".join(lines) + "\n"


def band_sources(bands, buffered=True):
    """The band bits, through kit buffers or (buffered False) straight from ideal sources; bands is a list of
    (time, band code)."""
    lines = []
    for bit in range(3):
        points = []
        for time, band in bands:
            level = bits(band)[bit]
            if not points:
                points.append((0.0, level))
            elif points[-1][1] != level:
                points += [(time, points[-1][1]), (time + EDGE, level)]
        text = " ".join(f"{ps(time)} {{{level}*vdd}}" for time, level in points)
        if buffered:
            lines += [f"vband{bit} band{bit}_in 0 pwl({text})", f"xband{bit} 0 logic band{bit}_in band{bit} BUFx4_ASAP7_75t_R"]
        else:
            lines.append(f"vband{bit} band{bit} 0 pwl({text})")
    return lines


def transient(name, stop, vectors, uic=False, options=OPTIONS):
    return (["", ".control", "set wr_singlescale", "set wr_vecnames"] + options +
            [f"tran 1p {ps(stop)} 0 {ps(MAX_STEP)}{' uic' * uic}", spice.end_marker(), "rusage trantime traniter tranpoints",
             f"wrdata {name}.txt {' '.join(vectors)}", ".endc", ".end", ""])


# START TEST
def start_deck(corner, stop):
    """The oscillator with its regulator, en rising at ENABLE from the gated state, vctrl at vmid and band 0."""
    lines = ["* ring bench: start", f".include {corner['header']}", f".include {corner['netlist']}",
             f".include {spice.ROOT}/spice/ring.sp", f".include {spice.ROOT}/spice/oscillator.sp", "",
             "* SUPPLIES AND CONTROLS",
             "vvdd vdd 0 {vdd}",
             "* vctrl comes through 1 kOhm, as from the loop filter",
             f"vvctrl vctrl_source 0 {VMID}",
             "rvctrl vctrl_source vctrl 1k",
             f"ven en 0 pwl(0 0 {ps(ENABLE)} 0 {ps(ENABLE + EDGE)} {{vdd}})"]
    lines += band_sources([(0.0, 0)], buffered=False)
    lines += ["", "* OSCILLATOR AND THE DIVIDER'S LOAD",
              "xosc vctrl en band0 band1 band2 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 divclk vreg vdd 0 oscillator",
              "cdivclk divclk 0 {5f*wire_scale}"]
    return "\n".join(lines + transient("start", stop, ["v(clk0)", "v(vreg)"]))


def start_test(corner, window):
    """clk0 rising edges in window seconds after en rises from the gated state, vctrl at vmid and band 0."""
    stop = ENABLE + window
    spice.run(start_deck(corner, stop), corner["dir"], "start", end=stop)
    table = spice.read_table(corner["dir"] / "start.txt")
    edges = waves.crossings(table["time"], table["v(clk0)"], corner["vdd"] / 2)
    edges = edges[edges > ENABLE]
    if edges.size < 5:
        raise ring_figures.FigureError(f"the ring did not start: {edges.size} clk0 edges in {window * 1e9:.3g} ns after en")
    return edges


# RING ON A DRIVEN VREG
def ring_deck(corner, name, vreg, bands, stop):
    """The ring with its phase buffers and clock loads on a driven vreg, started from a snapshot of its phases;
    vreg and bands are (time, value) lists."""
    points = " ".join(f"{ps(time)} {value:.6f}" for time, value in vreg)
    lines = [f"* ring bench: {name}", f".include {corner['header']}", f".include {corner['netlist']}",
             f".include {spice.ROOT}/spice/ring.sp", "", without_regulator((spice.ROOT / "spice" / "oscillator.sp").read_text()),
             "* SUPPLIES AND CONTROLS",
             "vvdd vdd 0 {vdd}",
             f"vvreg vreg 0 pwl({points})",
             "ven en 0 {vdd}"]
    lines += band_sources(bands, buffered=False)
    lines += ["", "* RING, PHASE BUFFERS AND CLOCK LOADS",
              "xosc 0 en band0 band1 band2 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 divclk vreg vdd 0 ring_clocks",
              "cdivclk divclk 0 {5f*wire_scale}",
              ".ic " + " ".join(f"v(xosc.ph{phase})={0 if phase < 4 else vreg[0][1]:.6f}" for phase in range(PHASES))]
    vectors = [f"v(clk{phase})" for phase in range(PHASES)] + ["i(vvreg)", "i(vvdd)"]
    return "\n".join(lines + transient(name, stop, vectors, uic=True, options=SWEEP_OPTIONS))


def schedule(pairs, periods, stretch=1.0):
    """Windows (band, level, begin, measure_from, stop) of the (band, level) pairs in turn, from the period guess
    periods(band, level)."""
    windows, time = [], 0.0
    for band, level in pairs:
        period = stretch * periods(band, level)
        if not windows:
            settle = START_SETTLE * period
        elif level != windows[-1][1]:
            settle = RAMP + LEVEL_SETTLE * period
        else:
            settle = BAND_SETTLE * period
        stop = round(time + settle + (1 + 1 / PHASES) * period + EDGE, 12)
        windows.append((band, level, time, time + settle, stop))
        time = stop
    return windows


def split(pairs, periods, lead):
    """pairs cut in two for two runs side by side, the first of which may start lead seconds before the second,
    at the cut that ends both soonest."""
    length = lambda part: schedule(part, periods)[-1][4]
    cut = min(range(1, len(pairs)), key=lambda index: max(length(pairs[:index]), lead + length(pairs[index:])))
    return pairs[:cut], pairs[cut:]


def run_windows(corner, name, windows, vreg):
    """Frequency, ring current and vdd current of every window, with vreg[band, level] driven in it.

    The frequency is the mean of the first whole periods of the phases and edges that have one in the window,
    and the currents are means over the earliest of those periods."""
    drive, bands = [(0.0, vreg[windows[0][:2]])], []
    for previous, (band, level, begin, _, _) in zip([None] + windows[:-1], windows):
        if previous is not None:
            change = RAMP if level != previous[1] else EDGE
            drive += [(begin, drive[-1][1]), (begin + change, vreg[band, level])]
        bands.append((begin, band))
    stop = windows[-1][4]
    spice.run(ring_deck(corner, name, drive, bands, stop), corner["dir"], name, end=stop)
    table = spice.read_table(corner["dir"] / f"{name}.txt")
    vdd = corner["vdd"]
    phases = [table[f"v(clk{phase})"] for phase in range(PHASES)]
    found = {}
    for band, level, _, measure_from, stop in windows:
        periods = ring_figures.phase_periods(table["time"], phases, vdd / 2, measure_from, stop, 0.1 * vdd, 0.9 * vdd)
        first = min(periods)
        ring = -ring_figures.period_mean(table["time"], table["i(vvreg)"], *first)
        clocks = -ring_figures.period_mean(table["time"], table["i(vvdd)"], *first)
        found[band, level] = 1 / np.mean([end - start for start, end in periods]), ring, clocks
    return found


def run_part(corner, name, windows_of, vreg):
    """run_windows on the windows that windows_of(stretch) gives, once more with longer windows if one comes up short."""
    try:
        return run_windows(corner, name, windows_of(1.0), vreg)
    except ring_figures.FigureError as short:
        print(f"{name} rerun with longer windows: {short}", file=sys.stderr)
        return run_windows(corner, name, windows_of(LONGER), vreg)


def probe(corner, levels=LEVELS):
    """Band 0 at each of levels, and at START_LEVEL, with vreg at the level: {level: (frequency, ring current)}."""
    pairs = probe_pairs(levels)
    windows_of = lambda stretch: schedule(pairs, lambda band, level: PROBE_PERIOD[level], stretch)
    found = run_part(corner, "probe", windows_of, {pair: pair[1] for pair in pairs})
    return {level: found[0, level][:2] for _, level in pairs}


# REGULATOR
def regulator_dc(corner, points, name):
    """vreg and the regulator's vdd current at each (vctrl, load), the load a current as an expression in v(vreg).
    Every point is a regulator of its own, so one operating point gives them all."""
    lines = [f"* ring bench: {name}", f".include {corner['header']}", f".include {corner['netlist']}", ".option reltol=1e-6",
             "ven en 0 {vdd}"]
    for index, (vctrl, load) in enumerate(points):
        lines += [f"vvdd{index} vdd{index} 0 {{vdd}}", f"vvctrl{index} vctrl{index} 0 {vctrl:.6f}",
                  f"xldo{index} vctrl{index} en vreg{index} vdd{index} 0 ldo",
                  f"bload{index} vreg{index} 0 I = {load.replace('v(vreg)', f'v(vreg{index})')}"]
    lines += ["", ".control", "op"]
    for index in range(len(points)):
        lines += [f"let vreg_{index} = v(vreg{index})", f"let supply_{index} = -i(vvdd{index})", f"print vreg_{index} supply_{index}"]
    lines += [".endc", ".end", ""]
    log = spice.run("\n".join(lines), corner["dir"], name)
    found = {(key, int(index)): float(value)
             for key, index, value in re.findall(r"(?m)^(vreg|supply)_(\d+)\s*=\s*(\S+)\s*$", log)}
    if len(found) != 2 * len(points):
        raise spice.SimulationError(f"{name}: {len(found)} of {2 * len(points)} regulator values printed")
    return ([found["vreg", index] for index in range(len(points))],
            [found["supply", index] for index in range(len(points))])


def ring_load(current, vreg, exponent):
    """The ring's current as an expression in v(vreg): current at vreg, and a power law in vreg about it.

    v(vreg) is held within 0 to 1 V in the power: Newton's trial points at ss and 0 C reached -4e138 V, and the power
    of that stopped the operating point."""
    return f"{current:.9g}*pwr(max(min(v(vreg), 1), 0)/{vreg:.9g}, {exponent:.6g})"


def regulator_points(corner, loads, name):
    """{(band, level): vreg} and {(band, level): the regulator's vdd current}, loaded by loads[band, level]."""
    keys = sorted(loads)
    vreg, supply = regulator_dc(corner, [(level, loads[band, level]) for band, level in keys], name)
    return dict(zip(keys, vreg)), dict(zip(keys, supply))


def regulator_pole(corner, load, name):
    """Pole of vreg over a step of vctrl across vmid, the regulator loaded by the ring's current as an expression
    in v(vreg)."""
    change = f"{ps(POLE_STEP_AT)} {VMID - STEP} {ps(POLE_STEP_AT + STEP_EDGE)} {VMID + STEP}"
    lines = [f"* ring bench: {name}", f".include {corner['header']}", f".include {corner['netlist']}",
             "vvdd vdd 0 {vdd}", f"vvctrl vctrl_source 0 pwl(0 {VMID - STEP} {change})", "rvctrl vctrl_source vctrl 1k",
             "ven en 0 {vdd}", f"bload vreg 0 I = {load}", "xldo vctrl en vreg vdd 0 ldo", "", ".control",
             "set wr_singlescale", "set wr_vecnames", f"tran 1p {ps(POLE_STOP)} 0 {ps(MAX_STEP)}", spice.end_marker(),
             f"wrdata {name}.txt v(vreg)", ".endc", ".end", ""]
    spice.run("\n".join(lines), corner["dir"], name, end=POLE_STOP)
    table = spice.read_table(corner["dir"] / f"{name}.txt")
    time, vreg = table["time"], table["v(vreg)"]
    before = ring_figures.period_mean(time, vreg, 0.0, POLE_STEP_AT)
    after = ring_figures.period_mean(time, vreg, POLE_STOP - 1e-9, POLE_STOP)
    return ring_figures.step_pole(time, vreg, POLE_STEP_AT + STEP_EDGE / 2, before, after)


# SWEEP
def run_parts(pool, corner, parts, vreg):
    """run_part of every part on the pool, the results merged."""
    futures = [pool.submit(run_part, corner, name, windows_of, vreg) for name, (windows_of, _) in parts.items()]
    found = {}
    for future in futures:
        found.update(future.result())
    return found


def rerun_parts(off, periods):
    """Parts that run the windows off, (band, level) pairs, once more: one run for each level, the bands in order."""
    return {f"level{LEVELS.index(level)}": (lambda stretch, level=level: schedule(
        sorted(key for key in off if key[1] == level), periods, stretch), {level}) for level in sorted({key[1] for key in off})}


def sweep(pool, corner, band0, levels, lead):
    """Frequency, ring current and vdd current of every band at each of levels, the vreg that each ran at, and the
    regulator's DC output and vdd current at those currents; the frequencies are carried to that output. The start
    test holds the second worker for lead seconds of simulated time."""
    periods = lambda band, level: MARGIN * (1 + band / BANDS) / band0[level][0]
    parts = {f"sweep{index}": ((lambda stretch, pairs=pairs: schedule(pairs, periods, stretch)), {level for _, level in pairs})
             for index, pairs in enumerate(split(sweep_pairs(levels), periods, lead))}
    # the ring's current goes about as a power of vreg, with the exponent of the probe's points
    exponent = np.polyfit(np.log(list(band0)), np.log([current for _, current in band0.values()]), 1)[0]
    loads = {(band, level): ring_load(band0[level][1], level, exponent) for band in range(BANDS) for level in levels}
    vreg, _ = regulator_points(corner, loads, "regulator_guess")
    found = run_parts(pool, corner, parts, vreg)
    for attempt in range(2):
        loads = {key: ring_load(found[key][1], vreg[key], exponent) for key in found}
        settled, supply = regulator_points(corner, loads, f"regulator_check{attempt}")
        shift = {key: ring_figures.tuning_shift(found, vreg, key, settled[key]) for key in found}
        off = sorted(key for key in found if abs(shift[key]) > SHIFT_TOLERANCE)
        if not off:
            found = {key: (value[0] * np.exp(shift[key]),) + value[1:] for key, value in found.items()}
            return found, vreg, settled, supply
        worst = max(abs(value) for value in shift.values())
        if attempt == 1:
            raise ring_figures.FigureError(f"vreg is still {100 * worst:.3f}% of frequency off the regulator's DC output")
        print(f"bands {', '.join(f'{band} at {level:g}' for band, level in off)} rerun at the regulator's DC output, "
              f"{100 * worst:.3f}% of frequency off", file=sys.stderr)
        vreg = {key: settled[key] if key in off else value for key, value in vreg.items()}
        found.update(run_parts(pool, corner, rerun_parts(off, periods), vreg))


def main():
    corner = spice.corner()
    drawn = corner["wire_scale"] == DRAWN_WIRE_SCALE
    levels = ALL_LEVELS if drawn else EDGE_LEVELS
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        band0 = pool.submit(probe, corner, levels).result()
        window = START_PERIODS / band0[START_LEVEL][0]
        start = pool.submit(start_test, corner, window)
        found, vreg, settled, regulator_supply = sweep(pool, corner, band0, levels, ENABLE + window)
        start_edges = start.result()

    frequency = {key: value[0] for key, value in found.items()}
    f_vlow = np.array([frequency[band, VLOW] for band in range(BANDS)])
    f_vhigh = np.array([frequency[band, VHIGH] for band in range(BANDS)])
    error = max((settled[key] - key[1] for key in settled), key=abs)

    print(f"f_low_ghz = {frequency[BANDS - 1, VLOW] / 1e9:.4f}")
    print(f"f_high_ghz = {frequency[0, VHIGH] / 1e9:.4f}")
    # overlap of bands b and b+1 is 100 (f_vhigh(b+1) - f_vlow(b)) / f_vlow(b), and the row takes the least over b
    print(f"overlap_min_pct = {ring_figures.overlap_min(f_vlow, f_vhigh):.2f}")
    for band in range(BANDS):
        print(f"f_vlow_ghz_b{band} = {f_vlow[band] / 1e9:.4f}")
        print(f"f_vhigh_ghz_b{band} = {f_vhigh[band] / 1e9:.4f}")
    print(f"regulator_error_max_mv = {1e3 * error:.2f}")
    # the start is judged against the start run's own last ten periods
    print(f"start_ns = {ring_figures.start_time(start_edges, ENABLE, ring_figures.final_period(start_edges)) * 1e9:.3f}")
    if drawn:
        drawn_figures(corner, frequency, found, vreg, regulator_supply)
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")


def drawn_figures(corner, frequency, found, vreg, regulator_supply):
    """Kvco, band ratios, the regulator's pole and the supply current, at the drawn wire load."""
    f_minus = np.array([frequency[band, VMID - STEP] for band in range(BANDS)])
    f_plus = np.array([frequency[band, VMID + STEP] for band in range(BANDS)])
    gain = ring_figures.kvco_over_f(f_minus, f_plus, VMID - STEP, VMID + STEP)
    f_mid = np.sqrt(f_minus * f_plus)

    # REGULATOR
    # the ring's band 0 current as a line through its two points across vmid
    (v_minus, i_minus), (v_plus, i_plus) = [(vreg[0, level], found[0, level][1]) for level in (VMID - STEP, VMID + STEP)]
    load = f"{i_minus:.9g} + {(i_plus - i_minus) / (v_plus - v_minus):.9g}*(v(vreg) - {v_minus:.9g})"
    pole = regulator_pole(corner, load, "regulator_step")
    nearest = min((key for key in found if key[1] in (VMID - STEP, VMID + STEP)), key=lambda key: abs(frequency[key] - 4e9))
    supply = found[nearest][2] + regulator_supply[nearest]

    # FIGURES FOR THE LOOP AND THE DATASHEET
    for band, ratio in enumerate(ring_figures.band_ratios(f_mid)):
        print(f"f_mid_ghz_b{band} = {f_mid[band] / 1e9:.4f}")
        print(f"kvco_over_f_b{band} = {gain[band]:.3f}")
        print(f"kvco_ghz_per_v_b{band} = {gain[band] * f_mid[band] / 1e9:.3f}")
        print(f"band_ratio_b{band} = {ratio:.4f}")
    print(f"regulator_pole_mhz = {pole / 1e6:.1f}")
    print(f"supply_ma = {supply * 1e3:.3f}")
    print(f"supply_f_ghz = {frequency[nearest] / 1e9:.4f}")


if __name__ == "__main__":
    main()

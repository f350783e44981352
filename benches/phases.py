"""Phases bench: spacing and duty errors of the eight clock phases at 4 GHz, with threshold mismatch on every ring
and phase buffer device."""

import argparse
import concurrent.futures
import re
import sys
from pathlib import Path

import numpy as np

from benches import blocks, model, ring
from orcdqs import band_search, phase_figures, spice, waves

N = 16
TARGET = N * blocks.FREF
STAGES, PHASES = 4, 8
BANDS = model.BANDS
SEEDS = range(1, 31)

# MISMATCH
# delvtrand is subtracted from the threshold of either type: +10 mV took nmos_slvt from 227.3 to 217.3 mV and
# pmos_lvt from -252.6 to -242.6 mV, and raised each drain current by gm x 10 mV (91.4 to 95.8 uA, 50.4 to 54.2 uA
# at nfin=4). A positive offset makes either device stronger.
SIGMA_AT_ONE_FIN = 15e-3
CELLS = ("ring_stage", "phase_buffer")
COPIES = {"ring_stage": range(1, STAGES + 1), "phase_buffer": range(PHASES)}

# BAND SEARCH
# The band is the one that the logic's search picks for N, from each band's frequency with vctrl held at a bias
# tap, through the regulator's DC output loaded by the ring. A probe of band 0 on the vmid tap gives the ring's
# current for that load and the period guesses of the windows. The bands then run at the regulator's output for vmid
# in two runs side by side, the slow half and the fast half, each band a window as in the ring bench, and an end band
# runs at vlow or vhigh only if the search counts it there. The bands draw up to 4% more current than band 0, which
# moves vreg by about 0.3 mV and a band's frequency by about 0.1%, the search's own count resolution at N = 16.
PROBE_PERIOD = ring.PROBE_PERIOD[ring.VMID - ring.STEP]
SEARCH_PARTS = (range(BANDS - 1, BANDS // 2 - 1, -1), range(BANDS // 2 - 1, -1, -1))
# The fast half runs beside the slow half unless the probe shows that band 4 reaches N x fref, so that the search
# stops in the slow half. Band 4 runs at 0.63 to 0.66 of band 0's frequency over the corners in the ring bench. A
# band that the search asks for and no run has measured runs then.
FAST_HALF_RATIO = 0.6
# A band's period at an end tap over its period at vmid, bounds over the corners
TAP_PERIOD = {"vlow": 2.8, "vhigh": 1.0}

# VREG FOR 4 GHZ
# The search's own window of the band on the regulator's output for vmid is the secant's first point, and the
# first run goes to the vreg that a typical tuning gain gives from there. dlnF/dvreg near 4 GHz is 3.2 to 4.8 per
# volt over the corners at 0 and 105 C in the ring bench.
VREG_LIMITS = (0.25, 0.60)
GAIN_GUESS = 4.0
TOLERANCE = 2e-3
SECANT_RUNS = 6
PROBE_SETTLE, PROBE_MEASURE = 3, 3
COLD_MARGIN = 1.2

# RUN LENGTH
# The samples measure edge times, so every run takes 200 steps a period at 4 GHz (1.25 ps). At 2 ps the nominal
# ring's spacings wobbled by 0.1 ps from one period to the next and a sample's figures moved by up to 0.15 ps and
# 0.05% against 1 ps. At 1 ps a sample started from the nominal state keeps its spacings within 0.03 ps and its duty
# within 0.01% over eleven periods from the first one on, so one period settles and one is measured. At 1.25 ps a
# sample's first period is within 0.06 ps and 0.03% of its mean over two, and the 3-sigma figures within 0.01 ps.
MAX_STEP = 1 / (200 * TARGET)
SETTLE_PERIODS, MEASURE_PERIODS = 1, 1
# The samples start from the nominal ring's state at the time point from which its clk0 next rises ALIGN periods
# after the settle period, so that a run ends TAIL periods after the last phase's last falling edge, (7/8 + 1/2)
# of a period after the last clk0 edge. Mismatch moves that clk0 edge by a few percent of a period. A sample whose
# edges still come up short is run once more for STOP_MARGIN periods past the settle and measured ones, which
# holds them from any phase of the start.
ALIGN, TAIL = 0.05, 0.1
LAST_FALL = 7 / 8 + 1 / 2
STOP_MARGIN = 1.6
# Two ngspice processes at once on eight cores, one on fewer, since CI runs six of these benches beside others
WORKERS = spice.workers(2)


def ps(time):
    return f"{time * 1e12:.3f}p"


# CELL COPIES
def cell_text(netlist, cell):
    """The .subckt block of cell in a netlist's text."""
    return spice.subcircuit(netlist, cell)


def device_lines(text):
    """(line index, nfin) of every transistor of a subcircuit's text."""
    found = []
    for index, line in enumerate(text.splitlines()):
        if re.match(r"(?i)[nm]\w*\s", line):
            fins = re.findall(r"(?i)\bnfin\s*=\s*(\d+)\b", line)
            if len(fins) != 1 or re.search(r"(?i)\bdelvtrand\b", line):
                raise spice.SimulationError(f"a device line without one nfin or with an offset already: {line}")
            found.append((index, int(fins[0])))
    if not found:
        raise spice.SimulationError("a cell without transistors")
    return found


def copy_name(cell, tag, index):
    return f"{cell}_{tag}_k{index}"


def draw(cells, seed):
    """{(cell, index): threshold offsets (V) of the copy's devices}, in cell order; seed None gives zeros."""
    generator = None if seed is None else np.random.default_rng(seed)
    offsets = {}
    for cell in CELLS:
        fins = np.array([nfin for _, nfin in device_lines(cells[cell])])
        for index in COPIES[cell]:
            sigma = SIGMA_AT_ONE_FIN / np.sqrt(fins)
            offsets[cell, index] = np.zeros(fins.size) if generator is None else sigma * generator.standard_normal(fins.size)
    return offsets


def copy_cell(text, cell, name, offsets):
    """The cell renamed name, with one delvtrand on each device."""
    lines = text.splitlines()
    devices = device_lines(text)
    if len(devices) != len(offsets):
        raise spice.SimulationError(f"{cell}: {len(offsets)} offsets for {len(devices)} devices")
    for (index, _), offset in zip(devices, offsets):
        lines[index] += f" delvtrand={offset:.6e}"
    lines[0] = re.sub(rf"(?i)^\.subckt\s+{cell}\b", f".subckt {name}", lines[0])
    lines[-1] = f".ends {name}"
    return "\n".join(lines) + "\n"


def instances(text, cell, names):
    """text with the instances of cell, in order, taking the subcircuits names instead."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if re.match(rf"(?i)x\S+\s.*\s{cell}\s*$", line)]
    if len(found) != len(names):
        raise spice.SimulationError(f"{len(found)} instances of {cell}; {len(names)} expected")
    for index, name in zip(found, names):
        lines[index] = re.sub(rf"(?i)\s{cell}\s*$", f" {name}", lines[index])
    return "\n".join(lines) + "\n"


def sample_netlist(cells, ring_text, oscillator_text, offsets, tag):
    """Copies of the stages and buffers with their offsets, and ring_<tag> and ring_clocks built from them."""
    parts = [f"* cell copies: {tag}"]
    for cell in CELLS:
        parts += [copy_cell(cells[cell], cell, copy_name(cell, tag, index), offsets[cell, index]) for index in COPIES[cell]]
    ring_body = instances(ring_text, "ring_stage", [copy_name("ring_stage", tag, index) for index in COPIES["ring_stage"]])
    parts.append(re.sub(r"(?im)^(\.subckt|\.ends)\s+ring\b", rf"\1 ring_{tag}", ring_body))
    clocks = instances(ring.without_regulator(oscillator_text), "phase_buffer",
                       [copy_name("phase_buffer", tag, index) for index in COPIES["phase_buffer"]])
    parts.append(instances(clocks, "ring", [f"ring_{tag}"]))
    return "\n".join(parts)


# DECKS
def deck(corner, name, cells_file, band, vreg, stop, state, vectors):
    """ring_clocks of cells_file on a driven vreg, every node started from state {node: volts}."""
    lines = [f"* phases bench: {name}", f".include {corner['header']}", f".include {corner['netlist']}",
             f".include {cells_file}", "",
             "* SUPPLIES AND CONTROLS",
             "vvdd vdd 0 {vdd}",
             "vlogic logic 0 {vdd}",
             f"vvreg vreg 0 {vreg:.6f}",
             "ven en_in 0 {vdd}",
             "xen 0 logic en_in en BUFx4_ASAP7_75t_R"]
    lines += ring.band_sources([(0.0, band)])
    lines += ["", "* RING, PHASE BUFFERS AND CLOCK LOADS",
              "xosc 0 en band0 band1 band2 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 divclk vreg vdd 0 ring_clocks",
              "cdivclk divclk 0 {5f*wire_scale}", ""]
    lines += [f".ic v({node})={value:.6f}" for node, value in state.items()]
    # at a 1.25 ps step the kit cells' nodes need no tighter charge tolerance than the default
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", ring.SHUNT_OPTION]
    lines += [f"tran 1p {ps(stop)} 0 {ps(MAX_STEP)} uic", spice.end_marker(),
              f"wrdata {name}.txt {' '.join(vectors)}", ".endc", ".end", ""]
    return "\n".join(lines)


CLOCKS = [f"v(clk{phase})" for phase in range(PHASES)]
SOURCES = {"vdd", "logic", "vreg", "en_in", "band0_in", "band1_in", "band2_in"}


def start_state(vreg):
    """The ring's phases apart, as the ring bench starts them."""
    return {f"xosc.ph{phase}": 0.0 if phase < 4 else vreg for phase in range(PHASES)}


def state_at(table, row):
    """Every node voltage at one time point of a run that wrote all vectors, less the driven nodes.

    The devices' internal nodes (names with #) are left out and start at 0 V, and the settle period covers the kick
    that gives."""
    state = {}
    for name, values in table.items():
        if name != "time" and re.fullmatch(r"[\w.]+", name) and name not in SOURCES:
            state[name] = float(values[row])
    if not {f"xosc.ph{phase}" for phase in range(PHASES)} <= set(state):
        raise spice.SimulationError(f"the state lacks ring phases: {sorted(state)[:10]} ...")
    return state


def aligned_state(table, level, period, earliest):
    """The state at the time point, at earliest or later, from which clk0 next rises SETTLE_PERIODS + ALIGN periods
    on, taken before the run's last rising edge of clk0."""
    time = table["time"]
    edges = waves.crossings(time, table["clk0"], level)
    when = edges[-1] - (SETTLE_PERIODS + ALIGN) * period if edges.size else -np.inf
    if when < earliest:
        raise waves.WaveError(f"no clk0 edge {SETTLE_PERIODS + ALIGN:g} periods after {earliest:g} s to align the "
                              f"samples on")
    return state_at(table, int(np.argmin(np.abs(time - when))))


# EDGES
def period_edges(time, clocks, level, start, count):
    """(rise, fall, period) of count periods from clk0's first rising edge at or after start: each clk's first rising
    edge from that clk0 edge on, its first falling edge after that, and the time to clk0's next rising edge."""
    if len(clocks) != PHASES:
        raise waves.WaveError(f"{len(clocks)} clocks; {PHASES} expected")
    rising = [waves.crossings(time, clock, level) for clock in clocks]
    falling = [waves.crossings(time, clock, level, rising=False) for clock in clocks]
    marks = rising[0][rising[0] >= start]
    if marks.size < count + 1:
        raise waves.WaveError(f"{marks.size} clk0 rising edges after {start:g} s; {count + 1} needed")
    found = []
    for begin, end in zip(marks[:count], marks[1:count + 1]):
        rise, fall = np.empty(PHASES), np.empty(PHASES)
        for phase in range(PHASES):
            after = rising[phase][(rising[phase] >= begin) & (rising[phase] < end)]
            if after.size == 0:
                raise waves.WaveError(f"clk{phase} does not rise between {begin:g} and {end:g} s")
            rise[phase] = after[0]
            later = falling[phase][(falling[phase] > rise[phase]) & (falling[phase] < rise[phase] + (end - begin))]
            if later.size == 0:
                raise waves.WaveError(f"clk{phase} does not fall within a period of its rise at {rise[phase]:g} s")
            fall[phase] = later[0]
        found.append((rise, fall, end - begin))
    return found


def errors(found):
    """Spacing errors (s) and duty errors (%) of the eight clks, means over the periods of period_edges."""
    spacing = np.mean([phase_figures.spacing_errors(rise, period) for rise, _, period in found], axis=0)
    duty = np.mean([phase_figures.duty_errors_pct(rise, fall, period) for rise, fall, period in found], axis=0)
    return spacing, duty


# RUNS
class Bench:
    def __init__(self, corner, only=None):
        self.corner = corner
        netlist = Path(corner["netlist"]).read_text()
        self.cells = {cell: cell_text(netlist, cell) for cell in CELLS}
        self.ring_text = (spice.ROOT / "spice" / "ring.sp").read_text()
        self.oscillator_text = (spice.ROOT / "spice" / "oscillator.sp").read_text()
        self.only = only

    def write_cells(self, seed):
        """The sample's netlist in the run folder; seed None is the nominal ring."""
        tag = "nominal" if seed is None else f"s{seed}"
        offsets = draw(self.cells, seed)
        if self.only is not None:
            offsets = {key: value if key[0] == self.only else np.zeros_like(value) for key, value in offsets.items()}
        path = self.corner["dir"] / f"cells_{tag}.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(sample_netlist(self.cells, self.ring_text, self.oscillator_text, offsets, tag))
        return path

    def run(self, name, seed, band, vreg, stop, state, vectors):
        cells_file = self.write_cells(seed)
        text = deck(self.corner, name, cells_file, band, vreg, stop, state, vectors)
        spice.run(text, self.corner["dir"], name, end=stop)
        return spice.read_table(self.corner["dir"] / f"{name}.txt")

    def nominal(self, name, band, vreg, state, period):
        """Frequency of the nominal ring at vreg over PROBE_MEASURE periods after PROBE_SETTLE, and its state aligned
        for the samples."""
        stop = (PROBE_SETTLE + PROBE_MEASURE + 0.5) * period
        table = self.run(name, None, band, vreg, stop, state, ["all"])
        level = self.corner["vdd"] / 2
        frequency = waves.frequency(table["time"], table["clk0"], level, PROBE_SETTLE * period, PROBE_MEASURE - 1)
        return frequency, aligned_state(table, level, 1 / frequency, PROBE_SETTLE * period)

    def sample(self, seed, band, vreg, state, period):
        """Spacing and duty errors of one sample, started from an aligned state."""
        name = "nominal_errors" if seed is None else f"sample{seed}"
        stops = [(SETTLE_PERIODS + ALIGN + MEASURE_PERIODS - 1 + LAST_FALL + TAIL) * period,
                 (SETTLE_PERIODS + MEASURE_PERIODS + STOP_MARGIN) * period]
        for stop in stops:
            table = self.run(name, seed, band, vreg, stop, state, CLOCKS)
            clocks = [table[vector] for vector in CLOCKS]
            try:
                found = period_edges(table["time"], clocks, self.corner["vdd"] / 2, SETTLE_PERIODS * period,
                                     MEASURE_PERIODS)
                return errors(found)
            except waves.WaveError as short:
                if stop == stops[-1]:
                    raise
                print(f"{name} rerun for {stops[-1] / period:g} periods: {short}", file=sys.stderr)


# BAND SEARCH
def regulator_outputs(corner, taps, current, vreg):
    """The regulator's DC output at each bias tap, loaded by the ring that draws current at vreg."""
    # the ring's current goes about as vreg over the few millivolts between the probe and the regulator's output
    loads = [(taps[tap], ring.ring_load(current, vreg, 1.0)) for tap in band_search.TAPS]
    outputs, _ = ring.regulator_dc(corner, loads, "regulator_taps")
    return dict(zip(band_search.TAPS, outputs))


def band_windows(corner, name, bands, tap, vreg, period_of):
    """Frequency and ring current of each band on a driven vreg, one window a band in the order given, from the
    period guess period_of(band)."""
    pairs = [(band, tap) for band in bands]
    windows_of = lambda stretch: ring.schedule(pairs, lambda band, _: period_of(band), stretch)
    found = ring.run_part(corner, name, windows_of, {pair: vreg for pair in pairs})
    return {band: found[band, tap][:2] for band in bands}


def search(corner, pool, also=None):
    """The band that the logic's search picks for N, the bias taps, the regulator's output at each tap and the
    frequencies that the bench measured, {(band, tap): Hz}, band also at vmid among them."""
    _, _, taps = model.pump_and_taps(corner, (N,), "taps")
    f_probe, current = band_windows(corner, "probe", [0], "vmid", taps["vmid"], lambda _: PROBE_PERIOD)[0]
    vreg = regulator_outputs(corner, taps, current, taps["vmid"])
    period_of = lambda band: ring.MARGIN * (1 + band / BANDS) / f_probe
    parts = SEARCH_PARTS[:1] if FAST_HALF_RATIO * f_probe >= TARGET else SEARCH_PARTS
    futures = [pool.submit(band_windows, corner, f"search{index}", part, "vmid", vreg["vmid"], period_of)
               for index, part in enumerate(parts)]
    measured = {}
    for future in futures:
        measured |= {(band, "vmid"): found[0] for band, found in future.result().items()}

    def frequency(band, tap):
        if (band, "vmid") not in measured:
            found = band_windows(corner, "search1", SEARCH_PARTS[1], "vmid", vreg["vmid"], period_of)
            measured.update({(searched, "vmid"): value[0] for searched, value in found.items()})
        if (band, tap) not in measured:
            guess = TAP_PERIOD[tap] / measured[band, "vmid"]
            measured[band, tap] = band_windows(corner, f"search_{tap}", [band], tap, vreg[tap], lambda _: guess)[band][0]
        return measured[band, tap]

    band = model.search_band(frequency, N)
    if also is not None:
        frequency(also, "vmid")
    return band, taps, vreg, measured


# VREG FOR 4 GHZ
def secant(bench, band, vreg_search, f_search):
    """vreg within TOLERANCE of TARGET on the nominal ring, its frequency and the ring's aligned state there, from the
    band's frequency f_search at vreg_search."""
    points = [(vreg_search, f_search)]
    vreg = vreg_search + np.log(TARGET / f_search) / GAIN_GUESS
    # the first run starts from the phases alone, so it settles over longer periods than the band's at vmid
    state, period = start_state(vreg), COLD_MARGIN / f_search
    for run in range(1, SECANT_RUNS + 1):
        if not VREG_LIMITS[0] <= vreg <= VREG_LIMITS[1]:
            raise phase_figures.FigureError(f"4 GHz needs vreg {vreg:.3f} V in band {band}, outside {VREG_LIMITS} V")
        frequency, state = bench.nominal(f"vreg{run}", band, vreg, state, period)
        if abs(frequency / TARGET - 1) < TOLERANCE:
            return vreg, frequency, state
        (v0, f0), (v1, f1) = points[-1], (vreg, frequency)
        points.append((v1, f1))
        vreg = v1 + (TARGET - f1) * (v1 - v0) / (f1 - f0)
        period = 1 / TARGET
    raise phase_figures.FigureError(f"vreg not within {100 * TOLERANCE:g}% of 4 GHz after {SECANT_RUNS} secant runs")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", choices=CELLS, help="offsets on this cell's copies alone, the others nominal")
    parser.add_argument("--band", type=int, choices=range(BANDS), help="this band in place of the search's, for a "
                        "neighbour that the search's count may pick near a tie")
    arguments = parser.parse_args()
    corner = spice.corner()
    bench = Bench(corner, arguments.only)
    print(f"sigma_mv_at_one_fin = {SIGMA_AT_ONE_FIN * 1e3:g}")

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        band, taps, vreg_at, measured = search(corner, pool, arguments.band)
        for tap in band_search.TAPS:
            print(f"{tap}_v = {taps[tap]:.4f}")
            print(f"vreg_{tap}_v = {vreg_at[tap]:.4f}")
        for (searched, tap), value in sorted(measured.items()):
            print(f"f_{tap}_ghz_b{searched} = {value / 1e9:.4f}")
        if arguments.band is not None:
            print(f"band_searched = {band}")
            band = arguments.band
        print(f"band = {band}")
        vreg, frequency, state = secant(bench, band, vreg_at["vmid"], measured[band, "vmid"])
        # the loop reaches 4 GHz in this band only with vctrl between the end taps
        if not vreg_at["vlow"] <= vreg <= vreg_at["vhigh"]:
            raise phase_figures.FigureError(f"4 GHz needs vreg {vreg:.4f} V in band {band}, outside the regulator's "
                                            f"{vreg_at['vlow']:.4f} to {vreg_at['vhigh']:.4f} V at vlow and vhigh")
        period = 1 / frequency
        print(f"vreg_v = {vreg:.4f}")
        print(f"f_nominal_ghz = {frequency / 1e9:.4f}")
        futures = [pool.submit(bench.sample, seed, band, vreg, state, period) for seed in [None, *SEEDS]]
        (nominal_spacing, nominal_duty), *samples = [future.result() for future in futures]

    spacing = np.array([figures for figures, _ in samples])
    duty = np.array([figures for _, figures in samples])
    spacing_figure, spacing_phase, spacing_mean = phase_figures.worst_3sigma(spacing)
    duty_figure, duty_phase, duty_mean = phase_figures.worst_3sigma(duty)
    print(f"samples = {len(samples)}")
    print(f"settle_periods = {SETTLE_PERIODS}")
    print(f"measured_periods = {MEASURE_PERIODS}")
    print(f"spacing_3sigma_ps = {spacing_figure * 1e12:.3f}")
    print(f"spacing_worst_phase = {spacing_phase}")
    print(f"spacing_worst_mean_ps = {spacing_mean * 1e12:.3f}")
    print(f"duty_3sigma_pct = {duty_figure:.3f}")
    print(f"duty_worst_phase = {duty_phase}")
    print(f"duty_worst_mean_pct = {duty_mean:.3f}")
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")
    for phase in range(PHASES):
        print(f"spacing_nominal_ps_{phase} = {nominal_spacing[phase] * 1e12:.3f}")
        print(f"duty_nominal_pct_{phase} = {nominal_duty[phase]:.3f}")
        print(f"spacing_sigma_ps_{phase} = {spacing[:, phase].std(ddof=1) * 1e12:.3f}")
        print(f"duty_sigma_pct_{phase} = {duty[:, phase].std(ddof=1):.3f}")


if __name__ == "__main__":
    main()

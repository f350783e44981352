"""Regulator bench: loop gain and phase margin of the regulator, loaded by the ring's incremental conductance at lock,
and its random offset there."""

import concurrent.futures
import math
import re
import sys
from pathlib import Path

import numpy as np

from benches import blocks, phases, ring
from orcdqs import band_search, regulator_figures, spice

FREF = 250e6
BANDS = 8
# Band 7 switches in every capacitor and is the slowest; the search steps from it toward band 0.
SEARCH_ORDER = tuple(range(BANDS - 1, -1, -1))
TARGETS = {16: 16 * FREF, 12: 12 * FREF}
# vreg either side of the lock point, for dI/dV
STEP = 0.01
# A first guess of dlnF/dV, under the ring bench's 3.2 to 4.8 per volt, places the two points; a lock point that
# falls outside them is run once more about it.
GAIN_GUESS = 4.0
RETRIES = 1
# Each window settles twice the ring bench's periods, so that the supply current of a level is that of the ring in
# its steady state there.
STRETCH = 2.0
MARGIN = 1.1
WORKERS = spice.workers(len(TARGETS))

# LOOP BREAK
# The loop opens at the gate of the amplifier's feedback transistor. 1 MH carries vreg to it at DC and 1 F brings
# the test signal to it above a millihertz, so the sweep sees the loop opened at a gate and loaded as it is.
BREAK = {"inductor": "1e6", "capacitor": "1"}
SWEEP = "ac dec 50 1e4 1e11"

# RANDOM OFFSET
# Every transistor of the regulator takes a delvtrand of the phases bench's sigma over the root of its fins, each
# sample from its own seed as there, and all samples run as operating points in one ngspice session.
SEEDS = phases.SEEDS


def note(text):
    print(f"# {text}", file=sys.stderr)


def deck_head(corner, title, options=""):
    return "\n".join([f"* ldo bench: {title}", f".include {corner['header']}", f".include {corner['netlist']}",
                      options, ""])


def logic(names, value):
    return "".join(f"v{name} {name} 0 {{{'vdd' if value >> index & 1 else 0}}}\n" for index, name in enumerate(names))


# BIAS TAPS
def taps(corner):
    """vlow, vmid and vhigh of the bias, at which the search holds the filter."""
    deck = deck_head(corner, "bias taps", ".option rshunt=1e12 klu")
    deck += "vvdd vdd 0 {vdd}\nven en 0 {vdd}\n" + logic([f"icode{bit}" for bit in range(5)], 16)
    # iref is the pump's input; the taps come from a resistor string that it does not reach
    deck += "xbias en icode0 icode1 icode2 icode3 icode4 iref vlow vmid vhigh vdd 0 bias\nviref iref 0 0.3\n"
    deck += ".control\n" + blocks.TAPS_PRINT + ".endc\n.end\n"
    return blocks.printed_taps(spice.run(deck, corner["dir"], "taps"), "taps")


# RING ON A DRIVEN VREG
def run_ring(corner, name, points, period0, vreg0, stretch=1.0):
    """{(band, label): (frequency, ring current)} of the ring's runs at points {(band, label): vreg}, in order, each
    window stretch times the ring bench's; period0 is band 0's period at vreg0, or a bound on it."""
    pairs = list(points)
    # the ring slows about as 1 + band/8, and its frequency goes about as the square of the supply over the window
    periods = lambda band, label: MARGIN * period0 * (1 + band / BANDS) * (vreg0 / points[band, label]) ** 2
    windows_of = lambda longer: ring.schedule(pairs, periods, stretch * longer)
    found = ring.run_part(corner, name, windows_of, points)
    return {key: value[:2] for key, value in found.items()}


def search(corner, tap):
    """The band that the logic's search picks for each N, from each band at the regulator's output for vmid and the
    end bands at its outputs for vlow and vhigh, with those outputs and the frequencies."""
    # band 0 at 0.41 V is at most 0.4 ns over the corners (the ring bench's probe bound)
    probe = run_ring(corner, "probe", {(0, "vmid"): tap["vmid"]}, ring.PROBE_PERIOD[ring.VMID - ring.STEP],
                     ring.VMID - ring.STEP)
    f_probe, current = probe[0, "vmid"]
    # the ring's current goes about as vreg over the few millivolts between the tap and the regulator's output
    loads = [(tap[name], ring.ring_load(current, tap["vmid"], 1.0)) for name in band_search.TAPS]
    outputs, _ = ring.regulator_dc(corner, loads, "regulator_taps")
    vreg = dict(zip(band_search.TAPS, outputs))
    # The slowest band at vlow is the longest window of the sweep, about a third of the run, and the search counts
    # it only when that band already reaches a target at vmid, so it runs on its own when the search asks for it.
    points = {(band, "vmid"): vreg["vmid"] for band in SEARCH_ORDER}
    points[SEARCH_ORDER[-1], "vhigh"] = vreg["vhigh"]
    found = run_ring(corner, "bands", points, 1 / f_probe, tap["vmid"])

    def frequency(band, name):
        if (band, name) not in found:
            found.update(run_ring(corner, f"band{band}_{name}", {(band, name): vreg[name]}, 1 / f_probe, tap["vmid"]))
        return found[band, name][0]

    chosen = {n: band_search.search_band(frequency, target, SEARCH_ORDER) for n, target in TARGETS.items()}
    return chosen, vreg, found


def load_at(corner, n, band, f_mid, vmid):
    """vreg for N x fref in band, and the ring's current and dI/dV there, from two points either side of it."""
    target = TARGETS[n]
    centre = vmid + math.log(target / f_mid) / GAIN_GUESS
    for attempt in range(RETRIES + 1):
        low, high = centre - STEP, centre + STEP
        found = run_ring(corner, f"load_n{n}" + (f"_{attempt}" if attempt else ""),
                         {(band, "low"): low, (band, "high"): high},
                         1 / f_mid / (1 + band / BANDS), vmid, STRETCH)
        (f_low, i_low), (f_high, i_high) = found[band, "low"], found[band, "high"]
        lock = regulator_figures.level_for(low, f_low, high, f_high, target)
        if low <= lock <= high:
            current = float(np.interp(lock, [low, high], [i_low, i_high]))
            return lock, current, regulator_figures.conductance(low, i_low, high, i_high), (f_low, f_high)
        note(f"N = {n}: lock at {lock:.4f} V lies outside {low:.4f} to {high:.4f} V; run again about it")
        centre = lock
    raise regulator_figures.RegulatorFigureError(f"N = {n}: the lock point left the two points after {RETRIES + 1} runs")


# LOOP GAIN
def ring_expression(vlock, current, gain):
    """The ring's current as an expression in v(vreg), current at vlock with dI/dV = gain about it."""
    return ring.ring_load(current, vlock, gain * vlock / current)


def ring_on(node, load, suffix=""):
    """The ring on node as the top loads vreg: its current (load, in v(vreg)), and the ring's and the oscillator's
    wire."""
    return (f"bring{suffix} {node} 0 I = {load.replace('v(vreg)', f'v({node})')}\n"
            f"cw_{node}_ring {node} 0 {{0.15f*wire_scale}}\ncw_{node}_oscillator {node} 0 {{0.15f*wire_scale}}\n")


def loop_deck(corner, open_text, band, vlock, current, gain):
    """The regulator opened at its feedback gate and, beside it, the regulator closed, each loaded by the ring as its
    current at vlock with dI/dV = gain about it.

    The lock window and the two copies of its input also hang on vreg in the top, but the kit flops and phase
    buffers past their replica stages have no operating point here: gmin and source stepping and the transient op
    fail with or without a shunt on every node, and so does a nodeset of every node from a settled transient (a
    singular matrix at their devices' internal nodes). At rest the window draws 12 uA from vreg and 10 uS about
    0.45 V at ff and 105 C (a transient of the leaf on a driven vreg), under 1% of the ring's conductance. At ff and
    0 C the three cells read 0.50 pF with 260 uS at the loop's 1.19 GHz crossover and 29 uS at a third of it
    (transients of them on a driven vreg at lock), as 505 fF behind 18 ohm would. Carried so beside the ring, they
    raised the margin by 0.2 degrees, so leaving them out errs low."""
    load = ring_expression(vlock, current, gain)
    deck = deck_head(corner, f"loop gain, band {band}, vreg {vlock:.4f} V", ".option reltol=1e-6 klu") + open_text
    deck += "vvdd vdd 0 {vdd}\nven en 0 {vdd}\n"
    deck += f"vvctrl vctrl 0 dc {vlock:.6f}\nvvctrl_closed vctrl_closed 0 dc {vlock:.6f} ac 1\n"
    deck += "\n* OPENED AT THE FEEDBACK GATE\n"
    deck += "xopen vctrl en vreg vdd 0 feedback ldo_open\n"
    deck += f"lbreak vreg feedback {BREAK['inductor']}\ncinject feedback inject {BREAK['capacitor']}\n"
    deck += "vinject inject 0 dc 0 ac 1\n" + ring_on("vreg", load)
    deck += "\n* CLOSED\n"
    deck += "xclosed vctrl_closed en vreg_closed vdd 0 ldo\n" + ring_on("vreg_closed", load, "_closed")
    return deck


def loop_gain(corner, open_text, band, vlock, current, gain, name):
    """Loop gain and closed-loop response over frequency, and vctrl and vreg at the operating point, with vctrl
    moved so that both regulators hold vreg at vlock."""
    deck = loop_deck(corner, open_text, band, vlock, current, gain)
    deck += (".control\nset wr_singlescale\nset wr_vecnames\nop\n"
             f"let offset = v(vreg) - {vlock:.6f}\nlet moved = {vlock:.6f} - offset\n"
             "alter vvctrl dc = $&moved\nalter vvctrl_closed dc = $&moved\nop\n"
             "let vreg_op = v(vreg)\nlet vreg_closed_op = v(vreg_closed)\nlet vctrl_op = v(vctrl)\n"
             "print vreg_op vreg_closed_op vctrl_op\n"
             f"{SWEEP}\n"
             "let returned_re = real(v(vreg))\nlet returned_im = imag(v(vreg))\n"
             "let injected_re = real(v(feedback))\nlet injected_im = imag(v(feedback))\n"
             "let closed_re = real(v(vreg_closed))\nlet closed_im = imag(v(vreg_closed))\n"
             f"wrdata {name}.txt returned_re returned_im injected_re injected_im closed_re closed_im\n.endc\n.end\n")
    log = spice.run(deck, corner["dir"], name)
    point = {key: float(value) for key, value in
             re.findall(r"(?m)^(vreg_op|vreg_closed_op|vctrl_op)\s*=\s*(\S+)\s*$", log)}
    if len(point) != 3:
        raise spice.SimulationError(f"{name}: {len(point)} of 3 operating-point values printed")
    for key in ("vreg_op", "vreg_closed_op"):
        if abs(point[key] - vlock) > 1e-3:
            raise regulator_figures.RegulatorFigureError(f"{name}: {key} is {point[key]:.4f} V, not within 1 mV of "
                                                         f"{vlock:.4f} V")
    table = spice.read_table(corner["dir"] / f"{name}.txt")
    frequency = table["frequency"]
    gain_sweep = regulator_figures.loop_gain(table["injected_re"] + 1j * table["injected_im"],
                                             table["returned_re"] + 1j * table["returned_im"])
    closed = table["closed_re"] + 1j * table["closed_im"]
    margin, unity = regulator_figures.phase_margin(frequency, gain_sweep)
    pole, peaking = regulator_figures.closed_loop(frequency, closed)
    return {"margin": margin, "unity": unity, "pole": pole, "peaking": peaking, "vctrl": point["vctrl_op"],
            "dc_gain": float(abs(gain_sweep[0]))}


# RANDOM OFFSET
def devices(text):
    """(name, nfin) of every transistor of a subcircuit's text; none fails."""
    lines = text.splitlines()
    return [(lines[index].split()[0], fins) for index, fins in phases.device_lines(text)]


def instance(device, path):
    """ngspice's name for a device of the subcircuit instance path."""
    return f"{device[0]}.{path}.{device}".lower()


def draw(fins):
    """[threshold offsets (V) of the devices] for each seed, in device order."""
    sigma = phases.SIGMA_AT_ONE_FIN / np.sqrt(np.asarray(fins, float))
    return [sigma * np.random.default_rng(seed).standard_normal(sigma.size) for seed in SEEDS]


def offset_deck(corner, text, samples, points):
    """The regulator of text at each of points {n: (vctrl, load)}, one operating point nominal and then one for each
    sample, every transistor's delvtrand set to the sample's offset by alter before it. A copy with the first
    sample's offsets written into its lines stands at the first point beside them."""
    names = [name for name, _ in devices(text)]
    first = next(iter(points))
    deck = deck_head(corner, "random offset", ".option reltol=1e-6 klu") + "vvdd vdd 0 {vdd}\nven en 0 {vdd}\n"
    for n, (vctrl, load) in points.items():
        deck += f"\n* N = {n}\nvvctrl_n{n} vctrl_n{n} 0 dc {vctrl:.6f}\nxreg_n{n} vctrl_n{n} en vreg_n{n} vdd 0 ldo\n"
        deck += ring_on(f"vreg_n{n}", load, f"_n{n}")
    # An alter that reached no device would read a sigma of zero, so the copy checks it.
    deck += "\n* FIRST SAMPLE WRITTEN INTO A COPY\n" + phases.copy_cell(text, "ldo", "ldo_check", samples[0])
    deck += f"xcheck vctrl_n{first} en vreg_check vdd 0 ldo_check\n" + ring_on("vreg_check", points[first][1], "_check")
    deck += "\n.control\n"
    # Each sample's plot is destroyed once printed, so that a sample whose operating point fails finds no vector
    # of an earlier one to print.
    for index, offsets in enumerate([np.zeros(len(names)), *samples]):
        for n in points:
            deck += "".join(f"alter @{instance(name, f'xreg_n{n}')}[delvtrand] = {value:.6e}\n"
                            for name, value in zip(names, offsets))
        deck += "op\n" + "".join(f"let vreg_n{n}_{index} = v(vreg_n{n})\nprint vreg_n{n}_{index}\n" for n in points)
        if index == 1:
            deck += "let vreg_check_0 = v(vreg_check)\nprint vreg_check_0\n"
        deck += "destroy all\n"
    return deck + ".endc\n.end\n"


# The copy and the altered first sample agree to the eleven digits printed; a microvolt is over twice reltol at vreg.
CHECK_TOLERANCE = 1e-6


def random_offset(corner, text, points):
    """{n: (sigma, mean)} of vreg less its nominal value over the samples, at each of points {n: (vctrl, load)},
    and the number of transistors seeded."""
    fins = [nfin for _, nfin in devices(text)]
    samples = draw(fins)
    log = spice.run(offset_deck(corner, text, samples, points), corner["dir"], "offset")
    found, first = {}, {}
    for n in points:
        nominal, *values = regulator_figures.printed_samples(log, f"vreg_n{n}", len(SEEDS) + 1)
        found[n] = regulator_figures.offset(nominal, values)
        first[n] = values[0]
    check = regulator_figures.printed_samples(log, "vreg_check", 1)[0]
    altered = first[next(iter(points))]
    if abs(check - altered) > CHECK_TOLERANCE:
        raise regulator_figures.RegulatorFigureError(f"the first sample reads {altered:.7f} V by alter and {check:.7f} V "
                                                     "written into a copy: the offsets did not reach the devices")
    return found, len(fins)


def main():
    corner = spice.corner()
    ldo_text = spice.subcircuit(Path(corner["netlist"]).read_text(), "ldo")
    open_text = regulator_figures.opened(ldo_text, "ldo", "feedback", "vreg", "ldo_open")
    tap = taps(corner)
    chosen, vreg, bands = search(corner, tap)
    note("bands at vmid (GHz): " + " ".join(f"{band}: {bands[band, 'vmid'][0] / 1e9:.3f}" for band in range(BANDS)))

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        loads = {n: pool.submit(load_at, corner, n, chosen[n], bands[chosen[n], "vmid"][0], vreg["vmid"])
                 for n in TARGETS}
        loads = {n: future.result() for n, future in loads.items()}
    results = {n: loop_gain(corner, open_text, chosen[n], *loads[n][:3], f"loop_n{n}") for n in TARGETS}

    worst = regulator_figures.worst({n: (result["margin"], result["unity"]) for n, result in results.items()})
    print(f"regulator_phase_margin_deg = {results[worst]['margin']:.2f}")
    print(f"unity_gain_mhz = {results[worst]['unity'] / 1e6:.1f}")
    print(f"load_ms = {loads[worst][2] * 1e3:.3f}")
    print(f"worst_n = {worst}")
    for n in TARGETS:
        vlock, current, gain, _ = loads[n]
        result = results[n]
        print(f"band_n{n} = {chosen[n]}")
        print(f"vreg_v_n{n} = {vlock:.4f}")
        print(f"vctrl_v_n{n} = {result['vctrl']:.4f}")
        print(f"ring_ma_n{n} = {current * 1e3:.4f}")
        print(f"load_ms_n{n} = {gain * 1e3:.3f}")
        print(f"load_over_iv_n{n} = {gain * vlock / current:.3f}")
        print(f"phase_margin_deg_n{n} = {result['margin']:.2f}")
        print(f"unity_gain_mhz_n{n} = {result['unity'] / 1e6:.1f}")
        print(f"loop_dc_gain_db_n{n} = {20 * math.log10(result['dc_gain']):.2f}")
        print(f"closed_pole_mhz_n{n} = {result['pole'] / 1e6:.1f}")
        print(f"closed_peaking_db_n{n} = {result['peaking']:.3f}")
    for name in band_search.TAPS:
        print(f"{name}_v = {tap[name]:.4f}")
        print(f"vreg_at_{name}_v = {vreg[name]:.4f}")

    points = {n: (results[n]["vctrl"], ring_expression(*loads[n][:3])) for n in TARGETS}
    offsets, count = random_offset(corner, ldo_text, points)
    widest = regulator_figures.worst_offset(offsets)
    print(f"regulator_offset_mv = {offsets[widest][0] * 1e3:.3f}")
    print(f"regulator_offset_mean_mv = {offsets[widest][1] * 1e3:.3f}")
    print(f"offset_worst_n = {widest}")
    print(f"offset_samples = {len(SEEDS)}")
    print(f"offset_devices = {count}")
    print(f"sigma_mv_at_one_fin = {phases.SIGMA_AT_ONE_FIN * 1e3:g}")
    for n in TARGETS:
        print(f"regulator_offset_mv_n{n} = {offsets[n][0] * 1e3:.3f}")
        print(f"regulator_offset_mean_mv_n{n} = {offsets[n][1] * 1e3:.3f}")
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")


if __name__ == "__main__":
    main()

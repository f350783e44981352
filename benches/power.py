"""Power bench at N = 16: every analog block on transistors, started in lock, its supply current by branch."""

import concurrent.futures
import re
import time

from benches import blocks, jitter, loop
from orcdqs import lock_figures, power_figures, spice

N = 16
# At tt the supply and vreg settle within 1.75 ns of the start (8 ring periods at 4 GHz, the regulator on the ring
# from its operating point). The first comparison follows the divider's release by N ring periods, so the release
# comes at 1.25 ns, after the edge of the probe's reference pulse at 1 ns, not at the loop bench's 3 ns. The
# probe's frequency then takes in the last half nanosecond of the start. Against a release at 2 ns the total moved by 0.001%, each branch
# by 0.2% or less but the filter's half nanowatt of leakage, by 6%, and the lock's frequency by 140 ppm. The supply
# of the first and the second measured cycle agreed within 0.04%, so the first cycle is measured and the bench
# checks that the two agree.
RELEASE = 1.25e-9
SKIP_CYCLES = 0
# The transistor runs take the loop bench's tries (loop.TRANSISTOR_TRIES), chgtol 1e-16 first. At tt 1e-16 took 8041
# timepoints against 12203 at 1e-17 for the 15.4 ns run and gave the supply within 0.07%, the phase errors within
# 0.6 ps and clk0 within 30 ppm. With the step allowed to grow past 2 ps (to 3 or 5 ps) the run stopped with a
# timestep too small on the node of the kit buffer that then drove en.
TOP = "orcdqs_analog"
TOP_COPY = "orcdqs_analog_power"
OSCILLATOR = "oscillator"
OSCILLATOR_COPY = "oscillator_power"

# Branch of each instance on vdd
TOP_BRANCHES = {"xrefbuf": "refbuf", "xpfd": "pfd", "xcp": "pump", "xbias": "bias", "xfilter": "filter",
                "xdiv": "divider", "xlock_window": "lock_window",
                "xwindow_upb": "lock_window", "xwindow_dnb": "lock_window"}
OSCILLATOR_BRANCHES = {"xldo": "regulator_ring", "xdivider": "divider",
                       **{f"xbuffer{k}": "phase_buffers" for k in range(8)},
                       **{f"xphy{k}": "phy_loads" for k in range(8)},
                       **{f"xdummy{k}": "dummies" for k in range(1, 8)}}
# The PHY's input buffers are the PHY's own cells and draw from its supply; the phase buffers' current into their
# inputs is in phase_buffers. The dummies are the IP's cells, on its supply, so they count.
OUTSIDE = ("phy_loads",)
SUPPLY = {"supply": ["i(vdd)"]}     # A out of the bench's source


class PowerBenchError(RuntimeError):
    pass


# BRANCHED TOP
def subcircuit(path, name):
    """The lines of one subcircuit of a SPICE file, continuation lines joined."""
    return spice.subcircuit(path.read_text(), name).splitlines()


def branched(lines, name, copy, branches, inner=None):
    """The subcircuit renamed to copy, with each X line on vdd moved onto vdd_<branch> behind a sense resistor of its
    own branch. An instance not in branches has its own. inner: {instance: (cell, cell's copy)} to swap. Returns the
    text and the branches made."""
    inner = inner or {}
    header = lines[0].split()
    if header[:2] != [".subckt", name] or "vdd" not in header:
        raise PowerBenchError(f"{name}: unexpected header {lines[0]!r}")
    body, made, seen = [f".subckt {copy} {' '.join(header[2:])}"], [], set()
    for line in lines[1:-1]:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        instance = tokens[0].lower()
        nodes = tokens[1:-1]
        if instance in inner:
            cell, cell_copy = inner[instance]
            if tokens[-1] != cell:
                raise PowerBenchError(f"{name}: {instance} instantiates {tokens[-1]}, not {cell}")
            tokens[-1] = cell_copy
        elif instance.startswith("x") and "vdd" in nodes:
            branch = branches.get(instance, instance[1:])
            tokens = [tokens[0]] + [f"vdd_{branch}" if node == "vdd" else node for node in nodes] + [tokens[-1]]
            if branch not in made:
                made.append(branch)
        elif "vdd" in tokens[1:]:
            raise PowerBenchError(f"{name}: {tokens[0]} is on vdd but is no subcircuit: {line!r}")
        seen.add(instance)
        body.append(" ".join(tokens))
    missing = sorted((set(branches) | set(inner)) - seen)
    if missing:
        raise PowerBenchError(f"{name}: no instance {', '.join(missing)}")
    # A 0 V source in series with a block's supply holds the uic start of the transistor deck at its first step, so
    # each branch is sensed by 1 mOhm, which drops microvolts; it is the bench's and not scaled with the corner.
    body += [f"R{branch} vdd vdd_{branch} 1m" for branch in made]
    return "\n".join(body + [f".ends {copy}"]) + "\n", made


def power_deck(deck, vdd):
    """The loop's transistor deck on the branched copy of the analog top, saving each branch's current and the
    supply's."""
    folder = spice.ROOT / "spice"
    top, top_branches = branched(subcircuit(folder / "orcdqs_analog.sp", TOP), TOP, TOP_COPY, TOP_BRANCHES,
                                 {"xosc": (OSCILLATOR, OSCILLATOR_COPY)})
    oscillator, oscillator_branches = branched(subcircuit(folder / "oscillator.sp", OSCILLATOR), OSCILLATOR,
                                               OSCILLATOR_COPY, OSCILLATOR_BRANCHES)
    columns = {}
    for prefix, made in (("xtop.", top_branches), ("xtop.xosc.", oscillator_branches)):
        for branch in made:
            columns.setdefault(branch, []).append(f"@r.{prefix}r{branch}[i]")
    # Under uic each branch's own vdd needs its initial condition, as the loop deck gives vdd its own.
    initial = " ".join(f"v({prefix}vdd_{branch})={vdd}" for prefix, made in
                       (("xtop.", top_branches), ("xtop.xosc.", oscillator_branches)) for branch in made)

    instance = re.findall(rf"(?m)^xtop .* {TOP}$", deck)
    saved = re.findall(r"(?m)^save .*$", deck)
    written = re.findall(r"(?m)^wrdata .*$", deck)
    if len(instance) != 1 or len(saved) != 1 or len(written) != 1 or deck.count("\n.control\n") != 1:
        raise PowerBenchError(f"the transistor deck holds {len(instance)} top instances, {len(saved)} save and "
                              f"{len(written)} wrdata lines")
    vectors = " " + " ".join(column for branch in columns.values() for column in branch) + " i(Vdd)"
    deck = deck.replace(instance[0], instance[0][:-len(TOP)] + TOP_COPY)
    deck = deck.replace(saved[0], saved[0] + vectors).replace(written[0], written[0] + vectors)
    deck = deck.replace("\n.control\n", f"\n{top}{oscillator}.ic {initial}\n.control\n")
    return deck, columns


# FIGURES
def run_figures(table, columns, vdd):
    """Power by share over the measured cycles, the frequency and the lock there; a run out of lock fails."""
    reference = power_figures.edges(table, "v(xtop.ref)", vdd / 2, RELEASE)
    divided = power_figures.edges(table, "v(div)", vdd / 2, RELEASE)
    clocks = power_figures.edges(table, "v(clk0)", vdd / 2, RELEASE)
    every = power_figures.phase_errors(reference, divided)
    loop.note("phase errors from the first comparison (ps): " + " ".join(f"{error * 1e12:.1f}" for error in every))
    edges = power_figures.window(reference, SKIP_CYCLES)
    errors = power_figures.phase_errors(edges, divided)
    counts = power_figures.edge_counts(clocks, edges + errors)
    frequency = power_figures.frequency(clocks, edges[0], edges[-1])

    # settling
    cycles = [-value for value in power_figures.cycle_means(table, SUPPLY["supply"], edges, vdd)]
    loop.note("supply by measured cycle (mW): " + " ".join(f"{value:.4f}" for value in cycles))
    change = power_figures.settled(cycles)

    # shares
    parts = power_figures.shares(table, columns, edges, vdd)
    supply = -power_figures.shares(table, SUPPLY, edges, vdd)["supply"]
    drivers = supply - sum(parts.values())
    if drivers < -0.01 * supply:
        raise PowerBenchError(f"the branches draw {sum(parts.values()):.3f} mW of a supply of {supply:.3f} mW")
    # The logic's power comes later from its own flow: total_mw holds the analog blocks alone.
    figures = {"total_mw": sum(value for branch, value in parts.items() if branch not in OUTSIDE)}
    figures |= {f"{branch}_mw": value for branch, value in parts.items()}
    figures["bench_drivers_mw"] = drivers
    figures["frequency_ghz"] = frequency / 1e9
    figures["frequency_error_ppm"] = (frequency / (N * blocks.FREF) - 1) * 1e6
    figures["count_errors"] = lock_figures.count_errors(counts, N)
    figures["phase_error_ps"] = power_figures.check_lock(errors) * 1e12
    figures["cycle_change_pct"] = change * 100
    figures["skipped_cycles"] = SKIP_CYCLES
    figures["measured_cycles"] = edges.size - 1
    return figures


# LOCK PRESET
def done(value):
    """value as a finished future, as the loop bench's lock_start takes the ring's points."""
    future = concurrent.futures.Future()
    future.set_result(value)
    return future


def lock_start(corner):
    """The ring's part of the block measurements, and the lock preset and Kvco of the loop bench's lock_start. The band
    and the ring's points come from the jitter bench's runs of the oscillator's ring and loads on a driven vreg, a
    window for each band or point in one run, where the loop bench starts the ring afresh in a run of its own for
    each."""
    bands = jitter.band_sweep(corner)
    band = jitter.chosen_band(bands)
    vreg_at = blocks.regulator_output(corner, blocks.TUNING_POINTS, blocks.VMID / bands[band][1], "regulator_dc")
    points = [done(point) for point in zip(*jitter.tuning_points(corner, band, bands[band][0], vreg_at))]
    vlock, _, kvco = loop.lock_start(corner, band, vreg_at, points, N)
    return blocks.tuning(band, vreg_at, points), vlock, kvco


# MAIN
def main():
    # The loop bench and this one set the length of the rows, so both run ngspice at the loop bench's niceness.
    spice.NICENESS = 0
    corner = spice.corner()
    vdd = corner["vdd"]
    began = time.time()
    ring, vlock, kvco = lock_start(corner)
    loop.note(f"lock vctrl {vlock:.4f} V, Kvco {kvco / 1e9:.2f} GHz/V, {(time.time() - began) / 60:.1f} minutes in")

    columns = {}

    def edit(deck):
        text, made = power_deck(deck, vdd)
        columns.update(made)
        return text

    table = loop.transistor_run(corner, ring, vlock, vlock, kvco, loop.OFFSET_ERROR,
                                SKIP_CYCLES + power_figures.MEASURED_CYCLES, "power", n=N, edit=edit,
                                release=RELEASE)[0]

    figures = run_figures(table, columns, vdd)
    figures["cpu_minutes"] = spice.cpu_minutes()
    loop.note(f"power bench: {(time.time() - began) / 60:.1f} minutes, {figures['cpu_minutes']:.1f} CPU minutes of "
              f"ngspice; total_mw leaves out {', '.join(OUTSIDE)}, the PHY's cells, and the logic, whose power comes "
              "from its flow")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

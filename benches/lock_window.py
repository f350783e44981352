"""Lock window bench: the widest phase error that the lock_window leaf counts in lock, every band, at 3 and 4 GHz."""

import concurrent.futures
import sys

import numpy as np

from benches import ring
from orcdqs import spice, waves, window_figures

TARGETS = (3.0e9, 4.0e9)
LEVELS = (ring.VLOW, ring.VMID, ring.VHIGH)
BANDS = ring.BANDS
WORKERS = 2
SIGNS = {"up": 1, "dn": -1}


# SWEEP
# One comparison every SPACING: up and dn rise the error apart and fall together RESET after the later one, as the
# PFD's reset does. in_window is read SAMPLE after the earlier edge, by when the flops and the NOR have settled.
SPACING = 0.5e-9
FIRST = 0.6e-9
RESET = 150e-12
EDGE = 20e-12
SAMPLE = 0.4e-9
ERROR_TOLERANCE = 0.5e-12
# The kit flops' extracted nets have no operating point, so the run starts from uic with vreg ramped. A step over
# 2 ps lets those nets run away at the default charge tolerance, and the tight tolerance costs as much as it saves.
# At ff the band 5 run at 4 GHz stopped at 0.84 ns at the input node of the up driver (a kit buffer) at the default
# charge tolerance; at 1e-16 it runs, and a run that passed at the default takes 8% longer with the same in_window.
MAX_STEP = "2p"
CHARGE = "chgtol=1e-16"

# SEARCH
# Each point's threshold is resolved to RESOLUTION within LOWEST to HIGHEST for each sign. A kit flop's decision
# moves with the state that it holds, so every comparison finds its deciding flop set, as in lock: a comparison of
# one sign always sets the flop that decides the other, the signs alternate, and a zero error goes first and between
# two of one sign. The stage delay is T/8 in every band, so the bands of one frequency run in turn on one worker,
# each starting from the thresholds of the band before, and the first from T/8 less SETUP_GUESS, the flop's setup
# at tt. A round tests the guess and a step either side, widens by WIDEN steps toward the side that missed, and
# fills in the bracket; it is one transient with both signs.
# The window reaches down to 20 ps at ss and 4 GHz, so the search goes below the 20 to 60 ps of the plan to read it.
LOWEST, HIGHEST = 10e-12, 60e-12
RESOLUTION = 1e-12
SETUP_GUESS = 8.5e-12
WIDEN = 4
ROUNDS = 6


def ps(time):
    return f"{time * 1e12:.3f}p"


# RING TUNING
def tuning(pool, corner):
    """Frequency of every band at each of LEVELS, the ring on a driven vreg: {band: [Hz at each level]}. The windows
    are those of the ring bench, from its probe of band 0."""
    band0 = ring.probe(corner)
    band0[ring.VMID] = (np.sqrt(band0[ring.VMID - ring.STEP][0] * band0[ring.VMID + ring.STEP][0]),)
    periods = lambda band, level: ring.MARGIN * (1 + band / BANDS) / band0[level][0]
    parts = {f"tuning{index}": ((lambda stretch, part=part: ring.schedule(part, periods, stretch)), None)
             for index, part in enumerate(ring.split(ring.sweep_pairs(LEVELS), periods, 0.0))}
    found = ring.run_parts(pool, corner, parts, {(band, level): level for band in range(BANDS) for level in LEVELS})
    return {band: [found[band, level][0] for level in LEVELS] for band in range(BANDS)}


# LOCK WINDOW
def pulses(rises, falls, vdd):
    points = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return "pwl(" + " ".join(f"{ps(time)} {value:g}" for time, value in points) + ")"


def window_deck(corner, band, vreg, errors, stop, name):
    """lock_window on a driven vreg and band, with one comparison of up and dn for each error (dn minus up)."""
    vdd = corner["vdd"]
    starts = FIRST + SPACING * np.arange(len(errors))
    up = starts + np.maximum(0.0, -np.asarray(errors))
    dn = starts + np.maximum(0.0, np.asarray(errors))
    falls = np.maximum(up, dn) + RESET
    bits = "".join(f"vband{bit} band{bit} 0 {{{'vdd' if band >> bit & 1 else 0}}}\n" for bit in range(3))
    return f"""* lock window bench: band {band} at {vreg:.4f} V
.include {corner['header']}
.include {corner['netlist']}
.options method=trap rshunt=1e12 klu {CHARGE}

* SUPPLIES AND BAND
vvdd vdd 0 {{vdd}}
vvreg vreg 0 pwl(0 0 0.2n {vreg:.6f})
{bits}
* UP AND DN AS THE PFD SENDS THEM
vup up_source 0 {pulses(up, falls, vdd)}
vdn dn_source 0 {pulses(dn, falls, vdd)}
xup_driver 0 vdd up_source up BUFx4_ASAP7_75t_R
xdn_driver 0 vdd dn_source dn BUFx4_ASAP7_75t_R

* DUT, LOADED BY A KIT GATE'S INPUT AS THE LOGIC'S
xwindow up dn band0 band1 band2 vreg in_window vdd 0 lock_window
xsample 0 vdd in_window sampled BUFx4_ASAP7_75t_R

.control
set wr_singlescale
set wr_vecnames
save v(up) v(dn) v(in_window)
tran 1p {stop:.6e} 0 {MAX_STEP} uic
{spice.end_marker()}
wrdata {name}.txt v(up) v(dn) v(in_window)
.endc
.end
"""


def sweep(corner, band, vreg, errors, name):
    """(error at the pins, in_window) of each comparison, errors being dn minus up at the sources."""
    stop = FIRST + SPACING * len(errors)
    deck = window_deck(corner, band, vreg, errors, stop, name)
    spice.run(deck, corner["dir"], name, end=stop)
    table = spice.read_table(corner["dir"] / f"{name}.txt")
    time, vdd = table["time"], corner["vdd"]
    results = []
    for index, target in enumerate(errors):
        start = FIRST + SPACING * index - EDGE
        edges = []
        for net in ("v(up)", "v(dn)"):
            rises = waves.crossings(time, table[net], vdd / 2)
            rises = rises[(rises >= start) & (rises < start + SAMPLE)]
            if rises.size != 1:
                raise window_figures.FigureError(f"{name}: {rises.size} {net} edges in comparison {index}")
            edges.append(rises[0])
        error = edges[1] - edges[0]
        if abs(error - target) > ERROR_TOLERANCE:
            raise window_figures.FigureError(f"{name}: comparison {index} has {error * 1e12:.2f} ps at the pins, "
                                             f"{target * 1e12:.2f} ps set")
        level = float(np.interp(start + EDGE + SAMPLE, time, table["v(in_window)"]))
        if 0.1 * vdd < level < 0.9 * vdd:
            raise window_figures.FigureError(f"{name}: in_window at {level:.3f} V after comparison {index}")
        results.append((error, int(level > vdd / 2)))
    return results


def candidates(found, guess):
    """The errors (magnitudes) of one sign to run next, from (error, in_window) results so far; none once resolved."""
    inside = [error for error, flag in found if flag]
    outside = [error for error, flag in found if not flag]
    low, high = (max(inside) if inside else None), (min(outside) if outside else None)
    if low is not None and high is not None and low >= high:
        raise window_figures.FigureError(f"in_window at {low * 1e12:.1f} ps but not at {high * 1e12:.1f} ps")
    if high is not None and high <= LOWEST:
        raise window_figures.FigureError(f"{high * 1e12:.1f} ps is outside the window already")
    if low is not None and low >= HIGHEST:
        raise window_figures.FigureError(f"{low * 1e12:.1f} ps is still inside the window")
    steps = lambda first, last: [index * RESOLUTION
                                 for index in range(round(first / RESOLUTION), round(last / RESOLUTION) + 1)]
    if low is None and high is None:
        guess = min(max(guess, LOWEST + RESOLUTION), HIGHEST - RESOLUTION)
        return steps(guess - RESOLUTION, guess + RESOLUTION)
    if low is None:
        return steps(max(LOWEST, high - WIDEN * RESOLUTION), high - RESOLUTION)
    if high is None:
        return steps(low + RESOLUTION, min(HIGHEST, low + WIDEN * RESOLUTION))
    return steps(low + RESOLUTION, high - RESOLUTION)


def order(errors_up, errors_dn):
    """Signed errors with the signs alternating, a zero error first and between two of one sign."""
    sequence = [0.0]
    for index in range(max(len(errors_up), len(errors_dn))):
        for sign, errors in (("up", errors_up), ("dn", errors_dn)):
            if index < len(errors):
                if sequence[-1] != 0.0 and np.sign(sequence[-1]) == SIGNS[sign]:
                    sequence.append(0.0)
                sequence.append(SIGNS[sign] * errors[index])
    return sequence


def first_guess(frequency):
    return dict.fromkeys(SIGNS, 1 / (8 * frequency) - SETUP_GUESS)


def resolve(corner, band, vreg, name, guess):
    """{sign: threshold} at one band and vreg, each sign resolved to RESOLUTION from guess {sign: threshold}."""
    found = {sign: [] for sign in SIGNS}
    for round_index in range(ROUNDS):
        run = {sign: candidates(found[sign], guess[sign]) for sign in SIGNS}
        if not any(run.values()):
            return {sign: window_figures.threshold(*zip(*results)) for sign, results in found.items()}
        results = sweep(corner, band, vreg, order(run["up"], run["dn"]), f"{name}_{round_index}")
        for (error, flag), target in zip(results, order(run["up"], run["dn"])):
            if target != 0.0:
                found["up" if target > 0 else "dn"].append((abs(error), flag))
            elif not flag:
                raise window_figures.FigureError(f"{name}: a zero error is outside the window")
    raise window_figures.FigureError(f"{name}: the threshold is not resolved in {ROUNDS} rounds")


def walk(corner, points):
    """{(band, frequency): {sign: threshold}} of points [((band, frequency), vreg)] of one frequency, in turn."""
    found, guess = {}, None
    for (band, frequency), vreg in points:
        guess = resolve(corner, band, vreg, f"b{band}_{frequency / 1e9:.0f}g", guess or first_guess(frequency))
        found[band, frequency] = guess
    return found


def main():
    corner = spice.corner()
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        frequencies = tuning(pool, corner)
        points = {}
        for band in range(BANDS):
            text = " ".join(f"{level:g} V {frequency / 1e9:.3f}" for level, frequency in zip(LEVELS, frequencies[band]))
            print(f"# band {band}: {text} GHz", file=sys.stderr)
            for target in TARGETS:
                vreg = window_figures.vreg_at(LEVELS, frequencies[band], target)
                if vreg is None:
                    print(f"# band {band} skipped at {target / 1e9:g} GHz: its range over vreg {LEVELS[0]:g} to "
                          f"{LEVELS[-1]:g} V is {frequencies[band][0] / 1e9:.3f} to {frequencies[band][-1] / 1e9:.3f} GHz",
                          file=sys.stderr)
                    continue
                points[band, target] = vreg
        if not points:
            raise window_figures.FigureError("no band reaches 3.0 or 4.0 GHz")
        walks = [pool.submit(walk, corner, [(key, points[key]) for key in sorted(points) if key[1] == target])
                 for target in TARGETS if any(key[1] == target for key in points)]
        found = {key: value for run in walks for key, value in run.result().items()}

    thresholds = {}
    for (band, target), by_sign in sorted(found.items()):
        tag = f"b{band}_{target / 1e9:.0f}g"
        eighth = 1 / (8 * target)
        print(f"vreg_{tag} = {points[band, target]:.4f}")
        for sign, value in by_sign.items():
            thresholds[band, target, sign] = value
            print(f"threshold_{tag}_{sign}_ps = {value * 1e12:.1f}")
            print(f"ratio_{tag}_{sign} = {value / eighth:.3f}")
    widest, (band, target, sign) = window_figures.widest(thresholds)
    print(f"# widest: band {band} at {target / 1e9:g} GHz, {sign} leading", file=sys.stderr)
    print(f"threshold_max_ps = {widest * 1e12:.1f}")
    print(f"threshold_min_ps = {min(thresholds.values()) * 1e12:.1f}")


if __name__ == "__main__":
    main()

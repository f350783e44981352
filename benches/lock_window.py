"""Lock window bench: the widest phase error that the lock_window leaf counts in lock, every band, at 3 and 4 GHz."""

import concurrent.futures
import math
import sys
import threading

import numpy as np

from benches import blocks, ring
from orcdqs import spice, waves, window_figures

TARGETS = (3.0e9, 4.0e9)
LEVELS = (ring.VLOW, ring.VHIGH)
BANDS = ring.BANDS
WORKERS = 2
SIGNS = {"up": 1, "dn": -1}


# SWEEP
# The reference buffer and the PFD drive the window, as in the analog top, so up, dn and their reset overlap are the
# corner's own. One comparison every SPACING: ref rises at the start and div the error later (div minus ref at the
# PFD's inputs, positive with up leading), or earlier for a negative error. The div source leads by the skew that a
# calibration run reads between the two inputs at coinciding sources, once a corner. in_window is read SAMPLE after
# the start, by when the later input's delayed tap has clocked its flop and the NOR has settled, and before the next
# comparison reaches it. in_window moves 0.29 to 0.36 ns after the start at tt and 0.38 to 0.42 ns at ss, but 0.49 ns
# at ss where the error sat on the flop's setup and the flop resolved late, which a read at 0.5 ns caught at 0.085 V.
# The next comparison moves it 0.26 ns after its own start at ff. The pump takes up and dn into a held vctrl, and the
# window's input load hangs on upb and dnb.
# At ss a SPACING of 0.4 ns moved the window's edge by 0.4 ps against 0.5 ns, since the replica stages had not come
# to rest from the comparison before.
SPACING = 0.5e-9
FIRST = 0.4e-9
EDGE = 20e-12
SAMPLE = 0.6e-9
ERROR_TOLERANCE = 0.5e-12
# The kit cells' extracted nets have no operating point, so the run starts from uic with vreg ramped and the PFD held
# in reset until ENABLE. A step over 2 ps lets those nets run away at the default charge tolerance. At ff the band 5
# run at 4 GHz stopped at 0.84 ns at the input node of a driving kit buffer at the default charge tolerance; at
# 1e-16 it runs. At 1e-16 a 3 ps step moved the window's edge by 0.3 ps either way at tt, and a 4 ps step stopped at
# 1.9 ns in a driving kit buffer.
ENABLE = 0.25e-9
MAX_STEP = "2p"
CHARGE = "chgtol=1e-16"
CALIBRATION = 3

# SEARCH
# Each point's threshold is resolved to RESOLUTION within LOWEST to HIGHEST for each sign. A kit flop's decision
# moves with the state that it holds, so every comparison finds its deciding flop set, as in lock: a comparison of
# one sign always sets the flop that decides the other, the signs alternate, and a zero error goes first and between
# two of one sign. A round is one transient with both signs. It tests the guess and a step either side, widens by
# WIDEN steps toward the side that missed, and fills in the bracket. The threshold moves by a step or less from one
# band to the next, so the bands of one frequency run in turn, each from the thresholds of the band before. The
# longest walk starts from first_guess, a fit of the window to T/8 at tt, and the other waits for that walk's first
# result, moved to its own frequency along the fit's slope: at ss the fit missed the first band of both walks by
# 2 ps or more, and a miss costs a round. A guess within 4 ps takes two rounds at most.
LOWEST, HIGHEST = 10e-12, 60e-12
RESOLUTION = 1e-12
WIDEN = 4
ROUNDS = 6
GUESS_SLOPE, GUESS_OFFSET = 1.008, -3.5e-12


def ps(time):
    return f"{time * 1e12:.3f}p"


# RING TUNING
# The ring bench's probe gives band 0 at four levels, and band b is taken as 1 + b/8 times slower, as the ring bench's
# windows take it, for a first guess of vreg at each target. Each band then runs once at each guess, or at the end of
# the control window when the guess lies past it, and window_figures.band_vreg carries the band's points along band
# 0's curve to the target. A quadratic through three levels for every band put band 0 at 2.81 GHz for 3 GHz at tt;
# from the band's own points every band checked ran within 0.1% of its target at tt and ff.
def guesses(levels, curve):
    """{(band, target): vreg} of the first guess, from band 0's frequencies curve at levels, held within LEVELS."""
    found = {}
    for band in range(BANDS):
        for target in TARGETS:
            slower = target * (1 + band / BANDS)
            vreg = window_figures.band_vreg(levels, curve, [], slower, LEVELS[0], LEVELS[-1])
            found[band, target] = vreg if vreg is not None else LEVELS[0] if slower < curve[0] else LEVELS[-1]
    return found


def tuning(pool, corner):
    """vreg of every band at each of TARGETS ({(band, target): vreg}, None where the band does not reach the target
    within LEVELS), and the ring's points {band: [(vreg, Hz)]}. The ring runs on a driven vreg."""
    band0 = ring.probe(corner)
    levels = sorted(band0)
    curve = [band0[level][0] for level in levels]
    guessed = guesses(levels, curve)
    pairs = sorted({(band, round(vreg, 4)) for (band, target), vreg in guessed.items() if target == TARGETS[0]})
    pairs += sorted({(band, round(vreg, 4)) for (band, target), vreg in guessed.items() if target != TARGETS[0]} -
                    set(pairs), reverse=True)
    band0_at = lambda vreg: math.exp(np.interp(vreg, levels, np.log(curve)))
    periods = lambda band, vreg: ring.MARGIN * (1 + band / BANDS) / band0_at(vreg)
    parts = {f"tuning{index}": ((lambda stretch, part=part: ring.schedule(part, periods, stretch)), None)
             for index, part in enumerate(ring.split(pairs, periods, 0.0))}
    found = ring.run_parts(pool, corner, parts, {pair: pair[1] for pair in pairs})
    points = {band: sorted((vreg, found[band, vreg][0]) for key, vreg in pairs if key == band) for band in range(BANDS)}
    vregs = {(band, target): window_figures.band_vreg(levels, curve, points[band], target, LEVELS[0], LEVELS[-1])
             for band in range(BANDS) for target in TARGETS}
    return vregs, points


# LOCK WINDOW
def pulses(edges, vdd):
    """A pulse a comparison, high for half the spacing from each edge."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + EDGE, vdd), (edge + SPACING / 2, vdd), (edge + SPACING / 2 + EDGE, 0.0)]
    return "pwl(" + " ".join(f"{ps(time)} {value:g}" for time, value in points) + ")"


def window_deck(corner, band, vreg, errors, skew, stop, name):
    """lock_window behind the reference buffer and the PFD on a driven vreg and band, one comparison for each error
    at the PFD's inputs (div minus ref); skew is div minus ref at the PFD's inputs for sources that coincide."""
    vdd = corner["vdd"]
    starts = FIRST + SPACING * np.arange(len(errors))
    errors = np.asarray(errors, float)
    reference = starts + np.maximum(0.0, -errors)
    divider = starts + np.maximum(0.0, errors) - skew
    bits = "".join(f"vband{bit} band{bit} 0 {{{'vdd' if band >> bit & 1 else 0}}}\n" for bit in range(3))
    wires = "".join(f"cw_{net} {net} 0 {{0.15f*wire_scale}}\n" for net in ("ref", "div", "up", "upb", "dn", "dnb",
                                                                            "in_window"))
    return f"""* lock window bench: band {band} at {vreg:.4f} V
.include {corner['header']}
.include {corner['netlist']}
.include {spice.ROOT / 'spice' / blocks.WINDOW_FILE}
.options method=trap rshunt=1e12 klu {CHARGE}

* SUPPLIES AND BAND
vvdd vdd 0 {{vdd}}
vvreg vreg 0 pwl(0 0 0.2n {vreg:.6f})
{bits}
* REFERENCE AND DIVIDER THROUGH KIT BUFFERS, THE PFD HELD IN RESET UNTIL ENABLE
vref ref_source 0 {pulses(reference, vdd)}
vdiv div_source 0 {pulses(divider, vdd)}
ven pump_on_source 0 pwl(0 0 {ps(ENABLE)} 0 {ps(ENABLE + EDGE)} {vdd:g})

* PFD LOADS AS IN THE TOP
* the pump into a held vctrl, the window on up and dn, its input's copy on upb and dnb
{blocks.driven_pfd("pump_on", "vdd")}xwindow up dn band0 band1 band2 vreg in_window vdd 0 lock_window
{blocks.window_loads(("upb", "dnb"))}
* THE LOGIC'S INPUT ON IN_WINDOW, AND WIRE LOADS
xsample 0 vdd in_window sampled BUFx4_ASAP7_75t_R
{wires}
.control
set wr_singlescale
set wr_vecnames
save v(ref) v(div) v(up) v(dn) v(in_window)
tran 1p {stop:.6e} 0 {MAX_STEP} uic
{spice.end_marker()}
wrdata {name}.txt v(ref) v(div) v(up) v(dn) v(in_window)
.endc
.end
"""


def pin_edges(table, level, count):
    """(ref, div) rising edges at the PFD's inputs, one pair a comparison."""
    time, edges = table["time"], []
    for index in range(count):
        start = FIRST + SPACING * (index - 0.25)
        pair = []
        for net in ("v(ref)", "v(div)"):
            rises = waves.crossings(time, table[net], level)
            rises = rises[(rises >= start) & (rises < start + SPACING / 2)]
            if rises.size != 1:
                raise window_figures.FigureError(f"{rises.size} {net} edges in comparison {index}")
            pair.append(rises[0])
        edges.append(pair)
    return np.array(edges)


def stop_time(count):
    """The end of a run of count comparisons, just past the last one's sample."""
    return FIRST + SPACING * (count - 1) + SAMPLE + EDGE


def simulate(corner, band, vreg, errors, skew, name):
    stop = stop_time(len(errors))
    deck = window_deck(corner, band, vreg, errors, skew, stop, name)
    spice.run(deck, corner["dir"], name, end=stop)
    return spice.read_table(corner["dir"] / f"{name}.txt")


SKEWS = {}
SKEW_LOCK = threading.Lock()


def input_skew(corner):
    """div minus ref at the PFD's inputs for coinciding sources, from CALIBRATION comparisons; one run a corner."""
    key = str(corner["dir"])
    with SKEW_LOCK:
        if key not in SKEWS:
            table = simulate(corner, 0, ring.VMID, [0.0] * CALIBRATION, 0.0, "window_skew")
            edges = pin_edges(table, corner["vdd"] / 2, CALIBRATION)
            SKEWS[key] = float(np.mean(edges[:, 1] - edges[:, 0]))
        return SKEWS[key]


def sweep(corner, band, vreg, errors, name):
    """(error at the PFD's inputs, in_window) of each comparison, errors being div minus ref there."""
    table = simulate(corner, band, vreg, errors, input_skew(corner), name)
    time, vdd = table["time"], corner["vdd"]
    edges = pin_edges(table, vdd / 2, len(errors))
    results = []
    for index, ((reference, divider), target) in enumerate(zip(edges, errors)):
        error = divider - reference
        if abs(error - target) > ERROR_TOLERANCE:
            raise window_figures.FigureError(f"{name}: comparison {index} has {error * 1e12:.2f} ps at the PFD, "
                                             f"{target * 1e12:.2f} ps set")
        for net in ("v(up)", "v(dn)"):
            start = FIRST + SPACING * (index - 0.25)
            rises = waves.crossings(time, table[net], vdd / 2)
            if np.count_nonzero((rises >= start) & (rises < start + SPACING)) != 1:
                raise window_figures.FigureError(f"{name}: {net} does not rise once in comparison {index}")
        level = float(np.interp(FIRST + SPACING * index + SAMPLE, time, table["v(in_window)"]))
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
    """{sign: threshold} expected at frequency, from the window's fit to T/8 at tt."""
    return dict.fromkeys(SIGNS, GUESS_SLOPE / (8 * frequency) + GUESS_OFFSET)


def resolve(corner, band, vreg, name, guess):
    """{sign: threshold} at one band and vreg, each sign resolved to RESOLUTION from guess {sign: threshold}."""
    found = {sign: [] for sign in SIGNS}
    for round_index in range(ROUNDS):
        run = {sign: candidates(found[sign], guess[sign]) for sign in SIGNS}
        if not any(run.values()):
            return {sign: window_figures.threshold(*zip(*results)) for sign, results in found.items()}
        sequence = order(run["up"], run["dn"])
        results = sweep(corner, band, vreg, sequence, f"{name}_{round_index}")
        for (error, flag), target in zip(results, sequence):
            if target != 0.0:
                found["up" if target > 0 else "dn"].append((abs(error), flag))
            elif not flag:
                raise window_figures.FigureError(f"{name}: a zero error is outside the window")
    raise window_figures.FigureError(f"{name}: the threshold is not resolved in {ROUNDS} rounds")


def moved_guess(lead, target):
    """{sign: threshold} expected at target from lead, (frequency, {sign: threshold}) found there, along the fit's
    slope."""
    frequency, found = lead
    shift = GUESS_SLOPE * (1 / (8 * target) - 1 / (8 * frequency))
    return {sign: value + shift for sign, value in found.items()}


def walk(corner, points, start=first_guess, lead=None):
    """{(band, frequency): {sign: threshold}} of points [((band, frequency), vreg)] of one frequency, in turn, the first
    from start(frequency). lead, a Future, is given (frequency, {sign: threshold}) of the first point, or the error."""
    found, guess = {}, None
    try:
        for (band, frequency), vreg in points:
            guess = resolve(corner, band, vreg, f"b{band}_{frequency / 1e9:.0f}g", guess or start(frequency))
            found[band, frequency] = guess
            if lead is not None and not lead.done():
                lead.set_result((frequency, guess))
    except BaseException as error:
        if lead is not None and not lead.done():
            lead.set_exception(error)
        raise
    return found


def walks(points):
    """The points cut into runs of one frequency, bands in turn, longest first."""
    runs = [[(key, points[key]) for key in sorted(key for key in points if key[1] == target)] for target in TARGETS]
    return sorted([run for run in runs if run], key=len, reverse=True)


def main():
    corner = spice.corner()
    with concurrent.futures.ThreadPoolExecutor(spice.workers(WORKERS)) as pool:
        skew = pool.submit(input_skew, corner)
        vregs, tuned = tuning(pool, corner)
        print(f"input_skew_ps = {skew.result() * 1e12:.2f}")
        points = {}
        for band in range(BANDS):
            text = ", ".join(f"{vreg:.4f} V {frequency / 1e9:.3f}" for vreg, frequency in tuned[band])
            print(f"# band {band}: {text} GHz", file=sys.stderr)
            for target in TARGETS:
                if vregs[band, target] is None:
                    print(f"# band {band} skipped at {target / 1e9:g} GHz: out of reach within vreg {LEVELS[0]:g} to "
                          f"{LEVELS[-1]:g} V", file=sys.stderr)
                    continue
                points[band, target] = vregs[band, target]
        if not points:
            raise window_figures.FigureError("no band reaches 3.0 or 4.0 GHz")
        leader, *others = walks(points)
        lead = concurrent.futures.Future()
        runs = [pool.submit(walk, corner, leader, lead=lead)]
        runs += [pool.submit(walk, corner, run, lambda target: moved_guess(lead.result(), target)) for run in others]
        found = {key: value for run in runs for key, value in run.result().items()}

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
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")


if __name__ == "__main__":
    main()

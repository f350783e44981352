"""PFD reset overlap, net pulse against phase error and output skew, loaded as in the analog top."""

import numpy as np

from benches import blocks
from orcdqs import pump_figures, spice

PERIOD = 4e-9
EDGE = 20e-12
FIRST = 2e-9
DISABLED = 1
ERRORS = {"zero1": 0.0, "m20": -20e-12, "m5": -5e-12, "p5": 5e-12, "p20": 20e-12,
          "m1": -1e-12, "p1": 1e-12, "zero2": 0.0}
SKEW_TOLERANCE = 0.2e-12
CALIBRATION = 3
# The band's capacitors load the window's shaping stage, three nodes past its input, so a middle band stands for the
# one that the search picks.
BAND = 3

# The kit cells' extracted nets give no operating point (NaN, or a first step that never converges), so the run
# starts from uic with the flops held in reset. KLU runs those nets about five times faster than SPARSE.
# ngspice's default chgtol of 1e-14 C is above the charge on the kit buffers' internal nodes, so any step over
# 2 ps runs through their first edge and then fails (timestep too small). At 1e-18 C the step control follows
# those edges and takes long steps between them. At tt, a 20 ps bound moves every figure by 0.06 ps at most
# against 2 ps with the same chgtol, and the tighter chgtol moves the net pulses by up to 0.16 ps.
MAX_STEP = "20p"
OPTIONS = ".options method=trap rshunt=1e12 klu chgtol=1e-18"


def pulse_train(edges, vdd):
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + EDGE, vdd), (edge + PERIOD / 2, vdd), (edge + PERIOD / 2 + EDGE, 0.0)]
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def deck(corner, offsets, stop):
    wires = "\n".join(f"cw_{net} {net} 0 {{0.15f*wire_scale}}" for net in ("ref", "div") + blocks.PFD_OUTPUTS)
    reference = [FIRST + k * PERIOD for k in range(len(offsets))]
    divider = [edge + offset for edge, offset in zip(reference, offsets)]
    enable = FIRST + (DISABLED - 0.5) * PERIOD
    vdd = corner["vdd"]
    return f"""* pfd bench
.include {corner['header']}
.include {corner['netlist']}
.include {spice.ROOT / 'build/cp.spice'}
.include {spice.ROOT / 'spice' / blocks.WINDOW_FILE}
{OPTIONS}

* STIMULUS
vsupply vdd 0 {{vdd}}
vref ref_source 0 {pulse_train(reference, vdd)}
vdiv div_source 0 {pulse_train(divider, vdd)}
ven en_source 0 pwl(0 0 {enable:.6e} 0 {enable + EDGE:.6e} {vdd:g})

* DUT BEHIND REFBUF, LOADED BY THE PUMP AT 8 UA AND MID WINDOW
{blocks.driven_pfd("en", "en")}
* LOCK WINDOW'S INPUT ON EVERY OUTPUT
* The window hangs on up and dn and the top matches it on upb and dnb. The regulator copies vctrl onto vreg.
vvreg vreg 0 dc {blocks.VMID}
{blocks.logic(blocks.BAND, BAND)}{blocks.window_loads()}
* WIRE LOADS
{wires}

.control
tran 0.2p {stop:.6e} 0 {MAX_STEP} uic
{spice.end_marker()}
set wr_singlescale
set wr_vecnames
wrdata pfd.txt v(ref) v(div) v(up) v(upb) v(dn) v(dnb)
.endc
.end
"""


def simulate(corner, offsets, name):
    stop = FIRST + (len(offsets) - 0.5) * PERIOD
    spice.run(deck(corner, offsets, stop), corner["dir"], name, end=stop)
    return spice.read_table(corner["dir"] / "pfd.txt")


def pin_skews(table, level, count):
    """Divider edge minus reference edge at the PFD inputs, one a cycle."""
    skews = []
    for k in range(count):
        start = FIRST + (k - 0.25) * PERIOD
        edges = [pump_figures.single_edge(table["time"], table[net], level, start, start + PERIOD / 2)
                 for net in ("v(ref)", "v(div)")]
        skews.append(edges[1] - edges[0])
    return np.array(skews)


def main():
    corner = spice.corner()
    level = corner["vdd"] / 2
    cycles = DISABLED + len(ERRORS)

    # INPUT SKEW AT ZERO SOURCE OFFSET
    table = simulate(corner, [0.0] * CALIBRATION, "pfd_skew")
    skew = float(np.mean(pin_skews(table, level, CALIBRATION)))

    # PHASE ERRORS AT THE PFD INPUTS
    targets = [0.0] * DISABLED + list(ERRORS.values())
    table = simulate(corner, [target - skew for target in targets], "pfd_errors")
    achieved = pin_skews(table, level, cycles)
    if np.max(np.abs(achieved - targets)) > SKEW_TOLERANCE:
        raise pump_figures.FigureError(f"phase errors at the PFD inputs {achieved} miss {targets}")

    time = table["time"]
    disabled_end = FIRST + (DISABLED - 0.5) * PERIOD
    held = sum(pump_figures.pulse_count(time, table[net], level, FIRST / 2, disabled_end) for net in ("v(up)", "v(dn)"))

    widths = {}
    for k, name in enumerate(ERRORS, start=DISABLED):
        start = FIRST + (k - 0.25) * PERIOD
        stop = start + PERIOD / 2
        widths[name] = [pump_figures.pulse_width(time, table[net], level, start, stop) for net in ("v(up)", "v(dn)")]

    mean_overlap, worst_overlap = pump_figures.overlap([widths["zero1"][0], widths["zero2"][0]],
                                                       [widths["zero1"][1], widths["zero2"][1]])
    print(f"input_skew_ps = {skew * 1e12:.3f}")
    print(f"pulses_disabled = {held}")
    print(f"overlap_ps = {mean_overlap * 1e12:.3f}")
    print(f"overlap_max_ps = {worst_overlap * 1e12:.3f}")
    for name in ("m20", "m5", "m1", "p1", "p5", "p20"):
        print(f"net_{name}_ps = {pump_figures.net_pulse(*widths[name]) * 1e12:.3f}")

    # OUTPUT SKEW
    # up against upb and dn against dnb, each edge of the true output less the complement's opposite edge, positive
    # when the true output lags; the mean over every comparison, and the worst of all of them
    worst = []
    for true, complement in (("up", "upb"), ("dn", "dnb")):
        skews = []
        for k in range(DISABLED, cycles):
            start = FIRST + (k - 0.25) * PERIOD
            skews.append(pump_figures.complement_skew(time, table[f"v({true})"], table[f"v({complement})"], level,
                                                      start, start + PERIOD / 2))
        skews = np.array(skews)
        worst.append(pump_figures.worst_magnitude(skews))
        for column, edge in enumerate(("rise", "fall")):
            print(f"skew_{true}_{edge}_ps = {np.mean(skews[:, column]) * 1e12:.3f}")
    print(f"skew_max_ps = {max(worst) * 1e12:.3f}")


if __name__ == "__main__":
    main()

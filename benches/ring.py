"""Ring bench: band frequencies over the control window, tuning gain at vmid and start-up, on transistors."""

import sys

import numpy as np

from orcdqs import ring_figures, spice, waves

VLOW, VMID, VHIGH = 0.30, 0.42, 0.55
STEP = 0.01
BANDS = 8
ENABLE = 0.2e-9
EDGE = 20e-12
RAMP = 1e-9
STEP_EDGE = 0.1e-9
# A 2 ps step moves the period by 0.02% against 1 ps and halves the run time.
MAX_STEP = 2e-12
START_WINDOW = 7e-9

# SWEEP SCHEDULE
# Windows are sized from the band 0 frequency at vmid that the start deck measures, times a low guess of
# the frequency ratio at each level. The period that starts after a band change is already within 0.1% of
# the settled one, so a window waits a third of a period and then holds two rising edges or more. A sweep
# whose windows still come up short is run once more with every window longer.
LEVELS = [VLOW, VMID - STEP, VMID + STEP, VHIGH]
GUESS = {VLOW: 0.38, VMID - STEP: 0.85, VMID + STEP: 0.85, VHIGH: 1.2}
BAND_SETTLE = 0.3
WINDOW = 2.05
LEVEL_SETTLE = {VLOW: 2e-9, VMID - STEP: 3e-9, VMID + STEP: 2.5e-9, VHIGH: 2.5e-9}
LONGER = 1.6


def ps(time):
    return f"{time * 1e12:.2f}p"


def bits(band):
    return [(band >> bit) & 1 for bit in range(3)]


def deck(corner, name, vctrl, bands, stop, enable=True):
    """A deck around the oscillator; vctrl and bands are (time, value) lists, bands holding band codes.

    With enable the deck raises en at ENABLE from the gated state. Without it the transient skips the
    operating point, which does not converge with the loop closed, and starts from vreg at the first control
    level, the pass device off and the ring in a running snapshot of its eight phases."""
    vctrl_points = " ".join(f"{ps(time)} {value:.4f}" for time, value in vctrl)
    enable_points = f"0 0 {ps(ENABLE)} 0 {ps(ENABLE + EDGE)} {{vdd}}" if enable else "0 {vdd}"
    lines = [f"* ring bench: {name}", f".include {corner['header']}", f".include {corner['netlist']}",
             f".include {spice.ROOT}/spice/ring.sp", f".include {spice.ROOT}/spice/oscillator.sp", "",
             "* SUPPLIES AND CONTROLS",
             "vvdd vdd 0 {vdd}",
             "vlogic logic 0 {vdd}",
             "* vctrl comes through 1 kOhm, as from the loop filter. An ideal source straight on the OTA's gate",
             "* stops the transient at band changes.",
             f"vvctrl vctrl_source 0 pwl({vctrl_points})",
             "rvctrl vctrl_source vctrl 1k",
             f"ven en_in 0 pwl({enable_points})",
             "xen 0 logic en_in en BUFx4_ASAP7_75t_R"]
    for bit in range(3):
        points = []
        for time, band in bands:
            level = bits(band)[bit]
            if not points:
                points.append((0.0, level))
            elif points[-1][1] != level:
                points += [(time, points[-1][1]), (time + EDGE, level)]
        text = " ".join(f"{ps(time)} {{{level}*vdd}}" for time, level in points)
        lines += [f"vband{bit} band{bit}_in 0 pwl({text})", f"xband{bit} 0 logic band{bit}_in band{bit} BUFx4_ASAP7_75t_R"]
    lines += ["", "* OSCILLATOR AND THE DIVIDER'S LOAD",
              "xosc vctrl en band0 band1 band2 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 divclk vreg vdd 0 oscillator",
              "cdivclk divclk 0 {5f*wire_scale}"]
    if not enable:
        level = vctrl[0][1]
        phases = " ".join(f"v(xosc.ph{phase})={0 if phase < 4 else level}" for phase in range(8))
        lines.append(f".ic v(vreg)={level} v(xosc.xldo.g)={{vdd}} {phases}")
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames",
              "* A kit buffer whose output rests at 0 V makes Newton chatter on picoamps at the default abstol,",
              "* which costs ten iterations a step, so currents converge to 100 pA. The band capacitors' plates",
              "* float while their switch is off, and a band change then stops the transient unless every node",
              "* has the 1 TOhm of rshunt to ground.",
              "option method=trap abstol=1e-10 rshunt=1e12",
              f"tran 1p {ps(stop)} 0 {ps(MAX_STEP)}{'' if enable else ' uic'}", spice.end_marker(), "rusage trantime traniter tranpoints",
              f"wrdata {name}.txt v(clk0) v(vreg) i(vvdd)", ".endc", ".end", ""]
    return "\n".join(lines)


# START TEST
def start_test(corner):
    """clk0 rising edges after en rises from the gated state, vctrl at vmid and band 0."""
    stop = ENABLE + START_WINDOW
    spice.run(deck(corner, "start", [(0.0, VMID)], [(0.0, 0)], stop), corner["dir"], "start", end=stop)
    table = spice.read_table(corner["dir"] / "start.txt")
    edges = waves.crossings(table["time"], table["v(clk0)"], corner["vdd"] / 2)
    edges = edges[edges > ENABLE]
    if edges.size < 5:
        raise ring_figures.FigureError(f"the ring did not start: {edges.size} clk0 edges in {START_WINDOW * 1e9:g} ns after en")
    return edges


# BAND SWEEP
def schedule(f_band0, stretch):
    """Windows (band, vctrl, measure_from, stop) with every control step upward; bands alternate direction."""
    windows, time = [], 0.0
    for index, level in enumerate(LEVELS):
        order = list(range(BANDS)) if index % 2 == 0 else list(reversed(range(BANDS)))
        for position, band in enumerate(order):
            period = stretch * (1 + band / 8) / (f_band0 * GUESS[level])
            settle = LEVEL_SETTLE[level] if position == 0 else BAND_SETTLE * period
            stop = round(time + settle + WINDOW * period, 12)
            windows.append((band, level, time + settle, stop))
            time = stop
    return windows


def sweep(corner, f_band0, stretch=1.0):
    """Frequency of every window, the windows and the waveforms; raises if a window holds too few edges."""
    windows = schedule(f_band0, stretch)
    vctrl, bands, begin = [(0.0, VLOW)], [], 0.0
    for band, level, measure_from, stop in windows:
        if level != vctrl[-1][1]:
            # the step across vmid is fast against the regulator, so its pole can be read from it
            change = STEP_EDGE if level == VMID + STEP else RAMP
            vctrl += [(begin, vctrl[-1][1]), (begin + change, level)]
        bands.append((begin, band))
        begin = stop
    stop = windows[-1][3]
    spice.run(deck(corner, "sweep", vctrl, bands, stop, enable=False), corner["dir"], "sweep", end=stop)
    table = spice.read_table(corner["dir"] / "sweep.txt")
    vdd = corner["vdd"]
    found = {}
    for band, level, measure_from, stop in windows:
        found[band, level] = ring_figures.window_frequency(table["time"], table["v(clk0)"], vdd / 2, measure_from, stop,
                                                           0.1 * vdd, 0.9 * vdd)
    return found, windows, table


def window_mean(table, name, start, stop):
    inside = (table["time"] >= start) & (table["time"] <= stop)
    return float(np.mean(table[name][inside]))


def main():
    corner = spice.corner()
    start_edges = start_test(corner)
    f_band0 = 1 / np.median(np.diff(start_edges[-4:]))
    try:
        found, windows, table = sweep(corner, f_band0)
    except ring_figures.FigureError as short:
        print(f"sweep rerun with longer windows: {short}", file=sys.stderr)
        found, windows, table = sweep(corner, f_band0, LONGER)

    f_vlow = np.array([found[band, VLOW] for band in range(BANDS)])
    f_vhigh = np.array([found[band, VHIGH] for band in range(BANDS)])
    f_minus = np.array([found[band, VMID - STEP] for band in range(BANDS)])
    f_plus = np.array([found[band, VMID + STEP] for band in range(BANDS)])
    gain = ring_figures.kvco_over_f(f_minus, f_plus, VMID - STEP, VMID + STEP)
    f_mid = np.sqrt(f_minus * f_plus)
    start = ring_figures.start_time(start_edges, ENABLE, 1 / f_mid[0])

    # REGULATOR
    by_level = {level: [window for window in windows if window[1] == level] for level in LEVELS}
    before = window_mean(table, "v(vreg)", *by_level[VMID - STEP][-1][2:])
    after = window_mean(table, "v(vreg)", *by_level[VMID + STEP][0][2:])
    step_time = by_level[VMID - STEP][-1][3] + STEP_EDGE / 2
    pole = ring_figures.step_pole(table["time"], table["v(vreg)"], step_time, before, after)
    offsets = [window_mean(table, "v(vreg)", *by_level[level][-1][2:]) - level for level in LEVELS]
    nearest = min((window for window in windows if window[1] in (VMID - STEP, VMID + STEP)),
                  key=lambda window: abs(found[window[0], window[1]] - 4e9))
    supply = -window_mean(table, "i(vvdd)", *nearest[2:])

    print(f"f_low_ghz = {found[BANDS - 1, VLOW] / 1e9:.4f}")
    print(f"f_high_ghz = {found[0, VHIGH] / 1e9:.4f}")
    # overlap of bands b and b+1 is 100 (f_vhigh(b+1) - f_vlow(b)) / f_vlow(b), and the row takes the least over b
    print(f"overlap_min_pct = {ring_figures.overlap_min(f_vlow, f_vhigh):.2f}")
    for band in range(BANDS):
        print(f"f_mid_ghz_b{band} = {f_mid[band] / 1e9:.4f}")
        print(f"kvco_over_f_b{band} = {gain[band]:.3f}")
    print(f"start_ns = {start * 1e9:.3f}")

    # FIGURES FOR THE LOOP AND THE DATASHEET
    for band, ratio in enumerate(ring_figures.band_ratios(f_mid)):
        print(f"kvco_ghz_per_v_b{band} = {gain[band] * f_mid[band] / 1e9:.3f}")
        print(f"band_ratio_b{band} = {ratio:.4f}")
        print(f"f_vlow_ghz_b{band} = {f_vlow[band] / 1e9:.4f}")
        print(f"f_vhigh_ghz_b{band} = {f_vhigh[band] / 1e9:.4f}")
    print(f"regulator_pole_mhz = {pole / 1e6:.1f}")
    print(f"regulator_error_max_mv = {1e3 * max(offsets, key=abs):.2f}")
    print(f"supply_ma = {supply * 1e3:.3f}")
    print(f"supply_f_ghz = {found[nearest[0], nearest[1]] / 1e9:.4f}")


if __name__ == "__main__":
    main()

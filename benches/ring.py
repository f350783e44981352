"""Ring bench: band frequencies over the control window, tuning gain at vmid and start-up, on transistors."""

import numpy as np

from orcdqs import ring_figures, spice, waves

VLOW, VMID, VHIGH = 0.30, 0.42, 0.55
STEP = 0.01
BANDS = 8
ENABLE = 0.2e-9
EDGE = 20e-12
MAX_STEP = 2e-12
START_WINDOW = 8e-9

# SWEEP SCHEDULE
# Windows are sized from the band 0 frequency at vmid that the start deck measures, scaled by a
# deliberately low guess of the frequency at each level, so that every window holds enough edges.
# Control steps are 1 ns ramps, slow enough that the regulator follows them without slewing.
GUESS = {VLOW: 0.35, VMID: 0.9, VMID + STEP: 0.9, VHIGH: 1.1}
BAND_SETTLE = 1.0
MEASURE = 2.0
RAMP = 1e-9
LEVEL_SETTLE = {VLOW: 4e-9, VMID: 2.5e-9, VMID + STEP: 3e-9, VHIGH: 2.5e-9}


def bits(band):
    return [(band >> bit) & 1 for bit in range(3)]


def deck(corner, name, vctrl, bands, stop):
    """A deck around the oscillator; vctrl and bands are (time, value) lists, bands holding band codes."""
    vctrl_points = " ".join(f"{time:.4e} {value:.4f}" for time, value in vctrl)
    lines = [f"* ring bench: {name}", f".include {corner['header']}", f".include {corner['netlist']}",
             f".include {spice.ROOT}/spice/ring.sp", f".include {spice.ROOT}/spice/oscillator.sp", "",
             "* SUPPLIES AND CONTROLS",
             "vvdd vdd 0 {vdd}",
             "vlogic logic 0 {vdd}",
             f"vvctrl vctrl 0 pwl({vctrl_points})",
             f"ven en_in 0 pwl(0 0 {ENABLE:.4e} 0 {ENABLE + EDGE:.4e} {{vdd}})",
             "xen 0 logic en_in en BUFx4_ASAP7_75t_R"]
    for bit in range(3):
        points = []
        for time, band in bands:
            level = bits(band)[bit]
            if points and points[-1][1] != level:
                points.append((time, points[-1][1]))
                points.append((time + EDGE, level))
            elif not points:
                points.append((0.0, level))
        text = " ".join(f"{time:.4e} {{{level}*vdd}}" for time, level in points)
        lines += [f"vband{bit} band{bit}_in 0 pwl({text})", f"xband{bit} 0 logic band{bit}_in band{bit} BUFx4_ASAP7_75t_R"]
    lines += ["", "* OSCILLATOR AND THE DIVIDER'S LOAD",
              "xosc vctrl en band0 band1 band2 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 divclk vreg vdd 0 oscillator",
              "cdivclk divclk 0 {5f*wire_scale}", "",
              ".control", "set wr_singlescale", "set wr_vecnames", "option method=trap",
              f"tran 1p {stop:.4e} 0 {MAX_STEP:.4e}", spice.end_marker(),
              f"wrdata {name}.txt v(clk0) v(vreg) i(vvdd)", ".endc", ".end", ""]
    return "\n".join(lines)


def start_test(corner):
    stop = ENABLE + START_WINDOW
    text = deck(corner, "start", [(0.0, VMID)], [(0.0, 0)], stop)
    spice.run(text, corner["dir"], "start", end=stop)
    table = spice.read_table(corner["dir"] / "start.txt")
    vdd = corner["vdd"]
    edges = waves.crossings(table["time"], table["v(clk0)"], vdd / 2)
    edges = edges[edges > ENABLE]
    if edges.size < 14:
        raise ring_figures.FigureError(f"the ring did not start: {edges.size} clk0 edges in {START_WINDOW * 1e9:g} ns after en")
    return table, edges


def schedule(f_guess):
    """Segments (band, vctrl, settle, stop) of the sweep deck, all control steps upward."""
    segments, time = [], ENABLE
    levels = [VLOW, VMID, VMID + STEP, VHIGH]
    for index, level in enumerate(levels):
        order = range(BANDS) if index % 2 == 0 else reversed(range(BANDS))
        for position, band in enumerate(order):
            period = (1 + band / 8) / (f_guess * GUESS[level])
            settle = LEVEL_SETTLE[level] if position == 0 else BAND_SETTLE * period
            segments.append((band, level, time + settle, time + settle + MEASURE * period))
            time += settle + MEASURE * period
    return segments


def sweep(corner, f_guess):
    segments = schedule(f_guess)
    vctrl, bands, begin = [(0.0, VLOW)], [], ENABLE
    for band, level, settle, stop in segments:
        if level != vctrl[-1][1]:
            vctrl += [(begin, vctrl[-1][1]), (begin + RAMP, level)]
        bands.append((begin if bands else 0.0, band))
        begin = stop
    stop = segments[-1][3]
    text = deck(corner, "sweep", vctrl, bands, stop)
    spice.run(text, corner["dir"], "sweep", end=stop)
    table = spice.read_table(corner["dir"] / "sweep.txt")
    vdd = corner["vdd"]
    found = {}
    for band, level, start, stop in segments:
        found[band, level] = ring_figures.window_frequency(table["time"], table["v(clk0)"], vdd / 2, start, stop,
                                                           0.1 * vdd, 0.9 * vdd, periods=1)
    return segments, table, found


def main():
    corner = spice.corner()
    start_table, start_edges = start_test(corner)
    f_guess = 1 / np.median(np.diff(start_edges[-4:]))
    segments, table, found = sweep(corner, f_guess)

    f_vlow = [found[band, VLOW] for band in range(BANDS)]
    f_vhigh = [found[band, VHIGH] for band in range(BANDS)]
    f_mid = np.array([found[band, VMID] for band in range(BANDS)])
    f_plus = np.array([found[band, VMID + STEP] for band in range(BANDS)])
    gain = ring_figures.kvco_over_f(f_mid, f_plus, VMID, VMID + STEP)
    start = ring_figures.start_time(start_edges, ENABLE, 1 / f_mid[0])

    print(f"f_low_ghz = {found[BANDS - 1, VLOW] / 1e9:.4f}")
    print(f"f_high_ghz = {found[0, VHIGH] / 1e9:.4f}")
    # overlap of bands b and b+1: 100 (f_vhigh(b+1) - f_vlow(b)) / f_vlow(b), the least over b
    print(f"overlap_min_pct = {ring_figures.overlap_min(f_vlow, f_vhigh):.2f}")
    for band in range(BANDS):
        print(f"f_mid_ghz_b{band} = {f_mid[band] / 1e9:.4f}")
        print(f"kvco_over_f_b{band} = {gain[band]:.3f}")
    print(f"start_ns = {start * 1e9:.3f}")
    for band in range(BANDS):
        print(f"f_vlow_ghz_b{band} = {f_vlow[band] / 1e9:.4f}")
        print(f"f_vhigh_ghz_b{band} = {f_vhigh[band] / 1e9:.4f}")


if __name__ == "__main__":
    main()

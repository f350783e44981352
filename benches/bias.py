"""Bias and loop filter bench: pump current codes, taps, start-up, hold switch and presets."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from orcdqs import spice
from orcdqs import bias_figures as figures

BIAS_CONTROLS = ["en", "icode0", "icode1", "icode2", "icode3", "icode4"]
FILTER_CONTROLS = ["hold", "preset0", "preset1"]
CODES = (1, 12, 13, 14, 15, 16)

# TIMING OF THE CODE RUN
RAMP = 100e-9
START = 2e-6
WINDOW = 200e-9
TAIL = 50e-9
OFF = 0.5e-6
EDGE = 20e-12
WIRE = "0.15f"

# ngspice's default chgtol of 1e-14 C is larger than the charge on most ASAP7 nodes, so the step control runs
# through fast internal edges and the next step fails (timestep too small). 1e-18 C lets it see them. abstol is
# 10 pA because the kit buffers' gate nodes never settle to the default 1 pA while their input is low, which
# holds the step near 1 ps. A max step of 2 ns still stops the run in the supply ramp.
OPTIONS = [".option method=trap chgtol=1e-18 abstol=1e-11"]
STEP_PRINT = "0.1n"
MAX_STEP = "0.5n"

# PRESET RUN
PRESETS = [(3, 1e-6), (1, 2.5e-6), (3, 2.5e-6), (2, 2e-6)]
PRESET_START = 0.55
TAP_OF_PRESET = {1: "vlow", 2: "vmid", 3: "vhigh"}
SETTLE_TOLERANCE = 1e-3

RB_SCALE = 1.1
HELD = [0.30, 0.42, 0.55]
CONTROL_POINTS = [0.30, 0.35, 0.40, 0.45, 0.50, 0.55]
PROBE_STEP = 10e-3


def code_levels(n):
    return {f"icode{k}": (n >> k) & 1 for k in range(5)}


def pwl(points):
    """A PWL source text from (time, level) holds; each change takes EDGE, and a high start rises with the supply."""
    text, last = [], None
    for time, level in points:
        value = "{vdd}" if level else "0"
        if last is None:
            text.append(f"0 0 {RAMP:.6e} {value}")
        elif level != last:
            text.append(f"{time:.6e} {'{vdd}' if last else '0'} {time + EDGE:.6e} {value}")
        last = level
    return "PWL(" + " ".join(text) + ")"


def drivers(schedule, names):
    """A kit BUFx4 on each control input, its input driven by an ideal PWL source, and the wire to the block."""
    lines = []
    for name in names:
        lines.append(f"Vin_{name} in_{name} 0 {pwl([(time, levels[name]) for time, levels in schedule])}")
        lines.append(f"Xbuf_{name} 0 vdd in_{name} {name} BUFx4_ASAP7_75t_R")
        lines.append(f"Cw_{name} {name} vss {{{WIRE}*wire_scale}}")
    return lines


def preamble(corner, supply):
    return [f"* bias bench, corner {corner['name']}", f".include {corner['header']}", f".include {corner['netlist']}",
            supply, "Vss vss 0 0"]


def bias_instance():
    return ["Xb en icode0 icode1 icode2 icode3 icode4 iref vlow vmid vhigh vdd vss bias",
            "* pump input: an NMOS diode to vss",
            "Vm iref iref_load 0", "Nload iref_load iref_load vss vss nmos_lvt nfin=3 l=21n"]


def transient(lines, stop, table, vectors):
    return "\n".join(lines + [*OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames",
                              f"tran {STEP_PRINT} {stop:.6e} 0 {MAX_STEP} uic", spice.end_marker(),
                              f"wrdata {table} {' '.join(vectors)}", ".endc", ".end", ""])


# CODE RUN
def code_run(corner):
    """Power-up from all nodes at 0, every code, en low, then en high again."""
    schedule = [(0.0, {"en": 1, **code_levels(14)})]
    windows = {}
    time = START
    for n in CODES:
        schedule.append((time, {"en": 1, **code_levels(n)}))
        windows[n] = (time + WINDOW - TAIL, time + WINDOW)
        time += WINDOW
    schedule.append((time, {"en": 0, **code_levels(14)}))
    off_window = (time + OFF - 2 * TAIL, time + OFF)
    time += OFF
    schedule.append((time, {"en": 1, **code_levels(14)}))
    restart = time
    stop = time + START
    holds = [(t, {**levels, "hold": 0, "preset0": 0, "preset1": 0}) for t, levels in schedule]

    lines = preamble(corner, f"Vdd vdd 0 PWL(0 0 {RAMP:.3e} {{vdd}})")
    lines += drivers(holds, BIAS_CONTROLS + FILTER_CONTROLS)
    lines += bias_instance()
    lines += ["Xf vctrl hold preset0 preset1 vlow vmid vhigh vdd vss filter"]
    deck = transient(lines, stop, "codes.txt", ["i(Vm)", "v(vlow)", "v(vmid)", "v(vhigh)"])
    spice.run(deck, corner["dir"], "codes", end=stop)
    table = spice.read_table(corner["dir"] / "codes.txt")
    time_axis, icp = table["time"], table["i(vm)"]

    keys = list(windows)
    means = figures.window_means(time_axis, icp, [windows[key] for key in keys])
    current = dict(zip(keys, means))
    reference = current[14]
    taps = {name: figures.window_means(time_axis, table[f"v({name})"], [windows[14]])[0]
            for name in ("vlow", "vmid", "vhigh")}
    first, again = figures.window_means(time_axis, icp, [(START - TAIL, START), (stop - TAIL, stop)])
    return {
        "current": current,
        "taps": taps,
        "off": figures.window_means(time_axis, icp, [off_window])[0],
        "start_ok": figures.started(first, reference) * figures.started(again, reference),
        "start_ns": 1e9 * figures.settle_time(time_axis[time_axis < START], icp[time_axis < START], first,
                                              0.0, 0.01 * abs(first)),
        "restart_ns": 1e9 * figures.settle_time(time_axis, icp, again, restart, 0.01 * abs(again)),
    }


# RESISTOR EXPONENT
def exponent_run(corner):
    """Icp at N = 14 with RB as drawn and with RB x RB_SCALE."""
    schedule = [(0.0, {"en": 1, **code_levels(14)})]
    lines = preamble(corner, f"Vdd vdd 0 PWL(0 0 {RAMP:.3e} {{vdd}})")
    lines += drivers(schedule, BIAS_CONTROLS)
    lines += bias_instance()
    control = [*OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames"]
    for run, name in enumerate(["drawn", "scaled"]):
        if run:
            control += ["let rb_drawn = @r.xb.rb[resistance]", f"alter @r.xb.rb[resistance] = rb_drawn * {RB_SCALE}"]
        control += [f"tran {STEP_PRINT} {START:.6e} 0 {MAX_STEP} uic", spice.end_marker(), f"wrdata rb_{name}.txt i(Vm)"]
    deck = "\n".join(lines + control + [".endc", ".end", ""])
    spice.run(deck, corner["dir"], "exponent", end=START)
    currents = []
    for name in ["drawn", "scaled"]:
        table = spice.read_table(corner["dir"] / f"rb_{name}.txt")
        if table["time"][-1] < START * (1 - 1e-6):
            raise spice.SimulationError(f"the run with RB {name} stopped short of {START:g} s")
        currents.append(figures.window_means(table["time"], table["i(vm)"], [(START - TAIL, START)])[0])
    return figures.resistance_exponent(currents[0], currents[1], RB_SCALE)


# HOLD SWITCH
def hold_run(corner, taps):
    """Operating points of the filter with C1 replaced by a source that pins its node.

    The switch resistance comes from PROBE_STEP across R and the switch, the leakages from the pinned node's source
    and from the vctrl source with hold high. The control pins take DC levels: no edge is involved, and the op
    of the kit buffers fails at the fast corner."""
    netlist = figures.probe_capacitor(Path(corner["netlist"]).read_text(), "filter", "C1", "vheld")
    (corner["dir"] / "filter_probe.spice").write_text(netlist)
    lines = [f"* hold switch, corner {corner['name']}", f".include {corner['header']}",
             f".include {corner['dir'] / 'filter_probe.spice'}", "Vdd vdd 0 {vdd}", "Vss vss 0 0",
             ".param vheld=0.42 vcontrol=0.42 hold_level=0",
             "Vctrl vctrl 0 {vcontrol}", "Vhold hold 0 {hold_level}", "Vp0 preset0 0 0", "Vp1 preset1 0 0",
             *(f"V{name} {name} 0 {taps[name]:.6f}" for name in ("vlow", "vmid", "vhigh")),
             "Xf vctrl hold preset0 preset1 vlow vmid vhigh vdd vss filter"]
    control = [".control", "let resistance = @r.xf.r1[resistance]", "print resistance"]
    cases = []
    for index, level in enumerate(CONTROL_POINTS):
        control += [f"alterparam vheld={level}", f"alterparam vcontrol={level + PROBE_STEP}", "alterparam hold_level=0",
                    "reset", "op", f"let on_{index} = i(v.xf.vvheld)", f"print on_{index}"]
    for held in HELD:
        for level in (0.30, 0.55):
            index = len(cases)
            cases.append((held, level))
            control += [f"alterparam vheld={held}", f"alterparam vcontrol={level}", f"alterparam hold_level={corner['vdd']}",
                        "reset", "op", f"let held_{index} = i(v.xf.vvheld)", f"let ctrl_{index} = i(Vctrl)",
                        f"print held_{index} ctrl_{index}"]
    deck = "\n".join(lines + control + [".endc", ".end", ""])
    found = spice.values(spice.run(deck, corner["dir"], "hold"))
    try:
        resistance = found["resistance"]
        percent = [figures.switch_percent(PROBE_STEP, found[f"on_{index}"], resistance) for index in range(len(CONTROL_POINTS))]
        held = [abs(found[f"held_{index}"]) for index in range(len(cases))]
        ctrl = [abs(found[f"ctrl_{index}"]) for index in range(len(cases))]
    except KeyError as missing:
        raise spice.SimulationError(f"hold: no value for {missing.args[0]}") from None
    return {"r_switch_pct": max(percent), "hold_leak_pa": 1e12 * max(held), "vctrl_leak_pa": 1e12 * max(ctrl),
            "resistance": resistance}


# PRESET SETTLING
def preset_run(corner):
    """Presets stepped through vhigh, vlow, vhigh and vmid with the taps of the bias."""
    schedule, changes, time = [], [], 0.0
    for code, length in PRESETS:
        schedule.append((time, {"en": 1, **code_levels(14), "hold": 0, "preset0": code & 1, "preset1": code >> 1}))
        changes.append((time, time + length, TAP_OF_PRESET[code]))
        time += length
    stop = time
    lines = preamble(corner, f"Vdd vdd 0 PWL(0 0 {RAMP:.3e} {{vdd}})")
    lines += drivers(schedule, BIAS_CONTROLS + FILTER_CONTROLS)
    lines += bias_instance()
    lines += ["Xf vctrl hold preset0 preset1 vlow vmid vhigh vdd vss filter",
              f".ic v(vctrl)={PRESET_START} v(xf.vr)={PRESET_START} v(xf.vc1)={PRESET_START}"]
    deck = transient(lines, stop, "presets.txt", ["v(vctrl)", "v(xf.vc1)", "v(vlow)", "v(vmid)", "v(vhigh)"])
    spice.run(deck, corner["dir"], "presets", end=stop)
    table = spice.read_table(corner["dir"] / "presets.txt")
    time_axis = table["time"]
    worst = 0.0
    for start, end, tap in changes[1:]:
        inside = time_axis <= end
        target = figures.window_means(time_axis, table[f"v({tap})"], [(end - TAIL, end)])[0]
        for node in ("v(vctrl)", "v(xf.vc1)"):
            worst = max(worst, figures.settle_time(time_axis[inside], table[node][inside], target, start,
                                                   SETTLE_TOLERANCE))
    return 1e9 * worst


def main():
    corner = spice.corner()
    with ThreadPoolExecutor(spice.workers(2)) as pool:
        code_job = pool.submit(code_run, corner)
        preset_job = pool.submit(preset_run, corner)
        exponent_job = pool.submit(exponent_run, corner)
        codes = code_job.result()
        hold = pool.submit(hold_run, corner, codes["taps"]).result()
        settle = preset_job.result()
        exponent = exponent_job.result()
    current = {key: 1e6 * value for key, value in codes["current"].items()}
    if min(current.values()) <= 0:
        raise spice.SimulationError("the bias gave no current into iref")

    results = {f"icp_ua_n{n}": current[n] for n in CODES if n > 1}
    results |= {
        "iu_ua": current[14] / 14,
        "icp_ua_unit": current[1],
        "icode_err_pct": figures.icode_error(current),
        "vlow_v": codes["taps"]["vlow"],
        "vmid_v": codes["taps"]["vmid"],
        "vhigh_v": codes["taps"]["vhigh"],
        "iref_off_na": 1e9 * abs(codes["off"]),
        "start_ok": codes["start_ok"],
        "start_ns": codes["start_ns"],
        "restart_ns": codes["restart_ns"],
        "i0_rb_exponent": exponent,
        "r_switch_pct": hold["r_switch_pct"],
        "hold_leak_pa": hold["hold_leak_pa"],
        "vctrl_leak_pa": hold["vctrl_leak_pa"],
        "preset_settle_ns": settle,
    }
    for name, value in results.items():
        if not np.isfinite(value):
            raise spice.SimulationError(f"{name} is not a finite number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

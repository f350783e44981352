"""Loop bench at N = 14: block measurements, the fitted model, the settling run and the transistor run."""

import sys

import numpy as np

from benches import blocks
from orcdqs import lock_figures, loop, spice, waves

N = 14
FREF = blocks.FREF
START_ERROR = 100e-12          # div lags ref at the first edge
OFFSET_ERROR = 60e-12          # transistor run, started in lock
FILTER_C1 = ("xfilter.vr", "xfilter.vc1")   # both sides of the hold switch
OPTIONS = blocks.CHARGE_TOLERANCE


def note(text):
    print(f"# {text}", file=sys.stderr)


# SETTLING RUN (ring and divider behavioural)
def settling_deck(corner, measured, vlock, cycles, theta0):
    vdd = corner["vdd"]
    tuning = blocks.expression(blocks.polynomial(measured.vreg_points, measured.f_by_vreg, 3), "v(vreg)")
    load = blocks.expression(blocks.polynomial(measured.vreg_points, measured.i_by_vreg, 2), "v(vreg)")
    stop = (cycles + 1) / FREF
    deck = blocks.head(corner, "loop settling run with a behavioural ring and divider")
    deck += f"Vdd vdd 0 {{vdd}}\nVen en 0 {{vdd}}\nVcpen cp_en 0 {{vdd}}\nVhold hold 0 0\n"
    deck += blocks.logic(("preset0", "preset1"), 0) + blocks.logic(blocks.BAND, measured.band) + blocks.logic(blocks.ICODE, N)
    deck += blocks.clock_source("ref", "ref_in", 1 / FREF, 1e-9, vdd)
    deck += "xrefbuf ref_in ref vdd 0 refbuf\n"
    deck += "xpfd ref div cp_en up upb dn dnb vdd 0 pfd\n"
    deck += "xcp up upb dn dnb cp_en iref vctrl vdd 0 cp\n"
    deck += "xbias en icode0 icode1 icode2 icode3 icode4 band0 band1 band2 iref vlow vmid vhigh vdd 0 bias\n"
    deck += "xfilter vctrl hold preset0 preset1 vlow vmid vhigh vdd 0 filter\n"
    deck += "xldo vctrl en vreg vdd 0 ldo\n"
    deck += "* behavioural ring and divider, fitted at this corner\n"
    deck += f"Bring vreg 0 I = {load}\n"
    deck += f"Cphase phase 0 1\nBphase 0 phase I = (({tuning}) - {N * FREF:.12g})/{N}\n"
    deck += (f"Bdiv div 0 V = {vdd / 2}*(1+tanh(40*sin(6.283185307179586*({FREF:.12g}*time + v(phase)"
             f" - {FREF * measured.div_delay:.12g}))))\n")
    for net in ("ref", "div", "up", "upb", "dn", "dnb", "iref", "vctrl", "vreg", "vlow", "vmid", "vhigh"):
        deck += f"Cw_{net} {net} 0 {{0.15f*wire_scale}}\n"
    deck += f".ic v(vctrl)={vlock} {' '.join(f'v({node})={vlock}' for node in FILTER_C1)} v(vreg)={vlock} v(phase)={theta0}\n"
    deck += OPTIONS
    deck += blocks.tran_control("20p", stop, ["v(ref)", "v(div)", "v(vctrl)", "v(vreg)", f"v({FILTER_C1[1]})"], "settle")
    return deck, stop


def cycle_errors(table, vdd):
    ref = waves.crossings(table["time"], table["v(ref)"], vdd / 2)
    div = waves.crossings(table["time"], table["v(div)"], vdd / 2)
    return ref, waves.phase_errors(ref, div)


# TRANSISTOR RUN (every block as transistors)
POWER_UP = 0.3e-9
RELEASE = 8e-9                 # divider reset falls and the pump wakes once bias, pump and ring have settled
KICK_BEFORE = 20e-12           # vctrl sampled this long before the first reference edge
KICK_AFTER = 400e-12           # and this long after it, past the pump pulse and the reset overlap


def transistor_deck(corner, band, vctrl, vc1, ref_start, stop, name):
    """The whole analog top, powered up from zero with the filter preset. ref_start None leaves the reference idle."""
    vdd = corner["vdd"]
    p, s = blocks.divider_code(N)
    deck = blocks.head(corner, "loop on transistors", ("ring.sp", "oscillator.sp", "divider.sp", "orcdqs_analog.sp"))
    # The TSPC divider has no operating point, so the run starts from zero with the supply ramped, as at power-up.
    deck += f"Vdd vdd 0 pwl(0 0 {POWER_UP} {vdd})\nVhold hold 0 0\n" + blocks.enable(vdd, at=2 * POWER_UP)
    deck += blocks.logic(("preset0", "preset1"), 0) + blocks.logic(blocks.BAND, band) + blocks.logic(blocks.ICODE, N)
    deck += blocks.logic(("p0", "p1", "p2"), p) + blocks.logic(("s0", "s1"), s)
    deck += f"Vcpen cp_en 0 pwl(0 0 {RELEASE} 0 {RELEASE + 20e-12} {vdd})\n"
    deck += f"Vrst div_rst 0 pwl(0 {vdd} {RELEASE} {vdd} {RELEASE + 20e-12} 0)\n"
    if ref_start is None:
        deck += "Vref ref_in 0 0\n"
    else:
        deck += blocks.clock_source("ref", "ref_in", 1 / FREF, ref_start, vdd)
    deck += f"xtop ref_in {blocks.CLOCKS} en cp_en hold preset0 preset1 band0 band1 band2 icode0 icode1 icode2 icode3 icode4 "
    deck += "p0 p1 p2 s0 s1 div_rst vctrl vreg vdd 0 orcdqs_analog\n"
    deck += f".ic v(vctrl)={vctrl} v({FILTER_C1[0].replace('xfilter', 'xtop.xfilter')})={vc1} v({FILTER_C1[1].replace('xfilter', 'xtop.xfilter')})={vc1}\n"
    deck += OPTIONS
    deck += blocks.tran_control("2p", stop, ["v(xtop.ref)", "v(xtop.div)", "v(clk0)", "v(vctrl)", "v(vreg)"], name, uic=True)
    return deck


def transistor_run(corner, band, vctrl, vc1, kvco, offset, cycles, name):
    """A first run with the reference idle finds the ring's frequency and the first divider edge. The filter preset
    is then moved by the frequency error over Kvco, and the reference is placed offset ahead of that edge."""
    vdd = corner["vdd"]
    probe_stop = RELEASE + 1.6 / FREF
    _, table = blocks.table_run(corner, transistor_deck(corner, band, vctrl, vc1, None, probe_stop, f"{name}_probe"), f"{name}_probe", probe_stop)
    divided = waves.crossings(table["time"], table["v(xtop.div)"], vdd / 2)
    divided = divided[divided > RELEASE]
    if divided.size < 1:
        raise spice.SimulationError(f"{name}_probe: the divider made no edge after its reset")
    frequency = waves.frequency(table["time"], table["v(clk0)"], vdd / 2, start=RELEASE - 2e-9)
    shift = (N * FREF - frequency) / kvco
    note(f"{name}: probe ran at {frequency / 1e9:.4f} GHz, preset moved by {shift * 1e3:.2f} mV")
    # the reference reaches the PFD through the driver and refbuf, about two gate delays late
    ref_start = divided[0] - offset - 30e-12
    stop = ref_start + (cycles + 0.5) / FREF
    deck = transistor_deck(corner, band, vctrl + shift, vc1 + shift, ref_start, stop, name)
    _, table = blocks.table_run(corner, deck, name, stop)
    return table, frequency


def transistor_figures(table, vdd):
    """Per-cycle phase errors, clk0 edges per divider period, vctrl at each reference edge, and vctrl just before the
    first reference edge and just after the pump pulse that it starts."""
    ref = waves.crossings(table["time"], table["v(xtop.ref)"], vdd / 2)
    divided = waves.crossings(table["time"], table["v(xtop.div)"], vdd / 2)
    clocks = waves.crossings(table["time"], table["v(clk0)"], vdd / 2)
    errors = waves.phase_errors(ref, divided)
    divided = divided[divided > ref[0] - 0.5 / FREF]
    counts = [np.count_nonzero((clocks > start) & (clocks <= end)) for start, end in zip(divided[:-1], divided[1:])]
    at_ref = np.interp(ref, table["time"], table["v(vctrl)"])
    kick = np.interp([ref[0] - KICK_BEFORE, ref[0] + KICK_AFTER], table["time"], table["v(vctrl)"])
    return errors, counts, at_ref, kick


# MODEL
def model_parameters(measured, corner):
    """The loop model at this corner, with the filter values read from the netlist and scaled."""
    r, c1, c2 = filter_values(corner)
    return loop.Parameters(icp_up=measured.icp_up, icp_down=measured.icp_dn, r=r, c1=c1, c2=c2,
                           tuning_vreg=tuple(measured.vctrl_points), tuning_frequency=tuple(measured.f_by_vctrl),
                           w_reg=2 * np.pi * measured.reg_pole_hz, tau_div=measured.div_delay, n=N, fref=FREF,
                           overlap=measured.overlap)


def filter_values(corner):
    """R, C1 and C2 of the filter subcircuit in the bench's netlist, times the corner's scales."""
    text = open(corner["netlist"]).read()
    body = text[text.lower().index(".subckt filter "):]
    body = body[:body.lower().index(".ends")]
    found = {}
    for name, value, scale in blocks.re.findall(r"(?im)^(r1|c1|c2)\s+\S+\s+\S+\s+\{\s*([\d.]+[a-z]*)\s*\*\s*(res_scale|cap_scale)\s*\}", body):
        found[name.lower()] = blocks.number(value) * corner[scale]
    if len(found) != 3:
        raise spice.SimulationError(f"the filter netlist gives {sorted(found)}, not R1, C1 and C2")
    return found["r1"], found["c1"], found["c2"]


def preset_vctrl(measured):
    """vctrl at which the settling run's own ring model, through the measured regulator, runs at N fref.

    The preset comes from the same polynomial that the deck uses, so the run starts with no frequency error."""
    tuning = blocks.polynomial(measured.vreg_points, measured.f_by_vreg, 3)
    roots = np.roots(np.polysub(tuning, [0, 0, 0, N * FREF]))
    low, high = measured.vreg_points[0], measured.vreg_points[-1]
    inside = [root.real for root in roots if abs(root.imag) < 1e-9 and low <= root.real <= high]
    if len(inside) != 1:
        raise spice.SimulationError(f"N fref is reached at {len(inside)} supply voltages of the band's fitted curve")
    return float(np.interp(inside[0], measured.vreg_points, measured.vctrl_points))


def slowest_time_constant(parameters, vctrl):
    """1/|Re p| of the slowest closed-loop pole, from the continuous loop without delay."""
    curve = loop.TuningCurve(parameters.tuning_vreg, parameters.tuning_frequency)
    kvco = float(curve.gain(vctrl))
    icp = (parameters.icp_up + parameters.icp_down) / 2
    r, c1, c2 = parameters.r, parameters.c1, parameters.c2
    pole = r * c1 * c2 / (c1 + c2)
    regulator = 1 / parameters.w_reg
    open_loop = np.polymul(np.polymul([c1 + c2, 0, 0], [pole, 1]), [regulator, 1])
    closed = np.polyadd(open_loop, icp * kvco / parameters.n * np.array([r * c1, 1]))
    return 1 / np.min(np.abs(np.roots(closed).real))


# MAIN
def main():
    corner = spice.corner()
    measured = blocks.measure(corner, N, log=note)
    blocks.save(measured, corner["dir"] / "blocks.json")
    parameters = model_parameters(measured, corner)
    vlock = preset_vctrl(measured)
    tau = slowest_time_constant(parameters, vlock)
    cycles = int(np.ceil(6 * tau * FREF)) + 10
    note(f"lock vctrl {vlock:.4f} V, slowest closed-loop time constant {tau * 1e9:.1f} ns, {cycles} cycles")

    # settling run
    first_ref = 1e-9 + 30e-12
    theta0 = 1 - FREF * (first_ref + START_ERROR) + FREF * measured.div_delay
    deck, stop = settling_deck(corner, measured, vlock, cycles, theta0)
    _, table = blocks.table_run(corner, deck, "settle", stop)
    ref, errors = cycle_errors(table, corner["vdd"])
    errors = errors[:cycles]
    # The ring's frequency at the first reference edge, read through the deck's own fitted curve
    tuning = blocks.polynomial(measured.vreg_points, measured.f_by_vreg, 3)
    frequency_error = np.polyval(tuning, np.interp(ref[0], table["time"], table["v(vreg)"])) - N * FREF
    state = loop.State(vctrl=vlock, vc1=vlock, phase_error=float(errors[0]), frequency_error=float(frequency_error))
    model = loop.simulate(parameters, state, errors.size)

    figures = {
        "locked": lock_figures.locked(errors),
        "phase_error_ps": lock_figures.phase_error_ps(errors),
        "model_error_pct": lock_figures.model_error_pct(errors, model.phase_error),
        "band": measured.band,
        "vlock_v": vlock,
        "icp_up_ua": measured.icp_up * 1e6,
        "icp_dn_ua": measured.icp_dn * 1e6,
        "kvco_ghz_per_v": float(loop.TuningCurve(parameters.tuning_vreg, parameters.tuning_frequency).gain(vlock)) / 1e9,
        "reg_pole_mhz": measured.reg_pole_hz / 1e6,
        "div_delay_ps": measured.div_delay * 1e12,
        "overlap_ps": measured.overlap * 1e12,
        "settle_cycles": errors.size,
    }
    # transistor run, started in lock from the settled control voltages
    late = table["time"] >= table["time"][-1] - 2 / FREF
    vctrl_end = float(np.mean(table["v(vctrl)"][late]))
    vc1_end = float(np.mean(table[f"v({FILTER_C1[1]})"][late]))
    kvco = float(loop.TuningCurve(parameters.tuning_vreg, parameters.tuning_frequency).gain(vctrl_end))
    run, probe_frequency = transistor_run(corner, measured.band, vctrl_end, vc1_end, kvco, OFFSET_ERROR, 10, "transistors")
    run_errors, counts, vctrl_at_ref, kick = transistor_figures(run, corner["vdd"])
    figures["count_errors"] = lock_figures.count_errors(counts, N)
    # the pump's kick on vctrl across the first comparison; the integral path moves microvolts in ten cycles
    figures["correction_ok"] = lock_figures.correction_ok(kick, run_errors[0], cycles=1)
    figures["correction_kick_mv"] = (kick[1] - kick[0]) * 1e3
    figures["transistor_start_error_ps"] = run_errors[0] * 1e12
    figures["transistor_probe_ghz"] = probe_frequency / 1e9
    figures["transistor_cycles"] = len(counts)
    np.savetxt(corner["dir"] / "settle_errors.txt", np.column_stack([errors, model.phase_error[:errors.size]]),
               header="transistor_s model_s")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

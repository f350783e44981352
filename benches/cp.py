"""Charge pump up and down currents, their mismatch over the control window, and leakage when disabled."""

from orcdqs import pump_figures, spice

RAMP = 300e-9
START = 2e-6
HOLD = 1e-6
# Trapezoidal steps make i(vctrl) alternate by about 0.25% from one step to the next, so each current is the
# mean over a 200 ns window of some 400 steps.
WINDOW = 200e-9
EDGE = 50e-12
SLEW = 10e-9
MAX_STEP = "0.5n"
CODE = {"icode0": 0, "icode1": 1, "icode2": 1, "icode3": 1, "icode4": 0}

# Each state: control voltage, pump state. The first state also covers the bias start-up. Both disabled states
# come last: re-enabling the pump kicks the bias output through the mirror gates, and the bias cell's start-up
# nodes then stop the run with timestep too small at ff.
STATES = [(0.30, "up"), (0.30, "down"), (0.42, "up"), (0.42, "down"), (0.55, "up"), (0.55, "down"),
          (0.55, "off"), (0.30, "off")]
LEVELS = {"up": {"up": 1, "dn": 0, "en": 1}, "down": {"up": 0, "dn": 1, "en": 1}, "off": {"up": 0, "dn": 0, "en": 0}}


def schedule():
    """Start, end and state of each hold, in order."""
    spans, time = [], 0.0
    for index, state in enumerate(STATES):
        length = START if index == 0 else HOLD
        spans.append((time, time + length, state))
        time += length
    return spans


def pwl(points, vdd):
    """A PWL text from (time, value) holds, each change taking EDGE; value True or False is a logic level."""
    text, last = [], None
    for time, value in points:
        level = (vdd if value else 0.0) if isinstance(value, bool) else value
        if last is None:
            text.append(f"0 0 {RAMP:.6e} {level:g}" if isinstance(value, bool) else f"0 {level:g}")
        elif level != last:
            edge = EDGE if isinstance(value, bool) else SLEW
            text.append(f"{time:.6e} {last:g} {time + edge:.6e} {level:g}")
        last = level
    return "pwl(" + " ".join(text) + ")"


def bias_instance():
    """The bias cell at icode 14, its code pins tied to the supplies."""
    pins = " ".join("vdd" if CODE[name] else "0" for name in CODE)
    return f"xbias vdd {pins} iref_bias vlow vmid vhigh vdd 0 bias"


def deck(corner):
    vdd = corner["vdd"]
    spans = schedule()
    stop = spans[-1][1]
    control = {name: pwl([(start, bool(LEVELS[state][name])) for start, _, (_, state) in spans], vdd)
               for name in ("up", "dn", "en")}
    control.update({f"{name}b": pwl([(start, not LEVELS[state][name]) for start, _, (_, state) in spans], vdd)
                    for name in ("up", "dn")})
    held = pwl([(start, volts) for start, _, (volts, _) in spans], vdd)
    text = f"""* cp bench
.include {corner['header']}
.include {corner['netlist']}
* Trapezoidal steps ring on the bias's vbn in the supply ramp at ff with the 11:6 pump mirror and stop the run
.options method=gear rshunt=1e12

* SUPPLY AND BIAS
vsupply vdd 0 pwl(0 0 {RAMP:.6e} {{vdd}})
{bias_instance()}
viref iref_bias iref 0

* STATIC PUMP CONTROLS AND HELD CONTROL VOLTAGE
vup up 0 {control['up']}
vupb upb 0 {control['upb']}
vdn dn 0 {control['dn']}
vdnb dnb 0 {control['dnb']}
ven en 0 {control['en']}
vctrl vctrl 0 {held}
xcp up upb dn dnb en iref vctrl vdd 0 cp

.control
tran 1n {stop:.6e} 0 {MAX_STEP} uic
{spice.end_marker()}
set wr_singlescale
set wr_vecnames
wrdata cp.txt i(vctrl) i(viref)
.endc
.end
"""
    return text, stop


def main():
    corner = spice.corner()
    text, stop = deck(corner)
    spice.run(text, corner["dir"], "cp", end=stop)
    table = spice.read_table(corner["dir"] / "cp.txt")
    time = table["time"]

    # A source's current is positive into its + node, which makes i(vctrl) the pump's current into vctrl.
    current = {}
    for start, end, state in schedule():
        current[state] = pump_figures.mean_between(time, table["i(vctrl)"], end - WINDOW, end)
    iref = pump_figures.mean_between(time, table["i(viref)"], START - WINDOW, START)

    mismatch = {volts: pump_figures.mismatch_pct(current[(volts, "up")], current[(volts, "down")])
                for volts in (0.30, 0.42, 0.55)}
    leak = pump_figures.worst_magnitude([current[(0.30, "off")], current[(0.55, "off")]])

    print(f"iref_ua = {iref * 1e6:.4f}")
    print(f"icp_up_ua = {current[(0.42, 'up')] * 1e6:.4f}")
    print(f"icp_dn_ua = {-current[(0.42, 'down')] * 1e6:.4f}")
    print(f"mismatch_030_pct = {mismatch[0.30]:.4f}")
    print(f"mismatch_042_pct = {mismatch[0.42]:.4f}")
    print(f"mismatch_055_pct = {mismatch[0.55]:.4f}")
    print(f"mismatch_max_pct = {max(mismatch.values()):.4f}")
    print(f"leak_na = {leak * 1e9:.4f}")


if __name__ == "__main__":
    main()

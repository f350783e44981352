"""Divider ratio at every N, at the fastest and the slowest input, and the first edge after reset. The stimulus,
deck and counts here also serve the bench of P and S changed mid-run (benches.divider_switch)."""

import concurrent.futures
import dataclasses

import numpy as np

from orcdqs import divider_figures, spice, waves

N_VALUES = (12, 13, 14, 15, 16)
BITS = ("p0", "p1", "p2", "s0", "s1")

# FREQUENCIES
# In lock the divider sees 3.0 to 4.0 GHz. The band search counts each band at vmid upward from the slowest and
# stops at the first that reaches the target, at most one band step above 4 GHz. It recounts the fastest band at
# vhigh only when that band misses the target at vmid, which happens at ss alone, where the band gives 4.7 GHz at
# vhigh; and it recounts the slowest band at vlow only when that band already reaches the target at vmid, at ff,
# where it gives 1.6 GHz. The slowest band at vmid at ss is about 1.7 GHz. So every N is counted at 4.8 GHz, and
# again at 1.5 GHz, where the dynamic nodes hold longest.
FAST, SLOW = 4.8e9, 1.5e9

# PERIODS
# A restart at each N, then PERIODS_EACH periods at that N, at 4.8 GHz. With the slow ladder's seven this brings
# the bench to just over 100.
PERIODS_EACH = 19
FIRST_CHANGE = 3          # the reload that the first change of a segment aims at

# STIMULUS TIMING
RAMP = 0.5e-9
EDGE = 20e-12
RESET_CYCLES = 3          # one clock edge more than the prescaler's synchronous reset needs
LATENCY = 30e-12          # clock source to counter edge, less a bit's own driver
SETUP = 35e-12            # the pins reach the flop that sees them through the comparator
WINDOW = 55e-12           # a change this close to that instant may land at either reload
LOOK = 150e-12            # a bit reaches its pin within this time of its source
SOURCE_OHM = "1k"         # source resistance of reset and the code bits

# STEPS
# Steps of more than 3 ps stop the 4.8 GHz runs with timestep too small, at every method, solver and tolerance
# tried. ngspice names the first node in its own order that failed to converge, the clock driver's input, not the
# node at fault. The drivers and phase buffer alone stop at 6 ps at the first clock edge, as the whole deck does,
# and run without the buffer's cross-coupled pull-ups, whose middle node floats while both are off and is held
# by the cards' gate tunnelling and GIDL currents alone. Once a step fails, every shorter step from it fails too.
# At ff 3 ps stops in some runs. Gear at 3 ps takes twice the iterations a step there and stops as well, so the
# next try is 2 ps. A run that stops is repeated at the next step.
FAST_STEPS = (3e-12, 2e-12, 1.5e-12)
SLOW_STEPS = (5e-12, 3e-12, 2e-12, 1.5e-12)
WORKERS = 2


@dataclasses.dataclass
class Segment:
    """A restart from reset at one N, then changes of P and S.

    Each change is (new N, reload, offset): the pins change offset after the counter edge at which reload number
    `reload` takes P and S. Reload 1 is the load that the restart forces at the first counter edge, which belongs
    to the first period, and the held P and S follow the pins until that edge, so changes aim at reloads from 3 on.
    A change that comes after that edge is taken at the next reload. The segment ends `tail` periods after the last change has taken effect."""

    n: int
    changes: tuple = ()
    tail: int = 1


@dataclasses.dataclass
class Run:
    name: str
    frequency: float
    segments: list


def bits(n):
    p, s = divmod(n, 4)
    if not 0 <= s <= p < 8:
        raise ValueError(f"N = {n} has no P and S with S <= P")
    return {"p0": p & 1, "p1": p >> 1 & 1, "p2": p >> 2 & 1, "s0": s & 1, "s1": s >> 1 & 1}


def count_edges(release, taken, reloads):
    """Clock edge numbers of the counter edges before each reload, at which the divider takes P and S for it, and
    of the div edges, after a release whose first clock edge with reset low is `release`.

    taken(i) is the N that reload i takes. The release stands for a div edge at the clock edge before it. A
    prescaler cycle is 5 clock edges when mc was high at the counter edge that starts it. From the release to the
    first counter edge mc is S >= 1, at that edge S >= 2, and after it the S counter, which the first load starts
    at S - 2. The first load leaves the P counter at P - 2, and a reload comes at the counter edge after the count
    of 1, with div one counter edge later."""
    p, s = divmod(taken(1), 4)
    edge = release - 1 + 4 + (s >= 1)
    count, swallow, lead, mc = p - 2, max(s - 2, 0), False, s >= 2
    samples, divs, previous = [edge], [], edge
    while len(divs) < reloads:
        edge, mc = edge + 4 + mc, swallow > 0
        if lead:
            divs.append(edge)
        lead = count == 1
        if lead:
            p, swallow = divmod(taken(len(samples) + 1), 4)
            count = p
            samples.append(previous)
        else:
            count, swallow = count - 1, max(swallow - 1, 0)
        previous = edge
    return samples, divs


class Stimulus:
    """Source waveforms of one run, with the planned change times."""

    def __init__(self, run):
        self.run = run
        self.period = 1 / run.frequency
        self.start = RAMP + self.period
        self.levels = {bit: [(0.0, 0)] for bit in BITS}
        self.reset = [(0.0, 1)]
        self.segments = []
        self.periods = 0          # output periods that the segments plan to count
        edge = RESET_CYCLES + 2
        for segment in run.segments:
            edge = self.add(segment, edge)
        self.stop = self.time(edge + 2)

    def time(self, edge):
        return self.start + edge * self.period

    def set_bits(self, when, n):
        for bit, level in bits(n).items():
            self.levels[bit].append((when, level))

    def add(self, segment, release):
        # Sources turn off the clock's corners: two sources that turn at the same instant stop the run.
        self.set_bits(self.time(release - RESET_CYCLES + 0.25), segment.n)
        release_time = self.time(release - 0.4)
        self.reset.append((release_time, 0))
        schedule = sorted(segment.changes, key=lambda change: change[1])
        if any(reload < 3 for _, reload, _ in schedule):
            raise ValueError("a change can aim at reload 3 at the earliest")

        def late(offset):
            return LATENCY + offset > -SETUP

        def taken(i):
            n = segment.n
            for new, reload, offset in schedule:
                if i > reload or i == reload and not late(offset):
                    n = new
            return n

        # Period k starts at div edge k and takes reload k + 1.
        last = max([reload + late(offset) for _, reload, offset in schedule], default=1)
        samples, divs = count_edges(release, taken, last + segment.tail)
        planned = []
        for new, reload, offset in schedule:
            when = self.time(samples[reload - 1]) + LATENCY + offset
            self.set_bits(when, new)
            planned.append((when, new))
        end = divs[last + segment.tail - 1]
        self.periods += last + segment.tail - 1
        self.segments.append((release_time, self.time(end + 2.25), segment.n, planned))
        self.reset.append((self.time(end + 2.25), 1))
        return end + RESET_CYCLES + 3

    def pwl(self, events):
        """Levels switched at the given times; the level set before the supply is up starts with it."""
        events = sorted(events, key=lambda event: event[0])
        level = [value for when, value in events if when <= RAMP][-1]
        points = [(0.0, 0.0), (RAMP, level)]
        for when, value in events:
            if when > RAMP and value != level:
                points += [(when, level), (when + EDGE, value)]
                level = value
        return "pwl(" + " ".join(f"{t:.6e} {'{vdd}' if v else 0}" for t, v in points) + ")"

    def clock(self, inverted):
        low, high = ("{vdd}", 0) if inverted else (0, "{vdd}")
        return f"pulse({low} {high} {self.start:.6e} {EDGE:.1e} {EDGE:.1e} {self.period / 2 - EDGE:.6e} {self.period:.6e})"


def deck(corner, stimulus, name, step):
    lines = [f"* divider bench, {stimulus.run.name}",
             f".include {corner['header']}", f".include {corner['netlist']}", f".include {spice.ROOT / 'spice/divider.sp'}",
             # The kit cells' extracted nets give no operating point, so the run starts from zero with the supply.
             f".option abstol=1e-10 klu method=trap", "",
             "* SUPPLY AND SOURCES", "vsupply vdd 0 pwl(0 0 " + f"{RAMP:.3e}" + " {vdd})", "vground vss 0 0",
             f"vin in_source 0 {stimulus.clock(False)}", f"vinb inb_source 0 {stimulus.clock(True)}",
             f"vrst rst_source 0 {stimulus.pwl(stimulus.reset)}"]
    lines += [f"v{bit} {bit}_source 0 {stimulus.pwl(stimulus.levels[bit])}" for bit in BITS]
    lines += ["", "* DRIVERS",
              "* The clock comes through kit buffers. Reset and the code bits change a few times a run, so each comes",
              "* through 1 kOhm, about a BUFx4's output resistance, which spares the run fourteen hundred parasitics.",
              "xin_driver vss vdd in_source in BUFx4_ASAP7_75t_R", "xinb_driver vss vdd inb_source inb BUFx4_ASAP7_75t_R",
              f"rrst_driver rst_source rst {SOURCE_OHM}"]
    lines += [f"r{bit}_driver {bit}_source {bit} {SOURCE_OHM}" for bit in BITS]
    lines += ["", "* DIVIDER, CLOCKED BY A PHASE BUFFER AND LOADED BY THE PFD",
              "xbuffer in inb clk vdd vss phase_buffer",
              "xdivider clk p0 p1 p2 s0 s1 rst div vdd vss divider",
              # div drives only the clock pin of the PFD's div flop, so that flop, held in reset as the PFD holds it
              # with en low, is the whole load; the rest of the PFD would add sixty idle devices to every step.
              "xpfd_div vss vdd div vdd vss vdd qnd DFFASRHQNx1_ASAP7_75t_R"]
    lines += [f"Cw_{net} {net} vss {{0.15f*wire_scale}}" for net in ("in", "inb", "clk", "rst", "div", *BITS)]
    probes = " ".join(f"v({net})" for net in ("clk", "div", "xdivider.count", "xdivider.load", "rst", *BITS))
    lines += ["", ".control", f"save {probes}", f"tran 1p {stimulus.stop:.6e} 0 {step:.2e} uic", spice.end_marker(),
              "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt {probes}", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(corner, run):
    stimulus = Stimulus(run)
    name = f"divider_{run.name}"
    steps = SLOW_STEPS if run.frequency < FAST else FAST_STEPS
    for step in steps:
        try:
            spice.run(deck(corner, stimulus, name, step), corner["dir"], name, end=stimulus.stop)
            break
        except spice.SimulationError:
            if step == steps[-1] or "Timestep too small" not in (corner["dir"] / f"{name}.log").read_text():
                raise
    return stimulus, spice.read_table(corner["dir"] / f"{name}.txt")


def pin_change(table, bit, planned, level):
    """The time at which a bit crosses level at the divider pin, within LOOK after its planned change."""
    time = table["time"]
    found = [edge for rising in (True, False) for edge in waves.crossings(time, table[f"v({bit})"], level, rising)
             if planned <= edge <= planned + LOOK]
    if len(found) != 1:
        raise divider_figures.FigureError(f"{bit} crosses {len(found)} times after its change at {planned:.4e} s")
    return found[0]


@dataclasses.dataclass
class Result:
    ratio: int = 0
    switch: int = 0
    periods: int = 0
    restarts: list = dataclasses.field(default_factory=list)     # (N, input cycles to the first div edge)


def evaluate(stimulus, table, level):
    """Errors and periods over the segments of one run, and the input cycles from each release to its first div
    edge."""
    time = table["time"]
    clock = waves.crossings(time, table["v(clk)"], level)
    outputs = waves.crossings(time, table["v(div)"], level)
    counter = waves.crossings(time, table["v(xdivider.count)"], level)
    reloads = divider_figures.edges_while_high(counter, time, table["v(xdivider.load)"], level)
    samples = counter[np.searchsorted(counter, reloads[reloads > counter[0]]) - 1] - SETUP
    falls = waves.crossings(time, table["v(rst)"], level, rising=False)
    releases, ends = [], []
    result = Result()
    for start, end, n, planned in stimulus.segments:
        later = falls[(falls > start - stimulus.period) & (falls < end)]
        if later.size != 1:
            raise divider_figures.FigureError(f"reset falls {later.size} times in the segment from {start:.4e} s")
        releases.append(later[0])
        ends.append(end)
        edges = outputs[(outputs > start) & (outputs < end)]
        changes = []
        for when, new in planned:
            moved = [bit for bit in BITS if bits(new)[bit] != bits(divider_figures.in_force(changes, n, when))[bit]]
            if moved:
                changes.append((float(np.mean([pin_change(table, bit, when, level) for bit in moved])), new))
        counts = divider_figures.cycle_counts(clock, edges)
        ratio, switch, periods = divider_figures.check_periods(edges, counts, samples, changes, n, WINDOW)
        result.ratio, result.switch, result.periods = result.ratio + ratio, result.switch + switch, result.periods + periods
    # The count runs from the fall of reset at the divider's pin, over every clk rising edge after it, up to and
    # including the last one before the first div edge: the divider's delay, 60 to 100 ps, is under an input
    # period at every frequency run here, so that edge is the one that makes div.
    counts = divider_figures.restart_counts(clock, releases, outputs, ends)
    result.restarts = [(n, count) for (_, _, n, _), count in zip(stimulus.segments, counts)]
    return result


def ladder(frequency, name, steps=(*N_VALUES[1:], N_VALUES[0])):
    """A restart at N = 12, then N through steps, each change five input cycles before the reload that takes it."""
    changes = tuple((n, FIRST_CHANGE + k, -5 / frequency) for k, n in enumerate(steps))
    return Run(name, frequency, [Segment(N_VALUES[0], changes)])


def plan():
    """The slow ladder, which takes the most steps, then a fast run at each N, the longest first."""
    fast = [Run(f"fast_n{n}", FAST, [Segment(n, tail=PERIODS_EACH)]) for n in reversed(N_VALUES)]
    return [ladder(SLOW, "slow")] + fast


def run_all(runs):
    """Result of each run by name, the runs shared among the bench's workers."""
    corner = spice.corner()
    level = corner["vdd"] / 2
    with concurrent.futures.ThreadPoolExecutor(spice.workers(WORKERS)) as pool:
        outcomes = pool.map(lambda run: evaluate(*simulate(corner, run), level), runs)
        return dict(zip([run.name for run in runs], outcomes))


def main():
    results = run_all(plan())

    # The slow ladder's changes land five cycles clear of their reloads, so a miscount there is a ratio error too.
    errors = {name: result.ratio + result.switch for name, result in results.items()}
    print(f"ratio_errors = {sum(errors.values())}")
    print(f"periods_checked = {sum(result.periods for result in results.values())}")
    restarts = [restart for result in results.values() for restart in result.restarts]
    print(f"restart_errors = {len(divider_figures.restart_errors(restarts, N_VALUES))}")
    for n in N_VALUES:
        print(f"restart_cycles_n{n} = {divider_figures.worst_restart(restarts, n)}")
    counted = all(errors[name] == 0 for name in results if name.startswith("fast"))
    print(f"fmax_ghz = {FAST / 1e9 if counted else 0.0:.1f}")
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")


if __name__ == "__main__":
    main()

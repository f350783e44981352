"""Divider ratio at every N, P and S changed together mid-run, and the fastest input that still counts right."""

import concurrent.futures
import dataclasses

import numpy as np

from orcdqs import divider_figures, spice, waves

N_VALUES = (12, 13, 14, 15, 16)
SLOW, MAIN, FAST = 1.8e9, 4.8e9, 6.6e9
TOP = 7.2e9
FMAX_STEPS = (MAIN, FAST, TOP)
BITS = ("p0", "p1", "p2", "s0", "s1")

# CHANGES OF P AND S
# The chain holds every ordered pair of N once. Offsets are in input cycles from the counter edge at which the
# divider takes P and S for the reload that a change aims at: half, a quarter and a tenth of a cycle either side of
# it, on it, one and five cycles early, and four cycles late, where the counters load.
CHAIN = (12, 16, 13, 15, 14, 12, 13, 16, 15, 12, 14, 16, 12, 15, 13, 14, 15, 16, 14, 13, 12)
OFFSETS = (-0.5, 0.0, 0.5, -5.0, -0.25, 0.25, -0.1, 0.1, 4.0, -1.0)
RUNS = 4
PER_RUN = 5
FIRST_CHANGE = 3
SPACING = 2
TAIL = 8                  # periods counted after the last change of a switching run
# The fast ladders go up and down twice, so that every corner counts more than the hundred periods that the
# specification asks for where a period costs least to simulate.
UP_AND_DOWN = (13, 14, 15, 16, 15, 14, 13, 12) * 2

# STIMULUS TIMING
RAMP = 0.5e-9
EDGE = 20e-12
RESET_CYCLES = 3          # the prescaler's reset is synchronous and needs three clock edges
LATENCY = 30e-12          # clock source to counter edge, less a bit's own driver
SETUP = 35e-12            # the pins reach the flop that sees them through the comparator
WINDOW = 55e-12           # a change this close to that instant may land at either reload
LOOK = 150e-12            # a bit reaches its pin within this time of its source
SOURCE_OHM = "1k"         # source resistance of reset and the code bits

# The kit buffers' parasitic nets stop trapezoidal integration with timestep too small when a step of more than a
# few ps lands on a clock edge, mostly in the first clock cycles. 5 ps runs through with a 1.8 GHz clock at the
# typical corner, and faster clocks start at 3 ps. A run that stops is repeated at the next step.
MAX_STEPS = (5e-12, 3e-12, 1.5e-12)
FIRST_STEP_ABOVE = 2e9
WORKERS = 3


@dataclasses.dataclass
class Segment:
    """A restart from reset at one N, then changes of P and S.

    Each change is (new N, reload, offset): the pins change offset after the counter edge at which the reload of
    that number, counted from the load that the restart forces, takes P and S. A change that comes after that edge
    is taken at the next reload. The segment ends `tail` periods after the last change has taken effect."""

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
    """Clock edge numbers of the counter edges that take P and S for each reload, and of the div edges, after a
    release at clock edge `release`.

    taken(i) is the N that reload i takes. The counters clock one edge after the release, with init forcing the
    first load, and a reload takes what the pins held at the counter edge before it. A prescaler cycle is 5 clock
    edges when mc was high before the counter edge that starts it."""
    edge, previous, state, mc_before, last_was_reload = release + 1, release, 0, False, False
    swallow, samples, divs = 0, [], []
    while len(divs) < reloads:
        reload = not samples or state == 1
        if last_was_reload:
            divs.append(edge)
        if reload:
            p, swallow = divmod(taken(len(samples) + 1), 4)
            state = p
            samples.append(previous)
        else:
            state -= 1
            swallow = max(swallow - 1, 0)
        last_was_reload = reload
        previous, edge, mc_before = edge, edge + 4 + mc_before, swallow > 0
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

        def late(offset):
            return LATENCY + offset > -SETUP

        def taken(i):
            n = segment.n
            for new, reload, offset in schedule:
                if i > reload or i == reload and not late(offset):
                    n = new
            return n

        last = max([reload + late(offset) for _, reload, offset in schedule], default=1)
        samples, divs = count_edges(release, taken, last + segment.tail)
        planned = []
        for new, reload, offset in schedule:
            when = self.time(samples[reload - 1]) + LATENCY + offset
            self.set_bits(when, new)
            planned.append((when, new))
        end = divs[last + segment.tail - 1]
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
             ".option abstol=1e-10 klu", "",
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
              # The PFD is held in reset by en, so only its flop's clock pin loads div.
              "xpfd vss div vss up upb dn dnb vdd vss pfd"]
    lines += [f"Cw_{net} {net} vss {{0.15f*wire_scale}}" for net in ("in", "inb", "clk", "rst", "div", *BITS)]
    probes = " ".join(f"v({net})" for net in ("clk", "div", "xdivider.count", "xdivider.load", "rst", *BITS))
    lines += ["", ".control", f"save {probes}", f"tran 1p {stimulus.stop:.6e} 0 {step:.2e} uic", spice.end_marker(),
              "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt {probes}", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(corner, run):
    stimulus = Stimulus(run)
    name = f"divider_{run.name}"
    steps = MAX_STEPS if run.frequency < FIRST_STEP_ABOVE else MAX_STEPS[1:]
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


def evaluate(stimulus, table, level):
    """(ratio errors, switch errors, periods checked) over the segments of one run, and the input cycles from each
    release of reset to the first div edge."""
    time = table["time"]
    clock = waves.crossings(time, table["v(clk)"], level)
    outputs = waves.crossings(time, table["v(div)"], level)
    counter = waves.crossings(time, table["v(xdivider.count)"], level)
    reloads = divider_figures.edges_while_high(counter, time, table["v(xdivider.load)"], level)
    samples = counter[np.searchsorted(counter, reloads[reloads > counter[0]]) - 1] - SETUP
    falls = waves.crossings(time, table["v(rst)"], level, rising=False)
    releases = [falls[falls > start][0] for start, *_ in stimulus.segments]
    totals = np.zeros(3, int)
    for start, end, n, planned in stimulus.segments:
        edges = outputs[(outputs > start) & (outputs < end)]
        changes = []
        for when, new in planned:
            moved = [bit for bit in BITS if bits(new)[bit] != bits(divider_figures.in_force(changes, n, when))[bit]]
            if moved:
                changes.append((float(np.mean([pin_change(table, bit, when, level) for bit in moved])), new))
        counts = divider_figures.cycle_counts(clock, edges)
        totals += divider_figures.check_periods(edges, counts, samples, changes, n, WINDOW)
    return (*totals, divider_figures.restart_counts(clock, releases, outputs))


def ladder(frequency, name, steps=(*N_VALUES[1:], N_VALUES[0])):
    """N from 12 through steps, each change five input cycles before the reload that takes it."""
    return Run(name, frequency, [Segment(N_VALUES[0], tuple((n, k + 2, -5 / frequency) for k, n in enumerate(steps)))])


def switching(frequency, part, name):
    """Part of the chain of every ordered pair of N, each change at its own offset from a reload.

    Changes come every SPACING reloads, so the N between two changes has periods that no change touches."""
    pairs = list(zip(CHAIN, CHAIN[1:]))[part * PER_RUN:(part + 1) * PER_RUN]
    changes = tuple((new, FIRST_CHANGE + k * SPACING, OFFSETS[(part * PER_RUN + k) % len(OFFSETS)] / frequency)
                    for k, (_, new) in enumerate(pairs))
    return Run(name, frequency, [Segment(pairs[0][0], changes, tail=TAIL)])


def fastest(results, fast_runs):
    """The highest clock of FMAX_STEPS up to which every run counts right, or 0 if the 4.8 GHz run misses: a step
    counts only when every step below it does."""
    works = (sum(results["main"][:2]) == 0, sum(sum(results[name][:2]) for name in fast_runs) == 0,
             sum(results["top"][:2]) == 0)
    fmax = 0.0
    for frequency, counted in zip(FMAX_STEPS, works):
        if not counted:
            break
        fmax = frequency
    return fmax


def main():
    corner = spice.corner()
    level = corner["vdd"] / 2
    # The first part of the chain, with 12 to 16, 16 to 13, 13 to 15, 15 to 14 and 14 to 12 just before, at and just
    # after a reload, runs at 4.8 GHz. The rest runs at 6.6 GHz, where a period costs a third less to simulate. Every N
    # is also counted once at 1.8 GHz, each changed five input cycles before its reload.
    fast_switching = [switching(FAST, part, f"fast_switching_{part}") for part in range(1, RUNS)]
    plan = [switching(MAIN, 0, "main"), ladder(SLOW, "slow"), *fast_switching, ladder(FAST, "fast", UP_AND_DOWN),
            ladder(TOP, "top", UP_AND_DOWN)]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        outcomes = pool.map(lambda run: evaluate(*simulate(corner, run), level), plan)
        results = dict(zip([run.name for run in plan], outcomes))
    fast_runs = ["fast", *(run.name for run in fast_switching)]
    fmax = fastest(results, fast_runs)
    # The slow ladder's changes land five cycles clear of their reloads, so a miscount there is a ratio error.
    print(f"ratio_errors = {sum(results['slow'][:2]) + results['main'][0]}")
    print(f"switch_errors = {sum(results[name][1] for name in ('main', *fast_runs))}")
    print(f"periods_checked = {sum(result[2] for result in results.values())}")
    print(f"ratio_errors_fast = {sum(results['fast'][:2]) + sum(results[run.name][0] for run in fast_switching)}")
    print(f"fmax_ghz = {fmax / 1e9:.1f}")
    restart = [count for result in results.values() for count in result[3]]
    print(f"restart_cycles_min = {min(restart)}")
    print(f"restart_cycles_max = {max(restart)}")


if __name__ == "__main__":
    main()

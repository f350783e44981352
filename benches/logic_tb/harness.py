"""Drivers and checks that close the logic's loops around the per-cycle plant in a cocotb bench."""

import math
from dataclasses import dataclass
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from orcdqs import plant, rtl

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
PERIOD_PS = 4000
IN_WINDOW_PS = 3000

# Required by the specification, so that a change of the RTL parameters cannot move the check with it
LOCK_CYCLES = 16
WINDOW_SYNC_CYCLES = 2
SETTLED_V = 1e-3

# Register map
CTRL, CONFIG, STATUS, SEARCH = 0x00, 0x04, 0x08, 0x0C
OFF, BIAS, SEARCHING, SETTLE, RUN, STANDBY, CLOSE, WAKE_PRESET, START, FAILED = range(10)
TAP_NONE, TAP_LOW, TAP_MID, TAP_HIGH = range(4)

OUTPUTS = ("en", "reg_en", "cp_en", "pump_on", "hold", "preset", "band", "icode", "p", "s", "div_rst", "lock")
INTERNAL = ("lost_lock", "state", "error", "band_valid", "n_refused", "window_refused")
PARAMETERS = rtl.parameters()

# The miss count is sized from the jitter bench's spectrum, so the check follows the RTL's own value
LOST_CYCLES = PARAMETERS["LOST_CYCLES"]


def config_word(n, auto_band=1, band=0):
    return (n & 0x1F) | (auto_band << 8) | (band << 16)


def parameter_set(name):
    return plant.load(CASES / f"model_{name}.json")


@dataclass
class Record:
    cycle: int
    values: dict
    result: plant.Cycle

    def __getattr__(self, name):
        try:
            return self.values[name]
        except KeyError:
            raise AttributeError(name) from None

    @property
    def good(self):
        """A real comparison with the pump on, within the window."""
        return self.result.compared and self.result.in_window and self.values["pump_on"] == 1

    @property
    def seen_good(self):
        """The comparison that the lock counters take at the end of this cycle, through the synchroniser, was good."""
        return self.result.seen_good


class Bench:
    def __init__(self, dut, parameters, off_rise=None):
        self.dut = dut
        self.set = parameters
        self.plant = plant.Plant(parameters, off_rise)
        if plant.WINDOW_SYNC_CYCLES != WINDOW_SYNC_CYCLES:
            raise ValueError(f"the plant delays in_window {plant.WINDOW_SYNC_CYCLES} cycles, the logic "
                             f"{WINDOW_SYNC_CYCLES}")
        self.history = []
        self.failures = []

    # CHECKS
    def check(self, condition, message):
        if not condition:
            self.failures.append(message)
            self.dut._log.error("check failed: %s", message)
        return bool(condition)

    def finish(self):
        assert not self.failures, f"{len(self.failures)} checks failed: " + "; ".join(self.failures[:12])

    # START
    async def start(self):
        dut = self.dut
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "div", "in_window"):
            getattr(dut, name).value = 0
        dut.rst_n.value = 0
        Clock(dut.ref_clk, PERIOD_PS, unit="ps").start()
        for _ in range(3):
            await RisingEdge(dut.ref_clk)
        await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 1
        cocotb.start_soon(self._drive())
        await self.cycles(1)

    def _read(self, name):
        value = getattr(self.dut, name).value
        try:
            return int(value)
        except ValueError:
            self.check(False, f"{name} is unknown ({value}) at cycle {len(self.history)}")
            return 0

    async def _drive(self):
        dut = self.dut
        edge = RisingEdge(dut.ref_clk)
        while True:
            await edge
            await ReadOnly()
            values = {name: self._read(name) for name in OUTPUTS + INTERNAL}
            controls = plant.Controls(**{name: values[name] for name in plant.Controls.__dataclass_fields__})
            result = self.plant.step(controls)
            record = Record(len(self.history), values, result)
            self.history.append(record)
            self._invariants(record)

            events = [(min(max(1, round(t * 1e12)), PERIOD_PS - 1), level) for t, level in result.div]
            events.append((IN_WINDOW_PS, None))
            events.sort(key=lambda event: event[0])
            now = 0
            for at, level in events:
                if at > now:
                    await Timer(at - now, unit="ps")
                    now = at
                if level is None:
                    dut.in_window.value = int(result.in_window)
                else:
                    dut.div.value = level

    def _invariants(self, record):
        k = record.cycle
        for violation in record.result.violations:
            self.check(False, f"cycle {k}: {violation}")
        if k == 0:
            return
        before = self.history[k - 1]
        self.check(not (record.error and record.lock), f"cycle {k}: error and lock together")

        # Lock after exactly LOCK_CYCLES real comparisons within the window, each seen through the synchroniser
        if record.lock and not before.lock:
            run = self.history[max(0, k - LOCK_CYCLES):k]
            self.check(len(run) == LOCK_CYCLES and all(r.seen_good for r in run),
                       f"cycle {k}: lock without {LOCK_CYCLES} comparisons in the window before it")
            if k > LOCK_CYCLES:
                self.check(not self.history[k - LOCK_CYCLES - 1].seen_good,
                           f"cycle {k}: lock later than the {LOCK_CYCLES}th comparison in the window")

        # lost_lock after exactly LOST_CYCLES misses while locked
        if record.lost_lock and not before.lost_lock:
            run = self.history[max(0, k - LOST_CYCLES):k]
            self.check(before.lock == 1, f"cycle {k}: lost_lock set while not locked")
            self.check(len(run) == LOST_CYCLES and not any(r.result.seen_in_window for r in run),
                       f"cycle {k}: lost_lock without {LOST_CYCLES} misses before it")
            if k > LOST_CYCLES:
                self.check(self.history[k - LOST_CYCLES - 1].result.seen_in_window,
                           f"cycle {k}: lost_lock later than the {LOST_CYCLES}th miss")

        # C1 settled and shared with C2 when the pump comes on
        if record.pump_on and not before.pump_on:
            analog = before.result
            self.check(abs(analog.vctrl - analog.vc1) < SETTLED_V,
                       f"cycle {k}: pump on with vctrl {1e3 * (analog.vctrl - analog.vc1):.2f} mV from C1")
            if before.preset:
                tap = self.set.taps[plant.TAPS[before.preset - 1]]
                self.check(abs(analog.vc1 - tap) < SETTLED_V,
                           f"cycle {k}: pump on with C1 {1e3 * (analog.vc1 - tap):.2f} mV from its preset tap")

    # WAITING
    @property
    def now(self):
        return self.history[-1] if self.history else None

    async def cycles(self, count):
        # The driver records each edge in the read-only phase, so the waiter looks a picosecond later.
        for _ in range(count):
            await RisingEdge(self.dut.ref_clk)
        await Timer(1, unit="ps")

    async def until(self, condition, limit):
        """Cycle index at which condition(record) first holds within limit cycles, else None."""
        for _ in range(limit):
            await self.cycles(1)
            if condition(self.history[-1]):
                return self.history[-1].cycle
        return None

    # APB
    async def transfer(self, address, data=0, write=True):
        """One APB transfer, driven on falling edges; returns (prdata, pslverr) of its access phase."""
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.psel.value, dut.penable.value, dut.pwrite.value = 1, 0, int(write)
        dut.paddr.value, dut.pwdata.value = address, data
        await FallingEdge(dut.ref_clk)
        dut.penable.value = 1
        await ReadOnly()
        ready, error, read = int(dut.pready.value), int(dut.pslverr.value), int(dut.prdata.value)
        self.check(ready == 1, f"pready low at address {address:#x}")
        await FallingEdge(dut.ref_clk)
        dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0
        return read, error

    async def write(self, address, data):
        _, error = await self.transfer(address, data, True)
        self.check(error == 0, f"pslverr on a write to {address:#x}")

    async def read(self, address):
        data, error = await self.transfer(address, 0, False)
        self.check(error == 0, f"pslverr on a read of {address:#x}")
        return data

    # SEQUENCES
    async def power_up(self, n, limit=8000):
        """Enable at N with the band search; the cycle of lock or error, or None."""
        await self.write(CONFIG, config_word(n))
        await self.write(CTRL, 1)
        return await self.until(lambda r: r.lock or r.error, limit)

    def expected_bands(self, n, window=None):
        """Bands that the search may keep at N, allowing a count and a half either way at each decision."""
        window = window or PARAMETERS["WINDOW_DEFAULT"]
        return {plant.search_rule(self.set, n, window, scale) for scale in (1 - 1.5 / window, 1.0, 1 + 1.5 / window)}

    def since(self, cycle):
        return self.history[cycle:]

    def searched(self, cycle=0):
        return any(r.state == SEARCHING for r in self.since(cycle))

    def relock_ns(self, cycle):
        """Time from cycle to the next lock rise, in ns, or infinity."""
        for r in self.since(cycle + 1):
            if r.lock and not self.history[r.cycle - 1].lock:
                return (r.cycle - cycle) * PERIOD_PS / 1000
        return math.inf

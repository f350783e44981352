"""Cases of the logic's bench, each a cocotb test that closes the loops around the plant and checks what it sees."""

import cocotb
from cocotb.triggers import FallingEdge

from benches.logic_tb.harness import (LOCK_CYCLES, OFF, CONFIG, CTRL, FAILED, PARAMETERS, PERIOD_PS, SEARCH, SEARCHING,
                                      SETTLE, SETTLED_V, STANDBY, STATUS, TAP_HIGH, TAP_MID, TAP_NONE, WAKE_PRESET,
                                      WINDOW_SYNC_CYCLES, Bench, config_word, parameter_set)
from orcdqs import rtl

CORNERS = ("tt", "ss", "ff")
N_RANGE = (12, 13, 14, 15, 16)
RELOCK_LIMIT_NS = 300
WAKE_LIMIT = 400
GAP_CYCLES = 8  # cycles from a band change to the first count sample
TEN_US = 2500
NAMES = []

# Held cycles that one cycle off counts, fixed here so that a change of the RTL cannot move the check with it
OFF_RATE = 42

# C1 and vctrl rise while disabled at ff and 105 C, 3.309 mV in 10 us (standby bench, signoff sim standby, schematic)
OFF_RISE_FF = 0.33e-3 / 1e-6

# Relock at ff and 105 C, N = 14, from the relock set with its standby currents and the plant's rise while disabled.
# A row is cycles disabled, cycles in standby, then its stated figures: preset to vmid, C1 at the release less its
# value at lock (mV), relock from the write that ends the time off and from the release (ns). The figures are this
# bench's own (signoff sim logic) with the plant's lock window and rise while disabled at that point.
RELOCK_N = 14
SETTLED_CYCLES = 200
C1_TOLERANCE_MV = 0.5
RELOCK_ROWS = {
    "standby_10us": (0, TEN_US, False, -0.08, 140, 100),
    "standby_40us": (0, 4 * TEN_US, False, -0.30, 164, 124),
    "standby_100us": (0, 10 * TEN_US, False, -0.75, 288, 248),
    "standby_1ms": (0, 100 * TEN_US, False, -7.53, 648, 608),
    "standby_beyond_count": (0, PARAMETERS["LONG_STANDBY_DEFAULT"] + 1, True, 36.25, 2480, 840),
    "disable_1us": (TEN_US // 10, 0, False, 0.32, 528, 88),
    "disable_4us": (4 * TEN_US // 10, 0, False, 1.29, 796, 356),
    "disable_16us": (16 * TEN_US // 10, 0, False, 5.17, 992, 552),
    "disable_64us": (64 * TEN_US // 10, 0, False, 20.69, 1196, 756),
    "disable_100us": (10 * TEN_US, 0, True, 36.26, 2880, 840),
    "disable_then_standby": (64 * TEN_US // 10, TEN_US, False, 20.62, 796, 756),
}
RELOCK_BELOW_LIMIT = (False, 28.28, 1244, 804)
RELOCK_ABOVE_LIMIT = (True, 36.26, 2880, 840)


def case(function):
    NAMES.append(function.__name__)
    return cocotb.test()(function)


async def locked_bench(dut, name, n):
    bench = Bench(dut, parameter_set(name))
    await bench.start()
    locked = await bench.power_up(n)
    bench.check(locked is not None and bench.now.lock, f"no lock at N = {n} from power-up")
    return bench


def check_search_order(bench, start=0):
    """The search counts from the slowest band toward the fastest, one band at a time."""
    bands = []
    for r in bench.since(start)[:-1]:
        # outputs follow the state by a cycle
        band = bench.history[r.cycle + 1].band
        if r.state == SEARCHING and (not bands or bands[-1] != band):
            bands.append(band)
    if bench.check(bands and bands[0] == 7, f"search began at band {bands[:1]}, not at 7"):
        bench.check(all(a - b == 1 for a, b in zip(bands, bands[1:])), f"search stepped through bands {bands}")
    return bands


def band_dwells(bench, start=0, end=None):
    """Cycles that each search from start to end spends on each band it counts, the first and last band of a search
    left out, since the band output follows the state by a cycle."""
    searches, dwell, band = [], [], None
    for r in bench.history[start:end]:
        if r.state != SEARCHING:
            if dwell:
                searches.append(dwell[1:-1])
            dwell, band = [], None
        elif r.band == band:
            dwell[-1] += 1
        else:
            dwell.append(1)
            band = r.band
    if dwell:
        searches.append(dwell[1:-1])
    return searches


def held_c1(bench, release, held):
    """C1 when pump_on rises, against the value that was held for it."""
    c1 = bench.history[release - 1].result.vc1
    bench.check(abs(c1 - held) < SETTLED_V, f"pump on with C1 {1e3 * (c1 - held):.2f} mV from its held value")
    return c1


def check_wake(bench, wake_cycle, preset_expected):
    """Wake order: hold closes with the pump off, an optional preset to vmid, then the regulator, then the release."""
    after = bench.since(wake_cycle)
    hold_closed = next((r.cycle for r in after if not r.hold), None)
    regulator = next((r.cycle for r in after if r.reg_en), None)
    release = next((r.cycle for r in after if r.pump_on), None)
    if not bench.check(None not in (hold_closed, regulator, release), "wake did not reach the release"):
        return
    window = bench.history[hold_closed:release]
    bench.check(regulator - hold_closed >= PARAMETERS["HOLD_CLOSE_CYCLES"],
                f"regulator on {regulator - hold_closed} cycles after hold closed")
    bench.check(release - regulator == PARAMETERS["REG_START_CYCLES"],
                f"release {release - regulator} cycles after the regulator")
    released = bench.history[release]
    bench.check(released.div_rst == 0 and bench.history[release - 1].div_rst == 1,
                "divider not released on the edge that raises pump_on")
    presets = [r for r in window if r.preset != TAP_NONE]
    if preset_expected:
        bench.check(len(presets) >= PARAMETERS["PRESET_SETTLE_CYCLES"] and all(r.preset == TAP_MID for r in presets),
                    f"wake preset to vmid for {len(presets)} cycles")
        bench.check(all(r.reg_en == 0 for r in presets), "wake preset with the regulator on")
    else:
        bench.check(not presets, f"wake preset for {len(presets)} cycles after a short standby")
    bench.check(not any(r.state == SEARCHING for r in window), "wake searched with band_valid set")


# POWER-UP OVER EVERY TARGET IN RANGE
@cocotb.parametrize(corner=CORNERS, n=N_RANGE)
async def power_up(dut, corner, n):
    """Lock from power-up with a search; error stays low and the search keeps the rule's band."""
    bench = Bench(dut, parameter_set(corner))
    await bench.start()
    bench.check(bench.now.state == OFF and bench.now.en == 0, "not off after reset")
    locked = await bench.power_up(n)
    bench.check(locked is not None and bench.now.lock == 1, f"no lock at N = {n}")
    bench.check(not any(r.error for r in bench.history), "error raised for a target in range")
    bench.check(bench.searched(), "no search at power-up")
    bench.check(bench.now.band_valid == 1, "band_valid clear after the search")
    expected = bench.expected_bands(n)
    release = next((r.cycle for r in bench.history if r.pump_on), None)
    if locked is not None and release is not None:
        dut._log.info("%s N = %d: band %d, lock %.0f ns after the release", corner, n, bench.now.band,
                      (locked - release) * 4.0)
    bench.check(bench.now.band in expected, f"band {bench.now.band} kept, the rule gives {sorted(expected, key=str)}")
    check_search_order(bench)
    biased = next((r.cycle for r in bench.history if r.en), None)
    first_count = next((r.cycle for r in bench.history if r.state == SEARCHING), None)
    if bench.check(None not in (biased, first_count), "no bias or no search"):
        bench.check(first_count - biased >= PARAMETERS["BIAS_SETTLE_CYCLES"] - 1,
                    f"search {first_count - biased} cycles after the bias came on")
    if locked is not None:
        await bench.cycles(200)
        bench.check(all(r.lock for r in bench.since(locked)), "lock dropped within 200 cycles")
        bench.check(not bench.now.lost_lock, "lost_lock set at power-up")
    bench.finish()



# TARGET OUTSIDE EVERY BAND
@case
async def outside_every_band(dut):
    """The ring slowed so that 4 GHz lies beyond the fastest band at vhigh: error, after a recount at vhigh."""
    bench = Bench(dut, parameter_set("slow"))
    await bench.start()
    bench.check(bench.expected_bands(16) == {None}, "the slow set puts N = 16 within a band")
    ended = await bench.power_up(16)
    bench.check(ended is not None and bench.now.error == 1, "no error for a target outside every band")
    recount = [r for r in bench.history if r.state == SEARCHING and r.preset == TAP_HIGH]
    bench.check(recount and all(r.band == 0 and r.hold for r in recount), "no recount of band 0 at vhigh")
    await bench.cycles(100)
    bench.check(not any(r.pump_on or r.lock for r in bench.history), "pump on or lock after the search failed")
    bench.check(bench.now.state == FAILED and bench.now.band_valid == 0, "not parked in error")
    status = await bench.read(STATUS)
    bench.check(status & 0x4, "STATUS.error clear")
    bench.finish()


@case
async def recount_at_vhigh(dut):
    """N = 12 on the slow set lies above band 0 at vmid but within it at vhigh: lock in band 0, C1 back at vmid."""
    bench = Bench(dut, parameter_set("slow"))
    await bench.start()
    bench.check(bench.expected_bands(12) == {0}, "the slow set does not need a recount at N = 12")
    locked = await bench.power_up(12)
    bench.check(locked is not None and bench.now.lock, "no lock after a recount at vhigh")
    recount = [r for r in bench.history if r.state == SEARCHING and r.preset == TAP_HIGH]
    bench.check(len(recount) >= PARAMETERS["WINDOW_DEFAULT"], "no recount at vhigh")
    bench.check(bench.now.band == 0 and not any(r.error for r in bench.history), "band or error wrong")
    if recount:
        settle = [r for r in bench.since(recount[-1].cycle + 1) if r.state == SETTLE]
        bench.check(len(settle) == PARAMETERS["PRESET_SETTLE_CYCLES"],
                    f"{len(settle)} cycles of settling at vmid after the recount")
        bench.check(all(bench.history[r.cycle + 1].preset == TAP_MID for r in settle[:-1]), "settling not at vmid")
    bench.finish()


# STANDBY
@case
async def standby_10us(dut):
    """10 us of standby from lock: outputs held, no search, no preset, no early lock, lost_lock clear, fast relock."""
    bench = await locked_bench(dut, "tt", 14)
    band, start = bench.now.band, bench.now.cycle
    await bench.write(CTRL, 3)
    await bench.cycles(8)
    r = bench.now
    bench.check((r.en, r.cp_en, r.reg_en, r.pump_on, r.hold, r.div_rst, r.preset) == (1, 1, 0, 0, 1, 1, TAP_NONE),
                f"standby outputs en {r.en} cp_en {r.cp_en} reg_en {r.reg_en} pump_on {r.pump_on} hold {r.hold} "
                f"div_rst {r.div_rst} preset {r.preset}")
    bench.check(r.lock == 0 and r.band == band and r.band_valid == 1, "standby cleared the band or kept lock")
    await bench.cycles(TEN_US)
    await bench.write(CTRL, 1)
    wake = bench.now.cycle
    relocked = await bench.until(lambda r: r.lock, WAKE_LIMIT)
    bench.check(relocked is not None, "no relock after 10 us of standby")
    check_wake(bench, wake, preset_expected=False)
    relock = bench.relock_ns(wake - 1)
    dut._log.info("relock after 10 us of standby: %.0f ns", relock)
    bench.check(relock <= RELOCK_LIMIT_NS, f"relock took {relock:.0f} ns")
    bench.check(not any(r.lost_lock for r in bench.since(start)), "lost_lock set by standby or wake")
    bench.check(not bench.searched(start), "searched after a standby with band_valid set")
    bench.finish()


@case
async def standby_mid_search(dut):
    """Standby in the middle of the search aborts it and clears band_valid; wake runs the whole search again."""
    bench = Bench(dut, parameter_set("tt"))
    await bench.start()
    await bench.write(CONFIG, config_word(14))
    await bench.write(CTRL, 1)
    reached = await bench.until(lambda r: r.state == SEARCHING and r.band == 5, 3000)
    bench.check(reached is not None, "search never reached band 5")
    await bench.write(CTRL, 3)
    await bench.cycles(4)
    bench.check(bench.now.state == STANDBY and bench.now.band_valid == 0, "standby kept the search or band_valid")
    await bench.cycles(200)
    await bench.write(CTRL, 1)
    wake = bench.now.cycle
    locked = await bench.until(lambda r: r.lock or r.error, 8000)
    bench.check(locked is not None and bench.now.lock, "no lock after a search cut by standby")
    bench.check(not any(r.error for r in bench.history), "error after a search cut by standby")
    check_search_order(bench, wake)
    bench.check(bench.now.band in bench.expected_bands(14), f"band {bench.now.band} after the restarted search")
    bench.finish()


@case
async def standby_whole_register(dut):
    """Standby in and out by writes of whole registers with N unchanged: no search, lock within the relock time."""
    bench = await locked_bench(dut, "tt", 14)
    start = bench.now.cycle
    same = await bench.read(CONFIG)
    await bench.write(CTRL, 3)
    await bench.write(CONFIG, same)
    await bench.cycles(500)
    await bench.write(CONFIG, same)
    await bench.write(CTRL, 1)
    wake = bench.now.cycle
    await bench.write(CONFIG, same)
    relocked = await bench.until(lambda r: r.lock, WAKE_LIMIT)
    bench.check(relocked is not None, "no relock")
    bench.check(not bench.searched(start), "a whole-register write with the same N started a search")
    bench.check(all(r.band_valid for r in bench.since(start)), "band_valid cleared by writes of the same values")
    relock = bench.relock_ns(wake - 1)
    bench.check(relock <= RELOCK_LIMIT_NS, f"relock took {relock:.0f} ns")
    bench.finish()


@case
async def wake_within_window(dut):
    """A wake whose first comparison already lies in the window locks at exactly the 16th comparison, since the
    release cycle compares nothing and the window reads high there, once the last comparison has passed the
    synchroniser."""
    parameters = parameter_set("tt")
    parameters.restart_error = 5e-12
    bench = Bench(dut, parameters)
    await bench.start()
    locked = await bench.power_up(14)
    bench.check(locked is not None and bench.now.lock, "no lock at N = 14 from power-up")
    await bench.write(CTRL, 3)
    await bench.cycles(100)
    await bench.write(CTRL, 1)
    wake = bench.now.cycle
    relocked = await bench.until(lambda r: r.lock, WAKE_LIMIT)
    release = next((r.cycle for r in bench.since(wake) if r.pump_on), None)
    if bench.check(None not in (relocked, release), "no relock"):
        expected = LOCK_CYCLES + 1 + WINDOW_SYNC_CYCLES
        bench.check(relocked - release == expected,
                    f"lock {relocked - release} cycles after the release, not {expected}")
        bench.check(all(r.good for r in bench.history[release + 1:relocked - WINDOW_SYNC_CYCLES]),
                    "a comparison after the wake missed")
    bench.finish()


# DISABLE
@case
async def disable_enable_standby_wake(dut):
    """Locked, disabled, then enable and standby written together, then a wake: the band and C1 are kept through the
    bias start and the standby, pump_on rises with C1 at its held value, and relock takes the relock time."""
    bench = await locked_bench(dut, "tt", 14)
    band, start = bench.now.band, bench.now.cycle
    await bench.write(CTRL, 0)
    held = bench.now.result.vc1
    await bench.cycles(100)
    bench.check(bench.now.state == OFF and bench.now.band_valid == 1, "disable did not stop or dropped the band")
    await bench.write(CTRL, 3)
    parked = await bench.until(lambda r: r.state == STANDBY, PARAMETERS["BIAS_SETTLE_CYCLES"] + 10)
    bench.check(parked is not None, "enable with standby did not reach standby")
    await bench.cycles(100)
    await bench.write(CTRL, 1)
    wake = bench.now.cycle
    relocked = await bench.until(lambda r: r.lock, WAKE_LIMIT)
    bench.check(relocked is not None, "no relock after the wake")
    check_wake(bench, wake, preset_expected=False)
    release = next((r.cycle for r in bench.since(wake) if r.pump_on), None)
    if release is not None:
        c1 = held_c1(bench, release, held)
        dut._log.info("C1 %.2f mV from its held value when pump_on rises", 1e3 * (c1 - held))
    relock = bench.relock_ns(wake - 1)
    dut._log.info("relock after disable, enable with standby and wake: %.0f ns", relock)
    bench.check(relock <= RELOCK_LIMIT_NS, f"relock took {relock:.0f} ns")
    bench.check(not any(r.preset for r in bench.since(start)), "C1 preset after a disable shorter than the count")
    bench.check(not bench.searched(start) and bench.now.band == band, "disable and enable searched or moved the band")
    bench.check(not any(r.lost_lock or r.error for r in bench.since(start)), "lost_lock or error")
    bench.finish()


@case
async def disable_enable(dut):
    """Locked, disabled, enabled again: the bias starts with C1 and the band kept, and the loop relocks without a
    search or a preset."""
    bench = await locked_bench(dut, "tt", 14)
    start = bench.now.cycle
    await bench.write(CTRL, 0)
    held = bench.now.result.vc1
    await bench.cycles(100)
    await bench.write(CTRL, 1)
    enable = bench.now.cycle
    relocked = await bench.until(lambda r: r.lock, PARAMETERS["BIAS_SETTLE_CYCLES"] + WAKE_LIMIT)
    bench.check(relocked is not None, "no relock after the enable")
    release = next((r.cycle for r in bench.since(enable) if r.pump_on), None)
    if release is not None:
        held_c1(bench, release, held)
    relock = bench.relock_ns(enable - 1) - 4.0 * PARAMETERS["BIAS_SETTLE_CYCLES"]
    bench.check(relock <= RELOCK_LIMIT_NS, f"relock took {relock:.0f} ns after the bias count")
    bench.check(not any(r.preset for r in bench.since(start)), "C1 preset after a short disable")
    bench.check(not bench.searched(start), "a disable and enable searched")
    bench.finish()


@case
async def disable_long(dut):
    """A disable longer than the long-standby count: the enable presets C1 to vmid for the settling count, keeping
    the band, and pump_on rises with C1 at vmid."""
    bench = await locked_bench(dut, "tt", 14)
    await bench.write(SEARCH, (3 << 12) | PARAMETERS["WINDOW_DEFAULT"])
    start = bench.now.cycle
    await bench.write(CTRL, 0)
    await bench.cycles(100)
    await bench.write(CTRL, 1)
    relocked = await bench.until(lambda r: r.lock, PARAMETERS["BIAS_SETTLE_CYCLES"] + PARAMETERS["PRESET_SETTLE_CYCLES"]
                                 + WAKE_LIMIT)
    bench.check(relocked is not None, "no relock after the enable")
    presets = [r for r in bench.since(start) if r.preset != TAP_NONE]
    bench.check(len(presets) >= PARAMETERS["PRESET_SETTLE_CYCLES"] and all(r.preset == TAP_MID for r in presets),
                f"preset to vmid for {len(presets)} cycles")
    bench.check(any(r.state == WAKE_PRESET for r in bench.since(start)), "no wake preset")
    release = next((r.cycle for r in bench.since(start) if r.pump_on and not bench.history[r.cycle - 1].pump_on), None)
    if release is not None:
        held_c1(bench, release, bench.set.taps["vmid"])
    bench.check(not bench.searched(start), "a long disable searched")
    bench.finish()


def off_limit(long_count):
    """Most cycles off after which an enable does not preset: the wake reads OFF_RATE for each off cycle but the one
    that sees the enable, and one for each bias cycle but the last."""
    return (long_count - PARAMETERS["BIAS_SETTLE_CYCLES"]) // OFF_RATE + 1


# RELOCK AGAINST TIME OFF AT FF AND 105 C
async def time_off(dut, disabled=0, standby=0):
    """Locked at the relock point, disabled for `disabled` cycles, then in standby for `standby` cycles (enable and
    standby written together after a disable), then woken. Checks the plant's rise while disabled and a wake without
    a search; returns the bench and the wake's figures."""
    bench = Bench(dut, parameter_set("relock"))
    rise = bench.plant.off_rise
    bench.check(rise is not None and abs(rise / OFF_RISE_FF - 1) < 0.02,
                f"the plant's rise while disabled is {rise} V/s, not the measured {OFF_RISE_FF:g}")
    await bench.start()
    locked = await bench.power_up(RELOCK_N)
    bench.check(locked is not None and bench.now.lock, f"no lock at N = {RELOCK_N} from power-up")
    await bench.cycles(SETTLED_CYCLES)
    start, held = bench.now.cycle, bench.now.result.vc1
    if disabled:
        await bench.write(CTRL, 0)
        await bench.cycles(disabled - 2)
    if standby:
        await bench.write(CTRL, 3)
        await bench.cycles(standby - 2)
    await bench.write(CTRL, 1)
    wake = bench.now.cycle
    relocked = await bench.until(lambda r: r.lock, PARAMETERS["BIAS_SETTLE_CYCLES"] +
                                 PARAMETERS["PRESET_SETTLE_CYCLES"] + WAKE_LIMIT)
    bench.check(relocked is not None, "no relock after the time off")
    release = next((r.cycle for r in bench.since(wake) if r.pump_on), None)
    c1 = bench.history[release - 1].result.vc1 if release is not None else float("nan")
    figures = {"wake": wake, "off": sum(r.state == OFF for r in bench.since(start)),
               "held": sum(r.hold for r in bench.since(start)),
               "disabled": sum(not r.en for r in bench.since(start)),
               "preset": any(r.state == WAKE_PRESET for r in bench.since(start)),
               "held_c1": held, "c1_mv": 1e3 * (c1 - held), "vmid_mv": 1e3 * (c1 - bench.set.taps["vmid"]),
               "relock_ns": bench.relock_ns(wake - 1),
               "loop_ns": bench.relock_ns(release - 1) if release is not None else float("inf")}
    dut._log.info("%d cycles off and %d held: %s, C1 %.2f mV from lock at the release, relock %.0f ns from the "
                  "write, %.0f ns from the release", figures["off"], figures["held"],
                  "preset" if figures["preset"] else "no preset", figures["c1_mv"], figures["relock_ns"],
                  figures["loop_ns"])
    bench.check(not bench.searched(start), "the wake searched")
    bench.check(not any(r.lost_lock or r.error for r in bench.since(start)), "lost_lock or error")
    return bench, figures


def check_stated(bench, figures, stated):
    """The wake against its stated figures: the preset, C1 at the release, and relock from the write and from the
    release no longer than stated."""
    if not bench.check(len(stated) == 4 and None not in stated, f"no stated figures for this wake: {stated}"):
        return
    preset, c1_mv, relock_ns, loop_ns = stated
    bench.check(figures["preset"] == preset, f"{'no ' if preset else ''}preset to vmid, the figure says otherwise")
    bench.check(abs(figures["c1_mv"] - c1_mv) <= C1_TOLERANCE_MV,
                f"C1 {figures['c1_mv']:.2f} mV from lock at the release, stated {c1_mv} mV")
    bench.check(figures["relock_ns"] <= relock_ns, f"relock {figures['relock_ns']:.0f} ns, stated {relock_ns} ns")
    bench.check(figures["loop_ns"] <= loop_ns, f"lock {figures['loop_ns']:.0f} ns after the release, stated {loop_ns}")


@cocotb.parametrize(row=[cocotb.Param(value=name, name=name) for name in RELOCK_ROWS])
async def relock_ff(dut, row):
    """Relock at ff and 105 C after a disable, a standby, or a disable then enable with standby, against the stated
    figure of that time off."""
    disabled, standby, *stated = RELOCK_ROWS[row]
    bench, figures = await time_off(dut, disabled, standby)
    bench.check(figures["off"] == disabled, f"disabled for {figures['off']} cycles, not {disabled}")
    if not disabled:
        bench.check(figures["held"] == standby, f"standby lasted {figures['held']} cycles, not {standby}")
        check_wake(bench, figures["wake"], preset_expected=stated[0])
    check_stated(bench, figures, stated)
    if (disabled, standby) == (0, TEN_US):
        bench.check(figures["relock_ns"] <= RELOCK_LIMIT_NS, f"relock took {figures['relock_ns']:.0f} ns")
    bench.finish()


async def disable_at_limit(dut, off_cycles, stated):
    """Disabled at the relock point for off_cycles with C1 rising as measured while off, then enabled against the
    default long-standby count: a preset to vmid only beyond the off limit, C1 at its held value risen by the time
    off otherwise, and relock against its stated figure."""
    bench, figures = await time_off(dut, off_cycles)
    bench.check(figures["off"] == off_cycles, f"disabled for {figures['off']} cycles, not {off_cycles}")
    limit = off_limit(PARAMETERS["LONG_STANDBY_DEFAULT"])
    rise = 1e3 * bench.plant.off_rise * figures["disabled"] * PERIOD_PS * 1e-12
    if figures["off"] > limit:
        bench.check(figures["preset"], f"no preset after {figures['off']} cycles off, beyond the limit of {limit}")
        bench.check(abs(figures["vmid_mv"]) < 1e3 * SETTLED_V, f"pump on with C1 {figures['vmid_mv']:.2f} mV from vmid")
    else:
        bench.check(not figures["preset"], f"preset after {figures['off']} cycles off, within the limit of {limit}")
        bench.check(abs(figures["c1_mv"] - rise) < 1e3 * SETTLED_V,
                    f"pump on with C1 {figures['c1_mv']:.2f} mV from lock, the rise while off is {rise:.2f} mV")
    check_stated(bench, figures, stated)
    bench.finish()


@case
async def disable_below_limit(dut):
    """Disabled for the longest time that keeps C1 at its held value at the default count: no preset."""
    await disable_at_limit(dut, off_limit(PARAMETERS["LONG_STANDBY_DEFAULT"]), RELOCK_BELOW_LIMIT)


@case
async def disable_above_limit(dut):
    """Disabled for one cycle more: preset to vmid, keeping the band."""
    await disable_at_limit(dut, off_limit(PARAMETERS["LONG_STANDBY_DEFAULT"]) + 1, RELOCK_ABOVE_LIMIT)


@case
async def held_count_saturates(dut):
    """The held count, set near its top while off, steps OFF_RATE a cycle and stops at the top rather than wrap, so
    an enable against the largest long-standby count still presets."""
    bench = await locked_bench(dut, "tt", 14)
    units = (1 << 20) - 1
    await bench.write(SEARCH, (units << 12) | PARAMETERS["WINDOW_DEFAULT"])
    start = bench.now.cycle
    await bench.write(CTRL, 0)
    await bench.cycles(4)
    top = (1 << len(dut.held_count)) - 1
    near = top - 3 * OFF_RATE - 5
    await FallingEdge(dut.ref_clk)
    dut.held_count.value = near
    await bench.cycles(1)
    stepped = int(dut.held_count.value)
    bench.check(stepped == near + OFF_RATE, f"held count stepped {stepped - near} in a cycle off, not {OFF_RATE}")
    await bench.cycles(10)
    bench.check(int(dut.held_count.value) == top, f"held count {int(dut.held_count.value):#x} off, not its top")
    await bench.write(CTRL, 1)
    relocked = await bench.until(lambda r: r.lock, PARAMETERS["BIAS_SETTLE_CYCLES"] +
                                 PARAMETERS["PRESET_SETTLE_CYCLES"] + WAKE_LIMIT)
    bench.check(relocked is not None, "no relock after the enable")
    bench.check(any(r.state == WAKE_PRESET for r in bench.since(start)),
                f"no wake preset from a saturated count against {units * rtl.LONG_STANDBY_UNIT} cycles")
    bench.check(not bench.searched(start), "a disable searched")
    bench.finish()


async def long_standby(dut, cycles, units=3):
    """Standby of the given length against a long-standby count written through the bus in units of 16 cycles."""
    long_count = units * rtl.LONG_STANDBY_UNIT
    bench = await locked_bench(dut, "tt", 14)
    await bench.write(SEARCH, (units << 12) | PARAMETERS["WINDOW_DEFAULT"])
    await bench.cycles(20)
    start = bench.now.cycle
    await bench.write(CTRL, 3)
    await bench.cycles(cycles - 2)
    await bench.write(CTRL, 1)
    relocked = await bench.until(lambda r: r.lock, WAKE_LIMIT + PARAMETERS["PRESET_SETTLE_CYCLES"])
    held = sum(r.hold for r in bench.since(start))
    bench.check(held == cycles, f"standby lasted {held} cycles, not {cycles}")
    wake = next(r.cycle for r in bench.since(start) if r.hold)
    check_wake(bench, wake + held, preset_expected=held > long_count)
    bench.check(relocked is not None, "no relock")
    bench.check(not bench.searched(start) and not bench.now.lost_lock, "search or lost_lock after the standby")
    bench.finish()


@case
async def long_standby_below(dut):
    """One cycle under the long-standby count: no preset."""
    await long_standby(dut, 47)


@case
async def long_standby_at(dut):
    """At the long-standby count: no preset."""
    await long_standby(dut, 48)


@case
async def long_standby_above(dut):
    """One cycle over the long-standby count: preset to vmid, keeping the band."""
    await long_standby(dut, 49)


# SEARCH WINDOW
@case
async def window_zero(dut):
    """A window length of 0 is refused: the length is kept, window_refused sets until a one clears it, the
    long-standby count is written, and the search counts the kept length."""
    bench = Bench(dut, parameter_set("tt"))
    await bench.start()
    units = PARAMETERS["LONG_STANDBY_DEFAULT"] // rtl.LONG_STANDBY_UNIT - 1
    await bench.write(SEARCH, units << 12)
    search = await bench.read(SEARCH)
    bench.check(search == (units << 12) | PARAMETERS["WINDOW_DEFAULT"], f"SEARCH reads {search:#x} after a window of 0")
    status = await bench.read(STATUS)
    bench.check(status >> 13 & 1, "window_refused clear after a window of 0")
    locked = await bench.power_up(14)
    bench.check(locked is not None and bench.now.lock and not bench.now.error, "no lock after a window of 0")
    bench.check(bench.now.band in bench.expected_bands(14), f"band {bench.now.band} after a window of 0")
    dwells = band_dwells(bench)
    reference = PARAMETERS["WINDOW_DEFAULT"] + GAP_CYCLES
    bench.check(len(dwells) == 1 and dwells[0] and all(d == reference for d in dwells[0]),
                f"search dwells {dwells}, not {reference} cycles a band")
    await bench.write(STATUS, 1 << 13)
    status = await bench.read(STATUS)
    bench.check(not status >> 13 & 1, "write-one did not clear window_refused")
    bench.finish()


@case
async def window_write_mid_search(dut):
    """SEARCH.window written from 64 to 128 in the middle of the window of the band that both lengths give at N = 15,
    where that band's count falls short of 64 and the next one reaches it: the search counts 64 to its end and keeps
    that band, and the next search counts 128."""
    n, longer = 15, 2 * PARAMETERS["WINDOW_DEFAULT"]
    bench = Bench(dut, parameter_set("tt"))
    both = bench.expected_bands(n) | bench.expected_bands(n, longer)
    bench.check(len(both) == 1 and None not in both, f"the lengths give bands {both} at N = {n}")
    target = min(both, key=str)
    await bench.start()
    await bench.write(CONFIG, config_word(n))
    await bench.write(CTRL, 1)
    reached = await bench.until(lambda r: r.state == SEARCHING and r.band == target, 3000)
    bench.check(reached is not None, f"search never reached band {target}")
    await bench.cycles(GAP_CYCLES + PARAMETERS["WINDOW_DEFAULT"] // 2)
    units = PARAMETERS["LONG_STANDBY_DEFAULT"] // rtl.LONG_STANDBY_UNIT
    await bench.write(SEARCH, (units << 12) | longer)
    locked = await bench.until(lambda r: r.lock or r.error, 8000)
    bench.check(locked is not None and bench.now.lock and bench.now.band == target,
                f"band {bench.now.band} after a window write mid-search, both lengths give {target}")
    first = band_dwells(bench)
    reference = PARAMETERS["WINDOW_DEFAULT"] + GAP_CYCLES
    bench.check(len(first) == 1 and first[0] and all(d == reference for d in first[0]),
                f"search dwells {first}, not {reference} cycles a band")

    # The next search counts the new length
    start = bench.now.cycle
    await bench.write(CONFIG, config_word(16))
    dropped = await bench.until(lambda r: not r.lock, 4)
    bench.check(dropped is not None, "lock held after N changed")
    locked = await bench.until(lambda r: r.lock or r.error, 12000)
    bench.check(locked is not None and bench.now.lock, "no lock at N = 16 after the window write")
    bench.check(bench.now.band in bench.expected_bands(16, longer), f"band {bench.now.band} at N = 16 over {longer}")
    second = band_dwells(bench, start)
    bench.check(len(second) == 1 and second[0] and all(d == longer + GAP_CYCLES for d in second[0]),
                f"search dwells {second}, not {longer + GAP_CYCLES} cycles a band")
    bench.finish()


# CHANGES WHILE LOCKED
@case
async def n_change_locked(dut):
    """A change of N while locked searches again and locks at the new N without lost_lock."""
    bench = await locked_bench(dut, "tt", 14)
    start = bench.now.cycle
    await bench.write(CONFIG, config_word(16))
    dropped = await bench.until(lambda r: not r.lock, 4)
    bench.check(dropped is not None, "lock held after N changed")
    locked = await bench.until(lambda r: r.lock or r.error, 8000)
    bench.check(bench.searched(start), "no search after N changed")
    bench.check(locked is not None and bench.now.lock and bench.now.icode == 16, "no lock at N = 16")
    bench.check(bench.now.band in bench.expected_bands(16), f"band {bench.now.band} at N = 16")
    bench.check(not any(r.lost_lock or r.error for r in bench.since(start)), "lost_lock or error after N changed")
    check_search_order(bench, start)
    bench.finish()


@case
async def forced_band_locked(dut):
    """With auto_band off, a band written while locked loses lock and sets lost_lock, which stays until cleared."""
    bench = await locked_bench(dut, "tt", 14)
    band = bench.now.band
    await bench.write(CONFIG, config_word(14, 0, band))
    await bench.cycles(100)
    bench.check(bench.now.lock and not bench.now.lost_lock and bench.now.band == band,
                "manual band equal to the searched one disturbed lock")
    wrong = band + 3 if band < 4 else band - 3
    await bench.write(CONFIG, config_word(14, 0, wrong))
    lost = await bench.until(lambda r: r.lost_lock, 100)
    bench.check(lost is not None, "lost_lock not set by a wrong band")
    await bench.cycles(200)
    bench.check(bench.now.lost_lock == 1, "lost_lock not sticky")
    status = await bench.read(STATUS)
    bench.check(status & 0x2, "STATUS.lost_lock clear")
    await bench.write(STATUS, 0x2)
    await bench.cycles(2)
    bench.check(bench.now.lost_lock == 0, "write-one did not clear lost_lock")
    bench.finish()


@case
async def refused_n(dut):
    """Writes of N = 11 and 17 while locked are refused: lock and N kept, the refused bit set and cleared by a one."""
    bench = await locked_bench(dut, "tt", 14)
    start = bench.now.cycle
    for bad in (11, 17):
        await bench.write(CONFIG, config_word(bad))
        await bench.cycles(100)
        bench.check(bench.now.lock and bench.now.icode == 14 and (bench.now.p, bench.now.s) == (3, 2),
                    f"a write of N = {bad} moved the divider or lock")
        config = await bench.read(CONFIG)
        bench.check(config & 0x1F == 14, f"CONFIG.n reads {config & 0x1F} after a write of {bad}")
        status = await bench.read(STATUS)
        bench.check(status >> 12 & 1, f"refused bit clear after a write of {bad}")
        await bench.write(STATUS, 1 << 12)
        status = await bench.read(STATUS)
        bench.check(not status >> 12 & 1, "write-one did not clear the refused bit")
    bench.check(not bench.searched(start) and all(r.lock for r in bench.since(start)), "refused N broke lock")
    bench.finish()


@case
async def bus_errors(dut):
    """Reset values over the bus; an address that does not exist returns pslverr and changes nothing."""
    bench = Bench(dut, parameter_set("tt"))
    await bench.start()
    expected = {address: rtl.reset_word(name) for name, address in rtl.ADDRESSES.items()}
    for address, value in expected.items():
        read = await bench.read(address)
        bench.check(read == value, f"{address:#x} reads {read:#x} after reset, not {value:#x}")
    for address in (0x10, 0x14, 0x02, 0xFC):
        _, error = await bench.transfer(address, 0xFFFFFFFF, True)
        bench.check(error == 1, f"no pslverr on a write to {address:#x}")
        _, error = await bench.transfer(address, 0, False)
        bench.check(error == 1, f"no pslverr on a read of {address:#x}")
    for address, value in expected.items():
        read = await bench.read(address)
        bench.check(read == value, f"{address:#x} reads {read:#x} after writes elsewhere")
    bench.check(bench.now.state == OFF, "a write elsewhere enabled the PLL")
    bench.finish()


# REAL LOSS OF LOCK
# Reference cycles from the first comparison outside the window to lost_lock: the misses that the counter takes, after
# the synchroniser's delay
LOST_LATENCY = PARAMETERS["LOST_CYCLES"] + WINDOW_SYNC_CYCLES
REFERENCE_STEP = 1.1


@case
async def reference_step_lost(dut):
    """A 10% step up of the reference frequency while locked at N = 14 throws the error out of the window: lost_lock
    rises within LOST_LATENCY cycles of the first miss, lock falls with it, and lost_lock stays until cleared."""
    bench = await locked_bench(dut, "tt", 14)
    await bench.cycles(50)
    step = bench.now.cycle
    bench.check(bench.now.lock and not bench.now.lost_lock, "not locked before the reference step")

    # The logic counts edges, whatever their spacing, so the plant alone sees the shorter reference period.
    bench.plant.period /= REFERENCE_STEP
    lost = await bench.until(lambda r: r.lost_lock, 4 * LOST_LATENCY)
    first = next((r.cycle for r in bench.since(step + 1) if not r.result.in_window), None)
    if bench.check(None not in (lost, first), "no miss or no lost_lock after the reference step"):
        dut._log.info("first miss %d cycles after the step, lost_lock %d cycles after the first miss", first - step,
                      lost - first)
        bench.check(lost - first <= LOST_LATENCY, f"lost_lock {lost - first} cycles after the first miss, not within "
                    f"{LOST_LATENCY}")
        bench.check(not bench.now.lock, "lock held with lost_lock set")
    await bench.cycles(200)
    bench.check(bench.now.lost_lock == 1, "lost_lock not sticky after the reference step")
    bench.finish()

CASE_COUNT = len(NAMES) + len(CORNERS) * len(N_RANGE) + len(RELOCK_ROWS)


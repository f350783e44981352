"""Per-reference-cycle plant around the control logic: bias taps, filter, regulator, ring, divider, PFD and lock window."""

import bisect
import collections
import json
import math
import numbers
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from orcdqs import loop, rtl

BANDS = 8
N_VALUES = range(12, 17)
TAPS = ("vlow", "vmid", "vhigh")
NODES, WEIGHTS = np.polynomial.legendre.leggauss(10)
NODES, WEIGHTS = [float(x) for x in NODES], [float(w) for w in WEIGHTS]

# Figures of the plan that the parameter sets do not carry
BIAS_START = 50e-9
AMPLIFIER_START = 200e-9
RING_START = 20e-9

# The logic takes in_window through two reference flops, so its lock counters act on a comparison that many cycles late
WINDOW_SYNC_CYCLES = rtl.WINDOW_SYNC_CYCLES


class PlantError(ValueError):
    pass


def _number(value, name, low=None):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise PlantError(f"{name} must be a finite number, not {value!r}")
    if low is not None and value <= low:
        raise PlantError(f"{name} = {value!r} must exceed {low}")
    return float(value)


# PARAMETER SETS
@dataclass
class ParameterSet:
    name: str
    fref: float
    taps: dict
    vctrl: tuple
    frequency: dict  # band -> tuple of Hz at vctrl
    icp_up: dict  # N -> A
    icp_down: dict
    r: float
    c1: float
    c2: float
    reg_pole: float  # Hz
    div_delay: float
    overlap: float
    wake: float = RING_START
    leak_c1: float = 0.0
    leak_vctrl: float = 0.0
    restart_error: float | None = None
    lock_threshold: float | None = None
    bands_chosen: dict = field(default_factory=dict)
    corner: str | None = None
    temp: float | None = None

    def __post_init__(self):
        self.curves = {band: loop.TuningCurve(self.vctrl, self.frequency[band]) for band in range(BANDS)}

    def parameters(self, n, band):
        """Loop model parameters at N and band."""
        return loop.Parameters(icp_up=self.icp_up[n], icp_down=self.icp_down[n], r=self.r, c1=self.c1, c2=self.c2,
                               tuning_vreg=self.vctrl, tuning_frequency=self.frequency[band],
                               w_reg=2 * math.pi * self.reg_pole, tau_div=self.div_delay, n=n, fref=self.fref,
                               overlap=self.overlap, leakage=self.leak_c1)

    def band_frequency(self, band, vctrl):
        return float(self.curves[band].frequency(vctrl))


def parameter_set(data, name="set"):
    """A ParameterSet from a model.json dictionary."""
    try:
        fref = _number(data["fref_hz"], "fref_hz", 0.0)
        taps = {tap: _number(data["taps_v"][tap], f"taps_v.{tap}", 0.0) for tap in TAPS}
        vctrl = tuple(_number(v, "tuning.vctrl_v") for v in data["tuning"]["vctrl_v"])
        frequency = {}
        for band in range(BANDS):
            points = data["tuning"]["frequency_hz"][str(band)]
            frequency[band] = tuple(_number(f, f"frequency of band {band}", 0.0) for f in points)
        icp_up = {n: _number(data["icp_up_a"][str(n)], f"icp_up_a.{n}", 0.0) for n in N_VALUES}
        icp_down = {n: _number(data["icp_dn_a"][str(n)], f"icp_dn_a.{n}", 0.0) for n in N_VALUES}
        network = data["filter"]
        r, c1, c2 = (_number(network[key], f"filter.{key}", 0.0) for key in ("r_ohm", "c1_f", "c2_f"))
        reg_pole = _number(data["reg_pole_hz"], "reg_pole_hz", 0.0)
        div_delay = _number(data["div_delay_s"], "div_delay_s", -1e-9)
        overlap = _number(data["overlap_s"], "overlap_s", -1e-9)
        chosen = {int(n): band for n, band in data.get("bands_chosen", {}).items()}
        corner = data.get("corner")
        if corner is not None and not isinstance(corner, str):
            raise PlantError(f"corner must be a name, not {corner!r}")
        temp = _number(data["temp"], "temp") if "temp" in data else None
    except (KeyError, TypeError, ValueError) as error:
        if isinstance(error, PlantError):
            raise
        raise PlantError(f"{name}: missing or garbled field {error}") from None
    if not taps["vlow"] < taps["vmid"] < taps["vhigh"]:
        raise PlantError(f"{name}: the taps must rise from vlow to vhigh")
    optional = {}
    for key, source in (("wake", "wake_s"), ("leak_c1", "leak_c1_a"), ("leak_vctrl", "leak_vctrl_a"),
                        ("restart_error", "restart_error_s"), ("lock_threshold", "lock_threshold_s")):
        if source in data:
            optional[key] = _number(data[source], source)
    try:
        return ParameterSet(name=name, fref=fref, taps=taps, vctrl=vctrl, frequency=frequency, icp_up=icp_up,
                            icp_down=icp_down, r=r, c1=c1, c2=c2, reg_pole=reg_pole, div_delay=div_delay,
                            overlap=overlap, bands_chosen=chosen, corner=corner, temp=temp, **optional)
    except loop.ModelError as error:
        raise PlantError(f"{name}: {error}") from None


def load(path):
    """A ParameterSet from a model.json file or a case file written by tools/model_cases.py."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise PlantError(f"cannot read {path}: {error}") from None
    return parameter_set(data, path.stem)


# SEARCH RULE
def search_rule(parameters, n, window=64, scale=1.0):
    """Band that the search should keep at N, by counts over the window, or None for a target outside every band.

    scale multiplies every count, so that a bench can ask which bands a count or two of error could give.
    """
    target = n * parameters.fref
    taps = parameters.taps

    def count(band, tap):
        return scale * window * parameters.band_frequency(band, taps[tap]) / target

    slowest, fastest = BANDS - 1, 0
    previous = None
    for band in range(slowest, -1, -1):
        counted = count(band, "vmid")
        if counted >= window:
            if band == slowest:
                return slowest if count(slowest, "vlow") <= window else None
            return band if counted - window < window - previous else band + 1
        previous = counted
    return fastest if count(fastest, "vhigh") >= window else None


# MEASURED POINTS
RATED_TEMPS = {"tt": 25.0, "ss": 105.0, "ff": 0.0}

# Lock window thresholds in s as (up leading, dn leading), by band (None for every band) and ring frequency, all at
# single wire loads. tt and ss are the lock_window bench by band with the leaf's flop-net caps removed, listing the
# frequencies that each band reaches. ff is that bench in the CI run of f6c833c, before the caps came out (0 to 1 ps
# wider at tt), as its widest threshold at 3 GHz and narrowest at 4 GHz over every band. The relock point is the model
# bench's search of the same leaf at its band and vreg with the caps removed (0.868 of T/8 at N = 14, narrower sign).
WINDOWS = {
    ("tt", 25.0): {0: {3.0e9: (38.0e-12, 37.0e-12), 4.0e9: (27.1e-12, 27.0e-12)},
                   1: {3.0e9: (38.0e-12, 37.0e-12), 4.0e9: (27.1e-12, 27.0e-12)},
                   2: {3.0e9: (37.0e-12, 37.0e-12), 4.0e9: (27.1e-12, 26.0e-12)},
                   3: {3.0e9: (37.0e-12, 37.0e-12), 4.0e9: (27.1e-12, 26.0e-12)},
                   4: {3.0e9: (37.0e-12, 36.0e-12), 4.0e9: (26.1e-12, 26.0e-12)},
                   5: {3.0e9: (37.0e-12, 36.0e-12), 4.0e9: (26.1e-12, 25.0e-12)},
                   6: {3.0e9: (37.0e-12, 36.0e-12)},
                   7: {3.0e9: (36.0e-12, 36.0e-12)}},
    ("ss", 105.0): {0: {3.0e9: (35.0e-12, 35.0e-12), 4.0e9: (23.9e-12, 24.0e-12)},
                    1: {3.0e9: (34.0e-12, 34.0e-12), 4.0e9: (23.0e-12, 23.0e-12)},
                    2: {3.0e9: (34.0e-12, 33.0e-12)},
                    3: {3.0e9: (33.0e-12, 33.0e-12)},
                    4: {3.0e9: (33.0e-12, 32.0e-12)}},
    ("ff", 0.0): {None: {3.0e9: (40e-12, 40e-12), 4.0e9: (27e-12, 27e-12)}},
    ("ff", 105.0): {7: {3.5e9: (31.0e-12, 31.0e-12)}},
}

# Rise of C1 and vctrl while disabled (V/s), the standby bench's 10 us run of the disabled blocks from the lock point
# (signoff sim standby, schematic): 0.0116 mV at tt and 3.309 mV at ff and 105 C.
OFF_RISES = {("tt", 25.0): 0.0116e-3 / 10e-6, ("ff", 105.0): 3.309e-3 / 10e-6}


def measured_point(parameters):
    """(corner, temperature) of a parameter set, the corner's rated temperature where the set gives none."""
    temp = parameters.temp if parameters.temp is not None else RATED_TEMPS.get(parameters.corner)
    return parameters.corner, temp


def window_points(parameters):
    """The lock window's measured points for a parameter set, else its own threshold, which the model bench measures
    at N = 14, for every band."""
    points = WINDOWS.get(measured_point(parameters))
    if points is not None:
        return points
    if parameters.lock_threshold is not None:
        return {None: {14 * parameters.fref: (parameters.lock_threshold, parameters.lock_threshold)}}
    raise PlantError(f"{parameters.name}: no lock window measured at {measured_point(parameters)}")


def window_threshold(points, band, frequency, leading):
    """Threshold (s) with up or dn leading, at a ring frequency in a band. Between measured frequencies it follows
    the measured fraction of T/8 and holds the nearest one beyond them; a band with no points takes every band's,
    else the nearest band's."""
    if leading not in ("up", "dn"):
        raise PlantError(f"leading must be up or dn, not {leading!r}")
    if band in points:
        measured = points[band]
    elif None in points:
        measured = points[None]
    else:
        measured = points[min((b for b in points if b is not None), key=lambda b: (abs(b - band), b))]
    side = 0 if leading == "up" else 1
    frequencies = sorted(measured)
    ratios = [measured[f][side] * 8 * f for f in frequencies]
    ratio = float(np.interp(frequency, frequencies, ratios))
    return ratio / (8 * frequency)


# FAST FORMS
def _curve_evaluator(curve):
    k3, k2, k1, k0 = (float(x) for x in curve.coefficients)
    low, high, centre = curve.low, curve.high, curve.centre
    low_f, high_f = float(curve.low_frequency), float(curve.high_frequency)
    low_g, high_g = float(curve.low_gain), float(curve.high_gain)

    def frequency(v):
        if v < low:
            value = low_f + low_g * (v - low)
        elif v > high:
            value = high_f + high_g * (v - high)
        else:
            x = v - centre
            value = ((k3 * x + k2) * x + k1) * x + k0
        return value if value > 0 else 0.0

    return frequency


def network(r, c1, c2, w_reg, v1, v2, vreg, current, leakage, time):
    """The exact RC network and regulator pole of loop.network_step, on floats.

    numpy on scalars costs about 80 us a call, and the bench steps tens of thousands of cycles, so this repeats the
    same closed form in plain floats; tests/test_plant.py holds it to loop.network_step.
    """
    total = c1 + c2
    rate = total / (r * c1 * c2)
    settled = (current / c2 + leakage / c1) / rate
    a = (c1 * v1 + c2 * v2 + c1 * settled) / total
    b = (current - leakage) / total
    c = c1 * (v2 - v1 - settled) / total
    decay = math.exp(-rate * time)
    new_v2 = a + b * time + c * decay
    new_v1 = new_v2 - (settled + (v2 - v1 - settled) * decay)
    if math.isinf(w_reg):
        return new_v1, new_v2, new_v2
    follow = -math.expm1(-w_reg * time)
    x = -(w_reg - rate) * time
    phi = 1 + x / 2 if abs(x) < 1e-9 else math.expm1(x) / x
    lag = time * phi * decay
    new_vreg = vreg * (1 - follow) + a * follow + b * (time - follow / w_reg) + c * w_reg * lag
    return new_v1, new_v2, new_vreg


# PLANT
@dataclass
class Controls:
    en: int = 0
    reg_en: int = 0
    cp_en: int = 0
    pump_on: int = 0
    hold: int = 0
    preset: int = 0
    band: int = 0
    icode: int = 14
    p: int = 3
    s: int = 2
    div_rst: int = 1


@dataclass
class Cycle:
    div: list  # (time from the reference edge in s, level) of the divider output
    in_window: bool
    compared: bool  # a comparison of the PFD ended within the cycle
    phase_error: float | None  # s, divider edge less reference edge, of that comparison
    vc1: float
    vctrl: float
    violations: list
    seen_in_window: bool = True  # in_window as the lock counters take it at the end of this cycle
    seen_good: bool = False  # that cycle compared with the pump on, within the window


class Plant:
    """Steps once a reference cycle from the logic's outputs at the reference edge. C1 and vctrl rise at off_rise (V/s)
    while the PLL is disabled, as the bias's taps float up to vdd and the off preset switches leak into both nodes; by
    default that is the standby bench's figure at the set's corner and temperature."""

    def __init__(self, parameters, off_rise=None):
        self.set = parameters
        self.off_rise = OFF_RISES.get(measured_point(parameters)) if off_rise is None else off_rise
        self.window = window_points(parameters)
        self.thresholds = {}
        self.period = 1 / parameters.fref
        self.w_reg = 2 * math.pi * parameters.reg_pole
        self.frequency = {band: _curve_evaluator(curve) for band, curve in parameters.curves.items()}
        self.time = 0.0
        self.v1 = self.v2 = self.vreg = 0.0
        self.controls = Controls()
        self.n = 14
        self.en_at = self.cp_en_at = math.inf
        self.ring_at = math.inf
        self.counting = False
        self.phase = 0.0
        self.rises, self.falls = [], []
        self.up = self.down = False
        self.reset_at = math.inf
        self.enabled = False
        self.up_at = self.down_at = self.error = 0.0
        self.solo_from = None
        self.solo_leading = "up"
        self.solo_flagged = False
        self.miss_held = False
        self.synchroniser = collections.deque([(True, False)] * WINDOW_SYNC_CYCLES)

    def start_locked(self, controls, vctrl, vc1, phase_error):
        """The loop running from vctrl and vc1, its first divider edge phase_error after the reference edge, as
        loop.simulate starts from a State."""
        self.controls = controls
        self.n = controls.icode
        self.enabled = bool(controls.pump_on and controls.cp_en)
        self.en_at = self.cp_en_at = self.ring_at = -1.0
        self.v1, self.v2, self.vreg = vc1, vctrl, vctrl
        self.counting = True
        if phase_error >= 0:
            self.phase = (self.set.div_delay - phase_error) * self.frequency[controls.band](vctrl)
            self.rises = [phase_error]
            return

        # The divider edge came first, so dn has driven the pump since then.
        self.phase = self.set.div_delay * self.frequency[controls.band](vctrl)
        self.time = phase_error
        self.down, self.down_at, self.solo_from = self.enabled, phase_error, phase_error if self.enabled else None
        self.solo_leading = "dn"
        self.phase += self._ring_cycles(self.time, -phase_error)
        self._advance(-phase_error)
        self.time = 0.0

    # ANALOG STATE
    def _tap_voltage(self, time):
        if time < self.en_at + BIAS_START:
            return 0.0
        return self.set.taps[TAPS[self.controls.preset - 1]]

    def _pump_current(self):
        if not self.enabled:
            return 0.0
        return self.set.icp_up[self.n] * self.up - self.set.icp_down[self.n] * self.down

    def _analog(self, state, time, duration):
        """C1, vctrl and regulator voltages after duration from state at time."""
        v1, v2, vreg = state
        p, controls = self.set, self.controls
        if controls.preset:
            tap = self._tap_voltage(time)
            if not controls.hold:
                v1 = tap + (v1 - tap) * math.exp(-duration / (p.r * p.c1))
            else:
                v1 -= p.leak_c1 * duration / p.c1
            vreg = tap + (vreg - tap) * math.exp(-self.w_reg * duration)
            v2 = tap
        elif controls.hold:
            slope = (self._pump_current() - p.leak_vctrl) / p.c2
            v1 -= p.leak_c1 * duration / p.c1
            target = v2 - slope / self.w_reg
            v2 += slope * duration
            vreg = v2 - slope / self.w_reg + (vreg - target) * math.exp(-self.w_reg * duration)
        else:
            v1, v2, vreg = network(p.r, p.c1, p.c2, self.w_reg, v1, v2, vreg, self._pump_current() - p.leak_vctrl,
                                   p.leak_c1, duration)
        if not controls.en and self.off_rise is not None:
            v1 += self.off_rise * duration
            v2 += self.off_rise * duration
        if not controls.reg_en:
            vreg = 0.0
        return v1, v2, vreg

    def _ring_cycles(self, time, duration):
        """Ring cycles within duration from time, by ten-point Gauss quadrature as in loop.simulate."""
        if duration <= 0 or not self.controls.reg_en or time < self.ring_at:
            return 0.0
        frequency = self.frequency[self.controls.band]
        state = (self.v1, self.v2, self.vreg)
        total = 0.0
        for node, weight in zip(NODES, WEIGHTS):
            total += weight * frequency(self._analog(state, time, duration * (node + 1) / 2)[2])
        return duration / 2 * total

    def _advance(self, duration):
        self.v1, self.v2, self.vreg = self._analog((self.v1, self.v2, self.vreg), self.time, duration)
        self.time += duration

    # PFD AND LOCK WINDOW
    def _threshold(self):
        """The lock window leaf's threshold at N fref in the band, for whichever of up and dn is high alone."""
        key = (self.controls.band, self.n, self.solo_leading)
        if key not in self.thresholds:
            self.thresholds[key] = window_threshold(self.window, key[0], key[1] * self.set.fref, key[2])
        return self.thresholds[key]

    def _solo(self, result):
        """Track the time that one of up and dn is high alone; a stretch beyond the threshold is a miss.

        The window's flops hold a miss until the next comparison samples them again, so a cycle that a slip or a
        reset across the reference edge leaves without a comparison of its own reads the miss before it. Otherwise
        every cycle slip would show a comparison in the window and restart the count of misses that sets lost_lock."""
        alone = self.up != self.down
        if alone and self.solo_from is None:
            self.solo_from, self.solo_flagged = self.time, False
            self.miss_held = False
            self.solo_leading = "up" if self.up else "dn"
        elif not alone and self.solo_from is not None:
            if not self.solo_flagged and self.time - self.solo_from > self._threshold():
                result["in_window"] = False
                self.miss_held = True
            self.solo_from = None

    def _edge(self, which, result):
        """A reference (up) or divider (down) edge at the PFD; an edge during the reset is lost, as in the model."""
        if not self.enabled or not math.isinf(self.reset_at):
            return
        if which == "up" and not self.up:
            self.up, self.up_at = True, self.time
        elif which == "down" and not self.down:
            self.down, self.down_at = True, self.time
        self._solo(result)
        if self.up and self.down:
            self.error = self.down_at - self.up_at
            self.reset_at = self.time + self.set.overlap
            if self.set.overlap == 0:
                self._reset_pfd(result)

    def _reset_pfd(self, result):
        self.up = self.down = False
        self.reset_at = math.inf
        self._solo(result)
        result["compared"] = True
        result["phase_error"] = self.error

    # CONTROLS
    def _apply(self, controls, result):
        old = self.controls
        now = self.time
        violations = result["violations"]
        if controls.en and not old.en:
            self.en_at = now
        if not controls.en:
            self.en_at = math.inf
            if old.en and self.off_rise is None:
                violations.append("disabled at a point whose rise while off was never measured")
        if controls.cp_en and not old.cp_en:
            self.cp_en_at = now
        if not controls.cp_en:
            self.cp_en_at = math.inf
        if controls.reg_en and not old.reg_en:
            self.ring_at = now + self.set.wake
        if not controls.reg_en:
            self.ring_at = math.inf
            self.vreg = 0.0
        if controls.p * 4 + controls.s != controls.icode or controls.s > controls.p or controls.icode not in N_VALUES:
            violations.append(f"divider P = {controls.p}, S = {controls.s} against icode {controls.icode}")
        else:
            self.n = controls.icode
        self.controls = controls

        if controls.div_rst:
            self.counting = False
            self.phase = 0.0
            self.rises.clear()
        elif old.div_rst or not self.counting:
            self.counting = True
            self.phase = 0.0
            if self.set.restart_error is not None and now >= self.ring_at:
                frequency = self.frequency[controls.band](self.vreg)
                self.phase = -(self.set.restart_error - self.set.div_delay) * frequency
            if now < self.ring_at:
                violations.append("divider released before the ring started")

        self.enabled = bool(controls.pump_on and controls.cp_en)
        if not self.enabled:
            self.up = self.down = False
            self.reset_at = math.inf
            self._solo(result)
            self.miss_held = False
        if controls.pump_on:
            for fault, text in ((controls.preset, "preset"), (controls.hold, "hold open"),
                                (not controls.reg_en, "regulator off"), (controls.div_rst, "divider in reset"),
                                (now < self.cp_en_at + AMPLIFIER_START, "pump amplifier not settled"),
                                (now < self.en_at + BIAS_START, "bias not started")):
                if fault:
                    violations.append(f"pump_on with {text}")
        if controls.reg_en and not controls.en:
            violations.append("regulator on with the bias off")
        if controls.en and not controls.cp_en:
            violations.append("pump disabled while the PLL is enabled")

    # CYCLE
    def step(self, controls):
        """One reference cycle from the reference edge; controls are the logic's outputs just after that edge."""
        start = self.time
        end = start + self.period
        result = {"in_window": True, "compared": False, "phase_error": None, "violations": [], "div": []}

        # The PFD sees the reference edge as it was enabled before the edge.
        self._edge("up", result)
        self._apply(controls, result)

        while True:
            following = min(self.rises[0] if self.rises else math.inf, self.falls[0] if self.falls else math.inf,
                            self.reset_at, self.ring_at if self.ring_at > self.time else math.inf, end)
            duration = following - self.time
            if self.counting:
                gained = self._ring_cycles(self.time, duration)
                if self.phase + gained >= self.n:
                    counted = brentq(lambda s: self.phase + self._ring_cycles(self.time, s) - self.n, 0.0, duration,
                                     xtol=1e-19, rtol=4 * np.finfo(float).eps)
                    self._advance(counted)
                    self.phase = 0.0
                    bisect.insort(self.rises, self.time + self.set.div_delay)
                    continue
                self.phase += gained
            self._advance(duration)
            self.time = following
            if following >= end:
                break

            if self.reset_at == self.time:
                self._reset_pfd(result)
            if self.falls and self.falls[0] == self.time:
                self.falls.pop(0)
                result["div"].append((self.time - start, 0))
            if self.rises and self.rises[0] == self.time:
                self.rises.pop(0)
                result["div"].append((self.time - start, 1))
                frequency = self.frequency[self.controls.band](self.vreg)
                half = 0.5 * self.n / frequency if frequency > 0 else self.period / 2
                bisect.insort(self.falls, self.time + min(half, self.period / 2))
                self._edge("down", result)

        if self.solo_from is not None and end - self.solo_from > self._threshold():
            self.solo_flagged = self.miss_held = True
        if self.miss_held:
            result["in_window"] = False
        result["div"].sort()

        # Lock window through the logic's synchroniser
        good = result["compared"] and result["in_window"] and bool(controls.pump_on)
        self.synchroniser.append((result["in_window"], good))
        seen_in_window, seen_good = self.synchroniser.popleft()
        return Cycle(div=result["div"], in_window=result["in_window"], compared=result["compared"],
                     phase_error=result["phase_error"], vc1=self.v1, vctrl=self.v2, violations=result["violations"],
                     seen_in_window=seen_in_window, seen_good=seen_good)

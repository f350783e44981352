"""Phase noise and jitter from impulse sensitivity, device noise and the loop's transfers."""

import math
import re

import numpy as np
from scipy import interpolate

# Densities are one-sided: S_phi in rad^2/Hz, current noise in A^2/Hz, voltage noise in V^2/Hz, and L = S_phi / 2.
# A sensitivity is the timing shift of the ring's edges per coulomb into a node, positive when they come later.
BOLTZMANN = 1.380649e-23


class JitterFigureError(ValueError):
    pass


def checked_array(name, values, positive=False, error=JitterFigureError):
    """values as an array of floats; missing, empty, garbled or infinite values raise error, and so do values of zero
    or less with positive."""
    try:
        array = np.asarray(values, float)
    except (TypeError, ValueError):
        raise error(f"{name} must be numbers") from None
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise error(f"{name} must be finite and not empty")
    if positive and np.any(array <= 0):
        raise error(f"{name} must be above zero")
    return array


# SENSITIVITY
def kick_shifts(reference, kicked, kicks, period, window=1.0):
    """Timing shift (s) that each kick adds, from the edge times of an unkicked and a kicked run.

    reference and kicked are lists of edge-time arrays, one per node and direction. The shift before a kick is the
    mean difference of the kicked edges from their nearest unkicked edges over window (a part of a period) that
    ends a tenth of a period before it, and after the last kick over the window that ends an eighth of a period
    before the runs' last edge, which must come half a period and the window after it. Returns the shifts and, for
    each, the spread of the differences within its windows, which stays small once the swing has recovered."""
    kicks = checked_array("kicks", kicks)
    period = float(checked_array("period", period, positive=True))
    if not 0 < window <= 1:
        raise JitterFigureError(f"a window of {window} periods is not a part of one")
    if len(reference) != len(kicked) or not reference:
        raise JitterFigureError("the runs need the same edge lists, one or more")
    if np.any(np.diff(kicks) <= period):
        raise JitterFigureError("kicks must come in order, more than a period apart")
    ends = list(kicks - 0.1 * period)
    # an eighth of a period before the last edge of the shorter run, so that every edge read has its unkicked one
    last = min(max(float(np.max(edges)) for edges in run) for run in (reference, kicked)) - period / 8
    if last < kicks[-1] + (0.5 + window) * period:
        raise JitterFigureError("the kicked run ends before the window after its last kick has settled")
    ends.append(last)
    levels, spreads = [], []
    for end in ends:
        differences = []
        for before, after in zip(reference, kicked):
            before, after = checked_array("edges", before), checked_array("edges", after)
            inside = after[(after > end - window * period) & (after <= end)]
            for edge in inside:
                nearest = before[np.argmin(np.abs(before - edge))]
                if abs(nearest - edge) > period / 4:
                    raise JitterFigureError(f"an edge at {edge:.6g} s has no unkicked edge within a quarter period")
                differences.append(edge - nearest)
        if not differences:
            raise JitterFigureError(f"no edges in the window before {end:.6g} s")
        levels.append(np.mean(differences))
        spreads.append(np.ptp(differences))
    levels = np.array(levels)
    return np.diff(levels), np.maximum(np.array(spreads[:-1]), np.array(spreads[1:]))


def cycle_phase(kicks, rising_edges):
    """Where each kick falls in the cycle, 0 to 1 from the node's rising edge before it."""
    kicks, edges = checked_array("kicks", kicks), checked_array("rising edges", rising_edges)
    phases = []
    for kick in kicks:
        before = edges[edges <= kick]
        after = edges[edges > kick]
        if before.size == 0 or after.size == 0:
            raise JitterFigureError(f"the kick at {kick:.6g} s has no rising edge on one side")
        phases.append((kick - before[-1]) / (after[0] - before[-1]))
    return np.array(phases)


def cycle_mean(phases, values):
    """Mean over one cycle of a periodic function sampled at phases (0 to 1, any order), trapezoids with the wrap."""
    phases, values = checked_array("phases", phases), checked_array("values", values)
    if phases.shape != values.shape or phases.size < 2:
        raise JitterFigureError("a cycle mean needs two or more phases, one value each")
    if np.any((phases < 0) | (phases >= 1)):
        raise JitterFigureError("phases must lie in [0, 1)")
    order = np.argsort(phases)
    x, y = phases[order], values[order]
    if np.any(np.diff(x) <= 0):
        raise JitterFigureError("phases must differ")
    x = np.append(x, x[0] + 1)
    y = np.append(y, y[0])
    return float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(x)))


def cycle_interpolate(phases, values, at):
    """A periodic function sampled at phases (0 to 1, any order), at the phases at, by a periodic cubic spline."""
    phases, values, at = checked_array("phases", phases), checked_array("values", values), checked_array("at", at)
    if phases.shape != values.shape or phases.ndim != 1 or phases.size < 3:
        raise JitterFigureError("a periodic interpolation needs three or more phases, one value each")
    if np.any((phases < 0) | (phases >= 1)) or np.any((at < 0) | (at >= 1)):
        raise JitterFigureError("phases must lie in [0, 1)")
    order = np.argsort(phases)
    x, y = phases[order], values[order]
    if np.any(np.diff(x) <= 0):
        raise JitterFigureError("phases must differ")
    spline = interpolate.CubicSpline(np.append(x, x[0] + 1), np.append(y, y[0]), bc_type="periodic")
    return spline(np.where(at < x[0], at + 1, at))


def ring_phase_noise(offsets, frequency, phases, sensitivity, white, flicker):
    """Free-running S_phi (rad^2/Hz) at offsets of the ring at frequency (Hz) from one source per device.

    sensitivity (s/C) holds one value per phase; white (A^2/Hz) has one row per device, one value per phase; flicker
    (A^2/Hz) has one row per device, one value per phase and offset (shape devices x phases x offsets), the part of
    the device's noise at that offset above its white level.

    Timing diffuses at c = <h^2 S_white> / 2 (s^2/s), which gives S_phi = 2 c f0^2 / f^2 = f0^2 <h^2 S_white> / f^2.
    Slow noise moves the timing at the rate <h sqrt(S_flicker)>, whose square over f^2 gives its S_phi."""
    offsets = checked_array("offsets", offsets, positive=True)
    frequency = float(checked_array("frequency", frequency, positive=True))
    phases, sensitivity = checked_array("phases", phases), checked_array("sensitivity", sensitivity)
    white, flicker = checked_array("white noise", white), checked_array("flicker noise", flicker)
    if white.ndim != 2 or white.shape[1] != phases.size or sensitivity.shape != phases.shape:
        raise JitterFigureError("white noise needs one row per device and one value per phase")
    if flicker.shape != white.shape + offsets.shape:
        raise JitterFigureError("flicker noise needs one value per device, phase and offset")
    if np.any(white < 0) or np.any(flicker < 0):
        raise JitterFigureError("noise densities cannot be negative")
    rate = sum(cycle_mean(phases, sensitivity ** 2 * row) for row in white)
    slow = np.zeros(offsets.size)
    for device in flicker:
        slow += np.array([cycle_mean(phases, sensitivity * np.sqrt(device[:, k])) ** 2 for k in range(offsets.size)])
    return frequency ** 2 * (rate + slow) / offsets ** 2


def diffusion(phases, sensitivity, white):
    """Timing diffusion c (s^2/s) of one white source of density white (A^2/Hz, per phase) through sensitivity."""
    phases, sensitivity = checked_array("phases", phases), checked_array("sensitivity", sensitivity)
    white = checked_array("white", white)
    return cycle_mean(phases, sensitivity ** 2 * white) / 2


# TRANSFERS
def vco_shaping(loop_gain):
    """|1 - H|^2 = 1/|1 + G|^2 of the open-loop gain G."""
    loop_gain = np.asarray(loop_gain, complex)
    if loop_gain.size == 0 or not np.all(np.isfinite(loop_gain)):
        raise JitterFigureError("the loop gain must be finite")
    return 1 / np.abs(1 + loop_gain) ** 2


def reference_shaping(loop_gain):
    """|H|^2 = |G / (1 + G)|^2."""
    loop_gain = np.asarray(loop_gain, complex)
    if loop_gain.size == 0 or not np.all(np.isfinite(loop_gain)):
        raise JitterFigureError("the loop gain must be finite")
    return np.abs(loop_gain / (1 + loop_gain)) ** 2


def supply_phase_noise(offsets, vreg_noise, gain):
    """Free-running S_phi of noise on vreg (V^2/Hz) through the ring's gain (Hz/V): (K / f)^2 S_v."""
    offsets, vreg_noise = checked_array("offsets", offsets, positive=True), checked_array("vreg noise", vreg_noise)
    gain = float(checked_array("gain", gain, positive=True))
    if vreg_noise.shape != offsets.shape or np.any(vreg_noise < 0):
        raise JitterFigureError("vreg noise needs one density of zero or more per offset")
    return (gain / offsets) ** 2 * vreg_noise


def resistor_to_vctrl(offsets, r, c1, c2):
    """|vctrl / v_R|^2 of a voltage in series with R in the R-C1 branch, with C2 across vctrl and the pump open:
    C1 / ((C1 + C2)(1 + s R C1 C2 / (C1 + C2)))."""
    offsets = checked_array("offsets", offsets, positive=True)
    r, c1, c2 = (float(checked_array(name, value, positive=True)) for name, value in (("R", r), ("C1", c1), ("C2", c2)))
    s = 2j * np.pi * offsets
    return np.abs(c1 / ((c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))) ** 2


def resistor_noise(r, temperature):
    """4 k T R (V^2/Hz) at temperature in C."""
    r = float(checked_array("R", r, positive=True))
    kelvin = float(temperature) + 273.15
    if not math.isfinite(kelvin) or kelvin <= 0:
        raise JitterFigureError("the temperature must be above absolute zero")
    return 4 * BOLTZMANN * kelvin * r


def pump_phase_noise(current_noise, icp, n, duty):
    """S_phi at the output of pump current noise (A^2/Hz) that reaches the filter for duty of each cycle, before
    the loop's H: (2 pi N / Icp)^2 duty S_i."""
    current_noise = checked_array("current noise", current_noise)
    icp, n, duty = (float(checked_array(name, value, positive=True))
                    for name, value in (("Icp", icp), ("N", n), ("duty", duty)))
    if duty > 1 or np.any(current_noise < 0):
        raise JitterFigureError("the duty lies in (0, 1] and noise densities cannot be negative")
    return (2 * np.pi * n / icp) ** 2 * duty * current_noise


# INTEGRATION
def rms_jitter(offsets, phase_noise, frequency, low, high):
    """rms timing jitter (s) of S_phi integrated from low to high (Hz), log-linear between the points."""
    offsets, phase_noise = checked_array("offsets", offsets, positive=True), checked_array("phase noise", phase_noise)
    frequency = float(checked_array("frequency", frequency, positive=True))
    if offsets.shape != phase_noise.shape or offsets.size < 2 or np.any(np.diff(offsets) <= 0):
        raise JitterFigureError("phase noise needs two or more rising offsets, one density each")
    if np.any(phase_noise < 0):
        raise JitterFigureError("phase noise cannot be negative")
    if not offsets[0] <= low < high <= offsets[-1] * (1 + 1e-9):
        raise JitterFigureError(f"the band {low:g} to {high:g} Hz lies outside the offsets")
    # straight lines between the points on log axes; a zero density counts as 1e-300
    grid = np.geomspace(low, min(high, offsets[-1]), 2001)
    density = np.exp(np.interp(np.log(grid), np.log(offsets), np.log(np.maximum(phase_noise, 1e-300))))
    variance = np.trapezoid(density * grid, np.log(grid))
    return math.sqrt(variance) / (2 * np.pi * frequency)


def dbc(phase_noise):
    """L in dBc/Hz of S_phi."""
    phase_noise = checked_array("phase noise", phase_noise, positive=True)
    return 10 * np.log10(phase_noise / 2)


# NGSPICE NOISE
CONTRIBUTION = re.compile(r"onoise_(?!spectrum$|total)([nrvqmdhbcl][\w.]*?)(_(?:1overf|corl|id|igb|igbd|igbs|igd|igs|rd|rg|rs|thermal))?$")


def read_noise_raw(text):
    """Frequencies, the output density and each instance's density (V/sqrt(Hz)) of an ascii raw file of a .noise
    plot with its contributions. The instances' squares must add up to the output's."""
    parts = text.split("Values:\n")
    if len(parts) != 2:
        raise JitterFigureError("a raw file needs one Values section")
    names = re.findall(r"(?m)^\t(\d+)\t(\S+)\t", parts[0])
    points = re.search(r"(?m)^No\. Points:\s*(\d+)", parts[0])
    if not names or points is None or [int(index) for index, _ in names] != list(range(len(names))):
        raise JitterFigureError("the raw file's variables are not listed in order")
    numbers = re.findall(r"[-+]?\d+\.\d+e[-+]\d+", parts[1])
    count = len(names) * int(points.group(1))
    if len(numbers) != count or count == 0:
        raise JitterFigureError(f"the raw file holds {len(numbers)} values for {count}")
    data = np.array(numbers, float).reshape(-1, len(names))
    columns = [name for _, name in names]
    if columns[0] != "frequency" or "onoise_spectrum" not in columns:
        raise JitterFigureError("the raw file is not a .noise plot")
    output = data[:, columns.index("onoise_spectrum")]
    instances = {}
    for index, name in enumerate(columns):
        match = CONTRIBUTION.fullmatch(name)
        if match and match.group(2) is None:
            instances[match.group(1)] = data[:, index]
    if not instances:
        raise JitterFigureError("the raw file holds no contribution of an instance")
    total = sum(value ** 2 for value in instances.values())
    if not np.allclose(total, output ** 2, rtol=0.02, atol=0):
        raise JitterFigureError("the instances' noise does not add up to the output's")
    return data[:, 0], output, instances

"""Loop gain, phase margin, closed-loop response and random offset of the regulator, and the ring's incremental load."""

import math
import numbers
import re

import numpy as np


class RegulatorFigureError(ValueError):
    pass


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise RegulatorFigureError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def _sweep(frequency, response, least=3):
    """A frequency sweep and its complex response, checked."""
    try:
        frequency = np.asarray(frequency, float)
        response = np.asarray(response, complex)
    except (TypeError, ValueError):
        raise RegulatorFigureError("a sweep holds something that is not a number") from None
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < least:
        raise RegulatorFigureError(f"a sweep needs {least} or more frequencies with one response each")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(response)):
        raise RegulatorFigureError("a sweep holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise RegulatorFigureError("a sweep's frequencies must be positive and rising")
    return frequency, response


# LOOP GAIN
def loop_gain(injected, returned):
    """The return ratio -returned / injected of a loop broken at one point and driven there."""
    injected, returned = np.asarray(injected, complex), np.asarray(returned, complex)
    if injected.shape != returned.shape or injected.size == 0 or np.any(injected == 0):
        raise RegulatorFigureError("a loop gain needs a non-zero injected value for every returned one")
    return -returned / injected


# The loop gain must start within this of 0 degrees: a negative feedback loop read with its sign wrong starts at 180.
START_PHASE = 30.0


def phase_margin(frequency, gain):
    """Phase margin (degrees) and unity-gain frequency (Hz) of a loop gain sampled over frequency.

    The gain must exceed 1 at the first frequency with its phase near 0. Each fall of the magnitude through 1 is
    interpolated on log frequency and log magnitude, and the least margin over the falls is returned with its
    frequency."""
    frequency, gain = _sweep(frequency, gain)
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise RegulatorFigureError("the loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise RegulatorFigureError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, not above 1")
    if abs(phase[0]) > START_PHASE:
        raise RegulatorFigureError(f"the loop gain's phase is {phase[0]:.1f} degrees at {frequency[0]:.3g} Hz, not near 0: "
                                   "the loop is not negative feedback as read")
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if falls.size == 0:
        raise RegulatorFigureError(f"the loop gain never falls through 1 up to {frequency[-1]:.3g} Hz")
    found = []
    for index in falls:
        level = np.log(magnitude[index:index + 2])
        share = level[0] / (level[0] - level[1])
        unity = math.exp(math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index]))
        at = phase[index] + share * (phase[index + 1] - phase[index])
        found.append((180.0 + at, unity))
    return min(found)


def worst(margins):
    """From {load: (margin, unity-gain frequency)}, the load with the least margin."""
    if not margins:
        raise RegulatorFigureError("no margins to judge")
    for key, pair in margins.items():
        if len(pair) != 2:
            raise RegulatorFigureError(f"{key} holds {pair!r}, not a margin and a frequency")
        _number("margin", pair[0])
        _number("unity-gain frequency", pair[1])
    return min(margins, key=lambda key: margins[key][0])


# CLOSED LOOP
def closed_loop(frequency, response):
    """-3 dB frequency (Hz) of a closed-loop response against its value at the first frequency, and its peaking (dB)
    above that value."""
    frequency, response = _sweep(frequency, response)
    magnitude = np.abs(response)
    low = magnitude[0]
    if low <= 0:
        raise RegulatorFigureError("the closed-loop response is zero at the first frequency")
    below = np.nonzero(magnitude < low / math.sqrt(2))[0]
    if below.size == 0:
        raise RegulatorFigureError(f"the closed-loop response never falls 3 dB up to {frequency[-1]:.3g} Hz")
    index = below[0]
    level = np.log(magnitude[index - 1:index + 1] / low)
    share = (math.log(1 / math.sqrt(2)) - level[0]) / (level[1] - level[0])
    pole = math.exp(math.log(frequency[index - 1]) + share * math.log(frequency[index] / frequency[index - 1]))
    return pole, 20 * math.log10(magnitude[:index].max() / low)


# RING LOAD
def conductance(v_low, i_low, v_high, i_high):
    """dI/dV (S) of a load between two supply points; the ring's current must rise with its supply."""
    v_low, i_low, v_high, i_high = (_number(name, value) for name, value in
                                    (("v_low", v_low), ("i_low", i_low), ("v_high", v_high), ("i_high", i_high)))
    if not v_high > v_low:
        raise RegulatorFigureError(f"the second supply point ({v_high:g} V) must be above the first ({v_low:g} V)")
    if i_low <= 0 or i_high <= i_low:
        raise RegulatorFigureError(f"the load current must be positive and rise with the supply: {i_low:.4g} A at "
                                   f"{v_low:g} V, {i_high:.4g} A at {v_high:g} V")
    return (i_high - i_low) / (v_high - v_low)


def level_for(v_low, f_low, v_high, f_high, target):
    """The supply at which ln f, a straight line through two points, reaches target (Hz)."""
    v_low, f_low, v_high, f_high, target = (_number(name, value) for name, value in (
        ("v_low", v_low), ("f_low", f_low), ("v_high", v_high), ("f_high", f_high), ("target", target)))
    if not v_high > v_low or min(f_low, f_high, target) <= 0 or not f_high > f_low:
        raise RegulatorFigureError(f"no rising tuning line through {f_low:.4g} Hz at {v_low:g} V and {f_high:.4g} Hz "
                                   f"at {v_high:g} V")
    return v_low + math.log(target / f_low) / math.log(f_high / f_low) * (v_high - v_low)


# OPENED REGULATOR
def opened(text, cell, port, node, name):
    """A subcircuit's text renamed name, with the gate of its one transistor gated by node moved to a new last port.

    Transistor lines start with N or M and give drain, gate, source and body; the loop is then broken at that
    gate with no other device moved."""
    lines = text.splitlines()
    header = [index for index, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{cell}\s", line)]
    end = [index for index, line in enumerate(lines) if re.match(rf"(?i)\.ends\s+{cell}\s*$", line)]
    gated = [index for index, line in enumerate(lines)
             if re.match(r"(?i)[nm]\w*\s", line) and len(line.split()) > 5 and line.split()[2].lower() == node.lower()]
    if len(header) != 1 or len(end) != 1:
        raise RegulatorFigureError(f"{len(header)} headers and {len(end)} ends of {cell}; one of each expected")
    if len(gated) != 1:
        raise RegulatorFigureError(f"{len(gated)} transistors of {cell} are gated by {node}; one expected")
    if port.lower() in {word.lower() for word in text.split()}:
        raise RegulatorFigureError(f"{cell} already has a net {port}")
    words = lines[header[0]].split()
    lines[header[0]] = " ".join([words[0], name] + words[2:] + [port])
    lines[end[0]] = f".ends {name}"
    device = lines[gated[0]].split()
    device[2] = port
    lines[gated[0]] = " ".join(device)
    return "\n".join(lines) + "\n"


# RANDOM OFFSET
def printed_samples(log, name, count):
    """[value] of the lines name_0 = value to name_{count - 1} = value of an ngspice log, in order.

    A sample whose operating point did not converge prints no line, or a value that is not a number, and fails here
    rather than leave the statistic."""
    found = {}
    for index, text in re.findall(rf"(?m)^\s*{name}_(\d+)\s*=\s*(\S+)\s*$", log):
        index = int(index)
        if index in found:
            raise RegulatorFigureError(f"{name}_{index} is printed twice")
        try:
            found[index] = float(text)
        except ValueError:
            raise RegulatorFigureError(f"{name}_{index} = {text} is not a number") from None
    missing = [index for index in range(count) if index not in found]
    if missing or len(found) != count:
        raise RegulatorFigureError(f"{name}: samples {missing} of {count} not printed, {len(found)} printed")
    return [found[index] for index in range(count)]


def offset(nominal, samples):
    """Sigma (ddof 1) and mean of samples of an output less its nominal value, in the samples' unit."""
    nominal = _number("nominal", nominal)
    samples = list(samples)
    if len(samples) < 2:
        raise RegulatorFigureError(f"{len(samples)} samples; a sigma needs two or more")
    shifts = np.array([_number(f"sample {index}", value) for index, value in enumerate(samples)]) - nominal
    return float(shifts.std(ddof=1)), float(shifts.mean())


def worst_offset(offsets):
    """From {load: (sigma, mean)}, the load with the largest sigma."""
    if not offsets:
        raise RegulatorFigureError("no offsets to judge")
    for key, pair in offsets.items():
        if len(pair) != 2:
            raise RegulatorFigureError(f"{key} holds {pair!r}, not a sigma and a mean")
        if _number("sigma", pair[0]) < 0:
            raise RegulatorFigureError(f"{key}: a sigma of {pair[0]:g} is negative")
        _number("mean", pair[1])
    return max(offsets, key=lambda key: offsets[key][0])

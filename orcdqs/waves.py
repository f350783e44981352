"""Edges, periods and phase errors of sampled waveforms."""

import numpy as np


class WaveError(ValueError):
    pass


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2 or not np.all(np.isfinite(value)):
        raise WaveError("a waveform needs two or more finite samples with one time each")
    above = value >= level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def frequency(time, value, level, start=0.0, edges=2):
    """Mean frequency from rising edges after start; at least edges + 1 of them are needed."""
    found = crossings(time, value, level)
    found = found[found >= start]
    if found.size < edges + 1:
        raise WaveError(f"{found.size} rising edges after {start:g} s, {edges + 1} needed")
    return (found.size - 1) / (found[-1] - found[0])


def phase_errors(reference_edges, divider_edges):
    """Divider edge minus the reference edge nearest to it, for every reference edge that has one within half a period.

    A positive error means that the divider lags the reference."""
    reference_edges, divider_edges = np.asarray(reference_edges, float), np.asarray(divider_edges, float)
    if reference_edges.size < 2 or divider_edges.size < 1:
        raise WaveError("phase errors need two reference edges and one divider edge")
    period = np.median(np.diff(reference_edges))
    errors = []
    for edge in reference_edges:
        nearest = divider_edges[np.argmin(np.abs(divider_edges - edge))]
        if abs(nearest - edge) < period / 2:
            errors.append(nearest - edge)
    return np.array(errors)


def edge_at_frequency(edge, start, frequency, new_frequency):
    """Time of an edge that came at `edge` from an oscillation that began at `start` at `frequency`, had the
    oscillation run at `new_frequency` instead: the same count of cycles, in a time scaled by the frequency ratio."""
    values = [float(value) for value in (edge, start, frequency, new_frequency)]
    if not all(np.isfinite(values)) or frequency <= 0 or new_frequency <= 0:
        raise WaveError(f"an edge needs finite times and frequencies above zero: {values}")
    if edge < start:
        raise WaveError(f"the edge at {edge:g} s comes before the oscillation starts at {start:g} s")
    return float(start + (edge - start) * frequency / new_frequency)

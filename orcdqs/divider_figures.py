"""Input cycles per divider output period, and the errors of a divider run in which N changes."""

import numpy as np


class FigureError(ValueError):
    pass


def _times(values, name):
    values = np.asarray(values, float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise FigureError(f"{name} must be a list of finite times")
    if np.any(np.diff(values) <= 0):
        raise FigureError(f"{name} must rise strictly")
    return values


def cycle_counts(clock_edges, output_edges):
    """Input clock edges in each output period, counted over (start, end]."""
    clock, output = _times(clock_edges, "clock edges"), _times(output_edges, "output edges")
    if output.size < 2:
        raise FigureError("an output period needs two output edges")
    if clock.size == 0 or clock[0] > output[0] or clock[-1] < output[-1]:
        raise FigureError("the clock edges do not span the output periods")
    return np.diff(np.searchsorted(clock, output, side="right"))


def restart_counts(clock_edges, releases, output_edges, ends):
    """Input clock edges from each release of reset to the first output edge after it, counted over (release, edge].

    The first output edge after a release must come before the end that goes with it."""
    clock, releases, output, ends = (_times(values, name) for values, name in
                                     ((clock_edges, "clock edges"), (releases, "releases"),
                                      (output_edges, "output edges"), (ends, "ends")))
    if ends.size != releases.size or np.any(ends <= releases):
        raise FigureError("each release needs an end after it")
    counts = []
    for release, end in zip(releases, ends):
        later = output[(output > release) & (output <= end)]
        if later.size == 0:
            raise FigureError(f"no output edge between the release at {release:.4g} s and {end:.4g} s")
        if clock.size == 0 or clock[0] > release or clock[-1] < later[0]:
            raise FigureError(f"the clock edges do not span the release at {release:.4g} s")
        counts.append(int(np.sum((clock > release) & (clock <= later[0]))))
    return counts


def restart_errors(restarts, n_values):
    """The values of N at which some release did not give its first output edge N input cycles later.

    restarts holds (N, input cycles) for each release, and every N of n_values must have one."""
    seen = {n for n, _ in restarts}
    if seen != set(n_values):
        raise FigureError(f"releases ran at N = {sorted(seen)}, not at every N of {sorted(n_values)}")
    return sorted({n for n, count in restarts if count != n})


def worst_restart(restarts, n):
    """The count of the releases at N that lies furthest from N, the earlier of two at the same distance."""
    counts = sorted(count for m, count in restarts if m == n)
    if not counts:
        raise FigureError(f"no release ran at N = {n}")
    return max(counts, key=lambda count: (abs(count - n), -count))


def edges_while_high(edges, time, value, level):
    """The edges at which value, sampled at the edge itself, is above level."""
    edges = _times(edges, "edges")
    time, value = _times(time, "time"), np.asarray(value, float)
    if value.shape != time.shape or not np.all(np.isfinite(value)):
        raise FigureError("a waveform needs one finite value for each time")
    return edges[np.interp(edges, time, value) > level]


def in_force(changes, initial, when):
    """The N set at the pins at time when: the last change before it, else initial."""
    n = initial
    for time, value in changes:
        if time <= when:
            n = value
    return n


def check_periods(output_edges, counts, reloads, changes, initial, window):
    """(ratio errors, switch errors, periods checked) of one run.

    reloads are the instants at which the divider takes P and S. Period i runs from output_edges[i] to
    output_edges[i + 1] and takes the N that the pins held at its reload, the last reload before the period starts.
    A change within window of that reload may be taken there or at the next one, so either N passes. A period is a switching period when a change comes before its end and no later
    than window after the reload of the period before it: that covers the period in which the pins change, the
    last period of the old N and the first of the new one. Errors in switching periods are switch errors, all
    others ratio errors."""
    output = _times(output_edges, "output edges")
    reloads = _times(reloads, "reloads")
    counts = np.asarray(counts)
    if counts.shape != (output.size - 1,):
        raise FigureError(f"{output.size} output edges need {output.size - 1} counts, not {counts.size}")
    times = _times([time for time, _ in changes], "change times") if changes else np.array([])
    if window < 0:
        raise FigureError("the window can't be negative")
    ratio = switch = 0
    for i, count in enumerate(counts):
        earlier = reloads[reloads < output[i]]
        if earlier.size < 1:
            raise FigureError(f"no reload before the period that starts at {output[i]:.4g} s")
        reload = earlier[-1]
        allowed = {in_force(changes, initial, reload)}
        for time, _ in changes:
            if abs(time - reload) <= window:
                allowed |= {in_force(changes, initial, time - window), in_force(changes, initial, time + window)}
        before = earlier[-2] if earlier.size > 1 else -np.inf
        switching = bool(np.any((times < output[i + 1]) & (before < times + window)))
        if count not in allowed:
            if switching:
                switch += 1
            else:
                ratio += 1
    return ratio, switch, counts.size

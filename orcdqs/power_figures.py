"""Supply power by branch over whole reference cycles, and the lock of the cycles it is taken over."""

import numpy as np

from orcdqs import waves

MEASURED_CYCLES = 2
LOCK_WINDOW = 50e-12
SETTLED = 0.01                # the measured cycles' supply within this fraction of their mean


class PowerFigureError(ValueError):
    pass


def window(edges, skip, cycles=MEASURED_CYCLES):
    """The reference edges that bound `cycles` whole cycles after the first `skip`."""
    edges = np.asarray(edges, float)
    if cycles < MEASURED_CYCLES:
        raise PowerFigureError(f"a window of {cycles} cycles is shorter than {MEASURED_CYCLES}")
    if skip < 0 or edges.ndim != 1 or edges.size < skip + cycles + 1:
        raise PowerFigureError(f"{edges.size} reference edges give no {cycles} cycles after skipping {skip}")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise PowerFigureError("reference edges must be finite and rise in time")
    return edges[skip:skip + cycles + 1]


def mean_current(time, current, edges, least=MEASURED_CYCLES):
    """Mean of current from the first to the last of edges, which bound least or more whole reference cycles."""
    time, current, edges = (np.asarray(values, float) for values in (time, current, edges))
    if edges.ndim != 1 or edges.size < least + 1 or least < 1:
        raise PowerFigureError(f"{max(edges.size - 1, 0)} cycles given, the mean needs {least} or more")
    if time.shape != current.shape or time.ndim != 1 or time.size < 2:
        raise PowerFigureError("a current needs two or more samples with one time each")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(edges))) or np.any(np.diff(time) < 0):
        raise PowerFigureError("time must rise and currents and edges be finite")
    start, end = edges[0], edges[-1]
    if start < time[0] or end > time[-1] or end <= start:
        raise PowerFigureError(f"the window {start:g} to {end:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")

    # the samples inside, with the ends interpolated
    inside = (time > start) & (time < end)
    t = np.concatenate([[start], time[inside], [end]])
    i = np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(end, time, current)]])
    return float(np.trapezoid(i, t) / (end - start))


def summed(table, share, columns):
    """The sum of a share's branch currents, columns of table."""
    if "time" not in table:
        raise PowerFigureError("the table has no time column")
    if not columns:
        raise PowerFigureError(f"{share} has no branch")
    missing = [column for column in columns if column not in table]
    if missing:
        raise PowerFigureError(f"{share}: the table has no column {', '.join(missing)}")
    return np.sum([np.asarray(table[column], float) for column in columns], axis=0)


def shares(table, branches, edges, vdd):
    """mW of each share: vdd times the mean of the sum of its branch currents (columns of table, A into the block)."""
    found = {}
    for share, columns in branches.items():
        current = summed(table, share, columns)
        found[share] = vdd * mean_current(table["time"], current, edges) * 1e3
    return found


def cycle_means(table, columns, edges, vdd):
    """mW of the summed columns over each reference cycle between edges, in order."""
    current = summed(table, "the supply", columns)
    edges = window(edges, 0, np.asarray(edges).size - 1)
    return [vdd * mean_current(table["time"], current, edges[k:k + 2], least=1) * 1e3 for k in range(edges.size - 1)]


def settled(cycles, tolerance=SETTLED):
    """The change of the last cycle's power from the first, over their mean; a start that has not settled to within
    tolerance fails."""
    cycles = np.asarray(cycles, float)
    if cycles.ndim != 1 or cycles.size < MEASURED_CYCLES or not np.all(np.isfinite(cycles)):
        raise PowerFigureError(f"{cycles.size} cycle powers given, {MEASURED_CYCLES} or more finite ones needed")
    mean = float(np.mean(cycles))
    if mean <= 0:
        raise PowerFigureError(f"a mean power of {mean:g} mW")
    change = float(cycles[-1] - cycles[0]) / mean
    if abs(change) > tolerance:
        raise PowerFigureError(f"the supply moved by {change * 100:.2f}% from the first measured cycle to the last, "
                               f"beyond {tolerance * 100:.1f}%: the start has not settled")
    return change


def phase_errors(reference, divided):
    """div edge minus the nearest reference edge, for each of the reference edges given."""
    reference, divided = np.asarray(reference, float), np.asarray(divided, float)
    if reference.size < 1 or divided.size < 1:
        raise PowerFigureError(f"{reference.size} reference and {divided.size} div edges: no phase error")
    return np.array([divided[np.argmin(np.abs(divided - edge))] - edge for edge in reference])


def check_lock(errors, limit=LOCK_WINDOW):
    """The worst phase error (s, sign kept); a cycle beyond limit fails."""
    errors = np.asarray(errors, float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise PowerFigureError("no finite phase errors to check")
    worst = float(errors[np.argmax(np.abs(errors))])
    if abs(worst) > limit:
        raise PowerFigureError(f"not in lock: a phase error of {worst * 1e12:.1f} ps, beyond {limit * 1e12:.0f} ps")
    return worst


def edge_counts(clocks, divided):
    """clk0 edges after each div edge up to and with the next."""
    clocks, divided = np.asarray(clocks, float), np.asarray(divided, float)
    if divided.size < 2:
        raise PowerFigureError(f"{divided.size} div edges: no divider period to count")
    return [int(np.count_nonzero((clocks > start) & (clocks <= end))) for start, end in zip(divided[:-1], divided[1:])]


def frequency(clocks, start, end):
    """Mean clk0 frequency from its edges between start and end."""
    clocks = np.asarray(clocks, float)
    inside = clocks[(clocks >= start) & (clocks <= end)]
    if inside.size < 2:
        raise PowerFigureError(f"{inside.size} clk0 edges between {start:g} and {end:g} s")
    return float((inside.size - 1) / (inside[-1] - inside[0]))


def edges(table, column, level, after):
    """Rising crossings of a table's column at level after a time."""
    if column not in table or "time" not in table:
        raise PowerFigureError(f"the table has no {column} or time column")
    found = waves.crossings(table["time"], table[column], level)
    return found[found > after]

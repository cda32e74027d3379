"""Edge analysis of multiphase tap waveforms."""

import numpy as np


class EdgeError(ValueError):
    pass


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, by linear interpolation between samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise EdgeError("time and value must be 1-D arrays of one length")
    if rising:
        index = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    else:
        index = np.nonzero((value[:-1] > level) & (value[1:] <= level))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def period(edges, count=None):
    """Mean period of the last count intervals of an edge list (all of them by default)."""
    edges = np.asarray(edges, dtype=float)
    if count is None:
        count = len(edges) - 1
    if count < 1 or len(edges) < count + 1:
        raise EdgeError(f"need {count + 1} edges for {count} periods, got {len(edges)}")
    return (edges[-1] - edges[-1 - count]) / count


def edges_in_window(edge_lists, start, span):
    """First edge of every line in [start, start + span); a line without one is an error."""
    found = []
    for line, edges in enumerate(edge_lists):
        edges = np.asarray(edges, dtype=float)
        inside = edges[(edges >= start) & (edges < start + span)]
        if len(inside) == 0:
            raise EdgeError(f"line {line} has no edge in the window")
        found.append(inside[0])
    return np.array(found)


def spacing_errors(edges, period_s):
    """Signed spacing errors t(j+1) - t(j) - T/N of the sorted edges, the wrap to the first edge included."""
    edges = np.sort(np.asarray(edges, dtype=float))
    count = len(edges)
    if count < 2:
        raise EdgeError(f"need at least 2 edges, got {count}")
    if not period_s > 0:
        raise EdgeError("period must be positive")
    if edges[-1] - edges[0] >= period_s:
        raise EdgeError("edges span more than one period")
    gaps = np.diff(np.append(edges, edges[0] + period_s))
    return gaps - period_s / count


def worst_spacing(errors):
    """The spacing error of largest magnitude, with its sign."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise EdgeError("empty list of spacing errors")
    if not np.all(np.isfinite(errors)):
        raise EdgeError("spacing errors contain non-finite values")
    return float(errors[np.argmax(np.abs(errors))])


def edge_order(edges):
    """Line indices in order of their edge times."""
    return [int(i) for i in np.argsort(np.asarray(edges, dtype=float), kind="stable")]


def mean_over_periods(time, value, start, stop):
    """Mean of a sampled signal between two times, by trapezoidal integration."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not stop > start or start < time[0] or stop > time[-1]:
        raise EdgeError("averaging window outside the samples")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))

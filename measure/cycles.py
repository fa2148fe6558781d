# ---------------------------------------------------------------------------
# cycles.py  clock edges, cycle means and windows
# ---------------------------------------------------------------------------

import numpy as np


class WindowError(Exception):
    """A window that the record does not hold."""


def rising_edges(time, signal, level, rearm):
    """Times at which signal rises through level, interpolated, each after it fell below rearm."""
    if rearm >= level:
        raise ValueError("rearm must lie below level")
    edges, armed = [], signal[0] < rearm
    for k in range(1, len(time)):
        if not armed:
            armed = signal[k] < rearm
            continue
        if signal[k - 1] < level <= signal[k]:
            share = (level - signal[k - 1]) / (signal[k] - signal[k - 1])
            edges.append(time[k - 1] + share * (time[k] - time[k - 1]))
            armed = False
    return np.array(edges)


def integral(time, signal, start, stop):
    """Trapezoidal integral of signal from start to stop, with interpolated ends."""
    if not time[0] <= start <= stop <= time[-1]:
        raise WindowError(f"{start:.4g} to {stop:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))


def mean(time, signal, start, stop):
    if stop <= start:
        raise WindowError(f"an empty window at {start:.4g} s")
    return integral(time, signal, start, stop) / (stop - start)


def cycle_means(time, signal, edges):
    """Start, end and mean of signal for each cycle between consecutive edges."""
    starts, ends = edges[:-1], edges[1:]
    means = np.array([mean(time, signal, a, b) for a, b in zip(starts, ends)])
    return starts, ends, means


def edges_after(edges, moment):
    return edges[edges > moment]


def cycle_window(edges, release, first=150, last=200):
    """Start and end of cycles first to last after release, counted in clock edges."""
    after = edges_after(edges, release)
    if len(after) < last:
        raise WindowError(f"only {len(after)} clock edges follow the release, and the window needs {last}")
    return after[first - 1], after[last - 1]

"""Cycle-by-cycle measurements on ngspice transient output."""

import math

import numpy as np


class MeasureError(Exception):
    """The waveform can't give the figure asked for."""


# READING

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as {name: (time, value)}, in the order written."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows, "
                           f"expected {2 * len(names)} columns for {', '.join(names)}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not a number")
    columns = {}
    for index, name in enumerate(names):
        time, value = table[:, 2 * index], table[:, 2 * index + 1]
        if np.any(np.diff(time) < 0):
            raise MeasureError(f"{path}: time runs backwards in column {name}")
        columns[name] = (time, value)
    return columns


# EDGES AND CYCLES

def rising_edges(time, value, level):
    """Times at which value rises through level, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("edges need matching time and value arrays of two points or more")
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def cycle_frequencies(edges):
    """Frequency of each whole cycle between successive rising edges."""
    edges = np.asarray(edges, float)
    if edges.size < 2:
        raise MeasureError("fewer than two rising edges: no whole cycle")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise MeasureError("rising edges are not in order")
    return 1.0 / periods


def first_rise(time, value, level):
    """Time of the first rise through level, or None when it never rises."""
    edges = rising_edges(time, value, level)
    return float(edges[0]) if edges.size else None


# LOCK

def lock(edges, done_time, tolerance=0.005, last=20, hold=40):
    """Lock figures from the rising edges of the output, counted from the start of the supply ramp.

    The reference is the mean frequency of the run's last `last` cycles. The lock point is the
    later of the end of calibration and the end of the last cycle outside `tolerance` of that
    mean, and is given as the count of rising edges up to it. The loop is locked when calibration
    has finished and the lock point lies at least `hold` cycles before the end of the run.
    """
    edges = np.asarray(edges, float)
    frequencies = cycle_frequencies(edges)
    if frequencies.size < last + hold:
        raise MeasureError(f"{frequencies.size} cycles, fewer than the {last + hold} that the lock needs")
    reference = float(np.mean(frequencies[-last:]))
    result = {"freq_hz": reference, "cycles": int(frequencies.size), "locked": 0, "lock_cycles": None}
    if done_time is None:
        return result

    # cycle k spans edges[k] to edges[k + 1]; the edges up to edges[k + 1] count k + 2
    outside = np.nonzero(np.abs(frequencies / reference - 1.0) > tolerance)[0]
    settled = int(outside[-1]) + 2 if outside.size else 0
    finished = int(np.count_nonzero(edges <= done_time))
    lock_count = max(settled, finished)
    if lock_count <= edges.size - 1 - hold:
        result["locked"] = 1
        result["lock_cycles"] = lock_count
    return result


def scatter(edges, cycles):
    """Rms deviation of the last `cycles` cycle frequencies from their mean, relative to it."""
    frequencies = cycle_frequencies(edges)
    if frequencies.size < cycles:
        raise MeasureError(f"{frequencies.size} cycles, fewer than the {cycles} that the scatter needs")
    last = frequencies[-cycles:]
    return float(np.std(last) / np.mean(last))


# WINDOW MEANS

def check_window(time, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")


def window_mean(time, value, start, stop):
    """Mean of value over [start, stop], by the trapezoid rule on the simulator's own points."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    check_window(time, start, stop)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate((np.interp([start], time, value), value[inside], np.interp([stop], time, value)))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)) / (stop - start))


def charge_current(time, charge_volts, start, stop, farad):
    """Mean current over [start, stop] from an integrator's voltage, which holds the charge drawn."""
    time, charge_volts = np.asarray(time, float), np.asarray(charge_volts, float)
    check_window(time, start, stop)
    drawn = np.interp([start, stop], time, charge_volts) * farad
    current = float(drawn[1] - drawn[0]) / (stop - start)
    if not current > 0:
        raise MeasureError(f"the supply delivered {current:g} A over the window, not a positive current")
    return current


# SPREADS

def worst_drift(frequencies, reference_key):
    """Largest relative deviation, in percent, of any value from the one under reference_key."""
    if reference_key not in frequencies or len(frequencies) < 2:
        raise MeasureError(f"drift needs {reference_key!r} and at least one other value")
    reference = frequencies[reference_key]
    if not reference > 0 or not all(math.isfinite(value) for value in frequencies.values()):
        raise MeasureError("drift needs finite frequencies and a positive reference")
    return max(abs(value / reference - 1.0) for value in frequencies.values()) * 100.0


def span_per_volt(frequencies, reference_key):
    """Span of the values over their reference value, in percent per volt of the supply keys."""
    if reference_key not in frequencies or len(frequencies) < 2:
        raise MeasureError(f"line sensitivity needs {reference_key!r} and at least one other supply")
    values = list(frequencies.values())
    supplies = list(frequencies.keys())
    if not frequencies[reference_key] > 0 or max(supplies) == min(supplies):
        raise MeasureError("line sensitivity needs a positive reference and two supplies")
    return (max(values) - min(values)) / frequencies[reference_key] / (max(supplies) - min(supplies)) * 100.0

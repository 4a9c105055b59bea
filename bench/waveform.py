"""Edges, levels and averages of simulated waveforms, for every bench."""

import math


def check(times, values, name="waveform"):
    """Refuse a waveform that is missing, ragged, too short, not a number or running backwards.

    Repeated time points are accepted, because ngspice writes them at breakpoints and where a run
    stops and resumes.
    """
    if times is None or values is None:
        raise ValueError(f"{name}: missing waveform")
    if len(times) != len(values):
        raise ValueError(f"{name}: {len(times)} times for {len(values)} values")
    if len(times) < 2:
        raise ValueError(f"{name}: a waveform needs at least two points")
    for index, value in enumerate(values):
        if not math.isfinite(value):
            raise ValueError(f"{name}: value {value} is not a number near t = {times[index]:.4g}")
        if index and times[index] < times[index - 1]:
            raise ValueError(f"{name}: time goes back at t = {times[index]:.4g}")


def crossings(times, values, level, rising=True, name="waveform"):
    """Times at which a waveform crosses level in one direction, by linear interpolation."""
    check(times, values, name)
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        crossed = before < level <= after if rising else before > level >= after
        if crossed:
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def rising_edges(times, values, level, name="waveform"):
    return crossings(times, values, level, True, name)


def level_at(times, values, when, name="waveform"):
    """Waveform value at a time inside its span, by linear interpolation."""
    check(times, values, name)
    if not times[0] <= when <= times[-1]:
        raise ValueError(f"{name}: t = {when:.4g} lies outside the waveform ({times[0]:.4g} to {times[-1]:.4g})")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[high]
    share = (when - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def mean_between(times, values, start, stop, name="waveform"):
    """Time average of a waveform from start to stop (trapezoids)."""
    check(times, values, name)
    if not stop > start:
        raise ValueError(f"{name}: empty averaging window {start:.4g} to {stop:.4g} s")
    if start < times[0] or stop > times[-1]:
        raise ValueError(f"{name}: averaging window {start:.4g} to {stop:.4g} s lies outside the waveform")
    area = 0.0
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        left, right = max(t0, start), min(t1, stop)
        if right <= left:
            continue
        slope = (values[index] - values[index - 1]) / (t1 - t0)
        middle = values[index - 1] + slope * ((left + right) / 2 - t0)
        area += (right - left) * middle
    return area / (stop - start)


def delay_after(inputs, outputs):
    """Delay of each output edge from the latest input edge before it."""
    delays = []
    for out_time in outputs:
        before = [in_time for in_time in inputs if in_time < out_time]
        if not before:
            raise ValueError(f"output edge at {out_time:.4g} s has no input edge before it")
        delays.append(out_time - before[-1])
    if not delays:
        raise ValueError("no output edges")
    return delays


def threshold(settings, decisions, name="threshold"):
    """Setting at which a decision flips from False to True, midway between the two neighbours.

    The decisions must be False below the flip and True above it, whatever order they come in.
    """
    if len(settings) != len(decisions) or len(settings) < 2:
        raise ValueError(f"{name}: need at least two settings with one decision each")
    pairs = sorted(zip(settings, decisions))
    flags = [bool(flag) for _, flag in pairs]
    if all(flags) or not any(flags):
        raise ValueError(f"{name}: no flip within {pairs[0][0]:.4g} to {pairs[-1][0]:.4g}")
    first_true = flags.index(True)
    if not all(flags[first_true:]):
        raise ValueError(f"{name}: decisions are not monotonic: {flags}")
    return 0.5 * (pairs[first_true - 1][0] + pairs[first_true][0])

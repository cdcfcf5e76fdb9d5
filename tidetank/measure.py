import numpy as np


def crossings(time, signal, edge="rise", level=0.0):
    """Times where signal crosses level, interpolated between samples."""
    above = signal > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"edge is rise or fall, not {edge}")
    before, after = signal[index] - level, signal[index + 1] - level
    return time[index] + (time[index + 1] - time[index]) * before / (before - after)


def cycle_amplitudes(time, signal, last=None):
    """Peak amplitude of each cycle between rising zero crossings, and the cycle's end time.

    last keeps only that many cycles at the end of the record."""
    edges = crossings(time, signal)
    if last is not None:
        edges = edges[-last - 1:]
    amplitudes, ends = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 4:
            raise ValueError("fewer than 4 samples in a cycle; lower the largest time step")
        part = signal[inside]
        amplitudes.append((part.max() - part.min()) / 2)
        ends.append(stop)
    return np.array(ends), np.array(amplitudes)


def window(time, *signals, start, stop):
    keep = (time >= start) & (time <= stop)
    return (time[keep], *(signal[keep] for signal in signals))


def settled(time, signal, cycles=10, tolerance=0.01, floor=0.01):
    """Frequency, mean peak amplitude of the last cycles, and the span of the last 2 * cycles.

    None while two windows of that many cycles differ by more than tolerance, while the
    record ends below floor (a dead tank crosses zero on round-off), or with too few cycles."""
    tail = time >= time[-1] - 0.1 * (time[-1] - time[0])
    if np.abs(signal[tail]).max() < floor:
        return None
    edges = crossings(time, signal)
    if len(edges) < 2 * cycles + 1:
        return None
    ends, amplitudes = cycle_amplitudes(time, signal, last=2 * cycles)
    early, late = amplitudes[:cycles].mean(), amplitudes[cycles:].mean()
    if abs(late - early) > tolerance * late:
        return None
    start, stop = edges[-2 * cycles - 1], edges[-1]
    return 2 * cycles / (stop - start), late, (start, stop)


def average(time, signal):
    """Time average over the record, which ngspice samples at uneven steps."""
    if len(time) < 2 or time[-1] <= time[0]:
        raise ValueError("too short a record to average")
    return float(np.sum((signal[1:] + signal[:-1]) * np.diff(time)) / 2 / (time[-1] - time[0]))


def ratio(time, fast, slow):
    """Cycles of fast per cycle of slow, over the whole cycles of slow in the record."""
    slow_edges = crossings(time, slow)
    fast_edges = crossings(time, fast)
    if len(slow_edges) < 2 or len(fast_edges) < 2:
        raise ValueError("too few cycles for a ratio")
    inside = (slow_edges >= fast_edges[0]) & (slow_edges <= fast_edges[-1])
    slow_edges = slow_edges[inside]
    if len(slow_edges) < 2:
        raise ValueError("too few cycles for a ratio")
    count = np.interp(slow_edges[[0, -1]], fast_edges, np.arange(len(fast_edges)))
    return (count[1] - count[0]) / (len(slow_edges) - 1)


def first_reach(time, signal, level, after=0.0):
    """First time after 'after' at which |signal| reaches level, or None."""
    keep = time >= after
    time, signal = time[keep], np.abs(signal[keep])
    hits = np.nonzero(signal >= level)[0]
    if len(hits) == 0:
        return None
    hit = hits[0]
    if hit == 0:
        return time[0]
    fraction = (level - signal[hit - 1]) / (signal[hit] - signal[hit - 1])
    return time[hit - 1] + fraction * (time[hit] - time[hit - 1])


def largest_difference(waves, groups):
    """Largest |v(a) - v(b)| over time between any two terminals of any device in groups."""
    largest = 0.0
    for terminals in groups:
        values = np.array([waves[name] for name in terminals])
        spread = values.max(axis=0) - values.min(axis=0)
        largest = max(largest, float(spread.max()))
    return largest

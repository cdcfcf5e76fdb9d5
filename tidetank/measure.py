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


def settled(time, signal, cycles=10, tolerance=0.01, floor=0.01, drift=0.001):
    """Frequency, mean peak amplitude of the last cycles, and the span of the last 2 * cycles.

    None while the amplitudes of two windows of that many cycles differ by more than tolerance,
    or their frequencies by more than drift, while the record ends below floor (a dead tank
    crosses zero on round-off), or with too few cycles."""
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
    start, middle, stop = edges[-2 * cycles - 1], edges[-cycles - 1], edges[-1]
    if abs((middle - start) - (stop - middle)) > drift * (stop - middle):
        return None
    return 2 * cycles / (stop - start), late, (start, stop)


def slope(time, signal, start, stop):
    """Least-squares slope of signal over [start, stop], in signal units per second."""
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise ValueError("fewer than two samples in the window for a slope")
    return float(np.polyfit(time[keep], signal[keep], 1)[0])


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


def largest_between(waves, pairs):
    """Largest |v(a) - v(b)| over time and over the terminal pairs (a, b)."""
    if not pairs:
        raise ValueError("no terminal pairs to compare")
    return max(float(np.abs(waves[a] - waves[b]).max()) for a, b in pairs)


def conducting_fraction(time, current, share=0.1):
    """Fraction of the record during which current exceeds share of its peak, samples joined by lines."""
    peak = current.max()
    if len(time) < 2 or time[-1] <= time[0]:
        raise ValueError("too short a record for a conducting fraction")
    if peak <= 0:
        raise ValueError("the current never flows from drain to source")
    above = current - share * peak
    start, stop = above[:-1], above[1:]
    step = np.diff(time)
    inside = np.where((start > 0) & (stop > 0), step, 0.0)
    rising = (start <= 0) & (stop > 0)
    falling = (start > 0) & (stop <= 0)
    inside[rising] = step[rising] * stop[rising] / (stop[rising] - start[rising])
    inside[falling] = step[falling] * start[falling] / (start[falling] - stop[falling])
    return float(inside.sum() / (time[-1] - time[0]))


def halving_since(time, fast, slow, least):
    """Start of the last run of slow cycles that each hold two fast cycles and swing least or more."""
    slow_edges = crossings(time, slow)
    if len(slow_edges) < 2:
        raise ValueError("too few divider cycles")
    _, amplitudes = cycle_amplitudes(time, slow)
    counts = np.histogram(crossings(time, fast), bins=slow_edges)[0]
    bad = (counts != 2) | (amplitudes < least)
    return float(slow_edges[1:][bad][-1]) if bad.any() else float(slow_edges[0])


def least_swing(time, signal, period):
    """Smallest half peak-to-peak over windows of one period, stepped by half a period.

    Unlike cycle_amplitudes it needs no zero crossings, so a tank that dies in the record reads near zero."""
    starts = np.arange(time[0], time[-1] - period, period / 2)
    if len(starts) == 0:
        raise ValueError("the record is shorter than one period")
    first, last = np.searchsorted(time, starts), np.searchsorted(time, starts + period)
    return float(min((signal[a:b].max() - signal[a:b].min()) / 2 for a, b in zip(first, last)))

"""Clock edges, frequency and dead time from transient waveforms."""

from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    pass


def crossings(time, signal, level, direction):
    """Times where signal crosses level, rising or falling, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(signal, dtype=float) - level
    if time.shape != above.shape or time.size < 2:
        raise MeasureError("time and signal must be equal arrays of two or more points")
    if direction == "rise":
        index = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    elif direction == "fall":
        index = np.nonzero((above[:-1] >= 0) & (above[1:] < 0))[0]
    else:
        raise MeasureError(f"direction must be rise or fall, not {direction!r}")
    share = above[index] / (above[index] - above[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


@dataclass
class Clock:
    frequency: float
    periods: np.ndarray
    edges: np.ndarray

    @property
    def period(self):
        return 1.0 / self.frequency

    @property
    def settle_pct(self):
        """Mean period of the second half of the window against the first half, in %.

        With an odd number of periods the middle one belongs to neither half.
        """
        half = self.periods.size // 2
        if half < 1:
            raise MeasureError("a settling figure needs at least two periods")
        return 100.0 * (np.mean(self.periods[-half:]) / np.mean(self.periods[:half]) - 1.0)

    @property
    def spread_pct(self):
        """Worst deviation of one period from the mean period, in %."""
        return 100.0 * worst(self.periods / self.period - 1.0)


def clock(time, signal, level, skip=2, least=4, count=None):
    """Frequency of rising edges after discarding the first skip of them (start-up).

    With count, exactly that many whole periods are used.
    """
    edges = crossings(time, signal, level, "rise")[skip:]
    if count is not None:
        least = count
        edges = edges[:count + 1]
    if edges.size < least + 1:
        raise MeasureError(f"{edges.size} rising edges after skipping {skip}; at least {least + 1} needed")
    periods = np.diff(edges)
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    return Clock(frequency, periods, edges)


def pulse_widths(time, signal, level, edges):
    """High time of the pulse that starts at each of the given rising edges."""
    falls = crossings(time, signal, level, "fall")
    widths = []
    for edge in edges:
        later = falls[falls > edge]
        if later.size == 0:
            raise MeasureError(f"the pulse rising at {edge:.6g} s never falls")
        widths.append(later[0] - edge)
    return np.array(widths)


def trip_delays(time, ramp, reference, clock_signal, level, edges, low=0.5, high=0.9):
    """Time from the ramp reaching the reference to each clock edge.

    The ramp is extended as a line through its crossings of low and high
    times the reference, so that a comparator whose offset trips it short of
    the reference still gives a delay (then shorter than its own).
    """
    time = np.asarray(time, dtype=float)
    ramp = np.asarray(ramp, dtype=float)
    reference = np.asarray(reference, dtype=float)
    at_edge = np.interp(edges, time, reference)
    delays = []
    for edge, target in zip(edges, at_edge):
        lower = crossings(time, ramp, low * target, "rise")
        upper = crossings(time, ramp, high * target, "rise")
        upper = upper[upper <= edge]
        if upper.size == 0:
            raise MeasureError(f"the ramp never reaches {high:g} of the reference before the edge at {edge:.6g} s")
        lower = lower[lower <= upper[-1]]
        if lower.size == 0:
            raise MeasureError(f"the ramp never starts from below {low:g} of the reference before the edge at {edge:.6g} s")
        slope = (high - low) * target / (upper[-1] - lower[-1])
        delays.append(edge - upper[-1] - (1 - high) * target / slope)
    return np.array(delays)


def average(time, signal, start, stop):
    """Mean of signal between two times, by the trapezoid rule on the simulator's points."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)) / (stop - start))


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise MeasureError("no values")
    return float(values[np.argmax(np.abs(values))])

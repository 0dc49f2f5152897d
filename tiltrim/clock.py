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


def trip_delays(time, ramp, reference, clock_signal, level, edges):
    """Time from the ramp crossing the reference to each clock edge."""
    trips = crossings(time, np.asarray(ramp) - np.asarray(reference), 0.0, "rise")
    delays = []
    for edge in edges:
        earlier = trips[trips <= edge]
        if earlier.size == 0:
            raise MeasureError(f"no ramp crossing before the edge at {edge:.6g} s")
        delays.append(edge - earlier[-1])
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

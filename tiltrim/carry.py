"""Frequency steps of FC across its binary carries, read while the clock runs (command bench)."""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace

import numpy as np

from . import clock, codes, measure, oscillator, sim

# (RANGE, FC) of each run, and the pairs read across FC's carries
# RANGE 00 holds the least C, so its steps are the largest. RANGE 01 and 11
# are read at their largest carry, where the trim's dies at the split sheets
# and at the fast corner land.
RUNS = (((0, 31), (0, 32), (0, 63), (0, 64)), ((1, 63), (1, 64), (3, 63), (3, 64)))
PAIRS = (((0, 31), (0, 32)), ((0, 63), (0, 64)), ((1, 63), (1, 64)), ((3, 63), (3, 64)))
START = sim.Codes(tc=0, tcr=0, range=0, fc=31)
PERIODS = 2

# A 1 ns ramp spends 0.8 ns between 10 and 90 % of the supply, and the 1 kohm
# into the pin's gates adds some tens of picoseconds.
EDGE_NS = (0.75, 0.95)


@dataclass
class Reading:
    codes: sim.Codes
    periods: np.ndarray
    change: float | None = None

    @property
    def period(self):
        return float(np.mean(self.periods))

    @property
    def settle_pct(self):
        """Last whole period against the first, in %."""
        return 100.0 * (self.periods[-1] / self.periods[0] - 1.0)


def plan(count, periods=PERIODS, skip=measure.SKIP_EDGES):
    """Index of the first read edge of each code, counting the run's rising edges of CLK from 0.

    The first code is read after the start-up edges, and every later one
    after the period in which it changed.
    """
    return [skip + index * (periods + 1) for index in range(count)]


def schedule(sequence, periods=PERIODS, skip=measure.SKIP_EDGES):
    """The changes of sim.oscillator for a run through sequence, and the edge at which it ends.

    sim.oscillator numbers the rising edges from 1, so the edge that opens
    the period of a change carries the number of that code's first read edge.
    """
    firsts = plan(len(sequence), periods, skip)
    return list(zip(firsts[1:], sequence[1:])), firsts[-1] + periods + 1


def edge_ns(time, signal, vdd, middle, direction):
    """Time of one pin edge from 10 to 90 % of the supply, around its crossing of mid-supply."""
    low, high = (0.1, 0.9) if direction == "rise" else (0.9, 0.1)
    before = clock.crossings(time, signal, low * vdd, direction)
    after = clock.crossings(time, signal, high * vdd, direction)
    before, after = before[before <= middle], after[after >= middle]
    if before.size == 0 or after.size == 0:
        raise clock.MeasureError(f"the pin edge at {middle * 1e6:.6g} us does not run from rail to rail")
    return (after[0] - before[-1]) * 1e9


def readings(plot, vdd, sequence, periods=PERIODS, skip=measure.SKIP_EDGES):
    """Whole periods of each code of a run through sequence, after its changes are checked.

    Every pin that a change moves must cross mid-supply once, in its
    direction, with a 1 ns edge that lies wholly in the period meant for the
    change. No pin may cross at another time after the first rising edge of
    CLK, and at every read edge the pins must hold the code that is read.
    """
    if len(sequence) < 1:
        raise clock.MeasureError("no codes to read")
    time = measure.signal(plot, "time")
    level = vdd / 2
    edges = clock.crossings(time, measure.signal(plot, "v(clk)"), level, "rise")
    firsts = plan(len(sequence), periods, skip)

    # whole periods after each change
    for index, first in enumerate(firsts):
        whole = edges.size - 1 - first
        if whole < periods:
            after = "its change" if index else "the start-up edges"
            raise clock.MeasureError(f"{max(whole, 0)} whole periods of CLK follow {after} at "
                                     f"{sequence[index]}; {periods} are needed")

    # pin crossings against the changes meant for them
    changes = []
    for pin in sim.pins(sequence[0]):
        signal = measure.signal(plot, f"v({pin})")
        seen = sorted([(moment, "rise") for moment in clock.crossings(time, signal, level, "rise")]
                      + [(moment, "fall") for moment in clock.crossings(time, signal, level, "fall")])
        seen = [(moment, direction) for moment, direction in seen if moment > edges[0]]
        meant = []
        for index in range(1, len(sequence)):
            old, new = sim.pins(sequence[index - 1])[pin], sim.pins(sequence[index])[pin]
            if old != new:
                meant.append((index, "rise" if new else "fall"))
        if len(seen) != len(meant):
            raise clock.MeasureError(f"{pin.upper()} crosses mid-supply {len(seen)} times after the first CLK edge, "
                                     f"where the codes move it {len(meant)} times")
        for (moment, direction), (index, expected) in zip(seen, meant):
            opens, closes = edges[firsts[index] - 1], edges[firsts[index]]
            change = f"{pin.upper()} of the change from {sequence[index - 1]} to {sequence[index]}"
            if direction != expected:
                raise clock.MeasureError(f"{change} is a {direction} at {moment * 1e6:.6g} us, not a {expected}")
            width = edge_ns(time, signal, vdd, moment, direction)
            if not EDGE_NS[0] <= width <= EDGE_NS[1]:
                raise clock.MeasureError(f"{change} takes {width:.3g} ns from 10 to 90 %, where a 1 ns edge "
                                         f"takes {EDGE_NS[0]:g} to {EDGE_NS[1]:g} ns")
            if not opens < moment - width * 1e-9 < moment + width * 1e-9 < closes:
                raise clock.MeasureError(f"{change} lands at {moment * 1e6:.6g} us, outside the period from "
                                         f"{opens * 1e6:.6g} to {closes * 1e6:.6g} us meant for it")
            changes.append((index, moment))

    # codes at the read edges
    result = []
    for index, (chosen, first) in enumerate(zip(sequence, firsts)):
        read = edges[first:first + periods + 1]
        wanted = sim.pins(chosen)
        for moment in read:
            wrong = [pin.upper() for pin, bit in wanted.items()
                     if (np.interp(moment, time, measure.signal(plot, f"v({pin})")) > level) != bit]
            if wrong:
                raise clock.MeasureError(f"at the CLK edge at {moment * 1e6:.6g} us, read as {chosen}, "
                                         f"the pins {', '.join(wrong)} hold another code")
        moments = [moment for number, moment in changes if number == index]
        if index and not moments:
            raise clock.MeasureError(f"no pin moved for the change from {sequence[index - 1]} to {chosen}")
        result.append(Reading(chosen, np.diff(read), min(moments) if moments else None))
    return result


def step_pct(first, second):
    """Frequency step between two codes, |T_B / T_A - 1|, in %."""
    return 100.0 * abs(second.period / first.period - 1.0)


def figures(read):
    """Printed figures of the readings of every run, keyed by name.

    The bench's figures are the largest step and the settling figure of
    largest magnitude.
    """
    printed, steps, settles = {}, [], []
    by_code = {}
    for reading in read:
        code = (reading.codes.range, reading.codes.fc)
        if code in by_code:
            raise clock.MeasureError(f"RANGE {code[0]:02b}, FC {code[1]} is read twice")
        by_code[code] = reading
        tag = f"{code[0]:02b}_{code[1]}"
        printed[f"period_{tag}_us"] = reading.period * 1e6
        printed[f"settle_{tag}_pct"] = reading.settle_pct
        settles.append(reading.settle_pct)
    for low, high in PAIRS:
        if low not in by_code or high not in by_code:
            raise clock.MeasureError(f"RANGE {low[0]:02b} has no reading of FC {low[1]} and FC {high[1]}")
        step = step_pct(by_code[low], by_code[high])
        printed[f"step_{low[0]:02b}_{low[1]}_pct"] = step
        steps.append(step)
    printed["step_pct"] = max(steps)
    printed["settle_pct"] = clock.worst(settles)
    return printed


def longest_us(chosen):
    """A period no die reaches at these codes, from the nominal codes' scaled by the designed capacitance."""
    nominal = codes.capacitance(codes.NOMINAL.range, codes.NOMINAL.fc)
    return oscillator.LONGEST_PERIOD_US * codes.capacitance(chosen.range, chosen.fc) / nominal


def run(index, codes_of_run, vdd, temp):
    """One transient through the codes of a run; returns its readings."""
    sequence = [replace(START, range=range_code, fc=fc) for range_code, fc in codes_of_run]
    changes, edges = schedule(sequence)
    stop = oscillator.stop_us(max(longest_us(chosen) for chosen in sequence), edges - 1 - measure.SKIP_EDGES)
    plot = sim.oscillator(f"carry_{index}", sequence[0], vdd, temp, stop, edges=edges, schedule=changes)
    return readings(plot, vdd, sequence)


def main():
    vdd = float(sim.setting("VDD"))
    temp = float(sim.setting("TEMP"))
    with ThreadPoolExecutor(max_workers=len(RUNS)) as pool:
        done = list(pool.map(lambda item: run(item[0], item[1], vdd, temp), enumerate(RUNS)))
    read = [reading for readings_of_run in done for reading in readings_of_run]
    for reading in read:
        periods = ", ".join(f"{period * 1e6:.7f}" for period in reading.periods)
        changed = "" if reading.change is None else f", changed at {reading.change * 1e6:.4f} us"
        print(f"{reading.codes}: periods {periods} us{changed}")
    for name, value in figures(read).items():
        print(f"{name} = {value:.9g}" if name.startswith("period_") else f"{name} = {value:.4g}")


if __name__ == "__main__":
    sim.command(main)

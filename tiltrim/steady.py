"""A 1.5 ms run at one die's trimmed codes, against the trim bench's window."""

import os

import numpy as np

from . import clock, measure, sim
from .trim import PERIODS, VDD

STOP_US = 1500.0


def main():
    tcr, tc, range_code, fc = (int(value) for value in os.environ["TILTRIM_CODES"].split(","))
    chosen = sim.Codes(tc=tc, tcr=tcr, range=range_code, fc=fc)
    temp = float(os.environ["SIGNOFF_TEMP"])

    # The drift is read at the ppm level within the run, so reltol stays 1e-4.
    plot = sim.oscillator("steady", chosen, VDD, temp, STOP_US, reltol=sim.RELTOL)
    whole = clock.clock(plot["time"], plot["v(clk)"], VDD / 2, skip=measure.SKIP_EDGES)
    periods = whole.periods

    # the trim reads PERIODS periods after the discarded edges
    window = np.mean(periods[:PERIODS])
    last = np.mean(periods[-PERIODS:])
    tail = periods[-8:]
    slope = np.polyfit(np.arange(tail.size), tail, 1)[0] / np.mean(tail)
    for name, value in (("tcr", tcr), ("tc", tc), ("range", range_code), ("fc", fc)):
        print(f"{name}_code = {value}")
    print(f"periods = {periods.size}")
    print(f"window_freq_hz = {1 / window:.7g}")
    print(f"last_freq_hz = {1 / last:.7g}")
    print(f"last_vs_window_pct = {100 * (window / last - 1):.4g}")
    print(f"last_drift_ppm_per_period = {1e6 * slope:.3g}")
    print(f"settle_pct = {whole.settle_pct:.4g}")


if __name__ == "__main__":
    sim.command(main)

"""Figures of the oscillator benches, read from ngspice raw files.

    python -m tiltrim.measure osc RAW [--vdd V]
    python -m tiltrim.measure startup RAW --enable SECONDS [--vdd V]
"""

import argparse
import os
import sys

import numpy as np

from . import clock, raw

TARGET_HZ = 32768.0
SKIP_EDGES = 2
VALID_PCT = 1.0


def supply(value):
    if value is not None:
        return float(value)
    if "SIGNOFF_VDD" not in os.environ:
        raise clock.MeasureError("no supply given: pass --vdd or set SIGNOFF_VDD")
    return float(os.environ["SIGNOFF_VDD"])


def signal(plot, name):
    if name not in plot:
        raise clock.MeasureError(f"the raw file has no {name} (only {', '.join(sorted(plot))})")
    return plot[name]


def oscillator(plot, vdd, skip=SKIP_EDGES):
    """Frequency, supply current, dead time and reset residual of a free-running transient."""
    time = signal(plot, "time")
    clk = signal(plot, "v(clk)")
    level = vdd / 2
    run = clock.clock(time, clk, level, skip=skip)
    edges = run.edges[:-1]
    widths = clock.pulse_widths(time, clk, level, edges)
    delays = clock.trip_delays(time, signal(plot, "v(xdut.ramp)"), signal(plot, "v(vref)"), clk, level, edges)
    falls = edges + widths
    residual = np.interp(falls, time, signal(plot, "v(xdut.ramp)"))
    current = -clock.average(time, signal(plot, "i(vdd)"), run.edges[0], run.edges[-1])
    dead = np.max(delays + widths)
    return {
        "freq_hz": run.frequency,
        "period_us": run.period * 1e6,
        "spread_pct": run.spread_pct,
        "settle_pct": run.settle_pct,
        "idd_ua": current * 1e6,
        "td_ns": float(np.max(delays)) * 1e9,
        "tr_ns": float(np.max(widths)) * 1e9,
        "dead_ns": dead * 1e9,
        "dead_pct": 100.0 * dead * max(run.frequency, TARGET_HZ),
        "ramp_residual_mv": clock.worst(residual) * 1e3,
    }


def first_valid(time, clk, level, enable):
    """Time from enable to the first rising edge from which every period lies within 1 % of the settled one."""
    edges = clock.crossings(time, clk, level, "rise")
    edges = edges[edges > enable]
    if edges.size < 5:
        raise clock.MeasureError(f"only {edges.size} rising edges after enable; at least 5 needed")
    periods = np.diff(edges)
    settled = periods[-1]
    bad = np.nonzero(np.abs(periods / settled - 1.0) > VALID_PCT / 100)[0]
    first = 0 if bad.size == 0 else bad[-1] + 1
    if first > edges.size - 4:
        raise clock.MeasureError("the clock has not settled for three periods before the run ends")
    return edges[first] - enable, first


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m tiltrim.measure")
    parser.add_argument("bench", choices=["osc", "startup"])
    parser.add_argument("raw")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--enable", type=float)
    options = parser.parse_args(arguments)
    try:
        vdd = supply(options.vdd)
        plot = raw.read(options.raw)
        if options.bench == "osc":
            figures = oscillator(plot, vdd)
        else:
            if options.enable is None:
                raise clock.MeasureError("startup needs --enable")
            delay, index = first_valid(signal(plot, "time"), signal(plot, "v(clk)"), vdd / 2, options.enable)
            figures = {"valid_us": delay * 1e6, "valid_edge": index + 1}
    except (clock.MeasureError, raw.RawError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

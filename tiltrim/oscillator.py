"""Measured oscillator runs shared by the command benches."""

from . import clock, codes, measure, sim

SETTLE_US = 40.0
LONGEST_PERIOD_US = 42.0


def stop_us(period_us, periods):
    """Long enough for start-up, the discarded edges and the periods asked for."""
    return sim.ENABLE_US + SETTLE_US + (measure.SKIP_EDGES + periods + 0.5) * period_us


def run(name, chosen, vdd, temp, periods=8, period_us=LONGEST_PERIOD_US, ripple_vpp=0.0, after_us=None,
        reltol=sim.PERIOD_RELTOL):
    """Figures of one transient, plus its clock over exactly the periods asked for.

    The run ends at the last edge of those periods, so the dead time, residual
    and current are read over the same periods. A rippled run ends at the
    first edge after after_us instead, or at its stop time without it.
    """
    edges = None if ripple_vpp else measure.SKIP_EDGES + periods + 1
    plot = sim.oscillator(name, chosen, vdd, temp, stop_us(period_us, periods), ripple_vpp,
                          edges=edges, after_us=after_us, reltol=reltol)
    figures = measure.oscillator(plot, vdd)
    figures["clock"] = clock.clock(plot["time"], plot["v(clk)"], vdd / 2, skip=measure.SKIP_EDGES, count=periods)
    figures["freq_hz"] = figures["clock"].frequency
    figures["settle_pct"] = figures["clock"].settle_pct
    return figures


def estimated_trim(vdd, temp, tc=0):
    """Codes that put this die near the target, from one run at the nominal codes."""
    start = sim.Codes(tc=tc, range=codes.NOMINAL.range, fc=codes.NOMINAL.fc)
    figures = run("nominal", start, vdd, temp, periods=4)
    return codes.estimate(start, 1 / figures["freq_hz"], figures["dead_ns"] * 1e-9), figures


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

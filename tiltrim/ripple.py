"""Frequency shift and period deviation under a 50 mVpp, 1 MHz square supply ripple (command bench)."""

import numpy as np

from . import clock, oscillator, sim

RIPPLE_VPP = 0.05
PERIODS = 8


def main():
    vdd = float(sim.setting("VDD"))
    temp = float(sim.setting("TEMP"))
    chosen, _ = oscillator.estimated_trim(vdd, temp)
    print(f"codes: {chosen}")

    # Both runs keep reltol 1e-4, because the shift is some 40 ppm and 1e-3
    # moved the rippled frequency by 65 ppm.
    clean = oscillator.run("clean", chosen, vdd, temp, PERIODS, period_us=33.0, reltol=sim.RELTOL)["clock"]
    print(f"settle_pct = {clean.settle_pct:.4g}")

    # the rippled run ends at its last edge, found past the middle of the clean run's last period
    last = 1e6 * (clean.edges[-2] + clean.edges[-1]) / 2
    rippled = oscillator.run("rippled", chosen, vdd, temp, PERIODS, period_us=33.0, ripple_vpp=RIPPLE_VPP,
                             after_us=last, reltol=sim.RELTOL)["clock"]
    deviation = 100 * (rippled.periods / clean.period - 1)
    print(f"freq_clean_hz = {clean.frequency:.7g}")
    print(f"freq_ripple_hz = {rippled.frequency:.7g}")
    print(f"shift_pct = {100 * (rippled.frequency / clean.frequency - 1):.4g}")
    print(f"period_dev_pct = {abs(clock.worst(deviation)):.4g}")
    print(f"clean_spread_pct = {abs(clean.spread_pct):.4g}")
    if np.any(rippled.periods <= 0):
        raise clock.MeasureError("non-positive period")


if __name__ == "__main__":
    sim.command(main)

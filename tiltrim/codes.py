"""Trim codes and the capacitor array as designed."""

from dataclasses import replace

from .sim import Codes

TARGET_HZ = 32768.0
C_BASE = 13.7e-12
C_RANGE = 5.8e-12
C_UNIT = 50e-15
C_PARASITIC = 0.3e-12
FC_TOP = 127
WINDOWS = (0, 1, 3)
NOMINAL = Codes(tc=0, tcr=0, range=0, fc=102)


def capacitance(range_code, fc):
    return C_BASE + bin(range_code).count("1") * C_RANGE + fc * C_UNIT + C_PARASITIC


def choose(needed):
    """RANGE and FC whose designed capacitance is nearest to needed, preferring the window where FC sits most central."""
    best = None
    for range_code in WINDOWS:
        fc = round((needed - capacitance(range_code, 0)) / C_UNIT)
        clipped = min(max(fc, 0), FC_TOP)
        miss = abs(capacitance(range_code, clipped) - needed)
        rank = (miss > C_UNIT, abs(clipped - FC_TOP / 2), miss)
        if best is None or rank < best[0]:
            best = (rank, range_code, clipped)
    return best[1], best[2]


def needed_capacitance(codes, period, dead, target_hz=TARGET_HZ):
    """Capacitance that moves the measured period to the target, with the dead time held.

    The dead time is the period less VREF over the ramp slope, so a comparator
    that trips short of VREF can make it negative.
    """
    if not dead < min(period, 1 / target_hz):
        raise ValueError(f"dead time {dead:.4g} s does not fit in the period {period:.4g} s")
    return capacitance(codes.range, codes.fc) * (1 / target_hz - dead) / (period - dead)


def estimate(codes, period, dead, target_hz=TARGET_HZ):
    """Codes predicted from one measured period by the designed capacitor values."""
    range_code, fc = choose(needed_capacitance(codes, period, dead, target_hz))
    return replace(codes, range=range_code, fc=fc)

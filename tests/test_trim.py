"""The trim procedure on analytic dies with shifted sheet resistance, capacitance and TC."""

import itertools
import math

import numpy as np
import pytest

from tiltrim import codes, oscillator, sim, trim

STEP_PPM = -30.0
DEAD = 0.41e-6


class Die:
    """R(T) with a TC code that trades TC1, C from the designed array, and a fixed dead time."""

    def __init__(self, r_scale=1.0, c_scale=1.0, tc1_ppm=-45.0, tc2_ppm=1.3):
        self.r_scale, self.c_scale, self.tc1, self.tc2 = r_scale, c_scale, tc1_ppm, tc2_ppm

    def resistance(self, code, temp):
        shift = temp - 27.0
        return 200e3 * self.r_scale * (1 + 1e-6 * (self.tc1 + STEP_PPM * code) * shift + 1e-6 * self.tc2 * shift ** 2)

    def frequency(self, chosen, temp):
        capacitance = self.c_scale * (codes.capacitance(chosen.range, chosen.fc) - codes.C_PARASITIC) + codes.C_PARASITIC
        return 1 / (self.resistance(chosen.tc, temp) * capacitance * 8 + DEAD)

    def curves(self):
        shift = np.array(trim.TEMPS) - 27.0
        return {code: np.polyfit(shift, np.log([self.resistance(code, t) for t in trim.TEMPS]), 2) for code in trim.TC_CODES}

    def drift(self, code):
        temps = np.arange(-40.0, 85.5, 1.0)
        chosen = sim.Codes(code, 0, 102)
        return 100 * max(abs(self.frequency(chosen, t) / self.frequency(chosen, 27.0) - 1) for t in temps)


DIES = [Die(r, c, tc) for r, c, tc in itertools.product((0.8, 1.0, 1.2), (0.9, 1.0, 1.1), (-150.0, -45.0, 60.0, 180.0))]


def test_tc_pick_matches_the_best_code():
    misses = []
    for die in DIES:
        nominal = codes.NOMINAL
        chosen, _ = trim.pick_tc(die.curves(), die.frequency(nominal, 27.0), die.frequency(nominal, 85.0), DEAD)
        best = min(trim.TC_CODES, key=die.drift)
        if die.drift(chosen) > die.drift(best) + 0.01:
            misses.append((die.r_scale, die.c_scale, die.tc1, chosen, best))
    print(f"TC pick misses: {misses or 'none'}")
    assert not misses


def test_tc_pick_follows_the_die_slope():
    flat = Die(tc1_ppm=0.0, tc2_ppm=0.0)
    steep = Die(tc1_ppm=150.0, tc2_ppm=0.0)
    nominal = codes.NOMINAL
    assert trim.pick_tc(flat.curves(), flat.frequency(nominal, 27), flat.frequency(nominal, 85), DEAD)[0] == 0
    assert trim.pick_tc(steep.curves(), steep.frequency(nominal, 27), steep.frequency(nominal, 85), DEAD)[0] == 5


@pytest.mark.parametrize("r_scale, c_scale", [(0.8, 0.9), (1.0, 1.0), (1.2, 1.1), (1.2, 0.9), (0.8, 1.1), (0.78, 0.88)])
def test_search_finds_the_nearest_code(monkeypatch, r_scale, c_scale):
    die = Die(r_scale, c_scale)

    def run(name, chosen, vdd, temp, periods=8, period_us=42.0, ripple_vpp=0.0):
        frequency = die.frequency(chosen, temp)
        return {"freq_hz": frequency, "dead_ns": DEAD * 1e9}

    monkeypatch.setattr(oscillator, "run", run)
    nominal = codes.NOMINAL
    needed = codes.needed_capacitance(nominal, 1 / die.frequency(nominal, 27.0), DEAD)
    search = trim.Search(0)
    chosen, figures = search.run(search.nearest(needed))
    every = [search.codes(index) for index in range(len(search.order))]
    best = min(every, key=lambda c: abs(die.frequency(c, 27.0) / codes.TARGET_HZ - 1))
    error = 100 * (figures["freq_hz"] / codes.TARGET_HZ - 1)
    print(f"R x{r_scale}, C x{c_scale}: {chosen} in {len(search.runs)} probes, error {error:+.3f} %")
    assert abs(error) <= 100 * abs(die.frequency(best, 27.0) / codes.TARGET_HZ - 1) + 1e-9
    assert abs(error) < 0.3
    assert len(search.runs) <= 4


def test_estimate_lands_in_a_window():
    for scale in (0.75, 1.0, 1.4):
        needed = scale * codes.capacitance(0, 102)
        range_code, fc = codes.choose(needed)
        assert abs(codes.capacitance(range_code, fc) - needed) <= codes.C_UNIT / 2 + 1e-18
        assert 0 <= fc <= codes.FC_TOP


def test_dead_time_longer_than_the_period_fails():
    with pytest.raises(ValueError):
        codes.needed_capacitance(codes.NOMINAL, 1e-6, 2e-6)


def test_predicted_drift_picks_the_worst_in_both_orders():
    die = Die(tc1_ppm=0.0, tc2_ppm=2.0)
    curves = die.curves()
    falling = trim.predicted_drift(curves, 0, 0.0, 2e-6, 0.0, 30e-6)
    rising = trim.predicted_drift(curves, 0, 0.0, -2e-6, 0.0, 30e-6)
    assert falling == pytest.approx(100 * math.expm1(-2e-6 * 67.0 ** 2), rel=1e-3)
    assert rising == pytest.approx(100 * math.expm1(2e-6 * 67.0 ** 2), rel=1e-3)

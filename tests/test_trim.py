"""The trim procedure on analytic dies with shifted sheet resistance, capacitance and TC."""

import itertools
import math

import numpy as np
import pytest

from tiltrim import codes, oscillator, sim, trim

STEP_PPM = -30.0
DEAD = 0.41e-6


class Die:
    """R(T) with a TC code that trades TC1, C from the designed array, and a fixed dead time.

    unit_shift is the change of R per exchanged unit, which is zero only when
    rsil and rhigh keep their design ratio.
    """

    def __init__(self, r_scale=1.0, c_scale=1.0, tc1_ppm=-45.0, tc2_ppm=1.3, unit_shift=0.0):
        self.r_scale, self.c_scale, self.tc1, self.tc2 = r_scale, c_scale, tc1_ppm, tc2_ppm
        self.unit_shift = unit_shift

    def resistance(self, tc_code, temp):
        shift = temp - 27.0
        units = trim.units(tc_code)
        scale = self.r_scale * (1 + self.unit_shift * units)
        return 200e3 * scale * (1 + 1e-6 * (self.tc1 + STEP_PPM * units) * shift + 1e-6 * self.tc2 * shift ** 2)

    def frequency(self, chosen, temp):
        capacitance = self.c_scale * (codes.capacitance(chosen.range, chosen.fc) - codes.C_PARASITIC) + codes.C_PARASITIC
        return 1 / (self.resistance((chosen.tcr, chosen.tc), temp) * capacitance * 8 + DEAD)

    def curves(self):
        shift = np.array(trim.TEMPS) - 27.0
        return {code: np.polyfit(shift, np.log([self.resistance(code, t) for t in trim.TEMPS]), 2)
                for code in trim.TC_CODES}

    def drift(self, tc_code):
        temps = np.arange(-40.0, 85.5, 1.0)
        chosen = trim.with_tc(codes.NOMINAL, tc_code)
        return 100 * max(abs(self.frequency(chosen, t) / self.frequency(chosen, 27.0) - 1) for t in temps)

    def best(self):
        return min(trim.TC_CODES, key=self.drift)


DIES = [Die(r, c, tc) for r, c, tc in itertools.product((0.8, 1.0, 1.2), (0.9, 1.0, 1.1),
                                                       (-600.0, -345.0, -150.0, -45.0, 60.0, 180.0, 421.0, 600.0))]


def test_tc_pick_matches_the_best_code():
    misses = []
    nominal = codes.NOMINAL
    for die in DIES:
        chosen, _ = trim.pick_tc(die.curves(), die.frequency(nominal, 27.0), die.frequency(nominal, 85.0), DEAD)
        best = die.best()
        if die.drift(chosen) > die.drift(best) + 0.01:
            misses.append((die.r_scale, die.c_scale, die.tc1, chosen, best))
    print(f"TC pick misses: {misses or 'none'}")
    assert not misses


def test_tc_pick_follows_the_die_slope():
    nominal = codes.NOMINAL
    for tc1, expected in ((0.0, 0), (150.0, 5), (600.0, 20), (-600.0, -20)):
        die = Die(tc1_ppm=tc1, tc2_ppm=0.0)
        chosen, _ = trim.pick_tc(die.curves(), die.frequency(nominal, 27), die.frequency(nominal, 85), DEAD)
        assert trim.units(chosen) == expected


def test_codes_cover_44_slopes():
    slopes = sorted({trim.units(code) for code in trim.TC_CODES})
    assert slopes == list(range(-22, 22))


def test_pick_from_another_reference_code():
    die = Die(tc1_ppm=400.0, tc2_ppm=0.0)
    curves = die.curves()
    reference = (2, 3)
    picked = trim.with_tc(codes.NOMINAL, reference)
    chosen, _ = trim.pick_tc(curves, die.frequency(picked, 27), die.frequency(picked, 85), DEAD, reference)
    assert trim.units(chosen) == round(400.0 / -STEP_PPM)


def test_moved_period_follows_the_network():
    die = Die(tc2_ppm=0.0, unit_shift=0.0)
    curves = die.curves()
    source, target = (0, 0), (1, -5)
    period = 1 / die.frequency(codes.NOMINAL, 27.0)
    moved = trim.moved_period(curves, period, DEAD, source, target)
    assert moved == pytest.approx(1 / die.frequency(trim.with_tc(codes.NOMINAL, target), 27.0), rel=1e-9)


def fake_bench(monkeypatch, die, design):
    """The procedure sees the die only through its frequency and the network through the design curves."""
    monkeypatch.setattr(trim, "resistor_curves", design.curves)

    def run(name, chosen, vdd, temp, periods=8, period_us=42.0, ripple_vpp=0.0):
        return {"freq_hz": die.frequency(chosen, temp), "dead_ns": DEAD * 1e9, "settle_pct": 0.0}

    monkeypatch.setattr(oscillator, "run", run)


def figures(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line and ":" not in line)}


# rsil 14 % high and rhigh 25 % low: TC1 near +560 ppm/K at the centre code and
# -0.43 kohm (0.22 %) per exchanged unit, the case the plan names; then milder splits
SPLIT_DIES = [
    Die(r_scale=0.85, tc1_ppm=561.0, unit_shift=-0.0022),
    Die(r_scale=1.12, tc1_ppm=-345.0, unit_shift=0.0015),
    Die(r_scale=0.93, tc1_ppm=421.0, unit_shift=-0.0016),
    Die(r_scale=1.05, c_scale=0.92, tc1_ppm=250.0, unit_shift=-0.001),
]


@pytest.mark.parametrize("die", SPLIT_DIES, ids=lambda die: f"tc1_{die.tc1:+.0f}")
def test_split_sheet_die_is_trimmed(monkeypatch, capsys, die):
    fake_bench(monkeypatch, die, Die())
    trim.main()
    printed = figures(capsys.readouterr().out)
    chosen = sim.Codes(tc=int(printed["tc_code"]), tcr=int(printed["tcr_code"]),
                       range=int(printed["range_code"]), fc=int(printed["fc_code"]))
    best = die.best()
    print(f"TC1 {die.tc1:+.0f} ppm/K, unit shift {die.unit_shift:+.4f}: {chosen}, drift {die.drift((chosen.tcr, chosen.tc)):.3f} %"
          f" against {die.drift(best):.3f} % at the best code, error {printed['freq_err_pct']:+.3f} %")
    assert abs(printed["freq_err_pct"]) < 0.3
    assert die.drift((chosen.tcr, chosen.tc)) <= die.drift(best) + 0.02


@pytest.mark.parametrize("r_scale, c_scale", [(0.8, 0.9), (1.0, 1.0), (1.2, 1.1), (1.2, 0.9), (0.8, 1.1), (0.78, 0.88)])
def test_search_finds_the_nearest_code(monkeypatch, r_scale, c_scale):
    die = Die(r_scale, c_scale)

    def run(name, chosen, vdd, temp, periods=8, period_us=42.0, ripple_vpp=0.0):
        frequency = die.frequency(chosen, temp)
        return {"freq_hz": frequency, "dead_ns": DEAD * 1e9}

    monkeypatch.setattr(oscillator, "run", run)
    nominal = codes.NOMINAL
    needed = codes.needed_capacitance(nominal, 1 / die.frequency(nominal, 27.0), DEAD)
    search = trim.Search((0, 0))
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


def test_estimate_keeps_the_tc_codes():
    start = sim.Codes(tc=-3, tcr=2, range=0, fc=102)
    estimated = codes.estimate(start, 1 / 30000.0, DEAD)
    assert (estimated.tcr, estimated.tc) == (2, -3)


def test_negative_dead_time_scales_the_capacitance():
    period = 1 / 32000.0
    needed = codes.needed_capacitance(codes.NOMINAL, period, -0.1e-6)
    expected = codes.capacitance(0, 102) * (1 / codes.TARGET_HZ + 0.1e-6) / (period + 0.1e-6)
    assert needed == pytest.approx(expected, rel=1e-12)


def test_dead_time_longer_than_the_period_fails():
    with pytest.raises(ValueError):
        codes.needed_capacitance(codes.NOMINAL, 1e-6, 2e-6)


def test_predicted_drift_picks_the_worst_in_both_orders():
    die = Die(tc1_ppm=0.0, tc2_ppm=2.0)
    curves = die.curves()
    falling = trim.predicted_drift(curves, (0, 0), (0, 0), 0.0, 0.0, 30e-6)
    die = Die(tc1_ppm=0.0, tc2_ppm=-2.0)
    rising = trim.predicted_drift(die.curves(), (0, 0), (0, 0), 0.0, 0.0, 30e-6)
    # the three-point fit of ln R reads TC2 to within 1 %
    assert falling == pytest.approx(100 * (1 / (1 + 2e-6 * 67.0 ** 2) - 1), rel=1e-2)
    assert rising == pytest.approx(100 * (1 / (1 - 2e-6 * 67.0 ** 2) - 1), rel=1e-2)


def test_predicted_drift_of_a_linear_die():
    die = Die(tc1_ppm=0.0, tc2_ppm=0.0)
    slope = 100e-6
    warm = trim.predicted_drift(die.curves(), (0, 0), (0, 0), slope, 0.0, 30e-6)
    cold = trim.predicted_drift(die.curves(), (0, 0), (0, 0), -slope, 0.0, 30e-6)
    assert cold == pytest.approx(100 * (1 / (1 + 100e-6 * 67.0) - 1), rel=1e-6)
    assert warm == pytest.approx(100 * (1 / (1 - 100e-6 * 67.0) - 1), rel=1e-6)

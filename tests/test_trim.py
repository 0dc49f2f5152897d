"""The trim procedure on model dies with shifted sheet resistance, split rsil and rhigh, and shifted TC.

The procedure keeps the typical corner's fitted model and sees each die only
through its frequencies. Misses are printed and listed in
tests/cases/procedure_misses.txt; they do not fail the test.
"""

import itertools
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from tiltrim import codes, model, trim

ROOT = Path(__file__).resolve().parents[1]
FITTED = ROOT / "tests" / "cases" / "dies" / "tt.svh"
MISSES = ROOT / "tests" / "cases" / "procedure_misses.txt"

# per exchanged unit, R of a die with rsil 14 % high and rhigh 25 % low, and the reverse
SPLIT = {"none": (0.0, 0.0), "rsil_high": (-0.43e3 / 199e3, -500e-6), "rhigh_high": (0.43e3 / 199e3, 400e-6)}
TOOLS = pytest.mark.skipif(not (shutil.which("iverilog") and shutil.which("vvp")), reason="no Icarus")


def fitted():
    return model.Model.from_svh(FITTED)


def shifted(base, r_scale=1.0, split="none", tc1_ppm=0.0):
    """The fitted die with its sheet resistance, rsil/rhigh split and TC1 moved."""
    unit_shift, split_tc1 = SPLIT[split]
    window = {0: 0, 1: -14, 2: 14, 3: 0}
    resistance = {}
    for (tcr, tc), (value, tc1, tc2) in base.resistance.items():
        units = tc + window[tcr]
        resistance[(tcr, tc)] = (value * r_scale * (1 + unit_shift * units), tc1 + split_tc1 + 1e-6 * tc1_ppm, tc2)
    return replace(base, resistance=resistance)


DIES = [dict(r_scale=r, split=s, tc1_ppm=t) for r, s, t in itertools.product(
    (0.85, 1.0, 1.15), ("none", "rsil_high", "rhigh_high"), (-150.0, 0.0, 150.0))]

# beyond the corners and the 3-sigma split
DIES += [dict(r_scale=0.7), dict(r_scale=1.3), dict(split="rsil_high", tc1_ppm=-300.0),
         dict(split="rhigh_high", tc1_ppm=300.0)]


def test_model_reads_back(tmp_path):
    base = fitted()
    (tmp_path / "again.svh").write_text(base.svh("a test"))
    again = model.Model.from_svh(tmp_path / "again.svh")
    chosen = codes.NOMINAL
    assert again.period(chosen, 85.0) == pytest.approx(base.period(chosen, 85.0), rel=1e-9)


def test_tc_pick_on_the_fitted_die():
    base = fitted()
    nominal = codes.NOMINAL
    best, predicted, _ = trim.pick_tc(base, nominal, base.frequency(nominal, 27.0), base.frequency(nominal, 85.0))
    drifts = {code: abs(trim.drift(base, trim.with_tc(nominal, code))) for code in trim.TC_CODES}
    assert predicted == pytest.approx(min(drifts.values()), abs=1e-9)
    assert drifts[best] == min(drifts.values())


def test_pick_beyond_the_limit_is_refused():
    base = fitted()
    nominal = codes.NOMINAL
    f27 = base.frequency(nominal, 27.0)

    def read(chosen, temp):
        return f27 * (1.04 if temp > 27.0 else 1.0)

    with pytest.raises(trim.PickError):
        trim.procedure(base, read, lambda anchored, chosen: pytest.fail("the SAR ran after a refused pick"))


def test_frequency_curvature():
    frequency = {temp: 32768 * (1 + 2e-6 * (temp - 27) + 0.5e-6 * (temp - 27) ** 2) for temp in trim.CHECK_TEMPS}
    tc1, tc2 = trim.curvature(frequency)
    assert tc1 == pytest.approx(2.0, abs=0.05)
    assert tc2 == pytest.approx(0.5, abs=0.01)


@TOOLS
def test_procedure_on_shifted_dies(tmp_path):
    base = fitted()
    misses = []
    for index, shifts in enumerate(DIES):
        die = shifted(base, **shifts)

        def search(anchored, chosen):
            return model.sar(anchored, tmp_path / f"die{index}", chosen, "a shifted test die")[0]

        shifts = {"r_scale": 1.0, "split": "none", "tc1_ppm": 0.0, **shifts}
        die_name = f"r_scale {shifts['r_scale']:.2f}, split {shifts['split']}, TC1 {shifts['tc1_ppm']:+.0f} ppm/K"
        try:
            result = trim.procedure(base, lambda chosen, temp: die.frequency(chosen, temp), search)
        except trim.PickError as refused:
            print(f"{die_name}: {refused}")
            misses.append(die_name)
            continue
        error = 100 * (result.frequency[27.0] / codes.TARGET_HZ - 1)
        drift = max(abs(result.frequency[temp] / result.frequency[27.0] - 1) for temp in trim.CHECK_TEMPS) * 100
        print(f"{die_name}: {result.chosen}, error {error:+.3f} %, drift {drift:.3f} %")
        if abs(error) > 0.3 or drift > 1.0:
            misses.append(die_name)
    print(f"{len(misses)} of {len(DIES)} dies missed")
    for line in misses:
        print(f"miss: {line}")
    listed = [line for line in MISSES.read_text().splitlines() if line and not line.startswith("#")]
    assert sorted(misses) == sorted(listed), "the procedure's misses differ from tests/cases/procedure_misses.txt"

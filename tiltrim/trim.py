"""Production trim of one die (command bench).

Block runs at the bench's corner fit the real-number model. The die itself is
seen only through frequency readings of oscillator transients, as a tester
sees it, and the SAR of rtl/tiltrim_trim.sv searches FC on the model anchored
to the die's 27 C reading.
"""

import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace

import numpy as np

from . import clock, codes, model, oscillator, sim

CHECK_TEMPS = (-40.0, 0.0, 27.0, 55.0, 85.0)
WINDOW_UNITS = {0: 0, 1: -14, 2: 14}
TC_CODES = tuple((window, code) for window in WINDOW_UNITS for code in range(-8, 8))
DRIFT_TEMPS = np.arange(-40.0, 85.5, 1.0)
PERIODS = 4
VDD = 1.2

# the specification's drift limit, which no pick may be predicted to exceed
DRIFT_LIMIT_PCT = 1.0


class PickError(ValueError):
    pass


def units(tc_code):
    """Exchanged units towards rhigh; TCR 01 moves the fine window 14 units towards rsil."""
    window, code = tc_code
    return code + WINDOW_UNITS[window]


def with_tc(chosen, tc_code):
    return replace(chosen, tcr=tc_code[0], tc=tc_code[1])


def drift(die, chosen):
    """Worst drift of a model die over -40 to 85 C against 27 C, in %."""
    reference = die.frequency(chosen, 27.0)
    return 100 * clock.worst([die.frequency(chosen, temp) / reference - 1 for temp in DRIFT_TEMPS])


def die_slope(fitted, chosen, f27, f85):
    """TC1 shift of every resistor code that gives the model the die's f85 / f27 at these codes."""
    def ratio(shift):
        die = fitted.with_tc1(shift)
        return die.frequency(chosen, 85.0) / die.frequency(chosen, 27.0)

    low, high = -3e-3, 3e-3
    target = f85 / f27
    if not ratio(high) <= target <= ratio(low):
        raise ValueError(f"a 27 to 85 C ratio of {target:.5f} is beyond any TC1 of the model")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if ratio(middle) > target else (low, middle)
    return (low + high) / 2


def pick_tc(fitted, chosen, f27, f85):
    """The (TCR, TC) code whose frequency stays closest to its 27 C value, from two readings at chosen."""
    shift = die_slope(fitted, chosen, f27, f85)
    die = fitted.with_tc1(shift)
    drifts = {code: abs(drift(die, with_tc(chosen, code))) for code in TC_CODES}
    best = min(drifts, key=drifts.get)
    return best, drifts[best], die


def pick_range(anchored, chosen):
    """RANGE whose window holds the target with FC most central."""
    best = None
    for range_code in codes.WINDOWS:
        errors = [abs(anchored.frequency(replace(chosen, range=range_code, fc=fc), 27.0) / codes.TARGET_HZ - 1)
                  for fc in range(codes.FC_TOP + 1)]
        fc = int(np.argmin(errors))
        rank = (errors[fc] > 0.004, abs(fc - codes.FC_TOP / 2))
        if best is None or rank < best[0]:
            best = (rank, range_code)
    return best[1]


@dataclass
class Result:
    chosen: sim.Codes
    frequency: dict
    untrimmed: tuple
    first: tuple
    predicted_drift: float
    anchor: float
    sar_fc: int
    readings: int = 0
    notes: list = field(default_factory=list)


def procedure(fitted, read, search):
    """The six steps on one die.

    read(codes, temp) gives the die's frequency in Hz at 1.2 V, and
    search(model, codes) the SAR's FC on a model at 27 C. The readings of
    one step do not depend on each other and run side by side.
    """
    nominal = codes.NOMINAL
    count = 0

    def readings(points):
        nonlocal count
        count += len(points)
        with ThreadPoolExecutor(max_workers=len(points)) as pool:
            return list(pool.map(lambda point: read(*point), points))

    # 1, 2: nominal codes at 27 and 85 C, first pick
    f27, f85 = readings([(nominal, 27.0), (nominal, 85.0)])
    untrimmed = (f27, f85)
    first, _, _ = pick_tc(fitted, nominal, f27, f85)

    # 3: read again at the pick and correct it once
    # On a die whose rsil and rhigh moved apart, each exchanged unit also
    # moves R, so the slope at the pick differs from the first prediction.
    read_codes = nominal
    if first != (nominal.tcr, nominal.tc):
        read_codes = with_tc(nominal, first)
        f27, f85 = readings([(read_codes, 27.0), (read_codes, 85.0)])
    tc_code, predicted, die = pick_tc(fitted, read_codes, f27, f85)

    # A pick predicted beyond the limit means the model or a reading is wrong,
    # and its codes must not reach the die.
    if predicted > DRIFT_LIMIT_PCT:
        raise PickError(f"the model predicts {predicted:.3g} % of drift for its pick TCR {tc_code[0]:02b}, "
                        f"TC {tc_code[1]:+d}, beyond {DRIFT_LIMIT_PCT:g} %; no codes written")

    # 4: SAR on the model anchored to the last 27 C reading
    anchored = replace(die, anchor=1 / (f27 * die.period(read_codes, 27.0)))
    chosen = with_tc(nominal, tc_code)
    chosen = replace(chosen, range=pick_range(anchored, chosen))
    sar_fc = search(anchored, chosen)

    # 5: the SAR's code and its neighbour on transistors
    neighbour = sar_fc + 1 if sar_fc < codes.FC_TOP else sar_fc - 1
    pair = (sar_fc, neighbour)
    at27 = dict(zip(pair, readings([(replace(chosen, fc=fc), 27.0) for fc in pair])))
    best = min(at27, key=lambda fc: abs(at27[fc] / codes.TARGET_HZ - 1))
    chosen = replace(chosen, fc=best)

    # 6: check over temperature
    frequency = {27.0: at27[best]}
    others = [temp for temp in CHECK_TEMPS if temp not in frequency]
    frequency.update(zip(others, readings([(chosen, temp) for temp in others])))
    frequency = {temp: frequency[temp] for temp in CHECK_TEMPS}
    return Result(chosen=chosen, frequency=frequency, untrimmed=untrimmed, first=first,
                  predicted_drift=predicted, anchor=anchored.anchor, sar_fc=sar_fc, readings=count)


def curvature(frequency):
    """TC1 in ppm/K and TC2 in ppm/K^2 of a frequency, quadratic about 27 C."""
    temps = np.asarray(list(frequency)) - 27.0
    ratio = np.log(np.asarray(list(frequency.values())) / frequency[27.0])
    tc2, tc1, _ = np.polyfit(temps, ratio, 2)
    return 1e6 * tc1, 1e6 * tc2


def name(temp):
    return f"{'m' if temp < 0 else ''}{abs(temp):.0f}c"


def main():
    fitted = model.fit()
    source = f"block runs at corner {sim.setting('CORNER')}"
    model.write(fitted, sim.folder() / "model", source)
    for note in fitted.notes:
        print(note)

    runs, labels = [], []
    lock = threading.Lock()

    def read(chosen, temp):
        period_us = 33.0 if chosen.fc != codes.NOMINAL.fc else oscillator.LONGEST_PERIOD_US
        label = f"read_{chosen.tcr}{chosen.tc:+d}_{chosen.range}_{chosen.fc}_{name(temp)}"
        with lock:
            labels.append(label)
            repeat = labels.count(label) - 1
        figures = oscillator.run(f"{label}_{repeat}" if repeat else label, chosen, VDD, temp, PERIODS,
                                 period_us=period_us)
        runs.append(figures)
        print(f"read {chosen} at {temp:g} C: {figures['freq_hz']:.2f} Hz")
        return figures["freq_hz"]

    def search(anchored, chosen):
        fc, count = model.sar(anchored, sim.folder() / "sar", chosen, f"{source}, anchored to the die")
        print(f"SAR on the anchored model at {chosen}: FC {fc}, last count {count}")
        return fc

    result = procedure(fitted, read, search)
    chosen, frequency = result.chosen, result.frequency
    (sim.folder() / "codes.txt").write_text(f"TCR {chosen.tcr:02b}\nTC {chosen.tc:+d}\nRANGE {chosen.range:02b}\nFC {chosen.fc}\n")

    # the model with block-run parameters only, against the transistors
    periods = model.sv_periods(fitted, sim.folder() / "model", chosen, CHECK_TEMPS, source)
    errors = {temp: 100 * (1 / (frequency[temp] * periods[temp]) - 1) for temp in CHECK_TEMPS}
    drift_by_temp = {temp: 100 * (frequency[temp] / frequency[27.0] - 1) for temp in CHECK_TEMPS}

    f27, f85 = result.untrimmed
    print(f"untrimmed_freq_hz = {f27:.7g}")
    print(f"untrimmed_tc_ppm = {1e6 * np.log(f85 / f27) / 58:.4g}")
    print(f"first_pick: TCR {result.first[0]:02b}, TC {result.first[1]:+d}")
    print(f"predicted_drift_pct = {result.predicted_drift:.4g}")
    print(f"anchor_pct = {100 * (result.anchor - 1):.4g}")
    print(f"tcr_code = {chosen.tcr}")
    print(f"tc_code = {chosen.tc}")
    print(f"tc_units = {units((chosen.tcr, chosen.tc))}")
    print(f"range_code = {chosen.range}")
    print(f"sar_fc = {result.sar_fc}")
    print(f"fc_code = {chosen.fc}")
    print(f"readings = {result.readings}")
    for temp in CHECK_TEMPS:
        print(f"drift_{name(temp)}_pct = {drift_by_temp[temp]:.4g}")
    for temp in CHECK_TEMPS:
        print(f"model_err_{name(temp)}_pct = {errors[temp]:.4g}")
    print(f"trimmed_freq_hz = {frequency[27.0]:.7g}")
    print(f"freq_err_pct = {100 * (frequency[27.0] / codes.TARGET_HZ - 1):.4g}")
    tc1, tc2 = curvature(frequency)
    print(f"freq_tc1_ppm = {tc1:.4g}")
    print(f"freq_tc2_ppm = {tc2:.4g}")
    print(f"drift_pct = {abs(clock.worst(list(drift_by_temp.values()))):.4g}")
    print(f"model_err_pct = {abs(clock.worst(list(errors.values()))):.4g}")
    print(f"settle_pct = {clock.worst([figures['settle_pct'] for figures in runs]):.4g}")


if __name__ == "__main__":
    sim.command(main)

"""Production trim of one die on transistor runs (command bench).

We measure the die at 27 and 85 C at the nominal codes, pick the TC code from
the resistor network's own temperature curves, read the die again at that
code and correct the pick once, search RANGE and FC at 27 C, and check the
result at -40, 0, 27, 55 and 85 C.
"""

import math
import re
from dataclasses import replace

import numpy as np

from . import clock, codes, oscillator, sim

TEMPS = (-40.0, 27.0, 85.0)
CHECK_TEMPS = (-40.0, 0.0, 27.0, 55.0, 85.0)
FINE_CODES = range(-8, 8)
WINDOW_UNITS = {0: 0, 1: -14, 2: 14}
TC_CODES = tuple((window, code) for window in WINDOW_UNITS for code in FINE_CODES)
PERIODS = 4
MOST_PROBES = 8
VDD = 1.2


def units(tc_code):
    """Exchanged units towards rhigh; TCR 01 moves the fine window 14 units towards rsil."""
    window, code = tc_code
    return code + WINDOW_UNITS[window]


def with_tc(chosen, tc_code):
    return replace(chosen, tcr=tc_code[0], tc=tc_code[1])


def rnet_deck(temp):
    """R of the string at every TC code of the three windows at one temperature."""
    body = [sim.header(temp), f".include {sim.setting('NETLIST')}",
            "VDD vdd 0 1.2", "VTOP top 0 0.3",
            "XNET vdd 0 top tc0 tc1 tc2 tc3 tcr0 tcr1 tiltrim_rnet"]
    body += [f"VTC{bit} tc{bit} 0 0" for bit in range(4)]
    body += [f"VTCR{bit} tcr{bit} 0 0" for bit in range(2)]
    control = ["option reltol=1e-6"]
    for window, code in TC_CODES:
        word = code % 16
        control += [f"alter VTC{bit} dc={VDD * (word >> bit & 1):g}" for bit in range(4)]
        control += [f"alter VTCR{bit} dc={VDD * (window >> bit & 1):g}" for bit in range(2)]
        control += ["op", f"echo code {window} {code}", "print i(vtop)"]
    return sim.deck("tiltrim resistor network", "\n".join(body), "\n".join(control))


def resistor_curves():
    """ln R against temperature per (TCR, TC) code, as quadratic fits around 27 C."""
    table = {}
    for temp in TEMPS:
        log = sim.run(f"rnet_{temp:+.0f}", rnet_deck(temp))
        found = re.findall(r"(?m)^code (\d) (-?\d+)\s*\n\s*i\(vtop\) = (\S+)", log)
        if [(int(window), int(code)) for window, code, _ in found] != list(TC_CODES):
            raise sim.SimulationError(f"resistor network run at {temp} C printed {len(found)} of {len(TC_CODES)} codes")
        for window, code, current in found:
            table.setdefault((int(window), int(code)), []).append(0.3 / -float(current))
    shift = np.array(TEMPS) - 27.0
    return {code: np.polyfit(shift, np.log(values), 2) for code, values in table.items()}


def linear(curve):
    """TC1 and TC2 of R = R27 (1 + TC1 dT + TC2 dT^2) from a quadratic fit of ln R."""
    curvature, slope, _ = curve
    return slope, curvature + slope ** 2 / 2


def predicted_drift(curves, code, reference, slope, dead, period27):
    """Worst drift over -40 to 85 C of the die at another TC code, in %.

    The die was read at the reference code, where its R C part moves by slope
    per kelvin. Another code adds the network's own change of TC1, takes the
    network's TC2 there and scales R by the network's ratio. The dead time is
    held.
    """
    shift = np.arange(-67.0, 58.5, 1.0)
    tc1_code, tc2_code = linear(curves[code])
    tc1_reference, _ = linear(curves[reference])
    tc1 = slope + tc1_code - tc1_reference
    scale = math.exp(curves[code][2] - curves[reference][2])
    charge27 = (period27 - dead) * scale
    period = charge27 * (1 + tc1 * shift + tc2_code * shift ** 2) + dead
    return 100 * clock.worst((charge27 + dead) / period - 1)


def pick_tc(curves, f27, f85, dead, reference=(0, 0)):
    """The die's own slope from two readings at the reference code, its TC2 from the network there."""
    _, tc2 = linear(curves[reference])
    ratio = (1 / f85 - dead) / (1 / f27 - dead)
    slope = (ratio - 1 - tc2 * 58.0 ** 2) / 58.0
    drifts = {code: predicted_drift(curves, code, reference, slope, dead, 1 / f27) for code in TC_CODES}
    return min(drifts, key=lambda code: abs(drifts[code])), drifts


def moved_period(curves, period, dead, source, target):
    """Period of the die at the target TC code from one read at the source code, at 27 C."""
    ratio = np.polyval(curves[target], 0.0) - np.polyval(curves[source], 0.0)
    return (period - dead) * math.exp(ratio) + dead


class Search:
    """Bracketing search over every (RANGE, FC) ordered by designed capacitance."""

    def __init__(self, tc_code):
        self.tc_code = tc_code
        self.order = sorted(((codes.capacitance(r, fc), r, fc) for r in codes.WINDOWS for fc in range(codes.FC_TOP + 1)))
        self.runs = {}

    def position(self, range_code, fc):
        return next(index for index, (_, r, f) in enumerate(self.order) if (r, f) == (range_code, fc))

    def codes(self, position):
        _, range_code, fc = self.order[position]
        return sim.Codes(tc=self.tc_code[1], tcr=self.tc_code[0], range=range_code, fc=fc)

    def nearest(self, needed):
        return min(range(len(self.order)), key=lambda index: abs(self.order[index][0] - needed))

    def measure(self, position):
        chosen = self.codes(position)
        figures = oscillator.run(f"search_{len(self.runs)}", chosen, VDD, 27.0, PERIODS, period_us=33.0)
        self.runs[position] = figures
        print(f"probe {chosen}: {figures['freq_hz']:.2f} Hz")
        return figures

    def run(self, start):
        fast, slow = None, None
        position = start
        for _ in range(MOST_PROBES):
            figures = self.measure(position)
            if figures["freq_hz"] >= codes.TARGET_HZ:
                fast = position if fast is None else max(fast, position)
            else:
                slow = position if slow is None else min(slow, position)
            if fast is not None and slow is not None and slow - fast <= 1:
                break
            needed = codes.needed_capacitance(self.codes(position), 1 / figures["freq_hz"], figures["dead_ns"] * 1e-9)
            guess = self.nearest(needed)
            low = fast + 1 if fast is not None else 0
            high = slow - 1 if slow is not None else len(self.order) - 1
            if low > high:
                break
            if guess == position:
                guess += 1 if figures["freq_hz"] >= codes.TARGET_HZ else -1
            position = min(max(guess, low), high)
        else:
            raise sim.SimulationError(f"the search did not close in {MOST_PROBES} probes")
        best = min(self.runs, key=lambda index: abs(self.runs[index]["freq_hz"] / codes.TARGET_HZ - 1))
        return self.codes(best), self.runs[best]


def main():
    curves = resistor_curves()
    nominal = codes.NOMINAL
    reference = (nominal.tcr, nominal.tc)
    readings = []

    def read(name, chosen, temp, period_us=oscillator.LONGEST_PERIOD_US):
        figures = oscillator.run(name, chosen, VDD, temp, PERIODS, period_us=period_us)
        readings.append(figures)
        return figures

    # first pick from the nominal codes
    anchor = read("nominal_27", nominal, 27.0)
    f85 = read("nominal_85", nominal, 85.0)["freq_hz"]
    dead = anchor["dead_ns"] * 1e-9
    first, drifts = pick_tc(curves, anchor["freq_hz"], f85, dead, reference)
    print(f"untrimmed_freq_hz = {anchor['freq_hz']:.7g}")
    print(f"untrimmed_tc_ppm = {1e6 * math.log(f85 / anchor['freq_hz']) / 58:.4g}")
    print(f"first_pick: TCR {first[0]:02b}, TC {first[1]:+d}, predicted drift {drifts[first]:.4g} %")

    # one correction from a second read at the picked code
    # On a die whose rsil and rhigh moved apart, each exchanged unit also moves
    # R, and the slope seen at the picked code differs from the prediction.
    tc_code, source = first, reference
    if first != reference:
        picked = with_tc(nominal, first)
        anchor = read("picked_27", picked, 27.0)
        f85 = read("picked_85", picked, 85.0)["freq_hz"]
        dead = anchor["dead_ns"] * 1e-9
        tc_code, drifts = pick_tc(curves, anchor["freq_hz"], f85, dead, first)
        source = first
        print(f"picked_tc_ppm = {1e6 * math.log(f85 / anchor['freq_hz']) / 58:.4g}")
    print(f"predicted_drift_pct = {abs(drifts[tc_code]):.4g}")

    # RANGE and FC at 27 C, anchored to the last 27 C reading
    period = moved_period(curves, 1 / anchor["freq_hz"], dead, source, tc_code)
    needed = codes.needed_capacitance(nominal, period, dead)
    search = Search(tc_code)
    chosen, at27 = search.run(search.nearest(needed))
    readings += list(search.runs.values())

    frequency = {27.0: at27["freq_hz"]}
    for temp in CHECK_TEMPS:
        if temp not in frequency:
            frequency[temp] = read(f"check_{temp:+.0f}", chosen, temp, period_us=33.0)["freq_hz"]
    drift = [100 * (frequency[temp] / frequency[27.0] - 1) for temp in CHECK_TEMPS]

    print(f"tcr_code = {chosen.tcr}")
    print(f"tc_code = {chosen.tc}")
    print(f"tc_units = {units(tc_code)}")
    print(f"range_code = {chosen.range}")
    print(f"fc_code = {chosen.fc}")
    print(f"probes = {len(search.runs)}")
    for temp, value in zip(CHECK_TEMPS, drift):
        print(f"drift_{'m' if temp < 0 else ''}{abs(temp):.0f}c_pct = {value:.4g}")
    print(f"trimmed_freq_hz = {frequency[27.0]:.7g}")
    print(f"freq_err_pct = {100 * (frequency[27.0] / codes.TARGET_HZ - 1):.4g}")
    print(f"drift_pct = {abs(clock.worst(drift)):.4g}")
    print(f"settle_pct = {clock.worst([figures['settle_pct'] for figures in readings]):.4g}")


if __name__ == "__main__":
    sim.command(main)

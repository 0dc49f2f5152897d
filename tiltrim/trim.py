"""Production trim of one die on transistor runs (command bench).

We measure the die at 27 and 85 C at the nominal codes, pick the TC code from
the resistor network's own temperature curves, search RANGE and FC at 27 C, and
check the result at -40, 0, 27, 55 and 85 C.
"""

import math
import re

import numpy as np

from . import clock, codes, oscillator, sim

TEMPS = (-40.0, 27.0, 85.0)
CHECK_TEMPS = (-40.0, 0.0, 27.0, 55.0, 85.0)
TC_CODES = range(-8, 8)
PERIODS = 6
MOST_PROBES = 8
VDD = 1.2


def rnet_deck(temp):
    """R of the string at every TC code at one temperature."""
    body = [sim.header(temp), f".include {sim.setting('NETLIST')}",
            "VDD vdd 0 1.2", "VTOP top 0 0.3",
            "XNET vdd 0 top tc0 tc1 tc2 tc3 tiltrim_rnet"]
    body += [f"VTC{bit} tc{bit} 0 0" for bit in range(4)]
    control = ["option reltol=1e-6"]
    for code in TC_CODES:
        word = code % 16
        control += [f"alter VTC{bit} dc={VDD * (word >> bit & 1):g}" for bit in range(4)]
        control += ["op", f"echo code {code}", "print i(vtop)"]
    return sim.deck("tiltrim resistor network", "\n".join(body), "\n".join(control))


def resistor_curves():
    """ln R against temperature per TC code, as quadratic fits around 27 C."""
    table = {}
    for temp in TEMPS:
        log = sim.run(f"rnet_{temp:+.0f}", rnet_deck(temp))
        found = re.findall(r"(?m)^code (-?\d+)\s*\n\s*i\(vtop\) = (\S+)", log)
        if [int(code) for code, _ in found] != list(TC_CODES):
            raise sim.SimulationError(f"resistor network run at {temp} C printed {len(found)} of 16 codes")
        for code, current in found:
            table.setdefault(int(code), []).append(0.3 / -float(current))
    shift = np.array(TEMPS) - 27.0
    return {code: np.polyfit(shift, np.log(values), 2) for code, values in table.items()}


def predicted_drift(curves, code, alpha, beta, dead, period27):
    """Worst drift over -40 to 85 C of the die at another TC code, in %.

    The R C part of the period follows the network's ratio between codes, and the dead time is held.
    """
    shift = np.arange(-67.0, 58.5, 1.0)
    ratio = np.polyval(curves[code], shift) - np.polyval(curves[0], shift)
    period = (period27 - dead) * np.exp(alpha * shift + beta * shift ** 2 + ratio) + dead
    at27 = (period27 - dead) * np.exp(np.polyval(curves[code], 0.0) - np.polyval(curves[0], 0.0)) + dead
    return 100 * clock.worst(at27 / period - 1)


def pick_tc(curves, f27, f85, dead):
    """The die's own slope from two readings, its curvature from the network at code 0."""
    beta = curves[0][0]
    charge27, charge85 = 1 / f27 - dead, 1 / f85 - dead
    alpha = (math.log(charge85 / charge27) - beta * 58.0 ** 2) / 58.0
    drifts = {code: predicted_drift(curves, code, alpha, beta, dead, 1 / f27) for code in TC_CODES}
    return min(drifts, key=lambda code: abs(drifts[code])), drifts


class Search:
    """Bracketing search over every (RANGE, FC) ordered by designed capacitance."""

    def __init__(self, tc):
        self.tc = tc
        self.order = sorted(((codes.capacitance(r, fc), r, fc) for r in codes.WINDOWS for fc in range(codes.FC_TOP + 1)))
        self.runs = {}

    def position(self, range_code, fc):
        return next(index for index, (_, r, f) in enumerate(self.order) if (r, f) == (range_code, fc))

    def codes(self, position):
        _, range_code, fc = self.order[position]
        return sim.Codes(self.tc, range_code, fc)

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
    at_nominal = oscillator.run("nominal_27", nominal, VDD, 27.0, PERIODS)
    f27 = at_nominal["freq_hz"]
    f85 = oscillator.run("nominal_85", nominal, VDD, 85.0, PERIODS)["freq_hz"]
    tc, drifts = pick_tc(curves, f27, f85, at_nominal["dead_ns"] * 1e-9)
    print(f"untrimmed_freq_hz = {f27:.7g}")
    print(f"untrimmed_tc_ppm = {1e6 * math.log(f85 / f27) / 58:.4g}")
    print(f"predicted_drift_pct = {abs(drifts[tc]):.4g}")

    predicted = f27 * math.exp(np.polyval(curves[0], 0.0) - np.polyval(curves[tc], 0.0))
    needed = codes.needed_capacitance(nominal, 1 / predicted, at_nominal["dead_ns"] * 1e-9)
    search = Search(tc)
    chosen, at27 = search.run(search.nearest(needed))

    frequency = {27.0: at27["freq_hz"]}
    for temp in CHECK_TEMPS:
        if temp not in frequency:
            frequency[temp] = oscillator.run(f"check_{temp:+.0f}", chosen, VDD, temp, PERIODS, period_us=33.0)["freq_hz"]
    drift = [100 * (frequency[temp] / frequency[27.0] - 1) for temp in CHECK_TEMPS]

    print(f"tc_code = {chosen.tc}")
    print(f"range_code = {chosen.range}")
    print(f"fc_code = {chosen.fc}")
    print(f"probes = {len(search.runs)}")
    for temp, value in zip(CHECK_TEMPS, drift):
        print(f"drift_{'m' if temp < 0 else ''}{abs(temp):.0f}c_pct = {value:.4g}")
    print(f"trimmed_freq_hz = {frequency[27.0]:.7g}")
    print(f"freq_err_pct = {100 * (frequency[27.0] / codes.TARGET_HZ - 1):.4g}")
    print(f"drift_pct = {abs(clock.worst(drift)):.4g}")


if __name__ == "__main__":
    sim.command(main)

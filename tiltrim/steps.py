"""Frequency steps of the capacitor array between adjacent codes, read from ramp transients (command bench).

The array alone ramps from an ideal current that stands in for the mirror's
ramp unit and is reset through an inverter sized as the comparator's RST
driver, so the ramp time from the end of each reset to VREF is read on whole
codes with every charge that the reset and the switches move.
"""

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from . import clock, raw, sim

VREF = 0.3
RAMP_CURRENT = 187.5e-9
IFB = 50e-9
FINE_BITS = 7
RANGE_BITS = 2

# reset pulses
# The code changes inside the reset, where every plate sits at 0 V, and each
# reset starts when the ramp is estimated at TOP, near the oscillator's trip.
RESET = 150e-9
CHANGE = 50e-9
FIRST_RESET = 1e-6
TOP = 0.306
TOP_LIMIT = 0.33
TMAX = "500n"

# codes read once more, where the most bits turn off on the way in
SETTLE_CODES = ((0, 32), (0, 64), (1, 64), (3, 64))


class StepError(ValueError):
    pass


@dataclass(frozen=True)
class Ramp:
    range: int
    fc: int
    read: bool

    @property
    def code(self):
        return (self.range, self.fc)


def turns_off(before, after):
    """True when a bit that is on in before is off in after."""
    return bool(before[0] & ~after[0]) or bool(before[1] & ~after[1])


def schedule(codes):
    """Ramps of one run: every code once, after a ramp of its own when a bit turns off on the way in.

    A bit turning off connects its plate to RAMP through the tie switches,
    whose gates pull TIE down as they charge, and TIE recovers during the
    next ramp, which reads about 0.06 % short at FC 63 to 64, so that ramp
    is not read. A code whose bits only turn on is read on its first ramp.
    """
    ramps = []
    for index, code in enumerate(codes):
        if index == 0 or turns_off(codes[index - 1], code):
            ramps.append(Ramp(*code, read=False))
        ramps.append(Ramp(*code, read=True))
    return ramps


def runs():
    """The codes of the three runs, each a continuous sequence of (RANGE, FC).

    A step is largest where C is least, so RANGE 00 is read at every code
    up to FC 32 and then at every carry of FC3 to FC6, whose steps carry the
    most parasitic error. Above FC 32, C is at least a tenth larger, and an
    LSB step or a carry of FC1 or FC2 differs from the same step lower down
    only by plate couplings of under 1 fF. RANGE 01 and 11 add 5.8 and 11.6 pF,
    which makes each of their steps 30 to 46 % smaller than the same step at
    RANGE 00, so they are read at FC 0 to 1 and at every carry of FC5 and FC6.
    The window gaps join the runs.
    """
    def carries(first, stride):
        return [fc for carry in range(first, 128, stride) for fc in (carry - 1, carry)]

    upper = [0, 1] + carries(32, 32) + [127]
    return [
        [(0, fc) for fc in range(0, 33)],
        [(0, 32)] + [(0, fc) for fc in carries(40, 8)] + [(0, 127), (1, 0)],
        [(1, fc) for fc in upper] + [(3, fc) for fc in upper],
    ]


def pairs():
    """Adjacent codes whose step is read: FC and FC + 1 in a window, and the gaps between windows."""
    read = set()
    for codes in runs():
        read.update(codes)
    found = []
    for range_code in (0, 1, 3):
        found += [((range_code, fc), (range_code, fc + 1)) for fc in range(127)
                  if (range_code, fc) in read and (range_code, fc + 1) in read]
    return found + [((0, 127), (1, 0)), ((1, 127), (3, 0))]


# capacitance estimate for the reset times

def estimate(temp, vdd):
    """C of the base and of each switched bit by AC at mid ramp, for placing the resets only."""
    bits = [("vf", bit) for bit in range(FINE_BITS)] + [("vr", bit) for bit in range(RANGE_BITS)]
    body = [sim.header(temp), f".include {sim.setting('NETLIST')}",
            f"VSUP vsup 0 {vdd:g}", "RSUP vsup vdd 10", "XCDEC vdd 0 cap_cmim w=57.7u l=57.7u",
            f"VEN en 0 {vdd:g}", f"VRAMP rampa 0 dc {VREF / 2:g} ac 1", "VAC rampa ramp 0",
            f"IIFB 0 ifb {IFB:g}", "RIFB ifb 0 100meg", "VRST rst 0 0"]
    body += [f"VF{bit} fc{bit} 0 0" for bit in range(FINE_BITS)]
    body += [f"VR{bit} range{bit} 0 0" for bit in range(RANGE_BITS)]
    body.append("XCAP vdd 0 en ramp rst ifb range0 range1 " + " ".join(f"fc{bit}" for bit in range(FINE_BITS))
                + " tiltrim_caparray")
    probe = ["ac lin 1 10k 10k", "let cx = imag(i(vac)) / (6.283185307 * 1e4)", 'echo "c = $&cx"', "destroy all"]
    control = ["option " + sim.OPTIONS.format(reltol=sim.RELTOL, solver="")] + probe
    for source, bit in bits:
        control += [f"alter {source}{bit} dc = {vdd:g}"] + probe + [f"alter {source}{bit} dc = 0"]
    log = sim.run("estimate", sim.deck("tiltrim capacitor array estimate", "\n".join(body), "\n".join(control)))
    found = [float(value) for value in re.findall(r"^c = (\S+)", log, re.M)]
    if len(found) != 1 + len(bits) or not all(np.isfinite(found)) or found[0] <= 0:
        raise StepError(f"the AC estimate printed {len(found)} capacitances, {1 + len(bits)} expected")
    base = found[0]
    fine = [value - base for value in found[1:1 + FINE_BITS]]
    ranges = [value - base for value in found[1 + FINE_BITS:]]
    return base, fine, ranges


def capacitance(estimated, code):
    base, fine, ranges = estimated
    range_code, fc = code
    return (base + sum(fine[bit] for bit in range(FINE_BITS) if fc >> bit & 1)
            + sum(ranges[bit] for bit in range(RANGE_BITS) if range_code >> bit & 1))


# transient

def pwl(points):
    return "pwl(" + " ".join(f"{time:.12g} {value:.6g}" for time, value in points) + ")"


def ramp_deck(ramps, estimated, temp, vdd):
    """A transient that ramps once per entry of ramps; returns its body and stop time."""
    rst_in = [(0.0, vdd)]
    bits = {name: [(0.0, 0.0)] for name in
            [f"fc{bit}" for bit in range(FINE_BITS)] + [f"range{bit}" for bit in range(RANGE_BITS)]}
    time = FIRST_RESET
    for ramp in ramps:
        rst_in += [(time, vdd), (time + 1e-9, 0.0)]
        change = time + CHANGE
        for bit in range(FINE_BITS):
            level = vdd * (ramp.fc >> bit & 1)
            bits[f"fc{bit}"] += [(change, bits[f"fc{bit}"][-1][1]), (change + 1e-9, level)]
        for bit in range(RANGE_BITS):
            level = vdd * (ramp.range >> bit & 1)
            bits[f"range{bit}"] += [(change, bits[f"range{bit}"][-1][1]), (change + 1e-9, level)]
        time += RESET
        rst_in += [(time, 0.0), (time + 1e-9, vdd)]
        time += capacitance(estimated, ramp.code) * TOP / RAMP_CURRENT
    rst_in += [(time, vdd), (time + 1e-9, 0.0)]
    stop = time + RESET / 2

    body = [sim.header(temp), f".include {sim.setting('NETLIST')}",
            f"VSUP vsup 0 {vdd:g}", "RSUP vsup vdd 10", "XCDEC vdd 0 cap_cmim w=57.7u l=57.7u",
            f"VEN en_src 0 {vdd:g}", "REN en_src en 1k",
            "* mirror outputs, ideal in this bench only",
            f"IRAMP 0 ramp {RAMP_CURRENT:g}", "RRAMP ramp 0 100meg",
            f"IIFB 0 ifb {IFB:g}", "RIFB ifb 0 100meg",
            "* RST through an inverter sized as the comparator's driver, with its wire",
            f"VRST rst_src 0 {pwl(rst_in)}", "RRST rst_src rst_in 1k",
            "XDRP rst rst_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u",
            "XDRN rst rst_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u",
            "CWRST rst 0 10f"]
    for name, points in bits.items():
        body += [f"V{name.upper()} {name}_src 0 {pwl(points)}", f"R{name.upper()} {name}_src {name} 1k"]
    body += ["XCAP vdd 0 en ramp rst ifb range0 range1 " + " ".join(f"fc{bit}" for bit in range(FINE_BITS))
             + " tiltrim_caparray", ".ic v(ramp)=0"]
    return "\n".join(body), stop


def transient(name, ramps, estimated, temp, vdd):
    body, stop = ramp_deck(ramps, estimated, temp, vdd)
    # ngspice's default trtol moved no step by more than 3e-4 % against trtol 1, in 0.6 of the CPU time
    tried = [(sim.PERIOD_RELTOL, "klu")] + sim.attempts(sim.RELTOL)
    for attempt, (tolerance, solver) in enumerate(tried):
        label = name if attempt == 0 else f"{name}_retry{attempt}"
        control = ["option " + sim.OPTIONS.format(reltol=tolerance, solver=solver), "save v(ramp) v(rst)",
                   f"tran 1n {stop:.9g} 0 {TMAX}", f"write {label}.raw v(ramp) v(rst)"]
        try:
            sim.run(label, sim.deck(f"tiltrim capacitor array {name}", body, "\n".join(control)))
        except sim.SimulationError as error:
            if not sim.STALL.search(str(error)) or attempt == len(tried) - 1:
                raise
            continue
        return raw.read(sim.folder() / f"{label}.raw")


# measurement

def ramp_times(time, ramp, rst, vdd, count, level=VREF):
    """Time from the end of each reset to the ramp's crossing of level, and RAMP at each reset's end.

    Exactly count resets must end in the run, each ramp must cross level
    once before the next reset starts, and no ramp may run past TOP_LIMIT.
    """
    ends = clock.crossings(time, rst, vdd / 2, "fall")
    starts = clock.crossings(time, rst, vdd / 2, "rise")
    if ends.size != count:
        raise StepError(f"{ends.size} resets end in the run, {count} expected")
    later = starts[starts > ends[0]]
    if later.size != count:
        raise StepError(f"{later.size} resets start after the first one ends, {count} expected")
    rises = clock.crossings(time, ramp, level, "rise")
    times, residuals = [], []
    for index, (end, stop) in enumerate(zip(ends, later)):
        inside = rises[(rises > end) & (rises < stop)]
        if inside.size != 1:
            raise StepError(f"ramp {index} crosses {level:g} V {inside.size} times before its reset")
        top = np.interp(stop, time, ramp)
        if top > TOP_LIMIT:
            raise StepError(f"ramp {index} reaches {1e3 * top:.1f} mV before its reset, above {1e3 * TOP_LIMIT:g} mV")
        times.append(inside[0] - end)
        residuals.append(np.interp(end, time, ramp))
    return np.array(times), np.array(residuals)


def steps(readings, read_pairs):
    """Step of each pair in %, |T(b) / T(a) - 1|, the frequency step to first order.

    readings holds one {code: ramp time} for each run, and both codes of a
    pair come from the same run.
    """
    found = {}
    for first, second in read_pairs:
        both = [times for times in readings if first in times and second in times]
        if not both:
            raise StepError(f"the pair {name_of(first)} to {name_of(second)} was not read in one run")
        found[(first, second)] = 100.0 * (both[0][second] / both[0][first] - 1.0)
    return found


def largest(found):
    """The largest step in %: a step inside a window by its size, a gap only where the windows part.

    An overlap of two windows gives a negative gap, which is no step.
    """
    if not found:
        raise StepError("no step was read")
    inside = [abs(step) for (first, second), step in found.items() if first[0] == second[0]]
    gaps = [step for (first, second), step in found.items() if first[0] != second[0]]
    return max(inside + gaps)


def largest_carry(found):
    """The largest step in % across a carry of FC, from an odd FC to the next, in any window."""
    carries = [abs(step) for (first, second), step in found.items()
               if first[0] == second[0] and first[1] % 2 == 1]
    if not carries:
        raise StepError("no step across a carry was read")
    return max(carries)


def name_of(code):
    return f"{code[0]:02b}_{code[1]}"


def with_repeats(plan, codes):
    """The plan with one more read ramp after the read ramp of each of codes."""
    repeated = []
    for ramp in plan:
        repeated.append(ramp)
        if ramp.read and ramp.code in codes:
            repeated.append(Ramp(*ramp.code, read=True))
    return repeated


def readings(plan, times):
    """Read ramp times by code, and the settling of each repeated ramp against the one before it in %."""
    read, settle = {}, []
    for index, ramp in enumerate(plan):
        if not ramp.read:
            continue
        if ramp.code in read:
            settle.append(100.0 * (times[index] / read[ramp.code] - 1.0))
        else:
            read[ramp.code] = times[index]
    return read, settle


def main():
    temp = float(sim.setting("TEMP"))
    vdd = float(sim.setting("VDD"))
    estimated = estimate(temp, vdd)

    plans = [with_repeats(schedule(codes), SETTLE_CODES) for codes in runs()]
    with ThreadPoolExecutor(max_workers=len(plans)) as pool:
        plots = list(pool.map(lambda item: transient(f"run{item[0]}", item[1], estimated, temp, vdd),
                              enumerate(plans)))

    found_readings, settle, residuals = [], [], []
    for plan, plot in zip(plans, plots):
        times, residual = ramp_times(plot["time"], plot["v(ramp)"], plot["v(rst)"], vdd, len(plan))
        read, repeated = readings(plan, times)
        found_readings.append(read)
        settle += repeated
        residuals += list(residual)
    if not settle:
        raise StepError("no ramp was read twice, so no settling figure")

    # A code read in two runs, each time after a ramp of its own, gives one more settling figure.
    for index, later in enumerate(found_readings[1:], 1):
        for code in later:
            earlier = [read[code] for read in found_readings[:index] if code in read]
            if earlier:
                settle.append(100.0 * (later[code] / earlier[0] - 1.0))

    found = steps(found_readings, pairs())
    for range_code in (0, 1, 3):
        window = {pair: abs(step) for pair, step in found.items() if pair[0][0] == pair[1][0] == range_code}
        worst = max(window, key=window.get)
        print(f"step_{range_code:02b}_pct = {window[worst]:.5g}")
        print(f"step_{range_code:02b}_worst_fc = {worst[0][1]}")
    for first, second in (((0, 31), (0, 32)), ((0, 63), (0, 64)), ((1, 63), (1, 64)), ((3, 63), (3, 64))):
        print(f"step_{name_of(first)}_{second[1]}_pct = {abs(found[(first, second)]):.5g}")
    for first, second in (((0, 127), (1, 0)), ((1, 127), (3, 0))):
        print(f"gap_{name_of(first)}_{name_of(second)}_pct = {found[(first, second)]:.5g}")
    for code in ((0, 0), (0, 63), (0, 64), (0, 127), (1, 0), (3, 0), (3, 127)):
        times = [read[code] for read in found_readings if code in read]
        print(f"ramp_{name_of(code)}_us = {1e6 * times[0]:.7g}")
    print(f"step_pct = {largest(found):.5g}")
    print(f"carry_pct = {largest_carry(found):.5g}")
    print(f"settle_pct = {clock.worst(settle):.4g}")
    print(f"reset_residual_mv = {1e3 * clock.worst(residuals):.4g}")


if __name__ == "__main__":
    sim.command(main)

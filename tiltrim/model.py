"""Real-number model of the oscillator, T = 8 R C (1 + e_m) + t_d + t_r, fitted to block runs.

rtl/tiltrim_model.sv holds the same equation for the logic; this copy serves
the code picks of the trim, and tests/test_model.py holds the two together.
"""

import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import blocks, logic, sim

VDD = 1.2
REFERENCE_TEMP = 27.0
NOMINAL_CODE = (0, 0)

# EN to the first ramp, about the startup bench's figure at tt
STARTUP_TIME = 25e-6

TESTER_HZ = 1048576.0
WINDOW_CYCLES = 2 ** 16

# bounds of the mirror block runs that a working loop gives
# The ramp current moves by at most 0.04 % across RAMP and the mirror error
# stays within 1.3 % at tt, slow and fast and at the crossings. The error
# bound adds the OTA's random offset (10 mV of NR is 3.3 %) and the 0.5 % of
# the mirror's ratio row for the mismatch samples.
RAMP_SPREAD = 0.0025
MIRROR_ERROR = 0.04


class FitError(ValueError):
    pass


def quadratic(temps, readings):
    """Value at 27 C and the relative TC1 and TC2 of three readings."""
    curvature, slope, value = np.polyfit(np.asarray(temps) - REFERENCE_TEMP, readings, 2)
    return float(value), float(slope / value), float(curvature / value)


@dataclass
class Model:
    resistance: dict
    c_base: float
    c_range: tuple
    c_fine: tuple
    c_tc: tuple = (0.0, 0.0)
    mirror: tuple = (0.0, 0.0, 0.0, 0.0)
    delay: tuple = (200e-9, 0.0, 0.0, 0.0)
    reset: tuple = (160e-9, 0.0, 0.0, 0.0)
    startup_time: float = STARTUP_TIME
    anchor: float = 1.0
    notes: list = field(default_factory=list)

    def r(self, tcr, tc, temp):
        value, tc1, tc2 = self.resistance[(tcr, tc)]
        shift = temp - REFERENCE_TEMP
        return value * (1 + tc1 * shift + tc2 * shift ** 2)

    def c(self, range_code, fc, temp):
        shift = temp - REFERENCE_TEMP
        total = self.c_base
        total += sum(self.c_range[bit] for bit in range(2) if range_code >> bit & 1)
        total += sum(self.c_fine[bit] for bit in range(7) if fc >> bit & 1)
        return total * (1 + self.c_tc[0] * shift + self.c_tc[1] * shift ** 2)

    @staticmethod
    def polynomial(terms, temp, vdd):
        value, tc1, tc2, supply = terms
        shift = temp - REFERENCE_TEMP
        return value + tc1 * shift + tc2 * shift ** 2 + supply * (vdd - VDD)

    def period(self, codes, temp, vdd=VDD):
        r = self.r(codes.tcr, codes.tc, temp)
        scale = r / self.r(*NOMINAL_CODE, temp)
        charge = 8 * r * self.c(codes.range, codes.fc, temp) * (1 + self.polynomial(self.mirror, temp, vdd))
        dead = (self.polynomial(self.delay, temp, vdd) + self.polynomial(self.reset, temp, vdd)) * scale
        return self.anchor * (charge + dead)

    def frequency(self, codes, temp, vdd=VDD):
        return 1 / self.period(codes, temp, vdd)

    def with_tc1(self, shift):
        """The same die with the TC1 of every resistor code moved by shift."""
        moved = {code: (value, tc1 + shift, tc2) for code, (value, tc1, tc2) in self.resistance.items()}
        return replace(self, resistance=moved)

    # include file of rtl/tiltrim_model.sv

    def svh(self, source):
        lines = [f"// tiltrim_model parameters, written by tiltrim/model.py from {source}"]
        lines += [f"// {note}" for note in self.notes]
        for (tcr, tc), (value, tc1, tc2) in sorted(self.resistance.items()):
            index = 16 * tcr + tc + 8
            lines.append(f"r_27[{index}] = {value:.9e}; r_tc1[{index}] = {tc1:.9e}; r_tc2[{index}] = {tc2:.9e};")
        lines.append(f"c_base = {self.c_base:.9e};")
        lines += [f"c_range[{bit}] = {value:.9e};" for bit, value in enumerate(self.c_range)]
        lines += [f"c_fine[{bit}] = {value:.9e};" for bit, value in enumerate(self.c_fine)]
        lines.append(f"c_tc1 = {self.c_tc[0]:.9e}; c_tc2 = {self.c_tc[1]:.9e};")
        for name, terms in (("mirror", self.mirror), ("delay", self.delay), ("reset", self.reset)):
            lines.append(f"{name}_27 = {terms[0]:.9e}; {name}_tc1 = {terms[1]:.9e}; "
                         f"{name}_tc2 = {terms[2]:.9e}; {name}_vdd = {terms[3]:.9e};")
        lines.append(f"startup_time = {self.startup_time:.9e};")
        lines.append(f"anchor = {self.anchor:.12e};")
        return "\n".join(lines) + "\n"

    @classmethod
    def from_svh(cls, path):
        """Read back an include file written by svh()."""
        values = logic.read_die(path).values
        resistance = {}
        for tcr, tc in blocks.CODES:
            index = 16 * tcr + tc + 8
            resistance[(tcr, tc)] = tuple(values[(name, index)] for name in ("r_27", "r_tc1", "r_tc2"))
        terms = {name: tuple(values[(f"{name}_{part}", None)] for part in ("27", "tc1", "tc2", "vdd"))
                 for name in ("mirror", "delay", "reset")}
        return cls(resistance=resistance, c_base=values[("c_base", None)],
                   c_range=tuple(values[("c_range", bit)] for bit in range(2)),
                   c_fine=tuple(values[("c_fine", bit)] for bit in range(7)),
                   c_tc=(values[("c_tc1", None)], values[("c_tc2", None)]), mirror=terms["mirror"],
                   delay=terms["delay"], reset=terms["reset"], startup_time=values[("startup_time", None)],
                   anchor=values[("anchor", None)])


def mirror_error(currents, r):
    """Ramp current against VREF / 8 R, averaged over the RAMP levels."""
    return blocks.simpson([blocks.VREF / (8 * r * current) for current in currents]) - 1


def check_mirror(where, currents, r):
    """The mirror error of one block run, refused where no working loop gives it."""
    spread = (max(currents) - min(currents)) / abs(blocks.simpson(currents))
    levels = ", ".join(f"{level:g}" for level in blocks.RAMP_LEVELS)
    shown = ", ".join(f"{1e9 * current:.4g}" for current in currents)
    if spread > RAMP_SPREAD:
        raise FitError(f"mirror run at {where}: the ramp current moves by {100 * spread:.3g} % across RAMP "
                       f"{levels} V ({shown} nA), beyond the {100 * RAMP_SPREAD:g} % of a working loop")
    error = mirror_error(currents, r)
    if abs(error) > MIRROR_ERROR:
        raise FitError(f"mirror run at {where}: a mirror error of {100 * error:.3g} % ({shown} nA), "
                       f"beyond the {100 * MIRROR_ERROR:g} % of a working loop")
    return error


def fit():
    """The model of this corner and sample, from its block runs."""
    temps = blocks.TEMPS
    supplies = (VDD - blocks.SUPPLY_STEP, VDD + blocks.SUPPLY_STEP)

    # resistor network
    tables = [blocks.rnet(temp) for temp in temps]
    resistance = {code: quadratic(temps, [table[code] for table in tables]) for code in blocks.CODES}
    nominal = [table[NOMINAL_CODE] for table in tables]

    # V2I loop and mirror: the ramp current against VREF / 8 R at the nominal code
    loop = [blocks.mirror(temp, VDD) for temp in temps]
    errors = [check_mirror(f"{temp:g} C", currents, r) for temp, (currents, _), r in zip(temps, loop, nominal)]
    supply_loop = [blocks.mirror(REFERENCE_TEMP, vdd) for vdd in supplies]
    supply_errors = [check_mirror(f"{REFERENCE_TEMP:g} C, {vdd:g} V", currents, nominal[1])
                     for vdd, (currents, _) in zip(supplies, supply_loop)]
    mirror_terms = np.polyfit(np.asarray(temps) - REFERENCE_TEMP, errors, 2)[::-1]
    mirror = (float(mirror_terms[0]), float(mirror_terms[1]), float(mirror_terms[2]),
              (supply_errors[1] - supply_errors[0]) / (2 * blocks.SUPPLY_STEP))

    # capacitance on RAMP: the array, the mirror's and the comparator's pins and the wire
    biases = [currents[1] for currents, _ in loop]
    arrays = [blocks.caparray(temp, VDD) for temp in temps]
    pins = [mirror_pin + blocks.comparator_input(temp, VDD, bias) + blocks.wire("RAMP")
            for temp, (_, mirror_pin), bias in zip(temps, loop, biases)]
    bases = [base + pin for (base, _), pin in zip(arrays, pins)]
    at27 = arrays[1][1]
    c_range = tuple(at27[f"RANGE{bit}"] for bit in range(2))
    c_fine = tuple(at27[f"FC{bit}"] for bit in range(7))
    nominal_c = [base + sum(bits[f"FC{bit}"] for bit in range(7) if 102 >> bit & 1)
                 for base, (_, bits) in zip(bases, arrays)]
    _, c_tc1, c_tc2 = quadratic(temps, nominal_c)

    # comparator delay and reset width at the nominal code's current
    timing = [blocks.comparator_timing(temp, VDD, bias) for temp, bias in zip(temps, biases)]
    bias27 = biases[1]
    supply_timing = [blocks.comparator_timing(REFERENCE_TEMP, vdd, currents[1])
                     for vdd, (currents, _) in zip(supplies, supply_loop)]

    def terms(index):
        curve = np.polyfit(np.asarray(temps) - REFERENCE_TEMP, [pair[index] for pair in timing], 2)[::-1]
        supply = (supply_timing[1][index] - supply_timing[0][index]) / (2 * blocks.SUPPLY_STEP)
        return float(curve[0]), float(curve[1]), float(curve[2]), supply

    model = Model(resistance=resistance, c_base=bases[1], c_range=c_range, c_fine=c_fine, c_tc=(c_tc1, c_tc2),
                  mirror=mirror, delay=terms(0), reset=terms(1))
    model.notes = [f"ramp current at 27 C {1e9 * bias27:.5g} nA, mirror error {100 * errors[1]:.4g} %",
                   f"RAMP pins at 27 C (mirror, comparator, wire) {1e15 * pins[1]:.4g} fF",
                   f"t_d {1e9 * timing[1][0]:.4g} ns, t_r {1e9 * timing[1][1]:.4g} ns at 27 C"]
    return model


# the logic and the model in Icarus

def write(model, folder, source):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / logic.PARAMETERS).write_text(model.svh(source))
    return folder


def sv_periods(model, folder, codes, temps, source):
    """Periods of rtl/tiltrim_model.sv at one code and several temperatures, 1.2 V."""
    write(model, folder, source)
    image = logic.compile_bench(folder, "period_bench", [logic.MODEL, logic.BENCHES / "period_bench.sv"], "period")
    periods = {}
    for temp in temps:
        arguments = [f"+tcr={codes.tcr}", f"+tc={codes.tc}", f"+range={codes.range}", f"+fc={codes.fc}",
                     f"+temperature={temp:g}", f"+supply={VDD:g}"]
        found = re.findall(r"(?m)^period = (\S+)$", logic.simulate(image, arguments, f"period_{temp:+.0f}"))
        if len(found) != 1:
            raise sim.SimulationError(f"the model printed no period at {temp:g} C; see {folder}")
        periods[temp] = float(found[0])
    return periods


def sar(model, folder, codes, source):
    """FC and the last count of tiltrim_trim running on the model at the given TCR, TC and RANGE, 27 C."""
    write(model, folder, source)
    image = logic.compile_bench(folder, "sar", [logic.TRIM, logic.MODEL, sim.ROOT / "benches" / "sar.sv"], "sar")
    output = logic.simulate(image, [f"+tcr={codes.tcr}", f"+tc={codes.tc}", f"+range={codes.range}"], "sar")
    found = re.findall(r"(?m)^fc = (\d+)$", output)
    count = re.findall(r"(?m)^count = (\d+)$", output)
    if len(found) != 1 or len(count) != 1:
        raise sim.SimulationError(f"the SAR run printed no final code; see {Path(folder) / 'sar.log'}")
    return int(found[0]), int(count[0])

def main():
    model = fit()
    source = f"block runs at corner {sim.setting('CORNER')}"
    write(model, sim.folder(), source)
    for note in model.notes:
        print(note)
    nominal = sim.Codes(tc=0, tcr=0, range=0, fc=102)
    for temp in (-40.0, 27.0, 85.0):
        print(f"model_freq_{'m' if temp < 0 else ''}{abs(temp):.0f}c_hz = {model.frequency(nominal, temp):.7g}")


if __name__ == "__main__":
    sim.command(main)

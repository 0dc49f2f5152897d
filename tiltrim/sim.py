"""Oscillator transients in ngspice for the command benches.

The sign-off tool gives each run its models ($SIGNOFF_HEADER), the cells
($SIGNOFF_NETLIST) and a folder ($SIGNOFF_DIR); the top level and the pin
drivers come from the project.
"""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import raw

ROOT = Path(__file__).resolve().parents[1]
TSTEP = "20n"
TMAX = "500n"
ERRORS = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|timestep too small|"
                    r"no such command|unable to open|undefined parameter|too (few|many) parameters", re.I | re.M)


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Codes:
    tc: int = 0
    range: int = 0
    fc: int = 102

    def __str__(self):
        return f"TC {self.tc:+d}, RANGE {self.range:02b}, FC {self.fc}"


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise SimulationError(f"SIGNOFF_{name} is not set; run this bench through signoff")
    return value


def folder():
    return Path(setting("DIR"))


def header(temp):
    """The corner's model lines, at another temperature."""
    text = Path(setting("HEADER")).read_text()
    if len(re.findall(r"(?m)^\.temp\b", text)) != 1:
        raise SimulationError("the header must hold exactly one .temp line")
    return re.sub(r"(?m)^\.temp\b.*$", f".temp {temp}", text)


def supply_source(vdd, ripple_vpp=0.0):
    if ripple_vpp:
        low, high = vdd - ripple_vpp / 2, vdd + ripple_vpp / 2
        return f"VDD vdd_src 0 pulse({low:.6g} {high:.6g} 0 1n 1n 499n 1u)"
    return f"VDD vdd_src 0 {vdd:.6g}"


def deck(title, body, control):
    return "\n".join([title, body, ".control", "set num_threads=1", control, ".endc", ".end", ""])


def run(name, text):
    """Run one deck in the bench folder and return its log."""
    path = folder() / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder() / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERRORS.search(log):
        found = ERRORS.search(log)
        raise SimulationError(f"{name}: ngspice failed ({found[0].strip() if found else f'exit {done.returncode}'}); see {name}.log")
    return log


def oscillator(name, codes, vdd, temp, stop_us, ripple_vpp=0.0, enable_us=1.0):
    """A transient of the whole oscillator; returns the raw plot."""
    body = "\n".join([
        header(temp),
        f".include {setting('NETLIST')}",
        f".include {ROOT}/ip/tiltrim.spice",
        f".include {ROOT}/benches/pins.inc",
        f".param vsupply={vdd:.6g} tc={codes.tc} range={codes.range} fc={codes.fc} ten={enable_us}u",
        supply_source(vdd, ripple_vpp),
    ])
    signals = "v(clk) v(xdut.ramp) v(vref) i(vdd)"
    control = "\n".join([
        "option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16",
        f"save {signals}",
        f"tran {TSTEP} {stop_us}u 0 {TMAX}",
        f"write {name}.raw {signals}",
    ])
    run(name, deck(f"tiltrim {name}", body, control))
    return raw.read(folder() / f"{name}.raw")

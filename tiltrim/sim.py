"""Oscillator transients in ngspice for the command benches.

The sign-off tool gives each run its models ($SIGNOFF_HEADER), the cells
($SIGNOFF_NETLIST) and a folder ($SIGNOFF_DIR); the top level and the pin
drivers come from the project.
"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import clock, raw

ROOT = Path(__file__).resolve().parents[1]
TSTEP = "20n"
TMAX = "500n"
ENABLE_US = 2.0
OPTIONS = "method=gear reltol={reltol} abstol=1e-14 chgtol=1e-16 {solver}"

# solver settings tried in turn when a transient stalls
# A stall at a comparator trip comes back at the same trip on every rerun, and
# a different solver or a tighter voltage tolerance takes the same circuit past
# it. Each setting is exact to well below the figures we read.
SOLVERS = ("klu trtol=1", "trtol=1", "klu vntol=1e-7")

# reltol of the transients
# A period reading runs at 1e-3, which moved frequencies by up to 40 ppm and
# about halves the CPU time. A stall falls back to 1e-4. A figure that compares
# runs at the 10 ppm level, such as the ripple shift, needs 1e-4.
RELTOL = "1e-4"
PERIOD_RELTOL = "1e-3"

# A code change starts this long after the stop at its CLK edge, inside the
# reset pulse, and takes 1 ns. ngspice writes a vector into a command with six
# digits, so its times are whole nanoseconds and a run with changes must end
# before 1 ms.
CHANGE_NS = 50
CHANGE_LIMIT_US = 1000.0

STALL = re.compile(r"timestep too small", re.I)
PAST = re.compile(r"breakpoint in the past", re.I)
ERRORS = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|timestep too small|"
                    r"no such command|unable to open|undefined parameter|too (few|many) parameters", re.I | re.M)


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Codes:
    tc: int = 0
    range: int = 0
    fc: int = 102
    tcr: int = 0

    def __str__(self):
        return f"TCR {self.tcr:02b}, TC {self.tc:+d}, RANGE {self.range:02b}, FC {self.fc}"


def pins(codes):
    """Level of every code pin, 0 or 1, as benches/pins.inc decodes the codes."""
    fields = (("tc", codes.tc % 16, 4), ("tcr", codes.tcr, 2), ("range", codes.range, 2), ("fc", codes.fc, 7))
    return {f"{name}{bit}": (value >> bit) & 1 for name, value, width in fields for bit in range(width)}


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


def change(index, before, after, vdd, finished):
    """Control lines that move the code pins from one code to another while the run is halted.

    A source altered during a run sets no breakpoint at its new corners, so a
    stop on time puts one at each end of the edge.
    """
    start, done = f"tchange{index}", f"tdone{index}"
    old, new = pins(before), pins(after)
    lines = [
        f"let {start} = (ceil(time[length(time) - 1] * 1e9) + {CHANGE_NS}) * 1e-9",
        f"let {done} = {start} + 1e-9",
    ]
    lines += [f"alter @v{pin}[pwl] = [ $&{start} {vdd * old[pin]:.6g} $&{done} {vdd * new[pin]:.6g} ]"
              for pin in old if old[pin] != new[pin]]
    for moment in (start, done):
        lines += ["delete all", f"stop when time ge $&{moment}", "resume", finished, "break", "end"]
    return lines


def ending(vdd, stop_us, edges=None, after_us=None, changes=()):
    """Control lines of the transient, which ends at a rising edge of CLK or at its stop time.

    With edges, the run halts at every crossing of VDD/2 and resumes until
    that edge. With after_us, it halts once, at the first edge after that
    time. Either way it holds exactly the points of a full run up to there.
    Each of changes, a rising edge with the codes before and after it, is
    made when the run halts at that edge.
    """
    level = f"{vdd / 2:.6g}"
    tran = f"tran {TSTEP} {stop_us}u 0 {TMAX} uic"
    if after_us is not None:
        # time goes second, since a first condition on time becomes a breakpoint of the run
        return [f"stop when v(clk) ge {level} when time gt {after_us * 1e-6:.9g}", tran]
    if edges is None:
        return [tran]

    # A resume after the stop time would start the run again. The check allows
    # 1 ns because ngspice may end a resumed run up to 25 ps short of its stop.
    finished = f"if time[length(time) - 1] ge {stop_us * 1e-6 - 1e-9:.9g}"
    scheduled = []
    for index, (rise, before, after) in enumerate(changes, 1):
        scheduled += [f"if rises eq {rise}", *change(index, before, after, vdd, finished), "end"]
    return [
        f"stop when v(clk) ge {level}",
        tran,
        "let rises = 1",
        f"while rises lt {edges}",
        finished, "break", "end",
        *scheduled,
        "delete all",
        f"stop when v(clk) lt {level}",
        "resume",
        finished, "break", "end",
        "delete all",
        f"stop when v(clk) ge {level}",
        "resume",
        "let rises = rises + 1",
        "end",
    ]


def attempts(reltol):
    """reltol and solver of each run in turn, until one does not stall."""
    fallback = [(RELTOL, solver) for solver in SOLVERS]
    return fallback if reltol == RELTOL else [(reltol, SOLVERS[0])] + fallback


def oscillator(name, codes, vdd, temp, stop_us, ripple_vpp=0.0, edges=None, after_us=None,
               reltol=PERIOD_RELTOL, schedule=()):
    """A transient of the whole oscillator; returns the raw plot.

    With edges, the run ends at that rising edge of CLK. With after_us, it
    ends at the first rising edge after that time. Note that ngspice widens
    its breakpoint tolerance from 1e-10 to 5e-5 of TMAX on a resume (and
    ignores .option minbreak), so after a resume the corners of the supply
    ripple can be missed by up to 25 ps. A rippled run must use after_us.

    With schedule, pairs of a rising edge and codes in the order of the
    edges, the code pins move to those codes CHANGE_NS after the run halts at
    that edge, each through a 1 ns edge, and the raw file holds the code pins.
    """
    if ripple_vpp and edges is not None:
        raise SimulationError(f"{name}: a rippled run can't end by edges; give after_us")
    rises = [rise for rise, _ in schedule]
    if schedule and (edges is None or ripple_vpp or rises != sorted(set(rises)) or rises[0] < 1 or rises[-1] >= edges):
        raise SimulationError(f"{name}: code changes need a run without ripple that ends by edges, "
                              f"at rising edges that increase and come before edge {edges}")
    if schedule and stop_us >= CHANGE_LIMIT_US:
        raise SimulationError(f"{name}: a run with code changes must stop before {CHANGE_LIMIT_US:g} us, "
                              f"not at {stop_us:g} us")
    befores = [codes] + [after for _, after in schedule[:-1]]
    changes = [(rise, before, after) for (rise, after), before in zip(schedule, befores)]
    body = "\n".join([
        header(temp),
        f".include {setting('NETLIST')}",
        f".include {ROOT}/ip/tiltrim.spice",
        f".include {ROOT}/benches/pins.inc",
        f".param vsupply={vdd:.6g} vripple={ripple_vpp:.6g} tc={codes.tc} tcr={codes.tcr} range={codes.range}"
        f" fc={codes.fc}"
        f" ten={ENABLE_US:g}u",
    ])
    signals = "v(clk) v(xdut.ramp) v(vref) i(vdd)"
    if schedule:
        signals += "".join(f" v({pin})" for pin in pins(codes))
    transient = ending(vdd, stop_us, edges, after_us, changes)
    tried = attempts(reltol)
    for attempt, (tolerance, solver) in enumerate(tried):
        label = name if attempt == 0 else f"{name}_retry{attempt}"
        control = "\n".join([
            "option " + OPTIONS.format(reltol=tolerance, solver=solver),
            f"save {signals}",
            *transient,
            f"write {label}.raw {signals}",
        ])
        try:
            log = run(label, deck(f"tiltrim {name}", body, control))
        except SimulationError as error:
            if not STALL.search(str(error)) or attempt == len(tried) - 1:
                raise
            following = "option {1} at reltol {0}".format(*tried[attempt + 1])
            print(f"{label}: stalled at reltol {tolerance} with option {solver}, rerun with {following}", file=sys.stderr)
            continue
        if schedule and PAST.search(log):
            raise SimulationError(f"{label}: a stop of a code change fell before the time of the run; see {label}.log")
        return raw.read(folder() / f"{label}.raw")


def command(main):
    """Run a command bench; a failed simulation or measurement exits with status 1."""
    try:
        main()
    except (SimulationError, clock.MeasureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

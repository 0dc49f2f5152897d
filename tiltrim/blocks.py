"""Block runs behind the real-number model, at the bench's own corner."""

import re
import sys

from . import sim

VREF = 0.3
TEMPS = (-40.0, 27.0, 85.0)
SUPPLY_STEP = 0.06
CODES = tuple((tcr, tc) for tcr in range(4) for tc in range(-8, 8))
FINE_BITS = 7

# RAMP levels of the small-signal points, Simpson's rule over 0 to VREF
# The top point sits 10 mV short of VREF, where the comparator has not tripped.
RAMP_LEVELS = (0.0, 0.15, 0.29)
PROBE_HZ = 1e4

# slope of the ramp at a trimmed code, VREF over the period less about 0.8 us
RAMP_SLOPE = VREF / (1 / 32768.0 - 0.8e-6)

# bounds of a working V2I loop, in V
# NR sits 0.5 to 3.6 mV below VREF over the corners and crossings (fast,
# 85 C the most), and the bound leaves room for the OTA's random offset in
# the mismatch samples. PG (0.52 to 0.81 V) and the booster outputs g5 and
# g6 (0.16 to 0.55 V) keep at least 60 mV inside their bounds.
NR_OFFSET = 0.010
PG_LOW, PG_BELOW_VDD = 0.25, 0.3
BOOST_LOW, BOOST_BELOW_VDD = 0.1, 0.3
SINGULAR = re.compile(r"singular matrix", re.I)

# starts for the loop's operating point, tried in turn
# Newton's gmin and source stepping can leave the self-biased loop without
# current, or with a booster latched at ground, and which start lands where
# changes with the corner. Each start sets the working values as node sets
# and shunts every node with a tenth of gmin or less, which keeps the solver
# off the singular pivots of the string taps behind open TC switches. The
# first start whose points all check out is kept.
LOOP_SHUNTS = (1e15, 1e14, 1e13)


def wire(net):
    """The top level's wire load on one net, in F."""
    text = (sim.ROOT / "ip" / "tiltrim.spice").read_text()
    found = re.search(rf"(?mi)^CW{net}\s+{net}\s+VSS\s+([\d.]+)f\b", text)
    if not found:
        raise sim.SimulationError(f"no wire load on {net} in ip/tiltrim.spice")
    return float(found[1]) * 1e-15


def values(log, name):
    found = [float(value) for value in re.findall(rf"(?m)^{name} = (\S+)", log)]
    if not found:
        raise sim.SimulationError(f"the block run printed no {name}")
    return found


def simpson(points):
    low, middle, high = points
    return (low + 4 * middle + high) / 6


# resistor network

def rnet(temp):
    """R of the string at every (TCR, TC) code, VREF across it."""
    body = [sim.header(temp), f".include {sim.setting('NETLIST')}", ".option klu",
            "VDD vdd 0 1.2", f"VTOP top 0 {VREF}",
            "XNET vdd 0 top tc0 tc1 tc2 tc3 tcr0 tcr1 tiltrim_rnet"]
    body += [f"VTC{bit} tc{bit} 0 0" for bit in range(4)]
    body += [f"VTCR{bit} tcr{bit} 0 0" for bit in range(2)]
    control = ["option reltol=1e-6"]
    for tcr, tc in CODES:
        word = tc % 16
        control += [f"alter VTC{bit} dc={1.2 * (word >> bit & 1):g}" for bit in range(4)]
        control += [f"alter VTCR{bit} dc={1.2 * (tcr >> bit & 1):g}" for bit in range(2)]
        control += ["op", f"echo code {tcr} {tc}", "print i(vtop)"]
    log = sim.run(f"rnet_{temp:+.0f}", sim.deck("tiltrim resistor network", "\n".join(body), "\n".join(control)))
    found = re.findall(r"(?m)^code (\d) (-?\d+)\s*\n\s*i\(vtop\) = (\S+)", log)
    if [(int(tcr), int(tc)) for tcr, tc, _ in found] != list(CODES):
        raise sim.SimulationError(f"resistor network run at {temp} C printed {len(found)} of {len(CODES)} codes")
    return {(int(tcr), int(tc)): VREF / -float(current) for tcr, tc, current in found}


# V2I loop and mirror

def check_loop(point, vdd, where):
    """Raise unless an operating point of the V2I loop is one that the circuit holds."""
    problems = []
    if abs(point["nr"] - VREF) > NR_OFFSET:
        problems.append(f"NR at {point['nr']:.4g} V, {1e3 * (point['nr'] - VREF):+.3g} mV from VREF")
    if not PG_LOW <= point["pg"] <= vdd - PG_BELOW_VDD:
        problems.append(f"PG at {point['pg']:.4g} V")
    for name in ("g5", "g6"):
        if not BOOST_LOW <= point[name] <= vdd - BOOST_BELOW_VDD:
            problems.append(f"booster output {name} at {point[name]:.4g} V")
    if problems:
        raise sim.SimulationError(f"{where}: false operating point of the V2I loop ({', '.join(problems)})")


def loop_deck(temp, vdd, shunt):
    body = "\n".join([
        sim.header(temp), f".include {sim.setting('NETLIST')}", ".option klu",
        f"VSUP vsup 0 {vdd:g}", "RSUP vsup vdd 10",
        f"VEN en 0 {vdd:g}",
        f"VREF vref_src 0 {VREF}", "RREF vref_src vref 10k", "XCREF vref 0 cap_cmim w=36.5u l=36.5u",
        "XOTA vdd 0 en nr vref pg itail ibn tiltrim_ota",
        "XMIRROR vdd 0 en pg nr ramp icmp ios itail ibn ifb tiltrim_mirror",
        "XRNET vdd 0 nr 0 0 0 0 0 0 tiltrim_rnet",
        f"CWNR nr 0 {wire('NR'):g}", f"CWPG pg 0 {wire('PG'):g}",
        "VRAMP ramp 0 dc 0 ac 1",
        # loads as the comparator and the array give them
        "XMCMP icmp icmp 0 0 sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u",
        "VIOS ios 0 0.15", "VIFB ifb 0 0.35",
        # working values, because the self-biased loop also has a state without current
        f".nodeset v(pg)={vdd - 0.55:.3g} v(nr)={VREF} v(xota.g5)=0.35 v(xota.g6)=0.35",
    ])
    # Each AC analysis solves its own operating point, so the current and
    # the loop's nodes are read from that point (keepopinfo).
    control = [f"option reltol=1e-6 abstol=1e-15 rshunt={shunt:g} keepopinfo"]
    for index, level in enumerate(RAMP_LEVELS, start=1):
        control += [f"alter VRAMP dc={level:g}", f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
                    f"let cx = imag(i(vramp)) / (2 * pi * {PROBE_HZ:g})",
                    f"let iramp = op{index}.i(vramp)", f"let nr_v = op{index}.v(nr)", f"let pg_v = op{index}.v(pg)",
                    f"let g5_v = op{index}.v(xota.g5)", f"let g6_v = op{index}.v(xota.g6)",
                    "print cx iramp nr_v pg_v g5_v g6_v"]
    return sim.deck("tiltrim V2I loop and mirror", body, "\n".join(control))


def loop_points(log, vdd, where):
    """Check every operating point of one loop run; return the ramp currents and capacitances."""
    if SINGULAR.search(log):
        raise sim.SimulationError(f"{where}: ngspice warned of a singular matrix")
    names = ("iramp", "cx", "nr_v", "pg_v", "g5_v", "g6_v")
    table = {name: values(log, name) for name in names}
    if any(len(found) != len(RAMP_LEVELS) for found in table.values()):
        raise sim.SimulationError(f"{where}: the mirror run printed too few points")
    for index, level in enumerate(RAMP_LEVELS):
        point = {name.removesuffix("_v"): found[index] for name, found in table.items()}
        check_loop(point, vdd, f"{where}, RAMP {level:g} V")
    return table["iramp"], [-value for value in table["cx"]]


def mirror(temp, vdd):
    """Ramp current at each RAMP level and the mirror's capacitance on RAMP, TC code 0."""
    failures = []
    for attempt, shunt in enumerate(LOOP_SHUNTS):
        name = f"mirror_{temp:+.0f}_{vdd:.2f}" + (f"_retry{attempt}" if attempt else "")
        try:
            currents, capacitances = loop_points(sim.run(name, loop_deck(temp, vdd, shunt)), vdd, name)
        except sim.SimulationError as error:
            failures.append(str(error))
            if attempt < len(LOOP_SHUNTS) - 1:
                print(f"{error}; rerun with a {LOOP_SHUNTS[attempt + 1]:g} ohm shunt", file=sys.stderr)
            continue
        return currents, simpson(capacitances)
    raise sim.SimulationError("no start gave a working V2I loop: " + "; ".join(failures))


# capacitor array

def caparray(temp, vdd):
    """Capacitance of the base and of each switched capacitor, each averaged over the ramp."""
    bits = [f"FC{bit}" for bit in range(FINE_BITS)] + ["RANGE0", "RANGE1"]
    body = [sim.header(temp), f".include {sim.setting('NETLIST')}", ".option klu",
            f"VSUP vsup 0 {vdd:g}", "RSUP vsup vdd 10", "XCDEC vdd 0 cap_cmim w=57.7u l=57.7u",
            f"VEN en 0 {vdd:g}", "VRST rst 0 0",
            "IIFB 0 ifb 50n", "RIFB ifb 0 100meg",
            "VRAMP ramp 0 dc 0 ac 1"]
    body += [f"V{bit} {bit.lower()} 0 0" for bit in bits]
    body.append("XCAP vdd 0 en ramp rst ifb range0 range1 fc0 fc1 fc2 fc3 fc4 fc5 fc6 tiltrim_caparray")
    control = ["option reltol=1e-6 abstol=1e-15"]
    for bit in [None] + bits:
        for level in RAMP_LEVELS:
            if bit:
                control.append(f"alter V{bit} dc={vdd:g}")
            control += [f"alter VRAMP dc={level:g}", "op", f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
                        f"let cx = imag(i(vramp)) / (2 * pi * {PROBE_HZ:g})", f"echo bit {bit or 'none'}", "print cx"]
            if bit:
                control.append(f"alter V{bit} dc=0")
    log = sim.run(f"caparray_{temp:+.0f}", sim.deck("tiltrim capacitor array", "\n".join(body), "\n".join(control)))
    found = re.findall(r"(?m)^bit (\S+)\s*\n\s*cx = (\S+)", log)
    if len(found) != len(RAMP_LEVELS) * (len(bits) + 1):
        raise sim.SimulationError(f"the capacitor array run at {temp} C printed {len(found)} points")
    table = {}
    for bit, value in found:
        table.setdefault(bit, []).append(-float(value))
    base = simpson(table["none"])
    return base, {bit: simpson(table[bit]) - base for bit in bits}


# comparator

def comparator_input(temp, vdd, bias):
    """The comparator's capacitance on RAMP, biased as in the oscillator."""
    body = "\n".join([
        sim.header(temp), f".include {sim.setting('NETLIST')}", ".option klu",
        f"VSUP vsup 0 {vdd:g}", "RSUP vsup vdd 10", "XCDEC vdd 0 cap_cmim w=57.7u l=57.7u",
        f"VEN en 0 {vdd:g}",
        f"IICMP 0 icmp {2 * bias:.6g}", f"IIOS 0 ios {bias:.6g}",
        f"VREF vref 0 {VREF}",
        "VRAMP ramp 0 dc 0 ac 1",
        "CCLK clk 0 50f", f"CRST rst 0 {wire('RST'):g}",
        "XDUT vdd 0 en ramp vref icmp ios clk rst tiltrim_comparator",
    ])
    control = ["option reltol=1e-6 abstol=1e-15"]
    for level in RAMP_LEVELS:
        control += [f"alter VRAMP dc={level:g}", "op", f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
                    f"let cx = imag(i(vramp)) / (2 * pi * {PROBE_HZ:g})", "print cx"]
    log = sim.run(f"comparator_input_{temp:+.0f}", sim.deck("tiltrim comparator input", body, "\n".join(control)))
    points = [-value for value in values(log, "cx")]
    if len(points) != len(RAMP_LEVELS):
        raise sim.SimulationError("the comparator input run printed too few points")
    return simpson(points)


def comparator_timing(temp, vdd, bias):
    """t_d from RAMP crossing VREF to CLK rising, and t_r, CLK's high time, in s.

    Ideal bias currents stand in for the mirror outputs, and an ideal
    capacitor reset by the array's reset pair stands in for the array, sized
    for the ramp slope of a trimmed die.
    """
    ramp = bias / RAMP_SLOPE
    body = "\n".join([
        sim.header(temp), f".include {sim.setting('NETLIST')}", ".option klu",
        f"VSUP vsup 0 {vdd:g}", "RSUP vsup vdd 10", "XCDEC vdd 0 cap_cmim w=57.7u l=57.7u",
        f"VEN en_src 0 pwl(0 0 1u 0 1.001u {vdd:g})", "REN en_src en 1k",
        f"IICMP 0 icmp {2 * bias:.6g}", "RICMP icmp 0 100meg",
        f"IIOS 0 ios {bias:.6g}", "RIOS ios 0 100meg",
        f"IRAMP 0 ramp {bias:.6g}", "RRAMP ramp 0 100meg",
        f"CRAMP ramp 0 {ramp:.6g}",
        "XMR1 ramp rst rmid 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u",
        "XMR2 rmid rst 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u",
        f"VREF vref_src 0 {VREF}", "RREF vref_src vref 10k", "XCREF vref 0 cap_cmim w=36.5u l=36.5u",
        "CCLK clk 0 50f", f"CRST rst 0 {wire('RST'):g}",
        "XDUT vdd 0 en ramp vref icmp ios clk rst tiltrim_comparator",
    ])
    half = vdd / 2
    control = "\n".join([
        "option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1",
        "save ramp vref clk",
        "tran 2n 75u 0 5n",
        f"meas tran tc1 when v(clk)={half:g} rise=1",
        f"meas tran tc2 when v(clk)={half:g} rise=2",
        f"meas tran delay trig v(ramp) val={VREF} rise=1 td=tc1 targ v(clk) val={half:g} rise=2",
        f"meas tran width trig v(clk) val={half:g} rise=2 targ v(clk) val={half:g} fall=2",
        "print delay width",
    ])
    log = sim.run(f"comparator_{temp:+.0f}_{vdd:.2f}", sim.deck("tiltrim comparator timing", body, control))
    return values(log, "delay")[-1], values(log, "width")[-1]

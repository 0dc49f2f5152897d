"""Sizes of the tiltrim devices from the swept tables in build/tables/."""
import csv
import math
import sys
from pathlib import Path

import numpy as np

TABLES = Path(__file__).resolve().parent.parent / "build" / "tables"

# plan budgets
I_UNIT = 187.5e-9
GM_ID = 9.0
UNIT_AREA = 200.0
RATIO_3SIGMA = 0.005
SWITCH_OHM = 60.0
C_UNIT = 50e-15
C_BASE = 13.7e-12
C_RANGE = 5.8e-12
PLATE_MAX_UM2 = 5625.0
PLATE_MIN_UM = 1.14
# the fast corner's trimmed code (26.4 pF nominal) at the wcs capacitance
C_RESET = 29e-12
V_RAMP = 0.3
V_RESIDUAL = 0.3e-3
T_RESET = 150e-9
LEAK_MAX = 118e-12
T_ONESHOT = 210e-9

# the reset path also carries the bit branches and the RST edge, which the
# caparray bench shows to cost about 40 % of the ideal on-resistance
RESET_MARGIN = 1.4


def load(name):
    path = TABLES / name
    if not path.is_file():
        sys.exit(f"size: missing table {path}, run design/tables.py first")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"size: empty table {path}")
    return rows


def plate_side(capacitance, kit):
    area, fringe = float(kit["cmim_f_um2"]), float(kit["cmim_f_um"])
    return (-4 * fringe + math.sqrt(16 * fringe ** 2 + 4 * area * capacitance)) / (2 * area)


def mirror_unit(mos, kit):
    # gm/ID 9 at 187.5 nA needs W/L near 0.1, so 200 um^2 is longer than the
    # kit's 10 um; the unit becomes a series stack and ID L / W is taken as
    # constant from the longest swept L
    rows = [r for r in mos if r["type"] == "pmos" and float(r["temp_c"]) == 27]
    longest = max(float(r["l_um"]) for r in rows)
    branch = [r for r in rows if float(r["l_um"]) == longest]
    gm_id = np.array([float(r["gm_id"]) for r in branch])
    id_w = np.array([float(r["id_w_a_um"]) for r in branch])
    vgs = np.array([float(r["vgs"]) for r in branch])
    fall = slice(int(np.argmax(gm_id)), None)
    order = np.argsort(gm_id[fall])
    density = float(np.interp(GM_ID, gm_id[fall][order], id_w[fall][order]))
    vsg = float(np.interp(GM_ID, gm_id[fall][order], vgs[fall][order]))
    avt = float(kit["avt_pmos_v_um"])
    sigma_vt = RATIO_3SIGMA / 3 / math.sqrt(1 + 1 / 8) / GM_ID
    need = (avt / sigma_vt) ** 2
    target = max(need, UNIT_AREA)
    constant = density * longest
    l_total = math.sqrt(target * constant / I_UNIT)
    stack = math.ceil(l_total / longest)
    length = round(l_total / stack, 1)
    width = round(I_UNIT * stack * length / constant, 1)
    sigma = avt / math.sqrt(width * length * stack) * GM_ID * math.sqrt(1 + 1 / 8)
    return width, length, stack, vsg, need, sigma


def main():
    mos, switch, kit = load("mos.csv"), load("switch.csv"), load("kit.csv")[0]
    load("inverter.csv")
    load("starved.csv")
    rows = []

    # mirror unit and pass device
    width, length, stack, vsg, need, sigma = mirror_unit(mos, kit)
    rows.append(("mirror unit PMOS", f"{stack} in series, W {width} um, L {length} um",
                 f"gm/ID 9 at 187.5 nA (VSG {vsg:.2f} V), {width * length * stack:.0f} um^2, "
                 f"at least {need:.0f} um^2 for 0.5 % 3-sigma, 3 sigma {3 * sigma * 100:.2f} %"))
    rows.append(("pass PMOS", f"8 units",
                 "1.5 uA, repeated units for the 1:8 common-centroid array"))

    # rnet switch
    # six switches conduct at every code, the top one with up to 80 mV on its
    # source at slow, where rhigh is high and sits below the rsil share
    slow = {float(r["l_um"]): r for r in switch if r["corner"] == "slow"}
    fast = {float(r["l_um"]): r for r in switch if r["corner"] == "fast"}
    per_um = float(slow[0.13]["ron_80mv_ohm_um"])
    rows.append(("rnet switch NMOS", f"W {per_um / SWITCH_OHM:.1f} um, L 0.13 um",
                 f"{SWITCH_OHM:.0f} ohm at ss, -40 C, 1.08 V with 80 mV on the source, from the 2 um table device; "
                 "wider fingers read lower, so the string's own bench (switch_ohm) decides"))
    rows.append(("rnet switch PMOS", "W 0.15 um, L 0.13 um", "minimum, no gate drive at 0 to 80 mV"))

    # capacitor plates
    side = plate_side(C_UNIT, kit)
    rows.append(("C_u", f"cmim {side:.2f} x {side:.2f} um",
                 f"50 fF, the kit's smallest cmim side is {PLATE_MIN_UM} um"))
    rows.append(("binary tile", f"cmim {plate_side(4 * C_UNIT, kit):.2f} um square",
                 "200 fF, bits 2 to 6 are 1 to 16 tiles, bit 1 one 100 fF plate "
                 f"of {plate_side(2 * C_UNIT, kit):.2f} um"))
    c_max = float(kit["cmim_f_um2"]) * PLATE_MAX_UM2 + float(kit["cmim_f_um"]) * 4 * math.sqrt(PLATE_MAX_UM2)
    plates = math.ceil(C_BASE / c_max)
    rows.append(("base", f"{plates} x cmim {plate_side(C_BASE / plates, kit):.2f} um square",
                 f"13.7 pF, at most {PLATE_MAX_UM2:.0f} um^2 ({c_max * 1e12:.2f} pF) per plate"))
    rows.append(("range", f"cmim {plate_side(C_RANGE, kit):.2f} um square", "5.8 pF in one plate"))

    # reset pair
    # RAMP to a middle node that the follower holds at RAMP between resets,
    # then to VSS at twice the width, so the pair is 1.5 times the RAMP-side
    # device alone. Off, that device sees only the follower offset, so its
    # leakage at 0.3 V across is an upper bound.
    r_max = T_RESET / (C_RESET * math.log(V_RAMP / V_RESIDUAL))
    choices = []
    for length in sorted(slow):
        w_ramp = 1.5 * float(slow[length]["ron_ohm_um"]) / r_max * RESET_MARGIN
        choices.append((w_ramp * float(fast[length]["leak_a_um"]), length, w_ramp))
    leak, l_reset, w_ramp = min(choices)
    w_ramp = math.ceil(w_ramp * 10) / 10
    rows.append(("reset NMOS pair", f"W {w_ramp} and {2 * w_ramp:.1f} um, L {l_reset} um",
                 f"{r_max:.0f} ohm for 29 pF to 0.3 mV in 150 ns, times {RESET_MARGIN}; the RAMP-side device "
                 f"would leak {leak * 1e12:.0f} pA at ff, 85 C with 0.3 V across, against {LEAK_MAX * 1e12:.0f} pA "
                 "for the whole array, so the follower must hold its other end"))
    l_plan = min((l for l in slow if l >= 0.5))
    leak_plan = 1.5 * float(slow[l_plan]["ron_ohm_um"]) / r_max * RESET_MARGIN * float(fast[l_plan]["leak_a_um"])
    rows.append(("reset pair at L 0.5 um", "for comparison", f"leaks {leak_plan * 1e12:.0f} pA at ff, 85 C"))

    # one-shot capacitor
    c_shot = I_UNIT * T_ONESHOT / V_RAMP
    rows.append(("one-shot cmim", f"{plate_side(c_shot, kit):.2f} um square",
                 f"{c_shot * 1e15:.0f} fF, 187.5 nA for 210 ns to 0.3 V"))

    first = max(len(r[0]) for r in rows)
    second = max(len(r[1]) for r in rows)
    print(f"{'item':{first}}  {'size':{second}}  reason")
    for item, size, reason in rows:
        print(f"{item:{first}}  {size:{second}}  {reason}")


if __name__ == "__main__":
    main()

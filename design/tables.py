"""Device and delay tables of sg13_lv swept in ngspice, written to build/tables/."""
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "tables"
LENGTHS = [0.13, 0.5, 1, 2, 5, 10]
TEMPS = [-40, 27, 85]
WIDTH = 2.0
VDS = 0.6


def kit():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("tables: PDK_ROOT is not set")
    tech = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (tech / "models" / "cornerMOSlv.lib").is_file():
        sys.exit(f"tables: no sg13g2 models under {tech}")
    return tech


def header(tech, mos="mos_tt", cap="cap_typ", temp=27):
    models = tech / "models"
    return (f".lib {models}/cornerMOSlv.lib {mos}\n.lib {models}/cornerCAP.lib {cap}\n"
            f".temp {temp}\n")


def device(name, kind, d, g, s, b, w, l):
    area, perim = w * 0.34, 2 * (w + 0.34)
    return (f"X{name} {d} {g} {s} {b} sg13_lv_{kind} w={w}u l={l}u ng=1 "
            f"ad={area:.4g}p as={area:.4g}p pd={perim:.4g}u ps={perim:.4g}u\n")


def run(name, text):
    deck = OUT / f"{name}.sp"
    deck.write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(OUT))
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=OUT, env=env,
                          capture_output=True, text=True, timeout=600)
    (OUT / f"{name}.log").write_text(proc.stdout + proc.stderr)
    bad = re.search(r"(?im)^.*(error|too small|failed).*$", proc.stdout + proc.stderr)
    if proc.returncode != 0 or bad:
        sys.exit(f"tables: ngspice failed on {deck}: {bad.group(0) if bad else proc.returncode}")
    return dict((k, float(v)) for k, v in re.findall(r"(?m)^(\w+) = (\S+)$", proc.stdout))


def write(name, rows):
    with open(OUT / name, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


# gm/ID, gm/gds and ID/W
def mos_tables(tech):
    rows = []
    for temp in TEMPS:
        text = f"gmid sweep\n{header(tech, temp=temp)}VG g 0 0\nEGP gp 0 g 0 -1\n"
        for i, l in enumerate(LENGTHS):
            for step, dv in (("a", 0), ("b", 0.01)):
                text += f"VN{i}{step} dn{i}{step} 0 {VDS + dv}\n"
                text += device(f"N{i}{step}", "nmos", f"dn{i}{step}", "g", "0", "0", WIDTH, l)
                text += f"VP{i}{step} dp{i}{step} 0 {-VDS - dv}\n"
                text += device(f"P{i}{step}", "pmos", f"dp{i}{step}", "gp", "0", "0", WIDTH, l)
        names = " ".join(f"i(v{k}{i}{s})" for k in "np" for i in range(len(LENGTHS)) for s in "ab")
        text += (".control\nset num_threads=1\ndc VG 0 1.2 0.01\n"
                 f"wrdata gmid_{temp}.txt {names}\n.endc\n.end\n")
        run(f"gmid_{temp}", text)
        data = np.loadtxt(OUT / f"gmid_{temp}.txt")
        vgs = data[:, 0]
        for column, (kind, i) in enumerate((k, i) for k in "np" for i in range(len(LENGTHS))):
            ida = np.abs(data[:, 4 * column + 1])
            idb = np.abs(data[:, 4 * column + 3])
            gm = np.gradient(ida, vgs)
            gds = (idb - ida) / 0.01
            for v, current, g, go in zip(vgs, ida, gm, gds):
                if v < 0.05:
                    continue
                rows.append({"type": "nmos" if kind == "n" else "pmos", "l_um": LENGTHS[i],
                             "temp_c": temp, "vgs": round(v, 3), "id_a": f"{current:.5g}",
                             "gm_id": f"{g / current:.5g}", "gm_gds": f"{g / max(go, 1e-30):.5g}",
                             "id_w_a_um": f"{current / WIDTH:.5g}"})
    write("mos.csv", rows)


# switch on-resistance at slow and cold, leakage at fast and hot
def switch_table(tech):
    rows = []
    for corner, mos, temp, vdd in (("slow", "mos_ss", -40, 1.08), ("fast", "mos_ff", 85, 1.32)):
        text = f"switch\n{header(tech, mos, temp=temp)}VG g 0 {vdd}\nVS s 0 0.025\nVU u 0 0.08\n"
        for i, l in enumerate(LENGTHS):
            text += f"VR{i} r{i} 0 0.01\n" + device(f"R{i}", "nmos", f"r{i}", "g", "0", "0", WIDTH, l)
            text += f"VT{i} t{i} 0 0.035\n" + device(f"T{i}", "nmos", f"t{i}", "g", "s", "0", WIDTH, l)
            text += f"VU{i} v{i} 0 0.09\n" + device(f"U{i}", "nmos", f"v{i}", "g", "u", "0", WIDTH, l)
            text += f"VL{i} k{i} 0 0.3\n" + device(f"L{i}", "nmos", f"k{i}", "0", "0", "0", WIDTH, l)
        text += ".control\nset num_threads=1\nop\n"
        for i in range(len(LENGTHS)):
            text += (f"let r = 0.01 / -i(vr{i}) * {WIDTH}\necho \"ron{i} = $&r\"\n"
                     f"let r = 0.01 / -i(vt{i}) * {WIDTH}\necho \"rtop{i} = $&r\"\n"
                     f"let r = 0.01 / -i(vu{i}) * {WIDTH}\necho \"rsection{i} = $&r\"\n"
                     f"let a = -i(vl{i}) / {WIDTH}\necho \"leak{i} = $&a\"\n")
        figures = run(f"switch_{corner}", text + ".endc\n.end\n")
        for i, l in enumerate(LENGTHS):
            rows.append({"corner": corner, "vdd": vdd, "temp_c": temp, "l_um": l,
                         "ron_ohm_um": f"{figures[f'ron{i}']:.5g}",
                         "ron_25mv_ohm_um": f"{figures[f'rtop{i}']:.5g}",
                         "ron_80mv_ohm_um": f"{figures[f'rsection{i}']:.5g}",
                         "leak_a_um": f"{figures[f'leak{i}']:.5g}"})
    write("switch.csv", rows)


# cmim area and fringe coefficients, and mismatch coefficients of the kit
def passive_table(tech):
    sides = (10, 40)
    text = f"cmim\n{header(tech)}"
    for side in sides:
        text += f"V{side} p{side} 0 dc 0 ac 1\nXC{side} p{side} 0 cap_cmim w={side}u l={side}u\n"
    text += ".control\nset num_threads=1\nac lin 1 1meg 1meg\n"
    for side in sides:
        text += f"let c = -imag(i(v{side})) / 6.283185307e6\necho \"c{side} = $&c\"\n"
    figures = run("cmim", text + ".endc\n.end\n")
    (a1, p1), (a2, p2) = [(s * s, 4 * s) for s in sides]
    matrix = np.array([[a1, p1], [a2, p2]])
    area, fringe = np.linalg.solve(matrix, [figures["c10"], figures["c40"]])
    mismatch = (tech / "models" / "sg13g2_moslv_mismatch.lib").read_text()
    avt = dict(re.findall(r"sg13g2_lv_(\w+)_delvto_mm\s*=\s*(\S+)", mismatch))
    write("kit.csv", [{"cmim_f_um2": f"{area:.5g}", "cmim_f_um": f"{fringe:.5g}",
                       "avt_nmos_v_um": avt["nmos"], "avt_pmos_v_um": avt["pmos"]}])


# inverter delay against load and supply
def inverter_table(tech):
    loads = [5, 20, 50, 100]
    supplies = [1.08, 1.2, 1.32]
    text = f"inverter delay\n{header(tech)}"
    for j, vdd in enumerate(supplies):
        text += f"VDD{j} vdd{j} 0 {vdd}\nVIN{j} in{j} 0 pulse(0 {vdd} 1n 0.1n 0.1n 5n 10n)\n"
        for k, load in enumerate(loads):
            node = f"{j}_{k}"
            for stage, (a, y) in enumerate(((f"in{j}", f"a{node}"), (f"a{node}", f"y{node}"))):
                text += device(f"N{stage}{node}", "nmos", y, a, "0", "0", 0.5, 0.13)
                text += device(f"P{stage}{node}", "pmos", y, a, f"vdd{j}", f"vdd{j}", 1.0, 0.13)
            text += f"CL{node} y{node} 0 {load}f\n"
    text += ".control\nset num_threads=1\ntran 5p 12n\n"
    for j, vdd in enumerate(supplies):
        for k in range(len(loads)):
            node = f"{j}_{k}"
            half = vdd / 2
            text += (f"meas tran f{node} trig v(a{node}) val={half} rise=1 targ v(y{node}) val={half} fall=1\n"
                     f"meas tran r{node} trig v(a{node}) val={half} fall=1 targ v(y{node}) val={half} rise=1\n"
                     f"let t = (f{node} + r{node}) / 2\necho \"t{node} = $&t\"\n")
    figures = run("inverter", text + ".endc\n.end\n")
    write("inverter.csv", [{"vdd": vdd, "load_ff": load, "delay_ns": f"{figures[f't{j}_{k}'] * 1e9:.5g}"}
                           for j, vdd in enumerate(supplies) for k, load in enumerate(loads)])


# current-starved inverter delay against bias current, the comparator delay table
def starved_table(tech):
    currents = [50, 100, 187.5, 375, 750]
    text = f"starved inverter\n{header(tech)}VDD vdd 0 1.2\nVIN in 0 pulse(0 1.2 20n 1n 1n 400n 800n)\n"
    for k, current in enumerate(currents):
        text += f"IP{k} bp{k} 0 {current}n\nIN{k} vdd bn{k} {current}n\n"
        text += device(f"PB{k}", "pmos", f"bp{k}", f"bp{k}", "vdd", "vdd", 1.0, 1.0)
        text += device(f"PC{k}", "pmos", f"up{k}", f"bp{k}", "vdd", "vdd", 1.0, 1.0)
        text += device(f"PS{k}", "pmos", f"y{k}", "in", f"up{k}", "vdd", 1.0, 0.13)
        text += device(f"NS{k}", "nmos", f"y{k}", "in", f"dn{k}", "0", 0.5, 0.13)
        text += device(f"NC{k}", "nmos", f"dn{k}", f"bn{k}", "0", "0", 0.5, 1.0)
        text += device(f"NB{k}", "nmos", f"bn{k}", f"bn{k}", "0", "0", 0.5, 1.0)
        text += f"CL{k} y{k} 0 20f\n"
    text += ".control\nset num_threads=1\ntran 0.1n 1.6u\n"
    for k in range(len(currents)):
        text += (f"meas tran f{k} trig v(in) val=0.6 rise=1 targ v(y{k}) val=0.6 fall=1\n"
                 f"meas tran r{k} trig v(in) val=0.6 fall=1 targ v(y{k}) val=0.6 rise=1\n"
                 f"echo \"f{k} = $&f{k}\"\necho \"r{k} = $&r{k}\"\n")
    figures = run("starved", text + ".endc\n.end\n")
    write("starved.csv", [{"ibias_na": current, "load_ff": 20, "vdd": 1.2,
                           "fall_ns": f"{figures[f'f{k}'] * 1e9:.5g}",
                           "rise_ns": f"{figures[f'r{k}'] * 1e9:.5g}"}
                          for k, current in enumerate(currents)])


def main():
    tech = kit()
    OUT.mkdir(parents=True, exist_ok=True)
    osdi = tech / "osdi"
    (OUT / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
        + "".join(f"osdi {osdi}/{name}.osdi\n" for name in ("psp103", "r3_cmc", "mosvar")))
    mos_tables(tech)
    switch_table(tech)
    passive_table(tech)
    inverter_table(tech)
    starved_table(tech)
    print(f"tables written to {OUT}")


if __name__ == "__main__":
    main()

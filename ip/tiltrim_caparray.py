"""Writes ip/tiltrim_caparray.spice."""
from pathlib import Path

OUT = Path(__file__).resolve().with_suffix(".spice")

# array
RANGES = 2
FINE_BITS = 7
BASE_PLATES = 2
FIRST_TILED_BIT = 2

# plate sides, cmim squares
BASE_PLATE = "66.5u"
RANGE_PLATE = "62.32u"
FINE_PLATES = ["5.72u", "8.11u"]
TILE = "11.49u"
COMPENSATION_PLATE = "8.11u"

# rhigh in series with the compensation capacitor
NULLING_LENGTH = "350u"

# drain and source extension of every device
DIFFUSION = 0.34

# switch widths (plate side, VSS side) per bit, all at L 0.13 um
SWITCHES = {
    "range": (1.5, 3.0),
    "fc6": (0.8, 1.6),
    "fc5": (0.4, 0.8),
    "fc4": (0.2, 0.4),
    "fc3": (0.15, 0.3),
    "small": (0.15, 0.15),
}
SWITCH_OF_BIT = {"FC0": "small", "FC1": "small", "FC2": "small", "FC3": "fc3",
                 "FC4": "fc4", "FC5": "fc5", "FC6": "fc6", "RANGE0": "range", "RANGE1": "range"}
NOTE_SWITCHES = {
    "range": "860 ohm in all at ss, -40 C, so R C is 5 ns on 5.8 pF",
    "fc6": "R C of 5 ns on 3.2 pF at ss, -40 C",
    "fc5": "R C of 5 ns on 1.6 pF at ss, -40 C",
    "fc4": "R C of 5 ns on 0.8 pF at ss, -40 C",
    "fc3": "R C of 3.4 ns on 0.4 pF at ss, -40 C",
    "small": "minimum, R C below 2.5 ns on 200 fF",
}

# reset pair, L 0.13 um
RESET_RAMP_SIDE = 2.5
RESET_VSS_SIDE = 5.0

NOTE_BASE_PLATE = "two plates below the 5625 um^2 limit, 13.7 pF with every parasitic of the drawn array"
NOTE_RANGE_PLATE = "5.8 pF with its parasitics in one plate of 3884 um^2"
NOTE_FINE_PLATES = {
    0: "50 fF, the kit allows plates down to 1.14 um",
    1: "100 fF",
    2: "200 fF tile, bits 2 to 6 are whole tiles",
}


def nmos(name, drain, gate, source, width, length=0.13, note=None):
    return device(name, drain, gate, source, "VSS", "sg13_lv_nmos", width, length, note)


def pmos(name, drain, gate, source, width, length=0.13, note=None, body="VDD"):
    return device(name, drain, gate, source, body, "sg13_lv_pmos", width, length, note)


def device(name, drain, gate, source, body, model, width, length, note):
    area = f"{width * DIFFUSION:.4g}p"
    perimeter = f"{2 * (width + DIFFUSION):.4g}u"
    line = (f"{name} {drain} {gate} {source} {body} {model} w={width:g}u l={length:g}u ng=1 "
            f"ad={area} as={area} pd={perimeter} ps={perimeter}")
    return f"{line}  ; {note}" if note else line


def plate(name, top, bottom, side, note=None):
    line = f"{name} {top} {bottom} cap_cmim w={side} l={side}"
    return f"{line}  ; {note}" if note else line


def inverter(name, output, source, note=None):
    return [pmos(f"{name}P", output, source, "VDD", 0.6, note="as the logic inverters" if note else None),
            nmos(f"{name}N", output, source, "VSS", 0.3, note=note)]


def guard():
    return [
        ".subckt tiltrim_caparray_guard VDD VSS EN ENB RSTB RAMP G IFB TIE",
        "",
        "* bias from IFB",
        nmos("XMB1", "IFB", "IFB", "VSS", 0.5, 4, "50 nA, IFB stays below 0.4 V at every corner"),
        nmos("XMB2", "PBIAS", "IFB", "VSS", 0.25, 4, "25 nA reference for the PMOS sources"),
        pmos("XMB3", "PBIAS", "PBIAS", "VDD", 0.25, 4, "diode for XMS1, XMS2, XMS5"),
        nmos("XMB4", "TAIL", "IFB", "VSS", 0.5, 4, "pair tail, 50 nA"),
        "",
        "* level shifters, each PMOS in its own well",
        pmos("XMS1", "SHIFT_RAMP", "PBIAS", "VDD", 0.25, 4, "25 nA"),
        pmos("XMS2", "SHIFT_G", "PBIAS", "VDD", 0.25, 4, "as XMS1"),
        pmos("XMS3", "VSS", "RAMP", "SHIFT_RAMP", 0.3, 8, "lifts RAMP by 0.40 to 0.51 V so that the NMOS pair "
             "works down to RAMP = 0", body="SHIFT_RAMP"),
        pmos("XMS4", "VSS", "G", "SHIFT_G", 0.3, 8, "as XMS3", body="SHIFT_G"),
        pmos("XMS5", "TIE", "PBIAS", "VDD", 0.25, 4, "as XMS1"),
        pmos("XMS6", "VSS", "G", "TIE", 0.15, 8, "TIE is G plus 0.46 to 0.56 V, the high level of the tie "
             "switch gates; at VDD their gate current into RAMP was over the budget", body="TIE"),
        "",
        "* NMOS pair, each side a bottom device under a wide cascode of the same gate",
        nmos("XMP1", "PAIR_RAMP", "SHIFT_RAMP", "TAIL", 0.5, 2, "weak inversion, low VGS for tail headroom"),
        nmos("XMP2", "DRIVE", "SHIFT_RAMP", "PAIR_RAMP", 2, 0.5,
             "16 times XMP1, holds its drain 0.1 V up and raises the gain near RAMP = 0"),
        nmos("XMP3", "PAIR_G", "SHIFT_G", "TAIL", 0.5, 2, "as XMP1"),
        nmos("XMP4", "LOAD", "SHIFT_G", "PAIR_G", 2, 0.5, "as XMP2"),
        pmos("XMP5", "LOAD", "LOAD", "VDD", 0.15, 2.4, "W/L 1/16, so DRIVE keeps 0.2 V of headroom "
             "when it rises near RAMP = 0"),
        pmos("XMP6", "DRIVE", "LOAD", "VDD", 0.15, 2.4, "as XMP5"),
        "",
        "* output stage, Miller compensated",
        pmos("XMO1", "G", "DRIVE", "VDD", 0.6, 2.4, "4 times XMP5 at 100 nA, so DRIVE sits at the "
             "voltage of LOAD and the offset is zero"),
        nmos("XMO2", "G", "IFB", "VSS", 1, 4, "100 nA, leaves saturation below G = 0.1 V"),
        plate("XCC", "ZERO", "DRIVE", COMPENSATION_PLATE, "100 fF, 1 to 1.5 MHz of loop bandwidth"),
        f"XRZ G ZERO VSS rhigh w=0.5u l={NULLING_LENGTH} b=0  ; about 1 Mohm, moves the zero of XCC into "
        "the left half plane, 58 degrees of phase margin or more",
        "",
        "* DRIVE preset during reset",
        "* During reset DRIVE is held where XMO1 carries about 1 nA, the level it needs at RAMP = 0",
        "* where XMO2 has left saturation. Without it the follower slews after every reset and",
        "* RAMP leaks about twice as much in the first microseconds of the ramp.",
        nmos("XMR1", "PRESET", "IFB", "VSS", 0.15, 12, "5 nA"),
        pmos("XMR2", "PRESET", "PRESET", "VDD", 3, 2.4, "5 times XMO1"),
        pmos("XMR3", "DRIVE", "RSTB", "PRESET", 0.3, note="on while RST is high, 10 kohm"),
        "",
        "* disabled",
        nmos("XME1", "G", "ENB", "VSS", 0.15, note="minimum, holds its node while EN is low"),
        pmos("XME2", "DRIVE", "EN", "VDD", 0.15, 1, "L 1 um leaks 50 pA into DRIVE at ff, 85 C"),
        pmos("XME3", "PBIAS", "EN", "VDD", 0.15, note="as XME1"),
        nmos("XME4", "IFB", "ENB", "VSS", 0.15, note="as XME1"),
        nmos("XME5", "SHIFT_RAMP", "ENB", "VSS", 0.15, note="as XME1"),
        nmos("XME6", "SHIFT_G", "ENB", "VSS", 0.15, note="as XME1"),
        nmos("XME7", "TIE", "ENB", "VSS", 0.15, note="as XME1"),
        ".ends tiltrim_caparray_guard",
    ]


def reset():
    return [
        ".subckt tiltrim_caparray_reset VSS RAMP G RST",
        nmos("XM1", "RAMP", "RST", "G", RESET_RAMP_SIDE,
             note="with XM2, 0.14 mV left 150 ns after RST on 23.8 pF at ss, 85 C, 1.08 V; "
                  "L 0.13 um leaks less than any longer device here"),
        nmos("XM2", "G", "RST", "VSS", RESET_VSS_SIDE,
             note="twice XM1, so XM1 stays small and leaks little; takes G down with RAMP"),
        ".ends tiltrim_caparray_reset",
    ]


def switch(kind):
    plate_side, vss_side = SWITCHES[kind]
    return [
        f".subckt tiltrim_caparray_switch_{kind} VDD VSS TIE RAMP G PLATE BIT",
        *inverter("XMI", "BITB", "BIT", "static trim bit"),
        pmos("XMTP", "TIEON", "BIT", "TIE", 0.6, note="TIEON rises to TIE, not VDD, which cuts the gate "
             "current of XM4 and XM5 into RAMP by two orders of magnitude"),
        nmos("XMTN", "TIEON", "BIT", "VSS", 0.3, note="as XMIN"),
        nmos("XM1", "PLATE", "BIT", "SINK", plate_side, note=NOTE_SWITCHES[kind]),
        nmos("XM2", "SINK", "BIT", "VSS", vss_side,
             note="twice XM1, which leaks into RAMP while off" if vss_side > plate_side else "as XM1"),
        nmos("XM3", "SINK", "BITB", "G", 0.15, note="holds SINK at G while the bit is off"),
        nmos("XM4", "PLATE", "TIEON", "MID", 0.15, note="ties the plate to RAMP while off, only "
                                                       "junctions to settle"),
        nmos("XM5", "MID", "TIEON", "RAMP", 0.15, note="as XM4"),
        nmos("XM6", "MID", "BIT", "G", 0.15, note="holds MID at G while the bit is on"),
        f".ends tiltrim_caparray_switch_{kind}",
    ]


ranges = " ".join(f"RANGE{index}" for index in range(RANGES))
fine = " ".join(f"FC{bit}" for bit in range(FINE_BITS))
lines = [
    "* tiltrim_caparray: ramp capacitor with range and fine trim, guarded reset and switches",
    "* generated by ip/tiltrim_caparray.py, edit the script and rerun it",
    "",
    *guard(),
    "",
    *reset(),
    "",
]
for kind in SWITCHES:
    lines += switch(kind) + [""]

lines += [
    f".subckt tiltrim_caparray VDD VSS EN RAMP RST IFB {ranges} {fine}",
    "",
    "* complements",
    *inverter("XMEN", "ENB", "EN", "enable, static"),
    *inverter("XMRST", "RSTB", "RST", "one gate on RST besides the reset pair"),
    "",
    "* guard and reset",
    "XGUARD VDD VSS EN ENB RSTB RAMP G IFB TIE tiltrim_caparray_guard",
    "XRESET VSS RAMP G RST tiltrim_caparray_reset",
    "",
]

# base
lines.append("* base")
for index in range(BASE_PLATES):
    lines.append(plate(f"XCB{index}", "RAMP", "VSS", BASE_PLATE, NOTE_BASE_PLATE if index == 0 else None))
lines.append("")

# range
lines.append("* range, 5.8 pF each")
for index in range(RANGES):
    bit = f"RANGE{index}"
    lines += [
        plate(f"XCR{index}", "RAMP", f"PLATE_{bit}", RANGE_PLATE, NOTE_RANGE_PLATE if index == 0 else None),
        f"XSR{index} VDD VSS TIE RAMP G PLATE_{bit} {bit} tiltrim_caparray_switch_{SWITCH_OF_BIT[bit]}",
    ]
lines.append("")

# fine trim
lines.append("* fine trim, binary in C_u = 50 fF")
for bit in range(FINE_BITS):
    bottom = f"PLATE_FC{bit}"
    if bit < FIRST_TILED_BIT:
        lines.append(plate(f"XCF{bit}", "RAMP", bottom, FINE_PLATES[bit], NOTE_FINE_PLATES[bit]))
    else:
        for tile in range(2 ** (bit - FIRST_TILED_BIT)):
            note = NOTE_FINE_PLATES.get(bit) if tile == 0 else None
            lines.append(plate(f"XCF{bit}_{tile}", "RAMP", bottom, TILE, note))
    lines.append(f"XSF{bit} VDD VSS TIE RAMP G {bottom} FC{bit} "
                 f"tiltrim_caparray_switch_{SWITCH_OF_BIT[f'FC{bit}']}")
lines += ["", ".ends tiltrim_caparray"]

OUT.write_text("\n".join(lines) + "\n")

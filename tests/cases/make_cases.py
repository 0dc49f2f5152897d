"""Writes the synthetic raw files of tests/cases (run from the project root).

Every waveform is piecewise linear and sampled at its corners, so interpolated
crossings have exact answers.
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
PERIOD = 30.5e-6
DELAY = 150e-9
WIDTH = 200e-9
EDGE = 1e-9
VDD = 1.2
VREF = 0.3
CURRENT = 3.3e-6


def sawtooth(periods, first_period=None):
    """Ramp, reference, clock and supply current of a relaxation oscillator."""
    corners = [(0.0, 0.0, 0.0)]
    start = 0.0
    lengths = list(first_period or []) + [PERIOD] * periods
    for length in lengths:
        rise = length - DELAY - WIDTH - EDGE
        trip = start + rise
        corners += [(trip, VREF, 0.0), (trip + DELAY, VREF * (rise + DELAY) / rise, 0.0),
                    (trip + DELAY + EDGE, VREF * (rise + DELAY) / rise * 0.5, VDD),
                    (trip + DELAY + WIDTH, 0.0, VDD), (trip + DELAY + WIDTH + EDGE, 0.0, 0.0)]
        start = trip + DELAY + WIDTH + EDGE
        corners.append((start, 0.0, 0.0))
    times = sorted({round(t, 15) for t in [c[0] for c in corners] + list(np.arange(0, start, 500e-9))})
    corner_t = [c[0] for c in corners]
    ramp = np.interp(times, corner_t, [c[1] for c in corners])
    clk = np.interp(times, corner_t, [c[2] for c in corners])
    time = np.array(times)
    current = -CURRENT * np.ones_like(time)
    return {"time": time, "v(xdut.ramp)": ramp, "v(vref)": VREF * np.ones_like(time), "v(clk)": clk, "i(vdd)": current}


def header(plot, points, kind):
    names = list(plot)
    lines = ["Title: tiltrim synthetic case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    return "\n".join(lines) + f"\n{kind}:\n"


def write_ascii(path, plot):
    names = list(plot)
    points = len(plot["time"])
    body = []
    for index in range(points):
        body.append(f" {index}\t{plot[names[0]][index]:.15e}")
        body += [f"\t{plot[name][index]:.15e}" for name in names[1:]]
        body.append("")
    path.write_text(header(plot, points, "Values") + "\n".join(body) + "\n")


def write_binary(path, plot):
    points = len(plot["time"])
    block = np.column_stack([plot[name] for name in plot]).astype("<f8").tobytes()
    path.write_bytes(header(plot, points, "Binary").encode("ascii") + block)


def main():
    plot = sawtooth(9)
    write_ascii(HERE / "sawtooth_ascii.raw", plot)
    write_binary(HERE / "sawtooth_binary.raw", plot)

    data = (HERE / "sawtooth_binary.raw").read_bytes()
    (HERE / "truncated_binary.raw").write_bytes(data[: len(data) - 1000])
    text = (HERE / "sawtooth_ascii.raw").read_text().split("\n")
    (HERE / "truncated_ascii.raw").write_text("\n".join(text[: len(text) // 2]) + "\n")
    text[200] = "\t3.0000000e-0x"
    (HERE / "garbled_ascii.raw").write_text("\n".join(text))
    head = data.index(b"Binary:")
    (HERE / "garbled_binary.raw").write_bytes(data[:head].replace(b"No. Points", b"No. Pionts") + data[head:])

    slow_start = sawtooth(6, first_period=[3.0 * PERIOD, 1.2 * PERIOD, 1.02 * PERIOD])
    write_binary(HERE / "startup_binary.raw", slow_start)


if __name__ == "__main__":
    main()

"""PNG of RAMP, VREF and CLK from an oscillator raw file.

    python -m tiltrim.plot RAW PNG
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import raw  # noqa: E402


def main(arguments):
    source, target = arguments
    plot = raw.read(source)
    time = plot["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4), dpi=100)
    top.plot(time, plot["v(xdut.ramp)"] * 1e3, label="RAMP")
    top.plot(time, plot["v(vref)"] * 1e3, label="VREF", linestyle="--")
    top.set_ylabel("mV")
    top.legend(loc="upper right")
    bottom.plot(time, plot["v(clk)"], color="black")
    bottom.set_ylabel("CLK (V)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    main(sys.argv[1:])

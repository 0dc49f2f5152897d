"""Writes doc/drift.png from the trim bench logs of a sign-off run.

    python3 doc/drift.py build/signoff/tiltrim/spec/trim doc/drift.png
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

TEMPS = {"m40": -40.0, "0": 0.0, "27": 27.0, "55": 55.0, "85": 85.0}
LINE = re.compile(r"(?m)^drift_(m40|0|27|55|85)c_pct = (\S+)$")


def main(folder, target):
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    runs = sorted(Path(folder).glob("*/command.log"))
    if not runs:
        raise SystemExit(f"no trim logs under {folder}")
    for log in runs:
        found = {TEMPS[key]: float(value) for key, value in LINE.findall(log.read_text())}
        if len(found) != len(TEMPS):
            raise SystemExit(f"{log} holds {len(found)} of {len(TEMPS)} drift figures")
        name = log.parent.name.replace("_temp_27_vdd_1.2", "").replace("_sample_", " sample ")
        temps = sorted(found)
        style = {"linestyle": ":", "color": "grey"} if "sample" in name else {"marker": "o"}
        axes.plot(temps, [found[t] for t in temps], label=None if "sample" in name else name, **style)
    axes.axhline(1.0, color="red", linewidth=0.8)
    axes.axhline(-1.0, color="red", linewidth=0.8)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("drift against 27 C (%)")
    axes.legend(title="corner (dotted: tt samples)", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    main(*sys.argv[1:])

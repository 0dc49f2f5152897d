"""DC supply sensitivity over 1.08 to 1.32 V at the estimated trim codes (command bench)."""


from . import clock, oscillator, sim

SUPPLIES = (1.08, 1.2, 1.32)
PERIODS = 4


def main():
    temp = float(sim.setting("TEMP"))
    chosen, _ = oscillator.estimated_trim(1.2, temp)
    print(f"codes: {chosen}")
    frequency, settle = {}, []
    for vdd in SUPPLIES:
        figures = oscillator.run(f"vdd_{vdd:.2f}", chosen, vdd, temp, PERIODS, period_us=33.0)
        frequency[vdd] = figures["freq_hz"]
        settle.append(figures["settle_pct"])
        print(f"freq_{round(vdd * 100)}_hz = {frequency[vdd]:.7g}")
    middle = frequency[1.2]
    slopes = [100 * (frequency[high] - frequency[low]) / (high - low) / middle
              for low, high in zip(SUPPLIES[:-1], SUPPLIES[1:])]
    print(f"slope_low_pct_per_v = {slopes[0]:.4g}")
    print(f"slope_high_pct_per_v = {slopes[1]:.4g}")
    print(f"sens_pct_per_v = {abs(clock.worst(slopes)):.4g}")
    print(f"settle_pct = {clock.worst(settle):.4g}")


if __name__ == "__main__":
    sim.command(main)

import numpy as np
import pytest

from tiltrim import clock, measure, raw


def case(cases, name):
    return cases.HERE / name


@pytest.mark.parametrize("name", ["sawtooth_ascii.raw", "sawtooth_binary.raw"])
def test_frequency_of_known_sawtooth(cases, name):
    figures = measure.oscillator(raw.read(case(cases, name)), cases.VDD)
    assert figures["freq_hz"] == pytest.approx(1 / cases.PERIOD, rel=1e-6)
    assert abs(figures["spread_pct"]) < 1e-4


def test_halved_period_is_caught(cases):
    plot = raw.read(case(cases, "sawtooth_binary.raw"))
    plot["time"] = plot["time"] / 2
    figures = measure.oscillator(plot, cases.VDD)
    assert figures["freq_hz"] == pytest.approx(2 / cases.PERIOD, rel=1e-6)
    assert figures["freq_hz"] != pytest.approx(1 / cases.PERIOD, rel=0.1)


def test_delay_width_and_current_of_known_sawtooth(cases):
    figures = measure.oscillator(raw.read(case(cases, "sawtooth_ascii.raw")), cases.VDD)
    assert figures["td_ns"] == pytest.approx((cases.DELAY + cases.EDGE / 2) * 1e9, abs=0.01)
    assert figures["tr_ns"] == pytest.approx(cases.WIDTH * 1e9, abs=0.01)
    assert figures["idd_ua"] == pytest.approx(cases.CURRENT * 1e6, rel=1e-9)
    share = (cases.DELAY + cases.EDGE / 2 + cases.WIDTH) * max(1 / cases.PERIOD, 32768)
    assert figures["dead_pct"] == pytest.approx(100 * share, rel=1e-6)


def test_swapped_edge_is_caught(cases):
    plot = raw.read(case(cases, "sawtooth_binary.raw"))
    rises = clock.crossings(plot["time"], plot["v(clk)"], 0.6, "rise")
    falls = clock.crossings(plot["time"], plot["v(clk)"], 0.6, "fall")
    assert np.all(falls - rises == pytest.approx(cases.WIDTH, abs=1e-12))
    inverted = dict(plot, **{"v(clk)": cases.VDD - plot["v(clk)"]})
    figures = measure.oscillator(inverted, cases.VDD)
    assert figures["tr_ns"] > 10 * cases.WIDTH * 1e9


def test_swapped_ramp_sign_is_caught(cases):
    plot = raw.read(case(cases, "sawtooth_binary.raw"))
    swapped = dict(plot, **{"v(xdut.ramp)": plot["v(vref)"], "v(vref)": plot["v(xdut.ramp)"]})
    with pytest.raises(clock.MeasureError):
        measure.oscillator(swapped, cases.VDD)
    falling = dict(plot, **{"v(xdut.ramp)": cases.VREF - plot["v(xdut.ramp)"]})
    figures = measure.oscillator(falling, cases.VDD)
    assert abs(figures["td_ns"] - (cases.DELAY + cases.EDGE / 2) * 1e9) > 100


@pytest.mark.parametrize("offset", [-0.003, 0.002])
def test_delay_with_a_comparator_offset(offset):
    """A ramp of 10 mV/us that trips at the reference plus offset, then 150 ns later the clock."""
    slope, delay, period = 1e4, 150e-9, 31e-6
    trip = (0.3 + offset) / slope
    edge = trip + delay
    time = np.array([0.0, trip, edge, edge + 1e-9, period])
    ramp = np.array([0.0, 0.3 + offset, 0.3 + offset + slope * delay, 0.0, 0.0])
    measured = clock.trip_delays(time, ramp, np.full(time.size, 0.3), None, 0.6, np.array([edge]))
    assert measured[0] == pytest.approx(delay + offset / slope, rel=1e-9)


@pytest.mark.parametrize("values, expected", [([0.5, -0.8], -0.8), ([-0.8, 0.5], -0.8), ([0.3, 0.9], 0.9), ([0.9, 0.3], 0.9)])
def test_worst_in_both_orders(values, expected):
    assert clock.worst(values) == expected


@pytest.mark.parametrize("order", [1, -1])
def test_period_spread_picks_the_worst_period(order):
    periods = [1.0, 1.0, 1.02, 1.0, 0.97, 1.0][::order]
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    time = np.sort(np.concatenate((edges - 1e-3, edges + 1e-3)))
    signal = np.where(np.isin(time, edges + 1e-3), 1.0, 0.0)
    run = clock.clock(time, signal, 0.5, skip=0)
    mean = np.mean(periods)
    assert run.spread_pct == pytest.approx(100 * (0.97 / mean - 1), rel=1e-6)


@pytest.mark.parametrize("name", ["truncated_ascii.raw", "truncated_binary.raw", "garbled_ascii.raw", "garbled_binary.raw"])
def test_bad_raw_files_fail(cases, name):
    with pytest.raises(raw.RawError):
        raw.read(case(cases, name))
    assert measure.main(["osc", str(case(cases, name)), "--vdd", "1.2"]) == 1


def test_missing_raw_file_fails(tmp_path):
    assert measure.main(["osc", str(tmp_path / "none.raw"), "--vdd", "1.2"]) == 1


def test_missing_signal_fails(cases):
    plot = raw.read(case(cases, "sawtooth_binary.raw"))
    del plot["i(vdd)"]
    with pytest.raises(clock.MeasureError):
        measure.oscillator(plot, cases.VDD)


def test_first_valid_edge(cases):
    plot = raw.read(case(cases, "startup_binary.raw"))
    delay, index = measure.first_valid(plot["time"], plot["v(clk)"], 0.6, 0.0)
    first = (3.0 + 1.2 + 1.02) * cases.PERIOD - cases.WIDTH - cases.EDGE / 2
    assert index == 2
    assert delay == pytest.approx(first, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_settling_compares_the_two_halves(order):
    periods = [30.0, 30.0, 30.1, 30.5, 30.6, 30.6, 30.6][::order]
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    time = np.sort(np.concatenate((edges - 1e-3, edges + 1e-3)))
    signal = np.where(np.isin(time, edges + 1e-3), 1.0, 0.0)
    run = clock.clock(time, signal, 0.5, skip=0)
    first, second = np.mean(periods[:3]), np.mean(periods[-3:])
    assert run.settle_pct == pytest.approx(100 * (second / first - 1), rel=1e-9)
    assert (run.settle_pct > 0) == (order == 1)


def test_settling_of_known_sawtooth(cases):
    figures = measure.oscillator(raw.read(case(cases, "sawtooth_binary.raw")), cases.VDD)
    assert abs(figures["settle_pct"]) < 1e-6


def test_settling_needs_two_periods():
    run = clock.Clock(1.0, np.array([1.0]), np.array([0.0, 1.0]))
    with pytest.raises(clock.MeasureError):
        run.settle_pct

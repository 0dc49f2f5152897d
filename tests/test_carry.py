"""Readings of FC steps across the carries, on synthetic runs, and the scheduled oscillator deck."""

from dataclasses import replace

import numpy as np
import pytest

from tiltrim import carry, clock, sim

VDD = 1.2
FIRST_EDGE = 20e-6
PULSE = 150e-9
STARTUP = (31e-6, 30e-6)
DISCARDED = 40e-6

# two whole periods of each code, the second of FC 32 moved by 2e-5
PERIODS = {31: (27.10e-6, 27.10e-6), 32: (27.15e-6, 27.150543e-6), 63: (28.70e-6, 28.70e-6), 64: (28.82e-6, 28.82e-6)}


def sequence(run=0):
    return [replace(carry.START, range=range_code, fc=fc) for range_code, fc in carry.RUNS[run]]


def edges_of(periods=PERIODS, run=0):
    """Rising edges of CLK over start-up, the first code, and a discarded period and two periods for each later code."""
    order = [fc for _, fc in carry.RUNS[run]]
    steps = list(STARTUP) + list(periods[order[0]])
    for fc in order[1:]:
        steps += [DISCARDED, *periods[fc]]
    return FIRST_EDGE + np.concatenate(([0.0], np.cumsum(steps)))


def synthetic(codes=None, periods=PERIODS, moves=None, invert=(), end=None, run=0):
    """A piecewise-linear run with CLK pulses at the edges and code pins that move 50 ns after each change's edge.

    The pins move through 1 ns edges, which start at the times of moves where it is given.
    """
    codes = codes or sequence(run)
    edges = edges_of(periods, run)
    firsts = carry.plan(len(codes))
    starts = moves or [edges[first - 1] + 50e-9 for first in firsts[1:]]

    corners = {"v(clk)": ([0.0], [0.0])}
    for edge in edges:
        corners["v(clk)"][0].extend([edge - 0.5e-9, edge + 0.5e-9, edge + PULSE, edge + PULSE + 1e-9])
        corners["v(clk)"][1].extend([0.0, VDD, VDD, 0.0])
    for pin, level in sim.pins(codes[0]).items():
        times, values = [0.0, 1e-6], [0.0, VDD * level]
        for start, chosen in zip(starts, codes[1:]):
            times += [start, start + 1e-9]
            values += [values[-1], VDD * sim.pins(chosen)[pin]]
        corners[f"v({pin})"] = (times, values)

    stop = edges[-1] + 1e-9 if end is None else end
    time = np.unique(np.concatenate([np.asarray(times) for times, _ in corners.values()] + [[stop]]))
    time = time[time <= stop]
    plot = {"time": time}
    for name, (times, values) in corners.items():
        plot[name] = np.interp(time, times, values)
        if name in invert:
            plot[name] = VDD - plot[name]
    return plot


# known answer

def test_periods_of_each_code():
    read = carry.readings(synthetic(), VDD, sequence())
    assert [(reading.codes.range, reading.codes.fc) for reading in read] == list(carry.RUNS[0])
    for reading in read:
        assert reading.periods == pytest.approx(PERIODS[reading.codes.fc], rel=1e-9, abs=0)
    assert read[1].settle_pct == pytest.approx(2e-3, rel=1e-6)
    assert read[0].settle_pct == pytest.approx(0.0, abs=1e-9)


def test_changes_are_found_where_they_were_made():
    edges = edges_of()
    read = carry.readings(synthetic(), VDD, sequence())
    assert read[0].change is None
    for reading, first in zip(read[1:], carry.plan(4)[1:]):
        assert reading.change == pytest.approx(edges[first - 1] + 50.5e-9, abs=1e-12)


def test_steps_and_figures():
    read = [reading for run in range(len(carry.RUNS))
            for reading in carry.readings(synthetic(run=run), VDD, sequence(run))]
    printed = carry.figures(read)
    mean = {fc: np.mean(periods) for fc, periods in PERIODS.items()}
    low = 100 * abs(mean[32] / mean[31] - 1)
    high = 100 * abs(mean[64] / mean[63] - 1)
    assert printed["step_00_31_pct"] == pytest.approx(low, rel=1e-9)
    for tag in ("00", "01", "11"):
        assert printed[f"step_{tag}_63_pct"] == pytest.approx(high, rel=1e-9)
        assert printed[f"period_{tag}_64_us"] == pytest.approx(mean[64] * 1e6, rel=1e-12)
    assert printed["period_00_32_us"] == pytest.approx(mean[32] * 1e6, rel=1e-12)
    assert "step_01_31_pct" not in printed
    assert printed["step_pct"] == pytest.approx(max(low, high), rel=1e-9)
    assert printed["settle_pct"] == pytest.approx(2e-3, rel=1e-6)


def all_readings(first):
    """Readings of every code of every run, with the first run's given."""
    later = [carry.Reading(replace(carry.START, range=range_code, fc=fc), np.array([27e-6, 27e-6]))
             for run in carry.RUNS[1:] for range_code, fc in run]
    return first + later


def test_halved_period_is_caught():
    halved = {**PERIODS, 64: tuple(period / 2 for period in PERIODS[64])}
    read = carry.readings(synthetic(periods=halved), VDD, sequence())
    assert read[3].period == pytest.approx(PERIODS[64][0] / 2, rel=1e-9)
    step = carry.step_pct(read[2], read[3])
    assert step == pytest.approx(100 * (1 - PERIODS[64][0] / 2 / PERIODS[63][0]), rel=1e-9)
    assert step > 40


def test_schedule_matches_the_reading_plan():
    changes, edges = carry.schedule(sequence(1))
    assert [rise for rise, _ in changes] == [5, 8, 11]
    assert [(chosen.range, chosen.fc) for _, chosen in changes] == [(1, 64), (3, 63), (3, 64)]
    assert all(chosen.tc == 0 and chosen.tcr == 0 for _, chosen in changes)
    assert edges == 14
    assert edges_of().size == edges


# worst of several

@pytest.mark.parametrize("order", [1, -1])
def test_largest_step_in_both_orders(order):
    def reading(fc, period):
        return carry.Reading(replace(carry.START, fc=fc), np.array([period, period]))

    first = [reading(31, 27.0e-6), reading(32, 27.027e-6)]
    second = [reading(63, 28.0e-6), reading(64, 28.112e-6)]
    pairs = (first + second) if order == 1 else (second + first)
    printed = carry.figures(all_readings(pairs))
    assert printed["step_00_31_pct"] == pytest.approx(0.1, rel=1e-9)
    assert printed["step_00_63_pct"] == pytest.approx(0.4, rel=1e-9)
    assert printed["step_pct"] == pytest.approx(0.4, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_settling_in_both_orders(order):
    def reading(fc, last):
        return carry.Reading(replace(carry.START, fc=fc), np.array([27e-6, 27e-6 * (1 + last / 100)]))

    moved = [(31, 0.001), (32, -0.004), (63, 0.003), (64, 0.0)][::order]
    printed = carry.figures(all_readings([reading(fc, last) for fc, last in moved]))
    assert printed["settle_pct"] == pytest.approx(-0.004, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_steps_of_a_falling_period_are_magnitudes(order):
    periods = [27.0e-6, 26.9e-6][::order]
    first, second = (carry.Reading(replace(carry.START, fc=fc), np.array([period] * 2))
                     for fc, period in zip((31, 32), periods))
    assert carry.step_pct(first, second) == pytest.approx(100 * abs(periods[1] / periods[0] - 1), rel=1e-9)
    assert carry.step_pct(first, second) > 0


# changes that went wrong

def test_swapped_clock_edges_are_caught():
    plot = synthetic(invert={"v(clk)"}, end=edges_of()[-1] + 1e-6)
    with pytest.raises(clock.MeasureError, match="outside the period"):
        carry.readings(plot, VDD, sequence())


def test_change_in_the_wrong_period_is_caught():
    edges = edges_of()
    firsts = carry.plan(4)
    late = [edges[firsts[1] - 1] + 50e-9, edges[firsts[2]] + 50e-9, edges[firsts[3] - 1] + 50e-9]
    with pytest.raises(clock.MeasureError, match="outside the period"):
        carry.readings(synthetic(moves=late), VDD, sequence())


def test_change_across_the_closing_edge_is_caught():
    edges = edges_of()
    firsts = carry.plan(4)
    moves = [edges[firsts[index] - 1] + 50e-9 for index in (1, 2, 3)]
    moves[2] = edges[firsts[3]] - 0.5e-9
    with pytest.raises(clock.MeasureError, match="outside the period"):
        carry.readings(synthetic(moves=moves), VDD, sequence())


def test_pin_moved_the_wrong_way_is_caught():
    with pytest.raises(clock.MeasureError, match="FC6 of the change from .* FC 63 to .* FC 64 is a fall"):
        carry.readings(synthetic(invert={"v(fc6)"}), VDD, sequence())


def test_slow_pin_edge_is_caught():
    plot = synthetic()
    plot["time"] = plot["time"] * 1.5
    with pytest.raises(clock.MeasureError, match="from 10 to 90 %"):
        carry.readings(plot, VDD, sequence())


def test_change_that_never_came_is_caught():
    codes = sequence()
    plot = synthetic(codes=[codes[0], codes[1], codes[1], codes[3]])
    with pytest.raises(clock.MeasureError, match="crosses mid-supply"):
        carry.readings(plot, VDD, codes)


def test_wrong_window_is_caught():
    with pytest.raises(clock.MeasureError, match="RANGE0"):
        carry.readings(synthetic([replace(chosen, range=1) for chosen in sequence(0)]), VDD, sequence(0))


# missing or garbled input

def test_too_few_periods_after_the_last_change():
    edges = edges_of()
    with pytest.raises(clock.MeasureError, match="1 whole periods of CLK follow its change at .* FC 64; 2 are needed"):
        carry.readings(synthetic(end=edges[-2] + 1e-6), VDD, sequence())


def test_too_few_periods_after_start_up():
    edges = edges_of()
    with pytest.raises(clock.MeasureError, match="1 whole periods of CLK follow the start-up edges at .* FC 31"):
        carry.readings(synthetic(end=edges[3] + 1e-6), VDD, sequence())


def test_missing_pin_fails():
    plot = synthetic()
    del plot["v(fc3)"]
    with pytest.raises(clock.MeasureError, match="no v\\(fc3\\)"):
        carry.readings(plot, VDD, sequence())


def test_clock_that_never_runs_fails():
    plot = synthetic()
    plot["v(clk)"] = np.zeros_like(plot["time"])
    with pytest.raises(clock.MeasureError, match="whole periods"):
        carry.readings(plot, VDD, sequence())


def test_garbled_arrays_fail():
    plot = synthetic()
    plot["v(clk)"] = plot["v(clk)"][:-3]
    with pytest.raises(clock.MeasureError):
        carry.readings(plot, VDD, sequence())


def test_pair_without_a_reading_fails():
    read = carry.readings(synthetic(), VDD, sequence())
    with pytest.raises(clock.MeasureError, match="FC 63 and FC 64"):
        carry.figures(read[:3])
    with pytest.raises(clock.MeasureError):
        carry.figures([])


# the scheduled deck

@pytest.fixture
def bench(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* models\n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(sim.raw, "read", lambda path: {"path": path})
    decks = []
    monkeypatch.setattr(sim, "run", lambda name, text: decks.append(text) or "")
    return decks


def test_deck_moves_only_the_pins_that_change(bench):
    changes, edges = carry.schedule(sequence())
    sim.oscillator("probe", sequence()[0], 1.2, 27.0, 600, edges=edges, schedule=changes)
    lines = bench[0].splitlines()
    assert "if rises eq 5" in lines and "if rises eq 8" in lines and "if rises eq 11" in lines
    assert "alter @vfc5[pwl] = [ $&tchange1 0 $&tdone1 1.2 ]" in lines
    assert "alter @vfc0[pwl] = [ $&tchange1 1.2 $&tdone1 0 ]" in lines
    assert "alter @vfc6[pwl] = [ $&tchange3 0 $&tdone3 1.2 ]" in lines
    assert sum(line.startswith("alter @vfc6") for line in lines) == 1
    assert not any(line.startswith(("alter @vrange", "alter @vtc")) for line in lines)
    assert "let tchange2 = (ceil(time[length(time) - 1] * 1e9) + 50) * 1e-9" in lines
    assert "let tdone2 = tchange2 + 1e-9" in lines
    assert lines.count("stop when time ge $&tchange2") == 1 and lines.count("stop when time ge $&tdone2") == 1
    assert "while rises lt 14" in lines
    assert any(line.startswith("save ") and "v(fc6)" in line and "v(range1)" in line for line in lines)


def test_deck_without_schedule_is_unchanged(bench):
    sim.oscillator("probe", sim.Codes(), 1.2, 27.0, 256.5, edges=7)
    assert "alter" not in bench[0] and "v(fc0)" not in bench[0]


@pytest.mark.parametrize("options", [
    {"edges": None},
    {"edges": 14, "ripple_vpp": 0.05},
    {"edges": 11},
    {"edges": 14, "stop_us": 1000.0},
])
def test_schedules_that_cannot_run_fail(bench, options):
    changes, _ = carry.schedule(sequence())
    options = {"stop_us": 600.0, **options}
    with pytest.raises(sim.SimulationError):
        sim.oscillator("probe", sequence()[0], 1.2, 27.0, schedule=changes, **options)
    assert bench == []


def test_stop_in_the_past_fails(monkeypatch, bench):
    monkeypatch.setattr(sim, "run", lambda name, text: "Warning: command 'stop' would set breakpoint in the past, ignored!")
    changes, edges = carry.schedule(sequence())
    with pytest.raises(sim.SimulationError, match="before the time of the run"):
        sim.oscillator("probe", sequence()[0], 1.2, 27.0, 600, edges=edges, schedule=changes)
